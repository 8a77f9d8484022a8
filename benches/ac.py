import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, modes, spice, trim  # noqa: E402

NETLIST_TOP = spice.NETLIST / "secaf.sp"
TESTBENCH = spice.BENCHES / "testbench.sp"

LEVELS = {
    "out1_v": "v(xdut.out1p)",
    "out2_v": "v(xdut.out2p)",
    "out_v": "v(outp)",
    "vbn_v": "v(xdut.vbn)",
    "vbp_v": "v(xdut.vbp)",
    "y2_v": "v(xdut.y2p)",
}

FLOOR_HZ = 30e6
NOTCH_BAND = (1e6, 30e6)

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# followers, sinks and sources by their terminals on the block's ports, so that the fingers of an
# extracted block, which carry other names and may have drain and source swapped, are found as
# well as a schematic's devices: label, cell, instance in the top cell, model, and the net of the
# gate, or of the other channel terminal where the gate is a signal
ROLES = [
    ("q1_follower", "secaf_biquad1", "xq1", NFET_LVT, "channel", "vdd"),
    ("q1_sink", "secaf_biquad1", "xq1", NFET, "gate", "vbn"),
    ("q2_source", "secaf_biquad2", "xq2", PFET, "gate", "vbp"),
    # the buffer's followers hang from its power-down header, on the net fdrain
    ("buffer_follower", "secaf_buffer", "xbuf", NFET_LVT, "channel", "fdrain"),
    ("buffer_sink", "secaf_buffer", "xbuf", NFET, "gate", "vbn"),
]
FOLLOWERS = ("q1_follower", "buffer_follower")


def top_nodes(netlist_text, top_text, testbench_text):
    """Maps a net of a block instance in the top cell to its ngspice node in the testbench."""
    top_ports, top_instances = spice.subckt(top_text, "secaf")
    testbench = next((line.split() for line in testbench_text.splitlines()
                      if line.lower().startswith("xdut ")), None)
    if testbench is None or len(testbench) != len(top_ports) + 2:
        raise spice.SimulationError("the testbench holds no xdut line with the top cell's ports")
    connections = {tokens[0].lower(): tokens[1:-1] for tokens in top_instances}
    cell_ports = {}

    def node(instance, cell, net):
        if cell not in cell_ports:
            cell_ports[cell] = spice.subckt(netlist_text, cell)[0]
        ports = cell_ports[cell]
        if net not in ports:
            return f"xdut.{instance}.{net}"
        if len(connections.get(instance, [])) != len(ports):
            raise spice.SimulationError(f"the top cell's {instance} does not match the ports of {cell}")
        outer = connections[instance][ports.index(net)]
        return testbench[1 + top_ports.index(outer)] if outer in top_ports else f"xdut.{outer}"
    return node


def block_devices(netlist, top=NETLIST_TOP, testbench=TESTBENCH):
    """Every follower, sink and source of the channel, as {label_side_name: (path, model, gate, output)}.

    gate and output are the testbench nodes of the device's gate and of its terminal on the
    block's output, so that a follower's drop is read from node voltages whichever of its
    channel terminals the netlist names the source.
    """
    text = netlist.read_text()
    node = top_nodes(text, Path(top).read_text(), Path(testbench).read_text())
    found = {}
    for label, cell, instance, model, terminal, net in ROLES:
        for name, drain, gate, source, body, device_model in spice.mos_devices(text, cell):
            held = gate == net if terminal == "gate" else net in (drain, source)
            if device_model != model or not held:
                continue
            sides = {"outp": "p", "outn": "n"}
            output = drain if drain in sides else source
            side = sides.get(output)
            if side is None:
                raise spice.SimulationError(f"{cell} device {name} is on neither outp nor outn")
            found[f"{label}_{side}_{name}"] = (f"xdut.{instance}.{name}", model,
                                               node(instance, cell, gate), node(instance, cell, output))
        for side in "pn":
            if not any(key.startswith(f"{label}_{side}_") for key in found):
                raise spice.SimulationError(f"no {label.replace('_', ' ')} of the {side} side in {cell}")
    return found


