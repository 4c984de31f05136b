"""IBIS tables of the slice from transistor runs, the ibis/nanpam4.ibs writer and reader, and the ibis bench."""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import blocks, channel
from model.link import Link
from model.train import train

ROOT = Path(__file__).resolve().parent.parent
IBS = ROOT / "ibis" / "nanpam4.ibs"
CORNERS = ("tt", "ss", "ff")
COLUMN_OF = {"tt": "typ", "ss": "min", "ff": "max"}
COLUMNS = ("typ", "min", "max")
COMPONENT = "nanpam4"
MODEL = "nanpam4_tx"
LIBRARY = "nanpam4_ami.so"
AMI_FILE = "nanpam4.ami"

FIXTURE_V = 0.9
FIXTURE_OHM = 50.0

# Every corner's supply (1.71, 1.8 and 1.89 V) is a whole number of 90 mV steps, so the pull-up
# tables' points, vdd - V, fall on the same lattice as the pull-down tables' at every corner and
# one sweep of the pad serves all four tables without interpolation.
STEP_V = 0.09
GRID_V = np.round(STEP_V * np.arange(-21, 43), 6)       # -1.89 to 3.78 V, -vdd to 2 vdd at 1.89 V

WAVE_STEP = 2.5e-12
WAVE_ROWS = 601
WAVE_LEAD = 100e-12         # the table starts this long before the plane edge
RISE_AT = 0.5e-9
FALL_AT = 2.5e-9
# how far the waveform transient under KLU may start from the default solver's operating point
WAVE_START_BOUND_V = 1e-3
WAVE_STOP = FALL_AT - WAVE_LEAD + (WAVE_ROWS - 1) * WAVE_STEP + 50e-12
WAVE_TMAX = 5e-12
AC_FREQUENCY = 1e9
KNOWN_C = 1.2e-12

IV_ROWS = 100
WAVEFORM_ROWS = 1000
SETTLED_A = 1e-7
START_SHARE = 1e-5
SUM_LIMIT_PCT = 1.0
SETTLE_LIMIT = 0.01         # of the swing, for the end of each waveform against its DC level

IV_TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
WAVE_TABLES = ("rising", "falling")
KEYWORDS = {"pulldown": "Pulldown", "pullup": "Pullup", "gnd_clamp": "GND Clamp", "power_clamp": "POWER Clamp",
            "rising": "Rising Waveform", "falling": "Falling Waveform"}


class IbisError(RuntimeError):
    pass


# each pad into 50 ohm to 0.9 V
FIXTURE = ["* fixture", f"Rfixp padp fixp {FIXTURE_OHM:g}", f"Vfixp fixp 0 {FIXTURE_V:g}",
           f"Rfixn padn fixn {FIXTURE_OHM:g}", f"Vfixn fixn 0 {FIXTURE_V:g}"]

# netlist for make ibis

def extracted_netlist(folder):
    """The cell netlists with drv's folded extraction in place of its schematic, in sign-off's order."""
    return blocks.cell_netlist(folder, extracted={"drv": ROOT / "build/pex/drv.spice"})


# decks

def front(netlist_text, code_sources=True):
    """The block runs' slice without its tail_en tie, which each deck drives itself."""
    lines = blocks.slice_front(netlist_text, code_sources=code_sources)
    tie = f"Rtail high tail_en {blocks.SOURCE_CODE}"
    if tie not in lines:
        raise blocks.BlockRunError(f"the slice's front no longer holds the line {tie!r}")
    lines.remove(tie)
    return lines


def plane_volts(state, vdd):
    """Plane and complement voltages; post code 0 leaves the post planes idle, held high as the DC deck does."""
    high = {"msb": state, "lsb": state, "pm": 1, "pl": 1}
    return {plane: vdd * high[plane] for plane in blocks.PLANES}


