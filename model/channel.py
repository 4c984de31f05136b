"""Channel of the lane: BGA package and FR-4 stripline, its ngspice netlist and its bench."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

# One BLAS thread, set before numpy loads: the fit is small, and more threads only slow it
# down and can move its last digits.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy.constants import c, mu_0, pi
from scipy.optimize import brentq
from scipy.special import ellipk

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "channel" / "channel.spice"
LOSS_PLOT = ROOT / "doc" / "channel_loss.png"

MIL = 25.4e-6
ETA0 = mu_0 * c
Z_REF = 50.0

# BGA package per line, from "Research of Gbps LVDS I/O Interface" (Cheon-O Lee, master's
# thesis, Yonsei University), section 5.1, Fig. 5.4. We read the figure from the die outwards:
# the bond wire (1 ohm and 0.605 nH in series, 0.01 pF to ground where it lands), then the
# package stripline, then the ball's 0.25 pF to ground on the board side.
BOND_R = 1.0
BOND_L = 0.605e-9
BOND_C = 0.01e-12
PACKAGE_Z0 = 50.0
PACKAGE_DELAY = 120e-12
BALL_C = 0.25e-12

# FR-4 stripline, same thesis, section 5.1, Table 5.1 (HEIGHT is trace to each plane)
EPS_R = 4.5
TAN_DELTA = 0.02
WIDTH = 5 * MIL
THICKNESS = 1.4 * MIL
SPACING = 16 * MIL
HEIGHT = 8 * MIL
PLANES = 2 * HEIGHT + THICKNESS
RHO_COPPER = 1.724e-8

# Djordjevic-Sarkar corners (rad/s), eps' and tan delta set at F_DIELECTRIC
DS_OMEGA_LOW = 1e4
DS_OMEGA_HIGH = 1e12
F_DIELECTRIC = 1e9

F_LOSS = 1e9
IL_TARGET_DB = 8.0


# stripline impedance

def strip_impedance(width, thickness, planes, eps_r):
    """Centred strip of finite thickness between two planes, from Wheeler, "Transmission-Line
    Properties of a Strip Line Between Parallel Planes" (IEEE Trans. MTT, 1978)."""
    m = 6 * (planes - thickness) / (3 * planes - thickness)
    fringe = (thickness / pi) * (1 - 0.5 * np.log((thickness / (2 * planes - thickness)) ** 2
                                                  + (0.0796 * thickness / (width + 1.1 * thickness)) ** m))
    a = 4 * (planes - thickness) / (pi * (width + fringe))
    return 30 / np.sqrt(eps_r) * np.log(1 + a * (2 * a + np.sqrt(4 * a * a + 6.27)))


def odd_mode_ratio(width, spacing, planes):
    """Odd-mode over single-line impedance of thin coupled strips, from Cohn, "Shielded
    Coupled-Strip Transmission Line" (IRE Trans. MTT, 1955): Z = 30 pi/sqrt(er) K(k')/K(k)."""
    def k_ratio(k):
        return ellipk(1 - k * k) / ellipk(k * k)

    single = np.tanh(pi * width / (2 * planes))
    odd = single / np.tanh(pi * (width + spacing) / (2 * planes))
    return k_ratio(odd) / k_ratio(single)


# The pair is modelled as two uncoupled lines. At 16 mil spacing in a 17.4 mil gap the odd mode
# sits only about 2% below a lone line, so we give each line the odd-mode impedance (the
# differential mode is then right) and accept a common mode a few % low.
Z_SINGLE = strip_impedance(WIDTH, THICKNESS, PLANES, EPS_R)
Z_LINE = Z_SINGLE * odd_mode_ratio(WIDTH, SPACING, PLANES)
Z_AIR = Z_LINE * np.sqrt(EPS_R)
L_EXTERNAL = Z_AIR / c
C_AIR = 1 / (Z_AIR * c)

# conductor: DC resistance of the trace, skin resistance from the incremental inductance rule of
# Wheeler, "Formulas for the Skin Effect" (Proc. IRE, 1942): R = Rs/eta0 * dZ_air/dn, with every
# copper surface (strip and planes) receding by dn
R_DC = RHO_COPPER / (WIDTH * THICKNESS)
RECEDE = 1e-9
DZ_AIR_DN = (strip_impedance(WIDTH - 2 * RECEDE, THICKNESS - 2 * RECEDE, PLANES + 2 * RECEDE, 1.0)
             - strip_impedance(WIDTH, THICKNESS, PLANES, 1.0)) / RECEDE


