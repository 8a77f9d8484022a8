import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from secaf import measure, startup

ROOT = Path(__file__).resolve().parent.parent
TAU = 1e-6


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uneven_time(end, mean_step, seed=5):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(end / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (end / time[-1])


def settle_from(time, start, initial, final, tau=TAU):
    """Exponential approach from `initial` to `final` beginning at `start`."""
    elapsed = np.maximum(time - start, 0.0)
    return final + (initial - final) * np.exp(-elapsed / tau)


def wrdata(time, *signals):
    return np.column_stack([column for signal in signals for column in (time, signal)])


# drift

def test_drift_of_a_ramp():
    time = uneven_time(40e-6, 10e-9)
    ramp = 1e3 * time
    # the quarters of a 20 us span are 15 us apart, 15 mV on 1 mV/us
    assert measure.drift(time, ramp, 20e-6) == pytest.approx(15e-3, rel=1e-3)
    assert measure.drift(time, -ramp, 20e-6) == pytest.approx(-15e-3, rel=1e-3)


def test_drift_of_a_settled_record():
    time = uneven_time(40e-6, 10e-9)
    assert abs(measure.drift(time, settle_from(time, 0.0, 0.0, 0.6), 20e-6)) < 1e-9


def test_drift_bad_input():
    time = uneven_time(40e-6, 10e-9)
    with pytest.raises(ValueError, match="longer than the record"):
        measure.drift(time, time, 50e-6)
    with pytest.raises(ValueError, match="too few samples"):
        measure.drift(time, time, 20e-9)
    value = np.ones_like(time)
    value[-3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.drift(time, value, 20e-6)
    with pytest.raises(ValueError, match="span"):
        measure.drift(time, time, "long")


# start-up criteria shared by the start-up and wake benches

def static_table():
    time = uneven_time(20e-6, 20e-9)
    flat = np.ones_like(time)
    return wrdata(time, 0.59 * flat, 0.59 * flat, 0.63 * flat, 0.69 * flat, 470e-6 * flat)


def channel_record(start, taus):
    """Every signal from its power-down level to the static level, each with its own delay."""
    time = uneven_time(110e-6, 20e-9)
    targets = {"outp": (0.95, 0.59), "outn": (0.95, 0.59), "vbn": (0.0, 0.63),
               "vbp": (1.8, 0.69), "supply_current": (0.0, 470e-6)}
    signals = [settle_from(time, start, *targets[name], tau=taus[name]) for name in startup.SIGNALS]
    return wrdata(time, *signals)


def test_settling_uses_each_signals_tolerance():
    levels = startup.finals(static_table())
    assert levels["supply_current"] == pytest.approx(470e-6)
    taus = {"outp": 1e-6, "outn": 2e-6, "vbn": 3e-6, "vbp": 4e-6, "supply_current": 5e-6}
    settle = startup.settling(channel_record(10e-6, taus), levels, 10e-6)
    expected = {
        "outp": 1e-6 * math.log(0.36 / 5e-3),
        "outn": 2e-6 * math.log(0.36 / 5e-3),
        "vbn": 3e-6 * math.log(0.63 / 10e-3),
        "vbp": 4e-6 * math.log(1.11 / 10e-3),
        "supply_current": 5e-6 * math.log(10.0),
    }
    for signal, value in expected.items():
        assert settle[signal] == pytest.approx(value, rel=0.01), signal


def test_settling_against_a_static_level_that_differs():
    # a channel that comes up 20 mV away from the static record never settles
    static = static_table()
    static[:, 1] += 0.02
    taus = dict.fromkeys(startup.SIGNALS, 1e-6)
    with pytest.raises(ValueError, match="still outside"):
        startup.settling(channel_record(10e-6, taus), startup.finals(static), 10e-6)


def test_static_record_too_short():
    table = static_table()
    with pytest.raises(ValueError, match="shorter than its averaging window"):
        startup.finals(table[table[:, 0] > table[-1, 0] - 20e-9])


def write_table(path, table):
    np.savetxt(path, table, fmt="%.12e")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def printed(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


def test_wake_counts_from_the_edge_of_en(tmp_path):
    wake = load_bench("wake")
    taus = {"outp": 1e-6, "outn": 3e-6, "vbn": 0.5e-6, "vbp": 0.5e-6, "supply_current": 0.5e-6}
    write_table(tmp_path / "wake.txt", channel_record(wake.EN_RISE, taus))
    write_table(tmp_path / "wake_static.txt", static_table())
    result = run_post("wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "settle_us") == pytest.approx(3 * math.log(0.36 / 5e-3), rel=0.01)
    assert printed(result.stdout, "outp_settle_us") == pytest.approx(math.log(0.36 / 5e-3), rel=0.01)


def test_wake_fails_without_its_records(tmp_path):
    write_table(tmp_path / "wake_static.txt", static_table())
    result = run_post("wake.py", tmp_path)
    assert result.returncode != 0
    assert "wake measurement failed" in result.stderr


def test_wake_fails_on_a_garbled_record(tmp_path):
    write_table(tmp_path / "wake_static.txt", static_table())
    (tmp_path / "wake.txt").write_text("0.0 0.9 0.0\n1e-6 0.8\n")
    assert run_post("wake.py", tmp_path).returncode != 0


def test_startup_picks_the_worse_order(tmp_path):
    write_table(tmp_path / "startup_static.txt", static_table())
    fast = dict.fromkeys(startup.SIGNALS, 1e-6)
    slow = dict(fast, outn=4e-6)
    write_table(tmp_path / "startup.txt", channel_record(10e-6, fast))
    write_table(tmp_path / "startup_together.txt", channel_record(10e-6, slow))
    result = run_post("startup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "settle_us") == pytest.approx(4 * math.log(0.36 / 5e-3), rel=0.01)
    write_table(tmp_path / "startup.txt", channel_record(10e-6, slow))
    write_table(tmp_path / "startup_together.txt", channel_record(10e-6, fast))
    result = run_post("startup.py", tmp_path)
    assert printed(result.stdout, "settle_us") == pytest.approx(4 * math.log(0.36 / 5e-3), rel=0.01)


# mode change

def mode_record(step_p, step_n, tau_p, tau_n, drift=0.0):
    """Outputs at 0.59 V that step at the edge and settle back, the n side with its own step."""
    mode = load_bench("mode_settle")
    time = uneven_time(mode.STOP, 10e-9)
    outp = 0.59 + step_p * np.exp(-np.maximum(time - mode.EDGE, 0.0) / tau_p) * (time >= mode.EDGE)
    outn = 0.59 + step_n * np.exp(-np.maximum(time - mode.EDGE, 0.0) / tau_n) * (time >= mode.EDGE)
    outp = outp + drift * time
    return mode, wrdata(time, outp - outn, outp, outn)


def test_mode_settling_takes_the_worse_output():
    mode, table = mode_record(0.05, -0.02, 1e-6, 2e-6)
    settle, peak, drift = mode.edge_settling(table)
    assert settle == pytest.approx(2e-6 * math.log(0.02 / 5e-3), rel=0.01)
    assert peak == pytest.approx(0.05, rel=0.01)
    assert drift < 1e-9
    mode, table = mode_record(0.02, -0.05, 2e-6, 1e-6)
    settle, peak, drift = mode.edge_settling(table)
    assert settle == pytest.approx(2e-6 * math.log(0.02 / 5e-3), rel=0.01)
    assert peak == pytest.approx(0.05, rel=0.01)


def test_mode_step_inside_the_band_settles_at_once():
    mode, table = mode_record(3e-3, -3e-3, 1e-6, 1e-6)
    settle, peak, _ = mode.edge_settling(table)
    assert settle == 0.0
    assert peak == pytest.approx(3e-3, rel=0.01)


def test_mode_drift_is_reported():
    # 40 uV/us on outp moves 0.6 mV between the quarters of the last 20 us
    mode, table = mode_record(0.0, 0.0, 1e-6, 1e-6, drift=40.0)
    assert mode.edge_settling(table)[2] == pytest.approx(0.6e-3, rel=0.01)


def test_mode_record_that_never_settles():
    # a 100 us tail sits within 5 mV of its own end and must not pass as settled
    mode, table = mode_record(0.05, 0.05, 1e-6, 100e-6)
    with pytest.raises(ValueError, match="still drift"):
        mode.edge_settling(table)
    mode, table = mode_record(0.05, 0.05, 1e-6, 30e-6)
    with pytest.raises(ValueError, match="still outside|still drift"):
        mode.edge_settling(table)


def test_mode_garbled_record(tmp_path):
    path = tmp_path / "mode_narrow_to_wide.txt"
    path.write_text("0 0.59 0 0.59 0 0.59\n1e-6 0.59 1e-6 nan 1e-6 0.59\n")
    with pytest.raises(ValueError):
        measure.read_table(path, 6)
    path.write_text("0 0.59 0 0.59\n")
    with pytest.raises(ValueError):
        measure.read_table(path, 6)
