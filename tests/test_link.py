"""Link model: levels, comparators, cases, eye and timing margin on a link of known parameters."""

import json

import numpy as np
import pytest

from model.link import Link, ModelError, open_width

UI = 500e-12
MSB = 4e-3
LSB = 2e-3
TRIM_STEP = 0.005
RAMP = 150e-12
PAD_TAU = 1e-9
DELAY = 1e-9


def legs(codes, value):
    return [value(code) for code in codes]


def first_order(final, count, dt, t0, tau):
    t = t0 + dt * np.arange(count)
    return np.where(t > DELAY, final * (1 - np.exp(-(t - DELAY) / tau)), 0.0).tolist()


def ramp(final, count, dt, t0, length):
    t = t0 + dt * np.arange(count)
    return (final * np.clip((t - DELAY) / length, 0, 1)).tolist()


def params(sensor=True, zqcal=True, edge=RAMP):
    """100 ohm of slice conductance into a 100 ohm load: 50 ohm, so the levels are +-100 and +-300 mV."""
    zq_codes = [0, 1, 2, 4, 8, 16, 32, 63]
    trim_codes = [0, 1, 2, 4, 8, 16, 32, 63]
    post_codes = [0, 1, 2, 4, 8, 15]
    dt, count, t0 = UI / 32, 640, -2 * UI
    pad = first_order(1.0, count, dt, t0, PAD_TAU)
    return {
        "format": 1,
        "ui_s": UI,
        "line_input_ohm": 100.0,
        "dc": {
            "zq_codes": zq_codes,
            "conductance_s": [0.01] * len(zq_codes),
            "current_scale_zq": [1.0] * len(zq_codes),
            "msb_a": MSB,
            "offset_a": 0.0,
            "trim_codes": trim_codes,
            "lsb_trim_a": legs(trim_codes, lambda code: LSB * (1 + TRIM_STEP * (code - 32))),
            "post_codes": post_codes,
            "post_msb_a": legs(post_codes, lambda code: MSB * code / 32),
            "post_lsb_a": legs(post_codes, lambda code: LSB * code / 32),
        },
        "steps": {
            "main": {"t0_s": t0, "dt_s": dt, "zq": 32, "trim": 32, "post": 0,
                     "rx_v": ramp(2 * (MSB + LSB) * 50, count, dt, t0, edge),
                     "pad_v": [0.6 * value for value in pad], "pad_final_v": 0.6,
                     "rx_final_v": 2 * (MSB + LSB) * 50},
            "post": {"t0_s": t0, "dt_s": dt, "zq": 32, "trim": 32, "post": 15,
                     "rx_v": ramp(-2 * 15 / 32 * (MSB + LSB) * 50, count, dt, t0, edge),
                     "pad_v": pad, "pad_final_v": 1.0,
                     "rx_final_v": -2 * 15 / 32 * (MSB + LSB) * 50},
        },
        "sensor": {"step_v": 1.76e-3, "offset_v": 2e-3} if sensor else None,
        "zqcal": {"crossing": 34, "test_lo_out": 0, "test_hi_out": 1} if zqcal else None,
    }


@pytest.fixture
def link():
    return Link(params())


def test_levels_of_known_currents_and_resistance(link):
    assert [link.pad_level_v(level, 32, 32) for level in range(4)] == pytest.approx([-0.3, -0.1, 0.1, 0.3])
    assert link.half_ohm(32) == pytest.approx(50.0)
    assert link.rlm(32, 32) == pytest.approx(1.0)


def test_lsb_ratio_error_moves_outer_separations_up_and_the_middle_down(link):
    s1, s2, s3 = link.separations(32, 32)
    t1, t2, t3 = link.perturbed(lsb_ratio_error=0.1).separations(32, 32)
    # 0.2 mA more LSB current, twice over in each separation, into 50 ohm
    assert t1 - s1 == pytest.approx(0.02)
    assert t3 - s3 == pytest.approx(0.02)
    assert t2 - s2 == pytest.approx(-0.02)
    assert link.perturbed(lsb_ratio_error=-0.1).separations(32, 32)[0] - s1 == pytest.approx(-0.02)


