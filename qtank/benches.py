import re
import resource
import sys

import numpy as np

from . import drift as drift_record
from . import measure, ngspice, tank
from .calibration import (available_dbm_to_emf, band_choice, calibrate_and_judge, figure, predict, publish,
                          zero_figures)
from .schedule import TARGET_HZ, Schedule
from .spice_io import read_wrdata

# Spectral windows run under reltol 1e-4 and the default abstol and vntol,
# which the deck switches in 20 ns ahead of the window, and its step pacer
# holds the steps below about 20 ps from there on. The calibrated step control
# before the switch detunes the tanks, and they take about 10 ns to settle
# after it (note: step control of the supply-tone bench).
SPECTRAL_STEP = {"spectral_tolerance": 1e-4, "spectral_current_tolerance": 1e-12,
                 "spectral_voltage_tolerance": 1e-6}
SPECTRAL_LEAD = 20e-9

# two-tone levels, available power of each tone. At -35 dBm the fundamental
# already rises only 0.90 dB/dB and IM3 2.43 dB/dB (note: the two-tone levels)
TWO_TONE_LEVELS_DBM = [-45.0, -40.0]

# The tones lie 10 MHz either side of 2.4 GHz. Every product of the tones
# and of the 20 MHz logic ripple then lies an odd multiple of 10 MHz from
# 2.4 GHz, and the bins at even multiples hold no product. They read the
# transient's floor and the logic's own harmonics (note: the two-tone levels).
TWO_TONE_HZ = [2.39e9, 2.41e9]
TWO_TONE_EMPTY_HZ = [2.36e9, 2.38e9, 2.42e9, 2.44e9]
BURST_EMF_V = 5e-3

DRAWN_CELLS = ["qtank_input_pair", "qtank_gm_pair"]

# gain code of the input short's isolation run, inside the operating codes
# of every corner
SHORT_CODE = 12

# output offset, averaged over the end of the idle window
OFFSET_WINDOW_S = 100e-9


def tank_zin(corner):
    """Re(Zin) of one active inductor at 2.4 GHz against the gain code, and
    the gain that the input short takes away while done is low."""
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

    # gain with the input short open and closed, at a code near the operating ones
    code = SHORT_CODE
    values = tank.plan(band, band, code, code, gain=1, sweep=(2.3e9, 2.5e9, 21))
    values["shorted_runs"] = 1
    sweep.run(corner, "input_short", values)
    freq, h = tank.gain_response(corner.folder, band, code)
    open_db = measure.gain_at(freq, h, TARGET_HZ)
    table = read_wrdata(corner.folder / f"ac_shorted_{band}_{code}.txt", tank.VECTORS, complex_values=True)
    shorted_db = measure.gain_at(table["frequency"], table["v(outp)"] - table["v(outn)"], TARGET_HZ)
    print(f"note: band {band} code {code}, gain {open_db:.2f} dB with done high, {shorted_db:.2f} dB with done low")

    figure("re_zin_code0_ohm", resistance[0])
    figure("re_zin_code28_ohm", resistance[-1])
    figure("re_zin_fall_ohm", resistance[0] - resistance[-1])
    figure("monotonic", int(np.all(steps < 0)))
    figure("input_short_db", open_db - shorted_db)
    figure("ac_cpu_s", sweep.cpu)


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


