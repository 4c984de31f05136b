"""The board team's IBIS-AMI model against the transistor lane: reader, behavioural buffer and eye.

We read one column of the .ibs against its own voltage references, solve the switching
coefficients of each edge from its waveforms with C_comp, and drive package, stripline and bench
receiver in ngspice with a behavioural buffer on each pad. The pulse of one UI at post code 0
passes through AMI_Init, and the PAM4 eye of the lane's pattern is built from it by superposition.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import blocks, measure

ROOT = Path(__file__).resolve().parent.parent
IBS = ROOT / "ibis" / "nanpam4.ibs"
BUILT_LIBRARIES = ROOT / "build" / "ami"
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
COLUMN_INDEX = {"typ": 0, "min": 1, "max": 2}

SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")

# keywords that close a [Model]
MODEL_ENDS = {"model", "component", "end", "model selector", "submodel", "define package model",
              "interconnect model set", "external model", "external circuit", "test data", "test load"}
WAVEFORM_PARAMETERS = {"r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max", "c_fixture",
                       "l_fixture", "r_dut", "l_dut", "c_dut"}
OUTPUT_TYPES = {"output", "i/o", "3-state"}

SAMPLES_PER_UI = 64
PULSE_START = 1e-9
PULSE_WINDOW = 60e-9        # the lane's step is within 0.2% of its final level by then
PULSE_SETTLED = 0.01
TRAN_STEP = 1e-12
TRAN_MAX = 2e-12
EDGE_JOIN = 1e-12           # where one edge's coefficients hand over to the next


class IbisError(ValueError):
    pass


@dataclass
class Table:
    """I-V table against absolute pin voltage, current positive into the pin."""
    voltage: np.ndarray
    current: np.ndarray


@dataclass
class Waveform:
    time: np.ndarray
    voltage: np.ndarray
    r_fixture: float
    v_fixture: float
    c_fixture: float = 0.0


@dataclass
class Buffer:
    """One column of one [Model], with the component's pins and package."""
    path: Path
    column: str
    model: str
    pins: tuple
    c_comp: float
    references: dict
    temperature: float
    pullup: Table
    pulldown: Table
    gnd_clamp: Table
    power_clamp: Table
    ramp: dict
    rising: list
    falling: list
    package: dict
    algorithmic: dict = field(default_factory=dict)


# reading

def number(token, where):
    """A value with an optional scale letter and unit (1.2pF, 50ohm); None for NA."""
    if token.upper() == "NA":
        return None
    match = NUMBER.fullmatch(token)
    if not match:
        raise IbisError(f"{where}: {token!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE.get(suffix[:1], 1.0) if suffix else value


def _keyword(name):
    return " ".join(name.replace("_", " ").lower().split())


def sections(text, path):
    """(keyword, argument, [(line number, line)], line number) for each bracketed keyword."""
    comment = "|"
    found = []
    for number_, raw in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*\[([^\]]+)\]\s*(.*)", raw)
        if match and _keyword(match.group(1)) == "comment char":
            comment = match.group(2).strip()[:1] or comment
            continue
        line = raw.split(comment, 1)[0].strip()
        if not line:
            continue
        match = re.match(r"\[([^\]]+)\]\s*(.*)", line)
        if match:
            found.append((_keyword(match.group(1)), match.group(2).strip(), [], number_))
        elif found:
            found[-1][2].append((number_, line))
        else:
            raise IbisError(f"{path}:{number_}: text before the first keyword")
    return found


def _only(entries, name, path, scope):
    matches = [entry for entry in entries if entry[0] == name]
    if not matches:
        raise IbisError(f"{path}: [{name}] is missing from {scope}")
    if len(matches) > 1:
        raise IbisError(f"{path}:{matches[1][3]}: [{name}] appears twice in {scope}")
    return matches[0]


def _optional(entries, name, path, scope):
    matches = [entry for entry in entries if entry[0] == name]
    if len(matches) > 1:
        raise IbisError(f"{path}:{matches[1][3]}: [{name}] appears twice in {scope}")
    return matches[0] if matches else None


