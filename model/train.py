"""Training of the lane logic on a link model: the RTL in Icarus through cocotb."""

import json
import os
import sys
from pathlib import Path

import model

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "logic"
TOP = "txlogic"
SCENARIOS = ("normal", "reset_during_training", "write_during_training")


def build(folder):
    """Compile the RTL for cocotb into folder/sim_build; the runner to test with."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not RTL:
        raise FileNotFoundError(f"no RTL under {ROOT / 'rtl'}")
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    return runner


def simulate(runner, folder, env, name, testcase=None, test_filter=None):
    """Run cocotb tests of the logic bench in folder; (tests run, tests failed) from its results file."""
    from cocotb_tools.check_results import get_results

    folder = Path(folder).resolve()
    results = folder / f"{name}.xml"
    results.unlink(missing_ok=True)
    # the runner hands our sys.path to the simulator's Python, which must find the bench and the same
    # model package as ours from another working directory
    package_root = Path(os.path.abspath(model.__file__)).parent.parent
    saved = list(sys.path)
    sys.path[:0] = [str(BENCH), str(package_root)]
    try:
        runner.test(test_module="logic_bench", hdl_toplevel=TOP, testcase=testcase, test_filter=test_filter,
                    build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), log_file=folder / f"{name}.log", extra_env=env)
    finally:
        sys.path[:] = saved
    return get_results(results)


def train(link, folder, post: int = 0, case: str = "normal") -> dict:
    """Reset, enable and train the logic on the link model; returns
    {"zq": int, "trim": int, "post": int, "zq_error": bool, "trim_error": bool, "timeout": bool,
     "cal_clocks": int, "trace": [(word_clock, state, zq, trim), ...]}."""
    if case not in SCENARIOS:
        raise ValueError(f"unknown training case {case!r}, expected one of {', '.join(SCENARIOS)}")
    if post is None or int(post) != post or not 0 <= post <= 15:
        raise ValueError(f"post must be a code 0 to 15, got {post}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    link.to_json(folder / "link.json")
    output = folder / "train.json"
    output.unlink(missing_ok=True)

    runner = build(folder)
    env = {"LOGIC_LINK": str(folder / "link.json"), "LOGIC_RESULT": str(output),
           "LOGIC_CASE": case, "LOGIC_POST": str(int(post))}
    tests, failed = simulate(runner, folder, env, "train", testcase="train")
    if tests != 1 or failed or not output.exists():
        raise RuntimeError(f"logic training failed in simulation ({tests} run, {failed} failed), "
                           f"see {folder / 'train.log'}")

    found = json.loads(output.read_text())
    if found["violations"]:
        raise RuntimeError("logic training broke a rule of the sequence: " + "; ".join(found["violations"]))
    if found["cal_clocks"] is None:
        raise RuntimeError("logic training never finished")
    return {
        "zq": int(found["zq"]), "trim": int(found["trim"]), "post": int(found["post"]),
        "zq_error": bool(found["zq_error"]), "trim_error": bool(found["trim_error"]),
        "timeout": bool(found["timeout"]), "cal_clocks": int(found["cal_clocks"]),
        "trace": [tuple(int(value) for value in entry) for entry in found["trace"]],
    }
