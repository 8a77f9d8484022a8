"""Ways to bring the output noise under 120 uV, tried on the fitted model, with its split by source.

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

from secaf import banks, model  # noqa: E402

POINT = "hot_low"
STRETCH_UV = 120.0
REJ_STOP_MIN_DB = 55.0
WIDE_REJ_STOP_MIN_DB = 50.0
POWER_MAX_MW = 0.855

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


def least_rejection_db(channel, low=5e6, high=30e6):
    freq = np.logspace(math.log10(low), math.log10(high), 400)
    return min(channel.rejection_db(at) for at in freq)


def wide(channel):
    """With wide high: biquad1 on its connected half banks, biquad2's resistor halves shorted, the
    first follower's 1/gm left in R1."""
    values = banks.nominal_values(model.NOMINAL_TABLE)
    shares = [values[f"{bank}a"] / (values[f"{bank}a"] + values[f"{bank}b"])
              for bank in ("secaf_trim_bank_c1q1", "secaf_trim_bank_c2q1")]
    source = 1 / channel.first.gm
    second = channel.second
    return channel.wide(*shares, (second.r1 - source) / 2 + source, second.r2 / 2)


def figures(channel, temp_c):
    return channel.noise_uv(temp_c), least_rejection_db(channel), least_rejection_db(wide(channel), 10e6, 60e6)


def noise_split(channel, temp_c):
    """Differential noise power in uV^2 from each source, in the band."""
    freq = model.band_points()
    four_kt = 4 * model.BOLTZMANN * model.kelvin(temp_c)
    first, second, buffer = channel.first, channel.second, channel.buffer
    after_first = np.abs(second.response(freq) * buffer.response(freq)) ** 2
    after_second = np.abs(buffer.response(freq)) ** 2
    densities = {}
    for label, section, after in (("biquad1", first, after_first), ("biquad2", second, after_second)):
        densities[f"{label} R1"] = four_kt * section.r1 * np.abs(section.response(freq)) ** 2 * after
        densities[f"{label} R2"] = four_kt * section.r2 * np.abs(section.r2_transfer(freq)) ** 2 * after
        densities[f"{label} follower"] = (section.follower_noise(freq)
                                          * np.abs(section.follower_transfer(freq)) ** 2 * after)
    densities["buffer"] = buffer.noise_density(freq)
    return {label: 2e12 * model.integrate_band(freq, density) ** 2 for label, density in densities.items()}


def split(section, ratio):
    """R1 over R2 set to `ratio` at the same R1 + R2."""
    total = section.r1 + section.r2
    return restore(with_parts(section, r1=total * ratio / (1 + ratio), r2=total / (1 + ratio)), section)


def reshaped(section, scale, ratio, gate_scale):
    """R1 + R2 divided by `scale` and split as R1/R2 = `ratio`, the follower's gate capacitance
    scaled at the same gm and current, C1 and C2 solved again."""
    total = (section.r1 + section.r2) / scale
    changed = with_parts(section, r1=total * ratio / (1 + ratio), r2=total / (1 + ratio),
                         c1=section.c1 * scale, c2=section.c2 * scale, cg=section.cg * gate_scale)
    return restore(changed, section)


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
    base_noise, base_rejection, base_wide = figures(base, temp_c)
    print(f"model at {POINT} ({temp_c:g} C), run {folder.name}: noise {base_noise:.1f} uV, "
          f"least rejection 5 to 30 MHz {base_rejection:.1f} dB, wide 10 to 60 MHz {base_wide:.1f} dB")
    print("noise by source, model:")
    for label, power in noise_split(base, temp_c).items():
        print(f"  {label:18s} {power:8.0f} uV^2")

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
    for scale, ratio, gate_scale in ((2.0, 1.0, 0.67), (2.0, 0.6, 0.5), (1.9, 0.7, 0.5), (2.3, 1.0, 0.67)):
        second = reshaped(base.second, scale, ratio, gate_scale)
        trials.append((f"4: biquad2 / {scale:g}, R1/R2 {ratio:g}, cg x {gate_scale:g}",
                       model.Channel(base.first, second, base.buffer, base.code), 1.0))

    print(f"{'attempt':40s} {'model uV':>9s} {'proj. uV':>9s} {'proj. rej dB':>13s} {'wide dB':>8s} "
          f"{'proj. mW':>9s}  verdict")
    for label, channel, current_scale in trials:
        noise, rejection, wide_rejection = figures(channel, temp_c)
        projected_noise = worst_noise * noise / base_noise
        projected_rejection = least_rejection + rejection - base_rejection
        wide_change = wide_rejection - base_wide
        power = power_now + SUPPLY_V * FOLLOWER_CURRENT_A * (current_scale - 1) * 1e3
        misses = []
        if projected_noise > STRETCH_UV:
            misses.append("noise")
        if projected_rejection < REJ_STOP_MIN_DB:
            misses.append("rej_stop")
        if current_scale > 1 and power > POWER_MAX_MW:
            misses.append("power")
        verdict = "misses " + ", ".join(misses) if misses else "meets noise and stopband"
        print(f"{label:40s} {noise:9.1f} {projected_noise:9.1f} {projected_rejection:13.1f} {wide_change:+8.1f} "
              f"{power:9.3f}  {verdict}")
    print("wide dB is the model's change of the 10 to 60 MHz rejection with wide high; power is judged on the "
          "follower currents alone")


if __name__ == "__main__":
    main()
