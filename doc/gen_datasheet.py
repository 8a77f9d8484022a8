"""Writes the datasheet's generated tables, doc/characteristics.rst and doc/levels.rst, from the runs.

Run `signoff run` on signoff/secaf.toml, signoff/secaf_datasheet.toml and each block's and the top cell's configuration,
and `make crossings`, first.
"""
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf.runs import Missing, check_extracted, list_table, printed  # noqa: E402

BUILD = ROOT / "build/signoff"
CROSSINGS = "secaf-crossings"
LEAVES = ["secaf_biquad1", "secaf_biquad2", "secaf_buffer", "secaf_bias"]
COMMANDS = {
    "secaf": "signoff run signoff/secaf.toml",
    "secaf_datasheet": "signoff run signoff/secaf_datasheet.toml",
    "secaf_large_signal": "signoff run signoff/secaf_large_signal.toml",
    **{leaf: f"signoff run signoff/{leaf}.toml" for leaf in LEAVES},
    "secaf_top": "signoff run signoff/secaf_top.toml",
    CROSSINGS: "make crossings",
}
LIMITS = {run: [f"signoff/{run}.limits.toml"] for run in COMMANDS if run != CROSSINGS}
LIMITS["secaf"].append("signoff/secaf_margins.limits.toml")

# the blocks that each run simulates from their extracted layouts: a leaf's run extracts that leaf
# alone, the top cell's run the top cell with every block in it
EXTRACTED = {leaf: [leaf] for leaf in LEAVES}
EXTRACTED["secaf_top"] = ["secaf"]

# process, its folder in a run and that run; slow and fast carry res and cap high and low, which
# move no DC level
LEVEL_POINTS = [
    ("tt", "secaf", "tt_temp_{temp}_vdd_{vdd}"),
    ("ss", "secaf", "slow_temp_{temp}_vdd_{vdd}"),
    ("ff", "secaf", "fast_temp_{temp}_vdd_{vdd}"),
    ("sf", CROSSINGS, "sf_{cold_hot}_{low_high}"),
    ("fs", CROSSINGS, "fs_{cold_hot}_{low_high}"),
]
LEVELS = ["out1_v", "out2_v", "out_v", "vbn_v", "vbp_v"]
HEADROOM = ["q1_sink_margin_v", "q2_source_margin_v", "buffer_sink_margin_v"]


def read_json(path):
    if not path.is_file():
        raise Missing(f"{path.relative_to(ROOT)} is missing")
    return json.loads(path.read_text())


def values_by_row(run):
    path = BUILD / run / "spec/values.csv"
    if not path.is_file():
        raise Missing(f"{path.relative_to(ROOT)} is missing")
    rows = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def worst(row, points):
    """The point furthest toward the bound that is nearest to being crossed, and its margin."""
    bounds = [(point, value) for point, value in points]
    candidates = []
    if "min" in row:
        point, value = min(bounds, key=lambda pair: pair[1])
        candidates.append((value - row["min"], point, value))
    if "max" in row:
        point, value = max(bounds, key=lambda pair: pair[1])
        candidates.append((row["max"] - value, point, value))
    margin, point, value = min(candidates)
    return point, value, margin


def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def source(row, run):
    if row["name"].startswith("model"):
        return "model against transistors, every block extracted"
    if row["name"].startswith("bank_law"):
        return "biquad2's banks extracted"
    if run in LEAVES:
        return f"transistors, {run.removeprefix('secaf_')} extracted, the other blocks schematic"
    if run == "secaf_top":
        return "transistors, the top cell extracted"
    return "transistors, every block extracted"


