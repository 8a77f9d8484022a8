import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from secaf import bench, measure, modes, spice  # noqa: E402
from ac import sweep  # noqa: E402


def run():
    mode = modes.from_arguments(sys.argv[1:])
    environment = spice.Environment.from_signoff(spice.channel_circuit(top_schematic=False))

    # the run's netlist must hold the extracted top cell, once
    spice.subckt(environment.netlist.read_text(), "secaf")

    control = mode.control() + sweep("top_trimmed.txt", mode.sweep)
    environment, result, _ = bench.trimmed_run("top", "secaf top cell ac at the point", control, environment)

    data = measure.read_table(environment.folder / "top_trimmed.txt", 9)
    freq = data[:, 0]
    channel = data[:, 1] + 1j * data[:, 2]
    bench.report(result, modes.channel_figures(freq, channel, mode))


if __name__ == "__main__":
    bench.main(run, "ac")
