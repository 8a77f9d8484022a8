import json
import math

import numpy as np
import pytest

from secaf import measure, model

FREQ = np.logspace(3, 7, 801)


def ideal(r1, r2, c1, c2):
    return model.Section(r1, r2, c1, c2, math.inf, 1.0)


def parts_for(f0, q, r=10e3):
    """Equal resistors; C2 from Q and C1 from f0."""
    c2 = 1 / (2 * q * 2 * math.pi * f0 * r)
    c1 = 1 / ((2 * math.pi * f0) ** 2 * r * r * c2)
    return r, r, c1, c2


def test_known_biquad_reproduces_f0_and_q():
    section = ideal(*parts_for(613.5e3, 1.3066))
    assert section.pole_hz == pytest.approx(613.5e3, rel=1e-9)
    assert section.q == pytest.approx(1.3066, rel=1e-9)
    f0, q, gain = measure.fit_biquad(FREQ, section.response(FREQ), 900e3)
    assert f0 == pytest.approx(613.5e3, rel=1e-3)
    assert q == pytest.approx(1.3066, rel=1e-3)
    assert gain == pytest.approx(1.0, abs=1e-3)


def test_other_biquad_is_not_confused():
    section = ideal(*parts_for(400e3, 0.55))
    assert section.pole_hz == pytest.approx(400e3, rel=1e-9)
    assert section.q == pytest.approx(0.55, rel=1e-9)


def test_noise_bandwidth_at_butterworth_q():
    section = ideal(*parts_for(1e3, 0.7071))
    freq = np.logspace(-2, 8, 400001)
    bandwidth = np.trapezoid(np.abs(section.lowpass(freq)) ** 2, freq) / section.pole_hz
    assert bandwidth == pytest.approx(1.111, abs=0.002)


def test_follower_lowers_fitted_q():
    r = 36e3
    section = model.Section(r, r, 18.83e-12, 2.76e-12, 46.8 / r, 1.0)
    assert section.q_ideal == pytest.approx(1.306, abs=0.002)
    assert section.q == pytest.approx(1.24, abs=0.01)


def test_follower_equations_match_closed_form():
    section = model.Section(36e3, 36e3, 18.83e-12, 2.76e-12, 46.8 / 36e3, 0.98)
    assert np.allclose(section.response(FREQ), section.a1(FREQ), rtol=1e-9)


def test_resistor_noise_through_own_transfers():
    r = 36e3
    section = ideal(r, r, 18.83e-12, 2.76e-12)
    freq = model.band_points()
    four_kt = 4 * model.BOLTZMANN * model.kelvin(27)
    r1_alone = model.integrate_band(freq, four_kt * r * np.abs(section.response(freq)) ** 2)
    r2_alone = model.integrate_band(freq, four_kt * r * np.abs(section.r2_transfer(freq)) ** 2)
    assert r1_alone * 1e6 == pytest.approx(27.2, abs=0.15)
    assert r2_alone * 1e6 == pytest.approx(71.1, abs=0.15)


def test_worksheet_estimate_reads_low():
    r = 36e3
    section = ideal(r, r, 18.83e-12, 2.76e-12)
    freq = model.band_points()
    own = model.integrate_band(freq, section.noise_density(freq, 27))
    lumped = model.integrate_band(freq, section.worksheet_noise_density(freq, 27))
    assert 20 * math.log10(own / lumped) > 3.0


@pytest.mark.parametrize("a", [46.8, 200.0])
def test_floor_and_notch_of_known_a(a):
    r = 36e3
    section = model.Section(r, r, 18.83e-12, 2.76e-12, a / r, 1.0)
    f0 = section.f0
    freq = np.logspace(5, 9, 4001)
    response = np.abs(section.response(freq))
    notch = measure.notch_frequency(freq, section.response(freq), 2 * f0, 0.5 * f0 * a)
    assert notch == pytest.approx(f0 * math.sqrt(a), rel=0.1)
    floor = response[-1]
    assert 20 * math.log10(floor * a) == pytest.approx(0.0, abs=0.4)


def test_section_fit_recovers_parts():
    truth = model.Section(36.2e3, 36e3, 20e-12, 2.5e-12, 1.5e-3, 0.99, 4e-12)
    fitted, error = model.fit_section(FREQ, truth.response(FREQ), 36.2e3, 36e3)
    assert error < 1e-4
    for name in ("c1", "c2", "gm", "gain", "cg"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3), name