def test_trim_target_undoes_the_ratio_error(link):
    assert link.trim_target(32) == 32
    # 2.2 mA * (1 + 0.005 (code - 32)) = 2 mA at code 13.8
    assert link.perturbed(lsb_ratio_error=0.1).trim_target(32) == 14
    assert link.perturbed(lsb_ratio_error=-0.1).trim_target(32) == 54


def test_zq_comparator_and_its_cases(link):
    # code c is judged at c - 0.5, and the over leg adds a step
    assert [link.zq_compare(code) for code in (0, 34, 35, 63)] == [1, 1, 0, 0]
    assert [link.zq_compare(code, over=True) for code in (33, 34)] == [1, 0]
    assert link.zq_target() == 34
    assert link.zq_compare(0, test_lo=True) == 0
    assert link.zq_compare(63, test_hi=True) == 1
    far = link.perturbed(zq_needed=66)
    assert far.zq_compare(63) == 1
    assert far.zq_target() == 63
    assert link.perturbed(zq_needed=-3).zq_compare(0) == 0
    assert link.perturbed(zq_needed=-3).zq_target() == 0
    for case in (link.perturbed(zq_dead=True), link.perturbed(rext_open=True)):
        assert case.zq_compare(63, over=True) == 0
        assert {case.zq_compare(code, test_hi=hi) for code in (0, 63) for hi in (False, True)} == {0}


@pytest.mark.parametrize("needed, target, bottom, top, over", [
    (33.4, 33, 1, 0, 0), (33.6, 34, 1, 0, 0), (33.5, 33, 1, 0, 0),
    (-0.7, 0, 0, 0, 0), (-0.3, 0, 1, 0, 0), (0.3, 0, 1, 0, 0), (0.7, 1, 1, 0, 0),
    (62.3, 62, 1, 0, 0), (62.7, 63, 1, 1, 0), (63.3, 63, 1, 1, 0), (63.7, 63, 1, 1, 1),
])
def test_zq_rounds_to_the_nearest_code(link, needed, target, bottom, top, over):
    case = link.perturbed(zq_needed=needed)
    assert case.zq_target() == target
    assert (case.zq_compare(0), case.zq_compare(63), case.zq_compare(63, over=True)) == (bottom, top, over)
    # the search's own rule: the highest code judged below the crossing
    assert max([code for code in range(64) if case.zq_compare(code)], default=0) == target


def test_sensor_compares_against_ladder_and_offset(link):
    # ladder at code 256 + 55 is 96.8 mV + 2 mV offset, at 256 + 57 it is 100.3 + 2 mV
    assert link.sensor_compare(0.1, 256 + 55) == 1
    assert link.sensor_compare(0.1, 256 + 57) == 0
    assert link.sensor_compare(-0.1, 256 - 59) == 1
    assert link.sensor_compare(-0.1, 256 - 56) == 0


def test_missing_comparators_fail_clearly():
    bare = Link(params(sensor=False, zqcal=False))
    with pytest.raises(ModelError, match="sensor"):
        bare.sensor_compare(0.1, 300)
    with pytest.raises(ModelError, match="zqcal"):
        bare.zq_compare(10)
    assert bare.perturbed(zq_needed=66).zq_compare(63) == 1


def test_pad_settle(link):
    assert link.pad_settle(-1e-9) == 0.0
    assert link.pad_settle(0.0) == 0.0
    assert link.pad_settle(DELAY + PAD_TAU) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert link.pad_settle(200e-9) == 1.0


def test_eye_of_a_lossless_channel(link):
    # linear edges of 0.3 UI: the outer sub-eyes lose two thirds of an edge, so 0.8 UI stay open
    eye = link.eye(0, 32, 32)
    assert eye["height_mv"] == pytest.approx(200, rel=0.01)
    assert eye["width_ui"] == pytest.approx(0.8, abs=0.03)
    assert eye["sub_eyes"][1]["width_ui"] == pytest.approx(0.85, abs=0.03)


def test_post_cursor_closes_an_eye_without_loss():
    # v(n) = a(n) - k/32 a(n-1): with edges too fast for the post cursor to help, the worst
    # neighbours take 2 k/32 x 300 mV off each sub-eye
    sharp = Link(params(edge=5e-12))
    assert sharp.eye(8, 32, 32)["height_mv"] == pytest.approx(200 - 2 * 0.25 * 300, abs=3)
    assert sharp.eye(4, 32, 32)["height_mv"] == pytest.approx(200 - 2 * 0.125 * 300, abs=3)
    assert sharp.best_post(32, 32) == 0


