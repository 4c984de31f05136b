"""IBIS tables: table building, levels and slopes, the .ibs writer and reader, and the column comparison."""

import numpy as np
import pytest

from model import ibis_tables as ibis
from model.ibis_tables import IbisError

SUPPLIES = {"typ": 1.8, "min": 1.71, "max": 1.89}
TEMPS = {"typ": 25, "min": 125, "max": -40}


def termination(volts):
    return (volts - ibis.FIXTURE_V) / 50


def sweep(vdd, high, low, clamp=termination):
    """Readings of the sweep for pad currents given as functions of the pad voltage."""
    points = ibis.sweep_points(vdd)
    return {kind: {round(float(v), 6): float(function(v)) for v in points}
            for kind, function in (("high", high), ("low", low), ("clamp", clamp))}


def current_source(vdd, sign):
    """A tail of 6 mA with 10 kohm output resistance, sourcing (sign -1) or sinking, over the termination."""
    return lambda v: termination(v) + sign * 6e-3 + (v - ibis.FIXTURE_V) / 10e3


def column(vdd, measured=None, temp=25):
    measured = measured or sweep(vdd, current_source(vdd, -1), current_source(vdd, 1))
    built = ibis.build_iv(measured, vdd)
    times = ibis.wave_times()
    edge = np.clip((times - 100e-12) / 80e-12, 0, 1)
    built.update(temp=temp, c_comp=1.5e-12, time=times, rising=0.75 + 0.3 * edge, falling=1.05 - 0.3 * edge)
    built.update(ramp_r=ibis.ramp(times, built["rising"]), ramp_f=ibis.ramp(times, built["falling"]))
    return built, measured


def columns(**changes):
    found = {}
    for name, vdd in SUPPLIES.items():
        found[name], _ = column(vdd, temp=TEMPS[name])
        found[name].update(changes.get(name, {}))
    return found


# tables and their figures

def test_grid_spans_minus_vdd_to_twice_vdd_for_both_references():
    for vdd in SUPPLIES.values():
        assert ibis.GRID_V[0] <= -vdd and ibis.GRID_V[-1] >= 2 * vdd
        assert vdd - ibis.GRID_V[-1] <= -vdd and vdd - ibis.GRID_V[0] >= 2 * vdd
    assert len(ibis.GRID_V) <= ibis.IV_ROWS


def test_tables_sum_back_to_the_readings_at_every_supply():
    for vdd in SUPPLIES.values():
        diode = lambda v, vdd=vdd: termination(v) + np.maximum(v - vdd - 0.5, 0) / 2 + np.minimum(v + 0.5, 0) / 2
        measured = sweep(vdd, lambda v: diode(v) - 6e-3, lambda v: diode(v) + 6e-3, diode)
        built, _ = column(vdd, measured)
        assert ibis.table_sum_error(built, measured) < 1e-9
        # the POWER clamp holds only the diode to vdd
        assert np.all(built["power_clamp"][ibis.GRID_V >= 0] == pytest.approx(0, abs=1e-12))
        assert ibis.interpolate(0.0, built["voltage"], built["power_clamp"]) == pytest.approx(0, abs=1e-12)
        assert ibis.interpolate(-1.0, built["voltage"], built["power_clamp"]) == pytest.approx(0.25)


def test_resistor_drivers_give_their_slopes_back():
    vdd = 1.8
    measured = sweep(vdd, lambda v: termination(v) + (v - vdd) / 40, lambda v: termination(v) + v / 40)
    figures = ibis.column_figures(column(vdd, measured)[0])
    assert figures["pullup_ohm"] == pytest.approx(1 / (1 / 40 + 1 / 50), rel=1e-6)
    assert figures["pulldown_ohm"] == pytest.approx(1 / (1 / 40 + 1 / 50), rel=1e-6)
    assert figures["pullup_table_kohm"] == pytest.approx(0.040, rel=1e-6)
    assert figures["clamp_ohm"] == pytest.approx(50, rel=1e-6)
    # 40 ohm to vdd against 50 ohm to 0.9 V into 50 ohm to 0.9 V
    assert figures["high_level_v"] == pytest.approx(0.9 + 0.9 * (1 / 40) / (1 / 40 + 2 / 50), rel=1e-6)


