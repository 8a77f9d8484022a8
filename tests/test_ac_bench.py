import pytest

from bench_loader import load_bench

ac = load_bench("ac")

# biquad1's p follower names vdd its source, as Magic extracts it; the n follower and the buffer's
# followers are named the usual way round, the buffer's on its header's net fdrain
CELLS = """
.subckt secaf_biquad1 vdd vss vbn inp inn outp outn t0 t1 t2 t3 wide
X3 outp yp vdd outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X4 vdd yn outn outn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X5 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=2
X6 vss vbn outn vss sky130_fd_pr__nfet_01v8 w=50 l=2
.ends
.subckt secaf_biquad2 vdd vss vbp inp inn outp outn xp xn yp yn t0 t1 t2 t3 wide
X1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2
X2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2
.ends
.subckt secaf_buffer vdd vss vbn en inp inn outp outn
X7 fdrain inp outp outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X8 outn inn fdrain outn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X9 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2
X10 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2
.ends
"""


@pytest.fixture
def devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return ac.block_devices(netlist)


def test_follower_nodes_whichever_terminal_is_named_source(devices):
    assert devices["q1_follower_p_x3"][2:] == ("xdut.xq1.yp", "xdut.out1p")
    assert devices["q1_follower_n_x4"][2:] == ("xdut.xq1.yn", "xdut.out1n")
    assert devices["buffer_follower_p_x7"][2:] == ("xdut.out2p", "outp")
    assert devices["buffer_follower_n_x8"][2:] == ("xdut.out2n", "outn")


def test_drop_is_gate_less_output(devices):
    probes = ac.operating_probes(devices)
    assert probes["q1_follower_p_x3.gate"] == "v(xdut.xq1.yp)"
    assert probes["q1_follower_p_x3.output"] == "v(xdut.out1p)"
    values = {name: 0.0 for name in probes}
    values.update({"out2_v": 1.0, "y2_v": 0.4})
    values.update({"q1_follower_p_x3.gate": 1.1, "q1_follower_p_x3.output": 0.47,
                   "buffer_follower_p_x7.gate": 1.0, "buffer_follower_p_x7.output": 0.6})
    figures = ac.operating_figures(values, devices)
    assert figures["q1_follower_vgs_v"] == pytest.approx(0.63)
    assert figures["buffer_follower_vgs_v"] == pytest.approx(0.4)
    assert figures["q2_follower_vsg_v"] == pytest.approx(0.6)


def test_sinks_are_found_on_both_sides(devices):
    assert {key for key in devices if key.startswith("q1_sink")} == {"q1_sink_p_x5", "q1_sink_n_x6"}
    assert {key for key in devices if key.startswith("q2_source")} == {"q2_source_p_x1", "q2_source_n_x2"}


def test_testbench_without_the_top_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    testbench = tmp_path / "testbench.sp"
    testbench.write_text("vvdd vdd 0 1.8\n")
    with pytest.raises(ac.spice.SimulationError):
        ac.block_devices(netlist, testbench=testbench)


def test_follower_missing_on_one_side_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("X8 outn inn fdrain outn", "X8 outn vbn vss vss"))
    with pytest.raises(ac.spice.SimulationError):
        ac.block_devices(netlist)
