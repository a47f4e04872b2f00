import math

import numpy as np
import pytest
from scipy import signal

from kaybiq import measure
from kaybiq.measure import MeasureError

F0 = 1e6
W0 = 2 * math.pi * F0


def lowpass(freq, f0=F0, q=1 / math.sqrt(2), gain=50e3):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


FREQ = np.logspace(4, 8, 401)


# F0 AT -90 DEGREES

def test_f0_of_ideal_lowpass():
    response = lowpass(FREQ)
    assert measure.f0_at_phase(FREQ, response.real, response.imag) == pytest.approx(F0, rel=2e-3)


def test_f0_follows_a_factor_of_two():
    response = lowpass(FREQ, f0=2 * F0)
    assert measure.f0_at_phase(FREQ, response.real, response.imag) == pytest.approx(2 * F0, rel=2e-3)


def test_f0_counts_a_delay_outside_the_loop():
    # 10 degrees of extra phase at 1 MHz pulls the -90 degree point down.
    response = lowpass(FREQ) * np.exp(-1j * math.radians(10) * FREQ / F0)
    assert measure.f0_at_phase(FREQ, response.real, response.imag) < 0.9 * F0


def test_f0_refuses_an_inverted_response():
    response = -lowpass(FREQ)
    with pytest.raises(MeasureError, match="sign"):
        measure.f0_at_phase(FREQ, response.real, response.imag)


def test_f0_refuses_a_sweep_that_stops_short():
    freq = np.logspace(3, 5, 50)
    response = lowpass(freq)
    with pytest.raises(MeasureError, match="never falls"):
        measure.f0_at_phase(freq, response.real, response.imag)


def test_f0_refuses_garbled_data():
    response = lowpass(FREQ)
    real = response.real.copy()
    real[5] = np.nan
    with pytest.raises(MeasureError):
        measure.f0_at_phase(FREQ, real, response.imag)
    with pytest.raises(MeasureError):
        measure.f0_at_phase(FREQ[:-1], response.real, response.imag)
    with pytest.raises(MeasureError):
        measure.f0_at_phase(FREQ[::-1], response.real, response.imag)


# LOOP GAIN

def two_pole_loop(freq, gain=100.0, first=1e4, second=5e6):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 9, 2001)
    loop = two_pole_loop(freq)
    margin, unity = measure.phase_margin(freq, loop.real, loop.imag)
    # Solve |T| = 1 directly for the reference.
    fine = np.logspace(5, 8, 200001)
    reference = two_pole_loop(fine)
    k = np.argmin(np.abs(np.abs(reference) - 1))
    assert unity == pytest.approx(fine[k], rel=5e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(reference[k])), abs=0.3)


def test_phase_margin_with_dominant_pole_under_the_sweep():
    # First pole at 100 Hz, so the loop starts near -84 degrees at 1 kHz.
    freq = np.logspace(3, 9, 2001)
    s = 2j * np.pi * freq
    loop = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 3e6)))
    margin, unity = measure.phase_margin(freq, loop.real, loop.imag)
    # |T| = 1 where f sqrt(1 + (f / 3 MHz)^2) = 1 MHz, at 0.9535 MHz.
    assert unity == pytest.approx(0.9535e6, rel=5e-3)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 3e6)), abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(2, 9, 400)
    loop = -two_pole_loop(freq)
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(freq, loop.real, loop.imag)


def three_pole_loop(freq, gain, pole=1e6):
    return gain / (1 + 1j * np.asarray(freq) / pole) ** 3


# Three equal poles turn the phase through -180 degrees at sqrt(3) times the pole, where |T| is gain / 8.
@pytest.mark.parametrize("gain, expected_db", [(4.0, 6.021), (2.0, 12.041), (16.0, -6.021)])
def test_gain_margin_of_three_pole_loop(gain, expected_db):
    freq = np.logspace(3, 9, 241)
    loop = three_pole_loop(freq, gain)
    margin, crossing = measure.gain_margin(freq, loop.real, loop.imag)
    assert margin == pytest.approx(expected_db, abs=0.02)
    assert crossing == pytest.approx(math.sqrt(3) * 1e6, rel=2e-3)


def test_gain_margin_refuses_positive_feedback():
    freq = np.logspace(3, 9, 241)
    loop = -three_pole_loop(freq, 4.0)
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.gain_margin(freq, loop.real, loop.imag)