def op_deck(header, netlist, vdd, zq, trim):
    """The fixture with the loop active at +3 and at -3: centre tap, N-tail gate and pad levels, and C_comp.

    Each pad sees 50 ohm to 0.9 V. The AC probe pushes 1 A into padp, so the pad's admittance is
    1 / v(padp) less the fixture's 20 mS, which has no imaginary part.
    """
    text = Path(netlist).read_text()
    lines = [
        "ibis op: slice into 50 ohm to 0.9 V a pad, loop active, at +3 and -3",
        f".include {header}",
        f".include {netlist}",
        *front(text),
        "Vtail tail_source 0 {vdd}",
        f"Rtail tail_source tail_en {blocks.SOURCE_CODE}",
        "",
        "* planes",
    ]
    for plane in blocks.PLANES:
        lines += [f"V{plane} {plane}_source 0 0", f"R{plane} {plane}_source {plane} {blocks.SOURCE_DATA}",
                  f"V{plane}n {plane}n_source 0 0", f"R{plane}n {plane}n_source {plane}n {blocks.SOURCE_DATA}"]
    lines += [
        "",
        *FIXTURE,
        "Iprobe 0 padp dc 0 ac 1",
        "",
        "* known answer of the capacitance reading",
        "Iknown 0 known dc 0 ac 1",
        "Rknown known 0 50",
        f"Cknown known 0 {KNOWN_C:g}",
        "",
        ".control",
        "set num_threads=1",
        *blocks.code_alters({"vdd": vdd, "zq": zq, "trim": trim, "post": 0}),
    ]
    for state, high in (("high", 1), ("low", 0)):
        for plane, volts in plane_volts(high, vdd).items():
            lines += [f"alter v{plane} dc = {volts:g}", f"alter v{plane}n dc = {vdd - volts:g}"]
        lines.append("op")
        for name, expression in (("ct", "v(xdrv.ct)"), ("ngate", "v(xdrv.ngate)"), ("padp", "v(padp)"),
                                 ("padn", "v(padn)")):
            lines += [f"let value = {expression}", f"echo \"{state}_{name} = $&value\""]
        lines += [
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let value = imag(1 / v(padp)) / (2 * pi * {AC_FREQUENCY:g})",
            f"echo \"{state}_cap = $&value\"",
            f"let value = imag(1 / v(known)) / (2 * pi * {AC_FREQUENCY:g})",
            f"echo \"{state}_known_cap = $&value\"",
            "destroy all",
        ]
    lines += ["echo op_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(text):
    found = blocks.figures(text)
    result = {}
    for state in ("high", "low"):
        for name in ("ct", "ngate", "padp", "padn", "cap", "known_cap"):
            result[f"{state}_{name}"] = blocks.need(found, f"{state}_{name}")
        known = result[f"{state}_known_cap"]
        if abs(known - KNOWN_C) > 1e-3 * KNOWN_C:
            raise blocks.BlockRunError(f"the capacitance reading gave {known:.4g} F for the known {KNOWN_C:g} F")
    return result


def sweep_points(vdd):
    """Pad voltages at which the tables of a supply vdd read the transistors, lowest first."""
    points = np.concatenate((GRID_V, np.round(vdd - GRID_V, 6)))
    return np.unique(np.round(points, 6))


def sweep_cases(vdd, op):
    """(tag, state) of the settled sweep: +3 up, -3 down, then tails off up, so the pad never jumps.

    The clamp cases hold the centre tap midway between its +3 and -3 values, which differ by the
    loop's small asymmetry only.
    """
    points = sweep_points(vdd)
    cases = []
    for kind, order in (("high", points), ("low", points[::-1]), ("clamp", points)):
        ct = (op["high_ct"] + op["low_ct"]) / 2 if kind == "clamp" else op[f"{kind}_ct"]
        ngate = (op["high_ngate"] + op["low_ngate"]) / 2 if kind == "clamp" else op[f"{kind}_ngate"]
        for volts in order:
            cases.append((kind, {"pin": float(volts), "ct": ct, "ngate": ngate,
                                 "tail": 0.0 if kind == "clamp" else vdd, "state": 0 if kind == "low" else 1}))
    return cases


def sweep_deck(header, netlist, vdd, zq, trim, cases):
    """The I-V fixture: padp forced through vsense, padn into 50 ohm to 0.9 V, centre tap and N-tail gate held.

    The loop runs at 6 to 10 MHz and never acts within a symbol, so the tables hold its two nodes at
    their operating values; left active it rails the tails across the sweep. Each case is settled
    as in the block runs' DC deck, and i(vsense) is the current into the pad.
    """
    text = Path(netlist).read_text()
    lines = [
        "ibis sweep: pad I-V at +3 and -3 with the loop's nodes held, then with the tails off",
        f".include {header}",
        f".include {netlist}",
        *front(text),
        "",
        "* case index, and every source that follows it",
        blocks.staircase(len(cases), blocks.HOLD),
        blocks.table_source("tail", "tail_source 0", [state["tail"] for _, state in cases]),
        f"Rtail tail_source tail_en {blocks.SOURCE_CODE}",
    ]
    for plane in blocks.PLANES:
        volts = [plane_volts(state["state"], vdd)[plane] for _, state in cases]
        lines += [blocks.table_source(plane, f"{plane}_source 0", volts),
                  f"R{plane} {plane}_source {plane} {blocks.SOURCE_DATA}",
                  blocks.table_source(f"{plane}n", f"{plane}n_source 0", [vdd - value for value in volts]),
                  f"R{plane}n {plane}n_source {plane}n {blocks.SOURCE_DATA}"]
    lines += [
        "",
        "* centre tap and N-tail gate held",
        blocks.table_source("ct", "xdrv.ct 0", [state["ct"] for _, state in cases]),
        blocks.table_source("ngate", "xdrv.ngate 0", [state["ngate"] for _, state in cases]),
        "",
        "* pad forced, the other pad into the fixture",
        blocks.table_source("pin", "pin 0", [state["pin"] for _, state in cases]),
        "Vsense pin padp 0",
        f"Rfixn padn fixn {FIXTURE_OHM:g}",
        f"Vfixn fixn 0 {FIXTURE_V:g}",
        "",
        ".control",
        "set num_threads=1",
        *blocks.code_alters({"vdd": vdd, "zq": zq, "trim": trim, "post": 0}),
        "op",
        "let start = i(vsense)",
        "set start = \"$&start\"",
        "option klu",
        *blocks.settled_readings(len(cases), [("current", "i(vsense)", SETTLED_A)]),
        "if unsettled = 0",
        # the pad's diodes carry about an ampere at the ends of the sweep, where the solvers agree
        # to a few parts per million
        "  let moved = abs(current0 - $start)",
        f"  if moved gt {blocks.START_BOUND_A:g} + {START_SHARE:g} * abs($start)",
        "    echo \"error: the first case left the default solver's operating point by $&moved A\"",
        "  end",
    ]
    for index in range(len(cases)):
        lines += [f"  let value = current{index}", f"  echo \"i{index} = $&value\""]
    lines += [
        "else",
        "  echo \"error: $&unsettled readings did not settle within their hold\"",
        "end",
        "option sparse",
        "echo sweep_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(text, cases):
    """{kind: {pad voltage: current into the pad}} of the sweep's cases."""
    found = blocks.figures(text)
    measured = {"high": {}, "low": {}, "clamp": {}}
    for index, (kind, state) in enumerate(cases):
        measured[kind][round(state["pin"], 6)] = blocks.need(found, f"i{index}")
    return measured


def wave_deck(header, netlist, vdd, zq, trim):
    """The slice from -3 to +3 and back into 50 ohm to 0.9 V a pad, planes stepped through the data source.

    The loop stays active, as in the lane, and does not move within the window.
    """
    text = Path(netlist).read_text()
    lines = [
        "ibis waveforms: one pad from -3 to +3 and back into 50 ohm to 0.9 V, the other pad the same",
        f".include {header}",
        f".include {netlist}",
        *front(text),
        "Vtail tail_source 0 {vdd}",
        f"Rtail tail_source tail_en {blocks.SOURCE_CODE}",
        "",
        "* planes: msb and lsb rise, then fall; post planes idle at post code 0",
    ]
    edge = blocks.EDGE / 2
    corners = [(0, 0), (RISE_AT - edge, 0), (RISE_AT + edge, vdd), (FALL_AT - edge, vdd), (FALL_AT + edge, 0)]
    for plane in blocks.PLANES:
        for name, flip in ((plane, False), (f"{plane}n", True)):
            if plane in ("msb", "lsb"):
                points = " ".join(f"{t:.5e} {vdd - v if flip else v:g}" for t, v in corners)
                lines.append(f"V{name} {name}_source 0 pwl({points})")
            else:
                lines.append(f"V{name} {name}_source 0 {0 if flip else vdd:g}")
            lines.append(f"R{name} {name}_source {name} {blocks.SOURCE_DATA}")
    lines += [
        "",
        *FIXTURE,
        "",
        ".control",
        "set num_threads=1",
        *blocks.code_alters({"vdd": vdd, "zq": zq, "trim": trim, "post": 0}),
        "op",
        "let start = v(padp)",
        "set start = \"$&start\"",
        "option klu",
        "save v(padp)",
        f"tran 1p {WAVE_STOP:.5e} 0 {WAVE_TMAX:.3e}",
        "wrdata wave.txt v(padp)",
        "let moved = abs(v(padp)[0] - $start)",
        f"if moved gt {WAVE_START_BOUND_V:g}",
        "  echo \"error: the transient left the default solver's operating point by $&moved V\"",
        "end",
        "option sparse",
        "echo wave_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """padp on the table's time grid after each plane edge: (rising, falling)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise blocks.BlockRunError(f"{path}: expected 2 columns of wrdata output, found shape {data.shape}")
    t, v = data[:, 0], data[:, 1]
    keep = np.concatenate((np.diff(t) > 0, [True]))
    t, v = t[keep], v[keep]
    grid = wave_times()
    if t[-1] < FALL_AT - WAVE_LEAD + grid[-1]:
        raise blocks.BlockRunError(f"{path}: the transient stopped at {t[-1]:.4g} s")
    return tuple(np.interp(at - WAVE_LEAD + grid, t, v) for at in (RISE_AT, FALL_AT))


def wave_times():
    return WAVE_STEP * np.arange(WAVE_ROWS)


# tables

def interpolate(x, xs, ys):
    """IBIS table lookup: straight lines between points, and the end segments' slopes beyond them."""
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, xs, ys)
    low = ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    high = ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(x < xs[0], low, np.where(x > xs[-1], high, inside))


def pin_current(column, state, volts):
    """Current into the pad at pad voltage volts from a column's tables, with the driver high or low.

    Pull-up and POWER clamp tables read against vdd - V, as IBIS has them.
    """
    grid, vdd = column["voltage"], column["vdd"]
    above = vdd - np.asarray(volts, dtype=float)
    clamps = interpolate(volts, grid, column["gnd_clamp"]) + interpolate(above, grid, column["power_clamp"])
    if state == "high":
        return interpolate(above, grid, column["pullup"]) + clamps
    if state == "low":
        return interpolate(volts, grid, column["pulldown"]) + clamps
    raise ValueError(f"unknown driver state {state!r}")


def fixture_level(column, state):
    """Pad voltage of the column's tables into 50 ohm to 0.9 V."""
    def balance(volts):
        return float(pin_current(column, state, volts)) - (FIXTURE_V - volts) / FIXTURE_OHM
    low, high = -column["vdd"], 2 * column["vdd"]
    if balance(low) * balance(high) > 0:
        raise IbisError(f"the {state} tables meet the fixture nowhere between {low:g} and {high:g} V")
    return brentq(balance, low, high, xtol=1e-9)


def slope_ohm(current, volts, delta=1e-4):
    """Small-signal resistance 1 / (dI/dV) of a current-into-the-pad function at volts."""
    conductance = (float(current(volts + delta)) - float(current(volts - delta))) / (2 * delta)
    return 1 / conductance if conductance != 0 else float("inf")


def lookup(measured, volts, what):
    key = round(float(volts), 6)
    if key not in measured:
        raise IbisError(f"the sweep holds no {what} reading at {key:g} V")
    return measured[key]


def build_iv(measured, vdd):
    """The four I-V tables of one column on GRID_V from the sweep's readings.

    The pull tables are the measured current less the clamp current of the same fixture, so the
    termination sits once, in the clamps. The GND clamp carries the tails-off current up to vdd and
    goes on straight above it, and the POWER clamp carries what the pad draws beyond that line,
    which is the ESD diode to vdd.
    """
    clamp = measured["clamp"]
    knee = round(vdd, 6)
    below = round(vdd - STEP_V, 6)
    slope = (lookup(clamp, knee, "clamp") - lookup(clamp, below, "clamp")) / STEP_V

    def ground_side(volts):
        if volts <= knee:
            return lookup(clamp, volts, "clamp")
        return lookup(clamp, knee, "clamp") + slope * (volts - knee)

    pulldown, gnd_clamp, pullup, power_clamp = [], [], [], []
    for value in GRID_V:
        pulldown.append(lookup(measured["low"], value, "-3") - lookup(clamp, value, "clamp"))
        gnd_clamp.append(ground_side(value))
        pad = round(vdd - value, 6)
        pullup.append(lookup(measured["high"], pad, "+3") - lookup(clamp, pad, "clamp"))
        power_clamp.append(lookup(clamp, pad, "clamp") - ground_side(pad))
    return {"voltage": GRID_V.copy(), "vdd": vdd, "pulldown": np.array(pulldown), "pullup": np.array(pullup),
            "gnd_clamp": np.array(gnd_clamp), "power_clamp": np.array(power_clamp)}


def ramp(times, volts):
    """(dV, dt) of a waveform between its 20% and 80% points, both positive."""
    start, end = volts[0], volts[-1]
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError(f"the waveform moves by {swing * 1e3:.3f} mV only")
    share = (volts - start) / swing
    crossings = []
    for level in (0.2, 0.8):
        index = int(np.argmax(share >= level))
        if share[index] < level or index == 0:
            raise IbisError(f"the waveform never crosses {level:.0%} of its swing")
        t0, t1, s0, s1 = times[index - 1], times[index], share[index - 1], share[index]
        crossings.append(t0 + (level - s0) * (t1 - t0) / (s1 - s0))
    return 0.6 * abs(swing), crossings[1] - crossings[0]


def column_figures(column):
    """Levels into the fixture and small-signal resistances of a column's tables, with the checks on them.

    A pull-up that does not source, a pull-down that does not sink, swapped states or a clamp of
    the wrong sign fail here.
    """
    vdd = column["vdd"]
    high, low = fixture_level(column, "high"), fixture_level(column, "low")
    if not high > FIXTURE_V > low:
        raise IbisError(f"the tables put the +3 level at {high:.4f} V and the -3 level at {low:.4f} V around the "
                        f"{FIXTURE_V} V fixture; pull-up and pull-down look swapped")
    grid = column["voltage"]
    pullup_at_level = float(interpolate(vdd - high, grid, column["pullup"]))
    pulldown_at_level = float(interpolate(low, grid, column["pulldown"]))
    if pullup_at_level >= 0 or pulldown_at_level <= 0:
        raise IbisError(f"the pull-up carries {pullup_at_level * 1e3:.3f} mA into the pad at its level and the "
                        f"pull-down {pulldown_at_level * 1e3:.3f} mA: a pull-up must source and a pull-down sink")

    def clamps(volts):
        return interpolate(volts, grid, column["gnd_clamp"]) + interpolate(vdd - volts, grid, column["power_clamp"])

    clamp_ohm = slope_ohm(clamps, FIXTURE_V)
    if not 0 < clamp_ohm < 1e6:
        raise IbisError(f"the clamps read {clamp_ohm:.4g} ohm at {FIXTURE_V} V; a termination must draw current "
                        "into the pad above its centre tap")
    figures = {
        "high_level_v": high,
        "low_level_v": low,
        "pullup_ohm": slope_ohm(lambda v: pin_current(column, "high", v), high),
        "pulldown_ohm": slope_ohm(lambda v: pin_current(column, "low", v), low),
        "pullup_table_kohm": slope_ohm(lambda v: interpolate(vdd - v, grid, column["pullup"]), high) / 1e3,
        "pulldown_table_kohm": slope_ohm(lambda v: interpolate(v, grid, column["pulldown"]), low) / 1e3,
        "clamp_ohm": clamp_ohm,
    }
    if figures["pullup_ohm"] <= 0 or figures["pulldown_ohm"] <= 0:
        raise IbisError(f"the tables' output resistance is {figures['pullup_ohm']:.4g} ohm high and "
                        f"{figures['pulldown_ohm']:.4g} ohm low; it must be positive")
    return figures


def table_sum_error(column, measured):
    """Largest gap between the tables summed at each state and the measured pad current, in percent.

    Points from -vdd to 2 vdd count. A gap is taken against the measured current there, or against
    the current into the fixture at that state's level where the measured one is smaller, so the
    zero crossing does not blow it up and a few milliamperes of misplaced table still show.
    """
    vdd = column["vdd"]
    worst = 0.0
    for state in ("high", "low"):
        floor = abs(FIXTURE_V - fixture_level(column, state)) / FIXTURE_OHM
        for volts, current in measured[state].items():
            if not -vdd - 1e-9 <= volts <= 2 * vdd + 1e-9:
                continue
            gap = abs(float(pin_current(column, state, volts)) - current)
            worst = max(worst, 100 * gap / max(abs(current), floor))
    return worst


# the file

def number(value):
    return f"{value:.5E}"


def column_rows(name, xs, columns, x_format):
    return [f"{x_format(x):>11}" + "".join(f"{number(columns[c][name][index]):>14}" for c in COLUMNS)
            for index, x in enumerate(xs)]


def check_columns(columns):
    if set(columns) != set(COLUMNS):
        raise IbisError(f"the file needs the columns {', '.join(COLUMNS)}, got {', '.join(sorted(columns))}")
    first = columns[COLUMNS[0]]
    for name in COLUMNS:
        column = columns[name]
        if not np.array_equal(column["voltage"], first["voltage"]) or not np.allclose(column["time"], first["time"], rtol=1e-9, atol=0):
            raise IbisError(f"the {name} column is on another voltage or time grid")
        if not np.isfinite(column["c_comp"]) or column["c_comp"] <= 0:
            raise IbisError(f"the {name} column's C_comp is {column['c_comp']}")
        for table in IV_TABLES + WAVE_TABLES:
            values = np.asarray(column[table], dtype=float)
            length = len(first["voltage"] if table in IV_TABLES else first["time"])
            if values.shape != (length,) or not np.all(np.isfinite(values)):
                raise IbisError(f"the {name} column of {KEYWORDS[table]} is not {length} finite values")
    if len(first["voltage"]) > IV_ROWS or len(first["time"]) > WAVEFORM_ROWS:
        raise IbisError(f"the tables hold {len(first['voltage'])} and {len(first['time'])} rows, beyond IBIS's "
                        f"{IV_ROWS} and {WAVEFORM_ROWS}")


def package():
    """Lumped R, L and C of the channel model's BGA package: the bond wire, the package line and the ball."""
    return {
        "R_pkg": channel.BOND_R,
        "L_pkg": channel.BOND_L + channel.PACKAGE_Z0 * channel.PACKAGE_DELAY,
        "C_pkg": channel.BOND_C + channel.PACKAGE_DELAY / channel.PACKAGE_Z0 + channel.BALL_C,
    }


def ibs_text(columns):
    """The whole .ibs file from the typ, min and max columns."""
    check_columns(columns)
    typ, low, high = (columns[name] for name in COLUMNS)
    lines = [
        "| nanpam4.ibs is generated by `make ibis` from model/ibis_tables.py. Do not edit it:",
        "| change the generator or the design and run `make ibis` again.",
        "|",
        "[IBIS Ver]      7.0",
        "[File Name]     nanpam4.ibs",
        "[File Rev]      1.0",
        "[Date]          see the commit of this file",
        "[Source]        ngspice transistor runs of the nanpam4 slice in SKY130: bias,",
        "                pre-drivers, the extracted driver and the pads, at the ZQ and",
        "                trim codes that the lane logic trains to on the link model of",
        "                each corner, post code 0.",
        "[Notes]         The typ column is the tt corner (1.8 V, 25 C), min is ss",
        "                (1.71 V, 125 C, resistors and capacitors high) and max is ff",
        "                (1.89 V, -40 C, resistors and capacitors low). Pull-up and",
        "                POWER clamp voltages are vdd - V with each column's own supply.",
        "                The I-V tables hold the centre tap and the N-tail gate at their",
        "                operating values, since the common-mode loop (6 to 10 MHz)",
        "                does not act within a symbol. The termination sits in the",
        "                clamps, which are the pad with the tails off, and the pull",
        "                tables carry only what the switches add. The post-cursor",
        "                segments are off here and the algorithmic model adds the",
        "                de-emphasis. The package is the lumped bond wire, package line",
        "                and ball of the channel model; apply it once.",
        "|",
        f"[Component]     {COMPONENT}",
        f"[Manufacturer]  {COMPONENT}",
        "[Package]",
        "| variable       typ           min           max",
    ]
    for name, value in package().items():
        lines.append(f"{name:<10}" + number(value).rjust(14) * 3)
    lines += [
        "[Pin]  signal_name  model_name",
        f"padp   padp         {MODEL}",
        f"padn   padn         {MODEL}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "padp        padn     0V     0ns         0ns         0ns",
        "|",
        f"[Model]         {MODEL}",
        "Model_type      Output",
        "Polarity        Non-Inverting",
        f"Vref = {FIXTURE_V:g}",
        f"Rref = {FIXTURE_OHM:g}",
        "Cref = 0",
        f"Vmeas = {FIXTURE_V:g}",
        "| variable       typ           min           max",
        "C_comp    " + "".join(f"{number(columns[c]['c_comp']):>14}" for c in COLUMNS),
        "[Temperature Range]" + "".join(f"{columns[c]['temp']:>8g}" for c in COLUMNS),
        "[Voltage Range]    " + "".join(f"{columns[c]['vdd']:>8g}" for c in COLUMNS),
    ]
    for table in IV_TABLES:
        against = "vdd - V" if table in ("pullup", "power_clamp") else "voltage"
        lines += [f"[{KEYWORDS[table]}]", f"| {against:<11}    I(typ)        I(min)        I(max)",
                  *column_rows(table, typ["voltage"], columns, lambda v: f"{v:.2f}")]
    lines += [
        "[Ramp]",
        "| into 50 ohm to 0.9 V, 20% to 80% of the waveforms below",
        "| variable       typ                     min                     max",
    ]
    for edge in ("r", "f"):
        lines.append(f"dV/dt_{edge}   " + "".join(
            f"{number(columns[c][f'ramp_{edge}'][0])}/{number(columns[c][f'ramp_{edge}'][1])}".rjust(24)
            for c in COLUMNS))
    lines.append(f"R_load = {FIXTURE_OHM:g}")
    for name in WAVE_TABLES:
        lines += [
            f"[{KEYWORDS[name]}]",
            f"R_fixture = {FIXTURE_OHM:g}",
            f"V_fixture = {FIXTURE_V:g}",
            f"V_fixture_min = {FIXTURE_V:g}",
            f"V_fixture_max = {FIXTURE_V:g}",
            "| time           V(typ)        V(min)        V(max)",
            *column_rows(name, typ["time"], columns, lambda t: f"{t:.4E}"),
        ]
    lines += [
        "[Algorithmic Model]",
        f"Executable Linux_gcc_64 {LIBRARY} {AMI_FILE}",
        "[End Algorithmic Model]",
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")


def ibis_number(text, where):
    """An IBIS number with its optional scale letter and unit; NA gives nan."""
    if text.upper() == "NA":
        return float("nan")
    match = NUMBER.match(text)
    if not match:
        raise IbisError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sections(text, where):
    """(keyword, argument, lines) of each [Keyword], comments dropped, in file order."""
    found, current = [], None
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        match = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if match:
            current = (re.sub(r"[\s_]+", " ", match.group(1).strip()).lower(), match.group(2).strip(), [])
            found.append(current)
        elif current is None:
            raise IbisError(f"{where}, line {number_}: text before the first keyword: {raw!r}")
        else:
            current[2].append((number_, line))
    return found


def read_table(lines, where, name, limit):
    """Rows of x and three columns; every row must hold four numbers."""
    xs, values = [], []
    for number_, line in lines:
        words = line.split()
        if len(words) != 4:
            raise IbisError(f"{where}, line {number_}: a row of [{name}] needs four fields: {line.strip()!r}")
        xs.append(ibis_number(words[0], f"{where}, line {number_}"))
        values.append([ibis_number(word, f"{where}, line {number_}") for word in words[1:]])
    if len(xs) < 2:
        raise IbisError(f"{where}: [{name}] holds {len(xs)} rows")
    if len(xs) > limit:
        raise IbisError(f"{where}: [{name}] holds {len(xs)} rows, beyond IBIS's {limit}")
    xs = np.array(xs)
    if np.any(np.isnan(xs)) or np.any(np.diff(xs) <= 0):
        raise IbisError(f"{where}: the first column of [{name}] does not rise")
    return xs, np.array(values)


def parameters(lines, where, name):
    """name = value and name value... lines of a section."""
    found = {}
    for number_, line in lines:
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0].lower()] = words[2:]
        elif words:
            found[words[0].lower()] = words[1:]
        else:
            raise IbisError(f"{where}, line {number_}: cannot read {line!r} under [{name}]")
    return found


def three(found, key, where, what):
    words = found.get(key.lower())
    if not words or len(words) != 3:
        raise IbisError(f"{where}: {what} needs typ, min and max values")
    return [ibis_number(word, where) for word in words]


def read_ibs(path):
    """The parts of the file that the bench and the checks use; a missing or garbled part fails."""
    path = Path(path)
    if not path.exists():
        raise IbisError(f"{path} is missing; run make ibis")
    return parse_ibs(path.read_text(errors="replace"), str(path))


def parse_ibs(text, where="the IBIS file"):
    parts = sections(text, where)
    names = [name for name, _, _ in parts]
    for needed in ("ibis ver", "file name", "component", "manufacturer", "package", "pin", "diff pin", "model",
                   "temperature range", "voltage range", "pulldown", "pullup", "gnd clamp", "power clamp", "ramp",
                   "rising waveform", "falling waveform", "algorithmic model", "end algorithmic model", "end"):
        if names.count(needed) != 1:
            raise IbisError(f"{where}: {names.count(needed)} [{needed}] keywords, expected one")
    if names[-1] != "end":
        raise IbisError(f"{where}: [End] is not the last keyword")
    part = {name: (argument, lines) for name, argument, lines in parts}
    file = {"file_name": part["file name"][0], "ibis_ver": part["ibis ver"][0], "component": part["component"][0],
            "manufacturer": part["manufacturer"][0], "model": part["model"][0]}
    model = parameters(part["model"][1], where, "Model")
    file["model_type"] = " ".join(model.get("model_type", []))
    file["c_comp"] = three(model, "C_comp", where, "C_comp")
    file["voltage_range"] = [ibis_number(word, where) for word in part["voltage range"][0].split()]
    file["temperature_range"] = [ibis_number(word, where) for word in part["temperature range"][0].split()]
    for key in ("voltage_range", "temperature_range"):
        if len(file[key]) != 3 or np.any(np.isnan(file[key])):
            raise IbisError(f"{where}: [{key.replace('_', ' ').title()}] needs typ, min and max values")
    pack = parameters(part["package"][1], where, "Package")
    file["package"] = {name: three(pack, name, where, name) for name in ("R_pkg", "L_pkg", "C_pkg")}
    file["pins"] = {line.split()[0]: line.split()[1:] for _, line in part["pin"][1]}
    for table in IV_TABLES:
        file[table] = read_table(part[KEYWORDS[table].lower()][1], where, KEYWORDS[table], IV_ROWS)
    ramp_lines = parameters(part["ramp"][1], where, "Ramp")
    for edge in ("r", "f"):
        words = ramp_lines.get(f"dv/dt_{edge}")
        if not words or len(words) != 3:
            raise IbisError(f"{where}: [Ramp] needs dV/dt_{edge} with typ, min and max")
        pairs = []
        for word in words:
            if "/" not in word:
                raise IbisError(f"{where}: dV/dt_{edge} entry {word!r} is not dV/dt")
            volts, seconds = word.split("/", 1)
            pairs.append((ibis_number(volts, where), ibis_number(seconds, where)))
        file[f"ramp_{edge}"] = pairs
    for table in WAVE_TABLES:
        lines = part[KEYWORDS[table].lower()][1]
        settings = [(n, line) for n, line in lines if "=" in line]
        rows = [(n, line) for n, line in lines if "=" not in line]
        found = parameters(settings, where, KEYWORDS[table])
        file[f"{table}_fixture"] = {key: ibis_number(found[key][0], where) for key in found}
        for key in ("r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max"):
            if key not in file[f"{table}_fixture"]:
                raise IbisError(f"{where}: [{KEYWORDS[table]}] sets no {key}")
        file[table] = read_table(rows, where, KEYWORDS[table], WAVEFORM_ROWS)
    file["executables"] = [line.split()[1:] for _, line in part["algorithmic model"][1]]
    return file


def column_of(file, name):
    """One column of a parsed file, in the form that ibs_text writes."""
    index = COLUMNS.index(name)
    column = {"vdd": file["voltage_range"][index], "temp": file["temperature_range"][index],
              "c_comp": file["c_comp"][index]}
    for table in IV_TABLES:
        xs, values = file[table]
        if table != IV_TABLES[0] and not np.array_equal(xs, file[IV_TABLES[0]][0]):
            raise IbisError(f"[{KEYWORDS[table]}] is on another voltage grid than [Pulldown]")
        column["voltage"], column[table] = xs, values[:, index]
    for table in WAVE_TABLES:
        xs, values = file[table]
        column["time"], column[table] = xs, values[:, index]
    for edge in ("r", "f"):
        column[f"ramp_{edge}"] = file[f"ramp_{edge}"][index]
    for key in IV_TABLES + WAVE_TABLES + ("c_comp",):
        if np.any(np.isnan(column[key])):
            raise IbisError(f"the {name} column of {KEYWORDS.get(key, key)} is missing (NA)")
    if np.any(np.isnan(column["ramp_r"] + column["ramp_f"])):
        raise IbisError(f"the {name} column of [Ramp] is missing (NA)")
    return column


def column_errors(committed, regenerated):
    """Largest difference of each table between two columns, in percent of the committed table's span.

    C_comp and the ramps count in percent of their committed value.
    """
    errors = {}
    for table in IV_TABLES + WAVE_TABLES:
        grid = "voltage" if table in IV_TABLES else "time"
        if len(committed[grid]) != len(regenerated[grid]) or not np.allclose(committed[grid], regenerated[grid], rtol=1e-9, atol=0):
            raise IbisError(f"the regenerated {KEYWORDS[table]} lies on another {grid} grid than the committed one")
        old, new = np.asarray(committed[table]), np.asarray(regenerated[table])
        span = np.ptp(old)
        if span <= 0:
            raise IbisError(f"the committed {KEYWORDS[table]} column is flat")
        errors[table] = float(100 * np.max(np.abs(new - old)) / span)
    errors["c_comp"] = 100 * abs(regenerated["c_comp"] - committed["c_comp"]) / abs(committed["c_comp"])
    for edge in ("r", "f"):
        old = committed[f"ramp_{edge}"][0] / committed[f"ramp_{edge}"][1]
        new = regenerated[f"ramp_{edge}"][0] / regenerated[f"ramp_{edge}"][1]
        errors[f"ramp_{edge}"] = 100 * abs(new - old) / abs(old)
    return errors


# one corner

def header_temp(header):
    match = re.search(r"^\.temp\s+(-?[0-9.]+)", Path(header).read_text(), re.M)
    if not match:
        raise IbisError(f"{header} sets no temperature")
    return float(match.group(1))


def corner_column(folder, header, netlist, corner):
    """Characterise and train at a corner, run the table decks, and return its column, readings and figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd, temp = blocks.header_vdd(header), header_temp(header)

    params = blocks.characterise(folder / "blocks", header, netlist, corner, receiver=False)
    trained = train(Link(params), folder / "train")
    zq, trim = trained["zq"], trained["trim"]

    cpu = {"characterise": sum(params["cpu_s"].values())}
    with ThreadPoolExecutor(max_workers=2) as pool:
        wave_job = pool.submit(blocks.run_from_op, folder / "wave", "wave", wave_deck(header, netlist, vdd, zq, trim),
                               "wave_done")
        text, cpu["op"] = blocks.run_deck(folder / "op", "op", op_deck(header, netlist, vdd, zq, trim), "op_done")
        op = read_op(text)
        cases = sweep_cases(vdd, op)
        text, cpu["sweep"] = blocks.run_from_op(folder / "sweep", "sweep",
                                                sweep_deck(header, netlist, vdd, zq, trim, cases), "sweep_done")
        measured = read_sweep(text, cases)
        _, cpu["wave"] = wave_job.result()
    rising, falling = read_wave(folder / "wave" / "wave.txt")

    column = build_iv(measured, vdd)
    column.update(temp=temp, c_comp=(op["high_cap"] + op["low_cap"]) / 2, time=wave_times(),
                  rising=rising, falling=falling, ramp_r=ramp(wave_times(), rising),
                  ramp_f=ramp(wave_times(), falling))
    swing = op["high_padp"] - op["low_padp"]
    settle = max(abs(rising[-1] - op["high_padp"]), abs(falling[-1] - op["low_padp"]),
                 abs(rising[0] - op["low_padp"]), abs(falling[0] - op["high_padp"]))
    if settle > SETTLE_LIMIT * swing:
        raise IbisError(f"a waveform ends {settle * 1e3:.2f} mV from its DC level, over {SETTLE_LIMIT:.0%} of the "
                        f"{swing * 1e3:.1f} mV swing")
    figures = {"zq": zq, "trim": trim, "zq_error": int(trained["zq_error"]), "trim_error": int(trained["trim_error"]),
               "high_ct_v": op["high_ct"], "low_ct_v": op["low_ct"], "high_ngate_v": op["high_ngate"],
               "low_ngate_v": op["low_ngate"], "high_op_v": op["high_padp"], "low_op_v": op["low_padp"],
               "c_comp_high_pf": op["high_cap"] * 1e12, "c_comp_low_pf": op["low_cap"] * 1e12,
               "wave_settle_mv": settle * 1e3, "sweep_points": len(sweep_points(vdd))}
    figures.update({f"{name}_cpu_s": value for name, value in cpu.items()})
    serial = {kind: {str(volts): current for volts, current in readings.items()} for kind, readings in measured.items()}
    (folder / "readings.json").write_text(json.dumps({"figures": figures, "measured": serial}))
    return column, measured, figures


def judge_column(column, measured, figures):
    """Figures of a column read back from the file: levels, slopes, the sum check and C_comp."""
    found = column_figures(column)
    found["level_error_mv"] = 1e3 * max(abs(found["high_level_v"] - figures["high_op_v"]),
                                        abs(found["low_level_v"] - figures["low_op_v"]))
    found["table_sum_error_pct"] = table_sum_error(column, measured)
    found["c_comp_pf"] = column["c_comp"] * 1e12
    found["ramp_rise_v_per_ns"] = column["ramp_r"][0] / column["ramp_r"][1] * 1e-9
    found["ramp_fall_v_per_ns"] = column["ramp_f"][0] / column["ramp_f"][1] * 1e-9
    return found


ORDER = ("zq", "trim", "zq_error", "trim_error", "high_ct_v", "low_ct_v", "high_ngate_v", "low_ngate_v",
         "high_op_v", "low_op_v", "high_level_v", "low_level_v", "level_error_mv", "pullup_ohm", "pulldown_ohm",
         "pullup_table_kohm", "pulldown_table_kohm", "clamp_ohm", "c_comp_pf", "c_comp_high_pf", "c_comp_low_pf",
         "ramp_rise_v_per_ns", "ramp_fall_v_per_ns", "wave_settle_mv", "sweep_points", "table_sum_error_pct",
         "characterise_cpu_s", "op_cpu_s", "sweep_cpu_s", "wave_cpu_s")


def print_figures(figures, suffix=""):
    for name in ORDER:
        value = figures[name]
        text = f"{value}" if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name}{suffix} = {text}")


# make ibis

def build_corner(corner, folder):
    folder = Path(folder) / corner
    header = blocks.corner_header(corner, folder)
    netlist = extracted_netlist(folder)
    column, measured, figures = corner_column(folder, header, netlist, corner)
    return corner, column, measured, figures


def build(jobs):
    folder = ROOT / "build" / "ibis"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for job in [pool.submit(build_corner, corner, folder) for corner in CORNERS]:
            corner, column, measured, figures = job.result()
            results[corner] = (column, measured, figures)

    text = ibs_text({COLUMN_OF[corner]: column for corner, (column, _, _) in results.items()})
    built = folder / "nanpam4.ibs"
    built.write_text(text)
    file = read_ibs(built)
    worst = 0.0
    for corner in CORNERS:
        _, measured, figures = results[corner]
        found = {**figures, **judge_column(column_of(file, COLUMN_OF[corner]), measured, figures)}
        print_figures(found, f"_{corner}")
        worst = max(worst, found["table_sum_error_pct"])
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    if worst > SUM_LIMIT_PCT:
        print(f"error: the tables summed miss the measured currents by {worst:.3f}%, so {IBS} is left as it was")
        return 1
    IBS.parent.mkdir(exist_ok=True)
    IBS.write_text(text)
    print(f"wrote {IBS.relative_to(ROOT)}")
    return 0


# the ibis bench

def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ibis/bench")).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in COLUMN_OF:
        raise IbisError(f"the file has no column for corner {corner!r}, only for {', '.join(CORNERS)}")
    name = COLUMN_OF[corner]
    committed_file = read_ibs(IBS)
    committed = {column: column_of(committed_file, column) for column in COLUMNS}
    vdd, temp = blocks.header_vdd(header), header_temp(header)
    if abs(committed[name]["vdd"] - vdd) > 1e-9 or abs(committed[name]["temp"] - temp) > 1e-9:
        raise IbisError(f"the {name} column of {IBS.name} is for {committed[name]['vdd']:g} V and "
                        f"{committed[name]['temp']:g} C, while corner {corner} runs at {vdd:g} V and {temp:g} C")

    column, measured, figures = corner_column(folder, header, netlist, corner)
    text = ibs_text({**committed, name: column})
    (folder / "nanpam4.ibs").write_text(text)
    regenerated = column_of(parse_ibs(text, str(folder / "nanpam4.ibs")), name)
    print_figures({**figures, **judge_column(regenerated, measured, figures)})

    errors = column_errors(committed[name], regenerated)
    for table, value in errors.items():
        print(f"{table}_error_pct = {value:.6g}")
    pack = package()
    package_error = max(100 * abs(pack[key] - committed_file["package"][key][COLUMNS.index(name)]) / pack[key]
                        for key in pack)
    print(f"package_error_pct = {package_error:.6g}")
    print(f"column_error_pct = {max(max(errors.values()), package_error):.6g}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.ibis_tables")
    parser.add_argument("action", choices=["build", "bench"])
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners run at once by build")
    args = parser.parse_args(argv)
    try:
        return build(args.jobs) if args.action == "build" else bench()
    except (IbisError, blocks.BlockRunError, FileNotFoundError) as error:
        print(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
