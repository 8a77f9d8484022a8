import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ROW = re.compile(r"^([\d.]+)\s+(\d+)\s+(\w+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)$", re.M)


@pytest.fixture(scope="module")
def table():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the path")
    result = subprocess.run(["make", "-s", "mim-unit"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    rows = {(side, cover): (int(squares), float(device), float(term), float(percent))
            for side, squares, cover, device, term, percent in ROW.findall(result.stdout)}
    print(result.stdout)
    return rows


def test_each_unit_is_drawn_at_both_coverages(table):
    sides = {side for side, _ in table}
    assert len(sides) == 2
    assert len(table) == 4
    assert all((side, "default") in table for side in sides)


def test_the_drawn_coverage_cuts_the_screened_term(table):
    for (side, cover), (squares, device, term, percent) in table.items():
        if cover == "default":
            continue
        full = table[(side, "default")]
        assert percent < 1.5
        assert term < full[2] / 3
        assert device == pytest.approx(full[1])


def test_a_unit_above_the_generator_bound_is_several_squares(table):
    # biquad2's C1 unit needs more than one 30 um square; every square is extracted and strapped
    squares = {side: count for (side, _), (count, *_) in table.items()}
    assert max(squares.values()) > 1
    for (side, _), (count, device, _, _) in table.items():
        assert float(side) <= 30.0
        assert device == pytest.approx(count * 2.0 * (float(side) + 0.15) ** 2, rel=1e-3)
