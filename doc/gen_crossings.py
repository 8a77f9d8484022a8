#!/usr/bin/env python3
"""Writes doc/crossings.rst from the report of `signoff run crossings/secaf_crossings.toml`.

doc/crossings.rst is generated: edit this script or the configuration, not the page.
"""
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf.runs import BLOCKS, FIGURE, Missing, list_table  # noqa: E402

CONFIG = "crossings/secaf_crossings.toml"
COMMAND = f"signoff run {CONFIG}"
PAGE = ROOT / "doc" / "crossings.rst"

LEVELS = ["out1_v", "out2_v", "out_v", "vbn_v", "vbp_v", "trim_code", "f3db_untrimmed"]
MARGINS = ["q1_sink_margin_v", "q2_source_margin_v", "buffer_sink_margin_v"]
DROPS = ["q1_follower_vgs_v", "q2_follower_vsg_v", "buffer_follower_vgs_v"]
# the devices behind each figure, which the ac bench finds by their terminals in the extracted
# blocks (both sides, every finger; the least one counts)
DEVICES = {
    "q1_sink_margin_v": "biquad1 sinks, nfet_01v8 on vbn (W 200 um, L 2 um)",
    "q2_source_margin_v": "biquad2 sources, pfet_01v8 on vbp (W 600 um, L 2 um)",
    "buffer_sink_margin_v": "buffer sinks, nfet_01v8 on vbn (W 30 um, L 2 um)",
    "q1_follower_vgs_v": "biquad1 follower, nfet_01v8_lvt from vdd (W 20 um, L 0.5 um)",
    "q2_follower_vsg_v": "biquad2 follower, out2 - y2 on the p side (pfet_01v8_lvt, W 1000 um, L 1.5 um)",
    "buffer_follower_vgs_v": "buffer follower, nfet_01v8_lvt from vdd (W 400 um, L 0.5 um)",
}
FORMATS = {"kHz": ".1f", "dB": ".1f", "dBc": ".1f", "uV": ".1f", "%": ".2f", "us": ".2f", "V": ".3f",
           "": ".0f"}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise Missing(f"{where}: {text!r} is not a number")
    return value


def load_run(config):
    folder = ROOT / "build" / "signoff" / config["name"]
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise Missing(f"{path.relative_to(ROOT)} is missing; run `{COMMAND}` first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{report_path} can't be read: {error}") from None
    if report.get("name") != config["name"]:
        raise Missing(f"{report_path} is the report of {report.get('name')!r}, not of {config['name']!r}")
    if "spec" not in report.get("checks", {}):
        raise Missing(f"{report_path} has no spec check")

    values = {}
    with open(values_path, newline="") as stream:
        for line in csv.DictReader(stream):
            where = f"{values_path.name}, row {line['row']} at {line['where']}"
            values[line["row"], line["where"]] = number(line["value"], where)
    return folder, report, values


def from_logs(folder, bench, figure, corner):
    """A figure that values.csv lacks, or the failure of its bench, from the crossing's own logs."""
    place = folder / "spec" / bench / corner
    found, failures = [], []
    for log in (place / name for name in ("command.log", "post.log", "run.log")):
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match[1] == figure:
                found.append(match[2])
            elif not match and re.search(r"failed|error", line, re.IGNORECASE):
                failures.append((log.relative_to(ROOT), line.strip()))
    if len(found) == 1:
        return number(found[0], f"{bench}.{figure} at {corner}"), None
    if not found and failures:
        return None, failures[0]
    raise Missing(f"{bench}.{figure} at {corner}: {len(found)} printed values and no failure in {place}")


def collect(config, report, folder, values):
    """Every row at every crossing, as {row: {corner: value}}, and the failures that left no value.

    signoff leaves a row out of values.csv as a whole when a run of its bench failed, so such a row,
    and only such a row, is read from the logs of each crossing.
    """
    errors = {item["name"] for item in report["checks"]["spec"]["items"] if item["status"] == "error"}
    table, failures = {}, []
    for row in config["spec"]:
        bench, figure = row["figure"].split(".", 1)
        table[row["name"]] = {}
        in_csv = any(name == row["name"] for name, _ in values)
        if not in_csv and row["name"] not in errors:
            raise Missing(f"row {row['name']} is not in values.csv, and the report gives no error for it")
        for corner in config["corner"]:
            key = (row["name"], corner["name"])
            if key in values:
                value = values[key]
            elif in_csv:
                raise Missing(f"values.csv has no value of row {row['name']} at {corner['name']}")
            else:
                value, failure = from_logs(folder, bench, figure, corner["name"])
                if failure:
                    failures.append((row["name"], corner["name"], *failure))
            table[row["name"]][corner["name"]] = value
    for name, corner, log, line in failures:
        if name in LEVELS + MARGINS + DROPS:
            raise Missing(f"{name} at {corner} has no value: {line} ({log})")
    return table, failures


