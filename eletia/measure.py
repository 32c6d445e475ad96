# -----------------------------------------------------------------------------
# measure.py  Figures from simulated responses and waveforms
# -----------------------------------------------------------------------------
"""Measurement functions of the eletia benches.

Every function takes plain arrays and raises MeasureError when its input is
missing, garbled or does not contain what it looks for. None of them returns
a default value in place of a figure.
"""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar


class MeasureError(ValueError):
    """The input does not hold the figure asked for."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _vector(values, name, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a vector of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: need a vector of at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise MeasureError(f"{name}: holds a value that is not positive")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    return number


def _axis(values, name):
    array = _vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _pair(axis, values, axis_name, value_name, positive=False):
    x = _axis(axis, axis_name)
    y = _vector(values, value_name, positive)
    if x.size != y.size:
        raise MeasureError(f"{value_name}: {y.size} points against {x.size} of {axis_name}")
    return x, y


# -----------------------------------------------------------------------------
# Frequency responses
# -----------------------------------------------------------------------------

def log_interpolate(frequency, values, at):
    """Value at one frequency, interpolated on log-log axes."""
    f, v = _pair(frequency, values, "frequency", "values", positive=True)
    at = _number(at, "frequency asked for")
    if f[0] <= 0:
        raise MeasureError("frequency: must be positive")
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the data, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(f), np.log(v))))


def level_db(frequency, magnitude, at):
    """Magnitude at one frequency in dB, interpolated on log-log axes."""
    return float(20 * np.log10(log_interpolate(frequency, magnitude, at)))


def spot_noise(frequency, density, at):
    """Noise density at one frequency, in the unit of the density."""
    return log_interpolate(frequency, density, at)


def _decibels(frequency, magnitude, name):
    """ln f, the level in dB and a cubic spline of the level on ln f."""
    # A cubic spline rather than PCHIP, because PCHIP holds every sampled
    # maximum flat and would leave the peak on the grid.
    f, m = _pair(frequency, magnitude, "frequency", name, positive=True)
    if f[0] <= 0:
        raise MeasureError("frequency: must be positive")
    x, level = np.log(f), 20 * np.log10(m)
    return f, x, level, CubicSpline(x, level)


def _level_at(f, spline, at):
    at = _number(at, "frequency asked for")
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the data, {f[0]:g} to {f[-1]:g} Hz")
    return float(spline(np.log(at)))


def _root(spline, level, low, high):
    """ln f where the spline meets level between two grid points that bracket it."""
    def error(x):
        return float(spline(x)) - level

    below, above = error(low), error(high)
    # A sample that sits on the level can round to the wrong side in the spline.
    if below * above > 0:
        return low if abs(below) < abs(above) else high
    return brentq(error, low, high, xtol=1e-12, rtol=1e-12)


def _crossing(x, level, spline, floor, start, step):
    """First frequency from index start, walking by step, where the level falls below floor.

    The samples only bracket the crossing, which is then found on the spline.
    """
    index = start
    while 0 <= index + step < x.size:
        if level[index] >= floor > level[index + step]:
            low, high = sorted((x[index], x[index + step]))
            return float(np.exp(_root(spline, floor, low, high)))
        index += step
    return None


def cutoffs(frequency, magnitude, reference):
    """Lower and upper -3 dB frequencies relative to the magnitude at the reference frequency."""
    f, x, level, spline = _decibels(frequency, magnitude, "magnitude")
    floor = _level_at(f, spline, reference) - 20 * np.log10(np.sqrt(2))
    start = int(np.searchsorted(f, reference))
    lower = _crossing(x, level, spline, floor, min(start, f.size - 1), -1)
    upper = _crossing(x, level, spline, floor, max(start - 1, 0), 1)
    if lower is None:
        raise MeasureError("no lower -3 dB point in the data")
    if upper is None:
        raise MeasureError("no upper -3 dB point in the data")
    return lower, upper


def _summit(x, level, spline, index):
    """Largest level of the spline between the neighbours of one sample."""
    low, high = x[max(index - 1, 0)], x[min(index + 1, x.size - 1)]
    result = minimize_scalar(lambda at: -float(spline(at)), bounds=(low, high), method="bounded",
                             options={"xatol": 1e-10})
    return max(level[index], -float(result.fun))


def peaking_db(frequency, magnitude, reference):
    """Largest magnitude over the whole response against the magnitude at the reference, in dB.

    Every sample that is a local maximum is refined on the spline, so two
    peaks of nearly equal height are compared after interpolation.
    """
    f, x, level, spline = _decibels(frequency, magnitude, "magnitude")
    padded = np.concatenate(([-np.inf], level, [-np.inf]))
    summits = np.nonzero((padded[1:-1] >= padded[:-2]) & (padded[1:-1] > padded[2:]))[0]
    summits = set(summits.tolist()) | {int(np.argmax(level))}
    highest = max(_summit(x, level, spline, index) for index in summits)
    return float(highest - _level_at(f, spline, reference))


def _unity(frequency, real, imaginary):
    """Complex loop gain, its spline on ln f and ln f of its last unity crossing from above."""
    f, re = _pair(frequency, real, "frequency", "real part")
    _, im = _pair(f, imaginary, "frequency", "imaginary part")
    gain = re + 1j * im
    if np.any(np.abs(gain) == 0):
        raise MeasureError("loop gain: exactly zero somewhere")
    _, x, level, spline = _decibels(f, np.abs(gain), "loop gain")
    crossings = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if not crossings.size:
        raise MeasureError("loop gain: never crosses unity from above")
    index = crossings[-1]
    return gain, x, _root(spline, 0.0, x[index], x[index + 1])


def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees at the last unity crossing of a loop gain T.

    T is +1 or more at low frequency for a negative loop. The phase at the
    crossing is taken in (-360, 0] degrees, so a loop whose phase there runs
    ahead of 0 reads as a failing margin rather than a large one. Outer loops
    that are broken along with the measured one can add whole turns of phase
    at low frequency, which is why no low-frequency reference is used.
    """
    gain, x, at = _unity(frequency, real, imaginary)
    phase = np.degrees(float(CubicSpline(x, np.unwrap(np.angle(gain)))(at)))
    phase = -((-phase) % 360.0)
    return float(180 + phase)


