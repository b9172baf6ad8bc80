import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import naming
from measure.waves import read_wrdata, rising_edges

from . import benches, calibration, noise, step, supply
from .benches import BenchError
from .calibration import CalibrationError
from .loop import Loop, bandwidth, integrated_jitter, peaking_db, spur_dbc

FREF = calibration.FREF
RATIOS = (5, 6, 7, 8)
DESIGN_RATIO = 8
TRIMS = (0, 8, 16, 24, 32, 48, 63)
POINTS = 16
RING_NODES = 8
JITTER_LOW, JITTER_HIGH = 10e3, 50e6
LOCK_TOLERANCE = 10e-12
LOCK_CYCLES = 4000
LAG = 0.5e-9
CORNER_TEMPERATURE = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
LIMITS = calibration.ROOT / "signoff" / "bowfin.limits.toml"
LIMIT_BOUNDS = {"bandwidth_low": "min", "bandwidth_high": "max", "peaking": "max"}
BANDWIDTH_CENTRE = 4.24e6


class ModelError(Exception):
    pass


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def table_rows(path):
    """line number, line and words of each row of a text table, without comments and blank lines"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file not found")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            yield number, line, words


def points_table(path):
    """{band: (vc, f in Hz)} from "band vc frequency" rows of short ring runs."""
    rows = {}
    for number, line, words in table_rows(path):
        try:
            band, vc, frequency = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: not a 'band vc frequency' row: {line!r}") from None
        if len(words) != 3 or not 0 <= band < benches.BANDS or not (math.isfinite(vc) and math.isfinite(frequency)) \
                or frequency < 0:
            raise ModelError(f"{path}:{number}: not a 'band vc frequency' row: {line!r}")
        rows.setdefault(band, {})[vc] = frequency
    return {band: (np.array(sorted(points)), np.array([points[vc] for vc in sorted(points)]))
            for band, points in rows.items()}


def need_points(table, band, voltages, path):
    known = table.get(band, ([], []))[0]
    missing = [vc for vc in voltages if not any(abs(vc - have) < 1e-6 for have in known)]
    if missing:
        raise ModelError(f"{path}: band {band} has no run at {', '.join(f'{vc:.4g}' for vc in missing)} V")


LOCK_COLUMNS = ("ratio", "band", "trim", "cal_fail", "difference", "vc", "frequency", "kvco")
TERM_COLUMNS = ("ratio", "band", "vc_v", "ring_tau_ns", "cvc_pf", "gain_ua", "zero_offset_ps")


def ratio_rows(path, columns, whole, valid, ratios, what):
    """{N: row} from rows of columns, the first whole of them integers, led by N and band, with every N of ratios"""
    rows = {}
    for number, line, words in table_rows(path):
        problem = ModelError(f"{path}:{number}: not a '{' '.join(columns)}' row: {line!r}")
        if len(words) != len(columns):
            raise problem
        try:
            entry = {name: int(word) for name, word in zip(columns[:whole], words[:whole])}
            entry |= {name: float(word) for name, word in zip(columns[whole:], words[whole:])}
        except ValueError:
            raise problem from None
        if entry["ratio"] not in RATIOS or not 0 <= entry["band"] < benches.BANDS \
                or not all(math.isfinite(entry[name]) for name in columns[whole:]) or not valid(entry):
            raise problem
        if entry["ratio"] in rows:
            raise ModelError(f"{path}:{number}: N = {entry['ratio']} has a second row")
        rows[entry["ratio"]] = entry
    missing = [str(ratio) for ratio in ratios if ratio not in rows]
    if missing:
        raise ModelError(f"{path}: no {what} at N = {', '.join(missing)}")
    return rows


def lock_table(path, ratios):
    """{N: lock point} from "ratio band trim cal_fail difference vc frequency kvco" rows, with every N of ratios."""
    def valid(entry):
        return 0 <= entry["trim"] <= calibration.CODE_MAX and entry["cal_fail"] in (0, 1) \
            and entry["frequency"] > 0 and entry["kvco"] > 0
    return ratio_rows(path, LOCK_COLUMNS, 5, valid, ratios, "lock point")


def terms_table(path, locks, ratios):
    """{N: ring_tau, cvc, gain and zero_offset in s, F and A} of the loop as built, each row at its lock point"""
    def valid(entry):
        return entry["ring_tau_ns"] >= 0 and entry["cvc_pf"] > 0 and entry["gain_ua"] > 0
    rows = ratio_rows(path, TERM_COLUMNS, 2, valid, ratios, "terms of the loop as built")
    terms = {}
    for ratio, row in rows.items():
        lock = locks.get(ratio)
        if lock is None or row["band"] != lock["band"] or abs(row["vc_v"] - lock["vc"]) > 1e-6:
            where = "no lock point" if lock is None else f"its lock point at band {lock['band']}, {lock['vc']:.10g} V"
            raise ModelError(f"{path}: N = {ratio} was measured at band {row['band']}, {row['vc_v']:.10g} V, "
                             f"and locks.txt gives {where}")
        terms[ratio] = {"ring_tau": row["ring_tau_ns"] * 1e-9, "cvc": row["cvc_pf"] * 1e-12,
                        "gain": row["gain_ua"] * 1e-6, "zero_offset": row["zero_offset_ps"] * 1e-12}
    return terms


def row_limits(path, bounds):
    """{row: limit} of the named rows' bounds in the sign-off limits"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file not found")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as problem:
        raise ModelError(f"{path}: {problem}") from None
    limits = {}
    for name, bound in bounds.items():
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        value = found[0].get(bound) if len(found) == 1 else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{path}: no single row {name} with a numeric {bound}")
        limits[name] = float(value)
    return limits


