import json
import math
import re

import numpy as np
from scipy.optimize import least_squares

from . import calibration, measure, ngspice, tank
from .schedule import TARGET_HZ, Schedule
from .spice_io import read_wrdata

OSDI = ngspice.ROOT / "build" / "model" / "qtank.osdi"
PARAMETER_FILE = "model_parameters.json"

SOURCE_HALF_OHM = 50.0
L_COIL = 1.6e-9
R_COIL = 4.83
COIL_TC = 3.0e-3

# every block run is made at these supplies, the corner's own among them
SUPPLIES = (1.08, 1.2, 1.32)
BANDS = list(range(16))
DAMPING_CODES = list(range(4, 32, 4))
CODE_REF = 16
CODE_BASE = 1
GAIN_SWEEP = (1.9e9, 2.9e9, 1001)

# largest misfits accepted before a fit counts as garbage
INPUT_MISFIT = 0.01
BANK_MISFIT_F = 3e-15
DAMPING_MISFIT_S = 0.3e-3
EXTRA_MISFIT_F = 25e-15

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class FitError(ngspice.SimulationError):
    pass


class BlockRuns:
    """CPU seconds of the block runs of one bench run."""
    cpu = 0.0

    @classmethod
    def run(cls, deck, corner, name, values):
        log, cpu = ngspice.run_deck(deck, corner, name, values)
        cls.cpu += cpu
        return log


def coil_resistance(celsius):
    return R_COIL * (1 + COIL_TC * (celsius - 27))


def resonance_capacitance(frequency, resistance, inductance=L_COIL):
    """Capacitance that resonates with a series R L branch where the
    susceptance of the parallel tank crosses zero."""
    omega = 2 * math.pi * frequency
    return inductance / (resistance ** 2 + (omega * inductance) ** 2)


def coil_conductance(frequency, resistance, inductance=L_COIL):
    """Real part of the series R L branch's admittance."""
    omega = 2 * math.pi * frequency
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def supply_index(corner_vdd):
    matches = [index for index, supply in enumerate(SUPPLIES) if abs(supply - corner_vdd) < 1e-6]
    if not matches:
        raise FitError(f"the corner's supply {corner_vdd} V is not one of {SUPPLIES}")
    return matches[0]


def relative_slope(supplies, values, nominal):
    """Value at the nominal supply and its change per volt relative to it,
    from a straight line through every supply."""
    slope, intercept = np.polyfit(np.asarray(supplies) - nominal, values, 1)
    if intercept == 0:
        raise FitError("a value that is zero at the nominal supply has no relative slope")
    return float(intercept), float(slope / intercept)


def fit_input(freq, emf, pin, gate, source_half=SOURCE_HALF_OHM):
    """Pin admittance and gate over pin ratio from the transfer of one supply.
    The differential pin voltage is EMF / (1 + Rs Y) for each half's Rs."""
    freq = np.asarray(freq, dtype=float)
    admittance = (emf / pin - 1) / source_half
    omega = 2 * math.pi * freq
    g_pin = float(np.mean(admittance.real))
    c_pin = float(np.linalg.lstsq(omega[:, None], admittance.imag, rcond=None)[0][0])
    ratio = gate / pin
    k_gate = float(np.mean(ratio.real))
    fitted = emf / (1 + source_half * (g_pin + 1j * omega * c_pin)) * k_gate
    misfit = float(np.max(np.abs(fitted / gate - 1)))
    if not (misfit < INPUT_MISFIT and c_pin > 0 and g_pin > -1e-5 and 0 < k_gate <= 1.05):
        raise FitError(f"input network fit is garbage: g_pin {g_pin:.3g} S, c_pin {c_pin:.3g} F, "
                       f"k_gate {k_gate:.3g}, misfit {misfit:.3g}")
    return max(g_pin, 0.0), c_pin, k_gate


def fit_bank(supplies, bands, capacitances, nominal):
    """C = c_band0 + c_band0_vdd dv - (c_step + c_step_vdd dv) band, over every supply and band."""
    rows, targets = [], []
    for supply, row in zip(supplies, capacitances):
        dv = supply - nominal
        for band, capacitance in zip(bands, row):
            rows.append([1, dv, -band, -band * dv])
            targets.append(capacitance)
    solution, *_ = np.linalg.lstsq(np.array(rows, dtype=float), np.array(targets), rcond=None)
    misfit = float(np.max(np.abs(np.array(rows) @ solution - targets)))
    c_band0, c_band0_vdd, c_step, c_step_vdd = (float(value) for value in solution)
    if not (misfit < BANK_MISFIT_F and c_band0 > 0 and c_step > 0):
        raise FitError(f"varicap bank fit is garbage: c_band0 {c_band0:.3g} F, c_step {c_step:.3g} F, "
                       f"misfit {misfit:.3g} F")
    return {"c_band0": c_band0, "c_band0_vdd": c_band0_vdd, "c_step": c_step, "c_step_vdd": c_step_vdd}


