import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import banks, bench, measure, spice, trim  # noqa: E402

FREQ = 100e3

# dc levels at tt: x and y of biquad2 at the out1 level, out2 near 1.1 V, biquad1's x and y at the input
OUT1_LEVEL = 0.6
OUT2_LEVEL = 1.1
INPUT_LEVEL = 1.1

# biquad2 with every port on a source and wide low; biquad1's banks alone from their schematic, both halves
# in parallel as in the narrow mode
CIRCUIT = f"""
vvdd vdd 0 {{vdd}}
vvbp vbp 0 {{vdd - 1.0}}
vinp inp 0 {OUT1_LEVEL}
vinn inn 0 {OUT1_LEVEL}
vxp xp 0 dc {OUT1_LEVEL} ac {{ac_x}}
vxn xn 0 dc {OUT1_LEVEL} ac {{ac_x}}
vyp yp 0 dc {OUT1_LEVEL} ac {{ac_y}}
vyn yn 0 dc {OUT1_LEVEL} ac {{ac_y}}
voutp outp 0 {OUT2_LEVEL}
voutn outn 0 {OUT2_LEVEL}
xq2 vdd 0 vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3 0 secaf_biquad2

vc1q1_a c1q1_a 0 dc {INPUT_LEVEL} ac {{ac_x}}
vc1q1_b c1q1_b 0 {OUT1_LEVEL}
xc1q1a c1q1_a c1q1_b t0 t1 t2 t3 0 secaf_trim_bank_c1q1a
xc1q1b c1q1_a c1q1_b t0 t1 t2 t3 0 secaf_trim_bank_c1q1b
vc2q1_a c2q1_a 0 dc {INPUT_LEVEL} ac {{ac_y}}
vc2q1_b c2q1_b 0 0
xc2q1a c2q1_a c2q1_b t0 t1 t2 t3 0 secaf_trim_bank_c2q1a
xc2q1b c2q1_a c2q1_b t0 t1 t2 t3 0 secaf_trim_bank_c2q1b

.param code=6 ac_x=0 ac_y=0
.param bit0={{floor(code/1)-2*floor(code/2)}}
.param bit1={{floor(code/2)-2*floor(code/4)}}
.param bit2={{floor(code/4)-2*floor(code/8)}}
.param bit3={{floor(code/8)-2*floor(code/16)}}
vt0 t0 0 {{bit0*vdd}}
vt1 t1 0 {{bit1*vdd}}
vt2 t2 0 {{bit2*vdd}}
vt3 t3 0 {{bit3*vdd}}
"""

# bank, excitation, current probe; c1 of biquad2 is read across from x to out, c2 as y's whole admittance
PROBES = {
    "c1q2_p": ("ac_x", "i(voutp)"),
    "c1q2_n": ("ac_x", "i(voutn)"),
    "c2q2_p": ("ac_y", "i(vyp)"),
    "c2q2_n": ("ac_y", "i(vyn)"),
    "c1q1": ("ac_x", "i(vc1q1_b)"),
    "c2q1": ("ac_y", "i(vc2q1_b)"),
}
DRAWN = ["c1q2_p", "c1q2_n", "c2q2_p", "c2q2_n"]


def control():
    lines = []
    for code in trim.CODES:
        for excitation in ("ac_x", "ac_y"):
            names = [name for name, (source, _) in PROBES.items() if source == excitation]
            lines += [
                f"alterparam code={code}",
                f"alterparam {excitation}=1",
                "reset",
                f"ac lin 1 {FREQ:g} {FREQ:g}",
            ]
            for name in names:
                lines.append(f"let {name}_{code} = abs(imag({PROBES[name][1]}))/(2*pi*{FREQ:g})")
                lines.append(f"print {name}_{code}")
            lines += ["destroy all", f"alterparam {excitation}=0"]
    return lines


def run():
    environment = spice.Environment.from_signoff(circuit="")
    netlist_text = environment.netlist.read_text()
    schematic = "" if ".subckt secaf_trim_bank_c1q1a" in netlist_text.lower() else \
        f".include {spice.NETLIST / 'secaf_trim_bank.sp'}\n"
    text = spice.deck("secaf trim banks at their 16 codes", environment.header_text(),
                      environment.netlist, schematic + CIRCUIT, "\n".join(control()))
    log = spice.run(text, environment.folder, "bank_law")

    probes = {(name, code): f"{name}_{code}" for name in PROBES for code in trim.CODES}
    values = spice.printed(log, probes)
    tables = {name: [values[(name, code)] for code in trim.CODES] for name in PROBES}
    banks.write_table(environment.folder / "bank_law.csv", tables)

    figures = {}
    for name, table in tables.items():
        figures[f"{name}_step_pct"] = banks.worst_step_pct(table)
        figures[f"{name}_lsb_ff"] = banks.lsb(table) * 1e15
        figures[f"{name}_span"] = table[-1] / table[0]
    figures["worst_step_pct"] = max(figures[f"{name}_step_pct"] for name in DRAWN)
    figures["monotonic"] = float(all(banks.monotonic(tables[name]) for name in DRAWN))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        run()
    except (spice.SimulationError, ValueError) as error:
        print(f"bank_law bench failed: {error}", file=sys.stderr)
        sys.exit(1)
