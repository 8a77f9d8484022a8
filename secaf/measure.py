import math
from pathlib import Path

import numpy as np

HALF_POWER_DB = 20.0 * math.log10(1.0 / math.sqrt(2.0))
MIN_TONE_PERIODS = 4
MIN_POINTS_PER_PERIOD = 16
RESAMPLE_POINTS_PER_PERIOD = 32


# input checks

def _axis(values, name):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < 2:
        raise ValueError(f"{name} needs at least two points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    if np.any(np.diff(array) <= 0.0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _frequency(freq):
    array = _axis(freq, "frequency axis")
    if array[0] <= 0.0:
        raise ValueError("frequency axis must be positive for a log-frequency measurement")
    return array


def _samples(values, length, name):
    array = np.asarray(values)
    if array.dtype.kind not in "biufc":
        raise ValueError(f"{name} is not numeric")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size != length:
        raise ValueError(f"{name} has {array.size} points but its axis has {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _waveform(values, length):
    array = _samples(values, length, "value")
    if np.iscomplexobj(array):
        raise ValueError("value must be real")
    return array.astype(float)


def _number(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0.0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _relative_db(response):
    magnitude = np.abs(dc_normalised(response))
    return 20.0 * np.log10(np.maximum(magnitude, np.finfo(float).tiny))


def _db_at(freq, level_db, at):
    return float(np.interp(math.log(at), np.log(freq), level_db))


def _window_mean(time, value, span):
    # time-weighted, because the ngspice step is not uniform
    begin = time[-1] - span
    inside = time >= begin
    if np.count_nonzero(inside) < 2:
        return float(value[-1])
    return float(np.trapezoid(value[inside], time[inside]) / (time[-1] - time[inside][0]))


# files

def read_table(path, columns):
    """Numeric table written by ngspice wrdata, as an array of exactly `columns` columns."""
    if isinstance(columns, bool) or not isinstance(columns, (int, np.integer)) or columns < 1:
        raise ValueError(f"columns must be a positive integer, got {columns!r}")
    file = Path(path)
    if not file.is_file():
        raise ValueError(f"no such table: {file}")

    rows = []
    with file.open() as stream:
        for number, line in enumerate(stream, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if len(tokens) != columns:
                raise ValueError(
                    f"{file}:{number}: expected {columns} columns, found {len(tokens)}")
            try:
                row = [float(token) for token in tokens]
            except ValueError as error:
                raise ValueError(f"{file}:{number}: unparsable token in {line.strip()!r}") from error
            if not all(math.isfinite(item) for item in row):
                raise ValueError(f"{file}:{number}: NaN or inf in {line.strip()!r}")
            rows.append(row)

    if not rows:
        raise ValueError(f"{file} holds no data")
    return np.array(rows, dtype=float)


# frequency response

def dc_normalised(response):
    """Response divided by its lowest-frequency point."""
    array = np.asarray(response)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("response must be a non-empty one-dimensional array")
    array = _samples(array, array.size, "response")
    if array[0] == 0:
        raise ValueError("response is zero at its first point, so it cannot be normalised")
    return array / array[0]


def f3db(freq, response):
    """First frequency where |H| falls 3.01 dB below its first point."""
    freq = _frequency(freq)
    level = _relative_db(_samples(response, freq.size, "response"))

    below = np.nonzero(level <= HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError(
            f"response never falls 3 dB below its first point up to {freq[-1]:.6g} Hz")
    upper = below[0]
    lower = upper - 1

    fraction = (HALF_POWER_DB - level[lower]) / (level[upper] - level[lower])
    log_f = math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower])
    return math.exp(log_f)


def rejection_db(freq, response, at):
    """Attenuation in dB below the first point at frequency `at`, interpolated in log f."""
    freq = _frequency(freq)
    level = _relative_db(_samples(response, freq.size, "response"))
    at = _number(at, "frequency")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(
            f"{at:.6g} Hz is outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return -_db_at(freq, level, at)


def _band(freq, response, low, high):
    """Sweep frequencies, DC-normalised level in dB and the band edges, checked in order."""
    freq = _frequency(freq)
    level = _relative_db(_samples(response, freq.size, "response"))
    low = _number(low, "band low edge")
    high = _number(high, "band high edge")
    if low >= high:
        raise ValueError(f"band low edge {low:.6g} Hz is not below high edge {high:.6g} Hz")
    return freq, level, low, high


def least_rejection_db(freq, response, low, high):
    """Smallest rejection over [low, high], from the sweep points and both band edges."""
    freq, level, low, high = _band(freq, response, low, high)
    if low < freq[0] or high > freq[-1]:
        raise ValueError(
            f"band {low:.6g} to {high:.6g} Hz is outside the sweep "
            f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")

    inside = (freq > low) & (freq < high)
    band = np.concatenate(
        ([_db_at(freq, level, low)], level[inside], [_db_at(freq, level, high)]))
    return float(-np.max(band))


def butterworth_db(freq, corner, order=4):
    """Magnitude in dB of an ideal Butterworth low-pass."""
    corner = _number(corner, "corner")
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"order must be a positive integer, got {order!r}")
    if np.ndim(freq) == 0:
        ratio = _number(freq, "frequency") / corner
        return -10.0 * math.log10(1.0 + ratio ** (2 * order))
    ratio = _frequency(freq) / corner
    return -10.0 * np.log10(1.0 + ratio ** (2 * order))


def butterworth_error_db(freq, response, corner=613.5e3, up_to=900e3, order=4):
    """Largest |error| in dB of the DC-normalised response against a fixed Butterworth."""
    freq = _frequency(freq)
    level = _relative_db(_samples(response, freq.size, "response"))
    up_to = _number(up_to, "upper frequency")
    if up_to > freq[-1]:
        raise ValueError(f"sweep ends at {freq[-1]:.6g} Hz, below {up_to:.6g} Hz")

    used = freq <= up_to
    error = level[used] - butterworth_db(freq, corner, order)[used]
    return float(np.max(np.abs(error)))


def fit_biquad(freq, response, up_to):
    """Least-squares second-order low-pass fit, returned as (f0 in Hz, Q, gain)."""
    freq = _frequency(freq)
    response = _samples(response, freq.size, "response")
    if not np.iscomplexobj(response):
        raise ValueError("fit_biquad needs the complex response, not a magnitude")
    up_to = _number(up_to, "upper frequency")
    if up_to > freq[-1]:
        raise ValueError(f"sweep ends at {freq[-1]:.6g} Hz, below {up_to:.6g} Hz")
    used = freq <= up_to
    if np.count_nonzero(used) < 3:
        raise ValueError(f"fewer than three sweep points up to {up_to:.6g} Hz")
    if np.any(response[used] == 0):
        raise ValueError("response is zero inside the fitted range")

    # H (c0 + c1 (jx) + c2 (jx)^2) = 1 with x = f/up_to, so every point weighs by its
    # relative error; a plain fit of 1/H lets the stopband points set the result
    x = freq[used] / up_to
    h = response[used]
    s = 1j * x
    columns = np.column_stack((h, h * s, h * s * s))
    matrix = np.vstack((columns.real, columns.imag))
    target = np.concatenate((np.ones_like(x), np.zeros_like(x)))
    (c0, c1, c2), _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < 3:
        raise ValueError("biquad fit is singular")
    if c2 / c0 <= 0.0 or c1 / c0 <= 0.0:
        raise ValueError("fitted denominator is not a stable second-order low-pass")

    f0 = up_to * math.sqrt(c0 / c2)
    q = math.sqrt(c0 * c2) / abs(c1)
    gain = 1.0 / c0
    return f0, q, gain


def biquad_f0(freq, response):
    """Frequency where the phase, relative to the first point, crosses -90 degrees."""
    freq = _frequency(freq)
    response = _samples(response, freq.size, "response")
    if not np.iscomplexobj(response):
        raise ValueError("biquad_f0 needs the complex response, not a magnitude")
    if np.any(response == 0):
        raise ValueError("response is zero at a sweep point, so its phase is undefined")

    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= phase[0]
    past = np.nonzero(phase <= -90.0)[0]
    if past.size == 0:
        raise ValueError(
            f"phase never reaches -90 degrees up to {freq[-1]:.6g} Hz "
            f"(least {phase.min():.1f} degrees)")
    upper = past[0]
    lower = upper - 1

    fraction = (-90.0 - phase[lower]) / (phase[upper] - phase[lower])
    return math.exp(math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower]))


def level_db(freq, response, at):
    """Level in dB relative to the first point at frequency `at`, interpolated in log f."""
    return -rejection_db(freq, response, at)


def notch_frequency(freq, response, low, high):
    """Frequency of the deepest minimum of |H| strictly inside (low, high).

    The minimum is refined by a parabola through its three points in log f. A minimum on
    either band edge is not a notch, so it raises.
    """
    freq, level, low, high = _band(freq, response, low, high)
    inside = np.nonzero((freq >= low) & (freq <= high))[0]
    if inside.size < 3:
        raise ValueError(f"fewer than three sweep points from {low:.6g} to {high:.6g} Hz")
    deepest = inside[np.argmin(level[inside])]
    if deepest in (inside[0], inside[-1]):
        raise ValueError(
            f"the least level from {low:.6g} to {high:.6g} Hz lies on the band edge "
            f"at {freq[deepest]:.6g} Hz, so there is no notch inside")

    x = np.log(freq[deepest - 1:deepest + 2])
    y = level[deepest - 1:deepest + 2]
    curvature, slope, _ = np.polyfit(x - x[1], y, 2)
    if curvature <= 0.0:
        return float(freq[deepest])
    return float(math.exp(x[1] - slope / (2.0 * curvature)))


# transient

def tone_amplitude(time, value, frequency, start=None):
    """Peak amplitude of the `frequency` sine in a transient record, by a one-bin DFT."""
    return float(abs(tone_phasor(time, value, frequency, start)))


def ratio_db(top, bottom, top_name, bottom_name):
    """20 log10(top / bottom) of two tone amplitudes, each positive and finite."""
    top = _number(top, top_name)
    bottom = _number(bottom, bottom_name)
    return 20.0 * math.log10(top / bottom)


def _whole_periods(time, value, frequency, start, highest=1):
    """Checked record and its window of whole periods of `frequency` that ends at the record end.

    Returns (time, value, periods, span, first), first being the index of the last sample at or
    before the window's start. The step must resolve harmonic `highest` of the tone.
    """
    time = _axis(time, "time axis")
    value = _waveform(value, time.size)
    frequency = _number(frequency, "tone frequency")
    start = time[0] if start is None else _number(start, "start time", positive=False)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the record")

    # the window ends at the record end, so the earliest samples are the ones dropped
    periods = math.floor((time[-1] - start) * frequency + 1e-9)
    if periods < MIN_TONE_PERIODS:
        raise ValueError(
            f"record after {start:.6g} s holds {periods} periods of {frequency:.6g} Hz, "
            f"fewer than {MIN_TONE_PERIODS}")
    span = periods / frequency
    begin = max(time[-1] - span, time[0])

    first = max(np.searchsorted(time, begin, side="right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    shortest = 1.0 / (highest * frequency)
    if step > shortest / MIN_POINTS_PER_PERIOD:
        tone = f"{frequency:.6g} Hz" if highest == 1 else f"harmonic {highest} of {frequency:.6g} Hz"
        raise ValueError(
            f"time step up to {step:.3g} s cannot resolve {tone}; "
            f"it needs at most {shortest / MIN_POINTS_PER_PERIOD:.3g} s")
    return time, value, periods, span, first


def tone_phasor(time, value, frequency, start=None):
    """Complex amplitude X of the `frequency` tone, value = Re(X exp(j 2 pi f t)), t from zero."""
    time, value, periods, span, first = _whole_periods(time, value, frequency, start)
    count = max(time.size - first, RESAMPLE_POINTS_PER_PERIOD * periods)
    offset = np.arange(count) * (span / count)
    uniform = np.interp(time[-1] - span + offset, time, value)
    uniform = uniform - uniform.mean()
    bin_value = np.sum(uniform * np.exp(-2j * math.pi * frequency * (time[-1] - span + offset)))
    return complex(2.0 * bin_value / count)


def overshoot_pct(time, value, step_time):
    """Percent overshoot of a rising or falling step that begins at `step_time`."""
    time = _axis(time, "time axis")
    value = _waveform(value, time.size)
    step_time = _number(step_time, "step time", positive=False)
    before = time < step_time
    after = time >= step_time
    if not np.any(before):
        raise ValueError(f"no samples before the step at {step_time:.6g} s")
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no record after the step at {step_time:.6g} s")

    initial = float(np.mean(value[before]))
    final = _window_mean(time, value, 0.1 * (time[-1] - time[0]))
    height = final - initial
    if abs(height) <= 1e-6 * max(np.ptp(value), np.finfo(float).tiny):
        raise ValueError("step has no height, so overshoot is undefined")

    extreme = np.max(value[after]) if height > 0 else np.min(value[after])
    return max(0.0, float((extreme - final) / height * 100.0))


def settling_time(time, value, tolerance, start, final=None):
    """Time from `start` until the value stays within `tolerance` of its final value.

    The final value is the mean of the record's last 5% unless `final` gives it, for
    example from a second record that started at the operating point.
    """
    time = _axis(time, "time axis")
    value = _waveform(value, time.size)
    tolerance = _number(tolerance, "tolerance")
    start = _number(start, "start time", positive=False)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the record")

    tail = 0.05 * (time[-1] - time[0])
    if final is None:
        final = _window_mean(time, value, tail)
    else:
        final = _number(final, "final value", positive=False)
    deviation = value - final
    outside = np.nonzero((np.abs(deviation) > tolerance) & (time >= start))[0]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if time[last] >= time[-1] - tail:
        raise ValueError(
            f"value is still outside {tolerance:.3g} of its final value {final:.6g} at "
            f"{time[last]:.6g} s, in the last 5% of the record")

    # interpolate the exit from the band between the last outside and first inside sample
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)


def drift(time, value, span):
    """Mean of the last quarter of the record's final `span` less the mean of its first quarter.

    A record that has reached its final level reads near zero; a level still moving reads the
    distance it covered in three quarters of `span`, with its sign.
    """
    time = _axis(time, "time axis")
    value = _waveform(value, time.size)
    span = _number(span, "span")
    if span > time[-1] - time[0]:
        raise ValueError(f"span {span:.6g} s is longer than the record")
    quarter = span / 4
    begin = time[-1] - span
    first = (time >= begin) & (time <= begin + quarter)
    last = time >= time[-1] - quarter
    if np.count_nonzero(first) < 2 or np.count_nonzero(last) < 2:
        raise ValueError(f"span {span:.6g} s holds too few samples")
    return float(np.trapezoid(value[last], time[last]) / np.ptp(time[last])
                 - np.trapezoid(value[first], time[first]) / np.ptp(time[first]))


# worst case

def worst(values, key="max"):
    """Largest (key "max") or smallest (key "min") of a sequence."""
    if key not in ("max", "min"):
        raise ValueError(f"key must be 'max' or 'min', got {key!r}")
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("values must be numbers") from error
    if array.size == 0:
        raise ValueError("no values to pick the worst from")
    if not np.all(np.isfinite(array)):
        raise ValueError("values contain NaN or inf")
    return float(np.max(array) if key == "max" else np.min(array))


# large signals

def extremes(time, value, start=None):
    """Least and greatest sample of a transient record from `start` (default: its beginning)."""
    time = _axis(time, "time axis")
    value = _waveform(value, time.size)
    start = time[0] if start is None else _number(start, "start time", positive=False)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s is outside the record")
    inside = value[time >= start]
    return float(inside.min()), float(inside.max())

# harmonic distortion

def harmonic_amplitudes(time, value, frequency, highest, start=None):
    """Peak amplitudes of the `frequency` tone and its harmonics up to `highest`, first entry the tone.

    The window holds whole periods of the tone and ends at the record end, so every harmonic
    falls on a bin of the resampled record.
    """
    if isinstance(highest, bool) or not isinstance(highest, (int, np.integer)) or highest < 2:
        raise ValueError(f"highest harmonic must be an integer of at least 2, got {highest!r}")
    time, value, periods, span, first = _whole_periods(time, value, frequency, start, highest)
    count = max(time.size - 1 - first, RESAMPLE_POINTS_PER_PERIOD * periods * highest)
    uniform = np.interp(time[-1] - span + np.arange(count) * (span / count), time, value)
    spectrum = np.fft.rfft(uniform) * (2.0 / count)
    return np.abs(spectrum[periods * np.arange(1, highest + 1)])


def thd_pct(time, value, frequency, highest=5, start=None):
    """Total harmonic distortion in percent, harmonics 2 to `highest` against the tone."""
    amplitudes = harmonic_amplitudes(time, value, frequency, highest, start)
    if amplitudes[0] <= 1e-9 * max(np.max(np.abs(np.asarray(value, dtype=float))), 1e-30):
        raise ValueError(f"no tone at {frequency:.6g} Hz, so THD is undefined")
    return float(100.0 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def level_at_thd(levels, thd, target):
    """Lowest level at which THD reaches `target`, between the measured points that bracket it.

    THD is interpolated linearly in its logarithm against level. Returns (level, bound): bound 0
    when a pair of points brackets the target, 1 when every point stays below it (level is then
    the highest point, a lower bound), -1 when the lowest point already reaches it (level is then
    the lowest point, an upper bound).
    """
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("levels must be numbers") from error
    if levels.ndim != 1:
        raise ValueError("levels must be one-dimensional")
    thd = _samples(thd, levels.size, "THD")
    if levels.size < 2:
        raise ValueError(f"needs at least two measured levels, got {levels.size}")
    if not np.all(np.isfinite(levels)) or np.any(levels <= 0.0):
        raise ValueError("levels must be positive and finite")
    thd = thd.astype(float)
    if np.any(thd < 0.0):
        raise ValueError("THD must not be negative")
    target = _number(target, "target THD")

    order = np.argsort(levels)
    levels, thd = levels[order], thd[order]
    if np.any(np.diff(levels) == 0.0):
        raise ValueError("levels must be distinct")

    reached = np.nonzero(thd >= target)[0]
    if reached.size == 0:
        return float(levels[-1]), 1
    upper = reached[0]
    if upper == 0:
        return float(levels[0]), -1

    lower = upper - 1
    if thd[lower] > 0.0:
        fraction = math.log(target / thd[lower]) / math.log(thd[upper] / thd[lower])
    else:
        fraction = target / thd[upper]
    return float(levels[lower] + fraction * (levels[upper] - levels[lower])), 0
