import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from secaf import measure, spice

import bench_loader

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "banks_schematic.sp").read_text()
EXTRACTED = (CASES / "banks_extracted.spice").read_text()
ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    return bench_loader.load_bench("jammer")


# extremes

def test_extremes_of_an_offset_sine():
    time = np.linspace(0, 10e-6, 2001)
    value = 0.6 + 0.25 * np.sin(2 * math.pi * 1e6 * time)
    low, high = measure.extremes(time, value)
    assert low == pytest.approx(0.35, abs=1e-4)
    assert high == pytest.approx(0.85, abs=1e-4)


def test_extremes_keep_an_early_dip_and_drop_it_after_start():
    time = np.linspace(0, 10e-6, 1001)
    value = np.full_like(time, 1.1)
    value[100] = -0.31
    value[900] = 1.7
    assert measure.extremes(time, value) == (-0.31, 1.7)
    assert measure.extremes(time, value, start=2e-6) == (1.1, 1.7)


@pytest.mark.parametrize("time, value, start, message", [
    ([0, 1e-6, 2e-6], [0.1, float("nan"), 0.2], None, "NaN"),
    ([0, 1e-6, 2e-6], [0.1, 0.2], None, "points but its axis"),
    ([0, 2e-6, 1e-6], [0.1, 0.2, 0.3], None, "strictly increasing"),
    ([0, 1e-6, 2e-6], [0.1, 0.2, 0.3], 3e-6, "outside the record"),
    ([0, 1e-6, 2e-6], ["a", "b", "c"], None, "not numeric"),
])
def test_extremes_refuse_a_garbled_record(time, value, start, message):
    with pytest.raises(ValueError, match=message):
        measure.extremes(time, value, start)


# free plates

def test_free_plates_of_instanced_banks_are_their_own_nodes():
    plates = spice.free_plates(SCHEMATIC, "secaf_biquad2", SCHEMATIC)
    assert len(plates) == 8
    assert plates["xc1p", 0] == "xc1p.u0"
    assert plates["xc2p", 3] == "xc2p.u3"


def test_free_plates_of_a_flat_extraction_follow_the_terminals():
    plates = spice.free_plates(EXTRACTED, "secaf_biquad2", SCHEMATIC)
    assert plates == {
        ("xc1p", 0): "net_n145_51_48",
        ("xc1p", 1): "net_n146_47_37",
        ("xc1p", 2): "net_n148_39_26",
        ("xc1p", 3): "net_n152_23_15",
        ("xc2p", 0): "net_n116_96_n277_88",
        ("xc2p", 1): "net_n117_46_n272_46",
        ("xc2p", 2): "net_n118_42_n267_04",
        ("xc2p", 3): "net_n120_34_n261_62",
    }


def test_free_plates_tell_the_banks_apart_by_their_terminals():
    # the same nets with the banks' a terminals exchanged in the schematic
    exchanged = SCHEMATIC.replace("xc1p outp xp", "xc1p yp xp").replace("xc2p yp vss", "xc2p outp vss")
    with pytest.raises(spice.SimulationError, match="joins no bank"):
        spice.free_plates(EXTRACTED, "secaf_biquad2", exchanged)


def test_free_plates_refuse_a_missing_unit():
    cut = EXTRACTED.replace("X15 vss t2 net_n118_42_n267_04", "X15 vss t2 vss")
    with pytest.raises(spice.SimulationError, match="xc2p u2"):
        spice.free_plates(cut, "secaf_biquad2", SCHEMATIC)


def test_free_plates_refuse_a_unit_split_in_two():
    split = EXTRACTED.replace("X8 net_n152_23_15 t3 xp", "X8 net_n152_23_16 t3 xp")
    split = split.replace("X9 xp outp", "X9 net_n152_23_16 outp")
    with pytest.raises(spice.SimulationError, match="two free plates"):
        spice.free_plates(split, "secaf_biquad2", SCHEMATIC)


def test_free_plates_refuse_a_missing_cell():
    with pytest.raises(spice.SimulationError, match="no subcircuit secaf_biquad1"):
        spice.free_plates(EXTRACTED, "secaf_biquad1", SCHEMATIC)


# the bench's choice of nodes

class Place:
    def __init__(self, netlist):
        self.netlist = netlist


