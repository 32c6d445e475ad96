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
