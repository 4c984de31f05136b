"""Lane bench: the transistor lane carries a Gray-coded PRBS7 through pads, package and stripline.

The run characterises the blocks of the corner, trains the logic on the link model, and builds one
ngspice deck from the corner's header, the cell netlists, the slice and the channel. It drives the
serialiser inputs with the pattern and the code inputs with the trained codes, measures what the
bench receiver sees, and compares the link model's eye and the IBIS-AMI model's eye with it.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import blocks, ibis, measure
from model.blocks import nodesets

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
CK250 = 4e-9
PHASE = 2e-9
EDGE_CLOCK = 50e-12
EDGE_DATA = 100e-12
FIRST_EDGE = 1e-9          # first CK250 and P0 rising edge
COMPARED = 127
SETTLE = 20e-9             # pipeline fill, channel delay (about 8 ns) and settling


def pattern():
    """127 symbols: two periods of PRBS7 taken two bits at a time."""
    bits = measure.prbs7(2 * 127)
    return measure.gray_levels(bits)


def sent_symbols(stop):
    """The pattern repeated until the run stops, and a cycle of CK250 more."""
    levels = pattern()
    count = 8 * int(np.ceil(stop / CK250) + 1)
    return levels[np.arange(count) % len(levels)]


def pwl(times, values, edge):
    """A PWL of levels that hold until each change time, with linear edges centred on it."""
    points = [(0.0, values[0])]
    for when, old, new in zip(times, values[:-1], values[1:]):
        if new != old:
            points.append((when - edge / 2, old))
            points.append((when + edge / 2, new))
    return points


def source(name, node, points):
    """A PWL voltage source, ten points a line."""
    pairs = [f"{t:.6e} {v}" for t, v in points]
    rows = [" ".join(pairs[i:i + 10]) for i in range(0, len(pairs), 10)]
    return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")"


def clock(period, rise, stop):
    """A 50% clock whose rising edges fall at rise + n * period, from t = 0 to stop."""
    high = (-rise) % period < period / 2
    edges = []
    for n in range(int(np.floor(-rise / period)), int(np.ceil((stop - rise) / period)) + 1):
        edges += [(rise + n * period, True), (rise + (n + 0.5) * period, False)]
    level = "{vdd}" if high else "0"
    points = [(0.0, level)]
    for when, up in sorted(edges):
        if when - EDGE_CLOCK / 2 <= 0:
            continue
        new = "{vdd}" if up else "0"
        points += [(when - EDGE_CLOCK / 2, level), (when + EDGE_CLOCK / 2, new)]
        level = new
    return points


def data_sources(levels):
    """PWL lines for the 16 serialiser inputs.

    Symbol 8m + j leaves through ser2 j as d0 of CK250 cycle m and symbol 8m + 4 + j as its d1.
    Cycle m is sampled on the CK250 rising edge at FIRST_EDGE + m * CK250, so its data changes
    half a period earlier.
    """
    msb, lsb = measure.planes(levels)
    cycles = len(levels) // 8
    change = FIRST_EDGE + np.arange(1, cycles) * CK250 - CK250 / 2
    lines = []
    for plane, name in ((msb, "dm"), (lsb, "dl")):
        for j in range(4):
            for half in range(2):
                bits = plane[8 * np.arange(cycles) + 4 * half + j]
                volts = ["{vdd}" if bit else "0" for bit in bits]
                lines.append(source(f"v{name}{j}_{half}", f"{name}{j}_{half}s", pwl(change, volts, EDGE_DATA)))
    return lines


CODE_WIDTHS = (("zq", 6), ("post", 4), ("trim", 6))


def code_sources(codes):
    """Static logic levels for the zq, post and trim bits, MSB first as the slice takes them."""
    lines = []
    for name, width in CODE_WIDTHS:
        code = codes[name]
        if code is None or int(code) != code or not 0 <= code < 2 ** width:
            raise ValueError(f"{name} code must be 0 to {2 ** width - 1}, got {code}")
        for bit in reversed(range(width)):
            lines.append(f"v{name}{bit} {name}{bit}s 0 {'{vdd}' if (int(code) >> bit) & 1 else '0'}")
    return lines


def lane_deck(header, netlist, stop, codes, nodeset=None):
    """The lane deck; without nodeset it only finds the operating point, with the default solver.

    KLU runs the transient about three times as fast as the default solver, but on its own it once
    found an operating point at ff with the pads at ground. So the default solver finds the
    point first, and KLU starts from every node of it.
    """
    levels = sent_symbols(stop)
    sources = [
        source("vck", "ck250_src", clock(CK250, FIRST_EDGE, stop)),
        *(source(f"vp{k}", f"p{k}_src", clock(PHASE, FIRST_EDGE + k * UI, stop)) for k in range(4)),
        *data_sources(levels),
        *code_sources(codes),
    ]
    ports = " ".join(["ck250_src", "p0_src", "p1_src", "p2_src", "p3_src"]
                     + [f"{name}{j}_{half}s" for name in ("dm", "dl") for j in range(4) for half in range(2)]
                     + [f"{name}{bit}s" for name, width in CODE_WIDTHS for bit in reversed(range(width))])
    if nodeset is None:
        control = ["op", "print all > op.txt", "echo op_done"]
    else:
        control = [
            "save v(rxp) v(rxn) i(vtx)",
            f"tran 10p {stop:.4e} 0 20p",
            "wrdata lane.txt v(rxp) v(rxn) i(vtx)",
            "echo lane_done",
        ]
    return "\n".join([
        "* nanpam4 lane run",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/tx.spice'}",
        f".include {ROOT / 'spice/lane.spice'}",
        f".include {ROOT / 'build/channel/channel.spice'}",
        *([] if nodeset is None else [".options klu", f".include {nodeset}"]),
        "vtx vdd_tx 0 {vdd}",
        *sources,
        f"xlane {ports} rxp rxn vdd_tx 0 lane",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n", levels


def read_waveforms(path):
    """wrdata writes a time column before each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise ValueError(f"{path}: expected 6 columns of wrdata output, found shape {data.shape}")
    t = data[:, 0]
    return t, data[:, 1] - data[:, 3], -data[:, 5], (data[:, 1] + data[:, 3]) / 2


