import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import startup  # noqa: E402

RAMP_END = 10e-6

# reference after the supply, and reference ramping with it
ORDERS = {"late_reference": "startup.txt", "together": "startup_together.txt"}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = startup.finals(startup.read(folder / "startup_static.txt"))

    worst = 0.0
    for order, name in ORDERS.items():
        settle = startup.settling(startup.read(folder / name), levels, RAMP_END)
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
