import math

import numpy as np
import pytest

from secaf import measure

TONE = 100e3


def uneven_time(end, mean_step, seed=3):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(end / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (end / time[-1])


def distorted(time, fundamental, harmonics, offset=0.02):
    value = offset + fundamental * np.sin(2 * math.pi * TONE * time + 0.3)
    for order, amplitude in harmonics.items():
        value = value + amplitude * np.cos(2 * math.pi * order * TONE * time + 0.1 * order)
    return value


# harmonic amplitudes and THD

def test_harmonic_amplitudes_of_a_known_sine():
    time = uneven_time(60e-6, 5e-9)
    value = distorted(time, 0.6, {2: 0.006, 3: 0.003, 5: 0.0012, 7: 0.05})
    amplitudes = measure.harmonic_amplitudes(time, value, TONE, 5, start=20e-6)
    assert amplitudes == pytest.approx([0.6, 0.006, 0.003, 0.0, 0.0012], abs=2e-5)


def test_thd_of_known_harmonics():
    time = uneven_time(60e-6, 5e-9)
    value = distorted(time, 0.5, {2: 0.004, 3: 0.003})
    assert measure.thd_pct(time, value, TONE, start=20e-6) == pytest.approx(1.0, abs=0.005)

    # the sixth and higher harmonics are not counted
    value = distorted(time, 0.5, {3: 0.002, 6: 0.05})
    assert measure.thd_pct(time, value, TONE, start=20e-6) == pytest.approx(0.4, abs=0.005)


def test_thd_does_not_scale_with_level():
    time = np.linspace(0, 60e-6, 6001)
    value = distorted(time, 0.3, {4: 0.009})
    assert measure.thd_pct(time, value, TONE, start=20e-6) == pytest.approx(3.0, abs=0.01)
    assert measure.thd_pct(time, 2 * value, TONE, start=20e-6) == pytest.approx(3.0, abs=0.01)


def test_thd_of_a_pure_sine_is_near_zero():
    time = uneven_time(60e-6, 5e-9)
    value = distorted(time, 0.6, {})
    assert measure.thd_pct(time, value, TONE, start=20e-6) < 1e-3


def test_thd_window_drops_the_start_transient():
    time = np.linspace(0, 60e-6, 12001)
    value = distorted(time, 0.4, {2: 0.002}) + 0.2 * np.exp(-time / 1e-6)
    assert measure.thd_pct(time, value, TONE, start=20e-6) == pytest.approx(0.5, abs=0.005)


# bad records

def test_thd_refuses_bad_records():
    time = np.linspace(0, 60e-6, 6001)
    value = distorted(time, 0.4, {2: 0.004})
    with pytest.raises(ValueError, match="periods"):
        measure.thd_pct(time, value, TONE, start=40e-6)
    with pytest.raises(ValueError, match="resolve"):
        measure.thd_pct(np.linspace(0, 60e-6, 301), np.zeros(301) + 1.0, TONE)
    with pytest.raises(ValueError, match="no tone"):
        measure.thd_pct(time, np.full(time.size, 0.9), TONE, start=20e-6)
    with pytest.raises(ValueError):
        measure.thd_pct(time, value[:-1], TONE)
    with pytest.raises(ValueError):
        measure.thd_pct([], [], TONE)
    with pytest.raises(ValueError):
        measure.thd_pct(time, np.where(time > 30e-6, np.nan, value), TONE)
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(time, value, TONE, 1)
    with pytest.raises(ValueError):
        measure.thd_pct(time, value, None)


def test_thd_refuses_a_missing_table(tmp_path):
    with pytest.raises(ValueError, match="no such table"):
        measure.read_table(tmp_path / "full_scale_step0.txt", 2)


# level at 1 % THD

def test_level_at_thd_interpolates_in_log():
    levels = [0.4, 0.6, 0.8]
    thd = [0.1, 0.5, 2.0]
    level, bound = measure.level_at_thd(levels, thd, 1.0)
    assert bound == 0
    assert level == pytest.approx(0.6 + 0.2 * math.log(2.0) / math.log(4.0), abs=1e-9)


def test_level_at_thd_in_either_order():
    levels = [1.6, 0.2, 0.6, 0.9, 0.75]
    thd = [12.0, 0.01, 0.3, 3.0, 0.9]
    forward = measure.level_at_thd(levels, thd, 1.0)
    backward = measure.level_at_thd(levels[::-1], thd[::-1], 1.0)
    assert forward == backward
    assert forward[1] == 0
    assert 0.75 < forward[0] < 0.9


def test_level_at_thd_takes_the_first_crossing():
    level, bound = measure.level_at_thd([0.2, 0.4, 0.6, 0.8], [0.1, 2.0, 0.5, 4.0], 1.0)
    assert bound == 0
    assert 0.2 < level < 0.4


@pytest.mark.parametrize("thd, expected", [
    ([0.01, 0.2, 0.6], (1.6, 1)),
    ([1.5, 3.0, 9.0], (0.2, -1)),
])
def test_level_at_thd_reports_a_bound(thd, expected):
    assert measure.level_at_thd([0.2, 0.6, 1.6], thd, 1.0) == expected


@pytest.mark.parametrize("levels, thd", [
    ([0.6], [0.5]),
    ([0.2, 0.6], [0.5]),
    ([0.2, 0.2], [0.5, 2.0]),
    ([0.2, -0.6], [0.5, 2.0]),
    ([0.2, 0.6], [0.5, float("nan")]),
    ([0.2, 0.6], [-0.5, 2.0]),
    (["a", 0.6], [0.5, 2.0]),
    ([], []),
])
def test_level_at_thd_refuses_bad_points(levels, thd):
    with pytest.raises(ValueError):
        measure.level_at_thd(levels, thd, 1.0)


# the one-transient check of the large-signal configuration

def test_check_mode_is_the_search_first_step_alone():
    from bench_loader import load_bench
    full_scale = load_bench("full_scale")
    lines = full_scale.check_lines()
    assert lines == full_scale.search_lines()[:len(lines)]
    assert sum(line.startswith("echo full_scale_step") for line in lines) == 1
    assert f"let level = {full_scale.CHECK_LEVEL:g}" in lines
