"""Figures of the logic bench: PRBS compare, trim criterion, results file and the reset test."""

import shutil

import numpy as np
import pytest

from model import logic, measure, train


class Levels:
    """A link stand-in with fixed static pad levels, the same at every code but 63 and 0."""

    def __init__(self, levels, top=None, bottom=None):
        self.levels = {None: levels, 63: top or levels, 0: bottom or levels}

    def pad_level_v(self, level, zq, trim):
        return self.levels.get(trim, self.levels[None])[level]


# PRBS compare

def stream(rotation, count=320):
    period = measure.prbs7_levels(127)
    return period[(rotation + np.arange(count)) % 127]


def test_prbs_at_any_rotation_has_no_errors():
    assert logic.prbs_errors(stream(37)) == (0, 640)


def test_prbs_counts_bits_of_a_wrong_symbol():
    levels = stream(5).copy()
    at = int(np.flatnonzero(levels == 0)[10])
    one, two = levels.copy(), levels.copy()
    one[at] = 3        # 00 to 10, one bit
    two[at] = 2        # 00 to 11, two bits
    assert logic.prbs_errors(one)[0] == 1
    assert logic.prbs_errors(two)[0] == 2


def test_prbs_finds_symbols_out_of_order():
    levels = stream(0).reshape(-1, 8)[:, ::-1].reshape(-1)
    assert logic.prbs_errors(levels)[0] > 50


@pytest.mark.parametrize("levels", [[], [0, 1, 2] * 10, [0, 1, 5, 2] * 40, None])
def test_prbs_refuses_short_or_garbled_streams(levels):
    with pytest.raises((ValueError, TypeError)):
        logic.prbs_errors(levels)


# trim criterion

def test_criterion_is_zero_for_equal_separations():
    assert logic.criterion(Levels([-0.3, -0.1, 0.1, 0.3]), 30, 20) == pytest.approx(0, abs=1e-12)


def test_criterion_sign_follows_the_middle_separation():
    wide = Levels([-0.3, -0.12, 0.12, 0.3])          # s2 = 0.24 against 0.18 outside
    narrow = Levels([-0.3, -0.08, 0.08, 0.3])        # s2 = 0.16 against 0.22
    assert logic.criterion(wide, 30, 20) == pytest.approx(0.06)
    assert logic.criterion(narrow, 30, 20) == pytest.approx(-0.06)


def test_trim_beyond_either_end():
    balanced = [-0.3, -0.1, 0.1, 0.3]
    wide = [-0.3, -0.12, 0.12, 0.3]
    narrow = [-0.3, -0.08, 0.08, 0.3]
    assert not logic.trim_beyond(Levels(balanced, top=narrow, bottom=wide), 30)
    assert logic.trim_beyond(Levels(balanced, top=wide, bottom=wide), 30)
    assert logic.trim_beyond(Levels(balanced, top=narrow, bottom=narrow), 30)


def test_trim_window_at_either_end():
    balanced = [-0.3, -0.1, 0.1, 0.3]
    # criterion 3 mV at 63 against a 1.76 mV step is inside the two-step window, 4.2 mV is outside
    inside = [-0.3, -0.101, 0.101, 0.3]
    outside = [-0.3, -0.1014, 0.1014, 0.3]
    assert logic.criterion(Levels(inside), 63, 63) == pytest.approx(0.003)
    assert logic.trim_unresolved(Levels(balanced, top=inside, bottom=[-0.3, -0.08, 0.08, 0.3]), 30, 1.76e-3)
    assert not logic.trim_unresolved(Levels(balanced, top=outside, bottom=[-0.3, -0.08, 0.08, 0.3]), 30, 1.76e-3)
    # the same at code 0, with the sign the other way
    low = [-0.3, -0.099, 0.099, 0.3]
    assert logic.trim_unresolved(Levels(balanced, top=[-0.3, -0.12, 0.12, 0.3], bottom=low), 30, 1.76e-3)
    assert not logic.trim_unresolved(Levels(balanced, top=[-0.3, -0.12, 0.12, 0.3], bottom=low), 30, 0.7e-3)


@pytest.mark.parametrize("step", [0.0, -1.76e-3, float("nan"), "step"])
def test_trim_window_refuses_a_garbled_step(step):
    with pytest.raises(ValueError):
        logic.trim_unresolved(Levels([-0.3, -0.1, 0.1, 0.3]), 30, step)


def test_worst_clocks_in_either_order():
    assert logic.worst_clocks([{"cal_clocks": 900}, {"cal_clocks": 1300}, {}]) == 1300
    assert logic.worst_clocks([{"cal_clocks": 1300}, {"cal_clocks": None}, {"cal_clocks": 900}]) == 1300
    assert logic.worst_clocks([{}, {"cal_clocks": None}]) is None


# cocotb results file

def test_bench_cases_reads_failures_and_errors(tmp_path):
    path = tmp_path / "bench.xml"
    path.write_text("""<testsuites><testsuite name="all" tests="3">
<testcase name="prbs" classname="logic_bench"/>
<testcase name="zq_dead" classname="logic_bench"><failure message="zq 31"/></testcase>
<testcase name="idle_release" classname="logic_bench"><error message="raised"/></testcase>
</testsuite></testsuites>""")
    assert logic.bench_cases(path) == [("prbs", False), ("zq_dead", True), ("idle_release", True)]


def test_bench_cases_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.bench_cases(tmp_path / "none.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite")
    with pytest.raises(Exception):
        logic.bench_cases(garbled)


# reset test

def test_reset_test_passes_on_the_rtl(tmp_path):
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_test_finds_a_register_without_reset(tmp_path):
    sources = []
    for path in train.RTL:
        copy = tmp_path / path.name
        shutil.copy(path, copy)
        sources.append(copy)
    registers = tmp_path / "registers.sv"
    text = registers.read_text()
    assert "post <= 4'd0;" in text
    registers.write_text(text.replace("post <= 4'd0;", "", 1))
    assert logic.reset_unknowns(tmp_path, sources) == 1


# training arguments

@pytest.mark.parametrize("post, case", [(16, "normal"), (-1, "normal"), (None, "normal"), (3, "warm")])
def test_train_refuses_bad_arguments(tmp_path, post, case):
    with pytest.raises(ValueError):
        train.train(None, tmp_path, post=post, case=case)
