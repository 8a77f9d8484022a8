#!/usr/bin/env python3
"""On-resistance of biquad2's wide-mode switches against 1 % of the smaller resistor half, R1's.

The channel in its testbench, from the schematics, is held at an operating point with wide high
at 1.62 V, -40 and 85 C, over tt ss ff sf fs with typical passives. Each switch's resistance is
1/gds there, at its own out1 level; the half's resistance is read from one bar of the same card
with 10 mV across it. Exits 1 if any switch exceeds 1 %.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from secaf import spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
BLOCKS = ["secaf_trim_bank.sp", "secaf_bias.sp", "secaf_biquad1.sp", "secaf_biquad2.sp", "secaf_buffer.sp"]

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

# the start-up file that signoff gives ngspice for this kit; without hspice compatibility the kit's
# ss bins of the 0.42 um trim-switch fingers stop on BSIM4's parameter check
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
TEMPERATURES = [-40, 85]
SUPPLY = 1.62
STEP = 0.01
LIMIT_PCT = 1.0

SWITCHES = ["xw1p", "xw2p", "xw1n", "xw2n"]
NFET = "sky130_fd_pr__nfet_01v8"


def header(process, temp):
    lines = [f"* {process}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_nom.spice",
             f".include {KIT}/continuous/parameters_cap_nom.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_typical__cap_typical.spice",
              f".include {KIT}/rescap/res_typical__cap_typical__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={SUPPLY:g}"]
    return "\n".join(lines)


def resistor_half():
    """Card and size of the first half of R1, the smaller of the halves that the switches short."""
    for tokens in spice.subckt((HERE / "secaf_biquad2.sp").read_text(), "secaf_biquad2")[1]:
        if tokens[0] == "xr1ap":
            size = next(line for line in (HERE / "secaf_biquad2.sp").read_text().splitlines()
                        if line.startswith("xr1ap ")).split()[5:]
            return tokens[4], " ".join(size)
    raise ValueError("no resistor half xr1ap in biquad2's schematic")


def probes():
    found = {"out1": "v(xdut.out1p)", "half": "i(vhalf)"}
    for name in SWITCHES:
        found[name] = spice.mos_probe(f"xdut.xq2.{name}", NFET, "gds")
    return found


def deck(process, temp):
    card, size = resistor_half()
    circuit = "".join(f".include {HERE / block}\n" for block in BLOCKS[:-1]) + spice.channel_circuit()
    circuit += f"vhalf half 0 {STEP}\nxhalf half 0 0 {card} {size}\n"
    control = ["set num_threads=1", "alterparam wide=1", "reset", "op"]
    control += [f"print {probe}" for probe in probes().values()]
    return spice.deck(f"wide-mode switches of biquad2, {process}, {temp} C", header(process, temp),
                      HERE / BLOCKS[-1], circuit, "\n".join(control))


def values(log, count):
    """Printed values of every probe, in the order printed, `count` times each."""
    found = {}
    for name, probe in probes().items():
        numbers = re.findall(rf"(?mi)^{re.escape(probe)}\s*=\s*(\S+)\s*$", log)
        if len(numbers) != count:
            raise RuntimeError(f"expected {count} values of {probe}, found {len(numbers)}")
        found[name] = [float(number) for number in numbers]
    return found


def characterise(point, folder):
    process, temp = point
    log = spice.run(deck(process, temp), folder, f"wide_switch_{process}_{temp}")
    printed = values(log, 1)
    rows = []
    for position in range(1):
        current = printed["half"][position]
        if not current < 0:
            raise RuntimeError(f"{process}, {temp} C: the resistor half carries {current} A")
        half = STEP / -current
        for name in SWITCHES:
            conductance = printed[name][position]
            if not conductance > 0:
                raise RuntimeError(f"{process}, {temp} C: {name} has gds {conductance}")
            ron = 1 / conductance
            rows.append((process, temp, name, printed["out1"][position], ron, half, 100 * ron / half))
    return rows


def main():
    folder = ROOT / "build" / "switches"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    try:
        with ThreadPoolExecutor(2) as pool:
            points = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]
            rows = [row for rows in pool.map(lambda point: characterise(point, folder), points) for row in rows]
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        print(f"wide switch check failed: {error}", file=sys.stderr)
        return 1
    print("process temp_c switch out1_v ron_ohm half_ohm ratio_pct")
    for process, temp, name, level, ron, half, ratio in rows:
        print(f"{process:7s} {temp:6d} {name:6s} {level:6.3f} {ron:7.1f} {half:8.0f} {ratio:9.3f}")
    worst = max(rows, key=lambda row: row[-1])
    print(f"worst {worst[-1]:.3f} % ({worst[4]:.1f} ohm against {worst[5]:.0f} ohm) at {worst[0]}, "
          f"{worst[1]} C, {worst[2]}, out1 at {worst[3]:.3f} V; limit {LIMIT_PCT:g} %")
    return 0 if worst[-1] <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
