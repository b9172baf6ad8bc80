"""Phase step of the transistor loop beside the model's, from a loop run's folder."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, naming  # noqa: E402
from measure.loop import phase_errors, read_model_step  # noqa: E402
from measure.waves import read_text, read_wrdata, rising_edges  # noqa: E402


def deck_facts(deck):
    """close time (enable's first rise) and vdd of the header that a loop deck includes"""
    deck = Path(deck)
    text = read_text(deck)
    enable = re.search(r"(?m)^venable\s+\S+\s+\S+\s+pwl\(0\s+0\s+(\S+)\s+0\s", text)
    if not enable:
        raise MeasureError(f"{deck}: no enable source that rises from 0, so the loop never closes")
    vdd = None
    for header in re.findall(r"(?m)^\.include\s+(\S*header\.spice)\s*$", text):
        found = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", read_text(deck.parent / header))
        if found:
            vdd = float(found.group(1))
    if vdd is None:
        raise MeasureError(f"{deck}: no included header sets vdd")
    return float(enable.group(1)), vdd


def read_step(folder, models):
    """transistor and model phase errors (s) at each reference edge after the loop closes"""
    folder = Path(folder)
    close, vdd = deck_facts(folder / "run.sp")
    wave = read_wrdata(folder / "loop.txt")
    with naming(wave.path):
        ref = rising_edges(wave, "v(ref)", vdd / 2)
        fb = rising_edges(wave, "v(fb)", vdd / 2)
        simulated = phase_errors(ref, fb, close, wave.time[-1])
    modelled = {}
    for label, path in models:
        values = read_model_step(path)
        if len(values) < len(simulated):
            raise MeasureError(f"{path}: {len(values)} cycles, and the loop has {len(simulated)}")
        modelled[label] = values[: len(simulated)]
    return simulated, modelled


def draw(simulated, modelled, png, title, cycles=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = len(simulated) if cycles is None else min(cycles, len(simulated))
    index = np.arange(shown)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(index, simulated[:shown] * 1e12, "o-", markersize=2.5, linewidth=1.2, color="black",
              label="transistor loop")
    for (label, values), style in zip(modelled.items(), ("-", "--", ":")):
        axes.plot(index, values[:shown] * 1e12, style, linewidth=1.2, label=label)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle after closing")
    axes.set_ylabel("phase error fb - ref (ps)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop run's folder, holding run.sp and loop.txt")
    parser.add_argument("png")
    parser.add_argument("--model", nargs=2, action="append", metavar=("LABEL", "STEPS"), required=True,
                        help="a model step file (python3 -m model step) and its label")
    parser.add_argument("--title", required=True, help="names the run the records come from")
    parser.add_argument("--cycles", type=int, help="cycles shown, from the first")
    args = parser.parse_args(argv)
    try:
        simulated, modelled = read_step(args.folder, args.model)
    except MeasureError as problem:
        print(f"loop_step_png: {problem}", file=sys.stderr)
        return 1
    draw(simulated, modelled, args.png, args.title, args.cycles)
    step = abs(simulated[0])
    for label, values in modelled.items():
        difference = np.abs(values - simulated)
        worst = int(np.argmax(difference))
        print(f"{label}: largest difference {100 * difference[worst] / step:.2f}% of the step at cycle {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