def idle_offset(t, v, schedule, window=OFFSET_WINDOW_S):
    """Time average of v over the last part of the idle window, which ends
    where the burst begins."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise ValueError("the output offset needs time and voltage records of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the output offset needs finite records")
    stop = schedule.idle_end
    start = stop - window
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"offset window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    times = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    return float(np.trapezoid(np.interp(times, t, v), times) / window)


def calibrated(corner):
    """Band choice, calibration from power-up with a carrier at the input,
    idle, burst and ring-down, then AC and .noise at the final code."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    band, damping = band_choice(corner, sweep, prediction)
    # Mismatch samples are judged on their ring-down alone, so they start
    # powered; the corners keep the hardest start.
    schedule = Schedule(powered=bool(corner.seed))
    run = calibrate_and_judge(corner, band, damping, schedule, sweep, burst_emf=BURST_EMF_V)
    t, table, calibration, peak = run.t, run.table, run.calibration, run.peak
    final = run.final

    def offset_mv():
        offset = 1e3 * idle_offset(t, table["v(outp)"] - table["v(outn)"], schedule)
        print(f"note: output offset {offset:+.3f} mV, the mean of v(outp) - v(outn) over the "
              f"{OFFSET_WINDOW_S * 1e9:.0f} ns before the burst")
        return offset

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
        ("offset_mv", offset_mv),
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
    prediction = predict(corner, sweep, every_band=True)
    frequencies = np.array([prediction.peaks[code].frequency for code in tank.BANDS])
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
    # one period of the supply tone and two of the clock
    window = 100e-9
    settle = 100e-9
    schedule = Schedule(tail=settle + window, powered=True)
    start = schedule.idle_end + settle
    run = calibrate_and_judge(corner, chosen, damping, schedule, sweep, tone_vpp=20e-3,
                              burst_emf=available_dbm_to_emf(-40), burst_off=schedule.stop,
                              spectral_from=start - SPECTRAL_LEAD, **SPECTRAL_STEP)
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
    targets = {2.3e9: "gain_2g3_db", 2.5e9: "gain_2g5_db"}
    prediction = predict(corner, sweep, targets=tuple(targets))
    cpu = 0.0
    for target, label in targets.items():
        chosen, damping = band_choice(corner, sweep, prediction, target)
        schedule = Schedule(tail=0.0, powered=True, burst=False)
        run = calibrate_and_judge(corner, chosen, damping, schedule, sweep, name=f"transient_{label}",
                                  burst_emf=0)
        cpu += run.transient_cpu
        print(f"note: {label} at band {chosen}, code {run.calibration.code}")
        final = run.final
        publish(run.valid, [(label, lambda: measure.gain_at(final.freq, final.h, target))])
    figure("transient_cpu_s", cpu)
    figure("ac_cpu_s", sweep.cpu)


def two_tone(corner):
    """Two tones at 2.39 and 2.41 GHz after calibration, at two levels."""
    sweep = tank.Sweep()
    prediction = predict(corner, sweep)
    chosen, damping = band_choice(corner, sweep, prediction)
    # two periods of the tone spacing and of the clock, in 10 MHz bins
    window = 100e-9
    settle = 50e-9
    # The second level's settle runs under the spectral step control. Half a
    # clock period is over 15 time constants of the tank's envelope.
    step_settle = 25e-9
    levels = TWO_TONE_LEVELS_DBM
    tones = TWO_TONE_HZ
    products = [2 * tones[0] - tones[1], 2 * tones[1] - tones[0]]
    schedule = Schedule(tail=settle + window + step_settle + window, powered=True)
    start = schedule.idle_end
    run = calibrate_and_judge(
        corner, chosen, damping, schedule, sweep, burst_emf=0,
        pair_first_emf=available_dbm_to_emf(levels[0]), pair_second_emf=available_dbm_to_emf(levels[1]),
        pair_low_hz=tones[0], pair_high_hz=tones[1], pair_on=start, pair_step=start + settle + window,
        pair_off=schedule.stop, spectral_from=start + settle - SPECTRAL_LEAD,
        **SPECTRAL_STEP)
    output = run.table["v(outp)"] - run.table["v(outn)"]

    fundamental, intermod, floor = [], [], []
    for index, level in enumerate(levels):
        begin = start + settle + index * (window + step_settle)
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


DETECTOR_FIGURES = ["trip_mv", "trip_ratio"]
QUIET_FIGURES = ["margin_mv", "tone_margin_mv", "tone_trips"]
DETECTOR_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def detector(corner):
    """Tank swing at which the comparator trips, and with the tanks quiet,
    the margin and the strobes under a supply tone. A mismatch sample runs
    the trip search alone, because only the trip spread row judges samples."""
    quiet = 0 if corner.seed else 1
    log, _ = ngspice.run_deck("detector.sp", corner, "detector", {"quiet_runs": quiet})
    printed = {}
    for line in log.splitlines():
        match = DETECTOR_FIGURE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    names = DETECTOR_FIGURES + (QUIET_FIGURES if quiet else [])
    missing = [name for name in names if name not in printed]
    if missing:
        raise ngspice.SimulationError("the detector deck printed no " + ", ".join(missing))
    for name in names:
        try:
            figure(name, float(printed[name]))
        except ValueError:
            raise ngspice.SimulationError(f"unparsed figure {name} = {printed[name]}") from None


def model(corner):
    from . import model as stage_model
    stage_model.bench(corner)


BENCHES = {"tank": tank_zin, "dac": dac, "calibrated": calibrated, "band": band, "detector": detector,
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
    figure("cpu_s", cpu_seconds())
    return 0


def cpu_seconds():
    """CPU time of this bench run: the driver and every simulator it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())
