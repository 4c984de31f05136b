"""Resistance of drv's current paths from the drawn layout, and the drop that each path device sees.

Magic extracts the resistor network of the supply and pad nets from the GDS, an op of the
extracted driver gives the current of every device terminal on those nets, and the network is
solved with the port as reference. A path's drop is the largest voltage between the port and a
terminal of one of its devices, counted in the direction of that device's own current. The op
runs on the netlist that signoff gives, finger-level or folded, and a folded device's current is
split among its fingers by width.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from model import pex

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic"

# Magic's extraction style for each resistor corner of the kit
STYLES = {"high": "ngspice(hrhc)", "low": "ngspice(lrlc)", "typ": "ngspice()", "": "ngspice()"}

NETS = ("vdd", "vss", "padp", "padn")

# path devices of each net, by the schematic name of their other source or drain net
PATHS = {
    "vdd": r"^(msb|lsb|postm|postl)_pleg",
    "vss": r"^(msb|lsb|postm|postl)_nleg",
    "padp": r"^(msb|lsb|postm|postl)_[pn]tail$",
    "padn": r"^(msb|lsb|postm|postl)_[pn]tail$",
}

# types of the device's own diffusion and its contacts, in the extract section of the tech file
DIFFUSION = re.compile(r"^\*?(mv)?[np](diff|sd)$")
DIFFUSION_CONTACT = re.compile(r"^(mv)?[np](d|s|di|dilvt|dihvt|ndi)c$")


class PathError(Exception):
    pass


@dataclass
class Device:
    model: str
    nets: tuple
    w: float
    l: float
    fingers: float = 1


@dataclass
class Terminal:
    """Netlist terminals (name, position, share of their current), and the other channel net."""
    sources: list
    other: str
    device: str


@dataclass
class Network:
    net: str
    resistors: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


def device_tech(source, target):
    """Copy Magic's tech file with the transistors' own diffusion and contacts at 1 milliohm.

    The kit's transistor models are fitted with their diffusion and diffusion contacts in place,
    so the extraction stops at the device's local interconnect and counts everything above it.
    """
    lines = Path(source).read_text().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        match = re.match(r"^(\s*)(resist|contact)\s+(\S+)(\s+)(\d+)(.*)$", line)
        if not match:
            continue
        kind, types = match.group(2), match.group(3)
        names = types.strip("()").split("/")[0].strip("()").split(",")
        pattern = DIFFUSION if kind == "resist" else DIFFUSION_CONTACT
        if any(pattern.match(name) for name in names):
            lines[index] = f"{match.group(1)}{kind} {types}{match.group(4)}1{match.group(6)}"
            changed += 1
    if changed == 0:
        raise PathError(f"{source}: no diffusion resistance found to set aside")
    Path(target).write_text("\n".join(lines) + "\n")
    return changed


def magic_script(gds, cell, nets, style, tech):
    includes = "\n".join(f"extresist include {net}" for net in nets)
    return f"""crashbackups stop
tech load {tech}
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "Error: no cell {cell} in the layout"; quit -noprompt }}

# only the top cell's port labels name the nets, so that each port node sits on its own label
foreach child [cellname list allcells] {{
    if {{$child eq "{cell}" || [string match "(*" $child]}} continue
    load $child -silent
    select top cell
    erase labels
}}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell

