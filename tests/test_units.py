# ----------------------------------------------------------------------------
# test_units.py    parallel units written as one device (spice.merge_units)
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from gumlock import measure, mismatch, spice

CELL = """.subckt pair vdd vss a b out
NM1 out a vss vss nmos_lvt l=20n nfin=2   $ one of three
NM2 out a vss vss nmos_lvt l=20n nfin=2   $ repeated for matching
NM3 out a vss vss nmos_lvt l=20n nfin=2
NM4 out b vdd vdd pmos_lvt l=20n nfin=3
NM5 out b vdd vdd pmos_lvt l=40n nfin=3   $ another length stays apart
.ends pair
"""


def devices(text):
    return sorted(line.split()[1:] for line in text.splitlines() if line.startswith("N"))


def test_merge_known_answer():
    merged = spice.merge_units(CELL)
    assert devices(merged) == sorted([
        ["out", "a", "vss", "vss", "nmos_lvt", "l=20n", "nfin=6"],
        ["out", "b", "vdd", "vdd", "pmos_lvt", "l=20n", "nfin=3"],
        ["out", "b", "vdd", "vdd", "pmos_lvt", "l=40n", "nfin=3"],
    ])
    # the group keeps its first unit's name and place
    assert merged.splitlines()[1].startswith("NM1 out a vss vss nmos_lvt l=20n nfin=6")


def test_merge_ignores_the_units_order():
    lines = CELL.splitlines()
    reordered = "\n".join([lines[0]] + lines[1:6][::-1] + [lines[6]]) + "\n"
    assert devices(spice.merge_units(reordered)) == devices(spice.merge_units(CELL))


def test_merge_weights_the_shifts_by_fins():
    text = (".subckt pair out a vss\n"
            "NM1 out a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.010\n"
            "NM2 out a vss vss nmos_lvt l=20n nfin=6 delvtrand=-0.002\n"
            "NM3 out a vss vss nmos_lvt l=20n nfin=2\n"
            ".ends pair\n")
    merged = devices(spice.merge_units(text))
    assert ["out", "a", "vss", "vss", "nmos_lvt", "l=20n", "nfin=8", "delvtrand=1.000000e-03"] in merged
    # a unit without a draw is not merged into drawn ones
    assert ["out", "a", "vss", "vss", "nmos_lvt", "l=20n", "nfin=2"] in merged


@pytest.mark.parametrize("line", [
    "NM2 out a vss vss nmos_lvt l=20n nfin=2 m=2",        # another parameter
    "NM2 out a vss vss nmos_lvt l=20n nfin=two",          # garbled fin count
    "NM2 out a vss vss nmos_lvt nfin=2",                  # no length
    "NM2 out a vss nmos_lvt l=20n nfin=2",                # three nets
])
def test_merge_leaves_other_lines_alone(line):
    text = ".subckt pair out a vss\nNM1 out a vss vss nmos_lvt l=20n nfin=2\n" + line + "\n.ends pair\n"
    assert devices(spice.merge_units(text)) == devices(text)


def test_merge_leaves_kit_cells_and_the_top_alone():
    text = (".subckt INVx1_ASAP7_75t_L VSS VDD A Y\n"
            "NM1 Y A VSS VSS nmos_lvt l=20n nfin=1\nNM2 Y A VSS VSS nmos_lvt l=20n nfin=1\n"
            ".ends INVx1_ASAP7_75t_L\n"
            "NM1 out a 0 0 nmos_lvt l=20n nfin=1\nNM2 out a 0 0 nmos_lvt l=20n nfin=1\n")
    assert spice.merge_units(text) == text


# ----------------------------------------------------------------------------
# The output buffer (60 units, 28 devices merged), merged and apart, on the
# kit's models at tt: its edges agree within 0.04 ps, and a seed's move of
# them within 0.05 ps of a move of 0.6 to 0.8 ps (a run of this test).
# ----------------------------------------------------------------------------

BUFFER = "\n".join(["Vdd vdd 0 {vdd}", "Vp inp 0 sin(0.35 0.2 4.6875g)", "Vn inn 0 sin(0.35 -0.2 4.6875g)",
                    "X1 vdd 0 inp inn out outbuf", "Cout out 0 2f", ".control", "set wr_singlescale",
                    "set wr_vecnames", "tran 1p 1.5n 0 2p", "wrdata wave.txt v(out)", f"echo {spice.DONE}",
                    ".endc"])


def last_edges(ctx, body, name):
    folder, _ = spice.run(ctx, name, body)
    wave = measure.read_wrdata(folder / "wave.txt")
    return np.concatenate([measure.crossings(wave["time"], wave["v(out)"], 0.35, sign)[-3:]
                           for sign in ("rise", "fall")])


def test_merged_buffer_agrees_with_its_units(tmp_path):
    ctx = spice.context(["outbuf"], "tt", folder=tmp_path)
    assert spice.merge_units(ctx.netlist_text).count("\nN") < ctx.netlist_text.count("\nN")
    apart = last_edges(dataclasses.replace(ctx, merged=False), BUFFER, "apart")
    merged = last_edges(ctx, BUFFER, "merged")
    assert np.max(np.abs(apart - merged)) < 0.1e-12
    for seed in (3, 7):
        netlist, body, _ = mismatch.uniquify(ctx.netlist_text, BUFFER, {"x1": "outbuf"}, seed)
        seeded = dataclasses.replace(ctx, netlist_text=netlist)
        moved_apart = last_edges(dataclasses.replace(seeded, merged=False), body, f"apart{seed}") - apart
        moved_merged = last_edges(seeded, body, f"merged{seed}") - merged
        assert np.max(np.abs(moved_apart)) > 0.2e-12          # the draw moves the edges
        assert np.max(np.abs(moved_apart - moved_merged)) < max(0.1e-12, 0.15 * np.max(np.abs(moved_apart)))
