#!/usr/bin/env python3
import argparse
import heapq
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\) = (.*?)\s*$", re.M)
BENCH_CPU = re.compile(r"^\s*bench_cpu_seconds\s*=\s*(.*?)\s*$", re.M)
# a bench whose runs go side by side prints the CPU of its longest chain as well
BENCH_PATH = re.compile(r"^\s*bench_path_cpu_seconds\s*=\s*(.*?)\s*$", re.M)
SOURCES = {"run.log": (ELAPSED, "ngspice elapsed"), "command.log": (BENCH_CPU, "bench CPU")}
NESTED_SIGNOFF = re.compile(r"&&\s*'?(?:[^\s']*/)?signoff'?\s+run\b")


class InputError(Exception):
    pass


@dataclass
class Run:
    group: str
    path: str
    seconds: float
    label: str


@dataclass
class Plan:
    """The runs that sign-off starts, as (bench, point), in its order."""
    spec: list
    faults: dict


@dataclass
class Configuration:
    name: str
    folder: Path
    cores: int
    runs: list = field(default_factory=list)
    plan: Plan | None = None


@dataclass
class Group:
    name: str
    runs: list

    @property
    def total(self):
        return sum(run.seconds for run in self.runs)

    @property
    def longest(self):
        return max(self.runs, key=lambda run: run.seconds)


@dataclass
class Stage:
    name: str
    wall: float
    user: float
    system: float

    @property
    def cpu(self):
        return self.user + self.system


@dataclass
class Step:
    """One stage of a configuration's schedule."""
    name: str
    workers: int
    runs: list
    start: float
    end: float
    last: Run | None


# reading the runs

