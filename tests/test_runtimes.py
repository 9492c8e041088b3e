"""Bench run-time report."""

import os

from yarrow import runtimes


def make_run(folder, bench, point, seconds):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("ngspice\n")
    (run / "run.log").write_text("done\n")
    os.utime(run / "run.log.cmd", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def test_longest_sample_of_each_corner(tmp_path):
    make_run(tmp_path, "margin", "tt_sample_1", 30)
    make_run(tmp_path, "margin", "tt_sample_2", 50)
    make_run(tmp_path, "macro", "ss_cold", 400)
    times = runtimes.bench_times(tmp_path / "spec")
    assert times[("margin", "tt")] == (2, 50)
    assert times[("macro", "ss_cold")] == (1, 400)


def test_no_runs_fails(tmp_path, capsys):
    assert runtimes.main([str(tmp_path / "report.json")]) == 1
