"""Extracted netlist with each device's parallel fingers folded back into one multi-finger device.

Magic writes one transistor a finger. ngspice then evaluates thousands of identical fingers of the
driver, so every bench runs several times slower. Fingers that share gate, body, model and length
and sit between the same two nets are written as one device with W and nf summed and the junction
areas and perimeters added, the way the schematic writes them. The mismatch of the kit's
models scales with the device's total W, so a folded device keeps the statistics of its fingers. A
device whose four terminals are one net (a dummy) is dropped. Resistors, capacitors and every net
name are kept as they are.
"""

import argparse
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^([A-Za-z_]+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def _value(name, text, line):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"parameter {name}={text} is not a number: {line}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _key(model, drain, gate, source, body, length):
    """Devices in parallel: same model, gate, body and length between the same two nets."""
    return (model, gate, body, tuple(sorted((drain, source))), round(length, 6))


def is_transistor(line):
    return line[:1] in "Xx" and any(token.startswith("sky130_fd_pr__") and "fet" in token for token in line.split())


def _transistor(line):
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1 or models[0] != 5:
        raise ValueError(f"a transistor needs four nets and one model: {line}")
    model = tokens[5]
    parameters = {}
    for token in tokens[6:]:
        match = PARAMETER.match(token)
        if not match:
            raise ValueError(f"unreadable parameter {token!r}: {line}")
        parameters[match.group(1).lower()] = _value(match.group(1), match.group(2), line)
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in parameters:
            raise ValueError(f"parameter {name} is missing: {line}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise ValueError(f"the extraction should give single fingers: {line}")
    drain, gate, source, body = tokens[1:5]
    return {"name": tokens[0], "model": model, "drain": drain, "gate": gate, "source": source,
            "body": body, **{name: parameters[name] for name in ("w", "l", "ad", "as", "pd", "ps")}}


def schematic_devices(text):
    """Transistors of a schematic netlist: {key: [(name, total width, drain)]} with _key()."""
    joined = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in joined.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx":
            continue
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if len(models) != 1 or "fet" not in tokens[models[0]]:
            continue
        if models[0] != 5:
            raise ValueError(f"a schematic transistor needs four nets: {line}")
        parameters = dict(re.findall(r"\b(W|L|nf|mult)=(\S+)", line))
        try:
            width = float(parameters["W"]) * float(parameters.get("mult", 1))
            length = float(parameters["L"])
        except (KeyError, ValueError):
            raise ValueError(f"a schematic transistor needs plain W and L: {line}") from None
        key = _key(tokens[5], *tokens[1:5], length)
        devices.setdefault(key, []).append((tokens[0], width, tokens[1]))
    return devices


def fold_fingers(fingers):
    """Fold transistor fingers (dicts of _transistor) in their order; (order of keys, groups, dummies).

    Each group holds the first finger's drain and source, the sums with every finger's areas on
    those ends, and the list of its fingers' positions in the input.
    """
    groups = {}
    order = []
    dummies = 0
    for position, device in enumerate(fingers):
        if len({device["drain"], device["gate"], device["source"], device["body"]}) == 1:
            dummies += 1
            continue
        key = _key(device["model"], device["drain"], device["gate"], device["source"], device["body"],
                   device["l"])
        if key not in groups:
            groups[key] = {"drain": device["drain"], "source": device["source"], "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "w": 0.0,
                           "l": device["l"], "model": device["model"], "gate": device["gate"],
                           "body": device["body"], "fingers": []}
            order.append(key)
        group = groups[key]
        same = device["drain"] == group["drain"]
        group["ad"] += device["ad"] if same else device["as"]
        group["as"] += device["as"] if same else device["ad"]
        group["pd"] += device["pd"] if same else device["ps"]
        group["ps"] += device["ps"] if same else device["pd"]
        group["w"] += device["w"]
        group["count"] += 1
        group["fingers"].append(position)
    return order, groups, dummies


def fold(text, schematic=None):
    """Return (netlist, statistics) with the transistors of one .subckt folded."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in an extracted netlist")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the netlist must hold exactly one .subckt")

    fingers = []
    others = []
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        if is_transistor(line):
            fingers.append(_transistor(line))
        else:
            others.append(line)
    order, groups, dummies = fold_fingers(fingers)

    names = schematic_devices(schematic) if schematic is not None else {}
    named = 0
    body = []
    for index, key in enumerate(order):
        group = groups[key]
        count = group["count"]
        name = f"XF{index}"
        matches = names.get(key, [])
        if len(matches) == 1 and abs(matches[0][1] - group["w"]) <= 0.01 * matches[0][1]:
            name = matches[0][0]
            named += 1
            if group["drain"] != matches[0][2]:
                group["drain"], group["source"] = group["source"], group["drain"]
                group["ad"], group["as"] = group["as"], group["ad"]
                group["pd"], group["ps"] = group["ps"], group["pd"]
        body.append(
            f"{name} {group['drain']} {group['gate']} {group['source']} {group['body']} {group['model']} "
            f"w={group['w']:.6g} l={group['l']:.6g} nf={count} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    statistics = {"fingers": len(fingers), "devices": len(order), "dummies": dummies, "named": named}
    header = [f"* {len(fingers)} extracted fingers folded into {len(order)} devices, {dummies} dummies dropped"]
    netlist = lines[:starts[0] + 1] + header + body + others + lines[ends[0]:]
    return "\n".join(netlist) + "\n", statistics


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("folded", type=Path)
    parser.add_argument("--schematic", type=Path, help="schematic netlist whose device names are kept")
    arguments = parser.parse_args(argv)
    schematic = arguments.schematic.read_text() if arguments.schematic else None
    netlist, statistics = fold(arguments.extracted.read_text(), schematic)
    arguments.folded.parent.mkdir(parents=True, exist_ok=True)
    arguments.folded.write_text(netlist)
    print(f"{arguments.folded}: {statistics['fingers']} fingers into {statistics['devices']} devices, "
          f"{statistics['dummies']} dummies dropped, {statistics['named']} named as in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