def test_written_resistor_tables_give_their_slopes_back():
    found = {}
    for name, vdd in SUPPLIES.items():
        measured = sweep(vdd, lambda v, vdd=vdd: termination(v) + (v - vdd) / 40,
                         lambda v: termination(v) + v / 30)
        found[name] = column(vdd, measured, TEMPS[name])[0]
    file = ibis.parse_ibs(ibis.ibs_text(found))
    for name in SUPPLIES:
        figures = ibis.column_figures(ibis.column_of(file, name))
        assert figures["pullup_ohm"] == pytest.approx(1 / (1 / 40 + 1 / 50), rel=1e-4)
        assert figures["pulldown_ohm"] == pytest.approx(1 / (1 / 30 + 1 / 50), rel=1e-4)


def test_current_mode_driver_reads_the_termination_and_its_tails():
    figures = ibis.column_figures(column(1.8)[0])
    assert figures["pullup_ohm"] == pytest.approx(1 / (1 / 50 + 1 / 10e3), rel=1e-6)
    assert figures["pulldown_ohm"] == pytest.approx(1 / (1 / 50 + 1 / 10e3), rel=1e-6)
    assert figures["pullup_table_kohm"] == pytest.approx(10, rel=1e-6)
    assert figures["high_level_v"] - 0.9 == pytest.approx(0.9 - figures["low_level_v"], rel=1e-6)
    assert figures["high_level_v"] == pytest.approx(0.9 + 6e-3 / (2 / 50 + 1 / 10e3), rel=1e-6)


def test_swapped_pull_up_and_pull_down_fail():
    vdd = 1.8
    measured = sweep(vdd, current_source(vdd, 1), current_source(vdd, -1))
    with pytest.raises(IbisError, match="swapped"):
        ibis.column_figures(column(vdd, measured)[0])


def test_current_sign_flipped_fails():
    vdd = 1.8
    flip = lambda function: (lambda v: -function(v))
    measured = sweep(vdd, flip(current_source(vdd, -1)), flip(current_source(vdd, 1)), flip(termination))
    with pytest.raises(IbisError):
        ibis.column_figures(column(vdd, measured)[0])


def test_pull_up_that_sinks_fails():
    # a termination to 1.3 V keeps the +3 level above the fixture although the pull-up sinks 1 mA
    vdd = 1.8
    high_tap = lambda v: (v - 1.3) / 50
    measured = sweep(vdd, lambda v: high_tap(v) + 1e-3, lambda v: high_tap(v) + 20e-3, high_tap)
    with pytest.raises(IbisError, match="must source"):
        ibis.column_figures(column(vdd, measured)[0])


def test_sum_error_catches_a_table_against_another_supply():
    vdd = 1.71
    built, measured = column(vdd, sweep(vdd, lambda v: termination(v) + (v - vdd) / 40,
                                        lambda v: termination(v) + v / 40))
    assert ibis.table_sum_error(built, measured) < 1e-9
    built["vdd"] = 1.8
    assert ibis.table_sum_error(built, measured) > 1


def test_sum_error_catches_a_diode_clamp_against_another_supply():
    vdd = 1.71
    clamp = lambda v: termination(v) + np.maximum(v - vdd - 0.5, 0) / 2
    built, measured = column(vdd, sweep(vdd, lambda v: clamp(v) - 6e-3, lambda v: clamp(v) + 6e-3, clamp))
    built["vdd"] = 1.8
    assert ibis.table_sum_error(built, measured) > 1


@pytest.mark.xfail(strict=True, reason="listed miss: a current-source pull-up (10 kohm) over a plain termination "
                                       "moves by 9 uA when read 90 mV off its supply, 0.3% of the current, so the "
                                       "sum check does not see the wrong reference unless a clamp diode does")
def test_sum_error_catches_a_current_source_against_another_supply():
    built, measured = column(1.71)
    built["vdd"] = 1.8
    assert ibis.table_sum_error(built, measured) > 1


