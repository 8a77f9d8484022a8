import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from secaf import banks, bench, measure, model, spice, trim  # noqa: E402

NOISE_SWEEP = "dec 50 10k 2meg"
JAMMER_LEVEL = 0.075
JAMMER_LOW = 900e3
JAMMER_HIGH = 1.7e6
PRODUCT = 2 * JAMMER_LOW - JAMMER_HIGH
SETTLE = 20e-6
TRAN = "tran 10n 60u 0 10n"
REJECTION_HZ = 1.7e6
WIDE_REJECTION_HZ = 3.4e6
SOURCE_OHM = 200

# above 10 MHz the blocks show poles that the sections leave out
FIT_UP_TO = 10e6

# differential block outputs, each over the one before it
NODES = {
    "first": "v(xdut.out1p)-v(xdut.out1n)",
    "second": "v(xdut.out2p)-v(xdut.out2n)",
    "output": "v(outp)-v(outn)",
}


# out1 sits near 0.6 V, where biquad2's mode switches conduct
RESISTOR_LEVEL = 0.6
RESISTOR_STEP = 0.01


def resistor_path(cell, name):
    """Cards of R1 or R2 on the p side of a biquad's schematic, in series, and the mode switch
    across any of them; LVS ties biquad2's drawing to the same cards."""
    text = (spice.NETLIST / f"{cell}.sp").read_text()
    cards = re.findall(rf"(?m)^(x{name}\w*p)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+l=(\S+)", text)
    if not cards:
        raise spice.SimulationError(f"no resistor x{name}p in netlist/{cell}.sp")
    switches = re.findall(rf"(?m)^(xw{name[1]}p)\s+(\S+)\s+wide\s+(\S+)\s+\S+\s+(\S+)\s+(.*)$", text)
    return cards, switches


def path_lines(label, cards, switches, wide):
    """The path from node label_a to label_b, nodes renamed, switches on when wide."""
    rename = {}
    for index, (_, first, second, _, _) in enumerate(cards):
        rename.setdefault(first, f"{label}_a" if index == 0 else f"{label}_{first}")
        rename.setdefault(second, f"{label}_b" if index == len(cards) - 1 else f"{label}_{second}")
    lines = [f"x{label}_{device} {rename[first]} {rename[second]} 0 {card} l={length}"
             for device, first, second, card, length in cards]
    for device, drain, source, model_name, size in switches:
        if drain not in rename or source not in rename:
            raise spice.SimulationError(f"switch {device} is not across the resistor's own nodes")
        gate = "vdd_gate" if wide else "0"
        lines.append(f"x{label}_{device} {rename[drain]} {gate} {rename[source]} 0 {model_name} {size}")
    return lines


def resistances(environment):
    """Small-signal value of each biquad's R1 and R2 at the out1 level, at the run's corner and
    temperature, with wide low and high."""
    lines = ["vdd_gate vdd_gate 0 {vdd}"]
    probes = {}
    for section, cell in (("first", "secaf_biquad1"), ("second", "secaf_biquad2")):
        for name in ("r1", "r2"):
            cards, switches = resistor_path(cell, name)
            for mode in ("narrow", "wide"):
                label = f"{section}_{name}_{mode}"
                lines += path_lines(label, cards, switches, mode == "wide")
                lines += [f"v{label}_a {label}_a 0 {RESISTOR_LEVEL + RESISTOR_STEP:g}",
                          f"v{label}_b {label}_b 0 {RESISTOR_LEVEL:g}"]
                probes[label] = f"i(v{label}_a)"
    control = "op\n" + "\n".join(f"print {probe}" for probe in probes.values())
    text = spice.deck("secaf resistor values", environment.header_text(), environment.netlist, "\n".join(lines), control)
    log = spice.run(text, environment.folder, "model_resistors")
    return {label: RESISTOR_STEP / abs(current) for label, current in spice.printed(log, probes).items()}


