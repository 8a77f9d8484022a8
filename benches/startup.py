import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from secaf import measure  # noqa: E402

RAMP_END = 10e-6
STATIC_TAIL = 5e-6

# column of each signal in the wrdata tables, with its tolerance against the static record
OUTPUT_TOLERANCE = 5e-3
BIAS_TOLERANCE = 10e-3
CURRENT_TOLERANCE = 0.1
SIGNALS = {"outp": 1, "outn": 3, "vbn": 5, "vbp": 7, "supply_current": 9}

# reference after the supply, and reference ramping with it
ORDERS = {"late_reference": "startup.txt", "together": "startup_together.txt"}


def static_level(time, value):
    inside = time >= time[-1] - STATIC_TAIL
    if inside.sum() < 2:
        raise ValueError("static record is shorter than its averaging window")
    return float(np.trapezoid(value[inside], time[inside]) / (time[-1] - time[inside][0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    static = measure.read_table(folder / "startup_static.txt", 10)
    finals = {name: static_level(static[:, 0], static[:, column]) for name, column in SIGNALS.items()}

    worst = 0.0
    for order, name in ORDERS.items():
        ramp = measure.read_table(folder / name, 10)
        settle = {}
        for signal, column in SIGNALS.items():
            final = finals[signal]
            if signal == "supply_current":
                tolerance = CURRENT_TOLERANCE * abs(final)
            elif signal in ("vbn", "vbp"):
                tolerance = BIAS_TOLERANCE
            else:
                tolerance = OUTPUT_TOLERANCE
            settle[signal] = measure.settling_time(ramp[:, 0], ramp[:, column], tolerance, RAMP_END, final=final)
        worst = max(worst, *settle.values())
        print(f"{order}_settle_us = {max(settle.values()) * 1e6:.6g}")
        for signal, value in settle.items():
            print(f"{order}_{signal}_settle_us = {value * 1e6:.6g}")

    print(f"settle_us = {worst * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
