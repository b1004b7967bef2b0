# ----------------------------------------------------------------------------
# plots.py    datasheet plots from the standalone runs
# ----------------------------------------------------------------------------
"""python3 -m gumlock.plots [SIGNOFF_SPEC_FOLDER]

Reads the tuning curves of the ring band bench and the waveforms of the loop
bench's transistor run at tt, from a signoff run's spec folder (default
build/signoff/gumlock/spec), and writes doc/tuning_tt.png and
doc/lock_tt.png. Each plot names its run."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure
from .spice import ROOT

DOC = ROOT / "doc"


def tuning(spec, corner="tt"):
    figure, axis = plt.subplots(figsize=(6, 4))
    for temp, colour in (("-40", "tab:blue"), ("125", "tab:orange")):
        with open(spec / "ring_band" / f"{corner}_temp_{temp}" / "tuning.csv") as handle:
            rows = list(csv.reader(handle))
        grid = [float(name.split("_")[1]) for name in rows[0][1:]]
        for index, row in enumerate(rows[1:]):
            axis.plot(grid, [float(value) / 1e9 for value in row[1:]], color=colour, linewidth=1,
                      label=f"{temp} C" if index == 0 else None)
    axis.legend(fontsize=8)
    for target in (4.0625, 4.375, 4.6875, 5.0):
        axis.axhline(target, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title(f"Ring bands 0 to 15 at both ends of {corner}, schematic (signoff ring_band bench)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / f"tuning_{corner}.png", dpi=80)


def lock(spec, corner="tt", run="signoff loop bench"):
    folder = spec / "loop" / corner / "closed_loop"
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
    top.set_ylabel("phase at pulses, from last (% of T_o)")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, wave["v(xtop.vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Transistor loop at ratio 7.5, {corner}, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / f"lock_{corner}.png", dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    spec = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "gumlock" / "spec"
    made = 0
    for function in (tuning, lock):
        try:
            function(spec)
            made += 1
        except (OSError, measure.MeasureError) as error:
            print(f"{function.__name__}: {error}", file=sys.stderr)
    return 0 if made == 2 else 1


if __name__ == "__main__":
    sys.exit(main())
