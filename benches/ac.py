import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, modes, spice, trim  # noqa: E402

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

# followers and sinks of the blocks that stay schematic, by instance
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SCHEMATIC_DEVICES = {
    "q1_follower": ("xdut.xq1.xfp", NFET_LVT),
    "q1_sink_p": ("xdut.xq1.xsp", NFET),
    "q1_sink_n": ("xdut.xq1.xsn", NFET),
    "buffer_follower": ("xdut.xbuf.xfp", NFET_LVT),
    "buffer_sink_p": ("xdut.xbuf.xsp", NFET),
    "buffer_sink_n": ("xdut.xbuf.xsn", NFET),
}


def biquad2_sources(netlist):
    """pfet sources of biquad2, found by their gate on vbp, so extracted devices are found too."""
    found = {}
    for name, drain, gate, source, body, model in spice.mos_devices(netlist.read_text(), "secaf_biquad2"):
        if model == PFET and gate == "vbp":
            side = "p" if "outp" in (drain, source) else "n" if "outn" in (drain, source) else None
            if side is None:
                raise spice.SimulationError(f"biquad2 source {name} is on neither outp nor outn")
            found[f"q2_source_{side}_{name}"] = (f"xdut.xq2.{name}", PFET)
    if not any("_p_" in key for key in found) or not any("_n_" in key for key in found):
        raise spice.SimulationError("biquad2 sources of both sides were not found")
    return found


def operating_probes(devices):
    probes = {}
    for label, (path, model) in devices.items():
        for parameter in ("id", "vgs", "vds", "vdsat"):
            probes[f"{label}.{parameter}"] = spice.mos_probe(path, model, parameter)
    return probes


def operating_figures(values, devices):
    """Follower currents and drops, and the least vds - vdsat of the sinks and sources."""
    def margin(label):
        return abs(values[f"{label}.vds"]) - abs(values[f"{label}.vdsat"])

    q2_sources = [label for label in devices if label.startswith("q2_source_")]
    return {
        "q1_follower_ua": values["q1_follower.id"] * 1e6,
        "q1_follower_vgs_v": values["q1_follower.vgs"],
        "q1_sink_margin_v": min(margin("q1_sink_p"), margin("q1_sink_n")),
        "q2_follower_ua": sum(abs(values[f"{label}.id"]) for label in q2_sources if "_p_" in label) * 1e6,
        "q2_follower_vsg_v": values["out2_v"] - values["y2_v"],
        "q2_source_margin_v": min(margin(label) for label in q2_sources),
        "buffer_follower_ua": values["buffer_follower.id"] * 1e6,
        "buffer_follower_vgs_v": values["buffer_follower.vgs"],
        "buffer_sink_margin_v": min(margin("buffer_sink_p"), margin("buffer_sink_n")),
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
    devices = dict(SCHEMATIC_DEVICES)
    devices.update(biquad2_sources(environment.netlist))
    probes = dict(LEVELS)
    probes.update(operating_probes(devices))

    control = mode.control() + ["reset", "op"]
    control += [f"print {probe}" for probe in probes.values()]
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
