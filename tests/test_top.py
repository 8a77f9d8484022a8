import pytest

from bench_loader import load_bench
from secaf import spice


def test_channel_circuit_leaves_out_the_top_schematic_on_request():
    full = spice.channel_circuit()
    bare = spice.channel_circuit(top_schematic=False)
    assert "secaf.sp" in full
    assert "secaf.sp" not in bare
    assert "testbench.sp" in bare
    assert bare.count(".include") == full.count(".include") - 1


def run_with_netlist(tmp_path, monkeypatch, text, arguments=()):
    monkeypatch.setattr("sys.argv", ["top.py", *arguments])
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(spice, "run", lambda *arguments: pytest.fail("ngspice was started"))
    load_bench("top").run()


def test_top_bench_refuses_a_netlist_without_the_top_cell(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="no subcircuit secaf"):
        run_with_netlist(tmp_path, monkeypatch, ".subckt secaf_buffer vdd vss\n.ends\n")


def test_top_bench_refuses_the_top_cell_defined_twice(tmp_path, monkeypatch):
    cell = ".subckt secaf vdd vss\n.ends\n"
    with pytest.raises(spice.SimulationError, match="defined twice"):
        run_with_netlist(tmp_path, monkeypatch, cell + cell)


def test_top_bench_refuses_an_argument_it_does_not_know(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        run_with_netlist(tmp_path, monkeypatch, ".subckt secaf vdd vss\n.ends\n", ["narrow"])


def test_top_cell_instances_match_the_ports_of_their_blocks():
    # each block's ports, as its own netlist declares them, against its instance in the top cell
    top = (spice.NETLIST / "secaf.sp").read_text()
    _, instances = spice.subckt(top, "secaf")
    assert len(instances) == 4
    for tokens in instances:
        cell = tokens[-1]
        ports, _ = spice.subckt((spice.NETLIST / f"{cell}.sp").read_text(), cell)
        assert len(tokens) - 2 == len(ports), cell


def test_buffer_takes_en_for_its_power_down():
    ports, _ = spice.subckt((spice.NETLIST / "secaf_buffer.sp").read_text(), "secaf_buffer")
    assert ports == ["vdd", "vss", "vbn", "en", "inp", "inn", "outp", "outn"]
    top = (spice.NETLIST / "secaf.sp").read_text()
    _, instances = spice.subckt(top, "secaf")
    buffer = next(tokens for tokens in instances if tokens[-1] == "secaf_buffer")
    assert buffer[1:-1] == ["vdd", "vss", "vbn", "en", "out2p", "out2n", "outp", "outn"]