def test_gain_margin_refuses_a_phase_that_never_reaches_minus_180():
    freq = np.logspace(2, 9, 400)
    loop = two_pole_loop(freq)
    with pytest.raises(MeasureError, match="-180"):
        measure.gain_margin(freq, loop.real, loop.imag)
    short = np.logspace(3, 6, 121)
    loop = three_pole_loop(short, 4.0)
    with pytest.raises(MeasureError, match="-180"):
        measure.gain_margin(short, loop.real, loop.imag)


def test_gain_margin_refuses_garbled_data():
    freq = np.logspace(3, 9, 241)
    loop = three_pole_loop(freq, 4.0)
    real = loop.real.copy()
    real[10] = np.nan
    with pytest.raises(MeasureError):
        measure.gain_margin(freq, real, loop.imag)
    with pytest.raises(MeasureError):
        measure.gain_margin(freq[:-1], loop.real, loop.imag)
    with pytest.raises(MeasureError):
        measure.gain_margin(freq[::-1], loop.real, loop.imag)
    with pytest.raises(MeasureError):
        measure.gain_margin([], [], [])


# 40 points a decade, as the benches sweep, so the peak falls between points.
@pytest.mark.parametrize("q", [2.0, 4.0])
def test_peaking_of_a_resonance(q):
    freq = np.logspace(4, 8, 161)
    response = lowpass(freq, q=q)
    ratio, at = measure.peaking(freq, response.real, response.imag)
    assert ratio == pytest.approx(q / math.sqrt(1 - 1 / (4 * q * q)), rel=2e-3)
    assert at == pytest.approx(F0 * math.sqrt(1 - 1 / (2 * q * q)), rel=5e-3)


def test_peaking_of_a_falling_response_is_one_at_the_first_point():
    freq = np.logspace(4, 8, 401)
    response = lowpass(freq)
    assert measure.peaking(freq, response.real, response.imag) == (pytest.approx(1.0), freq[0])


def test_peaking_refuses_garbled_data():
    freq = np.logspace(4, 8, 401)
    response = lowpass(freq, q=2.0)
    with pytest.raises(MeasureError):
        measure.peaking(freq[::-1], response.real, response.imag)
    with pytest.raises(MeasureError):
        measure.peaking(freq, np.zeros(freq.size), np.zeros(freq.size))
    imag = response.imag.copy()
    imag[3] = np.inf
    with pytest.raises(MeasureError):
        measure.peaking(freq, response.real, imag)


def test_loop_gain_from_both_injections():
    # A driver of gain A and output impedance Zo into a loop input of impedance Zi.
    freq = np.logspace(3, 9, 50)
    gain = two_pole_loop(freq, gain=300)
    z_out = 1e4 / (1 + 1j * freq / 1e7)
    z_in = 2e3 + 0j * freq
    ratio = z_out / z_in
    t_voltage = gain + ratio
    t_current = (1 + gain) / ratio
    expected = gain * z_in / (z_in + z_out)
    assert np.allclose(measure.loop_gain(t_voltage, t_current), expected, rtol=1e-9)


def test_loop_gain_refuses_unequal_runs():
    with pytest.raises(MeasureError):
        measure.loop_gain([1, 2], [1])


# DC

def test_dc_slope_of_50_kohm():
    current = np.linspace(0, 1.25e-6, 26)
    voltage = 0.003 + 50e3 * current
    assert measure.dc_slope(current, voltage, 0.25e-6, 1.25e-6) == pytest.approx(50e3, rel=1e-9)


def test_dc_slope_keeps_its_sign():
    current = np.linspace(0, 1.25e-6, 26)
    assert measure.dc_slope(current, -40e3 * current, 0.25e-6, 1.25e-6) == pytest.approx(-40e3)


def test_dc_slope_uses_only_the_range():
    current = np.linspace(0, 1.25e-6, 26)
    voltage = np.where(current < 0.25e-6, 0.0, 50e3 * (current - 0.25e-6))
    assert measure.dc_slope(current, voltage, 0.25e-6, 1.25e-6) == pytest.approx(50e3, rel=1e-9)


def test_dc_slope_needs_points():
    with pytest.raises(MeasureError):
        measure.dc_slope([0, 1e-6], [0, 0.05], 0.25e-6, 0.5e-6)


# WINDOW

def test_window_edges():
    level = np.linspace(0.15, 0.65, 51)
    gain = np.ones_like(level)
    gain[level < 0.25] -= (0.25 - level[level < 0.25]) * 1.0
    gain[level > 0.45] -= (level[level > 0.45] - 0.45) * 1.0
    low, high = measure.window(level, gain, 0.35, 0.02)
    assert low == pytest.approx(0.23, abs=1e-6)
    assert high == pytest.approx(0.47, abs=1e-6)


