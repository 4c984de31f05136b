"""PAM4 lane measurements: pattern, alignment, bit compare, eye, energy and static levels."""

import numpy as np

GRAY_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_GRAY = {level: pair for pair, level in GRAY_LEVEL.items()}


# input checks

def _array(name, values, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _number(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not np.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, got {value}")
    return number


def _waveform(t, v, name="v"):
    t = _array("t", t)
    v = _array(name, v)
    if t.size != v.size:
        raise ValueError(f"t and {name} differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    # ngspice can repeat a time point at a breakpoint, so equal neighbours are accepted
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t must increase monotonically")
    return t, v


def _levels(levels):
    levels = _array("levels", levels)
    if np.any(levels != np.round(levels)) or levels.min() < 0 or levels.max() > 3:
        raise ValueError("levels must be integers 0 to 3")
    return levels.astype(np.int64)


def _bits(bits):
    bits = _array("bits", bits)
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


# pattern and Gray map

def prbs7(nbits, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), one bit a shift; the new bit is the output."""
    if nbits is None or int(nbits) != nbits or nbits < 1:
        raise ValueError(f"nbits must be a positive integer, got {nbits}")
    if seed is None or int(seed) != seed or not 0 < seed < 128:
        raise ValueError(f"seed must be 1 to 127, got {seed}")
    state = int(seed)
    bits = np.empty(int(nbits), dtype=np.uint8)
    for n in range(int(nbits)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def gray_levels(bits):
    """Level index (0 to 3) of each pair of bits, first bit first."""
    bits = _bits(bits)
    if bits.size % 2:
        raise ValueError(f"an odd number of bits ({bits.size}) does not fill whole symbols")
    pairs = bits.reshape(-1, 2)
    return np.array([GRAY_LEVEL[tuple(pair)] for pair in pairs], dtype=np.uint8)


def gray_bits(levels):
    levels = _levels(levels)
    return np.array([LEVEL_GRAY[level] for level in levels], dtype=np.uint8).reshape(-1)


def planes(levels):
    """(msb, lsb) of the level index, for the 2u and 1u segments."""
    levels = _levels(levels)
    return (levels >> 1).astype(np.uint8), (levels & 1).astype(np.uint8)


def prbs7_levels(symbols=127, seed=0x7F):
    """The symbol pattern: PRBS7 taken two bits at a time, period 127 symbols."""
    return gray_levels(prbs7(2 * symbols, seed))


# sampling and decision

def sample(t, v, times):
    """v at the given times by linear interpolation; every time must lie inside t."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite and not empty")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def blind_thresholds(samples):
    """Three thresholds midway between the means of the sorted samples' quartiles."""
    samples = _array("samples", samples)
    if samples.size < 8:
        raise ValueError(f"{samples.size} samples are too few to place thresholds")
    groups = np.array_split(np.sort(samples), 4)
    means = np.array([group.mean() for group in groups])
    return (means[:-1] + means[1:]) / 2


def decide(samples, thresholds):
    samples = _array("samples", samples)
    thresholds = _array("thresholds", thresholds)
    if thresholds.size != 3 or np.any(np.diff(thresholds) <= 0):
        raise ValueError("three rising thresholds are needed")
    return np.searchsorted(thresholds, samples).astype(np.uint8)


def bit_errors(levels_received, levels_sent):
    received = gray_bits(levels_received)
    sent = gray_bits(levels_sent)
    if received.size != sent.size:
        raise ValueError(f"{received.size} bits received against {sent.size} sent")
    return int(np.count_nonzero(received != sent))


# alignment

def _correlation(samples, values):
    """Pearson coefficient of each row of samples with values; 0 for a flat row."""
    rows = samples - samples.mean(axis=1, keepdims=True)
    centred = values - values.mean()
    scale = np.sqrt((rows ** 2).sum(axis=1) * (centred ** 2).sum())
    product = rows @ centred
    return np.divide(product, scale, out=np.zeros_like(product), where=scale > 0)


def align(t, v, levels_sent, t_first, ui, settle, max_latency=64, phases=64, minimum=127,
          min_correlation=0.5, runner_up=0.8):
    """Latency (whole symbols), phase (UI) and correlation of the received waveform.

    Symbol n is sampled at t_first + (n + latency + phase) * ui. The peak is taken on the
    magnitude so that an inverted lane aligns and then shows as bit errors. The peak must
    reach min_correlation, and no latency two or more symbols away may reach runner_up
    times the peak (noise, or a pattern period inside the search range).
    """
    t, v = _waveform(t, v)
    levels = _levels(levels_sent)
    t_first = _number("t_first", t_first)
    ui = _number("ui", ui, positive=True)
    settle = _number("settle", settle)
    for name, count in (("max_latency", max_latency), ("phases", phases), ("minimum", minimum)):
        if count is None or int(count) != count or count < 1:
            raise ValueError(f"{name} must be a positive integer, got {count}")
    values = 2.0 * levels - 3
    grid = np.arange(phases) / phases
    index = np.arange(levels.size)

    # latencies without enough symbols keep -1
    best = np.full(max_latency + 1, -1.0)
    best_phase = np.zeros(max_latency + 1)
    best_sign = np.zeros(max_latency + 1)
    for latency in range(max_latency + 1):
        begin = t_first + (index + latency) * ui
        inside = (begin >= max(settle, t[0])) & (begin + ui <= t[-1])
        if np.count_nonzero(inside) < minimum or np.ptp(values[inside]) == 0:
            continue
        times = begin[inside][None, :] + grid[:, None] * ui
        coefficient = _correlation(np.interp(times, t, v), values[inside])
        peak = np.argmax(np.abs(coefficient))
        best[latency] = abs(coefficient[peak])
        best_phase[latency] = grid[peak]
        best_sign[latency] = np.sign(coefficient[peak])

    if best.max() < 0:
        raise ValueError(f"fewer than {minimum} symbols fall inside the waveform after settle at any latency")
    latency = int(np.argmax(best))
    # neighbours share sample times with the peak, so only latencies two or more away compete
    others = np.abs(np.arange(max_latency + 1) - latency) >= 2
    next_best = best[others].max() if others.any() else 0.0
    if best[latency] < min_correlation or next_best > runner_up * best[latency]:
        raise ValueError(f"no clear correlation peak (best {best[latency]:.2f} at latency {latency}, "
                         f"next {next_best:.2f})")
    return latency, float(best_phase[latency]), float(best_sign[latency] * best[latency])


# eye

def _open_edge(offsets, margin, start, step):
    """Offset where the margin falls to zero walking from start in the direction of step."""
    i = start
    while 0 <= i + step < offsets.size and margin[i + step] > 0:
        i += step
    if not 0 <= i + step < offsets.size:
        return offsets[i]
    fraction = margin[i] / (margin[i] - margin[i + step])
    return offsets[i] + fraction * (offsets[i + step] - offsets[i])


def sub_eyes(t, v, levels, centres, ui, phases=64):
    """Height, width, mid threshold and best offset of the three sub-eyes.

    centres are the sample times of the symbols (in levels) at the decision point. Each
    sub-eye is scanned from one UI before to one UI after it. Heights and thresholds are in V,
    offsets and widths in UI. A closed sub-eye has height <= 0 and width 0.
    """
    t, v = _waveform(t, v)
    levels = _levels(levels)
    centres = _array("centres", centres)
    ui = _number("ui", ui, positive=True)
    if centres.size != levels.size:
        raise ValueError(f"{centres.size} sample times for {levels.size} symbols")
    missing = sorted(set(range(4)) - set(levels.tolist()))
    if missing:
        raise ValueError(f"levels {missing} never occur, so their sub-eyes are undefined")
    offsets = np.arange(-phases, phases + 1) / phases
    samples = sample(t, v, centres[None, :] + offsets[:, None] * ui)

    eyes = []
    for j in range(3):
        top_of_low = samples[:, levels == j].max(axis=1)
        bottom_of_high = samples[:, levels == j + 1].min(axis=1)
        height = bottom_of_high - top_of_low
        best = int(np.argmax(height))
        threshold = (top_of_low[best] + bottom_of_high[best]) / 2
        width = 0.0
        if height[best] > 0:
            margin = np.minimum(bottom_of_high - threshold, threshold - top_of_low)
            width = _open_edge(offsets, margin, best, 1) - _open_edge(offsets, margin, best, -1)
        eyes.append({"height": float(height[best]), "width": float(width),
                     "threshold": float(threshold), "offset": float(offsets[best])})
    return eyes


# lane

def measure_lane(t, v, levels_sent, t_first, ui, settle, compare=127, max_latency=64, phases=64):
    """Align, decide and compare the received lane waveform, and measure its eye.

    Symbol n of levels_sent is sampled at t_first + (n + latency + phase) * ui. Every sent
    symbol whose received UI, with one UI of margin each side for the eye scan, lies after
    settle and inside the waveform is compared, and at least compare of them are required.
    """
    t, v = _waveform(t, v)
    levels = _levels(levels_sent)
    t_first = _number("t_first", t_first)
    ui = _number("ui", ui, positive=True)
    settle = _number("settle", settle)
    if settle >= t[-1]:
        raise ValueError("settle lies after the end of the waveform")
    latency, phase, correlation = align(t, v, levels, t_first, ui, settle, max_latency, phases, compare)

    # compared symbols
    centres = t_first + (np.arange(levels.size) + latency + phase) * ui
    inside = np.flatnonzero((centres - ui >= max(settle, t[0])) & (centres + ui <= t[-1]))
    if inside.size < compare:
        raise ValueError(f"only {inside.size} symbols fall inside the waveform after settle, {compare} required")
    first, count = int(inside[0]), int(inside.size)
    centres = centres[first:first + count]
    sent = levels[first:first + count]

    # decision and compare
    received = sample(t, v, centres)
    thresholds = blind_thresholds(received)
    errors = bit_errors(decide(received, thresholds), sent)

    eyes = sub_eyes(t, v, sent, centres, ui, phases)
    return {
        "bit_errors": errors,
        "symbols_compared": count,
        "first_symbol": first,
        "eye_height_mv": 1e3 * min(eye["height"] for eye in eyes),
        "eye_width_ui": min(eye["width"] for eye in eyes),
        "latency": latency,
        "phase": phase,
        "correlation": correlation,
        "thresholds_mv": [1e3 * float(threshold) for threshold in thresholds],
        "sub_eyes": [{"height_mv": 1e3 * eye["height"], "width_ui": eye["width"],
                      "threshold_mv": 1e3 * eye["threshold"], "offset_ui": eye["offset"]} for eye in eyes],
        "compared_window": (float(centres[0] - ui / 2), float(centres[-1] + ui / 2)),
        "sample_times": centres,
        "ui": ui,
    }


# energy

def energy_pj_per_bit(t, current, vdd, t_start, t_stop, bits):
    """Supply energy over [t_start, t_stop] per bit, in pJ; current is drawn from the supply."""
    t, current = _waveform(t, current, "current")
    if np.ndim(vdd) == 0:
        vdd = _number("vdd", vdd, positive=True)
    else:
        vdd = _array("vdd", vdd)
        if vdd.size != t.size:
            raise ValueError(f"t and vdd differ in length ({t.size} and {vdd.size})")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty or outside the waveform")
    if bits is None or int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits}")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    power = np.interp(times, t, vdd * current)
    energy = np.sum(np.diff(times) * (power[1:] + power[:-1]) / 2)
    # ngspice reports a source's own current as negative, so a sign slip lands here
    if energy <= 0:
        raise ValueError(f"supply energy {energy:g} J is not positive; pass the current drawn from the supply")
    return 1e12 * energy / bits


# static levels and return loss

def level_ratio(levels):
    """Smallest of the three level separations over their mean; 1 for evenly spaced levels."""
    levels = _array("levels", levels)
    if levels.size != 4:
        raise ValueError(f"a PAM4 level set has four levels, got {levels.size}")
    separations = np.diff(levels)
    if np.sum(separations) <= 0:
        raise ValueError(f"the outer levels are not in order: {levels.tolist()}")
    return float(3 * separations.min() / separations.sum())


def _port(frequency, impedance):
    frequency = _array("frequency", frequency)
    if impedance is None:
        raise ValueError("impedance is missing")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance must be finite and as long as frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    return frequency, impedance


def return_loss_db(frequency, impedance, reference=100.0):
    """Smallest return loss of a port impedance against a real reference, and where it falls."""
    frequency, impedance = _port(frequency, impedance)
    reference = _number("reference", reference, positive=True)
    reflection = np.abs((impedance - reference) / (impedance + reference))
    worst = int(np.argmax(reflection))
    # a perfect match reads as 100 dB rather than infinity
    loss = -20 * np.log10(np.maximum(reflection, 1e-5))
    return {"min_db": float(loss[worst]), "worst_hz": float(frequency[worst]), "loss_db": loss}


def pad_capacitance(frequency, impedance, at):
    """Capacitance of each pad from the differential impedance at one frequency.

    The differential port sees the two pads' capacitances in series, so each pad holds twice
    the differential figure.
    """
    frequency, impedance = _port(frequency, impedance)
    at = _number("at", at, positive=True)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    admittance = 1 / impedance
    susceptance = np.interp(at, frequency, admittance.imag)
    return float(2 * susceptance / (2 * np.pi * at))


# plot

def plot_eye(t, v, result, path, title=None):
    """Overlaid 2-UI traces around each decision point with the three mid thresholds, as PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    t, v = _waveform(t, v)
    if result is None or "sample_times" not in result or "ui" not in result:
        raise ValueError("plot_eye needs the result of measure_lane")
    centres = _array("sample_times", result["sample_times"])
    ui = _number("ui", result["ui"], positive=True)
    offsets = np.linspace(-1, 1, 129)
    traces = 1e3 * sample(t, v, centres[:, None] + offsets[None, :] * ui)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(offsets, traces.T, color="tab:blue", linewidth=0.5, alpha=0.25)
    for eye in result["sub_eyes"]:
        axes.axhline(eye["threshold_mv"], color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time from decision point (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_xlim(-1, 1)
    axes.grid(True, alpha=0.3)
    axes.set_title(title or f"{len(centres)} symbols, eye {result['eye_height_mv']:.1f} mV, "
                            f"{result['eye_width_ui']:.3f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
