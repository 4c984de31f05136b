"""Bit-by-bit link model of one corner, with its parameters from the block runs of that corner.

Every level is a short-circuit current of the slice into the slice's own output conductance in
parallel with the DC load of line and receiver:

    I(level) = sm * Imsb + sl * Ilsb(trim) + Ioffset          sm, sl = +-1 from the MSB and LSB bits
    V(level) = I(level) / (G(zq) + 1 / Rload)

Waveforms at the receiver are sums of the measured step responses of the main and the post
segments, one step for each change of segment current:

    v(t) = Z(zq) / Z(zq_step) * sum_n [dImain(n) hmain(t - nT) + dIpost(n) hpost(t - nT)]

where h is the receiver step per ampere of short-circuit current and Z = 1 / (G + 1 / Rload).
"""

import copy
import json
import math
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import erfc, erfcinv

from model import measure

FORMAT = 1
TRIM_CODES = 64
ZQ_CODES = 64
POST_CODES = 16
SENSOR_CENTRE = 256
PATTERN_PERIODS = 4
PERIOD = 127
BER = 1e-12


class ModelError(ValueError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def _list(values, name, length=None):
    if not isinstance(values, (list, tuple)) or not values:
        raise ModelError(f"{name} must be a non-empty list")
    numbers = [_number(value, f"{name}[{i}]") for i, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ModelError(f"{name} holds {len(numbers)} values, {length} expected")
    return numbers


def _get(params, path):
    node = params
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {path} is missing")
        node = node[key]
    return node


def _legs(codes, values, width, name):
    """Base and bit weights from readings at code 0 and at every single bit."""
    table = dict(zip(codes, values))
    needed = [0] + [1 << bit for bit in range(width)]
    missing = [code for code in needed if code not in table]
    if missing:
        raise ModelError(f"{name} lacks the codes {missing}")
    return table[0], [table[1 << bit] - table[0] for bit in range(width)]


def _code(value, count, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < count:
        raise ModelError(f"{name} must be an integer 0 to {count - 1}, got {value!r}")
    return int(value)


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


class Link:
    def __init__(self, params: dict):
        if not isinstance(params, dict):
            raise ModelError("parameters must be a dict")
        if params.get("format") != FORMAT:
            raise ModelError(f"parameter format {params.get('format')!r}, {FORMAT} expected")
        self.params = copy.deepcopy(params)
        self.ui = _number(_get(params, "ui_s"), "ui_s")
        if self.ui <= 0:
            raise ModelError("ui_s must be positive")

        # DC load of line and receiver
        self.load_ohm = _number(_get(params, "line_input_ohm"), "line_input_ohm")
        if self.load_ohm <= 0:
            raise ModelError("line_input_ohm must be positive")

        # termination and segment currents
        dc = _get(params, "dc")
        zq_codes = [int(code) for code in _list(_get(dc, "zq_codes"), "dc.zq_codes")]
        conductance = _list(_get(dc, "conductance_s"), "dc.conductance_s", len(zq_codes))
        if min(conductance) <= 0:
            raise ModelError("a termination conductance is not positive")
        self.g_base, self.g_legs = _legs(zq_codes, conductance, 6, "dc.conductance_s")
        scale = _list(_get(dc, "current_scale_zq"), "dc.current_scale_zq", len(zq_codes))
        self.scale_base, self.scale_legs = _legs(zq_codes, scale, 6, "dc.current_scale_zq")
        self.msb = _number(_get(dc, "msb_a"), "dc.msb_a")
        self.offset = _number(_get(dc, "offset_a"), "dc.offset_a")
        trim_codes = [int(code) for code in _list(_get(dc, "trim_codes"), "dc.trim_codes")]
        lsb_trim = _list(_get(dc, "lsb_trim_a"), "dc.lsb_trim_a", len(trim_codes))
        self.lsb_base, self.lsb_legs = _legs(trim_codes, lsb_trim, 6, "dc.lsb_trim_a")
        post_codes = [int(code) for code in _list(_get(dc, "post_codes"), "dc.post_codes")]
        self.post_msb_base, self.post_msb_legs = _legs(
            post_codes, _list(_get(dc, "post_msb_a"), "dc.post_msb_a", len(post_codes)), 4, "dc.post_msb_a")
        self.post_lsb_base, self.post_lsb_legs = _legs(
            post_codes, _list(_get(dc, "post_lsb_a"), "dc.post_lsb_a", len(post_codes)), 4, "dc.post_lsb_a")
        if not 0 < self.lsb_base < self.msb:
            raise ModelError("the LSB current must be positive and below the MSB current")

        # step responses; parameters for training alone hold the main step without the post step
        self.steps = {}
        for kind in ("main", "post"):
            if kind == "post" and "post" not in _get(params, "steps"):
                continue
            step = _get(params, f"steps.{kind}")
            rx = np.array(_list(_get(step, "rx_v"), f"steps.{kind}.rx_v"))
            pad = np.array(_list(_get(step, "pad_v"), f"steps.{kind}.pad_v", rx.size))
            self.steps[kind] = {
                "t0": _number(_get(step, "t0_s"), f"steps.{kind}.t0_s"),
                "dt": _number(_get(step, "dt_s"), f"steps.{kind}.dt_s"),
                "rx": rx, "pad": pad,
                "rx_final": _number(_get(step, "rx_final_v"), f"steps.{kind}.rx_final_v"),
                "pad_final": _number(_get(step, "pad_final_v"), f"steps.{kind}.pad_final_v"),
                "zq": _code(_get(step, "zq"), ZQ_CODES, f"steps.{kind}.zq"),
                "trim": _code(_get(step, "trim"), TRIM_CODES, f"steps.{kind}.trim"),
                "post": _code(_get(step, "post"), POST_CODES, f"steps.{kind}.post"),
            }
            if self.steps[kind]["dt"] <= 0 or abs(self.steps[kind]["rx_final"]) < 1e-3:
                raise ModelError(f"steps.{kind} is empty or flat")
        if abs(self.steps["main"]["pad_final"]) < 1e-3:
            raise ModelError("the main step moves the pads by less than 1 mV")

        # comparators, present only once their cells are characterised
        self.sensor = params.get("sensor")
        self.zqcal = params.get("zqcal")
        self.case = dict(params.get("case") or {})
        self._eyes = {}

    # parameters on disk

    @classmethod
    def from_json(cls, path) -> "Link":
        path = Path(path)
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        return cls(params)

    def to_json(self, path) -> None:
        Path(path).write_text(json.dumps(self.params))

    # currents, termination and levels

    def conductance(self, zq):
        zq = _code(zq, ZQ_CODES, "zq")
        return self.g_base + sum(weight for bit, weight in enumerate(self.g_legs) if (zq >> bit) & 1)

    def current_scale(self, zq):
        zq = _code(zq, ZQ_CODES, "zq")
        return self.scale_base + sum(weight for bit, weight in enumerate(self.scale_legs) if (zq >> bit) & 1)

    def half_ohm(self, zq):
        """One termination half as the line sees it, tails included."""
        return 0.5 / self.conductance(zq)

    def transimpedance(self, zq):
        return 1.0 / (self.conductance(zq) + 1.0 / self.load_ohm)

    def msb_current(self, zq):
        return self.msb * self.current_scale(zq)

    def lsb_current(self, zq, trim, measured=False):
        """LSB segment current; measured=True leaves out the ratio error of a perturbed copy."""
        trim = _code(trim, TRIM_CODES, "trim")
        lsb = self.lsb_base + sum(weight for bit, weight in enumerate(self.lsb_legs) if (trim >> bit) & 1)
        error = 0.0 if measured else float(self.case.get("lsb_ratio_error", 0.0))
        return lsb * self.current_scale(zq) * (1.0 + error)

    def post_currents(self, post, zq):
        post = _code(post, POST_CODES, "post")
        msb = self.post_msb_base + sum(w for bit, w in enumerate(self.post_msb_legs) if (post >> bit) & 1)
        lsb = self.post_lsb_base + sum(w for bit, w in enumerate(self.post_lsb_legs) if (post >> bit) & 1)
        return msb * self.current_scale(zq), lsb * self.current_scale(zq)

    def short_current(self, level, zq, trim):
        level = _code(level, 4, "level")
        sign_msb = 1 if level >> 1 else -1
        sign_lsb = 1 if level & 1 else -1
        return sign_msb * self.msb_current(zq) + sign_lsb * self.lsb_current(zq, trim) + self.offset

    def pad_level_v(self, level: int, zq: int, trim: int) -> float:
        """Settled differential pad voltage of a static symbol level 0..3 (post segments off), volts."""
        return self.short_current(level, zq, trim) * self.transimpedance(zq)

    def separations(self, zq, trim):
        levels = [self.pad_level_v(level, zq, trim) for level in range(4)]
        return [levels[1] - levels[0], levels[2] - levels[1], levels[3] - levels[2]]

    def rlm(self, zq, trim):
        s = self.separations(zq, trim)
        return 3 * min(s) / sum(s)

    def pad_settle(self, t: float) -> float:
        """Normalised step response at the pads with the line attached: 0 for t <= 0, tending to 1."""
        t = _number(t, "t")
        if t <= 0:
            return 0.0
        step = self.steps["main"]
        end = step["t0"] + step["dt"] * (step["pad"].size - 1)
        if t >= end:
            return 1.0
        times = step["t0"] + step["dt"] * np.arange(step["pad"].size)
        return float(np.interp(t, times, step["pad"]) / step["pad_final"])

    # comparators

    def sensor_compare(self, v_diff: float, code: int) -> int:
        """Sensor output: 1 when v_diff is above the ladder's differential voltage at code (offset included)."""
        if not self.sensor:
            raise ModelError("the sensor is not characterised (no sensor cell in the netlist), so the model "
                             "has no ladder step or offset")
        code = _code(code, 512, "sensor code")
        v_diff = _number(v_diff, "v_diff")
        reference = (code - SENSOR_CENTRE) * self.sensor["step_v"] + self.sensor["offset_v"]
        return int(v_diff > reference)

    def zq_crossing(self):
        """Code at which the replica equals the bench resistor (fractional, may lie outside 0..63)."""
        if self.case.get("zq_needed") is not None:
            return _number(self.case["zq_needed"], "zq_needed")
        if not self.zqcal:
            raise ModelError("zqcal is not characterised (no zqcal cell in the netlist), so the model has "
                             "no replica crossing")
        return _number(self.zqcal["crossing"], "zqcal.crossing")

    def zq_compare(self, code: int, test_lo: bool = False, test_hi: bool = False, over: bool = False) -> int:
        """zqcal output for a zq code: 1 when the replica is above the bench resistor (raise the code).

        The replica runs half a step light, so code c is judged at c - 0.5, and the over leg adds a step.
        """
        code = _code(code, ZQ_CODES, "zq")
        crossing = self.zq_crossing()
        if self.case.get("zq_dead") or self.case.get("rext_open"):
            # a stuck comparator and a missing resistor both read low whatever the legs do
            return 0
        if test_lo and test_hi:
            raise ModelError("test_lo and test_hi are never set together")
        if test_lo:
            return int(self.zqcal["test_lo_out"]) if self.zqcal else 0
        if test_hi:
            return int(self.zqcal["test_hi_out"]) if self.zqcal else 1
        return int(code - 0.5 + bool(over) < crossing)

    # cases for the logic bench

    def perturbed(self, lsb_ratio_error: float = 0.0, zq_needed: float | None = None,
                  zq_dead: bool = False, rext_open: bool = False) -> "Link":
        params = copy.deepcopy(self.params)
        case = dict(params.get("case") or {})
        if lsb_ratio_error:
            error = _number(lsb_ratio_error, "lsb_ratio_error")
            case["lsb_ratio_error"] = (1 + case.get("lsb_ratio_error", 0.0)) * (1 + error) - 1
        if zq_needed is not None:
            case["zq_needed"] = _number(zq_needed, "zq_needed")
        if zq_dead:
            case["zq_dead"] = True
        if rext_open:
            case["rext_open"] = True
        params["case"] = case
        return Link(params)

    def trim_target(self, zq: int) -> int:
        """The trim code (0..63) that makes s2 closest to (s1 + s3) / 2, for judging the trim result."""
        errors = []
        for trim in range(TRIM_CODES):
            s1, s2, s3 = self.separations(zq, trim)
            errors.append(abs(s2 - (s1 + s3) / 2))
        return int(np.argmin(errors))

    def zq_target(self) -> int:
        """The zq code (0..63) nearest the crossing, for judging the ZQ result. At an exact half it is the
        code below, as the comparator reads c - 0.5 < x."""
        return int(min(max(math.ceil(self.zq_crossing() + 0.5) - 1, 0), ZQ_CODES - 1))

    # waveforms at the receiver

    def _step_on_grid(self, kind, grid):
        """Receiver step per ampere on a grid of times after the step, its final value beyond the window."""
        if kind not in self.steps:
            raise ModelError(f"the {kind} step was not characterised (parameters for training alone), "
                             "so the model has no waveform at the receiver")
        step = self.steps[kind]
        times = step["t0"] + step["dt"] * np.arange(step["rx"].size)
        if kind == "main":
            current = 2 * (self.msb_current(step["zq"]) + self.lsb_current(step["zq"], step["trim"], measured=True))
        else:
            msb, lsb = self.post_currents(step["post"], step["zq"])
            current = -2 * (msb + lsb)
        response = np.interp(grid, times, step["rx"], left=0.0, right=step["rx_final"])
        return response / current, step["zq"]

    def waveform(self, levels, post, zq, trim, oversample=32):
        """Receiver voltage for a symbol sequence that starts from a settled level[0], on a UI/oversample grid."""
        levels = np.asarray(levels, dtype=int)
        if levels.ndim != 1 or levels.size < 2 or levels.min() < 0 or levels.max() > 3:
            raise ModelError("levels must be a sequence of at least two symbols 0 to 3")
        dt = self.ui / oversample
        count = levels.size * oversample
        grid = dt * np.arange(count)

        sign_msb = np.where(levels >> 1, 1.0, -1.0)
        sign_lsb = np.where(levels & 1, 1.0, -1.0)
        main = sign_msb * self.msb_current(zq) + sign_lsb * self.lsb_current(zq, trim)
        post_msb, post_lsb = self.post_currents(post, zq)
        # the post segments carry the previous symbol, inverted
        previous_msb = np.concatenate(([sign_msb[0]], sign_msb[:-1]))
        previous_lsb = np.concatenate(([sign_lsb[0]], sign_lsb[:-1]))
        post_current = -(previous_msb * post_msb + previous_lsb * post_lsb)

        voltage = np.zeros(count)
        for kind, current in (("main", main), ("post", post_current)):
            response, zq_step = self._step_on_grid(kind, grid)
            changes = np.zeros(count)
            changes[::oversample] = np.diff(current, prepend=current[0])
            scale = self.transimpedance(zq) / self.transimpedance(zq_step)
            voltage += scale * (current[0] * response[-1] + fftconvolve(changes, response)[:count])
        return grid, voltage

    def pattern(self):
        return np.tile(measure.prbs7_levels(), PATTERN_PERIODS)

    def _eye(self, post, zq, trim):
        """Sub-eyes over one whole period of the pattern, two periods after the settled start."""
        key = (post, zq, trim)
        if key not in self._eyes:
            levels = self.pattern()
            grid, voltage = self.waveform(levels, post, zq, trim)
            first = (PATTERN_PERIODS - 2) * PERIOD
            symbols = levels[first:first + PERIOD]
            centres = grid[0] + np.arange(first, first + PERIOD) * self.ui + self._delay()
            if centres[-1] + self.ui > grid[-1]:
                raise ModelError("the main step's delay leaves the last period outside the pattern")
            eyes = measure.sub_eyes(grid, voltage, symbols, centres, self.ui)
            self._eyes[key] = {"grid": grid, "voltage": voltage, "eyes": eyes, "levels": symbols,
                               "centres": centres}
        return self._eyes[key]

    def _delay(self):
        """Time from a symbol's launch to the middle of its main pulse at the receiver, half height to half height."""
        step = self.steps["main"]
        times = step["t0"] + step["dt"] * np.arange(step["rx"].size)
        pulse = (step["rx"] - np.interp(times - self.ui, times, step["rx"], left=0.0)) * np.sign(step["rx_final"])
        above = np.flatnonzero(pulse >= pulse.max() / 2)
        return float((times[above[0]] + times[above[-1]]) / 2)

    def eye(self, post: int, zq: int, trim: int) -> dict:
        eyes = self._eye(_code(post, POST_CODES, "post"), _code(zq, ZQ_CODES, "zq"), _code(trim, TRIM_CODES, "trim"))["eyes"]
        return {"height_mv": 1e3 * min(eye["height"] for eye in eyes),
                "width_ui": min(eye["width"] for eye in eyes),
                "sub_eyes": [{"height_mv": 1e3 * eye["height"], "width_ui": eye["width"],
                              "threshold_mv": 1e3 * eye["threshold"], "offset_ui": eye["offset"]} for eye in eyes]}

    def best_post(self, zq: int, trim: int) -> int:
        heights = [self.eye(post, zq, trim)["height_mv"] for post in range(POST_CODES)]
        return int(np.argmax(heights))

    # timing margin

    def bathtub(self, post, zq, trim, noise_v, random_jitter_s, deterministic_jitter_s, sub_eye, phases=128):
        """Error ratio at one sub-eye's threshold against sampling phase.

        Each sample of the pattern sees Gaussian voltage noise and Gaussian random jitter, which
        the local slope turns into voltage, and the dual-Dirac deterministic jitter puts every
        sample at +-deterministic_jitter_s / 2 with equal weight. The threshold is the sub-eye's
        own mid level at its best phase.
        """
        noise_v = _number(noise_v, "noise_v")
        random_jitter_s = _number(random_jitter_s, "random_jitter_s")
        deterministic_jitter_s = _number(deterministic_jitter_s, "deterministic_jitter_s")
        if noise_v <= 0 or random_jitter_s < 0 or deterministic_jitter_s < 0:
            raise ModelError("noise must be positive and jitter not negative")
        sub_eye = _code(sub_eye, 3, "sub_eye")
        state = self._eye(_code(post, POST_CODES, "post"), _code(zq, ZQ_CODES, "zq"), _code(trim, TRIM_CODES, "trim"))
        eye, levels, centres = state["eyes"][sub_eye], state["levels"], state["centres"]
        grid, voltage = state["grid"], state["voltage"]
        low, high = levels == sub_eye, levels == sub_eye + 1
        offsets = np.linspace(-1.0, 1.0, 2 * phases + 1)
        slope = np.gradient(voltage, grid)
        ratio = []
        for offset in offsets:
            total = 0.0
            for shift in (-deterministic_jitter_s / 2, deterministic_jitter_s / 2):
                times = centres + (eye["offset"] + offset) * self.ui + shift
                values = np.interp(times, grid, voltage)
                sigma = np.sqrt(noise_v ** 2 + (np.interp(times, grid, slope) * random_jitter_s) ** 2)
                errors = np.concatenate((q_function((values[high] - eye["threshold"]) / sigma[high]),
                                         q_function((eye["threshold"] - values[low]) / sigma[low])))
                total += 0.5 * errors.mean()
            ratio.append(total)
        return offsets, np.array(ratio)

    def timing_margins_ui(self, post, zq, trim, noise_v, random_jitter_s, deterministic_jitter_s, ber=BER):
        """Width of the phase range whose error ratio stays below ber, in UI, for each sub-eye."""
        return [open_width(*self.bathtub(post, zq, trim, noise_v, random_jitter_s, deterministic_jitter_s, j), ber)
                for j in range(3)]

    def timing_margin_ui(self, post, zq, trim, noise_v, random_jitter_s, deterministic_jitter_s, ber=BER):
        """The smallest timing margin of the three sub-eyes."""
        return min(self.timing_margins_ui(post, zq, trim, noise_v, random_jitter_s, deterministic_jitter_s, ber))


def open_width(offsets, ratio, ber):
    """Width of the contiguous region around the lowest ratio where it stays below ber."""
    offsets = np.asarray(offsets, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if offsets.size != ratio.size or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ModelError("a bathtub needs rising offsets and one ratio each")
    logs = np.log10(np.maximum(ratio, 1e-300))
    target = math.log10(ber)
    best = int(np.argmin(logs))
    if logs[best] >= target:
        return 0.0

    def edge(step):
        i = best
        while 0 <= i + step < offsets.size and logs[i + step] < target:
            i += step
        if not 0 <= i + step < offsets.size:
            return offsets[i]
        fraction = (target - logs[i]) / (logs[i + step] - logs[i])
        return offsets[i] + fraction * (offsets[i + step] - offsets[i])

    return float(edge(1) - edge(-1))


def q_inverse(probability):
    return math.sqrt(2) * erfcinv(2 * probability)
