"""Phase noise by source and in total, the model's estimate, from a model run's phase_noise.txt."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError  # noqa: E402
from measure.waves import is_number, read_text  # noqa: E402
from tuning_png import save_png  # noqa: E402

JITTER_LOW = 10e3
JITTER_HIGH = 50e6
FREQUENCY = "frequency_hz"
TOTAL = "total_dbc_hz"
UNIT = "_dbc_hz"
NOTE = "estimate from the impulse sensitivity and device noise (model)"


class PhaseNoise:
    def __init__(self, frequency, sources, total, comments):
        self.frequency = frequency
        self.sources = sources
        self.total = total
        self.comments = comments


def read_phase_noise(path):
    """frequency (Hz), {source: dBc/Hz}, total dBc/Hz and comment lines of a phase_noise.txt"""
    comments = []
    names = None
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            comments.append(text.lstrip("#").strip())
            continue

        words = text.split()
        if names is None:
            names = words
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, header has {len(names)}")
        if not all(is_number(word) for word in words):
            raise MeasureError(f"{path}: line {number} is not numeric: {text}")
        rows.append([float(word) for word in words])

    if names is None:
        raise MeasureError(f"{path}: no header line")
    for name in (FREQUENCY, TOTAL):
        if name not in names:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(names)})")
    strays = [name for name in names if name != FREQUENCY and not name.endswith(UNIT)]
    if strays or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header is not {FREQUENCY} and distinct *{UNIT} columns: {' '.join(names)}")
    sources = [name for name in names if name not in (FREQUENCY, TOTAL)]
    if not sources:
        raise MeasureError(f"{path}: no source column beside {TOTAL}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    frequency = data[:, names.index(FREQUENCY)]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: {FREQUENCY} is not positive and rising")
    inside = np.count_nonzero((frequency >= JITTER_LOW) & (frequency <= JITTER_HIGH))
    if frequency[0] > JITTER_LOW or frequency[-1] < JITTER_HIGH or inside < 2:
        raise MeasureError(f"{path}: rows from {frequency[0]:g} to {frequency[-1]:g} Hz, {inside} of them in the "
                           f"jitter band {JITTER_LOW:g} to {JITTER_HIGH:g} Hz, which needs 2 and both ends covered")
    return PhaseNoise(frequency, {name[: -len(UNIT)]: data[:, names.index(name)] for name in sources},
                      data[:, names.index(TOTAL)], comments)


def read_jitter(path, sources):
    """{source: ps rms} and the total's, "total", from the figures of a model run's noise.json"""
    try:
        figures = json.loads(read_text(path)).get("figures")
    except (json.JSONDecodeError, AttributeError) as problem:
        raise MeasureError(f"{path}: not a JSON object: {problem}") from None
    if not isinstance(figures, dict):
        raise MeasureError(f"{path}: no figures")
    jitter = {}
    for source, name in [(source, f"jitter_{source}_ps") for source in sources] + [("total", "jitter_ps")]:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: no figure {name} in ps")
        jitter[source] = float(value)
    return jitter


def build_figure(noise, title, jitter=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def label(source):
        name = source.replace("_", " ")
        return name if jitter is None else f"{name}, {jitter[source]:.2f} ps"

    figure, axes = plt.subplots(figsize=(7.6, 4.0), dpi=100, layout="constrained")
    colours = plt.get_cmap("tab10")
    axes.axvspan(JITTER_LOW, JITTER_HIGH, color="tab:blue", alpha=0.08, linewidth=0,
                 label=f"jitter band, {JITTER_LOW / 1e3:g} kHz to {JITTER_HIGH / 1e6:g} MHz")
    for index, (source, level) in enumerate(noise.sources.items()):
        axes.semilogx(noise.frequency, level, color=colours(index % 10), linewidth=1.0, label=label(source))
    axes.semilogx(noise.frequency, noise.total, color="black", linewidth=1.8, label=label("total"))

    top = 10 * math.ceil((max(noise.total.max(), *(level.max() for level in noise.sources.values())) + 5) / 10)
    axes.set_ylim(10 * math.floor((noise.total.min() - 30) / 10), top)
    axes.set_xlim(noise.frequency[0], noise.frequency[-1])
    axes.set_xlabel("offset frequency (Hz)", fontsize=8)
    axes.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    axes.grid(True, which="minor", linewidth=0.15)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), title_fontsize=7,
                title="source, rms jitter\nin the band" if jitter else "source")
    axes.set_title("\n".join([NOTE] + noise.comments), fontsize=7)
    figure.suptitle(title, fontsize=8)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("phase_noise", help="phase_noise.txt of a model run (python3 -m model noise)")
    parser.add_argument("png")
    parser.add_argument("--jitter", help="noise.json of the same run, whose jitter by source labels the legend")
    parser.add_argument("--title", required=True, help="names the run the estimate comes from")
    args = parser.parse_args(argv)
    try:
        noise = read_phase_noise(args.phase_noise)
        jitter = None if args.jitter is None else read_jitter(args.jitter, noise.sources)
    except MeasureError as problem:
        print(f"phase_noise_png: {problem}", file=sys.stderr)
        return 1

    save_png(build_figure(noise, args.title, jitter), args.png, args.title, "scripts/phase_noise_png.py")
    at = int(np.argmin(np.abs(np.log(noise.frequency / 1e6))))
    for source, level in list(noise.sources.items()) + [("total", noise.total)]:
        print(f"{source}: {level[at]:.1f} dBc/Hz at {noise.frequency[at]:g} Hz"
              + ("" if jitter is None else f", {jitter[source]:.2f} ps rms"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
