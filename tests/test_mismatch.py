# ----------------------------------------------------------------------------
# test_mismatch.py    seeded threshold draws on the own blocks
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from gumlock import mismatch
from gumlock.mismatch import MismatchError

KIT = """.subckt INVx1_ASAP7_75t_L VSS VDD A Y
NMM0 Y A VSS VSS nmos_lvt l=20n nfin=3
NMM1 Y A VDD VDD pmos_lvt l=20n nfin=3
R0 A A_1 10.0
C0 Y VSS 0.1f
.ends INVx1_ASAP7_75t_L
"""

OWN = """.subckt pump vdd vss a b
NMsrc1  a   g   vss vss nmos_lvt l=40n nfin=1   $ unit
NMsrc2  a   g   vss vss nmos_lvt l=40n nfin=1   $ unit
NMload  b   b   vdd vdd pmos_lvt
+       l=40n nfin=2
Xinv    vss vdd a b INVx1_ASAP7_75t_L
R1      a   b   {10k*res_scale}
Cw_a    a   vss {0.15f*wire_scale}
.ends pump
.subckt amp vdd vss in out
NMin    out in  vss vss nmos_lvt l=40n nfin=1
.ends amp
"""

NETLIST = KIT + OWN


def shifts(text):
    """delvtrand per device line, by name."""
    found = {}
    for statement in re.split(r"\n(?!\+)", text):
        if statement.startswith("N"):
            values = re.findall(r"delvtrand=(\S+)", statement)
            found[statement.split()[0]] = [float(value) for value in values]
    return found


def many_devices(count):
    lines = [".subckt wide vdd vss"]
    lines += [f"NM{index} d g vss vss nmos_lvt l=40n nfin=1" for index in range(count)]
    return "\n".join(lines + [".ends wide"]) + "\n"


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_same_seed_same_text():
    assert mismatch.apply(NETLIST, 3) == mismatch.apply(NETLIST, 3)


def test_seeds_differ():
    assert shifts(mismatch.apply(NETLIST, 1)) != shifts(mismatch.apply(NETLIST, 2))


def test_one_draw_on_own_devices_none_on_kit():
    found = shifts(mismatch.apply(NETLIST, 5))
    assert set(found) == {"NMM0", "NMM1", "NMsrc1", "NMsrc2", "NMload", "NMin"}
    assert found["NMM0"] == [] and found["NMM1"] == []
    for name in ("NMsrc1", "NMsrc2", "NMload", "NMin"):
        assert len(found[name]) == 1


def test_draw_lands_before_comment_and_after_continuation():
    text = mismatch.apply(NETLIST, 5)
    assert re.search(r"(?m)^NMsrc1 .*nfin=1 delvtrand=\S+\s+\$ unit$", text)
    assert re.search(r"(?m)^\+\s+l=40n nfin=2 delvtrand=\S+$", text)


def test_draw_does_not_depend_on_block_order():
    first = shifts(mismatch.apply(KIT + OWN, 9))
    swapped = OWN.split(".ends pump\n")
    second = shifts(mismatch.apply(swapped[1] + KIT + swapped[0] + ".ends pump\n", 9))
    assert first == second


def test_sample_sigma_near_15_mv():
    values = [value[0] for value in shifts(mismatch.apply(many_devices(4000), 11)).values()]
    assert len(values) == 4000
    assert 0.0135 < np.std(values, ddof=1) < 0.0165
    assert abs(np.mean(values)) < 0.001


# ----------------------------------------------------------------------------
# Rejected netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "* nothing here\nR1 a b 1k\n",
    KIT,
    ".subckt pump vdd vss\nR1 a b 1k\n.ends pump\n",
    ".subckt pump vdd vss\nNM1 d g s b nmos_lvt l=40n nfin=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MismatchError):
        mismatch.apply(text, 1)


def test_second_draw_on_same_text_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(mismatch.apply(NETLIST, 1), 2)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_keep_last_print_and_skip_measure_lines():
    log = ("iup_0p15            =  1.4e-05 from=  2.5e-08 to=  2.53e-08\n"
           "iup_ua_0p15 = 1.0e+01\n"
           "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
           "iup_ua_0p15 = 1.4202e+01\n")
    assert mismatch.figures(log) == {"iup_ua_0p15": pytest.approx(14.202)}


def test_summary_mean_and_sample_sigma():
    results = {1: {"x": 1.0}, 2: {"x": 2.0}, 3: {"x": 3.0}}
    mean, sigma = mismatch.summary(results)["x"]
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(1.0)


def test_bounded_sigma_gets_a_verdict_and_a_line_not_read_as_a_figure():
    table = {"vtail_open_mv": (496.0, 6.5), "ibias_ring_ua": (47.0, 1.0)}
    lines = mismatch.limit_lines(table)
    assert lines == ["vtail_open_mv sigma 6.5 against 10: within"]
    assert mismatch.limit_lines({"vtail_open_mv": (496.0, 12.0)})[0].endswith("over")
    assert mismatch.figures("\n".join(lines)) == {}


