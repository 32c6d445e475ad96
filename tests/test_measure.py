# -----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the measurement functions
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from eletia import measure
from eletia.measure import MeasureError

FREQUENCY = np.logspace(1, 8, 1401)


def first_order_lowpass(f, corner):
    return 1 / np.abs(1 + 1j * f / corner)


def second_order_lowpass(f, corner, q):
    s = 1j * f / corner
    return 1 / np.abs(s * s + s / q + 1)


def highpass(f, corner):
    s = 1j * f / corner
    return np.abs(s / (1 + s))


def second_order_highpass(f, corner, q):
    return second_order_lowpass(corner * corner / f, corner, q)


def lowpass_edge(corner, q, level=1.0):
    """Frequency where a second-order low-pass falls to level / sqrt(2) of its dc gain."""
    # (1 - u)^2 + u / q^2 = 2 / level^2 with u = (f / corner)^2
    middle = 1 - 1 / (2 * q * q)
    return corner * np.sqrt(middle + np.sqrt(middle * middle - 1 + 2 / level**2))


def highpass_edge(corner, q, level=1.0):
    return corner * corner / lowpass_edge(corner, q, level)


def band_pass(f, lower, upper, q_low, q_high):
    """Second-order high-pass and low-pass whose -3 dB points lie near lower and upper."""
    low_corner = lower * lowpass_edge(1.0, q_low)
    high_corner = upper / lowpass_edge(1.0, q_high)
    return second_order_highpass(f, low_corner, q_low) * second_order_lowpass(f, high_corner, q_high), low_corner, high_corner


# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

def test_level_db_of_a_first_order_lowpass():
    response = first_order_lowpass(FREQUENCY, 10e3)
    assert measure.level_db(FREQUENCY, response, 10e3) == pytest.approx(-3.0103, abs=1e-3)
    assert measure.level_db(FREQUENCY, response, 100e3) == pytest.approx(-20.0432, abs=1e-3)
    assert measure.level_db(FREQUENCY, 1e-3 * response, 100e3) == pytest.approx(-80.0432, abs=1e-3)


def test_level_db_keeps_gain_above_unity_positive():
    assert measure.level_db(FREQUENCY, 2 * np.ones_like(FREQUENCY), 1e5) == pytest.approx(6.0206, abs=1e-4)


def test_level_db_fails_outside_data_and_on_a_zero():
    with pytest.raises(MeasureError):
        measure.level_db(FREQUENCY, np.ones_like(FREQUENCY), 1e9)
    magnitude = np.ones_like(FREQUENCY)
    magnitude[700] = 0
    with pytest.raises(MeasureError):
        measure.level_db(FREQUENCY, magnitude, 1e5)


# -----------------------------------------------------------------------------
# Spot noise
# -----------------------------------------------------------------------------

def test_spot_noise_white_and_flicker():
    density = 200e-15 * np.sqrt(1 + 1e4 / FREQUENCY)
    assert measure.spot_noise(FREQUENCY, density, 100e3) == pytest.approx(200e-15 * np.sqrt(1.1), rel=1e-4)


def test_spot_noise_between_points_is_log_log():
    f = np.array([1e4, 1e6])
    density = np.array([1e-12, 1e-14])
    assert measure.spot_noise(f, density, 1e5) == pytest.approx(1e-13, rel=1e-9)


def test_spot_noise_outside_data_fails():
    with pytest.raises(MeasureError):
        measure.spot_noise(FREQUENCY, np.ones_like(FREQUENCY), 1e9)


def test_spot_noise_garbled_input_fails():
    density = np.ones_like(FREQUENCY)
    density[100] = np.nan
    with pytest.raises(MeasureError):
        measure.spot_noise(FREQUENCY, density, 1e5)
    with pytest.raises(MeasureError):
        measure.spot_noise(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1e5)
    with pytest.raises(MeasureError):
        measure.spot_noise(FREQUENCY, np.ones(10), 1e5)
    with pytest.raises(MeasureError):
        measure.spot_noise(FREQUENCY, -np.ones_like(FREQUENCY), 1e5)


BOLTZMANN = 1.380649e-23


def rc_thermal_density(f, resistance, capacitance, temperature=300.0):
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + (f / corner) ** 2))