def _triple(tokens, where, allow_na=False):
    """typ, min and max; NA in min or max stands for typ only where allow_na is set."""
    if len(tokens) != 3:
        raise IbisError(f"{where}: expected typ, min and max, found {len(tokens)} values")
    values = [number(token, where) for token in tokens]
    if values[0] is None:
        raise IbisError(f"{where}: the typ value is NA")
    if any(value is None for value in values) and not allow_na:
        raise IbisError(f"{where}: a min or max value is NA")
    return [values[0] if value is None else value for value in values]


def _rows(entry, path, width):
    """Numeric table rows of a keyword, each of width values."""
    rows = []
    for line_number, line in entry[2]:
        tokens = line.split()
        if len(tokens) != width:
            raise IbisError(f"{path}:{line_number}: [{entry[0]}] row has {len(tokens)} values, {width} expected")
        rows.append([number(token, f"{path}:{line_number}") for token in tokens])
    if len(rows) < 2:
        raise IbisError(f"{path}:{entry[3]}: [{entry[0]}] holds fewer than two rows")
    return rows


def _column(rows, entry, path, column):
    index = 1 + COLUMN_INDEX[column]
    if any(row[0] is None for row in rows):
        raise IbisError(f"{path}:{entry[3]}: [{entry[0]}] has NA in its first column")
    if any(row[index] is None for row in rows):
        raise IbisError(f"{path}:{entry[3]}: [{entry[0]}] has NA in its {column} column")
    return np.array([row[0] for row in rows]), np.array([row[index] for row in rows])


def _iv(entry, path, column, reference, relative_to_rail):
    """An I-V table on absolute pin voltage; rail tables hold reference minus pin voltage."""
    x, current = _column(_rows(entry, path, 4), entry, path, column)
    voltage = reference - x if relative_to_rail else reference + x
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if np.any(np.diff(voltage) <= 0):
        raise IbisError(f"{path}:{entry[3]}: [{entry[0]}] repeats a voltage")
    return Table(voltage, current)


def _waveform(entry, path, column):
    parameters = {}
    table = []
    for line_number, line in entry[2]:
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if match:
            name = match.group(1).lower()
            if name not in WAVEFORM_PARAMETERS:
                raise IbisError(f"{path}:{line_number}: unknown waveform parameter {match.group(1)}")
            parameters[name] = number(match.group(2), f"{path}:{line_number}")
        else:
            table.append((line_number, line))
    where = f"{path}:{entry[3]}: [{entry[0]}]"
    for name in ("r_fixture", "v_fixture"):
        if parameters.get(name) is None:
            raise IbisError(f"{where} has no {name.upper()}")
    for name in ("l_fixture", "r_dut", "l_dut", "c_dut"):
        if parameters.get(name):
            raise IbisError(f"{where} sets {name.upper()}, which the behavioural buffer does not model")
    if parameters["r_fixture"] <= 0:
        raise IbisError(f"{where}: R_fixture must be positive")
    # V_fixture_min and _max default to V_fixture, as the format has it
    v_fixture = parameters.get(f"v_fixture_{column}") if column != "typ" else None
    time, voltage = _column(_rows((entry[0], entry[1], table, entry[3]), path, 4), entry, path, column)
    if np.any(np.diff(time) <= 0) or time[0] < 0:
        raise IbisError(f"{where}: time must start at or after 0 and rise")
    return Waveform(time, voltage, parameters["r_fixture"],
                    parameters["v_fixture"] if v_fixture is None else v_fixture,
                    parameters.get("c_fixture") or 0.0)


def _subparameters(lines, path):
    found = {}
    for line_number, line in lines:
        match = re.fullmatch(r"(\S+)\s*=?\s*(.*)", line)
        found[match.group(1).lower()] = (match.group(2).split(), line_number)
    return found