def bank_capacitance(parameters, band, dv=0.0):
    return (parameters["c_band0"] + parameters["c_band0_vdd"] * dv
            - (parameters["c_step"] + parameters["c_step_vdd"] * dv) * band)


def effective_code(codes, dv, code_vdd, code_base=CODE_BASE):
    return (np.asarray(codes, dtype=float) + code_base) * (1 + code_vdd * dv) - code_base


def fit_damping(codes, shunts, supplies, nominal, code_ref=CODE_REF):
    """Shunt conductance per code as a parabola about code_ref at the nominal
    supply, and the supply's scaling of the code from the other supplies.
    shunts holds one row of conductances over codes for each supply."""
    codes = np.asarray(codes, dtype=float)
    shunts = np.asarray(shunts, dtype=float)
    index = supply_index(nominal)
    curve, slope, reference = np.polyfit(codes - code_ref, shunts[index], 2)

    def shunt(code):
        offset = code - code_ref
        return reference + slope * offset + curve * offset ** 2

    def misfits(guess):
        return np.concatenate([shunt(effective_code(codes, supply - nominal, guess[0])) - row
                               for supply, row in zip(supplies, shunts)])

    code_vdd = float(least_squares(misfits, [0.0]).x[0])
    misfit = float(np.max(np.abs(misfits([code_vdd]))))
    if not (misfit < DAMPING_MISFIT_S and slope < 0):
        raise FitError(f"damping fit is garbage: slope {-slope * 1e3:.3g} mS per code, "
                       f"misfit {misfit * 1e3:.3g} mS")
    return {"g_ref": float(reference), "g_slope": float(-slope), "g_curve": float(curve),
            "code_vdd": code_vdd, "code_ref": float(code_ref)}


def fit_extra(codes, capacitances, code_ref=CODE_REF):
    """What the assembled tank adds to the bank, as a parabola in the code."""
    codes = np.asarray(codes, dtype=float)
    curve, slope, reference = np.polyfit(codes - code_ref, capacitances, 2)
    misfit = float(np.max(np.abs(np.polyval([curve, slope, reference], codes - code_ref) - capacitances)))
    if not misfit < EXTRA_MISFIT_F:
        raise FitError(f"tank capacitance fit is garbage: misfit {misfit:.3g} F")
    return {"c_extra": float(reference), "c_extra_slope": float(slope), "c_extra_curve": float(curve)}


def tank_parts(parameters, code, band, supply):
    """Capacitance and shunt conductance of each tank in the model."""
    dv = supply - parameters["vdd_nominal"]
    offset = float(effective_code(code, dv, parameters["code_vdd"])) - parameters["code_ref"]
    capacitance = (bank_capacitance(parameters, band, dv) + parameters["c_extra"]
                   + parameters["c_extra_slope"] * offset + parameters["c_extra_curve"] * offset ** 2)
    shunt = parameters["g_ref"] - parameters["g_slope"] * offset + parameters["g_curve"] * offset ** 2
    return capacitance, shunt


def net_conductance(parameters, code, band, supply, celsius):
    """Net conductance of the model's tank at its resonance; zero or below
    means that the differential mode is undamped."""
    capacitance, shunt = tank_parts(parameters, code, band, supply)
    resistance = coil_resistance(celsius)
    omega_squared = (L_COIL / capacitance - resistance ** 2) / L_COIL ** 2
    return shunt + resistance / (resistance ** 2 + omega_squared * L_COIL ** 2)


