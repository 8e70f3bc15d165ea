import re
import subprocess

import pytest

from qtank import ngspice

STEP_MV = 25 / 64

# Stand-ins for the detector: the tank swing is a square wave whose amplitude,
# as the deck reads it, is the drive, and the verdict is high above a set drive.
TOY = """toy detector that trips above a set drive
.param vdd=1.2
.param swing=0
.param tone_peak=0
.param tone_delay=0
.param trip={trip}
.param quiet_runs={quiet}
.csparam quiet_runs = {{quiet_runs}}
Vdd vdd 0 dc {{vdd}} sin({{vdd}} {{tone_peak}} 10meg {{tone_delay}})
Vout outp 0 pulse({{1.19 - swing/sqrt(2)}} {{1.19 + swing/sqrt(2)}} 0 1p 1p 0.999n 2n)
Vdet det 0 dc 0.869
Vthr thr 0 dc 0.876
Bosc osc 0 v = swing > trip ? vdd : 0
{control}
.end
"""


def search(tmp_path, trip, quiet=1):
    text = (ngspice.BENCH / "detector.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    (tmp_path / "toy.sp").write_text(TOY.format(trip=trip, quiet=quiet, control=control))
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    runs = len(re.findall(r"No\. of Data Rows", log))
    return figures, runs, log


@pytest.mark.parametrize("trip, low, trials", [
    (13.5e-3, 34, 5),
    (6.3e-3, 16, 6),
    (6.0e-3, 15, 10),
    (18.6e-3, 47, 6),
    (19.0e-3, 48, 10),
])
def test_trip_search_ends_on_the_step_of_a_whole_bisection(tmp_path, trip, low, trials):
    figures, runs, _ = search(tmp_path, trip)
    assert runs == trials + 5
    assert float(figures["trip_mv"]) == pytest.approx((low + 0.5) * STEP_MV, abs=0.01)
    assert float(figures["trip_ratio"]) == pytest.approx((low + 0.5) * STEP_MV / 12.5, abs=1e-3)
    assert float(figures["tone_trips"]) == 0


def test_trip_search_fails_when_nothing_trips_up_to_twice_the_nominal(tmp_path):
    figures, _, log = search(tmp_path, 30e-3)
    assert "error: no swing up to twice the nominal trips" in log
    assert "trip_mv" not in figures


def test_a_mismatch_sample_runs_the_trip_search_alone(tmp_path):
    figures, runs, _ = search(tmp_path, 13.5e-3, quiet=0)
    assert runs == 5
    assert float(figures["trip_mv"]) == pytest.approx(34.5 * STEP_MV, abs=0.01)
    assert "tone_trips" not in figures and "margin_mv" not in figures