def read(path, corner=None, column=None):
    """The buffer of the differential pair's [Model] in one column (typ, min or max, or by corner)."""
    path = Path(path)
    if column is None:
        if corner not in COLUMNS:
            raise IbisError(f"corner {corner!r} is none of {', '.join(COLUMNS)}")
        column = COLUMNS[corner]
    if column not in COLUMN_INDEX:
        raise IbisError(f"column {column!r} is none of typ, min, max")
    if not path.is_file():
        raise IbisError(f"{path}: the IBIS file is missing")
    entries = sections(path.read_text(errors="replace"), path)
    names = [entry[0] for entry in entries]
    if "ibis ver" not in names:
        raise IbisError(f"{path}: [IBIS Ver] is missing, so this is no IBIS file")

    # component, pins and package
    component = _only(entries, "component", path, "the file")
    start = entries.index(component)
    stop = next((i for i in range(start + 1, len(entries)) if entries[i][0] in ("model", "component", "end")),
                len(entries))
    scope = entries[start:stop]
    _only(scope, "manufacturer", path, "[Component]")
    package = {}
    for line_number, line in _only(scope, "package", path, "[Component]")[2]:
        tokens = line.split()
        package[tokens[0].lower()] = _triple(tokens[1:], f"{path}:{line_number}", allow_na=True)[COLUMN_INDEX[column]]
    for name in ("r_pkg", "l_pkg", "c_pkg"):
        if name not in package:
            raise IbisError(f"{path}: [Package] has no {name.upper()}")
    pins = {}
    for line_number, line in _only(scope, "pin", path, "[Component]")[2]:
        tokens = line.split()
        if len(tokens) < 3:
            raise IbisError(f"{path}:{line_number}: a [Pin] row needs pin, signal and model")
        pins[tokens[0]] = (tokens[1], tokens[2])
    diff = _only(scope, "diff pin", path, "[Component]")[2]
    if len(diff) != 1:
        raise IbisError(f"{path}: [Diff Pin] must hold exactly one pair, found {len(diff)}")
    line_number, line = diff[0]
    pair = line.split()[:2]
    if len(pair) != 2 or any(pin not in pins for pin in pair):
        raise IbisError(f"{path}:{line_number}: the [Diff Pin] pair {pair} is not in [Pin]")
    models = {pins[pin][1] for pin in pair}
    if len(models) != 1:
        raise IbisError(f"{path}:{line_number}: the pair's pins use different models {sorted(models)}")
    model_name = models.pop()

    # model
    matches = [i for i, entry in enumerate(entries) if entry[0] == "model" and entry[1].split()[:1] == [model_name]]
    if len(matches) != 1:
        raise IbisError(f"{path}: [Model] {model_name} is defined {len(matches)} times")
    start = matches[0]
    stop = next((i for i in range(start + 1, len(entries)) if entries[i][0] in MODEL_ENDS), len(entries))
    scope = entries[start + 1:stop]
    where = f"[Model] {model_name}"
    subparameters = _subparameters(entries[start][2], path)
    model_type = subparameters.get("model_type", ([], 0))[0]
    if not model_type or model_type[0].lower() not in OUTPUT_TYPES:
        raise IbisError(f"{path}: {where} is no output (Model_type {' '.join(model_type) or 'missing'})")
    if "c_comp" not in subparameters:
        raise IbisError(f"{path}: {where} has no C_comp")
    tokens, line_number = subparameters["c_comp"]
    c_comp = _triple(tokens, f"{path}:{line_number}")[COLUMN_INDEX[column]]

    def triple(name):
        entry = _optional(scope, name, path, where)
        if entry is None:
            return None
        return _triple(entry[1].split(), f"{path}:{entry[3]}: [{entry[0]}]")[COLUMN_INDEX[column]]

    # each column against its own references: a min column written at 1.71 V is read at 1.71 V
    supply = triple("voltage range")
    references = {
        "pullup": triple("pullup reference"),
        "pulldown": triple("pulldown reference"),
        "power clamp": triple("power clamp reference"),
        "gnd clamp": triple("gnd clamp reference"),
    }
    for name, default in (("pullup", supply), ("power clamp", supply), ("pulldown", 0.0), ("gnd clamp", 0.0)):
        if references[name] is None:
            references[name] = default
        if references[name] is None:
            raise IbisError(f"{path}: {where} has neither [Voltage Range] nor [{name} reference]")
    temperature = triple("temperature range")
    if temperature is None:
        raise IbisError(f"{path}: [temperature range] is missing from {where}")

    tables = {}
    for name, relative in (("pullup", True), ("power clamp", True), ("pulldown", False), ("gnd clamp", False)):
        tables[name] = _iv(_only(scope, name, path, where), path, column, references[name], relative)

    ramp = {"r_load": 50.0}
    entry = _only(scope, "ramp", path, where)
    for line_number, line in entry[2]:
        tokens = re.sub(r"\s*=\s*", " ", line).split()
        name = tokens[0].lower()
        if name == "r_load" and len(tokens) == 2:
            ramp["r_load"] = number(tokens[1], f"{path}:{line_number}")
        elif name in ("dv/dt_r", "dv/dt_f") and len(tokens) == 4:
            fraction = tokens[1 + COLUMN_INDEX[column]]
            parts = [number(part, f"{path}:{line_number}") for part in fraction.split("/")]
            if len(parts) != 2 or None in parts or parts[1] <= 0:
                raise IbisError(f"{path}:{line_number}: {fraction!r} is no dV/dt fraction")
            ramp["rise" if name == "dv/dt_r" else "fall"] = tuple(parts)
        else:
            raise IbisError(f"{path}:{line_number}: cannot read the [Ramp] line {line!r}")
    if "rise" not in ramp or "fall" not in ramp or not ramp["r_load"] or ramp["r_load"] <= 0:
        raise IbisError(f"{path}:{entry[3]}: [Ramp] needs dV/dt_r, dV/dt_f and a positive R_load")

    waveforms = {}
    for name in ("rising waveform", "falling waveform"):
        waveforms[name] = [_waveform(entry, path, column) for entry in scope if entry[0] == name]
        if not waveforms[name]:
            raise IbisError(f"{path}: [{name}] is missing from {where}")

    algorithmic = {}
    entry = _optional(scope, "algorithmic model", path, where)
    if entry is not None:
        for line_number, line in entry[2]:
            tokens = line.split()
            if tokens[0].lower() == "executable":
                if len(tokens) != 4:
                    raise IbisError(f"{path}:{line_number}: Executable needs platform, library and .ami file")
                algorithmic[tokens[1]] = (path.parent / tokens[2], path.parent / tokens[3])

    return Buffer(path=path, column=column, model=model_name, pins=tuple(pins[pin][0] for pin in pair),
                  c_comp=c_comp, references=references, temperature=temperature,
                  pullup=tables["pullup"], pulldown=tables["pulldown"], gnd_clamp=tables["gnd clamp"],
                  power_clamp=tables["power clamp"], ramp=ramp, rising=waveforms["rising waveform"],
                  falling=waveforms["falling waveform"], package=package, algorithmic=algorithmic)


