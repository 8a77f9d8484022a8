import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from secaf import bench, measure, spice, trim  # noqa: E402

LEVELS = {
    "out1_v": "v(xdut.out1p)",
    "out2_v": "v(xdut.out2p)",
    "out_v": "v(outp)",
    "vbn_v": "v(xdut.vbn)",
    "vbp_v": "v(xdut.vbp)",
}


def sweep(name):
    return [
        "reset",
        trim.AC_SWEEP,
        "let channel = v(outp)-v(outn)",
        "let first = v(xdut.out1p)-v(xdut.out1n)",
        "let second = (v(xdut.out2p)-v(xdut.out2n))/first",
        f"wrdata {name} channel first second",
        "destroy all",
    ]


def run():
    control = ["reset", "op"]
    control += [f"print {probe}" for probe in LEVELS.values()]
    control += ["destroy all"]
    control += sweep("ac_trimmed.txt")
    control += [f"alterparam code={trim.NOMINAL_CODE}", *sweep("ac_nominal.txt")]
    environment, result, log = bench.trimmed_run("ac", "secaf ac at the point", control)

    data = measure.read_table(environment.folder / "ac_trimmed.txt", 9)
    freq = data[:, 0]
    channel = data[:, 1] + 1j * data[:, 2]
    first = data[:, 4] + 1j * data[:, 5]
    second = data[:, 7] + 1j * data[:, 8]
    nominal = measure.read_table(environment.folder / "ac_nominal.txt", 9)

    first_f0, first_q, _ = measure.fit_biquad(freq, first, 900e3)
    second_f0, second_q, _ = measure.fit_biquad(freq, second, 900e3)
    figures = {
        "f3db_khz": measure.f3db(freq, channel) / 1e3,
        "rej_1p7_db": measure.rejection_db(freq, channel, 1.7e6),
        "rej_stop_db": measure.least_rejection_db(freq, channel, 5e6, 30e6),
        "butterworth_error_db": measure.butterworth_error_db(freq, channel),
        "f3db_untrimmed_khz": measure.f3db(nominal[:, 0], nominal[:, 1] + 1j * nominal[:, 2]) / 1e3,
        "biquad1_f0_khz": first_f0 / 1e3,
        "biquad1_q": first_q,
        "biquad2_f0_khz": second_f0 / 1e3,
        "biquad2_q": second_q,
        "biquad2_f0_90_khz": measure.biquad_f0(freq, second) / 1e3,
    }
    figures.update(spice.printed(log, LEVELS))
    bench.report(result, figures)


if __name__ == "__main__":
    bench.main(run, "ac")
