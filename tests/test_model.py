import math
import shutil

import numpy as np
import pytest

from qtank import measure, model, ngspice
from qtank.spice_io import SpiceOutputError

# a tank and input network with round numbers, at the nominal supply
PARAMETERS = {
    "vdd_nominal": 1.2, "g_pin": 0.0, "c_pin": 0.0, "k_gate": 0.5, "k_gate_vdd": 0.0,
    "gm_in": 20e-3, "gm_in_vdd": 0.0,
    "c_band0": 2.0e-12, "c_band0_vdd": 0.0, "c_step": 40e-15, "c_step_vdd": 0.0,
    "c_extra": 0.5e-12, "c_extra_slope": 0.0, "c_extra_curve": 0.0,
    "code_ref": 16.0, "code_vdd": 0.0, "g_ref": 1e-3, "g_slope": 0.4e-3, "g_curve": 0.0,
}


def corner(folder):
    return ngspice.Corner("tt", "tt", 1.2, 27.0, "", folder / "header.spice", folder / "cells.spice", folder)


def resonance(capacitance, resistance, inductance=model.L_COIL):
    return math.sqrt(inductance / capacitance - resistance ** 2) / inductance / (2 * math.pi)


def test_closed_form_at_resonance():
    # band 5 and code 11: C = 2.3 pF, shunt 3 mS; at the susceptance zero the gain
    # is the gate voltage times gm over the net conductance, inverted
    capacitance = 2.0e-12 - 5 * 40e-15 + 0.5e-12
    resistance = model.coil_resistance(27)
    f0 = resonance(capacitance, resistance)
    net = 3e-3 + model.coil_conductance(f0, resistance)
    h = model.model_gain([f0], PARAMETERS, 11, 5, 1.2, 27)[0]
    assert h.real == pytest.approx(-0.5 * 20e-3 / net, rel=1e-9)
    assert abs(h.imag) < 1e-9 * abs(h.real)
    quality = 2 * math.pi * f0 * model.L_COIL / resistance
    assert net == pytest.approx(3e-3 + 1 / (resistance * (1 + quality ** 2)), rel=1e-9)


