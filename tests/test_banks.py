import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import banks, model  # noqa: E402

UNIT = 1e-13
FIXED = 1e-12


def table(weights):
    """A bank whose bit k adds weights[k] units."""
    return [FIXED + UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(16)]


def test_binary_bank_reads_no_departure():
    assert banks.worst_step_pct(table([1, 2, 4, 8])) == pytest.approx(0, abs=1e-9)
    assert banks.monotonic(table([1, 2, 4, 8]))


def test_heavy_lsb_reads_its_departure():
    # 1.5 units in bit 0: mean step (1.5 + 14) / 15, bit 0 departs by 1.5 / that - 1
    unit = 15.5 / 15
    expected = (1.5 / unit - 1) * 100
    assert banks.worst_step_pct(table([1.5, 2, 4, 8])) == pytest.approx(expected)


def departure(weights, bit):
    unit = sum(weights) / 15
    return abs(weights[bit] / (2 ** bit * unit) - 1) * 100


def test_worst_is_the_largest_whichever_bit():
    # bit 1 the worst, then bit 2 the worst
    first = [1, 2.6, 4.2, 8]
    second = [1, 2.1, 5.2, 8]
    assert departure(first, 1) > departure(first, 2)
    assert departure(second, 2) > departure(second, 1)
    assert banks.worst_step_pct(table(first)) == pytest.approx(departure(first, 1))
    assert banks.worst_step_pct(table(second)) == pytest.approx(departure(second, 2))


def test_swapped_bit_order_is_not_monotonic():
    swapped = table([2, 1, 4, 8])
    assert not banks.monotonic(swapped)
    assert not banks.monotonic(table([1, 2, 8, 4]))
    assert not banks.monotonic(list(reversed(table([1, 2, 4, 8]))))


def test_short_or_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        banks.worst_step_pct(table([1, 2, 4, 8])[:15])
    with pytest.raises(ValueError):
        banks.monotonic([0.0] * 16)
    path = tmp_path / "law.csv"
    path.write_text("code,c1\n0,1e-12\n1,oops\n")
    with pytest.raises(ValueError):
        banks.read_table(path)
    with pytest.raises(ValueError):
        banks.read_table(tmp_path / "missing.csv")


def test_nominal_values_read_and_garbled_fail(tmp_path):
    path = tmp_path / "nominal.csv"
    path.write_text("# generated\nname,nominal_pf\nsecaf_trim_bank_c1q1,4.5\nsecaf_trim_bank_c2q1,5.25\n")
    assert banks.nominal_values(path) == {"secaf_trim_bank_c1q1": 4.5, "secaf_trim_bank_c2q1": 5.25}
    path.write_text("name,nominal_pf\nsecaf_trim_bank_c1q1,oops\n")
    with pytest.raises(ValueError):
        banks.nominal_values(path)
    path.write_text("name,value\nsecaf_trim_bank_c1q1,4.5\n")
    with pytest.raises(ValueError, match="columns"):
        banks.nominal_values(path)
    with pytest.raises(ValueError, match="missing"):
        banks.nominal_values(tmp_path / "absent.csv")


def test_table_round_trips(tmp_path):
    path = tmp_path / "law.csv"
    banks.write_table(path, {"c1": table([1, 2, 4, 8]), "c2": table([1, 2, 4, 9])})
    read = banks.read_table(path)
    assert read["c2"][15] == pytest.approx(FIXED + 16 * UNIT, rel=1e-6)


def test_committed_bank_law_is_monotonic():
    tables = banks.read_table(model.BANK_TABLE)
    assert set(tables) == {"c1q2_p", "c1q2_n", "c2q2_p", "c2q2_n", "c1q1", "c2q1"}
    for name, values in tables.items():
        assert banks.monotonic(values), name


def split_nominal(nominal_pf):
    """Each section's nominal value shared equally among the banks that make it."""
    return {bank: nominal_pf / len(parts) for parts, _ in model.SECTION_BANKS.values() for bank in parts}


def ideal_law(nominal_pf=1.0, offset=0.0):
    ideal = [nominal_pf * 1e-12 * model.bank_scale(code) + offset for code in range(16)]
    tables = {column: ideal for _, columns in model.SECTION_BANKS.values() for column in columns}
    return model.BankLaw(tables, split_nominal(nominal_pf))


def test_law_takes_steps_not_fixed_capacitance():
    # a fixed 4 pF beside the bank, as the follower's gate on y, must not change the law
    plain, loaded = ideal_law(), ideal_law(offset=4e-12)
    for code in (0, 6, 15):
        assert loaded.ratio("second", "c2", code, 6) == pytest.approx(plain.ratio("second", "c2", code, 6))
    assert plain.ratio("first", "c1", 15, 6) == pytest.approx(1.425 / 1.002)
    assert plain.ratio("first", "c1", 0, 6) == pytest.approx(0.72 / 1.002)


def test_law_halves_a_doubled_nominal_step():
    # the same steps on a bank of twice the nominal value move it half as far
    law = ideal_law()
    tables = {column: [1e-12 * model.bank_scale(code) for code in range(16)]
              for _, columns in model.SECTION_BANKS.values() for column in columns}
    doubled = model.BankLaw(tables, split_nominal(2.0))
    assert doubled.ratio("first", "c2", 15, 6) - 1 == pytest.approx(
        (law.ratio("first", "c2", 15, 6) - 1) / 2, rel=1e-9)
    assert math.isclose(doubled.mean_scale(6), model.bank_scale(6))


def test_law_missing_bank_fails():
    with pytest.raises(ValueError, match="lacks"):
        model.BankLaw({"c1q1": [1e-12] * 16}, {"secaf_trim_bank_c1q1": 1.0})


def test_law_sums_biquad1_half_banks():
    # unequal halves in either order read as one bank of their sum
    ideal = [1e-12 * model.bank_scale(code) for code in range(16)]
    tables = {column: ideal for _, columns in model.SECTION_BANKS.values() for column in columns}
    whole = model.BankLaw(tables, split_nominal(1.0))
    for kept, switched in ((0.3, 0.7), (0.7, 0.3)):
        nominal = split_nominal(1.0)
        nominal.update({"secaf_trim_bank_c1q1a": kept, "secaf_trim_bank_c1q1b": switched})
        law = model.BankLaw(tables, nominal)
        assert law.ratio("first", "c1", 15, 6) == pytest.approx(whole.ratio("first", "c1", 15, 6))
    halved = split_nominal(1.0)
    halved["secaf_trim_bank_c1q1b"] = 1.5
    assert model.BankLaw(tables, halved).ratio("first", "c1", 15, 6) != pytest.approx(
        whole.ratio("first", "c1", 15, 6))
    del halved["secaf_trim_bank_c1q1b"]
    with pytest.raises(ValueError, match="secaf_trim_bank_c1q1b"):
        model.BankLaw(tables, halved)
