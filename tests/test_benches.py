import json
from types import SimpleNamespace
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


class FakeProbe:
    """Net conductance of both modes as functions of the code."""

    def __init__(self, common, differential):
        self.modes = common, differential
        self.runs = []

    def __call__(self, corner, band, codes, sweep):
        codes = list(codes)
        self.runs.append(codes)
        return [self.modes[0](code) for code in codes], [self.modes[1](code) for code in codes]

    def every_code(self):
        return tank.damping_from(8, tank.CODES, *self(None, 8, tank.CODES, None))

    @property
    def codes(self):
        return sum(self.runs, [])


def bowed(zero, slope=0.4e-3, bow=0.008e-3):
    return lambda code: slope * (zero - code) + bow * (code - zero) ** 2


def search(monkeypatch, common, differential):
    fake = FakeProbe(common, differential)
    monkeypatch.setattr(tank, "probe", fake)
    found = tank.damping_search(None, 8, None)
    return fake, found


@pytest.mark.parametrize("zeros", [(15.54, 21.74), (9.4, 13.6), (16.0, 21.0), (0.5, 3.2), (27.6, 30.9),
                                   (22.0, 22.3)])
def test_search_finds_the_zeros_of_the_sweep_of_every_code(monkeypatch, zeros):
    fake, found = search(monkeypatch, bowed(zeros[0]), bowed(zeros[1]))
    assert fake.runs[0] == list(range(0, 29, 4))
    assert len(fake.codes) <= 13
    assert len(set(fake.codes)) == len(fake.codes)
    whole = fake.every_code()
    assert found.common_zero == whole.common_zero
    assert found.differential_zero == whole.differential_zero
    assert (found.common_found, found.differential_found) == (True, True)


def test_search_sweeps_the_two_codes_around_the_estimate_of_each_zero(monkeypatch):
    fake, found = search(monkeypatch, bowed(15.54), bowed(21.74))
    assert fake.runs[1:] == [[15], [21, 22]]
    assert found.codes == [0, 4, 8, 12, 15, 16, 20, 21, 22, 24, 28]
    assert found.common_zero == pytest.approx(15.54, abs=0.05)


def test_search_sweeps_past_the_coarse_codes_for_a_mode_that_never_crosses(monkeypatch, capsys):
    fake, found = search(monkeypatch, bowed(25.5), bowed(40.0))
    assert fake.runs[1:] == [[25, 26], [29, 30, 31]]
    assert not found.differential_found
    assert found.differential_zero == 32.0
    assert found.codes[-1] == 31
    assert "never crosses zero damping over codes 0 to 31" in capsys.readouterr().out
    assert found.common_zero == fake.every_code().common_zero


def test_search_takes_a_mode_undamped_at_the_lowest_code_as_below(monkeypatch):
    fake, found = search(monkeypatch, bowed(12.3), bowed(-2.0))
    assert fake.runs[1:] == [[13]]
    assert not found.differential_found
    assert found.differential_zero == -1.0
    assert found.lower_zero == -1.0
    whole = fake.every_code()
    assert (found.common_zero, found.differential_zero) == (whole.common_zero, whole.differential_zero)


def test_search_of_a_zero_on_a_coarse_code_reads_the_code_below_it(monkeypatch):
    fake, found = search(monkeypatch, bowed(16.0, bow=0), bowed(40.0))
    assert fake.runs[1] == [15]
    assert found.common_zero == 16.0


def test_search_narrows_again_when_the_estimate_misses(monkeypatch):
    fake, found = search(monkeypatch, lambda code: 1e-3 if code < 13.5 else -1e-3, bowed(40.0))
    assert fake.runs[1:] == [[14, 15], [29, 30, 31], [13]]
    assert found.common_zero == 13.5


def test_search_fails_on_a_missing_sweep(tmp_path):
    class Runs:
        def run(self, corner, name, values):
            self.values = values

    corner = ngspice.Corner("tt", "tt", 1.2, 27, "", None, None, tmp_path)
    runs = Runs()
    with pytest.raises(ValueError, match="file not found"):
        tank.damping_search(corner, 8, runs)
    assert (runs.values["code_first"], runs.values["code_last"], runs.values["code_step"]) == (0, 28, 4)
    assert runs.values["probe_runs"] == 1


def test_operating_code_is_the_lowest_oscillating_code_less_the_margin():
    damping = tank.Damping(9, [], [], [], 18.4, 26.1, True, True)
    assert tank.operating_code(damping, margin=5) == 14
    assert tank.operating_code(damping, margin=4) == 15
    assert np.isclose(damping.lower_zero, 18.4)


class Stop(Exception):
    pass


@pytest.mark.parametrize("bench, seed, powered", [
    ("calibrated", "", 0), ("calibrated", "2", 1), ("supply_tone", "", 1), ("band_edges", "", 1),
    ("two_tone", "", 1)])
def test_every_transient_bench_sets_only_parameters_of_the_deck(monkeypatch, bench, seed, powered):
    filled = []

    def run_deck(template, corner, name, values):
        filled.append(ngspice.fill_parameters((ngspice.BENCH / template).read_text(), values))
        raise Stop

    damping = tank.Damping(10, list(range(15, 23)), [], [], 17.4, 23.0, True, False)
    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    monkeypatch.setattr(benches, "predict", lambda corner, sweep: None)
    monkeypatch.setattr(benches, "band_choice", lambda corner, sweep, prediction, target=None: (10, damping))
    with pytest.raises(Stop):
        benches.BENCHES[bench](SimpleNamespace(seed=seed))
    assert ".param band = 10" in filled[0]
    assert f".param powered = {powered}" in filled[0]


def test_idle_offset_is_the_mean_before_the_burst():
    schedule = Schedule()
    # uneven steps of 5 to 15 ps, as a transient takes them
    steps = np.random.default_rng(1).uniform(5e-12, 15e-12, int(schedule.stop / 5e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = 0.5e-3 + 2e-3 * np.sin(2 * np.pi * 2.4e9 * t) + np.where(t > schedule.idle_end, 5e-3, 0.0)
    assert benches.idle_offset(t, v, schedule) == pytest.approx(0.5e-3, abs=2e-6)


def test_idle_offset_of_a_ramp_is_its_value_at_the_middle_of_the_window():
    schedule = Schedule()
    t = np.linspace(0, schedule.stop, 1001)
    middle = schedule.idle_end - benches.OFFSET_WINDOW_S / 2
    assert benches.idle_offset(t, 3.0 * t, schedule) == pytest.approx(3.0 * middle, rel=1e-9)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1e-6, 101), np.zeros(101)),
    (np.linspace(0, 3e-6, 101), np.zeros(100)),
    (np.array([]), np.array([])),
    (np.linspace(0, 3e-6, 101), np.full(101, np.nan)),
])
def test_idle_offset_fails_without_a_full_record(t, v):
    with pytest.raises(ValueError):
        benches.idle_offset(t, v, Schedule())