def test_coil_warms_by_its_coefficient():
    assert model.coil_resistance(85) == pytest.approx(5.67, abs=0.01)
    assert model.coil_resistance(-20) == pytest.approx(4.15, abs=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_compiled_model_matches_its_closed_form(tmp_path):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing: run 'make model'")
    capacitance = 2.0e-12 - 5 * 40e-15 + 0.5e-12
    f0 = resonance(capacitance, model.coil_resistance(27))
    freq, h, _ = model.run_model(corner(tmp_path), PARAMETERS, 11, 5, 1.2, sweep=(0.99 * f0, 1.01 * f0, 3))
    expected = model.model_gain(freq, PARAMETERS, 11, 5, 1.2, 27)
    assert np.allclose(h, expected, rtol=1e-6)
    assert h[1].real == pytest.approx(-0.5 * 20e-3 / (3e-3 + model.coil_conductance(f0, model.coil_resistance(27))),
                                      rel=1e-6)


def test_model_run_fails_without_its_osdi(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(ngspice.SimulationError):
        model.run_model(corner(tmp_path), PARAMETERS, 11, 5, 1.2)


def test_resonance_of_a_synthetic_tank_gives_back_its_parts():
    capacitance, shunt, resistance = 2.4e-12, 1.5e-3, 4.83
    freq = np.linspace(2.0e9, 2.8e9, 801)
    omega = 2 * np.pi * freq
    z = 1 / (1j * omega * capacitance + shunt + 1 / (resistance + 1j * omega * model.L_COIL))
    frequency, conductance = measure.resonance_conductance(freq, z)
    assert model.resonance_capacitance(frequency, resistance) == pytest.approx(capacitance, rel=1e-4)
    assert conductance - model.coil_conductance(frequency, resistance) == pytest.approx(shunt, rel=1e-3)


def test_input_fit_recovers_a_known_network():
    freq = np.linspace(1.9e9, 2.9e9, 101)
    omega = 2 * np.pi * freq
    pin = 1 / (1 + 50 * (1e-4 + 1j * omega * 0.25e-12))
    g_pin, c_pin, k_gate = model.fit_input(freq, 1.0, pin, 0.9 * pin)
    assert g_pin == pytest.approx(1e-4, rel=1e-6)
    assert c_pin == pytest.approx(0.25e-12, rel=1e-6)
    assert k_gate == pytest.approx(0.9, rel=1e-9)


def test_input_fit_refuses_a_gate_that_is_no_divider_of_the_pin():
    freq = np.linspace(1.9e9, 2.9e9, 101)
    pin = 1 / (1 + 50 * 1j * 2 * np.pi * freq * 0.25e-12)
    with pytest.raises(model.FitError):
        model.fit_input(freq, 1.0, pin, 0.9 * pin * np.linspace(1, 2, freq.size))


def test_bank_fit_recovers_a_known_bank():
    supplies, bands = model.SUPPLIES, model.BANDS
    capacitances = [[2.07e-12 + 35e-15 * (supply - 1.2) - (36.5e-15 + 3e-15 * (supply - 1.2)) * band
                     for band in bands] for supply in supplies]
    fitted = model.fit_bank(supplies, bands, capacitances, 1.2)
    assert fitted["c_band0"] == pytest.approx(2.07e-12, rel=1e-9)
    assert fitted["c_step"] == pytest.approx(36.5e-15, rel=1e-9)
    assert fitted["c_band0_vdd"] == pytest.approx(35e-15, rel=1e-6)
    assert fitted["c_step_vdd"] == pytest.approx(3e-15, rel=1e-6)


def test_bank_fit_refuses_a_bank_that_grows_with_the_band():
    capacitances = [[2.0e-12 + 36e-15 * band for band in model.BANDS] for _ in model.SUPPLIES]
    with pytest.raises(model.FitError):
        model.fit_bank(model.SUPPLIES, model.BANDS, capacitances, 1.2)


def synthetic_shunts(code_vdd):
    codes = np.array(model.DAMPING_CODES, dtype=float)
    rows = []
    for supply in model.SUPPLIES:
        offset = model.effective_code(codes, supply - 1.2, code_vdd) - 16
        rows.append(-5.8e-3 - 0.4e-3 * offset + 6e-6 * offset ** 2)
    return codes, rows


def test_damping_fit_recovers_slope_curvature_and_supply_scaling():
    codes, rows = synthetic_shunts(0.85)
    fitted = model.fit_damping(codes, rows, model.SUPPLIES, 1.2)
    assert fitted["g_ref"] == pytest.approx(-5.8e-3, rel=1e-6)
    assert fitted["g_slope"] == pytest.approx(0.4e-3, rel=1e-6)
    assert fitted["g_curve"] == pytest.approx(6e-6, rel=1e-4)
    assert fitted["code_vdd"] == pytest.approx(0.85, rel=1e-4)


def test_damping_fit_refuses_a_damping_that_rises_with_the_code():
    codes, rows = synthetic_shunts(0.85)
    with pytest.raises(model.FitError):
        model.fit_damping(codes, [-row for row in rows], model.SUPPLIES, 1.2)


def test_damping_fit_refuses_scattered_conductances():
    codes, rows = synthetic_shunts(0.85)
    scatter = np.random.default_rng(3).normal(0, 2e-3, (len(rows), len(codes)))
    with pytest.raises(model.FitError):
        model.fit_damping(codes, np.array(rows) + scatter, model.SUPPLIES, 1.2)


def test_corner_supply_must_be_one_of_the_block_supplies():
    with pytest.raises(model.FitError):
        model.supply_index(1.25)


def test_damping_read_fails_on_a_missing_run(tmp_path):
    with pytest.raises(SpiceOutputError):
        model.differential_resonance(tmp_path, 9, 12)


def test_damping_read_fails_on_a_garbled_run(tmp_path):
    (tmp_path / "ac_dm_9_12.txt").write_text("frequency v(outp) v(outp) v(outn) v(outn)\n2.4e9 1 0 nan 0\n")
    with pytest.raises(SpiceOutputError):
        model.differential_resonance(tmp_path, 9, 12)


def test_analysis_time_must_be_in_the_log():
    assert model.analysis_seconds("Total analysis time (seconds) = 0\nTotal analysis time (seconds) = 0.042\n") == 0.042
    with pytest.raises(ngspice.SimulationError):
        model.analysis_seconds("No. of Data Rows : 1001\n")


def test_net_conductance_is_the_peak_of_the_closed_form():
    capacitance = 2.0e-12 - 5 * 40e-15 + 0.5e-12
    f0 = resonance(capacitance, model.coil_resistance(27))
    h = model.model_gain([f0], PARAMETERS, 11, 5, 1.2, 27)[0]
    assert abs(h) == pytest.approx(0.5 * 20e-3 / model.net_conductance(PARAMETERS, 11, 5, 1.2, 27), rel=1e-9)