def test_missing_sweep_point_fails():
    measured = sweep(1.8, current_source(1.8, -1), current_source(1.8, 1))
    del measured["clamp"][0.9]
    with pytest.raises(IbisError, match="no clamp reading"):
        ibis.build_iv(measured, 1.8)


def test_interpolation_goes_on_straight_beyond_the_ends():
    xs, ys = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0])
    assert ibis.interpolate([-1.0, 0.5, 1.5, 3.0], xs, ys) == pytest.approx([-1.0, 0.5, 2.0, 5.0])


def test_sweep_cases_move_the_pad_one_step_at_a_time():
    op = {"high_ct": 0.9, "low_ct": 0.902, "high_ngate": 0.6, "low_ngate": 0.61}
    cases = ibis.sweep_cases(1.71, op)
    pins = np.array([state["pin"] for _, state in cases])
    assert np.max(np.abs(np.diff(pins))) <= ibis.STEP_V + 1e-9
    assert {kind for kind, _ in cases} == {"high", "low", "clamp"}
    assert all(state["tail"] == 0 for kind, state in cases if kind == "clamp")
    assert all(state["ct"] == pytest.approx(0.901) for kind, state in cases if kind == "clamp")


# waveforms

@pytest.mark.parametrize("start, end", [(0.75, 1.05), (1.05, 0.75)])
def test_ramp_of_a_straight_edge(start, end):
    times = ibis.wave_times()
    volts = start + (end - start) * np.clip((times - 200e-12) / 100e-12, 0, 1)
    dv, dt = ibis.ramp(times, volts)
    assert dv == pytest.approx(0.6 * 0.3)
    assert dt == pytest.approx(60e-12)


def test_flat_waveform_has_no_ramp():
    with pytest.raises(IbisError):
        ibis.ramp(ibis.wave_times(), np.full(ibis.WAVE_ROWS, 0.9))


# the file

def test_file_reads_back_each_column_against_its_own_supply():
    written = columns()
    file = ibis.parse_ibs(ibis.ibs_text(written))
    assert file["voltage_range"] == [1.8, 1.71, 1.89]
    assert file["temperature_range"] == [25, 125, -40]
    assert file["executables"] == [["Linux_gcc_64", ibis.LIBRARY, ibis.AMI_FILE]]
    for name, vdd in SUPPLIES.items():
        read = ibis.column_of(file, name)
        _, measured = column(vdd)
        assert ibis.table_sum_error(read, measured) < 1e-3
        assert read["rising"] == pytest.approx(written[name]["rising"], abs=1e-5)
        assert ibis.column_errors(written[name], read)["pullup"] < 1e-3


def test_pull_up_on_the_min_rail_opens_at_that_rail():
    found = {}
    for name, vdd in SUPPLIES.items():
        measured = sweep(vdd, lambda v, vdd=vdd: (v - vdd) / 50, lambda v: v / 50, lambda v: 0 * v)
        found[name] = column(vdd, measured)[0]
    file = ibis.parse_ibs(ibis.ibs_text(found))
    low = ibis.column_of(file, "min")
    # the pull-up table alone carries no current at the pad voltage 1.71 V
    assert ibis.interpolate(low["vdd"] - 1.71, low["voltage"], low["pullup"]) == pytest.approx(0, abs=1e-9)
    assert ibis.interpolate(low["vdd"] - 1.80, low["voltage"], low["pullup"]) == pytest.approx(0.09 / 50, rel=1e-4)


def test_package_is_the_channel_models():
    file = ibis.parse_ibs(ibis.ibs_text(columns()))
    assert file["package"]["R_pkg"][0] == pytest.approx(1.0)
    assert file["package"]["L_pkg"][0] == pytest.approx(0.605e-9 + 50 * 120e-12, rel=1e-5)
    assert file["package"]["C_pkg"][0] == pytest.approx(0.01e-12 + 120e-12 / 50 + 0.25e-12, rel=1e-5)


