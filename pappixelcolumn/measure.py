import math
from dataclasses import dataclass

import numpy as np


class DataError(ValueError):
    pass


class NotSettled(DataError):
    pass


def _vectors(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1 or array.size < 2:
            raise DataError("a measurement needs two or more points")
        if not np.all(np.isfinite(array)):
            raise DataError("data holds a value that is not finite")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise DataError("vectors differ in length")
    return out


def _ascending(x):
    if np.any(np.diff(x) <= 0):
        raise DataError("sweep points must rise strictly")


# WRDATA FILES
def read_wrdata(path, columns):
    """Read an ngspice wrdata file into one array of each named column.

    wrdata writes the scale before every vector, so a file of n vectors has 2n
    columns; complex vectors take two columns each.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise DataError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path} holds a value that is not finite")
    result = {"scale": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result


# FREQUENCY RESPONSE
def db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise DataError("magnitude must be positive")
    return 20.0 * np.log10(magnitude)


def value_at(freq, values, at):
    """Interpolate values (dB or linear) at one frequency, on a log axis."""
    freq, values = _vectors(freq, values)
    _ascending(freq)
    if not freq[0] <= at <= freq[-1]:
        raise DataError(f"{at} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    return float(np.interp(math.log10(at), np.log10(freq), values))


def corner_above(freq, gain_db, reference_hz, drop_db=3.0):
    """First frequency above the reference where the gain falls drop_db below it."""
    freq, gain_db = _vectors(freq, gain_db)
    _ascending(freq)
    level = value_at(freq, gain_db, reference_hz) - drop_db
    start = np.searchsorted(freq, reference_hz)
    for index in range(max(start, 1), freq.size):
        if gain_db[index] <= level < gain_db[index - 1]:
            return _cross(freq, gain_db, index, level)
    raise DataError(f"gain stays within {drop_db} dB above {reference_hz} Hz")


def corner_below(freq, gain_db, reference_hz, drop_db=3.0):
    """Highest frequency below the reference where the gain falls drop_db below it."""
    freq, gain_db = _vectors(freq, gain_db)
    _ascending(freq)
    level = value_at(freq, gain_db, reference_hz) - drop_db
    stop = np.searchsorted(freq, reference_hz, side="right") - 1
    for index in range(min(stop, freq.size - 1), 0, -1):
        if gain_db[index - 1] <= level < gain_db[index]:
            return _cross(freq, gain_db, index, level)
    raise DataError(f"gain stays within {drop_db} dB below {reference_hz} Hz")


def _cross(freq, values, index, level):
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    y0, y1 = values[index - 1], values[index]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# NOISE
def band_noise(freq, output_density, gain, low_hz=300.0, high_hz=5000.0):
    """Input-referred rms noise over a band.

    output_density is the output noise in V/sqrt(Hz) and gain the magnitude of
    the transfer from the input to the output at the same frequencies.
    """
    freq, output_density, gain = _vectors(freq, output_density, gain)
    _ascending(freq)
    if freq[0] > low_hz or freq[-1] < high_hz:
        raise DataError("the sweep does not cover the band")
    if np.any(gain <= 0) or np.any(output_density < 0):
        raise DataError("gain must be positive and noise not negative")
    inside = (freq > low_hz) & (freq < high_hz)
    grid = np.concatenate(([low_hz], freq[inside], [high_hz]))
    density = np.interp(np.log10(grid), np.log10(freq), output_density / gain)
    return float(math.sqrt(np.trapezoid(density**2, grid)))


# SETTLING
def settling_time(time, value, final, tolerance, start):
    """Time from start until the value stays within tolerance of final."""
    time, value = _vectors(time, value)
    _ascending(time)
    if not time[0] <= start < time[-1]:
        raise DataError("start lies outside the record")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise NotSettled("the value has not settled by the end of the record")
    return float(time[last + 1] - start)


@dataclass
class SampledStep:
    time: float  # from start until the array stays within tolerance of the reference
    step: float  # the reference at the edge less the array's previous sample
    error_after: float  # at start plus the given delay
    error_held: float  # held sample less the reference's held sample
    settled: bool  # within tolerance at the edge and when held


def sampled_step(test, reference, start, edge, hold, tolerance, after, rising, minimum):
    """Settling of a sampling array that tracks from start to edge and holds after it.

    test and reference are (time, value) records of the same row, the reference
    with the preceding row at the row's own level. The error is the difference
    of the two at each instant, so a row whose own level still moves is not
    counted as unsettled. A step smaller than minimum, or of the sign that
    rising does not give, is an error.
    """
    test_time, test_value = _vectors(*test)
    reference_time, reference_value = _vectors(*reference)
    _ascending(test_time)
    _ascending(reference_time)
    if not start < start + after < edge < hold:
        raise DataError("the instants must run start, start + after, edge, hold")
    for time in (test_time, reference_time):
        if not (time[0] <= start and hold <= time[-1]):
            raise DataError("the window lies outside a record")

    def error(at):
        return np.interp(at, test_time, test_value) - np.interp(at, reference_time, reference_value)

    step = float(np.interp(edge, reference_time, reference_value) - np.interp(start, test_time, test_value))
    if (step > 0) != rising or abs(step) < minimum:
        direction = "rising" if rising else "falling"
        raise DataError(f"the step is {step:.4g} V, expected a {direction} one of at least {minimum:g} V")

    # The held sample counts too: charge that the switch puts on the array
    # when it opens is compared with the reference's.
    inside = (test_time > start) & (test_time < edge)
    time = np.concatenate(([start], test_time[inside], [edge]))
    tracking = error(time)
    error_held = float(error(hold))
    settled = abs(tracking[-1]) <= tolerance and abs(error_held) <= tolerance
    if settled:
        taken = settling_time(time, tracking, 0.0, tolerance, start)
    else:
        taken = edge - start
    return SampledStep(taken, step, float(error(start + after)), error_held, settled)


def slowest(steps):
    """Name and settling time of the slowest of named sampled steps."""
    if not steps:
        raise DataError("no steps to compare")
    name = max(steps, key=lambda key: steps[key].time)
    return name, steps[name].time


def latest_settling(time, traces):
    """Latest time from which every trace stays within its tolerance of its final value.

    traces holds (name, values, final, tolerance) tuples sampled at time.
    Returns that time and the name of the trace that sets it. A trace that has
    not settled by the end of the record raises NotSettled with its name.
    """
    if not traces:
        raise DataError("no traces to settle")
    latest, last = None, None
    for name, values, final, tolerance in traces:
        if not (math.isfinite(final) and math.isfinite(tolerance)) or tolerance <= 0:
            raise DataError(f"{name}: final value and tolerance must be finite, tolerance positive")
        try:
            moment = time[0] + settling_time(time, values, final, tolerance, time[0])
        except NotSettled:
            raise NotSettled(f"{name} has not settled by the end of the record") from None
        if latest is None or moment > latest:
            latest, last = moment, name
    return float(latest), last


# STABILITY
def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T(f).

    T is the complex loop gain with the feedback sign taken out, so a loop
    that is well inside its bandwidth has |T| > 1 and a phase near zero.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    freq, real, imag = _vectors(freq, loop_gain.real, loop_gain.imag)
    _ascending(freq)
    magnitude = np.hypot(real, imag)
    phase = np.degrees(np.unwrap(np.arctan2(imag, real)))
    crossing = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or crossing.size == 0:
        raise DataError("the loop gain does not cross unity from above")
    if abs(phase[0]) > 90.0:
        raise DataError("the loop gain starts with inverted sign")
    index = crossing[0] + 1
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    x = x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0)
    phase_at = float(np.interp(x, [x0, x1], [phase[index - 1], phase[index]]))
    return 180.0 + phase_at


# MISMATCH DRAW
def draw_difference_uv(first, second, tolerance_uv):
    """Difference in uV between one level (V) taken in two decks of a sample.

    Under one mismatch draw the decks agree to the solver's tolerance, so a
    larger difference means that they drew different devices.
    """
    values = [first, second, tolerance_uv]
    if any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in values):
        raise DataError(f"levels must be numbers: {values!r}")
    if not all(math.isfinite(x) for x in values) or tolerance_uv <= 0:
        raise DataError(f"levels must be finite and the tolerance positive: {values!r}")
    difference = 1e6 * (second - first)
    if abs(difference) > tolerance_uv:
        raise DataError(f"the decks differ by {difference:.1f} uV, more than {tolerance_uv} uV: not one draw")
    return difference


# INPUT RANGE
def unity_range(vin, vout, tolerance=0.01):
    """Widest input interval over which a buffer's slope stays within tolerance of one."""
    vin, vout = _vectors(vin, vout)
    _ascending(vin)
    slope = np.diff(vout) / np.diff(vin)
    good = np.abs(slope - 1.0) <= tolerance
    best = None
    start = None
    for index, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best is None:
        raise DataError("the slope is never within tolerance of unity")
    return float(vin[best[0]]), float(vin[best[1]])


def ramp_range(time, vin, vout, turn, step, tolerance=0.01):
    """Input range of a buffer from a slow ramp that rises until turn and falls back.

    Each half is resampled on a grid of step volts of the input and gives its
    own range. A node that lags the ramp near a rail makes the halves differ
    there, so the range is the part that both halves share.
    """
    time, vin, vout = _vectors(time, vin, vout)
    _ascending(time)
    if not time[0] < turn < time[-1]:
        raise DataError("the turn of the ramp lies outside the record")
    if not step > 0:
        raise DataError("step must be positive")
    ranges = []
    for part in (time <= turn, time >= turn):
        x, y = vin[part], vout[part]
        if x[-1] < x[0]:
            x, y = x[::-1], y[::-1]
        _ascending(x)
        grid = np.arange(x[0], x[-1], step)
        if grid.size < 2:
            raise DataError("a half of the ramp spans less than one step")
        ranges.append(unity_range(grid, np.interp(grid, x, y), tolerance))
    low = max(low for low, _ in ranges)
    high = min(high for _, high in ranges)
    if not low < high:
        raise DataError("the rising and falling halves share no range")
    return low, high


# WAVEFORMS
def crossings(time, value, level, rising):
    """Times at which value crosses level, upward if rising, else downward."""
    time, value = _vectors(time, value)
    _ascending(time)
    above = value > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[indices]) / (value[indices + 1] - value[indices])
    return list(time[indices] + fraction * (time[indices + 1] - time[indices]))


