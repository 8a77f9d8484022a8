import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import startup  # noqa: E402

# en rises at the deck's en_time, and its 10 ns edge counts as part of the wake
EN_RISE = 10e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = startup.finals(startup.read(folder / "wake_static.txt"))
    settle = startup.settling(startup.read(folder / "wake.txt"), levels, EN_RISE)

    for signal, value in settle.items():
        print(f"{signal}_settle_us = {value * 1e6:.6g}")
    print(f"settle_us = {max(settle.values()) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