def test_spot_noise_of_rc_thermal_noise():
    # 1 MOhm and 1 pF put the corner at 159.15 kHz, between two grid points
    resistance, capacitance = 1e6, 1e-12
    corner = 1 / (2 * np.pi * resistance * capacitance)
    density = rc_thermal_density(FREQUENCY, resistance, capacitance)
    on_grid = FREQUENCY[800]
    assert on_grid == pytest.approx(1e5, rel=1e-12)
    flat = np.sqrt(4 * BOLTZMANN * 300.0 * resistance)
    assert measure.spot_noise(FREQUENCY, density, on_grid) == pytest.approx(flat / np.sqrt(1 + (1e5 / corner) ** 2), rel=1e-9)
    assert not np.any(np.isclose(FREQUENCY, corner, rtol=1e-4))
    assert measure.spot_noise(FREQUENCY, density, corner) == pytest.approx(flat / np.sqrt(2), rel=1e-4)
    assert measure.spot_noise(FREQUENCY, density, corner) == pytest.approx(91.01e-9, rel=1e-3)


def test_spot_noise_keeps_the_unit_of_the_density():
    resistance, capacitance = 1e6, 1e-12
    corner = 1 / (2 * np.pi * resistance * capacitance)
    power = rc_thermal_density(FREQUENCY, resistance, capacitance) ** 2
    assert measure.spot_noise(FREQUENCY, power, corner) == pytest.approx(2 * BOLTZMANN * 300.0 * resistance, rel=1e-4)


def test_spot_noise_of_second_order_response():
    # white noise through a low-pass of Q 2 reads Q times the white level at f0
    white = 200e-15
    for corner in (1e6, 1.2345e6):
        density = white * second_order_lowpass(FREQUENCY, corner, 2.0)
        assert measure.spot_noise(FREQUENCY, density, corner) == pytest.approx(2.0 * white, rel=1e-3)
        assert measure.spot_noise(FREQUENCY, density, corner / 10) == pytest.approx(
            white / abs(1 - 0.01 + 0.1j / 2.0), rel=1e-4)


def test_spot_noise_between_coarse_points_of_second_order_roll_off():
    # far above f0 the density falls as (f0 / f)^2, which log-log interpolation
    # follows exactly and linear interpolation misses by 4 %
    frequency = np.logspace(1, 8, 71)
    white, corner = 1e-12, 1e3
    density = white * second_order_lowpass(frequency, corner, 2.0)
    at = np.sqrt(frequency[50] * frequency[51])
    assert measure.spot_noise(frequency, density, at) == pytest.approx(white * (corner / at) ** 2, rel=1e-3)


# -----------------------------------------------------------------------------
# Cutoffs
# -----------------------------------------------------------------------------

def test_cutoffs_of_rc_band_pass():
    magnitude = 1e6 * highpass(FREQUENCY, 1.5e3) * first_order_lowpass(FREQUENCY, 1.6e6)
    lower, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    reference = 1e6 * highpass(1e5, 1.5e3) * first_order_lowpass(1e5, 1.6e6)
    assert measure.log_interpolate(FREQUENCY, magnitude, 1e5) == pytest.approx(reference, rel=1e-6)
    assert lower == pytest.approx(1.5e3, rel=0.01)
    assert upper == pytest.approx(1.6e6, rel=0.01)


def test_cutoff_of_second_order_lowpass():
    # -3 dB of a Butterworth section lies at its natural frequency
    magnitude = highpass(FREQUENCY, 100) * second_order_lowpass(FREQUENCY, 2e6, 1 / np.sqrt(2))
    _, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    assert upper == pytest.approx(2e6, rel=0.01)


def test_cutoff_catches_a_factor_of_two():
    magnitude = highpass(FREQUENCY, 1e3) * first_order_lowpass(FREQUENCY, 2e6)
    lower, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    assert not 0.9e3 * 2 < lower < 1.1e3 * 2
    assert not 0.9e6 < upper < 1.1e6


def test_cutoff_missing_edge_fails():
    with pytest.raises(MeasureError):
        measure.cutoffs(FREQUENCY, first_order_lowpass(FREQUENCY, 1e6), 100e3)
    with pytest.raises(MeasureError):
        measure.cutoffs(FREQUENCY, highpass(FREQUENCY, 1e3), 100e3)