def netlist_source(text):
    """What the lane simulates: the schematic cells, and the cells whose extraction signoff put in."""
    extracted = re.findall(r"^\* (\w+), extracted by ", text, re.M)
    return "schematic" + "".join(f", {cell} extracted" for cell in dict.fromkeys(extracted))


def lane(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    # the board team's model is read before the long runs, so a missing or garbled file stops them
    buffer = ibis.check(ibis.IBS, corner)

    # codes the logic finds on the link model of this corner
    from model.link_bench import build_link
    from model.train import train
    link, params = build_link(folder)
    trained = train(link, folder / "train")
    zq, trim = trained["zq"], trained["trim"]
    post = link.best_post(zq, trim)
    model_eye = link.eye(post, zq, trim)
    print(f"zq = {zq}")
    print(f"trim = {trim}")
    print(f"post = {post}")
    print(f"cal_clocks = {trained['cal_clocks']}")
    print(f"characterise_cpu_s = {sum(params['cpu_s'].values()):.0f}")

    # two UI of margin each side of the compared symbols for the eye scan
    stop = SETTLE + (COMPARED + 6) * UI
    codes = {"zq": zq, "post": post, "trim": trim}
    text, _ = lane_deck(header, netlist, stop, codes)
    _, op_cpu = blocks.run_deck(folder / "op", "op", text, "op_done")
    (folder / "nodeset.spice").write_text(nodesets(folder / "op" / "op.txt"))
    text, levels = lane_deck(header, netlist, stop, codes, nodeset=folder / "nodeset.spice")
    _, lane_cpu = blocks.run_deck(folder, "lane", text, "lane_done")

    t, v, current, common = read_waveforms(folder / "lane.txt")
    result = measure.measure_lane(t, v, levels, t_first=FIRST_EDGE, ui=UI, settle=SETTLE, compare=COMPARED)
    window = result["compared_window"]
    energy = measure.energy_pj_per_bit(t, current, vdd, window[0], window[1], 2 * result["symbols_compared"])

    source = netlist_source(Path(netlist).read_text())
    measure.plot_eye(t, v, result, folder / "eye.png",
                     title=f"lane at {corner}, {source}, {result['symbols_compared']} symbols")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"symbols_compared = {result['symbols_compared']}")
    print(f"eye_height_mv = {result['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.4f}")
    print(f"model_eye_height_mv = {model_eye['height_mv']:.2f}")
    print(f"model_eye_width_ui = {model_eye['width_ui']:.4f}")
    if result["eye_height_mv"] <= 0:
        raise RuntimeError(f"the lane's smallest sub-eye is closed ({result['eye_height_mv']:.1f} mV), "
                           "so the model has no height to agree with")
    error = 100 * abs(model_eye["height_mv"] - result["eye_height_mv"]) / result["eye_height_mv"]
    print(f"model_eye_error_pct = {error:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"latency_symbols = {result['latency']}")
    inside = (t >= window[0]) & (t <= window[1])
    print(f"rx_common_mode_mv = {1e3 * np.mean(common[inside]):.1f}")
    print(f"op_cpu_s = {op_cpu:.0f}")
    print(f"lane_cpu_s = {lane_cpu:.0f}")

    # the IBIS-AMI model of the same corner, pattern and post code
    start = blocks.cpu_seconds()
    comparison = ibis.compare(folder / "ibis", buffer, post, pattern(), UI, result["eye_height_mv"])
    eye = comparison["eye"]
    measure.plot_eye(eye["time"], eye["voltage"], eye, folder / "ibis_eye.png",
                     title=f"IBIS-AMI model at {corner}, post code {post}, {len(eye['sample_times'])} symbols")
    print(f"ibis_rising_replay_pct = {comparison['rising_replay_pct']:.3f}")
    print(f"ibis_falling_replay_pct = {comparison['falling_replay_pct']:.3f}")
    print(f"ibis_pulse_peak_mv = {comparison['pulse_peak_mv']:.2f}")
    print(f"ibis_eye_height_mv = {comparison['eye_height_mv']:.2f}")
    print(f"ibis_eye_width_ui = {comparison['eye_width_ui']:.4f}")
    print(f"ibis_eye_error_pct = {comparison['eye_error_pct']:.2f}")
    print(f"ibis_cpu_s = {blocks.cpu_seconds() - start:.0f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.run")
    parser.add_argument("bench", choices=["lane", "levels", "model"])
    args = parser.parse_args(argv)
    if args.bench == "model":
        from model.link_bench import model
        return model(args)
    if args.bench == "levels":
        from model.levels import main as levels
        return levels()
    return lane(args)


if __name__ == "__main__":
    sys.exit(main())
