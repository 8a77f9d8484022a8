import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure  # noqa: E402

# 150 mV peak differential is 75 mV peak on each side
LEVEL = 0.075
TONE = 100e3
JAMMER = 1.7e6

# the 40 us record holds whole periods of both 100 kHz and 1.7 MHz
SETTLE = 20e-6
STOP = 60e-6

CONTROL = bench.transient(
    {"tone_a": LEVEL, "freq_a": TONE, "tone_b": 0, "tone_c": LEVEL, "freq_c": JAMMER},
    f"tran 10n {STOP * 1e6:g}u 0 10n",
    "selectivity.txt",
)


def run():
    environment, result, _ = bench.trimmed_run("selectivity", "secaf tone beside a jammer", CONTROL)
    time, value = bench.differential(environment, "selectivity.txt")

    tone = measure.tone_amplitude(time, value, TONE, start=SETTLE)
    jammer = measure.tone_amplitude(time, value, JAMMER, start=SETTLE)
    figures = {
        "selectivity_db": measure.ratio_db(tone, jammer, "tone amplitude", "jammer amplitude"),
        "tone_mv": tone * 1e3,
        "jammer_mv": jammer * 1e3,
    }
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "selectivity")
