"""Bandwidth modes of the channel: the narrow 613.5 kHz channel and the wide one at twice it."""
from secaf import measure, trim


class Mode:
    def __init__(self, name, wide, corner_hz, rejection_hz, stop_band, sweep, noise_band, jammers):
        self.name = name
        self.wide = wide
        self.corner_hz = corner_hz
        self.rejection_hz = rejection_hz
        self.stop_band = stop_band
        self.sweep = sweep
        self.noise_band = noise_band
        self.jammers = jammers

    @property
    def butterworth_up_to(self):
        # the Butterworth match and the section fits run to about 1.47 times the corner
        return self.corner_hz * 900e3 / 613.5e3

    @property
    def rejection_name(self):
        return "rej_" + f"{self.rejection_hz / 1e6:g}".replace(".", "p") + "_db"

    def control(self):
        """Control lines that put the channel in this mode after the trim, which runs narrow."""
        return [f"alterparam wide={self.wide}"] if self.wide else []


NARROW = Mode("narrow", 0, 613.5e3, 1.7e6, (5e6, 30e6), trim.AC_SWEEP, (10e3, 2e6), (900e3, 1.7e6))
WIDE = Mode("wide", 1, 1227e3, 3.4e6, (10e6, 60e6), "ac dec 200 1k 60meg", (10e3, 4e6), (1.8e6, 3.4e6))
MODES = {"wide": WIDE}


def from_arguments(arguments):
    """The mode a bench is asked for: none for the narrow mode, or `wide`."""
    if not arguments:
        return NARROW
    if len(arguments) != 1 or arguments[0] not in MODES:
        raise ValueError(f"a bench takes no argument or one of {', '.join(MODES)}, not {' '.join(arguments)!r}")
    return MODES[arguments[0]]


def channel_figures(freq, channel, mode):
    """-3 dB frequency, rejections and Butterworth error of the channel in `mode`."""
    return {
        "f3db_khz": measure.f3db(freq, channel) / 1e3,
        mode.rejection_name: measure.rejection_db(freq, channel, mode.rejection_hz),
        "rej_stop_db": measure.least_rejection_db(freq, channel, *mode.stop_band),
        "butterworth_error_db": measure.butterworth_error_db(
            freq, channel, corner=mode.corner_hz, up_to=mode.butterworth_up_to),
    }
