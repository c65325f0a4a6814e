# ==========================================================================
# test_run_cost.py  CPU seconds of the bench runs of a sign-off
# ==========================================================================
import importlib.util
import os
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "run_cost.py"
spec = importlib.util.spec_from_file_location("run_cost", SCRIPT)
run_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_cost)


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd x && python3 bench.py\n")
    (folder / "command.log").write_text(text)


def deck_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_command_cpu_and_deck_wall_add_up(tmp_path):
    command_run(tmp_path / "spec" / "stability" / "typ", "tau_d_ts = 0.5\ncpu_s = 1616\n")
    deck_run(tmp_path / "spec" / "ota1" / "slow", 1000.0, 1042.0)
    lines, totals = run_cost.report(tmp_path)
    assert totals == {"cpu": pytest.approx(1616), "wall": pytest.approx(42)}
    assert lines[0].startswith("spec/ota1/slow")
    assert lines[-1].split()[-1] == "1658"


def test_command_without_cpu_falls_back_to_its_wall_time(tmp_path):
    folder = tmp_path / "spec" / "replica" / "typ"
    command_run(folder, "pm_deg = 65\n")
    os.utime(folder / "command.log.cmd", (500.0, 500.0))
    os.utime(folder / "command.log", (530.0, 530.0))
    assert run_cost.run_cost(folder) == (pytest.approx(30), "wall")


def test_garbled_or_missing_input_fails(tmp_path):
    command_run(tmp_path / "a", "cpu_s = many\n")
    with pytest.raises(run_cost.CostError, match="not a number"):
        run_cost.run_cost(tmp_path / "a")
    command_run(tmp_path / "b", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(run_cost.CostError):
        run_cost.run_cost(tmp_path / "b")
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "run.sp").write_text("deck\n")
    with pytest.raises(run_cost.CostError, match="no command log"):
        run_cost.run_cost(tmp_path / "c")
    with pytest.raises(run_cost.CostError):
        run_cost.report(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_cost.CostError, match="no bench run"):
        run_cost.report(tmp_path / "empty")


def test_a_fault_folder_counts_its_runs_and_not_its_own_log(tmp_path):
    fault = tmp_path / "faults" / "comp_swap"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("signoff run\n")
    (fault / "patch.log").write_text("patched\n")
    command_run(fault / "run" / "spec" / "model" / "typ", "sndr_db = 52.6\ncpu_s = 130\n")
    deck_run(fault / "run" / "spec" / "ota1" / "typ", 100.0, 112.0)
    lines, totals = run_cost.report(tmp_path)
    assert totals == {"cpu": pytest.approx(130), "wall": pytest.approx(12)}
    assert len(lines) == 3
