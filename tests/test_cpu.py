import pytest

from qtank import cpu


def write(folder, bench, where, text):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_sums_each_bench_and_counts_units(tmp_path):
    write(tmp_path, "calibrated", "tt", "gain_db = 14.5\ncpu_s = 200\n")
    write(tmp_path, "calibrated", "tt_sample_1", "cpu_s = 160\n")
    write(tmp_path, "tank", "tt", "cpu_s = 10\n")
    runs, unmeasured = cpu.bench_cpu(tmp_path)
    assert runs == {"calibrated": {"tt": 200.0, "tt_sample_1": 160.0}, "tank": {"tt": 10.0}}
    assert unmeasured == []
    lines = cpu.table(runs, 180.0)
    assert lines[2] == "| calibrated | 2 | 360 | 200 | 2.00 | 1.11 |"
    assert lines[3] == "| tank | 1 | 10 | 10 | 0.06 | 0.06 |"
    assert lines[-1] == "| all | 3 | 370 | | 2.06 | |"


def test_a_plain_deck_is_listed_apart(tmp_path):
    write(tmp_path, "tank", "tt", "cpu_s = 10\n")
    deck = tmp_path / "spec" / "dac_recovery" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("recovery_lsb = 0.03\n")
    runs, unmeasured = cpu.bench_cpu(tmp_path)
    assert list(runs) == ["tank"] and unmeasured == ["dac_recovery"]


@pytest.mark.parametrize("logs", [
    [],
    [("tank", "tt", "cpu_s = 10\n"), ("tank", "ff_hot", "re_zin_code0_ohm = 4.1\n")],
    [("tank", "tt", "cpu_s = ten\n")],
])
def test_missing_or_garbled_input_fails(tmp_path, logs):
    (tmp_path / "spec").mkdir()
    for bench, where, text in logs:
        write(tmp_path, bench, where, text)
    with pytest.raises(cpu.CpuError):
        cpu.bench_cpu(tmp_path)


def test_no_run_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.bench_cpu(tmp_path / "missing")
