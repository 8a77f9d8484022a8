import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, modes, spice  # noqa: E402



def control(mode):
    low, high = mode.noise_band
    return mode.control() + [
        "reset",
        f"noise v(outp,outn) vacp dec 100 {low:g} {high:g}",
        "setplot noise1",
        "wrdata noise_density.txt onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
    ]


def run():
    mode = modes.from_arguments(sys.argv[1:])
    _, result, log = bench.trimmed_run("noise", "secaf output noise", control(mode))
    total = spice.printed(log, {"total": "onoise_total"})["total"]
    bench.report(result, {"out_uv": total * 1e6})


if __name__ == "__main__":
    bench.main(run, "noise")
