"""IBIS reader, switching coefficients, behavioural buffer and the superposition eye."""

import dataclasses
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import blocks, ibis, measure

CASES = Path(__file__).resolve().parent / "cases" / "ibis"
UI = 500e-12

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def stand_in_ami(impulse, sample_interval, bit_time, post_code, library=None, ami=None):
    """h(t) - (k/32) h(t - UI), as AMI_Init does, for these tests only."""
    shift = int(round(bit_time / sample_interval))
    delayed = np.concatenate((np.zeros(shift), impulse[:-shift]))
    return impulse - post_code / 32 * delayed


# reader

def test_each_column_reads_against_its_own_rail():
    for corner, rail, c_comp, fixture in (("tt", 1.8, 0.5e-12, 0.9), ("ss", 1.71, 0.55e-12, 0.855),
                                          ("ff", 1.89, 0.45e-12, 0.945)):
        buffer = ibis.read(CASES / "rail.ibs", corner)
        assert buffer.references["pullup"] == rail
        # the 50 ohm pull-up carries nothing at its own rail and sources current below it
        assert ibis.current(buffer.pullup, np.array([rail]))[0] == pytest.approx(0, abs=1e-9)
        assert ibis.current(buffer.pullup, np.array([rail - 0.5]))[0] == pytest.approx(-0.01)
        assert ibis.current(buffer.pulldown, np.array([0.5]))[0] == pytest.approx(0.01)
        assert buffer.c_comp == pytest.approx(c_comp)
        assert buffer.rising[0].v_fixture == pytest.approx(fixture)
    buffer = ibis.read(CASES / "rail.ibs", "ss")
    assert buffer.pins == ("padp", "padn")
    assert buffer.temperature == 125
    assert buffer.package == pytest.approx({"r_pkg": 1.1, "l_pkg": 0.6e-9, "c_pkg": 0.25e-12})


def open_circuit_deck(buffer):
    return "\n".join(["* pull-up alone, pad open", ibis.buffer_subckt(buffer),
                      "vku ku 0 1", "vkd kd 0 0", "xpad pad ku kd ibis_buffer",
                      ".control", "set num_threads=1", "op", "print v(pad)", "echo open_done",
                      ".endc", ".end"]) + "\n"


def test_open_pull_up_reads_the_column_rail_in_ngspice(tmp_path):
    for corner, rail in (("ss", 1.71), ("tt", 1.8), ("ff", 1.89)):
        buffer = ibis.read(CASES / "rail.ibs", corner)
        log, _ = blocks.run_deck(tmp_path / corner, "open", open_circuit_deck(buffer), "open_done")
        volts = float(log.split("v(pad) = ")[1].split()[0])
        assert volts == pytest.approx(rail, abs=1e-3)


# switching coefficients

def test_one_waveform_each_edge_gives_the_known_coefficients():
    buffer = ibis.read(CASES / "current.ibs", "ss")
    time, ku, kd = ibis.coefficients(buffer, "rising")
    assert np.max(np.abs(ku - cases.raised_cosine(time))) < 0.01
    assert np.max(np.abs(ku + kd - 1)) < 1e-9
    time, ku, kd = ibis.coefficients(buffer, "falling")
    assert np.max(np.abs(ku - (1 - cases.raised_cosine(time)))) < 0.01

    # twice C_comp leaves more than 10% in the edge
    doubled = dataclasses.replace(buffer, c_comp=2 * buffer.c_comp)
    time, ku, _ = ibis.coefficients(doubled, "rising")
    assert np.max(np.abs(ku - cases.raised_cosine(time))) > 0.1


def test_two_fixtures_separate_ku_and_kd():
    buffer = ibis.read(CASES / "rail.ibs", "tt")
    driver = cases.rail_driver()

    # break before make: the pull-down lets go before the pull-up takes over
    def kd_of(t):
        return 1.0 - cases.raised_cosine(t + 20e-12)

    rising = []
    for v_fixture in (0.0, 1.8):
        time, voltage = cases.waveform(driver, 1.8, buffer.c_comp, True, v_fixture=v_fixture, kd_of=kd_of)
        rising.append(ibis.Waveform(time, voltage, 50.0, v_fixture))
    both = dataclasses.replace(buffer, rising=rising)
    time, ku, kd = ibis.coefficients(both, "rising")
    assert np.max(np.abs(ku - cases.raised_cosine(time))) < 0.01
    assert np.max(np.abs(kd - kd_of(time))) < 0.01


