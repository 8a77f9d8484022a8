import math

import numpy as np
import pytest
from scipy import signal

from secaf import measure

CORNER = 613.5e3
Q2 = 1.3066
FREQ = np.logspace(3, 8, 501)

# the Butterworth figure is read at sweep points only, and on this grid the last one below
# 900 kHz is 871 kHz, so the expected errors sit slightly under the values at 900 kHz
SPARSE_FREQ = np.logspace(3, 8, 251)


def butterworth(corner, freq=FREQ):
    b, a = signal.butter(4, 2 * math.pi * corner, analog=True)
    return signal.freqs(b, a, worN=2 * math.pi * freq)[1]


def biquad(f0, q, gain=1.0, freq=FREQ):
    s = 1j * freq / f0
    return gain / (1 + s / q + s ** 2)


def notched(freq=FREQ):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * CORNER
    wz = 2 * math.pi * 4.2e6
    return (1 + (s / wz) ** 2) / (1 + s / (0.7071 * w0) + (s / w0) ** 2)


def uneven_time(end, mean_step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.4, 1.6, int(end / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (end / time[-1])


def second_order_step(time, start, f0, q):
    zeta = 1 / (2 * q)
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - zeta ** 2)
    tau = np.clip(time - start, 0, None)
    ring = np.exp(-zeta * w0 * tau) / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau + math.acos(zeta))
    return np.where(time < start, 0.0, 1 - ring)


# butterworth match

@pytest.mark.parametrize("corner, expected, tolerance", [
    (613.5e3, 0.0, 0.005),
    (623e3, 0.49, 0.02),
    (601.23e3, 0.66, 0.02),
])
def test_butterworth_error(corner, expected, tolerance):
    error = measure.butterworth_error_db(SPARSE_FREQ, butterworth(corner, SPARSE_FREQ))
    assert error == pytest.approx(expected, abs=tolerance)


def test_butterworth_f3db_and_rejection():
    response = butterworth(CORNER)
    assert measure.f3db(FREQ, response) == pytest.approx(CORNER, rel=1e-3)
    expected = 10 * math.log10(1 + (1.7 / 0.6135) ** 8)
    assert measure.rejection_db(FREQ, response, 1.7e6) == pytest.approx(expected, abs=0.05)


def test_butterworth_db_formula():
    level = measure.butterworth_db(np.array([CORNER, 2 * CORNER]), CORNER)
    assert level == pytest.approx([-10 * math.log10(2), -10 * math.log10(257)])


# biquad

def test_biquad_figures():
    response = biquad(CORNER, Q2, gain=0.93)
    assert measure.biquad_f0(FREQ, response) == pytest.approx(CORNER, rel=1e-3)
    assert measure.f3db(FREQ, response) == pytest.approx(852.7e3, rel=2e-3)

    f0, q, gain = measure.fit_biquad(FREQ, response, up_to=2e6)
    assert f0 == pytest.approx(CORNER, rel=5e-3)
    assert q == pytest.approx(Q2, rel=5e-3)
    assert gain == pytest.approx(0.93, rel=5e-3)


def test_least_rejection_takes_peak_inside_band():
    peak_db = 20 * math.log10(Q2 / math.sqrt(1 - 1 / (4 * Q2 ** 2)))
    least = measure.least_rejection_db(FREQ, biquad(CORNER, Q2), 100e3, 1.5e6)
    assert least == pytest.approx(-peak_db, abs=0.02)


# notch and floor

@pytest.mark.parametrize("low, high, edge", [
    (5e6, 30e6, 30e6),
    (2e6, 6e6, 2e6),
])
def test_least_rejection_worst_edge(low, high, edge):
    response = notched()
    expected = -20 * math.log10(abs(notched(np.array([edge]))[0] / response[0]))
    other = high if edge == low else low
    least = measure.least_rejection_db(FREQ, response, low, high)
    assert least == pytest.approx(expected, abs=0.05)
    assert least < measure.rejection_db(FREQ, response, other) - 5


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0


# tones

def test_tone_amplitude():
    time = uneven_time(100e-6, 2.5e-9)
    value = 0.9 + 0.15 * np.sin(2 * math.pi * 100e3 * time) + 0.01 * np.sin(2 * math.pi * 1.7e6 * time)
    assert measure.tone_amplitude(time, value, 100e3) == pytest.approx(0.15, rel=0.01)
    assert measure.tone_amplitude(time, value, 1.7e6) == pytest.approx(0.01, rel=0.01)

    doubled = measure.tone_amplitude(time, 2 * value, 100e3, start=20e-6)
    assert doubled == pytest.approx(0.30, rel=0.01)


# steps

@pytest.mark.parametrize("initial, height", [(0.9, 0.3), (1.2, -0.3)])
def test_overshoot_biquad(initial, height):
    time = uneven_time(20e-6, 2e-9)
    value = initial + height * second_order_step(time, 1e-6, CORNER, Q2)
    zeta = 1 / (2 * Q2)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) * 100
    assert measure.overshoot_pct(time, value, 1e-6) == pytest.approx(expected, abs=0.5)


def test_overshoot_first_order_is_zero():
    time = uneven_time(30e-6, 5e-9)
    value = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 1e-6))
    assert measure.overshoot_pct(time, value, 1e-6) == pytest.approx(0.0, abs=1e-3)


def test_settling_time_exponential():
    tau = 1e-6
    time = uneven_time(20 * tau, 2e-9)
    value = 1 - np.exp(-time / tau)
    assert measure.settling_time(time, value, 5e-3, 0.0) == pytest.approx(tau * math.log(200), rel=0.01)


