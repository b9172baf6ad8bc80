import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, naming
from measure.charge import (charge_after, charge_case, cycle_boundaries, cycle_widths, filter_summary,
                            gain_balance_pct, gain_near_lock, held_summary, interval_error_pct, interval_slopes,
                            offset_gains, offset_runs, pulse_swing, pump_current, reset_pulses, settling_fit,
                            sweep_runs, sweep_settling, turn_on, width_tracking)
from measure.couplings import CELL, couplings
from measure.loop import (WINDOW_CYCLES, Unsettled, agreement_pct, charge_agreement_pct, closed_edges, count_errors,
                          divider_counts, last_cycles, lock_error, loop_charge_fc, phase_errors, read_model_step,
                          settled_phase_error, step_correction)
from measure.power import block_power_mw, supply_difference_pct, window_lock
from measure.ring import (BANDS, PHASES, VC_HIGH, VC_LOW, band_overlap_pct, band_table, band_value, local_kvco,
                          phase_spacings, slope_deviation_pct, spacing_error)
from measure.spur import edge_spur_dbc, supply_power_mw, vc_spur_dbc
from measure.waves import frequency_offset_ppm, is_number, periods, read_figures, read_wrdata, rising_edges


class Refused(MeasureError):
    """Some figures were measured, and one was refused."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


class Unfitted(MeasureError):
    """The record is shorter than five fitted time constants."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def signoff_file(given, name):
    if given:
        return Path(given)
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def supply_voltage(given):
    if given is not None:
        return given
    if "SIGNOFF_VDD" not in os.environ or not is_number(os.environ["SIGNOFF_VDD"]):
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set to a number")
    return float(os.environ["SIGNOFF_VDD"])


def run_vco(args):
    figures = read_figures(signoff_file(args.log, "run.log"))
    with naming(figures.path):
        table = band_table(figures)
        return {
            "f_low_mhz": band_value(table, BANDS - 1, VC_LOW),
            "f_high_mhz": band_value(table, 0, VC_HIGH),
            "overlap_pct": band_overlap_pct(table),
        }


def run_kvco(args):
    figures = read_figures(signoff_file(args.log, "run.log"))
    vdd = supply_voltage(args.vdd)
    with naming(figures.path):
        table = band_table(figures)
        vc = 0.5 * vdd if args.vc is None else args.vc
        return {
            "kvco_mhz_per_v": local_kvco(table, args.band, vc),
            "slope_dev_pct": slope_deviation_pct(table, args.band, vdd),
        }


def run_phases(args):
    wave = read_wrdata(signoff_file(args.data, "phases.txt"))
    level = supply_voltage(args.vdd) / 2
    with naming(wave.path):
        edges = [rising_edges(wave, args.column.format(k=phase), level, args.start) for phase in range(PHASES)]
        for phase, found in enumerate(edges):
            if len(found) < 2:
                raise MeasureError(f"clk{phase} has {len(found)} rising edges, at least 2 needed")
        return {"spacing_err_ps": spacing_error(phase_spacings(edges), args.period / PHASES) * 1e12}


def positive(args, *options):
    for option in options:
        if not getattr(args, option) > 0:
            raise MeasureError(f"--{option} must be positive, not {getattr(args, option):g}")


def run_loop(args):
    positive(args, "fref", "fout", "kvco")
    if args.charge_fc is not None and args.icp_ua is None:
        raise MeasureError("--charge-fc needs --icp-ua")
    if args.icp_ua is not None and not args.icp_ua > 0:
        raise MeasureError(f"--icp-ua must be positive, not {args.icp_ua:g}")
    wave = read_wrdata(args.data)
    time = wave.time
    vdd = supply_voltage(args.vdd)
    level = vdd / 2
    window = WINDOW_CYCLES / args.fref
    with naming(wave.path):
        ref = rising_edges(wave, args.ref, level)
        fb = rising_edges(wave, args.fb, level)
        clk = rising_edges(wave, args.clk, level, args.close)
        errors = phase_errors(ref, fb, args.close, time[-1])
        times = closed_edges(ref, args.close, time[-1])
        if time[-1] - window < args.close:
            raise MeasureError(f"record ends {(time[-1] - args.close) * 1e9:.1f} ns after the loop closes, "
                               f"{window * 1e9:.0f} ns needed")
        before = fb[(fb >= args.open) & (fb < args.close)]

        figures = {"lock_error_ps": lock_error(errors) * 1e12}
        try:
            mean, tail = settled_phase_error(times, errors)
            figures["spe_ps"] = abs(mean) * 1e12
            if args.icp_ua is not None:
                figures["spe_icp_fc"] = loop_charge_fc(mean, args.icp_ua * 1e-6)
            if args.charge_fc is not None:
                figures["charge_agreement_pct"] = charge_agreement_pct(figures["spe_icp_fc"], args.charge_fc)
            refusal = None
        except Unsettled as unsettled:
            refusal, tail = unsettled, unsettled.tail
        if tail:
            figures |= {"spe_tail_ps": tail.remaining * 1e12, "spe_tail_tau_ns": tail.tau * 1e9}
        figures |= {
            "spur_dbc": edge_spur_dbc(clk, args.fref, args.fout),
            "spur_vc_dbc": vc_spur_dbc(time, wave.column(args.vc), args.fref, args.kvco),
            "power_mw": supply_power_mw(time, vdd, wave.column(args.supply), time[-1] - window, time[-1]),
            "offset_ppm": frequency_offset_ppm(before, args.fref, f"{args.fb} before {args.close:g} s"),
            "closed_cycles": len(errors),
        }
    if refusal:
        # the unsettled mean and its drift are printed under other names, so no row reads them as spe_ps
        figures |= {"spe_unsettled_ps": refusal.mean * 1e12, "spe_drift_ps": refusal.drift * 1e12}
        if args.icp_ua is not None:
            figures["spe_icp_unsettled_fc"] = loop_charge_fc(last_cycles(errors).mean(), args.icp_ua * 1e-6)
        raise Refused(f"{wave.path}: spe_ps refused: {refusal}", figures)
    return figures


