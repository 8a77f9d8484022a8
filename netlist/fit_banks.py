#!/usr/bin/env python3
"""Fits the nominal bank values on the transistor channel at tt, code 6, in both modes.

Each trial writes the banks with netlist/gen_trim_banks.py, redraws biquad2 with `make layout`
(its arrays take their sizes from the banks' netlist) and runs the ac and ac_wide benches through
`signoff sim fit/secaf_fit.toml ac ac_wide --corner tt`, which extracts the drawn biquad2, so the
fit includes biquad2's wiring; with --schematic biquad2 is not redrawn and runs from its
schematic. The fit centres code 6 on 613.5 kHz, holds the -90 degree point of biquad2 at
613.5 kHz and minimises the Butterworth error of both modes. The free values are the narrow-mode
value of each section capacitor and the share of biquad1's C1 and C2 that stays in the wide mode.
The best trial is written to netlist/trim_banks.csv and netlist/secaf_trim_bank.sp.
"""
import argparse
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

# weights: 0.1 dB of Butterworth error in either mode costs as much as 0.16 % of residual or 4 %
# of biquad2 f0; at half the impedance the wide mode's error pulls biquad2's f0 up, and the 10 %
# allowed before let it drift near the edge of biquad2's own f0 row
RESIDUAL_PCT_SCALE = 1.6
F0_PCT_SCALE = 4.0

# cost of a trial whose banks the generator refuses
REFUSED_COST = 10.0

# biquad1's fitted Q in the narrow mode stays near its design value, where its own layout is judged,
# so a 2 % departure costs as much as 0.1 dB
BIQUAD1_Q = 0.4485
BIQUAD1_Q_PCT_SCALE = 2.0

# section capacitor to its half banks, the first in both modes, the second in the narrow mode only
HALVES = {
    "secaf_trim_bank_c1q1": ("secaf_trim_bank_c1q1a", "secaf_trim_bank_c1q1b"),
    "secaf_trim_bank_c2q1": ("secaf_trim_bank_c2q1a", "secaf_trim_bank_c2q1b"),
}
SECTIONS = ["secaf_trim_bank_c1q1", "secaf_trim_bank_c2q1", "secaf_trim_bank_c1q2", "secaf_trim_bank_c2q2"]
SPLITS = [f"{section}_split" for section in HALVES]
FREE = SECTIONS + SPLITS

BENCHES = ("ac", "ac_wide")
NEEDED = {
    "ac": ["trim_code", "f3db_untrimmed_khz", "butterworth_error_db", "biquad2_f0_90_khz", "biquad1_q"],
    "ac_wide": ["butterworth_error_db"],
}


def section_values(banks):
    """Narrow-mode section values and the wide-mode share of each halved one, from bank values."""
    values = {}
    for section in SECTIONS:
        if section in HALVES:
            kept, switched = (banks[name] for name in HALVES[section])
            values[section] = kept + switched
            values[f"{section}_split"] = kept / (kept + switched)
        else:
            values[section] = banks[section]
    return values


def bank_values(values):
    """Bank values from narrow-mode section values and wide-mode shares; the inverse of section_values."""
    banks = {}
    for section in SECTIONS:
        if section in HALVES:
            split = values[f"{section}_split"]
            if not 0 < split < 1:
                raise ValueError(f"share {split} of {section} is outside 0 to 1")
            kept, switched = HALVES[section]
            banks[kept] = values[section] * split
            banks[switched] = values[section] * (1 - split)
        else:
            banks[section] = values[section]
    return banks


