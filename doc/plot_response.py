#!/usr/bin/env python3
"""Draws doc/response_tt.png and doc/response_wide_tt.png from the tt runs of the ac benches.

Run `signoff run` on signoff/secaf.toml and signoff/secaf_datasheet.toml first.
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

BUILD = ROOT / "build/signoff"

# narrow mode from the channel's run, wide mode from the datasheet's, both trimmed with wide low
PLOTS = [
    ("secaf", "signoff run signoff/secaf.toml", "ac", 613.5e3, 1e6, 900e3, "response_tt.png"),
    ("secaf_datasheet", "signoff run signoff/secaf_datasheet.toml", "ac_wide", 1227e3, 2e6, 1.8e6,
     "response_wide_tt.png"),
]


def draw(run, command, bench, corner, passband_top, marker, name):
    try:
        check_extracted(BUILD / run, command)
    except Missing as error:
        raise SystemExit(f"plot_response: {error}")
    data = measure.read_table(BUILD / run / "spec" / bench / "tt/ac_trimmed.txt", 9)
    freq = data[:, 0]
    channel = measure.dc_normalised(data[:, 1] + 1j * data[:, 2])
    magnitude = 20 * np.log10(np.abs(channel))
    mode = "wide high" if bench.endswith("wide") else "wide low"

    figure, (full, passband) = plt.subplots(1, 2, figsize=(9, 3.6))
    for axis, top in ((full, freq[-1]), (passband, passband_top)):
        shown = freq <= top
        axis.semilogx(freq[shown], magnitude[shown], label=f"channel, {mode}, every block extracted, tt, trimmed")
        axis.semilogx(freq[shown], measure.butterworth_db(freq[shown], corner), "--",
                      label=f"Butterworth, {corner / 1e3:g} kHz")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    full.set_ylabel("gain normalised to DC (dB)")
    full.set_ylim(-90, 5)
    passband.set_ylim(-16, 1)
    passband.axvline(marker, color="grey", lw=0.8)
    full.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)


def main():
    for plot in PLOTS:
        draw(*plot)


if __name__ == "__main__":
    main()
