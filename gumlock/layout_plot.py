# ----------------------------------------------------------------------------
# layout_plot.py    picture of the routed logic from a flow run
# ----------------------------------------------------------------------------
"""python3 -m gumlock.layout_plot [--run FOLDER] [--out PNG]

KLayout draws the run's 6_final.gds in batch mode, in $PYTHON_EXE, which has
the klayout module, and matplotlib adds the caption and writes the PNG."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RUN    = ROOT / "build" / "flow"
OUT    = ROOT / "doc" / "layout_logic.png"
GDS    = Path("results") / "asap7" / "gumlock_logic" / "base" / "6_final.gds"
STAMP  = "commit.txt"

PIXELS     = 900            # square drawing of the die
COLORS     = 64             # palette of the written PNG, which keeps it small
BACKGROUND = "#101010"
HEADER     = 0.85           # inches of caption above the drawing

# asap7 routing metals, GDS layer/datatype, drawn from the bottom up
METALS = (
    ("M1", "19/0", "#5a6b8c"),
    ("M2", "20/0", "#c84b4b"),
    ("M3", "30/0", "#4ba35a"),
    ("M4", "40/0", "#d9b23a"),
    ("M5", "50/0", "#9b59c9"),
    ("M6", "60/0", "#3aaed9"),
    ("M7", "70/0", "#e07b30"),
)


class LayoutPlotError(RuntimeError):
    """A flow run or a tool that cannot give the picture."""


# ----------------------------------------------------------------------------
# Drawing, in the klayout Python
# ----------------------------------------------------------------------------

def draw(gds, png):
    import klayout
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, source, color in METALS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@1"
        node.fill_color = node.frame_color = int(color[1:], 16)
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)
    print(f"KLayout {klayout.__version__}")


# ----------------------------------------------------------------------------
# Caption, in the project's Python
# ----------------------------------------------------------------------------

def caption(drawing, png, title, made):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    from PIL import Image, PngImagePlugin

    side = PIXELS / 100
    height = side + HEADER
    figure = plt.figure(figsize=(side, height), dpi=100)
    axes = figure.add_axes([0, 0, 1, side / height])
    axes.imshow(image.imread(drawing))
    axes.set_axis_off()

    # Title, how it was made, and the metals' colours, above the drawing
    figure.text(0.5, 1 - 0.22 / height, title, ha="center", va="center", fontsize=13)
    figure.text(0.5, 1 - 0.47 / height, made, ha="center", va="center", fontsize=8, color="#555555")
    keys = [Patch(color=color, label=name) for name, _, color in METALS]
    figure.legend(handles=keys, loc="center", ncol=len(keys), fontsize=8, frameon=False,
                  bbox_to_anchor=(0.5, 1 - 0.70 / height))

    with tempfile.TemporaryDirectory() as scratch:
        full = Path(scratch) / "full.png"
        figure.savefig(full, dpi=100)
        plt.close(figure)
        info = PngImagePlugin.PngInfo()
        info.add_text("Description", made)
        Image.open(full).convert("RGB").quantize(colors=COLORS).save(png, optimize=True, pnginfo=info)


def commit_of(run):
    stamp = Path(run) / STAMP
    if not stamp.is_file() or not stamp.read_text().strip():
        raise LayoutPlotError(f"{stamp} is missing, so the run's commit is not known")
    return stamp.read_text().strip()


def main(argv=None):
    parse = argparse.ArgumentParser(prog="python3 -m gumlock.layout_plot")
    parse.add_argument("--run", default=str(RUN), help="work folder of a flow run")
    parse.add_argument("--out", default=str(OUT))
    parse.add_argument("--draw", nargs=2, metavar=("GDS", "PNG"), help=argparse.SUPPRESS)
    args = parse.parse_args(argv)
    if args.draw:
        draw(*args.draw)
        return 0

    try:
        run = Path(args.run)
        gds = run / GDS
        if not gds.is_file():
            raise LayoutPlotError(f"{gds} is missing; run make flow first")
        commit = commit_of(run)
        klayout_python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        with tempfile.TemporaryDirectory() as scratch:
            drawing = Path(scratch) / "drawing.png"
            done = subprocess.run([klayout_python, __file__, "--draw", str(gds), str(drawing)],
                                  capture_output=True, text=True, timeout=600)
            if done.returncode != 0 or not drawing.is_file():
                raise LayoutPlotError(f"KLayout did not draw {gds}: {done.stderr.strip()[-400:]}")
            version = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else "KLayout"
            made = f"generated by gumlock/layout_plot.py: {gds.name} drawn by {version} in batch mode"
            caption(drawing, args.out, f"routed gumlock_logic, flow run of commit {commit}", made)
    except (LayoutPlotError, OSError, subprocess.TimeoutExpired) as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
