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


def channel_circuit(schematic_blocks=()):
    """The channel in its testbench, one text for the trim and every command bench.

    `schematic_blocks` names netlist files included as they are, for blocks that the run's
    netlist does not hold. Benches set the tone, step and code parameters with alterparam,
    so that the circuit text, and with it the mismatch draw, stays that of the trim run.
    """
    lines = [f".include {NETLIST / name}" for name in schematic_blocks]
    lines += [
        f".include {NETLIST / 'secaf.sp'}",
        f".include {BENCHES / 'testbench.sp'}",
    ]
    return "\n".join(lines) + "\n"


def mos_devices(netlist_text, cell):
    """MOS instances of the kit inside `.subckt cell`, as (name, drain, gate, source, body, model)."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    inside = False
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and len(tokens) >= 6:
            model = tokens[5]
            if model.startswith("sky130_fd_pr__") and "fet_" in model:
                devices.append((tokens[0].lower(), *tokens[1:6]))
    if not devices:
        raise SimulationError(f"no kit MOS devices found in subcircuit {cell}")
    return devices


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
