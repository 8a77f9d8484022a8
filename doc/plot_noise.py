#!/usr/bin/env python3
"""Draws doc/noise_density.png from the noise bench at tt, -40 C and 85 C, of a run of the channel.

Run `signoff run signoff/secaf.toml` first. The noise row holds at -40 C and 85 C, so the run
writes those two points and no plain tt. A configuration that includes signoff/secaf.toml under
another name is drawn with `python3 doc/plot_noise.py NAME`.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf.runs import Missing, check_extracted, printed, read_table  # noqa: E402

PNG = ROOT / "doc/noise_density.png"
POINTS = {"tt_temp_-40": ("tt, -40 C", "C0"), "tt_temp_85": ("tt, 85 C", "C3")}


def density(run, point, command):
    """Frequency and output noise density in V/sqrt(Hz), checked against the bench's printed total."""
    folder = run / "spec/noise" / point
    table = folder / "noise_density.txt"
    data = read_table(table, 2, command)
    freq, value = data[:, 0], data[:, 1]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(value <= 0):
        raise Missing(f"{table.relative_to(ROOT)} is not a rising sweep of positive densities")

    # the bench integrates from 10 kHz to 2 MHz, 100 points a decade, so a trapezoid agrees closely
    total_uv = np.sqrt(np.trapezoid(value**2, freq)) * 1e6
    reported = printed(folder / "command.log", "out_uv")
    if abs(total_uv - reported) > 0.01 * reported:
        raise Missing(f"{table.relative_to(ROOT)} integrates to {total_uv:.1f} uV, "
                      f"but the bench printed out_uv = {reported:g}")
    return freq, value, reported


def draw(curves, name):
    figure, axis = plt.subplots(figsize=(8, 4))
    for point, (freq, value, total_uv) in curves.items():
        label, colour = POINTS[point]
        axis.semilogx(freq, value * 1e9, color=colour, lw=1.2,
                      label=f"{label}, {total_uv:.1f} uV from 10 kHz to 2 MHz")
    axis.xaxis.set_major_formatter(ticker.EngFormatter(unit="Hz", sep=" "))
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency")
    axis.set_ylabel("output noise, differential (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left", title_fontsize=8,
                title=f"trimmed, every block extracted, run {name}")
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "secaf"
    run = ROOT / "build/signoff" / name
    command = "signoff run signoff/secaf.toml"
    try:
        check_extracted(run, command)
        curves = {point: density(run, point, command) for point in POINTS}
    except Missing as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    draw(curves, name)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
