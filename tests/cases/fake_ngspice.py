#!/usr/bin/env python3
"""Stands in for ngspice in the trim tests: answers a trim deck with first-order responses.

Code k gets a corner of 500 kHz + 20 kHz * k. FAKE_NGSPICE=fail exits 1, and
FAKE_NGSPICE=garbled writes a table with a broken row.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

mode = os.environ.get("FAKE_NGSPICE", "good")
deck = Path(sys.argv[-1]).read_text()
if mode == "fail":
    print("Error: unknown subckt: xdut secaf")
    sys.exit(1)

for code, name in re.findall(r"alterparam code=(\d+)\nreset\n[^\n]*\n[^\n]*\nwrdata (\S+)", deck):
    corner = 500e3 + 20e3 * int(code)
    freq = np.logspace(3, 7.5, 400)
    response = 1.0 / (1.0 + 1j * freq / corner)
    rows = [f"{f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(freq, response)]
    if mode == "garbled" and code == "3":
        rows[10] = rows[10].split()[0] + " nan"
    Path(name).write_text("\n".join(rows) + "\n")
print("Circuit: fake")
