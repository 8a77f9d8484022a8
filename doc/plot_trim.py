#!/usr/bin/env python3
"""Draws doc/trim_codes.png from the ac bench of the channel run and of the crossings run.

The trim code and the untrimmed f3db are read as printed at tt, slow and fast and at the 12 crossings.
Run `signoff run signoff/secaf.toml` and `make crossings` first.
"""
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import trim  # noqa: E402
from secaf.runs import Missing, check_extracted, printed  # noqa: E402

PNG = ROOT / "doc/trim_codes.png"
CROSSINGS = "crossings/secaf_crossings.toml"
BAND_KHZ = (552.15, 674.85)


def runs():
    """Run name, the command that makes it and its corners, channel first."""
    crossings = tomllib.loads((ROOT / CROSSINGS).read_text())
    return [
        ("secaf", "signoff run signoff/secaf.toml", ["tt", "slow", "fast"]),
        (crossings["name"], "make crossings", [corner["name"] for corner in crossings["corner"]]),
    ]


def collect(name, command, corners):
    run = ROOT / "build/signoff" / name
    check_extracted(run, command)

    points = []
    for corner in corners:
        log = run / "spec/ac" / corner / "command.log"
        code = printed(log, "trim_code")
        if code != int(code) or int(code) not in trim.CODES:
            raise Missing(f"{log.relative_to(ROOT)}: trim_code = {code:g} is not a code of the banks")
        points.append((corner, int(code), printed(log, "f3db_untrimmed_khz")))
    return points


def draw(groups):
    figure, (codes, untrimmed) = plt.subplots(1, 2, figsize=(8, 4), sharey=True,
                                              gridspec_kw={"width_ratios": [1, 1.2]})
    rows, labels = 0, []
    for (name, _, _), points, colour in zip(runs(), groups, ("C0", "C1")):
        places = [rows + index for index in range(len(points))]
        codes.barh(places, [code for _, code, _ in points], color=colour, height=0.6)
        for place, (_, code, _) in zip(places, points):
            codes.text(code + 0.2, place, str(code), va="center", fontsize=7)
        untrimmed.plot([value for _, _, value in points], places, "o", color=colour, ms=5,
                       label=f"run {name}")
        labels += [corner for corner, _, _ in points]
        rows += len(points)
        for axis in (codes, untrimmed):
            axis.axhline(rows - 0.5, color="grey", lw=0.6)

    first, last = min(trim.CODES), max(trim.CODES)
    codes.axvspan(first - 1.5, first, color="grey", alpha=0.25, lw=0)
    codes.axvspan(last, last + 1.5, color="grey", alpha=0.25, lw=0)
    codes.axvline(trim.NOMINAL_CODE, color="k", ls=":", lw=0.8)
    codes.set_xlim(first - 1.5, last + 1.5)
    codes.set_xticks(range(first, last + 1, 3))
    codes.set_xlabel(f"trim code picked ({first} to {last}, nominal {trim.NOMINAL_CODE})")

    untrimmed.axvspan(*BAND_KHZ, color="C2", alpha=0.15, lw=0, label="552.15 to 674.85 kHz")
    untrimmed.axvline(trim.TARGET_HZ / 1e3, color="k", ls="--", lw=0.8, label="613.5 kHz")
    untrimmed.set_xlabel(f"f3db at code {trim.NOMINAL_CODE}, untrimmed (kHz)")
    untrimmed.legend(fontsize=7, loc="center right", title="every block extracted", title_fontsize=7)

    codes.set_yticks(range(rows), labels, fontsize=8)
    codes.set_ylim(rows - 0.5, -0.5)
    for axis in (codes, untrimmed):
        axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)


def main():
    try:
        groups = [collect(*run) for run in runs()]
    except Missing as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        return 1
    draw(groups)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