def run_agreement(args):
    modelled = read_model_step(args.model)
    wave = read_wrdata(args.data)
    level = supply_voltage(args.vdd) / 2
    with naming(wave.path):
        ref = rising_edges(wave, args.ref, level)
        fb = rising_edges(wave, args.fb, level)
        simulated = phase_errors(ref, fb, args.close, wave.time[-1])
    with naming(args.model):
        share, cycle = agreement_pct(simulated, modelled)
    return {"agreement_pct": share, "agreement_cycle": cycle, "step_ps": simulated[0] * 1e12}


def cycles_record(path, args, level):
    wave = read_wrdata(path)
    with naming(wave.path):
        ref = rising_edges(wave, args.ref, level)
        fb = rising_edges(wave, args.fb, level)
        clk = rising_edges(wave, args.clk, level)
        errors = phase_errors(ref, fb, 0.0, wave.time[-1])
        counts = divider_counts(fb, clk)
        if len(errors) < args.cycles:
            raise MeasureError(f"{len(errors)} reference cycles with a phase error, {args.cycles} needed")
        if len(counts) < args.cycles - 1:
            raise MeasureError(f"{len(counts)} whole fb periods, {args.cycles - 1} needed")
    return wave, clk, errors, counts


def run_cycles(args):
    positive(args, "fref", "fout", "kvco")
    ratio = round(args.fout / args.fref)
    vdd = supply_voltage(args.vdd)
    wave, clk, steady, counts = cycles_record(args.data, args, vdd / 2)
    _, _, stepped, stepped_counts = cycles_record(args.stepped, args, vdd / 2)
    step, left, share = step_correction(stepped, steady, args.cycles)
    time, end = wave.time, wave.time[-1]
    with naming(wave.path):
        return {
            "cycles_count_errors": count_errors(counts, ratio) + count_errors(stepped_counts, ratio),
            "cycles_fb_periods": len(counts) + len(stepped_counts),
            "cycles_lock_error_ps": float(np.max(np.abs(steady[: args.cycles]))) * 1e12,
            "cycles_step_ps": step * 1e12,
            "cycles_left_ps": left * 1e12,
            "cycles_correction_pct": share,
            "spur_dbc": edge_spur_dbc(clk, args.fref, args.fout, args.cycles),
            "spur_vc_dbc": vc_spur_dbc(time, wave.column(args.vc), args.fref, args.kvco, args.cycles),
            "power_mw": supply_power_mw(time, vdd, wave.column(args.supply), end - args.cycles / args.fref, end),
        }


def block_columns(given):
    blocks = {}
    for text in given:
        name, _, column = text.partition("=")
        if not name.isidentifier() or not column:
            raise MeasureError(f"--block {text!r} is not NAME=COLUMN")
        if name in blocks:
            raise MeasureError(f"--block {name} is given twice")
        blocks[name] = column
    if not blocks:
        raise MeasureError("no --block given")
    return blocks


