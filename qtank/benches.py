import re
import sys
from dataclasses import dataclass

import numpy as np

from . import drift as drift_record
from . import measure, ngspice, tank
from .schedule import CODE_BITS, MARGIN, SOURCE_OHM, TARGET_HZ, Schedule
from .spice_io import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
IDLE_FLOOR_V = 0.02

# The idle check takes steps up to a sixth of a period at the top of its band:
# a spline through six points a period reads the amplitude within 2%, well
# inside the 5% fall that the check allows, and the calibrated transient's
# 50 ps step limit then holds for it.
IDLE_STEP_FRACTION = 1 / 6

# spectral windows keep the step control of the first cut: 20 ps, reltol 1e-4
# and the default abstol and vntol
SPECTRAL_STEP = {"max_step": 20e-12, "tolerance": 1e-4, "current_tolerance": 1e-12, "voltage_tolerance": 1e-6}
CARRIER_DBM = -30.0

# two-tone levels, available power of each tone; empty bins between the
# third-order products read the transient's numerical floor. At -35 dBm the
# fundamental already rises only 0.90 dB/dB and IM3 2.43 dB/dB (note: the
# two-tone levels)
TWO_TONE_LEVELS_DBM = [-45.0, -40.0]
TWO_TONE_EMPTY_HZ = [2.3875e9, 2.3925e9, 2.4075e9, 2.4125e9]
BURST_EMF_V = 5e-3

# Nodes compared between the AC and the transient netlists before start. The
# same circuit gives them within 0.25 mV at tt and ss_cold, while another
# mismatch draw moves nbias by about 1 mV, dacref by about 3 mV and the
# detector's gain-stage bias by about 1 mV. The input gates are left out,
# because they are still settling when start rises, and so is thr, which the
# logic's ripple on the replica gates shifts by up to 0.5 mV in the transient.
RESET_NODES = ["xdet.gain_bias", "dacref", "nbias"]
RESET_AGREEMENT_V = 0.5e-3

DRAWN_CELLS = ["qtank_input_pair", "qtank_gm_pair"]

TRANSIENT_VECTORS = [
    "v(outp)", "v(outn)", "v(vdd)", "i(vamm)", "v(done)",
    "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
    "v(xdut.quench)", "v(xdut.kick)", "v(xdut.strobe)", "v(xdut.osc)",
    "v(xdut.lc0)", "v(xdut.lc1)", "v(xdut.lc2)", "v(xdut.lc3)", "v(xdut.lc4)",
] + [f"v(xdut.xana.{node})" for node in RESET_NODES]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def available_dbm_to_emf(dbm):
    """Peak differential EMF of a 100 ohm source with that available power."""
    power = 1e-3 * 10 ** (dbm / 10)
    return float(np.sqrt(8 * SOURCE_OHM * power))


def tank_zin(corner):
    """Re(Zin) of one active inductor at 2.4 GHz against the gain code."""
    sweep = tank.Sweep()
    band = tank.MIDDLE_BAND
    codes = list(range(0, 32, 4))
    branch = "l.xdut.xtp.l1#branch"
    sweep.run(corner, "tank_zin", tank.plan(band, band, codes[0], codes[-1], 4, zin=1,
                                             sweep=(2.3e9, 2.5e9, 21)))
    resistance = []
    for code in codes:
        table = read_wrdata(corner.folder / f"zin_{band}_{code}.txt", ["v(outp)", "v(vdd)", branch],
                            complex_values=True)
        zin = (table["v(outp)"] - table["v(vdd)"]) / table[branch]
        resistance.append(float(np.interp(TARGET_HZ, table["frequency"], zin.real)))
        print(f"note: code {code} re_zin {resistance[-1]:.3f} ohm")
    steps = np.diff(resistance)
    figure("re_zin_code0_ohm", resistance[0])
    figure("re_zin_code28_ohm", resistance[-1])
    figure("re_zin_fall_ohm", resistance[0] - resistance[-1])
    figure("monotonic", int(np.all(steps < 0)))
    figure("ac_cpu_s", sweep.cpu)


