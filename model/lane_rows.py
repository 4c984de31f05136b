"""Which rows of the lane bench a `signoff sim` run met, which are open and which failed."""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

from model.config import ConfigError, read_settings

ROOT = Path(__file__).resolve().parent.parent
ROW_LINE = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<status>not measured|met|missed|measured)"
                      r"(?P<schematic> on the schematic)?: (?P<detail>.*)$")


class GarbledInput(ValueError):
    pass


def bench_rows(config, bench="lane"):
    """Rows whose figure the bench prints, those of the included files first, each with its stretch flag."""
    try:
        configs = read_settings(config, ROOT)
    except ConfigError as error:
        raise GarbledInput(str(error)) from error
    found = {row["name"]: bool(row.get("stretch", False))
             for _, settings in configs for row in settings.get("spec", [])
             if str(row.get("figure", "")).startswith(f"{bench}.")}
    if not found:
        raise GarbledInput(f"{config} holds no row of bench {bench}")
    return found


def read_pending(text):
    """Key and reason of every row of a pending file."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise GarbledInput(f"pending line {number} has a key and no reason: {line.strip()!r}")
        rows[words[0]] = words[1].strip()
    return rows


def not_built(pending, config_name, row):
    """The reason when the pending file lists the row as not built yet, else None."""
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row}", key) and "not built" in reason:
            return reason
    return None


def read_signoff(text):
    """Status and detail of each row that the run printed, from signoff's 'row NAME, STATUS: ...' lines."""
    printed = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise GarbledInput(f"an unread row line in signoff's output: {line!r}")
        name = match["name"]
        status = match["status"] + (match["schematic"] or "")
        if name in printed and printed[name] != (status, match["detail"]):
            raise GarbledInput(f"row {name} was printed twice with different results")
        printed[name] = (status, match["detail"])
    return printed


def judge(rows, printed, pending, config_name="nanpam4"):
    """(row, verdict, detail) for every row of the bench: verdict met, open, failed or stretch."""
    verdicts = []
    for row, stretch in rows.items():
        reason = not_built(pending, config_name, row)
        if row not in printed:
            if reason:
                verdicts.append((row, "open", f"not printed; {reason}"))
            else:
                verdicts.append((row, "failed", "no run printed this row"))
            continue
        status, detail = printed[row]
        if status.startswith(("met", "measured")):
            verdicts.append((row, "met", detail))
        elif status.startswith("not measured") and reason:
            verdicts.append((row, "open", f"not measured; {reason}"))
        elif stretch and status.startswith("missed"):
            verdicts.append((row, "stretch", f"{detail} (missed a stretch row, which gates nothing)"))
        else:
            verdicts.append((row, "failed", f"{detail} ({status})"))
    return verdicts


def report(verdicts):
    width = max(len(row) for row, _, _ in verdicts)
    lines = [f"  {verdict:8} {row:{width}}  {detail}" for row, verdict, detail in verdicts]
    counts = {word: sum(verdict == word for _, verdict, _ in verdicts) for word in ("met", "open", "failed", "stretch")}
    lines.append(f"lane rows: {counts['met']} met, {counts['open']} open, {counts['failed']} failed"
                 + f", {counts['stretch']} stretch missed" * bool(counts["stretch"]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.lane_rows")
    parser.add_argument("output", help="what signoff sim printed")
    parser.add_argument("--config", default=str(ROOT / "signoff/nanpam4.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--bench", default="lane")
    args = parser.parse_args(argv)
    try:
        rows = bench_rows(args.config, args.bench)
        pending = read_pending(Path(args.pending).read_text())
        printed = read_signoff(Path(args.output).read_text(errors="replace"))
        verdicts = judge(rows, printed, pending, Path(args.config).stem)
    except (GarbledInput, OSError) as error:
        print(f"lane rows: cannot judge: {error}")
        return 1
    print(report(verdicts))
    return int(any(verdict == "failed" for _, verdict, _ in verdicts))


if __name__ == "__main__":
    sys.exit(main())
