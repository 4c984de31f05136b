"""The lane's row verdicts on canned signoff output, and the README's main command itself."""

import re
import subprocess
from pathlib import Path

import pytest

from model import lane_rows
from model.lane_rows import GarbledInput

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/lane_rows"
CONFIG = ROOT / "signoff/nanpam4.toml"
LANE = ["prbs_errors_tt", "prbs_errors", "prbs_symbols", "eye_height", "eye_width", "model_agreement",
        "ibis_agreement", "energy", "ibis_replay_rising", "ibis_replay_falling"]


def verdicts(case, pending="pending"):
    printed = lane_rows.read_signoff((CASES / case).read_text())
    rows = lane_rows.bench_rows(CONFIG)
    found = lane_rows.judge(rows, printed, lane_rows.read_pending((CASES / pending).read_text()))
    return {row: verdict for row, verdict, _ in found}


def run(capsys, case, pending="pending", config=CONFIG):
    code = lane_rows.main([str(CASES / case), "--config", str(config), "--pending", str(CASES / pending)])
    return code, capsys.readouterr().out


def test_project_lane_rows():
    rows = lane_rows.bench_rows(CONFIG)
    assert list(rows) == LANE
    assert rows["energy"] and not rows["eye_height"]


def test_rows_of_an_include_come_first():
    rows = lane_rows.bench_rows(CASES / "config.toml")
    assert rows == {"prbs_errors": False, "eye_height": False, "lane_cpu": True}


def test_not_built_reads_keys_with_wildcards_and_the_reason():
    pending = lane_rows.read_pending((CASES / "pending").read_text())
    assert lane_rows.not_built(pending, "nanpam4", "flow_drc") == "the logic's OpenROAD flow is not built yet"
    assert lane_rows.not_built(pending, "nanpam4", "ibis_agreement")
    assert lane_rows.not_built(pending, "nanpam4", "eye_height") is None
    assert lane_rows.not_built(pending, "drv", "ibis_agreement") is None


def test_every_row_met(capsys):
    assert set(verdicts("met.txt").values()) == {"met"}
    code, out = run(capsys, "met.txt")
    assert code == 0
    assert "lane rows: 10 met, 0 open, 0 failed" in out


def test_row_not_built_is_open(capsys):
    found = verdicts("open.txt")
    assert found["ibis_agreement"] == "open"
    assert [row for row, verdict in found.items() if verdict != "met"] == ["ibis_agreement"]
    code, out = run(capsys, "open.txt")
    assert code == 0
    assert "lane rows: 9 met, 1 open, 0 failed" in out
    assert "the IBIS-AMI model is not built yet" in out


def test_unmeasured_row_fails_unless_pending_says_not_built(capsys, tmp_path):
    (tmp_path / "pending").write_text("nanpam4:spec:flow_drc  the logic's OpenROAD flow is not built yet\n"
                                      "nanpam4:spec:ibis_agreement  the model reads 30% at ff\n")
    code, out = run(capsys, "open.txt", tmp_path / "pending")
    assert code == 1
    assert "failed   ibis_agreement" in out


def test_missed_row_fails_though_pending_lists_it(capsys):
    found = verdicts("failed.txt")
    assert found["eye_height"] == "failed"
    assert found["ibis_agreement"] == "open"
    code, out = run(capsys, "failed.txt")
    assert code == 1
    assert "lane rows: 8 met, 1 open, 1 failed" in out


def test_row_no_run_printed_fails(capsys):
    found = verdicts("missing.txt")
    assert found["prbs_symbols"] == "failed"
    code, out = run(capsys, "missing.txt")
    assert code == 1
    assert "no run printed this row" in out


def test_row_not_built_and_not_printed_is_open(tmp_path):
    text = "\n".join(line for line in (CASES / "open.txt").read_text().splitlines()
                     if not line.startswith("row ibis_agreement"))
    rows = lane_rows.bench_rows(CONFIG)
    pending = lane_rows.read_pending((CASES / "pending").read_text())
    found = {row: verdict for row, verdict, _ in lane_rows.judge(rows, lane_rows.read_signoff(text), pending)}
    assert found["ibis_agreement"] == "open"


def test_stretch_row_missed_gates_nothing(capsys):
    assert verdicts("stretch.txt")["energy"] == "stretch"
    code, out = run(capsys, "stretch.txt")
    assert code == 0
    assert "1 stretch missed" in out


def test_empty_output_fails_every_built_row(capsys, tmp_path):
    (tmp_path / "empty.txt").write_text("")
    code, out = run(capsys, tmp_path / "empty.txt")
    assert code == 1
    assert "lane rows: 0 met, 1 open, 9 failed" in out


def test_garbled_inputs_fail(capsys):
    with pytest.raises(GarbledInput):
        lane_rows.read_signoff((CASES / "garbled.txt").read_text())
    with pytest.raises(GarbledInput):
        lane_rows.read_pending((CASES / "pending_garbled").read_text())
    with pytest.raises(GarbledInput):
        lane_rows.bench_rows(CASES / "config_garbled.toml")
    for case, pending, config in (("garbled.txt", "pending", CONFIG), ("open.txt", "pending_garbled", CONFIG),
                                  ("open.txt", "pending", CASES / "config_garbled.toml"),
                                  ("absent.txt", "pending", CONFIG)):
        code, out = run(capsys, case, pending, config)
        assert code == 1
        assert "cannot judge" in out


def test_row_printed_twice_differently_is_garbled():
    text = (CASES / "open.txt").read_text() + "row eye_height, missed: 12 mV (at least 40) at tt\n"
    with pytest.raises(GarbledInput):
        lane_rows.read_signoff(text)


@pytest.mark.lane
def test_readme_main_command():
    """make venv lane, as the README gives it: a whole lane at tt, 10 to 15 minutes."""
    plot = ROOT / "build/lane/eye_tt.png"
    plot.unlink(missing_ok=True)
    done = subprocess.run(["make", "venv", "lane"], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(done.stdout[-6000:], done.stderr[-3000:])
    assert done.returncode == 0
    assert plot.stat().st_size > 10000
    assert re.search(r"^lane rows: \d+ met, \d+ open, 0 failed", done.stdout, re.M)
    for row in LANE:
        assert re.search(rf"^  (met|open)\s+{row} ", done.stdout, re.M), row