def executable(buffer):
    """(library, .ami file) of the Linux 64-bit entry of [Algorithmic Model]."""
    linux = [files for platform, files in buffer.algorithmic.items()
             if platform.lower().startswith("linux") and "64" in platform]
    if not buffer.algorithmic:
        raise IbisError(f"{buffer.path}: [Model] {buffer.model} has no [Algorithmic Model]")
    if len(linux) != 1:
        raise IbisError(f"{buffer.path}: [Algorithmic Model] names {len(linux)} Linux 64-bit executables, one expected")
    return linux[0]


# switching coefficients

def current(table, voltage):
    """Table current at pin voltages, extended linearly beyond its ends."""
    v, i = table.voltage, table.current
    inside = np.interp(voltage, v, i)
    low = i[0] + (voltage - v[0]) * (i[1] - i[0]) / (v[1] - v[0])
    high = i[-1] + (voltage - v[-1]) * (i[-1] - i[-2]) / (v[-1] - v[-2])
    return np.where(voltage < v[0], low, np.where(voltage > v[-1], high, inside))


def _switched_current(buffer, waveform, time):
    """What the pull-up and pull-down must carry into the pin for a waveform in its fixture.

    The fixture drives (V_fixture - V) / R_fixture into the pin, less what C_fixture takes, and
    the clamps and C_comp take their share first, so the pad capacitance counts once.
    """
    voltage = np.interp(time, waveform.time, waveform.voltage)
    slope = np.interp(time, waveform.time, np.gradient(waveform.voltage, waveform.time))
    fixture = (waveform.v_fixture - voltage) / waveform.r_fixture - waveform.c_fixture * slope
    clamps = current(buffer.gnd_clamp, voltage) + current(buffer.power_clamp, voltage)
    return voltage, fixture - clamps - buffer.c_comp * slope