extract style {style}
extract do local
extract no all
extract do aliases
extract all
ext2sim labels on
ext2sim
{includes}
extresist simplify off
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o networks.spice
puts "extraction done"
quit -noprompt
"""


def extract(gds, cell, nets, folder, style):
    """Run Magic's resistance extraction of nets; the netlist text and Magic's resource usage."""
    gds = Path(gds).resolve()
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PathError(f"no layout at {gds}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    device_tech(KIT / "sky130A.tech", folder / "sky130A.tech")
    (folder / "extract.tcl").write_text(magic_script(gds, cell, nets, style, "sky130A.tech"))
    for stale in folder.glob("*.ext"):
        stale.unlink()
    (folder / "networks.spice").unlink(missing_ok=True)
    with open(folder / "extract.log", "w") as log:
        process = subprocess.Popen(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "sky130A.magicrc"), "extract.tcl"],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "extract.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    output = folder / "networks.spice"
    if os.waitstatus_to_exitcode(status) != 0 or errors or "extraction done" not in text or not output.is_file():
        reason = " | ".join(errors[:3]) or "see extract.log"
        raise PathError(f"Magic's resistance extraction failed in {folder}: {reason}")
    return output.read_text(), usage


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise PathError(f"unreadable value {text!r}") from None


def _devices(text, subckt=None):
    """{name: Device} of the X lines of one .subckt (or of the whole text), in netlist order."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    if subckt is not None:
        opening = re.compile(rf"^\.subckt\s+{re.escape(subckt)}\s", re.I)
        starts = [i for i, line in enumerate(lines) if opening.match(line)]
        if len(starts) != 1:
            raise PathError(f"the netlist holds no single .subckt {subckt}")
        ends = [i for i, line in enumerate(lines) if i > starts[0] and line.lower().startswith(".ends")]
        if not ends:
            raise PathError(f".subckt {subckt} has no .ends")
        lines = lines[starts[0] + 1:ends[0]]
    devices = {}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx":
            continue
        models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise PathError(f"unreadable device line: {line}")
        if tokens[0] in devices:
            raise PathError(f"device {tokens[0]} appears twice")
        parameters = dict(re.findall(r"\b(w|l|nf)=(\S+)", line, re.I))
        parameters = {name.lower(): value for name, value in parameters.items()}
        w, l = (round(_number(parameters[name]), 4) if name in parameters else None for name in "wl")
        fingers = _number(parameters.get("nf", "1"))
        devices[tokens[0]] = Device(tokens[models[0]], tuple(tokens[1:models[0]]), w, l, fingers)
    return devices


def read_network(text, net, devices=None):
    """The resistors and device terminals of one net in Magic's extresist netlist, whose devices
    may be given already read."""
    network = Network(net)
    member = re.compile(rf"^{re.escape(net)}(\.[nt]\d+)?$")
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Rr":
            continue
        if len(tokens) < 4:
            raise PathError(f"unreadable resistor line: {line}")
        a, b = tokens[1], tokens[2]
        if member.match(a) and member.match(b):
            ohm = _number(tokens[3])
            if not ohm > 0:
                raise PathError(f"resistor of {ohm} ohm: {line}")
            network.resistors.append((a, b, ohm))
        elif member.match(a) or member.match(b):
            raise PathError(f"a resistor joins {net} to another net: {line}")
    network.devices = _devices(text) if devices is None else devices
    for name, device in network.devices.items():
        for position, node in enumerate(device.nets):
            if member.match(node):
                network.terminals[(name, position)] = node
    if not network.resistors:
        raise PathError(f"the extraction holds no resistor network of {net}")
    if not any(net in (a, b) for a, b, _ in network.resistors):
        raise PathError(f"no port node {net} in the network of {net}")
    return network


def _net(node, nets):
    """A node of the resistance extraction as its net's name."""
    base = re.sub(r"\.[nt]\d+$", "", node)
    return base if base in nets else node


