from pathlib import Path

import pytest

from model import results_table

RUN = Path("build/signoff/mini")


@pytest.fixture
def project(copy_project):
    return copy_project("results_table")


def run(capsys, project):
    code = results_table.main(["signoff/mini.toml", str(project / RUN), "--root", str(project)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def line(out, start):
    (found,) = [text for text in out.splitlines() if text.startswith(start)]
    return found


def test_known_figures_by_corner_with_ranges_brackets_and_misses(capsys, project):
    code, out, _ = run(capsys, project)
    assert code == 0
    assert line(out, "| codes the logic") == (
        "| codes the logic found on the model: zq / trim / post | | 28 / 32 / 9 | 28 / 32 / 9 | 28 / 32 / 9 | "
        "| logic on the model | `lane` |"
    )
    assert line(out, "| smallest sub-eye") == (
        "| smallest sub-eye height | ≥ 40 | (97.43) | 39.5 (not met) | (102) | mV "
        "| schematic, drv extracted | `lane` |"
    )
    # the range spans the corner and its temperature ends; ss is above the maximum
    assert line(out, "| output common mode") == (
        "| output common mode | ≥ 0.84 and ≤ 0.96 | 0.88 to 0.91 | 0.97 (not met) | 0.86 | V "
        "| schematic, drv extracted | `stack` |"
    )
    assert line(out, "| offset over") == (
        "| offset over mismatch samples | ≥ -20 and ≤ 20 | -15.62 to 6.375 |  |  | mV | schematic | `cmdet` |"
    )
    # a stretch row above its bar is printed without a mark
    assert line(out, "| energy per bit") == "| energy per bit | ≤ 10 (stretch) | 9.388 | 8.6 | 10.29 | pJ/bit | model | `lane` |"
    assert line(out, "| tests run") == "| tests run by the logic bench | ≥ 6 | 93 |  |  |  | logic on the model | `logic` |"


def test_range_is_the_same_whichever_end_comes_first(capsys, project):
    spec = project / RUN / "spec/stack"
    (spec / "tt_temp_-40/run.log").write_text("vcm_v = 0.91\n")
    (spec / "tt_temp_125/run.log").write_text("vcm_v = 0.88\n")
    code, out, _ = run(capsys, project)
    assert code == 0
    assert "| 0.88 to 0.91 |" in line(out, "| output common mode")


def test_a_miss_below_the_minimum_at_a_temperature_end_is_marked(capsys, project):
    (project / RUN / "spec/stack/tt_temp_-40/run.log").write_text("vcm_v = 0.5\n")
    code, out, _ = run(capsys, project)
    assert code == 0
    assert "| 0.5 to 0.91 (not met) |" in line(out, "| output common mode")


@pytest.mark.parametrize(
    "text, message",
    [
        ("cpu_s = 3\n", "offset_mv is not printed"),
        ("offset_mv = nan\n", "is not a number"),
        ("offset_mv = -15.62\noffset_mv = 3\n", "printed with 2 values"),
        ("offset_mv = garbled\n", "is not a number"),
    ],
)
def test_a_missing_or_garbled_figure_fails(capsys, project, text, message):
    (project / RUN / "spec/cmdet/tt_sample_1/run.log").write_text(text)
    code, out, err = run(capsys, project)
    assert code == 1
    assert message in err
    assert out == ""


def test_a_missing_log_fails(capsys, project):
    (project / RUN / "spec/logic/tt/command.log").unlink()
    code, _, err = run(capsys, project)
    assert code == 1
    assert "cannot read command.log" in err


def test_a_row_whose_bench_is_not_built_prints_blank(capsys, project):
    limits = project / "signoff/mini.limits.toml"
    limits.write_text(limits.read_text().replace('"logic.tests"', '"nobench.tests"'))
    code, out, _ = run(capsys, project)
    assert code == 0
    assert line(out, "| tests run") == "| tests run by the logic bench | ≥ 6 |  |  |  |  | no bench yet | `nobench` |"