def seconds_from(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number of seconds") from None
    if not math.isfinite(value) or value < 0:
        raise InputError(f"{where}: {text!r} is not a number of seconds")
    return value


def read_seconds(log):
    """The run's seconds and their source."""
    pattern, label = SOURCES[log.name]
    text = log.read_text(errors="replace")
    found = pattern.findall(text)
    if not found:
        raise InputError(f"{log}: has no line with the run's seconds")
    seconds = seconds_from(found[-1], log)
    path = BENCH_PATH.findall(text) if log.name == "command.log" else []
    if path:
        chain = seconds_from(path[-1], log)
        if chain > seconds:
            raise InputError(f"{log}: its path CPU {path[-1]} is over its bench CPU {found[-1]}")
        return chain, "bench path CPU"
    return seconds, label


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
            runs.append(Run(group_of(relative), relative.as_posix(), *read_seconds(log)))
    if not runs:
        raise InputError(f"{folder}: holds no run.log or command.log")
    return runs


def groups_of(runs):
    # spec runs first and faults last, as sign-off runs them
    names = sorted({run.group for run in runs}, key=lambda name: (name != "spec", name.split(":")[0] == "faults", name))
    return [Group(name, sorted((run for run in runs if run.group == name), key=lambda run: natural(run.path)))
            for name in names]


# sign-off's order of runs

def read_toml(path, root, seen=()):
    """The configuration's tables, each included file ahead of the file that includes it."""
    if path in seen:
        raise InputError(f"{path}: includes itself")
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = []
    for include in includes:
        tables += read_toml(root / include, root, (*seen, path))
    return [*tables, data]


def point_name(corner, sample=None):
    return corner if sample is None else re.sub(r"\W", "_", f"{corner}_sample_{sample}")


def plan_of(path, root):
    try:
        return read_plan(path, root)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise InputError(f"{path}: a corner, row or fault that cannot be read ({error!r})") from None


def read_plan(path, root):
    tables = read_toml(path, root)
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    benches = {bench["name"] for table in tables for bench in table.get("bench", [])}
    rows = [row for table in tables for row in table.get("spec", [])]
    faults = [fault for table in tables for fault in table.get("fault", []) if not fault.get("release")]
    if not corners:
        raise InputError(f"{path}: names no corner")
    typical = next((corner["name"] for table in tables for corner in table.get("corner", [])
                    if corner.get("process") == "tt"), corners[0])

    def runs_of(row, samples=True):
        bench = row["figure"].split(".")[0]
        # a cell's area, or a row whose bench is not listed yet, starts no run
        if bench not in benches:
            return []
        if "at" in row:
            raise InputError(f"{path}: row {row['name']} has at =, whose runs the table cannot name")
        if samples and row.get("samples"):
            return [(bench, point_name(typical, sample)) for sample in range(1, row["samples"] + 1)]
        return [(bench, corner) for corner in row.get("corners", corners)]

    spec = []
    for row in rows:
        spec += [run for run in runs_of(row) if run not in spec]

    by_name = {row["name"]: row for row in rows}
    planted = {}
    for fault in faults:
        if "name" not in fault:
            raise InputError(f"{path}: a fault has no name, so its folder is not known")
        check, _, item = fault.get("fails", "").partition(":")
        if check != "spec":
            planted[fault["name"]] = []
            continue
        if item not in by_name:
            raise InputError(f"{path}: fault {fault['name']} fails {fault['fails']}, which is no row")
        planted[fault["name"]] = runs_of(by_name[item], samples=False)
    return Plan(spec, planted)


def key_of(run):
    """(fault or None, bench, point) of a run's folder, or None where it is no simulation that the order names."""
    parts = run.path.split("/")
    if len(parts) == 3 and parts[0] == "spec":
        return None, parts[1], parts[2]
    if len(parts) >= 5 and parts[0] == "faults" and parts[-3] == "spec":
        return parts[1], parts[-2], parts[-1]
    return None


def match(configuration):
    """Each run of the plan with its folder's run, in the plan's order."""
    plan = configuration.plan
    found = {}
    for run in configuration.runs:
        key = key_of(run)
        known = key is not None and (key[1:] in plan.spec if key[0] is None else key[1:] in plan.faults.get(key[0], []))
        if not known:
            raise InputError(f"{configuration.folder / run.path}: a run that sign-off's order of "
                             f"{configuration.name} does not name")
        if key in found:
            raise InputError(f"{configuration.folder / run.path}: a second folder for {found[key].path}")
        found[key] = run

    def matched(fault, runs):
        missing = [f"{bench}/{point}" for bench, point in runs if (fault, bench, point) not in found]
        if missing:
            where = "spec" if fault is None else f"fault {fault}"
            raise InputError(f"{configuration.folder}: {where} has no folder for {', '.join(missing)}")
        return [found[(fault, bench, point)] for bench, point in runs]

    return matched(None, plan.spec), {fault: matched(fault, runs) for fault, runs in plan.faults.items()}


# the schedule

def spec_workers(cores):
    # at -j 1 sign-off prepares two decks at a time, but its simulations still run one at a time
    return cores


def fault_workers(cores, faults):
    return max(1, cores // max(1, faults))


def list_schedule(runs, workers, start, scale):
    """First come first served, each run on the first worker to fall free; gives the end and the run that ends last."""
    free = [start] * workers
    end, last = start, None
    for run in runs:
        begin = heapq.heappop(free)
        finish = begin + run.seconds * scale
        heapq.heappush(free, finish)
        if finish > end or last is None:
            end, last = finish, run
    return end, last


def schedule(configuration, scale):
    """The spec stage on the configuration's workers, then the faults side by side on their share of them."""
    spec, faults = match(configuration)
    workers = spec_workers(configuration.cores)
    steps = [Step("spec", workers, spec, 0.0, *list_schedule(spec, workers, 0.0, scale))]
    start = steps[0].end
    workers = fault_workers(configuration.cores, len(faults))
    for fault, runs in faults.items():
        steps.append(Step(f"faults:{fault}", workers, runs, start, *list_schedule(runs, workers, start, scale)))
    return steps


def last_step(steps):
    return max(steps, key=lambda step: (step.end, step.name == "spec"))


def critical_path(configurations, stages, scale, side=("test",)):
    """Layout runs alone, then the side stages one after another on one core beside each other sign-off run.

    Returns every path's end, the critical one, and the whole run, all at the scale.
    """
    paths = {", ".join(side): sum(stages[name].cpu for name in side) * scale}
    paths |= {configuration.name: last_step(schedule(configuration, scale)).end
              for configuration in configurations if configuration.name not in side}
    critical = max(paths, key=paths.get)
    return paths, critical, stages["layout"].wall * scale + paths[critical]


def measured_path(stages, side=("test",)):
    """The same paths from the stages' own wall times."""
    walls = [sum(stages[name].wall for name in side)]
    walls += [stage.wall for name, stage in stages.items() if name != "layout" and name not in side]
    return stages["layout"].wall + max(walls)


# the command line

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


# printing

def number(value):
    return f"{value:.10g}"


def table(headers, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [headers, *rows]) for column in range(len(headers))]
    numeric = [bool(rows) and all(re.fullmatch(r"[\d.]+|-", row[column]) for row in rows) for column in range(len(headers))]

    def line(row):
        cells = [cell.rjust(width) if right else cell.ljust(width) for cell, width, right in zip(row, widths, numeric)]
        return "  ".join(cells).rstrip()

    return [line(headers), *map(line, rows)]


def report(configurations, stages, scale, budget, side=("test",)):
    times = f"at {number(scale)} times"
    lines = ["runs, in sign-off's order"]
    rows = []
    for configuration in configurations:
        spec, faults = match(configuration)
        rows += [[configuration.name, run.group, run.path, f"{run.seconds:.1f}", run.label]
                 for run in [*spec, *(run for runs in faults.values() for run in runs)]]
    lines += table(["configuration", "group", "run", "seconds", "source"], rows)

    lines += ["", "groups"]
    rows = [[configuration.name, group.name, len(group.runs), f"{group.total:.1f}", f"{group.longest.seconds:.1f}", group.longest.path]
            for configuration in configurations for group in groups_of(configuration.runs)]
    lines += table(["configuration", "group", "runs", "seconds", "longest", "longest run"], rows)

    lines += ["", "stages"]
    lines += table(["stage", "wall", "user+sys"], [[stage.name, f"{stage.wall:.1f}", f"{stage.cpu:.1f}"] for stage in stages.values()])

    lines += ["", f"schedule {times}, from the start of each sign-off run"]
    rows = []
    for configuration in configurations:
        for step in schedule(configuration, scale):
            rows.append([configuration.name, step.name, step.workers, len(step.runs), f"{step.start:.1f}", f"{step.end:.1f}",
                         step.last.path if step.last else "-"])
    lines += table(["configuration", "stage", "workers", "runs", "start", "end", "last run"], rows)
    lines.append("the schedule holds the simulations alone, not sign-off's drc, lvs and pex nor a fault's patch and build")

    paths, critical, total = critical_path(configurations, stages, scale, side)
    lines += [""]
    lines += table(["path", times], [[name, f"{value:.1f}"] for name, value in paths.items()])
    layout = stages["layout"].wall * scale
    if critical == ", ".join(side):
        ending = f"the side path {critical} {paths[critical]:.1f} s on one core"
    else:
        configuration, = [configuration for configuration in configurations if configuration.name == critical]
        step = last_step(schedule(configuration, scale))
        ending = (f"{critical} {paths[critical]:.1f} s, whose {step.name} stage ends last"
                  f" with {step.last.path if step.last else 'no run'}")
    lines.append(f"critical path: layout {layout:.1f} s, then {ending}, {total:.1f} s in all")
    walls = measured_path(stages, side)
    lines.append(f"measured: layout and the longest path beside it took {walls:.1f} s of wall time, {walls * scale:.1f} s {times}")
    verdict = "within" if total <= budget else "over"
    lines.append(f"estimate: {total:.1f} s {times} the CPU, budget {number(budget)} s, {verdict}")
    return lines


def parser():
    parser = argparse.ArgumentParser(prog="cpu_table.py",
                                     description="CPU time of one continuous integration run, and whether a slower machine fits it in a budget.")
    parser.add_argument("--signoff", action="append", default=[], metavar="NAME=DIR=CORES",
                        help="a sign-off output folder and the -j it ran with; the configuration is signoff/NAME.toml")
    parser.add_argument("--stage", action="append", default=[], metavar="NAME=FILE",
                        help="'WALL USER SYS' of a whole stage; layout and the side stages are needed")
    parser.add_argument("--side", action="append", metavar="NAME",
                        help="a stage that runs one after another with the other side stages on one core (default: test)")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, where signoff/ lies")
    parser.add_argument("--scale", type=float, default=2.2, help="how many times slower the other machine is")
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
            configuration.plan = plan_of(args.root / "signoff" / f"{configuration.name}.toml", args.root)
            configuration.runs = find_runs(configuration.folder)
            match(configuration)
        lines = report(configurations, stages, args.scale, args.budget, side)
    except InputError as error:
        print(f"cpu_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