def _fingers(devices, nets):
    """The transistors of a device list, one finger each, as model.pex reads them."""
    fingers = []
    for name, device in devices.items():
        if "fet" not in device.model:
            continue
        if len(device.nets) != 4 or device.w is None or device.l is None:
            raise PathError(f"transistor {name} needs four nets, w and l")
        drain, gate, source, body = (_net(node, nets) for node in device.nets)
        fingers.append({"name": name, "model": device.model, "drain": drain, "gate": gate,
                        "source": source, "body": body, "w": device.w, "l": device.l,
                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
    return fingers


def _role(position):
    return {0: "channel", 1: "gate", 2: "channel", 3: "body"}[position]


def assign(extracted, reference, nets):
    """Map each terminal of the extraction on nets to the netlist's terminals that carry its current.

    Both device lists are folded as model.pex folds them, in their own order, so the n-th group of
    one is the n-th of the other. The op has no wire resistance, so the fingers of a group all see
    the same voltages and a finger carries its group's current in proportion to its width. A
    finger-level netlist folds into the same groups, so either netlist can be given. Devices other
    than transistors are matched by name, which the fold keeps.

    Returns {(name, position): Terminal}.
    """
    mine = _fingers(extracted, nets)
    theirs = _fingers(reference, nets)
    order, groups, _ = pex.fold_fingers(mine)
    reference_order, reference_groups, _ = pex.fold_fingers(theirs)
    if len(order) != len(reference_order):
        raise PathError(f"the extraction folds into {len(order)} transistors and the netlist into "
                        f"{len(reference_order)}")

    terminals = {}
    for key, reference_key in zip(order, reference_order):
        group, other = groups[key], reference_groups[reference_key]
        members = [theirs[index] for index in other["fingers"]]
        label = members[0]["name"]
        count = sum(reference[finger["name"]].fingers for finger in members)
        if (group["model"] != other["model"] or abs(group["l"] - other["l"]) > 1e-4
                or abs(group["w"] - other["w"]) > 1e-3 * other["w"] or group["count"] != count):
            raise PathError(f"the extraction and the netlist disagree at {label}: {group['model']} "
                            f"w={group['w']:.6g} l={group['l']} nf={group['count']} against {other['model']} "
                            f"w={other['w']:.6g} l={other['l']} nf={count}")

        # the netlist's terminals of the group on each net and role, and their other channel net
        sources = {}
        for finger in members:
            device = reference[finger["name"]]
            for position, node in enumerate(device.nets):
                if node in nets:
                    sources.setdefault((node, _role(position)), []).append((finger["name"], position))
        channel = (other["drain"], other["source"])

        # every finger's terminals on the nets, with its share of the group's width
        covered = set()
        for index in group["fingers"]:
            finger = mine[index]
            device = extracted[finger["name"]]
            roles = {}
            for position, node in enumerate(device.nets):
                net = _net(node, nets)
                if net in nets:
                    roles.setdefault((net, _role(position)), []).append(position)
            for (net, role), positions in roles.items():
                if (net, role) not in sources:
                    raise PathError(f"{finger['name']} of the extraction has its {role} on {net}, "
                                    f"which {label} of the netlist has not")
                covered.add((net, role))
                share = finger["w"] / group["w"] / len(positions)
                if role == "channel":
                    others = [name for name in channel if name != net] or [net]
                else:
                    others = [None]
                for position in positions:
                    terminals[(finger["name"], position)] = Terminal(
                        [(name, place, share) for name, place in sources[(net, role)]], others[0], label)
        if covered != set(sources):
            missing = ", ".join(f"{role} on {net}" for net, role in sorted(set(sources) - covered))
            raise PathError(f"{label} of the netlist has its {missing}, which the extraction has not")

    # dummies carry no current
    folded = {mine[index]["name"] for key in order for index in groups[key]["fingers"]}
    for finger in mine:
        if finger["name"] not in folded:
            for position, node in enumerate(extracted[finger["name"]].nets):
                if _net(node, nets) in nets:
                    terminals[(finger["name"], position)] = Terminal([], None, finger["name"])

    # resistors and the like by name
    for name, device in extracted.items():
        if "fet" in device.model:
            continue
        match = reference.get(name)
        if match is None or match.model != device.model or (match.w, match.l) != (device.w, device.l):
            raise PathError(f"device {name} ({device.model}) of the extraction is not in the netlist")
        for position, node in enumerate(device.nets):
            net = _net(node, nets)
            if net in nets:
                if match.nets[position] != net:
                    raise PathError(f"{name} is on {net} in the extraction and on {match.nets[position]} "
                                    "in the netlist")
                terminals[(name, position)] = Terminal([(name, position, 1.0)], None, name)
    for name, device in reference.items():
        if "fet" not in device.model and name not in extracted and set(device.nets) & set(nets):
            raise PathError(f"device {name} ({device.model}) of the netlist is not in the extraction")
    return terminals


def solve(resistors, port, sinks):
    """Node voltages against the port, with sinks {node: current drawn out of the network}."""
    names = {port: 0}
    for a, b, _ in resistors:
        for node in (a, b):
            names.setdefault(node, len(names))
    missing = [node for node in sinks if node not in names]
    if missing:
        raise PathError(f"terminals outside the network: {', '.join(sorted(missing)[:5])}")
    count = len(names)
    rows, cols, values = [], [], []
    for a, b, ohm in resistors:
        i, j, g = names[a], names[b], 1.0 / ohm
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [g, g, -g, -g]
    matrix = coo_matrix((values, (rows, cols)), shape=(count, count)).tocsr()
    _, label = connected_components(matrix, directed=False)
    floating = [node for node in sinks if label[names[node]] != label[0]]
    if floating:
        raise PathError(f"terminals not joined to the port {port}: {', '.join(sorted(floating)[:5])}")
    keep = np.flatnonzero(label == label[0])
    keep = keep[keep != 0]
    current = np.zeros(count)
    for node, amps in sinks.items():
        current[names[node]] -= amps
    voltage = np.zeros(count)
    if len(keep):
        voltage[keep] = spsolve(matrix[keep][:, keep].tocsc(), current[keep])
    return {node: voltage[index] for node, index in names.items()}


def worst_drop(voltages, port, path_sinks):
    """Largest drop (V) a path device sees and its node: port minus terminal for a device that
    draws current from the net, terminal minus port for one that feeds it."""
    if not path_sinks:
        raise PathError("no path device on the net")
    worst = None
    for node, amps in path_sinks.items():
        drop = (voltages[port] - voltages[node]) * np.sign(amps)
        if worst is None or drop > worst[0]:
            worst = (drop, node)
    return worst


def probed_netlist(text, cell, nets):
    """The cell's .subckt with a 0 V source between each net and each device terminal on it."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    probes = []
    inside = False
    count = 0
    for line in lines:
        if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.I):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        tokens = line.split()
        if inside and tokens and tokens[0][0] in "Xx":
            models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise PathError(f"unreadable device line: {line}")
            for position in range(1, models[0]):
                if tokens[position] in nets:
                    probe = f"vprobe_{count}_{position - 1}"
                    out.append(f"{probe} {tokens[position]} {probe}_node 0")
                    probes.append((probe, tokens[position], tokens[0], position - 1))
                    tokens[position] = f"{probe}_node"
            count += 1
            line = " ".join(tokens)
        out.append(line)
    if not probes:
        raise PathError(f"no device of .subckt {cell} sits on {', '.join(nets)}")
    return "\n".join(out) + "\n", probes


# A symbol after its opposite at post code 15: every segment steers the same way, into padp
# at +3 and into padn at -3, so each pad sees its P switches at one symbol and its N switches at
# the other. The gate rails, gate drive and bias come from the bias, prebias and pre-driver
# schematics at the corner, as in drvcm, and the post pre-drivers take the main planes
# uncrossed, so the post segments add to the main ones.
STIMULUS = """
.include {root}/build/cells/bias.spice
.include {root}/build/cells/prebias.spice
.include {root}/build/cells/predrv.spice

* the driver's supply alone on vdd, so its probes add up to that source's current
Vdd vdd 0 {{vdd}}
Vcells vdd_cells 0 {{vdd}}
Vss vss 0 0

* zq and trim at mid-scale, post code 15, en and tail_en high
Vhigh high 0 {{vdd}}
Ren high en 100
Rtail high tail_en 100
Rzq5 high zq5 100
Rzq4 vss zq4 100
Rzq3 vss zq3 100
Rzq2 vss zq2 100
Rzq1 vss zq1 100
Rzq0 vss zq0 100
Rtrim5 high trim5 100
Rtrim4 vss trim4 100
Rtrim3 vss trim3 100
Rtrim2 vss trim2 100
Rtrim1 vss trim1 100
Rtrim0 vss trim0 100
Rpost3 high post3 100
Rpost2 high post2 100
Rpost1 high post1 100
Rpost0 high post0 100

* mux4 outputs at the symbol through 50 ohm
Rmsb {true} msb 50
Rmsbn {false} msbn 50
Rlsb {true} lsb 50
Rlsbn {false} lsbn 50

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd_cells vss bias
xprebias ibias1 vcmref vgl vgh en vdd_cells vss prebias

xmsb0 msb msbn gm gmb vgl vgh vdd_cells vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd_cells vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd_cells vss predrv
xpostmsb msb msbn gpm gpmb vgl vgh vdd_cells vss predrv
xpostlsb lsb lsbn gpl gplb vgl vgh vdd_cells vss predrv

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref padp padn vgl vgh vdd vss drv

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p
"""


# mux4 output levels of each symbol: the true output and its complement
SYMBOLS = {"+3": ("high", "vss"), "-3": ("vss", "high")}


def op_deck(header, netlist_path, symbol):
    true, false = SYMBOLS[symbol]
    return f"""paths: drv at k = 15 peak current, symbol {symbol}, every terminal on vdd, vss and the pads probed
.include {header}
.include {netlist_path}
{STIMULUS.format(root=ROOT, true=true, false=false)}
.control
set num_threads=1
op
let level_mv = (v(padp) - v(padn)) * 1000
let vdd_ma = -i(vdd) * 1000
print level_mv vdd_ma
print all
echo "op done"
.endc
.end
"""


def terminal_currents(log, probes):
    """{(name, position): amps into the device} from the op's printout."""
    values = {}
    for match in re.finditer(r"^\s*(?:v\.\w+\.)?(vprobe_\d+_\d+)#branch\s*=\s*(\S+)", log, re.M | re.I):
        values[match.group(1).lower()] = _number(match.group(2))
    currents = {}
    for probe, _, name, position in probes:
        if probe not in values:
            raise PathError(f"the op printed no current of {probe}")
        currents[(name, position)] = values[probe]
    return currents


def run_op(folder, header, probed_text, probes, symbol):
    """The op at one symbol on the probed netlist text; terminal currents, figures and ngspice's usage."""
    from model import blocks
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probed.spice").write_text(probed_text)
    try:
        log, usage = blocks.run_deck_usage(folder, "op", op_deck(header, "probed.spice", symbol), "op done")
    except blocks.BlockRunError as error:
        raise PathError(str(error)) from None
    found = blocks.figures(log)
    sign = 1 if symbol.startswith("+") else -1
    if "level_mv" not in found or not sign * found["level_mv"] > 300:
        raise PathError(f"the driver is not at its peak level of {symbol} (level_mv = {found.get('level_mv')})")
    return terminal_currents(log, probes), found, usage


def terminal_amps(terminal, currents):
    """Current into an extraction terminal, from the op's currents of the netlist's terminals."""
    amps = 0.0
    for name, position, share in terminal.sources:
        if (name, position) not in currents:
            raise PathError(f"no current for {name} terminal {position}")
        amps += share * currents[(name, position)]
    return amps


def measure(network, terminals, currents, pattern):
    """Drop, path current and resistance of one net; terminals from assign(), currents of the op."""
    net = network.net
    sinks = {}
    path = {}
    where = {}
    for key, node in network.terminals.items():
        if key not in terminals:
            raise PathError(f"no netlist terminal for {key[0]} terminal {key[1]} on {net}")
        terminal = terminals[key]
        amps = terminal_amps(terminal, currents)
        sinks[node] = sinks.get(node, 0.0) + amps
        if terminal.other is not None and re.search(pattern, terminal.other):
            path[node] = path.get(node, 0.0) + amps
            where[node] = f"{key[0]} of {terminal.device} to {terminal.other}"
    voltages = solve(network.resistors, net, sinks)
    drop, node = worst_drop(voltages, net, path)
    port_amps = abs(sum(sinks.values()))
    if port_amps <= 0 or not path:
        raise PathError(f"no current through the port of {net}")
    # resistance that, in series with the port, gives the same worst drop
    return {"drop_v": drop, "node": f"{node} ({where[node]})", "path_a": abs(sum(path.values())),
            "port_a": port_amps, "ohm": drop / port_amps, "terminals": len(sinks),
            "resistors": len(network.resistors)}


def worse(first, second):
    """The result with the larger drop, either of them when one is missing."""
    if first is None or second is None:
        return second if first is None else first
    return second if second["drop_v"] > first["drop_v"] else first


def bench(args):
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/paths")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    style = STYLES.get(os.environ.get("SIGNOFF_RES", "").lower())
    if style is None:
        raise PathError(f"no Magic extraction style for resistor corner {os.environ.get('SIGNOFF_RES')}")

    text, magic = extract(ROOT / args.gds, args.cell, NETS, folder / "extract", style)
    magic_cpu = magic.ru_utime + magic.ru_stime
    netlist_text = Path(netlist).read_text()
    reference = _devices(netlist_text, args.cell)
    probed_text, probes = probed_netlist(netlist_text, args.cell, NETS)
    extracted = _devices(text)
    networks = {net: read_network(text, net, extracted) for net in NETS}
    terminals = assign(extracted, reference, NETS)
    print(f"* Magic extraction style {style}", flush=True)

    op_cpu = 0.0
    op_kb = 0
    worst = {}
    for symbol in SYMBOLS:
        currents, found, usage = run_op(folder / f"op{symbol}", header, probed_text, probes, symbol)
        op_cpu += usage.ru_utime + usage.ru_stime
        op_kb = max(op_kb, usage.ru_maxrss)

        # every terminal on vdd is probed, so the probes add up to the supply's own current
        probed = sum(currents[(name, position)] for _, net, name, position in probes if net == "vdd")
        if "vdd_ma" not in found or abs(probed * 1000 - found["vdd_ma"]) > 0.01 * abs(found["vdd_ma"]):
            raise PathError(f"the vdd probes carry {probed * 1000:.4g} mA against {found.get('vdd_ma')} mA "
                            f"from the supply at {symbol}")
        print(f"* {symbol}: level {found['level_mv']:.4g} mV, supply {found['vdd_ma']:.4g} mA", flush=True)

        for net in NETS:
            result = measure(networks[net], terminals, currents, PATHS[net])
            result["symbol"] = symbol

            # the fingers' shares must add up to the supply's current again
            if net == "vdd" and abs(result["port_a"] * 1000 - abs(found["vdd_ma"])) > 0.01 * abs(found["vdd_ma"]):
                raise PathError(f"the extraction's vdd terminals carry {result['port_a'] * 1000:.4g} mA "
                                f"against {found['vdd_ma']:.4g} mA from the supply at {symbol}")
            print(f"* {net} at {symbol}: {result['drop_v'] * 1000:.4g} mV, worst at {result['node']}, "
                  f"{result['terminals']} terminals, {result['resistors']} resistors", flush=True)
            worst[net] = worse(worst.get(net), result)

    for net in NETS:
        result = worst[net]
        print(f"* {net}: the larger drop at {result['symbol']}")
        print(f"{net}_path_ma = {result['path_a'] * 1000:.4g}")
        print(f"{net}_port_ma = {result['port_a'] * 1000:.4g}")
        print(f"{net}_ohm = {result['ohm']:.4g}")
        print(f"{net}_drop_mv = {result['drop_v'] * 1000:.4g}")
    own = time.process_time() - started
    print(f"extract_cpu_s = {magic_cpu:.1f}")
    print(f"op_cpu_s = {op_cpu:.1f}")

    # peak resident memory of Magic and of the larger op, from each child's own usage
    print(f"extract_mb = {magic.ru_maxrss / 1024:.0f}")
    print(f"op_mb = {op_kb / 1024:.0f}")
    print(f"cpu_s = {own + magic_cpu + op_cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/drv.gds")
    parser.add_argument("--cell", default="drv")
    args = parser.parse_args(argv)
    try:
        bench(args)
    except (PathError, KeyError) as error:
        print(f"paths failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
