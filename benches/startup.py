import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import measure  # noqa: E402

RAMP_END = 10e-6
TOLERANCE = 5e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = measure.read_table(folder / "startup.txt", 4)
    time = data[:, 0]
    settle = max(measure.settling_time(time, data[:, column], TOLERANCE, RAMP_END) for column in (1, 3))
    print(f"settle_us = {settle * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