# name, scale and unit of each term of the loop as built on the command line
TERMS = {"ring_tau": ("the ring's lag", 1e-9, "ns"), "cvc": ("the capacitance at vc", 1e-12, "pF"),
         "gain": ("the pump's gain near lock", 1e-6, "uA")}


def loop_terms(ring_tau_ns, cvc_pf, gain_ua):
    """the terms given, in s, F and A, each None when not given"""
    terms = {name: None if value is None else value * TERMS[name][1]
             for name, value in zip(TERMS, (ring_tau_ns, cvc_pf, gain_ua))}
    if terms["ring_tau"] is not None and terms["ring_tau"] < 0:
        raise ModelError(f"the ring's lag must not be negative, not {ring_tau_ns:g} ns")
    for name in ("cvc", "gain"):
        label, scale, unit = TERMS[name]
        if terms[name] is not None and not terms[name] > 0:
            raise ModelError(f"{label} must be positive, not {terms[name] / scale:g} {unit}")
    return terms


def lock_curve(runs, lock, spacing=0.01):
    """the runs of a lock point's band, nearest the lock point first, none closer than spacing (V) to another"""
    voltages, frequencies = runs.get(lock["band"], ([], []))
    kept = {lock["vc"]: lock["frequency"]}
    for vc, frequency in sorted(zip(voltages, frequencies), key=lambda run: abs(run[0] - lock["vc"])):
        if all(abs(vc - other) >= spacing for other in kept):
            kept[vc] = frequency
    if len(kept) < 3:
        raise ModelError(f"band {lock['band']} has {len(kept)} runs at least {spacing * 1e3:.0f} mV apart, "
                         "3 needed for its curve")
    order = sorted(kept)
    return np.array(order), np.array([kept[vc] for vc in order])


def command_band(args):
    """the band, or the next band that the search needs a run of at half supply"""
    middle = 0.5 * args.vdd
    table = {}
    for band, (voltages, frequencies) in points_table(args.points).items():
        kept = np.abs(voltages - middle) < 1e-6
        if np.any(kept):
            table[band] = (voltages[kept], frequencies[kept])
    try:
        band = calibration.band_search(table, args.ratio, args.vdd)
    except calibration.MissingBand as missing:
        say("next", missing.band)
        return 0
    say("band", band)
    return 0


def supply_points(texts):
    """{supply: points table} from SUPPLY=PATH words"""
    tables = {}
    for text in texts:
        supply, _, path = text.partition("=")
        try:
            value = float(supply)
        except ValueError:
            value = math.nan
        if not path or not math.isfinite(value) or value <= 0:
            raise ModelError(f"--points takes SUPPLY=PATH, not {text!r}")
        if value in tables:
            raise ModelError(f"--points gives {value:g} V twice")
        tables[value] = points_table(path)
    return tables


def command_supply(args):
    """the band that the search picks at each supply, and its margin at every supply"""
    bands, margins = supply.margins(supply_points(args.points), RATIOS)
    for (searched, ratio), band in sorted(bands.items()):
        say(f"band_n{ratio}_s{round(searched * 1000)}", band)
    for (ratio, searched, held), margin in sorted(margins.items()):
        say(f"margin_n{ratio}_s{round(searched * 1000)}_h{round(held * 1000)}_pct", margin)
    ratio, searched, held = min(margins, key=margins.get)
    say("band_margin_ratio", ratio)
    say("band_margin_search_mv", round(searched * 1000))
    say("band_margin_held_mv", round(held * 1000))
    say("band_margin_pct", margins[ratio, searched, held])
    return 0


