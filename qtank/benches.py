import sys
from dataclasses import dataclass

import numpy as np

from . import decks, measure, ngspice, tank
from .spice_io import read_wrdata

MIDDLE_BAND = 8


def figure(name, value):
    print(f"{name} = {value:.6g}")


def tank_zin(corner):
    """Re(Zin) of one active inductor at 2.4 GHz against the gain code."""
    codes = list(range(0, 32, 4))
    branch = "l.xdut.xtp.l1#branch"
    runs = [("cm", MIDDLE_BAND, code) for code in codes]
    deck = decks.analog_ac_deck(corner, runs, sweep=(2.3e9, 2.5e9, 21), vectors=["v(vdd)", branch])
    ngspice.run(deck, corner.folder, "tank_zin")
    resistance = []
    for code in codes:
        table = read_wrdata(corner.folder / f"ac_cm_{MIDDLE_BAND}_{code}.txt",
                            ["v(outp)", "v(vdd)", branch], complex_values=True)
        zin = (table["v(outp)"] - table["v(vdd)"]) / table[branch]
        resistance.append(float(np.interp(decks.TARGET_HZ, table["frequency"], zin.real)))
        print(f"note: code {code} re_zin {resistance[-1]:.3f} ohm")
    steps = np.diff(resistance)
    figure("re_zin_code0_ohm", resistance[0])
    figure("re_zin_code28_ohm", resistance[-1])
    figure("re_zin_fall_ohm", resistance[0] - resistance[-1])
    figure("monotonic", int(np.all(steps < 0)))


def dac(corner):
    """Zero-damping codes of both modes and the damping per code at the middle band."""
    damping = tank.damping_sweep(corner, MIDDLE_BAND)
    common = np.array(damping.common)
    slope = -np.polyfit(damping.codes, common, 1)[0]
    figure("threshold_code", damping.common_zero)
    figure("differential_zero_code", damping.differential_zero)
    figure("operating_code", tank.operating_code(damping))
    figure("sigma_per_code_per_us", slope * 1e-6)


BOLTZMANN = 1.380649e-23
T0 = 290.0
IDLE_FLOOR_V = 0.02


def crossings(t, v, level, rising=True):
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def word_at(t, table, names, when, vdd):
    return sum((level_at(t, table[name], when) > vdd / 2) << bit for bit, name in enumerate(names))


@dataclass
class Calibration:
    cycles: float
    code: int
    trials: list
    done_time: float
    rails_ok: bool

    @property
    def lowest_oscillating(self):
        codes = [code for code, oscillates in self.trials if oscillates]
        return min(codes) if codes else None


def read_calibration(t, table, corner, schedule):
    vdd = corner.vdd
    period = 1 / decks.CLOCK_HZ
    done_edges = crossings(t, table["v(done)"], vdd / 2)
    if done_edges.size == 0:
        return Calibration(float("inf"), -1, [], float("inf"), False)
    done_time = float(done_edges[0])
    first_edge = period / 2
    edges = np.arange(first_edge, done_time + period, period)
    cycles = int(np.count_nonzero((edges > schedule.start) & (edges <= done_time)))
    trials = []
    for strobe in crossings(t, table["v(xdut.strobe)"], vdd / 2):
        if strobe > done_time:
            break
        trial_code = word_at(t, table, [f"v(xdut.lc{bit})" for bit in range(decks.CODE_BITS)], strobe, vdd)
        oscillates = level_at(t, table["v(xdut.osc)"], strobe + period / 4) > vdd / 2
        trials.append((trial_code, oscillates))
    when = schedule.idle_end
    pins = [f"v(code{bit})" for bit in range(decks.CODE_BITS)]
    levels = [level_at(t, table[name], when) for name in pins]
    rails_ok = all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels)
    code = word_at(t, table, pins, when, vdd)
    return Calibration(cycles, code, trials, done_time, rails_ok)


def idle_oscillation(t, table, schedule, frequency):
    """Sustained swing of the differential mode or of either tank against vdd."""
    start, stop = schedule.done_by, schedule.idle_end
    signals = {
        "differential": table["v(outp)"] - table["v(outn)"],
        "outp": table["v(outp)"] - table["v(vdd)"],
        "outn": table["v(outn)"] - table["v(vdd)"],
    }
    found = []
    for name, signal in signals.items():
        result = measure.sustained_oscillation(t, signal, start, stop, frequency, IDLE_FLOOR_V)
        print(f"note: idle {name} swing {result.start_amplitude * 1e3:.3f} to "
              f"{result.end_amplitude * 1e3:.3f} mV")
        if result.sustained:
            found.append(name)
    return found


