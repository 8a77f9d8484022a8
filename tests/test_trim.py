import os
import stat
import sys
from pathlib import Path

import pytest

from secaf import spice, trim

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def environment(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    wrapper = bin_folder / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 85\n.param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return spice.Environment(header, netlist, tmp_path / "run")


def test_picks_code_nearest_target(environment):
    result = trim.trim(environment)
    assert result.code == 6
    assert result.f3db_hz == pytest.approx(620e3, rel=2e-3)
    assert result.residual_pct == pytest.approx(1.06, abs=0.2)
    assert result.table[0] == pytest.approx(500e3, rel=2e-3)
    assert result.table[15] == pytest.approx(800e3, rel=2e-3)


def test_trim_deck_runs_at_27_c_and_1v8(environment):
    trim.trim(environment)
    deck = (environment.folder / "trim.sp").read_text()
    assert ".temp 27\n" in deck and ".param vdd=1.8\n" in deck
    assert ".temp 85" not in deck and "vdd=1.62" not in deck
    assert deck.count("alterparam code=") == 16


def test_failed_simulation_raises(environment, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "fail")
    with pytest.raises(spice.SimulationError, match="exited 1"):
        trim.trim(environment)


def test_garbled_table_raises(environment, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "garbled")
    with pytest.raises(ValueError):
        trim.trim(environment)


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1
    assert "trim failed" in capsys.readouterr().err


def test_header_without_temperature_raises(environment):
    environment.header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(spice.SimulationError, match=".temp"):
        trim.trim(environment)


def test_error_in_log_raises_despite_exit_zero(environment, tmp_path):
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.write_text("#!/bin/sh\necho 'Error: unknown subckt: xdut secaf'\nexit 0\n")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        trim.trim(environment)