def source(report, folder):
    """Which netlists the run simulated: the report's note lists the cells that stayed SPICE
    netlists, and the run's netlists folder holds CELL.schematic.spice for those and CELL.spice for
    an extracted layout. Both must agree for every block."""
    notes = [note for check in report["checks"].values() for note in check.get("notes", [])]
    plain = [note.split(":")[0] for note in notes
             if note.endswith("simulated from the SPICE netlist, with no layout extracted")]
    schematic = {cell.strip() for note in plain for cell in note.split(",")}
    extracted = []
    for cell in BLOCKS:
        drawn = (folder / "netlists" / f"{cell}.spice").is_file()
        as_schematic = (folder / "netlists" / f"{cell}.schematic.spice").is_file()
        if cell in schematic and as_schematic and not drawn:
            continue
        if cell not in schematic and drawn and not as_schematic:
            extracted.append(cell.removeprefix("secaf_"))
            continue
        raise Missing(f"the report and the netlists folder do not say alike whether {cell} was extracted")
    if len(extracted) == len(BLOCKS):
        return "the extracted layouts of every block"
    if not extracted:
        return "the schematic netlists (``netlist/*.sp``), since no layout was extracted"
    return f"the extracted layouts of {', '.join(extracted)} and the schematics of the other blocks"


def passes(row, value):
    return value is not None and row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"≥ {row['min']:g} {unit}"
    return f"≤ {row['max']:g} {unit}"


def show(value, unit):
    return format(value, FORMATS.get(unit, ".4g"))


def corner_table(config, run):
    lines = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        supply, temperature = f"{corner['vdd']:g}", f"{corner['temp']:g}"
        lines.append([corner["name"], corner["process"], supply, temperature, passives])
    header = ["Crossing", "Process", "Supply (V)", "Temperature (C)", "R and C"]
    return "\n".join(list_table(f"Crossings of run {run}", header, lines))


def wide_row(row):
    return row["name"].startswith("wide_") or row["name"] == "wake"


def rows_table(config, table, failures, run, rows, title):
    binding = [row for row in rows if not row.get("stretch")]
    marks = {(name, corner): index + 1 for index, (name, corner, *_) in enumerate(failures)}
    header = ["Crossing"] + [f"{row['name']} ({row.get('unit', '')})" for row in binding] + ["Status"]
    lines = [["Limit"] + [limit(row) for row in binding] + [""]]
    for corner in config["corner"]:
        cells, missed = [corner["name"]], []
        for row in binding:
            value = table[row["name"]][corner["name"]]
            if value is None:
                cells.append(f"no value [{marks[row['name'], corner['name']]}]_")
            else:
                cells.append(show(value, row.get("unit", "")) + ("" if passes(row, value) else " fail"))
            if not passes(row, value):
                missed.append(row["name"])
        lines.append(cells + ["fail: " + ", ".join(missed) if missed else "pass"])
    status = ["Status"]
    for row in binding:
        missed = [corner["name"] for corner in config["corner"]
                  if not passes(row, table[row["name"]][corner["name"]])]
        status.append(f"fail at {len(missed)} crossings" if missed else "pass")
    lines.append(status + [""])
    return "\n".join(list_table(f"{title}, run {run}", header, lines))


def failure_notes(failures):
    lines = [f".. [{index + 1}] {name} at {corner}: ``{line}`` (``{log}``)"
             for index, (name, corner, log, line) in enumerate(failures)]
    return "\n\n".join(lines) + "\n" if lines else ""


def stretch_text(config, table, run):
    parts = []
    for row in config["spec"]:
        if not row.get("stretch") or not ("min" in row or "max" in row):
            continue
        missed = [corner["name"] for corner in config["corner"]
                  if not passes(row, table[row["name"]][corner["name"]])]
        state = f"is missed at {', '.join(missed)}" if missed else "is met at every crossing"
        parts.append(f"{row['name']} ({limit(row)}) {state}")
    return f"Stretch rows gate nothing. In run {run}, " + ", and ".join(parts) + "." if parts else ""