def band_choice(corner):
    damping = tank.damping_sweep(corner, MIDDLE_BAND)
    target_code = tank.operating_code(damping)
    peaks = tank.band_sweep(corner, target_code)
    band = tank.choose_band(peaks)
    print(f"note: zero damping at code {damping.common_zero:.2f} (common) and "
          f"{damping.differential_zero:.2f} (differential); band {band} peaks at "
          f"{peaks[band].frequency / 1e6:.1f} MHz at code {target_code}")
    return damping, band


def calibrate(corner, band, schedule, rf_lines, tone_vpp=0.0, name="transient", ramp=None):
    deck = decks.top_transient_deck(corner, band, schedule, rf_lines, tone_vpp=tone_vpp, ramp=ramp)
    _, cpu = ngspice.run(deck, corner.folder, name)
    print(f"note: {name} took {cpu:.0f} s of cpu")
    table = read_wrdata(corner.folder / "transient.txt", decks.TRANSIENT_VECTORS)
    return table["time"], table, cpu


def validity(calibration, damping, oscillating, schedule):
    reasons = []
    if calibration.done_time > schedule.done_by:
        reasons.append("done did not rise in time")
    if not calibration.rails_ok:
        reasons.append("a code bit lies between the rails")
    lowest = calibration.lowest_oscillating
    if lowest is None:
        reasons.append("no trial oscillated")
    else:
        if calibration.code != lowest - decks.MARGIN:
            reasons.append(f"code {calibration.code} is not {lowest} less the margin")
        if abs(lowest - damping.lower_zero) > 1:
            reasons.append(f"lowest oscillating trial {lowest} is more than one code from the "
                           f"zero damping at {damping.lower_zero:.2f}")
    if oscillating:
        reasons.append("sustained oscillation after done: " + ", ".join(oscillating))
    for reason in reasons:
        print(f"note: invalid, {reason}")
    return int(not reasons)


def final_ac(corner, band, code):
    runs = [("gain", band, code)]
    deck = decks.analog_ac_deck(corner, runs, sweep=(1.9e9, 2.9e9, 1001), noise=(band, code))
    log, _ = ngspice.run(deck, corner.folder, "final_ac")
    freq, h = tank.gain_response(corner.folder, band, code)
    _, table = tank.response(corner.folder, "gain", band, code)
    emf_gain = table["v(outp)"] - table["v(outn)"]
    noise = read_wrdata(corner.folder / "noise_spectrum.txt", ["onoise_spectrum"])
    onoise = float(np.interp(decks.TARGET_HZ, noise["frequency"], noise["onoise_spectrum"]))
    gain_emf = float(np.interp(decks.TARGET_HZ, freq, np.abs(emf_gain)))
    source = 4 * BOLTZMANN * T0 * decks.SOURCE_OHM * gain_emf ** 2
    nf = measure.noise_figure_db(np.sqrt(onoise ** 2 + source), gain_emf, decks.SOURCE_OHM, T0)
    return freq, h, nf


@dataclass
class Judged:
    """A calibration run with the AC and checks at the code that it found."""
    t: np.ndarray
    table: dict
    cpu: float
    calibration: object
    freq: np.ndarray
    h: np.ndarray
    nf: float
    peak: object
    bandwidth: object
    valid: int


def calibrate_and_judge(corner, band, damping, schedule, rf, ramp=None):
    """Calibration with the logic in the loop, then AC and .noise at the code
    that it found, the idle check and the verdict on validity."""
    t, table, cpu = calibrate(corner, band, schedule, rf, ramp=ramp)
    calibration = read_calibration(t, table, corner, schedule)
    print("note: trials " + ", ".join(f"{code}:{int(osc)}" for code, osc in calibration.trials))
    freq, h, nf = final_ac(corner, band, max(calibration.code, 0))
    peak = measure.peak(freq, h)
    oscillating = idle_oscillation(t, table, schedule, peak.frequency)
    valid = validity(calibration, damping, oscillating, schedule)
    return Judged(t, table, cpu, calibration, freq, h, nf, peak, bandwidth_mhz(freq, h), valid)


