import re
import subprocess

import pytest

from qtank import ngspice

STEP_MV = 25 / 64

# Stand-ins for the detector: each tank is the tone current into 120.5 ohm, so the
# swing that the deck reads is the drive, and the verdict goes high at the strobe
# once the tone's energy, integrated over its 35 ns while quench is low, passes
# that of a set swing. Steps of 10 ps, forced by a clock, keep both exact. The
# previous trial's tone and the tail go to a spare node.
TOY = """toy detector that trips above a set swing
.param vdd=1.2
.param swing=0
.param trip={trip}
.param quiet_runs={quiet}
.csparam quiet_runs = {{quiet_runs}}
Vdd vdd 0 dc {{vdd}} sin({{vdd}} 0 10meg 0)
Vclock clock 0 pulse(0 1 0 10p 10p 10p 40p)
Vtank tank 0 1.19
Rtank_p tank outp 120.5
Rtank_n tank outn 120.5
Iprevious_p 0 spare sin(0 {{150m/120.5}} 2.4g 50n)
Iprevious_n 0 spare sin(0 {{150m/120.5}} 2.4g 50n)
Istop_p 0 spare sin(0 {{-150m/120.5}} 2.4g 60n)
Istop_n 0 spare sin(0 {{-150m/120.5}} 2.4g 60n)
Ipair_p spare 0 pulse(1.7m 0 85n 1n 1n 49n 1)
Ipair_n spare 0 pulse(1.7m 0 85n 1n 1n 49n 1)
Rspare spare 0 1
Vquench quench 0 pwl(0 {{vdd}} 20n {{vdd}} 20.3n 0 60n 0 60.3n {{vdd}} 110n {{vdd}} 110.3n 0)
Vstrobe strobe 0 pulse(0 {{vdd}} 185n 0.3n 0.3n 49.7n 1)
Itone_p 0 outp sin(0 {{swing/120.5}} 2.4g 155n)
Itone_n 0 outn sin(0 {{swing/120.5}} 2.4g 155n)
Itone_stop_p 0 outp sin(0 {{-swing/120.5}} 2.4g 190n)
Itone_stop_n 0 outn sin(0 {{-swing/120.5}} 2.4g 190n)
Benergy 0 energy i = v(quench) < 0.6 ? (v(outp) - 1.19)^2 : 0
Cenergy energy 0 1n
Renergy energy 0 1e15
Vdet det 0 dc 0.869
Vthr thr 0 dc 0.876
Bosc osc 0 v = v(strobe) > 0.6 && v(energy) > trip*trip/2*35 ? vdd : 0
{control}
.end
"""


def search(tmp_path, trip, quiet=1, toy=TOY):
    text = (ngspice.BENCH / "detector.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    (tmp_path / "toy.sp").write_text(toy.format(trip=trip, quiet=quiet, control=control))
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    runs = len(re.findall(r"No\. of Data Rows", log))
    return figures, runs, log


def errors(log):
    return [line for line in log.splitlines() if any(pattern.search(line) for pattern in ngspice.ERROR_PATTERNS)]


@pytest.mark.parametrize("trip, low, trials", [
    (13.5e-3, 34, 5),
    (6.3e-3, 16, 6),
    (6.0e-3, 15, 10),
    (18.6e-3, 47, 6),
    (19.0e-3, 48, 10),
])
def test_trip_search_ends_on_the_step_of_a_whole_bisection(tmp_path, trip, low, trials):
    figures, runs, log = search(tmp_path, trip)
    assert errors(log) == []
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


def test_the_search_fails_without_a_tone_source(tmp_path):
    toy = TOY.replace("Itone_stop_p 0 outp sin(0 {{-swing/120.5}} 2.4g 190n)", "Rtone_stop_p 0 outp 1meg")
    _, _, log = search(tmp_path, 13.5e-3, toy=toy)
    assert "Error: no such device or model name itone_stop_p" in errors(log)
