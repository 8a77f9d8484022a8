import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice, trim  # noqa: E402

# Large jammers at 900 kHz and 1.7 MHz after trim, with a small wanted tone and the off units' free plates.

# peak differential volts of each jammer, half of it on each side
LEVELS = [0.3, 0.6, 1.0]
JAMMER_LOW = 900e3
JAMMER_HIGH = 1.7e6
PRODUCT = 2 * JAMMER_LOW - JAMMER_HIGH

# 125 kHz, not 50 kHz: the second harmonic of 50 kHz lands on the product. A mix of 125 kHz with
# the jammers needs a fourth or higher power of it, at least 12th order, to reach 100 kHz.
WANTED = 125e3
WANTED_LEVEL = 0.150

# the 40 us window holds whole periods of 25 kHz, so of every tone here
SETTLE = 100e-6
WINDOW = 40e-6
STOP = SETTLE + WINDOW
TRAN = f"tran 10n {STOP * 1e6:g}u 0 10n"

BIQUADS = {"secaf_biquad1": "xdut.xq1", "secaf_biquad2": "xdut.xq2"}
# the schematics name the banks of an extracted biquad by their terminals
SCHEMATICS = {cell: spice.NETLIST / f"{cell}.sp" for cell in BIQUADS}


def level_name(level):
    return f"{level:.1f}".replace(".", "p")


def off_plates(environment, code):
    """Node of every free plate whose bit is low at `code`, as {(biquad, instance, bit): node}."""
    netlist = environment.netlist.read_text()
    nodes = {}
    for cell, path in BIQUADS.items():
        schematic = SCHEMATICS[cell].read_text()
        for (instance, bit), node in spice.free_plates(netlist, cell, schematic).items():
            if not code >> bit & 1:
                nodes[cell, instance, bit] = f"{path}.{node}"
    return nodes


def bank_label(cell, instance):
    # xc1p of biquad1 is c1q1, on either side
    return f"{instance[1:3]}q{cell[-1]}"


def read(environment, name, nodes):
    data = measure.read_table(environment.folder / name, 2 + len(nodes))
    return data[:, 0], data[:, 1], data[:, 2:]


def amplitude(time, value, frequency, end=STOP):
    """The tone over the window that ends at `end`, the record cut there by interpolation."""
    before = time < end
    cut_time = np.append(time[before], end)
    cut_value = np.append(value[before], np.interp(end, time, value))
    return measure.tone_amplitude(cut_time, cut_value, frequency, start=end - WINDOW)


def run():
    environment = spice.Environment.from_signoff()
    trimmed = trim.trim(environment)

    # code 15 leaves no unit off, so the plates are then watched in runs of their own at code 0,
    # where every unit is off
    watch_code = 0 if trimmed.code == 2 ** spice.BITS - 1 else trimmed.code
    nodes = off_plates(environment, watch_code)
    if not nodes:
        raise ValueError(f"code {watch_code} leaves no unit off")

    quiet = {"tone_b": 0, "tone_c": 0}
    control = ["set wr_singlescale"]
    control += bench.transient({"tone_a": WANTED_LEVEL / 2, "freq_a": WANTED, **quiet}, TRAN, "jammer_wanted.txt")
    for level in LEVELS:
        name = level_name(level)
        jammers = {"tone_a": WANTED_LEVEL / 2, "freq_a": WANTED,
                   "tone_b": level / 2, "freq_b": JAMMER_LOW, "tone_c": level / 2, "freq_c": JAMMER_HIGH}
        if watch_code == trimmed.code:
            control += bench.transient(jammers, TRAN, f"jammer_{name}.txt", nodes.values())
        else:
            control += bench.transient(jammers, TRAN, f"jammer_{name}.txt")
            control += [f"alterparam code={watch_code}"]
            control += bench.transient(jammers, TRAN, f"jammer_plates_{name}.txt", nodes.values())
            control += [f"alterparam code={trimmed.code}"]
        control += bench.transient({"tone_a": level / 2, "freq_a": PRODUCT, **quiet}, TRAN,
                                   f"jammer_reference_{name}.txt")
    environment, result, _ = bench.trimmed_run("jammer", "secaf large jammers", control, environment,
                                                result=trimmed)

    time, value, _ = read(environment, "jammer_wanted.txt", [])
    alone = amplitude(time, value, WANTED)
    figures = {}
    least, greatest = [], []
    banks = {}
    for level in LEVELS:
        name = level_name(level)
        if watch_code == trimmed.code:
            time, value, plates = read(environment, f"jammer_{name}.txt", nodes)
            plate_time = time
        else:
            time, value, _ = read(environment, f"jammer_{name}.txt", [])
            plate_time, _, plates = read(environment, f"jammer_plates_{name}.txt", nodes)
        product = amplitude(time, value, PRODUCT)
        earlier = amplitude(time, value, PRODUCT, end=STOP - WINDOW)
        wanted = amplitude(time, value, WANTED)
        reference_time, reference_value, _ = read(environment, f"jammer_reference_{name}.txt", [])
        reference = amplitude(reference_time, reference_value, PRODUCT)

        figures[f"im3_{name}_dbc"] = measure.ratio_db(product, reference, "product amplitude",
                                                      "reference amplitude")
        figures[f"im3_{name}_uv"] = product * 1e6
        figures[f"im3_{name}_drift_db"] = measure.ratio_db(product, earlier, "product amplitude",
                                                           "earlier product amplitude")
        figures[f"gain_change_{name}_db"] = measure.ratio_db(wanted, alone, "wanted amplitude",
                                                             "wanted amplitude alone")
        for column, (cell, instance, _) in enumerate(nodes):
            low, high = measure.extremes(plate_time, plates[:, column])
            least.append(low)
            greatest.append(high)
            banks.setdefault(bank_label(cell, instance), []).append(low)
        figures[f"free_plate_min_{name}_v"] = measure.worst(least[-len(nodes):], "min")

    figures["im3_dbc"] = figures[f"im3_{level_name(LEVELS[-1])}_dbc"]
    figures["wanted_mv"] = alone * 1e3
    figures["free_plate_min_v"] = measure.worst(least, "min")
    figures["free_plate_max_v"] = measure.worst(greatest, "max")
    for label in sorted(banks):
        figures[f"free_plate_min_{label}_v"] = measure.worst(banks[label], "min")
    figures["free_plate_code"] = watch_code
    figures["off_units"] = len(nodes)
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "jammer")