def bandwidth_mhz(freq, h):
    """The -3 dB bandwidth in MHz, or None with a note when a half-power
    point lies off the sweep; the bench then prints no bandwidth, and its
    row fails as not measured."""
    try:
        return measure.peak_and_bandwidth(freq, h).bandwidth / 1e6
    except ValueError as error:
        print(f"note: bandwidth not measured: {error}")
        return None


def bandwidth_figure(value):
    if value is not None:
        figure("bw_mhz", value)


def calibrated(corner):
    """Band choice, calibration with the logic in the loop, idle, burst and
    ring-down, then AC and .noise at the final code."""
    damping, band = band_choice(corner)
    schedule = decks.Schedule()
    amplitude = 10e-3 / 2 / 2
    rf = (decks.burst("ep", "emfp", amplitude, decks.TARGET_HZ, schedule.idle_end, schedule.burst_end),
          decks.burst("en", "emfn", -amplitude, decks.TARGET_HZ, schedule.idle_end, schedule.burst_end))
    run = calibrate_and_judge(corner, band, damping, schedule, rf)
    t, table, calibration, peak = run.t, run.table, run.calibration, run.peak
    power = measure.power_mw(t, table["i(vamm)"], table["v(vdd)"], schedule.done_by, schedule.idle_end)
    residual = measure.ringdown_residual(t, table["v(outp)"] - table["v(outn)"],
                                         schedule.burst_end + 150e-9, schedule.burst_end + 350e-9)

    figure("cycles", calibration.cycles)
    figure("valid", run.valid)
    figure("code", calibration.code)
    figure("band", band)
    figure("common_zero_code", damping.common_zero)
    figure("differential_zero_code", damping.differential_zero)
    figure("power_mw", power)
    figure("residual_mv", residual * 1e3)
    figure("gain_db", measure.gain_at(run.freq, run.h, decks.TARGET_HZ))
    figure("peak_gain_db", peak.gain_db)
    bandwidth_figure(run.bandwidth)
    figure("peak_mhz", peak.frequency / 1e6)
    figure("nf_db", run.nf)
    figure("transient_cpu_s", run.cpu)


def cal_with_carrier(corner):
    """Calibration with a -30 dBm carrier at 2.4 GHz from time zero to the end
    of calibration, then the idle checks and AC at the code it found. The
    carrier stops at done so that the idle check sees a silent input."""
    damping, band = band_choice(corner)
    schedule = decks.Schedule(tail=0.0)
    amplitude = available_dbm_to_emf(CARRIER_DBM) / 2
    rf = (decks.burst("ep", "emfp", amplitude, decks.TARGET_HZ, 0.0, schedule.done_by),
          decks.burst("en", "emfn", -amplitude, decks.TARGET_HZ, 0.0, schedule.done_by))
    run = calibrate_and_judge(corner, band, damping, schedule, rf)
    figure("valid", run.valid)
    figure("code", run.calibration.code)
    figure("gain_db", measure.gain_at(run.freq, run.h, decks.TARGET_HZ))
    bandwidth_figure(run.bandwidth)


SUPPLY_RAMP_S = 100e-9
START_WAIT_S = 500e-9


def supply_ramp(corner):
    """Supply and iref ramp from zero over 100 ns, and start rises the
    shortest allowed wait after they arrive; then the checks of a calibration."""
    damping, band = band_choice(corner)
    schedule = decks.Schedule(tail=0.0, start=SUPPLY_RAMP_S + START_WAIT_S)
    rf = ("vep emfp 0 dc 0", "ven emfn 0 dc 0")
    run = calibrate_and_judge(corner, band, damping, schedule, rf, ramp=SUPPLY_RAMP_S)
    figure("valid", run.valid)
    figure("code", run.calibration.code)
    figure("cycles", run.calibration.cycles)


def band(corner):
    """Peak frequency over the 16 band codes at the operating code."""
    damping = tank.damping_sweep(corner, MIDDLE_BAND)
    peaks = tank.band_sweep(corner, tank.operating_code(damping))
    frequencies = np.array([peak.frequency for peak in peaks])
    for code, frequency in enumerate(frequencies):
        print(f"note: band {code} peaks at {frequency / 1e6:.1f} MHz")
    steps = np.diff(frequencies)
    if not np.all(steps > 0):
        raise ngspice.SimulationError("the peak does not rise at every band step")
    figure("step_mhz", steps.max() / 1e6)
    figure("lowest_mhz", frequencies[0] / 1e6)
    figure("highest_mhz", frequencies[-1] / 1e6)


