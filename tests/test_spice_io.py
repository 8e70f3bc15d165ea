from pathlib import Path

import numpy as np
import pytest

from qtank.spice_io import SpiceOutputError, read_measures, read_wrdata

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


TRAN = """ time            v(outp)         i(vdd)
 0.00000000e+00  1.00000000e-03 -2.00000000e-03
 1.00000000e-11  1.50000000e-03 -2.50000000e-03
 2.00000000e-11 -5.00000000e-04 -3.00000000e-03
"""

AC = """ frequency       v(out)          v(out)          v(in)           v(in)
 2.40000000e+09  1.00000000e+00  2.00000000e+00  5.00000000e-01  0.00000000e+00
 2.50000000e+09 -3.00000000e+00  4.00000000e-01  5.00000000e-01  0.00000000e+00
"""


# transient tables

def test_tran_columns(tmp_path):
    data = read_wrdata(write(tmp_path, TRAN), ["v(outp)", "i(vdd)"])
    np.testing.assert_array_equal(data["time"], [0, 1e-11, 2e-11])
    np.testing.assert_array_equal(data["v(outp)"], [1e-3, 1.5e-3, -5e-4])
    np.testing.assert_array_equal(data["i(vdd)"], [-2e-3, -2.5e-3, -3e-3])
    assert not np.iscomplexobj(data["v(outp)"])


def test_names_match_without_case(tmp_path):
    data = read_wrdata(write(tmp_path, TRAN), ["V(OUTP)"])
    np.testing.assert_array_equal(data["V(OUTP)"], [1e-3, 1.5e-3, -5e-4])


def test_single_name_as_string(tmp_path):
    data = read_wrdata(write(tmp_path, TRAN), "i(vdd)")
    assert data["i(vdd)"][2] == -3e-3


def test_breakpoint_written_twice_keeps_the_later_row(tmp_path):
    text = TRAN + " 2.00000000e-11  7.00000000e-04 -3.10000000e-03\n"
    data = read_wrdata(write(tmp_path, text), ["v(outp)", "i(vdd)"])
    np.testing.assert_array_equal(data["time"], [0, 1e-11, 2e-11])
    np.testing.assert_array_equal(data["v(outp)"], [1e-3, 1.5e-3, 7e-4])
    np.testing.assert_array_equal(data["i(vdd)"], [-2e-3, -2.5e-3, -3.1e-3])


def test_falling_time_raises(tmp_path):
    text = TRAN + " 1.50000000e-11  7.00000000e-04 -3.10000000e-03\n"
    with pytest.raises(SpiceOutputError, match="falls"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_repeated_frequency_raises(tmp_path):
    text = AC + " 2.50000000e+09 -3.00000000e+00  4.00000000e-01  5.00000000e-01  0.00000000e+00\n"
    with pytest.raises(SpiceOutputError, match="repeats"):
        read_wrdata(write(tmp_path, text), ["v(out)"], complex_values=True)


# ac tables

def test_ac_pairs_real_then_imaginary(tmp_path):
    data = read_wrdata(write(tmp_path, AC), ["v(out)", "v(in)"], complex_values=True)
    np.testing.assert_array_equal(data["frequency"], [2.4e9, 2.5e9])
    np.testing.assert_array_equal(data["v(out)"], [1 + 2j, -3 + 0.4j])
    np.testing.assert_array_equal(data["v(in)"], [0.5, 0.5])


def test_ngspice_ac_sample():
    data = read_wrdata(CASES / "rc_ac.wrdata", ["v(out)", "v(in)"], complex_values=True)
    freq = data["frequency"]
    assert freq.size == 7
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9)
    np.testing.assert_allclose(data["v(out)"] / data["v(in)"], expected, rtol=1e-6)


def test_ac_read_as_real_raises(tmp_path):
    with pytest.raises(SpiceOutputError, match="complex"):
        read_wrdata(write(tmp_path, AC), ["v(out)"])


def test_real_read_as_complex_raises(tmp_path):
    with pytest.raises(SpiceOutputError, match="pair"):
        read_wrdata(write(tmp_path, TRAN), ["v(outp)"], complex_values=True)


# bad input

def test_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(outp)"])


def test_empty_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"), ["v(outp)"])


def test_header_without_rows(tmp_path):
    with pytest.raises(SpiceOutputError, match="no data rows"):
        read_wrdata(write(tmp_path, TRAN.splitlines()[0] + "\n"), ["v(outp)"])


