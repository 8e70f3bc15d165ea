import math
from typing import NamedTuple

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
HALF_POWER_DB = 10 * math.log10(2)

# largest transient step allowed, as a fraction of the shortest period read
STEP_FRACTION = 0.1


class Peak(NamedTuple):
    frequency: float
    gain_db: float
    bandwidth: float
    lower: float
    upper: float


class Resonance(NamedTuple):
    frequency: float
    gain_db: float


class PoleFit(NamedTuple):
    f0: float
    q: float
    sigma: float
    residual: float


class Oscillation(NamedTuple):
    sustained: bool
    start_amplitude: float
    end_amplitude: float


def gain_at(freq, h, f0):
    """|h| in dB at f0, interpolated linearly in dB against log frequency."""
    freq, h = _response(freq, h)
    f0 = _scalar(f0, "f0", positive=True)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 = {f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    gain = skrf.mathFunctions.complex_2_db(h)
    return float(np.interp(math.log10(f0), np.log10(freq), gain))


def peak(freq, h):
    """Peak frequency and peak gain in dB, refined by a parabola through the
    three highest samples against log frequency. Raises when the highest
    sample is at either end of the sweep."""
    freq, h = _response(freq, h)
    if freq.size < 3:
        raise ValueError("need at least 3 frequency points")
    gain = skrf.mathFunctions.complex_2_db(h)
    log_freq = np.log10(freq)

    top = int(np.argmax(gain))
    if top == 0 or top == freq.size - 1:
        raise ValueError(f"peak at the sweep edge ({freq[top]:g} Hz)")

    # parabolic vertex
    x = log_freq[top - 1:top + 2] - log_freq[top]
    y = gain[top - 1:top + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a < 0:
        x_peak = float(np.clip(-b / (2 * a), x[0], x[2]))
        peak_db = float(c - b * b / (4 * a))
    else:
        x_peak, peak_db = 0.0, float(gain[top])
    return Resonance(float(10 ** (x_peak + log_freq[top])), peak_db)


def peak_and_bandwidth(freq, h):
    """Peak frequency, peak gain in dB and the half-power (-3.01 dB) bandwidth.

    The peak is that of peak(), and each crossing is interpolated linearly in
    dB against log frequency. Raises when a crossing lies outside the sweep.
    """
    resonance = peak(freq, h)
    freq, h = _response(freq, h)
    gain = skrf.mathFunctions.complex_2_db(h)
    log_freq = np.log10(freq)
    top = int(np.argmax(gain))
    peak_db = resonance.gain_db
    level = peak_db - HALF_POWER_DB

    # lower crossing
    below = np.nonzero(gain[:top] < level)[0]
    if below.size == 0:
        raise ValueError("lower -3 dB crossing lies below the sweep")
    index = below[-1]
    lower = _crossing(log_freq, gain, index, level)

    # upper crossing
    below = np.nonzero(gain[top + 1:] < level)[0]
    if below.size == 0:
        raise ValueError("upper -3 dB crossing lies above the sweep")
    index = top + below[0]
    upper = _crossing(log_freq, gain, index, level)

    return Peak(resonance.frequency, peak_db, upper - lower, lower, upper)


def pole_fit(freq, h, span=0.1, max_residual=0.05, iterations=30):
    """Fit a biquad (b2 s^2 + b1 s + b0) / (s^2 + s w0/Q + w0^2) to h within +-span of its peak.

    The fit is made to the complex response, so the sign of the damping
    sigma = w0/(2Q) (1/s) follows the phase slope through the resonance: a
    growing pole gives a negative sigma and a negative Q. Raises when the
    relative fit residual exceeds max_residual.
    """
    freq, h = _response(freq, h)
    span = _scalar(span, "span", positive=True)

    top = int(np.argmax(np.abs(h)))
    f_peak = freq[top]
    inside = np.abs(freq - f_peak) <= span * f_peak
    if np.count_nonzero(inside) < 6:
        raise ValueError(f"only {np.count_nonzero(inside)} points within +-{span:g} of the peak")
    s = 1j * freq[inside] / f_peak
    data = h[inside] / np.max(np.abs(h[inside]))

    # Sanathanan-Koerner iteration on the linearised equations
    weight = np.ones(s.size)
    previous = None
    for _ in range(iterations):
        columns = np.stack([data * s, data, -s * s, -s, -np.ones_like(s)], axis=1)
        columns *= weight[:, None]
        target = -data * s * s * weight
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
        a1, a0 = solution[:2]
        denominator = s * s + a1 * s + a0
        weight = 1 / np.maximum(np.abs(denominator), 1e-300)
        weight /= weight.max()
        if previous is not None and np.allclose(solution, previous, rtol=1e-12, atol=1e-15):
            break
        previous = solution

    b2, b1, b0 = solution[2:]
    model = (b2 * s * s + b1 * s + b0) / denominator
    residual = float(np.linalg.norm(model - data) / np.linalg.norm(data))
    if residual > max_residual:
        raise ValueError(f"pole fit residual {residual:.3g} exceeds {max_residual:g}")
    if a0 <= 0:
        raise ValueError("fit found no resonance")

    f0 = float(math.sqrt(a0) * f_peak)
    if not freq[inside][0] <= f0 <= freq[inside][-1]:
        raise ValueError(f"fitted pole at {f0:g} Hz lies outside the fitted band")
    w0 = 2 * math.pi * f0
    sigma = float(a1 * math.pi * f_peak)
    q = w0 / (2 * sigma) if sigma != 0 else math.inf
    return PoleFit(f0, float(q), sigma, residual)


def resonance_conductance(freq, z):
    """Net conductance Re(1/z) of a parallel resonator at the frequency where
    its susceptance crosses zero going up, interpolated linearly. Negative
    means a growing pole. Where two resonances show, the one nearer the
    peak of |z| is read."""
    freq, z = _response(freq, z)
    admittance = 1 / z
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError("the susceptance does not cross zero within the sweep")
    peak = int(np.argmax(np.abs(z)))
    index = rising[int(np.argmin(np.abs(rising - peak)))]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    conductance = admittance.real[index] + fraction * (admittance.real[index + 1] - admittance.real[index])
    frequency = freq[index] + fraction * (freq[index + 1] - freq[index])
    return float(frequency), float(conductance)


def zero_crossing(codes, dampings):
    """Code at which the damping first goes from positive to zero or negative, interpolated linearly."""
    codes = _axis(codes, "codes")
    dampings = _real_array(dampings, "dampings")
    _same_length(codes, dampings, "codes", "dampings")
    for index in range(codes.size - 1):
        here, after = dampings[index], dampings[index + 1]
        if here > 0 and after <= 0:
            step = codes[index + 1] - codes[index]
            return float(codes[index] + step * here / (here - after))
    raise ValueError("damping never goes from positive to negative")


def ringdown_residual(t, v, t_start, t_stop):
    """Peak |v| between t_start and t_stop."""
    t, v = _signal(t, v)
    _, window = _window(t, v, t_start, t_stop)
    return float(np.max(np.abs(window)))


def sustained_oscillation(t, v, t_start, t_stop, f0, min_amplitude,
                          periods=8, tolerance=0.05, band=0.2, step_fraction=STEP_FRACTION):
    """Whether v holds an oscillation within +-band of f0 that neither dies nor stays below the floor.

    The amplitude is that of the largest sine fitted over the first and over
    the last few periods (periods) of the window, after removing offset and
    slope. The end amplitude
    must reach min_amplitude and at least (1 - tolerance) of the start, so
    that a steady limit cycle with a little numerical jitter still counts.
    The largest transient step allowed is step_fraction of a period at the
    top of the band.
    """
    t, v = _signal(t, v)
    f0 = _scalar(f0, "f0", positive=True)
    min_amplitude = _scalar(min_amplitude, "min_amplitude", positive=True)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    length = periods / f0
    if t_stop - t_start < 2 * length:
        raise ValueError(f"window of {t_stop - t_start:g} s is shorter than 2 x {periods} periods")

    start = _sine_amplitude(t, v, t_start, t_start + length, f0, band, step_fraction)
    end = _sine_amplitude(t, v, t_stop - length, t_stop, f0, band, step_fraction)
    sustained = end >= min_amplitude and end >= (1 - tolerance) * start
    return Oscillation(bool(sustained), float(start), float(end))


def sidebands_dbc(t, v, f_carrier, f_offset, t_start=None, t_stop=None):
    """Larger of the sidebands at f_carrier +- f_offset in dBc.

    The window (the whole record unless given) is resampled uniformly and
    transformed without a taper, so it must hold whole periods of both tones.
    """
    f_carrier = _scalar(f_carrier, "f_carrier", positive=True)
    f_offset = _scalar(f_offset, "f_offset", positive=True)
    if f_offset >= f_carrier:
        raise ValueError("f_offset must be below f_carrier")
    freqs = [f_carrier - f_offset, f_carrier, f_carrier + f_offset]
    lower, carrier, upper = _tone_amplitudes(t, v, freqs, t_start, t_stop, check=[f_offset])
    if carrier <= 0:
        raise ValueError("no carrier in the window")
    worst = max(lower, upper)
    if worst == 0:
        return -math.inf
    return 20 * math.log10(worst / carrier)


def tone_powers(t, v, freqs, r_load, t_start=None, t_stop=None):
    """Power in dBm into r_load of each tone in freqs, read as sidebands_dbc reads its tones."""
    r_load = _scalar(r_load, "r_load", positive=True)
    amplitudes = _tone_amplitudes(t, v, freqs, t_start, t_stop)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(amplitudes ** 2 / (2 * r_load) / 1e-3)


def iip3_dbm(p_in_dbm, fund_dbm, im3_dbm, fund_slope_tolerance=0.1, im3_slope_tolerance=0.3,
             floor_dbm=None, floor_margin_db=20.0):
    """Input IP3 in dBm by the slope method, averaged over the input levels given (per tone).

    With more than one level, the levels must lie in the linear region: the
    fundamental must rise 1 dB/dB and IM3 3 dB/dB, within the tolerances.
    With floor_dbm (the numerical floor at each level), IM3 must stand at
    least floor_margin_db above it.
    """
    p_in = _real_array(np.atleast_1d(p_in_dbm), "p_in_dbm")
    fund = _real_array(np.atleast_1d(fund_dbm), "fund_dbm")
    im3 = _real_array(np.atleast_1d(im3_dbm), "im3_dbm")
    _same_length(p_in, fund, "p_in_dbm", "fund_dbm")
    _same_length(p_in, im3, "p_in_dbm", "im3_dbm")
    if np.any(im3 >= fund):
        raise ValueError("IM3 is not below the fundamental")
    if floor_dbm is not None:
        floor = _real_array(np.atleast_1d(floor_dbm), "floor_dbm")
        _same_length(p_in, floor, "p_in_dbm", "floor_dbm")
        margin = im3 - floor
        if np.any(margin < floor_margin_db):
            raise ValueError(f"IM3 stands {np.round(margin, 1)} dB above the numerical floor, "
                             f"less than {floor_margin_db:g} dB")

    if p_in.size > 1:
        _axis(p_in, "p_in_dbm")
        step = np.diff(p_in)
        fund_slope = np.diff(fund) / step
        im3_slope = np.diff(im3) / step
        if np.any(np.abs(fund_slope - 1) > fund_slope_tolerance):
            raise ValueError(f"fundamental slopes {np.round(fund_slope, 2)} dB/dB: not in the linear region")
        if np.any(np.abs(im3_slope - 3) > im3_slope_tolerance):
            raise ValueError(f"IM3 slopes {np.round(im3_slope, 2)} dB/dB: not in the linear region")

    return float(np.mean(p_in + (fund - im3) / 2))


def slopes(p_in_dbm, out_dbm):
    """Rise of an output in dB for each dB of input between successive levels."""
    p_in = _axis(np.atleast_1d(p_in_dbm), "p_in_dbm")
    out = _real_array(np.atleast_1d(out_dbm), "out_dbm")
    _same_length(p_in, out, "p_in_dbm", "out_dbm")
    return np.diff(out) / np.diff(p_in)


def noise_figure_db(onoise_density, gain, r_source, temp_k=290):
    """Noise figure from the output noise density (V/sqrt(Hz)) and the gain from the source EMF.

    ngspice makes the source resistor's noise at the simulation temperature,
    so at 27 C a noiseless stage reads 0.15 dB rather than 0 dB.
    """
    onoise = _scalar(onoise_density, "onoise_density", positive=True)
    gain = complex(gain)
    if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
        raise ValueError("gain must be finite and non-zero")
    r_source = _scalar(r_source, "r_source", positive=True)
    temp_k = _scalar(temp_k, "temp_k", positive=True)

    factor = onoise ** 2 / (4 * BOLTZMANN * temp_k * r_source * abs(gain) ** 2)
    if factor < 1 - 1e-9:
        raise ValueError(
            f"noise factor {factor:.3g} is below 1: the gain must be taken from the source EMF "
            "and the source resistor must be noisy")
    return 10 * math.log10(factor)


def power_mw(t, i_supply, v_supply, t_start, t_stop):
    """Average supply power in mW over the window, with i_supply the current drawn by the circuit."""
    t, current = _signal(t, i_supply, "i_supply")
    if np.ndim(v_supply) == 0:
        voltage = np.full(t.size, _scalar(v_supply, "v_supply"))
    else:
        voltage = _real_array(v_supply, "v_supply")
        _same_length(t, voltage, "t", "v_supply")

    times, power = _window(t, voltage * current, t_start, t_stop)
    average = np.trapezoid(power, times) / (times[-1] - times[0])
    if average < 0:
        raise ValueError(
            "average power is negative: pass the current drawn by the circuit, "
            "which is minus ngspice's branch current of the supply source")
    return float(average * 1e3)


def _real_array(values, label):
    if np.iscomplexobj(values):
        raise ValueError(f"{label}: complex values where real ones are expected")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{label}: not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{label}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: NaN or infinite value")
    return array


def _complex_array(values, label):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{label}: not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{label}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: NaN or infinite value")
    return array


def _axis(values, label, positive=False):
    array = _real_array(values, label)
    if array.size < 2:
        raise ValueError(f"{label}: need at least 2 points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{label}: not strictly increasing")
    if positive and array[0] <= 0:
        raise ValueError(f"{label}: values must be positive")
    return array


def _scalar(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label}: not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{label}: NaN or infinite")
    if positive and number <= 0:
        raise ValueError(f"{label}: must be positive")
    return number


def _same_length(first, second, first_label, second_label):
    if first.size != second.size:
        raise ValueError(f"{first_label} has {first.size} points, {second_label} {second.size}")


def _response(freq, h):
    if isinstance(freq, skrf.Frequency):
        freq = freq.f
    freq = _axis(freq, "freq", positive=True)
    h = _complex_array(h, "h")
    _same_length(freq, h, "freq", "h")
    if np.any(h == 0):
        raise ValueError("h: zero magnitude has no value in dB")
    return freq, h


def _signal(t, v, label="v"):
    t = _axis(t, "t")
    v = _real_array(v, label)
    _same_length(t, v, "t", label)
    return t, v


def _window(t, v, t_start, t_stop):
    """Samples within [t_start, t_stop], with values at both edges interpolated."""
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError("t_stop must follow t_start")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than 2 samples in the window")
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]])
    return times, values


