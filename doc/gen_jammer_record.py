#!/usr/bin/env python3
"""Writes doc/jammer_record.rst from the jammer bench of `make jammer-record` and the model of `make records`.

doc/jammer_record.rst is generated: edit this script or the configuration, not the page.
"""
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import model, spice  # noqa: E402
from secaf.runs import Missing, check_extracted, heading, list_table, paragraph, printed, shown  # noqa: E402

CONFIG = "records/secaf_jammer.toml"
MODEL_CONFIG = "records/secaf_records.toml"
COMMANDS = ["make records", "make jammer-record"]
PAGE = ROOT / "doc" / "jammer_record.rst"

# peak differential volts of each jammer, as the bench names them
LEVELS = [(0.3, "0p3"), (0.6, "0p6"), (1.0, "1p0")]
JAMMER_LOW = 900e3
JAMMER_HIGH = 1.7e6
LIMIT_DBC = -55.0
HOLDS_DB = 3.0
FREE_PLATE_LIMIT_V = -0.1
BANKS = ["c1q1", "c2q1", "c1q2", "c2q2"]


def run_folder(config_path):
    name = tomllib.loads((ROOT / config_path).read_text())["name"]
    return ROOT / "build" / "signoff" / name


def model_im3(channel, level):
    """The model's product for jammers of `level` peak differential, half of it on each side."""
    return channel.im3_dbc(level / 2, JAMMER_LOW, JAMMER_HIGH)


def load_model(run, corner):
    try:
        return model.load(run / "spec" / "model" / corner / "model.json")[0]
    except ValueError as error:
        raise Missing(f"{error}; run `{COMMANDS[0]}` first") from None


def ties_drawn(run):
    """True when the extracted biquad2 of the run holds a pfet on a bit line, as the banks' ties are."""
    netlist = (run / "netlists" / "secaf_biquad2.spice").read_text()
    return any(model_name.startswith("sky130_fd_pr__pfet") and gate in {f"t{bit}" for bit in range(spice.BITS)}
               for _, _, gate, _, _, model_name in spice.mos_devices(netlist, "secaf_biquad2"))


def collect():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    run = run_folder(CONFIG)
    check_extracted(run, COMMANDS[1])
    model_run = run_folder(MODEL_CONFIG)
    check_extracted(model_run, COMMANDS[0])
    models = {(corner["temp"], corner["vdd"]): corner["name"]
              for corner in tomllib.loads((ROOT / MODEL_CONFIG).read_text())["corner"]}

    corners = []
    for corner in config["corner"]:
        log = run / "spec" / "jammer" / corner["name"] / "command.log"
        row = {"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
               "vdd": corner["vdd"], "code": printed(log, "trim_code"),
               "im3": {name: printed(log, f"im3_{name}_dbc") for _, name in LEVELS},
               "drift": max(abs(printed(log, f"im3_{name}_drift_db")) for _, name in LEVELS),
               "gain": printed(log, "gain_change_1p0_db"),
               "plate_min": printed(log, "free_plate_min_v"), "plate_max": printed(log, "free_plate_max_v"),
               "banks": {bank: printed(log, f"free_plate_min_{bank}_v") for bank in BANKS}}
        fit = models.get((corner["temp"], corner["vdd"]))
        row["model_corner"] = fit
        if fit is not None:
            channel = load_model(model_run, fit)
            row["model"] = {name: model_im3(channel, level) for level, name in LEVELS}
            row["model_code"] = channel.code
        corners.append(row)
    return run, model_run, corners


def limit_level(row):
    """Level at which the transistors' product reaches the limit, in log level between tested points."""
    points = [(level, row["im3"][name]) for level, name in LEVELS]
    for (low, low_dbc), (high, high_dbc) in zip(points, points[1:]):
        if low_dbc <= LIMIT_DBC < high_dbc:
            fraction = (LIMIT_DBC - low_dbc) / (high_dbc - low_dbc)
            return math.exp(math.log(low) + fraction * math.log(high / low))
    if points[0][1] >= LIMIT_DBC:
        return points[0][0]
    return None


def model_limit(row):
    """Lowest tested level where the model is more than HOLDS_DB from the transistors, or None."""
    for level, name in LEVELS:
        if abs(row["model"][name] - row["im3"][name]) > HOLDS_DB:
            return level
    return None


def comparison(row):
    return [(f"{level:.1f}", f"{row['im3'][name]:.1f}", f"{row['model'][name]:.1f}",
             f"{row['model'][name] - row['im3'][name]:+.1f}") for level, name in LEVELS]


def holds(row):
    level = model_limit(row)
    if level is None:
        return f"the model holds within {HOLDS_DB:g} dB of the transistors at every tested level"
    name = dict(LEVELS)[level]
    return (f"the model stops holding within {HOLDS_DB:g} dB of the transistors at {level:.1f} V, where it "
            f"reads {abs(row['model'][name] - row['im3'][name]):.2f} dB "
            f"{'below' if row['model'][name] < row['im3'][name] else 'above'} them")


def rise(row):
    """Rise of the transistors' product in dBc from the middle to the top level, and a third-order term's."""
    (middle, middle_name), (top, top_name) = LEVELS[-2:]
    return row["im3"][top_name] - row["im3"][middle_name], 40 * math.log10(top / middle)


