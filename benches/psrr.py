import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, spice  # noqa: E402

FREQUENCIES = {"100k": 100e3, "1m": 1e6}


def run():
    control = ["alterparam input_ac=0", "alterparam supply_ac=1"]
    for label, freq in FREQUENCIES.items():
        control += [
            "reset",
            f"ac lin 1 {freq:g} {freq:g}",
            f"let cm_{label} = abs((v(outp)+v(outn))/2)",
            f"let diff_{label} = abs(v(outp)-v(outn))",
            f"print cm_{label}",
            f"print diff_{label}",
            "destroy all",
        ]
    environment, result, log = bench.trimmed_run("psrr", "secaf supply rejection", control)

    probes = {}
    for label in FREQUENCIES:
        probes[f"cm_{label}"] = f"cm_{label}"
        probes[f"diff_{label}"] = f"diff_{label}"
    gains = spice.printed(log, probes)
    figures = {}
    for name, gain in gains.items():
        if not gain > 0:
            raise ValueError(f"{name} gain from the supply is {gain}, not a positive magnitude")
        figures[f"{name}_db"] = 20 * math.log10(gain)
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "psrr")
