# ----------------------------------------------------------------------------
# plots.py    datasheet plots from the bench runs
# ----------------------------------------------------------------------------
"""python3 -m gumlock.plots tuning|lock|phase_noise [FOLDER [RUN]]

tuning reads the full tuning curves that 'make ring-band-full' leaves in
runs/ring_band/tt_temp_-40 and tt_temp_125 and writes doc/tuning_tt.png.
lock reads track.csv of the loop bench's closed run at tt (by default the
folder that 'make signoff' leaves) and writes doc/lock_tt.png. phase_noise
reads the model bench's fit and noise estimates at 5.0 GHz at tt (the same
way) and writes doc/phase_noise_tt.png. Each plot names its run, which RUN
may give."""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .spice import ROOT

DOC = ROOT / "doc"
TUNING = ROOT / "runs" / "ring_band"
LOCK = ROOT / "build" / "signoff" / "gumlock" / "spec" / "loop" / "tt" / "closed_loop"
MODEL = ROOT / "build" / "signoff" / "gumlock" / "spec" / "model" / "tt"


def tuning(folder=TUNING, corner="tt", run="make ring-band-full"):
    figure, axis = plt.subplots(figsize=(6, 4))
    for temp, colour in (("-40", "tab:blue"), ("125", "tab:orange")):
        with open(Path(folder) / f"{corner}_temp_{temp}" / "tuning.csv") as handle:
            rows = list(csv.reader(handle))
        if len(rows) != 17:
            raise ValueError(f"{len(rows) - 1} bands at {corner} {temp} C, the plot needs all 16")
        grid = [float(name.split("_")[1]) for name in rows[0][1:]]
        for index, row in enumerate(rows[1:]):
            axis.plot(grid, [float(value) / 1e9 for value in row[1:]], color=colour, linewidth=1,
                      label=f"{temp} C" if index == 0 else None)
    axis.legend(fontsize=8)
    for target in (4.0625, 4.375, 4.6875, 5.0):
        axis.axhline(target, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title(f"Ring bands 0 to 15 at both ends of {corner}, schematic ({run})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / f"tuning_{corner}.png", dpi=80)


def lock(folder=LOCK, corner="tt", run="loop bench, make signoff"):
    series = {"phase": [], "vctrl": [], "count": []}
    with open(Path(folder) / "track.csv") as handle:
        for quantity, time, value in list(csv.reader(handle))[1:]:
            series[quantity].append((float(time), float(value)))
    if not all(series.values()):
        raise ValueError(f"track.csv lacks {[name for name, rows in series.items() if not rows]}")
    phase, vctrl, count = (np.array(series[name]) for name in ("phase", "vctrl", "count"))
    final = np.angle(np.mean(np.exp(2j * np.pi * phase[-20:, 1]))) / (2 * np.pi)
    offset = (phase[:, 1] - final + 0.5) % 1.0 - 0.5

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    top.plot(phase[:, 0] * 1e9, offset * 100, ".", markersize=3)
    top.set_ylabel("phase at pulses\nfrom final (% of T_o)")
    middle.plot(vctrl[:, 0] * 1e9, vctrl[:, 1] * 1e3, linewidth=0.8)
    middle.set_ylabel("vctrl, ref2 period\nmean (mV)")
    bottom.step(count[:, 0] * 1e9, count[:, 1], where="mid", linewidth=0.8)
    bottom.set_ylabel("ring periods\nper ref2 period")
    bottom.set_xlabel("time (ns)")
    for axis in (top, middle, bottom):
        axis.grid(alpha=0.3)
    top.set_title(f"Transistor loop at ratio 7.5, {corner}, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / f"lock_{corner}.png", dpi=80)


def phase_noise(folder=MODEL, corner="tt", run="model bench, make signoff"):
    from . import model

    fit = model.Fit.from_json(Path(folder) / "fit_m16.json")
    noise = model.NoiseSources.from_dict(json.loads((Path(folder) / "noise_m16.json").read_text()))
    frequencies = np.logspace(4, 8, 200)
    spectra = model.phase_spectrum(fit, noise, frequencies)
    budget = model.budget(fit, noise)

    figure, axis = plt.subplots(figsize=(6, 4))
    total = np.zeros_like(frequencies)
    for source in model.SOURCES:
        total += spectra[source]
        axis.semilogx(frequencies, 10 * np.log10(spectra[source] / 2), linewidth=1,
                      label=f"{source} ({budget[source] * 1e12:.2f} ps)")
    axis.semilogx(frequencies, 10 * np.log10(total / 2), color="black", linewidth=1.5,
                  label=f"total ({budget['total'] * 1e12:.2f} ps)")
    axis.legend(fontsize=7)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at 5.0 GHz by source, {corner}, model estimate\n({run})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(DOC / f"phase_noise_{corner}.png", dpi=80)


PLOTS = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in PLOTS:
        print("usage: python3 -m gumlock.plots tuning|lock|phase_noise [FOLDER [RUN]]", file=sys.stderr)
        return 2
    function = PLOTS[argv[0]]
    try:
        if len(argv) > 2:
            function(argv[1], run=argv[2])
        else:
            function(*argv[1:2])
    except (OSError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