def command_calibrate(args):
    table = points_table(args.points)
    need_points(table, args.band, [0.35 * args.vdd, 0.65 * args.vdd], args.points)
    entry = calibration.calibrate(table, args.band, args.ratio, args.vdd, calibration.cal_numerator(args.package))
    for name in ("trim", "cal_fail", "difference", "count_low", "count_high"):
        say(name, int(entry[name]))
    return 0


def command_loop(args):
    """the loop at its own band, trim and lock point, from the pump and filter benches"""
    folder = Path(args.data)
    trims = sorted(set(args.pump_trims))
    # Icp is interpolated between measured trims and would be held flat outside them
    if not trims[0] <= args.trim <= trims[-1]:
        raise ModelError(f"trim {args.trim} lies outside the pump's measured trims {trims[0]} to {trims[-1]}")
    terms = loop_terms(args.ring_tau_ns, args.vc_capacitance_pf, args.gain_ua)
    given = [name for name, value in terms.items() if value is not None]
    if given and len(given) < len(terms):
        raise ModelError("--ring-tau-ns, --vc-capacitance-pf and --gain-ua go together, so that the loop as built "
                         "has all three terms")
    pump = benches.Pump(benches.pump_currents(folder, trims))
    parts = benches.filter_values(folder)
    r, c1, c2 = parts["r_ohm"], parts["c1_f"], parts["c2_f"]
    icp = pump.icp(args.trim, args.vc)
    if given:
        loop = Loop(terms["gain"], r, c1, terms["cvc"], args.kvco, args.ratio, terms["ring_tau"])
        print("# model at the loop bench's lock point, the loop as built: "
              "the ring's lag, the capacitance at vc and the pump's gain near lock")
    else:
        loop = Loop(icp, r, c1, c2, args.kvco, args.ratio)
        print("# model at the loop bench's lock point")
    say("r_kohm", r / 1e3)
    say("c1_pf", c1 * 1e12)
    say("c2_pf", c2 * 1e12)
    say("icp_ua", icp * 1e6)
    say("bw_mhz", bandwidth(loop) / 1e6)
    say("peaking_db", peaking_db(loop))
    say("margin_deg", loop.phase_margin_deg())
    say("tau_slow_us", loop.slowest_time_constant() * 1e6)
    parameters = {
        "corner": args.corner, "vdd": args.vdd, "r": r, "c1": c1, "c2": c2, "fref": FREF,
        "pump": {str(trim): [list(map(float, column)) for column in pump.currents[trim]] for trim in pump.currents},
        "lock": {"ratio": args.ratio, "band": args.band, "trim": args.trim, "vc": args.vc, "kvco": args.kvco},
    }
    if given:
        parameters["terms"] = terms
    Path(args.out).write_text(json.dumps(parameters, indent=1))
    return 0


def command_points(args):
    folder = Path(args.data) / "isf"
    wave = read_wrdata(benches.need_file(folder, "isf.txt"))
    _, kicks = noise.kick_times(benches.figures_file(benches.need_file(folder, "kicks.txt")))
    names = [f"v(xclk.ph{k})" for k in range(8)] + ["v(xclk.xring.vbp)", "v(xclk.xring.vbn)"]
    columns = [wave.column(name) for name in names]
    rows = noise.cycle_points(wave.time, columns[0], columns, kicks, args.points, args.vdd / 2)
    lines = ["# index phase " + " ".join(names)]
    lines += [f"{int(row[0])} " + " ".join(f"{value:.6f}" for value in row[1:]) for row in rows]
    (folder / "points.txt").write_text("\n".join(lines) + "\n")
    return 0