def test_window_refuses_an_edge_past_the_sweep():
    level = np.linspace(0.15, 0.65, 51)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.window(level, np.ones_like(level), 0.35)


# NOISE

def test_white_noise_integral():
    freq = np.logspace(2, 7, 101)
    density = np.full_like(freq, 1e-12)
    expected = 1e-12 * math.sqrt(1e6 - 1e3)
    assert measure.integrated_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_integral_scales_with_density():
    freq = np.logspace(2, 7, 101)
    assert measure.integrated_noise(freq, np.full_like(freq, 2e-12), 1e3, 1e6) == pytest.approx(
        2 * measure.integrated_noise(freq, np.full_like(freq, 1e-12), 1e3, 1e6))


def test_flicker_noise_integral():
    freq = np.logspace(2, 7, 201)
    density = 1e-9 / np.sqrt(freq)
    expected = 1e-9 * math.sqrt(math.log(1e3))
    assert measure.integrated_noise(freq, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_range_must_be_swept():
    freq = np.logspace(4, 7, 101)
    with pytest.raises(MeasureError):
        measure.integrated_noise(freq, np.full_like(freq, 1e-12), 1e3, 1e6)


# TIME DOMAIN

TAU = 100e-9


def exponential(start=1e-6, stop=5e-6, count=40001):
    time = np.linspace(0, stop, count)
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / TAU))
    return time, value


def test_settling_time_of_exponential():
    time, value = exponential()
    assert measure.settling_time(time, value, 1e-6, 0.01) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_time_waits_for_the_last_excursion():
    time = np.linspace(0, 10e-6, 100001)
    value = 1 - np.exp(-time / 1e-6) * np.cos(2 * math.pi * time / 2e-6)
    settle = measure.settling_time(time, value, 0.0, 0.01)
    after = time >= settle + 1e-9
    assert np.all(np.abs(value[after] - value[-1]) <= 0.0101)
    assert np.abs(value[np.searchsorted(time, settle) - 2] - value[-1]) > 0.0099


def test_settling_time_refuses_a_record_that_has_not_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.sin(time * 1e7) + 1, 0.0)


def test_rise_time_of_exponential():
    time, value = exponential()
    assert measure.rise_time(time, value, 1e-6) == pytest.approx(TAU * math.log(9), rel=1e-3)


def test_rise_time_of_butterworth_step_gives_the_ideal_constant():
    system = signal.lti([W0 ** 2], [1, math.sqrt(2) * W0, W0 ** 2])
    time = np.linspace(0, 5e-6, 50001)
    _, value = signal.step(system, T=time)
    rise = measure.rise_time(time, value, 0.0, final=1.0)
    assert rise * F0 == pytest.approx(measure.RISE_CONSTANT_IDEAL, rel=5e-3)
    assert measure.tester_f0(rise) == pytest.approx(F0, rel=5e-3)


def test_rise_time_refuses_a_falling_step():
    time, value = exponential()
    with pytest.raises(MeasureError, match="does not rise"):
        measure.rise_time(time, -value, 1e-6)


def test_repeated_time_points_are_dropped_but_backward_time_fails():
    time, value = exponential(count=4001)
    doubled_time = np.insert(time, 100, time[100])
    doubled_value = np.insert(value, 100, value[100])
    assert measure.rise_time(doubled_time, doubled_value, 1e-6) == pytest.approx(measure.rise_time(time, value, 1e-6))
    backwards = time.copy()
    backwards[200] = backwards[198]
    with pytest.raises(MeasureError, match="backwards"):
        measure.rise_time(backwards, value, 1e-6)


def test_sample_and_mean():
    time = np.linspace(0, 1e-6, 1001)
    value = time * 1e6
    assert measure.sample(time, value, 0.5e-6) == pytest.approx(0.5)
    assert measure.sample(time, value, 0.5e-6, 0.2e-6) == pytest.approx(0.4, rel=1e-3)
    assert measure.mean_between(time, value, 0.0, 1e-6) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.sample(time, value, 2e-6)


def test_percent_error_is_symmetric_in_sign():
    assert measure.percent_error(1.08, 1.0) == pytest.approx(8.0)
    assert measure.percent_error(0.92, 1.0) == pytest.approx(8.0)


# THD

def test_thd_of_one_percent_second_harmonic():
    frequency = 20e3
    time = np.linspace(0, 200e-6, 20001)
    value = np.sin(2 * math.pi * frequency * time) + 0.01 * np.sin(4 * math.pi * frequency * time)
    assert measure.thd_db(time, value, frequency, 10e-6, 3) == pytest.approx(-40.0, abs=0.05)


