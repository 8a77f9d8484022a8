#!/usr/bin/env python3
"""Sweeps the jammers' level on the channel model fitted at tt by the records run.

Writes doc/jammer_sweep.rst and doc/im3_level.png, both generated: edit this script, not them.
Run `make layout` and `signoff run records/secaf_records.toml -j 2` first. An argument names
another model.json, which must sit in a records run folder beside that run's im3 bench.
"""
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import model  # noqa: E402
from secaf.runs import Missing, check_extracted, heading, list_table, paragraph, printed, shown  # noqa: E402

CONFIG = "records/secaf_records.toml"
COMMANDS = ["make layout", f"signoff run {CONFIG} -j 2", "python3 records/jammer_sweep.py"]
PAGE = ROOT / "doc/jammer_sweep.rst"
PNG = ROOT / "doc/im3_level.png"

JAMMER_LOW = 900e3
JAMMER_HIGH = 1.7e6
BENCH_LEVEL = 0.150
LIMIT_DBC = -55.0

# peak differential volts, both jammers at the same level
TABLE_LEVELS = np.logspace(-2, 0, 13)
CURVE_LEVELS = np.logspace(-2, 0, 121)
SEARCH = (1e-3, TABLE_LEVELS[-1])


def im3_dbc(channel, level):
    """Model IM3 for jammers of `level` peak differential, half of it on each side."""
    return channel.im3_dbc(level / 2, JAMMER_LOW, JAMMER_HIGH)


def level_at(channel, limit_dbc=LIMIT_DBC, search=SEARCH):
    """Peak differential level inside `search` at which the model's IM3 reaches `limit_dbc`, or None.

    The search stops at the sweep's top, the largest level that the transistors are tested at, so the
    third-order term is never extrapolated beyond it.
    """
    def excess(log_level):
        return im3_dbc(channel, math.exp(log_level)) - limit_dbc

    low, high = (math.log(value) for value in search)
    if excess(low) > 0:
        raise ValueError(f"model IM3 is above {limit_dbc:g} dBc already at {search[0]:g} V")
    if excess(high) < 0:
        return None
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12))


def load_model(path):
    try:
        return model.load(path)[0]
    except ValueError as error:
        raise Missing(f"{error}; run `{COMMANDS[1]}` first") from None


