"""Figures and tables read from signoff run folders, for the generated pages and plots."""
import math
import re
import textwrap
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Missing(Exception):
    """A run, log or figure that a page or plot needs is absent or unreadable."""


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path


def printed(log, name):
    """The one value that a bench log prints as `name = value`, as a finite number."""
    log = Path(log)
    if not log.is_file():
        raise Missing(f"{shown(log)} is missing")
    found = [match[2] for match in map(FIGURE.match, log.read_text(errors="replace").splitlines())
             if match and match[1] == name]
    if len(found) != 1:
        raise Missing(f"{shown(log)} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise Missing(f"{shown(log)}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise Missing(f"{shown(log)}: {name} = {found[0]}")
    return value


def read_table(path, columns, command):
    """A wrdata table of a run folder, as an array, with Missing for an absent or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{shown(path)} is missing; run `{command}` first")
    try:
        return measure.read_table(path, columns)
    except ValueError as error:
        raise Missing(str(error)) from None


# the drawn blocks that a channel run simulates from their extracted layouts
BLOCKS = ["secaf_bias", "secaf_biquad1", "secaf_biquad2", "secaf_buffer"]


def check_extracted(run, command, cells=BLOCKS):
    """The run folder exists and simulated each of `cells` from its extracted layout."""
    run = Path(run)
    if not run.is_dir():
        raise Missing(f"{shown(run)} is missing; run `{command}` first")
    netlists = run / "netlists"
    for cell in cells:
        drawn = (netlists / f"{cell}.spice").is_file()
        if not drawn or (netlists / f"{cell}.schematic.spice").is_file():
            raise Missing(f"{shown(netlists)} does not show {cell.removeprefix('secaf_')} extracted")


def list_table(title, header, rows):
    """An RST list-table, as lines, with a blank line after it."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}".rstrip() for cell in row[1:])]
    return lines + [""]


def paragraph(text, indent=""):
    """Text wrapped at 100 columns, as lines, with a blank line after it."""
    return textwrap.wrap(text, 100, initial_indent=indent, subsequent_indent=indent, break_on_hyphens=False) + [""]


def heading(text, underline="-"):
    return [text, underline * len(text), ""]
