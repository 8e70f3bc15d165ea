import math

import numpy as np
import pytest

from qtank import drift


def linear(temperatures, zero, slope):
    return [slope * (temperature - zero) for temperature in temperatures]


def test_grid_passes_through_the_calibration_temperature():
    grid = drift.temperatures(27)
    assert 27 in grid and grid[0] == -38 and grid[-1] == 122
    assert set(np.diff(grid)) == {5}
    assert drift.temperatures(-20)[0] == -40 and drift.temperatures(85)[-1] == 125
    with pytest.raises(ValueError, match="whole degree"):
        drift.temperatures(27.5)


def test_cooling_reaches_zero_damping_of_the_common_mode():
    grid = drift.temperatures(27)
    # damping grows with temperature: zero at -10 C for the common mode, far below for the other
    found = drift.drift_limits(grid, {"common": linear(grid, -10, 1e-4), "differential": linear(grid, -200, 1e-5)}, 27)
    assert found.fall == pytest.approx(37.0)
    assert found.fall_mode == "common"
    assert found.rise is None and found.rise_mode is None


def test_heating_and_the_nearer_mode_in_both_orders():
    grid = drift.temperatures(27)
    # damping falls with temperature: zero at 60 C (differential) and 80 C (common)
    modes = {"common": linear(grid, 80, -1e-4), "differential": linear(grid, 60, -2e-4)}
    for order in (modes, dict(reversed(list(modes.items())))):
        found = drift.drift_limits(grid, order, 27)
        assert found.rise == pytest.approx(33.0)
        assert found.rise_mode == "differential"
        assert found.fall is None


def test_crossing_between_grid_points_is_interpolated():
    grid = [0, 10, 20, 30]
    found = drift.drift_limits(grid, {"common": [-1.0, 1.0, 3.0, 5.0]}, 20)
    assert found.fall == pytest.approx(15.0)


def test_bad_input_fails():
    grid = drift.temperatures(27)
    with pytest.raises(ValueError, match="values for"):
        drift.drift_limits(grid, {"common": [1.0, 2.0]}, 27)
    with pytest.raises(ValueError, match="outside"):
        drift.drift_limits(grid, {"common": linear(grid, -100, 1e-4)}, 150)
    with pytest.raises(ValueError, match="no damping"):
        drift.drift_limits(grid, {"common": linear(grid, 40, 1e-4)}, 27)
    with pytest.raises(ValueError, match="NaN"):
        drift.drift_limits(grid, {"common": [math.nan] * len(grid)}, 27)
    with pytest.raises(ValueError, match="no mode"):
        drift.drift_limits(grid, {}, 27)


def test_zero_code_over_a_window():
    codes = [13, 14, 15, 16]
    assert drift.crossing_code(codes, [3e-4, 2e-4, 1e-4, -1e-4]) == pytest.approx(15.5)
    assert drift.crossing_code(codes, [-1e-4, -2e-4, -3e-4, -4e-4]) == -math.inf
    assert drift.crossing_code(codes, [4e-4, 3e-4, 2e-4, 1e-4]) == math.inf
    assert drift.code_text(codes, [4e-4, 3e-4, 2e-4, 1e-4]) == "above 16"


def test_temperature_set_in_the_control_loop_reaches_every_device(tmp_path):
    """The drift runs set the temperature with option temp after each reset.
    The coil's tc1 resistor, the kit's rppd and an sg13_lv_nmos must then
    carry the same currents as in runs with .temp in the header."""
    import os
    import subprocess
    from pathlib import Path

    from qtank import ngspice

    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = (Path(__file__).parent / "cases" / "temperature_option.sp").read_text()
    ngspice.write_spiceinit(tmp_path)

    def header(temperature):
        return (f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.lib {models / 'cornerRES.lib'} res_typ\n"
                f".temp {temperature}\n")

    def run(text, temperature):
        (tmp_path / "header.spice").write_text(header(temperature))
        (tmp_path / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return ngspice.tagged(result.stdout, "loop_a")

    looped = run(deck, 27)
    assert [row[0] for row in looped] == [-20, 27, 85]
    for row in looped:
        fixed = run(deck.replace("foreach t -20 27 85", f"foreach t {row[0]:g}").replace(
            "  option temp=$t\n", ""), row[0])
        assert fixed[0][1:] == pytest.approx(row[1:], rel=1e-6)
    coil = {row[0]: row[1] for row in looped}
    assert 1 / coil[85] / (1 / coil[27]) == pytest.approx(1 + 3e-3 * 58, rel=1e-3)
