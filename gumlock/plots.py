# ----------------------------------------------------------------------------
# plots.py    datasheet plots from the standalone runs
# ----------------------------------------------------------------------------
"""python3 -m gumlock.plots

Reads runs/ring_band/tt/tuning.csv and runs/loop/tt/closed_loop/wave.txt,
which 'python3 -m gumlock.bench ring_band' and the loop bench leave, and
writes doc/tuning_tt.png and doc/lock_tt.png. Each plot names its run."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure
from .spice import ROOT

DOC = ROOT / "doc"


def tuning(corner="tt"):
    path = ROOT / "runs" / "ring_band" / corner / "tuning.csv"
    with open(path) as handle:
        rows = list(csv.reader(handle))
    grid = [float(name.split("_")[1]) for name in rows[0][1:]]
    figure, axis = plt.subplots(figsize=(6, 4))
    for row in rows[1:]:
        axis.plot(grid, [float(value) / 1e9 for value in row[1:]], color="tab:blue", linewidth=1)
    for target in (4.0625, 4.375, 4.6875, 5.0):
        axis.axhline(target, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title(f"Ring bands 0 to 15, {corner}, schematic (ring_band bench)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / f"tuning_{corner}.png", dpi=80)


def lock(corner="tt"):
    folder = ROOT / "runs" / "loop" / corner / "closed_loop"
    wave = measure.read_wrdata(folder / "wave.txt")
    time = wave["time"]
    ring = measure.differential_crossings(time, wave["v(xtop.xring.p3)"], wave["v(xtop.xring.n3)"], "rise")
    half = 0.5 * float(np.max(wave["v(ref2)"]))
    pulses_a = measure.crossings(time, wave["v(xtop.inj_a)"], half, "rise")
    pulses_b = measure.crossings(time, wave["v(xtop.inj_b)"], half, "rise")
    instants = np.sort(np.concatenate([pulses_a, pulses_b]))
    instants = instants[instants > ring[2]]
    period = float(np.median(np.diff(ring[-40:])))
    phases = measure.phase_at(instants, ring, period)
    relative = (phases - np.arange(phases.size) * 7.5) % 1.0
    relative = (relative - relative[-1] + 0.5) % 1.0 - 0.5

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(instants * 1e9, relative * 100, ".", markersize=3)
    top.set_ylabel("phase from final (% of T_o)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, wave["v(xtop.vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Transistor loop at ratio 7.5, {corner}, schematic (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / f"lock_{corner}.png", dpi=80)


def main():
    made = 0
    for function in (tuning, lock):
        try:
            function()
            made += 1
        except (OSError, measure.MeasureError) as error:
            print(f"{function.__name__}: {error}", file=sys.stderr)
    return 0 if made == 2 else 1


if __name__ == "__main__":
    sys.exit(main())
