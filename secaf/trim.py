import sys

from secaf import measure, spice

TARGET_HZ = 613.5e3
CODES = range(16)
NOMINAL_CODE = 6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

AC_SWEEP = "ac dec 200 1k 30meg"


class TrimResult:
    def __init__(self, code, f3db_hz, table):
        self.code = code
        self.f3db_hz = f3db_hz
        self.table = table

    @property
    def residual_pct(self):
        return 100.0 * (self.f3db_hz / TARGET_HZ - 1.0)


def nearest_code(table):
    """The code whose -3 dB frequency in `table` (code to Hz) lies nearest the target."""
    return min(table, key=lambda code: abs(table[code] - TARGET_HZ))


def sweep_file(code):
    return f"trim_code{code}.txt"


def trim(environment):
    """Picks the code whose -3 dB frequency at 27 C and 1.8 V lies nearest 613.5 kHz.

    Every code runs in one ngspice process, so a mismatch sample keeps its draw across
    codes, and the circuit text equals that of the bench which applies the code.
    """
    steps = []
    for code in CODES:
        steps += [
            f"alterparam code={code}",
            "reset",
            AC_SWEEP,
            "let differential = v(outp)-v(outn)",
            f"wrdata {sweep_file(code)} differential",
            "destroy all",
        ]
    text = spice.deck(
        "secaf trim search",
        environment.header_text(temp=TRIM_TEMP, vdd=TRIM_VDD),
        environment.netlist,
        environment.circuit,
        "\n".join(steps),
    )
    spice.run(text, environment.folder, "trim")

    table = {}
    for code in CODES:
        path = environment.folder / sweep_file(code)
        data = measure.read_table(path, 3)
        table[code] = measure.f3db(data[:, 0], data[:, 1] + 1j * data[:, 2])
    code = nearest_code(table)
    return TrimResult(code, table[code], table)


def main():
    try:
        environment = spice.Environment.from_signoff()
        result = trim(environment)
    except (spice.SimulationError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"code {code:2d}  f3db {result.table[code] / 1e3:8.2f} kHz")
    print(f"trim_code = {result.code}")
    print(f"trim_residual_pct = {result.residual_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
