import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure  # noqa: E402

STEP_TIME = 10e-6

# 100 mV differential step, small enough to stay linear
CONTROL = bench.transient({"step_size": 0.05, "step_delay": STEP_TIME}, "tran 5n 30u 0 5n", "step.txt")


def run():
    environment, result, _ = bench.trimmed_run("step", "secaf differential step", CONTROL)
    time, value = bench.differential(environment, "step.txt")
    figures = {
        "overshoot_pct": measure.overshoot_pct(time, value, STEP_TIME),
        "settle_1mv_us": measure.settling_time(time, value, 1e-3, STEP_TIME) * 1e6,
    }
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "step")
