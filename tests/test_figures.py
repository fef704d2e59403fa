"""Bench table tests"""

import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "figures.py"
SPEC = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


def make_run(folder, seconds, lines=("code = 7",), stem="run"):
    # Write a run folder whose log is the given seconds younger than its deck or command file
    folder.mkdir(parents=True)
    start = folder / ("run.sp" if stem == "run" else "command.log.cmd")
    log = folder / f"{stem}.log"
    start.write_text("Bench\n.end\n")
    log.write_text("\n".join(lines) + "\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_cost_sums_each_bench(tmp_path, capsys):
    make_run(tmp_path / "tuned" / "tt", 70)
    make_run(tmp_path / "tuned" / "tt_sample_1", 80)
    make_run(tmp_path / "model" / "tt", 12, stem="command")
    assert figures.cost_table(tmp_path, ["tuned", "model"]) == 0
    printed = capsys.readouterr().out
    assert "| tuned | 2 | 150 | 75 s |" in printed
    assert "| model | 1 | 12 | 12 s |" in printed
    assert "| all | 3 | 162 | |" in printed


def test_cost_fails_on_a_run_without_its_log(tmp_path):
    make_run(tmp_path / "tuned" / "tt", 70)
    (tmp_path / "tuned" / "slow").mkdir()
    assert figures.cost_table(tmp_path, ["tuned"]) == 1


def test_cost_fails_on_a_missing_bench(tmp_path):
    assert figures.cost_table(tmp_path, ["tuned"]) == 1


@pytest.mark.parametrize("first, second, differing", [("7", "7", 0), ("7", "8", 1), ("8", "7", 1)])
def test_compare_counts_runs_that_differ(tmp_path, capsys, first, second, differing):
    make_run(tmp_path / "one" / "tune" / "tt", 30, (f"code = {first}", "fc_error_pct = 0.1231"))
    make_run(tmp_path / "two" / "tune" / "tt", 25, (f"code = {second}", "fc_error_pct = 0.1231"))
    failed = figures.compare_table(tmp_path / "one", tmp_path / "two", ["tune"], ["tt"], ["code", "fc_error_pct"])
    assert failed == 0
    assert f"{differing} runs differ" in capsys.readouterr().out


def test_compare_fails_on_a_missing_figure(tmp_path):
    make_run(tmp_path / "one" / "tune" / "tt", 30, ("code = 7",))
    make_run(tmp_path / "two" / "tune" / "tt", 25, ("fc_error_pct = 0.1",))
    assert figures.compare_table(tmp_path / "one", tmp_path / "two", ["tune"], ["tt"], ["code"]) == 1


def test_compare_fails_on_a_missing_run(tmp_path):
    make_run(tmp_path / "one" / "tune" / "tt", 30)
    (tmp_path / "two" / "tune").mkdir(parents=True)
    assert figures.compare_table(tmp_path / "one", tmp_path / "two", ["tune"], ["tt"], ["code"]) == 1