def operating_probes(devices):
    probes = {}
    for label, (path, model, gate, output) in devices.items():
        for parameter in ("id", "vds", "vdsat"):
            probes[f"{label}.{parameter}"] = spice.mos_probe(path, model, parameter)
        if label.startswith(FOLLOWERS):
            probes[f"{label}.gate"] = f"v({gate})"
            probes[f"{label}.output"] = f"v({output})"
    return probes


def operating_figures(values, devices):
    """Follower currents and drops, and the least vds - vdsat of the sinks and sources."""
    def members(label, side=None):
        prefix = f"{label}_{side}_" if side else f"{label}_"
        return [key for key in devices if key.startswith(prefix)]

    def current(label):
        return sum(abs(values[f"{key}.id"]) for key in members(label, "p")) * 1e6

    def margin(label):
        return min(abs(values[f"{key}.vds"]) - abs(values[f"{key}.vdsat"]) for key in members(label))

    def drop(label):
        key = members(label, "p")[0]
        return values[f"{key}.gate"] - values[f"{key}.output"]

    return {
        "q1_follower_ua": current("q1_follower"),
        "q1_follower_vgs_v": drop("q1_follower"),
        "q1_sink_margin_v": margin("q1_sink"),
        "q2_follower_ua": current("q2_source"),
        "q2_follower_vsg_v": values["out2_v"] - values["y2_v"],
        "q2_source_margin_v": margin("q2_source"),
        "buffer_follower_ua": current("buffer_follower"),
        "buffer_follower_vgs_v": drop("buffer_follower"),
        "buffer_sink_margin_v": margin("buffer_sink"),
    }


def sweep(name, analysis):
    return [
        "reset",
        analysis,
        "let channel = v(outp)-v(outn)",
        "let first = v(xdut.out1p)-v(xdut.out1n)",
        "let second = (v(xdut.out2p)-v(xdut.out2n))/first",
        f"wrdata {name} channel first second",
        "destroy all",
    ]


def run():
    mode = modes.from_arguments(sys.argv[1:])
    environment = spice.Environment.from_signoff()
    devices = block_devices(environment.netlist)
    probes = dict(LEVELS)
    probes.update(operating_probes(devices))

    control = mode.control() + ["reset", "op"]
    control += [f"print {probe}" for probe in dict.fromkeys(probes.values())]
    control += ["destroy all"]
    control += sweep("ac_trimmed.txt", mode.sweep)
    control += [f"alterparam code={trim.NOMINAL_CODE}", *sweep("ac_nominal.txt", mode.sweep)]
    environment, result, log = bench.trimmed_run("ac", "secaf ac at the point", control, environment)

    data = measure.read_table(environment.folder / "ac_trimmed.txt", 9)
    freq = data[:, 0]
    channel = data[:, 1] + 1j * data[:, 2]
    first = data[:, 4] + 1j * data[:, 5]
    second = data[:, 7] + 1j * data[:, 8]
    nominal = measure.read_table(environment.folder / "ac_nominal.txt", 9)

    first_f0, first_q, _ = measure.fit_biquad(freq, first, mode.butterworth_up_to)
    second_f0, second_q, _ = measure.fit_biquad(freq, second, mode.butterworth_up_to)
    figures = modes.channel_figures(freq, channel, mode)
    figures.update({
        "f3db_untrimmed_khz": measure.f3db(nominal[:, 0], nominal[:, 1] + 1j * nominal[:, 2]) / 1e3,
        "biquad1_f0_khz": first_f0 / 1e3,
        "biquad1_q": first_q,
        "biquad1_floor_db": measure.level_db(freq, first, FLOOR_HZ),
        "biquad2_f0_khz": second_f0 / 1e3,
        "biquad2_q": second_q,
        "biquad2_f0_90_khz": measure.biquad_f0(freq, second) / 1e3,
        "biquad2_floor_db": measure.level_db(freq, second, FLOOR_HZ),
        "biquad2_notch_khz": measure.notch_frequency(freq, second, *NOTCH_BAND) / 1e3,
    })
    values = spice.printed(log, probes)
    figures.update({name: values[name] for name in LEVELS})
    figures.update(operating_figures(values, devices))
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "ac")
