import os

import pytest

from measure.run_times import Unreadable, bench_times, main

START = 1_700_000_000.0


def make_run(top, relative, seconds, command="run.log.cmd", written=("run.sp", "run.log")):
    folder = os.path.join(top, *relative.split("/"))
    os.makedirs(folder, exist_ok=True)
    names = ([command] if command else []) + list(written)
    for name in names:
        path = os.path.join(folder, name)
        with open(path, "w", encoding="ascii") as handle:
            handle.write("x\n")
        os.utime(path, (START, START))
    if written:
        last = os.path.join(folder, written[-1])
        os.utime(last, (START + seconds, START + seconds))
    return folder


def test_runs_are_summed_by_bench(tmp_path):
    top = str(tmp_path)
    make_run(top, "spec/sfdr/tt", 600)
    make_run(top, "spec/sfdr/ss_hot", 1200)
    make_run(top, "spec/model/tt/sample_3", 90, command="command.log.cmd", written=("header.spice", "command.log"))
    make_run(top, "faults/gap_resistor/spec/phase_timing/tt", 30)
    make_run(top, "cells/core", 500, command="extract.log.cmd", written=("extract.log",))
    benches = bench_times(top)
    assert benches["sfdr"] == (2, pytest.approx(1800))
    assert benches["model"] == (1, pytest.approx(90))
    assert benches["faults/gap_resistor:phase_timing"] == (1, pytest.approx(30))
    assert len(benches) == 3


def test_the_newest_file_ends_the_run(tmp_path):
    top = str(tmp_path)
    folder = make_run(top, "spec/mismatch/tt", 100, written=("run.sp", "run.log", "post.log.cmd", "post.log"))
    os.utime(os.path.join(folder, "run.log"), (START + 400, START + 400))
    assert bench_times(top)["mismatch"] == (1, pytest.approx(400))
    os.utime(os.path.join(folder, "post.log"), (START + 450, START + 450))
    assert bench_times(top)["mismatch"] == (1, pytest.approx(450))


def test_total_and_budget_are_printed(tmp_path, capsys):
    top = str(tmp_path)
    make_run(top, "spec/sfdr/tt", 1800)
    make_run(top, "spec/noise/ss_hot", 600)
    assert main([top, "--budget", "30"]) == 0
    out = capsys.readouterr().out
    assert "run time of every bench = 40.0 minutes" in out
    assert "OVER the budget of 30 minutes" in out
    assert main([top, "--budget", "50"]) == 0
    assert "within the budget of 50 minutes" in capsys.readouterr().out


def test_run_without_a_command_file_fails(tmp_path, capsys):
    top = str(tmp_path)
    make_run(top, "spec/sfdr/tt", 600)
    make_run(top, "spec/sfdr/ss_hot", 600, command=None)
    with pytest.raises(Unreadable):
        bench_times(top)
    assert main([top]) == 1
    assert "no command file" in capsys.readouterr().err


def test_run_that_wrote_nothing_after_its_start_fails(tmp_path):
    top = str(tmp_path)
    make_run(top, "spec/settling/tt", 0)
    with pytest.raises(Unreadable):
        bench_times(top)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(Unreadable):
        bench_times(str(tmp_path))
    assert main([str(tmp_path / "missing")]) == 1