def surface_resistance(f):
    return np.sqrt(pi * f * mu_0 * RHO_COPPER)


def skin_resistance(f):
    return surface_resistance(f) / ETA0 * DZ_AIR_DN


# Z = R_dc sqrt(1 + j w/w_s) is R_dc at DC and (1 + j) R_skin(f) well above w_s, and stays
# causal because its branch point sits on the negative real axis (s = -w_s).
SKIN_K = skin_resistance(1.0) / np.sqrt(2 * pi)
OMEGA_SKIN = R_DC ** 2 / (2 * SKIN_K ** 2)


def conductor_impedance(f):
    omega = 2 * pi * np.asarray(f, dtype=float)
    return R_DC * np.sqrt(1 + 1j * omega / OMEGA_SKIN)


# dielectric: wideband Debye from Djordjevic et al., "Wideband Frequency-Domain Characterization
# of FR-4 and Time-Domain Causality" (IEEE Trans. EMC, 2001):
# eps(w) = eps_inf + delta/decades * log10((w_high + jw)/(w_low + jw))

def _ds_log(omega):
    return np.log10((DS_OMEGA_HIGH + 1j * omega) / (DS_OMEGA_LOW + 1j * omega))


DS_DECADES = np.log10(DS_OMEGA_HIGH / DS_OMEGA_LOW)
DS_DELTA = (-TAN_DELTA * EPS_R * DS_DECADES / _ds_log(2 * pi * F_DIELECTRIC).imag)
EPS_INFINITY = EPS_R - DS_DELTA / DS_DECADES * _ds_log(2 * pi * F_DIELECTRIC).real


def permittivity(f):
    """Complex relative permittivity eps' - j eps''."""
    return EPS_INFINITY + DS_DELTA / DS_DECADES * _ds_log(2 * pi * np.asarray(f, dtype=float))


# RLGC per metre: L = Z_air/c, C = eps(w)/(Z_air c), R and the internal inductance from
# conductor_impedance, G from the imaginary part of eps

def series_impedance(f):
    return 2j * pi * np.asarray(f, dtype=float) * L_EXTERNAL + conductor_impedance(f)


def shunt_admittance(f):
    return 2j * pi * np.asarray(f, dtype=float) * C_AIR * permittivity(f)


def propagation(f):
    return np.sqrt(series_impedance(f) * shunt_admittance(f))


# two-ports as ABCD matrices, shape (frequencies, 2, 2)

def _abcd(a, b, c_, d):
    a, b, c_, d = np.broadcast_arrays(*(np.asarray(x, dtype=complex) for x in (a, b, c_, d)))
    return np.stack([np.stack([a, b], -1), np.stack([c_, d], -1)], -2)


def series(z):
    return _abcd(1, z, 0, 1)


def shunt(y):
    return _abcd(1, 0, y, 1)


def lossless_line(f, z0, delay):
    theta = 2 * pi * np.asarray(f, dtype=float) * delay
    return _abcd(np.cos(theta), 1j * z0 * np.sin(theta), 1j * np.sin(theta) / z0, np.cos(theta))


def lossy_line(f, length):
    """Z l sinh(x)/x and Y l sinh(x)/x in place of Zc sinh(x) and sinh(x)/Zc keep DC finite."""
    z = series_impedance(f) * length
    y = shunt_admittance(f) * length
    x = np.sqrt(z * y)
    shx = np.where(x == 0, 1, np.sinh(x) / np.where(x == 0, 1, x))
    return _abcd(np.cosh(x), z * shx, y * shx, np.cosh(x))


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


def package(f):
    omega = 2 * pi * np.asarray(f, dtype=float)
    return cascade(series(BOND_R + 1j * omega * BOND_L), shunt(1j * omega * BOND_C),
                   lossless_line(f, PACKAGE_Z0, PACKAGE_DELAY), shunt(1j * omega * BALL_C))


def channel(f, length):
    return cascade(package(f), lossy_line(f, length))


def s_parameters(abcd, z0=Z_REF):
    a, b, c_, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / z0 + c_ * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c_ * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c_) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c_ * z0 + d) / den
    return s


def voltage_gain(abcd, source, load):
    """Load voltage over source EMF for a source and load impedance (per line)."""
    a, b, c_, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return load / (a * load + b + c_ * source * load + d * source)