def ring_noise(folder, vdd):
    """open-loop ring phase noise parts: device noise through the ISF, and bias noise referred to vc"""
    folder = Path(folder)
    wave = read_wrdata(benches.need_file(folder / "isf", "isf.txt"))
    charge, kicks = noise.kick_times(benches.figures_file(benches.need_file(folder / "isf", "kicks.txt")))
    phases, sensitivity, period = noise.isf(wave.time, wave.column("v(xclk.ph0)"), wave.column("v(clk0)"),
                                            kicks, charge, vdd / 2)
    rows = np.loadtxt(benches.need_file(folder / "isf", "points.txt"), ndmin=2)
    whites, flickers = [], []
    for index in rows[:, 0].astype(int):
        frequency, density = benches.spectrum(benches.need_file(folder / "ring_noise", f"noise_{index}.txt"),
                                              "onoise_spectrum")
        white, flicker = noise.white_and_flicker(frequency, (density / noise.SENSE_RING) ** 2)
        whites.append(white)
        flickers.append(flicker)
    h = noise.periodic_interp(rows[:, 1], phases, sensitivity)
    a, b = noise.ring_timing_density(h, whites, flickers, RING_NODES)

    bias = []
    for name in ("vbp", "vbn"):
        path = benches.need_file(folder / "bias_noise", f"bias_{name}.txt")
        frequency, output = benches.spectrum(path, "onoise_spectrum")
        _, referred = benches.spectrum(path, "inoise_spectrum")
        # referred with the low-frequency gain from vc, since the bias node's own
        # decoupling rolls the gain off and would inflate the referred noise above it
        if not referred[0] > 0:
            raise BenchError(f"{path}: no gain from vc to {name}")
        gain = output[0] / referred[0]
        bias.append((output / gain) ** 2)
    # the larger of the two stands for both, an upper estimate
    return {"phases": phases, "sensitivity": sensitivity, "period": period, "white": whites, "flicker": flickers,
            "a": a, "b": b, "bias_frequency": frequency, "bias_vc_density": np.maximum(*bias)}


def loop_parts(folder, locks):
    """Icp at each lock point, and the filter"""
    currents = benches.pump_points(folder, locks)
    parts = benches.filter_values(folder)
    return currents, parts["r_ohm"], parts["c1_f"], parts["c2_f"]


def shower(figures):
    def show(name, value, digits=6):
        figures[name] = value
        say(name, value, digits)
    return show


def command_gain(args):
    folder = Path(args.data)
    vdd = args.vdd
    figures = {}
    show = shower(figures)
    numerator = calibration.cal_numerator(args.package)
    limits = row_limits(args.limits, LIMIT_BOUNDS)
    locks = lock_table(folder / "locks.txt", RATIOS)
    terms = terms_table(folder / "terms.txt", locks, RATIOS)
    runs = points_table(folder / "lock" / "points.txt")
    currents, r, c1, c2 = loop_parts(folder, locks)

    # loop as built per N after the modelled calibration, and the loop of Icp and C2 alone
    print("# model gain, from short ring runs, the pump, the filter and the measured terms of the loop as built "
          "at this corner")
    show("cal_numerator", numerator)
    show("r_kohm", r / 1e3)
    show("c1_pf", c1 * 1e12)
    show("c2_pf", c2 * 1e12)
    loops = {}
    for ratio in RATIOS:
        entry, term = locks[ratio], terms[ratio]
        icp = currents[ratio]
        loop = Loop(term["gain"], r, c1, term["cvc"], entry["kvco"], ratio, term["ring_tau"])
        nominal = Loop(icp, r, c1, c2, entry["kvco"], ratio)
        loops[ratio] = loop
        entry |= {"icp": icp, "bandwidth": bandwidth(loop), "peaking": peaking_db(loop),
                  "margin": loop.phase_margin_deg()}
        show(f"band_n{ratio}", entry["band"])
        show(f"trim_n{ratio}", entry["trim"])
        show(f"cal_fail_n{ratio}", entry["cal_fail"])
        show(f"difference_n{ratio}", entry["difference"])
        show(f"vc_n{ratio}", entry["vc"])
        show(f"kvco_n{ratio}_mhz_per_v", entry["kvco"] / 1e6)
        show(f"icp_n{ratio}_ua", icp * 1e6)
        show(f"ring_tau_n{ratio}_ns", term["ring_tau"] * 1e9)
        show(f"cvc_n{ratio}_pf", term["cvc"] * 1e12)
        show(f"gain_n{ratio}_ua", term["gain"] * 1e6)
        show(f"zero_offset_n{ratio}_ps", term["zero_offset"] * 1e12)
        show(f"gain_ratio_n{ratio}", term["gain"] / icp)
        show(f"bw_n{ratio}_mhz", entry["bandwidth"] / 1e6)
        show(f"peaking_n{ratio}_db", entry["peaking"])
        show(f"margin_n{ratio}_deg", entry["margin"])
        show(f"nominal_bw_n{ratio}_mhz", bandwidth(nominal) / 1e6)
        show(f"nominal_peaking_n{ratio}_db", peaking_db(nominal))
        show(f"nominal_margin_n{ratio}_deg", nominal.phase_margin_deg())
    show("bw_min_mhz", min(entry["bandwidth"] for entry in locks.values()) / 1e6)
    show("bw_max_mhz", max(entry["bandwidth"] for entry in locks.values()) / 1e6)
    show("peaking_db", max(entry["peaking"] for entry in locks.values()))
    show("margin_min_deg", min(entry["margin"] for entry in locks.values()))
    show("tau_slow_us", loops[DESIGN_RATIO].slowest_time_constant() * 1e6)
    if any(entry["cal_fail"] for entry in locks.values()):
        print("# cal_fail is set at some N: the trim there is clamped", file=sys.stderr)

    # distance of each row from its limit, negative when missed
    show("bandwidth_low_margin_mhz", figures["bw_min_mhz"] - limits["bandwidth_low"])
    show("bandwidth_high_margin_mhz", limits["bandwidth_high"] - figures["bw_max_mhz"])
    show("peaking_margin_db", limits["peaking"] - figures["peaking_db"])

    # bandwidth error budget against the spread over N
    print(f"# bandwidth error against the centre of {BANDWIDTH_CENTRE / 1e6:.2f} MHz, and the budget's measured "
          "terms, figures to read and not gates")
    for ratio, entry in locks.items():
        show(f"bw_error_n{ratio}_pct", 100 * (entry["bandwidth"] / BANDWIDTH_CENTRE - 1))
    show("bw_spread_pct", max(abs(figures[f"bw_error_n{ratio}_pct"]) for ratio in locks))
    show("budget_trim_step_pct", max(100 / (2 * (calibration.CODE_OFFSET + entry["trim"])) for entry in locks.values()))
    chords = {ratio: entry["difference"] * ratio * FREF / (calibration.CAL_CYCLES * 0.3 * vdd)
              for ratio, entry in locks.items()}
    show("budget_local_kvco_pct", max(100 * abs(entry["kvco"] / chords[ratio] - 1) for ratio, entry in locks.items()))
    show("budget_pump_gain_pct", max(100 * abs(terms[ratio]["gain"] / entry["icp"] - 1)
                                     for ratio, entry in locks.items()))
    print("# the architecture's budget sums to plus or minus 37%, inside the plus or minus 41% of the window "
          "of 3 to 6 MHz about 4.24 MHz")

    # lock time from the released preset, worst over N
    print("# lock_time_us leaves out the pump's net charge per cycle, "
          "which only shifts the final phase error that it is measured against")
    worst = 0.0
    for ratio, entry in locks.items():
        term = terms[ratio]
        voltages, frequencies = lock_curve(runs, entry)
        errors = step.simulate(step.Filter(r, c1, term["cvc"]), step.Oscillator(voltages, frequencies),
                               entry["icp"], ratio, FREF, 0.5 * vdd, LAG, 0.0, LOCK_CYCLES,
                               ring_tau=term["ring_tau"], gain=term["gain"])
        time = step.lock_time(errors, 1 / FREF, LOCK_TOLERANCE)
        show(f"lock_time_n{ratio}_us", time * 1e6)
        worst = max(worst, time)
    show("lock_time_us", worst * 1e6)

    parameters = {
        "corner": args.corner, "vdd": vdd, "r": r, "c1": c1, "c2": c2, "fref": FREF,
        "locks": {str(ratio): {key: (value.item() if hasattr(value, "item") else value)
                               for key, value in entry.items()} for ratio, entry in locks.items()},
        "terms": {str(ratio): term for ratio, term in terms.items()},
        "figures": figures,
    }
    Path(args.out).write_text(json.dumps(parameters, indent=1))
    return 0


