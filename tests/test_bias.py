import math
import os
import subprocess
import sys

import numpy as np
import pytest

from bench_loader import ROOT, load_bench
from secaf import startup

TAU = 1e-6


def uneven_time(end, mean_step, seed=7):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(end / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (end / time[-1])


def wrdata(time, *signals):
    return np.column_stack([column for signal in signals for column in (time, signal)])


LEVELS = {"outp": 0.59, "outn": 0.59, "vbn": 0.63, "vbp": 0.69, "supply_current": 470e-6}
OFF = {"outp": 0.95, "outn": 0.95, "vbn": 0.0, "vbp": 1.8, "supply_current": 0.0}


def record(taus, start=startup.RAMP_END, end=110e-6):
    time = uneven_time(end, 20e-9)
    elapsed = np.maximum(time - start, 0.0)
    return wrdata(time, *[LEVELS[name] + (OFF[name] - LEVELS[name]) * np.exp(-elapsed / taus[name])
                          for name in startup.SIGNALS])


def write_records(folder, late, together):
    np.savetxt(folder / startup.STATIC, record(dict.fromkeys(startup.SIGNALS, 1e-9), end=20e-6), fmt="%.12e")
    np.savetxt(folder / startup.ORDERS["late_reference"], record(late), fmt="%.12e")
    np.savetxt(folder / startup.ORDERS["together"], record(together), fmt="%.12e")


def test_worst_order_in_both_orders(tmp_path):
    fast = dict.fromkeys(startup.SIGNALS, TAU)
    slow = dict(fast, vbp=3 * TAU)
    expected = 3 * math.log(1.11 / 10e-3)
    for late, together in ((slow, fast), (fast, slow)):
        write_records(tmp_path, late, together)
        figures = startup.figures(startup.orders(tmp_path))
        assert figures["settle_us"] == pytest.approx(expected, rel=0.01)
        assert figures["late_reference_vbp_settle_us"] == pytest.approx(
            expected if late is slow else math.log(1.11 / 10e-3), rel=0.01)


def test_outputs_against_their_own_tolerance(tmp_path):
    taus = dict.fromkeys(startup.SIGNALS, 0.1 * TAU)
    taus["outn"] = 2 * TAU
    write_records(tmp_path, taus, taus)
    figures = startup.figures(startup.orders(tmp_path))
    assert figures["settle_us"] == pytest.approx(2 * math.log(0.36 / 5e-3), rel=0.01)
    assert figures["together_outn_settle_us"] == pytest.approx(2 * math.log(0.36 / 5e-3), rel=0.01)


def test_missing_or_garbled_record_fails(tmp_path):
    taus = dict.fromkeys(startup.SIGNALS, TAU)
    write_records(tmp_path, taus, taus)
    (tmp_path / startup.ORDERS["together"]).unlink()
    with pytest.raises(ValueError, match="no such table"):
        startup.orders(tmp_path)
    write_records(tmp_path, taus, taus)
    with open(tmp_path / startup.ORDERS["late_reference"], "a") as stream:
        stream.write("1.0e-4 0.59 1.0e-4\n")
    with pytest.raises(ValueError, match="expected 10 columns"):
        startup.orders(tmp_path)


def test_control_runs_each_record_once():
    bias = load_bench("bias")
    lines = bias.control()
    for name in (*startup.ORDERS.values(), startup.STATIC):
        assert sum(line.startswith("wrdata " + name + " ") for line in lines) == 1
    assert lines.count("tran 20n 110u 0 20n") == 2
    assert lines.count("tran 20n 20u 0 20n") == 1
    assert lines.index("alterparam supply_ramp=0") > lines.index("alterparam ref_delay=0")


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bias.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