def run_power(args):
    positive(args, "fref", "fout", "tolerance", "agreement")
    if args.cycles < 1 or args.compare_cycles < 1:
        raise MeasureError("--cycles and --compare-cycles must be at least 1")
    if (args.one_supply is None) != (args.before is None):
        raise MeasureError("--one-supply and --before go together")
    blocks = block_columns(args.block)
    vdd = supply_voltage(args.vdd)
    wave = read_wrdata(args.data)
    time, end = wave.time, wave.time[-1]
    with naming(wave.path):
        currents = {name: wave.column(column) for name, column in blocks.items()}
        powers, total = block_power_mw(time, vdd, currents, end - args.cycles / args.fref, end)
        lock = window_lock(rising_edges(wave, args.ref, vdd / 2), rising_edges(wave, args.fb, vdd / 2),
                           rising_edges(wave, args.clk, vdd / 2), end - args.cycles / args.fref, end, args.fref,
                           args.fout, args.tolerance)
    figures = {f"power_{name}_mw": value for name, value in powers.items()}
    figures["power_mw"] = total
    figures |= {f"power_{name}": value for name, value in lock.items()}
    if args.one_supply is None:
        return figures

    start = args.before - args.compare_cycles / args.fref
    with naming(wave.path):
        _, split = block_power_mw(time, vdd, currents, start, args.before)
    one_wave = read_wrdata(args.one_supply)
    with naming(one_wave.path):
        one = supply_power_mw(one_wave.time, vdd, one_wave.column(args.supply), start, args.before)
    difference = supply_difference_pct(one, split)
    if difference > args.agreement:
        raise MeasureError(f"before {args.before:g} s the blocks' supplies deliver {split:.6g} mW and the one supply "
                           f"of {one_wave.path} {one:.6g} mW, {difference:.3g}% apart (at most {args.agreement:g}%)")
    return figures | {"power_one_supply_mw": one, "power_blocks_before_mw": split,
                      "power_supply_difference_pct": difference}


POWER_HELP = """\
Reads the wrdata record of a closed loop whose blocks each have a supply source of their own, and
prints, over its last --cycles reference cycles:
  power_NAME_mw     mean of -vdd x i(supply) of each --block NAME=COLUMN
  power_mw          the same of the blocks' summed current
  power_fb_periods  whole fb periods in the window, each of which must hold fout / fref rising
                    edges of --clk
  power_offset_ppm  mean frequency of --clk's rising edges in the window against fout, at most
                    --tolerance
  power_lock_error_ps
                    largest |phase error| at the window's reference edges (nearest fb rising
                    edge minus the ref rising edge)
With --one-supply, a record of the same deck with one supply source (--supply) over the same
time, both records are read over the --compare-cycles reference cycles that end at --before:
  power_one_supply_mw, power_blocks_before_mw
                    mean power of that supply and of the blocks' supplies there
  power_supply_difference_pct
                    their difference in % of the one supply's, at most --agreement
A supply that takes back more than a thousandth of the total, a total that is not positive, a
missing column, a window outside the record or a loop out of lock exits with status 1 and prints
no figure."""


CYCLES_HELP = """\
Reads the wrdata records of two runs of the same reference cycles on transistors, started from the
same state: the steady run (--data) with the reference where the settling run left it, and the
stepped run (--stepped) with every reference edge moved by the same amount. Prints:
  cycles_count_errors   whole fb periods, from one fb rising edge to the next, in either run whose
                        count of --clk rising edges is not fout / fref
  cycles_fb_periods     whole fb periods counted in the two runs
  cycles_lock_error_ps  largest |phase error| of the steady run over its first --cycles edges
  cycles_step_ps        stepped minus steady phase error at the first reference edge
  cycles_left_ps        the same at reference edge --cycles - 1
  cycles_correction_pct share of the step removed by then, 100 (1 - left / step); it is
                        negative when the loop corrects with the wrong sign
  spur_dbc              reference spur of --clk from its rising edges over the steady run's last
                        --cycles reference cycles
  spur_vc_dbc           the spur from the ripple of --vc at fref over those cycles (a diagnostic)
  power_mw              mean of -vdd x i(supply) over those cycles
The phase error is the nearest fb rising edge minus each ref rising edge, so a late fb reads
positive. Edges are the crossings of vdd / 2. A missing column, a record with fewer than --cycles
reference edges or --cycles - 1 whole fb periods, or no step between the runs exits with status 1
and prints no figure."""


