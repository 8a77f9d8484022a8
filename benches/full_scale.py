import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice  # noqa: E402

# THD of a 100 kHz tone at 0.6 V peak differential, and the level at which THD reaches 1 %, after trim.
# Levels are volts peak differential; the testbench's tone_a is half of that on each side.
# With the argument `check` the bench runs the one transient at 0.6 V alone and prints its THD,
# without the search, for configurations that hold the THD row and not the reported full scale.

TONE = 100e3
HIGHEST_HARMONIC = 5
TARGET_PCT = 1.0
CHECK_LEVEL = 0.6

# the search runs between these bounds, both simulated, then bisects the bracket
LOWER_BOUND = 0.2
UPPER_BOUND = 1.6
BISECTIONS = 7

# the 40 us window after 20 us of settling holds four whole periods
SETTLE = 20e-6
STOP = 60e-6
STEP = 10e-9
TRAN = f"tran {STEP * 1e9:g}n {STOP * 1e6:g}u {SETTLE * 1e6:g}u {STEP * 1e9:g}n"

STEP_LINE = re.compile(r"(?m)^full_scale_step (\d+) level (\S+) thd (\S+)\s*$")


def step_file(index):
    return f"full_scale_step{index}.txt"


def thd_lines():
    """ngspice lines that leave the THD of the linearized differential output in vector thd.

    The last point is dropped, so the window holds exactly four periods of uniform points and
    every harmonic falls on a bin, as in the measurement.
    """
    lines = [
        "let last = length(differential) - 2",
        "let window = differential[0, $&last]",
        f"let phase = 2 * pi * {TONE:g} * (time[0, $&last] - {SETTLE:g})",
        "let window = window - mean(window)",
        "let fundamental = 2 * sqrt(mean(window * cos(phase))^2 + mean(window * sin(phase))^2)",
        "let harmonics = 0",
    ]
    for order in range(2, HIGHEST_HARMONIC + 1):
        lines.append(
            f"let harmonics = harmonics + 4 * (mean(window * cos({order} * phase))^2"
            f" + mean(window * sin({order} * phase))^2)")
    lines.append("let thd = 100 * sqrt(harmonics) / fundamental")
    return lines


def step_lines(index, level=None):
    """One transient at `level`, or at the vector level when none is given, and its THD.

    The THD is carried across `destroy all` in a shell variable, because a vector lives in the
    plot that made it and only the const plot survives.
    """
    lines = [] if level is None else [f"let level = {level:g}"]
    lines += [
        "let side = level / 2",
        "alterparam tone_a = $&side",
        "reset",
        "save v(outp) v(outn)",
        TRAN,
        "linearize",
        "let differential = v(outp) - v(outn)",
        f"wrdata {step_file(index)} differential",
        *thd_lines(),
        'set thd_value = "$&thd"',
        "setplot const",
        "destroy all",
        "let thd = $thd_value",
        f"echo full_scale_step {index} level $&level thd $&thd",
    ]
    return lines


def search_lines():
    """The check level, both bounds, then bisections of the bracket that those three leave."""
    lines = [f"alterparam freq_a={TONE:g}", "alterparam tone_b=0", "alterparam tone_c=0"]
    lines += step_lines(0, CHECK_LEVEL)
    lines += [f"let low = {LOWER_BOUND:g}", f"let high = {UPPER_BOUND:g}"]
    lines += [f"if thd >= {TARGET_PCT:g}", "let high = level", "else", "let low = level", "end"]
    lines += step_lines(1, UPPER_BOUND)
    lines += step_lines(2, LOWER_BOUND)
    for index in range(3, 3 + BISECTIONS):
        lines += ["let level = (low + high) / 2", *step_lines(index)]
        lines += [f"if thd >= {TARGET_PCT:g}", "let high = level", "else", "let low = level", "end"]
    return lines


def measured_steps(environment, log):
    """Level and THD of every step, THD from the written record, checked against ngspice's own."""
    printed = {int(index): (float(level), float(thd)) for index, level, thd in STEP_LINE.findall(log)}
    count = 3 + BISECTIONS
    if sorted(printed) != list(range(count)):
        raise spice.SimulationError(f"expected {count} search steps in the log, found {sorted(printed)}")

    levels, thds = [], []
    for index in range(count):
        level, search_thd = printed[index]
        data = measure.read_table(environment.folder / step_file(index), 2)
        thd = measure.thd_pct(data[:, 0], data[:, 1], TONE, HIGHEST_HARMONIC, start=SETTLE)

        # the search took its branch on ngspice's figure, so both must sit on one side of the target
        if (thd >= TARGET_PCT) != (search_thd >= TARGET_PCT):
            raise spice.SimulationError(
                f"step {index} at {level:g} V: THD {thd:.4g} % from the record but "
                f"{search_thd:.4g} % in the search")
        levels.append(level)
        thds.append(thd)
    return levels, thds


def check_lines():
    """The one transient at the check level, as the search's first step."""
    return [f"alterparam freq_a={TONE:g}", "alterparam tone_b=0", "alterparam tone_c=0",
            *step_lines(0, CHECK_LEVEL)]


def check():
    """THD at the check level from one transient, the same step and figures as the search's first."""
    environment, result, log = bench.trimmed_run("thd", "secaf THD at 0.6 V and 100 kHz", check_lines())
    printed = {int(index): (float(level), float(thd)) for index, level, thd in STEP_LINE.findall(log)}
    if sorted(printed) != [0]:
        raise spice.SimulationError(f"expected the one check step in the log, found {sorted(printed)}")
    data = measure.read_table(environment.folder / step_file(0), 2)
    amplitudes = measure.harmonic_amplitudes(data[:, 0], data[:, 1], TONE, HIGHEST_HARMONIC, start=SETTLE)
    figures = {
        "thd_pct": measure.thd_pct(data[:, 0], data[:, 1], TONE, HIGHEST_HARMONIC, start=SETTLE),
        "fundamental_v": float(amplitudes[0]),
        "level_v": printed[0][0],
    }
    bench.report(result, figures)


def run():
    environment, result, log = bench.trimmed_run(
        "full_scale", "secaf full scale at 100 kHz", search_lines())
    levels, thds = measured_steps(environment, log)

    check = measure.read_table(environment.folder / step_file(0), 2)
    amplitudes = measure.harmonic_amplitudes(
        check[:, 0], check[:, 1], TONE, HIGHEST_HARMONIC, start=SETTLE)
    full_scale, bound = measure.level_at_thd(levels, thds, TARGET_PCT)

    # full_scale_bound: 0 when bracketed, 1 when THD stays under 1 % at the upper bound (the figure
    # is then that bound), -1 when the lower bound already reaches 1 %
    figures = {
        "thd_pct": thds[0],
        "fundamental_v": float(amplitudes[0]),
        "full_scale_v": full_scale,
        "full_scale_bound": bound,
        "thd_upper_bound_pct": thds[1],
    }
    bench.report(result, figures)


if __name__ == "__main__":
    modes = {(): (run, "full_scale"), ("check",): (check, "thd")}
    arguments = tuple(sys.argv[1:])
    if arguments not in modes:
        print(f"usage: {sys.argv[0]} [check]", file=sys.stderr)
        sys.exit(2)
    bench.main(*modes[arguments])