def command_noise(args):
    folder = Path(args.data)
    vdd = args.vdd
    figures = {}
    show = shower(figures)
    locks = lock_table(folder / "locks.txt", (DESIGN_RATIO,))
    lock = locks[DESIGN_RATIO]
    term = terms_table(folder / "terms.txt", locks, (DESIGN_RATIO,))[DESIGN_RATIO]
    currents, r, c1, c2 = loop_parts(folder, {DESIGN_RATIO: lock})
    icp = currents[DESIGN_RATIO]
    design = Loop(term["gain"], r, c1, term["cvc"], lock["kvco"], DESIGN_RATIO, term["ring_tau"])
    print(f"# noise of the loop as built at N = {DESIGN_RATIO}: ring lag {term['ring_tau'] * 1e9:.4g} ns, "
          f"{term['cvc'] * 1e12:.4g} pF at vc and a gain near lock of {term['gain'] * 1e6:.4g} uA")

    # reset pulse and the pump's final charge
    pulse = benches.reset_pulse(folder, vdd, 1 / FREF)
    show("reset_pulse_ps", pulse * 1e12)
    charge = benches.figures_file(benches.need_file(folder / "charge", "charge.txt")).number("final_fc") * 1e-15
    show("charge_final_fc", charge * 1e15)
    show("spur_dbc", spur_dbc(charge, design, FREF))

    # phase noise at 800 MHz, every figure an estimate
    print("# estimate: phase noise and jitter from the impulse sensitivity and .noise at bias points; "
          "the reference is an ideal clock with real edges")
    carrier = DESIGN_RATIO * FREF
    ring = ring_noise(folder, vdd)
    frequency = np.logspace(3, 9, 601)
    transfer = np.abs(design.transfer(frequency)) ** 2
    error = np.abs(design.error_transfer(frequency)) ** 2
    kvco = lock["kvco"]
    temperature = CORNER_TEMPERATURE[args.corner]
    resistor_share = np.abs(design.resistor_share(frequency)) ** 2
    frequency_pump, density_pump = benches.spectrum(benches.need_file(folder / "pump_noise", "pump_noise.txt"),
                                                    "onoise_spectrum")
    pump_current = np.interp(frequency, frequency_pump, (density_pump / noise.SENSE_PUMP) ** 2)
    duty = pulse * FREF
    bias_vc = np.exp(np.interp(np.log(frequency), np.log(ring["bias_frequency"]), np.log(ring["bias_vc_density"])))
    sources = {
        "ring": noise.ring_phase_noise(frequency, carrier, ring["a"], ring["b"]) * error,
        "ring_bias": kvco ** 2 * bias_vc / frequency ** 2 / 2 * error,
        "pump": noise.pump_phase_noise(design, frequency, pump_current, duty),
        "resistor": kvco ** 2 * benches.thermal_noise(r, temperature) * resistor_share / frequency ** 2 / 2 * error,
        "divider": noise.edge_floor(noise.DIVIDER_EDGE_JITTER, FREF) * DESIGN_RATIO ** 2 * transfer,
        "buffers": noise.edge_floor(noise.BUFFER_EDGE_JITTER, carrier) * np.ones_like(frequency),
    }
    total = sum(sources.values())
    names = list(sources)
    rows = [" ".join(["frequency_hz"] + [f"{name}_dbc_hz" for name in names] + ["total_dbc_hz"])]
    for index, f in enumerate(frequency):
        values = [10 * math.log10(sources[name][index]) for name in names] + [10 * math.log10(total[index])]
        rows.append(f"{f:.6g} " + " ".join(f"{value:.2f}" for value in values))
    (folder / "phase_noise.txt").write_text(
        "# estimate of the phase noise at 800 MHz by source, closed loop at N = 8; reference ideal\n"
        + "\n".join(rows) + "\n")
    for name in names:
        share = integrated_jitter(frequency, 10 * np.log10(sources[name]), carrier, JITTER_LOW, JITTER_HIGH)
        show(f"jitter_{name}_ps", share * 1e12)
    show("ring_isf_rms_ps_per_fc", float(np.sqrt(np.mean(ring["sensitivity"] ** 2))) * 1e-3)
    show("pump_noise_duty", duty)
    show("jitter_ps", integrated_jitter(frequency, 10 * np.log10(total), carrier, JITTER_LOW, JITTER_HIGH) * 1e12)
    print("# jitter_ps is an estimate, 10 kHz to 50 MHz at 800 MHz; reference ideal")

    parameters = {
        "corner": args.corner, "vdd": vdd, "r": r, "c1": c1, "c2": c2, "fref": FREF, "icp": icp,
        "terms": term, "charge": charge, "reset_pulse": pulse, "lock": lock, "figures": figures,
    }
    Path(args.out).write_text(json.dumps(parameters, indent=1))
    return 0