def page(run, model_run, corners, drawn):
    tt = next(row for row in corners if row["name"] == "tt")
    crossings = [row for row in corners if row["name"] != "tt"]
    worst = max(crossings, key=lambda row: row["im3"]["1p0"])
    for row in (tt, worst):
        if row["model_corner"] is None:
            raise Missing(f"{MODEL_CONFIG} fits no model at {row['temp']:g} C and {row['vdd']:g} V for {row['name']}")
    reached = [(row, limit_level(row)) for row in corners if limit_level(row) is not None]
    highest = max(corners, key=lambda row: row["im3"]["1p0"])
    if reached:
        limit_text = ("On transistors the product reaches -55 dBc inside the tested range at "
                      + ", ".join(f"{row['name']} ({level:.2f} V)" for row, level in reached) + ".")
    else:
        limit_text = (f"On transistors the product stays below {LIMIT_DBC:g} dBc up to 1.0 V, the largest "
                      f"tested level, at every corner (highest {highest['im3']['1p0']:.1f} dBc at "
                      f"{highest['name']}), so the level at which it reaches {LIMIT_DBC:g} dBc lies beyond "
                      "1.0 V. The product is not extrapolated past the tested range.")
    drift = max(row["drift"] for row in corners)
    gain = max(abs(row["gain"]) for row in corners)
    low_banks = sorted({bank for row in corners for bank, value in row["banks"].items()
                        if value < FREE_PLATE_LIMIT_V})

    lines = [
        f".. generated by doc/gen_jammer_record.py from {shown(run)} and {shown(model_run)}, do not edit",
        ".. made by: " + "; ".join(COMMANDS),
        "",
        *heading("Large-jammer record", "="),
        *paragraph(
            "Two jammers of equal level at 900 kHz and 1.7 MHz make a third-order product at 100 kHz. The "
            "jammer bench drives them at 0.3, 0.6 and 1.0 V peak differential each, lets the channel settle "
            "for 100 us after trim and reads the product over the next 40 us, against a 100 kHz tone of the "
            "jammers' level. A 150 mV peak differential tone at 125 kHz runs with the jammers, and its gain is "
            "compared with a run without them. The bench also records the least and greatest level of the "
            "free plate of every trim unit that is off at the trimmed code. Every transistor figure on this "
            f"page comes from signoff run {CONFIG}, with every block simulated on its extracted layout. "
            "Every model figure comes from the channel model fitted in "
            f"signoff run {MODEL_CONFIG} at the same temperature and supply, with the typical process."),
        *heading("Product against level"),
        *paragraph(
            f"At tt {holds(tt)}. At {worst['name']}, the crossing where the 1.0 V product is highest, "
            f"{holds(worst)}; its model is the one fitted at {worst['model_corner']} "
            f"({worst['temp']:g} C, {worst['vdd']:g} V, typical process). There the product rises "
            f"{rise(worst)[0]:.1f} dB from {LEVELS[-2][0]:.1f} to {LEVELS[-1][0]:.1f} V against a tone of the "
            f"same level, where a third-order term rises {rise(worst)[1]:.1f} dB, and at tt "
            f"{rise(tt)[0]:.1f} dB. The model is fitted at trim code {tt['model_code']:.0f}."),
        *list_table(f"100 kHz product at tt (27 C, 1.8 V), trim code {tt['code']:.0f}",
                    ["Level (V peak differential)", "Transistors (dBc)", "Model (dBc)",
                     "Model less transistors (dB)"], comparison(tt)),
        *list_table(f"100 kHz product at {worst['name']} ({worst['process']}, {worst['temp']:g} C, "
                    f"{worst['vdd']:g} V), trim code {worst['code']:.0f}",
                    ["Level (V peak differential)", "Transistors (dBc)",
                     f"Model at {worst['model_corner']} (dBc)", "Model less transistors (dB)"],
                    comparison(worst)),
        *paragraph(limit_text),
        *heading("Every corner"),
        *paragraph(
            "The product is read after 100 us, and the one read over the 40 us before differs from it by at "
            f"most {drift:.2f} dB at any level and corner. The wanted tone's gain moves by at most "
            f"{gain:.3f} dB with the jammers present."),
        *list_table(f"Jammer bench, run {CONFIG}",
                    ["Corner", "Process", "Temperature (C)", "Supply (V)", "Code", "0.3 V (dBc)",
                     "0.6 V (dBc)", "1.0 V (dBc)", "Gain change at 1.0 V (dB)"],
                    [(row["name"], row["process"], f"{row['temp']:g}", f"{row['vdd']:g}", f"{row['code']:.0f}",
                      *(f"{row['im3'][name]:.1f}" for _, name in LEVELS), f"{row['gain']:+.3f}")
                     for row in corners]),
        *heading("Free plates"),
        *paragraph(
            "Each off unit's free plate is held at its bank's terminal a by a tie on its bit, so it follows "
            "that terminal. The table gives the least level of the off units' free plates of each bank over "
            "the three levels, and the greatest of all. The datasheet holds the least at -0.1 V or above."
            + ("" if drawn else " The extracted biquad2 of this run holds no tie, so the free plates of its "
               "banks (c1q2 and c2q2) float, and their figures are those of untied units.")
            + (f" Banks below -0.1 V at some corner: {', '.join(low_banks)}." if low_banks else "")),
        *list_table("Least and greatest free-plate level (V)",
                    ["Corner", *(f"Least, {bank}" for bank in BANKS), "Greatest"],
                    [(row["name"], *(f"{row['banks'][bank]:.3f}" for bank in BANKS), f"{row['plate_max']:.3f}")
                     for row in corners]),
    ]
    PAGE.write_text("\n".join(lines).rstrip() + "\n")


def main():
    try:
        run, model_run, corners = collect()
        drawn = ties_drawn(run)
        page(run, model_run, corners, drawn)
    except (Missing, spice.SimulationError, OSError) as error:
        print(f"gen_jammer_record: {error}", file=sys.stderr)
        return 1
    print(f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
