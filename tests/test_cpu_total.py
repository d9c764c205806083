import pytest

from sim import cpu_total


def write_log(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_by_bench(tmp_path):
    write_log(tmp_path, "ring", "tt", "band_margin_pct = 20\ncpu_s = 60.0\n")
    write_log(tmp_path, "ring", "ss", "cpu_s = 30\n")
    write_log(tmp_path, "loop", "tt", "cpu_s = 1200\n")
    totals, runs, silent = cpu_total.bench_seconds(tmp_path)
    assert totals == {"ring": 90.0, "loop": 1200.0}
    assert runs == {"ring": 2, "loop": 1}
    assert silent == []


def test_failed_run_is_listed_not_counted(tmp_path):
    write_log(tmp_path, "ring", "tt", "cpu_s = 60\n")
    write_log(tmp_path, "ring", "ss", "ring bench failed: no oscillation\n")
    totals, _, silent = cpu_total.bench_seconds(tmp_path)
    assert totals == {"ring": 60.0}
    assert [log.parent.name for log in silent] == ["ss"]


def test_garbled_figure_is_not_read(tmp_path):
    write_log(tmp_path, "ring", "tt", "cpu_s = sixty\n")
    _, _, silent = cpu_total.bench_seconds(tmp_path)
    assert len(silent) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_total.bench_seconds(tmp_path)


def test_a_run_without_its_cpu_fails_the_sum(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, "ring", "tt", "cpu_s = 60\n")
    write_log(tmp_path, "pump", "ss", "pump bench failed\n")
    monkeypatch.setattr("sys.argv", ["cpu_total.py", str(tmp_path)])
    assert cpu_total.main() == 1
    assert "pump/ss" in capsys.readouterr().err


def test_a_whole_sum_passes_and_names_the_budget(tmp_path, capsys, monkeypatch):
    write_log(tmp_path, "ring", "tt", "cpu_s = 600\n")
    write_log(tmp_path, "pump", "tt", "cpu_s = 11400\n")
    monkeypatch.setattr("sys.argv", ["cpu_total.py", str(tmp_path)])
    assert cpu_total.main() == 0
    out = capsys.readouterr().out
    assert "cpu_total_min = 200.0" in out and "over" in out
