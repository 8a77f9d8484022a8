import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
BENCHES = ROOT / "benches"

ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"undefined parameter|unable to open|could not find a valid modelname|singular matrix|"
    r"measure\s+\S+\s+failed|\bnan\b",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class Environment:
    """Header, cell netlist and work folder of one signoff run."""

    def __init__(self, header, netlist, folder, circuit=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.circuit = channel_circuit() if circuit is None else circuit
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls, circuit=None):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff, missing " + " ".join(missing))
        return cls(*(os.environ[name] for name in names), circuit=circuit)

    def header_text(self, temp=None, vdd=None):
        """The run's header, with temperature and supply replaced where asked."""
        text = self.header.read_text()
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
            if count != 1:
                raise SimulationError(f"{self.header} has {count} .temp lines, expected 1")
        if vdd is not None:
            text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
            if count != 1:
                raise SimulationError(f"{self.header} has {count} vdd parameters, expected 1")
        return text


def channel_circuit(schematic_blocks=(), top_schematic=True):
    """The channel in its testbench, one text for the trim and every command bench.

    `schematic_blocks` names netlist files included as they are, for blocks that the run's
    netlist does not hold. Benches set the tone, step and code parameters with alterparam,
    so that the circuit text, and with it the mismatch draw, stays that of the trim run.
    Where the run's netlist is the extracted top cell, `top_schematic` is false, because a
    second definition of secaf would replace the extracted one.
    """
    lines = [f".include {NETLIST / name}" for name in schematic_blocks]
    if top_schematic:
        lines.append(f".include {NETLIST / 'secaf.sp'}")
    lines.append(f".include {BENCHES / 'testbench.sp'}")
    return "\n".join(lines) + "\n"


def _joined_lines(netlist_text):
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt(netlist_text, cell):
    """Ports and instance lines (as token lists, parameters dropped) of `.subckt cell`."""
    ports, instances = None, []
    inside = False
    for line in _joined_lines(netlist_text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            if inside:
                if ports is not None:
                    raise SimulationError(f"subcircuit {cell} is defined twice")
                ports = [token for token in tokens[2:] if "=" not in token]
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            instances.append([token for token in tokens if "=" not in token])
    if ports is None:
        raise SimulationError(f"no subcircuit {cell} in the netlist")
    return ports, instances


def mos_devices(netlist_text, cell):
    """MOS instances of the kit inside `.subckt cell`, as (name, drain, gate, source, body, model)."""
    devices = []
    for tokens in subckt(netlist_text, cell)[1]:
        if len(tokens) >= 6:
            model = tokens[5]
            if model.startswith("sky130_fd_pr__") and "fet_" in model:
                devices.append((tokens[0].lower(), *tokens[1:6]))
    if not devices:
        raise SimulationError(f"no kit MOS devices found in subcircuit {cell}")
    return devices


BANK = "secaf_trim_bank_"
BITS = 4
SWITCH = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def trim_banks(netlist_text, cell):
    """Bank instances inside `.subckt cell`, as {instance: (bank, a, b)}."""
    banks = {}
    for tokens in subckt(netlist_text, cell)[1]:
        if tokens[-1].startswith(BANK):
            if len(tokens) != BITS + 5:
                raise SimulationError(f"bank instance {tokens[0]} in {cell} has {len(tokens) - 2} nodes")
            banks[tokens[0].lower()] = (tokens[-1], tokens[1], tokens[2])
    return banks


def free_plates(netlist_text, cell, schematic_text):
    """Free plate of every unit of every bank in `cell`, as {(instance, bit): node inside cell}.

    Where the netlist instances the banks, the plate is the bank's own node uK. An extracted
    cell is flat, so there the plate is the net that switches on one bit tK alone join to a MIM,
    while terminal b is shared by the switches of every bit, and it is named after the schematic's
    instance whose terminals a (the MIM's other plate) and b (the switch's other side) it shares.
    Every unit must be found, once.
    """
    banks = trim_banks(netlist_text, cell)
    if banks:
        return {(instance, bit): f"{instance}.u{bit}" for instance in banks for bit in range(BITS)}

    schematic = trim_banks(schematic_text, cell)
    if not schematic:
        raise SimulationError(f"the schematic of {cell} holds no trim bank")
    by_terminals = {(a, b): instance for instance, (_, a, b) in schematic.items()}
    ports, instances = subckt(netlist_text, cell)
    gates = {f"t{bit}": bit for bit in range(BITS)}

    mims = {}
    for tokens in instances:
        if len(tokens) >= 4 and tokens[3] == MIM:
            for plate, other in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                mims.setdefault(plate, set()).add(other)

    switches = [tokens for tokens in instances
                if len(tokens) >= 6 and tokens[5] == SWITCH and tokens[2] in gates]
    bits_at = {}
    for tokens in switches:
        for net in (tokens[1], tokens[3]):
            bits_at.setdefault(net, set()).add(tokens[2])

    found = {}
    for tokens in switches:
        sides = [tokens[1], tokens[3]]
        inner = [net for net in sides if len(bits_at[net]) == 1 and net not in ports]
        if len(inner) != 1:
            continue
        plate = inner[0]
        b = sides[1] if sides[0] == plate else sides[0]
        plates = mims.get(plate, set())
        if len(plates) != 1:
            raise SimulationError(f"{cell}: net {plate} of switch {tokens[0]} meets MIM plates {sorted(plates)}")
        key = (by_terminals.get((next(iter(plates)), b)), gates[tokens[2]])
        if key[0] is None:
            raise SimulationError(f"{cell}: switch {tokens[0]} joins no bank of the schematic")
        if found.setdefault(key, plate) != plate:
            raise SimulationError(f"{cell}: unit {key[1]} of {key[0]} has two free plates, {found[key]} and {plate}")

    missing = [f"{instance} u{bit}" for instance in schematic for bit in range(BITS)
               if (instance, bit) not in found]
    if missing:
        raise SimulationError(f"{cell}: no free plate found for {', '.join(missing)}")
    return found


def mos_probe(path, model, parameter):
    """ngspice probe of an operating-point parameter of a kit MOS at instance `path`."""
    return f"@m.{path}.m{model}[{parameter}]"


def deck(title, header, netlist, circuit, control):
    return (
        f"* {title}\n{header}\n.include {netlist}\n{circuit}\n"
        f".control\n{control.strip()}\n.endc\n.end\n"
    )


def run(text, folder, name):
    """Runs one deck in batch mode and returns its log, raising on any sign of failure."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=1800,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path} ran past 30 minutes") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}, see {log_path}")
    found = ERROR.search(log)
    if found:
        start = log.rfind("\n", 0, found.start()) + 1
        end = log.find("\n", found.end())
        line = log[start:end if end >= 0 else len(log)].strip()
        raise SimulationError(f"{deck_path}: '{line}', see {log_path}")
    return log


def printed(log, probes):
    """Values that a deck printed with 'print PROBE', by figure name; a missing one raises."""
    values = {}
    for name, probe in probes.items():
        found = re.findall(rf"(?mi)^{re.escape(probe)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise SimulationError(f"expected one printed value of {probe}, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{probe} printed as {found[0]!r}") from error
    return values
