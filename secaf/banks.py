"""Trim bank laws: 16-code capacitance tables of the banks and the figures read from them."""
import csv
from pathlib import Path

CODES = range(16)
BITS = 4


def _check(table):
    if len(table) != len(CODES):
        raise ValueError(f"a bank table needs {len(CODES)} codes, not {len(table)}")
    for code, value in enumerate(table):
        if not value > 0:
            raise ValueError(f"bank capacitance at code {code} is {value}, not positive")


def lsb(table):
    """Mean step over the whole range."""
    _check(table)
    return (table[-1] - table[0]) / (len(CODES) - 1)


def bit_steps(table):
    """Step that each bit adds to code 0."""
    _check(table)
    return [table[2 ** bit] - table[0] for bit in range(BITS)]


def worst_step_pct(table):
    """Largest departure of any bit's step from its binary weight of the mean step, in per cent."""
    unit = lsb(table)
    if not unit > 0:
        raise ValueError("bank table does not rise from code 0 to code 15")
    return max(abs(step / (2 ** bit * unit) - 1) * 100 for bit, step in enumerate(bit_steps(table)))


def monotonic(table):
    _check(table)
    return all(later > earlier for earlier, later in zip(table, table[1:]))


def write_table(path, tables):
    """Tables by bank name, one column each, capacitance in farads."""
    names = list(tables)
    for name in names:
        _check(tables[name])
    lines = ["code," + ",".join(names)]
    lines += [f"{code}," + ",".join(f"{tables[name][code]:.6e}" for name in names) for code in CODES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Tables by bank name from a file that write_table wrote, comment lines allowed."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing bank table {path}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    if len(reader) != len(CODES) or not reader[0] or "code" not in reader[0]:
        raise ValueError(f"{path} is not a {len(CODES)}-code bank table")
    names = [name for name in reader[0] if name != "code"]
    if not names:
        raise ValueError(f"{path} holds no bank")
    try:
        if [int(row["code"]) for row in reader] != list(CODES):
            raise ValueError(f"{path} does not list codes 0 to 15 in order")
        tables = {name: [float(row[name]) for row in reader] for name in names}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    for table in tables.values():
        _check(table)
    return tables


def generated_table(path, columns):
    """Rows of a generated csv table with exactly `columns`, comment lines allowed."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = list(csv.DictReader(rows))
    if not reader or list(reader[0].keys()) != columns:
        raise ValueError(f"{path} must have the columns {','.join(columns)}")
    return reader


def nominal_values(path):
    """Nominal capacitance of each bank in pF, from the capacitor fit's table."""
    try:
        return {row["name"]: float(row["nominal_pf"]) for row in generated_table(path, ["name", "nominal_pf"])}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None