def mean_over(time, value, start, stop):
    """Time average of value from start to stop."""
    time, value = _vectors(time, value)
    _ascending(time)
    if not time[0] <= start < stop <= time[-1]:
        raise DataError("the averaging window lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def step_gain_db(outputs, inputs):
    """Gain of a step read in three frames: before, with and after it.

    The mean of the frames before and after is the baseline, which takes out a
    drift that is linear in time. An output step of the wrong sign is an error.
    """
    if len(outputs) != 3 or len(inputs) != 3:
        raise DataError("a step needs the frames before, with and after it")
    values = [float(x) for x in (*outputs, *inputs)]
    if not all(math.isfinite(x) for x in values):
        raise DataError("a sample is not finite")
    step_out = outputs[1] - (outputs[0] + outputs[2]) / 2
    step_in = inputs[1] - (inputs[0] + inputs[2]) / 2
    if step_in == 0:
        raise DataError("the input did not step")
    ratio = step_out / step_in
    if ratio <= 0:
        raise DataError("the output stepped against the input")
    return 20 * math.log10(ratio)


def thermal_noise_rms(freq, resistance, temp_c):
    """rms thermal noise of a resistance that may vary with frequency."""
    freq, resistance = _vectors(freq, resistance)
    _ascending(freq)
    if np.any(resistance < 0):
        raise DataError("resistance must not be negative")
    boltzmann = 1.380649e-23
    return float(math.sqrt(np.trapezoid(4 * boltzmann * (temp_c + 273.15) * resistance, freq)))