def test_thd_of_ten_percent_third_harmonic():
    frequency = 20e3
    time = np.linspace(0, 200e-6, 20001)
    value = 0.1 + np.sin(2 * math.pi * frequency * time) + 0.1 * np.sin(6 * math.pi * frequency * time + 1)
    assert measure.thd_db(time, value, frequency, 10e-6, 3) == pytest.approx(-20.0, abs=0.05)


def test_thd_refuses_periods_past_the_record():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        measure.thd_db(time, np.sin(time), 20e3, 10e-6, 3)


# WORST

def test_worst_in_both_orders():
    assert measure.worst([3.0, -7.0]) == -7.0
    assert measure.worst([-7.0, 3.0]) == -7.0
    assert measure.worst([2.0, 5.0], key=lambda x: x) == 5.0
    assert measure.worst([5.0, 2.0], key=lambda x: x) == 5.0


def test_worst_refuses_empty_or_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# CORNER FREQUENCY AND EXCURSION

@pytest.mark.parametrize("f0", [F0, 2 * F0])
def test_corner_frequency_of_butterworth(f0):
    response = lowpass(FREQ, f0=f0)
    assert measure.corner_frequency(FREQ, response.real, response.imag) == pytest.approx(f0, rel=3e-3)


def test_corner_frequency_of_a_peaked_response_lies_above_f0():
    response = lowpass(FREQ, q=1.5)
    assert measure.corner_frequency(FREQ, response.real, response.imag) > 1.4 * F0


def test_excursion_both_ways_from_reference():
    time = np.linspace(0, 10, 1001)
    value = 1.0 + np.where(time > 5, -0.3, 0.0) + np.where((time > 2) & (time < 3), 0.5, 0.0)
    assert measure.excursion(time, value, 1.0, 1.0) == pytest.approx((-0.3, 0.5))
    assert measure.excursion(time, value, 6.0, 1.0) == pytest.approx((-0.3, 0.0))
    with pytest.raises(MeasureError):
        measure.excursion(time, value, 11.0, 1.0)


# STEP RESPONSE FROM AC

def test_rise_constant_of_ideal_butterworth_from_ac():
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq / 1e6
    response = 50e3 / (s * s + math.sqrt(2) * s + 1)
    assert measure.rise_constant_from_ac(freq, response.real, response.imag) == pytest.approx(0.342, rel=5e-3)


def test_step_from_ac_of_single_pole():
    freq = np.logspace(2, 10, 801)
    tau = 1e-6
    response = 1 / (1 + 2j * np.pi * freq * tau)
    time = np.array([0.5e-6, 1e-6, 3e-6])
    step = measure.step_from_ac(freq, response.real, response.imag, time)
    assert step == pytest.approx(1 - np.exp(-time / tau), abs=2e-3)


def test_step_from_ac_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.step_from_ac([1e3, 1e4], [1, 1], [0, 0], [1e-6])


# OVERLOAD RECOVERY

def overload_case(tau=0.5e-6, sign=1.0):
    time = np.linspace(0, 20e-6, 4001)
    value = np.full_like(time, 0.0375)
    after = time >= 9e-6
    value[after] += sign * 0.2 * np.exp(-(time[after] - 9e-6) / tau)
    return time, value


def test_recovery_time_of_an_exponential_either_way():
    for sign in (1.0, -1.0):
        time, value = overload_case(sign=sign)
        assert measure.recovery_time(time, value, 9e-6, 0.0375, 1e-3) == pytest.approx(0.5e-6 * math.log(200), rel=2e-3)
    time, value = overload_case(tau=1e-6)
    assert measure.recovery_time(time, value, 9e-6, 0.0375, 1e-3) == pytest.approx(1e-6 * math.log(200), rel=2e-3)


def test_recovery_time_fails_on_a_signal_that_never_comes_back():
    time, value = overload_case(tau=1e-3)
    with pytest.raises(MeasureError, match="not come back"):
        measure.recovery_time(time, value, 9e-6, 0.0375, 1e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.recovery_time(time, value, 30e-6, 0.0375, 1e-3)


def test_peak_between_takes_the_window_only():
    time, value = overload_case()
    assert measure.peak_between(time, value, 9e-6, 12e-6) == pytest.approx(0.2375, rel=1e-3)
    assert measure.peak_between(time, value, 0.0, 8e-6) == pytest.approx(0.0375)
    with pytest.raises(MeasureError):
        measure.peak_between(time, value, 15e-6, 25e-6)
