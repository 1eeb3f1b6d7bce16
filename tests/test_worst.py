# ---------------------------------------------------------------------------
# test_worst.py   Worst reduced-supply corner per arc
# ---------------------------------------------------------------------------
import pytest

from impact_scan import characterise, liberty, spice, worst
from impact_scan.corners import corner
from impact_scan.errors import ScanError


@pytest.mark.parametrize("cold, hot, named", [(2.0, 1.0, worst.COLD), (1.0, 2.0, worst.HOT), (1.5, 1.5, worst.TIE)])
def test_slower_corner_in_either_order_and_a_tie(cold, hot, named):
    assert worst.slower(cold, hot) == named


def test_a_tie_disagrees_with_a_strict_order_and_agrees_with_a_tie():
    assert worst.disagrees(worst.TIE, worst.COLD) and worst.disagrees(worst.TIE, worst.HOT)
    assert not worst.disagrees(worst.TIE, worst.TIE) and not worst.disagrees(worst.COLD, worst.COLD)


def named(entries):
    return {name: {"named": n, "swept": s, "disagrees": worst.disagrees(n, s), "delays": {}}
            for name, (n, s) in entries.items()}


def test_disagreements_against_a_hand_count():
    # a and d agree, b names the wrong corner, c ties where the sweep is strict
    found = worst.figures(named({"a": (worst.COLD, worst.COLD), "b": (worst.HOT, worst.COLD),
                                 "c": (worst.TIE, worst.COLD), "d": (worst.COLD, worst.COLD)}))
    assert found["worst_corner_disagreements"] == 2 and found["library_worst"] == worst.COLD


@pytest.mark.parametrize("corners, worst_one", [((worst.COLD, worst.COLD, worst.HOT), worst.COLD),
                                                ((worst.HOT, worst.COLD, worst.HOT), worst.HOT),
                                                ((worst.HOT, worst.COLD, worst.TIE), worst.TIE)])
def test_library_worst_is_slower_for_most_arcs(corners, worst_one):
    assert worst.library_worst(dict(zip("abc", corners))) == worst_one


def groups(when_values):
    table = {"index_1": [0.1, 0.2], "index_2": [0.01, 0.02], "values": [[1.0, 2.0], [3.0, 5.0]]}
    return [{"related_pin": "B1", "when": when, "own": {"rise": 0.0, "fall": 0.0},
             "tables": {"cell_rise": {**table, "values": [[value * entry for entry in row] for row in table["values"]]},
                        "cell_fall": table}} for when, value in when_values]


def test_arc_delay_reads_its_own_when_group_off_the_grid():
    arc = {"pin": "B1", "when": "(A1 * !A2)", "edge": "rise"}
    found = worst.arc_delay(groups([("(!A1 * A2)", 1.0), ("(A1 * !A2)", 10.0), ("", 100.0)]), arc, 0.15, 0.015, "x")
    # bilinear at the centre of the table: (1 + 2 + 3 + 5) / 4, times the group's 10
    assert found == pytest.approx(27.5)


def test_arc_delay_of_a_missing_group_is_an_error():
    arc = {"pin": "B1", "when": "(A1 * A2)", "edge": "rise"}
    with pytest.raises(ScanError, match="IS-1241"):
        worst.arc_delay(groups([("(!A1 * A2)", 1.0), ("(A1 * !A2)", 10.0)]), arc, 0.15, 0.015, "x")


def test_missing_library_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-508"):
        worst.written_groups(tmp_path / "none.lib", "sg13g2_inv_1")


def test_two_reduced_corners_never_share_a_key_or_a_run_folder(kit_typ, arcs_typ):
    keys = set()
    for name in (worst.COLD, worst.HOT):
        deck = characterise.arc_deck("sg13g2_inv_1", kit_typ["cells"]["sg13g2_inv_1"], arcs_typ["sg13g2_inv_1"],
                                     corner(name), kit_typ["header"], ([0.0966], [0.0234]))
        keys.add(spice.cache_key(deck.text))
    assert len(keys) == 2 and len({key[:16] for key in keys}) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_max_transition_is_the_least_last_slew_index(order):
    cells = [{"slews": [0.1, 2.5074, 4.9]}, {"slews": [0.1, 2.5074, 3.4]}]
    assert liberty.max_transition({str(index): cells[index] for index in order}) == 3.4
