import json
from pathlib import Path

import numpy as np
import pytest

from qtank import benches, calibration as judging, ngspice, tank
from qtank.schedule import Schedule

CASES = Path(__file__).parent / "cases"

JUDGED = ["power_mw", "residual_mv", "gain_db", "peak_gain_db", "bw_mhz", "peak_mhz", "nf_db",
          "gm_headroom_mv"]


def recorded(name):
    case = json.loads((CASES / name).read_text())
    calibration = judging.Calibration(**{**case["calibration"],
                                         "trials": [tuple(trial) for trial in case["calibration"]["trials"]]})
    sweep = case["damping"]
    common, common_found = tank.zero_code(sweep["codes"], sweep["common"], "common")
    differential, differential_found = tank.zero_code(sweep["codes"], sweep["differential"], "differential")
    damping = tank.Damping(sweep["band"], sweep["codes"], sweep["common"], sweep["differential"],
                           common, differential, common_found, differential_found)
    return case, calibration, damping


def judge(case, calibration, damping, monkeypatch):
    # the cases were recorded with the margin and the trial length of their run
    monkeypatch.setattr(judging, "MARGIN", case["margin"])
    monkeypatch.setattr(Schedule, "expected_cycles", case["expected_cycles"])
    valid = judging.validity(calibration, damping, case["idle_oscillating"], Schedule())
    judging.publish(valid, [(name, lambda value=value: value) for name, value in case["measured"].items()])
    return valid


def printed(text):
    return {line.split(" = ")[0] for line in text.splitlines() if " = " in line}


def test_invalid_calibration_prints_no_figure_judged_after_it(capsys, monkeypatch):
    case, calibration, damping = recorded("invalid_calibration.json")
    assert judge(case, calibration, damping, monkeypatch) == 0
    output = capsys.readouterr().out
    assert not printed(output) & set(JUDGED)
    assert "note: invalid," in output
    assert "not measured" in output


def test_valid_calibration_prints_every_judged_figure(capsys, monkeypatch):
    case, calibration, damping = recorded("valid_calibration.json")
    assert judge(case, calibration, damping, monkeypatch) == 1
    assert set(JUDGED) <= printed(capsys.readouterr().out)


def test_judged_figure_is_not_measured_after_an_invalid_calibration():
    def fails():
        raise AssertionError("measured after an invalid calibration")
    judging.publish(0, [("gain_db", fails)])


class FakeSweep:
    """Damping that falls linearly through zero at the given codes."""

    def __init__(self, common_zero, differential_zero):
        self.zeros = common_zero, differential_zero
        self.swept = []

    def __call__(self, corner, band, codes, sweep):
        codes = list(codes)
        self.swept.append(codes)
        common = [self.zeros[0] - code for code in codes]
        differential = [self.zeros[1] - code for code in codes]
        first, found_first = tank.zero_code(codes, common, "common")
        second, found_second = tank.zero_code(codes, differential, "differential")
        return tank.Damping(band, codes, common, differential, first, second, found_first, found_second)


def prediction(common_zero, differential_zero, band=tank.MIDDLE_BAND):
    codes = tank.CODES
    return tank.Damping(band, codes, [], [], common_zero, differential_zero, True, True)


def test_second_sweep_covers_only_the_codes_near_the_predicted_zero(monkeypatch):
    fake = FakeSweep(18.9, 26.5)
    monkeypatch.setattr(tank, "damping_sweep", fake)
    damping = tank.near_zero(None, 9, prediction(18.4, 26.1), None)
    assert fake.swept == [list(range(15, 22))]
    assert damping.common_zero == pytest.approx(18.9)
    assert damping.lower_zero == pytest.approx(18.9)


def test_second_sweep_opens_to_every_code_when_the_zero_moved_out(monkeypatch):
    fake = FakeSweep(27.5, 30.5)
    monkeypatch.setattr(tank, "damping_sweep", fake)
    damping = tank.near_zero(None, 8, prediction(18.4, 26.1), None)
    assert fake.swept[-1] == tank.CODES
    assert damping.common_zero == pytest.approx(27.5)


def test_operating_code_is_the_lowest_oscillating_code_less_the_margin():
    damping = tank.Damping(9, [], [], [], 18.4, 26.1, True, True)
    assert tank.operating_code(damping, margin=5) == 14
    assert tank.operating_code(damping, margin=4) == 15
    assert np.isclose(damping.lower_zero, 18.4)


class Stop(Exception):
    pass


@pytest.mark.parametrize("bench", ["calibrated", "supply_tone", "band_edges", "two_tone"])
def test_every_transient_bench_sets_only_parameters_of_the_deck(monkeypatch, bench):
    filled = []

    def run_deck(template, corner, name, values):
        filled.append(ngspice.fill_parameters((ngspice.BENCH / template).read_text(), values))
        raise Stop

    damping = tank.Damping(10, list(range(15, 23)), [], [], 17.4, 23.0, True, False)
    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    monkeypatch.setattr(benches, "predict", lambda corner, sweep: None)
    monkeypatch.setattr(benches, "band_choice", lambda corner, sweep, prediction, target=None: (10, damping))
    with pytest.raises(Stop):
        benches.BENCHES[bench](None)
    assert ".param band = 10" in filled[0]


def test_spectral_steps_are_counted_from_the_switch():
    t = np.concatenate([np.arange(0, 100e-9, 50e-12), np.arange(100e-9, 110e-9 + 1e-15, 10e-12)])
    note = judging.spectral_steps(t, 100e-9, [2000, 3001], [40, 95])
    assert note == ("from 100.0 ns on, 1001 steps accepted and 55 rejected, mean 10.00 ps, "
                    "longest 10.00 ps")


def test_spectral_steps_need_the_count_at_the_switch():
    t = np.arange(0, 110e-9, 10e-12)
    with pytest.raises(ngspice.SimulationError):
        judging.spectral_steps(t, 100e-9, [3001], [95])
    with pytest.raises(ngspice.SimulationError):
        judging.spectral_steps(t, 200e-9, [2000, 3001], [40, 95])