@dataclass
class Prediction:
    """The sweep at the middle band and the band peaks at the code it predicts."""
    damping: tank.Damping
    code: int
    peaks: list


def predict(corner, sweep):
    damping = tank.damping_sweep(corner, tank.MIDDLE_BAND, tank.CODES, sweep)
    code = tank.operating_code(damping)
    peaks = tank.band_sweep(corner, code, sweep)
    print(f"note: at band {tank.MIDDLE_BAND} zero damping at code {zero_text(damping)}")
    return Prediction(damping, code, peaks)


def band_choice(corner, sweep, prediction, target=TARGET_HZ):
    """The band whose peak lies nearest the target, and both modes swept
    again there near the predicted zero."""
    band = tank.choose_band(prediction.peaks, target)
    damping = tank.near_zero(corner, band, prediction.damping, sweep)
    print(f"note: band {band} peaks at {prediction.peaks[band].frequency / 1e6:.1f} MHz at code "
          f"{prediction.code}; there zero damping at code {zero_text(damping)} over codes "
          f"{damping.codes[0]} to {damping.codes[-1]}")
    return band, damping


def zero_text(damping):
    """Both zero-damping codes for a note, or where a mode's zero lies when
    the sweep does not hold it."""
    words = []
    for mode, zero, found in (("common", damping.common_zero, damping.common_found),
                              ("differential", damping.differential_zero, damping.differential_found)):
        if found:
            words.append(f"{zero:.2f} ({mode})")
        elif zero > damping.codes[-1]:
            words.append(f"above {damping.codes[-1]} ({mode})")
        else:
            words.append(f"below {damping.codes[0]} ({mode})")
    return " and ".join(words)


def zero_figures(damping, common_name):
    if damping.common_found:
        figure(common_name, damping.common_zero)
    if damping.differential_found:
        figure("differential_zero_code", damping.differential_zero)


