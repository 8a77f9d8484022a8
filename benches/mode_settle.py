import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure  # noqa: E402

TOLERANCE = 5e-3
EDGE = 5e-6

# the record runs 60 us past the edge, three times the row's 20 us
# its drift over the last 20 us shows that the level at the end, which the settling is judged
# against, no longer moves, and a record that drifts by a fifth of the tolerance is refused
STOP = 65e-6
DRIFT_SPAN = 20e-6
DRIFT_LIMIT = TOLERANCE / 5
TRAN = f"tran 10n {STOP * 1e6:g}u 0 10n"

# wrdata columns: differential, outp, outn
OUTPUTS = {"outp": 3, "outn": 5}
DIRECTIONS = {"narrow_to_wide": (0, 1), "wide_to_narrow": (1, 0)}


def record(direction):
    return f"mode_{direction}.txt"


def edge_settling(table, edge=EDGE, tolerance=TOLERANCE, span=DRIFT_SPAN):
    """Worse settling time of outp and outn after the edge, their largest step away from the
    level at the end, and the larger drift of either."""
    settle = []
    peak = []
    drift = []
    for column in OUTPUTS.values():
        time, value = table[:, 0], table[:, column]
        settle.append(measure.settling_time(time, value, tolerance, edge))
        low, high = measure.extremes(time, value, start=edge)
        peak.append(max(abs(low - value[-1]), abs(high - value[-1])))
        drift.append(abs(measure.drift(time, value, span)))
    if max(drift) > DRIFT_LIMIT:
        raise ValueError(
            f"outputs still drift by {max(drift) * 1e3:.3g} mV over the last {span * 1e6:g} us, "
            "so the record has no final level")
    return max(settle), max(peak), max(drift)


def run():
    control = []
    for direction, (before, after) in DIRECTIONS.items():
        control += bench.transient(
            {"wide_before": before, "wide": after, "wide_time": EDGE},
            TRAN,
            record(direction),
            nodes=OUTPUTS,
        )
    environment, result, _ = bench.trimmed_run("mode_settle", "secaf bandwidth mode change", control)

    figures = {}
    for direction in DIRECTIONS:
        table = measure.read_table(environment.folder / record(direction), 6)
        settle, peak, drift = edge_settling(table)
        figures[f"{direction}_us"] = settle * 1e6
        figures[f"{direction}_peak_mv"] = peak * 1e3
        figures[f"{direction}_drift_mv"] = drift * 1e3
    figures["settle_us"] = max(figures[f"{direction}_us"] for direction in DIRECTIONS)
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "mode_settle")