def test_second_order_edge_formula():
    assert lowpass_edge(1.0, 1 / np.sqrt(2)) == pytest.approx(1.0, rel=1e-12)
    assert lowpass_edge(1.0, 0.5) == pytest.approx(np.sqrt(np.sqrt(2) - 1), rel=1e-12)
    assert lowpass_edge(1.0, 2.0) == pytest.approx(1.4845, abs=1e-4)
    assert second_order_lowpass(lowpass_edge(1e6, 2.0), 1e6, 2.0) == pytest.approx(1 / np.sqrt(2), rel=1e-12)
    assert second_order_highpass(highpass_edge(1e3, 2.0), 1e3, 2.0) == pytest.approx(1 / np.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("q_low, q_high", [(0.5, 2.0), (2.0, 0.5), (1.0, 1.3)])
def test_cutoffs_of_second_order_band_edges(q_low, q_high):
    magnitude, low_corner, high_corner = band_pass(FREQUENCY, 1e3, 2e6, q_low, q_high)
    level = measure.log_interpolate(FREQUENCY, magnitude, 100e3)
    lower, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    assert lower == pytest.approx(highpass_edge(low_corner, q_low, level), rel=1e-3)
    assert upper == pytest.approx(lowpass_edge(high_corner, q_high, level), rel=1e-3)
    assert lower == pytest.approx(1e3, rel=0.01)
    assert upper == pytest.approx(2e6, rel=0.01)


def test_cutoffs_of_peaking_band_edges_are_not_the_natural_frequencies():
    magnitude, low_corner, high_corner = band_pass(FREQUENCY, 1e3, 2e6, 2.0, 2.0)
    lower, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    assert lower == pytest.approx(low_corner / 1.4845, rel=2e-3)
    assert upper == pytest.approx(high_corner * 1.4845, rel=2e-3)
    assert lower < 0.7 * low_corner
    assert upper > 1.4 * high_corner


def test_cutoffs_come_lower_first():
    magnitude, _, _ = band_pass(FREQUENCY, 1e3, 2e6, 1.0, 1.0)
    lower, upper = measure.cutoffs(FREQUENCY, magnitude, 100e3)
    assert lower < 100e3 < upper
    assert lower == pytest.approx(1e3, rel=0.01)
    assert upper == pytest.approx(2e6, rel=0.01)


# -----------------------------------------------------------------------------
# Peaking
# -----------------------------------------------------------------------------

def peak_of_lowpass(q):
    """Largest magnitude of a second-order low-pass with unity gain at dc."""
    return 1.0 if q <= 1 / np.sqrt(2) else q / np.sqrt(1 - 1 / (4 * q * q))


def test_peaking_of_second_order_sections():
    for q in (0.5, 1.0, 2.0):
        magnitude = highpass(FREQUENCY, 10) * second_order_lowpass(FREQUENCY, 1e6, q)
        reference = highpass(1e5, 10) * second_order_lowpass(1e5, 1e6, q)
        expected = 20 * np.log10(peak_of_lowpass(q) / reference)
        assert measure.peaking_db(FREQUENCY, magnitude, 100e3) == pytest.approx(expected, abs=0.01)
    assert peak_of_lowpass(2.0) == pytest.approx(2.0655, abs=1e-3)


def test_peaking_finds_either_band_edge():
    q = 1.5
    low_peak = second_order_lowpass(1e3 * 1e3 / FREQUENCY, 1e3, q) * first_order_lowpass(FREQUENCY, 1e8)
    high_peak = highpass(FREQUENCY, 10) * second_order_lowpass(FREQUENCY, 1e7, q)
    low_reference = second_order_lowpass(10.0, 1e3, q) * first_order_lowpass(1e5, 1e8)
    high_reference = highpass(1e5, 10) * second_order_lowpass(1e5, 1e7, q)
    assert measure.peaking_db(FREQUENCY, low_peak, 100e3) == pytest.approx(20 * np.log10(peak_of_lowpass(q) / low_reference), abs=0.01)
    assert measure.peaking_db(FREQUENCY, high_peak, 100e3) == pytest.approx(20 * np.log10(peak_of_lowpass(q) / high_reference), abs=0.01)


def test_peaking_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.peaking_db(FREQUENCY, np.zeros_like(FREQUENCY), 100e3)


@pytest.mark.parametrize("q_low, q_high", [(2.0, 1.2), (1.2, 2.0)])
def test_peaking_takes_the_larger_of_two_peaks(q_low, q_high):
    magnitude, low_corner, high_corner = band_pass(FREQUENCY, 1e3, 2e6, q_low, q_high)
    reference = second_order_highpass(1e5, low_corner, q_low) * second_order_lowpass(1e5, high_corner, q_high)
    expected = 20 * np.log10(peak_of_lowpass(max(q_low, q_high)) / reference)
    smaller = 20 * np.log10(peak_of_lowpass(min(q_low, q_high)) / reference)
    assert expected - smaller > 3.5
    assert measure.peaking_db(FREQUENCY, magnitude, 100e3) == pytest.approx(expected, abs=0.01)


def test_peaking_is_zero_without_a_peak_and_positive_with_one():
    # an RC band-pass is largest at the geometric mean of its corners, 1 / (1 + 1e3 / 2e6)
    flat = highpass(FREQUENCY, 1e3) * first_order_lowpass(FREQUENCY, 2e6)
    highest = 1 / (1 + 1e3 / 2e6)
    assert measure.peaking_db(FREQUENCY, flat, 100e3) == pytest.approx(
        20 * np.log10(highest / (highpass(1e5, 1e3) * first_order_lowpass(1e5, 2e6))), abs=1e-4)
    assert abs(measure.peaking_db(FREQUENCY, flat, 100e3)) < 0.01
    peaked = highpass(FREQUENCY, 10) * second_order_lowpass(FREQUENCY, 2e6, 2.0)
    expected = 20 * np.log10(peak_of_lowpass(2.0) / (highpass(1e5, 10) * second_order_lowpass(1e5, 2e6, 2.0)))
    assert expected == pytest.approx(6.28, abs=0.01)
    assert measure.peaking_db(FREQUENCY, peaked, 100e3) == pytest.approx(expected, abs=0.01)


def test_peaking_of_a_transimpedance_in_ohms():
    peaked = 1e6 * highpass(FREQUENCY, 10) * second_order_lowpass(FREQUENCY, 2e6, 2.0)
    reference = 1e6 * highpass(1e5, 10) * second_order_lowpass(1e5, 2e6, 2.0)
    assert measure.peaking_db(FREQUENCY, peaked, 100e3) == pytest.approx(
        20 * np.log10(1e6 * peak_of_lowpass(2.0) / reference), abs=0.01)


# -----------------------------------------------------------------------------
# Grid independence
# -----------------------------------------------------------------------------
# A resonance of quality factor Q is about 1/Q wide in ln f, against a step of
# 0.23 at 10 points per decade, so the tolerance of every density widens with
# Q. The spline's largest errors are at 10 points per decade with the answer
# midway between two points. At 50 points per decade every Q is held to the
# fine tolerances as well.

DENSITIES  = (10, 20, 50)
GRID_START = 10.0

TOLERANCES = [            # Q, relative cutoff error, peaking error in dB
    (0.5,            1e-4,  1e-3),
    (1 / np.sqrt(2), 1e-3,  0.01),
    (2.0,            0.03,  0.5),
    (5.0,            0.1,   2.5),
]
FINE_DENSITY   = 50
FINE_CUTOFF    = 1e-3
FINE_PEAKING   = 0.02


def tolerances(density, cutoff_tolerance, peak_tolerance):
    if density < FINE_DENSITY:
        return cutoff_tolerance, peak_tolerance
    return min(cutoff_tolerance, FINE_CUTOFF), min(peak_tolerance, FINE_PEAKING)


def log_grid(density, offset=0.0, decades=7):
    steps = np.arange(decades * density + 1)
    return GRID_START * 10 ** ((steps + offset) / density)


def grids(*answers):
    """Grids of every density, plain and moved to put each answer midway between two points."""
    for density in DENSITIES:
        yield density, log_grid(density)
        for answer in answers:
            position = density * np.log10(answer / GRID_START)
            frequency = log_grid(density, (position - 0.5) % 1)
            assert np.min(np.abs(np.log10(frequency / answer))) == pytest.approx(0.5 / density, rel=1e-6)
            yield density, frequency


def resonance(f, centre, q):
    """Second-order band-pass, unity at its centre frequency."""
    s = 1j * f / centre
    return np.abs((s / q) / (s * s + s / q + 1))


def resonance_edges(centre, q):
    half = 1 / (2 * q)
    return centre * (np.sqrt(1 + half * half) - half), centre * (np.sqrt(1 + half * half) + half)


def rc_band_edges(low_corner, high_corner, level):
    """-3 dB points of highpass(low_corner) * first_order_lowpass(high_corner) below level."""
    # (1 + a / g)(1 + g / b) = 2 / level^2 with a, b the corners squared and g = f^2
    a, b = low_corner**2, high_corner**2
    middle = (b * (2 / level**2 - 1) - a) / 2
    upper = np.sqrt(middle + np.sqrt(middle * middle - a * b))
    return np.sqrt(a * b) / upper, upper


def test_rc_band_pass_on_every_grid():
    low_corner, high_corner = 1.234e3, 1.567e6
    response = lambda f: highpass(f, low_corner) * first_order_lowpass(f, high_corner)
    level = response(100e3)
    lower, upper = rc_band_edges(low_corner, high_corner, level)
    assert response(lower) == pytest.approx(level / np.sqrt(2), rel=1e-12)
    assert response(upper) == pytest.approx(level / np.sqrt(2), rel=1e-12)
    centre = np.sqrt(low_corner * high_corner)
    peak = 20 * np.log10(1 / (1 + low_corner / high_corner) / level)
    for _, frequency in grids(lower, upper, centre):
        found = measure.cutoffs(frequency, response(frequency), 100e3)
        assert found == pytest.approx((lower, upper), rel=1e-4)
        assert measure.peaking_db(frequency, response(frequency), 100e3) == pytest.approx(peak, abs=1e-4)


@pytest.mark.parametrize("q, cutoff_tolerance, peak_tolerance", TOLERANCES)
def test_second_order_band_pass_on_every_grid(q, cutoff_tolerance, peak_tolerance):
    centre = 2.345e4
    lower, upper = resonance_edges(centre, q)
    assert resonance(lower, centre, q) == pytest.approx(1 / np.sqrt(2), rel=1e-12)
    assert resonance(upper, centre, q) == pytest.approx(1 / np.sqrt(2), rel=1e-12)
    for density, frequency in grids(lower, upper, centre):
        cutoff_error, peak_error = tolerances(density, cutoff_tolerance, peak_tolerance)
        magnitude = resonance(frequency, centre, q)
        found = measure.cutoffs(frequency, magnitude, centre)
        assert found == pytest.approx((lower, upper), rel=cutoff_error)
        # against the lower edge, the peak stands exactly 3.01 dB higher
        assert measure.peaking_db(frequency, magnitude, lower) == pytest.approx(
            20 * np.log10(np.sqrt(2)), abs=peak_error)


@pytest.mark.parametrize("q, cutoff_tolerance, peak_tolerance", TOLERANCES)
def test_second_order_lowpass_on_every_grid(q, cutoff_tolerance, peak_tolerance):
    corner, low_corner = 1.234e6, 100.0
    response = lambda f: highpass(f, low_corner) * second_order_lowpass(f, corner, q)
    level = response(100e3)
    # a first-order high-pass falls to level / sqrt(2) where f^2 = low_corner^2 level^2 / (2 - level^2)
    lower = low_corner * level / np.sqrt(2 - level * level)
    upper = lowpass_edge(corner, q, level)
    assert response(lower) == pytest.approx(level / np.sqrt(2), rel=1e-6)
    assert response(upper) == pytest.approx(level / np.sqrt(2), rel=1e-6)
    summit = (corner * np.sqrt(1 - 1 / (2 * q * q)),) if q > 1 / np.sqrt(2) else ()
    peak = 20 * np.log10(peak_of_lowpass(q) / second_order_lowpass(100e3, corner, q))
    for density, frequency in grids(lower, upper, *summit):
        cutoff_error, peak_error = tolerances(density, cutoff_tolerance, peak_tolerance)
        found = measure.cutoffs(frequency, response(frequency), 100e3)
        assert found == pytest.approx((lower, upper), rel=cutoff_error)
        # without the high-pass, the largest magnitude is the closed-form peak, or dc for Q up to 0.707
        magnitude = second_order_lowpass(frequency, corner, q)
        assert measure.peaking_db(frequency, magnitude, 100e3) == pytest.approx(peak, abs=peak_error)


@pytest.mark.parametrize("higher", ["low", "high"])
def test_peaking_refines_every_local_maximum(higher):
    # Q 2 and 2.04 differ by 0.16 dB at their peaks. The taller one is placed
    # midway between points of a 20-per-decade grid, so its samples stay
    # below those of the lower one, and only the spline finds it taller.
    density, small, large = 20, 2.0, 2.04
    frequency = log_grid(density)
    half_step = 10 ** (0.5 / density)
    if higher == "high":
        q_low, q_high, low_peak, high_peak = small, large, 1e3, 1e6 * half_step
    else:
        q_low, q_high, low_peak, high_peak = large, small, 1e3 * half_step, 1e6
    low_corner = low_peak * np.sqrt(1 - 1 / (2 * q_low * q_low))
    high_corner = high_peak / np.sqrt(1 - 1 / (2 * q_high * q_high))
    response = lambda f: second_order_highpass(f, low_corner, q_low) * second_order_lowpass(f, high_corner, q_high)
    magnitude = response(frequency)
    taller_side = frequency > 3e4 if higher == "high" else frequency < 3e4
    assert magnitude[~taller_side].max() > magnitude[taller_side].max()
    expected = 20 * np.log10(peak_of_lowpass(large) / response(3e4))
    smaller = 20 * np.log10(peak_of_lowpass(small) / response(3e4))
    assert expected - smaller > 0.15
    assert measure.peaking_db(frequency, magnitude, 3e4) == pytest.approx(expected, abs=0.01)


# -----------------------------------------------------------------------------
# Missing and garbled responses
# -----------------------------------------------------------------------------

def good_response():
    return FREQUENCY.copy(), highpass(FREQUENCY, 1e3) * first_order_lowpass(FREQUENCY, 2e6)


RESPONSE_MEASURES = {
    "spot_noise": measure.spot_noise,
    "cutoffs":    measure.cutoffs,
    "peaking_db": measure.peaking_db,
}


def garble(kind, values=None):
    frequency, magnitude = good_response() if values is None else (FREQUENCY.copy(), values.copy())
    if kind == "no frequency":
        return None, magnitude
    if kind == "no magnitude":
        return frequency, None
    if kind == "empty":
        return np.array([]), np.array([])
    if kind == "single point":
        return frequency[800:801], magnitude[800:801]
    if kind == "lengths differ":
        return frequency, magnitude[:-1]
    if kind == "nan":
        magnitude[900] = np.nan
    elif kind == "infinite":
        magnitude[900] = np.inf
    elif kind == "reversed axis":
        return frequency[::-1], magnitude[::-1]
    elif kind == "repeated frequency":
        frequency[901] = frequency[900]
    elif kind == "zero magnitude":
        magnitude[900] = 0.0
    elif kind == "negative magnitude":
        magnitude[900] = -magnitude[900]
    elif kind == "zero frequency":
        frequency[0] = 0.0
    elif kind == "two dimensional":
        return np.vstack([frequency, frequency]), np.vstack([magnitude, magnitude])
    elif kind == "text":
        return frequency, ["n/a"] * frequency.size
    elif kind == "ragged":
        return frequency, [[value] for value in magnitude[:-1]] + [[1.0, 2.0]]
    return frequency, magnitude


GARBLES = ["no frequency", "no magnitude", "empty", "single point", "lengths differ", "nan", "infinite",
           "reversed axis", "repeated frequency", "zero magnitude", "negative magnitude", "zero frequency",
           "two dimensional", "text", "ragged"]


@pytest.mark.parametrize("name", RESPONSE_MEASURES)
def test_good_response_passes(name):
    RESPONSE_MEASURES[name](*good_response(), 100e3)


@pytest.mark.parametrize("kind", GARBLES)
@pytest.mark.parametrize("name", RESPONSE_MEASURES)
def test_garbled_response_fails(name, kind):
    with pytest.raises(MeasureError):
        RESPONSE_MEASURES[name](*garble(kind), 100e3)


@pytest.mark.parametrize("at", [None, float("nan"), float("inf"), "100k", 5.0, 1e9])
@pytest.mark.parametrize("name", RESPONSE_MEASURES)
def test_missing_or_outside_frequency_fails(name, at):
    with pytest.raises(MeasureError):
        RESPONSE_MEASURES[name](*good_response(), at)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def two_pole_loop(f, dc_gain, first, second):
    return dc_gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def test_phase_margin_of_two_pole_loop():
    loop = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6)
    unity = FREQUENCY[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 + np.degrees(np.angle(two_pole_loop(unity, 1e4, 1e3, 10e6)))
    assert measure.phase_margin(FREQUENCY, loop.real, loop.imag) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 70


def test_phase_margin_with_extra_turn_at_low_frequency():
    loop = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6) * np.exp(2j * np.pi * (FREQUENCY < 100))
    plain = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6)
    assert measure.phase_margin(FREQUENCY, loop.real, loop.imag) == pytest.approx(
        measure.phase_margin(FREQUENCY, plain.real, plain.imag), abs=1e-6)


