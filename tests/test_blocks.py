"""Block-run readings of the link model: fits, comparator decisions and deck plumbing."""

import subprocess
import sys

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockRunError

MSB, LSB, OFFSET = 4e-3, 2e-3, 1e-6


def norton_readings(g_base=0.007, g_leg=1e-4, trim_step=1e-5, post_unit=1.25e-4):
    """Readings of a slice that is a current source I into conductance G, loaded by each load."""
    found = {}

    def conductance(zq):
        return g_base + g_leg * zq

    def lsb(trim):
        return LSB + trim_step * (trim - blocks.TRIM_MID)

    def level(msb_bit, lsb_bit, trim=blocks.TRIM_MID):
        return (1 if msb_bit else -1) * MSB + (1 if lsb_bit else -1) * lsb(trim) + OFFSET

    for zq in blocks.ZQ_CODES:
        for index, load in enumerate(blocks.LOAD_OHMS):
            current = level(1, 1) / (1 + conductance(zq) * load)
            found[f"zq{zq}_load{index}_i"] = current
            found[f"zq{zq}_load{index}_v"] = current * load
    for code in range(4):
        found[f"level{code}_i"] = level(code >> 1, code & 1)
    for trim in blocks.TRIM_CODES:
        found[f"trim{trim}_i"] = level(1, 1, trim)
    for post in blocks.POST_CODES:
        found[f"post{post}_up_i"] = level(1, 1) + 3 * post * post_unit
        found[f"post{post}_msbdown_i"] = level(1, 1) - post * post_unit
    return found


def test_dc_readings_give_currents_and_conductance():
    dc = blocks.dc_parameters(norton_readings())
    assert dc["msb_a"] == pytest.approx(MSB)
    assert dc["lsb_a"] == pytest.approx(LSB)
    assert dc["offset_a"] == pytest.approx(OFFSET)
    assert dc["conductance_s"][blocks.ZQ_CODES.index(63)] == pytest.approx(0.007 + 63e-4)
    assert dc["conductance_legs_s"] == pytest.approx([1e-4 * 2 ** bit for bit in range(6)])
    assert dc["short_level3_a"][0] == pytest.approx(MSB + LSB + OFFSET)
    assert dc["lsb_trim_legs_a"] == pytest.approx([1e-5 * 2 ** bit for bit in range(6)])
    # the post MSB part moves the +3 level by 2 units a code and the LSB part by 1
    assert dc["post_msb_a"][-1] == pytest.approx(15 * 2 * 1.25e-4)
    assert dc["post_lsb_a"][-1] == pytest.approx(15 * 1.25e-4)
    assert blocks.nominal_zq(dc) == 30


def test_dc_readings_missing_or_out_of_order_fail():
    found = norton_readings()
    del found["trim4_i"]
    with pytest.raises(BlockRunError, match="trim4"):
        blocks.dc_parameters(found)
    found = norton_readings()
    found["level1_i"], found["level2_i"] = found["level2_i"], found["level1_i"]
    with pytest.raises(BlockRunError, match="order"):
        blocks.dc_parameters(found)
    found = norton_readings()
    found["zq8_load1_v"] = found["zq8_load0_v"]
    with pytest.raises(BlockRunError, match="same pad voltage"):
        blocks.dc_parameters(found)


def test_leg_fit():
    base, legs = blocks.fit_legs([0, 1, 2, 4], [10.0, 11.0, 12.5, 14.0], 3)
    assert (base, legs) == (10.0, [1.0, 2.5, 4.0])
    assert blocks.leg_value(base, legs, 5) == 15.0
    with pytest.raises(BlockRunError):
        blocks.fit_legs([0, 1, 4], [10.0, 11.0, 14.0], 3)


def test_boundary():
    assert blocks.boundary([1, 1, 1, 0, 0], "x") == 3
    assert blocks.boundary([0, 0], "x") == 0
    assert blocks.boundary([1, 1], "x") == 2
    with pytest.raises(BlockRunError, match="monotonic"):
        blocks.boundary([1, 0, 1, 0], "x")


def comparator_waveform(outputs, vdd=1.8):
    """Output that settles 1 ns after each deciding edge."""
    t = np.arange(0, blocks.word_edge(len(outputs)) + 2e-9, 50e-12)
    out = np.zeros_like(t)
    for cycle, value in enumerate(outputs):
        out[t >= blocks.word_edge(cycle) + 1e-9] = vdd * value
    return t, out


def test_zqcal_readings():
    # codes are judged half a step low, so a first 0 at code 40 puts the crossing nearest 39
    outputs = [1] * 40 + [0] * 24 + [0, 0, 1, 0]
    t, out = comparator_waveform(outputs)
    found = blocks.zqcal_parameters(t, out, 1.8)
    assert found["boundary"] == 40 and found["crossing"] == 39
    assert (found["over_out"], found["test_lo_out"], found["test_hi_out"]) == (0, 0, 1)
    # swapped legs read back swapped
    t, out = comparator_waveform([1] * 40 + [0] * 24 + [0, 1, 0, 0])
    assert blocks.zqcal_parameters(t, out, 1.8)["test_lo_out"] == 1


