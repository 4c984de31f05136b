"""Logic bench: the Icarus reset test, and the self-checking cocotb bench on the link model at tt, ss and ff."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

from model import blocks, measure
from model import train as training
from model.link import Link

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
CASES_PER_CORNER = 31


# figures of the cases

def criterion(link, zq, trim):
    """s2 - (s1 + s3) / 2 of the settled pad levels in volts; positive asks for a higher trim code."""
    v = [link.pad_level_v(level, zq, trim) for level in range(4)]
    return (v[2] - v[1]) - ((v[1] - v[0]) + (v[3] - v[2])) / 2


def trim_beyond(link, zq):
    """True when the trim that balances the levels lies outside codes 0 to 63."""
    return criterion(link, zq, 63) > 0 or criterion(link, zq, 0) < 0


def trim_unresolved(link, zq, step_v):
    """True when the criterion at trim code 0 or 63 lies within two ladder steps of zero.

    The logic reads each level to a ladder step and forms 2 s2 - s1 - s3 with weights 1, 3, 3 and 1,
    so its sign can differ from the exact one while that sum is below 4 steps, and trim_error at an
    end code can go either way."""
    step_v = float(step_v)
    if not np.isfinite(step_v) or step_v <= 0:
        raise ValueError(f"a ladder step must be a positive number of volts, got {step_v}")
    return any(abs(criterion(link, zq, end)) < 2 * step_v for end in (0, 63))


def prbs_errors(levels):
    """Bit errors of a captured symbol stream against PRBS7 at its best rotation, and the bits compared."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size < 127:
        raise ValueError(f"a PRBS7 check needs 127 symbols or more, got {levels.size}")
    sent = measure.gray_bits(levels)
    period = measure.prbs7_levels(127)
    best = min(int(np.count_nonzero(measure.gray_bits(period[(offset + np.arange(levels.size)) % 127]) != sent))
               for offset in range(127))
    return best, int(sent.size)


def worst_clocks(figures):
    """Longest calibration among the cases' figures, None when no case trained."""
    clocks = [entry.get("cal_clocks") for entry in figures]
    clocks = [value for value in clocks if value is not None]
    return max(clocks) if clocks else None


# runs

def netlist_source(path):
    """The cells of a netlist and those of them that are extracted, for the log."""
    text = Path(path).read_text()
    cells = re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I)
    extracted = re.findall(r"^\* (\w+), extracted by ", text, re.M)
    return f"{path}: {len(cells)} subcircuits, extracted: {', '.join(extracted) or 'none'}"


def reset_unknowns(folder, sources=None):
    """Outputs left unknown after reset in the Icarus reset test."""
    folder = Path(folder)
    image = folder / "reset.vvp"
    sources = training.RTL if sources is None else sources
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), *map(str, sources),
                               str(RESET_BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on the reset test: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"the reset test did not finish (exit {ran.returncode}), see {folder / 'reset.log'}")
    for line in ran.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return int(found[0])


def corner_params(corner, folder, params=None, netlist=None, header=None):
    """Link parameters of a corner for training, characterised from its blocks or read from a file.

    The netlist is the one that sign-off hands the lane, the drawn driver's extraction in it, and
    build/cells only when the bench runs on its own. The logic trains on the currents, the
    termination, the pad step, the ladder and zqcal, so no post-cursor step is characterised.
    """
    if params is not None:
        return json.loads(Path(params.format(corner=corner)).read_text())
    folder = Path(folder)
    header = header or blocks.corner_header(corner, folder)
    netlist = netlist or blocks.cell_netlist(folder)
    return blocks.characterise(folder, header, netlist, corner=corner, receiver=False)


def bench_cases(xml_path):
    """(name, failed) of every test case in a cocotb results file."""
    cases = []
    for case in ElementTree.parse(xml_path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), failed))
    return cases


