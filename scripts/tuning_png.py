"""Output frequency of every band against vc, one panel a corner, from make model's ring curves."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError  # noqa: E402
from measure.ring import BANDS, VC_HIGH, VC_LOW  # noqa: E402
from measure.waves import is_number, read_text  # noqa: E402

OUTPUT_LOW_MHZ = 500.0
OUTPUT_HIGH_MHZ = 800.0
SUPPLY_LINE = re.compile(r"^#\s*vdd\s+(\S+)\s*$")


def read_curves(path):
    """supply (V) and {band: (vc in V, output frequency in MHz)} of a ring curves file"""
    vdd = None
    curves = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            supply = SUPPLY_LINE.match(text)
            if supply:
                if not is_number(supply.group(1)) or float(supply.group(1)) <= 0:
                    raise MeasureError(f"{path}: line {number} gives no supply: {text}")
                vdd = float(supply.group(1))
            continue

        words = text.split()
        if len(words) != 3:
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, 'band vc frequency' needs 3")
        if not all(is_number(word) for word in words):
            raise MeasureError(f"{path}: line {number} is not numeric: {text}")
        band, vc, frequency = (float(word) for word in words)
        if band != int(band) or not 0 <= band < BANDS:
            raise MeasureError(f"{path}: line {number} names band {words[0]}, outside 0 to {BANDS - 1}")
        if frequency < 0:
            raise MeasureError(f"{path}: line {number} has a negative frequency: {text}")
        curve = curves.setdefault(int(band), {})
        if vc in curve:
            raise MeasureError(f"{path}: line {number} repeats band {int(band)} at {vc:g} V")
        curve[vc] = frequency

    if vdd is None:
        raise MeasureError(f"{path}: no '# vdd' line")
    for band in range(BANDS):
        count = len(curves.get(band, {}))
        if count < 2:
            raise MeasureError(f"{path}: band {band} has {count} points, a curve needs 2")
    return vdd, {band: (np.array(sorted(curve)), np.array([curve[vc] for vc in sorted(curve)]))
                 for band, curve in sorted(curves.items())}


def build_figure(corners, title):
    """corners: (label, vdd, table) in panel order"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.cm import ScalarMappable
    from matplotlib.colors import BoundaryNorm
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    colours = plt.get_cmap("viridis", BANDS)
    figure, panels = plt.subplots(1, len(corners), figsize=(2.9 * len(corners) + 0.8, 3.6), dpi=100,
                                  sharey=True, squeeze=False, layout="constrained")
    for axes, (label, vdd, table) in zip(panels[0], corners):
        axes.axhspan(OUTPUT_LOW_MHZ, OUTPUT_HIGH_MHZ, color="tab:green", alpha=0.15, linewidth=0)
        for edge in (VC_LOW, VC_HIGH):
            axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        for band, (vc, frequency) in table.items():
            axes.plot(vc, frequency, color=colours(band), linewidth=1.0)
        for band in (0, BANDS - 1):
            vc, frequency = table[band]
            axes.annotate(str(band), (vc[-1], frequency[-1]), xytext=(3, 0), textcoords="offset points",
                          fontsize=7, va="center")
        axes.set_title(f"{label}, vdd {vdd:g} V", fontsize=8)
        axes.set_xlabel("vc (V)", fontsize=8)
        axes.set_xlim(VC_LOW - 0.1, VC_HIGH + 0.15)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)

    panels[0][0].set_ylabel("output frequency (MHz)", fontsize=8)
    panels[0][0].legend(handles=[Patch(color="tab:green", alpha=0.15, label="output 500 to 800 MHz"),
                                 Line2D([], [], color="grey", linestyle="--", linewidth=0.8,
                                        label=f"vc {VC_LOW:g} to {VC_HIGH:g} V")],
                        fontsize=6.5, loc="upper left")
    bounds = BoundaryNorm(np.arange(BANDS + 1) - 0.5, BANDS)
    bar = figure.colorbar(ScalarMappable(bounds, colours), ax=panels[0].tolist(),
                          ticks=[0, 5, 10, 15], aspect=30, pad=0.01)
    bar.set_label("band", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.suptitle(title, fontsize=8)
    return figure


def save_png(figure, png, title, software, colours=256):
    """the figure as a PNG of few colours, a few tens of kB, with its title and maker in its text chunks"""
    from io import BytesIO

    from PIL import Image, PngImagePlugin

    rendered = BytesIO()
    figure.savefig(rendered, format="png")
    image = Image.open(rendered).convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", title)
    text.add_text("Software", software)
    image.save(png, optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("--curves", nargs=2, action="append", metavar=("CORNER", "FILE"), required=True,
                        help="a corner's ring curves (make model CORNER=C), one panel each in the order given")
    parser.add_argument("--title", required=True, help="names the run the curves come from")
    args = parser.parse_args(argv)
    try:
        corners = [(label, *read_curves(path)) for label, path in args.curves]
    except MeasureError as problem:
        print(f"tuning_png: {problem}", file=sys.stderr)
        return 1

    figure = build_figure(corners, args.title)
    save_png(figure, args.png, args.title, "scripts/tuning_png.py")
    for label, vdd, table in corners:
        slowest, fastest = table[BANDS - 1], table[0]
        print(f"{label}: band {BANDS - 1} at {slowest[0][0]:g} V {slowest[1][0]:.1f} MHz, "
              f"band 0 at {fastest[0][-1]:g} V {fastest[1][-1]:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
