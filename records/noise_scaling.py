"""Three ways to bring the output noise to the stretch row's 120 uV, tried on the fitted model.

Usage: python3 records/noise_scaling.py [RUN_FOLDER]  (default build/signoff/secaf-records, from `make records`;
the transistor figures come from build/signoff/secaf, from `signoff run signoff/secaf.toml`)

Each change is made to the model fitted at tt, 85 C and 1.62 V (the records point nearest the channel's
worst noise), with C1 and C2 of every changed section solved again so that its pole pair keeps its
frequency and Q. The transistor figures beside the model's are projected from the worst transistor
noise and least stopband rejection of the channel run by the model's own change.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from secaf import model  # noqa: E402

POINT = "hot_low"
STRETCH_UV = 120.0
REJ_STOP_MIN_DB = 50.0
POWER_MAX_MW = 0.9

SUPPLY_V = 1.8
FOLLOWER_CURRENT_A = 2 * 65e-6 + 2 * 100e-6   # biquad1 and biquad2, both sides


def with_parts(section, **changes):
    fields = {name: getattr(section, name) for name in model.SECTION_FIELDS}
    fields.update(changes)
    return model.Section(**fields)


def restore(section, target):
    """C1 and C2 solved so that the section's pole pair lands on the target's f0 and Q."""
    def residual(logs):
        trial = with_parts(section, c1=math.exp(logs[0]), c2=math.exp(logs[1]))
        return [math.log(trial.pole_hz / target.pole_hz), math.log(trial.q / target.q)]

    solved = optimize.least_squares(residual, [math.log(section.c1), math.log(section.c2)])
    if max(abs(value) for value in solved.fun) > 1e-4:
        raise ValueError("no C1 and C2 restore the pole pair")
    return with_parts(section, c1=math.exp(solved.x[0]), c2=math.exp(solved.x[1]))


def least_rejection_db(channel):
    freq = np.logspace(math.log10(5e6), math.log10(30e6), 400)
    return min(channel.rejection_db(at) for at in freq)


def figures(channel, temp_c):
    return channel.noise_uv(temp_c), least_rejection_db(channel)


def split(section, ratio):
    """R1 over R2 set to `ratio` at the same R1 + R2."""
    total = section.r1 + section.r2
    return restore(with_parts(section, r1=total * ratio / (1 + ratio), r2=total / (1 + ratio)), section)


def impedance(section, scale, gm_scale=1.0):
    """Resistors divided and capacitors multiplied by `scale`; gm and the gate capacitance by gm_scale."""
    changed = with_parts(section, r1=section.r1 / scale, r2=section.r2 / scale,
                         c1=section.c1 * scale, c2=section.c2 * scale,
                         gm=section.gm * gm_scale, cg=section.cg * gm_scale,
                         vn_white=section.vn_white / math.sqrt(gm_scale))
    return restore(changed, section)


def transistor_figures():
    """Worst noise, least stopband rejection and power of the channel run."""
    path = ROOT / "build/signoff/secaf/report.json"
    if not path.is_file():
        raise ValueError(f"{path.relative_to(ROOT)} is missing; run `signoff run signoff/secaf.toml` first")
    figures = json.loads(path.read_text()).get("figures", {})
    try:
        return tuple(float(figures[name]) for name in ("spec.noise", "spec.rej_stop", "spec.power"))
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path.relative_to(ROOT)} lacks spec.noise, spec.rej_stop or spec.power") from None


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/secaf-records"
    try:
        base, temp_c = model.load(folder / "spec/model" / POINT / "model.json")
        worst_noise, least_rejection, power_now = transistor_figures()
    except ValueError as error:
        raise SystemExit(f"noise_scaling: {error}")
    print(f"transistors, run secaf: worst noise {worst_noise:.1f} uV, least rejection 5 to 30 MHz "
          f"{least_rejection:.1f} dB, power {power_now:.3f} mW")
    base_noise, base_rejection = figures(base, temp_c)
    print(f"model at {POINT} ({temp_c:g} C), run {folder.name}: noise {base_noise:.1f} uV, "
          f"least rejection 5 to 30 MHz {base_rejection:.1f} dB")

    trials = []
    for ratio in (0.5, 0.7, 1.5):
        second = split(base.second, ratio)
        trials.append((f"1: biquad2 R1/R2 = {ratio:g}", model.Channel(base.first, second, base.buffer, base.code), 1.0))
    for scale in (1.5, 1.85, 2.0):
        trials.append((f"2: impedance / {scale:g}, same gm",
                       model.Channel(impedance(base.first, scale), impedance(base.second, scale), base.buffer, base.code), 1.0))
    for scale in (1.5, 2.0):
        trials.append((f"3: impedance / {scale:g}, gm x {scale:g}",
                       model.Channel(impedance(base.first, scale, scale), impedance(base.second, scale, scale),
                                     base.buffer, base.code), scale))

    print(f"{'attempt':34s} {'model uV':>9s} {'proj. uV':>9s} {'proj. rej dB':>13s} {'proj. mW':>9s}  verdict")
    for label, channel, current_scale in trials:
        noise, rejection = figures(channel, temp_c)
        projected_noise = worst_noise * noise / base_noise
        projected_rejection = least_rejection + rejection - base_rejection
        power = power_now + SUPPLY_V * FOLLOWER_CURRENT_A * (current_scale - 1) * 1e3
        misses = []
        if projected_noise > STRETCH_UV:
            misses.append("noise")
        if projected_rejection < REJ_STOP_MIN_DB:
            misses.append("rej_stop")
        if power > POWER_MAX_MW:
            misses.append("power")
        verdict = "misses " + ", ".join(misses) if misses else "meets all three"
        print(f"{label:34s} {noise:9.1f} {projected_noise:9.1f} {projected_rejection:13.1f} {power:9.3f}  {verdict}")


if __name__ == "__main__":
    main()
