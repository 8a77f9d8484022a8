#!/usr/bin/env python3
"""Draws doc/response_corners.png from the ac bench at tt, slow and fast of the channel run.

Run `signoff run signoff/secaf.toml` first, whose ac bench writes ac_trimmed.txt at every corner.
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

from secaf import measure  # noqa: E402
from secaf.runs import Missing, check_extracted, printed, read_table  # noqa: E402

RUN = ROOT / "build/signoff/secaf"
COMMAND = "signoff run signoff/secaf.toml"
PNG = ROOT / "doc/response_corners.png"
CORNERS = {"tt": "C0", "slow": "C3", "fast": "C2"}

TARGET_HZ = 613.5e3
BAND_EDGES_HZ = (552.15e3, 674.85e3)
REJECTION_HZ = 1.7e6
REJECTION_DB = 30.0


def corner_response(corner):
    """Frequency and DC-normalised channel gain in dB, checked against the bench's printed f3db."""
    folder = RUN / "spec/ac" / corner
    table = folder / "ac_trimmed.txt"
    data = read_table(table, 9, COMMAND)

    # wrdata repeats the frequency before every pair, so the three copies must agree
    freq = data[:, 0]
    if not (np.array_equal(freq, data[:, 3]) and np.array_equal(freq, data[:, 6])):
        raise Missing(f"{table.relative_to(ROOT)}: the frequency columns differ")
    channel = data[:, 1] + 1j * data[:, 2]
    try:
        f3db_khz = measure.f3db(freq, channel) / 1e3
        magnitude = 20 * np.log10(np.abs(measure.dc_normalised(channel)))
    except ValueError as error:
        raise Missing(f"{table.relative_to(ROOT)}: {error}") from None
    if freq[0] > 10e3 or freq[-1] < 10e6:
        raise Missing(f"{table.relative_to(ROOT)} sweeps {freq[0]:.3g} to {freq[-1]:.3g} Hz only")

    log = folder / "command.log"
    reported = printed(log, "f3db_khz")
    if abs(f3db_khz - reported) > 1e-3 * reported:
        raise Missing(f"{table.relative_to(ROOT)} gives f3db {f3db_khz:.1f} kHz, "
                      f"but {log.relative_to(ROOT)} printed {reported:g} kHz")
    return freq, magnitude, int(printed(log, "trim_code")), f3db_khz


def draw(responses):
    figure, (full, passband) = plt.subplots(1, 2, figsize=(8, 4))
    for axis, (low, high) in ((full, (1e3, 30e6)), (passband, (300e3, 2e6))):
        for corner, (freq, magnitude, code, f3db_khz) in responses.items():
            shown = (freq >= low) & (freq <= high)
            axis.semilogx(freq[shown], magnitude[shown], color=CORNERS[corner], lw=1.2,
                          label=f"{corner}, code {code}, {f3db_khz:.1f} kHz")
        freq = np.logspace(np.log10(low), np.log10(high), 400)
        axis.semilogx(freq, measure.butterworth_db(freq, TARGET_HZ), "k--", lw=0.9,
                      label="Butterworth, 613.5 kHz")
        axis.plot(REJECTION_HZ, -REJECTION_DB, "kv", ms=6,
                  label="limit, 30 dB at 1.7 MHz")
        axis.set_xlim(low, high)
        axis.set_xlabel("frequency")
        axis.grid(True, which="both", alpha=0.3)

    for edge in BAND_EDGES_HZ:
        passband.axvline(edge, color="grey", lw=0.9, ls=":")
    passband.axhline(measure.HALF_POWER_DB, color="grey", lw=0.9, ls=":",
                     label="-3 dB limits, 552.15 and 674.85 kHz")
    passband.set_xticks([300e3, 500e3, 1e6, 1.7e6])
    passband.xaxis.set_minor_formatter(ticker.NullFormatter())
    for axis in (full, passband):
        axis.xaxis.set_major_formatter(ticker.EngFormatter(unit="Hz", sep=" "))

    full.set_ylabel("gain normalised to DC (dB)")
    full.set_ylim(-90, 5)
    passband.set_ylim(-40, 2)
    full.legend(fontsize=7, loc="lower left", title=f"trimmed, every block extracted\nrun {RUN.name}",
                title_fontsize=7)
    passband.legend(handles=passband.get_legend_handles_labels()[0][-1:], fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)


def main():
    try:
        check_extracted(RUN, COMMAND)
        responses = {corner: corner_response(corner) for corner in CORNERS}
    except Missing as error:
        print(f"plot_corners: {error}", file=sys.stderr)
        return 1
    draw(responses)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