LOOP_HELP = """\
Reads a wrdata record of the closed loop, written after set wr_singlescale and set wr_vecnames
(for example: wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)), and prints:
  lock_error_ps  largest |phase error| at the PFD over the last 20 reference cycles
  spe_ps         mean phase error over the same cycles, as a magnitude (refused when the
                 means of its first and last ten cycles differ by more than 1 ps, or when a
                 constant plus one exponential fitted to the last 1 us of the phase error
                 ends more than 1 ps from the constant, or when that fit is undecided; the
                 other figures are then printed with spe_unsettled_ps, spe_drift_ps and,
                 with --icp-ua, spe_icp_unsettled_fc in its place, and the exit status is 3)
  spe_tail_ps, spe_tail_tau_ns
                 what the fitted exponential has left at the record's end, and its time
                 constant (diagnostics)
  spe_icp_fc     with --icp-ua: minus the signed mean phase error times Icp, the net charge
                 a cycle that the settled offset cancels, positive when fb settles early
  charge_agreement_pct
                 with --charge-fc: |spe_icp_fc - charge| / |charge| in %, with |charge|
                 taken as at least 0.05 fC
  spur_dbc       reference spur of --clk, 20 log10(beta / 2) from its rising edges over
                 the last 20 reference cycles
  spur_vc_dbc    reference spur from the ripple V1 of --vc at fref over the last 20
                 reference cycles, 20 log10(kvco V1 / (2 fref)), kept as a diagnostic
  power_mw       mean of -vdd x i(supply) over the last 20 reference cycles
  offset_ppm     free-running fb frequency against fref, over the fb cycles from --open
                 to --close (signed)
  closed_cycles  reference edges after --close with a phase error
The phase error is the nearest fb rising edge minus each ref rising edge after --close, so a
late fb reads positive. Edges are the crossings of vdd / 2, and column names are matched
without regard to case. A missing column or an unusable record exits with status 1 and
prints no figure."""


def charge_cases(args):
    """Each --case checked and read: vc, its tag, Icp, the DC current of each path, and the record
    with its ref edges, cycle charges and offsets."""
    vdd = supply_voltage(args.vdd)
    for vc, path, capacitance, nominal, direct_up, direct_down in args.case:
        given = (vc, capacitance, nominal, direct_up, direct_down)
        if not all(is_number(value) for value in given):
            raise MeasureError(f"case {' '.join(given)}: every value but the file must be a number")
        icp = float(nominal)
        if not icp > 0:
            raise MeasureError(f"Icp of {nominal} A at {vc} V is not positive")
        dc_up, dc_down = abs(float(direct_up)), abs(float(direct_down))
        if not (dc_up > 0 and dc_down > 0):
            raise MeasureError(f"DC current of {direct_up} A up and {direct_down} A down at {vc} V")
        wave, ref, charges, offsets = charge_case(path, vdd, float(capacitance), vars(args))
        if abs(offsets[-1]) > 0.5e-12:
            raise MeasureError(f"{wave.path}: the last cycle has an offset of {offsets[-1] * 1e12:g} ps, not zero")
        yield f"v{round(float(vc) * 1000):04d}", icp, dc_up, dc_down, wave, ref, charges, offsets


def offset_label(offset):
    return "zero" if abs(offset) < 0.5e-12 else f"{'late' if offset > 0 else 'early'}{abs(offset) * 1e12:.0f}ps"


def case_figures(results, prefix, summary):
    """Every case's figures, named prefix, figure and _vMMMM, then the summary over the cases."""
    figures = {f"{prefix}{name}_{tag}": value for tag, result in results for name, value in result.items()}
    return figures | summary([result for _, result in results])


def run_charge(args):
    results = []
    for tag, icp, dc_up, dc_down, wave, ref, charges, offsets in charge_cases(args):
        with naming(wave.path):
            gains = offset_gains(charges, offsets)
            icp_up, icp_down = pump_current(gains)
            balance = gain_balance_pct(gains)
        final = charges[-1]
        result = {
            "charge_fc": final * 1e15,
            "offset_ps": final / icp * 1e12,
            "icp_ua": icp * 1e6,
            "icp_up_ua": icp_up * 1e6,
            "icp_dn_ua": icp_down * 1e6,
            "dc_up_ua": dc_up * 1e6,
            "dc_dn_ua": dc_down * 1e6,
            "gain_balance_pct": balance,
        }
        for offset, gain in sorted(gains.items()):
            result[f"gain_{offset_label(offset)}_ua"] = gain * 1e6
        results.append((tag, result))
    return case_figures(results, "", filter_summary)