def test_section_fit_refuses_garbled_response():
    response = ideal(*parts_for(613.5e3, 0.54)).response(FREQ)
    response[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        model.fit_section(FREQ, response, 10e3, 10e3)
    with pytest.raises(ValueError, match="20 points"):
        model.fit_section(FREQ[:5], response[:5], 10e3, 10e3)


def test_follower_noise_fit_recovers_density():
    section = model.Section(36e3, 36e3, 20e-12, 2.5e-12, 1.5e-3, 0.99)
    freq = model.band_points()
    transfer = section.follower_transfer(freq)
    known = 1e-16 * np.ones_like(freq)
    measured = known + (6e-9) ** 2 * (1 + 50e3 / freq) * np.abs(transfer) ** 2
    white, corner = model.fit_follower_noise(freq, measured, known, transfer)
    assert white == pytest.approx(6e-9, rel=1e-6)
    assert corner == pytest.approx(50e3, rel=1e-6)


def test_follower_noise_fit_refuses_missing_density():
    freq = model.band_points()
    with pytest.raises(ValueError, match="missing, short or not positive"):
        model.fit_follower_noise(freq, -np.ones_like(freq), 0 * freq, np.ones_like(freq))


def test_k3_from_two_tones():
    low, high = 0.05 * np.exp(0.3j), 0.02 * np.exp(-1.1j)
    transfer = 0.97 * np.exp(-0.2j)
    carried = 1e-7 * np.exp(0.5j)
    product = carried + transfer * model.third_order(-0.04, low, high)
    assert model.fit_k3(product, carried, transfer, low, high) == pytest.approx(-0.04, rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_k3(product, carried, transfer, 0, high)


def channel():
    first = model.Section(36.2e3, 36e3, 4.6e-12, 5.9e-12, 1.7e-3, 0.985, 1.2e-12, 5e-9, 1e5, -0.03)
    second = model.Section(36.7e3, 36e3, 20e-12, 2.5e-12, 1.5e-3, 0.993, 3.8e-12, 6e-9, 1e5, 0.02)
    buffer = model.Buffer(0.98, 66e6, 5e-9, 1e5, -0.03)
    return model.Channel(first, second, buffer, 6)


def test_im3_rises_two_db_per_db():
    near = channel().im3_dbc(0.075)
    far = channel().im3_dbc(0.15)
    assert far - near == pytest.approx(20 * math.log10(4), abs=1e-6)


def test_code_scales_capacitors():
    base = channel()
    law = model.drawn_law()
    moved = base.at_code(13)
    assert moved.first.c1 == pytest.approx(base.first.c1 * law.ratio("first", "c1", 13, 6))
    assert moved.second.c2 == pytest.approx(base.second.c2 * law.ratio("second", "c2", 13, 6))
    assert moved.second.c2 > base.second.c2
    with pytest.raises(ValueError):
        base.at_code(16)


def test_saved_channel_round_trips(tmp_path):
    path = tmp_path / "model.json"
    model.save(path, channel(), 27.0)
    loaded, temp_c = model.load(path)
    assert temp_c == 27.0
    assert np.allclose(loaded.response(FREQ), channel().response(FREQ))


def test_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        model.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"code": 6, "first": {}}')
    with pytest.raises(ValueError, match="not a fitted channel"):
        model.load(garbled)


@pytest.mark.parametrize("halved", ["capacitors", "resistors"])
def test_halving_r_or_c_doubles_f0_and_keeps_q(halved):
    section = ideal(*parts_for(613.5e3, 1.3066))
    if halved == "capacitors":
        wide = section.scaled(0.5)
    else:
        wide = section.with_resistors(section.r1 / 2, section.r2 / 2)
    assert wide.pole_hz == pytest.approx(2 * 613.5e3, rel=1e-9)
    assert wide.q == pytest.approx(1.3066, rel=1e-9)


def test_wide_channel_doubles_the_corner():
    first = ideal(*parts_for(613.5e3, 0.5412))
    second = ideal(*parts_for(613.5e3, 1.3066))
    narrow = model.Channel(first, second, model.Buffer(1.0, 1e12), 6)
    wide = narrow.wide(0.5, 0.5, second.r1 / 2, second.r2 / 2)
    freq = np.logspace(4, 7, 3001)
    assert measure.f3db(freq, narrow.response(freq)) == pytest.approx(613.5e3, rel=1e-3)
    assert measure.f3db(freq, wide.response(freq)) == pytest.approx(1227e3, rel=1e-3)
    assert wide.first.q == pytest.approx(narrow.first.q, rel=1e-9)
    uneven = narrow.wide(0.6, 0.5, second.r1 / 2, second.r2 / 2)
    assert uneven.first.q != pytest.approx(narrow.first.q, rel=1e-3)


def test_capacitance_at_x_matches_closed_form():
    r1, r2, c1, c2, cx = 36e3, 30e3, 1.4e-12, 1.7e-12, 0.56e-12
    section = model.Section(r1, r2, c1, c2, math.inf, 1.0, cx=cx)
    s = 2j * math.pi * FREQ
    closed = 1 / (1 + s * ((r1 + r2) * c2 + r1 * cx) + s ** 2 * r1 * r2 * c2 * (c1 + cx))
    assert np.allclose(section.response(FREQ), closed, rtol=1e-9)


def test_parked_capacitance_lands_at_x_and_y_of_the_wide_first_section():
    narrow = channel()
    plain = narrow.wide(0.3, 0.3, 18e3, 18e3)
    wide = narrow.wide(0.3, 0.3, 18e3, 18e3, parked_x=0.56e-12, parked_y=0.28e-12)
    assert plain.first.cx == 0
    assert wide.first.cx == pytest.approx(0.56e-12)
    assert wide.first.c1 == pytest.approx(plain.first.c1)
    assert wide.first.c2 == pytest.approx(plain.first.c2 + 0.28e-12)
    assert wide.second.c1 == narrow.second.c1 and wide.second.cx == 0
    # more capacitance to ground lowers the corner and deepens the rejection at 3.4 MHz
    assert wide.rejection_db(3.4e6) > plain.rejection_db(3.4e6)
    assert wide.at_code(13).first.cx == pytest.approx(0.56e-12)
    with pytest.raises(ValueError):
        model.Section(36e3, 36e3, 1e-12, 1e-12, 1e-3, 1.0, cx=-1e-15)


def test_saved_channel_keeps_cx_and_reads_a_file_without_it(tmp_path):
    path = tmp_path / "model.json"
    wide = channel().wide(0.3, 0.3, 18e3, 18e3, parked_x=0.56e-12)
    model.save(path, wide, 27.0)
    assert model.load(path)[0].first.cx == pytest.approx(0.56e-12)
    record = json.loads(path.read_text())
    del record["first"]["cx"], record["second"]["cx"]
    path.write_text(json.dumps(record))
    assert model.load(path)[0].first.cx == 0
