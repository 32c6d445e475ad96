# -----------------------------------------------------------------------------
# measure.py  Figures from simulated responses and waveforms
# -----------------------------------------------------------------------------
"""Measurement functions of the eletia benches.

Every function takes plain arrays and raises MeasureError when its input is
missing, garbled or does not contain what it looks for. None of them returns
a default value in place of a figure.
"""

import numpy as np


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


def _crossing(f, level, start, step):
    """First frequency from index start, walking by step, where level falls below 0 dB."""
    index = start
    while 0 <= index + step < f.size:
        here, there = level[index], level[index + step]
        if here >= 0 > there:
            fraction = here / (here - there)
            return float(np.exp(np.log(f[index]) + fraction * (np.log(f[index + step]) - np.log(f[index]))))
        index += step
    return None


def cutoffs(frequency, magnitude, reference):
    """Lower and upper -3 dB frequencies relative to the magnitude at the reference frequency."""
    f, m = _pair(frequency, magnitude, "frequency", "magnitude", positive=True)
    level = 20 * np.log10(m / log_interpolate(f, m, reference)) + 20 * np.log10(np.sqrt(2))
    start = int(np.searchsorted(f, reference))
    lower = _crossing(f, level, min(start, f.size - 1), -1)
    upper = _crossing(f, level, max(start - 1, 0), 1)
    if lower is None:
        raise MeasureError("no lower -3 dB point in the data")
    if upper is None:
        raise MeasureError("no upper -3 dB point in the data")
    return lower, upper


def peaking_db(frequency, magnitude, reference):
    """Largest magnitude over the whole response against the magnitude at the reference, in dB."""
    f, m = _pair(frequency, magnitude, "frequency", "magnitude", positive=True)
    return float(20 * np.log10(np.max(m) / log_interpolate(f, m, reference)))


def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees at the last unity crossing of a loop gain T.

    T is +1 or more at low frequency for a negative loop. The phase at the
    crossing is taken in (-360, 0] degrees, so a loop whose phase there runs
    ahead of 0 reads as a failing margin rather than a large one. Outer loops
    that are broken along with the measured one can add whole turns of phase
    at low frequency, which is why no low-frequency reference is used.
    """
    f, re = _pair(frequency, real, "frequency", "real part")
    _, im = _pair(f, imaginary, "frequency", "imaginary part")
    gain = re + 1j * im
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain: exactly zero somewhere")
    level = 20 * np.log10(magnitude)
    crossings = [i for i in range(f.size - 1) if level[i] >= 0 > level[i + 1]]
    if not crossings:
        raise MeasureError("loop gain: never crosses unity from above")
    index = crossings[-1]
    fraction = level[index] / (level[index] - level[index + 1])
    step = np.angle(gain[index + 1] / gain[index])
    phase = np.degrees(np.angle(gain[index]) + fraction * step)
    phase = -((-phase) % 360.0)
    return float(180 + phase)


def unity_frequency(frequency, real, imaginary):
    """Frequency of the last unity crossing of a loop gain, interpolated on log axes."""
    f, re = _pair(frequency, real, "frequency", "real part")
    _, im = _pair(f, imaginary, "frequency", "imaginary part")
    level = 20 * np.log10(np.abs(re + 1j * im))
    crossings = [i for i in range(f.size - 1) if level[i] >= 0 > level[i + 1]]
    if not crossings:
        raise MeasureError("loop gain: never crosses unity from above")
    index = crossings[-1]
    fraction = level[index] / (level[index] - level[index + 1])
    return float(np.exp(np.log(f[index]) + fraction * (np.log(f[index + 1]) - np.log(f[index]))))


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
        bad = np.nonzero(np.abs(v - targets[name]) > tolerances[name])[0]
        if bad.size and bad[-1] == t.size - 1:
            raise MeasureError(f"{name}: not within tolerance at the end of the run")
        if bad.size:
            worst = max(worst, t[bad[-1] + 1])
    return float(worst - start)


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
    """dy/dx at one point, from the neighbouring samples."""
    xs, ys = _pair(x, y, "x", "y")
    if not xs[0] <= at <= xs[-1]:
        raise MeasureError(f"{at:g} lies outside the data, {xs[0]:g} to {xs[-1]:g}")
    index = int(np.clip(np.searchsorted(xs, at), 1, xs.size - 1))
    return float((ys[index] - ys[index - 1]) / (xs[index] - xs[index - 1]))