def test_unstable_loop_reads_negative():
    loop = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6) * np.exp(-1j * 2 * np.pi * FREQUENCY * 30e-9)
    assert measure.phase_margin(FREQUENCY, loop.real, loop.imag) < 0


def test_phase_margin_without_crossing_fails():
    loop = np.full(FREQUENCY.shape, 0.5 + 0j)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQUENCY, loop.real, loop.imag)


def test_unity_frequency_of_integrator():
    loop = 1e6 / (1j * FREQUENCY)
    assert measure.unity_frequency(FREQUENCY, loop.real, loop.imag) == pytest.approx(1e6, rel=1e-3)


def unity_of_two_pole_loop(dc_gain, first, second):
    # (1 + g / first^2)(1 + g / second^2) = dc_gain^2 with g = f^2
    a, b = 1 / first**2, 1 / second**2
    g = (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b * (dc_gain**2 - 1))) / (2 * a * b)
    return np.sqrt(g)


@pytest.mark.parametrize("delay", [0.0, 30e-9])
@pytest.mark.parametrize("second", [10e6, 3e6])
def test_loop_on_every_grid(second, delay):
    dc_gain, first = 1e4, 1e3
    unity = unity_of_two_pole_loop(dc_gain, first, second)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second) + 2 * np.pi * unity * delay)
    assert abs(two_pole_loop(unity, dc_gain, first, second)) == pytest.approx(1.0, rel=1e-12)
    for _, frequency in grids(unity):
        loop = two_pole_loop(frequency, dc_gain, first, second) * np.exp(-2j * np.pi * frequency * delay)
        assert measure.unity_frequency(frequency, loop.real, loop.imag) == pytest.approx(unity, rel=1e-5)
        assert measure.phase_margin(frequency, loop.real, loop.imag) == pytest.approx(margin, abs=0.01)


