import math

import numpy as np
from scipy.optimize import minimize_scalar

from measure import MeasureError
from measure.waves import is_number, periods, read_text

WINDOW_CYCLES = 20
SETTLE_LIMIT = 1e-12
TAIL_SPAN = 1e-6
TAIL_SHORTEST = 10e-9
TAIL_LONGEST = 4e-6
CHARGE_FLOOR = 0.05e-15


class Unsettled(MeasureError):
    def __init__(self, message, mean, drift, tail=None):
        super().__init__(message)
        self.mean = mean
        self.drift = drift
        self.tail = tail


# phase error at the pfd

def closed_edges(ref_edges, after, end):
    if len(ref_edges) < 2:
        raise MeasureError(f"{len(ref_edges)} ref edges, too few for a phase error")

    # a ref edge within half a period of the record's end can miss its fb edge, so it is left out
    half = np.median(periods(ref_edges)) / 2
    return ref_edges[(ref_edges > after) & (ref_edges + half <= end)]


def phase_errors(ref_edges, fb_edges, after, end):
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasureError(f"{len(ref_edges)} ref and {len(fb_edges)} fb edges, too few for a phase error")
    ref = closed_edges(ref_edges, after, end)
    following = np.clip(np.searchsorted(fb_edges, ref), 0, len(fb_edges) - 1)
    preceding = np.clip(following - 1, 0, len(fb_edges) - 1)
    late = fb_edges[following] - ref
    early = fb_edges[preceding] - ref
    return np.where(np.abs(early) < np.abs(late), early, late)


def last_cycles(values, cycles=WINDOW_CYCLES, what="phase error"):
    if len(values) < cycles:
        raise MeasureError(f"{what} has {len(values)} reference cycles, {cycles} needed")
    return np.asarray(values[-cycles:])


def lock_error(errors, cycles=WINDOW_CYCLES):
    return float(np.max(np.abs(last_cycles(errors, cycles))))