def characteristics():
    lines = []
    for run, limits_files in LIMITS.items():
        read_json(BUILD / run / "report.json")
        check_extracted(BUILD / run, COMMANDS[run], *([EXTRACTED[run]] if run in EXTRACTED else []))
        rows = values_by_row(run)
        specs = [row for name in limits_files for row in tomllib.loads((ROOT / name).read_text())["spec"]]
        for row in specs:
            unit = row.get("unit", "")
            points = rows.get(row["name"])
            if not points:
                raise Missing(f"run {run} has no values for the row {row['name']}")
            typical = [value for point, value in points if point == "tt"]
            typical_text = f"{typical[0]:.4g}" if typical else "-"
            if "min" in row or "max" in row:
                point, value, margin = worst(row, points)
                figure, margin_text = f"{value:.4g}", f"{margin:.3g}"
                limit = limit_text(row, unit)
            else:
                low, high = min(points, key=lambda p: p[1]), max(points, key=lambda p: p[1])
                point, figure, margin_text, limit = f"{low[0]} / {high[0]}", f"{low[1]:.4g} / {high[1]:.4g}", "-", "reported"
            if row.get("stretch"):
                limit = f"{limit} (stretch)"
            lines.append([row["about"], limit, typical_text, figure, unit, margin_text, point, run, source(row, run)])
    header = ["Row", "Limit", "tt", "Worst", "Unit", "Margin", "Where", "Run", "Source"]
    return list_table("Electrical characteristics after trim; each run is signoff run signoff/RUN.toml",
                      header, lines)


def levels():
    for run in dict.fromkeys(run for _, run, _ in LEVEL_POINTS):
        check_extracted(BUILD / run, COMMANDS[run])
    lines = []
    for process, run, pattern in LEVEL_POINTS:
        for temp, cold_hot in ((-40, "cold"), (85, "hot")):
            for vdd, low_high in ((1.62, "low"), (1.98, "high")):
                folder = BUILD / run / "spec/ac" / pattern.format(temp=temp, vdd=vdd, cold_hot=cold_hot, low_high=low_high)
                log = folder / "command.log"
                levels_v = [f"{printed(log, name):.3f}" for name in LEVELS]
                least = min(printed(log, name) for name in HEADROOM)
                lines.append([process, f"{temp}", f"{vdd:.2f}"] + levels_v + [f"{least:.3f}", run])
    header = ["Process", "Temp (C)", "Supply (V)", "out1 (V)", "out2 (V)", "outp, outn (V)", "vbn (V)", "vbp (V)",
              "Least Vds - Vdsat (V)", "Run"]
    return list_table("DC levels after trim, p side, runs secaf (signoff run signoff/secaf.toml) and "
                      "secaf-crossings (make crossings), every block extracted", header, lines)


def typical(run, row, where="tt"):
    values = [value for point, value in values_by_row(run).get(row, []) if point == where]
    if not values:
        raise Missing(f"run {run} has no value of the row {row} at {where}")
    return values[0]


def figure_of_merit():
    """P/(4 fc DR) at tt, DR the power ratio of the full scale's rms to the output noise at 85 C."""
    power_w = typical("secaf", "power") * 1e-3
    corner_hz = typical("secaf", "f3db") * 1e3
    noise_v = typical("secaf", "noise", "tt temp=85") * 1e-6
    full_scale_v = typical("secaf_datasheet", "full_scale")
    dynamic_range = (full_scale_v / 2 ** 0.5 / noise_v) ** 2
    merit = power_w / (4 * corner_hz * dynamic_range)
    lines = [["Supply power", f"{power_w * 1e3:.4g} mW", COMMANDS["secaf"]],
             ["-3 dB frequency", f"{corner_hz / 1e3:.4g} kHz", COMMANDS["secaf"]],
             ["Output noise, 10 kHz to 2 MHz, 85 C", f"{noise_v * 1e6:.4g} uV", COMMANDS["secaf"]],
             ["Full scale, peak differential", f"{full_scale_v:.4g} V", COMMANDS["secaf_datasheet"]],
             ["Dynamic range", f"{10 * math.log10(dynamic_range):.1f} dB", "-"],
             ["P/(4·fc·DR)", f"{merit:.3g} J", "-"]]
    return list_table("Figure of merit at tt, every block extracted", ["Quantity", "Value", "Run"], lines)


def main():
    note = ".. generated by doc/gen_datasheet.py from the runs' reports and bench logs, do not edit"
    try:
        outputs = {"characteristics.rst": characteristics(), "levels.rst": levels(), "merit.rst": figure_of_merit()}
    except Missing as error:
        print(f"gen_datasheet: {error}", file=sys.stderr)
        return 1
    for name, text in outputs.items():
        (ROOT / "doc" / name).write_text("\n".join([note, "", *text]))
        print(f"wrote doc/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
