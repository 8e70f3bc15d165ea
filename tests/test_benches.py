import json
import math
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

from qtank import benches, calibration as judging, measure, ngspice, tank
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


class FakeProbe:
    """Net conductance of both modes as functions of the code."""

    def __init__(self, common, differential):
        self.modes = common, differential
        self.runs = []

    def __call__(self, corner, band, codes, sweep):
        codes = list(codes)
        self.runs.append(codes)
        return [self.modes[0](code) for code in codes], [self.modes[1](code) for code in codes]

    def sweep_of(self, band, codes):
        codes = list(codes)
        return tank.damping_from(band, codes, [self.modes[0](code) for code in codes],
                                 [self.modes[1](code) for code in codes])

    def every_code(self):
        return self.sweep_of(8, tank.CODES)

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


def prediction(common_zero, differential_zero, band=tank.MIDDLE_BAND):
    return tank.Damping(band, tank.CODES, [], [], common_zero, differential_zero, True, True)


def window_sweep(fake, band, predicted):
    """Both modes at every code of the window around the predicted zero, and
    at every code when the window does not hold the zero."""
    width = tank.WINDOW_CODES + tank.WINDOW_PER_BAND * abs(band - predicted.band)
    lowest = max(math.floor(predicted.lower_zero - width), 0)
    highest = min(math.ceil(predicted.common_zero + width), 31)
    damping = fake.sweep_of(band, range(lowest, highest + 1))
    below = not damping.differential_found and damping.differential[0] <= 0
    if (not damping.common_found or below) and (lowest, highest) != (0, 31):
        damping = fake.sweep_of(band, tank.CODES)
    return damping


def near(monkeypatch, predicted, band, common, differential):
    fake = FakeProbe(common, differential)
    monkeypatch.setattr(tank, "probe", fake)
    found = tank.near_zero(None, band, predicted, None)
    return fake, found


def same_zeros(found, whole):
    return ((found.common_zero, found.differential_zero, found.common_found, found.differential_found)
            == (whole.common_zero, whole.differential_zero, whole.common_found, whole.differential_found))


@pytest.mark.parametrize("predicted, band, zeros", [
    ((15.54, 21.74), 9, (15.31, 21.5)),
    ((26.22, 32.0), 13, (24.13, 23.25)),
    ((9.67, 13.94), 5, (10.09, 14.6)),
    ((18.4, 20.1), 9, (18.9, 19.6)),
    ((29.5, 32.0), 12, (30.2, 32.5)),
    ((1.5, 4.0), 4, (0.7, 3.1)),
    ((16.2, 25.0), 8, (16.0, 24.0)),
])
def test_window_search_finds_the_zeros_of_the_sweep_of_the_window(monkeypatch, predicted, band, zeros):
    fake, found = near(monkeypatch, prediction(*predicted), band, bowed(zeros[0]), bowed(zeros[1]))
    whole = window_sweep(fake, band, prediction(*predicted))
    assert same_zeros(found, whole)
    assert set(found.codes) <= set(whole.codes)
    assert len(set(fake.codes)) == len(fake.codes) < len(whole.codes)


def test_window_search_starts_at_the_predicted_zero_and_checks_the_top_of_the_window(monkeypatch, capsys):
    fake, found = near(monkeypatch, prediction(15.54, 21.74), 9, bowed(15.31), bowed(21.5))
    assert fake.runs == [[15, 16], [19]]
    assert found.codes == [15, 16, 19]
    assert found.common_zero == pytest.approx(15.31, abs=0.05)
    assert (found.differential_zero, found.differential_found) == (20.0, False)
    assert "do not hold" not in capsys.readouterr().out


def test_window_search_follows_a_zero_that_moved_with_the_band(monkeypatch):
    fake, found = near(monkeypatch, prediction(26.22, 32.0), 13, bowed(24.13), bowed(23.25))
    assert fake.runs == [[26, 27], [23, 24, 25]]
    assert found.differential_zero == pytest.approx(23.25, abs=0.05)


def test_window_search_falls_back_to_every_code_when_the_zero_moved_out(monkeypatch, capsys):
    fake, found = near(monkeypatch, prediction(18.4, 26.1), 8, bowed(27.5), bowed(30.5))
    assert "codes 16 to 21 at band 8 do not hold the zero; searching every code" in capsys.readouterr().out
    assert fake.runs[:3] == [[18, 19], [21], list(range(0, 29, 4))]
    assert same_zeros(found, fake.every_code())
    assert found.common_zero == pytest.approx(27.5, abs=0.05)


def test_window_search_falls_back_when_the_differential_mode_is_undamped_at_the_lowest_code(monkeypatch, capsys):
    fake, found = near(monkeypatch, prediction(18.4, 26.1), 8, bowed(18.9), bowed(12.0))
    assert "do not hold the zero" in capsys.readouterr().out
    assert 16 in fake.runs[1]
    assert same_zeros(found, fake.every_code())
    assert found.differential_zero == pytest.approx(12.0, abs=0.05)


def test_window_of_every_code_takes_a_mode_that_never_crosses_as_beyond_it(monkeypatch, capsys):
    fake, found = near(monkeypatch, prediction(26.0, 5.0), 15, bowed(40.0), bowed(5.3))
    output = capsys.readouterr().out
    assert "do not hold" not in output
    assert (found.common_zero, found.common_found) == (32.0, False)
    assert found.codes[-1] == 31
    assert same_zeros(found, window_sweep(fake, 15, prediction(26.0, 5.0)))


