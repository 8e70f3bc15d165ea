from pathlib import Path

import pytest

from qtank import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture
def summaries():
    config = datasheet.load_config(CASES / "config.toml")
    run = datasheet.load_run("R1", CASES / "run", "config.toml")
    pending = datasheet.read_pending(CASES / "pending")
    return {item.row.name: item for item in datasheet.row_summaries(config, [run], pending)}


def test_least_typical_greatest_over_corners_and_samples(summaries):
    gain = summaries["gain"]
    assert (gain.least, gain.typical, gain.greatest) == (12.7, 14.4, 15.1)
    assert gain.status == "met"
    assert gain.runs == ["R1"]


def test_one_value_outside_the_limit_is_unmet_whichever_comes_first(summaries):
    bandwidth = summaries["bandwidth"]
    assert (bandwidth.least, bandwidth.typical, bandwidth.greatest) == (205.0, 205.0, 310.0)
    assert bandwidth.status == "unmet, pending"


def test_unmet_in_the_other_order(tmp_path):
    folder = tmp_path / "run" / "spec"
    folder.mkdir(parents=True)
    lines = (CASES / "run" / "spec" / "values.csv").read_text().splitlines()
    (folder / "values.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    config = datasheet.load_config(CASES / "config.toml")
    run = datasheet.load_run("R1", tmp_path / "run", "config.toml")
    found = {item.row.name: item for item in datasheet.row_summaries(config, [run], {})}
    assert found["bandwidth"].status == "unmet"
    assert found["gain"].least == 12.7 and found["gain"].greatest == 15.1


def test_status_of_rows_without_values(summaries):
    assert summaries["agreement"].status == "pending"
    assert summaries["iip3"].status == "stretch, not run"
    assert summaries["agreement"].least is None


def test_views(summaries):
    assert summaries["gain"].view == datasheet.EXTRACTED
    assert summaries["trip"].view == datasheet.SCHEMATIC
    assert summaries["agreement"].view == datasheet.MODEL
    assert summaries["failures"].view == datasheet.LOGIC


def test_a_drawn_cell_without_an_extraction_leaves_the_schematic_view():
    config = datasheet.load_config(CASES / "config.toml")
    row = next(row for row in config.rows if row.name == "gain")
    config.drawn = set()
    assert datasheet.view_of(config, row) == datasheet.SCHEMATIC


def test_limit_text():
    row = datasheet.Row("small", "bandwidth", "calibrated.bw_mhz", "", "MHz", 60, 300)
    assert row.limit_text() == "60 to 300 MHz"
    assert datasheet.Row("small", "gain", "calibrated.gain_db", "", "dB", 12).limit_text() == "at least 12 dB"
    assert datasheet.Row("small", "nf", "calibrated.nf_db", "", "dB", None, 9).limit_text() == "at most 9 dB"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.load_run("R1", tmp_path, "config.toml")


@pytest.mark.parametrize("name, message", [("garbled_values.csv", "not a number"),
                                           ("old_header_values.csv", "header"),
                                           ("short_values.csv", "4 fields")])
def test_garbled_values_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / name)


