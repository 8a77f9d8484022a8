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