def run_charge_held(args):
    vdd = supply_voltage(args.vdd)
    level = vdd / 2
    results = []
    for tag, icp, dc_up, dc_down, wave, ref, charges, offsets in charge_cases(args):
        time = wave.time
        with naming(wave.path):
            period = float(np.median(periods(ref)))
            boundaries = cycle_boundaries(ref, period)
            up, down = wave.column(args.up), wave.column(args.dn)
            sweep = sweep_runs(offsets)
            slopes = interval_slopes(charges, sweep)
            differences = cycle_widths(time, up, level, boundaries) - cycle_widths(time, down, level, boundaries)
            width_gain, width_err = width_tracking(differences, sweep)
            pulses = reset_pulses(time, up, down, level)
            swing = pulse_swing(time, up, down, ref, offsets, period)
            up_on, up_reached = turn_on(time, wave.column(args.up_b), wave.column(args.up_current), level, "fall",
                                        0.9 * dc_up)
            down_on, down_reached = turn_on(time, wave.column(args.dn), wave.column(args.dn_current), level, "rise",
                                            0.9 * dc_down)
        zero = [last for offset, last in sweep if abs(offset) < 0.5e-12][0]
        result = {
            "zero_fc": charges[zero] * 1e15,
            "icp_ua": icp * 1e6,
            "dc_up_ua": dc_up * 1e6,
            "dc_dn_ua": dc_down * 1e6,
            "slope_err_pct": interval_error_pct(slopes, icp),
            "settle_fc": sweep_settling(charges, sweep) * 1e15,
            "width_gain": width_gain,
            "width_err_ps": width_err * 1e12,
            "turn_on_up_ps": up_on * 1e12,
            "turn_on_dn_ps": down_on * 1e12,
            "turn_on_unreached": float(2 - up_reached - down_reached),
            "reset_pulse_ps": pulses.max() * 1e12,
            "reset_margin_ps": (pulses.min() - max(up_on, down_on)) * 1e12,
            "reset_swing_pct": swing / vdd * 100,
        }
        runs = {offset: last for offset, _, last in offset_runs(offsets) if abs(offset) >= 500e-12}
        for offset, last in sorted(list(runs.items()) + sweep):
            result[f"charge_{offset_label(offset)}_fc"] = charges[last] * 1e15
            result[f"width_{offset_label(offset)}_ps"] = differences[last] * 1e12
        for first, second, slope in slopes:
            result[f"slope_{offset_label(first)}_{offset_label(second)}_ua"] = slope * 1e6
        results.append((tag, result))
    return case_figures(results, "held_", held_summary)


def run_charge_long(args):
    vdd = supply_voltage(args.vdd)
    wave, ref, charges, offsets = charge_case(args.data, vdd, args.capacitance, vars(args))
    with naming(wave.path):
        moved = np.flatnonzero(np.abs(offsets) > 0.5e-12)
        settling = moved[0] if len(moved) else len(charges)
        times = ref[:settling] - ref[0]
        final, amplitude, tau = settling_fit(times, charges[:settling])
        figures = {
            "final_fc": abs(final) * 1e15,
            "final_signed_fc": final * 1e15,
            "tau_ns": tau * 1e9,
            "amplitude_fc": amplitude * 1e15,
            "cycles": float(settling),
        }
        span = times[-1]
    if 5 * tau > span:
        figures["cycles_needed"] = float(math.ceil(5 * tau / float(np.median(periods(ref)))) + 10)
        raise Unfitted(f"{wave.path}: the fitted time constant is {tau * 1e9:.4g} ns, and five of them are longer "
                       f"than the {span * 1e9:.4g} ns of zero-offset cycles", figures)
    with naming(wave.path):
        gains = offset_gains(charges, offsets)
        near = {offset: gain for offset, gain in gains.items() if abs(offset) <= 50e-12}
        if not (any(offset > 0 for offset in near) and any(offset < 0 for offset in near)):
            raise MeasureError("no offset within 50 ps on both sides of zero, so the charge gain is unknown")
        excess = float(np.sum(charges[:settling] - final))
        figures |= {
            "settle_fc": charge_after(times, charges[:settling], final, args.settle) * 1e15,
            "excess_fc": abs(excess) * 1e15,
            "excess_signed_fc": excess * 1e15,
            "icp_ua": float(np.mean(list(near.values()))) * 1e6,
        }
    return figures


def run_charge_gain(args):
    vdd = supply_voltage(args.vdd)
    wave, _, charges, offsets = charge_case(args.data, vdd, args.capacitance, vars(args))
    with naming(wave.path):
        crossing, gain, zero, swept = gain_near_lock(charges, offsets)
    figures = {"zero_offset_ps": crossing * 1e12, "gain_ua": gain * 1e6, "zero_fc": zero * 1e15}
    return figures | {f"charge_{offset_label(offset)}_fc": value * 1e15 for offset, value in swept.items()}


def run_couplings(args):
    if args.netlist:
        path = Path(args.netlist)
    elif "SIGNOFF_NETLIST" in os.environ:
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        raise MeasureError("no --netlist given and SIGNOFF_NETLIST is not set")
    figures, notes = couplings(path, args.cell)
    for note in notes:
        print(f"# {note}")
    return {f"{name}_af": value * 1e18 for name, value in figures.items()}


def charge_columns(command, cases=False):
    if cases:
        command.add_argument("--case", nargs=6, action="append", default=[],
                             metavar=("VC", "FILE", "CAPACITANCE", "ICP", "DC_UP", "DC_DN"),
                             help="held vc in V, wrdata file of that case, capacitance of the vc node in F, "
                                  "nominal Icp in A, and the DC current of the up and dn paths at that vc in A")
    command.add_argument("--vdd", type=float, help="supply in V, edges at vdd / 2 (default: $SIGNOFF_VDD)")
    for name, default in (("ref", "v(ref)"), ("fb", "v(fb)"), ("vc", "v(vc)"), ("current", "ihold"),
                          ("up", "v(up)"), ("up_b", "v(up_b)"), ("dn", "v(dn)"),
                          ("up_current", "iup"), ("dn_current", "idn")):
        command.add_argument(f"--{name.replace('_', '-')}", dest=name, default=default,
                             help=f"column (default: {default})")


