import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, spice, startup  # noqa: E402

# the run's netlist holds the bias block alone, so the rest of the channel comes from its schematics
SCHEMATIC_BLOCKS = ["secaf_trim_bank.sp", "secaf_biquad1.sp", "secaf_biquad2.sp", "secaf_buffer.sp"]
PROBES = "v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) i(vdd_pin)"

# the three records of the channel's start-up deck, after the trim
RECORDS = [
    ({"supply_ramp": "10u", "ref_delay": "12u"}, "110u", startup.ORDERS["late_reference"]),
    ({"ref_delay": "0"}, "110u", startup.ORDERS["together"]),
    ({"supply_ramp": "0"}, "20u", startup.STATIC),
]


def control():
    lines = []
    for parameters, stop, name in RECORDS:
        lines += [f"alterparam {key}={value}" for key, value in parameters.items()]
        lines += ["reset", f"save {PROBES}", f"tran 20n {stop} 0 20n", f"wrdata {name} {PROBES}", "destroy all"]
    return lines


def run():
    # trapezoidal integration rings on the supply current at some corners, so gear is used
    circuit = spice.channel_circuit(SCHEMATIC_BLOCKS) + ".option method=gear\n"
    environment = spice.Environment.from_signoff(circuit)
    environment, result, _ = bench.trimmed_run("startup", "secaf start-up around the bias block", control(),
                                               environment)
    bench.report(result, startup.figures(startup.orders(environment.folder)))


if __name__ == "__main__":
    bench.main(run, "startup")
