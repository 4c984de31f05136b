"""Block runs of one corner that give the link model its parameters."""

import json
import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["clkbuf", "ser2", "retime4", "mux4", "predrv", "prebias", "drv", "pad", "bias"]
FORMAT = 1

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "res": "nom", "cap": "nom", "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high", "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low", "rescap": "res_low__cap_low"},
}

UI = 500e-12
EDGE = 40e-12              # mux4 output edge into the pre-drivers, as the edges deck drives them
SOURCE_DATA = 50.0
SOURCE_CODE = 100.0
RECEIVER = 100.0
RECEIVER_C = 1e-12
STEP_AT = 5e-9
MAIN_WINDOW = 60e-9        # within 0.2% of the final level at the receiver by then
POST_WINDOW = 40e-9
TRAN_STEP = 10e-12
TRAN_MAX = 20e-12
# KLU runs the slice's transients in about a third of the time of the default sparse solver, but on
# its own it can settle the common-mode loop in another operating point. So the default solver finds
# the point first, KLU runs the analysis from it, and the run fails if the first point moved.
START_BOUND_A = 1e-6

ZQ_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
TRIM_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
POST_CODES = [0, 1, 2, 4, 8, 15]
TRIM_MID = 32
ZQ_MID = 32
POST_STEP_CODE = 15
LOAD_OHMS = [1e-3, 100.0]
HOLD = 50e-6               # a case of the DC sweeps; the slowest node settles in about 20 us
SETTLED_A = 1e-8            # a thousandth of a trim step
SETTLED_V = 1e-6
SETTLED_CM = 1e-4


class BlockRunError(RuntimeError):
    pass


# corner header and cell netlist for benches without a signoff header