def test_zqcal_ends():
    t, out = comparator_waveform([0] * 64 + [0, 0, 1, 0])
    assert blocks.zqcal_parameters(t, out, 1.8)["crossing"] == -1
    # above 63 the over leg's read decides between 63 and beyond
    t, out = comparator_waveform([1] * 64 + [0, 0, 1, 0])
    assert blocks.zqcal_parameters(t, out, 1.8)["crossing"] == 63
    t, out = comparator_waveform([1] * 64 + [1, 0, 1, 0])
    assert blocks.zqcal_parameters(t, out, 1.8)["crossing"] == 64


def test_zqcal_over_leg_against_the_sweep_fails():
    t, out = comparator_waveform([1] * 40 + [0] * 24 + [1, 0, 1, 0])
    with pytest.raises(BlockRunError, match="over leg"):
        blocks.zqcal_parameters(t, out, 1.8)


def test_undecided_comparator_fails():
    t, out = comparator_waveform([1] * 68)
    out[(t > blocks.word_edge(10) + 2e-9) & (t < blocks.word_edge(11))] = 0.9
    with pytest.raises(BlockRunError, match="cycle 10"):
        blocks.zqcal_parameters(t, out, 1.8)


def test_sensor_readings():
    step, zero = 1.76e-3, 0.5e-3
    found = {f"ladder{code}": step * (code - 256) + zero for code in blocks.SENSOR_CODES}
    found.update(trip=3e-3, ones=3, zeros=3)
    sensor = blocks.sensor_parameters(found)
    assert sensor["step_v"] == pytest.approx(step)
    assert sensor["ladder_zero_v"] == pytest.approx(zero)
    assert sensor["offset_v"] == pytest.approx(3e-3)
    with pytest.raises(BlockRunError, match="outside"):
        blocks.sensor_parameters({**found, "zeros": 0})
    with pytest.raises(BlockRunError, match="rise"):
        blocks.sensor_parameters({**found, "ladder256": 1.0})
    with pytest.raises(BlockRunError, match="trip"):
        blocks.sensor_parameters({key: value for key, value in found.items() if key != "trip"})


def test_step_reading():
    t = np.linspace(0, 20e-9, 2001)
    pad = np.where(t > blocks.STEP_AT, 0.6, -0.3)
    rx = np.where(t > blocks.STEP_AT + 8e-9, 0.5, -0.25)
    step = blocks.step_parameters(t, pad, rx, {"final_pad": 0.6, "final_rx": 0.5}, "post", blocks.UI / 32)
    assert step["pad_final_v"] == pytest.approx(0.9)
    assert step["rx_final_v"] == pytest.approx(0.75)
    grid = step["t0_s"] + step["dt_s"] * np.arange(len(step["rx_v"]))
    assert np.interp(7e-9, grid, step["rx_v"]) == pytest.approx(0.0)
    assert np.interp(9e-9, grid, step["rx_v"]) == pytest.approx(0.75)
    with pytest.raises(BlockRunError):
        blocks.step_parameters(t, pad, rx, {"final_pad": 0.6, "final_rx": -0.25}, "post", blocks.UI / 32)


def test_instance_connects_ports_by_name():
    text = ".subckt thing b[1] b[0] out in vdd vss\n+ extra\nR1 in out 1\n.ends\n"
    line = blocks.instance(text, "x1", "thing", {"in": "source", "b[0]": "low"})
    assert line == "x1 b1 low out source vdd vss extra thing"
    with pytest.raises(BlockRunError):
        blocks.instance(text, "x2", "other", {})


def test_figures_and_header(tmp_path):
    assert blocks.figures("a_i = 1.5e-3\nnoise\n b = -2\n") == {"a_i": 1.5e-3, "b": -2.0}
    with pytest.raises(BlockRunError):
        blocks.need({"a": 1.0}, "b")
    header = blocks.corner_header("ss", tmp_path).read_text()
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high__lin.spice" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header
    with pytest.raises(ValueError):
        blocks.corner_header("sf", tmp_path)


def test_run_deck_reads_its_own_process(tmp_path):
    deck = "run deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet current = -i(v1) * 1e3\necho \"ma = $&current\"\necho deck_done\n.endc\n.end\n"
    text, cpu = blocks.run_deck(tmp_path, "plain", deck, "deck_done")
    assert blocks.figures(text)["ma"] == pytest.approx(1.0)
    assert 0 <= cpu < 30
    assert (tmp_path / ".spiceinit").exists()


def test_run_deck_fails_on_a_broken_or_unfinished_deck(tmp_path):
    with pytest.raises(BlockRunError):
        blocks.run_deck(tmp_path, "broken", "broken\nr1 a 0 1k\n.include missing.spice\n.end\n", "deck_done")
    with pytest.raises(BlockRunError):
        blocks.run_deck(tmp_path, "silent", "silent\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", "deck_done")