def full_scale_text(config, table, run):
    (low, low_corner), (high, high_corner) = extremes(config, table, "full_scale")
    return (f"The full scale (full_scale, the 100 kHz input level at which THD reaches 1 %, in V peak "
            f"differential) lies between {low:.3f} V at {low_corner} and {high:.3f} V at {high_corner} "
            f"in run {run}.")


def levels_table(config, table, run):
    units = {row["name"]: row.get("unit", "") for row in config["spec"]}
    header = ["Crossing", *(f"{name} ({units[name]})" if units[name] else name for name in LEVELS)]
    lines = [[corner["name"], *(show(table[name][corner["name"]], units[name]) for name in LEVELS)]
             for corner in config["corner"]]
    return "\n".join(list_table(f"Operating point and trim code at every crossing, run {run}", header, lines))


def extremes(config, table, name):
    pairs = [(table[name][corner["name"]], corner["name"]) for corner in config["corner"]]
    return min(pairs), max(pairs)


def margins_table(config, table, run):
    lines = []
    for name in MARGINS + DROPS:
        (least, low_corner), (greatest, high_corner) = extremes(config, table, name)
        lines.append([name, DEVICES[name], f"{least:.3f}", low_corner, f"{greatest:.3f}", high_corner])
    header = ["Figure", "Devices", "Least (V)", "At", "Greatest (V)", "At"]
    return "\n".join(list_table(f"Sink and source margins and follower drops, run {run}", header, lines))


def prose(text):
    return textwrap.fill(text, 100, break_long_words=False, break_on_hyphens=False) + "\n"


def page(config, report, table, failures, origin):
    run = config["name"]
    (low, low_corner), (high, high_corner) = extremes(config, table, "out_v")
    binding = [row["name"] for row in config["spec"] if not row.get("stretch")]
    return "\n".join([
        f".. generated by doc/gen_crossings.py from build/signoff/{run}/report.json, do not edit",
        "",
        "Crossings",
        "=========",
        "",
        prose(f"The channel is simulated at {len(config['corner'])} crossings of process, supply and "
              "temperature that the three corners of the specification do not reach: the skewed "
              "processes at both ends of supply and temperature, and the slow and fast transistors with "
              "resistors and capacitors moved the other way. "
              f"The run is made from the project's root with ``{COMMAND}``, which holds the binding rows "
              f"({', '.join(binding)}) to the limits of signoff/secaf.limits.toml, and thd_full_scale, the "
              "wide-mode rows and wake to those of signoff/secaf_datasheet.limits.toml. The rows "
              "butterworth, wide_butterworth and power hold at tt alone and are left out. "
              f"Every figure on this page is from run {run}, simulated on {origin}. "
              f"The verdict of the run was SIGNOFF {report['verdict']}."),
        corner_table(config, run),
        "Results",
        "-------",
        "",
        prose("A value outside its limit is marked fail. A crossing whose bench gave no value is counted "
              "as failed, and the note under the table gives the error and its log."),
        rows_table(config, table, failures, run, [row for row in config["spec"] if not wide_row(row)],
                   "Binding rows of the narrow mode at every crossing"),
        prose("The wide-mode rows run with wide high on the code trimmed with wide low, and wake is the "
              "start-up of the channel from the rising edge of en."),
        rows_table(config, table, failures, run, [row for row in config["spec"] if wide_row(row)],
                   "Binding rows of the wide mode and wake at every crossing"),
        failure_notes(failures),
        prose(stretch_text(config, table, run)),
        prose(full_scale_text(config, table, run)),
        "Operating point",
        "---------------",
        "",
        prose("The levels are the DC node voltages that the ac bench prints after trim (outputs on the p "
              "side). The trim code is picked at 27 C and 1.8 V with the models of each crossing, and "
              "f3db_untrimmed is the -3 dB frequency at the nominal code 6."),
        levels_table(config, table, run),
        prose(f"Over the crossings of run {run}, the output common mode (out_v) lies between {low:.3f} V "
              f"at {low_corner} and {high:.3f} V at {high_corner}."),
        prose("A margin is the least vds - vdsat of the devices in its group, so a negative value means a "
              "sink or source has left saturation."),
        margins_table(config, table, run),
    ])


def main():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    try:
        folder, report, values = load_run(config)
        table, failures = collect(config, report, folder, values)
        origin = source(report, folder)
    except Missing as error:
        print(f"gen_crossings: {error}", file=sys.stderr)
        return 1
    PAGE.write_text(page(config, report, table, failures, origin))
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
