import shutil
from pathlib import Path

import pytest

from secaf import spice

import bench_loader


def load_bench():
    return bench_loader.load_bench("model")


def test_biquad2_resistors_are_two_halves_with_a_switch_across_the_first():
    bench = load_bench()
    cards, switches = bench.resistor_path("secaf_biquad2", "r2")
    assert [card[0] for card in cards] == ["xr2ap", "xr2bp"]
    assert [switch[0] for switch in switches] == ["xw2p"]
    assert {switches[0][1], switches[0][2]} == {cards[0][1], cards[0][2]}


def test_biquad1_resistor_is_one_bar_without_a_switch():
    cards, switches = load_bench().resistor_path("secaf_biquad1", "r1")
    assert len(cards) == 1 and not switches


def test_path_lines_join_the_halves_and_gate_the_switch_by_mode():
    bench = load_bench()
    cards = [("xr2ap", "xp", "m2p", "card", "10"), ("xr2bp", "m2p", "yp", "card", "10")]
    switches = [("xw2p", "xp", "m2p", "nfet", "w=15 l=0.15")]
    wide = bench.path_lines("path", cards, switches, True)
    assert wide[0].split()[1:3] == ["path_a", "path_m2p"]
    assert wide[1].split()[1:3] == ["path_m2p", "path_b"]
    assert wide[2].split()[1:4] == ["path_a", "vdd_gate", "path_m2p"]
    narrow = bench.path_lines("path", cards, switches, False)
    assert narrow[2].split()[2] == "0"


def test_path_lines_refuse_a_switch_off_the_path():
    bench = load_bench()
    cards = [("xr2ap", "xp", "m2p", "card", "10")]
    switches = [("xw2p", "xp", "elsewhere", "nfet", "w=15 l=0.15")]
    with pytest.raises(spice.SimulationError):
        bench.path_lines("path", cards, switches, True)


# what biquad1's parked half banks hold at x and y with wide high

CASES = Path(__file__).resolve().parent / "cases"
PARKED_EXTRACTED = CASES / "parked_extracted.spice"
PARKED_SCHEMATIC = CASES / "parked_schematic.sp"


def test_parked_nets_of_a_flat_extraction_are_terminal_b_and_the_free_plates():
    parked = load_bench().parked_nets(PARKED_EXTRACTED.read_text(), PARKED_SCHEMATIC.read_text())
    assert set(parked) == {"xp", "yp", "xn", "yn"}
    assert parked["xp"] == {"c1bp", *(f"xc1bp_u{bit}" for bit in range(4))}
    assert parked["yn"] == {"c2bn", *(f"xc2bn_u{bit}" for bit in range(4))}


def test_parked_nets_of_the_schematic_are_terminal_b_of_the_switched_halves():
    text = (spice.NETLIST / "secaf_biquad1.sp").read_text()
    parked = load_bench().parked_nets(text, text)
    assert parked == {"xp": {"c1bp"}, "yp": {"c2bp"}, "xn": {"c1bn"}, "yn": {"c2bn"}}


def test_parked_subckt_moves_only_what_joins_a_node_to_its_parked_nets():
    bench = load_bench()
    extracted = PARKED_EXTRACTED.read_text()
    lines = bench.parked_subckt(extracted, bench.parked_nets(extracted, PARKED_SCHEMATIC.read_text())).splitlines()
    assert lines[0].split()[1] == "secaf_biquad1_parked"
    assert lines[0].split()[-8:] == ["xp", "xp_parked", "yp", "yp_parked", "xn", "xn_parked", "yn", "yn_parked"]
    tokens = [line.split() for line in lines]
    # the tie and the wiring from c1bp to xp move, the resistor and xp's own wiring stay
    assert ["c1bp", "xp_parked", "30e-15"] in [row[1:] for row in tokens]
    assert ["xp", "vss", "77e-15"] in [row[1:] for row in tokens]
    assert ["inp", "xp", "vss"] in [row[1:4] for row in tokens]
    assert ["c1bp", "narrow", "xp_parked", "xp_parked"] in [row[1:5] for row in tokens]
    assert ["c1bp", "narrow", "outp", "vss"] in [row[1:5] for row in tokens]


def test_parked_subckt_refuses_a_node_that_no_element_joins_to_its_parked_nets():
    bench = load_bench()
    extracted = PARKED_EXTRACTED.read_text()
    parked = bench.parked_nets(extracted, PARKED_SCHEMATIC.read_text())
    cut = "\n".join(line for line in extracted.splitlines()
                    if not (" yn" in line and any(f" {net}" in line for net in parked["yn"])))
    with pytest.raises(spice.SimulationError, match="yn"):
        bench.parked_subckt(cut, parked)


@pytest.mark.parametrize("code", [5, 10])
def test_parked_capacitance_of_the_case(tmp_path, code):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    environment = spice.Environment(CASES / "parked_models.sp", PARKED_EXTRACTED, tmp_path, circuit="")
    found = load_bench().parked_capacitance(environment, code, {"out": 0.5, "vbn": 0.6}, PARKED_SCHEMATIC)
    assert found["x"] == pytest.approx([150e-15] * 2, rel=1e-3)
    assert found["y"] == pytest.approx([50e-15] * 2, rel=1e-3)