def test_sensor_deck_plumbing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sensor padp padn code[8] code[7] code[6] code[5] code[4] code[3]\n"
                       "+ code[2] code[1] code[0] clk en out vdd vss\n.ends\n")
    deck = blocks.sensor_deck(tmp_path / "header.spice", netlist, 1.8)
    assert "xsensor padp padn code8 code7 code6 code5 code4 code3 code2 code1 code0 clk\n+ en out vdd vss sensor" in deck
    assert "xbias" not in deck
    assert f"dc vcode {blocks.SENSOR_CODES[0] + 0.5} {blocks.SENSOR_CODES[-1] + 0.5}" in deck
    assert f"while pass < {blocks.OFFSET_PASSES}" in deck and deck.rstrip().endswith(".end")
    # the search halves its range once a pass
    found = {f"ladder{code}": 1.76e-3 * (code - 256) for code in blocks.SENSOR_CODES}
    found.update(trip=-1e-3, ones=2, zeros=4)
    resolution = blocks.sensor_parameters(found)["trip_resolution_v"]
    assert resolution == pytest.approx(2 * blocks.OFFSET_RANGE / 2 ** blocks.OFFSET_PASSES)


def staircase_deck(drive, tau, probe="v(out)"):
    """Four cases into an RC of time constant tau; out settles to drive at each case."""
    lines = ["settled staircase", blocks.staircase(4, blocks.HOLD), f"Bdrive drive 0 v = {drive}",
             "Rout drive out 1k", f"Cout out 0 {tau / 1e3:g}", ".control", "set num_threads=1",
             *blocks.settled_readings(4, [("out", probe, blocks.SETTLED_V)]),
             "if unsettled = 0", *[f"  echo \"level{case} = $&out{case}\"" for case in range(4)],
             "else", "  echo \"unsettled = $&unsettled\"", "end", "echo deck_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("drive, expected", [("0.05 + 0.1 * v(case)", [0.05, 0.15, 0.25, 0.35]),
                                             ("0.4 - 0.1 * v(case)", [0.4, 0.3, 0.2, 0.1])])
def test_settled_readings_give_each_case_its_own_level(tmp_path, drive, expected):
    text, _ = blocks.run_deck(tmp_path, "up", staircase_deck(drive, 1e-6), "deck_done")
    found = blocks.figures(text)
    assert [found[f"level{case}"] for case in range(4)] == pytest.approx(expected, abs=1e-6)
    assert "unsettled" not in found


def test_settled_readings_refuse_a_slow_node(tmp_path):
    text, _ = blocks.run_deck(tmp_path, "slow", staircase_deck("0.05 + 0.1 * v(case)", 20e-6), "deck_done")
    found = blocks.figures(text)
    assert found["unsettled"] == 3 and "level1" not in found


def test_settled_readings_fail_on_a_missing_node(tmp_path):
    with pytest.raises(BlockRunError):
        blocks.run_deck(tmp_path, "missing", staircase_deck("0.1", 1e-6, probe="v(nowhere)"), "deck_done")


def test_cpu_seconds_count_a_waited_child():
    # a child that burns 0.6 s of its own CPU; startup adds a little
    before = blocks.cpu_seconds()
    subprocess.run([sys.executable, "-c",
                    "import time\nwhile time.process_time() < 0.6: pass"], check=True)
    spent = blocks.cpu_seconds() - before
    assert 0.6 <= spent < 0.95


DIVIDER = """divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
let value = v(b)
echo "value = $&value"
echo divider_done
.endc
.end
"""


def test_run_from_op_lists_the_point_and_starts_from_it(tmp_path):
    text, cpu = blocks.run_from_op(tmp_path, "divider", DIVIDER, "divider_done")
    assert blocks.figures(text)["value"] == pytest.approx(1.35, abs=1e-9)
    assert cpu > 0
    nodeset = (tmp_path / "divider_nodeset.spice").read_text()
    assert ".nodeset v(b)=1.35" in nodeset and ".nodeset v(a)=1.8" in nodeset
    assert f".include {(tmp_path / 'divider_nodeset.spice').resolve()}" in (tmp_path / "divider.sp").read_text()


def test_run_from_op_needs_an_op(tmp_path):
    with pytest.raises(BlockRunError, match="no op"):
        blocks.run_from_op(tmp_path, "divider", DIVIDER.replace("\nop\n", "\ntran 1n 2n\n"), "divider_done")


def test_source_only_nodes():
    deck = """title
Vcase case 0 pwl(0 0 1 1)
Bzq zq_source 0 V = pwl(v(case),
+ 0, 0, 1, 1.8)
Rzq zq_source zq 1k
Va a_mid 0 0.9
Vb a_source a_mid pwl(0 0 1n 1)
Ra a_source a 100
Bdiff diff 0 v = v(a) - v(zq)
xdut a zq cell
.control
op
.endc
"""
    assert blocks.source_only_nodes(deck) == {"case", "a_mid", "diff"}
