# ----------------------------------------------------------------------------
# ring_band.py    tuning curves and band coverage of the ring
# ----------------------------------------------------------------------------

import csv

import numpy as np

from .. import measure, spice
from . import common

SETTLE = 1.5e-9
STOP = 5e-9


def deck(band, points):
    body = [".param vc=0.35", "Vdd vdd 0 {vdd}", "Vvctrl vctrl 0 {vc}", common.ring_fixture(band)]
    body.append("Xring vdd 0 vctrl ibias_ring 0 0 b3 b2 b1 b0 clk_ser clk_div ring")
    body.append(".ic v(xring.p1)=0.6 v(xring.n1)=0.1")
    body.append(".control")
    body.append("set wr_singlescale")
    body.append("set wr_vecnames")
    for index, vctrl in enumerate(points):
        body.append(f"alterparam vc={vctrl:.4f}")
        body.append("reset")
        body.append(f"tran 2p {STOP:g} 0 2p")
        body.append(f"wrdata point{index}.txt v(xring.p1) v(xring.n1)")
    body.append(f"echo {spice.DONE}")
    body.append(".endc")
    return "\n".join(body)


def measure_band(ctx, band, points):
    folder, _ = spice.run(ctx, f"band{band:02d}", deck(band, points))
    found = []
    for index in range(len(points)):
        wave = measure.read_wrdata(folder / f"point{index}.txt")
        edges = measure.differential_crossings(wave["time"], wave["v(xring.p1)"], wave["v(xring.n1)"], "rise")
        found.append(measure.frequency(edges, start=SETTLE))
    return found


def run(corner_name="tt", temp=None, points=2, bands=range(16)):
    ctx = common.context("ring_band", corner_name, temp)
    low, high = common.vctrl_range(ctx.corner.vdd)
    grid = list(np.linspace(low, high, points))
    curves = common.parallel(lambda band: measure_band(ctx, band, grid), bands)

    bands = [(min(curve), max(curve)) for curve in curves]
    for band, curve in enumerate(curves):
        if not all(np.diff(curve) > 0):
            raise common.BenchError(f"band {band} does not rise with vctrl: {curve}")
    margin, table = measure.cover_margin_pct(bands, common.TARGETS)

    with open(ctx.folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"vctrl_{value:.3f}" for value in grid])
        for band, curve in enumerate(curves):
            writer.writerow([band] + [f"{value:.6e}" for value in curve])
    return grid, curves, margin, table


def oscillator_gain(grid, curves, target):
    """Gain of the band whose curve holds target nearest its middle, in Hz/V."""
    best = None
    middle = 0.5 * (grid[0] + grid[-1])
    for band, curve in enumerate(curves):
        if curve[0] <= target <= curve[-1]:
            vctrl = float(np.interp(target, curve, grid))
            if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                best = (band, vctrl)
    if best is None:
        raise common.BenchError(f"no band holds {target / 1e9:.4f} GHz")
    band, vctrl = best
    gain = float(np.interp(vctrl, grid, np.gradient(curves[band], grid)))
    return band, vctrl, gain


def main(corner_name, temp):
    grid, curves, margin, table = run(corner_name, temp)
    for target, pair, value in table:
        common.note(f"{target / 1e9:.4f} GHz in bands {pair[0]} and {pair[1]}, margin {value:.2f} %")
    band, vctrl, gain = oscillator_gain(grid, curves, 7.5 * common.F_REF)
    common.note(f"4.6875 GHz in band {band} at vctrl {vctrl:.3f} V")
    common.figure("cover_margin_pct", margin)
    common.figure("kvco_ghz_per_v", gain / 1e9)
    common.figure("band0_high_ghz", curves[0][-1] / 1e9)
    common.figure("band15_low_ghz", curves[15][0] / 1e9)
    return 0
