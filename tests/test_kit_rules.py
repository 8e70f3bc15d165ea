import pytest
import klayout.db as db

from qtank import kit_rules


def build(tmp_path, shapes, name="case"):
    """A one-cell GDS from (layer, left, bottom, right, top) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return kit_rules.load(path)


def tie(x, y):
    return [(kit_rules.ACTIV, x, y, x + 1, y + 1), (kit_rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (kit_rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def n_plus(x, y):
    return [(kit_rules.ACTIV, x, y, x + 1, y + 1)]


def test_latchup_distance_of_one_area(tmp_path):
    layout, cell = build(tmp_path, tie(0, 0) + n_plus(26, 0))
    assert kit_rules.latchup_distance_um(layout, cell) == pytest.approx(26, abs=0.1)


@pytest.mark.parametrize("order", [(6, 16), (16, 6)])
def test_latchup_distance_takes_the_farthest_area(tmp_path, order):
    first, second = order
    layout, cell = build(tmp_path, tie(0, 0) + n_plus(first, 0) + n_plus(0, second))
    assert kit_rules.latchup_distance_um(layout, cell) == pytest.approx(16, abs=0.1)


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    layout, cell = build(tmp_path, tie(0, 0) + n_plus(40, 0) + [(kit_rules.NWELL, 39, -1, 42, 2)])
    assert kit_rules.latchup_distance_um(layout, cell) == pytest.approx(0.05, abs=0.06)


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(kit_rules.ACTIV, 0, 0, 1, 1), (kit_rules.PSD, -0.2, -0.2, 1.2, 1.2)] + n_plus(5, 0)
    layout, cell = build(tmp_path, shapes)
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.latchup_distance_um(layout, cell)


def metal2_pair(space, wide_width):
    layer = kit_rules.METALS["Metal2"]
    return [(layer, 0, 0, wide_width, 5), (layer, wide_width + space, 0, wide_width + space + 0.2, 5)]


def rule(layer, width):
    return next(item for item in kit_rules.WIDE_RULES if item.layer == layer and item.width_um == width)


def test_space_beside_a_wide_metal2_line(tmp_path):
    layout, cell = build(tmp_path, metal2_pair(0.22, 0.5))
    assert len(kit_rules.wide_space_violations(layout, cell, rule("Metal2", 0.39))) == 1


def test_enough_space_beside_a_wide_line(tmp_path):
    layout, cell = build(tmp_path, metal2_pair(0.25, 0.5))
    assert kit_rules.wide_space_violations(layout, cell, rule("Metal2", 0.39)) == []


def test_narrow_lines_keep_the_normal_space(tmp_path):
    layout, cell = build(tmp_path, metal2_pair(0.22, 0.3))
    assert kit_rules.wide_space_violations(layout, cell, rule("Metal2", 0.39)) == []


def test_short_run_is_exempt(tmp_path):
    layer = kit_rules.METALS["Metal2"]
    layout, cell = build(tmp_path, [(layer, 0, 0, 0.5, 5), (layer, 0.72, 0, 0.92, 0.8)])
    assert kit_rules.wide_space_violations(layout, cell, rule("Metal2", 0.39)) == []


def test_very_wide_line_needs_more_space(tmp_path):
    layer = kit_rules.METALS["Metal3"]
    shapes = [(layer, 0, 0, 12, 12), (layer, 12.4, 0, 12.6, 12)]
    layout, cell = build(tmp_path, shapes)
    assert len(kit_rules.wide_space_violations(layout, cell, rule("Metal3", 10.0))) == 1
    assert kit_rules.wide_space_violations(layout, cell, rule("Metal3", 0.39)) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.load(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.load(path)


def extracted(tmp_path, name="case", devices=2):
    path = tmp_path / "extracted.spice"
    rows = [f"X{index} d g s b sg13_lv_nmos w=1u l=0.13u" for index in range(devices)]
    path.write_text("\n".join([f"* {name}, extracted by Magic", f".subckt {name} d g s b", *rows, ".ends"]) + "\n")
    return path


def test_extracted_devices_are_counted(tmp_path):
    assert kit_rules.extracted_devices(extracted(tmp_path, devices=3), "case") == 3


def test_schematic_netlist_is_refused(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt case d g s b\nX1 d g s b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.extracted_devices(path, "case")


def test_netlist_of_another_cell_is_refused(tmp_path):
    with pytest.raises(kit_rules.LayoutError):
        kit_rules.extracted_devices(extracted(tmp_path, name="other"), "case")


def test_command_prints_both_figures(tmp_path, capsys):
    layout, cell = build(tmp_path, tie(0, 0) + n_plus(3, 0))
    assert kit_rules.main([str(tmp_path / "case.gds"), str(extracted(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "lub_distance_um = 3.0" in out
    assert "wide_space_violations = 0" in out
