from pathlib import Path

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

# end of the supply ramp, where settling is counted from
RAMP_END = 10e-6

# reference after the supply, and reference ramping with it, each against the static record
ORDERS = {"late_reference": "startup.txt", "together": "startup_together.txt"}
STATIC = "startup_static.txt"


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


def orders(folder):
    """Settling of every signal in both orders of supply and reference, by order."""
    folder = Path(folder)
    levels = finals(read(folder / STATIC))
    return {order: settling(read(folder / name), levels, RAMP_END) for order, name in ORDERS.items()}


def figures(settle):
    """Printed figures in us: the worst of each order, each signal, and settle_us over all."""
    values = {}
    for order, signals in settle.items():
        values[f"{order}_settle_us"] = max(signals.values()) * 1e6
        for signal, value in signals.items():
            values[f"{order}_{signal}_settle_us"] = value * 1e6
    values["settle_us"] = max(values[f"{order}_settle_us"] for order in settle)
    return values