def test_fixtures_cannot_separate_the_coefficients_of_a_current_driver():
    """Both tables are flat over the swing, so any two fixtures give the same equation."""
    buffer = ibis.read(CASES / "current.ibs", "tt")
    time, voltage = cases.waveform(cases.current_driver(), 1.8, buffer.c_comp, True, v_fixture=1.2)
    twice = dataclasses.replace(buffer, rising=[buffer.rising[0], ibis.Waveform(time, voltage, 50.0, 1.2)])
    with pytest.raises(ibis.IbisError, match="do not separate"):
        ibis.coefficients(twice, "rising")


@pytest.mark.parametrize("name", ["rail.ibs", "current.ibs"])
def test_waveforms_replay_into_their_fixtures(name, tmp_path):
    buffer = ibis.read(CASES / name, "ss")
    solved = {edge: ibis.coefficients(buffer, edge) for edge in ("rising", "falling")}
    errors = ibis.replay(tmp_path, buffer, solved)
    assert errors["rising"] < 1 and errors["falling"] < 1


def test_replay_takes_the_worst_waveform_in_either_order():
    buffer = ibis.read(CASES / "current.ibs", "tt")
    rising = buffer.rising[0]
    two = dataclasses.replace(buffer, rising=[rising, rising])
    swing = rising.voltage[-1] - rising.voltage[0]
    good, bad = rising.voltage, rising.voltage + 0.05 * swing
    falling = buffer.falling[0].voltage
    for first, second in ((good, bad), (bad, good)):
        errors = ibis.replay_errors(rising.time, np.column_stack([first, second, np.interp(rising.time, buffer.falling[0].time, falling)]), two)
        assert errors["rising"] == pytest.approx(5)
        assert errors["falling"] == pytest.approx(0, abs=1e-9)


# AMI and eye

def rectangle(per_ui, length, post=0.0, amplitude=0.6):
    pulse = np.zeros(length)
    pulse[per_ui:2 * per_ui] = amplitude
    pulse[2 * per_ui:3 * per_ui] = post
    return pulse


def test_eye_of_a_known_pulse():
    per_ui = 16
    dt = UI / per_ui
    levels = measure.prbs7_levels()
    clean = ibis.pam4_eye(rectangle(per_ui, 40 * per_ui), dt, UI, levels, middle=0.05)
    assert clean["height_mv"] == pytest.approx(200)
    assert [eye["threshold_mv"] for eye in clean["sub_eyes"]] == pytest.approx([-150, 50, 250])
    for post in (-0.05, 0.05):
        eye = ibis.pam4_eye(rectangle(per_ui, 40 * per_ui, post), dt, UI, levels)
        assert eye["height_mv"] == pytest.approx(200 - 50)


def test_impulse_round_trip_and_the_post_tap():
    per_ui = 16
    dt = UI / per_ui
    pulse = np.convolve(rectangle(per_ui, 60 * per_ui), np.ones(5) / 5)[:60 * per_ui]
    impulse = ibis.impulse_from_pulse(pulse, dt, UI)
    assert ibis.pulse_from_impulse(impulse, dt, UI) == pytest.approx(pulse, abs=1e-12)
    equalised = ibis.equalise(pulse, dt, UI, 8, stand_in_ami)
    delayed = np.concatenate((np.zeros(per_ui), pulse[:-per_ui]))
    assert equalised == pytest.approx(pulse - 0.25 * delayed, abs=1e-12)
    # a tap of 2/32 on a 600 mV cursor takes 37.5 mV from each sub-eye
    eye = ibis.pam4_eye(ibis.equalise(rectangle(per_ui, 40 * per_ui), dt, UI, 2, stand_in_ami), dt, UI,
                        measure.prbs7_levels())
    assert eye["height_mv"] == pytest.approx(200 - 37.5)


def bench_files(tmp_path, name="current.ibs"):
    shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "stub.so").write_text("")
    (tmp_path / "stub.ami").write_text("")
    return tmp_path / name


DIFFERENTIAL_100 = ["vwirep padp rxp 0", "vwiren padn rxn 0", "rrx rxp rxn 100"]


