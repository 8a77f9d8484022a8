import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice, trim  # noqa: E402

# the run's netlist holds biquad1 alone, so the rest of the channel comes from its schematics
SCHEMATIC_BLOCKS = ["secaf_trim_bank.sp", "secaf_bias.sp", "secaf_biquad2.sp", "secaf_buffer.sp"]
FIT_UP_TO = 900e3

CONTROL = [
    "reset",
    trim.AC_SWEEP,
    "let first = (v(xdut.out1p)-v(xdut.out1n))/(v(inp)-v(inn))",
    "wrdata biquad1.txt first",
    "destroy all",
]


def section_figures(table):
    """Fitted Q and natural frequency of out1 over the input, from the table that CONTROL writes."""
    data = measure.read_table(table, 3)
    freq = data[:, 0]
    first = data[:, 1] + 1j * data[:, 2]
    f0, q, gain = measure.fit_biquad(freq, first, FIT_UP_TO)
    return {"q": q, "f0_khz": f0 / 1e3, "gain": gain}


def run():
    environment = spice.Environment.from_signoff(spice.channel_circuit(SCHEMATIC_BLOCKS))
    environment, result, _ = bench.trimmed_run("biquad1", "secaf biquad1 in the channel", CONTROL, environment)
    bench.report(result, section_figures(environment.folder / "biquad1.txt"))


if __name__ == "__main__":
    bench.main(run, "biquad1")