def test_a_row_given_twice_fails():
    config = datasheet.load_config(CASES / "config.toml")
    first = datasheet.load_run("R1", CASES / "run", "config.toml")
    second = datasheet.load_run("R2", CASES / "run", "config.toml")
    with pytest.raises(datasheet.DatasheetError, match="runs R1 and R2"):
        datasheet.row_summaries(config, [first, second], {})


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: band 9 peaks at 2401.0 MHz\nband = 9\ngain_db = 14.37\n")
    assert datasheet.read_figures(log) == {"band": 9.0, "gain_db": 14.37}
    log.write_text("gain_db = 14.3.7\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_figures(log)
    with pytest.raises(datasheet.DatasheetError, match="does not exist"):
        datasheet.read_figures(tmp_path / "none.log")


def test_corner_table_marks_a_figure_that_was_not_printed(tmp_path):
    folder = tmp_path / "spec" / "calibrated" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("band = 9\ncode = 13\ngain_db = 14.4\nbw_mhz = 205\nnf_db = 5.1\n"
                                        "offset_mv = -0.12\nresidual_mv = 0.2\n")
    run = datasheet.Run("R1", tmp_path, "", "", "")
    lines, missing = datasheet.corner_table(datasheet.bench_folders([run], "calibrated"))
    assert lines[2] == "| tt | 9 | 13 | not measured | 14.4 dB | 205 MHz | 5.1 dB | -0.12 mV | 0.2 mV | R1 |"
    assert missing == ["gain_reset_db"]


def test_a_row_whose_bench_is_not_listed():
    config = datasheet.load_config(CASES / "config.toml")
    row = datasheet.Row("small", "slack", "logic_flow.setup_slack_ns", "", "ns", 0)
    assert datasheet.view_of(config, row) == datasheet.UNLISTED


def test_values_at_corners_that_a_row_leaves_out_are_ignored():
    row = datasheet.Row("small", "gain_typ", "calibrated.gain_db", "", "dB", 12, corners=["tt"])
    values = [datasheet.Value("gain_typ", "tt", 14.4, "dB", "", "R1"),
              datasheet.Value("gain_typ", "ff_hot", 11.0, "dB", "", "R2")]
    item = datasheet.summarize(row, values, None, datasheet.EXTRACTED)
    assert (item.least, item.greatest, item.status, item.runs) == (14.4, 14.4, "met", ["R1"])


def test_drift_table_and_the_smallest_change_that_undamps_a_mode(tmp_path):
    """Written case: a fall of 45.62 K at tt and of 42.914 K at ss_hot, no rise."""
    config = datasheet.load_config(CASES / "config.toml")
    run = datasheet.load_run("R1", CASES / "drift", "config.toml")
    sources = datasheet.Sources(config, [], [], {}, drift=[run], records=config, figures=tmp_path)
    text = "\n".join(datasheet.drift_section(sources))
    assert "| tt |" in text and "| more than 95 K | 45.6 K | 11.36 dB | R1 |" in text
    assert "| ss_hot |" in text and "| more than 40 K | 42.9 K | 14.16 dB | R1 |" in text
    assert "a fall of 42.9 K\n(ss_hot, code 21)." in text
    assert "No calibrated run was read" in text and "has fallen" not in text
    assert "the gain\nrow holds at the temperature of calibration" in text


def drift_text_with_calibrations(tmp_path, codes):
    """Drift section of the written drift case beside a calibrated run that ended on the given codes."""
    for where, code in codes.items():
        folder = tmp_path / "cal" / "spec" / "calibrated" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("valid = 1\n" + ("" if code is None else f"code = {code}\n"))
    config = datasheet.load_config(CASES / "config.toml")
    drift = datasheet.load_run("R1", CASES / "drift", "config.toml")
    runs = [datasheet.Run("R2", tmp_path / "cal", "", "", "")]
    sources = datasheet.Sources(config, runs, [], {}, drift=[drift], records=config, figures=tmp_path)
    return "\n".join(datasheet.drift_section(sources))


def test_a_calibration_above_the_record_code_withdraws_the_bound(tmp_path):
    """Written case: the drift record holds code 21 at ss_hot and a sample there calibrated to 22."""
    text = drift_text_with_calibrations(tmp_path, {"tt": 13, "ss_hot": 21, "ss_hot_sample_1": 22})
    assert "code 22 at ss_hot (R2)." in text and "code 13 at tt" not in text
    assert "sets no fall within which every calibrated code stays damped" in text
    assert "has fallen" not in text


def test_calibrations_at_the_record_codes_keep_the_bound(tmp_path):
    """Written case: every calibration ended at or below the record's code at its corner."""
    text = drift_text_with_calibrations(tmp_path, {"tt": 12, "tt_sample_1": 13, "ss_hot": 21})
    assert "the tanks stay damped until the\ntemperature has fallen 43 K" in text
    assert "also ended above" not in text


def test_a_calibration_that_printed_no_code_gives_no_bound(tmp_path):
    """Written case: one calibrated run at ss_hot printed no code."""
    text = drift_text_with_calibrations(tmp_path, {"tt": 13, "ss_hot": None})
    assert "The calibrated runs ss_hot (R2) printed no code" in text
    assert "has fallen" not in text


def test_mismatch_plot_lists_an_invalid_sample_apart(tmp_path):
    for where, text in (("tt_sample_1", "valid = 1\ncode = 13\ngain_db = 14.2\n"),
                        ("tt_sample_2", "valid = 0\ncode = 5\n"),
                        ("tt_sample_3", "valid = 1\ncode = 12\ngain_db = 13.9\n")):
        folder = tmp_path / "spec" / "calibrated" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    run = datasheet.Run("R1", tmp_path, "", "", "")
    codes, gains, invalid = datasheet.plot_mismatch(datasheet.bench_folders([run], "calibrated"),
                                                    tmp_path / "mismatch.png")
    assert (sorted(codes), sorted(gains), invalid) == ([12, 13], [13.9, 14.2], [("tt sample 2", 5)])


def test_mismatch_plot_fails_on_a_valid_sample_without_gain(tmp_path):
    folder = tmp_path / "spec" / "calibrated" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("valid = 1\ncode = 13\n")
    run = datasheet.Run("R1", tmp_path, "", "", "")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.plot_mismatch(datasheet.bench_folders([run], "calibrated"), tmp_path / "mismatch.png")