def run_corner(corner, folder, link):
    """Run every case of the cocotb bench on the link of one corner; the cases, and those that failed."""
    folder.mkdir(parents=True, exist_ok=True)
    link.to_json(folder / "link.json")
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    runner = training.build(folder)
    env = {"LOGIC_LINK": str(folder / "link.json"), "LOGIC_RESULTS": str(records), "LOGIC_CORNER": corner}
    training.simulate(runner, folder, env, "bench", test_filter=r"\.(?!train$)\w+$")

    cases = bench_cases(folder / "bench.xml")
    written = {}
    if records.exists():
        for line in records.read_text().splitlines():
            entry = json.loads(line)
            written[entry["case"]] = entry
    if len(cases) < CASES_PER_CORNER:
        raise RuntimeError(f"only {len(cases)} logic cases ran at {corner}, see {folder / 'bench.log'}")

    unjudged = [name for name, _ in cases if written.get(name, {}).get("figures", {}).get("trim_error_unjudged")]
    print(f"trim_error not judged at {corner}, the criterion within two ladder steps of an end code: "
          f"{', '.join(unjudged) if unjudged else 'no case'}")

    failed = []
    for name, cocotb_failed in cases:
        entry = written.get(name)
        if cocotb_failed or entry is None or not entry["passed"]:
            reason = "; ".join(entry["failures"]) if entry else "no result written"
            failed.append(name)
            print(f"FAIL {corner} {name}: {reason}")
    return cases, failed, written


def plot_trace(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = ["RESET", "BIAS_UP", "ZQ", "TRIM", "ACTIVE", "IDLE"]
    clocks = [entry[0] for entry in trace]
    figure, (codes, states) = pyplot.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 1]})
    codes.step(clocks, [entry[2] for entry in trace], where="post", label="zq")
    codes.step(clocks, [entry[3] for entry in trace], where="post", label="trim")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 65)
    codes.grid(True, alpha=0.3)
    codes.legend(loc="lower right", fontsize=8)
    codes.set_title(title, fontsize=9)
    states.step(clocks, [entry[1] for entry in trace], where="post", color="tab:gray")
    states.set_yticks(range(5))
    states.set_yticklabels(names[:5], fontsize=7)
    states.set_xlabel("word clocks from reset release")
    states.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.logic")
    parser.add_argument("--params", help="link parameter file per corner, with {corner} in its name, "
                                         "instead of characterising the blocks")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners characterised at once")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    unknowns = reset_unknowns(folder)

    # the corners' block runs are independent ngspice jobs; sign-off's own header serves its corner
    netlist = os.environ.get("SIGNOFF_NETLIST")
    own_corner = os.environ.get("SIGNOFF_CORNER")
    if netlist:
        print(f"note: netlist {netlist_source(netlist)}")
    params, broken = {}, []
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {corner: pool.submit(corner_params, corner, folder / corner / "blocks", args.params, netlist,
                                    os.environ.get("SIGNOFF_HEADER") if corner == own_corner else None)
                for corner in CORNERS}
        for corner, job in jobs.items():
            try:
                params[corner] = job.result()
                Link(params[corner])
            except Exception as error:
                broken.append(corner)
                print(f"FAIL {corner} link model: {type(error).__name__}: {error}")
    print(f"characterise_wall_s = {time.time() - started:.0f}")

    # each corner's cases run in an Icarus of their own
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = {corner: pool.submit(run_corner, corner, folder / corner, Link(params[corner])) for corner in params}
        results = {corner: job.result() for corner, job in runs.items()}

    # a corner without a link runs none of its cases, and each of them counts as failed
    tests, failures = 0, CASES_PER_CORNER * len(broken)
    for corner, (cases, failed, written) in results.items():
        tests += len(cases)
        failures += len(failed)
        clocks = worst_clocks(entry["figures"] for entry in written.values())
        if clocks is not None:
            print(f"cal_clocks_max_{corner} = {clocks}")
        nominal = written.get("prbs")
        if nominal and "zq" in nominal["figures"]:
            print(f"zq_{corner} = {nominal['figures']['zq']}")
            print(f"trim_{corner} = {nominal['figures']['trim']}")
        if corner == "tt":
            result = training.train(Link(params[corner]), folder / "tt" / "train")
            plot_trace(result["trace"], folder / "trace_tt.png",
                       f"training at tt on the link model: zq {result['zq']}, trim {result['trim']}, "
                       f"done after {result['cal_clocks']} word clocks")

    print(f"reset_unknowns = {unknowns}")
    print(f"tests = {tests}")
    print(f"failures = {failures}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {blocks.cpu_seconds():.0f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