def unity_frequency(frequency, real, imaginary):
    """Frequency of the last unity crossing of a loop gain, found on the spline of its level."""
    _, _, at = _unity(frequency, real, imaginary)
    return float(np.exp(at))


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def window_mean(time, signal, start, stop):
    """Time average of a signal between two instants, by the trapezoid rule."""
    t, v = _pair(time, signal, "time", "signal")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vs, ts) / (stop - start))


def pulse_ratio(time, out, edge, expected, baseline_window=1e-6, window=(1.5e-6, 3e-6)):
    """(baseline - mean of out in the window after the leading edge) / expected.

    The output falls for a photocurrent pulse, so a correct pulse gives a
    positive ratio and a pulse of the wrong polarity a negative one.
    """
    if expected <= 0:
        raise MeasureError("expected step must be positive")
    baseline = window_mean(time, out, edge - baseline_window, edge)
    level = window_mean(time, out, edge + window[0], edge + window[1])
    return (baseline - level) / expected


def settling_error(time, out, start):
    """Largest |out - final| from start to the end of the run, with the final value taken at the end."""
    t, v = _pair(time, out, "time", "out")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    final = v[-1]
    late = v[t >= start]
    return float(np.max(np.abs(late - final)))


def settling_time(time, signals, targets, tolerances, start=0.0):
    """Time from start after which every signal stays within its tolerance of its target.

    signals, targets and tolerances are dicts keyed by the same names. A signal
    that is never settled at the end of the run raises MeasureError.
    """
    if set(signals) != set(targets) or set(signals) != set(tolerances) or not signals:
        raise MeasureError("signals, targets and tolerances must name the same signals")
    t = _axis(time, "time")
    worst = start
    for name in sorted(signals):
        _, v = _pair(t, signals[name], "time", name)
        offset = v - targets[name]
        bad = np.nonzero(np.abs(offset) > tolerances[name])[0]
        if bad.size and bad[-1] == t.size - 1:
            raise MeasureError(f"{name}: not within tolerance at the end of the run")
        if bad.size:
            worst = max(worst, _exit(t, offset, tolerances[name], bad[-1]))
    return float(worst - start)


def _exit(t, offset, tolerance, last):
    """Instant between samples last and last + 1 where the offset comes back within the tolerance.

    The solver's own time points are far apart once a signal is slow, so the
    signal is taken as linear between them, as on a finely resampled record.
    """
    edge = np.copysign(tolerance, offset[last])
    share = (offset[last] - edge) / (offset[last] - offset[last + 1])
    return t[last] + share * (t[last + 1] - t[last])


def harmonic_distortion(time, signal, frequency, start, periods, harmonics=5):
    """Total harmonic distortion in percent over a whole number of periods.

    The signal is resampled evenly over the window, and each harmonic's
    amplitude is its projection on a sine and cosine of that frequency.
    """
    t, v = _pair(time, signal, "time", "signal")
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number of at least 1")
    stop = start + periods / frequency
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    count = int(64 * periods * (harmonics + 1))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    amplitudes = []
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * frequency * (grid - start)
        amplitudes.append(2 * abs(np.mean(samples * np.exp(-1j * phase))))
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the window")
    return float(100 * np.sqrt(np.sum(np.square(amplitudes[1:]))) / amplitudes[0])


def slope(x, y, at):
    """dy/dx at one point, from a cubic spline through the samples.

    The secant of the two neighbouring samples would lean towards the side of
    the wider gap and carry the rounding of both, which a spline spreads over
    its neighbours.
    """
    xs, ys = _pair(x, y, "x", "y")
    if not xs[0] <= at <= xs[-1]:
        raise MeasureError(f"{at:g} lies outside the data, {xs[0]:g} to {xs[-1]:g}")
    return float(CubicSpline(xs, ys)(at, 1))


# -----------------------------------------------------------------------------
# Current DAC linearity
# -----------------------------------------------------------------------------

def dac_linearity(current):
    """Endpoint LSB, and DNL and INL in LSB at every code, of a DAC's output at codes 0 to N-1.

    DNL[k] belongs to the step from code k to k+1. INL is taken against the
    straight line through the first and the last code.
    """
    levels = _vector(current, "current")
    if levels.size < 3:
        raise MeasureError("current: need at least three codes")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise MeasureError(f"current: the last code is not above the first ({levels[-1] - levels[0]:g})")
    steps = np.diff(levels) / lsb
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return float(lsb), steps - 1.0, inl