def command_curves(args):
    table = benches.ring_curves(args.data)
    header = [f"# generated by make model CORNER={args.corner} (scripts/model.tcl, model/benches.py), do not edit",
              f"# vdd {args.vdd:g}"]
    Path(args.out).write_text(benches.curves_text(table, header))
    return 0


def command_step(args):
    parameters = json.loads(Path(args.params).read_text())
    lock = parameters.get("lock")
    if not lock:
        raise ModelError(f"{args.params}: no lock point, so the step has no vc or slope (python3 -m model loop writes one)")
    for name in ("ratio", "band", "trim"):
        if lock[name] != getattr(args, name):
            raise ModelError(f"{args.params}: fitted at {name} {lock[name]}, asked for {getattr(args, name)}")
    vc, kvco = lock["vc"], lock["kvco"]
    pump = benches.Pump({int(trim): tuple(np.array(column) for column in columns)
                         for trim, columns in parameters["pump"].items()})
    icp = pump.icp(args.trim, vc)
    target = args.ratio * parameters["fref"]
    start = target * (1 + args.offset_ppm * 1e-6)

    # the loop's own terms as built, which the step's arguments may repeat but never change
    terms = loop_terms(args.ring_tau_ns, args.vc_capacitance_pf, args.gain_ua)
    for name, value in parameters.get("terms", {}).items():
        if terms[name] is not None and not math.isclose(terms[name], value, rel_tol=1e-6):
            label, scale, unit = TERMS[name]
            raise ModelError(f"{args.params}: the loop was modelled with {label} at {value / scale:.6g} {unit}, "
                             f"and the step asks for {terms[name] / scale:.6g} {unit}")
        terms[name] = value
    ring_tau = terms["ring_tau"] or 0.0
    # the pump's output and the wiring load vc beside the filter's own C2
    c2 = parameters["c2"] if terms["cvc"] is None else terms["cvc"]
    errors = step.simulate(step.Filter(parameters["r"], parameters["c1"], c2),
                           step.Oscillator.line(start, kvco, vc), icp, args.ratio, parameters["fref"],
                           vc, args.lag_ps * 1e-12, args.charge_fc * 1e-15, args.cycles, ring_tau=ring_tau,
                           gain=terms["gain"])
    lines = [f"# model phase error (ps), fb minus ref at each reference edge; band {args.band}, trim {args.trim}, "
             f"Icp {icp * 1e6:.2f} uA, Kvco {kvco / 1e6:.1f} MHz/V, C at vc {c2 * 1e12:.3f} pF, "
             f"ring lag {ring_tau * 1e9:.2f} ns"
             + ("" if terms["gain"] is None else f", gain near lock {terms['gain'] * 1e6:.2f} uA")]
    lines += [f"{index} {value * 1e12:.4f}" for index, value in enumerate(errors)]
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