CHARGE_HELP = """\
Reads one wrdata record for each vc of the short cases on the filter. Each record is a train of
ref cycles with fb at a planned offset, ending with cycles at zero offset, and has the columns
named below. The charge of a cycle, from half a period before its ref edge to half a period
before the next, is the integral of the held node's current plus the capacitance times the
change of vc; UP charge is positive. The gain of an offset is the charge of the last cycle at
that offset less the zero-offset charge there, over the offset. Prints for every vc (suffix
_vMMMM, vc in mV) the charge of the last cycle and that charge over the nominal Icp in ps, the
gain of every offset, the current of each path from the offsets of 500 ps or more (icp_up_ua,
icp_dn_ua), the DC current of each path given with the case (dc_up_ua, dc_dn_ua), and the
balance of its UP and DN gains, then:
  worst_fc          largest |charge| of the last cycle over vc
  gain_balance_pct  largest |UP gain - DN gain| at equal offsets either way, in % of the
                    smaller, over every such pair of offsets and every vc"""

CHARGE_HELD_HELP = """\
Reads one wrdata record for each vc of the held case, vc held at the pump's pin: cycles at
zero offset, then runs of cycles at planned offsets, among them a sweep of adjacent runs from
-100 to +100 ps in steps of at most 20 ps, then cycles at zero offset. The charge of a cycle is
read as for the short cases, and each run is read at its last cycle. Prints for every vc (prefix
held_, suffix _vMMMM) the charge and the up less dn width at the pins of every run of the sweep
and of every offset of 500 ps or more, the slope of every interval of the sweep, the DC current
of each path, both turn-ons, the reset pulse and its swing, then:
  slope_err_pct    largest |slope / Icp - 1| over the sweep's intervals and every vc, with the
                   nominal Icp given for that case
  width_err_ps     largest distance over the sweep and every vc of the up less dn width, less
                   its value at zero offset, from the offset (width_gain_vMMMM is its slope)
  held_zero_fc     largest |charge| at the sweep's zero offset over vc
  held_settle_fc   largest change of the charge between the last two cycles of a run of the
                   sweep, over vc: how far the runs are from settled
  turn_on_ps       slower switch, worst over vc: from its gate crossing vdd / 2 to its current
                   reaching 90% of its path's DC current, in a pulse of 500 ps or more; a pulse
                   that never reaches it counts as its whole length, a lower bound
  turn_on_unreached
                   number of switches and vc whose current never reached 90% of DC
  reset_pulse_ps   longest time with up and dn both above vdd / 2
  reset_swing_pct  lowest over vc of the lower of the up and dn peaks, in % of vdd, over the
                   zero-offset cycles that end the record
  reset_margin_ps  least over vc of the shortest reset pulse less the slower turn-on"""

CHARGE_LONG_HELP = """\
Reads the wrdata record of the long case: cycles at zero offset from the pump's first switching,
then a few with fb 20 ps late and early, whose mean gain is printed as icp_ua, the charge a
cycle per second of phase offset near lock. Fits final + A exp(-t / tau) to the charge of
the zero-offset cycles (t from the first ref edge) and prints final_fc (magnitude, and signed as
final_signed_fc), tau_ns, settle_fc (|charge - final| of the cycle at --settle), excess_fc (the
sum of charge - final, magnitude and signed) and icp_ua. When five time constants are longer
than the zero-offset cycles, it prints cycles_needed and exits with status 4."""


CHARGE_GAIN_HELP = """\
Reads the wrdata record of the gain case on the filter: cycles at zero offset, then runs of
cycles with fb from -80 to +80 ps in steps of 20 ps, then cycles at zero offset. The charge of a
cycle is read as for the short cases, and each run of the sweep at its last cycle. Prints:
  zero_offset_ps   offset where the charge crosses zero, piecewise linear between the runs
                   (late fb positive); the charge must cross zero once inside the sweep
  gain_ua          (Q(zero + 20 ps) - Q(zero - 20 ps)) / 40 ps, both read piecewise linearly
                   and inside the sweep; it must be positive
  zero_fc          charge of the sweep's run at zero offset
  charge_early60ps_fc .. charge_late60ps_fc
                   charge of every run of the sweep"""