def test_window_search_sweeps_the_whole_window_where_the_damping_rises(monkeypatch):
    def common(code):
        return -1e-3 if code in (18, 20, 21) else 1e-3

    fake, found = near(monkeypatch, prediction(18.4, 26.1), 8, common, bowed(30.0))
    assert sorted(fake.codes) == list(range(16, 22))
    assert found.common_zero == 17.5
    assert same_zeros(found, window_sweep(fake, 8, prediction(18.4, 26.1)))


class Runs:
    """Sweeps that record the deck's plan and run nothing."""

    def run(self, corner, name, values):
        self.values = values


def test_window_search_fails_on_a_missing_sweep(tmp_path):
    corner = ngspice.Corner("tt", "tt", 1.2, 27, "", None, None, tmp_path)
    runs = Runs()
    with pytest.raises(ValueError, match="file not found"):
        tank.near_zero(corner, 9, prediction(15.54, 21.74), runs)
    assert (runs.values["band_first"], runs.values["code_first"], runs.values["code_last"]) == (9, 15, 16)
    assert runs.values["probe_runs"] == 1


class FakeBands:
    """Band peaks at one code, from a function of the band code."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.runs = []

    def __call__(self, corner, code, sweep, bands=tank.BANDS):
        bands = list(bands)
        self.runs.append(bands)
        return [measure.Resonance(self.frequency(band), 0.0) for band in bands]

    def every_band(self):
        return {band: measure.Resonance(self.frequency(band), 0.0) for band in tank.BANDS}


def tuning(lowest, step=14e6, rise=0.17e6):
    return lambda band: lowest + step * band + rise * band ** 2


def band_search(monkeypatch, frequency, targets):
    fake = FakeBands(frequency)
    monkeypatch.setattr(tank, "band_sweep", fake)
    return fake, tank.band_search(None, 13, None, targets)


@pytest.mark.parametrize("lowest", [2240.7e6, 2288.5e6, 2351.7e6])
@pytest.mark.parametrize("target", [2.2e9, 2.3e9, 2.35e9, 2.4e9, 2.4035e9, 2.45e9, 2.5e9, 2.7e9])
def test_band_search_chooses_the_band_of_the_sweep_of_every_band(monkeypatch, lowest, target):
    fake, peaks = band_search(monkeypatch, tuning(lowest), (target,))
    assert tank.choose_band(peaks, target) == tank.choose_band(fake.every_band(), target)
    assert fake.runs[0] == [8, 9]
    assert len(fake.runs) <= 3
    assert len(sum(fake.runs, [])) <= 5


def test_band_search_follows_the_line_through_the_first_two_bands(monkeypatch):
    fake, peaks = band_search(monkeypatch, tuning(2288.5e6), (2.4e9,))
    assert fake.runs == [[8, 9], [7]]
    assert tank.choose_band(peaks) == 7


def test_band_search_stops_at_an_end_band_past_the_target(monkeypatch):
    fake, peaks = band_search(monkeypatch, tuning(2450e6), (2.4e9,))
    assert fake.runs == [[8, 9], [0]]
    assert tank.choose_band(peaks) == 0
    fake, peaks = band_search(monkeypatch, tuning(2100e6), (2.4e9,))
    assert fake.runs == [[8, 9], [15]]
    assert tank.choose_band(peaks) == 15


def test_band_search_serves_both_band_edges(monkeypatch):
    targets = (2.3e9, 2.5e9)
    fake, peaks = band_search(monkeypatch, tuning(2288.5e6), targets)
    assert fake.runs[0] == [8, 9]
    assert len(sum(fake.runs, [])) <= 8
    whole = fake.every_band()
    assert [tank.choose_band(peaks, target) for target in targets] == [
        tank.choose_band(whole, target) for target in targets]


def test_band_search_sweeps_every_band_when_the_peaks_do_not_rise(monkeypatch, capsys):
    def frequency(band):
        return 2.6e9 if band == 0 else tuning(2288.5e6)(band)

    fake, peaks = band_search(monkeypatch, frequency, (2.3e9,))
    assert "do not rise with the band; sweeping every band" in capsys.readouterr().out
    assert sorted(peaks) == tank.BANDS
    assert fake.runs[-2:] == [list(range(3, 8)), list(range(10, 16))]
    assert tank.choose_band(peaks, 2.3e9) == tank.choose_band(fake.every_band(), 2.3e9)


def test_band_search_fails_on_a_missing_sweep(tmp_path):
    corner = ngspice.Corner("tt", "tt", 1.2, 27, "", None, None, tmp_path)
    runs = Runs()
    with pytest.raises(ValueError, match="file not found"):
        tank.band_search(corner, 13, runs)
    assert (runs.values["band_first"], runs.values["band_last"], runs.values["code_first"]) == (8, 9, 13)
    assert (runs.values["gain_runs"], runs.values["probe_runs"]) == (1, 0)


@pytest.mark.parametrize("every_band, runs", [(True, [tank.BANDS]), (False, [[8, 9], [7]])])
def test_prediction_sweeps_every_band_only_when_asked(monkeypatch, every_band, runs):
    fake = FakeBands(tuning(2288.5e6))
    monkeypatch.setattr(tank, "band_sweep", fake)
    monkeypatch.setattr(tank, "damping_search",
                        lambda corner, band, sweep: tank.Damping(8, [15, 16], [1, -1], [1, 1], 15.5, 32.0, True, False))
    predicted = judging.predict(None, None, every_band=every_band)
    assert fake.runs == runs
    assert predicted.code == 13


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
    monkeypatch.setattr(benches, "predict", lambda corner, sweep, **options: None)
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
