import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure  # noqa: E402

# the product comes from the followers and the trim switches; the capacitors that stand in for the
# p-well junctions are linear, and so is the res_high_po card that ngspice simulates (the kit's own
# coefficients for the 1.41 um card bound the resistors near -100 dBc, design notes, resistor card)

# 150 mV peak differential is 75 mV peak on each side
LEVEL = 0.075
JAMMER_LOW = 900e3
JAMMER_HIGH = 1.7e6
PRODUCT = 2 * JAMMER_LOW - JAMMER_HIGH

# the 40 us record holds whole periods of 100 kHz, 900 kHz and 1.7 MHz
SETTLE = 20e-6
STOP = 60e-6
TRAN = f"tran 10n {STOP * 1e6:g}u 0 10n"


def amplitude(environment, name):
    time, value = bench.differential(environment, name)
    return measure.tone_amplitude(time, value, PRODUCT, start=SETTLE)


def run():
    control = bench.transient(
        {
            "tone_a": 0,
            "tone_b": LEVEL,
            "freq_b": JAMMER_LOW,
            "tone_c": LEVEL,
            "freq_c": JAMMER_HIGH,
        },
        TRAN,
        "im3_jammers.txt",
    )
    control += bench.transient(
        {"tone_a": LEVEL, "freq_a": PRODUCT, "tone_b": 0, "tone_c": 0},
        TRAN,
        "im3_reference.txt",
    )
    environment, result, _ = bench.trimmed_run("im3", "secaf two-tone intermodulation", control)

    product = amplitude(environment, "im3_jammers.txt")
    reference = amplitude(environment, "im3_reference.txt")
    figures = {
        "im3_dbc": measure.ratio_db(product, reference, "product amplitude", "reference amplitude"),
        "im3_uv": product * 1e6,
        "reference_mv": reference * 1e3,
    }
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "im3")
