#!/usr/bin/env python3
"""Fits the four nominal bank values on the transistor channel at tt, code 6.

Each trial writes the banks with netlist/gen_trim_banks.py, redraws biquad2 with `make layout`
(its arrays take their sizes from the banks' netlist) and runs the ac bench through
`signoff sim fit/secaf_fit.toml ac --corner tt`, which extracts the drawn biquad2, so the fit
includes biquad2's wiring. The fit centres code 6 on 613.5 kHz,
holds the -90 degree point of biquad2 at 613.5 kHz and minimises the Butterworth error.
The best trial is written to netlist/trim_banks.csv and netlist/secaf_trim_bank.sp.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import gen_trim_banks  # noqa: E402

TARGET_KHZ = 613.5
CODE = 6
TRIALS = 14
START_STEP = 0.02

# weights: 0.1 dB of Butterworth error costs as much as 0.16 % of residual or 1 % of biquad2 f0
RESIDUAL_PCT_SCALE = 1.6
F0_PCT_SCALE = 10.0


def draw(values):
    """Writes the banks and redraws biquad2, whose arrays take their sizes from the banks."""
    gen_trim_banks.write(values)
    drawn = subprocess.run(["make", "-s", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if drawn.returncode != 0:
        raise RuntimeError(f"make layout failed:\n{drawn.stdout[-2000:]}{drawn.stderr[-2000:]}")


def figures(values):
    draw(values)
    result = subprocess.run(
        ["signoff", "sim", "fit/secaf_fit.toml", "ac", "--corner", "tt", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=900,
    )
    line = re.search(r"(?m)^ac tt: (.*)$", result.stdout)
    # a missed row exits 1 and still prints every figure; a configuration error exits 2
    if result.returncode not in (0, 1) or not line:
        raise RuntimeError(f"ac bench failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", line.group(1))}


def cost(figure):
    residual = 100.0 * (figure["f3db_untrimmed_khz"] / TARGET_KHZ - 1.0)
    f0_error = 100.0 * (figure["biquad2_f0_90_khz"] / TARGET_KHZ - 1.0)
    total = (figure["butterworth_error_db"] ** 2
             + (0.1 * residual / RESIDUAL_PCT_SCALE) ** 2
             + (0.1 * f0_error / F0_PCT_SCALE) ** 2)
    if int(figure["trim_code"]) != CODE:
        total += 1.0
    return total


def main():
    start = gen_trim_banks.nominal_values()
    names = [name for name, *_ in gen_trim_banks.BANKS]
    # `make fit BANKS="secaf_trim_bank_c1q2 secaf_trim_bank_c2q2"` refits those banks alone,
    # as after a change that touches one section only; the others keep their values
    chosen = sys.argv[1:] or names
    unknown = sorted(set(chosen) - set(names))
    if unknown:
        raise SystemExit(f"no bank named {', '.join(unknown)}; the banks are {', '.join(names)}")
    free = [name for name in names if name in chosen]
    trials = []

    def objective(scales):
        values = dict(start)
        values.update({name: start[name] * math.exp(scale) for name, scale in zip(free, scales)})
        figure = figures(values)
        trials.append((cost(figure), values, figure))
        print(f"trial {len(trials):2d}: cost {trials[-1][0]:.5f} "
              + " ".join(f"{values[name]:.4f}" for name in names)
              + f" | code {figure['trim_code']:.0f} f3db6 {figure['f3db_untrimmed_khz']:.2f} kHz"
              + f" bw {figure['butterworth_error_db']:.3f} dB f0_90 {figure['biquad2_f0_90_khz']:.1f} kHz",
              flush=True)
        return trials[-1][0]

    simplex = np.vstack([np.zeros(len(free)), START_STEP * np.eye(len(free))])
    minimize(objective, np.zeros(len(free)), method="Nelder-Mead",
             options={"maxfev": TRIALS, "initial_simplex": simplex})

    best_cost, best_values, best_figure = min(trials, key=lambda trial: trial[0])
    gen_trim_banks.write_values(best_values)
    draw(best_values)
    residual = 100.0 * (best_figure["f3db_untrimmed_khz"] / TARGET_KHZ - 1.0)
    print(f"best of {len(trials)} trials: code {best_figure['trim_code']:.0f}, "
          f"f3db at code {CODE} {best_figure['f3db_untrimmed_khz']:.2f} kHz ({residual:+.2f} %), "
          f"Butterworth error {best_figure['butterworth_error_db']:.3f} dB, "
          f"biquad2 f0 {best_figure['biquad2_f0_90_khz']:.1f} kHz")


if __name__ == "__main__":
    main()
