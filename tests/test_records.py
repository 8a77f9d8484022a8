import importlib.util
import math
from pathlib import Path

import pytest

from secaf import model, trim

RECORDS = Path(__file__).resolve().parent.parent / "records"


def script(name):
    spec = importlib.util.spec_from_file_location(name, RECORDS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


jammer_sweep = script("jammer_sweep")
trim_statistics = script("trim_statistics")


def channel(k3=0.02, code=6):
    first = model.Section(36.2e3, 36e3, 4.6e-12, 5.9e-12, 1.7e-3, 0.985, 1.2e-12, 5e-9, 1e5, 0.0)
    second = model.Section(36.7e3, 36e3, 20e-12, 2.5e-12, 1.5e-3, 0.993, 3.8e-12, 6e-9, 1e5, k3)
    buffer = model.Buffer(0.98, 66e6, 5e-9, 1e5, 0.0)
    return model.Channel(first, second, buffer, code)


@pytest.mark.parametrize("k3", [30.0, -300.0])
def test_limit_level_follows_the_im3_slope(k3):
    known = channel(k3)
    reference = jammer_sweep.im3_dbc(known, 0.150)
    predicted = 0.150 * 10 ** ((jammer_sweep.LIMIT_DBC - reference) / 40)
    assert predicted < jammer_sweep.TABLE_LEVELS[-1]
    assert jammer_sweep.level_at(known) == pytest.approx(predicted, rel=1e-6)
    assert jammer_sweep.im3_dbc(known, predicted) == pytest.approx(jammer_sweep.LIMIT_DBC, abs=1e-6)


@pytest.mark.parametrize("k3", [0.0, 0.02, 3.0])
def test_limit_level_is_not_extrapolated_past_the_sweep(k3):
    # k3 = 3 would reach the limit at 1.75 V, beyond the 1.0 V top of the sweep
    assert jammer_sweep.level_at(channel(k3)) is None


def test_limit_level_refuses_a_channel_over_the_limit_everywhere():
    with pytest.raises(ValueError, match="already at"):
        jammer_sweep.level_at(channel(1e8))


def test_level_is_split_over_both_sides():
    known = channel()
    assert jammer_sweep.im3_dbc(known, 0.150) == pytest.approx(known.im3_dbc(0.075), abs=1e-9)


@pytest.mark.parametrize("code", [0, 6, 15])
def test_unit_factor_keeps_the_fitted_code(code):
    fitted = channel(code=code)
    assert abs(trim_statistics.f3db(fitted) / trim.TARGET_HZ - 1) < 0.01
    assert trim_statistics.pick(fitted, 1.0)[0] == code


@pytest.mark.parametrize("factor, end", [(0.6, max(trim.CODES)), (1.5, min(trim.CODES))])
def test_factor_beyond_the_banks_lands_on_a_code_end(factor, end):
    base = channel()
    low, high = trim_statistics.trim_range(base)
    assert not low <= factor <= high
    code, _ = trim_statistics.pick(base, factor)
    assert code == end


def test_missing_fit_fails_plainly(tmp_path):
    with pytest.raises(jammer_sweep.Missing, match=r"missing .*model\.json.*signoff run records"):
        jammer_sweep.collect(tmp_path / "spec/model/tt/model.json")
    with pytest.raises(trim_statistics.Missing, match=r"missing .*model\.json.*signoff run records"):
        trim_statistics.load_models(tmp_path)


def test_trim_range_from_the_bank_ends():
    assert math.isclose(model.bank_scale(6), 1.002)
    ideal = [1e-12 * model.bank_scale(code) for code in range(16)]
    tables = {column: ideal for _, columns in model.SECTION_BANKS.values() for column in columns}
    law = model.BankLaw(tables, {bank: 1.0 / len(parts) for parts, _ in model.SECTION_BANKS.values()
                                  for bank in parts})
    low, high = trim_statistics.trim_range(channel(), law)
    assert low == pytest.approx(1.002 / 1.425)
    assert high == pytest.approx(1.002 / 0.72)