def dac(corner):
    """Zero-damping codes of both modes and the damping per code at the band in use."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    band, damping = band_choice(corner, sweep, prediction)
    slope = -np.polyfit(damping.codes, damping.common, 1)[0]
    figure("band", band)
    zero_figures(damping, "threshold_code")
    figure("operating_code", tank.operating_code(damping))
    figure("sigma_per_code_per_us", slope * 1e-6)
    figure("ac_cpu_s", sweep.cpu)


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
    period = schedule.period
    done_edges = crossings(t, table["v(done)"], vdd / 2)
    if done_edges.size == 0:
        return Calibration(float("inf"), -1, [], float("inf"), False)
    done_time = float(done_edges[0])
    edges = np.arange(schedule.first_edge, done_time + period, period)
    cycles = int(np.count_nonzero((edges > schedule.start) & (edges <= done_time)))
    trials = []
    for strobe in crossings(t, table["v(xdut.strobe)"], vdd / 2):
        if strobe > done_time:
            break
        trial_code = word_at(t, table, [f"v(xdut.lc{bit})" for bit in range(CODE_BITS)], strobe, vdd)
        oscillates = level_at(t, table["v(xdut.osc)"], strobe + period / 4) > vdd / 2
        trials.append((trial_code, oscillates))
    when = schedule.idle_end
    pins = [f"v(code{bit})" for bit in range(CODE_BITS)]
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
        result = measure.sustained_oscillation(t, signal, start, stop, frequency, IDLE_FLOOR_V,
                                               step_fraction=IDLE_STEP_FRACTION)
        print(f"note: idle {name} swing {result.start_amplitude * 1e3:.3f} to "
              f"{result.end_amplitude * 1e3:.3f} mV")
        if result.sustained:
            found.append(name)
    return found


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
        if calibration.code != lowest - MARGIN:
            reasons.append(f"code {calibration.code} is not {lowest} less the margin")
        if abs(lowest - damping.lower_zero) > 1:
            reasons.append(f"lowest oscillating trial {lowest} is more than one code from the "
                           f"zero damping at {damping.lower_zero:.2f} at band {damping.band}")
    if oscillating:
        reasons.append("sustained oscillation after done: " + ", ".join(oscillating))
    for reason in reasons:
        print(f"note: invalid, {reason}")
    return int(not reasons)


def transient(corner, band, schedule, name="transient", **values):
    """The calibrated deck at this band and schedule; values set its other parameters."""
    parameters = schedule.parameters()
    parameters.update(band=band, carrier_emf=available_dbm_to_emf(CARRIER_DBM))
    parameters.update(values)
    log, cpu = ngspice.run_deck("calibrated.sp", corner, name, parameters)
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    rejected = re.search(r"Rejected timepoints\s*=\s*(\d+)", log)
    print(f"note: {name} took {cpu:.0f} s of cpu, {steps.group(1) if steps else '?'} steps accepted and "
          f"{rejected.group(1) if rejected else '?'} rejected")
    table = read_wrdata(corner.folder / "transient.txt", TRANSIENT_VECTORS)
    return table["time"], table, cpu


@dataclass
class FinalAC:
    freq: np.ndarray
    h: np.ndarray
    nf: float
    reset_point: list
    headroom: float


def final_ac(corner, band, code, sweep):
    """Gain from the source EMF, noise figure and operating points at the found code."""
    log = sweep.run(corner, f"final_band{band}_code{code}",
                    tank.plan(band, band, code, code, gain=1, final=1, sweep=(1.9e9, 2.9e9, 1001)))
    freq, h = tank.gain_response(corner.folder, band, code)
    noise = read_wrdata(corner.folder / f"noise_{band}_{code}.txt", ["onoise_spectrum"])
    onoise = float(np.interp(TARGET_HZ, noise["frequency"], noise["onoise_spectrum"]))
    gain_emf = float(np.interp(TARGET_HZ, freq, np.abs(h)))
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM * gain_emf ** 2
    nf = measure.noise_figure_db(np.sqrt(onoise ** 2 + source), gain_emf, SOURCE_OHM, T0)
    reset_point = ngspice.tagged(log, "reset_point_v")[0]
    devices = ngspice.tagged(log, "gm_positive_v") + ngspice.tagged(log, "gm_negative_v")
    headroom = min(vsd - vdsat for vsd, vdsat in devices)
    for name, (vsd, vdsat) in zip(("XMP", "XMN"), devices):
        print(f"note: xgm {name} V_SD {vsd * 1e3:.1f} mV, V_dsat {vdsat * 1e3:.1f} mV")
    return FinalAC(freq, h, nf, reset_point, headroom)


def check_reset_agreement(t, table, schedule, final):
    """Fail the run when the AC and the transient netlists hold different
    circuits: the operating point before start (code 0, quenched) must
    agree. The transient's values are averaged over the 100 ns before start,
    five periods of the logic ripple and one of the supply tone."""
    window = (t >= schedule.start - 100e-9) & (t <= schedule.start)
    span = t[window][-1] - t[window][0]
    for node, ac_value in zip(RESET_NODES, final.reset_point):
        transient_value = float(np.trapezoid(table[f"v(xdut.xana.{node})"][window], t[window]) / span)
        difference = transient_value - ac_value
        print(f"note: {node} before start {transient_value * 1e3:.3f} mV in the transient, "
              f"{ac_value * 1e3:.3f} mV in AC")
        if abs(difference) > RESET_AGREEMENT_V:
            raise ngspice.SimulationError(
                f"{node} before start differs by {difference * 1e3:.3f} mV between the AC and the "
                "transient netlists, so they do not hold the same circuit")


@dataclass
class Judged:
    """A calibration run with the AC and checks at the code that it found."""
    t: np.ndarray
    table: dict
    transient_cpu: float
    calibration: Calibration
    final: FinalAC
    peak: object
    bandwidth: object
    valid: int


def calibrate_and_judge(corner, band, damping, schedule, sweep, name="transient", **values):
    """Calibration with the logic in the loop, then AC and .noise at the code
    that it found, the idle check and the verdict on validity."""
    t, table, cpu = transient(corner, band, schedule, name, **values)
    calibration = read_calibration(t, table, corner, schedule)
    print(f"note: {name} trials " + ", ".join(f"{code}:{int(osc)}" for code, osc in calibration.trials))
    final = final_ac(corner, band, max(calibration.code, 0), sweep)
    check_reset_agreement(t, table, schedule, final)
    peak = measure.peak(final.freq, final.h)
    oscillating = idle_oscillation(t, table, schedule, peak.frequency)
    valid = validity(calibration, damping, oscillating, schedule)
    return Judged(t, table, cpu, calibration, final, peak, bandwidth_mhz(final.freq, final.h), valid)


def bandwidth_mhz(freq, h):
    """The -3 dB bandwidth in MHz, or None with a note when a half-power
    point lies off the sweep; its row then fails as not measured."""
    try:
        return measure.peak_and_bandwidth(freq, h).bandwidth / 1e6
    except ValueError as error:
        print(f"note: bandwidth not measured: {error}")
        return None


def publish(valid, judged):
    """Figures that rows judge after calibration, each given as a function
    that measures it. They are measured and printed only after a valid
    calibration, so that an IP that never calibrated fails them as not
    measured."""
    if not valid:
        names = ", ".join(name for name, _ in judged)
        print(f"note: calibration not valid, so these are not measured: {names}")
        return
    for name, measured in judged:
        value = measured()
        if value is not None:
            figure(name, value)


def reset_gain_db(corner, band, sweep):
    """Gain at 2.4 GHz before calibration: the chosen band at the reset
    code 0 with the transconductors on and the input short open."""
    sweep.run(corner, f"reset_band{band}", tank.plan(band, band, 0, 0, gain=1, sweep=(2.39e9, 2.41e9, 3)))
    freq, h = tank.gain_response(corner.folder, band, 0)
    return measure.gain_at(freq, h, TARGET_HZ)


def extracted_cells(corner, cells=DRAWN_CELLS):
    """How many of the drawn cells the netlist holds in another form than
    their schematics, that is, extracted."""
    netlist = ngspice.subcircuits(corner.netlist.read_text())
    count = 0
    for cell in cells:
        if cell not in netlist:
            raise ngspice.SimulationError(f"{corner.netlist} holds no {cell}")
        schematic = ngspice.subcircuits((ngspice.ROOT / "circuit" / f"{cell}.spice").read_text())
        count += int(netlist[cell] != schematic.get(cell))
    return count


def calibrated(corner):
    """Band choice, calibration from power-up with a carrier at the input,
    idle, burst and ring-down, then AC and .noise at the final code."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    band, damping = band_choice(corner, sweep, prediction)
    schedule = Schedule()
    run = calibrate_and_judge(corner, band, damping, schedule, sweep, burst_emf=BURST_EMF_V)
    t, table, calibration, peak = run.t, run.table, run.calibration, run.peak
    final = run.final

    figure("cycles", calibration.cycles)
    figure("valid", run.valid)
    figure("code", calibration.code)
    figure("band", band)
    zero_figures(damping, "common_zero_code")
    figure("extracted_cells", extracted_cells(corner))
    figure("gain_reset_db", reset_gain_db(corner, band, sweep))
    publish(run.valid, [
        ("power_mw", lambda: measure.power_mw(t, table["i(vamm)"], table["v(vdd)"], schedule.done_by,
                                              schedule.idle_end)),
        ("residual_mv", lambda: 1e3 * measure.ringdown_residual(
            t, table["v(outp)"] - table["v(outn)"], schedule.burst_end + 150e-9, schedule.burst_end + 350e-9)),
        ("gain_db", lambda: measure.gain_at(final.freq, final.h, TARGET_HZ)),
        ("peak_gain_db", lambda: peak.gain_db),
        ("bw_mhz", lambda: run.bandwidth),
        ("peak_mhz", lambda: peak.frequency / 1e6),
        ("nf_db", lambda: final.nf),
        ("gm_headroom_mv", lambda: final.headroom * 1e3),
    ])
    figure("transient_cpu_s", run.transient_cpu)
    figure("ac_cpu_s", sweep.cpu)


