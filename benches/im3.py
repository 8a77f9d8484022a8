import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, modes  # noqa: E402

# the product comes from the followers and the trim switches; the capacitors that stand in for the
# p-well junctions are linear, and so is the res_high_po card that ngspice simulates (the kit's own
# coefficients for the 1.41 um card bound the resistors near -100 dBc, design notes, resistor card)

# 150 mV peak differential is 75 mV peak on each side
LEVEL = 0.075

# the 40 us record holds whole periods of the tones of both modes (100 kHz, 900 kHz and 1.7 MHz;
# 200 kHz, 1.8 MHz and 3.4 MHz)
SETTLE = 20e-6
STOP = 60e-6
TRAN = f"tran 10n {STOP * 1e6:g}u 0 10n"


def product_frequency(mode):
    low, high = mode.jammers
    return 2 * low - high


def amplitude(environment, name, frequency):
    time, value = bench.differential(environment, name)
    return measure.tone_amplitude(time, value, frequency, start=SETTLE)


def run():
    mode = modes.from_arguments(sys.argv[1:])
    low, high = mode.jammers
    product = product_frequency(mode)
    control = mode.control() + bench.transient(
        {
            "tone_a": 0,
            "tone_b": LEVEL,
            "freq_b": low,
            "tone_c": LEVEL,
            "freq_c": high,
        },
        TRAN,
        "im3_jammers.txt",
    )
    control += bench.transient(
        {"tone_a": LEVEL, "freq_a": product, "tone_b": 0, "tone_c": 0},
        TRAN,
        "im3_reference.txt",
    )
    environment, result, _ = bench.trimmed_run("im3", "secaf two-tone intermodulation", control)

    found = amplitude(environment, "im3_jammers.txt", product)
    reference = amplitude(environment, "im3_reference.txt", product)
    figures = {
        "im3_dbc": measure.ratio_db(found, reference, "product amplitude", "reference amplitude"),
        "im3_uv": found * 1e6,
        "reference_mv": reference * 1e3,
    }
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "im3")
