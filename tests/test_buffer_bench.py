import numpy as np
import pytest

from bench_loader import load_bench

buffer = load_bench("buffer")

FREQ = np.logspace(3, 7, 401)


def follower(gain, pole=20e6, freq=FREQ):
    return gain / (1 + 1j * freq / pole)


def test_gain_of_a_known_follower():
    drive = np.full(FREQ.size, 0.5 - 0.2j)
    output = drive * follower(0.97)
    expected = 0.97 / abs(1 + 1j * 100e3 / 20e6)
    assert buffer.gain_at(FREQ, output, drive, 100e3) == pytest.approx(expected, rel=1e-4)


def test_gain_is_output_over_drive_not_the_inverse():
    drive = np.full(FREQ.size, 2.0)
    output = np.full(FREQ.size, 1.0)
    assert buffer.gain_at(FREQ, output, drive, 100e3) == pytest.approx(0.5)
    assert buffer.gain_at(FREQ, drive, output, 100e3) == pytest.approx(2.0)


def test_gain_between_sweep_points():
    freq = np.array([50e3, 200e3])
    output = np.array([1.0, 0.8])
    drive = np.ones(2)
    assert buffer.gain_at(freq, output, drive, 100e3) == pytest.approx(0.9)


@pytest.mark.parametrize("change", [
    lambda f, o, d: (f, o[:-1], d),
    lambda f, o, d: (f, o, np.where(f > 1e5, np.nan, d)),
    lambda f, o, d: (f[::-1], o, d),
    lambda f, o, d: (f, o, np.zeros(f.size)),
    lambda f, o, d: (f[f > 2e5], o[f > 2e5], d[f > 2e5]),
])
def test_garbled_input_fails(change):
    drive = np.ones(FREQ.size, dtype=complex)
    freq, output, drive = change(FREQ, follower(0.97), drive)
    with pytest.raises(ValueError):
        buffer.gain_at(freq, output, drive, 100e3)


def test_sweep_is_read_from_both_vectors(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("1e5 0.4 0.3 1e5 1.0 0.0\n2e5 0.3 0.4 2e5 0.0 1.0\n")
    freq, output, drive = buffer.read_sweep(path)
    assert list(freq) == [1e5, 2e5]
    assert abs(output[0]) == pytest.approx(0.5)
    assert drive[1] == pytest.approx(1j)


@pytest.mark.parametrize("text", [
    "1e5 0.4 0.3 2e5 1.0 0.0\n2e5 0.3 0.4 3e5 0.0 1.0\n",
    "1e5 0.4 0.3\n2e5 0.3 0.4\n",
    "1e5 0.4 x 1e5 1.0 0.0\n",
    "",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "buffer.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        buffer.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        buffer.read_sweep(tmp_path / "buffer.txt")
