"""Stimulus of the lane bench: pattern, serialiser mapping and clocks."""

import numpy as np
import pytest

from model import measure, run


def edges(points):
    """Times of the midpoints of each change in a PWL point list."""
    return [(a[0] + b[0]) / 2 for a, b in zip(points[1:-1:2], points[2::2])]


def test_pattern_is_two_prbs7_periods():
    levels = run.pattern()
    assert len(levels) == 127
    assert np.array_equal(measure.gray_bits(levels), measure.prbs7(254))


def test_clock_rises_where_asked():
    points = run.clock(2e-9, 1.5e-9, 6e-9)
    assert points[0] == (0.0, "{vdd}")      # P3 is high at t = 0: it rose at -0.5 ns
    times = edges(points)
    assert times[:4] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
    levels = [points[2 + 2 * n][1] for n in range(4)]
    assert levels == ["0", "{vdd}", "0", "{vdd}"]


def test_serialiser_mapping():
    """Symbol 8m + j leaves through ser2 j as d0 of cycle m, symbol 8m + 4 + j as its d1."""
    levels = np.array([3, 0, 1, 2, 0, 3, 2, 1] * 4)
    msb, lsb = measure.planes(levels)
    lines = run.data_sources(levels)
    assert len(lines) == 16
    by_name = {line.split()[0]: line for line in lines}

    def first_level(name):
        return by_name[name].split("pwl(\n+ ")[1].rstrip(")").split()[1]

    for j in range(4):
        assert first_level(f"vdm{j}_0") == ("{vdd}" if msb[j] else "0")
        assert first_level(f"vdm{j}_1") == ("{vdd}" if msb[4 + j] else "0")
        assert first_level(f"vdl{j}_0") == ("{vdd}" if lsb[j] else "0")
        assert first_level(f"vdl{j}_1") == ("{vdd}" if lsb[4 + j] else "0")


def test_data_changes_half_a_cycle_before_sampling():
    levels = np.array([0, 0, 0, 0, 0, 0, 0, 0, 3, 3, 3, 3, 3, 3, 3, 3])
    line = run.data_sources(levels)[0]
    pairs = line.split("pwl(\n+ ")[1].rstrip(")").split()
    times = [float(t) for t in pairs[0::2]]
    assert len(times) == 3
    assert (times[1] + times[2]) / 2 == pytest.approx(run.FIRST_EDGE + run.CK250 / 2)


def test_waveform_file_must_have_six_columns(tmp_path):
    bad = tmp_path / "lane.txt"
    bad.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        run.read_waveforms(bad)


def test_waveform_columns(tmp_path):
    good = tmp_path / "lane.txt"
    good.write_text("0 1.0 0 0.8 0 -0.01\n1e-9 0.7 1e-9 1.1 1e-9 -0.02\n")
    t, v, current, common = run.read_waveforms(good)
    assert v == pytest.approx([0.2, -0.4])
    assert current == pytest.approx([0.01, 0.02])
    assert common == pytest.approx([0.9, 0.9])


def test_code_sources_msb_first():
    lines = run.code_sources({"zq": 33, "post": 10, "trim": 1})
    assert lines[:6] == ["vzq5 zq5s 0 {vdd}", "vzq4 zq4s 0 0", "vzq3 zq3s 0 0", "vzq2 zq2s 0 0",
                         "vzq1 zq1s 0 0", "vzq0 zq0s 0 {vdd}"]
    assert [line.split()[-1] for line in lines[6:10]] == ["{vdd}", "0", "{vdd}", "0"]
    assert [line.split()[-1] for line in lines[10:]] == ["0"] * 5 + ["{vdd}"]


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="post"):
        run.code_sources({"zq": 33, "post": 16, "trim": 1})
    with pytest.raises(ValueError, match="trim"):
        run.code_sources({"zq": 33, "post": 1, "trim": None})


def test_nodesets_take_node_voltages_only(tmp_path):
    listing = tmp_path / "op.txt"
    listing.write_text("ck250_src = 0.000000e+00\nxlane.xtx.vgl = 6.012345e-01\n"
                       "vtx#branch = -1.096100e-02\nm.xlane.xtx.xdrv.mx#body = 1.800000e+00\n\n")
    lines = run.nodesets(listing).splitlines()
    assert lines == [".nodeset v(ck250_src)=0", ".nodeset v(xlane.xtx.vgl)=0.6012345"]


def test_nodesets_refuse_a_garbled_or_empty_listing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("xlane.xtx.vgl = nan\n")
    with pytest.raises(ValueError):
        run.nodesets(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("vtx#branch = 1e-3\n")
    with pytest.raises(ValueError):
        run.nodesets(empty)


def test_lane_deck_runs_klu_only_from_a_nodeset(tmp_path):
    codes = {"zq": 33, "post": 9, "trim": 32}
    first, _ = run.lane_deck("header.spice", "cells.spice", 10e-9, codes)
    assert "print all > op.txt" in first and "klu" not in first and "tran" not in first
    second, _ = run.lane_deck("header.spice", "cells.spice", 10e-9, codes, nodeset=tmp_path / "nodeset.spice")
    assert ".options klu" in second and f".include {tmp_path / 'nodeset.spice'}" in second
    assert "tran 10p" in second


def test_netlist_source_names_the_extracted_cells():
    schematic = "** sch_path: cells/drv.sch\n.subckt drv a b\n.ends\n"
    extracted = "* drv, extracted by Magic\n* 3185 extracted fingers folded\n.subckt drv a b\n.ends\n"
    assert run.netlist_source("* The cells of bench lane\n" + schematic) == "schematic"
    assert run.netlist_source("* The cells of bench lane\n" + extracted + schematic.replace("drv", "pad")) \
        == "schematic, drv extracted"
    assert run.netlist_source(extracted + extracted.replace("drv", "pad")) == "schematic, drv extracted, pad extracted"
    # signoff names the folded netlist of its extracted key this way
    assert run.netlist_source("* The cells of bench lane\n* drv, extracted by the project\n* drv\n.subckt drv a b\n") \
        == "schematic, drv extracted"
