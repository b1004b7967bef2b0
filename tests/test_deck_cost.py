# ----------------------------------------------------------------------------
# test_deck_cost.py    a run's decks with their units apart, and their stops
# ----------------------------------------------------------------------------

import pytest

from gumlock import spice
from gumlock.bench import deck_cost
from gumlock.bench.deck_cost import DeckError

CELLS = """.subckt pair out a vss
M1 out a vss vss nmos_lvt l=20n nfin=2
M2 out a vss vss nmos_lvt l=20n nfin=2
.ends pair
.subckt load out vss
M1 out out vss vss nmos_lvt l=20n nfin=1
.ends load
"""


def deck(stop="35.36n", cells=CELLS):
    return ("* run\n" + spice.merge_units(spice.rename_devices(cells)) +
            ".subckt INVx1_ASAP7_75t_L VSS VDD A Y\nNM1 Y A VSS VSS nmos_lvt l=20n nfin=1\n.ends INVx1_ASAP7_75t_L\n"
            "X1 o a 0 pair\n.control\n" f"tran 2p {stop} 0 4p uic\n" "echo run_complete\n.endc\n.end\n")


def test_apart_restores_the_units():
    merged = deck()
    assert merged.count("\nNM") == 3                     # the pair merged, the load and the kit cell
    separate = deck_cost.apart(merged, CELLS)
    assert "NM1 out a vss vss nmos_lvt l=20n nfin=2\nNM2 out a vss vss nmos_lvt l=20n nfin=2" in separate
    assert separate.count("\nNM") == 4
    assert "INVx1_ASAP7_75t_L VSS VDD A Y\nNM1 Y A VSS" in separate
    assert separate.endswith(merged[merged.index("X1 o a 0 pair"):])


def test_apart_refuses_a_seed_deck_and_foreign_cells():
    with pytest.raises(DeckError):
        deck_cost.apart(deck().replace("pair", "pair__x1"), CELLS)
    with pytest.raises(DeckError):
        deck_cost.apart(deck(), ".subckt other a\n.ends other\n")
    with pytest.raises(DeckError):
        deck_cost.apart(deck(), "R1 a b 1k\n")


@pytest.mark.parametrize("text, value", [("35.36n", 35.36e-9), ("3.536e-08", 3.536e-8), ("2p", 2e-12),
                                         ("1.5ns", 1.5e-9), ("19.5N", 19.5e-9)])
def test_transient_stop_known_answer(text, value):
    assert deck_cost.transient_stop(deck(text)) == pytest.approx(value)


@pytest.mark.parametrize("text", ["35.36x", "n", "-3n", "0", "1e-8e2"])
def test_transient_stop_rejects_garbled_times(text):
    with pytest.raises(DeckError):
        deck_cost.transient_stop(deck(text))


def test_transient_stop_needs_one_transient():
    with pytest.raises(DeckError):
        deck_cost.transient_stop("op\n")
    with pytest.raises(DeckError):
        deck_cost.transient_stop(deck() + "tran 1p 2n\n")


def test_cut_shortens_only():
    assert deck_cost.transient_stop(deck_cost.cut(deck(), 20e-9)) == pytest.approx(20e-9)
    assert "4p uic" in deck_cost.cut(deck(), 20e-9)
    assert deck_cost.cut(deck(), 50e-9) == deck()