# The lines are uncoupled and equal, so Sdd21 with 100 ohm differential references is exactly
# the single-ended S21 with 50 ohm references.

def sdd21(f, length):
    return s_parameters(channel(f, length))[..., 1, 0]


def insertion_loss_db(f, length):
    return -20 * np.log10(np.abs(sdd21(f, length)))


def solve_length():
    return brentq(lambda length: insertion_loss_db(F_LOSS, length) - IL_TARGET_DB, 0.05, 5.0, xtol=1e-9)


def line_delay(f, length):
    return length * propagation(f).imag / (2 * pi * f)


def front_delay(length):
    """Delay of the line's wavefront, where eps -> eps_inf and the internal inductance vanishes."""
    return length * np.sqrt(EPS_INFINITY) / c


# ngspice model: per line, the package as drawn, a vector fit of the stripline with its bulk
# delay taken out, and a lossless T line carrying that delay

FIT_SPAN = 20e9
FIT_LINEAR_POINTS = 301
FIT_LOW_SPAN = (1e5, 3e8)
FIT_LOW_POINTS = 40
FIT_REAL_POLES = 3
FIT_COMPLEX_POLES = 5
FIT_ITERATIONS = 50
FIT_NAME = "stripline_fit"
FIT_LOSS_TOLERANCE_DB = 0.02


def fit_frequencies():
    """Linear to 20 GHz, with log-spaced points below 300 MHz where the line's R shapes the response."""
    return np.unique(np.concatenate([np.linspace(0, FIT_SPAN, FIT_LINEAR_POINTS),
                                     np.geomspace(*FIT_LOW_SPAN, FIT_LOW_POINTS)]))


def delay_free_stripline(f, length, delay):
    """Stripline S-parameters with a lossless 50 ohm line of the given delay taken off port 2.

    Note that S22 keeps the far-end step from 50 ohm to the line's own impedance, which would
    have to show before the wave that causes it once the delay sits behind the fit. No causal
    fit can follow that part, so S22 is the least accurate term (about 0.02 rms). DC is held
    exactly, but with the far end open the input impedance comes out about 5% low below
    10 MHz and 9% high at the half-wave peak near 61 MHz.
    """
    s = s_parameters(lossy_line(f, length))
    advance = np.exp(2j * pi * f * delay)
    s[:, 0, 1] *= advance
    s[:, 1, 0] *= advance
    s[:, 1, 1] *= advance ** 2
    return s


def fit_stripline(length, delay):
    import skrf
    from skrf.vectorFitting import VectorFitting

    f = fit_frequencies()
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                           s=delay_free_stripline(f, length, delay), z0=Z_REF)
    fit = VectorFitting(network)
    fit.max_iterations = FIT_ITERATIONS
    fit.vector_fit(n_poles_real=FIT_REAL_POLES, n_poles_cmplx=FIT_COMPLEX_POLES, init_pole_spacing="lin")
    if not fit.is_passive():
        fit.passivity_enforce()
    return fit


def fit_response(fit, f):
    s = np.empty((len(f), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = fit.get_model_response(i, j, f)
    return s


def abcd_from_s(s, z0=Z_REF):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return _abcd(((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21),
                 z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21),
                 ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0),
                 ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21))


def fitted_channel(f, fit, delay):
    """The netlist's channel evaluated in Python."""
    return cascade(package(f), abcd_from_s(fit_response(fit, f)), lossless_line(f, Z_REF, delay))


def netlist_text(length, delay, fit):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "fit.spice"
        fit.write_spice_subcircuit_s(str(path), fitted_model_name=FIT_NAME)
        fitted = path.read_text()

    lines = [
        "* channel: generated by model/channel.py, do not edit",
        f"* BGA package and {length * 1e3:.1f} mm ({length / 0.0254:.2f} in) of FR-4 stripline per line,"
        f" {insertion_loss_db(F_LOSS, length):.2f} dB Sdd21 loss at 1 GHz",
        "",
        fitted.rstrip(),
        "",
        ".subckt channel dp dn rp rn",
    ]
    for side, pad, end in (("p", "dp", "rp"), ("n", "dn", "rn")):
        lines += [
            f"* package {side}",
            f"rbond{side} {pad} bond{side} {BOND_R:g}",
            f"lbond{side} bond{side} land{side} {BOND_L:.6g}",
            f"cbond{side} land{side} 0 {BOND_C:.6g}",
            f"tpackage{side} land{side} 0 ball{side} 0 z0={PACKAGE_Z0:g} td={PACKAGE_DELAY:.6g} rel=10",
            f"cball{side} ball{side} 0 {BALL_C:.6g}",
            f"* stripline {side}",
            f"xstrip{side} ball{side} mid{side} {FIT_NAME}",
            f"tstrip{side} mid{side} 0 {end} 0 z0={Z_REF:g} td={delay:.6g} rel=10",
        ]
    lines += [".ends channel", ""]
    return "\n".join(lines)


