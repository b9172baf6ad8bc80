#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatch
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.ring import BANDS, VC_HIGH, VC_LOW, band_table, band_value  # noqa: E402
from measure.waves import is_number, read_figures  # noqa: E402

TEMPLATE = Path(__file__).resolve().with_name("datasheet_template.rst")
CONFIGURATIONS = ("bowfin", "pump", "bias")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE = re.compile(r"^sample (\d+)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
POWER_ZERO_MW = 1e-6
POWER_BLOCK = re.compile(r"^power_([a-z0-9_]+)_mw$")
JITTER_SOURCE = re.compile(r"^jitter_([a-z0-9_]+)_ps$")
NOISE_OFFSET_HZ = 1e6

BLOCKS = {"bowfin_pfd": "PFD", "bowfin_pump": "pump", "bowfin_filter": "filter", "bowfin_bias": "bias",
          "bowfin_ring": "ring", "bowfin_divider": "divider", "bowfin_buffer": "buffers"}
# the charge bench lists every block of the loop as its cells, and simulates only these, with fb
# through the divider's output stage; the supply bench lists the model bench's cells, so that the
# two share their band search, and simulates only the clock generator and its bias
HELD = {"charge": ("bowfin_pfd", "bowfin_pump", "bowfin_filter", "bowfin_bias"),
        "supply": ("bowfin_bias", "bowfin_ring", "bowfin_buffer", "bowfin_divider")}
# the split's settling run takes these from the behavioural deck
BEHAVIOURAL = ("bowfin_ring", "bowfin_divider", "bowfin_buffer")
# where the whole transistor loop of make loop-whole and the split's settling run differ by more than this
# static phase error, both are printed beside the row
WHOLE_GAP_PS = 2.0
TAIL_CONSTANT = re.compile(r"refused: phase error has not settled: a constant of (-?\d+(?:\.\d+)?) ps plus")
SPLIT_LINE = re.compile(r"^# split: (.+?) come from the settling run\b.*?; (.+?) come from the (\d+) reference "
                        r"cycles on transistors alone", re.M)

NOISE_SOURCES = {"ring": "ring devices", "ring_bias": "ring bias", "pump": "pump", "resistor": "filter resistor",
                 "divider": "divider", "buffers": "buffers"}
POWER_BLOCKS = {"pfd": "PFD", "pump": "pump", "filter": "filter", "bias": "bias", "ring": "ring",
                "buffers": "buffers", "taps": "tap inverters", "divider": "divider",
                "loads": "loads of the dummy taps"}

# rows of the performance table: configuration, row, label
SUMMARY = (
    ("bowfin", "range_low", "Lowest band at 0.3 V (MHz)"),
    ("bowfin", "range_high", "Highest band at 1.5 V (MHz)"),
    ("bowfin", "band_overlap", "Least overlap of adjacent bands (%)"),
    ("bowfin", "lock_corners", "Largest phase error at the PFD in lock (ps)"),
    ("bowfin", "static_phase_error", "Static phase error (ps)"),
    ("bowfin", "reference_spur", "Reference spur (dBc)"),
    ("bowfin", "bandwidth_low", "Least closed-loop bandwidth over N (MHz)"),
    ("bowfin", "bandwidth_high", "Greatest closed-loop bandwidth over N (MHz)"),
    ("bowfin", "peaking", "Greatest jitter-transfer peaking over N (dB)"),
    ("bowfin", "jitter", "Integrated jitter, 10 kHz to 50 MHz, estimate (ps rms)"),
    ("pump", "pump_mismatch", "Pump UP/DN mismatch, vc 0.3 to 1.5 V (%)"),
    ("pump", "pump_mismatch_mc", "Pump UP/DN mismatch under mismatch (%)"),
    ("pump", "pump_junction", "Pump source-bulk junction current (uA)"),
    ("bias", "bias_current", "Bias current iref (uA)"),
    ("bowfin", "phase_spacing", "Adjacent phase spacing error at 800 MHz (ps)"),
    ("bowfin", "phase_spacing_mc", "Adjacent phase spacing error under mismatch (ps)"),
    ("bowfin", "power", "Power at 800 MHz, buffers included (mW)"),
    ("bowfin", "model_agreement", "Model against transistors on a phase step (%)"),
)

# the model bench's part that prints each figure of a row, and its kind of source
MODEL_PARTS = {"bw_min_mhz": "gain", "bw_max_mhz": "gain", "peaking_db": "gain", "jitter_ps": "noise"}
MODEL_KINDS = {
    "gain": "model, with the ring's lag, the capacitance at vc and the pump's gain near lock measured at the corner",
    "noise": "model, with the jitter transfer of the loop as built at N = 8",
}

# figures of the gain part at each lock point, then at its corner
POINT_FIGURES = {
    "band": "band_n{}", "trim": "trim_n{}", "cal_fail": "cal_fail_n{}", "vc": "vc_n{}", "kvco": "kvco_n{}_mhz_per_v",
    "icp": "icp_n{}_ua", "lag": "ring_tau_n{}_ns", "cvc": "cvc_n{}_pf", "gain": "gain_n{}_ua",
    "gain_ratio": "gain_ratio_n{}", "zero_offset": "zero_offset_n{}_ps", "bandwidth": "bw_n{}_mhz",
    "peaking": "peaking_n{}_db", "margin": "margin_n{}_deg", "nominal_bandwidth": "nominal_bw_n{}_mhz",
    "nominal_peaking": "nominal_peaking_n{}_db", "nominal_margin": "nominal_margin_n{}_deg",
    "bandwidth_error": "bw_error_n{}_pct", "lock_time": "lock_time_n{}_us",
}
CORNER_FIGURES = ("margin_min_deg", "bandwidth_low_margin_mhz", "bandwidth_high_margin_mhz", "peaking_margin_db",
                  "bw_spread_pct", "budget_trim_step_pct", "budget_local_kvco_pct", "budget_pump_gain_pct")
ROW_MARGINS = {"bandwidth_low": "bandwidth_low_margin_mhz", "bandwidth_high": "bandwidth_high_margin_mhz",
               "peaking": "peaking_margin_db"}

# the bandwidth error budget of the architecture's section Loop dynamics, in percent, with the
# gain part's figure for each term it measures
CENTRE_MHZ = 4.24
BUDGET = (
    ("Trim quantisation (2.7% step near the landing code)", 1.4, "budget_trim_step_pct"),
    ("Local Kvco at the lock point against the calibration's chord", 15, "budget_local_kvco_pct"),
    ("Pump current against vc, mirror errors", 3, None),
    ("Count resolution (about 190 counts of difference)", 1, None),
    ("Filter resistor against bias resistor", 1, None),
    ("Pump's charge per ps near lock at a held vc against Icp (the switching slope)", 10, "budget_pump_gain_pct"),
    ("Spread over vc and corners of the ring's lag, the capacitance at vc and the steered nodes' share, which one "
     "constant of the logic cannot follow", 6, None),
)
BUDGET_SUM = 37
WINDOW = 41

PLL_PORTS = (
    (("ref",), "in", "Reference clock, 100 MHz."),
    (("enable",), "in", "Enables the PFD. Low holds UP and DN off."),
    (("force", "force_b"), "in", "force high connects vc to vset through the filter's transmission gate. force_b is "
                                 "its complement."),
    (("vsel0", "vsel1"), "in", "Selects vset on the bias ladder: 0.50 vdd (0), 0.35 vdd (1) or 0.65 vdd (2)."),
    (("band0", "band1", "band2", "band3"), "in", "Band of the ring, band3 the most significant bit. The frequency "
                                                 "falls as the code rises."),
    (("trim0", "trim1", "trim2", "trim3", "trim4", "trim5"), "in", "Pump current trim, trim5 the most significant "
                                                                   "bit. Icp = 20 uA x (16 + trim) / 16."),
    (("nsel0", "nsel1"), "in", "Divider ratio, N = 5 + nsel."),
    (("rst_b",), "in", "Divider reset, active low. fb is held low while it is asserted."),
    (("clk0", "clk1", "clk2", "clk3", "clk4", "clk5", "clk6", "clk7"), "out",
     "The eight phases, each from its own buffer rated for 60 fF (four lanes' sampler inputs and wire). Each clk "
     "rises one eighth of a period after the one numbered below it."),
    (("fb",), "out", "Divider output, the ring's frequency over N. It is aligned with ref in lock and clocks the "
                     "fb counter of bowfin_ctrl."),
    (("vdd",), "supply", "Supply, 1.8 V."),
    (("vss",), "supply", "Ground."),
)

CTRL_PORTS = {
    "ref_clock": "Reference clock (ref of bowfin_pll). It clocks everything but the fb counter.",
    "fb_clock": "Divider output (fb of bowfin_pll). It clocks only the fb counter and its synchroniser.",
    "reset_b": "Asynchronous reset, active low.",
    "bus_select": "Bus access on every rising edge of ref_clock while high.",
    "bus_write": "The access is a write when high.",
    "bus_address": "Register address.",
    "bus_write_data": "Write data.",
    "bus_read_data": "Read data, registered, valid after the edge that took the read until the next read.",
    "enable": "Drives enable of bowfin_pll, high only while the loop is closed.",
    "force_vc": "Drives force of bowfin_pll.",
    "force_vc_b": "Drives force_b of bowfin_pll, from a flip-flop of its own.",
    "vsel": "Drives vsel1 and vsel0 of bowfin_pll. The value 3 is never driven.",
    "band": "Drives band3 to band0 of bowfin_pll.",
    "trim": "Drives trim5 to trim0 of bowfin_pll.",
    "nsel": "Drives nsel1 and nsel0 of bowfin_pll.",
    "lock": "Lock, declared when the running count difference has held still for four windows of 256 cycles.",
    "loss_of_lock": "Sticky loss-of-lock flag, cleared over the bus.",
}

# access, bits and reset of each register, with NUMERATOR's reset read from the package
REGISTERS = {
    "CONTROL": ("rw", "[0] restart on loss of lock. Writing 1 to [1] restarts the sequence, and writing 1 to [2] "
                      "clears loss_of_lock. Both read as 0.", "0x0000"),
    "DIVIDER": ("rw", "[1:0] nsel, N = 5 + nsel. It reaches the divider at once, also in the closed loop. With "
                      "restart on loss of lock off, a loop whose band cannot reach the new N x 100 MHz stays unlocked. "
                      "Write 1 to CONTROL[1] after changing N.", "0x0003 (N = 8)"),
    "BAND": ("rw", "[3:0] band override value, [8] override enable", "0x0008"),
    "TRIM": ("rw", "[5:0] trim override value, [8] override enable", "0x0018"),
    "NUMERATOR": ("ro", "the calibration's constant CAL_NUMERATOR", None),
    "STATUS": ("ro", "[2:0] state, [4] lock, [5] loss_of_lock, [6] cal_fail, [7] timeout", "0x0000"),
    "CODES": ("ro", "[3:0] band in use, [13:8] trim in use", "0x1808"),
    "CAL_DIFFERENCE": ("ro", "count_high - count_low of the last calibration, signed", "0x0000"),
    "LOCK_DIFFERENCE": ("ro", "running difference of the lock detector, signed, modulo 2^16", "0x0000"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    configuration: str
    name: str
    figure: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool
    specification: bool


@dataclass
class Configuration:
    name: str
    path: Path
    corners: list
    rows: list
    benches: dict
    drawn: set

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.path}: no row {name}")


@dataclass
class Entry:
    corner: str
    sample: int | None
    value: float
    unit: str
    line: int


@dataclass
class Source:
    bench: str
    part: str
    kind: str
    netlist: str

    @property
    def key(self):
        return f"{self.bench}, {self.part}" if self.part else self.bench

    def text(self, corner, run):
        part = f", {self.part}" if self.part else ""
        return f"{self.bench} bench at {corner}{part}, {run}, {self.kind}: {self.netlist}"


@dataclass
class Result:
    row: Row
    corner: str
    value: float
    margin: float
    samples: int
    status: str
    source: Source | None = None

    @property
    def where(self):
        return f"{self.corner}, worst of {self.samples} samples" if self.samples else self.corner


@dataclass
class LoopLog:
    path: Path
    split: bool
    settling: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    cycle_count: int = 0

    def part(self, name):
        if not self.split:
            return "whole loop"
        if any(fnmatch(name, pattern) for pattern in self.settling):
            return "settling run of the split"
        if any(fnmatch(name, pattern) for pattern in self.cycles):
            return f"{self.cycle_count} reference cycles of the split"
        raise DatasheetError(f"{self.path}: the split ran, and its comment gives {name} to neither of its runs")


@dataclass
class WholeLoop:
    """static phase error of the whole transistor loop at a corner, in ps, and whether its window settled"""
    value: float
    settled: bool

    def text(self):
        return number(self.value) if self.settled else f"not settled, heading to {number(self.value)}"


# reading

def read_parsed(path, parse, garbled):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        return parse(path.read_text())
    except garbled as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_toml(path):
    return read_parsed(path, tomllib.loads, tomllib.TOMLDecodeError)


def read_json(path):
    return read_parsed(path, json.loads, json.JSONDecodeError)


def number_of(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a number")
    return float(value)


def log_figures(path):
    try:
        return read_figures(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def log_number(figures, name):
    try:
        return figures.number(name)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def parse_row(entry, configuration, path, benches, corners, specification):
    name = entry.get("name")
    if not name:
        raise DatasheetError(f"{path}: a [[spec]] row has no name")
    figure = entry.get("figure")
    if not figure:
        raise DatasheetError(f"{path}: row {name} has no figure")
    bench, _, figure_name = figure.partition(".")
    if not figure_name:
        raise DatasheetError(f"{path}: row {name} has figure {figure!r}, not BENCH.NAME")
    if bench not in benches:
        raise DatasheetError(f"{path}: row {name} reads bench {bench}, which the configuration has no [[bench]] for")
    minimum, maximum = entry.get("min"), entry.get("max")
    if minimum is None and maximum is None:
        raise DatasheetError(f"{path}: row {name} has neither min nor max")
    minimum = None if minimum is None else number_of(minimum, f"{path}: min of row {name}")
    maximum = None if maximum is None else number_of(maximum, f"{path}: max of row {name}")

    names = [corner["name"] for corner in corners]
    samples = int(entry.get("samples", 0))
    if "corners" in entry:
        row_corners = list(entry["corners"])
    elif samples:
        row_corners = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    else:
        row_corners = names
    unknown = [corner for corner in row_corners if corner not in names]
    if unknown or not row_corners:
        raise DatasheetError(f"{path}: row {name} names corners {row_corners}, the configuration has {names}")
    return Row(configuration, name, figure, bench, minimum, maximum, entry.get("unit", ""), entry.get("about", ""),
               [corner for corner in names if corner in row_corners], samples, bool(entry.get("stretch", False)),
               specification)


def load_configuration(root, name):
    path = root / "signoff" / f"{name}.toml"
    own = read_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else list(includes)
    parts = [(root / include, read_toml(root / include), True) for include in includes] + [(path, own, False)]

    corners = [corner for _, data, _ in parts for corner in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or its includes")
    for corner in corners:
        for key in ("name", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{path}: a [[corner]] has no {key}")
        number_of(corner["vdd"], f"{path}: vdd of corner {corner['name']}")
        number_of(corner["temp"], f"{path}: temp of corner {corner['name']}")
    benches = {bench["name"]: bench for _, data, _ in parts for bench in data.get("bench", [])}
    drawn = {cell["name"] for cell in own.get("cell", []) if "layout" in cell}
    library = own.get("library", {})
    if "layout" in library:
        drawn |= set(library.get("cells", []))

    rows = [parse_row(entry, name, part, benches, corners, specification)
            for part, data, specification in parts for entry in data.get("spec", [])]
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row in it or its includes")
    return Configuration(name, path, corners, rows, benches, drawn)


def read_values(path, configuration):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)} (columns: {reader.fieldnames})")
        values = {}
        for record in reader:
            line = reader.line_num
            if None in record or any(record[column] is None for column in VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line}: has {len(record)} fields, the header has {len(VALUE_COLUMNS)}")
            text = record["value"].strip()
            if not is_number(text):
                raise DatasheetError(f"{path}:{line}: value {text!r} of row {record['row']} is not a number")
            corner, _, rest = record["where"].strip().partition(" ")
            if corner not in configuration.corner_names:
                raise DatasheetError(f"{path}:{line}: row {record['row']} at {record['where']!r}, which is no corner "
                                     f"of {configuration.path}")
            sample = None
            if rest:
                match = SAMPLE.match(rest)
                if not match:
                    raise DatasheetError(f"{path}:{line}: row {record['row']} at {record['where']!r}, which is "
                                         f"neither a corner nor a corner's sample")
                sample = int(match.group(1))
            values.setdefault(record["row"].strip(), []).append(
                Entry(corner, sample, float(text), record["unit"].strip(), line))
    if not values:
        raise DatasheetError(f"{path}: no rows")
    return values


def check_table(path, configuration):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}: no table of rows under a '| Row | Limit | ...' header")
    if len(lines) - 2 != len(configuration.rows):
        raise DatasheetError(f"{path}: {len(lines) - 2} rows, {configuration.path} has {len(configuration.rows)}")


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(pending, configuration, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not (fnmatch(configuration, parts[0]) or configuration.startswith(parts[0] + "-")):
            continue
        if len(parts) == 2 or fnmatch(row, parts[2]):
            return reason
    return None


def first_clause(reason):
    """the reason up to its first semicolon or colon outside parentheses, whose parentheses name the
    runs of its figures; an opening clause without a figure (such as the case that the figures are of) runs on
    to the next stop"""
    depth = 0
    kept = []
    for character in reason:
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(depth - 1, 0)
        elif depth == 0 and character in ";:" and re.search(r"\d", re.sub(r"\([^()]*\)", "", "".join(kept))):
            break
        kept.append(character)
    return re.sub(r"\s+", " ", "".join(kept)).strip()


# judging

def margin_of(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def status_of(row, margin, pending):
    met = margin >= 0
    if pending is not None:
        return "pending" if met else "pending, missed"
    if row.stretch:
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def judge(configuration, values, pending, path="values.csv"):
    known = {row.name for row in configuration.rows}
    strays = sorted(set(values) - known)
    if strays:
        raise DatasheetError(f"{path}: rows {', '.join(strays)} are not in {configuration.path}")

    results = []
    for row in configuration.rows:
        entries = values.get(row.name)
        if not entries:
            raise DatasheetError(f"{path}: no figure for row {row.name} ({row.figure})")
        for entry in entries:
            if entry.unit != row.unit:
                raise DatasheetError(f"{path}:{entry.line}: row {row.name} in {entry.unit!r}, the row's unit is "
                                     f"{row.unit!r}")
            if entry.corner not in row.corners:
                raise DatasheetError(f"{path}:{entry.line}: row {row.name} at {entry.corner}, which is not among "
                                     f"its corners {row.corners}")
        reason = pending_reason(pending, configuration.name, row.name)
        for corner in row.corners:
            here = [entry for entry in entries if entry.corner == corner]
            if not here:
                raise DatasheetError(f"{path}: no figure for row {row.name} at {corner}")
            if row.samples:
                numbers = sorted(entry.sample for entry in here if entry.sample is not None)
                if numbers != list(range(1, row.samples + 1)):
                    raise DatasheetError(f"{path}: row {row.name} at {corner} has samples {numbers}, not 1 to "
                                         f"{row.samples}")
            elif len(here) != 1 or here[0].sample is not None:
                raise DatasheetError(f"{path}: row {row.name} has {len(here)} figures at {corner}, one expected")
            worst = min(here, key=lambda entry: margin_of(row, entry.value))
            margin = margin_of(row, worst.value)
            results.append(Result(row, corner, worst.value, margin, len(here) if row.samples else 0,
                                  status_of(row, margin, reason)))
    return results


# sources

def words(items):
    items = list(items)
    if len(items) <= 1:
        return "".join(items)
    return f"{', '.join(items[:-1])} and {items[-1]}"


def block_name(cell):
    return BLOCKS.get(cell, cell.removeprefix("bowfin_"))


def netlist_of(cells, drawn):
    order = list(BLOCKS) + sorted(set(cells) - set(BLOCKS))
    cells = [cell for cell in order if cell in cells]
    extracted = [block_name(cell) for cell in cells if cell in drawn]
    schematic = [block_name(cell) for cell in cells if cell not in drawn]
    parts = []
    if extracted:
        parts.append(f"extracted {words(extracted)}")
    if schematic:
        parts.append(f"schematic {words(schematic)}")
    return ", ".join(parts)


def bench_cells(configuration, bench):
    cells = configuration.benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else list(cells)
    held = HELD.get(bench)
    if held:
        outside = [cell for cell in held if cell not in cells]
        if outside:
            raise DatasheetError(f"{configuration.path}: bench {bench} lists no cell {', '.join(outside)}")
        return list(held)
    return cells


def source_of(configuration, row, corner, loops):
    bench = row.bench
    if bench == "rtl":
        return Source(bench, "", "RTL", "the logic's SystemVerilog under Icarus and Verilator")
    if bench == "flow":
        return Source(bench, "", "routed logic, extracted", "bowfin_ctrl on sky130_fd_sc_hd at the flow's own slow "
                                                            "and fast corners")
    cells = bench_cells(configuration, bench)
    if not cells:
        raise DatasheetError(f"{configuration.path}: bench {bench} names no cell, so its netlist is unknown")
    netlist = netlist_of(cells, configuration.drawn)
    if bench == "model":
        figure = row.figure.partition(".")[2]
        if figure not in MODEL_PARTS:
            raise DatasheetError(f"{configuration.path}: row {row.name} reads {row.figure}, which no part of the "
                                 f"model bench is known to print")
        part = MODEL_PARTS[figure]
        return Source(bench, f"{part} part", MODEL_KINDS[part], f"fitted to block runs of the same corner on the "
                                                                 f"{netlist}")
    if bench != "loop":
        return Source(bench, "", "transistors", netlist)

    if corner not in loops:
        raise DatasheetError(f"no loop bench log at {corner}")
    part = loops[corner].part(row.figure.partition(".")[2])
    if part.startswith("settling"):
        netlist = netlist_of([cell for cell in cells if cell not in BEHAVIOURAL], configuration.drawn)
        netlist += ", behavioural ring and divider fitted at this corner"
    return Source(bench, part, "transistors", netlist)


def read_loop(path):
    figures = log_figures(path)
    split = log_number(figures, "split")
    if split not in (0, 1):
        raise DatasheetError(f"{path}: split = {figures.values['split']}, not 0 or 1")
    loop = LoopLog(path, bool(split))
    if loop.split:
        match = SPLIT_LINE.search(path.read_text(errors="replace"))
        if not match:
            raise DatasheetError(f"{path}: split = 1 and no '# split: ...' line that gives each figure its run")
        loop.settling = re.split(r",\s*|\s+and\s+", match.group(1).strip())
        loop.cycles = re.split(r",\s*|\s+and\s+", match.group(2).strip())
        loop.cycle_count = int(match.group(3))
    return loop


def read_whole(path):
    """the static phase error of a make loop-whole log: spe_ps, or where its window was refused, the magnitude of
    the constant that the fit of its tail heads to"""
    figures = log_figures(path)
    if "spe_ps" in figures.values:
        return WholeLoop(log_number(figures, "spe_ps"), True)
    found = TAIL_CONSTANT.findall(path.read_text(errors="replace"))
    if "spe_unsettled_ps" not in figures.values or len(found) != 1:
        raise DatasheetError(f"{path}: neither spe_ps nor one refused window with the constant that its tail heads to")
    return WholeLoop(abs(float(found[0])), False)


def whole_loops(texts):
    """{corner: WholeLoop} from CORNER=PATH words"""
    found = {}
    for text in texts:
        corner, _, path = text.partition("=")
        if not corner or not path:
            raise DatasheetError(f"--whole takes CORNER=PATH, not {text!r}")
        if corner in found:
            raise DatasheetError(f"--whole gives {corner} twice")
        found[corner] = read_whole(Path(path))
    return found


def whole_beside(data, result):
    """the whole loop's figure where it stands beside a split's static phase error, else None"""
    whole = data.get("whole", {}).get(result.corner)
    loop = data["loops"].get(result.corner)
    if whole is None or result.row.figure != "loop.spe_ps" or loop is None or not loop.split:
        return None
    if whole.settled and abs(whole.value - result.value) <= WHOLE_GAP_PS:
        return None
    return whole


def whole_status(result, whole):
    met = margin_of(result.row, whole.value) >= 0
    if result.status.startswith("pending") or met == (result.margin >= 0):
        return result.status
    return f"{result.status} on the split, {'met' if met else 'missed'} on the whole loop"


# inputs of the run against the tree

def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def tracked_files(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git can't run: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git ls-files in {root} failed: {result.stderr.strip()}")
    return set(filter(None, result.stdout.split("\0")))


def changed_inputs(reports, root):
    tracked = tracked_files(root)
    changed = []
    for path, report in reports.items():
        inputs = report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            raise DatasheetError(f"{path}: no inputs that signoff hashed")
        for name, digest in sorted(inputs.items()):
            if name not in tracked:
                continue
            file = root / name
            if not file.is_file() or sha256(file) != digest:
                changed.append(name)
    return sorted(set(changed))


def check_inputs(reports, root):
    changed = changed_inputs(reports, root)
    if changed:
        raise DatasheetError(f"files of {root} differ from those that signoff hashed for the run: "
                             f"{', '.join(changed)}")


# bench outputs

def check_logs(results, spec):
    """values.csv against the figures that the benches' own logs print, so that a build folder
    with the outputs of two runs fails"""
    for result in results:
        if result.samples:
            continue
        name = result.row.figure.partition(".")[2]
        for log in ("command.log", "post.log"):
            path = spec / result.row.bench / result.corner / log
            if not path.is_file():
                continue
            printed = [match.group(2) for match in map(FIGURE_LINE.match, path.read_text(errors="replace").splitlines())
                       if match and match.group(1) == name]
            if not printed:
                continue
            if not is_number(printed[-1]):
                raise DatasheetError(f"{path}: {name} = {printed[-1]} is not a number")
            value = float(printed[-1])
            if abs(value - result.value) > 1e-5 * max(abs(value), abs(result.value)) + 1e-12:
                raise DatasheetError(f"{path}: {name} = {printed[-1]}, and values.csv gives row {result.row.name} "
                                     f"{result.value:g} at {result.corner}")


def gain_figure(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: no figure {name}")
    return number_of(figures[name], f"{where}: {name}")


def agree(where, name, value, expected, tolerance):
    if abs(value - expected) > tolerance:
        raise DatasheetError(f"{where}: {name} = {value:g}, and the lock points give {expected:g}")


def read_gain(folder, corner):
    where = folder / "gain.json"
    gain = read_json(where)
    figures = gain.get("figures")
    locks = gain.get("locks")
    if not isinstance(figures, dict) or not isinstance(locks, dict) or not locks:
        raise DatasheetError(f"{where}: no figures or locks")
    if gain.get("corner") != corner:
        raise DatasheetError(f"{where}: corner {gain.get('corner')!r}, not {corner}")
    points = {}
    for ratio in sorted(locks, key=int):
        points[int(ratio)] = {key: gain_figure(figures, name.format(ratio), where)
                              for key, name in POINT_FIGURES.items()}
    totals = {name: gain_figure(figures, name, where) for name in CORNER_FIGURES}

    # the corner's figures against its lock points, so that a gain.json of mixed runs fails
    for ratio, point in points.items():
        agree(where, f"bw_error_n{ratio}_pct", point["bandwidth_error"],
              100 * (point["bandwidth"] / CENTRE_MHZ - 1), 0.01)
    agree(where, "bw_spread_pct", totals["bw_spread_pct"],
          max(abs(point["bandwidth_error"]) for point in points.values()), 0.01)
    agree(where, "margin_min_deg", totals["margin_min_deg"], min(point["margin"] for point in points.values()), 0.01)

    # locks.txt is the same search and calibration in columns
    path = folder / "locks.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    seen = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 6 or not all(is_number(text) for text in fields):
            raise DatasheetError(f"{path}:{line_number}: not a row of ratio, band, trim, cal_fail, difference and vc")
        ratio, band, trim = (int(float(text)) for text in fields[:3])
        vc = float(fields[5])
        point = points.get(ratio)
        if point is None or point["band"] != band or point["trim"] != trim or abs(point["vc"] - vc) > 1e-6:
            raise DatasheetError(f"{path}:{line_number}: N = {ratio} does not agree with gain.json")
        seen.add(ratio)
    if seen != set(points):
        raise DatasheetError(f"{path}: ratios {sorted(seen)}, gain.json has {sorted(points)}")
    return {"path": where, "points": points, "figures": totals}


def check_gain_margins(results, locks):
    """the gain part's margin to each row's limit against the datasheet's own, so that limits that
    differ between the model's tree and this one fail"""
    for result in results:
        name = ROW_MARGINS.get(result.row.name)
        if name is None or result.corner not in locks:
            continue
        lock = locks[result.corner]
        printed = lock["figures"][name]
        if abs(printed - result.margin) > 1e-5 * max(abs(result.value), 1.0):
            raise DatasheetError(f"{lock['path']}: {name} = {printed:g}, and row {result.row.name} has a margin of "
                                 f"{result.margin:g} at {result.corner}")


def read_noise(folder):
    path = folder / "noise.json"
    figures = read_json(path).get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures")
    for name in ("jitter_ps", "spur_dbc"):
        if name not in figures:
            raise DatasheetError(f"{path}: no figure {name}")
    total = number_of(figures["jitter_ps"], f"{path}: jitter_ps")
    jitter = {}
    for name, value in figures.items():
        match = JITTER_SOURCE.match(name)
        if match:
            jitter[match.group(1)] = number_of(value, f"{path}: {name}")
    if not jitter:
        raise DatasheetError(f"{path}: no jitter_<source>_ps figures")
    summed = math.sqrt(sum(value ** 2 for value in jitter.values()))
    if abs(summed - total) > 0.01 * total + 0.001:
        raise DatasheetError(f"{path}: the sources sum to {summed:.4g} ps rms, jitter_ps is {total:.4g}")
    phase_noise = read_phase_noise(folder / "phase_noise.txt", set(jitter))
    return {"jitter": total, "sources": jitter, "spur": number_of(figures["spur_dbc"], f"{path}: spur_dbc"),
            "phase_noise": phase_noise}


def read_phase_noise(path, sources, offset=NOISE_OFFSET_HZ):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = [(line_number, line.split()) for line_number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two rows under a header")
    _, names = lines[0]
    columns = [name.removesuffix("_dbc_hz") for name in names[1:]]
    if names[0] != "frequency_hz" or "total" not in columns or not all(name.endswith("_dbc_hz") for name in names[1:]):
        raise DatasheetError(f"{path}: header {' '.join(names)} is not frequency_hz and <source>_dbc_hz columns")
    if set(columns) - {"total"} != sources:
        raise DatasheetError(f"{path}: sources {sorted(set(columns) - {'total'})}, noise.json has {sorted(sources)}")
    rows = []
    for line_number, fields in lines[1:]:
        if len(fields) != len(names) or not all(is_number(text) for text in fields):
            raise DatasheetError(f"{path}:{line_number}: not {len(names)} numbers")
        rows.append([float(text) for text in fields])
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise DatasheetError(f"{path}: frequency_hz does not rise")
    if not frequencies[0] <= offset <= frequencies[-1] or frequencies[0] <= 0:
        raise DatasheetError(f"{path}: {frequencies[0]:g} to {frequencies[-1]:g} Hz leaves out {offset:g} Hz")

    upper = next(index for index, frequency in enumerate(frequencies) if frequency >= offset)
    lower = max(upper - 1, 0)
    total = columns.index("total") + 1
    for index in (lower, upper):
        summed = 10 * math.log10(sum(10 ** (value / 10) for column, value in enumerate(rows[index]) if column not in
                                     (0, total)))
        if abs(summed - rows[index][total]) > 0.05:
            raise DatasheetError(f"{path}: the sources sum to {summed:.2f} dBc/Hz at {frequencies[index]:g} Hz, "
                                 f"total_dbc_hz is {rows[index][total]:.2f}")

    # straight in dB against log frequency between the two rows around the offset
    span = math.log10(frequencies[upper]) - math.log10(frequencies[lower])
    share = 0.0 if span == 0 else (math.log10(offset) - math.log10(frequencies[lower])) / span
    return {column: rows[lower][index + 1] + share * (rows[upper][index + 1] - rows[lower][index + 1])
            for index, column in enumerate(columns)}


def read_bands(path):
    try:
        table = band_table(read_figures(path))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return {band: (band_value(table, band, VC_LOW), band_value(table, band, VC_HIGH)) for band in range(BANDS)}


def read_power(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found (make power CORNER=tt writes it)")
    blocks = {}
    total = None
    seen = set()
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match or not is_number(match.group(2)):
            raise DatasheetError(f"{path}:{line_number}: not a figure line 'power_<block>_mw = value': {line.strip()}")
        name, value = match.group(1), float(match.group(2))
        if name in seen:
            raise DatasheetError(f"{path}:{line_number}: {name} is given twice")
        seen.add(name)
        # a block with no path from its supply to ground reads a few pW either way of zero
        if value < -POWER_ZERO_MW:
            raise DatasheetError(f"{path}:{line_number}: {name} = {value:g} is negative")
        value = max(value, 0.0)
        if name == "power_mw":
            total = value
        elif POWER_BLOCK.match(name):
            blocks[POWER_BLOCK.match(name).group(1)] = value
        else:
            raise DatasheetError(f"{path}:{line_number}: {name} is neither power_mw nor power_<block>_mw")
    if total is None:
        raise DatasheetError(f"{path}: no line 'power_mw = ...'")
    if not blocks:
        raise DatasheetError(f"{path}: no power_<block>_mw lines")
    summed = sum(blocks.values())
    if abs(summed - total) > 0.01 * total + 0.005:
        raise DatasheetError(f"{path}: the blocks sum to {summed:.4g} mW, power_mw is {total:.4g}")
    return blocks, total


def read_figure_set(path, names):
    figures = log_figures(path)
    return {name: log_number(figures, name) for name in names}


# sources of the ports and registers

def subckt_ports(path, name):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def module_ports(path, name):
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    match = re.search(rf"\bmodule\s+{re.escape(name)}\b[^(]*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {name} with a port list")
    ports = []
    for declaration in match.group(1).split(","):
        found = re.match(r"^\s*(input|output|inout)\s+(?:logic|wire)?\s*(?:signed\s*)?(\[\s*(\d+)\s*:\s*(\d+)\s*\])?"
                         r"\s*(\w+)\s*$", declaration)
        if not found:
            raise DatasheetError(f"{path}: port declaration {declaration.strip()!r} of {name} is not read")
        width = abs(int(found.group(3)) - int(found.group(4))) + 1 if found.group(2) else 1
        ports.append((found.group(5), found.group(1), width, found.group(2) or ""))
    return ports


def register_map(path):
    found = re.findall(r"localparam\s+logic\s*\[3:0\]\s+(\w+)\s*=\s*4'd(\d+)\s*;", read_parsed(path, str, ()))
    if not found:
        raise DatasheetError(f"{path}: no register addresses (localparam logic [3:0] NAME = 4'dN)")
    return [(name, int(address)) for name, address in found]


def cal_numerator(path):
    match = re.search(r"CAL_NUMERATOR\s*=\s*(\d+)", read_parsed(path, str, ()))
    if not match:
        raise DatasheetError(f"{path}: no CAL_NUMERATOR")
    return int(match.group(1))


# text

def number(value, digits=4):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    exponent = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - exponent, 0)
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def signed(value, digits=4):
    text = number(value, digits)
    return text if text.startswith("-") or text == "0" else f"+{text}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells, its header {len(header)}")
        for index, cell in enumerate(row):
            lines.append(f"{'   * - ' if index == 0 else '     - '}{cell}".rstrip())
    return "\n".join(lines)


def stdout_line(result, run):
    unit = f" {result.row.unit}" if result.row.unit else ""
    return (f"{result.row.configuration}:{result.row.name} at {result.where}: {number(result.value)}{unit}, "
            f"{limit_text(result.row)}{unit}, margin {signed(result.margin)}{unit}, {result.status}; "
            f"{result.source.text(result.corner, run)}")


# the datasheet

def collect(build, root, power_path, whole=()):
    configurations = {name: load_configuration(root, name) for name in CONFIGURATIONS}
    pending = read_pending(root / "signoff" / "pending")
    reports = {}
    results = {}
    for name, configuration in configurations.items():
        folder = build / "signoff" / name
        reports[folder / "report.json"] = read_json(folder / "report.json")
        check_table(folder / "spec" / "table.md", configuration)
        values = read_values(folder / "spec" / "values.csv", configuration)
        results[name] = judge(configuration, values, pending, folder / "spec" / "values.csv")
        check_logs(results[name], folder / "spec")

    check_inputs(reports, root)

    spec = build / "signoff" / "bowfin" / "spec"
    bowfin = configurations["bowfin"]
    corners_of = {}
    for row in bowfin.rows:
        corners_of.setdefault(row.bench, [])
        corners_of[row.bench] += [corner for corner in row.corners if corner not in corners_of[row.bench]]

    loops = {corner: read_loop(spec / "loop" / corner / "command.log") for corner in corners_of.get("loop", [])}
    for name, configuration in configurations.items():
        for result in results[name]:
            result.source = source_of(configuration, result.row, result.corner, loops)

    order = bowfin.corner_names
    jitter_corners = [corner for row in bowfin.rows if row.figure == "model.jitter_ps" for corner in row.corners]
    if not jitter_corners:
        raise DatasheetError(f"{bowfin.path}: no row reads model.jitter_ps")
    flow_corner = corners_of["flow"][0]
    rtl_corner = corners_of["rtl"][0]
    whole = whole_loops(whole)
    strays = sorted(corner for corner in whole if corner not in order)
    if strays:
        raise DatasheetError(f"--whole names corners {', '.join(strays)}, which are not corners of {bowfin.path}")
    data = {
        "whole": whole,
        "configurations": configurations,
        "results": results,
        "reports": {name: reports[build / "signoff" / name / "report.json"] for name in CONFIGURATIONS},
        "pending": pending,
        "loops": loops,
        "bands": {corner: read_bands(spec / "vco" / corner / "run.log") for corner in order
                  if corner in corners_of["vco"]},
        "locks": {corner: read_gain(spec / "model" / corner / "model", corner) for corner in order
                  if corner in corners_of["model"]},
        "noise": {corner: read_noise(spec / "model" / corner / "model") for corner in order
                  if corner in jitter_corners},
        "flow": read_figure_set(spec / "flow" / flow_corner / "command.log",
                                ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                                 "hold_slack_fast_ns", "violations", "constraint_problems", "cells", "cell_area_um2",
                                 "die_area_um2"]),
        "rtl": read_figure_set(spec / "rtl" / rtl_corner / "command.log",
                               ["icarus_cases", "icarus_failures", "verilator_cases", "verilator_failures",
                                "reset_unknowns"]),
        "power": read_power(power_path),
        "pll_ports": subckt_ports(root / "spice" / "bowfin_pll.spice", "bowfin_pll"),
        "ctrl_ports": module_ports(root / "rtl" / "bowfin_ctrl.sv", "bowfin_ctrl"),
        "registers": register_map(root / "rtl" / "bowfin_ctrl_registers.sv"),
        "numerator": cal_numerator(root / "rtl" / "bowfin_ctrl_pkg.sv"),
    }

    areas = {}
    for cell in sorted(bowfin.drawn):
        name = f"{cell}.area_um2"
        found = [report["figures"][name] for report in data["reports"].values()
                 if name in report.get("figures", {})]
        if not found:
            raise DatasheetError(f"no report.json of the run gives {name}")
        areas[cell] = number_of(found[0], name)
    data["areas"] = areas
    check_gain_margins(results["bowfin"], data["locks"])
    for name, report in data["reports"].items():
        if not isinstance(report.get("verdict"), str):
            raise DatasheetError(f"{build / 'signoff' / name / 'report.json'}: no verdict")
    return data


def result_at(data, configuration, row, corner):
    for result in data["results"][configuration]:
        if result.row.name == row and result.corner == corner:
            return result
    return None


def corners_table(configuration):
    rows = []
    for corner in configuration.corners:
        parasitics = corner.get("res", "typical")
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     parasitics])
    return list_table(["Corner", "Process", "vdd (V)", "Temperature (°C)", "Resistors and capacitors"], rows,
                      [14, 14, 14, 20, 38])


def pll_ports_table(ports):
    described = [name for names, _, _ in PLL_PORTS for name in names]
    missing = [port for port in ports if port not in described]
    stale = [name for name in described if name not in ports]
    if missing or stale:
        raise DatasheetError(f"spice/bowfin_pll.spice: ports {missing} have no description, and described ports "
                             f"{stale} are not ports of bowfin_pll")
    rows = []
    for names, direction, text in PLL_PORTS:
        label = ", ".join(names) if len(names) <= 2 else f"{names[0]} to {names[-1]}"
        rows.append([label, direction, text])
    return list_table(["Port", "Direction", "Function"], rows, [18, 12, 70])


def ctrl_ports_table(ports):
    names = [port[0] for port in ports]
    missing = [name for name in names if name not in CTRL_PORTS]
    stale = [name for name in CTRL_PORTS if name not in names]
    if missing or stale:
        raise DatasheetError(f"rtl/bowfin_ctrl.sv: ports {missing} have no description, and described ports "
                             f"{stale} are not ports of bowfin_ctrl")
    rows = [[f"{name}{bits}", {"input": "in", "output": "out"}.get(direction, direction), str(width),
             CTRL_PORTS[name]] for name, direction, width, bits in ports]
    return list_table(["Port", "Direction", "Width", "Function"], rows, [22, 11, 9, 58])


def registers_table(registers, numerator):
    names = [name for name, _ in registers]
    missing = [name for name in names if name not in REGISTERS]
    stale = [name for name in REGISTERS if name not in names]
    if missing or stale:
        raise DatasheetError(f"rtl/bowfin_ctrl_registers.sv: registers {missing} have no description, and "
                             f"described registers {stale} are not in it")
    rows = []
    for name, address in registers:
        access, bits, reset = REGISTERS[name]
        if reset is None:
            reset = f"0x{numerator:04X} ({numerator})"
        rows.append([str(address), name, access, bits, reset])
    return list_table(["Address", "Name", "Access", "Bits", "Reset"], rows, [10, 20, 9, 44, 17])


def summary_table(data):
    order = data["configurations"]["bowfin"].corner_names
    rows = []
    for configuration, name, label in SUMMARY:
        row = data["configurations"][configuration].row(name)
        cells = []
        sources = []
        for corner in order:
            result = result_at(data, configuration, name, corner)
            if result is None:
                cells.append("")
                continue
            text = number(result.value)
            if result.samples:
                text += f" (worst of {result.samples} samples)"
            whole = whole_beside(data, result)
            status = result.status if whole is None else whole_status(result, whole)
            if whole is not None:
                text += f" (split); whole loop {whole.text()}"
            if status != "met":
                text += f" ({status})"
            cells.append(text)
            if result.source.key not in sources:
                sources.append(result.source.key)
        rows.append([label, *cells, limit_text(row), "; ".join(sources)])
    return list_table(["Parameter", *order, "Limit", "Source"], rows, [32] + [11] * len(order) + [12, 13])


def bands_table(data):
    corners = list(data["bands"])
    header = ["Band"] + [f"{corner} at {vc:g} V" for corner in corners for vc in (VC_LOW, VC_HIGH)]
    rows = [[str(band)] + [number(data["bands"][corner][band][side]) for corner in corners for side in (0, 1)]
            for band in range(BANDS)]
    return list_table(header, rows)


def lock_rows(locks, cells):
    return [[corner, str(ratio), *cells(point)] for corner, lock in locks.items()
            for ratio, point in lock["points"].items()]


def lock_points_table(locks):
    rows = lock_rows(locks, lambda point: [
        str(int(point["band"])), str(int(point["trim"])), "yes" if point["cal_fail"] else "no", f"{point['vc']:.3f}",
        number(point["kvco"]), number(point["icp"], 3), number(point["lag"], 3), number(point["cvc"], 3),
        number(point["gain"], 3), f"{point['gain_ratio']:.2f}", signed(point["zero_offset"], 3)])
    return list_table(["Corner", "N", "Band", "Trim", "cal_fail", "vc (V)", "Kvco (MHz/V)", "Icp (uA)",
                       "Ring's lag (ns)", "Capacitance at vc (pF)", "Gain near lock (uA)", "Gain / Icp",
                       "Zero-charge offset (ps)"], rows, [7, 4, 5, 5, 7, 7, 9, 7, 8, 10, 9, 8, 14])


def dynamics_table(locks):
    rows = lock_rows(locks, lambda point: [
        number(point["bandwidth"], 3), number(point["nominal_bandwidth"], 3), signed(point["bandwidth_error"], 3),
        number(point["peaking"], 2), number(point["nominal_peaking"], 2), number(point["margin"], 3),
        number(point["nominal_margin"], 3), number(point["lock_time"], 3)])
    return list_table(["Corner", "N", "Bandwidth (MHz)", "Nominal bandwidth (MHz)",
                       f"Bandwidth against {CENTRE_MHZ:g} MHz (%)", "Peaking (dB)", "Nominal peaking (dB)",
                       "Phase margin (deg)", "Nominal phase margin (deg)", "Lock time (us)"], rows,
                      [8, 4, 11, 12, 12, 10, 11, 10, 12, 10])


def lock_extreme(locks, key, pick=max, magnitude=False):
    """value, corner and N of the lock point whose figure is picked, the first in the table on a tie"""
    candidates = [(point[key], corner, ratio) for corner, lock in locks.items()
                  for ratio, point in lock["points"].items()]
    return pick(candidates, key=lambda candidate: abs(candidate[0]) if magnitude else candidate[0])


def at_lock(extreme, unit):
    value, corner, ratio = extreme
    return f"{number(value, 3)} {unit} ({corner}, N = {ratio})"


def budget_table(locks):
    rows = []
    for label, budget, name in BUDGET:
        measured = where = ""
        if name:
            value, where = max(((lock["figures"][name], corner) for corner, lock in locks.items()),
                               key=lambda pair: pair[0])
            measured = number(value, 3)
        rows.append([label, f"±{budget:g}", measured, where])
    rows.append(["Sum", f"±{BUDGET_SUM}", "", ""])
    value, corner, ratio = lock_extreme(locks, "bandwidth_error", magnitude=True)
    rows.append([f"Window of the bandwidth rows around {CENTRE_MHZ:g} MHz, against the model's bandwidth as built",
                 f"±{WINDOW}", signed(value, 3), f"{corner}, N = {ratio}"])
    return list_table(["Term", "Budget (%)", "Largest measured (%)", "Where"], rows, [56, 12, 16, 16])


def noise_table(data):
    corners = list(data["noise"])
    sources = list(data["noise"][corners[0]]["sources"])
    for corner in corners:
        if list(data["noise"][corner]["sources"]) != sources:
            raise DatasheetError(f"the noise sources at {corner} differ from those at {corners[0]}")
    header = ["Source"] + [f"Jitter at {corner} (ps rms)" for corner in corners] + \
             [f"Phase noise at 1 MHz, {corner} (dBc/Hz)" for corner in corners]
    rows = []
    for source in sources:
        rows.append([NOISE_SOURCES.get(source, source.replace("_", " "))] +
                    [number(data["noise"][corner]["sources"][source], 3) for corner in corners] +
                    [f"{data['noise'][corner]['phase_noise'][source]:.1f}" for corner in corners])
    rows.append(["total"] + [number(data["noise"][corner]["jitter"], 3) for corner in corners] +
                [f"{data['noise'][corner]['phase_noise']['total']:.1f}" for corner in corners])
    return list_table(header, rows)


def spur_table(data):
    order = data["configurations"]["bowfin"].corner_names
    rows = []
    for corner in order:
        result = result_at(data, "bowfin", "reference_spur", corner)
        loop = number(result.value) if result else ""
        estimate = f"{data['noise'][corner]['spur']:.1f}" if corner in data["noise"] else ""
        rows.append([corner, loop, result.source.key if result else "", estimate])
    return list_table(["Corner", "Loop on transistors (dBc)", "Source", "Model estimate (dBc)"], rows,
                      [14, 24, 38, 24])


def power_table(data):
    blocks, total = data["power"]
    rows = [[POWER_BLOCKS.get(block, block.replace("_", " ")), f"{value:.3f}"] for block, value in blocks.items()]
    rows.append(["total", f"{total:.3f}"])
    return list_table(["Block", "Power (mW)"], rows, [60, 40])


def area_table(data):
    rows = [[f"{block_name(cell)} ({cell}), drawn", f"{data['areas'][cell]:.0f}", "extracted layout, LVS"]
            for cell in data["areas"]]
    flow = data["flow"]
    rows.append(["logic (bowfin_ctrl), standard cells", f"{flow['cell_area_um2']:.0f}", "routed logic"])
    rows.append(["logic (bowfin_ctrl), die", f"{flow['die_area_um2']:.0f}", "routed logic"])
    return list_table(["Block", "Area (um2)", "Source"], rows, [50, 20, 30])


def timing_table(data):
    flow = data["flow"]
    rows = [[corner, f"{flow[f'setup_slack_{corner}_ns']:.3f}", f"{flow[f'hold_slack_{corner}_ns']:.3f}"]
            for corner in ("slow", "fast")]
    return list_table(["Corner", "Setup slack (ns)", "Hold slack (ns)"], rows, [34, 33, 33])


def sources_table(data):
    seen = {}
    for results in data["results"].values():
        for result in results:
            seen.setdefault(result.source.key, result.source)
    rows = [[key, source.kind, source.netlist] for key, source in seen.items()]
    return list_table(["Source", "Kind", "Netlist"], rows, [22, 34, 44])


def results_tables(data):
    parts = []
    for name, configuration in data["configurations"].items():
        report = data["reports"][name]
        for specification in (True, False):
            results = [result for result in data["results"][name] if result.row.specification == specification]
            if not results:
                continue
            title = "the specification's rows" if specification else "the project's own rows"
            parts.append(f"signoff/{name}.toml, {title} (signoff's verdict {report['verdict']}):")
            rows = []
            previous = None
            for result in results:
                label = ""
                if result.row.name != previous:
                    label = f"``{result.row.name}``"
                    if result.row.about:
                        label += f", {result.row.about}"
                previous = result.row.name
                figure, status = number(result.value), result.status
                whole = whole_beside(data, result)
                if whole is not None:
                    figure = f"{figure} (split); whole loop {whole.text()}"
                    status = whole_status(result, whole)
                rows.append([label, result.where, figure, limit_text(result.row),
                             signed(result.margin), result.row.unit, result.source.key, status])
            parts.append(list_table(["Row", "Corner", "Figure", "Limit", "Margin", "Unit", "Source", "Status"], rows,
                                    [34, 10, 9, 10, 9, 6, 12, 10]))
    return "\n\n".join(parts)


def pending_list(data):
    lines = []
    for name, results in data["results"].items():
        rows = []
        for result in results:
            if result.status.startswith("pending") and result.row not in rows:
                rows.append(result.row)
        for row in rows:
            reason = pending_reason(data["pending"], name, row.name)
            own = [result for result in results if result.row is row]
            worst = min(own, key=lambda result: result.margin)
            missed = [result.where for result in own if result.margin < 0]
            unit = f" {row.unit}" if row.unit else ""
            state = f"misses at {words(missed)}" if missed else "is met at every corner of the run"
            line = (f"* ``{row.name}`` of signoff/{name}.toml {state}, worst {number(worst.value)}{unit} at "
                    f"{worst.where} against {limit_text(row)}{unit}.")
            clause = first_clause(reason or "")
            if clause:
                line += f" Its entry in signoff/pending begins: {clause}."
            lines.append(line)
    if not lines:
        return "No row of the run is pending."
    return ("The rows below stand in signoff/pending, which gives the cause of each and the attempts recorded so "
            "far.\n\n" + "\n".join(lines))


def supply_text(configuration):
    typical = [corner for corner in configuration.corners if corner.get("process") == "tt"]
    if not typical:
        raise DatasheetError(f"{configuration.path}: no typical corner")
    nominal = typical[0]["vdd"]
    spread = max(abs(corner["vdd"] - nominal) for corner in configuration.corners) / nominal
    temps = [corner["temp"] for corner in configuration.corners]
    return f"{nominal:g} V ±{spread * 100:.0f}%", f"{min(temps):g} to {max(temps):g} °C"


def render(data, run, power_run, whole_run=""):
    bowfin = data["configurations"]["bowfin"]
    supply, temperature = supply_text(bowfin)
    order = bowfin.corner_names
    loops = data["loops"]
    split = [corner for corner in order if corner in loops and loops[corner].split]
    whole = [corner for corner in order if corner in loops and not loops[corner].split]
    if split:
        cycles = loops[split[0]].cycle_count
        loop_text = (f"At {words(split)} the loop bench took the split of the specification. Its settling run "
                     f"has a behavioural ring and divider fitted at that corner, with every other block on "
                     f"transistors, and gives the lock error, the static phase error and the model's agreement. "
                     f"The spur and the power come from {cycles} reference cycles on transistors alone, started "
                     f"from the settled state.")
        if whole:
            loop_text += f" At {words(whole)} the whole loop ran on transistors."
    else:
        loop_text = "The whole loop ran on transistors at every corner."

    locks = data["locks"]
    noise = data["noise"]
    jitter_corner = list(noise)[0]
    vco_source = source_of(bowfin, bowfin.row("range_low"), order[0], loops)
    overlaps = [result_at(data, "bowfin", "band_overlap", corner) for corner in order]
    runs = [["every figure but the power by block" + (" and the whole loop's static phase error" if whole_run
                                                        else ""), run], ["power by block", power_run]]
    if whole_run:
        runs.append([f"the whole transistor loop's static phase error at {words(data['whole'])}, beside the split's",
                     whole_run])
    reports = data["reports"]
    verdicts = words(f"{reports[name]['verdict']} for {name}" for name in CONFIGURATIONS)
    values = {
        "generated": (f".. generated by make datasheet (scripts/datasheet.py with scripts/datasheet_template.rst) "
                      f"from {run} and {power_run}; do not edit"),
        "runs": list_table(["Figures", "Run"], runs, [40, 60]),
        "supply": supply,
        "temperature": temperature,
        "corners": corners_table(bowfin),
        "pll_ports": pll_ports_table(data["pll_ports"]),
        "ctrl_ports": ctrl_ports_table(data["ctrl_ports"]),
        "registers": registers_table(data["registers"], data["numerator"]),
        "summary": summary_table(data),
        "vco_netlist": vco_source.netlist,
        "least_overlap": words(f"{number(result.value, 3)}% at {result.corner}" for result in overlaps if result),
        "bands": bands_table(data),
        "lock_points": lock_points_table(locks),
        "dynamics": dynamics_table(locks),
        "margin_least": at_lock(lock_extreme(locks, "margin", min), "degrees"),
        "budget": budget_table(locks),
        "bandwidth_lowest": at_lock(lock_extreme(locks, "bandwidth", min), "MHz"),
        "bandwidth_highest": at_lock(lock_extreme(locks, "bandwidth", max), "MHz"),
        "centre": f"{CENTRE_MHZ:g}",
        "window": f"{bowfin.row('bandwidth_low').minimum:g} to {bowfin.row('bandwidth_high').maximum:g} MHz",
        "loop_text": loop_text,
        "jitter_corner": jitter_corner,
        "jitter_total": number(noise[jitter_corner]["jitter"], 3),
        "noise": noise_table(data),
        "spur": spur_table(data),
        "power": power_table(data),
        "power_run": power_run,
        "areas": area_table(data),
        "timing": timing_table(data),
        "flow_cells": f"{data['flow']['cells']:.0f}",
        "flow_problems": f"{data['flow']['constraint_problems']:.0f}",
        "flow_violations": f"{data['flow']['violations']:.0f}",
        "rtl_cases": f"{data['rtl']['icarus_cases']:.0f} cases under Icarus and "
                     f"{data['rtl']['verilator_cases']:.0f} under Verilator",
        "rtl_failures": f"{data['rtl']['icarus_failures'] + data['rtl']['verilator_failures']:.0f}",
        "reset_unknowns": f"{data['rtl']['reset_unknowns']:.0f}",
        "verdicts": verdicts,
        "sources": sources_table(data),
        "results": results_tables(data),
        "pending": pending_list(data),
    }
    if not TEMPLATE.is_file():
        raise DatasheetError(f"{TEMPLATE}: file not found")
    try:
        text = Template(TEMPLATE.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{TEMPLATE}: placeholder {error} can't be filled") from None
    return re.sub(r"\n{3,}", "\n\n", text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints every row of the signoff configurations at every corner "
                                                 "with its figure, limit, margin, source and status, and writes the "
                                                 "datasheet.")
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="build folder of the run, holding signoff/NAME/ (default: build)")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of revision 2e5ba02"')
    parser.add_argument("--power", type=Path, help="power by block (default: BUILD/power/tt/power.txt)")
    parser.add_argument("--power-run", required=True,
                        help='name of the power run, e.g. "make power CORNER=tt at revision abc1234"')
    parser.add_argument("--whole", action="append", default=[], metavar="CORNER=PATH",
                        help="a make loop-whole log at a corner where the loop bench took the split, whose static "
                             "phase error is printed beside the split's where they differ by more than 2 ps")
    parser.add_argument("--whole-run", default="", help='name of the make loop-whole runs, e.g. "make loop-whole at '
                                                         'revision abc1234"')
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(argv)

    try:
        if not args.run.strip() or not args.power_run.strip():
            raise DatasheetError("--run and --power-run must name their runs")
        if bool(args.whole) != bool(args.whole_run.strip()):
            raise DatasheetError("--whole and --whole-run come together")
        data = collect(args.build, ROOT, args.power or args.build / "power" / "tt" / "power.txt", args.whole)
        text = render(data, args.run.strip(), args.power_run.strip(), args.whole_run.strip())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for results in data["results"].values():
        for result in results:
            print(stdout_line(result, args.run.strip()))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
