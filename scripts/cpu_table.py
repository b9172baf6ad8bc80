#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\) = (.*?)\s*$", re.M)
BENCH_CPU = re.compile(r"^\s*bench_cpu_seconds\s*=\s*(.*?)\s*$", re.M)
SOURCES = {"run.log": (ELAPSED, "ngspice elapsed"), "command.log": (BENCH_CPU, "bench CPU")}
NESTED_SIGNOFF = re.compile(r"&&\s*'?(?:[^\s']*/)?signoff'?\s+run\b")
NOT_TIMED = "not timed"


class InputError(Exception):
    pass


@dataclass
class Run:
    group: str
    path: str
    seconds: float | None
    label: str


@dataclass
class Configuration:
    name: str
    folder: Path
    cores: int
    runs: list = field(default_factory=list)


@dataclass
class Group:
    name: str
    runs: list

    @property
    def timed(self):
        return [run for run in self.runs if run.seconds is not None]

    @property
    def untimed(self):
        return [run for run in self.runs if run.seconds is None]

    @property
    def total(self):
        return sum(run.seconds for run in self.timed)

    @property
    def longest(self):
        return max(self.timed, key=lambda run: run.seconds, default=None)

    def bound(self, cores):
        """Greedy list scheduling on this many cores ends no later than this."""
        longest = self.longest
        return self.total / cores + longest.seconds if longest else 0.0


@dataclass
class Stage:
    name: str
    wall: float
    user: float
    system: float

    @property
    def cpu(self):
        return self.user + self.system


# reading the inputs