def model_gain(frequency, parameters, code, band, supply, celsius):
    """Closed form of the model's differential gain from the source EMF."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    dv = supply - parameters["vdd_nominal"]
    pin = 1 / (1 + SOURCE_HALF_OHM * (parameters["g_pin"] + 1j * omega * parameters["c_pin"]))
    gate = pin * parameters["k_gate"] * (1 + parameters["k_gate_vdd"] * dv)
    gm = parameters["gm_in"] * (1 + parameters["gm_in_vdd"] * dv)
    capacitance, shunt = tank_parts(parameters, code, band, supply)
    resistance = coil_resistance(celsius)
    admittance = 1j * omega * capacitance + shunt + 1 / (resistance + 1j * omega * L_COIL)
    return -gate * gm / admittance


# block runs

def run_input(corner, nominal):
    BlockRuns.run("model_input.sp", corner, "model_input", supply_plan())
    fits = []
    for index in range(len(SUPPLIES)):
        table = read_wrdata(corner.folder / f"input_{index}.txt",
                            ["v(inp)", "v(inn)", "v(gatep)", "v(gaten)"], complex_values=True)
        pin = table["v(inp)"] - table["v(inn)"]
        gate = table["v(gatep)"] - table["v(gaten)"]
        fits.append(fit_input(table["frequency"], 1.0, pin, gate))
        if index == supply_index(nominal):
            freq = table["frequency"]
            print(f"note: source EMF to pins {measure.gain_at(freq, pin, TARGET_HZ):.3f} dB, "
                  f"to gates {measure.gain_at(freq, gate, TARGET_HZ):.3f} dB at 2.4 GHz")
    g_pin, c_pin, k_gate = (np.array(column) for column in zip(*fits))
    index = supply_index(nominal)
    k_nominal, k_slope = relative_slope(SUPPLIES, k_gate, nominal)
    return {"g_pin": float(g_pin[index]), "c_pin": float(c_pin[index]), "k_gate": k_nominal,
            "k_gate_vdd": k_slope}


def run_gm(corner, nominal):
    BlockRuns.run("model_gm.sp", corner, "model_gm", supply_plan())
    values = []
    for index in range(len(SUPPLIES)):
        table = read_wrdata(corner.folder / f"gm_{index}.txt",
                            ["v(gatep)", "v(gaten)", "i(vdp)", "i(vdn)"], complex_values=True)
        transfer = (table["i(vdp)"] - table["i(vdn)"]) / (table["v(gatep)"] - table["v(gaten)"])
        values.append(float(transfer.real[0]))
    if not all(5e-3 < value < 100e-3 for value in values):
        raise FitError(f"input pair gm is garbage: {values}")
    gm_in, gm_in_vdd = relative_slope(SUPPLIES, values, nominal)
    return {"gm_in": gm_in, "gm_in_vdd": gm_in_vdd}


def run_bank(corner, nominal):
    BlockRuns.run("model_varicap.sp", corner, "model_varicap", supply_plan())
    resistance = coil_resistance(corner.temp)
    capacitances = []
    for index in range(len(SUPPLIES)):
        row = []
        for band in BANDS:
            table = read_wrdata(corner.folder / f"varicap_{index}_{band}.txt", ["v(tank)"], complex_values=True)
            frequency, _ = measure.resonance_conductance(table["frequency"], table["v(tank)"])
            row.append(resonance_capacitance(frequency, resistance))
        capacitances.append(row)
    return fit_bank(SUPPLIES, BANDS, capacitances, nominal)


def differential_resonance(folder, band, code):
    """Resonance and net conductance of one tank in the differential mode,
    read from the half difference so that a near-oscillating common mode
    cannot take its place."""
    freq, table = tank.response(folder, "dm", band, code)
    return measure.resonance_conductance(freq, (table["v(outp)"] - table["v(outn)"]) / 2)


def run_damping(corner, band, bank, nominal):
    resistance = coil_resistance(corner.temp)
    shunts, extras, nets = [], [], []
    codes = DAMPING_CODES
    for supply in SUPPLIES:
        BlockRuns.run("model_tank.sp", corner, f"model_tank_{supply * 1e3:.0f}mv",
                      {"band_first": band, "band_last": band, "code_first": codes[0], "code_last": codes[-1],
                       "code_step": codes[1] - codes[0], "supply": supply})
        row_shunt, row_extra, row_net = [], [], []
        for code in codes:
            frequency, conductance = differential_resonance(corner.folder, band, code)
            row_net.append(conductance)
            row_shunt.append(conductance - coil_conductance(frequency, resistance))
            row_extra.append(resonance_capacitance(frequency, resistance)
                             - bank_capacitance(bank, band, supply - nominal))
        shunts.append(row_shunt)
        extras.append(row_extra)
        nets.append(row_net)
    index = supply_index(nominal)
    for code, net in zip(DAMPING_CODES, nets[index]):
        print(f"note: band {band} code {code} differential net conductance {net * 1e3:.3f} mS")
    zero, found = tank.zero_code(DAMPING_CODES, nets[index], "differential")
    parameters = fit_damping(DAMPING_CODES, shunts, SUPPLIES, nominal)
    parameters.update(fit_extra(DAMPING_CODES, extras[index]))
    return parameters, (zero if found else None)


def supply_plan():
    return {"supply_first": SUPPLIES[0], "supply_step": SUPPLIES[1] - SUPPLIES[0],
            "supply_count": len(SUPPLIES)}


def fit_corner(corner, band):
    """Every model parameter from block runs at this corner, with the tank
    damping read at the given band."""
    nominal = corner.vdd
    supply_index(nominal)
    parameters = {"vdd_nominal": nominal}
    parameters.update(run_input(corner, nominal))
    parameters.update(run_gm(corner, nominal))
    bank = run_bank(corner, nominal)
    parameters.update(bank)
    damping, zero = run_damping(corner, band, bank, nominal)
    parameters.update(damping)
    return parameters, zero


# model runs

def link_osdi(folder):
    if not OSDI.is_file():
        raise ngspice.SimulationError(f"{OSDI} does not exist (run 'make model')")
    ngspice.link(OSDI, folder / "qtank.osdi")


def analysis_seconds(log):
    """CPU seconds that ngspice reports for its analyses, the last report of the log."""
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise ngspice.SimulationError("the log holds no analysis time")
    return float(found[-1])


def run_model(corner, parameters, code, band, supply, name="model_gain", sweep=GAIN_SWEEP):
    link_osdi(corner.folder)
    values = dict(parameters)
    values.update(code=code, band=band, supply=supply, celsius=corner.temp,
                  start_hz=sweep[0], stop_hz=sweep[1], points=sweep[2])
    log, cpu = ngspice.run_deck("model_gain.sp", corner, name, values)
    table = read_wrdata(corner.folder / "model_gain.txt", ["v(outp)", "v(outn)"], complex_values=True)
    return table["frequency"], table["v(outp)"] - table["v(outn)"], analysis_seconds(log)


def transistor_sweep(corner, band, code, sweep=GAIN_SWEEP):
    """The same gain sweep on transistors, for its CPU time."""
    log, _ = ngspice.run_deck("ac_noise.sp", corner, f"transistor_gain_band{band}_code{code}",
                              tank.plan(band, band, code, code, gain=1, sweep=sweep))
    freq, h = tank.gain_response(corner.folder, band, code)
    return freq, h, analysis_seconds(log)


def write_parameters(folder, parameters, corner, band, code):
    record = {"corner": corner.name, "band": band, "code": code, "celsius": corner.temp,
              "parameters": parameters}
    (folder / PARAMETER_FILE).write_text(json.dumps(record, indent=1) + "\n")


def bench(corner):
    """Calibration as the calibrated bench runs it, block runs at the same
    corner, and the model's peak gain at the calibrated code against the
    transistors'."""
    link_osdi(corner.folder)
    sweep = tank.Sweep()
    prediction = calibration.predict(corner, sweep)
    band, damping = calibration.band_choice(corner, sweep, prediction)
    run = calibration.calibrate_and_judge(corner, band, damping, Schedule(tail=0.0, powered=True), sweep, burst_emf=0)
    code = max(run.calibration.code, 0)
    calibration.figure("valid", run.valid)
    calibration.figure("code", code)
    calibration.figure("band", band)

    parameters, zero = fit_corner(corner, band)
    write_parameters(corner.folder, parameters, corner, band, code)
    for name, value in parameters.items():
        print(f"note: model parameter {name} {value:.6g}")
    if zero is not None:
        calibration.figure("differential_zero_code", zero)
    calibration.figure("gm_in_ms", parameters["gm_in"] * 1e3)
    calibration.figure("c_step_ff", parameters["c_step"] * 1e15)
    calibration.figure("g_slope_ms", parameters["g_slope"] * 1e3)
    calibration.figure("code_vdd_per_v", parameters["code_vdd"])

    freq, h, model_cpu = run_model(corner, parameters, code, band, corner.vdd)
    model_peak = measure.peak(freq, h)
    _, _, transistor_cpu = transistor_sweep(corner, band, code)
    print(f"note: model peak {model_peak.gain_db:.3f} dB at {model_peak.frequency / 1e6:.1f} MHz, "
          f"transistors {run.peak.gain_db:.3f} dB at {run.peak.frequency / 1e6:.1f} MHz")
    calibration.figure("model_peak_gain_db", model_peak.gain_db)
    calibration.figure("model_peak_mhz", model_peak.frequency / 1e6)
    calibration.figure("model_gain_db", measure.gain_at(freq, h, TARGET_HZ))
    calibration.publish(run.valid, [
        ("transistor_peak_gain_db", lambda: run.peak.gain_db),
        ("peak_gain_error_db", lambda: abs(model_peak.gain_db - run.peak.gain_db)),
    ])
    calibration.figure("model_sweep_cpu_s", model_cpu)
    calibration.figure("transistor_sweep_cpu_s", transistor_cpu)
    calibration.figure("sweep_cpu_ratio", transistor_cpu / max(model_cpu, 1e-3))
    calibration.figure("transient_cpu_s", run.transient_cpu)
    calibration.figure("ac_cpu_s", sweep.cpu)
    calibration.figure("block_cpu_s", BlockRuns.cpu)