def test_missing_vector(tmp_path):
    with pytest.raises(SpiceOutputError, match="v\\(outn\\)"):
        read_wrdata(write(tmp_path, TRAN), ["v(outp)", "v(outn)"])


def test_no_names_requested(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_wrdata(write(tmp_path, TRAN), [])


def test_non_numeric_line(tmp_path):
    text = TRAN + " 3.00000000e-11  garbage        -3.00000000e-03\n"
    with pytest.raises(SpiceOutputError, match=":5: non-numeric"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_ragged_row(tmp_path):
    text = TRAN + " 3.00000000e-11  1.00000000e-03\n"
    with pytest.raises(SpiceOutputError, match=":5: 2 columns"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_nan_value(tmp_path):
    text = TRAN + " 3.00000000e-11  nan            -3.00000000e-03\n"
    with pytest.raises(SpiceOutputError, match="not finite"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_missing_header(tmp_path):
    text = "".join(TRAN.splitlines(keepends=True)[1:])
    with pytest.raises(SpiceOutputError, match="wr_vecnames"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_scale_per_vector(tmp_path):
    text = " time  v(outp)  time  i(vdd)\n 0 1 0 2\n 1 3 1 4\n"
    with pytest.raises(SpiceOutputError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text), ["v(outp)"])


def test_appended_second_table(tmp_path):
    with pytest.raises(SpiceOutputError, match="non-numeric"):
        read_wrdata(write(tmp_path, TRAN + TRAN), ["v(outp)"])


# measures

def test_ngspice_log_sample():
    values = read_measures((CASES / "rc_lowpass.log").read_text(),
                           ["vmax", "tw", "pavg", "supply_current"])
    assert values["vmax"] == 2.500692e-01
    assert values["tw"] == 5.021458e-07
    assert values["pavg"] == 4.536381e-05
    assert values["supply_current"] == 4.53638e-05


def test_measure_line_forms():
    text = """
gain_db             =  1.234500e+01 at=  2.400000e+09
bw_mhz = 150.5
code = 17
offset = -3.5E-02
Total analysis time (seconds) = 0.0123
Stack = 0 bytes.
No. of Data Rows : 60
"""
    values = read_measures(text)
    assert values["gain_db"] == 12.345
    assert values["bw_mhz"] == 150.5
    assert values["code"] == 17
    assert values["offset"] == -0.035


def test_repeated_equal_value_is_kept():
    text = "vmax                =  2.500692e-01 at=  4.360397e-07\nvmax = 2.500692e-01\n"
    assert read_measures(text)["vmax"] == 2.500692e-01


def test_repeated_different_value_raises():
    with pytest.raises(SpiceOutputError, match="vmax"):
        read_measures("vmax = 2.5e-01\nvmax = 2.6e-01\n")


@pytest.mark.parametrize("text", [
    # control-mode meas, then a print of an old value
    "vmax = 1.0\nError: measure  vmax  when(WHEN) : out of interval\n"
    " meas tran vmax when v(out)=100 failed!\nvmax = 1.0\n",
    # netlist .meas in batch mode
    "Error: measure  bad  when(WHEN) : out of interval\n .meas tran bad when v(out)=100 failed!\n",
    # echo of an undefined variable
    "Error: &bad: no such variable.\nbad = \n",
    "bad = failed\n",
])
def test_failed_measure_raises(text):
    with pytest.raises(SpiceOutputError, match="failed"):
        read_measures(text)


def test_aborted_run_raises():
    text = ("vmax = 1.0\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22\n"
            "tran simulation(s) aborted\n")
    with pytest.raises(SpiceOutputError, match="aborted"):
        read_measures(text)


@pytest.mark.parametrize("value", ["abc", "1.2.3", "9.999605e-01,-6.28294e-03", "nan"])
def test_garbled_value_raises(value):
    with pytest.raises(SpiceOutputError, match="cannot read"):
        read_measures(f"gain_db = {value}\n")


def test_missing_name_raises():
    with pytest.raises(SpiceOutputError, match="nf_db"):
        read_measures("gain_db = 12.5\n", ["gain_db", "nf_db"])


def test_empty_log_raises():
    with pytest.raises(SpiceOutputError, match="empty"):
        read_measures(" \n")
