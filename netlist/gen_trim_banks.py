#!/usr/bin/env python3
import csv
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VALUES = HERE / "trim_banks.csv"
SWITCHES = HERE / "trim_switches.csv"

# name, switch source level (V), side of the MIM bottom plate, use
BANKS = [
    ("secaf_trim_bank_c1q1", 0.75, "b", "c1 of biquad1"),
    ("secaf_trim_bank_c2q1", 0.0, "b", "c2 of biquad1"),
    ("secaf_trim_bank_c1q2", 0.75, "a", "c1 of biquad2"),
    ("secaf_trim_bank_c2q2", 0.0, "b", "c2 of biquad2"),
]

FIXED_FRACTION = 0.72
UNIT_FRACTION = 0.047
BITS = 4

MIM_DENSITY = 2.0  # fF/um2
MIM_EDGE = 0.15  # um
MIN_UNIT_SIDE = 5.0  # um

TAU_TARGET = 2.5e-9  # s, limit 1/(2 pi 50 f0) = 5.19 ns
SWITCH_LENGTH = 0.15
DIFFUSION = 0.29


MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"


def number(value):
    return f"{round(value, 4):g}"


def square_side(capacitance_ff):
    return round(math.sqrt(capacitance_ff / MIM_DENSITY) - MIM_EDGE, 2)


def square_capacitance(side):
    return MIM_DENSITY * (side + MIM_EDGE) ** 2


def table(path, columns):
    """Rows of a generated csv table, keyed by the first column."""
    if not path.is_file():
        raise ValueError(f"missing {path}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    if not reader or list(reader[0].keys()) != columns:
        raise ValueError(f"{path} must have the columns {','.join(columns)}")
    return reader


def nominal_values():
    """Nominal capacitance of each bank in pF, as fitted by netlist/fit_banks.py."""
    values = {row["name"]: float(row["nominal_pf"]) for row in table(VALUES, ["name", "nominal_pf"])}
    missing = [name for name, *_ in BANKS if name not in values]
    if missing:
        raise ValueError(f"{VALUES} has no value for {' '.join(missing)}")
    return values


def finger_table():
    """Finger width and worst on-resistance for each characterised source level.

    Raised sources sit near threshold, where a 6 um finger has about four times the
    conductance per width of a 1 um finger, so those switches use 6 um fingers.
    """
    rows = table(SWITCHES, ["source_v", "finger_um", "worst_ron_ohm", "process", "temp_c"])
    return {float(row["source_v"]): (float(row["finger_um"]), float(row["worst_ron_ohm"])) for row in rows}


def finger_choice(source_level, fingers):
    levels = [level for level in fingers if level >= source_level]
    if not levels:
        raise ValueError(f"no switch finger characterized for a source at {source_level} V")
    return fingers[min(levels)]


def plates(bottom_side, node):
    if bottom_side == "b":
        return "a", node
    if bottom_side == "a":
        return node, "a"
    raise ValueError(f"bottom plate side must be a or b, not {bottom_side}")


def mim_line(name, top, bottom, side):
    return f"{name} {top} {bottom} {MIM} w={side:.2f} l={side:.2f}"


def nfet_line(name, drain, gate, source, body, fingers, finger_width):
    width = fingers * finger_width
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION * fingers)
    size = f"w={number(width)} l={number(SWITCH_LENGTH)}"
    if fingers > 1:
        size += f" nf={fingers}"
    return (f"{name} {drain} {gate} {source} {body} {NFET} {size} ad={number(area)} as={number(area)} "
            f"pd={number(perimeter)} ps={number(perimeter)}")


def bank(name, nominal_pf, source_level, bottom_side, use, fingers):
    nominal_ff = nominal_pf * 1000
    unit_side = square_side(UNIT_FRACTION * nominal_ff)
    if unit_side < MIN_UNIT_SIDE:
        raise ValueError(f"{name}: unit side {unit_side} um is below {MIN_UNIT_SIDE} um")
    unit_ff = square_capacitance(unit_side)

    fixed_count = math.ceil(FIXED_FRACTION / UNIT_FRACTION)
    fixed_side = square_side(FIXED_FRACTION * nominal_ff / fixed_count)
    fixed_ff = fixed_count * square_capacitance(fixed_side)

    finger_width, finger_ron = finger_choice(source_level, fingers)
    base_fingers = math.ceil(finger_ron * unit_ff * 1e-15 / TAU_TARGET)

    lines = [
        f"* {use}, {nominal_pf:.2f} pF nominal, cu {unit_ff:.1f} fF, cfix {fixed_ff:.0f} fF",
        f".subckt {name} a b " + " ".join(f"t{bit}" for bit in range(BITS)) + " vss",
        "",
        f"* fixed part, {fixed_count} squares near one unit each",
    ]
    top, bottom = plates(bottom_side, "b")
    lines += [mim_line(f"xcf{index}", top, bottom, fixed_side) for index in range(fixed_count)]

    for bit in range(BITS):
        node = f"u{bit}"
        count = 2 ** bit
        fingers = count * base_fingers
        tau = finger_ron / fingers * count * unit_ff * 1e-15
        top, bottom = plates(bottom_side, node)
        lines += ["", f"* unit {bit}, {count} x cu"]
        lines += [mim_line(f"xcu{bit}_{index}", top, bottom, unit_side) for index in range(count)]
        lines.append(f"* {fingers} x {number(finger_width)} um, worst ron x c {tau * 1e9:.2f} ns "
                     f"with the source at {number(source_level)} V")
        lines.append(nfet_line(f"xsw{bit}", node, f"t{bit}", "b", "vss", fingers, finger_width))

    lines.append(f".ends {name}")
    area = fixed_count * fixed_side ** 2 + (2 ** BITS - 1) * unit_side ** 2
    return lines, area


def write(values, output=HERE / "secaf_trim_bank.sp"):
    fingers = finger_table()
    text = ["* generated by netlist/gen_trim_banks.py, do not edit by hand"]
    total_area = 0.0
    for name, source_level, bottom_side, use in BANKS:
        lines, area = bank(name, values[name], source_level, bottom_side, use, fingers)
        text += [""] + lines
        total_area += area
    output.write_text("\n".join(text) + "\n")
    return total_area


def main():
    total_area = write(nominal_values())
    print(f"all banks: {total_area:.0f} um2 of mim, written to netlist/secaf_trim_bank.sp")


if __name__ == "__main__":
    main()
