"""CPU seconds of every sign-off bench, summed from the cpu_s lines of one finished run."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from model.config import ConfigError, read_settings

CPU_LINE = re.compile(r"^cpu_s\s*=(?P<value>.*)$")
CORNERS = ("tt", "ss", "ff")
COLUMNS = CORNERS + ("temperatures", "samples")
TEMPERATURE = re.compile(r"^(tt|ss|ff)_temp_-?\d+$")
SAMPLE = re.compile(r"^(tt|ss|ff)_sample_\d+$")


class TableError(Exception):
    pass


@dataclass
class Bench:
    name: str
    log: str
    sums: dict = field(default_factory=lambda: dict.fromkeys(COLUMNS, 0.0))
    runs: dict = field(default_factory=lambda: dict.fromkeys(COLUMNS, 0))

    @property
    def total(self):
        return sum(self.sums.values())


def read_benches(config, root):
    """Log file name of each bench of a configuration and its included files."""
    try:
        return bench_logs(read_settings(config, root))
    except ConfigError as error:
        raise TableError(str(error)) from error


def bench_logs(configs):
    """Log file name of each bench in the (path, settings) of read_settings."""
    benches = {}
    for config, settings in configs:
        for bench in settings.get("bench", []):
            if "deck" in bench:
                benches[bench["name"]] = "run.log"
            elif "command" in bench:
                benches[bench["name"]] = "command.log"
            else:
                raise TableError(f"{config}: bench {bench.get('name')} has neither a deck nor a command")
    return benches


def cpu_seconds(log):
    """The one cpu_s figure that a run printed."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{log.parent}: cannot read {log.name}: {error.strerror}") from error
    values = [match["value"].strip() for line in text.splitlines() if (match := CPU_LINE.match(line))]
    if not values:
        raise TableError(f"{log.parent}: no cpu_s line in {log.name}")
    if len(values) > 1:
        raise TableError(f"{log.parent}: {len(values)} cpu_s lines in {log.name}")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{log.parent}: cpu_s = {values[0]!r} in {log.name} is not a number of seconds")
    return value


def column(where):
    if where in CORNERS:
        return where
    if TEMPERATURE.match(where):
        return "temperatures"
    if SAMPLE.match(where):
        return "samples"
    return None


def sum_spec(spec, benches, errors, missed, required=True):
    """Bench totals of one spec folder, adding every problem to errors and its bench to missed."""
    found = {}
    names = list(benches) if required else sorted(path.name for path in spec.iterdir() if path.is_dir())
    for name in names:
        if name not in benches:
            errors.append(f"{spec / name}: bench {name} is not in the configuration")
            missed.add(name)
            continue
        folder = spec / name
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            errors.append(f"{folder}: bench {name} has no run folder")
            missed.add(name)
            continue
        bench = Bench(name, benches[name])
        for run in runs:
            kind = column(run.name)
            if kind is None:
                errors.append(f"{run}: a run folder of no corner, temperature or sample")
                missed.add(name)
                continue
            try:
                bench.sums[kind] += cpu_seconds(run / bench.log)
            except TableError as error:
                errors.append(str(error))
                missed.add(name)
                continue
            bench.runs[kind] += 1
        found[name] = bench
    return found


@dataclass
class Configuration:
    name: str
    benches: dict
    faults: float
    checks: dict

    @property
    def spec(self):
        return sum(bench.total for bench in self.benches.values())


def read_configuration(folder, errors, missed):
    # the configuration is read from the project that holds build/signoff/NAME, so that a run
    # of another clone is judged by its own benches
    folder = folder.resolve()
    root = folder.parents[2]
    try:
        report = json.loads((folder / "report.json").read_text())
        checks = {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{folder}: cannot read the check times of report.json: {error}") from error
    if "spec" not in checks:
        raise TableError(f"{folder}: report.json has no spec check")
    benches = read_benches(root / "signoff" / f"{folder.name}.toml", root)
    if not (folder / "spec").is_dir():
        raise TableError(f"{folder}: no spec folder")

    spec = sum_spec(folder / "spec", benches, errors, missed)

    # faults run only the benches that should catch them, in copies of the project
    faults = 0.0
    for run in sorted((folder / "faults").glob("*/run/spec")):
        faults += sum(bench.total for bench in sum_spec(run, benches, errors, missed, required=False).values())
    return Configuration(folder.name, spec, faults, checks)


def seconds(value, runs=1):
    return f"{value:.1f}" if runs else ""


def bench_table(configurations):
    lines = ["| Configuration | Bench | tt | ss | ff | Temperatures | Samples | Total |",
             "|---|---|---|---|---|---|---|---|"]
    for configuration in configurations:
        for bench in configuration.benches.values():
            cells = [seconds(bench.sums[kind], bench.runs[kind]) for kind in COLUMNS]
            lines.append(f"| {configuration.name} | {bench.name} | " + " | ".join(cells) + f" | {seconds(bench.total)} |")
    return lines


def check_table(configurations):
    lines = ["| Configuration | Check | Wall s | CPU s |", "|---|---|---|---|"]
    for configuration in configurations:
        for name, wall in configuration.checks.items():
            if name == "spec":
                lines.append(f"| {configuration.name} | spec | {wall:.1f} | {configuration.spec:.1f} |")
            elif name == "faults":
                lines.append(f"| {configuration.name} | faults | {wall:.1f} | {configuration.faults:.1f} |")
            elif wall > 0:
                lines.append(f"| {configuration.name} | {name} | {wall:.1f} | |")
    spec = sum(configuration.spec for configuration in configurations)
    lines.append(f"| all | spec | | {spec:.1f} |")
    return lines


def read_stages(path):
    """Name and wall seconds of each CI stage, one 'NAME SECONDS' line a stage."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read the stage times {path}: {error.strerror}") from error
    stages = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.rsplit(None, 1)
        try:
            if len(words) != 2:
                raise ValueError
            value = float(words[1])
            if not math.isfinite(value) or value < 0:
                raise ValueError
        except ValueError:
            raise TableError(f"{path} line {number} is not a stage name and its seconds: {line!r}") from None
        stages.append((words[0], value))
    if not stages:
        raise TableError(f"{path} holds no stage")
    return stages


def stage_table(stages):
    return ["| CI stage | Wall s |", "|---|---|"] + [f"| {name} | {value:.0f} |" for name, value in stages]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.cpu_table")
    parser.add_argument("folders", nargs="+", type=Path, help="build/signoff/NAME of each configuration")
    parser.add_argument("--stages", type=Path, help="CI stage times that .ci/run writes")
    args = parser.parse_args(argv)

    errors = []
    missed = set()
    configurations = []
    stages = None
    for folder in args.folders:
        try:
            configurations.append(read_configuration(folder, errors, missed))
        except TableError as error:
            errors.append(str(error))
    if args.stages:
        try:
            stages = read_stages(args.stages)
        except TableError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"cpu table: {error}")
        if missed:
            print(f"cpu table: benches without CPU seconds: {', '.join(sorted(missed))}")
        print(f"cpu table: {len(errors)} problems, no table written")
        return 1

    print("\n".join(bench_table(configurations)))
    print()
    print("\n".join(check_table(configurations)))
    if stages:
        print()
        print("\n".join(stage_table(stages)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
