"""Tests of the bench time table."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402

START = 1_700_000_000.0


def write(folder, name, when):
    """Write an empty file and set its times."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w"):
        pass
    os.utime(path, (when, when))


def deck_run(folder, seconds, post=5.0):
    """Lay out one deck run of the given length, its post script ending last."""
    write(folder, "run.sp", START - 1)
    write(folder, "run.log.cmd", START)
    write(folder, "run.log", START + seconds - post)
    write(folder, "post.log.cmd", START + seconds - post)
    write(folder, "post.log", START + seconds)


def test_known_table(tmp_path):
    print("bench_times: two benches, samples and a command bench")
    spec = tmp_path / "belpac" / "spec"
    for corner, seconds in (("tt", 150.0), ("ss_hot", 160.0)):
        deck_run(str(spec / "control" / corner), seconds)
    for sample in range(1, 5):
        deck_run(str(spec / "selftest" / f"ss_hot_sample_{sample}"), 90.0)
    deck_run(str(spec / "selftest" / "ff_hot" / "2"), 90.0)
    write(str(spec / "model" / "tt"), "command.log.cmd", START)
    write(str(spec / "model" / "tt"), "command.log", START + 600.0)
    write(str(spec), "values.csv", START)

    times = bench_times.bench_runs(str(tmp_path / "belpac"))
    assert sorted(times) == ["control", "model", "selftest"]
    assert sorted(times["control"]) == pytest.approx([150.0, 160.0])
    assert times["selftest"] == pytest.approx([90.0] * 5)
    assert times["model"] == pytest.approx([600.0])

    lines = bench_times.table(times)
    assert "one thread" in lines[0]
    rows = [line.split() for line in lines[3:]]
    assert [row[0] for row in rows] == ["model", "selftest", "control", "total"]
    assert rows[1] == ["selftest", "5", "90.0", "7.50"]
    assert rows[2] == ["control", "2", "155.0", "5.17"]
    assert rows[3] == ["total", "8", "22.67"]


@pytest.mark.parametrize("run_last", [True, False])
def test_last_log_in_either_order(tmp_path, run_last):
    print(f"bench_times: last log is {'run.log' if run_last else 'post.log'}")
    folder = str(tmp_path / "selftest" / "tt")
    write(folder, "run.log.cmd", START)
    write(folder, "post.log.cmd", START + 40.0)
    write(folder, "run.log", START + (70.0 if run_last else 40.0))
    write(folder, "post.log", START + (45.0 if run_last else 70.0))
    assert bench_times.run_seconds(folder) == pytest.approx(70.0)


def test_missing_folder(tmp_path):
    print("bench_times: missing folder")
    with pytest.raises(TimesError, match="no such folder"):
        bench_times.bench_runs(str(tmp_path / "absent"))
    assert bench_times.main(["bench_times.py", str(tmp_path / "absent")]) == 1


def test_empty_folder(tmp_path):
    print("bench_times: folder with no benches")
    (tmp_path / "spec").mkdir()
    with pytest.raises(TimesError, match="no bench folders"):
        bench_times.bench_runs(str(tmp_path))


def test_bench_without_runs(tmp_path):
    print("bench_times: bench folder with no runs")
    write(str(tmp_path / "spec" / "power" / "tt"), "run.sp", START)
    with pytest.raises(TimesError, match="no runs"):
        bench_times.bench_runs(str(tmp_path))


def test_run_without_log(tmp_path):
    print("bench_times: run cut off before its log")
    folder = str(tmp_path / "spec" / "power" / "tt")
    write(folder, "run.log.cmd", START)
    with pytest.raises(TimesError, match="has no log"):
        bench_times.bench_runs(str(tmp_path))
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1


def test_post_without_log(tmp_path):
    print("bench_times: post script cut off before its log")
    folder = str(tmp_path / "spec" / "power" / "tt")
    deck_run(folder, 100.0)
    os.remove(os.path.join(folder, "post.log"))
    with pytest.raises(TimesError, match="post.log.cmd has no log"):
        bench_times.bench_runs(str(tmp_path))


def test_log_older_than_command(tmp_path):
    print("bench_times: log older than its command file")
    folder = str(tmp_path / "spec" / "power" / "tt")
    write(folder, "run.log.cmd", START)
    write(folder, "run.log", START - 10.0)
    with pytest.raises(TimesError, match="older than its command file"):
        bench_times.bench_runs(str(tmp_path))


def test_two_command_files(tmp_path):
    print("bench_times: deck and command files in one run")
    folder = str(tmp_path / "spec" / "model" / "tt")
    for name in ("run.log.cmd", "command.log.cmd"):
        write(folder, name, START)
        write(folder, name[:-4], START + 1.0)
    with pytest.raises(TimesError, match="2 command files"):
        bench_times.bench_runs(str(tmp_path))


def test_main_prints_table(tmp_path, capsys):
    print("bench_times: command line")
    deck_run(str(tmp_path / "spec" / "power" / "tt"), 120.0)
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "power" in out and "2.00" in out