def coefficients(buffer, edge, condition_limit=100.0):
    """(time, Ku, Kd) of one edge ("rising" or "falling") from its waveforms.

    Two waveforms in different fixtures give two equations at each time. With one waveform the
    second equation is Ku + Kd = 1, since one fixture cannot tell the two apart.
    """
    waveforms = {"rising": buffer.rising, "falling": buffer.falling}.get(edge)
    if waveforms is None:
        raise IbisError(f"edge {edge!r} is neither rising nor falling")
    time = waveforms[0].time
    rows, targets = [], []
    for waveform in waveforms:
        voltage, switched = _switched_current(buffer, waveform, time)
        rows.append(np.stack([current(buffer.pullup, voltage), current(buffer.pulldown, voltage)], axis=-1))
        targets.append(switched)
    if len(waveforms) == 1:
        rows.append(np.ones((time.size, 2)))
        targets.append(np.ones(time.size))
    matrix = np.stack(rows, axis=1)
    target = np.stack(targets, axis=1)
    # each equation scaled to unit length, so that amperes and the unitless sum weigh alike
    length = np.maximum(np.linalg.norm(matrix, axis=2), 1e-300)
    matrix, target = matrix / length[:, :, None], target / length
    condition = np.linalg.cond(matrix)
    if np.max(condition) > condition_limit:
        worst = int(np.argmax(condition))
        raise IbisError(f"the {edge} waveforms do not separate Ku from Kd (condition {condition[worst]:.3g} "
                        f"at {time[worst] * 1e12:.1f} ps): their fixtures load the pad alike")
    solution = np.array([np.linalg.lstsq(m, b, rcond=None)[0] for m, b in zip(matrix, target)])
    return time, solution[:, 0], solution[:, 1]


# deck

def _pwl_expression(table, node):
    """A B-source pwl() of the table's current at v(node), extended one volt past each end."""
    v = np.concatenate(([table.voltage[0] - 1.0], table.voltage, [table.voltage[-1] + 1.0]))
    i = current(table, v)
    pairs = [f"{x:.6g},{y:.6g}" for x, y in zip(v, i)]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"pwl(v({node}),\n+ " + ",\n+ ".join(rows) + ")"


def buffer_subckt(buffer):
    """The buffer on one pad: switched pull-up and pull-down, clamps and C_comp."""
    return "\n".join([
        f"* {buffer.model}, {buffer.column} column of {buffer.path.name}",
        ".subckt ibis_buffer pad ku kd",
        f"bpullup pad 0 i = v(ku) * {_pwl_expression(buffer.pullup, 'pad')}",
        f"bpulldown pad 0 i = v(kd) * {_pwl_expression(buffer.pulldown, 'pad')}",
        f"bgndclamp pad 0 i = {_pwl_expression(buffer.gnd_clamp, 'pad')}",
        f"bpowerclamp pad 0 i = {_pwl_expression(buffer.power_clamp, 'pad')}",
        f"ccomp pad 0 {buffer.c_comp:.6g}",
        ".ends ibis_buffer",
    ])


