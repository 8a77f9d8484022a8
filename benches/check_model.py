"""Fits the model at tt and holds its response to the specification's Butterworth match."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = ["signoff", "sim", "signoff/secaf.toml", "model", "--corner", "tt", "--samples", "0"]


def butterworth_limit():
    limits = tomllib.loads((ROOT / "signoff/secaf.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "butterworth"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SystemExit("check-model: signoff/secaf.limits.toml holds no single butterworth row with a max")
    return float(rows[0]["max"])


def main():
    limit = butterworth_limit()
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    line = re.search(r"(?m)^model tt: (.*)$", result.stdout)
    found = re.search(r"\bbutterworth_error_db=([-+.\deE]+)", line.group(1)) if line else None
    # a missed row exits 1 and still prints its figures; anything else is a failed run
    if result.returncode not in (0, 1) or not found:
        print(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit("check-model: the model bench gave no butterworth_error_db at tt")
    error = float(found.group(1))
    if error > limit:
        print(f"model misses the Butterworth match at tt: {error:.3f} dB against {limit:g} dB")
        return 1
    print(f"model meets the Butterworth match at tt: {error:.3f} dB against {limit:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
