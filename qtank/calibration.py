import re
from dataclasses import dataclass

import numpy as np

from . import measure, ngspice, tank
from .schedule import CODE_BITS, MARGIN, SOURCE_OHM, TARGET_HZ
from .spice_io import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
IDLE_FLOOR_V = 0.02

# The idle check takes steps up to a sixth of a period at the top of its band:
# a spline through six points a period reads the amplitude within 2%, well
# inside the 5% fall that the check allows, and the calibrated transient's
# 50 ps step limit then holds for it.
IDLE_STEP_FRACTION = 1 / 6

CARRIER_DBM = -30.0

# Nodes compared between the AC and the transient netlists before start. The
# same circuit gives them within 0.25 mV at tt and ss_cold, while another
# mismatch draw moves nbias by about 1 mV, dacref by about 3 mV and the
# detector's gain-stage bias by about 1 mV. The input gates are left out,
# because they are still settling when start rises, and so is thr, which the
# logic's ripple on the replica gates shifts by up to 0.5 mV in the transient.
RESET_NODES = ["xdet.gain_bias", "dacref", "nbias"]
RESET_AGREEMENT_V = 0.5e-3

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


@dataclass
class Prediction:
    """The search at the middle band and the band peaks at the code it
    predicts, band code to peak."""
    damping: tank.Damping
    code: int
    peaks: dict


def predict(corner, sweep, targets=(TARGET_HZ,), every_band=False):
    """Zero damping at the middle band, then the peaks at its operating code
    of the bands that the band choice for each target needs, or of every band."""
    damping = tank.damping_search(corner, tank.MIDDLE_BAND, sweep)
    code = tank.operating_code(damping)
    if every_band:
        peaks = dict(zip(tank.BANDS, tank.band_sweep(corner, code, sweep)))
    else:
        peaks = tank.band_search(corner, code, sweep, targets)
    print(f"note: at band {tank.MIDDLE_BAND} zero damping at code {zero_text(damping)}; bands "
          f"{', '.join(map(str, sorted(peaks)))} swept at code {code}")
    return Prediction(damping, code, peaks)


def band_choice(corner, sweep, prediction, target=TARGET_HZ):
    """The band whose peak lies nearest the target, and both modes searched
    again there near the predicted zero."""
    band = tank.choose_band(prediction.peaks, target)
    damping = tank.near_zero(corner, band, prediction.damping, sweep)
    print(f"note: band {band} peaks at {prediction.peaks[band].frequency / 1e6:.1f} MHz at code "
          f"{prediction.code}; there zero damping at code {zero_text(damping)}, codes "
          f"{', '.join(map(str, damping.codes))} swept")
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
    accepted = [int(count) for count in re.findall(r"Accepted timepoints\s*=\s*(\d+)", log)]
    rejected = [int(count) for count in re.findall(r"Rejected timepoints\s*=\s*(\d+)", log)]
    print(f"note: {name} took {cpu:.0f} s of cpu, {accepted[-1] if accepted else '?'} steps accepted and "
          f"{rejected[-1] if rejected else '?'} rejected")
    table = read_wrdata(corner.folder / "transient.txt", TRANSIENT_VECTORS)
    spectral_from = parameters.get("spectral_from", 0)
    if spectral_from > 0:
        print("note: " + spectral_steps(table["time"], spectral_from, accepted, rejected))
    return table["time"], table, cpu


def spectral_steps(t, spectral_from, accepted, rejected):
    """Steps taken under the spectral tolerances, from the two rusage
    reports of the log (at the switch and at the end) and the time axis."""
    if len(accepted) != 2 or len(rejected) != 2:
        raise ngspice.SimulationError(
            f"the log holds {len(accepted)} counts of accepted steps, not one at the switch to the "
            "spectral tolerances and one at the end")
    steps = np.diff(t[t >= spectral_from])
    if steps.size == 0:
        raise ngspice.SimulationError(f"the transient ends before the switch at {spectral_from:g} s")
    return (f"from {spectral_from * 1e9:.1f} ns on, {accepted[1] - accepted[0]} steps accepted and "
            f"{rejected[1] - rejected[0]} rejected, mean {steps.mean() * 1e12:.2f} ps, "
            f"longest {steps.max() * 1e12:.2f} ps")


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
