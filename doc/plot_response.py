#!/usr/bin/env python3
"""Draws doc/response_tt.png from the tt run of the ac bench.

Run `signoff run signoff/secaf.toml` first.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import measure  # noqa: E402
from secaf.runs import Missing, check_extracted  # noqa: E402

RUN = ROOT / "build/signoff/secaf"
COMMAND = "signoff run signoff/secaf.toml"


def main():
    try:
        check_extracted(RUN, COMMAND)
    except Missing as error:
        raise SystemExit(f"plot_response: {error}")
    data = measure.read_table(RUN / "spec/ac/tt/ac_trimmed.txt", 9)
    freq = data[:, 0]
    channel = measure.dc_normalised(data[:, 1] + 1j * data[:, 2])
    magnitude = 20 * np.log10(np.abs(channel))

    figure, (full, passband) = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, top in ((full, 30e6), (passband, 1e6)):
        shown = freq <= top
        axis.semilogx(freq[shown], magnitude[shown], label="channel, biquad2 extracted, tt, trimmed")
        axis.semilogx(freq[shown], measure.butterworth_db(freq[shown], 613.5e3), "--",
                      label="Butterworth, 613.5 kHz")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    full.set_ylabel("gain normalised to DC (dB)")
    full.set_ylim(-90, 5)
    passband.set_ylim(-16, 1)
    for marker in (900e3,):
        passband.axvline(marker, color="grey", lw=0.8)
    full.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response_tt.png", dpi=90)


if __name__ == "__main__":
    main()