COUPLINGS_HELP = """\
Reads the capacitors inside one subcircuit of a netlist, the pump's as the bench simulates it,
sums them over each unordered pair of nets and prints, in aF:
  coupling_upx_from_dn_af  onto upx from the DN path's full-swing nets (dn, dn_b, dn_gn, dn_gnb,
                           dn_gp, dn_gpb), at most 200 aF
  coupling_dnx_from_up_af  onto dnx from the UP path's full-swing nets, at most 200 aF
  coupling_up_dn_af        largest between a net of the UP path (its full-swing nets and upx) and
                           one of the DN path (likewise with dnx), at most 500 aF
  coupling_vc_dummy_af     vc to dummy
  coupling_vc_follower_af  largest of vc to the follower's internal nodes (fold1, fold2, top1,
                           top2, bot1, bot2, tailp, tailn, vcasp, vcasn, vbp, vbn)
  capacitance_upx_af, capacitance_dnx_af
                           every capacitor on the node, to any net
Comment lines name the pair of each largest coupling. The devices' own capacitance is not among
the capacitors. A schematic holds none, so there every figure is 0 once its nets are found. A
missing file, subcircuit or net, or a capacitor value that can't be read, exits with status 1
and prints no figure."""


def loop_columns(command):
    """The supply and the columns of a loop record, which the loop and cycles commands read."""
    command.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    command.add_argument("--ref", default="v(ref)", help="reference column (default: %(default)s)")
    command.add_argument("--fb", default="v(fb)", help="divider output column (default: %(default)s)")
    command.add_argument("--vc", default="v(xpll.vc)", help="control voltage column (default: %(default)s)")
    command.add_argument("--clk", default="v(clk0)", help="buffered phase column (default: %(default)s)")
    command.add_argument("--supply", default="i(vsup)", help="supply source current column (default: %(default)s)")


