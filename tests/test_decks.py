import math

import pytest

from qtank import ngspice, tank
from qtank.calibration import available_dbm_to_emf
from qtank.schedule import Schedule


def deck(name):
    return (ngspice.BENCH / name).read_text()


def parameter(text, name):
    for line in text.splitlines():
        match = ngspice.PARAMETER.match(line)
        if match and match.group(2) == name:
            return match.group(4)
    raise KeyError(name)


def test_fill_sets_only_the_named_parameters():
    text = ".param band = 9\n.param stop = 2.495u\nxdut a b qtank\n"
    filled = ngspice.fill_parameters(text, {"band": 13})
    assert ".param band = 13" in filled
    assert ".param stop = 2.495u" in filled
    assert "xdut a b qtank" in filled


def test_fill_refuses_a_parameter_that_the_deck_lacks():
    with pytest.raises(ngspice.SimulationError):
        ngspice.fill_parameters(".param band = 9\n", {"bandwidth": 1})


def test_schedule_fills_the_transient_deck():
    schedule = Schedule()
    filled = ngspice.fill_parameters(deck("calibrated.sp"), schedule.parameters())
    assert float(parameter(filled, "stop")) == pytest.approx(schedule.stop)
    assert float(parameter(filled, "carrier_off")) == pytest.approx(schedule.done_by)


def test_deck_defaults_are_the_calibrated_schedule():
    text = deck("calibrated.sp")
    schedule = Schedule()
    for name, value in schedule.parameters().items():
        written = parameter(text, name).lower()
        scale = {"u": 1e-6, "n": 1e-9, "meg": 1e6}
        number = next((float(written[:-len(suffix)]) * factor for suffix, factor in scale.items()
                       if written.endswith(suffix)), None)
        assert (float(written) if number is None else number) == pytest.approx(value, abs=1e-15), name


def test_power_up_leaves_the_shortest_allowed_wait_before_start():
    schedule = Schedule()
    assert schedule.start == pytest.approx(600e-9)
    assert schedule.first_edge == pytest.approx(125e-9)
    assert schedule.done_by == pytest.approx(600e-9 + 21.5 * 50e-9)


def test_schedule_without_a_burst_stops_at_the_end_of_the_idle_window():
    schedule = Schedule(tail=0.0, powered=True, burst=False)
    assert schedule.stop == pytest.approx(schedule.idle_end)
    assert schedule.parameters()["burst_on"] == pytest.approx(schedule.parameters()["burst_off"])
    assert Schedule(tail=0.0, powered=True).stop == pytest.approx(schedule.idle_end + 20e-9)


def test_carrier_is_minus_30_dbm_available():
    emf = available_dbm_to_emf(-30)
    assert (emf / 2) ** 2 / (2 * 100) == pytest.approx(1e-6)
    assert float(parameter(deck("calibrated.sp"), "carrier_emf").rstrip("m")) * 1e-3 == pytest.approx(emf, rel=1e-4)


def test_sweep_plans_fill_the_ac_deck():
    text = deck("ac_noise.sp")
    ngspice.fill_parameters(text, tank.plan(8, 8, 0, 31, probe=1))
    ngspice.fill_parameters(text, tank.plan(0, 15, 14, 14, gain=1))
    ngspice.fill_parameters(text, tank.plan(9, 9, 14, 14, gain=1, final=1, sweep=(1.9e9, 2.9e9, 1001)))


def ac_control():
    netlist, control = deck("ac_noise.sp").lower().split("\n.control\n")
    return netlist, control.split("\n.endc")[0]


def test_ac_deck_sets_every_run_without_a_reset():
    _, control = ac_control()
    commands = [line.split()[0] for line in control.splitlines() if line.strip()]
    assert "reset" not in commands
    assert "alterparam" not in commands


def test_ac_deck_alters_only_sources_of_its_netlist():
    netlist, control = ac_control()
    elements = {line.split()[0] for line in netlist.splitlines() if line.strip() and line[0] in "vi"}
    altered = {line.split()[1] for line in control.splitlines() if line.split()[:1] == ["alter"]}
    assert altered
    assert altered <= elements


def test_ac_deck_bit_function_gives_the_binary_code():
    _, control = ac_control()
    line = next(line for line in control.splitlines() if line.startswith("define bit("))
    body = line.split(")", 1)[1].replace("^", "**")
    bit = eval(f"lambda word, index: {body}", {"floor": math.floor})
    for word in range(32):
        assert [bit(word, index) for index in range(5)] == [(word >> index) & 1 for index in range(5)]


def test_analog_top_comes_first_in_the_top_level():
    text = (ngspice.ROOT / "circuit" / "qtank.spice").read_text().lower()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert instances[0] == "xana"