def test_settling_time_against_given_final():
    tau = 1e-6
    time = uneven_time(20 * tau, 2e-9)
    value = 1 - np.exp(-time / tau)
    assert measure.settling_time(time, value, 5e-3, 0.0, final=1.0) == pytest.approx(
        tau * math.log(200), rel=0.01)
    # a record that settles 20 mV away from the given level never counts as settled
    with pytest.raises(ValueError, match="still outside"):
        measure.settling_time(time, value, 5e-3, 0.0, final=1.02)
    with pytest.raises(ValueError, match="still outside"):
        measure.settling_time(time, value, 5e-3, 0.0, final=0.98)


# bad input

def test_read_table_wrdata_layout(tmp_path):
    table = tmp_path / "ac.txt"
    table.write_text(" 1.0e+03 9.9e-01 -6.2e-03 1.0e+03 1.0e+00 0.0e+00 \n"
                     " 1.0e+04 9.6e-01 -6.2e-02 1.0e+04 1.0e+00 0.0e+00 \n")
    data = measure.read_table(table, 6)
    assert data.shape == (2, 6)
    assert data[1, 2] == -6.2e-02


@pytest.mark.parametrize("text", [
    None,
    "",
    "1.0 2.0 3.0\n1.0 2.0\n",
    "1.0 2.0 3.0\n1.0 abc 3.0\n",
    "1.0 nan 3.0\n",
])
def test_read_table_rejects(tmp_path, text):
    table = tmp_path / "table.txt"
    if text is not None:
        table.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(table, 3)


def test_bad_responses_fail():
    flat = np.ones(FREQ.size, dtype=complex)
    with pytest.raises(ValueError, match="never falls"):
        measure.f3db(FREQ, flat)

    holed = butterworth(CORNER)
    holed[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.f3db(FREQ, holed)
    with pytest.raises(ValueError):
        measure.f3db(FREQ[::-1], butterworth(CORNER))
    with pytest.raises(ValueError):
        measure.f3db(FREQ[:-1], butterworth(CORNER))

    with pytest.raises(ValueError, match="outside the sweep"):
        measure.rejection_db(FREQ, butterworth(CORNER), 200e6)

    first_order = 1 / (1 + 1j * FREQ / CORNER)
    with pytest.raises(ValueError, match="-90"):
        measure.biquad_f0(FREQ, first_order)


def test_bad_records_fail():
    time = uneven_time(100e-6, 2.5e-9)
    value = np.sin(2 * math.pi * 100e3 * time)
    with pytest.raises(ValueError, match="periods"):
        measure.tone_amplitude(time, value, 30e3)
    with pytest.raises(ValueError, match="resolve"):
        measure.tone_amplitude(time, value, 50e6)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 5e-3, 0.0)
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, math.inf])


def notch_response(freq, zero_hz, depth):
    s = 1j * freq / zero_hz
    return (1 + depth * s + s * s) / (1 + 2 * s + s * s) / (1 + 1j * freq / 1e9)


@pytest.mark.parametrize("zero_hz", [2.3e6, 3.7e6])
def test_notch_frequency(zero_hz):
    freq = np.logspace(5, 7.5, 700)
    found = measure.notch_frequency(freq, notch_response(freq, zero_hz, 0.05), 1e6, 30e6)
    assert found == pytest.approx(zero_hz, rel=2e-3)


def test_notch_on_band_edge_raises():
    freq = np.logspace(5, 7.5, 700)
    falling = 1 / (1 + 1j * freq / 1e5)
    with pytest.raises(ValueError, match="no notch"):
        measure.notch_frequency(freq, falling, 1e6, 30e6)


def test_level_db_at_frequency():
    freq = np.logspace(3, 7, 400)
    response = 1 / (1 + 1j * freq / 1e5)
    assert measure.level_db(freq, response, 1e6) == pytest.approx(-20.04, abs=0.02)
    assert measure.level_db(freq, response, 1e7) == pytest.approx(-40.0, abs=0.02)


def test_tone_phasor_keeps_phase_from_time_zero():
    time = np.linspace(0, 60e-6, 12001)
    value = 0.3 * np.sin(2 * math.pi * 100e3 * time + 0.4) + 0.1 * np.cos(2 * math.pi * 900e3 * time)
    phasor = measure.tone_phasor(time, value, 100e3, start=20e-6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4 - math.pi / 2, abs=1e-3)
    other = measure.tone_phasor(time, value, 900e3, start=20e-6)
    assert other == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("band", [(2e6, 1e6), (1e6, 1e6)])
def test_band_edges_out_of_order_raise(band):
    freq = np.geomspace(1e5, 40e6, 400)
    response = notch_response(freq, 3e6, 0.05)
    for function in (measure.least_rejection_db, measure.notch_frequency):
        with pytest.raises(ValueError, match="not below"):
            function(freq, response, *band)


@pytest.mark.parametrize("top, bottom, expected", [(0.1, 0.001, 40.0), (0.001, 0.1, -40.0), (0.2, 0.1, 6.0206)])
def test_ratio_db_both_orders(top, bottom, expected):
    assert measure.ratio_db(top, bottom, "top", "bottom") == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("top, bottom", [(0.0, 0.1), (0.1, -0.1), (float("nan"), 0.1), ("x", 0.1), (0.1, None)])
def test_ratio_db_refuses_a_bad_amplitude(top, bottom):
    with pytest.raises(ValueError):
        measure.ratio_db(top, bottom, "top", "bottom")