def seconds_from(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number of seconds") from None
    if not math.isfinite(value) or value < 0:
        raise InputError(f"{where}: {text!r} is not a number of seconds")
    return value


def read_seconds(log):
    pattern, _ = SOURCES[log.name]
    found = pattern.findall(log.read_text(errors="replace"))
    return seconds_from(found[-1], log) if found else None


def wraps_signoff(log):
    """A fault's rerun logs a whole sign-off run in its run.log, and the simulations of that run lie below it."""
    if log.name != "run.log":
        return False
    if (log.parent / "run" / ".signoff").exists():
        return True
    command = log.with_name(log.name + ".cmd")
    return command.is_file() and bool(NESTED_SIGNOFF.search(command.read_text(errors="replace")))


def group_of(relative):
    parts = relative.parts
    if parts[0] == "faults" and len(parts) > 1:
        return f"faults:{parts[1]}"
    return parts[0]


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def find_runs(folder):
    if not folder.is_dir():
        raise InputError(f"{folder}: no such sign-off folder")
    runs = []
    for top, folders, files in os.walk(folder):
        folders.sort()
        # a command bench's own simulations are in its bench CPU
        if "command.log" in files:
            folders.clear()
        for name in sorted(files):
            log = Path(top) / name
            if name not in SOURCES or wraps_signoff(log):
                continue
            relative = log.parent.relative_to(folder)
            if not relative.parts:
                continue
            seconds = read_seconds(log)
            label = SOURCES[name][1] if seconds is not None else NOT_TIMED
            runs.append(Run(group_of(relative), relative.as_posix(), seconds, label))
    if not runs:
        raise InputError(f"{folder}: holds no run.log or command.log")
    return runs


def parse_signoff(text):
    name, _, rest = text.partition("=")
    folder, _, cores = rest.rpartition("=")
    if not name or not folder or not cores:
        raise InputError(f"--signoff {text}: give NAME=DIR=CORES")
    if not cores.isdigit() or int(cores) < 1:
        raise InputError(f"--signoff {text}: {cores!r} is not a number of cores")
    return Configuration(name, Path(folder), int(cores))


def parse_stage(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise InputError(f"--stage {text}: give NAME=FILE")
    return read_stage(name, Path(path))


def read_stage(name, path):
    try:
        lines = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise InputError(f"{path}: stage {name} cannot be read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 3:
        raise InputError(f"{path}: stage {name} needs one line WALL USER SYS")
    return Stage(name, *(seconds_from(word, path) for word in words))


def groups_of(runs):
    # spec runs first and faults last, as sign-off runs them
    names = sorted({run.group for run in runs}, key=lambda name: (name != "spec", name.split(":")[0] == "faults", name))
    return [Group(name, sorted((run for run in runs if run.group == name), key=lambda run: natural(run.path)))
            for name in names]


# the estimate

def cores_of(configuration, group, groups):
    """Sign-off plants its faults side by side and gives each an equal share of the cores."""
    if not group.name.startswith("faults:"):
        return configuration.cores
    faults = [other for other in groups if other.name.startswith("faults:") and not other.name.startswith("faults:clean-")]
    return max(1, configuration.cores // max(1, len(faults)))


def configuration_seconds(configuration):
    """Each group after the one before, but the faults side by side."""
    groups = groups_of(configuration.runs)
    alone = [group.bound(cores_of(configuration, group, groups)) for group in groups if not group.name.startswith("faults:")]
    beside = [group.bound(cores_of(configuration, group, groups)) for group in groups if group.name.startswith("faults:")]
    return sum(alone) + max(beside, default=0.0)


def critical_path(configurations, stages, side=("test",)):
    """Layout runs alone, then the side stages one after another on one core beside each other sign-off run.

    Returns the paths and the critical one.
    """
    paths = {", ".join(side): sum(stages[name].cpu for name in side)}
    paths |= {configuration.name: configuration_seconds(configuration)
              for configuration in configurations if configuration.name not in side}
    critical = max(paths, key=paths.get)
    return paths, critical, stages["layout"].wall + paths[critical]


def measured_path(stages, side=("test",)):
    """The same paths from the stages' own wall times."""
    walls = [sum(stages[name].wall for name in side)]
    walls += [stage.wall for name, stage in stages.items() if name != "layout" and name not in side]
    return stages["layout"].wall + max(walls)


# printing

def number(value):
    return f"{value:.10g}"


def seconds(value):
    return "-" if value is None else f"{value:.1f}"


def table(headers, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [headers, *rows]) for column in range(len(headers))]
    numeric = [all(re.fullmatch(r"[\d.]+|-", row[column]) for row in rows) and any(row[column] != "-" for row in rows)
               for column in range(len(headers))]

    def line(row):
        cells = [cell.rjust(width) if right else cell.ljust(width) for cell, width, right in zip(row, widths, numeric)]
        return "  ".join(cells).rstrip()

    return [line(headers), *map(line, rows)]


def report(configurations, stages, scale, budget, side=("test",)):
    lines = ["runs"]
    rows = [[configuration.name, group.name, run.path, seconds(run.seconds), run.label]
            for configuration in configurations for group in groups_of(configuration.runs) for run in group.runs]
    lines += table(["configuration", "group", "run", "seconds", "label"], rows)

    lines += ["", "groups"]
    rows = []
    for configuration in configurations:
        for group in groups_of(configuration.runs):
            longest = group.longest
            rows.append([configuration.name, group.name, len(group.runs), seconds(group.total if longest else None),
                         seconds(longest.seconds if longest else None), longest.path if longest else "-", len(group.untimed)])
    lines += table(["configuration", "group", "runs", "seconds", "longest", "longest run", NOT_TIMED], rows)
    untimed = [[configuration.name, group.name, run.path] for configuration in configurations
               for group in groups_of(configuration.runs) for run in group.untimed]
    if untimed:
        lines += ["", "runs not timed"]
        lines += table(["configuration", "group", "run"], untimed)

    lines += ["", "stages"]
    lines += table(["stage", "wall", "user+sys"], [[stage.name, f"{stage.wall:.1f}", f"{stage.cpu:.1f}"] for stage in stages.values()])

    lines += ["", "estimate on this machine"]
    rows = []
    for configuration in configurations:
        groups = groups_of(configuration.runs)
        for group in groups:
            cores = cores_of(configuration, group, groups)
            rows.append([configuration.name, group.name, cores, seconds(group.bound(cores) if group.timed else None)])
    lines += table(["configuration", "group", "cores", "seconds/cores+longest"], rows)
    lines.append("the bound covers the timed runs only, not the rest of a sign-off stage's wall time, and the faults run side by side")

    paths, critical, total = critical_path(configurations, stages, side)
    timed = {", ".join(side)} | {configuration.name for configuration in configurations if any(run.seconds is not None for run in configuration.runs)}
    lines.append("")
    rows = [[name, seconds(value if name in timed else None), "critical" if name == critical else "" if name in timed else NOT_TIMED]
            for name, value in paths.items()]
    lines += table(["path", "seconds", ""], rows)
    lines.append(f"critical path: layout {stages['layout'].wall:.1f} s + {critical} {paths[critical]:.1f} s = {total:.1f} s")
    walls = measured_path(stages, side)
    lines.append(f"measured: layout and the longest path beside it took {walls:.1f} s of wall time, "
                 f"{walls * scale:.1f} s at {number(scale)} times")
    estimate = total * scale
    verdict = "within" if estimate <= budget else "over"
    lines.append(f"estimate: {estimate:.1f} s at {number(scale)} times the CPU, budget {number(budget)} s, {verdict}")
    return lines


def parser():
    parser = argparse.ArgumentParser(prog="cpu_table.py",
                                     description="CPU time of one continuous integration run, and whether a slower machine fits it in a budget.")
    parser.add_argument("--signoff", action="append", default=[], metavar="NAME=DIR=CORES",
                        help="a sign-off output folder and the -j it ran with")
    parser.add_argument("--stage", action="append", default=[], metavar="NAME=FILE",
                        help="'WALL USER SYS' of a whole stage; layout and test are needed")
    parser.add_argument("--side", action="append", metavar="NAME",
                        help="a stage that runs one after another with the other side stages on one core (default: test)")
    parser.add_argument("--scale", type=float, default=3.5, help="how many times slower the other machine is")
    parser.add_argument("--budget", type=float, default=7200, help="seconds the other machine may take")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if not args.signoff:
            raise InputError("give at least one --signoff NAME=DIR=CORES")
        if not (args.scale > 0 and math.isfinite(args.scale) and args.budget > 0 and math.isfinite(args.budget)):
            raise InputError("--scale and --budget must be positive")
        configurations = [parse_signoff(text) for text in args.signoff]
        if len({configuration.name for configuration in configurations}) < len(configurations):
            raise InputError("each --signoff needs a name of its own")
        stages = {}
        for text in args.stage:
            stage = parse_stage(text)
            if stage.name in stages:
                raise InputError(f"--stage {stage.name} is given twice")
            stages[stage.name] = stage
        side = tuple(args.side or ["test"])
        for name in ("layout", *side):
            if name not in stages:
                raise InputError(f"no --stage {name}=FILE, which the estimate needs")
        for configuration in configurations:
            configuration.runs = find_runs(configuration.folder)
    except InputError as error:
        print(f"cpu_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(configurations, stages, args.scale, args.budget, side)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