def command_admittance(args):
    wave = read_wrdata(args.data)
    parts = benches.filter_values(args.filter_data)
    with naming(wave.path):
        admittance = wave.column("yr") + 1j * wave.column("yi")
        found = benches.vc_capacitance(wave.time, admittance, parts["r_ohm"], parts["c1_f"])
    print(f"# capacitance at vc less the filter's R-C1 branch of {parts['r_ohm'] / 1e3:.4g} kOhm "
          f"and {parts['c1_f'] * 1e12:.4g} pF")
    say("cvc_pf", found[10e6] * 1e12)
    say("cvc_1mhz_pf", found[1e6] * 1e12)
    say("cvc_100mhz_pf", found[100e6] * 1e12)
    say("cvc_1ghz_pf", found[1e9] * 1e12)
    return 0


def command_lag(args):
    wave = read_wrdata(args.data)
    with naming(wave.path):
        edges = rising_edges(wave, args.clk, args.vdd / 2)
    try:
        found = step.ring_lag(edges, args.step)
    except ValueError as problem:
        raise ModelError(f"{wave.path}: {problem}") from None
    say("ring_tau_ns", found["tau"] * 1e9)
    say("ring_f_before_mhz", found["f_before"] / 1e6)
    say("ring_f_start_mhz", found["f_start"] / 1e6)
    say("ring_f_after_mhz", found["f_after"] / 1e6)
    say("ring_lag_misfit_ps", found["misfit"] * 1e12)
    return 0