def pwl_source(name, node, points):
    pairs = [f"{t:.6e} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def schedule(solved, edges):
    """Ku and Kd points of a pad whose edges ("rising" or "falling") start at the given times.

    Before the first edge the pad holds where the opposite edge ends. Each edge's table runs
    EDGE_JOIN after its start, until the next edge starts from wherever it got to.
    """
    first = "falling" if edges[0][0] == "rising" else "rising"
    _, ku, kd = solved[first]
    points = [(0.0, ku[-1], kd[-1])]
    for k, (edge, at) in enumerate(edges):
        time, ku, kd = solved[edge]
        end = edges[k + 1][1] if k + 1 < len(edges) else np.inf
        if at < points[-1][0] or end <= at + EDGE_JOIN:
            raise IbisError("each edge must start after the one before it")
        if at > points[-1][0]:
            points.append((at, points[-1][1], points[-1][2]))
        shifted = at + EDGE_JOIN + time
        inside = shifted < end
        points += zip(shifted[inside], ku[inside], kd[inside])
        if np.isfinite(end):
            into = end - at - EDGE_JOIN
            points.append((end, float(np.interp(into, time, ku)), float(np.interp(into, time, kd))))
    return [(t, u) for t, u, _ in points], [(t, d) for t, _, d in points]


def replay_deck(buffer, solved):
    """Each waveform of the file from its own edge's coefficients, into its own fixture."""
    lines = ["* IBIS buffer replaying its waveforms into their fixtures", buffer_subckt(buffer), ""]
    nodes, stop, step = [], 0.0, np.inf
    for edge, waveforms in (("rising", buffer.rising), ("falling", buffer.falling)):
        time, ku, kd = solved[edge]
        for k, waveform in enumerate(waveforms):
            pad = f"{edge}{k}"
            lines += [
                pwl_source(f"vku{pad}", f"ku{pad}", zip(time, ku)),
                pwl_source(f"vkd{pad}", f"kd{pad}", zip(time, kd)),
                f"x{pad} {pad} ku{pad} kd{pad} ibis_buffer",
                f"rfixture{pad} {pad} fixture{pad} {waveform.r_fixture:.6g}",
                f"vfixture{pad} fixture{pad} 0 {waveform.v_fixture:.6g}",
            ]
            if waveform.c_fixture:
                lines.append(f"cfixture{pad} {pad} 0 {waveform.c_fixture:.6g}")
            nodes.append(pad)
            stop = max(stop, waveform.time[-1])
            step = min(step, np.min(np.diff(waveform.time)))
    step = min(step / 2, TRAN_MAX)
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata replay.txt " + " ".join(f"v({node})" for node in nodes),
        "echo replay_done",
        ".endc",
        ".end",
    ]) + "\n"


def read_columns(path, count):
    """wrdata output: a time column before each of count vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise IbisError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise IbisError(f"{path}: expected {2 * count} columns of wrdata output, found shape {data.shape}")
    return data[:, 0], data[:, 1::2]


def replay_error_pct(time, simulated, waveform):
    """Largest distance of a replayed waveform from the table, in percent of the table's swing."""
    swing = abs(waveform.voltage[-1] - waveform.voltage[0])
    if swing <= 0:
        raise IbisError("a waveform with no swing cannot be replayed against")
    if time[0] > waveform.time[0] or time[-1] < waveform.time[-1]:
        raise IbisError("the replay does not cover the waveform")
    replayed = np.interp(waveform.time, time, simulated)
    return float(100 * np.max(np.abs(replayed - waveform.voltage)) / swing)


def replay_errors(time, columns, buffer):
    """Largest replay error of the rising and of the falling waveforms, in percent, from the
    replay deck's columns (the rising waveforms first)."""
    waveforms = buffer.rising + buffer.falling
    if columns.ndim != 2 or columns.shape[1] != len(waveforms):
        raise IbisError(f"{len(waveforms)} replayed waveforms expected, found {columns.shape}")
    errors = [replay_error_pct(time, columns[:, k], waveform) for k, waveform in enumerate(waveforms)]
    return {"rising": max(errors[:len(buffer.rising)]), "falling": max(errors[len(buffer.rising):])}


def replay(folder, buffer, solved):
    blocks.run_deck(folder, "replay", replay_deck(buffer, solved), "replay_done")
    time, columns = read_columns(Path(folder) / "replay.txt", len(buffer.rising) + len(buffer.falling))
    return replay_errors(time, columns, buffer)


def load_lines():
    """Package, stripline and bench receiver of the lane. The channel subcircuit holds the BGA
    package, so the file's [Package] is not applied again."""
    return [
        f".include {ROOT / 'build/channel/channel.spice'}",
        "xch padp padn rxp rxn channel",
        f"rrx rxp rxn {blocks.RECEIVER:g}",
        f"crxp rxp 0 {blocks.RECEIVER_C:g}",
        f"crxn rxn 0 {blocks.RECEIVER_C:g}",
    ]