def parser():
    top = argparse.ArgumentParser(prog="measure", description="Measurements of the bowfin-pll benches.")
    commands = top.add_subparsers(dest="command", required=True)

    vco = commands.add_parser("vco", help="band table figures from the vco bench log",
                              description="Reads f_bBB_vMMMM = F lines (MHz, band BB, vc in mV; 0 means no oscillation) "
                                          "and prints f_low_mhz, f_high_mhz and overlap_pct. A band that does not "
                                          "oscillate at 0.3 V or 1.5 V is an error.")
    vco.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")

    kvco = commands.add_parser("kvco", help="local oscillator gain of one band from the vco bench log",
                               description="Prints kvco_mhz_per_v at --band and --vc, and slope_dev_pct, the largest "
                                           "deviation of the local slope from the 0.35 vdd to 0.65 vdd chord.")
    kvco.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    kvco.add_argument("--band", type=int, required=True, choices=range(BANDS), metavar="0-15")
    kvco.add_argument("--vc", type=float, help="control voltage in V (default: vdd / 2)")
    kvco.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")

    phases = commands.add_parser("phases", help="adjacent phase spacing from the phases bench",
                                 description="Reads a wrdata file with columns clk0 .. clk7 and prints spacing_err_ps, "
                                             "the largest |spacing - period / 8| of clk<k> to the next clk<k+1> "
                                             "and clk7 to the next clk0 rising edge. Every edge after --start "
                                             "counts, so the record must begin after the ring has settled.")
    phases.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/phases.txt)")
    phases.add_argument("--vdd", type=float, help="supply in V, edges at vdd / 2 (default: $SIGNOFF_VDD)")
    phases.add_argument("--column", default="v(clk{k})", help="column name of phase k (default: %(default)s)")
    phases.add_argument("--period", type=float, default=1.25e-9, help="output period in s (default: %(default)g)")
    phases.add_argument("--start", type=float, default=0.0, help="ignore edges before this time in s (default: 0)")

    loop = commands.add_parser("loop", help="closed-loop figures from a wrdata record",
                               description=LOOP_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    loop.add_argument("--data", required=True, help="wrdata file of the loop run")
    loop.add_argument("--fref", type=float, required=True, help="reference frequency in Hz (100e6)")
    loop.add_argument("--fout", type=float, required=True, help="output frequency in Hz (800e6)")
    loop.add_argument("--close", type=float, required=True, help="time in s at which enable rises")
    loop.add_argument("--open", type=float, default=0.0,
                      help="start in s of the free-running window for offset_ppm (default: 0)")
    loop.add_argument("--kvco", type=float, required=True, help="local oscillator gain at lock in Hz/V")
    loop_columns(loop)
    loop.add_argument("--icp-ua", type=float, help="pump current at lock in uA, for spe_icp_fc")
    loop.add_argument("--charge-fc", type=float,
                      help="net charge a cycle from the pump's long case in fC, for charge_agreement_pct")

    agreement = commands.add_parser(
        "agreement", help="model against transistors on the phase step",
        description="Reads the loop's wrdata record and the model's step file ('cycle error_ps' lines, cycle 0 at "
                    "the first reference edge after --close) and prints agreement_pct, the largest difference of "
                    "the two phase errors over the closed reference edges as a share of the first simulated "
                    "error, the cycle where it falls (agreement_cycle) and that first error (step_ps).")
    agreement.add_argument("--data", required=True, help="wrdata file of the loop run")
    agreement.add_argument("--model", required=True, help="step file written by python3 -m model step")
    agreement.add_argument("--close", type=float, required=True, help="time in s at which enable rises")
    agreement.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    agreement.add_argument("--ref", default="v(ref)", help="reference column (default: %(default)s)")
    agreement.add_argument("--fb", default="v(fb)", help="divider output column (default: %(default)s)")

    cycles = commands.add_parser("cycles", help="the split's reference cycles on transistors",
                                 description=CYCLES_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    cycles.add_argument("--data", required=True, help="wrdata file of the steady run")
    cycles.add_argument("--stepped", required=True, help="wrdata file of the stepped run")
    cycles.add_argument("--fref", type=float, required=True, help="reference frequency in Hz (100e6)")
    cycles.add_argument("--fout", type=float, required=True, help="output frequency in Hz (800e6)")
    cycles.add_argument("--kvco", type=float, required=True, help="local oscillator gain at lock in Hz/V")
    cycles.add_argument("--cycles", type=int, default=10, help="reference cycles of each run (default: %(default)s)")
    loop_columns(cycles)

    power = commands.add_parser("power", help="supply power by block of the closed loop",
                                description=POWER_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    power.add_argument("--data", required=True, help="wrdata file of the loop run with a supply for each block")
    power.add_argument("--block", action="append", default=[], metavar="NAME=COLUMN",
                       help="a block and its supply source's current column, once for each block")
    power.add_argument("--fref", type=float, required=True, help="reference frequency in Hz (100e6)")
    power.add_argument("--fout", type=float, required=True, help="output frequency in Hz (800e6)")
    power.add_argument("--cycles", type=int, default=10, help="reference cycles of the window (default: %(default)s)")
    power.add_argument("--tolerance", type=float, default=1e-3,
                       help="largest relative offset of the output frequency in the window (default: %(default)g)")
    power.add_argument("--one-supply", help="wrdata file of the same deck with one supply source")
    power.add_argument("--before", type=float, help="end in s of the window that both records cover")
    power.add_argument("--compare-cycles", type=int, default=5,
                       help="reference cycles of that window (default: %(default)s)")
    power.add_argument("--agreement", type=float, default=0.5,
                       help="largest difference of the two records' power there, in %% (default: %(default)g)")
    loop_columns(power)

    charge = commands.add_parser("charge", help="short cases of the charge bench",
                                 description=CHARGE_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    charge_columns(charge, cases=True)

    held = commands.add_parser("charge-held", help="held case of the charge bench",
                               description=CHARGE_HELD_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    charge_columns(held, cases=True)

    charge_long = commands.add_parser("charge-long", help="long case of the charge bench",
                                      description=CHARGE_LONG_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    charge_long.add_argument("--data", required=True, help="wrdata file of the long case")
    charge_long.add_argument("--capacitance", type=float, required=True, help="capacitance of the vc node in F")
    charge_long.add_argument("--settle", type=float, default=200e-9,
                             help="time after the first ref edge at which settle_fc is read, in s (default: %(default)g)")
    charge_columns(charge_long)

    charge_gain = commands.add_parser("charge-gain", help="gain case of the charge bench, the charge per ps near lock",
                                      description=CHARGE_GAIN_HELP,
                                      formatter_class=argparse.RawDescriptionHelpFormatter)
    charge_gain.add_argument("--data", required=True, help="wrdata file of the gain case")
    charge_gain.add_argument("--capacitance", type=float, required=True, help="capacitance of the vc node in F")
    charge_columns(charge_gain)

    couplings_command = commands.add_parser("couplings", help="the pump's couplings between its paths and at vc",
                                            description=COUPLINGS_HELP,
                                            formatter_class=argparse.RawDescriptionHelpFormatter)
    couplings_command.add_argument("--netlist", help="SPICE netlist (default: $SIGNOFF_NETLIST)")
    couplings_command.add_argument("--cell", default=CELL, help="subcircuit (default: %(default)s)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"vco": run_vco, "kvco": run_kvco, "phases": run_phases, "loop": run_loop,
                "agreement": run_agreement, "cycles": run_cycles, "power": run_power, "charge": run_charge,
                "charge-held": run_charge_held, "charge-long": run_charge_long,
                "charge-gain": run_charge_gain, "couplings": run_couplings}
    try:
        figures = commands[args.command](args)
    except Unfitted as unfitted:
        for name, value in unfitted.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"measure {args.command}: {unfitted}", file=sys.stderr)
        return 4
    except Refused as refused:
        for name, value in refused.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"measure {args.command}: {refused}", file=sys.stderr)
        return 3
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
