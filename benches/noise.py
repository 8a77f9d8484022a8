import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, spice  # noqa: E402

CONTROL = [
    "reset",
    "noise v(outp,outn) vacp dec 100 10k 2meg",
    "setplot noise1",
    "wrdata noise_density.txt onoise_spectrum",
    "setplot noise2",
    "print onoise_total",
]


def run():
    _, result, log = bench.trimmed_run("noise", "secaf output noise", CONTROL)
    total = spice.printed(log, {"total": "onoise_total"})["total"]
    bench.report(result, {"out_uv": total * 1e6})


if __name__ == "__main__":
    bench.main(run, "noise")
