#!/usr/bin/env python3
"""Trims the channel model over random RC factors and follows each trimmed code to every records corner.

Writes doc/trim_statistics.rst and doc/trim_residual.png, both generated: edit this script, not them.
Run `make layout` and `signoff run records/secaf_records.toml -j 2` first. An argument names another
records run folder.
"""
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import measure, model, trim  # noqa: E402
from secaf.runs import Missing, check_extracted, heading, list_table, paragraph, shown  # noqa: E402

CONFIG = "records/secaf_records.toml"
COMMANDS = ["make layout", f"signoff run {CONFIG} -j 2", "python3 records/trim_statistics.py"]
PAGE = ROOT / "doc/trim_statistics.rst"
PNG = ROOT / "doc/trim_residual.png"

SEED = 2026
DRAWS = 2000
SPREAD = 0.30
BAND_HZ = (552.15e3, 674.85e3)

# the trim search's 200 points a decade from 1 kHz, cut at 3.2 MHz, which is above every f3db here
FREQ = np.logspace(3, 6.5, 701)


def f3db(channel):
    return measure.f3db(FREQ, channel.response(FREQ))


def pick(channel, factor):
    """The trim search's code on the model, and its f3db."""
    table = {code: f3db(channel.at_code(code, factor)) for code in trim.CODES}
    code = trim.nearest_code(table)
    return code, table[code]


def trim_range(channel, law=None):
    """RC factors that the banks can take back to the fitted code's capacitance."""
    law = model.drawn_law() if law is None else law
    base = law.mean_scale(channel.code)
    return base / law.mean_scale(max(trim.CODES)), base / law.mean_scale(min(trim.CODES))


def load_models(run):
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = []
    for corner in config["corner"]:
        path = run / "spec/model" / corner["name"] / "model.json"
        try:
            channel, temp_c = model.load(path)
        except ValueError as error:
            raise Missing(f"{error}; run `{COMMANDS[1]}` first") from None
        if not math.isclose(temp_c, corner["temp"]):
            raise Missing(f"{shown(path)} is fitted at {temp_c:g} C, not at its corner's {corner['temp']:g} C")
        corners.append({"name": corner["name"], "temp": corner["temp"], "vdd": corner["vdd"], "channel": channel})
    at_trim = [row for row in corners if row["temp"] == trim.TRIM_TEMP and row["vdd"] == trim.TRIM_VDD]
    if len(at_trim) != 1:
        raise Missing(f"{CONFIG} needs exactly one corner at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V")
    check_extracted(run, COMMANDS[1])
    return config["name"], at_trim[0], corners


def simulate(trimmed, corners):
    factors = np.random.default_rng(SEED).uniform(1 - SPREAD, 1 + SPREAD, DRAWS)
    codes = np.empty(DRAWS, dtype=int)
    f3db_hz = np.empty((DRAWS, len(corners)))
    for draw, factor in enumerate(factors):
        codes[draw], _ = pick(trimmed["channel"], factor)
        for index, row in enumerate(corners):
            f3db_hz[draw, index] = f3db(row["channel"].at_code(codes[draw], factor))
    return factors, codes, f3db_hz


def summarise(trimmed, corners, factors, codes, f3db_hz):
    at_trim = next(index for index, row in enumerate(corners) if row is trimmed)
    residual = 100 * (f3db_hz[:, at_trim] / trim.TARGET_HZ - 1)
    meets = (f3db_hz >= BAND_HZ[0]) & (f3db_hz <= BAND_HZ[1])
    low, high = trim_range(trimmed["channel"])
    ends = np.isin(codes, [min(trim.CODES), max(trim.CODES)])
    beyond = (factors < low) | (factors > high)
    return {
        "residual": residual,
        "meets": meets,
        "all_meet": meets.all(axis=1),
        "ends": ends,
        "beyond": beyond,
        "range": (low, high),
    }