def static_phase_error(errors, cycles=WINDOW_CYCLES, limit=SETTLE_LIMIT):
    window = last_cycles(errors, cycles)
    first, last = window[: cycles // 2].mean(), window[cycles - cycles // 2:].mean()
    if abs(first - last) > limit:
        raise Unsettled(
            f"phase error has not settled: the first {cycles // 2} cycles of the window average "
            f"{first * 1e12:.2f} ps and the last {last * 1e12:.2f} ps, "
            f"{abs(first - last) * 1e12:.2f} ps apart (at most {limit * 1e12:g} ps)",
            float(abs(window.mean())), float(abs(first - last)))
    return float(abs(window.mean()))


# settling tail

class Undecided(MeasureError):
    pass


class Tail:
    def __init__(self, constant, remaining, tau):
        self.constant = constant
        self.remaining = remaining
        self.tau = tau


def settling_tail(times, errors, span=TAIL_SPAN, shortest=TAIL_SHORTEST, longest=TAIL_LONGEST):
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if len(times) != len(errors):
        raise MeasureError(f"{len(times)} edge times for {len(errors)} phase errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise Undecided("the phase error record holds a value that is not finite")
    if len(times) < 2 or times[-1] - times[0] < span:
        length = times[-1] - times[0] if len(times) else 0.0
        raise Undecided(f"the phase error covers {length * 1e9:.0f} ns after closing, "
                        f"and the tail fit needs {span * 1e9:.0f} ns")
    kept = times >= times[-1] - span
    elapsed = times[kept] - times[kept][0]
    picoseconds = errors[kept] * 1e12

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, picoseconds, rcond=None)[0]
        residual = picoseconds - basis @ coefficients
        return float(residual @ residual), coefficients

    # time constants on a grid, then a bounded search beside the best; past the
    # longest, a tail can't be told from a straight drift within the span
    grid = np.linspace(math.log(shortest), math.log(longest), 61)
    best = int(np.argmin([solve(value)[0] for value in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    result = minimize_scalar(lambda value: solve(value)[0], bounds=bounds, method="bounded",
                             options={"xatol": 1e-4, "maxiter": 200})
    if not result.success or not math.isfinite(result.fun):
        raise Undecided(f"the fit of a constant plus one exponential did not converge ({result.message})")
    constant, amplitude = solve(result.x)[1]
    tau = math.exp(result.x)
    remaining = amplitude * math.exp(-elapsed[-1] / tau)
    if not (math.isfinite(constant) and math.isfinite(remaining)):
        raise Undecided("the fit of a constant plus one exponential gave no finite value")
    return Tail(constant * 1e-12, remaining * 1e-12, tau)


def settled_phase_error(times, errors, cycles=WINDOW_CYCLES, limit=SETTLE_LIMIT):
    """Signed mean of the window and the fitted tail, or Unsettled."""
    try:
        tail = settling_tail(times, errors)
        undecided = None
    except Undecided as error:
        tail, undecided = None, error
    try:
        static_phase_error(errors, cycles, limit)
    except Unsettled as unsettled:
        raise Unsettled(str(unsettled), unsettled.mean, unsettled.drift, tail) from None

    window = last_cycles(errors, cycles)
    mean = float(window.mean())
    drift = float(abs(window[: cycles // 2].mean() - window[cycles - cycles // 2:].mean()))
    if undecided:
        raise Unsettled(f"phase error refused because {undecided}", abs(mean), drift)
    if abs(tail.remaining) > limit:
        raise Unsettled(
            f"phase error has not settled: a constant of {tail.constant * 1e12:.2f} ps plus an exponential of "
            f"{tail.tau * 1e9:.0f} ns fitted to the last {TAIL_SPAN * 1e6:g} us leaves "
            f"{tail.remaining * 1e12:.2f} ps to go (at most {limit * 1e12:g} ps)", abs(mean), drift, tail)
    return mean, tail


# charge against the pump's own bench

def loop_charge_fc(mean_error, icp):
    """Net charge a cycle that the settled offset cancels, positive when fb settles early."""
    return -mean_error * icp * 1e15


def charge_agreement_pct(loop_fc, bench_fc, floor_fc=CHARGE_FLOOR * 1e15):
    # two charges below the floor agree to within the floor, because the settled
    # error is not resolved better than 1 ps (0.05 fC at 50 uA)
    return 100 * abs(loop_fc - bench_fc) / max(abs(bench_fc), floor_fc)


# model against transistors on the phase step

def read_model_step(path):
    cycles, values = [], []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not fields[0].isdigit() or not is_number(fields[1]):
            raise MeasureError(f"{path}: line {number} is not 'cycle error_ps': {line.strip()}")
        cycles.append(int(fields[0]))
        values.append(float(fields[1]) * 1e-12)
    if not cycles:
        raise MeasureError(f"{path}: no 'cycle error_ps' lines")
    if cycles != list(range(len(cycles))):
        raise MeasureError(f"{path}: cycles are not numbered 0, 1, 2 and on in order")
    return np.array(values)


def agreement_pct(simulated, modelled):
    """Largest |model - simulation| over the closed cycles, in % of the first error, and its cycle."""
    simulated, modelled = np.asarray(simulated), np.asarray(modelled)
    if len(simulated) < WINDOW_CYCLES:
        raise MeasureError(f"the loop has {len(simulated)} closed reference cycles, {WINDOW_CYCLES} needed")
    if len(modelled) < len(simulated):
        raise MeasureError(f"the model has {len(modelled)} cycles and the loop {len(simulated)}")
    step = abs(simulated[0])
    if step < 1e-12:
        raise MeasureError(f"the first phase error after closing is {simulated[0] * 1e12:.3g} ps, so there is no step")
    difference = np.abs(modelled[: len(simulated)] - simulated)
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / step), worst


# the split's ten cycles on transistors

def divider_counts(fb_edges, clk_edges):
    """Rising edges of the output in each whole fb period, from one fb rising edge up to the next."""
    fb_edges = np.asarray(fb_edges)
    if len(fb_edges) < 2:
        raise MeasureError(f"{len(fb_edges)} fb edges, too few for a whole divider period")
    return np.diff(np.searchsorted(np.asarray(clk_edges), fb_edges))


def count_errors(counts, ratio):
    return int(np.sum(np.asarray(counts) != ratio))


def step_correction(stepped, steady, cycles):
    """The step of the stepped run over the steady one at the first reference edge, what is left of
    it at edge cycles - 1, and the share of the step removed in %, negative when the error grew."""
    stepped, steady = np.asarray(stepped), np.asarray(steady)
    for name, errors in (("stepped", stepped), ("steady", steady)):
        if len(errors) < cycles:
            raise MeasureError(f"the {name} run has {len(errors)} reference cycles, {cycles} needed")
    step = stepped[0] - steady[0]
    left = stepped[cycles - 1] - steady[cycles - 1]
    if abs(step) < 1e-12:
        raise MeasureError(f"the two runs differ by {step * 1e12:.3g} ps at the first reference edge, so there is no step")
    return step, left, 100 * (1 - left / step)
