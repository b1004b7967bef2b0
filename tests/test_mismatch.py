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
