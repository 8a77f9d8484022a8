#!/usr/bin/env python3
"""Levels of biquad1's switched-off half banks in the wide mode under large jammers.

The channel, from the schematics, runs in the wide mode at code 6 with jammers of 1.0 V peak
differential each at 1.8 and 3.4 MHz, at sf, -40 C, 1.62 V (the case of the large-jammer finding)
and at the slow and fast corners. Every node of the two mode-switched half banks of each side
(the terminal behind the mode switch and the four unit plates) is written, and the least level and
the greatest rise above the bank's other terminal are printed over the whole record and over its
last 40 us. Exits 1 if a node falls below -0.1 V or rises 0.3 V above that terminal, where the
switch's or the tie's junction would start to conduct.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import check_wide_switch  # noqa: E402
from secaf import bench, measure, spice  # noqa: E402

# process, temperature, supply and passives of each point
POINTS = {
    "sf_cold_low": ("sf", -40, 1.62),
    "slow": ("ss", -40, 1.62),
    "fast": ("ff", 85, 1.98),
}
LEVEL = 1.0
JAMMERS = (1.8e6, 3.4e6)
STOP = 140e-6
WINDOW = 40e-6
TRAN = f"tran 10n {STOP * 1e6:g}u 0 10n"
LEAST = -0.1
RISE = 0.3

# half bank behind each mode switch: its own terminal and the bank's other terminal
HALVES = {"c1bp": ("xc1bp", "xp"), "c1bn": ("xc1bn", "xn"), "c2bp": ("xc2bp", "yp"), "c2bn": ("xc2bn", "yn")}


def nodes():
    """{node: terminal a} of every watched node, as paths in the testbench."""
    found = {}
    for terminal, (instance, plate) in HALVES.items():
        found[f"xdut.xq1.{terminal}"] = f"xdut.xq1.{plate}"
        for bit in range(spice.BITS):
            found[f"xdut.xq1.{instance}.u{bit}"] = f"xdut.xq1.{plate}"
    return found


def deck(point):
    process, temp, supply = POINTS[point]
    header = check_wide_switch.header(process, temp).replace(
        f".param vdd={check_wide_switch.SUPPLY:g}", f".param vdd={supply:g}")
    circuit = "".join(f".include {HERE / block}\n" for block in check_wide_switch.BLOCKS[:-1])
    circuit += spice.channel_circuit()
    watched = list(dict.fromkeys([*nodes(), *nodes().values()]))
    control = ["set num_threads=1", "set wr_singlescale", "alterparam wide=1"]
    control += bench.transient({"tone_b": LEVEL / 2, "freq_b": JAMMERS[0], "tone_c": LEVEL / 2,
                                "freq_c": JAMMERS[1]}, TRAN, f"plates_{point}.txt", watched)
    return spice.deck(f"wide-mode half banks under jammers, {point}", header,
                      HERE / check_wide_switch.BLOCKS[-1], circuit, "\n".join(control)), watched


def extremes(time, levels, watched, start=0.0):
    """Least level and greatest rise above terminal a, over every watched node from `start`."""
    if np.ndim(levels) != 2 or np.shape(levels)[1] != len(watched):
        raise ValueError(f"expected {len(watched)} columns of levels, found {np.shape(levels)}")
    column = {node: index for index, node in enumerate(watched)}
    missing = [node for node in {**nodes(), **{plate: plate for plate in nodes().values()}} if node not in column]
    if missing:
        raise ValueError(f"no levels of {' '.join(missing)}")
    least, rise = [], []
    for node, plate in nodes().items():
        level = levels[:, column[node]]
        least.append(measure.extremes(time, level, start=start)[0])
        rise.append(measure.extremes(time, level - levels[:, column[plate]], start=start)[1])
    return measure.worst(least, "min"), measure.worst(rise, "max")


def run_point(point, folder):
    text, watched = deck(point)
    spice.run(text, folder, f"wide_plates_{point}")
    data = measure.read_table(folder / f"plates_{point}.txt", 2 + len(watched))
    time, levels = data[:, 0], data[:, 2:]
    return point, extremes(time, levels, watched), extremes(time, levels, watched, start=STOP - WINDOW)


def main():
    folder = ROOT / "build" / "plates"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(check_wide_switch.SPICE_INIT) + "\n")
    try:
        with ThreadPoolExecutor(2) as pool:
            rows = list(pool.map(lambda point: run_point(point, folder), POINTS))
    except (RuntimeError, ValueError, spice.SimulationError) as error:
        print(f"wide plate check failed: {error}", file=sys.stderr)
        return 1
    print("point        least_v  rise_v  least_last_v  rise_last_v")
    for point, (least, rise), (least_last, rise_last) in rows:
        print(f"{point:12s} {least:7.3f} {rise:7.3f} {least_last:13.3f} {rise_last:12.3f}")
    worst_least = min(row[1][0] for row in rows)
    worst_rise = max(row[1][1] for row in rows)
    print(f"least {worst_least:.3f} V (limit {LEAST:g} V), greatest rise {worst_rise:.3f} V (limit {RISE:g} V)")
    return 0 if worst_least >= LEAST and worst_rise <= RISE else 1


if __name__ == "__main__":
    sys.exit(main())