LOOP_MEASURES = {
    "phase_margin":    measure.phase_margin,
    "unity_frequency": measure.unity_frequency,
}


@pytest.mark.parametrize("kind", [kind for kind in GARBLES if kind not in ("zero magnitude", "negative magnitude")])
@pytest.mark.parametrize("name", LOOP_MEASURES)
def test_garbled_loop_fails(name, kind):
    loop = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6)
    frequency, real = garble(kind, loop.real)
    with pytest.raises(MeasureError):
        LOOP_MEASURES[name](frequency, real, loop.imag)


@pytest.mark.parametrize("name", LOOP_MEASURES)
def test_loop_through_zero_fails(name):
    loop = two_pole_loop(FREQUENCY, 1e4, 1e3, 10e6)
    loop[300] = 0
    with pytest.raises(MeasureError):
        LOOP_MEASURES[name](FREQUENCY, loop.real, loop.imag)


# -----------------------------------------------------------------------------
# Pulse
# -----------------------------------------------------------------------------

EDGE = 20e-6
TIME = np.linspace(0, 40e-6, 40001)


def pulse(amplitude, droop=0.0, ring=0.0, polarity=-1):
    after = TIME - EDGE
    shape = np.where(after >= 0, 1 - droop * after / 5e-6 + ring * np.exp(-after / 0.5e-6) * np.cos(2 * np.pi * after / 0.4e-6), 0)
    shape = np.where(after > 5e-6, 0, shape)
    return 1.65 + polarity * amplitude * shape


