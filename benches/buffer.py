import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice, trim  # noqa: E402

# the run's netlist holds the buffer alone, so the rest of the channel comes from its schematics
SCHEMATIC_BLOCKS = ["secaf_trim_bank.sp", "secaf_bias.sp", "secaf_biquad1.sp", "secaf_biquad2.sp"]
GAIN_HZ = 100e3

CONTROL = [
    "reset",
    trim.AC_SWEEP,
    "let output = v(outp)-v(outn)",
    "let drive = v(xdut.out2p)-v(xdut.out2n)",
    "wrdata buffer.txt output drive",
    "destroy all",
]


def gain_at(freq, output, drive, at):
    """|output| over |drive| at frequency `at`, interpolated linearly in log f."""
    freq = np.asarray(freq, dtype=float)
    output = np.asarray(output)
    drive = np.asarray(drive)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("the frequency axis needs at least two points")
    if output.shape != freq.shape or drive.shape != freq.shape:
        raise ValueError("output and drive must have one value at each frequency")
    for name, values in (("frequency", freq), ("output", output), ("drive", drive)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or inf")
    if freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise ValueError("the frequency axis must be positive and rising")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    if np.any(np.abs(drive) == 0.0):
        raise ValueError("the drive is zero at a sweep point")
    ratio = np.abs(output) / np.abs(drive)
    return float(np.interp(np.log(at), np.log(freq), ratio))


def read_sweep(path):
    """Frequency, output and drive from the two complex vectors that CONTROL writes."""
    data = measure.read_table(path, 6)
    if not np.allclose(data[:, 0], data[:, 3], rtol=1e-12, atol=0.0):
        raise ValueError(f"{path}: the two vectors are on different frequency axes")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def run():
    environment = spice.Environment.from_signoff(spice.channel_circuit(SCHEMATIC_BLOCKS))
    environment, result, _ = bench.trimmed_run("buffer", "secaf buffer in the channel", CONTROL, environment)
    freq, output, drive = read_sweep(environment.folder / "buffer.txt")
    bench.report(result, {"gain": gain_at(freq, output, drive, GAIN_HZ)})


if __name__ == "__main__":
    bench.main(run, "buffer")
