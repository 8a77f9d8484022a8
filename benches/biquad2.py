import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice, trim  # noqa: E402

# the run's netlist holds biquad2 alone, so the rest of the channel comes from its schematics
SCHEMATIC_BLOCKS = ["secaf_trim_bank.sp", "secaf_bias.sp", "secaf_biquad1.sp", "secaf_buffer.sp"]
FLOOR_HZ = 30e6
NOTCH_BAND = (1e6, 30e6)

CONTROL = [
    "reset",
    trim.AC_SWEEP,
    "let second = (v(xdut.out2p)-v(xdut.out2n))/(v(xdut.out1p)-v(xdut.out1n))",
    "wrdata biquad2.txt second",
    "destroy all",
]


def run():
    environment = spice.Environment.from_signoff(spice.channel_circuit(SCHEMATIC_BLOCKS))
    environment, result, _ = bench.trimmed_run("biquad2", "secaf biquad2 in the channel", CONTROL, environment)
    data = measure.read_table(environment.folder / "biquad2.txt", 3)
    freq = data[:, 0]
    second = data[:, 1] + 1j * data[:, 2]

    _, q, gain = measure.fit_biquad(freq, second, 900e3)
    figures = {
        "f0_khz": measure.biquad_f0(freq, second) / 1e3,
        "q": q,
        "gain": gain,
        "floor_db": measure.level_db(freq, second, FLOOR_HZ),
        "notch_khz": measure.notch_frequency(freq, second, *NOTCH_BAND) / 1e3,
    }
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "biquad2")