def test_pulse_ratio_of_clean_falling_pulse():
    assert measure.pulse_ratio(TIME, pulse(0.1), EDGE, 0.1) == pytest.approx(1.0, abs=1e-3)


def test_pulse_ratio_of_drooping_ringing_pulse():
    out = pulse(0.1, droop=0.15, ring=0.1)
    # droop over 1.5 to 3 us averages 0.15 * 2.25 / 5, the ringing is gone by then
    assert measure.pulse_ratio(TIME, out, EDGE, 0.1) == pytest.approx(1 - 0.15 * 2.25 / 5, abs=2e-3)


def test_pulse_ratio_keeps_its_sign():
    assert measure.pulse_ratio(TIME, pulse(0.1, polarity=+1), EDGE, 0.1) == pytest.approx(-1.0, abs=1e-3)


def test_pulse_ratio_catches_a_factor_of_two():
    assert measure.pulse_ratio(TIME, pulse(0.2), EDGE, 0.1) == pytest.approx(2.0, abs=2e-3)


def test_pulse_window_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.pulse_ratio(TIME[:21000], pulse(0.1)[:21000], EDGE, 0.1)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settling_error_of_decaying_tail():
    time = np.linspace(0, 7e-3, 7001)
    out = 1.65 + 0.5 * np.exp(-time / 1e-3)
    expected = 0.5 * (np.exp(-5) - np.exp(-7))
    assert measure.settling_error(time, out, 5e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_error_sees_overshoot_of_either_sign():
    time = np.linspace(0, 7e-3, 7001)
    for sign in (+1, -1):
        out = 1.65 + sign * 0.02 * (time > 5.5e-3) * (time < 5.6e-3)
        assert measure.settling_error(time, out, 5e-3) == pytest.approx(0.02)


def test_settling_time_takes_the_slowest_signal_in_both_orders():
    time = np.linspace(0, 100e-6, 10001)
    fast = 1 - np.exp(-time / 5e-6)
    slow = 1 - np.exp(-time / 20e-6)
    targets, tolerances = {"a": 1.0, "b": 1.0}, {"a": 0.05, "b": 0.05}
    expected = -20e-6 * np.log(0.05)
    one = measure.settling_time(time, {"a": fast, "b": slow}, targets, tolerances)
    other = measure.settling_time(time, {"a": slow, "b": fast}, targets, tolerances)
    assert one == pytest.approx(expected, rel=1e-3)
    assert other == pytest.approx(expected, rel=1e-3)


def test_settling_time_interpolates_between_samples_from_either_side():
    time = np.array([0.0, 10e-6, 20e-6, 30e-6])
    for sign in (+1, -1):
        signal = 1.0 + sign * np.array([1.0, 0.5, 0.0, 0.0])
        assert measure.settling_time(time, {"a": signal}, {"a": 1.0}, {"a": 0.1}) == pytest.approx(18e-6, rel=1e-9)


def test_settling_time_on_sparse_solver_points_matches_a_fine_record():
    time = np.concatenate(([0.0], np.arange(3e-6, 200e-6, 8e-6)))
    rising = 1 - np.exp(-time / 20e-6)
    falling = 1 + 0.5 * np.exp(-time / 10e-6)
    targets, tolerances = {"a": 1.0, "b": 1.0}, {"a": 0.05, "b": 0.05}
    expected = -20e-6 * np.log(0.05)
    one = measure.settling_time(time, {"a": rising, "b": falling}, targets, tolerances)
    other = measure.settling_time(time, {"a": falling, "b": rising}, targets, tolerances)
    assert one == pytest.approx(expected, rel=5e-3)
    assert other == pytest.approx(expected, rel=5e-3)


def test_settling_time_of_dead_reference_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, {"a": np.zeros_like(time)}, {"a": 1.0}, {"a": 0.05})