def draw_histogram(residual, beyond, name, trimmed):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    bins = np.linspace(math.floor(residual.min()) - 0.5, math.ceil(residual.max()) + 0.5, 61)
    axis.hist([residual[~beyond], residual[beyond]], bins=bins, stacked=True, color=["C0", "C3"],
              label=["RC factor inside the trim range", "RC factor beyond the trim range"])
    for edge, label in zip(BAND_HZ, ["ends of the f3db row", None]):
        axis.axvline(100 * (edge / trim.TARGET_HZ - 1), color="k", ls="--", lw=0.8, label=label)
    axis.set_xlabel(f"f3db residual at {trim.TRIM_TEMP:g} C, {trim.TRIM_VDD:g} V after trim "
                    f"(% of {trim.TARGET_HZ / 1e3:g} kHz)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model fitted at {trimmed['name']} in run {name}, RC factor uniform {1 - SPREAD:g} "
                   f"to {1 + SPREAD:g}, seed {SEED}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)
    plt.close(figure)


def percent(mask):
    return f"{100 * np.mean(mask):.1f} %"


def page(name, run, trimmed, corners, factors, codes, f3db_hz, summary):
    residual, beyond = summary["residual"], summary["beyond"]
    low, high = summary["range"]
    first, last = min(trim.CODES), max(trim.CODES)
    points = [(row["name"], f"{row['temp']:g}", f"{row['vdd']:g}",
               f"{f3db_hz[:, index].min() / 1e3:.1f}", f"{f3db_hz[:, index].max() / 1e3:.1f}",
               percent(summary["meets"][:, index])) for index, row in enumerate(corners)]
    counts = [(str(code), str(int(np.sum(codes == code)))) for code in trim.CODES]
    outside = [(f"{factors[draw]:.5f}", str(codes[draw]), f"{residual[draw]:+.2f}",
                "yes" if summary["all_meet"][draw] else "no")
               for draw in np.argsort(factors) if beyond[draw]]
    lines = [
        f".. generated by records/trim_statistics.py from {shown(run)}, do not edit",
        ".. made by: " + "; ".join(COMMANDS),
        "",
        *heading("Trim statistics", "="),
        *paragraph(
            f"Every RC product of the channel is moved by one factor, drawn uniformly from {1 - SPREAD:g} to "
            f"{1 + SPREAD:g} ({DRAWS} draws, seed {SEED}). The trim search then picks, on the behavioural model "
            f"fitted at {trimmed['name']} ({trim.TRIM_TEMP:g} C, {trim.TRIM_VDD:g} V), the code whose -3 dB "
            f"frequency lies nearest {trim.TARGET_HZ / 1e3:g} kHz. That code is held at every corner of the "
            "records, on the model fitted at the corner and moved by the same factor. The models come from "
            f"run {name}, with every block simulated on its extracted layout. Every figure on this page is from the model."),
        *heading("Residual after trim"),
        *paragraph(
            f"At the trim point the residual spans {residual.min():+.2f} % to {residual.max():+.2f} %, with a "
            f"standard deviation of {residual.std():.2f} % and a mean of {residual.mean():+.2f} %. "
            f"{percent(summary['all_meet'])} of the draws hold the f3db row ({BAND_HZ[0] / 1e3:g} to "
            f"{BAND_HZ[1] / 1e3:g} kHz) at every corner, and {percent(summary['ends'])} land on code {first} "
            f"or {last}."),
        ".. figure:: trim_residual.png",
        "",
        *paragraph(
            f"Residual of the -3 dB frequency at {trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V after trim, "
            f"from the model (signoff run {CONFIG}, every block extracted).", "   "),
        *list_table(f"f3db after trim at each corner, {DRAWS} draws",
                    ["Corner", "Temperature (C)", "Supply (V)", "Least (kHz)", "Greatest (kHz)", "Within the row"],
                    points),
        *list_table("Draws on each code", ["Code", "Draws"], counts),
        *heading("Factors beyond the trim range"),
        *paragraph(
            f"The model is fitted at code {trimmed['channel'].code}, so the banks ({model.drawn_law().mean_scale(first):.3f} "
            f"to {model.drawn_law().mean_scale(last):.3f} of the nominal capacitance on their drawn law) take back RC factors from {low:.4f} to "
            f"{high:.4f}. {int(beyond.sum())} of the {DRAWS} draws lie beyond that range ({percent(beyond)}) and "
            "are kept in every figure above."),
    ]
    if outside:
        lines += list_table("Draws beyond the trim range", ["RC factor", "Code", "Residual (%)", "f3db row held"],
                            outside)
    PAGE.write_text("\n".join(lines).rstrip() + "\n")


def main():
    config_name = tomllib.loads((ROOT / CONFIG).read_text())["name"]
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff" / config_name
    try:
        name, trimmed, corners = load_models(run.resolve())
        factors, codes, f3db_hz = simulate(trimmed, corners)
    except (Missing, ValueError) as error:
        print(f"trim_statistics: {error}", file=sys.stderr)
        return 1
    summary = summarise(trimmed, corners, factors, codes, f3db_hz)
    residual, beyond = summary["residual"], summary["beyond"]

    print(f"{DRAWS} draws, RC factor {1 - SPREAD:g} to {1 + SPREAD:g}, seed {SEED}, model from {run}")
    print(f"residual at {trim.TRIM_TEMP:g} C: mean {residual.mean():+.3f} %, sigma {residual.std():.3f} %, "
          f"from {residual.min():+.3f} to {residual.max():+.3f} %")
    for index, row in enumerate(corners):
        spread = f3db_hz[:, index] / 1e3
        print(f"  {row['name']:10s} f3db {spread.min():7.1f} to {spread.max():7.1f} kHz,"
              f" within the row {percent(summary['meets'][:, index])}")
    print(f"f3db row held at every corner: {percent(summary['all_meet'])}")
    print(f"code {min(trim.CODES)} or {max(trim.CODES)}: {percent(summary['ends'])}")
    print(f"trim range {summary['range'][0]:.4f} to {summary['range'][1]:.4f}: {int(beyond.sum())} draws beyond it")

    draw_histogram(residual, beyond, name, trimmed)
    page(name, run.resolve(), trimmed, corners, factors, codes, f3db_hz, summary)
    print(f"wrote {PAGE.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
