import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import startup  # noqa: E402


def main():
    for name, value in startup.figures(startup.orders(os.environ["SIGNOFF_DIR"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
