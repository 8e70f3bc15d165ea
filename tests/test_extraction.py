import pytest

from qtank import extraction


def netlist(*rows):
    return ["* cell, extracted by Magic", ".subckt cell d g s b", *rows, ".ends cell"]


def devices(lines):
    _, merged, others, _ = extraction.merge(lines)
    return merged, others


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_are_summed():
    merged, _ = devices(netlist(
        "X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u",
        "X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u"))
    assert len(merged) == 1
    values = parameters(merged[0])
    assert extraction.value(values["w"]) == pytest.approx(8e-6)
    assert values["ng"] == "2"
    assert extraction.value(values["ad"]) == pytest.approx(2e-12)
    assert extraction.value(values["as"]) == pytest.approx(4e-12)


def test_fingers_drawn_the_other_way_swap_their_junctions():
    merged, _ = devices(netlist(
        "X0 d g s b sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u",
        "X1 s g d b sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=4u l=0.13u",
        "X2 d g s b sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u"))
    assert merged[0].split()[1:4] == ["d", "g", "s"]
    values = parameters(merged[0])
    assert extraction.value(values["ad"]) == pytest.approx(3e-12)
    assert extraction.value(values["as"]) == pytest.approx(9e-12)
    assert extraction.value(values["pd"]) == pytest.approx(12e-6)


def test_majority_orientation_names_the_drain():
    merged, _ = devices(netlist(
        "X0 s g d b sg13_lv_nmos w=4u l=0.13u",
        "X1 d g s b sg13_lv_nmos w=4u l=0.13u",
        "X2 d g s b sg13_lv_nmos w=4u l=0.13u"))
    assert merged[0].split()[1] == "d"


def test_other_gate_or_length_stays_apart():
    merged, _ = devices(netlist(
        "X0 d g s b sg13_lv_nmos w=4u l=0.13u",
        "X1 d g2 s b sg13_lv_nmos w=4u l=0.13u",
        "X2 d g s b sg13_lv_nmos w=4u l=0.5u"))
    assert len(merged) == 3


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    merged, others = devices(netlist(
        "X0 b b b b sg13_lv_nmos w=4u l=0.13u",
        "X1 d g s b sg13_lv_nmos w=4u l=0.13u",
        "C0 d s 2.5e-15"))
    assert len(merged) == 1
    assert others == ["C0 d s 2.5e-15"]


def test_garbled_device_fails():
    with pytest.raises(extraction.NetlistError):
        devices(netlist("X0 d g s b sg13_lv_nmos w=4u l=zero"))


def test_unterminated_netlist_fails():
    with pytest.raises(extraction.NetlistError):
        extraction.merge(["* cell", ".subckt cell d g s b", "X0 d g s b sg13_lv_nmos w=4u l=0.13u"])


def test_missing_file_fails(tmp_path):
    assert extraction.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_merged_devices_keep_the_schematic_names():
    schematic = [".subckt cell d g s b", "XMP d g s b sg13_lv_nmos w=8u l=0.13u ng=2 $ pair", ".ends"]
    names = extraction.schematic_names(schematic)
    _, merged, _, _ = extraction.merge(netlist(
        "X0 s g d b sg13_lv_nmos w=4u l=0.13u",
        "X1 d g s b sg13_lv_nmos w=4u l=0.13u",
        "X2 d g2 s b sg13_lv_nmos w=4u l=0.13u"), names)
    assert sorted(line.split()[0] for line in merged) == ["X1", "XMP"]


def test_mim_caps_are_kept_apart_from_the_transistors():
    merged, others = devices(netlist(
        "X0 d g s b sg13_lv_nmos w=4u l=0.13u",
        "X1 d s cap_cmim l=30u w=30u",
        "X2 s d cap_cmim l=30u w=30u"))
    assert len(merged) == 1
    assert others == ["X1 d s cap_cmim l=30u w=30u", "X2 s d cap_cmim l=30u w=30u"]


def test_schematic_caps_name_nothing():
    names = extraction.schematic_names(["XM1 d g s b sg13_lv_nmos w=4u l=0.13u",
                                        "XC1 d s cap_cmim w=30u l=30u m=4"])
    assert list(names.values()) == ["XM1"]


def test_device_with_three_nodes_fails():
    with pytest.raises(extraction.NetlistError):
        devices(netlist("X0 d g s sg13_lv_nmos w=4u l=0.13u"))