def check_fit(length, delay, fit):
    """Refuse a fit that misses the model's 1 GHz loss or its DC series resistance, or leaks at DC."""
    loss = -20 * np.log10(np.abs(s_parameters(fitted_channel(np.array([F_LOSS]), fit, delay))[0, 1, 0]))
    dc = abcd_from_s(fit_response(fit, np.array([0.0])))[0]
    if abs(loss - insertion_loss_db(F_LOSS, length)) > FIT_LOSS_TOLERANCE_DB:
        raise RuntimeError(f"the fit gives {loss:.4f} dB at 1 GHz against {insertion_loss_db(F_LOSS, length):.4f} dB")
    if abs(dc[0, 1].real / (R_DC * length) - 1) > 0.01 or abs(dc[1, 0]) > 1e-6:
        raise RuntimeError(f"the fit is no series resistor at DC (R {dc[0, 1].real:.4g} ohm, G {abs(dc[1, 0]):.3g} S)")
    return loss


def build(path=None):
    path = Path(path or NETLIST)
    length = solve_length()
    delay = front_delay(length)
    fit = fit_stripline(length, delay)
    loss = check_fit(length, delay, fit)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(length, delay, fit))

    print(f"channel_length_in = {length / 0.0254:.3f}")
    print(f"channel_delay_ns = {line_delay(F_LOSS, length) * 1e9:.3f}")
    print(f"fit_order = {fit.get_model_order(fit.poles)}")
    print(f"fit_il_1ghz_db = {loss:.4f}")
    print(f"wrote {path}")
    return fit


# bench: ngspice AC loss and pulse response of the netlist, the pulse against an FFT of the model

SOURCE_R = 50.0
LOAD_R = 50.0
LOAD_C = 1e-12
UI = 500e-12
EDGE = 40e-12
PULSE_START = 100e-12
PULSE_STOP = 40e-9
PULSE_STEP = 2e-12
FFT_STEP = 1e-12
FFT_POINTS = 2 ** 17


def ac_deck(netlist, sweep, data=None):
    lines = [
        "* channel Sdd21 with 100 ohm differential terminations",
        f".include {netlist}",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        f"rsp sp dp {SOURCE_R:g}",
        f"rsn sn dn {SOURCE_R:g}",
        "xch dp dn rp rn channel",
        f"rload rp rn {2 * LOAD_R:g}",
        ".control",
        "set num_threads=1",
        f"ac {sweep}",
        "let loss_db = -db(2 * (v(rp) - v(rn)))",
    ]
    if data:
        lines += ["set wr_singlescale", f"wrdata {data} loss_db"]
    else:
        lines += ["print loss_db"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_points():
    top = UI - EDGE
    times = np.array([0, PULSE_START, PULSE_START + EDGE, PULSE_START + EDGE + top, PULSE_START + 2 * EDGE + top])
    return times, np.array([0, 0, 1, 1, 0])


def pulse_deck(netlist, data):
    times, levels = pulse_points()

    def pwl(scale):
        return " ".join(f"{t:.6g} {scale * v:g}" for t, v in zip(times, levels))

    return "\n".join([
        "* channel pulse response into the bench receiver",
        f".include {netlist}",
        f"vp sp 0 pwl({pwl(0.5)})",
        f"vn sn 0 pwl({pwl(-0.5)})",
        f"rsp sp dp {SOURCE_R:g}",
        f"rsn sn dn {SOURCE_R:g}",
        "xch dp dn rp rn channel",
        f"rload rp rn {2 * LOAD_R:g}",
        f"cloadp rp 0 {LOAD_C:g}",
        f"cloadn rn 0 {LOAD_C:g}",
        ".control",
        "set num_threads=1",
        f"tran {PULSE_STEP:g} {PULSE_STOP:g} 0 {PULSE_STEP:g}",
        "let vdiff = v(rp) - v(rn)",
        "set wr_singlescale",
        f"wrdata {data} vdiff",
        ".endc",
        ".end",
        "",
    ])


def simulate(deck, folder, name):
    deck_path = Path(folder) / f"{name}.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {done.returncode}): {' | '.join(fatal[:3])}")
    return log