# ----------------------------------------------------------------------------
# Draws a placed instance
# ----------------------------------------------------------------------------

CELL = """.subckt cell vdd vss in out
NMn  out in vss vss nmos_lvt l=20n nfin=2   $ pull-down
NMp  out in vdd vdd pmos_lvt
+    l=20n nfin=2
.ends cell
.subckt chain vdd vss a d
Xc1 vdd vss a b cell
Xc2 vdd vss b c cell
Xinv vss vdd c d INVx1_ASAP7_75t_L
.ends chain
"""

BODY = """* deck
Vdd vdd 0 0.7
Xchain vdd 0 in out chain
Xlone vdd 0 out y cell
.control
set level = $&v(out) ; kept
tran 1p 1n
.endc
"""


def cell_of(text, instance):
    """The cell that an X line of the text calls."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
    return line.split()[-1]


def test_placed_instances_draw_apart():
    netlist, body, drawn = mismatch.uniquify(KIT + CELL, BODY, {"xchain.xc1": "first", "xchain.xc2": "second"}, 4)
    assert set(drawn) == {"first/nmn", "first/nmp", "second/nmn", "second/nmp"}
    assert drawn["first/nmn"] != drawn["second/nmn"]
    chain = cell_of(body, "Xchain")
    assert chain != "chain"
    copied = mismatch.subckts(netlist)[chain.lower()][1]
    called = {line.split()[0]: line.split()[-1] for line in copied}
    assert called["Xc1"] != "cell" and called["Xc2"] != "cell" and called["Xc1"] != called["Xc2"]
    assert called["Xinv"] == "INVx1_ASAP7_75t_L"

    # the lone instance and the original cells keep no draw
    assert cell_of(body, "Xlone") == "cell"
    assert "delvtrand" not in "".join(mismatch.subckts(netlist)["cell"][1])


def test_placed_draw_lands_on_every_transistor_once():
    netlist, _, drawn = mismatch.uniquify(KIT + CELL, BODY, {"xchain.xc1": "first"}, 4)
    copy = next(name for name in mismatch.subckts(netlist) if name.startswith("cell__"))
    lines = mismatch.subckts(netlist)[copy][1]
    assert [len(re.findall("delvtrand=", line)) for line in lines] == [1, 1]
    assert float(re.search(r"delvtrand=(\S+)", lines[0])[1]) == pytest.approx(drawn["first/nmn"], rel=1e-5)
    assert "l=20n nfin=2 delvtrand=" in lines[1]


def test_whole_target_copies_every_level_below():
    _, _, drawn = mismatch.uniquify(KIT + CELL, BODY, {"xchain": "chain"}, 4)
    assert set(drawn) == {"chain/xc1.nmn", "chain/xc1.nmp", "chain/xc2.nmn", "chain/xc2.nmp"}
    assert len(set(drawn.values())) == 4


def test_role_and_path_draw_the_same_in_any_deck():
    _, _, nested = mismatch.uniquify(KIT + CELL, BODY, {"xchain.xc1": "unit"}, 7)
    _, _, alone = mismatch.uniquify(KIT + CELL, BODY, {"xlone": "unit"}, 7)
    _, _, other = mismatch.uniquify(KIT + CELL, BODY, {"xlone": "unit"}, 8)
    assert nested == alone
    assert other != alone


def test_placed_sample_sigma_near_15_mv():
    values = [mismatch.shift(3, "unit", f"nm{index}") for index in range(4000)]
    assert 0.0135 < np.std(values, ddof=1) < 0.0165
    assert abs(np.mean(values)) < 0.001


def test_control_section_kept_as_written():
    _, body, _ = mismatch.uniquify(KIT + CELL, BODY, {"xlone": "unit"}, 1)
    assert "set level = $&v(out) ; kept" in body
    assert body.splitlines()[0] == "* deck"


@pytest.mark.parametrize("targets", [
    {"xchain.xc3": "none"},
    {"xnothing": "none"},
    {"xchain.xinv": "kit"},
    {"xchain": "whole", "xchain.xc1": "part"},
    {"xchain..xc1": "empty"},
])
def test_placed_bad_target_fails(targets):
    with pytest.raises(MismatchError):
        mismatch.uniquify(KIT + CELL, BODY, targets, 1)


def test_placed_second_draw_fails():
    netlist, body, _ = mismatch.uniquify(KIT + CELL, BODY, {"xlone": "unit"}, 1)
    copy = cell_of(body, "Xlone")
    again = body.replace(f"Xlone vdd 0 out y {copy}", f"Xlone vdd 0 out y {copy}")
    with pytest.raises(MismatchError):
        mismatch.uniquify(netlist, again, {"xlone": "unit"}, 2)
