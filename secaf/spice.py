import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"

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

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff, missing " + " ".join(missing))
        return cls(*(os.environ[name] for name in names))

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


def channel_circuit():
    """The channel with its testbench, one text for the trim and every command bench.

    Each side is driven through 200 ohm by a series stack of sources: the 1.1 V common
    mode, the ac drive, three sine tones and a step, all in antiphase between the sides.
    Benches set the tone and step parameters with alterparam, so that the circuit text,
    and with it the mismatch draw, stays that of the trim run.
    """
    lines = [
        f".include {NETLIST / 'secaf_biquad2_wires.sp'}",
        f".include {NETLIST / 'secaf.sp'}",
        "",
        "* trim code, bit k from 0 or vdd through 10 kohm",
        ".param code=6",
    ]
    for bit in range(4):
        lines += [
            f".param bit{bit}={{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})}}",
            f"vtrim{bit} trim{bit} 0 {{vdd*bit{bit}}}",
            f"rtrim{bit} trim{bit} t{bit} 10k",
        ]
    lines += [
        "",
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 10u",
        "",
        "* differential drive, amplitudes in volts peak per side",
        ".param tone_a=0 freq_a=100k tone_b=0 freq_b=900k tone_c=0 freq_c=1.7meg",
        ".param step_size=0 step_delay=10u",
    ]
    for side, sign, phase in (("p", "", 0), ("n", "-", 180)):
        lines += [
            f"vcm{side} in{side}_cm 0 dc 1.1",
            f"vac{side} in{side}_a in{side}_cm dc 0 ac 0.5 {phase} sin(0 {{{sign}tone_a}} {{freq_a}})",
            f"vtone{side}b in{side}_b in{side}_a sin(0 {{{sign}tone_b}} {{freq_b}})",
            f"vtone{side}c in{side}_c in{side}_b sin(0 {{{sign}tone_c}} {{freq_c}})",
            f"vstep{side} in{side}_source in{side}_c pulse(0 {{{sign}step_size}} {{step_delay}} 10n 10n 1 2)",
            f"rsource{side} in{side}_source in{side} 200",
        ]
    lines += [
        "",
        "xdut vdd 0 iref inp inn outp outn t0 t1 t2 t3 secaf",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
    ]
    return "\n".join(lines) + "\n"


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
