import numpy as np
import pytest

import bench_loader


@pytest.fixture(scope="module")
def biquad1():
    return bench_loader.load_bench("biquad1")


def write_section(path, f0, q, gain=1.0, columns=3):
    freq = np.logspace(3, np.log10(30e6), 1001)
    s = 1j * freq / f0
    response = gain / (s * s + s / q + 1)
    table = np.column_stack([freq, response.real, response.imag, freq][:columns])
    np.savetxt(path, table)
    return path


def test_known_section(biquad1, tmp_path):
    figures = biquad1.section_figures(write_section(tmp_path / "first.txt", 613.5e3, 0.4485))
    assert figures["q"] == pytest.approx(0.4485, rel=1e-3)
    assert figures["f0_khz"] == pytest.approx(613.5, rel=1e-3)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-3)


def test_higher_q_reads_higher(biquad1, tmp_path):
    low = biquad1.section_figures(write_section(tmp_path / "low.txt", 500e3, 0.45))
    high = biquad1.section_figures(write_section(tmp_path / "high.txt", 700e3, 0.9))
    assert high["q"] == pytest.approx(0.9, rel=1e-3)
    assert low["q"] == pytest.approx(0.45, rel=1e-3)
    assert high["f0_khz"] == pytest.approx(700.0, rel=1e-3)


def test_missing_table_fails(biquad1, tmp_path):
    with pytest.raises(ValueError):
        biquad1.section_figures(tmp_path / "absent.txt")


def test_table_of_wrong_width_fails(biquad1, tmp_path):
    with pytest.raises(ValueError):
        biquad1.section_figures(write_section(tmp_path / "narrow.txt", 613.5e3, 0.45, columns=2))


def test_garbled_table_fails(biquad1, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 0.5 nonsense\n2e3 0.4\n")
    with pytest.raises(ValueError):
        biquad1.section_figures(path)