# biquad1's half banks that the mode switches park with `wide` high: a half bank whose terminal b
# is a net of its own inside the block, not a port, is held by its tie at its terminal a (an x or
# y node), and so are its units' free plates; what those nets hold to the rest of the block (the
# switches' junctions, the ties, the wiring to the substrate and to other nets) stays on that node
PARKED_CELL = "secaf_biquad1"
PARKED = "_parked"
# the testbench's input common mode, where x and y rest: no dc current flows in R1 or R2
INPUT_CM = 1.1
# the model takes the reading at the wide corner; the one at 3.4 MHz, a few percent lower where the
# ties' resistance begins to show, is printed beside it
PARKED_HZ = (1.227e6, WIDE_REJECTION_HZ)
PARKED_LEVELS = {"out": "v(xdut.out1p)", "vbn": "v(xdut.vbn)"}


def parked_nets(netlist_text, schematic_text, cell=PARKED_CELL):
    """Nets that each parked half bank holds at its terminal a, as {a: set of nets}.

    In a flat extraction these are terminal b and the units' free plates, named as
    spice.free_plates names them; where the netlist instances the banks, the units sit inside the
    instance and terminal b is the one net.
    """
    ports = set(spice.subckt(netlist_text, cell)[0])
    banks = {instance: (a, b) for instance, (_, a, b) in spice.trim_banks(schematic_text, cell).items()
             if b not in ports}
    if not banks:
        raise spice.SimulationError(f"the schematic of {cell} holds no half bank behind a mode switch")
    plates = spice.free_plates(netlist_text, cell, schematic_text)
    parked = {}
    for instance, (a, b) in banks.items():
        nets = parked.setdefault(a, set())
        nets.add(b)
        nets.update(node for (owner, _), node in plates.items() if owner == instance and "." not in node)
    return parked


def element_nodes(tokens):
    """Positions of the nodes of an element line's tokens: two for C and R, every token but the
    last before the parameters for X."""
    kind = tokens[0][0].lower()
    if kind in "cr":
        return [1, 2]
    if kind == "x":
        named = [index for index, token in enumerate(tokens) if "=" not in token]
        return named[1:-1]
    raise spice.SimulationError(f"element {tokens[0]} is not a capacitor, resistor or subcircuit")