def _check_step(times, f_max, fraction=STEP_FRACTION):
    step = np.max(np.diff(times))
    if step > fraction / f_max:
        raise ValueError(
            f"time step {step:g} s is too coarse for {f_max:g} Hz (limit {fraction / f_max:g} s)")


def _uniform(t, v, t_start, t_stop, f_max, points_per_period=32, step_fraction=STEP_FRACTION):
    times, _ = _window(t, v, t_start, t_stop)
    _check_step(times, f_max, step_fraction)
    points = max(int(math.ceil(points_per_period * f_max * (t_stop - t_start))), 64)
    grid = t_start + np.arange(points) * (t_stop - t_start) / points

    # Resample with a cubic spline, because linear interpolation of uneven
    # transient steps leaves a spur floor near -80 dBc, too high for IM3.
    first = max(np.searchsorted(t, t_start) - 4, 0)
    last = min(np.searchsorted(t, t_stop) + 4, t.size)
    spline = CubicSpline(t[first:last], v[first:last])
    return grid, spline(grid)


def _sine_amplitude(t, v, t_start, t_stop, f0, band, step_fraction=STEP_FRACTION):
    grid, values = _uniform(t, v, t_start, t_stop, f0 * (1 + band), step_fraction=step_fraction)
    centred = grid - 0.5 * (t_start + t_stop)
    best = 0.0
    for frequency in np.linspace(1 - band, 1 + band, 41) * f0:
        phase = 2 * math.pi * frequency * centred
        basis = np.stack([np.cos(phase), np.sin(phase), np.ones_like(phase), centred], axis=1)
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        best = max(best, math.hypot(coefficients[0], coefficients[1]))
    return best