def test_settling_time_names_must_agree():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.settling_time(time, {"a": time}, {"b": 1.0}, {"a": 0.1})


# -----------------------------------------------------------------------------
# Distortion and slope
# -----------------------------------------------------------------------------

def test_harmonic_distortion_of_known_sine():
    time = np.linspace(0, 1e-3, 20001)
    wave = np.sin(2 * np.pi * 20e3 * time) + 0.03 * np.sin(2 * np.pi * 40e3 * time) + 0.04 * np.cos(2 * np.pi * 60e3 * time)
    assert measure.harmonic_distortion(time, wave, 20e3, 0.5e-3, 10) == pytest.approx(5.0, rel=1e-3)


def test_harmonic_distortion_rejects_partial_periods():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(MeasureError):
        measure.harmonic_distortion(time, np.sin(time), 20e3, 0.5e-3, 2.5)


def test_slope_of_line():
    x = np.linspace(0, 1e-6, 101)
    assert measure.slope(x, 3e5 * x + 1.2, 0.5e-6) == pytest.approx(3e5)


def test_slope_of_a_chord_curve_on_a_coarse_sweep():
    # drop of a chain of 16 weak-inversion elements, -N UT ln(1 - I/Is)
    saturation, scale = 1.6e-6, 16 * 0.0257
    current = saturation * (1 - np.exp(-np.linspace(0, 1.0, 101) / scale))
    drop = -scale * np.log(1 - current / saturation)
    for at in (0.0, 1e-6):
        expected = scale / (saturation - at)
        assert measure.slope(current, drop, at) == pytest.approx(expected, rel=1e-4)
        assert measure.slope(current[::-1] * -1, drop[::-1], -at) == pytest.approx(-expected, rel=1e-4)


