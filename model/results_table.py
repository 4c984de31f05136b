"""The README's results table, read from the bench logs of one finished signoff run.

Each [[spec]] row of a configuration (its included files first) becomes one line: the figure that
its bench printed at tt, ss and ff, a range where the row also runs at the temperature ends or over
mismatch samples, and in brackets where the bench ran at a corner that the row does not judge. A
figure outside its limit on a row that is not a stretch goal is marked "(not met)". A bench run
whose log lacks the row's figure, or prints it twice with different values or as no number, fails
the table.

    python -m model.results_table signoff/nanpam4.toml build/signoff/nanpam4
"""

import argparse
import math
import re
import sys
from pathlib import Path

from model.config import ConfigError, read_settings
from model.cpu_table import TableError, bench_logs

CORNERS = ("tt", "ss", "ff")
HEADER = "| Figure | Limit | tt | ss | ff | Unit | Source | Bench |\n|---|---|---|---|---|---|---|---|"
# the source of rows whose text does not end in one
SOURCES = {
    "lane.model_eye_error_pct": "model and schematic, drv extracted",
    "lane.ibis_eye_error_pct": "IBIS-AMI model and schematic, drv extracted",
    "model.cal_clocks": "logic on the model",
    "channel": "channel model in ngspice",
    "logic": "logic on the model",
    "flow": "routed logic, OpenROAD on sky130hd",
}
TAIL = re.compile(r"\s*\((transistors|transistors, extracted driver|model)\)$")
# an instance line of drv, or the continuation line that ends one
DRV_INSTANCE = re.compile(r"(?im)^[x+].*\sdrv\s*$")


def spec_rows(configs):
    """[[spec]] rows in the (path, settings) of read_settings, those of the included files first."""
    rows = []
    for config, settings in configs:
        for row in settings.get("spec", []):
            if "." not in row.get("figure", ""):
                raise TableError(f"{config}: row {row.get('name')} has no figure of the form bench.name")
            rows.append(row)
    return rows


def carries_drv(configs, root):
    """Whether each bench carries the drawn driver: listed among its cells, or instanced in its deck."""
    carries = {}
    for config, settings in configs:
        for bench in settings.get("bench", []):
            if "deck" in bench:
                try:
                    carries[bench["name"]] = bool(DRV_INSTANCE.search((root / bench["deck"]).read_text()))
                except OSError as error:
                    raise TableError(f"{config}: cannot read the deck of {bench['name']}: {error}") from error
            else:
                carries[bench["name"]] = "drv" in bench.get("cell", [])
    return carries


def printed(log, name):
    """The one value that a run printed for a figure, as `name = value`."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{log.parent}: cannot read {log.name}: {error.strerror}") from error
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = {match[1] for line in text.splitlines() if (match := pattern.match(line))}
    if not found:
        raise TableError(f"{log.parent}: {name} is not printed in {log.name}")
    if len(found) > 1:
        raise TableError(f"{log.parent}: {name} is printed with {len(found)} values in {log.name}")
    (token,) = found
    try:
        value = float(token)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{log.parent}: {name} = {token!r} in {log.name} is not a number")
    return value


def run_dirs(bench_dir, corner, row):
    """The run folders of a row at one corner: the corner, its temperature ends, or its samples."""
    if row.get("samples"):
        return sorted(bench_dir.glob(f"{corner}_sample_*"))
    dirs = [bench_dir / corner] if (bench_dir / corner).is_dir() else []
    if "temp" in row.get("at", {}):
        dirs += sorted(bench_dir.glob(f"{corner}_temp_*"))
    return dirs


def number(value):
    return f"{value:.4g}"


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def cell(row, values, judged):
    if not values:
        return ""
    low, high = min(values), max(values)
    text = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    if not judged:
        return f"({text})"
    if not row.get("stretch") and any(outside(row, value) for value in values):
        text += " (not met)"
    return text


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) if parts else "printed"
    return f"{text} (stretch)" if row.get("stretch") else text


def source(row, drv_benches):
    bench = row["figure"].split(".")[0]
    match = TAIL.search(row.get("about", ""))
    if match and match[1] == "model":
        return "model"
    if match:
        return "schematic, drv extracted" if drv_benches.get(bench) else "schematic"
    return SOURCES.get(row["figure"]) or SOURCES.get(bench, "")


def table(config, run, root):
    try:
        configs = read_settings(config, root)
    except ConfigError as error:
        raise TableError(str(error)) from error
    benches = bench_logs(configs)
    drv_benches = carries_drv(configs, root)
    lines = [HEADER]
    if "lane" in benches:
        # the codes that the logic found at each corner, which every lane figure below was run with
        codes = []
        for corner in CORNERS:
            log = run / "spec/lane" / corner / benches["lane"]
            codes.append(" / ".join(f"{printed(log, name):g}" for name in ("zq", "trim", "post")))
        lines.append(f"| codes the logic found on the model: zq / trim / post | | {' | '.join(codes)} | | logic on the model | `lane` |")
    for row in spec_rows(configs):
        bench, name = row["figure"].split(".", 1)
        about = TAIL.sub("", row.get("about", row["name"]))
        if bench not in benches:
            # signoff fails such a row, and signoff/pending lists it with the part not built
            lines.append(f"| {about} | {limit(row)} |  |  |  | {row.get('unit', '')} | no bench yet | `{bench}` |")
            continue
        judged = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if row.get("samples") and corner != "tt":
                cells.append("")
                continue
            dirs = run_dirs(run / "spec" / bench, corner, row)
            values = [printed(where / benches[bench], name) for where in dirs]
            cells.append(cell(row, values, corner in judged))
        lines.append(
            f"| {about} | {limit(row)} | {' | '.join(cells)} | {row.get('unit', '')} "
            f"| {source(row, drv_benches)} | `{bench}` |"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path, help="the signoff configuration, from the project's root")
    parser.add_argument("run", type=Path, help="build/signoff/NAME of the finished run")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    args = parser.parse_args(argv)
    try:
        print(table(args.root / args.config, args.run, args.root))
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