def test_timing_margin_of_a_clean_eye(link):
    # a 10% LSB error puts the levels at -310, -90, 90 and 310 mV; on the 0.3 UI ramps the worst
    # edges cross the middle threshold at 0.775 and 0.225 of a ramp and the outer thresholds at
    # 0.823 and 0.177, so 0.835 and 0.806 UI stay open
    skewed = link.perturbed(lsb_ratio_error=0.1)
    margins = skewed.timing_margins_ui(0, 32, 32, 1e-3, 0.0, 0.0)
    assert margins == pytest.approx([0.806, 0.835, 0.806], abs=0.02)
    assert skewed.timing_margin_ui(0, 32, 32, 1e-3, 0.0, 0.0) == min(margins)
    # dual-Dirac jitter takes its peak-to-peak span off the width
    jittery = skewed.timing_margin_ui(0, 32, 32, 1e-3, 0.0, 100e-12)
    assert min(margins) - jittery == pytest.approx(0.2, abs=0.03)


def test_open_width_known_bathtub():
    offsets = np.linspace(-0.5, 0.5, 201)
    ratio = 10.0 ** (-20 + 80 * offsets ** 2)
    assert open_width(offsets, ratio, 1e-12) == pytest.approx(2 * np.sqrt(0.1), abs=0.005)
    assert open_width(offsets, 10.0 ** (-20 + 80 * (offsets - 0.1) ** 2), 1e-12) == pytest.approx(
        2 * np.sqrt(0.1), abs=0.005)
    assert open_width(offsets, np.full(201, 1e-3), 1e-12) == 0.0
    with pytest.raises(ModelError):
        open_width(offsets, ratio[:-1], 1e-12)


def test_json_round_trip_keeps_the_case(tmp_path, link):
    path = tmp_path / "link.json"
    link.perturbed(lsb_ratio_error=0.1, zq_needed=66).to_json(path)
    again = Link.from_json(path)
    assert again.zq_compare(63) == 1
    assert again.separations(32, 32)[0] == pytest.approx(0.22)


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("dc"),
    lambda p: p["dc"].update(conductance_s=[0.01] * 3),
    lambda p: p["dc"].update(msb_a="four"),
    lambda p: p["dc"].update(lsb_trim_a=[float("nan")] * 8),
    lambda p: p["dc"].update(zq_codes=[0, 1, 2, 4, 8, 15, 32, 63]),
    lambda p: p["steps"]["main"].update(rx_v=[]),
    lambda p: p.update(format=0),
])
def test_garbled_parameters_fail(garble):
    broken = params()
    garble(broken)
    with pytest.raises(ModelError):
        Link(broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "link.json"
    path.write_text(json.dumps(params())[:-10])
    with pytest.raises(ModelError):
        Link.from_json(path)


def test_codes_out_of_range_fail(link):
    for call in (lambda: link.pad_level_v(4, 32, 32), lambda: link.pad_level_v(0, 64, 32),
                 lambda: link.eye(16, 32, 32), lambda: link.sensor_compare(0.0, 512),
                 lambda: link.zq_compare(-1)):
        with pytest.raises(ModelError):
            call()


def test_training_parameters_without_the_post_step():
    trained = params()
    del trained["steps"]["post"]
    link = Link(trained)
    assert link.pad_settle(DELAY + PAD_TAU) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert link.pad_level_v(3, 32, 32) == pytest.approx(0.3, rel=1e-6)
    assert link.zq_compare(10) == Link(params()).zq_compare(10)
    with pytest.raises(ModelError, match="post step was not characterised"):
        link.eye(0, 32, 32)
    with pytest.raises(ModelError, match="post step was not characterised"):
        link.waveform([0, 3, 0, 3], 0, 32, 32)


def test_parameters_without_the_main_step_fail():
    broken = params()
    del broken["steps"]["main"]
    with pytest.raises(ModelError, match="steps.main"):
        Link(broken)
