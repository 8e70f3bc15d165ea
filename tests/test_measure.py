import math

import numpy as np
import pytest
import skrf

from qtank import measure

F0 = 2.4003e9
BOLTZMANN = 1.380649e-23


def resonator(freq, f0, q, gain=4.0, constant=0.0):
    """Band-pass K s / (s^2 + s w0/Q + w0^2) with peak gain at w0; a negative q grows."""
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return gain * s * w0 / abs(q) / (s * s + s * w0 / q + w0 * w0) + constant


def sweep(start=2.0e9, stop=2.8e9, points=801):
    return skrf.Frequency(start, stop, points, unit="Hz").f


def jittered_time(stop, step_min=10e-12, step_max=20e-12, seed=1):
    """Non-uniform time points like a transient run, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(stop / step_min) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


# gain_at

def test_gain_at_resonator_peak():
    freq = sweep()
    gain = measure.gain_at(freq, resonator(freq, F0, 20), F0)
    assert gain == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_gain_at_interpolates_against_log_frequency():
    freq = np.array([1e9, 1e10])
    h = freq / 1e9
    assert measure.gain_at(freq, h, math.sqrt(1e19)) == pytest.approx(10.0, abs=1e-9)


def test_gain_at_accepts_skrf_frequency():
    frequency = skrf.Frequency(2.0, 2.8, 801, unit="GHz")
    h = resonator(frequency.f, F0, 20)
    assert measure.gain_at(frequency, h, 2.3e9) == pytest.approx(measure.gain_at(frequency.f, h, 2.3e9))


def test_gain_at_outside_sweep():
    freq = sweep()
    with pytest.raises(ValueError, match="outside"):
        measure.gain_at(freq, resonator(freq, F0, 20), 2.9e9)


# peak_and_bandwidth

def test_peak_and_bandwidth_of_resonator():
    freq = sweep()
    q = 20
    peak = measure.peak_and_bandwidth(freq, resonator(freq, F0, q))
    root = math.sqrt(1 + 1 / (4 * q * q))
    assert peak.frequency == pytest.approx(F0, rel=1e-4)
    assert peak.gain_db == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert peak.bandwidth == pytest.approx(F0 / q, rel=2e-3)
    assert peak.lower == pytest.approx(F0 * (root - 1 / (2 * q)), rel=1e-4)
    assert peak.upper == pytest.approx(F0 * (root + 1 / (2 * q)), rel=1e-4)


def test_bandwidth_lower_edge_outside_sweep():
    freq = sweep(2.35e9, 2.8e9, 451)
    with pytest.raises(ValueError, match="lower"):
        measure.peak_and_bandwidth(freq, resonator(freq, F0, 20))


def test_bandwidth_upper_edge_outside_sweep():
    freq = sweep(2.0e9, 2.45e9, 451)
    with pytest.raises(ValueError, match="upper"):
        measure.peak_and_bandwidth(freq, resonator(freq, F0, 20))


def test_peak_at_sweep_edge():
    freq = sweep(2.41e9, 2.8e9, 391)
    with pytest.raises(ValueError, match="edge"):
        measure.peak_and_bandwidth(freq, resonator(freq, F0, 20))


# peak alone

def test_peak_of_resonator():
    freq = sweep()
    resonance = measure.peak(freq, resonator(freq, F0, 20))
    assert resonance.frequency == pytest.approx(F0, rel=1e-4)
    assert resonance.gain_db == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_peak_of_lossy_tank_whose_half_power_points_are_off_the_sweep():
    freq = sweep()
    h = resonator(freq, 2.3e9, 2, gain=0.5)
    with pytest.raises(ValueError, match="crossing"):
        measure.peak_and_bandwidth(freq, h)
    resonance = measure.peak(freq, h)
    assert resonance.frequency == pytest.approx(2.3e9, rel=1e-3)
    assert resonance.gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_peak_picks_the_higher_of_two_resonances_in_both_orders():
    freq = sweep()
    low, high = resonator(freq, 2.2e9, 30, gain=2.0), resonator(freq, 2.6e9, 30, gain=3.0)
    assert measure.peak(freq, low + high).frequency == pytest.approx(2.6e9, rel=2e-3)
    low, high = resonator(freq, 2.2e9, 30, gain=3.0), resonator(freq, 2.6e9, 30, gain=2.0)
    assert measure.peak(freq, low + high).frequency == pytest.approx(2.2e9, rel=2e-3)


def test_peak_at_sweep_edge_raises():
    freq = sweep(2.5e9, 2.8e9)
    with pytest.raises(ValueError, match="edge"):
        measure.peak(freq, resonator(freq, F0, 20))


# pole_fit

@pytest.mark.parametrize("q", [20, -20, 2000, -2000])
def test_pole_fit_damping_and_sign(q):
    freq = sweep()
    fit = measure.pole_fit(freq, resonator(freq, F0, q))
    assert fit.f0 == pytest.approx(F0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-4)
    assert fit.sigma == pytest.approx(2 * math.pi * F0 / (2 * q), rel=1e-4)


def test_pole_fit_with_constant_and_extra_pole():
    freq = sweep()
    s = 2j * np.pi * freq
    h = resonator(freq, F0, 50, constant=0.3) / (1 + s / (2 * np.pi * 20e9))
    fit = measure.pole_fit(freq, h)
    assert fit.f0 == pytest.approx(F0, rel=1e-3)
    assert fit.q == pytest.approx(50, rel=1e-2)


def test_growing_and_damped_poles_share_magnitude():
    freq = sweep()
    damped = resonator(freq, F0, 30)
    growing = resonator(freq, F0, -30)
    np.testing.assert_allclose(np.abs(damped), np.abs(growing), rtol=1e-9)
    assert measure.pole_fit(freq, damped).sigma > 0
    assert measure.pole_fit(freq, growing).sigma < 0


def test_pole_fit_rejects_poor_fit():
    freq = sweep()
    h = resonator(freq, 2.3e9, 40) + resonator(freq, 2.5e9, 40)
    with pytest.raises(ValueError, match="residual"):
        measure.pole_fit(freq, h)


def test_pole_fit_needs_points_near_peak():
    freq = sweep(2.0e9, 2.8e9, 9)
    with pytest.raises(ValueError, match="points"):
        measure.pole_fit(freq, resonator(freq, F0, 20))


# zero_crossing

def test_zero_crossing_interpolates():
    codes = np.arange(32)
    dampings = 2e7 * (12.3 - codes)
    assert measure.zero_crossing(codes, dampings) == pytest.approx(12.3, abs=1e-9)


def test_zero_crossing_from_fitted_poles():
    freq = sweep()
    codes = np.arange(8)
    dampings = [measure.pole_fit(freq, resonator(freq, F0, q)).sigma
                for q in [20, 40, 80, 400, -400, -80, -40, -20]]
    assert measure.zero_crossing(codes, dampings) == pytest.approx(3.5, abs=1e-6)


def test_zero_crossing_exact_zero_and_first_of_two():
    assert measure.zero_crossing([0, 1, 2, 3, 4, 5], [2, 1, 0, -1, 1, -1]) == 2.0


def test_zero_crossing_needs_positive_to_negative():
    with pytest.raises(ValueError, match="never"):
        measure.zero_crossing([0, 1, 2, 3], [-2, -1, 1, 2])
    with pytest.raises(ValueError, match="never"):
        measure.zero_crossing([0, 1, 2, 3], [3, 2, 1, 0.5])


def test_zero_crossing_unsorted_codes():
    with pytest.raises(ValueError, match="increasing"):
        measure.zero_crossing([0, 2, 1, 3], [2, 1, -1, -2])


# ringdown_residual

def test_ringdown_residual_window():
    t = jittered_time(400e-9)
    v = 5e-3 * np.exp(-t / 20e-9) * np.sin(2 * np.pi * 2.4e9 * t)
    v[np.argmin(np.abs(t - 250e-9))] = -0.8e-3
    residual = measure.ringdown_residual(t, v, 150e-9, 350e-9)
    assert residual == pytest.approx(0.8e-3, rel=1e-9)


def test_ringdown_residual_excludes_outside():
    t = jittered_time(400e-9)
    v = np.where(t < 100e-9, 5e-3, 1e-4) * np.sin(2 * np.pi * 2.4e9 * t)
    assert measure.ringdown_residual(t, v, 150e-9, 350e-9) == pytest.approx(1e-4, rel=1e-3)


def test_ringdown_residual_bad_window():
    t = jittered_time(400e-9)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(ValueError, match="follow"):
        measure.ringdown_residual(t, v, 350e-9, 150e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.ringdown_residual(t, v, 150e-9, 450e-9)
    with pytest.raises(ValueError, match="fewer"):
        measure.ringdown_residual(t, v, 150e-9, 150.001e-9)


# sustained_oscillation

def test_steady_oscillation_is_sustained():
    t = jittered_time(200e-9)
    v = 1e-3 * np.sin(2 * np.pi * 2.45e9 * t)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)
    assert result.sustained
    assert result.start_amplitude == pytest.approx(1e-3, rel=0.02)
    assert result.end_amplitude == pytest.approx(1e-3, rel=0.02)


def test_growing_oscillation_is_sustained():
    t = jittered_time(200e-9)
    v = 1e-4 * np.exp(t / 100e-9) * np.sin(2 * np.pi * 2.4e9 * t)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)
    assert result.sustained
    span = 8 / 2.4e9
    growth = math.exp((200e-9 - span) / 100e-9)
    assert result.end_amplitude / result.start_amplitude == pytest.approx(growth, rel=0.02)


def test_oscillation_growing_through_floor_is_sustained():
    t = jittered_time(200e-9)
    v = 2e-5 * np.exp(t / 40e-9) * np.sin(2 * np.pi * 2.4e9 * t)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)
    assert result.start_amplitude < 1e-4 < result.end_amplitude
    assert result.sustained


def test_decaying_oscillation_is_not_sustained():
    t = jittered_time(200e-9)
    v = 1e-3 * np.exp(-t / 1e-6) * np.sin(2 * np.pi * 2.4e9 * t)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)
    assert not result.sustained
    assert result.end_amplitude < result.start_amplitude


def test_oscillation_below_floor_is_not_sustained():
    t = jittered_time(200e-9)
    v = 5e-5 * np.sin(2 * np.pi * 2.4e9 * t)
    assert not measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4).sustained


def test_slow_tone_is_not_an_oscillation_near_f0():
    t = jittered_time(200e-9)
    v = 1e-2 * np.sin(2 * np.pi * 50e6 * t)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)
    assert not result.sustained
    assert result.end_amplitude < 1e-4


def test_oscillation_window_too_short():
    t = jittered_time(200e-9)
    v = 1e-3 * np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(ValueError, match="shorter"):
        measure.sustained_oscillation(t, v, 0, 5e-9, 2.4e9, 1e-4)


def test_oscillation_coarse_steps():
    t = np.linspace(0, 200e-9, 2001)
    v = 1e-3 * np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(ValueError, match="coarse"):
        measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 1e-4)


def test_oscillation_at_six_steps_a_period_keeps_its_amplitude():
    t = np.linspace(0, 200e-9, 4001)
    v = 30e-3 * np.sin(2 * np.pi * 2.4e9 * t + 0.3)
    with pytest.raises(ValueError, match="coarse"):
        measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 20e-3)
    result = measure.sustained_oscillation(t, v, 0, 200e-9, 2.4e9, 20e-3, step_fraction=1 / 6)
    assert result.sustained
    assert result.end_amplitude == pytest.approx(30e-3, rel=0.01)


# sidebands_dbc

def carrier_with_sidebands(lower, upper, stop=400e-9):
    t = jittered_time(stop)
    v = (8.94e-3 * np.cos(2 * np.pi * 2.4e9 * t)
         + 8.94e-3 * lower * np.cos(2 * np.pi * 2.39e9 * t + 0.7)
         + 8.94e-3 * upper * np.cos(2 * np.pi * 2.41e9 * t - 1.1))
    return t, v


def test_sidebands_upper_larger():
    t, v = carrier_with_sidebands(0.01, 0.03)
    assert measure.sidebands_dbc(t, v, 2.4e9, 10e6) == pytest.approx(20 * math.log10(0.03), abs=0.05)


def test_sidebands_lower_larger():
    t, v = carrier_with_sidebands(0.03, 0.01)
    assert measure.sidebands_dbc(t, v, 2.4e9, 10e6) == pytest.approx(20 * math.log10(0.03), abs=0.05)


def test_sidebands_in_a_window():
    t, v = carrier_with_sidebands(0.002, 0.005, stop=600e-9)
    dbc = measure.sidebands_dbc(t, v, 2.4e9, 10e6, t_start=150e-9, t_stop=550e-9)
    assert dbc == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_sidebands_partial_periods_raise():
    t, v = carrier_with_sidebands(0.01, 0.03, stop=401.3e-9)
    with pytest.raises(ValueError, match="whole"):
        measure.sidebands_dbc(t, v, 2.4e9, 10e6)


def test_sidebands_offset_period_checked():
    t, v = carrier_with_sidebands(0.01, 0.03, stop=450e-9)
    with pytest.raises(ValueError, match="of 1e\\+07 Hz"):
        measure.sidebands_dbc(t, v, 2.4e9, 10e6)


# two-tone test

def two_tone_output(amplitude, a1=4.0, a3=40.0, stop=200e-9):
    t = jittered_time(stop)
    x = amplitude * (np.cos(2 * np.pi * 2.395e9 * t) + np.cos(2 * np.pi * 2.405e9 * t + 0.3))
    return t, a1 * x - a3 * x ** 3


def test_tone_powers_in_dbm():
    t = jittered_time(200e-9)
    v = 0.1 * np.cos(2 * np.pi * 2.395e9 * t) + 0.01 * np.cos(2 * np.pi * 2.415e9 * t)
    powers = measure.tone_powers(t, v, [2.395e9, 2.415e9], 100.0)
    np.testing.assert_allclose(powers, [10 * math.log10(0.1 ** 2 / 200 / 1e-3),
                                        10 * math.log10(0.01 ** 2 / 200 / 1e-3)], atol=0.05)


def test_iip3_from_cubic_stage():
    a1, a3, r_source = 4.0, 40.0, 100.0
    expected = 10 * math.log10(4 * a1 / (3 * a3) / (2 * r_source) / 1e-3)
    p_in, fund, im3 = [], [], []
    for amplitude in [10e-3, 20e-3, 40e-3]:
        t, v = two_tone_output(amplitude, a1, a3)
        powers = measure.tone_powers(t, v, [2.395e9, 2.385e9, 2.415e9], 100.0)
        p_in.append(10 * math.log10(amplitude ** 2 / (2 * r_source) / 1e-3))
        fund.append(powers[0])
        im3.append(max(powers[1], powers[2]))
    assert measure.iip3_dbm(p_in, fund, im3) == pytest.approx(expected, abs=0.2)


def test_iip3_slope_formula():
    p_in = np.array([-40.0, -35.0, -30.0])
    fund = p_in + 12
    im3 = 3 * p_in + 42
    assert measure.iip3_dbm(p_in, fund, im3) == pytest.approx(-15.0, abs=1e-9)
    assert measure.iip3_dbm(-40.0, -28.0, -78.0) == pytest.approx(-15.0, abs=1e-9)


def test_iip3_outside_linear_region():
    p_in = np.array([-30.0, -20.0, -10.0])
    with pytest.raises(ValueError, match="fundamental"):
        measure.iip3_dbm(p_in, [-18.0, -9.0, -4.0], [-68.0, -38.0, -8.5])
    with pytest.raises(ValueError, match="IM3"):
        measure.iip3_dbm(p_in, p_in + 12, [-70.0, -55.0, -40.0])


def test_iip3_needs_im3_above_the_floor():
    p_in = np.array([-40.0, -35.0])
    fund = p_in + 12
    im3 = 3 * p_in + 42
    assert measure.iip3_dbm(p_in, fund, im3, floor_dbm=[-110.0, -110.0]) == pytest.approx(-15.0, abs=1e-9)
    with pytest.raises(ValueError, match="floor"):
        measure.iip3_dbm(p_in, fund, im3, floor_dbm=[-90.0, -110.0])
    with pytest.raises(ValueError, match="points"):
        measure.iip3_dbm(p_in, fund, im3, floor_dbm=[-110.0])


def test_slopes():
    assert measure.slopes([-40.0, -35.0, -25.0], [-78.0, -63.0, -38.0]) == pytest.approx([3.0, 2.5])
    assert measure.slopes([-35.0, -30.0], [-20.0, -25.0]) == pytest.approx([-1.0])
    with pytest.raises(ValueError, match="increasing"):
        measure.slopes([-30.0, -35.0], [-20.0, -25.0])
    with pytest.raises(ValueError, match="points"):
        measure.slopes([-35.0, -30.0], [-20.0])


def test_iip3_bad_input():
    with pytest.raises(ValueError, match="points"):
        measure.iip3_dbm([-40.0, -35.0], [-28.0], [-78.0, -63.0])
    with pytest.raises(ValueError, match="below"):
        measure.iip3_dbm(-40.0, -28.0, -20.0)
    with pytest.raises(ValueError, match="empty"):
        measure.iip3_dbm([], [], [])


# noise_figure_db

def test_noise_figure_known_value():
    r_source, gain, temp = 100.0, 3.0 - 2.0j, 290.0
    factor = 10 ** 0.6
    onoise = math.sqrt(factor * 4 * BOLTZMANN * temp * r_source * abs(gain) ** 2)
    assert measure.noise_figure_db(onoise, gain, r_source) == pytest.approx(6.0, abs=1e-6)
    assert measure.noise_figure_db(onoise, gain, r_source, temp_k=2 * temp) == pytest.approx(
        6.0 - 10 * math.log10(2), abs=1e-6)


def test_noise_figure_below_source_noise_raises():
    onoise = math.sqrt(4 * BOLTZMANN * 290 * 100) * 2.0
    with pytest.raises(ValueError, match="below 1"):
        measure.noise_figure_db(onoise, 4.0, 100.0)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 4.0, 100.0),
    (1e-9, 0.0, 100.0),
    (1e-9, 4.0, -100.0),
    (None, 4.0, 100.0),
])
def test_noise_figure_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.noise_figure_db(*arguments)


# power_mw

def test_power_average_with_pulses():
    t = jittered_time(400e-9, 5e-12, 15e-12)
    phase = np.mod(t, 20e-9)
    pulse = np.interp(phase, [0, 1e-9, 1.1e-9, 2.0e-9, 2.1e-9, 20e-9], [0, 0, 4e-3, 4e-3, 0, 0])
    current = 5e-3 + pulse
    power = measure.power_mw(t, current, 1.2, 100e-9, 300e-9)
    assert power == pytest.approx(1.2 * (5e-3 + 4e-3 * 1e-9 / 20e-9) * 1e3, rel=2e-3)


def test_power_with_supply_waveform():
    t = jittered_time(100e-9)
    voltage = 1.2 + 0.01 * np.sin(2 * np.pi * 10e6 * t)
    current = 5e-3 * voltage / 1.2
    expected = (1.2 ** 2 + 0.01 ** 2 / 2) * 5e-3 / 1.2 * 1e3
    assert measure.power_mw(t, current, voltage, 0, 100e-9) == pytest.approx(expected, rel=1e-4)


def test_power_from_branch_current_sign_raises():
    t = jittered_time(100e-9)
    with pytest.raises(ValueError, match="negative"):
        measure.power_mw(t, np.full(t.size, -5e-3), 1.2, 0, 100e-9)


# shared input checks

@pytest.mark.parametrize("call", [
    lambda t, v: measure.ringdown_residual(t, v, 1e-9, 5e-9),
    lambda t, v: measure.power_mw(t, v, 1.2, 1e-9, 5e-9),
    lambda t, v: measure.sidebands_dbc(t, v, 2.4e9, 10e6),
])
@pytest.mark.parametrize("case, message", [
    ("empty", "empty"),
    ("nan", "NaN"),
    ("backwards", "increasing"),
    ("length", "points"),
])
def test_transient_input_checks(call, case, message):
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v[500] = np.nan
    elif case == "backwards":
        t[500], t[501] = t[501], t[500]
    elif case == "length":
        v = v[:-1]
    with pytest.raises(ValueError, match=message):
        call(t, v)


@pytest.mark.parametrize("call", [
    lambda f, h: measure.gain_at(f, h, 2.4e9),
    lambda f, h: measure.peak_and_bandwidth(f, h),
    lambda f, h: measure.peak(f, h),
    lambda f, h: measure.pole_fit(f, h),
])
@pytest.mark.parametrize("case, message", [
    ("empty", "empty"),
    ("nan", "NaN"),
    ("backwards", "increasing"),
    ("length", "points"),
    ("garbled", "numeric"),
])
def test_ac_input_checks(call, case, message):
    freq = sweep()
    h = resonator(freq, F0, 20)
    if case == "empty":
        freq, h = np.array([]), np.array([])
    elif case == "nan":
        h[400] = np.nan
    elif case == "backwards":
        freq[400], freq[401] = freq[401], freq[400]
    elif case == "length":
        h = h[:-1]
    elif case == "garbled":
        h = ["1+2j", "x"] * 400 + ["3"]
    with pytest.raises(ValueError, match=message):
        call(freq, h)


def parallel_tank(freq, conductance, capacitance=2.75e-12, inductance=1.6e-9):
    omega = 2 * np.pi * freq
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_resonance_conductance_reads_sign_and_value():
    freq = np.linspace(2.0e9, 2.8e9, 401)
    f0 = 1 / (2 * np.pi * np.sqrt(1.6e-9 * 2.75e-12))
    for conductance in (2e-3, -0.5e-3):
        frequency, found = measure.resonance_conductance(freq, parallel_tank(freq, conductance))
        assert found == pytest.approx(conductance, rel=1e-3)
        assert frequency == pytest.approx(f0, rel=1e-4)


def test_resonance_conductance_needs_a_crossing():
    freq = np.linspace(2.6e9, 2.8e9, 101)
    with pytest.raises(ValueError):
        measure.resonance_conductance(freq, parallel_tank(freq, 1e-3))


def test_resonance_conductance_reads_the_dominant_of_two():
    freq = np.linspace(2.0e9, 2.8e9, 1601)
    low = dict(capacitance=2.9e-12)
    high = dict(capacitance=2.5e-12)
    for strong, weak in ((low, high), (high, low)):
        z = parallel_tank(freq, 0.2e-3, **strong) + parallel_tank(freq, 5e-3, **weak)
        f_strong = 1 / (2 * np.pi * np.sqrt(1.6e-9 * strong["capacitance"]))
        frequency, found = measure.resonance_conductance(freq, z)
        assert frequency == pytest.approx(f_strong, rel=0.01)
        assert found == pytest.approx(0.2e-3, rel=0.2)