def test_file_keeps_within_the_row_and_line_limits():
    text = ibis.ibs_text(columns())
    assert max(len(line) for line in text.splitlines()) <= 120
    assert text.startswith("| nanpam4.ibs is generated by `make ibis` from model/ibis_tables.py")
    long_grid = columns()
    for name in long_grid:
        long_grid[name]["time"] = np.arange(1001) * 1e-12
        long_grid[name]["rising"] = long_grid[name]["falling"] = np.linspace(0, 1, 1001)
    with pytest.raises(IbisError, match="beyond"):
        ibis.ibs_text(long_grid)


def test_missing_file_fails(tmp_path):
    with pytest.raises(IbisError, match="missing"):
        ibis.read_ibs(tmp_path / "nanpam4.ibs")


def short_voltage_range(text):
    return "\n".join(line.rsplit(None, 1)[0] if line.startswith("[Voltage Range]") else line
                     for line in text.splitlines())


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("[Pullup]", "[Pullip]"), "pullup"),
    (lambda text: text.replace("[End]\n", ""), "end"),
    (short_voltage_range, "Voltage Range"),
])
def test_missing_keyword_fails(cut, message):
    with pytest.raises(IbisError, match=message):
        ibis.parse_ibs(cut(ibis.ibs_text(columns())))


def test_garbled_row_fails():
    lines = ibis.ibs_text(columns()).splitlines()
    row = lines.index("[Pulldown]") + 5
    for garbled in (lines[row].rsplit(None, 1)[0], lines[row] + " 1.0", lines[row].replace("E-0", "X-0", 1)):
        copy = list(lines)
        copy[row] = garbled
        with pytest.raises(IbisError, match=f"line {row + 1}"):
            ibis.parse_ibs("\n".join(copy))


def test_missing_column_fails():
    lines = ibis.ibs_text(columns()).splitlines()
    row = lines.index("[GND Clamp]") + 3
    words = lines[row].split()
    lines[row] = " ".join(words[:3] + ["NA"])
    file = ibis.parse_ibs("\n".join(lines))
    ibis.column_of(file, "typ")
    with pytest.raises(IbisError, match="max column of GND Clamp"):
        ibis.column_of(file, "max")


# column comparison

def shifted(base, table, index, amount):
    copy = {key: (np.array(value, dtype=float) if isinstance(value, np.ndarray) else value)
            for key, value in base.items()}
    copy[table][index] += amount
    return copy


@pytest.mark.parametrize("first, second", [("pullup", "pulldown"), ("pulldown", "pullup")])
def test_column_errors_find_each_tables_worst_row_either_end(first, second):
    base, _ = column(1.8)
    span = {table: np.ptp(base[table]) for table in (first, second)}
    changed = shifted(base, first, 0, 0.02 * span[first])
    changed = shifted(changed, second, -1, 0.005 * span[second])
    errors = ibis.column_errors(base, changed)
    assert errors[first] == pytest.approx(2.0)
    assert errors[second] == pytest.approx(0.5)
    assert max(errors, key=errors.get) == first
    assert ibis.column_errors(changed, base)[first] == pytest.approx(2.0 * span[first] / np.ptp(changed[first]))


def test_column_errors_of_c_comp_and_ramp():
    base, _ = column(1.8)
    changed = dict(base, c_comp=base["c_comp"] * 1.03, ramp_f=(base["ramp_f"][0], base["ramp_f"][1] * 1.25))
    errors = ibis.column_errors(base, changed)
    assert errors["c_comp"] == pytest.approx(3.0)
    assert errors["ramp_f"] == pytest.approx(20.0)
    assert errors["ramp_r"] == 0


def test_column_on_another_grid_fails():
    base, _ = column(1.8)
    other = dict(base, time=base["time"] * 2)
    with pytest.raises(IbisError, match="grid"):
        ibis.column_errors(base, other)


def test_decks_are_written(tmp_path):
    from model import blocks
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = blocks.cell_netlist(tmp_path)
    op = ibis.op_deck(header, netlist, 1.8, 28, 32)
    wave = ibis.wave_deck(header, netlist, 1.8, 28, 32)
    for deck in (op, wave):
        assert ".control" in deck and deck.rstrip().endswith(".end")
    assert "if moved gt 0.001" in wave