def test_off_plates_are_the_low_bits_of_both_biquads(tmp_path, monkeypatch):
    bench = load_bench()
    first = SCHEMATIC.replace("secaf_biquad2", "secaf_biquad1")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + first)
    monkeypatch.setattr(bench, "SCHEMATICS", {cell: CASES / "banks_schematic.sp" for cell in bench.BIQUADS})

    nodes = bench.off_plates(Place(netlist), 6)
    assert sorted(nodes.values()) == sorted([
        "xdut.xq1.xc1p.u0", "xdut.xq1.xc1p.u3", "xdut.xq1.xc2p.u0", "xdut.xq1.xc2p.u3",
        "xdut.xq2.net_n145_51_48", "xdut.xq2.net_n152_23_15",
        "xdut.xq2.net_n116_96_n277_88", "xdut.xq2.net_n120_34_n261_62",
    ])
    assert {bench.bank_label(cell, instance) for cell, instance, _ in nodes} == {"c1q1", "c2q1", "c1q2", "c2q2"}
    assert bench.off_plates(Place(netlist), 15) == {}


# the record's reading of the points

def load_record():
    spec = importlib.util.spec_from_file_location("gen_jammer_record", ROOT / "doc" / "gen_jammer_record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def points(im3, model=None):
    row = {"im3": dict(zip(["0p3", "0p6", "1p0"], im3))}
    if model is not None:
        row["model"] = dict(zip(["0p3", "0p6", "1p0"], model))
    return row


def test_limit_level_is_read_between_the_tested_points():
    record = load_record()
    # -55 dBc lies halfway in dB between 0.6 V (-65) and 1.0 V (-45), so at their geometric mean
    assert record.limit_level(points([-90.0, -65.0, -45.0])) == pytest.approx(math.sqrt(0.6), rel=1e-9)
    assert record.limit_level(points([-95.0, -83.0, -73.0])) is None
    assert record.limit_level(points([-50.0, -40.0, -30.0])) == 0.3


def test_model_limit_is_the_first_level_off_by_more_than_3_db():
    record = load_record()
    assert record.model_limit(points([-95.0, -80.0, -70.0], [-96.0, -82.0, -72.9])) is None
    assert record.model_limit(points([-95.0, -80.0, -70.0], [-96.0, -83.5, -73.0])) == 0.6
    assert record.model_limit(points([-95.0, -80.0, -70.0], [-91.5, -80.0, -70.0])) == 0.3


def test_rise_against_a_third_order_term():
    record = load_record()
    measured, third_order = record.rise(points([-95.0, -82.0, -72.0]))
    assert measured == pytest.approx(10.0)
    assert third_order == pytest.approx(40 * math.log10(1.0 / 0.6))


def test_ties_are_seen_in_the_extracted_biquad2(tmp_path):
    record = load_record()
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "secaf_biquad2.spice").write_text(EXTRACTED)
    assert record.ties_drawn(tmp_path)
    untied = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X22", "+")))
    (netlists / "secaf_biquad2.spice").write_text(untied)
    assert not record.ties_drawn(tmp_path)


def test_free_plates_of_a_bank_behind_an_internal_terminal():
    schematic = (".subckt secaf_biquad1 vdd vss outp t0 t1 t2 t3\n"
                 "xc1bp xp c1bp t0 t1 t2 t3 vss secaf_trim_bank_c1q1b\n"
                 ".ends secaf_biquad1\n")
    lines = [".subckt secaf_biquad1 vdd vss outp t0 t1 t2 t3", f"Xf xp c1bp {spice.MIM} w=10 l=10"]
    for bit in range(4):
        lines += [f"Xm{bit} xp plate{bit} {spice.MIM} w=10 l=10",
                  f"Xs{bit}a plate{bit} t{bit} c1bp vss {spice.SWITCH} w=6 l=0.15",
                  f"Xs{bit}b c1bp t{bit} plate{bit} vss {spice.SWITCH} w=6 l=0.15"]
    lines += ["Xmode c1bp narrow outp vss sky130_fd_pr__nfet_01v8 w=192 l=0.15", ".ends secaf_biquad1"]
    found = spice.free_plates("\n".join(lines) + "\n", "secaf_biquad1", schematic)
    assert found == {("xc1bp", bit): f"plate{bit}" for bit in range(4)}