def collect(model_path):
    """The tt model and, at every corner of the records, the model's and the transistors' IM3."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    channel = load_model(model_path)
    # run/spec/model/tt/model.json
    parents = model_path.resolve().parents
    run = parents[min(3, len(parents) - 1)]
    check_extracted(run, COMMANDS[1])

    corners = []
    for corner in config["corner"]:
        name = corner["name"]
        row = {"name": name, "temp": corner["temp"], "vdd": corner["vdd"], "model": None, "transistors": None,
               "miss": None}
        try:
            row["model"] = im3_dbc(load_model(run / "spec/model" / name / "model.json"), BENCH_LEVEL)
            row["transistors"] = printed(run / "spec/im3" / name / "command.log", "im3_dbc")
        except Missing as error:
            # the curve is drawn at tt, so tt can't go without; a miss elsewhere is listed
            if name == "tt":
                raise Missing(f"{error}; run `{COMMANDS[1]}` first") from None
            row["miss"] = str(error)
        corners.append(row)
    return config["name"], run, channel, corners


def draw(channel, corners):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.semilogx(CURVE_LEVELS * 1e3, [im3_dbc(channel, level) for level in CURVE_LEVELS], "C0",
                  label="model fitted at tt")
    for row, marker in zip(corners, "osv^D"):
        if row["transistors"] is not None:
            axis.plot(BENCH_LEVEL * 1e3, row["transistors"], marker, ms=6, mfc="none",
                      label=f"transistors, {row['name']} ({row['temp']:g} C, {row['vdd']:g} V)")
    fitted = [row["model"] for row in corners if row["model"] is not None]
    axis.plot([BENCH_LEVEL * 1e3] * len(fitted), fitted, "k+", ms=7, label="model fitted at each corner")
    axis.axhline(LIMIT_DBC, color="C3", ls="--", lw=1, label=f"limit {LIMIT_DBC:g} dBc")
    axis.axvline(BENCH_LEVEL * 1e3, color="grey", lw=0.6)
    axis.set_xlabel("jammer level, each tone (mV peak differential)")
    axis.set_ylabel("IM3 at 100 kHz (dBc)")
    axis.set_title("Model and transistors (every block extracted), signoff run records/secaf_records.toml",
                   fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)
    plt.close(figure)


def dbc(value):
    return "no figure" if value is None else f"{value:.1f}"


def page(name, run, channel, corners, limit_level, rejection):
    tt = next(row for row in corners if row["name"] == "tt")
    top = TABLE_LEVELS[-1]
    if limit_level is None:
        where = (f"The model stays below {LIMIT_DBC:g} dBc up to {top:.1f} V peak differential, the top of the "
                 f"sweep ({im3_dbc(channel, top):.1f} dBc there). The sweep stops at the largest level that the "
                 "transistors are tested at, and the third-order term is not extrapolated beyond it.")
    else:
        where = f"The model reaches {LIMIT_DBC:g} dBc at {limit_level:.2f} V peak differential."
    sweep = [(f"{level * 1e3:.1f}", f"{level * 500:.1f}", f"{im3_dbc(channel, level):.1f}") for level in TABLE_LEVELS]
    points = [(row["name"], f"{row['temp']:g}", f"{row['vdd']:g}", dbc(row["model"]), dbc(row["transistors"]),
               "" if row["miss"] else f"{row['model'] - row['transistors']:+.1f}")
              for row in corners]
    misses = [f"* {row['name']}: {row['miss']}" for row in corners if row["miss"]]
    lines = [
        f".. generated by records/jammer_sweep.py from {shown(run)}, do not edit",
        ".. made by: " + "; ".join(COMMANDS),
        "",
        *heading("Jammer level sweep", "="),
        *paragraph(
            "Two jammers at 900 kHz and 1.7 MHz, of equal level, make a third-order product at 100 kHz in "
            "the channel's followers. The product is given against an in-band tone of the jammers' level at "
            "100 kHz. Every model figure on this page comes from the behavioural model fitted at tt (27 C, "
            f"1.8 V) in run {name}, and every transistor figure from the im3 bench of the same run, with "
            "every block simulated on its extracted layout."),
        *heading("IM3 against level"),
        *paragraph(
            "The model's product rises 3 dB per dB of jammer level, so IM3 in dBc rises 2 dB per dB. At the "
            f"bench level of {BENCH_LEVEL * 1e3:.0f} mV peak differential the model reads {tt['model']:.1f} dBc "
            f"and the transistors {tt['transistors']:.1f} dBc. {where} The transistors at 0.3, 0.6 and "
            "1.0 V, beside this model, are in the large-jammer record."),
        *list_table("Model IM3 at tt, both jammers at the same level",
                    ["Level (mV peak differential)", "Level (mV peak a side)", "IM3 (dBc)"], sweep),
        ".. figure:: im3_level.png",
        "",
        *paragraph(
            "IM3 of the model fitted at tt against jammer level, with the transistors' IM3 at "
            f"{BENCH_LEVEL * 1e3:.0f} mV at every corner (signoff run {CONFIG}, every block extracted).", "   "),
        *heading("Model against transistors"),
        *paragraph("Each corner's model is fitted in the same run at its own temperature and supply."),
        *list_table(f"IM3 at {BENCH_LEVEL * 1e3:.0f} mV peak differential, run {name}",
                    ["Corner", "Temperature (C)", "Supply (V)", "Model (dBc)", "Transistors (dBc)",
                     "Model less transistors (dB)"], points),
    ]
    if misses:
        lines += ["The following corners gave no figure:", "", *misses, ""]
    lines += [
        *heading("Selectivity"),
        *paragraph(
            "The model's followers make the product but do not compress the tones, so the model's rejection "
            f"does not change with jammer level. At tt it is {rejection[0]:.2f} dB at 900 kHz and "
            f"{rejection[1]:.2f} dB at 1.7 MHz below the level at DC. Compression of the jammers at high "
            "level, where the circuit has any, is not in the model."),
    ]
    PAGE.write_text("\n".join(lines).rstrip() + "\n")


def main():
    default = ROOT / "build/signoff" / tomllib.loads((ROOT / CONFIG).read_text())["name"] / "spec/model/tt/model.json"
    model_path = Path(sys.argv[1]) if len(sys.argv) > 1 else default
    try:
        name, run, channel, corners = collect(model_path)
        limit_level = level_at(channel)
    except (Missing, ValueError) as error:
        print(f"jammer_sweep: {error}", file=sys.stderr)
        return 1
    rejection = (channel.rejection_db(JAMMER_LOW), channel.rejection_db(JAMMER_HIGH))

    print(f"model fitted at tt, {model_path}")
    print(f"{'level mV diff':>14} {'IM3 dBc':>9} {'rej 900k dB':>12} {'rej 1.7M dB':>12}")
    for level in TABLE_LEVELS:
        print(f"{level * 1e3:14.1f} {im3_dbc(channel, level):9.2f} {rejection[0]:12.2f} {rejection[1]:12.2f}")
    print("rejection is level-independent: the model's followers do not compress the tones")
    if limit_level is None:
        print(f"model below {LIMIT_DBC:g} dBc up to {TABLE_LEVELS[-1]:g} V peak differential, the top of the sweep")
    else:
        print(f"level at {LIMIT_DBC:g} dBc: {limit_level:.3f} V peak differential")
    print(f"IM3 at {BENCH_LEVEL * 1e3:.0f} mV peak differential:")
    for row in corners:
        print(f"  {row['name']:10s} model {dbc(row['model']):>7} dBc  transistors {dbc(row['transistors']):>7} dBc"
              + (f"  ({row['miss']})" if row["miss"] else ""))

    draw(channel, corners)
    page(name, run, channel, corners, limit_level, rejection)
    print(f"wrote {PAGE.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