def band(corner):
    """Peak frequency over the 16 band codes at the operating code."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    frequencies = np.array([peak.frequency for peak in prediction.peaks])
    for code, frequency in enumerate(frequencies):
        print(f"note: band {code} peaks at {frequency / 1e6:.1f} MHz")
    steps = np.diff(frequencies)
    if not np.all(steps > 0):
        raise ngspice.SimulationError("the peak does not rise at every band step")
    figure("step_mhz", steps.max() / 1e6)
    figure("lowest_mhz", frequencies[0] / 1e6)
    figure("highest_mhz", frequencies[-1] / 1e6)
    figure("ac_cpu_s", sweep.cpu)


def supply_tone(corner):
    """Calibration under a 20 mVpp 10 MHz supply tone, then a -40 dBm carrier."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    chosen, damping = band_choice(corner, sweep, prediction)
    window = 400e-9
    settle = 100e-9
    schedule = Schedule(tail=settle + window)
    run = calibrate_and_judge(corner, chosen, damping, schedule, sweep, tone_vpp=20e-3,
                              burst_emf=available_dbm_to_emf(-40), burst_off=schedule.stop, **SPECTRAL_STEP)
    start = schedule.idle_end + settle
    output = run.table["v(outp)"] - run.table["v(outn)"]
    figure("valid", run.valid)
    figure("code", run.calibration.code)
    publish(run.valid, [("sideband_dbc", lambda: measure.sidebands_dbc(run.t, output, TARGET_HZ, 10e6,
                                                                       start, start + window))])
    figure("transient_cpu_s", run.transient_cpu)
    figure("ac_cpu_s", sweep.cpu)