def pulse_deck(buffer, solved, ui, load=None):
    """padp high and padn low for one UI from PULSE_START, the outer levels otherwise."""
    up, down = ("rising", PULSE_START), ("falling", PULSE_START)
    back_up, back_down = ("rising", PULSE_START + ui), ("falling", PULSE_START + ui)
    positive = schedule(solved, [up, back_down])
    negative = schedule(solved, [down, back_up])
    stop = PULSE_START + PULSE_WINDOW
    return "\n".join([
        "* IBIS buffer: a pulse of one UI between the outer levels into the lane's load",
        buffer_subckt(buffer),
        "",
        pwl_source("vkup", "kup", positive[0]),
        pwl_source("vkdp", "kdp", positive[1]),
        pwl_source("vkun", "kun", negative[0]),
        pwl_source("vkdn", "kdn", negative[1]),
        "xpadp padp kup kdp ibis_buffer",
        "xpadn padn kun kdn ibis_buffer",
        "",
        *(load if load is not None else load_lines()),
        ".control",
        "set num_threads=1",
        "save v(rxp) v(rxn)",
        f"tran {TRAN_STEP:.3e} {stop:.4e} 0 {TRAN_MAX:.3e}",
        "wrdata pulse.txt v(rxp) v(rxn)",
        "echo pulse_done",
        ".endc",
        ".end",
    ]) + "\n"


def pulse_response(time, voltage, ui, samples=SAMPLES_PER_UI):
    """The pulse from PULSE_START on a grid of ui / samples, less the level before it, and that level."""
    dt = ui / samples
    grid = PULSE_START + dt * np.arange(int(round(PULSE_WINDOW / dt)))
    if time[0] > 0 or time[-1] < grid[-1]:
        raise IbisError("the pulse run does not cover its window")
    before = float(np.interp(PULSE_START, time, voltage))
    pulse = np.interp(grid, time, voltage) - before
    peak = pulse[np.argmax(np.abs(pulse))]
    if peak <= 0:
        raise IbisError(f"the pulse peaks at {peak * 1e3:.1f} mV: padp and padn drive the wrong way")
    tail = np.max(np.abs(pulse[-samples:]))
    if tail > PULSE_SETTLED * peak:
        raise IbisError(f"the pulse still holds {100 * tail / peak:.1f}% of its peak at the end of its window")
    return dt, pulse, before


# AMI and eye

def impulse_from_pulse(pulse, dt, ui):
    """The impulse whose one-UI pulse is the given one: the derivative of the summed pulses."""
    shift = _samples_per_ui(dt, ui)
    step = np.array(pulse, dtype=float)
    for k in range(shift, step.size):
        step[k] += step[k - shift]
    return np.diff(step, prepend=0.0) / dt


def pulse_from_impulse(impulse, dt, ui):
    step = np.cumsum(impulse) * dt
    shift = _samples_per_ui(dt, ui)
    return step - np.concatenate((np.zeros(shift), step[:-shift]))


def _samples_per_ui(dt, ui):
    samples = ui / dt
    if dt <= 0 or abs(samples - round(samples)) > 1e-6 or round(samples) < 2:
        raise IbisError(f"the grid step {dt:g} s does not divide the UI {ui:g} s")
    return int(round(samples))


def equalise(pulse, dt, ui, post, apply, library=None, ami=None):
    """The pulse after AMI_Init with the post code."""
    impulse = impulse_from_pulse(pulse, dt, ui)
    options = {key: str(value) for key, value in (("library", library), ("ami", ami)) if value is not None}
    try:
        equalised = np.asarray(apply(impulse, dt, ui, post, **options), dtype=float)
    except OSError as error:
        raise IbisError(f"AMI_Init could not run: {error}") from None
    if equalised.shape != impulse.shape or not np.all(np.isfinite(equalised)):
        raise IbisError(f"AMI_Init returned {equalised.shape} samples for {impulse.shape}, or values not finite")
    return pulse_from_impulse(equalised, dt, ui)


def cursor(pulse, dt):
    """Middle of the pulse between its half-height crossings."""
    above = np.flatnonzero(pulse >= pulse.max() / 2)
    return float(dt * (above[0] + above[-1]) / 2)


