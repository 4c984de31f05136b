import shutil
from pathlib import Path

import pytest

from model import cpu_table

CASES = Path(__file__).parent / "cases/cpu_table"
BUILD = Path("build/signoff")


@pytest.fixture
def project(copy_project):
    return copy_project("cpu_table")


def run(capsys, project, stages=None):
    argv = [str(project / BUILD / "mini"), str(project / BUILD / "second")]
    if stages:
        argv += ["--stages", str(CASES / stages)]
    code = cpu_table.main(argv)
    return code, capsys.readouterr().out


def row(out, start):
    (line,) = [line for line in out.splitlines() if line.startswith(start)]
    return line


def test_sums_by_corner_temperature_and_sample(capsys, project):
    code, out = run(capsys, project)
    assert code == 0
    assert row(out, "| mini | lane |") == "| mini | lane | 10.0 | 20.0 | 40.0 |  | 4.0 | 74.0 |"
    assert row(out, "| mini | stack |") == "| mini | stack | 3.5 | 100.0 | 7.0 | 2.0 |  | 112.5 |"
    assert row(out, "| mini | cmdet |") == "| mini | cmdet |  |  |  | 11.0 |  | 11.0 |"
    assert row(out, "| second | drvcm |") == "| second | drvcm |  |  |  | 60.0 |  | 60.0 |"


def test_spec_and_fault_totals_beside_the_check_times(capsys, project):
    code, out = run(capsys, project)
    assert code == 0
    assert row(out, "| mini | spec |") == "| mini | spec | 150.5 | 197.5 |"
    assert row(out, "| mini | faults |") == "| mini | faults | 30.0 | 24.0 |"
    assert row(out, "| mini | lvs |") == "| mini | lvs | 12.3 | |"
    assert row(out, "| second | spec |") == "| second | spec | 70.0 | 60.0 |"
    assert row(out, "| all | spec |") == "| all | spec | | 257.5 |"
    assert "| mini | drc |" not in out


def test_stage_times(capsys, project):
    code, out = run(capsys, project, "stages.txt")
    assert code == 0
    assert row(out, "| make all |") == "| make all | 130 |"
    assert row(out, "| signoff run signoff/mini.toml |") == "| signoff run signoff/mini.toml | 1500 |"


def test_garbled_stage_line_fails(capsys, project):
    code, out = run(capsys, project, "stages_garbled.txt")
    assert code == 1
    assert "line 2" in out


@pytest.mark.parametrize("log, words", [("missing.log", "no cpu_s line"), ("doubled.log", "2 cpu_s lines"),
                                        ("garbled.log", "cpu_s = '3.5.1'"), ("empty_value.log", "cpu_s = ''")])
def test_bad_cpu_line_fails_naming_the_folder(capsys, project, log, words):
    shutil.copy(CASES / "logs" / log, project / BUILD / "mini/spec/stack/ss/run.log")
    code, out = run(capsys, project)
    assert code == 1
    assert f"mini/spec/stack/ss: {words}" in out
    assert "benches without CPU seconds: stack\n" in out
    assert "| mini |" not in out


def test_bad_fault_run_fails(capsys, project):
    shutil.copy(CASES / "logs/missing.log", project / BUILD / "mini/faults/sign/run/spec/lane/tt/command.log")
    code, out = run(capsys, project)
    assert code == 1
    assert "faults/sign/run/spec/lane/tt: no cpu_s line in command.log" in out


def test_bench_without_runs_fails(capsys, project):
    shutil.rmtree(project / BUILD / "mini/spec/cmdet")
    code, out = run(capsys, project)
    assert code == 1
    assert "mini/spec/cmdet: bench cmdet has no run folder" in out


def test_unknown_run_folder_fails(capsys, project):
    shutil.copytree(project / BUILD / "mini/spec/stack/tt", project / BUILD / "mini/spec/stack/tt_vdd_1.0")
    code, out = run(capsys, project)
    assert code == 1
    assert "stack/tt_vdd_1.0: a run folder of no corner" in out


def test_deck_log_of_a_command_bench_fails(capsys, project):
    (project / BUILD / "mini/spec/lane/ss/command.log").rename(project / BUILD / "mini/spec/lane/ss/run.log")
    code, out = run(capsys, project)
    assert code == 1
    assert "mini/spec/lane/ss: cannot read command.log" in out


def test_missing_report_fails(capsys, project):
    (project / BUILD / "second/report.json").unlink()
    code, out = run(capsys, project)
    assert code == 1
    assert "second: cannot read the check times of report.json" in out
