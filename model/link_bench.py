"""Model bench: characterise the blocks of the corner, train the logic on the link model, print its figures."""

import os
from pathlib import Path

import numpy as np

from model import blocks
from model.link import BER, Link, q_inverse
from model.train import train

ROOT = Path(__file__).resolve().parent.parent

# Random parts of the timing estimate. ngspice transients are noiseless, so these are
# assumptions, printed with the figure.
NOISE_V = 1.0e-3
RANDOM_JITTER_S = 1.0e-12
DETERMINISTIC_JITTER_S = 25e-12
ASSUMPTIONS = [
    ("noise_mv_rms", NOISE_V * 1e3,
     "voltage noise at the receiver, an allowance for supply and crosstalk; tail and termination "
     "thermal noise computes to about 25 uV rms in 2 GHz"),
    ("random_jitter_ps_rms", RANDOM_JITTER_S * 1e12,
     "random jitter of the bench clock source and the clock buffers, assumed"),
    ("deterministic_jitter_ps", DETERMINISTIC_JITTER_S * 1e12,
     "dual-Dirac, peak to peak: the budget of each output UI within 25 ps of 500 ps, which the "
     "model's single pulse responses do not carry"),
]


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build_link(folder, receiver=True):
    """Characterise the corner of $SIGNOFF_HEADER with the cells of $SIGNOFF_NETLIST."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    params = blocks.characterise(folder / "blocks", header, netlist, os.environ.get("SIGNOFF_CORNER"),
                                 receiver=receiver)
    link = Link(params)
    link.to_json(folder / "link.json")
    return link, params


def plot_bathtub(offsets, ratio, margin, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy(offsets, np.maximum(ratio, 1e-30), color="tab:blue")
    axes.axhline(BER, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("error ratio, sub-eye with the least margin")
    axes.set_title(f"model at {corner}: timing margin {margin:.3f} UI at {BER:g}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def model(args=None):
    folder = run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    link, params = build_link(folder)
    cpu = sum(params["cpu_s"].values())

    result = train(link, folder / "train")
    zq, trim = result["zq"], result["trim"]
    print(f"cal_clocks = {result['cal_clocks']}")
    print(f"trained_zq = {zq}")
    print(f"trained_trim = {trim}")
    print(f"zq_error = {int(result['zq_error'])}")
    print(f"trim_error = {int(result['trim_error'])}")
    print(f"timeout = {int(result['timeout'])}")

    post = link.best_post(zq, trim)
    eye = link.eye(post, zq, trim)
    print(f"best_post = {post}")
    print(f"model_eye_height_mv = {eye['height_mv']:.2f}")
    print(f"model_eye_width_ui = {eye['width_ui']:.4f}")
    print(f"model_rlm = {link.rlm(zq, trim):.4f}")

    margins = link.timing_margins_ui(post, zq, trim, NOISE_V, RANDOM_JITTER_S, DETERMINISTIC_JITTER_S)
    worst = int(np.argmin(margins))
    offsets, ratio = link.bathtub(post, zq, trim, NOISE_V, RANDOM_JITTER_S, DETERMINISTIC_JITTER_S, worst)
    for name, value, basis in ASSUMPTIONS:
        print(f"note: assumed {name.replace('_', ' ')} {value:g}: {basis}")
    print(f"note: Q at {BER:g} is {q_inverse(BER):.3f}; margins of sub-eyes 0, 1, 2 (lowest first) are "
          + ", ".join(f"{margin:.4f}" for margin in margins) + " UI")
    print(f"timing_margin_ui = {margins[worst]:.4f}")
    plot_bathtub(offsets, ratio, margins[worst], corner, folder / "bathtub.png")
    print(f"characterise_cpu_s = {cpu:.0f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return 0