def loop_term_arguments(command):
    command.add_argument("--ring-tau-ns", type=float,
                         help="time constant of the ring's frequency after a step of vc (python3 -m model lag)")
    command.add_argument("--vc-capacitance-pf", type=float,
                         help="whole capacitance at vc, in place of the filter's C2 (the charge bench's cvc)")
    command.add_argument("--gain-ua", type=float,
                         help="the pump's charge per second of phase offset near lock, in place of Icp there")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m model", description="Phase-domain model of bowfin-pll.")
    commands = top.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain", help="the loop at every N's lock point, from short ring runs, pump and filter")
    gain.add_argument("--data", required=True,
                      help="folder with locks.txt, terms.txt, lock/points.txt, pump/ and filter/")
    gain.add_argument("--corner", required=True, choices=sorted(CORNER_TEMPERATURE))
    gain.add_argument("--vdd", type=float, required=True)
    gain.add_argument("--out", required=True)
    gain.add_argument("--package", default=str(calibration.PACKAGE), help="file holding CAL_NUMERATOR")
    gain.add_argument("--limits", default=str(LIMITS),
                      help="sign-off limits holding the bandwidth_low, bandwidth_high and peaking rows")

    jitter = commands.add_parser("noise", help="jitter and spur estimates at the lock point of N = 8")
    jitter.add_argument("--data", required=True)
    jitter.add_argument("--corner", required=True, choices=sorted(CORNER_TEMPERATURE))
    jitter.add_argument("--vdd", type=float, required=True)
    jitter.add_argument("--out", required=True)

    curves = commands.add_parser("curves", help="every band's tuning curve as rows of band, vc and MHz")
    curves.add_argument("--data", required=True)
    curves.add_argument("--corner", required=True, choices=sorted(CORNER_TEMPERATURE))
    curves.add_argument("--vdd", type=float, required=True)
    curves.add_argument("--out", required=True)

    band = commands.add_parser("band", help="the logic's band search on short ring runs at half supply, "
                                            "or the band that it needs run next")
    band.add_argument("--points", required=True, help="rows of band, vc and frequency in Hz")
    band.add_argument("--vdd", type=float, required=True)
    band.add_argument("--ratio", type=int, default=DESIGN_RATIO, choices=RATIOS)

    calibrate = commands.add_parser("calibrate", help="the logic's trim from short ring runs at 0.35 and 0.65 of vdd")
    calibrate.add_argument("--points", required=True, help="rows of band, vc and frequency in Hz")
    calibrate.add_argument("--vdd", type=float, required=True)
    calibrate.add_argument("--ratio", type=int, default=DESIGN_RATIO, choices=RATIOS)
    calibrate.add_argument("--band", type=int, required=True, choices=range(benches.BANDS))
    calibrate.add_argument("--package", default=str(calibration.PACKAGE), help="file holding CAL_NUMERATOR")

    held = commands.add_parser("supply", help="the band that the logic's search picks at each supply, and how far "
                                              "N x fref lies inside its range at 0.3 to 1.5 V at every supply")
    held.add_argument("--points", required=True, nargs="+", metavar="SUPPLY=PATH",
                      help="rows of band, vc and frequency in Hz of short ring runs at that supply")

    lock = commands.add_parser("loop", help="the loop at a given band, trim and lock point, from the pump and filter benches")
    lock.add_argument("--data", required=True)
    lock.add_argument("--corner", required=True, choices=sorted(CORNER_TEMPERATURE))
    lock.add_argument("--vdd", type=float, required=True)
    lock.add_argument("--ratio", type=int, default=DESIGN_RATIO, choices=RATIOS)
    lock.add_argument("--band", type=int, required=True, choices=range(benches.BANDS))
    lock.add_argument("--trim", type=int, required=True, choices=range(calibration.CODE_MAX + 1))
    lock.add_argument("--vc", type=float, required=True)
    lock.add_argument("--kvco", type=float, required=True, help="local slope at vc, Hz/V")
    lock.add_argument("--pump-trims", type=int, nargs="+", default=list(TRIMS),
                      help="trims of the pump's sweeps, which must bracket --trim (default: %(default)s)")
    loop_term_arguments(lock)
    lock.add_argument("--out", required=True)

    points = commands.add_parser("points", help="node voltages at points of the ring's cycle")
    points.add_argument("--data", required=True)
    points.add_argument("--vdd", type=float, required=True)
    points.add_argument("--points", type=int, default=POINTS)

    run = commands.add_parser("step", help="closed-loop phase error from the loop's own start")
    run.add_argument("--params", required=True)
    run.add_argument("--ratio", type=int, default=DESIGN_RATIO, choices=RATIOS)
    run.add_argument("--band", type=int, required=True)
    run.add_argument("--trim", type=int, required=True)
    run.add_argument("--offset-ppm", type=float, required=True)
    run.add_argument("--lag-ps", type=float, default=500.0)
    run.add_argument("--charge-fc", type=float, required=True)
    run.add_argument("--cycles", type=int, required=True)
    loop_term_arguments(run)
    run.add_argument("--out", required=True)

    admittance = commands.add_parser("admittance", help="the whole capacitance at vc from its ac admittance")
    admittance.add_argument("--data", required=True, help="wrdata record of the admittance: frequency, yr and yi")
    admittance.add_argument("--filter-data", required=True, help="folder with filter/filter.txt, for R and C1")

    lag = commands.add_parser("lag", help="time constant of the ring's frequency after a step of vc")
    lag.add_argument("--data", required=True, help="wrdata record of the ring through the step")
    lag.add_argument("--step", type=float, required=True, help="time of the step, s")
    lag.add_argument("--vdd", type=float, required=True)
    lag.add_argument("--clk", default="v(clk0)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"gain": command_gain, "noise": command_noise, "curves": command_curves, "band": command_band,
                "calibrate": command_calibrate, "supply": command_supply, "loop": command_loop, "points": command_points,
                "step": command_step, "lag": command_lag, "admittance": command_admittance}
    try:
        return commands[args.command](args)
    except (BenchError, CalibrationError, ModelError, benches.MeasureError, ValueError) as problem:
        print(f"model {args.command}: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