def test_eye_of_a_current_driver_into_100_ohm_matches_the_hand_figure(tmp_path):
    """6 mA into 50 ohm termination and 100 ohm differential swings 600 mV pad to pad, so each
    sub-eye is 200 mV at post code 0. At post code 4 the tap one UI after the cursor is
    -600 * 4 / 32 = -75 mV."""
    buffer = ibis.read(bench_files(tmp_path), "tt")
    levels = measure.prbs7_levels()
    result = ibis.compare(tmp_path / "run0", buffer, 0, levels, UI, 250.0, apply=stand_in_ami, load=DIFFERENTIAL_100)
    assert result["eye_height_mv"] == pytest.approx(200, rel=0.01)
    assert result["eye_error_pct"] == pytest.approx(20, abs=0.5)
    assert result["rising_replay_pct"] < 1 and result["falling_replay_pct"] < 1

    result = ibis.compare(tmp_path / "run4", buffer, 4, levels, UI, 250.0, apply=stand_in_ami, load=DIFFERENTIAL_100)
    samples = np.interp(result["centre"] + np.array([0, UI]), result["dt"] * np.arange(result["equalised"].size),
                        result["equalised"])
    assert samples == pytest.approx([0.6, -0.075], rel=0.01)
    # the tap pulls both outer levels in, so the middle threshold stays at 0
    assert result["eye"]["sub_eyes"][1]["threshold_mv"] == pytest.approx(0, abs=2)


def test_pulse_must_rise_and_settle():
    time = np.linspace(0, ibis.PULSE_START + ibis.PULSE_WINDOW + 1e-9, 20001)
    inside = (time > ibis.PULSE_START + 1e-9) & (time < ibis.PULSE_START + 1.5e-9)
    with pytest.raises(ibis.IbisError, match="wrong way"):
        ibis.pulse_response(time, np.where(inside, -0.6, 0.0), UI)
    with pytest.raises(ibis.IbisError, match="still holds"):
        ibis.pulse_response(time, np.where(inside, 0.6, 0.0) + 0.1 * (time > ibis.PULSE_START + 1e-9), UI)
    dt, pulse, before = ibis.pulse_response(time, np.where(inside, 0.6, 0.0) - 0.3, UI)
    assert before == pytest.approx(-0.3) and pulse.max() == pytest.approx(0.6)


# missing or garbled input

def drop_last_value(text, keyword):
    """The first row after keyword's column header loses its last value."""
    lines = text.splitlines(keepends=True)
    row = lines.index(keyword + "\n") + 2
    lines[row] = lines[row].rsplit(None, 1)[0] + "\n"
    return "".join(lines)


GARBLED = {
    "no pull-up": lambda text: text.replace("[Pullup]", "[Pullup Table]"),
    "no manufacturer": lambda text: text.replace("[Manufacturer]   nanpam4 tests\n", ""),
    "garbled number": lambda text: text.replace("[Pullup]\n| voltage        I(typ)         I(min)         I(max)\n -1.8",
                                                "[Pullup]\n| voltage        I(typ)         I(min)         I(max)\n -1.8x"),
    "rail NA in min": lambda text: text.replace("[Voltage Range]      1.8  1.71  1.89", "[Voltage Range]      1.8  NA  1.89"),
    "no fixture voltage": lambda text: text.replace("R_fixture = 50\nV_fixture = 0.9\n", "R_fixture = 50\n"),
    "row without max": lambda text: drop_last_value(text, "[GND Clamp]"),
    "no ramp": lambda text: text.replace("[Ramp]", "[Ramp Table]"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(case, tmp_path):
    text = (CASES / "current.ibs").read_text()
    changed = GARBLED[case](text)
    assert changed != text
    path = tmp_path / "bad.ibs"
    path.write_text(changed)
    with pytest.raises(ibis.IbisError):
        ibis.read(path, "ss")


def test_missing_file_corner_ami_or_library_fails(tmp_path):
    with pytest.raises(ibis.IbisError, match="missing"):
        ibis.read(tmp_path / "none.ibs", "tt")
    with pytest.raises(ibis.IbisError, match="corner"):
        ibis.read(CASES / "current.ibs", "sf")
    path = bench_files(tmp_path)
    buffer = ibis.read(path, "tt")
    (tmp_path / "stub.so").unlink()
    with pytest.raises(ibis.IbisError, match="library is missing"):
        ibis.compare(tmp_path / "run", buffer, 0, measure.prbs7_levels(), UI, 200.0, apply=stand_in_ami)
    (tmp_path / "stub.ami").unlink()
    with pytest.raises(ibis.IbisError, match=".ami file"):
        ibis.check(path, "tt")


def test_ami_that_returns_the_wrong_length_fails():
    pulse = rectangle(16, 640)
    with pytest.raises(ibis.IbisError, match="AMI_Init returned"):
        ibis.equalise(pulse, UI / 16, UI, 0, lambda impulse, *args, **kwargs: impulse[:-1])
