import numpy as np

from secaf import measure

# averaging window at the end of a static record
STATIC_TAIL = 5e-6

# column of each signal in the wrdata tables, with its tolerance against the static record
OUTPUT_TOLERANCE = 5e-3
BIAS_TOLERANCE = 10e-3
CURRENT_TOLERANCE = 0.1
SIGNALS = {"outp": 1, "outn": 3, "vbn": 5, "vbp": 7, "supply_current": 9}
COLUMNS = 10


def static_level(time, value):
    inside = time >= time[-1] - STATIC_TAIL
    if inside.sum() < 2:
        raise ValueError("static record is shorter than its averaging window")
    return float(np.trapezoid(value[inside], time[inside]) / (time[-1] - time[inside][0]))


def finals(static):
    """Level of every signal at the end of a record that started at the operating point."""
    return {name: static_level(static[:, 0], static[:, column]) for name, column in SIGNALS.items()}


def tolerance(signal, final):
    if signal == "supply_current":
        return CURRENT_TOLERANCE * abs(final)
    if signal in ("vbn", "vbp"):
        return BIAS_TOLERANCE
    return OUTPUT_TOLERANCE


def settling(record, levels, start):
    """Settling time of every signal of `record` from `start` against the static `levels`."""
    return {
        signal: measure.settling_time(
            record[:, 0], record[:, column], tolerance(signal, levels[signal]), start,
            final=levels[signal])
        for signal, column in SIGNALS.items()
    }


def read(path):
    return measure.read_table(path, COLUMNS)
