"""Static-level measurements: level ratio, return loss and pad capacitance."""

import numpy as np
import pytest

from model import measure
from model.levels import reads_port


def test_even_levels_give_one():
    assert measure.level_ratio([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)


def test_narrow_middle_eye():
    # separations 0.2, 0.16, 0.2: three times the smallest over the sum
    assert measure.level_ratio([-0.28, -0.08, 0.08, 0.28]) == pytest.approx(3 * 0.16 / 0.56)


def test_narrow_outer_eye_either_side():
    low = measure.level_ratio([-0.3, -0.15, 0.1, 0.3])
    high = measure.level_ratio([-0.3, -0.1, 0.15, 0.3])
    assert low == pytest.approx(3 * 0.15 / 0.6)
    assert high == pytest.approx(low)


def test_swapped_levels_fail_the_ratio():
    assert measure.level_ratio([-0.3, 0.1, -0.1, 0.3]) < 0


@pytest.mark.parametrize("levels", [None, [0.1, 0.2, 0.3], [0.0, 0.1, np.nan, 0.3], [0.3, 0.1, -0.1, -0.3]])
def test_bad_level_sets_fail(levels):
    with pytest.raises(ValueError):
        measure.level_ratio(levels)


def test_return_loss_of_a_50_ohm_port():
    frequency = np.array([1e7, 1e8, 1e9])
    result = measure.return_loss_db(frequency, np.full(3, 50.0 + 0j), reference=100.0)
    assert result["min_db"] == pytest.approx(20 * np.log10(3))


def test_return_loss_finds_the_worst_point_either_end():
    frequency = np.array([1e7, 1e8, 1e9])
    rising = measure.return_loss_db(frequency, np.array([100, 90, 60], dtype=complex))
    falling = measure.return_loss_db(frequency, np.array([60, 90, 100], dtype=complex))
    assert rising["worst_hz"] == 1e9 and falling["worst_hz"] == 1e7
    assert rising["min_db"] == pytest.approx(falling["min_db"])
    assert rising["min_db"] == pytest.approx(-20 * np.log10(40 / 160))


def test_return_loss_of_termination_and_capacitance():
    frequency = np.logspace(7, 9, 21)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / 100 + 1j * omega * 0.75e-12)
    result = measure.return_loss_db(frequency, impedance)
    gamma = abs(-1j * omega[-1] * 0.75e-12 * 100 / (2 + 1j * omega[-1] * 0.75e-12 * 100))
    assert result["worst_hz"] == pytest.approx(1e9)
    assert result["min_db"] == pytest.approx(-20 * np.log10(gamma))


def test_pad_capacitance_is_twice_the_differential():
    frequency = np.logspace(7, 9, 21)
    impedance = 1 / (1 / 100 + 1j * 2 * np.pi * frequency * 0.6e-12)
    assert measure.pad_capacitance(frequency, impedance, 1e9) == pytest.approx(1.2e-12)


@pytest.mark.parametrize("frequency, impedance", [
    ([1e7, 1e8], [100, 100, 100]),
    ([1e8, 1e7], [100, 100]),
    ([1e7, 1e8], [100, np.nan]),
    ([1e7, 1e8], None),
])
def test_bad_ports_fail(frequency, impedance):
    with pytest.raises(ValueError):
        measure.return_loss_db(frequency, impedance)


@pytest.mark.parametrize("environment, expected", [
    ({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": ""}, True),
    ({"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": ""}, True),
    ({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}, False),
    ({"SIGNOFF_CORNER": "ff", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": ""}, False),
    ({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "3"}, False),
    ({"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}, True),
    ({}, True),
])
def test_port_deck_runs_at_the_corners_only(environment, expected):
    assert reads_port(environment) is expected