def corner_header(corner, folder):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    setting = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"{kit} is missing")
    continuous = kit / "continuous"
    process = setting["process"]
    lines = [
        f"* run at {corner}, {setting['vdd']} V, {setting['temp']} C, res {setting['res']}, cap {setting['cap']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{setting['res']}.spice",
        f".include {continuous}/parameters_cap_{setting['cap']}.spice",
        *(f".include {continuous}/models_{part}.spice"
          for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/{setting['rescap']}.spice",
        f".include {kit}/rescap/{setting['rescap']}__lin.spice",
        ".option seed=1",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cell_netlist(folder, cells=None, extracted=None):
    """The cell netlists of build/cells in one file, the slice's cells first.

    extracted maps a drawn cell to its extraction, which goes first in place of its schematic.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    extracted = extracted or {}
    if cells is None:
        built = sorted(path.stem for path in (ROOT / "build/cells").glob("*.spice"))
        cells = CELLS + [cell for cell in built if cell not in CELLS]
    parts = []
    for cell, path in extracted.items():
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing; run make pex")
        parts += [f"* {cell}, extracted by the project", Path(path).read_text()]
    for cell in (cell for cell in cells if cell not in extracted):
        path = ROOT / f"build/cells/{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


# decks

def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n)(?:\+.*\n)*)", netlist_text, re.M | re.I)
    if not match:
        raise BlockRunError(f"the netlist holds no subcircuit {cell}")
    return match.group(1).replace("\n+", " ").split()


def instance(netlist_text, name, cell, nets):
    """An instance line that connects ports by name, so a reordered port list still fits.

    A bus bit zq[5] goes to net zq5 and any other port to the net of its own name, unless nets
    says otherwise.
    """
    connected = []
    for port in subckt_ports(netlist_text, cell):
        default = re.sub(r"\[(\d+)\]", r"\1", port)
        connected.append(nets.get(port, nets.get(default, default)))
    rows = [" ".join(connected[i:i + 12]) for i in range(0, len(connected), 12)]
    return f"{name} " + "\n+ ".join(rows) + f" {cell}"


def slice_front(netlist_text, code_sources=True):
    """Bias, prebias, pre-drivers, driver and pads, with codes and planes from bench sources.

    Without code_sources the deck must drive the nodes zq0_source and the like itself.
    """
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vhigh high 0 {vdd}",
        f"Ren high en {SOURCE_CODE}",
        f"Rtail high tail_en {SOURCE_CODE}",
        "",
        "* codes",
    ]
    for name, width in (("zq", 6), ("trim", 6), ("post", 4)):
        for bit in range(width):
            if code_sources:
                lines.append(f"V{name}{bit} {name}{bit}_source 0 0")
            lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} {SOURCE_CODE}")

    def predriver(name, inp, inn, outp, outn):
        return instance(netlist_text, name, "predrv", {"inp": inp, "inn": inn, "outp": outp, "outn": outn})

    lines += [
        "",
        instance(netlist_text, "xbias", "bias", {"ibias[1]": "ibias1", "ibias[0]": "ibias0"}),
        instance(netlist_text, "xprebias", "prebias", {"ibias": "ibias1"}),
        "",
        "* pre-drivers, two on the MSB segment; post inputs carry the inverted post planes",
        predriver("xmsb0", "msb", "msbn", "gm", "gmb"),
        predriver("xmsb1", "msb", "msbn", "gm", "gmb"),
        predriver("xlsb", "lsb", "lsbn", "gl", "glb"),
        predriver("xpostmsb", "pm", "pmn", "gpm", "gpmb"),
        predriver("xpostlsb", "pl", "pln", "gpl", "gplb"),
        "",
        instance(netlist_text, "xdrv", "drv", {"ibias": "ibias0", "padp": "corep", "padn": "coren"}),
        instance(netlist_text, "xpadp", "pad", {"pad": "padp", "core": "corep"}),
        instance(netlist_text, "xpadn", "pad", {"pad": "padn", "core": "coren"}),
    ]
    return lines


def code_alters(state):
    lines = []
    for name, width in (("zq", 6), ("trim", 6), ("post", 4)):
        code = state[name]
        for bit in range(width):
            lines.append(f"alter v{name}{bit} dc = {state['vdd'] if (code >> bit) & 1 else 0}")
    return lines


PLANES = ("msb", "lsb", "pm", "pl")


def table_source(name, node, values, kind="V", scale=""):
    """A bench source that takes values[k] at sweep step k of v(case)."""
    pairs = [f"{index}, {value:.6g}" for index, value in enumerate(values)]
    if len(pairs) == 1:
        # pwl wants two points or more
        pairs.append(f"1, {values[0]:.6g}")
    rows = [", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return f"B{name} {node} {kind} = {scale}pwl(v(case),\n+ " + ",\n+ ".join(rows) + ")"


def staircase(count, hold):
    """Vcase at k through hold k, moving to k + 1 in a thousandth of a hold.

    Every reading time of settled_readings is a corner of the staircase, so ngspice puts a time
    point there and the reading needs no interpolation.
    """
    points = []
    for step in range(count):
        start = step * hold if step == 0 else (step + 1e-3) * hold
        points.append(f"{start:.6g} {step} {(step + 0.8) * hold:.6g} {step} {(step + 1) * hold:.6g} {step}")
    rows = [" ".join(points[i:i + 2]) for i in range(0, len(points), 2)]
    return "Vcase case 0 pwl(" + "\n+ ".join(rows) + ")"


def settled_readings(count, probes, hold=HOLD):
    """Control lines that run the staircase of Vcase and read every probe at the end of each hold.

    probes holds (name, expression, bound). A reading is also taken a fifth of a hold earlier, and
    the vector unsettled counts the readings that moved by more than their bound in between.
    """
    lines = [
        "option method=gear maxord=1 trtol=50",
        f"tran {hold / 4:.6g} {count * hold:.6g} 0 {hold / 4:.6g}",
        "let unsettled = 0",
    ]
    for step in range(count):
        end, early = (step + 1) * hold, (step + 0.8) * hold
        for name, expression, bound in probes:
            lines += [
                f"meas tran {name}{step} find {expression} at={end:.6g}",
                f"meas tran {name}{step}_early find {expression} at={early:.6g}",
                f"if abs({name}{step} - {name}{step}_early) gt {bound:g}",
                "  let unsettled = unsettled + 1",
                "end",
            ]
    return lines + ["option method=trap trtol=7"]


def sweep_deck(title, header, netlist, cases, loads, done, includes=(), after=(), settled=True):
    """The slice through a list of (tag, state) cases, one after another in a settled transient.

    A DC sweep or an op of this slice falls back to gmin stepping at every point, about a thousand
    Newton iterations each. Held for HOLD instead, each case settles from the last one in a few
    time steps, and its end point is the DC solution. A deck with the line attached keeps the DC
    sweep (settled=False), because the line's fitted poles hold a transient to picosecond steps.
    loads connect the pads through vsense (padp to sense) to padn, and each case prints the current
    through vsense, the pad differential and the pad common mode. after holds control lines that
    run once the cases have printed.
    """
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        *(f".include {path}" for path in includes),
        *slice_front(Path(netlist).read_text(), code_sources=False),
        "",
        "* case index, and the code and plane sources that follow it",
        staircase(len(cases), HOLD) if settled else "Vcase case 0 0",
    ]
    for name, width in (("zq", 6), ("trim", 6), ("post", 4)):
        for bit in range(width):
            lines.append(table_source(f"{name}{bit}", f"{name}{bit}_source 0",
                                      [state["vdd"] * ((state[name] >> bit) & 1) for _, state in cases]))
    for plane in PLANES:
        lines += [table_source(plane, f"{plane}_source 0", [state["vdd"] * state[plane] for _, state in cases]),
                  f"R{plane} {plane}_source {plane} {SOURCE_DATA}",
                  table_source(f"{plane}n", f"{plane}n_source 0",
                               [state["vdd"] * (1 - state[plane]) for _, state in cases]),
                  f"R{plane}n {plane}n_source {plane}n {SOURCE_DATA}"]
    lines += [
        "",
        "Vsense padp sense 0",
        *(["Bpads pads_diff 0 v = v(padp) - v(padn)"] if settled else []),
        *loads,
        "",
        ".control",
        "set num_threads=1",
    ]
    if settled:
        # KLU under a DC sweep with the line attached stops on a time step too small, so only the
        # staircase takes it
        lines += ["op", "let start = i(vsense)", "set start = \"$&start\"", "option klu"]
        probes = [("current", "i(vsense)", SETTLED_A), ("pads", "v(pads_diff)", SETTLED_V),
                  ("high", "v(padp)", SETTLED_CM), ("low", "v(padn)", SETTLED_CM)]
        lines += [*settled_readings(len(cases), probes), "if unsettled = 0"]
        readings = lambda index: (f"current{index}", f"pads{index}", f"(high{index} + low{index}) / 2")
        failed = "$&unsettled readings did not settle within their hold"
    else:
        # a sweep of one case runs it twice, since ngspice makes a single point a scalar
        lines += [
            f"dc vcase 0 {max(len(cases) - 1, 1)} 1",
            "let current = i(vsense)",
            "let pads = v(padp) - v(padn)",
            "let common = (v(padp) + v(padn)) / 2",
            f"if length(current) = {max(len(cases), 2)}",
        ]
        readings = lambda index: (f"current[{index}]", f"pads[{index}]", f"common[{index}]")
        failed = "the sweep stopped early"
    if settled:
        lines += [f"  let moved = abs({readings(0)[0]} - $start)",
                  f"  if moved gt {START_BOUND_A:g}",
                  "    echo \"error: the first case left the default solver's operating point by $&moved A\"",
                  "  end"]
    for index, (tag, _) in enumerate(cases):
        for suffix, expression in zip(("i", "v", "cm"), readings(index)):
            lines += [f"  let value = {expression}", f"  echo \"{tag}_{suffix} = $&value\""]
    lines += ["else", f"  echo \"{failed}\"", "end"]
    if settled:
        lines.append("option sparse")
    lines += [*after, f"echo {done}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist, vdd):
    """Short-circuit current and output conductance of the slice for every case of dc_cases."""
    cases = dc_cases(vdd)
    loads = ["* differential load, a resistance for each case",
             table_source("load", "sense padn", [state["load"] for _, state in cases], "I", "v(sense, padn) / ")]
    return sweep_deck("dc: segment currents and termination of the slice at its pads", header, netlist, cases,
                      loads, "dc_done")


def dc_cases(vdd):
    """(tag, state) of every operating point; a post input high adds to the +3 level."""
    base = {"vdd": vdd, "zq": ZQ_MID, "trim": TRIM_MID, "post": 0, "msb": 1, "lsb": 1, "pm": 1, "pl": 1,
            "load": LOAD_OHMS[0]}
    cases = []
    for zq in ZQ_CODES:
        for index, load in enumerate(LOAD_OHMS):
            cases.append((f"zq{zq}_load{index}", {**base, "zq": zq, "load": load}))
    for level in range(4):
        cases.append((f"level{level}", {**base, "msb": level >> 1, "lsb": level & 1}))
    for trim in TRIM_CODES:
        if trim != TRIM_MID:
            cases.append((f"trim{trim}", {**base, "trim": trim}))
    for post in POST_CODES:
        if post:
            cases.append((f"post{post}_up", {**base, "post": post}))
            cases.append((f"post{post}_msbdown", {**base, "post": post, "pm": 0}))
    return cases


def channel_deck(header, netlist):
    return "\n".join([
        "line: DC resistance of package and stripline into the bench receiver",
        f".include {header}",
        f".include {ROOT / 'build/channel/channel.spice'}",
        "Vin inp inn 1",
        "Vbias inn 0 0.9",
        "xch inp inn rxp rxn channel",
        f"Rrx rxp rxn {RECEIVER}",
        "Rcm rxn 0 1e9",
        ".control",
        "set num_threads=1",
        "op",
        "let value = -1 / i(vin)",
        "echo \"input_ohm = $&value\"",
        "echo line_done",
        ".endc",
        ".end",
    ]) + "\n"


def step_source(name, node, high_before, high_after, vdd, at):
    """A plane as a DC source in series with a PWL step, so a final op can take the new state."""
    before = vdd if high_before else 0.0
    change = (vdd if high_after else 0.0) - before
    return [f"V{name}_dc {name}_mid 0 {before}",
            f"V{name}_step {name}_source {name}_mid pwl(0 0 {at - EDGE / 2:.4e} 0 {at + EDGE / 2:.4e} {change})",
            f"R{name} {name}_source {node} {SOURCE_DATA}"]


def step_deck(header, netlist, vdd, kind, zq, trim):
    """Transient of the slice with the line attached: the main or the post planes step once.

    It stays on the default solver: under KLU the transient's own operating point lay 0.09 to 0.45 V
    of pad difference away from the default solver's in most corners and samples.
    """
    before = {"msb": 0, "lsb": 0, "pm": 1, "pl": 1}
    after = dict(before)
    if kind == "main":
        post, stop = 0, STEP_AT + MAIN_WINDOW
        after.update(msb=1, lsb=1)
    elif kind == "post":
        post, stop = POST_STEP_CODE, STEP_AT + POST_WINDOW
        after.update(pm=0, pl=0)
    else:
        raise ValueError(f"unknown step {kind!r}")
    state = {"vdd": vdd, "zq": zq, "trim": trim, "post": post}
    lines = [
        f"step: {kind} segments of the slice step once, line and bench receiver attached",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'build/channel/channel.spice'}",
        *slice_front(Path(netlist).read_text()),
        "",
        "* planes",
    ]
    for plane in PLANES:
        lines += step_source(plane, plane, before[plane], after[plane], vdd, STEP_AT)
        lines += step_source(plane + "n", plane + "n", not before[plane], not after[plane], vdd, STEP_AT)
    lines += [
        "",
        "* package, stripline and bench receiver",
        "xch padp padn rxp rxn channel",
        f"Rrx rxp rxn {RECEIVER}",
        f"Crxp rxp vss {RECEIVER_C}",
        f"Crxn rxn vss {RECEIVER_C}",
        "",
        ".control",
        "set num_threads=1",
        *code_alters(state),
        "save v(padp) v(padn) v(rxp) v(rxn)",
        f"tran {TRAN_STEP:.3e} {stop:.4e} 0 {TRAN_MAX:.3e}",
        "wrdata step.txt v(padp) v(padn) v(rxp) v(rxn)",
        "destroy $curplot",
    ]
    for plane in PLANES:
        lines.append(f"alter v{plane}_dc dc = {vdd if after[plane] else 0}")
        lines.append(f"alter v{plane}n_dc dc = {0 if after[plane] else vdd}")
    lines += [
        "op",
        "let value = v(padp) - v(padn)",
        "echo \"final_pad = $&value\"",
        "let value = v(rxp) - v(rxn)",
        "echo \"final_rx = $&value\"",
        "echo step_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# comparators: a code each word clock, changed 0.5 ns after the rising edge that precedes
# its decision, and read 4 ns after the edge that decides it

WORD = 8e-9
CLOCK_EDGE = 100e-12
CODE_DELAY = 0.5e-9
READ_DELAY = 4e-9
ZQCAL_BENCH_OHM = 200.0


def word_edge(cycle):
    """Rising clock edge that decides the code of cycle (cycle 0 is decided at 8 ns)."""
    return WORD * (cycle + 1)


def clock_source(name, node, cycles):
    return (f"V{name} {name}_source 0 pulse(0 {{vdd}} {WORD - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.1e} "
            f"{CLOCK_EDGE:.1e} {WORD / 2 - CLOCK_EDGE:.4e} {WORD:.1e})\nR{name} {name}_source {node} 100")


def code_source(name, node, values, vdd):
    """A logic input that takes values[j] during cycle j, edges 100 ps, through 200 ohm."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            when = word_edge(cycle - 1) + CODE_DELAY
            points += [(when - CLOCK_EDGE / 2, values[cycle - 1]), (when + CLOCK_EDGE / 2, values[cycle])]
    text = " ".join(f"{t:.5e} {vdd if v else 0}" for t, v in points)
    return f"V{name} {name}_source 0 pwl({text})\nR{name} {name}_source {node} 200"


def zqcal_schedule():
    """(zq, test_lo, test_hi, over) of each cycle: every code, the over leg at 63, then each test leg at
    the far end code."""
    return [(code, 0, 0, 0) for code in range(64)] + [(63, 0, 0, 1), (63, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 0)]


def zqcal_deck(header, netlist, vdd):
    schedule = zqcal_schedule()
    lines = [
        "zqcal: replica against the bench resistor at every zq code, its over leg and its test legs",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en_source 0 {vdd}",
        "Ren en_source en 200",
        "",
        "* bench precision resistor behind the pad",
        f"Rbench rext_pad 0 {ZQCAL_BENCH_OHM}",
        instance(Path(netlist).read_text(), "xpad", "pad", {"pad": "rext_pad", "core": "rext"}),
        "",
        clock_source("clk", "clk", len(schedule)),
    ]
    for bit in range(6):
        lines.append(code_source(f"zq{bit}", f"zq{bit}", [(zq >> bit) & 1 for zq, _, _, _ in schedule], vdd))
    lines.append(code_source("testlo", "test_lo", [lo for _, lo, _, _ in schedule], vdd))
    lines.append(code_source("testhi", "test_hi", [hi for _, _, hi, _ in schedule], vdd))
    lines.append(code_source("over", "over", [over for _, _, _, over in schedule], vdd))
    lines += [
        instance(Path(netlist).read_text(), "xzqcal", "zqcal", {}),
        "* a flop input and its wire",
        "Cout out 0 10f",
        ".control",
        "set num_threads=1",
        "save v(out)",
        f"tran 20p {word_edge(len(schedule)) + 1e-9:.4e}",
        "wrdata zqcal.txt v(out)",
        "echo zqcal_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions(t, out, cycles, vdd):
    """Comparator output of each cycle, read 4 ns after its deciding edge and just before the next."""
    values = []
    for cycle in range(cycles):
        edge = word_edge(cycle)
        early = np.interp(edge + READ_DELAY, t, out)
        late = np.interp(edge + WORD - 0.3e-9, t, out)
        if (early > vdd / 2) != (late > vdd / 2) or min(abs(early - vdd / 2), abs(late - vdd / 2)) < 0.3 * vdd:
            raise BlockRunError(f"comparator output of cycle {cycle} is not a settled logic level "
                                f"({early:.3f} V, then {late:.3f} V)")
        values.append(int(early > vdd / 2))
    return values


def boundary(outputs, name):
    """First index where a 1...1 0...0 sequence turns to 0; a non-monotonic sequence fails."""
    first = next((i for i, out in enumerate(outputs) if out == 0), len(outputs))
    if any(outputs[first:]):
        raise BlockRunError(f"{name}: the comparator output is not monotonic over the codes: {outputs}")
    return first


def zqcal_parameters(t, out, vdd):
    """The replica runs half a step light, so code c reads 1 when c - 0.5 lies below the crossing x, and
    the first code that reads 0 (the boundary b) puts x between b - 1.5 and b - 0.5. Its middle, b - 1,
    is the code that the search keeps. Above 63 only the over leg's read at 63.5 tells 63 from beyond."""
    schedule = zqcal_schedule()
    outputs = decisions(t, out, len(schedule), vdd)
    first = boundary(outputs[:64], "zqcal")
    over = outputs[64]
    if over and first < 64:
        raise BlockRunError(f"zqcal: code 63 with the over leg reads 1, though code {first} reads 0 without it")
    return {
        "bench_ohm": ZQCAL_BENCH_OHM,
        "outputs": outputs[:64],
        "boundary": first,
        "crossing": first - 1 + over,
        "over_out": over,
        "test_lo_out": outputs[65],
        "test_hi_out": outputs[66],
    }


SENSOR_CODES = [256 - 171, 256, 256 + 171]
OFFSET_RANGE = 0.048
OFFSET_PASSES = 4


def sensor_bench(header, netlist, title):
    """The sensor between its bench sources: pads, word clock and code register."""
    text = Path(netlist).read_text()
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vhigh high 0 {vdd}",
        "Ren high en 200",
        "",
        "* pads from 50 ohm around 0.9 V, as the termination holds them",
        "Vpadp padp_source 0 dc 0.9 pwl(0 0.9 1 0.9)",
        "Vpadn padn_source 0 dc 0.9 pwl(0 0.9 1 0.9)",
        "Rpadp padp_source padp 50",
        "Rpadn padn_source padn 50",
        "",
        "* word clock from a flop: the first rising edge, at 1 ns, decides",
        f"Vclk clk_source 0 pulse(0 {{vdd}} 1n {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} 3.9n 8n)",
        "Rclk clk_source clk 100",
        "",
        "* the logic's code register, from one sweep voltage so that a DC sweep steps the code",
        "Vcode code_value 0 256.5",
    ]
    for bit in range(9):
        lines += [f"Bcode{bit} code{bit}_source 0 V = {{vdd}} * (floor(v(code_value) / {2 ** bit}) "
                  f"- 2 * floor(v(code_value) / {2 ** (bit + 1)}))",
                  f"Rcode{bit} code{bit}_source code{bit} 200"]
    lines += [
        instance(text, "xsensor", "sensor", {}),
        "* a flop input and its wire",
        "Cout out 0 10f",
    ]
    return lines


def sensor_deck(header, netlist, vdd):
    """Ladder at codes where the trim's levels sit, by a DC sweep, and the trip point at code 256.

    The trip point is a binary search of the pad differential with one decision a transient, so
    it carries the comparator's offset and the ladder's own error at code 256. Every operating
    point of this cell needs gmin stepping, which sets the cost, so the search and the sweep are
    kept short.
    """
    lines = sensor_bench(header, netlist, "sensor: ladder step and trip point at code 256, pads from the termination")
    lines += [
        ".control",
        "set num_threads=1",
        # plain Newton fails on this cell, so each operating point starts with gmin stepping
        "option noopiter",
        f"dc vcode {SENSOR_CODES[0] + 0.5} {SENSOR_CODES[-1] + 0.5} {SENSOR_CODES[1] - SENSOR_CODES[0]}",
        "let ladder = v(xsensor.refp) - v(xsensor.refn)",
        f"if length(ladder) = {len(SENSOR_CODES)}",
    ]
    for index, code in enumerate(SENSOR_CODES):
        lines += [f"  let value = ladder[{index}]", f"  echo \"ladder{code} = $&value\""]
    lines += [
        "end",
        "destroy $curplot",
        "alter vcode dc = 256.5",
        # every result stays in the const plot, since each transient's plot is destroyed after its read
        "setplot const",
        f"let low = {-OFFSET_RANGE}",
        f"let high = {OFFSET_RANGE}",
        "let ones = 0",
        "let zeros = 0",
        "let decision = vector(2) - 1",
        "let pass = 0",
        f"while pass < {OFFSET_PASSES}",
        "  let middle = (low + high) / 2",
        "  let plus = 0.9 + middle / 2",
        "  let minus = 0.9 - middle / 2",
        "  alter @vpadp[pwl] = [ 0 $&plus 1 $&plus ]",
        "  alter @vpadn[pwl] = [ 0 $&minus 1 $&minus ]",
        # a 50 ps limit is enough: the decision reads the held output 3 ns after the edge
        "  tran 50p 4n",
        "  let decision[0] = v(out)[length(v(out)) - 1]",
        "  destroy $curplot",
        "  setplot const",
        f"  if decision[0] > {vdd / 2}",
        "    let high = middle",
        "    let ones = ones + 1",
        "  else",
        "    let low = middle",
        "    let zeros = zeros + 1",
        "  end",
        "  let decision[0] = -1",
        "  let pass = pass + 1",
        "end",
        "let trip = (low + high) / 2",
        "echo \"trip = $&trip\"",
        "echo \"ones = $&ones\"",
        "echo \"zeros = $&zeros\"",
        "echo sensor_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sensor_parameters(found):
    """Ladder step by a straight line through the readings, and the trip point at code 256."""
    codes = np.array(SENSOR_CODES, dtype=float)
    ladder = np.array([need(found, f"ladder{code}") for code in SENSOR_CODES])
    if np.any(np.diff(ladder) <= 0):
        raise BlockRunError(f"the ladder does not rise with the code: {ladder.tolist()}")
    step, zero = np.polyfit(codes - 256, ladder, 1)
    residual = ladder - (step * (codes - 256) + zero)
    # a search that never decided both ways found no trip point inside its range
    if need(found, "ones") < 1 or need(found, "zeros") < 1:
        raise BlockRunError(f"the trip point at code 256 lies outside +-{OFFSET_RANGE * 1e3:.0f} mV")
    return {
        "step_v": float(step),
        "offset_v": need(found, "trip"),
        "ladder_zero_v": float(zero),
        "ladder_codes": SENSOR_CODES,
        "ladder_v": ladder.tolist(),
        "ladder_residual_max_v": float(np.max(np.abs(residual))),
        "trip_resolution_v": 2 * OFFSET_RANGE / 2 ** OFFSET_PASSES,
    }


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise BlockRunError(f"{path}: expected {2 * count} columns of wrdata output, found shape {data.shape}")
    return data[:, 0], data[:, 1]


# runs and readings

def run_deck(folder, name, text, done):
    """Run one deck in its folder; its log text and the CPU seconds of its own ngspice process."""
    log, usage = run_deck_usage(folder, name, text, done)
    return log, usage.ru_utime + usage.ru_stime


def run_deck_usage(folder, name, text, done):
    """Run one deck in its folder; its log text and the resource usage of its own ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's models need the BSIM nf convention that its spinit sets
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this process's own usage, which the children's totals can't while decks run side by side
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    broken = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
              or "Timestep too small" in line or "Unable to open" in line or "no such vector" in line]
    if process.returncode != 0 or broken or done not in text:
        raise BlockRunError(f"ngspice failed on {deck} (exit {process.returncode}): {' | '.join(broken[:3])}")
    return text, usage


def nodesets(path, skip=()):
    """.nodeset lines for every node voltage of an ngspice 'print all' listing.

    Branch currents and device-internal nodes (names with #) are left out, and so are the nodes
    named in skip.
    """
    lines = []
    for row in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([^\s=#]+)\s*=\s*([-+0-9.eE]+)\s*", row)
        if match:
            if match.group(1) not in skip:
                lines.append(f".nodeset v({match.group(1)})={float(match.group(2)):.9g}")
        elif row.strip() and "#" not in row:
            raise ValueError(f"{path}: cannot read the operating point line {row!r}")
    if not lines:
        raise ValueError(f"{path} holds no node voltage")
    return "\n".join(lines) + "\n"


def source_only_nodes(text):
    """Top-level nodes of a deck that only voltage sources touch, as between two sources in series
    or on a behavioural source read by others. KLU has no diagonal entry there for a .nodeset and
    stops with "out of memory"."""
    joined = re.sub(r"\n\+", " ", text.split("\n.control")[0])
    touched, sourced = set(), set()
    for line in joined.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word and "(" not in word]
        if words[0][0] in "VvBb":
            sourced.update(nodes[:2])
        else:
            touched.update(nodes)
    return sourced - touched - {"0"}


def run_from_op(folder, name, text, done):
    """Run a deck whose transient takes KLU, from every node of the default solver's operating point.

    On its own KLU found another operating point for the step deck at ss (the pads 0.16 V apart from
    the default solver's), as it did for the lane at ff. So a first run takes the deck's control
    lines up to its first op, with the default solver, and lists the point; the deck then runs with
    a .nodeset of every node of it. Its log text and the CPU seconds of both runs.
    """
    folder = Path(folder)
    lines = text.splitlines()
    try:
        control = lines.index(".control")
        first_op = lines.index("op", control)
    except ValueError:
        raise BlockRunError(f"{name}: the deck has no op in its control section") from None
    listing = f"{name}_op.txt"
    point = lines[:first_op + 1] + [f"print all > {listing}", f"echo {name}_op_done", ".endc", ".end"]
    _, cpu_point = run_deck(folder, f"{name}_op", "\n".join(point) + "\n", f"{name}_op_done")
    nodeset = folder / f"{name}_nodeset.spice"
    nodeset.write_text(nodesets(folder / listing, source_only_nodes(text)))
    lines.insert(control, f".include {nodeset.resolve()}")
    log, cpu = run_deck(folder, name, "\n".join(lines) + "\n", done)
    return log, cpu_point + cpu


def figures(text):
    """name = number lines of an ngspice log."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def need(found, name):
    if name not in found or not np.isfinite(found[name]):
        raise BlockRunError(f"the block run printed no {name}")
    return found[name]


def read_step(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise BlockRunError(f"{path}: expected 8 columns of wrdata output, found shape {data.shape}")
    t = data[:, 0]
    return t, data[:, 1] - data[:, 3], data[:, 5] - data[:, 7]


def resample(t, v, start, stop, step):
    """v on a uniform grid from start to stop; a repeated time point keeps its last value."""
    keep = np.concatenate((np.diff(t) > 0, [True]))
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    return np.interp(grid, t[keep], v[keep])


# fits

def fit_legs(codes, values, width):
    """Base value and one weight a bit from the readings at code 0 and at each single bit."""
    table = dict(zip(codes, values))
    missing = [code for code in [0] + [1 << bit for bit in range(width)] if code not in table]
    if missing:
        raise BlockRunError(f"leg fit lacks codes {missing}")
    base = table[0]
    legs = [table[1 << bit] - base for bit in range(width)]
    return base, legs


def leg_value(base, legs, code):
    return base + sum(weight for bit, weight in enumerate(legs) if (code >> bit) & 1)


def dc_parameters(found):
    """Currents and conductance from the DC readings; every current is the short-circuit current."""
    conductance, short = [], []
    for zq in ZQ_CODES:
        currents = [need(found, f"zq{zq}_load{index}_i") for index in range(2)]
        volts = [need(found, f"zq{zq}_load{index}_v") for index in range(2)]
        if abs(volts[1] - volts[0]) < 1e-3:
            raise BlockRunError(f"zq {zq}: the two loads gave the same pad voltage")
        g = (currents[0] - currents[1]) / (volts[1] - volts[0])
        conductance.append(g)
        short.append(currents[0] + g * volts[0])
    g_base, g_legs = fit_legs(ZQ_CODES, conductance, 6)
    g_full = leg_value(g_base, g_legs, 63)
    if min(conductance) <= 0:
        raise BlockRunError(f"a termination conductance is not positive: {conductance}")

    levels = [need(found, f"level{level}_i") for level in range(4)]
    if not levels[0] < levels[1] < levels[2] < levels[3]:
        raise BlockRunError(f"level currents are not in order: {levels}")
    msb = (levels[3] + levels[2] - levels[1] - levels[0]) / 4
    lsb = (levels[3] - levels[2] + levels[1] - levels[0]) / 4
    offset = sum(levels) / 4

    # trim and post move one segment, so the rest of the +3 short-circuit current is known
    lsb_trim = [need(found, f"trim{trim}_i") - levels[3] + lsb if trim != TRIM_MID else lsb for trim in TRIM_CODES]
    trim_base, trim_legs = fit_legs(TRIM_CODES, lsb_trim, 6)

    post_msb, post_lsb = [], []
    for post in POST_CODES:
        if not post:
            post_msb.append(0.0)
            post_lsb.append(0.0)
            continue
        up = need(found, f"post{post}_up_i")
        post_msb.append((up - need(found, f"post{post}_msbdown_i")) / 2)
        post_lsb.append(up - levels[3] - post_msb[-1])

    zq_index = ZQ_CODES.index(ZQ_MID)
    return {
        "zq_codes": ZQ_CODES,
        "conductance_s": conductance,
        "conductance_base_s": g_base,
        "conductance_legs_s": g_legs,
        "conductance_fit_error_63": (g_full - conductance[ZQ_CODES.index(63)]) / conductance[ZQ_CODES.index(63)],
        "short_level3_a": short,
        "current_scale_zq": [value / short[zq_index] for value in short],
        "level_currents_a": levels,
        "msb_a": msb,
        "lsb_a": lsb,
        "offset_a": offset,
        "trim_codes": TRIM_CODES,
        "lsb_trim_a": lsb_trim,
        "lsb_trim_base_a": trim_base,
        "lsb_trim_legs_a": trim_legs,
        "lsb_trim_fit_error_63": (leg_value(trim_base, trim_legs, 63) - lsb_trim[-1]) / lsb_trim[-1],
        "post_codes": POST_CODES,
        "post_msb_a": post_msb,
        "post_lsb_a": post_lsb,
        "zq_reference": ZQ_MID,
        "trim_reference": TRIM_MID,
    }


def nominal_zq(dc):
    """zq code whose half, tails included, lies nearest 50 ohm."""
    base, legs = dc["conductance_base_s"], dc["conductance_legs_s"]
    errors = [abs(1 / leg_value(base, legs, code) - 100.0) for code in range(64)]
    return int(np.argmin(errors))


def step_parameters(t, pad, rx, found, kind, grid_step):
    start = STEP_AT - 2 * UI
    window = MAIN_WINDOW if kind == "main" else POST_WINDOW
    before_pad, before_rx = pad[0], rx[0]
    final_pad, final_rx = need(found, "final_pad"), need(found, "final_rx")
    if abs(final_rx - before_rx) < 1e-3:
        raise BlockRunError(f"the {kind} step moved the receiver by less than 1 mV")
    pad_grid = resample(t, pad, start, STEP_AT + window, grid_step)
    rx_grid = resample(t, rx, start, STEP_AT + window, grid_step)
    return {
        "t0_s": start - STEP_AT,
        "dt_s": grid_step,
        "pad_v": (pad_grid - before_pad).tolist(),
        "rx_v": (rx_grid - before_rx).tolist(),
        "pad_final_v": final_pad - before_pad,
        "rx_final_v": final_rx - before_rx,
    }


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    if not match:
        raise BlockRunError(f"{header} sets no vdd")
    return float(match.group(1))


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(folder, header, netlist, corner=None, receiver=True):
    """Run the block decks of one corner in folder and return the link model's parameters.

    Training reads the currents, the termination, the pad step, the ladder and zqcal, so
    receiver=False leaves out the post-cursor step, which only the waveforms at the receiver use.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist, ROOT / "build/channel/channel.spice"):
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
    vdd = header_vdd(header)
    temp = re.search(r"^\.temp\s+(-?[0-9.]+)", header.read_text(), re.M)
    cells = netlist.read_text()
    comparators = [cell for cell in ("zqcal", "sensor") if re.search(rf"^\.subckt\s+{cell}\s", cells, re.M | re.I)]

    def step_run(kind, zq):
        sub = folder / f"step_{kind}"
        sub.mkdir(exist_ok=True)
        text, cpu = run_deck(sub, "step", step_deck(header, netlist, vdd, kind, zq, TRIM_MID), "step_done")
        t, pad, rx = read_step(sub / "step.txt")
        found = step_parameters(t, pad, rx, figures(text), kind, UI / 32)
        found.update(zq=zq, trim=TRIM_MID, post=0 if kind == "main" else POST_STEP_CODE)
        return found, cpu

    def comparator_run(cell):
        sub = folder / cell
        sub.mkdir(exist_ok=True)
        if cell == "zqcal":
            text, cpu = run_deck(sub, cell, zqcal_deck(header, netlist, vdd), "zqcal_done")
            t, out = read_columns(sub / "zqcal.txt", 1)
            return zqcal_parameters(t, out, vdd), cpu
        text, cpu = run_deck(sub, cell, sensor_deck(header, netlist, vdd), "sensor_done")
        return sensor_parameters(figures(text)), cpu

    # The decks are independent ngspice runs, one thread each, except the steps, which need the
    # ZQ code that the DC sweep finds.
    cpu = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        slow = {cell: pool.submit(comparator_run, cell) for cell in comparators}
        line = pool.submit(run_deck, folder, "line", channel_deck(header, netlist), "line_done")
        text, cpu["dc"] = run_from_op(folder, "dc", dc_deck(header, netlist, vdd), "dc_done")
        dc = dc_parameters(figures(text))
        zq = nominal_zq(dc)
        runs = {kind: pool.submit(step_run, kind, zq) for kind in (("main", "post") if receiver else ("main",))}
        text, cpu["line"] = line.result()
        line_input = need(figures(text), "input_ohm")
        steps = {}
        for kind, job in runs.items():
            steps[kind], cpu[f"step_{kind}"] = job.result()
        comparators = dict.fromkeys(("zqcal", "sensor"))
        for cell, job in slow.items():
            comparators[cell], cpu[cell] = job.result()

    params = {
        "format": FORMAT,
        "corner": {"name": corner or os.environ.get("SIGNOFF_CORNER", "unknown"), "vdd": vdd,
                   "temp": float(temp.group(1)) if temp else None},
        "ui_s": UI,
        "receiver_ohm": RECEIVER,
        "line_input_ohm": line_input,
        "dc": dc,
        "steps": steps,
        "zqcal": comparators["zqcal"],
        "sensor": comparators["sensor"],
        "cpu_s": cpu,
    }
    (folder / "params.json").write_text(json.dumps(params))
    return params