def read_figure(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = <number>' in the ngspice output, found {len(found)}")
    value = float(found[0])
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({found[0]})")
    return value


def read_columns(path, count=2):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds no {count}-column numeric table (shape {data.shape})")
    return data.T


def pulse_spectrum(f):
    """Fourier transform of the trapezoid driven by pulse_deck (1 V differential)."""
    centre = PULSE_START + (UI + EDGE) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * pi * f * centre)


def receiver_load(f):
    """Half the bench receiver: 50 ohm to the virtual ground and 1 pF to ground."""
    return LOAD_R / (1 + 2j * pi * f * LOAD_R * LOAD_C)


def pulse_response(length, abcd=None):
    """Differential receiver voltage for pulse_deck, by FFT of the channel model."""
    f = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    if abcd is None:
        abcd = channel(f, length)
    gain = voltage_gain(abcd, SOURCE_R, receiver_load(f))
    time = np.arange(FFT_POINTS) * FFT_STEP
    return time, np.fft.irfft(pulse_spectrum(f) * gain, FFT_POINTS) / FFT_STEP


def pulse_error_pct(time, simulated, reference_time, reference):
    """Largest |simulated - reference| over the simulated span, as % of the reference peak."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0) or time[0] < reference_time[0] or time[-1] > reference_time[-1]:
        raise ValueError("simulated time points must increase and lie inside the reference span")
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("the reference pulse is flat")
    expected = np.interp(time, reference_time, reference)
    return 100 * np.max(np.abs(np.asarray(simulated) - expected)) / peak


def bench(folder, netlist=None):
    netlist = Path(netlist or NETLIST)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run '.venv/bin/python -m model.channel build'")
    length = solve_length()

    loss = read_figure(simulate(ac_deck(netlist, "lin 1 1g 1g"), folder, "loss"), "loss_db")

    simulate(pulse_deck(netlist, "pulse.txt"), folder, "pulse")
    time, simulated = read_columns(Path(folder) / "pulse.txt")
    reference_time, reference = pulse_response(length)
    error = pulse_error_pct(time, simulated, reference_time, reference)

    print(f"channel_length_in = {length / 0.0254:.3f}")
    print(f"channel_delay_ns = {line_delay(F_LOSS, length) * 1e9:.3f}")
    print(f"il_1ghz_model_db = {insertion_loss_db(F_LOSS, length):.4f}")
    print(f"pulse_peak_mv = {1e3 * np.max(reference):.2f}")
    print(f"il_1ghz_db = {loss:.4f}")
    print(f"pulse_error_pct = {error:.3f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return loss, error


def plot(path=None, netlist=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path or LOSS_PLOT)
    netlist = Path(netlist or NETLIST)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; run '.venv/bin/python -m model.channel build'")
    length = solve_length()
    with tempfile.TemporaryDirectory() as folder:
        simulate(ac_deck(netlist, "dec 50 10meg 10g", "sweep.txt"), folder, "sweep")
        f_sim, loss_sim = read_columns(Path(folder) / "sweep.txt")

    f = np.geomspace(10e6, 10e9, 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(f, -insertion_loss_db(f, length), label="model (package and RLGC stripline)")
    axes.semilogx(f_sim, -loss_sim, "--", label="ngspice, vector fit and T line")
    axes.plot([F_LOSS], [-insertion_loss_db(F_LOSS, length)], "o", color="black")
    axes.annotate(f"{-insertion_loss_db(F_LOSS, length):.2f} dB at 1 GHz", (F_LOSS, -IL_TARGET_DB),
                  xytext=(12, 8), textcoords="offset points")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title(f"Package and {length / 0.0254:.1f} in FR-4 stripline")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel", description=__doc__)
    parser.add_argument("verb", choices=["build", "bench", "plot"])
    args = parser.parse_args(argv)
    try:
        if args.verb == "build":
            build()
        elif args.verb == "plot":
            plot()
        elif os.environ.get("SIGNOFF_DIR"):
            bench(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory() as folder:
                bench(folder)
    except (OSError, RuntimeError, ValueError) as failure:
        print(f"channel {args.verb} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