def test_slope_outside_the_data_fails():
    x = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.slope(x, 2 * x, 2e-6)


# -----------------------------------------------------------------------------
# Current DAC linearity
# -----------------------------------------------------------------------------

LSB = 3.25e-9


def dac_output(errors=None, codes=256, offset=0.0):
    """Ideal output in A with per-code errors in LSB."""
    levels = offset + LSB * np.arange(codes, dtype=float)
    for code, error in (errors or {}).items():
        levels[code] += error * LSB
    return levels


def test_dac_linearity_of_an_ideal_dac_with_offset():
    lsb, dnl, inl = measure.dac_linearity(dac_output(offset=2e-12))
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert dnl.size == 255 and inl.size == 256
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_dac_linearity_of_one_raised_code():
    lsb, dnl, inl = measure.dac_linearity(dac_output({128: 0.3}))
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert dnl[127] == pytest.approx(0.3, abs=1e-9)
    assert dnl[128] == pytest.approx(-0.3, abs=1e-9)
    assert inl[128] == pytest.approx(0.3, abs=1e-9)
    assert np.max(np.abs(np.delete(dnl, [127, 128]))) < 1e-9


def test_dac_linearity_takes_the_endpoint_line():
    # a raised last code tilts the line: LSB grows by 1/255 of an LSB
    lsb, dnl, inl = measure.dac_linearity(dac_output({255: 1.0}))
    assert lsb == pytest.approx(LSB * 256 / 255, rel=1e-12)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)
    assert inl[128] == pytest.approx(128 * 255 / 256 - 128, abs=1e-9)


def test_dac_linearity_of_a_missing_code():
    _, dnl, _ = measure.dac_linearity(dac_output({k: -1.0 for k in range(128, 256)} | {255: 0.0}))
    assert dnl[127] + 1 < 0.01


def test_dac_linearity_fails_on_a_falling_output():
    with pytest.raises(MeasureError, match="not above"):
        measure.dac_linearity(-dac_output())
    with pytest.raises(MeasureError):
        measure.dac_linearity(np.full(256, LSB))


@pytest.mark.parametrize("current", [[], [1e-9, 2e-9], [0.0, np.nan, 2e-9], "garbled", [[0.0, 1e-9], [2e-9, 3e-9]]])
def test_dac_linearity_fails_on_missing_or_garbled_input(current):
    with pytest.raises(MeasureError):
        measure.dac_linearity(current)