def pam4_eye(pulse, dt, ui, levels, middle=0.0, centre=None):
    """Sub-eyes of the periodic pattern built from a pulse between the outer levels.

    Level l of the pattern drives l / 3 - 1 / 2 of the pulse about the middle level, and the
    pattern repeats, so the pulse is folded onto one period. The eye is scanned on the middle of
    three periods.
    """
    levels = np.asarray(levels)
    per_ui = _samples_per_ui(dt, ui)
    period = levels.size * per_ui
    folded = np.zeros(period)
    np.add.at(folded, np.arange(len(pulse)) % period, pulse)
    wave = np.full(period, float(middle))
    for n, level in enumerate(levels):
        wave += (level / 3 - 0.5) * np.roll(folded, n * per_ui)
    time = dt * np.arange(3 * period)
    voltage = np.tile(wave, 3)
    delay = cursor(pulse, dt) if centre is None else centre
    centres = period * dt + delay + ui * np.arange(levels.size)
    eyes = measure.sub_eyes(time, voltage, levels, centres, ui)
    return {
        "height_mv": 1e3 * min(eye["height"] for eye in eyes),
        "width_ui": min(eye["width"] for eye in eyes),
        "sub_eyes": [{"height_mv": 1e3 * eye["height"], "width_ui": eye["width"],
                      "threshold_mv": 1e3 * eye["threshold"], "offset_ui": eye["offset"]} for eye in eyes],
        "time": time, "voltage": voltage, "sample_times": centres, "ui": ui,
    }


# lane comparison

def check(path, corner):
    """Read the corner's column and find its .ami file before the lane runs."""
    buffer = read(path, corner)
    library, ami = executable(buffer)
    if not ami.is_file():
        raise IbisError(f"{ami}: the .ami file that {buffer.path.name} names is missing")
    return buffer


def compare(folder, buffer, post, levels, ui, lane_height_mv, apply=None, load=None, library=None):
    """Replay errors, the IBIS-AMI eye of the pattern and its error against the lane's, in percent."""
    folder = Path(folder)
    if lane_height_mv <= 0:
        raise IbisError(f"the lane's eye is closed ({lane_height_mv:.1f} mV), so there is nothing to compare with")
    if apply is None:
        try:
            from model.ami import apply
        except ImportError as error:
            raise IbisError(f"the AMI wrapper model/ami.py cannot be imported: {error}") from None
    named_library, ami = executable(buffer)
    if not ami.is_file():
        raise IbisError(f"{ami}: the .ami file that {buffer.path.name} names is missing")
    # make builds the library into build/ami; a copy beside the .ibs, as the board team gets it, comes first
    if library is None:
        library = named_library if named_library.is_file() else BUILT_LIBRARIES / named_library.name
    library = Path(library)
    if not library.is_file():
        raise IbisError(f"{library}: the AMI library is missing (build it before the lane bench)")

    solved = {edge: coefficients(buffer, edge) for edge in ("rising", "falling")}
    errors = replay(folder, buffer, solved)
    blocks.run_deck(folder, "pulse", pulse_deck(buffer, solved, ui, load), "pulse_done")
    time, columns = read_columns(folder / "pulse.txt", 2)
    dt, pulse, before = pulse_response(time, columns[:, 0] - columns[:, 1], ui)
    equalised = equalise(pulse, dt, ui, post, apply, library=library, ami=ami)
    # the tap moves both outer levels towards the middle, which the untapped pulse sets
    centre = cursor(pulse, dt)
    middle = before + pulse.sum() / (2 * _samples_per_ui(dt, ui))
    eye = pam4_eye(equalised, dt, ui, levels, middle=middle, centre=centre)
    return {
        "rising_replay_pct": errors["rising"],
        "falling_replay_pct": errors["falling"],
        "eye_height_mv": eye["height_mv"],
        "eye_width_ui": eye["width_ui"],
        "eye_error_pct": 100 * abs(eye["height_mv"] - lane_height_mv) / lane_height_mv,
        "pulse_peak_mv": 1e3 * float(pulse.max()),
        "eye": eye,
        "dt": dt, "pulse": pulse, "equalised": equalised, "centre": centre,
    }