def _tone_amplitudes(t, v, freqs, t_start, t_stop, cycle_tolerance=1e-3, check=()):
    t, v = _signal(t, v)
    freqs = _real_array(np.atleast_1d(freqs), "freqs")
    if np.any(freqs <= 0):
        raise ValueError("freqs: values must be positive")
    t_start = t[0] if t_start is None else _scalar(t_start, "t_start")
    t_stop = t[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    duration = t_stop - t_start

    for frequency in list(check) + list(freqs):
        cycles = frequency * duration
        if cycles < 1 - cycle_tolerance or abs(cycles - round(cycles)) > cycle_tolerance:
            raise ValueError(
                f"window of {duration:g} s holds {cycles:.4f} periods of {frequency:g} Hz, not a whole number")

    grid, values = _uniform(t, v, t_start, t_stop, freqs.max(), points_per_period=16)
    spectrum = np.fft.rfft(values)
    bins = np.rint(freqs * duration).astype(int)
    return 2 * np.abs(spectrum[bins]) / grid.size


def _crossing(log_freq, gain, index, level):
    """Frequency where gain passes level between samples index and index + 1."""
    x = log_freq[index] + (level - gain[index]) * (log_freq[index + 1] - log_freq[index]) / (
        gain[index + 1] - gain[index])
    return float(10 ** x)