def carrier_lines(amplitude, frequencies, start):
    """Differential EMF of one or more tones from start on, each of the given
    peak amplitude (differential)."""
    terms = " + ".join(f"sin(6.283185307179586 * {frequency} * (time - {start}))" for frequency in frequencies)
    positive = f"bep emfp 0 v = (time > {start}) ? {amplitude / 2} * ({terms}) : 0"
    negative = f"ben emfn 0 v = (time > {start}) ? {-amplitude / 2} * ({terms}) : 0"
    return positive, negative


def available_dbm_to_emf(dbm):
    """Peak differential EMF of a 100 ohm source with that available power."""
    power = 1e-3 * 10 ** (dbm / 10)
    return np.sqrt(8 * decks.SOURCE_OHM * power)


CARRIER_DBM = -30.0


def supply_tone(corner):
    """Calibration under a 20 mVpp 10 MHz supply tone, then a -40 dBm carrier."""
    damping, chosen = band_choice(corner)
    window = 400e-9
    settle = 100e-9
    schedule = decks.Schedule(tail=settle + window)
    rf = carrier_lines(available_dbm_to_emf(-40), [decks.TARGET_HZ], schedule.idle_end)
    t, table, _ = calibrate(corner, chosen, schedule, rf, tone_vpp=20e-3)
    calibration = read_calibration(t, table, corner, schedule)
    print(f"note: calibrated to code {calibration.code} under the tone")
    start = schedule.idle_end + settle
    sideband = measure.sidebands_dbc(t, table["v(outp)"] - table["v(outn)"], decks.TARGET_HZ, 10e6,
                                     start, start + window)
    figure("sideband_dbc", sideband)
    figure("code", calibration.code)


def band_edges(corner):
    """Calibrated gain at 2.3 and 2.5 GHz, each at the band chosen for it."""
    damping = tank.damping_sweep(corner, MIDDLE_BAND)
    peaks = tank.band_sweep(corner, tank.operating_code(damping))
    for target, label in ((2.3e9, "gain_2g3_db"), (2.5e9, "gain_2g5_db")):
        chosen = tank.choose_band(peaks, target)
        schedule = decks.Schedule(tail=0.0)
        rf = ("vep emfp 0 dc 0", "ven emfn 0 dc 0")
        t, table, _ = calibrate(corner, chosen, schedule, rf, name=f"transient_{label}")
        calibration = read_calibration(t, table, corner, schedule)
        freq, h, _ = final_ac(corner, chosen, max(calibration.code, 0))
        print(f"note: {label} at band {chosen}, code {calibration.code}")
        figure(label, measure.gain_at(freq, h, target))


def two_tone(corner):
    """Two tones at 2.395 and 2.405 GHz after calibration, at two levels."""
    damping, chosen = band_choice(corner)
    window = 400e-9
    settle = 100e-9
    levels = [-50.0, -45.0]
    tones = [2.395e9, 2.405e9]
    products = [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    schedule = decks.Schedule(tail=len(levels) * (settle + window))
    start = schedule.idle_end
    terms = []
    for index, level in enumerate(levels):
        begin = start + index * (settle + window)
        end = begin + settle + window
        amplitude = available_dbm_to_emf(level)
        tone_sum = " + ".join(f"sin(6.283185307179586 * {tone} * time)" for tone in tones)
        terms.append(f"((time > {begin} && time <= {end}) ? {amplitude / 2} : 0) * ({tone_sum})")
    drive = " + ".join(terms)
    rf = (f"bep emfp 0 v = {drive}", f"ben emfn 0 v = -({drive})")
    t, table, _ = calibrate(corner, chosen, schedule, rf)
    output = table["v(outp)"] - table["v(outn)"]
    fundamental, intermod = [], []
    for index in range(len(levels)):
        begin = start + index * (settle + window) + settle
        powers = measure.tone_powers(t, output, tones + products, 5e3, begin, begin + window)
        fundamental.append(float(np.mean(powers[:2])))
        intermod.append(float(np.max(powers[2:])))
    figure("iip3_dbm", measure.iip3_dbm(levels, fundamental, intermod))


BENCHES = {"tank": tank_zin, "dac": dac, "calibrated": calibrated,
           "cal_with_carrier": cal_with_carrier, "supply_ramp": supply_ramp, "band": band,
           "supply_tone": supply_tone, "band_edges": band_edges, "two_tone": two_tone}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m qtank.benches {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    corner = ngspice.Corner.from_environment()
    try:
        BENCHES[argv[0]](corner)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