def draw(banks, schematic):
    """Writes the banks and, unless on the schematic, redraws biquad2, whose arrays take their sizes from the banks."""
    gen_trim_banks.write(banks)
    if schematic:
        return
    # only the blocks that hold banks are redrawn; the others were drawn before the fit
    drawn = subprocess.run(["make", "-s", "layout", "DRAWN=secaf_biquad2 secaf_biquad1"], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    if drawn.returncode != 0:
        raise RuntimeError(f"make layout failed:\n{drawn.stdout[-2000:]}{drawn.stderr[-2000:]}")


def parse_figures(output):
    """Figures of each bench's tt line, {bench: {figure: value}}; a bench without its line raises."""
    figures = {}
    for bench in BENCHES:
        line = re.search(rf"(?m)^{bench} tt: (.*)$", output)
        if not line:
            raise RuntimeError(f"no figures of {bench} at tt")
        figures[bench] = {key: float(value) for key, value in re.findall(r"(\w+)=([-+.\deE]+)", line.group(1))}
    return figures


def figures(banks, schematic, jobs):
    draw(banks, schematic)
    command = ["signoff", "sim", "-j", str(jobs), "fit/secaf_fit.toml", *BENCHES, "--corner", "tt", "--samples", "0"]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    # a missed row exits 1 and still prints every figure; a configuration error exits 2
    if result.returncode not in (0, 1):
        raise RuntimeError(f"ac benches failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    found = parse_figures(result.stdout)
    for bench, names in NEEDED.items():
        missing = [name for name in names if name not in found[bench]]
        if missing:
            raise RuntimeError(f"{bench} printed no {' '.join(missing)}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return found


def cost(figure):
    narrow, wide = figure["ac"], figure["ac_wide"]
    residual = 100.0 * (narrow["f3db_untrimmed_khz"] / TARGET_KHZ - 1.0)
    f0_error = 100.0 * (narrow["biquad2_f0_90_khz"] / TARGET_KHZ - 1.0)
    q_error = 100.0 * (narrow["biquad1_q"] / BIQUAD1_Q - 1.0)
    total = (narrow["butterworth_error_db"] ** 2
             + wide["butterworth_error_db"] ** 2
             + (0.1 * residual / RESIDUAL_PCT_SCALE) ** 2
             + (0.1 * f0_error / F0_PCT_SCALE) ** 2
             + (0.1 * q_error / BIQUAD1_Q_PCT_SCALE) ** 2)
    if int(narrow["trim_code"]) != CODE:
        total += 1.0
    return total


def arguments():
    parser = argparse.ArgumentParser(description="fits the nominal bank values at tt, code 6")
    parser.add_argument("free", nargs="*", metavar="VALUE",
                        help=f"values to fit, of {' '.join(FREE)}; all by default")
    parser.add_argument("--schematic", action="store_true", help="biquad2 from its schematic, not redrawn")
    parser.add_argument("--trials", type=int, default=TRIALS, help="number of trials")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once")
    parser.add_argument("--step", type=float, default=START_STEP, help="first step of each value, relative")
    options = parser.parse_args()
    unknown = sorted(set(options.free) - set(FREE))
    if unknown:
        parser.error(f"no value named {', '.join(unknown)}; the values are {', '.join(FREE)}")
    if options.trials < 1:
        parser.error("at least one trial")
    return options


def main():
    options = arguments()
    start = section_values(gen_trim_banks.nominal_values())
    # `make fit BANKS="secaf_trim_bank_c1q2 secaf_trim_bank_c2q2"` refits those values alone,
    # as after a change that touches one section only; the others keep theirs
    free = [name for name in FREE if name in (options.free or FREE)]
    trials = []

    def trial_values(steps):
        values = dict(start)
        for name, step in zip(free, steps):
            if name in SPLITS:
                # a share moves on its log-odds, so it stays between 0 and 1
                odds = math.log(start[name] / (1 - start[name])) + step
                values[name] = 1 / (1 + math.exp(-odds))
            else:
                values[name] = start[name] * math.exp(step)
        return values

    def objective(steps):
        values = trial_values(steps)
        try:
            figure = figures(bank_values(values), options.schematic, options.jobs)
        except ValueError as error:
            # a trial whose banks cannot be drawn, such as a unit below its least side, is one the
            # search must leave, not the end of the fit
            print(f"trial {len(trials) + 1:2d}: not drawn, {error}", flush=True)
            return REFUSED_COST
        trials.append((cost(figure), values, figure))
        narrow, wide = figure["ac"], figure["ac_wide"]
        print(f"trial {len(trials):2d}: cost {trials[-1][0]:.5f} "
              + " ".join(f"{values[name]:.4f}" for name in FREE)
              + f" | code {narrow['trim_code']:.0f} f3db6 {narrow['f3db_untrimmed_khz']:.2f} kHz"
              + f" bw {narrow['butterworth_error_db']:.3f} dB f0_90 {narrow['biquad2_f0_90_khz']:.1f} kHz q1 {narrow['biquad1_q']:.3f}"
              + f" | wide f3db {wide['f3db_khz']:.1f} kHz bw {wide['butterworth_error_db']:.3f} dB",
              flush=True)
        return trials[-1][0]

    simplex = np.vstack([np.zeros(len(free)), options.step * np.eye(len(free))])
    minimize(objective, np.zeros(len(free)), method="Nelder-Mead",
             options={"maxfev": options.trials, "initial_simplex": simplex})

    best_cost, best_values, best_figure = min(trials, key=lambda trial: trial[0])
    best_banks = bank_values(best_values)
    gen_trim_banks.write_values(best_banks)
    draw(best_banks, options.schematic)
    narrow, wide = best_figure["ac"], best_figure["ac_wide"]
    residual = 100.0 * (narrow["f3db_untrimmed_khz"] / TARGET_KHZ - 1.0)
    print(f"best of {len(trials)} trials: code {narrow['trim_code']:.0f}, "
          f"f3db at code {CODE} {narrow['f3db_untrimmed_khz']:.2f} kHz ({residual:+.2f} %), "
          f"Butterworth error {narrow['butterworth_error_db']:.3f} dB, "
          f"biquad2 f0 {narrow['biquad2_f0_90_khz']:.1f} kHz, "
          f"wide f3db {wide['f3db_khz']:.1f} kHz, wide Butterworth error {wide['butterworth_error_db']:.3f} dB")


if __name__ == "__main__":
    main()