def parked_subckt(netlist_text, parked, cell=PARKED_CELL):
    """The cell's text as CELL_parked, with each node that holds parked nets split in two: every
    element that joins the node to a parked net reaches it as NODE_parked, and both are ports, so
    that a deck reads the current into the parked half banks alone."""
    every = set().union(*parked.values())
    lines, inside, moved = [], False, set()
    for line in spice._joined_lines(netlist_text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside = True
            lines.append(" ".join([".subckt", cell + PARKED, *tokens[2:],
                                   *(node + suffix for node in parked for suffix in ("", PARKED))]))
            continue
        if not inside:
            continue
        if word == ".ends":
            lines.append(f".ends {cell}{PARKED}")
            break
        if word.startswith("."):
            lines.append(line)
            continue
        positions = element_nodes(tokens)
        nodes = {tokens[index] for index in positions}
        if nodes & every:
            for index in positions:
                if tokens[index] in parked:
                    moved.add(tokens[index])
                    tokens[index] += PARKED
        lines.append(" ".join(tokens))
    if not inside:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    missing = sorted(set(parked) - moved)
    if missing:
        raise spice.SimulationError(f"{cell}: no element joins {' '.join(missing)} to its parked half bank")
    return "\n".join(lines) + "\n"


def parked_capacitance(environment, code, levels, schematic=spice.NETLIST / f"{PARKED_CELL}.sp"):
    """Capacitance that biquad1's parked half banks hold at x and at y with `wide` high, each the
    mean of the two sides, from an .ac of the run's netlist of biquad1 at `code`.

    x and y rest at the input common mode, out1 and vbn at `levels` (their levels in the channel),
    `wide` is high, so the mode switches are off and the ties on; each node pair is driven in
    antiphase, every other node held, and the current into the parked nets is read at each of
    PARKED_HZ. Returns {"x": [farads at each frequency], "y": [...]}.
    """
    text = environment.netlist.read_text()
    parked = parked_nets(text, schematic.read_text())
    nodes = {name: sorted(node for node in parked if node.startswith(name)) for name in ("x", "y")}
    if any(len(pair) != 2 for pair in nodes.values()):
        raise spice.SimulationError(f"parked half banks sit on {' '.join(sorted(parked))}, not on x and y of both sides")
    ports = spice.subckt(text, PARKED_CELL)[0]
    fixed = {"vdd": "{vdd}", "vss": "0", "vbn": f"{levels['vbn']:g}", "wide": "{vdd}",
             "inp": f"{INPUT_CM:g}", "inn": f"{INPUT_CM:g}",
             "outp": f"{levels['out']:g}", "outn": f"{levels['out']:g}"}
    fixed.update({f"t{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(spice.BITS)})
    unknown = [port for port in ports if port not in fixed]
    if unknown:
        raise spice.SimulationError(f"{PARKED_CELL} has ports the parked deck does not drive: {' '.join(unknown)}")
    lines = [parked_subckt(text, parked)]
    lines += [f"v_{port} {port}_node 0 {fixed[port]}" for port in ports if port != "vss"]
    lines += [".param drive_x=1 drive_y=0"]
    for name, pair in nodes.items():
        for node in pair:
            phase = 0 if node.endswith("p") else 180
            lines += [f"v_{node} {node}_node 0 {INPUT_CM:g} ac {{drive_{name}}} {phase}",
                      f"v_{node}{PARKED} {node}_node {node}{PARKED}_node 0"]
    connections = [f"{port}_node" if port != "vss" else "0" for port in ports]
    connections += [f"{node}{suffix}_node" for node in parked for suffix in ("", PARKED)]
    lines.append(f"xparked {' '.join(connections)} {PARKED_CELL}{PARKED}")

    control = []
    for name, pair in nodes.items():
        control += [f"alterparam drive_x={int(name == 'x')}", f"alterparam drive_y={int(name == 'y')}"]
        for index, freq in enumerate(PARKED_HZ):
            control += ["reset", f"ac lin 1 {freq:g} {freq:g}",
                        f"wrdata parked_{name}{index}.txt " + " ".join(f"i(v_{node}{PARKED})" for node in pair),
                        "destroy all"]
    deck = spice.deck("secaf parked half banks of biquad1", environment.header_text(), environment.netlist,
                      "\n".join(lines), "\n".join(control))
    spice.run(deck, environment.folder, "model_parked")
    found = {}
    for name, pair in nodes.items():
        values = []
        for index, freq in enumerate(PARKED_HZ):
            data = measure.read_table(environment.folder / f"parked_{name}{index}.txt", 3 * len(pair))
            sides = [(data[0, 3 * side + 1] + 1j * data[0, 3 * side + 2]) * (1 if node.endswith("p") else -1)
                     for side, node in enumerate(pair)]
            values.append(float(np.mean(sides).imag / (2 * math.pi * freq)))
        found[name] = values
    return found


# follower gates and block outputs in the two-tone transient, differential
GATES = {
    "gate1": ("xdut.xq1.yp", "xdut.xq1.yn"),
    "first": ("xdut.out1p", "xdut.out1n"),
    "gate2": ("xdut.y2p", "xdut.y2n"),
    "second": ("xdut.out2p", "xdut.out2n"),
    "output": ("outp", "outn"),
}


def control_lines():
    lines = [
        "reset",
        "op",
        *(f"print {probe}" for probe in PARKED_LEVELS.values()),
        "destroy all",
        "reset",
        trim.AC_SWEEP,
        *(f"let {name} = {expression}" for name, expression in NODES.items()),
        "wrdata model_ac.txt first second output",
        "destroy all",
    ]
    for name, expression in NODES.items():
        plus, minus = re.findall(r"v\(([^)]+)\)", expression)
        lines += [
            "reset",
            f"noise v({plus},{minus}) vacp {NOISE_SWEEP}",
            "setplot noise1",
            f"wrdata model_noise_{name}.txt onoise_spectrum",
            "setplot noise2",
            "print onoise_total",
            "destroy all",
        ]
    tones = {"tone_b": JAMMER_LEVEL, "freq_b": JAMMER_LOW, "tone_c": JAMMER_LEVEL, "freq_c": JAMMER_HIGH}
    lines += [f"alterparam {name}={value:g}" for name, value in tones.items()]
    lines += [
        "reset",
        TRAN,
        "wrdata model_gates.txt " + " ".join(f"v({plus})-v({minus})" for plus, minus in GATES.values()),
        "destroy all",
        "alterparam wide=1",
        "reset",
        trim.AC_SWEEP,
        "let output = v(outp)-v(outn)",
        "wrdata model_ac_wide.txt output",
        "destroy all",
    ]
    return lines


def complex_columns(data, count):
    return [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def noise_density(folder, name):
    data = measure.read_table(folder / f"model_noise_{name}.txt", 2)
    return data[:, 0], data[:, 1] ** 2


def fit_channel(environment, code, temp_c):
    folder = environment.folder
    data = measure.read_table(folder / "model_ac.txt", 9)
    freq = data[:, 0]
    first, second, output = complex_columns(data, 3)
    resistors = resistances(environment)

    # responses
    # R1 carries the source that drives it: the testbench's 200 ohm, then biquad1's follower
    section1, error1 = model.fit_section(freq, first, resistors["first_r1_narrow"] + SOURCE_OHM,
                                         resistors["first_r2_narrow"], FIT_UP_TO)
    section2, error2 = model.fit_section(freq, second / first, resistors["second_r1_narrow"] + 1 / section1.gm,
                                         resistors["second_r2_narrow"], FIT_UP_TO)
    buffer = model.fit_buffer(freq, output / second, FIT_UP_TO)

    # noise, each stage on top of the one before it, one side
    sweeps = {name: noise_density(folder, name) for name in NODES}
    noise_freq = sweeps["first"][0]
    for name in ("second", "output"):
        other_freq = sweeps[name][0]
        if other_freq.shape != noise_freq.shape or not np.allclose(other_freq, noise_freq):
            raise spice.SimulationError(f"noise sweeps at {name} and first differ in frequency")
    density1, density2, density_out = (sweeps[name][1] for name in ("first", "second", "output"))

    resistors1 = section1.resistor_noise_density(noise_freq, temp_c)
    section1.vn_white, section1.vn_corner_hz = model.fit_follower_noise(
        noise_freq, density1 / 2, resistors1, section1.follower_transfer(noise_freq))
    upstream2 = np.abs(section2.response(noise_freq)) ** 2 * density1 / 2
    resistors2 = section2.resistor_noise_density(noise_freq, temp_c)
    section2.vn_white, section2.vn_corner_hz = model.fit_follower_noise(
        noise_freq, density2 / 2, upstream2 + resistors2, section2.follower_transfer(noise_freq))
    upstream_out = np.abs(buffer.response(noise_freq)) ** 2 * density2 / 2
    buffer.vn_white, buffer.vn_corner_hz = model.fit_follower_noise(
        noise_freq, density_out / 2, upstream_out, buffer.response(noise_freq))

    # third-order coefficient of each follower from the two-tone transient, one side
    record = measure.read_table(folder / "model_gates.txt", 2 * len(GATES))
    time = record[:, 0]
    tones = {}
    for index, name in enumerate(GATES):
        value = record[:, 2 * index + 1] / 2
        tones[name] = [measure.tone_phasor(time, value, frequency, start=SETTLE)
                       for frequency in (JAMMER_LOW, JAMMER_HIGH, PRODUCT)]
    section1.k3 = model.fit_k3(tones["first"][2], 0, section1.follower_transfer(PRODUCT), *tones["gate1"][:2])
    carried = section2.response(PRODUCT) * tones["first"][2]
    section2.k3 = model.fit_k3(tones["second"][2], carried, section2.follower_transfer(PRODUCT), *tones["gate2"][:2])
    carried = buffer.response(PRODUCT) * tones["second"][2]
    buffer.k3 = model.fit_k3(tones["output"][2], carried, buffer.response(PRODUCT), *tones["second"][:2])

    channel = model.Channel(section1, section2, buffer, code)
    simulated_noise = 1e6 * model.integrate_band(noise_freq, density_out)
    return channel, resistors, freq, output, simulated_noise, max(error1, error2)


def wide_channel(channel, resistors, parked):
    """The fitted channel with wide high: biquad1 on its connected half banks with what the
    parked ones hold at x and y, biquad2 on the resistors that its switches leave in circuit."""
    values = banks.nominal_values(model.NOMINAL_TABLE)
    shares = [values[f"{bank}a"] / (values[f"{bank}a"] + values[f"{bank}b"])
              for bank in ("secaf_trim_bank_c1q1", "secaf_trim_bank_c2q1")]
    return channel.wide(*shares, resistors["second_r1_wide"] + 1 / channel.first.gm,
                        resistors["second_r2_wide"], parked["x"], parked["y"])


def run():
    environment = spice.Environment.from_signoff()
    environment, result, log = bench.trimmed_run("model", "secaf model fit at the trimmed code", control_lines(), environment)
    temp_c = float(re.search(r"(?m)^\.temp\s+(\S+)", environment.header_text()).group(1))
    channel, resistors, freq, output, simulated_noise, fit_error = fit_channel(environment, result.code, temp_c)
    readings = parked_capacitance(environment, result.code, spice.printed(log, PARKED_LEVELS))
    parked = {name: float(values[0]) for name, values in readings.items()}
    wide = wide_channel(channel, resistors, parked)
    data = measure.read_table(environment.folder / "model_ac_wide.txt", 3)
    wide_freq, wide_output = data[:, 0], data[:, 1] + 1j * data[:, 2]

    model_rejection = channel.rejection_db(REJECTION_HZ)
    simulated_rejection = measure.rejection_db(freq, output, REJECTION_HZ)
    figures = {
        "rej_1p7_db": model_rejection,
        "sim_rej_1p7_db": simulated_rejection,
        "rej_1p7_error_db": abs(model_rejection - simulated_rejection),
        "butterworth_error_db": measure.butterworth_error_db(freq, channel.response(freq)),
        "f3db_khz": measure.f3db(freq, channel.response(freq)) / 1e3,
        "noise_uv": channel.noise_uv(temp_c),
        "sim_noise_uv": simulated_noise,
        "worksheet_noise_uv": channel.noise_uv(temp_c, worksheet=True),
        "im3_dbc": channel.im3_dbc(JAMMER_LEVEL, JAMMER_LOW, JAMMER_HIGH),
        "wide_rej_3p4_db": wide.rejection_db(WIDE_REJECTION_HZ),
        "sim_wide_rej_3p4_db": measure.rejection_db(wide_freq, wide_output, WIDE_REJECTION_HZ),
        "wide_f3db_khz": measure.f3db(wide_freq, wide.response(wide_freq)) / 1e3,
        "sim_wide_f3db_khz": measure.f3db(wide_freq, wide_output) / 1e3,
        "fit_error": fit_error,
        "parked_x_ff": parked["x"] * 1e15,
        "parked_y_ff": parked["y"] * 1e15,
        "parked_x_3p4_ff": float(readings["x"][-1]) * 1e15,
        "parked_y_3p4_ff": float(readings["y"][-1]) * 1e15,
    }
    figures["wide_rej_3p4_error_db"] = figures["wide_rej_3p4_db"] - figures["sim_wide_rej_3p4_db"]
    for prefix, section in (("q1", channel.first), ("q2", channel.second)):
        figures.update({
            f"{prefix}_f0_khz": section.pole_hz / 1e3,
            f"{prefix}_q": section.q,
            f"{prefix}_gain": section.gain,
            f"{prefix}_a": section.a,
            f"{prefix}_cg_pf": section.cg * 1e12,
            f"{prefix}_floor_db": 20 * math.log10(section.floor),
            f"{prefix}_notch_khz": section.notch_hz / 1e3,
            f"{prefix}_r1_kohm": section.r1 / 1e3,
            f"{prefix}_r2_kohm": section.r2 / 1e3,
            f"{prefix}_c1_pf": section.c1 * 1e12,
            f"{prefix}_c2_pf": section.c2 * 1e12,
            f"{prefix}_vn_nv": section.vn_white * 1e9,
            f"{prefix}_flicker_khz": section.vn_corner_hz / 1e3,
            f"{prefix}_k3": section.k3,
        })
    figures.update({
        "buffer_gain": channel.buffer.gain,
        "buffer_pole_mhz": channel.buffer.pole_hz / 1e6,
        "buffer_vn_nv": channel.buffer.vn_white * 1e9,
        "buffer_k3": channel.buffer.k3,
    })
    model.save(environment.folder / "model.json", channel, temp_c)
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "model")