def band_edges(corner):
    """Calibrated gain at 2.3 and 2.5 GHz, each at the band chosen for it."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    cpu = 0.0
    for target, label in ((2.3e9, "gain_2g3_db"), (2.5e9, "gain_2g5_db")):
        chosen, damping = band_choice(corner, sweep, prediction, target)
        schedule = Schedule(tail=0.0)
        run = calibrate_and_judge(corner, chosen, damping, schedule, sweep, name=f"transient_{label}",
                                  burst_emf=0)
        cpu += run.transient_cpu
        print(f"note: {label} at band {chosen}, code {run.calibration.code}")
        final = run.final
        publish(run.valid, [(label, lambda: measure.gain_at(final.freq, final.h, target))])
    figure("transient_cpu_s", cpu)
    figure("ac_cpu_s", sweep.cpu)


def two_tone(corner):
    """Two tones at 2.395 and 2.405 GHz after calibration, at two levels."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    chosen, damping = band_choice(corner, sweep, prediction)
    window = 400e-9
    settle = 100e-9
    levels = TWO_TONE_LEVELS_DBM
    tones = [2.395e9, 2.405e9]
    products = [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    schedule = Schedule(tail=len(levels) * (settle + window))
    start = schedule.idle_end
    run = calibrate_and_judge(
        corner, chosen, damping, schedule, sweep, burst_emf=0,
        pair_first_emf=available_dbm_to_emf(levels[0]), pair_second_emf=available_dbm_to_emf(levels[1]),
        pair_low_hz=tones[0], pair_high_hz=tones[1], pair_on=start, pair_step=start + settle + window,
        pair_off=schedule.stop, **SPECTRAL_STEP)
    output = run.table["v(outp)"] - run.table["v(outn)"]

    fundamental, intermod, floor = [], [], []
    for index, level in enumerate(levels):
        begin = start + index * (settle + window) + settle
        powers = measure.tone_powers(run.t, output, tones + products + TWO_TONE_EMPTY_HZ, 5e3,
                                     begin, begin + window)
        fundamental.append(float(np.mean(powers[:2])))
        intermod.append(float(np.max(powers[2:4])))
        floor.append(float(np.max(powers[4:])))
        print(f"note: at {level:g} dBm a tone, fundamental {fundamental[-1]:.2f} dBm, IM3 {intermod[-1]:.2f} dBm, "
              f"floor {floor[-1]:.2f} dBm into 5 kohm")

    def iip3():
        try:
            return measure.iip3_dbm(levels, fundamental, intermod, floor_dbm=floor)
        except ValueError as error:
            print(f"note: no iip3, {error}")
            return None

    figure("valid", run.valid)
    publish(run.valid, [
        ("fundamental_slope", lambda: float(measure.slopes(levels, fundamental)[0])),
        ("im3_slope", lambda: float(measure.slopes(levels, intermod)[0])),
        ("im3_above_floor_db", lambda: min(im3 - noise for im3, noise in zip(intermod, floor))),
        ("iip3_dbm", iip3),
    ])
    figure("transient_cpu_s", run.transient_cpu)
    figure("ac_cpu_s", sweep.cpu)


def drift(corner):
    """Temperature change after calibration at which either mode loses its
    damping, with the band and the code that the AC sweeps predict for
    calibration held fixed."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    chosen, damping = band_choice(corner, sweep, prediction)
    code = tank.operating_code(damping)
    temperatures = drift_record.temperatures(corner.temp)
    codes = list(range(code, min(code + drift_record.CODES_ABOVE, tank.CODES[-1]) + 1))
    plan = tank.plan(chosen, chosen, codes[0], codes[-1])
    plan.update(probe_runs=0, temp_runs=1, temp_first=temperatures[0], temp_last=temperatures[-1],
                temp_step=drift_record.STEP_K)
    sweep.run(corner, f"drift_band{chosen}_code{code}", plan)

    common, differential, gains = [], [], []
    for temperature in temperatures:
        rows = {}
        for mode in ("cm", "dm"):
            rows[mode] = []
            for step in codes:
                table = read_wrdata(corner.folder / f"drift_{mode}_{temperature}_{chosen}_{step}.txt",
                                    tank.VECTORS, complex_values=True)
                rows[mode].append(tank.net_conductance(table["frequency"], table))
        table = read_wrdata(corner.folder / f"drift_gain_{temperature}_{chosen}_{code}.txt",
                            tank.VECTORS, complex_values=True)
        h = table["v(outp)"] - table["v(outn)"]
        gains.append(measure.gain_at(table["frequency"], h, TARGET_HZ))
        common.append(rows["cm"][0])
        differential.append(rows["dm"][0])
        print(f"note: drift {temperature} C, zero damping at code "
              f"{drift_record.code_text(codes, rows['cm'])} (common) and "
              f"{drift_record.code_text(codes, rows['dm'])} (differential), "
              f"at code {code} {rows['cm'][0] * 1e3:.3f} and {rows['dm'][0] * 1e3:.3f} mS, "
              f"gain {gains[-1]:.2f} dB")

    found = drift_record.drift_limits(temperatures, {"common": common, "differential": differential},
                                      corner.temp)
    figure("band", chosen)
    figure("code", code)
    zero_figures(damping, "common_zero_code")
    for name, change, mode, extent in (("drift_up", found.rise, found.rise_mode, temperatures[-1] - corner.temp),
                                       ("drift_down", found.fall, found.fall_mode, corner.temp - temperatures[0])):
        if change is None:
            print(f"note: {name}: both modes stay damped over {extent:g} K")
            figure(f"{name}_beyond_k", extent)
        else:
            print(f"note: {name}: the {mode} mode loses its damping")
            figure(f"{name}_k", change)
    inside = [index for index, temperature in enumerate(temperatures)
              if drift_record.LOW_C <= temperature <= drift_record.HIGH_C]
    lowest = min(inside, key=lambda index: gains[index])
    print(f"note: lowest gain over {drift_record.LOW_C} to {drift_record.HIGH_C} C at {temperatures[lowest]} C")
    figure("gain_min_db", gains[lowest])
    figure("ac_cpu_s", sweep.cpu)


def model(corner):
    from . import model as stage_model
    stage_model.bench(corner)


BENCHES = {"tank": tank_zin, "dac": dac, "calibrated": calibrated, "band": band,
           "supply_tone": supply_tone, "band_edges": band_edges, "two_tone": two_tone,
           "drift": drift, "model": model}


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
