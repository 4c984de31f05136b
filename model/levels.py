"""Levels bench: static levels, common mode and return loss at the pads with the trained codes."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, measure
from model.link_bench import build_link
from model.train import train

ROOT = Path(__file__).resolve().parent.parent
AC_START = 10e6
AC_STOP = 1e9
AC_POINTS = 40


def cases(vdd, zq, trim):
    """Static readings at the trained trim, then at mid-scale for the figure before trim."""
    found = []
    for label, trim_code in (("trained", trim), ("untrimmed", blocks.TRIM_MID)):
        for level in range(4):
            found.append((f"{label}{level}", {"vdd": vdd, "zq": zq, "trim": trim_code, "post": 0,
                                               "msb": level >> 1, "lsb": level & 1, "pm": 1, "pl": 1}))
    return found


def line_loads():
    return [
        "* line and bench receiver",
        "Rlinkp sense linep 1m",
        "Rlinkn padn linen 1m",
        "xch linep linen rxp rxn channel",
        f"Rrx rxp rxn {blocks.RECEIVER}",
        f"Crxp rxp vss {blocks.RECEIVER_C}",
        f"Crxn rxn vss {blocks.RECEIVER_C}",
    ]


def outer_state(vdd, zq, trim, post):
    return {"vdd": vdd, "zq": zq, "trim": trim, "post": post, "msb": 1, "lsb": 1, "pm": 0, "pl": 0}


def levels_deck(header, netlist, vdd, zq, trim, post=None):
    """The slice on the line and the bench receiver, through the static cases.

    The slice comes first and in the order of the block runs' DC deck, so a mismatch sample draws
    the same devices there as here and the trim found on the model fits these transistors. The
    sensor loads the pads only through its input gates, so it is left out here, and the port deck
    carries it and prints how far it moves the outer level. Without a post code (a run that
    characterised no post-cursor step) the outer level with de-emphasis is not read.
    """
    readings = cases(vdd, zq, trim)
    if post is not None:
        readings.append(("outer", outer_state(vdd, zq, trim, post)))
    return blocks.sweep_deck("levels: static levels at the pads with the trained codes", header, netlist,
                             readings, line_loads(), "levels_done",
                             includes=[ROOT / "build/channel/channel.spice"], settled=False)


def port_deck(header, netlist, vdd, zq, trim, post):
    """The outer level with the sensor on the pads, then the return loss with the line opened.

    zqcal sits on its own pad and is off while the levels are read, so it is left out.
    """
    text = Path(netlist).read_text()
    loads = [
        "* sensor on the pads, enabled as in the trim, between decisions, ladder at mid-scale",
        "Rword vss word 100",
        "Rsensoren high sensor_en 200",
        *[f"Rcode{bit} {'high' if bit == 8 else 'vss'} code{bit} 200" for bit in range(9)],
        blocks.instance(text, "xsensor", "sensor", {"clk": "word", "en": "sensor_en", "out": "sensor_out"}),
        "Csensor sensor_out 0 10f",
        "",
        *line_loads(),
        "",
        "* differential test current for the return loss, idle at DC",
        "Iport padp padn dc 0 ac 1",
    ]
    after = [
        "alter rlinkp = 1e12",
        "alter rlinkn = 1e12",
        f"ac dec {AC_POINTS} {AC_START:.3e} {AC_STOP:.3e}",
        "wrdata port.txt v(padp) - v(padn)",
    ]
    return blocks.sweep_deck("levels: outer level and return loss with the sensor on the pads", header, netlist,
                             [("sensed", outer_state(vdd, zq, trim, post))], loads, "port_done",
                             includes=[ROOT / "build/channel/channel.spice"], after=after, settled=False)


def read_port(path):
    """Frequency and complex differential voltage per ampere from wrdata of an ac plot."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3:
        raise blocks.BlockRunError(f"{path}: expected 3 columns of ac wrdata output, found shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def reads_port(environment):
    """True unless the run is a mismatch sample or away from its corner's own temperature.

    The return loss and the sensor's load are rows at the corners only, so the port deck, about a
    third of a run's own simulation, is left out of the sample and temperature runs. Those runs only
    train and read the static levels, so they characterise no post-cursor step either, and read no
    outer level with de-emphasis, whose post code comes from the eye at the receiver.
    """
    if environment.get("SIGNOFF_SEED", ""):
        return False
    corner = blocks.CORNERS.get(environment.get("SIGNOFF_CORNER", ""))
    temp = environment.get("SIGNOFF_TEMP", "")
    return corner is None or temp == "" or float(temp) == corner["temp"]


def levels(folder, header, netlist, port=True):
    link, params = build_link(folder, receiver=port)
    trained = train(link, folder / "train")
    zq, trim = trained["zq"], trained["trim"]
    post = link.best_post(zq, trim) if port else None

    vdd = blocks.header_vdd(header)
    with ThreadPoolExecutor(max_workers=2) as pool:
        if port:
            port_job = pool.submit(blocks.run_deck, folder / "port", "port",
                                   port_deck(header, netlist, vdd, zq, trim, post), "port_done")
        text, cpu = blocks.run_deck(folder / "static", "levels", levels_deck(header, netlist, vdd, zq, trim, post),
                                    "levels_done")
        if port:
            port_text, port_cpu = port_job.result()
    found = blocks.figures(text)
    trained_levels = [blocks.need(found, f"trained{level}_v") for level in range(4)]
    untrimmed_levels = [blocks.need(found, f"untrimmed{level}_v") for level in range(4)]
    common = [blocks.need(found, f"{tag}_cm") for tag, _ in cases(vdd, zq, trim)]

    print(f"zq = {zq}")
    print(f"trim = {trim}")
    if port:
        print(f"post = {post}")
    print(f"zq_error = {int(trained['zq_error'])}")
    print(f"trim_error = {int(trained['trim_error'])}")
    for level, value in enumerate(trained_levels):
        print(f"level{level}_mv = {1e3 * value:.2f}")
    print(f"rlm_trimmed = {measure.level_ratio(trained_levels):.4f}")
    print(f"rlm_untrimmed = {measure.level_ratio(untrimmed_levels):.4f}")
    print(f"rlm_model = {link.rlm(zq, trim):.4f}")
    print(f"outer_level_mv = {1e3 * trained_levels[3]:.1f}")
    print(f"vcm_min_v = {min(common):.4f}")
    print(f"vcm_max_v = {max(common):.4f}")
    if port:
        sensed = blocks.need(blocks.figures(port_text), "sensed_v") - blocks.need(found, "outer_v")
        frequency, voltage = read_port(folder / "port" / "port.txt")
        # Iport pulls the test current out of padp, so the port voltage is minus Z
        loss = measure.return_loss_db(frequency, -voltage, reference=blocks.RECEIVER)
        print(f"rl_min_db = {loss['min_db']:.2f}")
        print(f"rl_worst_mhz = {loss['worst_hz'] / 1e6:.0f}")
        print(f"pad_cap_pf = {1e12 * measure.pad_capacitance(frequency, -voltage, AC_STOP):.3f}")
        print(f"sensor_shift_uv = {1e6 * sensed:.3g}")
        cpu += port_cpu
    print(f"characterise_cpu_s = {sum(params['cpu_s'].values()):.0f}")
    print(f"static_cpu_s = {cpu:.0f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/levels"))
    return levels(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], port=reads_port(os.environ))
