# ---------------------------------------------------------------------------
# test_peer.py   CharLib peer: launcher, configuration, reader, comparison
# ---------------------------------------------------------------------------
import itertools
import re
import statistics
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from impact_scan import charlib_launch, corners, peer, spice
from impact_scan.errors import ScanError
from impact_scan.function import Function

# CharLib 1.0.0's own output for sg13g2_a21oi_1 at typ_1p20V_25C, from make peer
FIXTURE = Path(__file__).parent / "fixtures" / "charlib_typ_1p20V_25C.sg13g2_a21oi_1.lib"
SAMPLE = corners.ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib"
LIMITS = {"pct": 5.0, "ps": 2.0}
FACTOR = 1 / 0.6

# every function of the full build's combinational cells, as the kit writes them
KIT_FUNCTIONS = ["!A", "!(A*B)", "!((A1*A2)+B1)", "(!S*A0)+(S*A1)", "(A^B)", "!(A+B+C)", "A"]


def kit_axes(kit_typ):
    return peer.cell_grid("sg13g2_a21oi_1", kit_typ["cells"]["sg13g2_a21oi_1"], "Y")


def fixture_table(related: str, kind: str) -> list[list[float]]:
    """A table of the fixture read as text, apart from the reader under test."""
    text = FIXTURE.read_text()
    group = text[text.index(f'related_pin : "{related}"'):]
    block = group[group.index(f"{kind} ("):]
    block = block[block.index("values"):]
    block = block[:block.index(");")]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]


# ---------------------------------------------------------------------------
# Launcher
# ---------------------------------------------------------------------------
def test_measures_are_read_from_ngspice_lines():
    lines = ["Measurements for Transient Analysis", "",
             "prop_in_out         =  1.088852e-10 targ=  5.438852e-10 trig=  4.350000e-10",
             "trans_out           =  4.740484e-11 targ=  5.713126e-10 trig=  5.239078e-10"]
    assert charlib_launch.measures(lines, ["prop_in_out", "trans_out"]) == \
        {"prop_in_out": 1.088852e-10, "trans_out": 4.740484e-11}


def test_a_missing_measure_is_an_error():
    with pytest.raises(ScanError, match="IS-1103"):
        charlib_launch.measures(["prop_in_out = 1e-10"], ["prop_in_out", "trans_out"])


def test_a_failed_measure_is_an_error():
    with pytest.raises(ScanError, match="IS-1102"):
        charlib_launch.measures(["prop_in_out = failed"], ["prop_in_out"])


def test_a_measure_printed_twice_is_an_error():
    with pytest.raises(ScanError, match="IS-1101"):
        charlib_launch.measures(["prop_in_out = 1e-10", "prop_in_out = 2e-10"], ["prop_in_out"])


def test_only_the_gmin_stepping_notes_are_notes():
    assert charlib_launch.is_note("Note: Starting dynamic gmin stepping")
    assert charlib_launch.is_note("Note: Dynamic gmin stepping completed\n")
    assert not charlib_launch.is_note("Warning: Dynamic gmin stepping failed")
    assert not charlib_launch.is_note("Error: no such vector")


def test_vectors_that_follow_the_function_pass():
    vectors = [["0", "0", "01", "10"], ["01", "1", "0", "10"], ["1", "10", "0", "01"]]
    assert charlib_launch.vector_errors("~((A1&A2)|B1)", ["A1", "A2", "B1"], vectors) == []


def test_vectors_on_operands_in_another_order_are_caught():
    # the third operand toggles with the first two low: B1 in the stored order
    vectors = [["0", "0", "01", "10"]]
    errors = charlib_launch.vector_errors("~((A1&A2)|B1)", ["B1", "A1", "A2"], vectors)
    assert len(errors) == 1 and "gives 11" in errors[0]


def test_a_vector_of_the_wrong_length_is_caught():
    errors = charlib_launch.vector_errors("~(A&B)", ["A", "B"], [["01", "10"]])
    assert len(errors) == 1 and "2 states" in errors[0]


def test_operands_unlike_the_function_pins_are_caught():
    errors = charlib_launch.vector_errors("~(A&B)", ["A", "C"], [])
    assert errors and "differ" in errors[0]


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
def charlib_truth_table(text: str, pins: list[str]) -> list[int]:
    """CharLib's own evaluation: '!' becomes Python's 'not'."""
    expression = text.replace("!", " not ")
    return [int(eval(expression, {}, dict(zip(pins, bits)))) for bits in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("kit_function", KIT_FUNCTIONS)
def test_charlib_evaluates_each_written_function_as_the_kit_does(kit_function):
    function = Function(kit_function)
    pins = sorted(function.pins())
    expected = [function(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]
    assert charlib_truth_table(peer.charlib_function(function), pins) == expected


def test_an_unbracketed_negation_is_read_otherwise_by_charlib():
    # the hazard that the bracketing avoids: 'not S&A0' is 'not (S&A0)'
    pins = ["A0", "A1", "S"]
    function = Function("(!S*A0)+(S*A1)")
    expected = [function(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=3)]
    assert charlib_truth_table("(!S&A0)|(S&A1)", pins) != expected
    assert peer.charlib_function(function) == "((!S)&A0)|(S&A1)"


def test_kit_slew_is_fed_as_the_whole_ramp():
    share = {"slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8}
    # 0.0186 ns of 20 to 80 % slew is a 0.031 ns rail-to-rail ramp
    assert peer.peer_slew(0.0186, 1e-9, 1.0, share) == pytest.approx(0.031, rel=1e-9)
    assert peer.peer_slew(0.0186, 1e-9, 0.5, share) == pytest.approx(0.0155, rel=1e-9)


def test_configuration_follows_the_kit(kit_typ, typ):
    config = peer.configuration(kit_typ, "sg13g2_a21oi_1", typ)
    settings, cell = config["settings"], config["cells"]["sg13g2_a21oi_1"]
    slews, loads = kit_axes(kit_typ)
    assert cell["slews"] == pytest.approx([slew / 0.6 for slew in slews], rel=1e-5)
    assert cell["loads"] == loads
    assert cell["functions"] == ["Y=!((A1&A2)|B1)"]
    assert sorted(cell["inputs"]) == ["A1", "A2", "B1"] and cell["outputs"] == ["Y"]
    assert settings["named_nodes"]["vdd"] == {"name": "VDD", "voltage": 1.2}
    assert settings["temperature"] == 25.0
    assert settings["logic_thresholds"] == {"low": 0.2, "high": 0.8, "low_to_high": 0.5, "high_to_low": 0.5}
    assert settings["cell_defaults"]["models"][0].endswith("cornerMOSlv.lib mos_tt")


def test_three_state_cells_are_not_run():
    kit_data = {"cells": {"sg13g2_inv_1": {"pins": {"Y": {"direction": "output"}, "A": {"direction": "input"}}},
                          "sg13g2_ebufn_2": {"pins": {"Z": {"direction": "output", "three_state": "TE_B"}}}}}
    runnable, refused = peer.peer_cells(kit_data, ["sg13g2_inv_1", "sg13g2_ebufn_2"])
    assert runnable == ["sg13g2_inv_1"] and "three-state" in refused["sg13g2_ebufn_2"]


def test_subckt_takes_the_named_cell_alone():
    netlist = ".subckt sg13g2_inv_1 Y A VDD VSS\nM1 Y A VSS VSS nmos\n.ends\n" \
              ".subckt sg13g2_inv_16 Y A VDD VSS\nM1 Y A VSS VSS nmos\n.ends\n"
    assert peer.subckt("sg13g2_inv_1", netlist).splitlines() == netlist.splitlines()[:3]
    with pytest.raises(ScanError, match="IS-1123"):
        peer.subckt("sg13g2_inv_2", netlist)


@pytest.mark.parametrize("text, match", [
    ("hash_seed = 0\ndisagreement_pct = 5.0\n", "unreadable"),
    ("hash_seed = 0\ndisagreement_pct = -5.0\ndisagreement_ps = 2.0\n[rshunt_probe]\ncell = 'c'\npin = 'A'\n"
     "edge = 'fall'\nslew = 0.1\nload = 0.001\n", "positive"),
    ("hash_seed = 0\ndisagreement_pct = 5.0\ndisagreement_ps = 2.0\n[rshunt_probe]\ncell = 'c'\npin = 'A'\n"
     "edge = 'down'\nslew = 0.1\nload = 0.001\n", "neither"),
])
def test_unreadable_peer_settings_fail(tmp_path, text, match):
    path = tmp_path / "peer.toml"
    path.write_text(text)
    with pytest.raises(ScanError, match=f"IS-1125.*{match}"):
        peer.settings(path)


def test_committed_peer_settings_are_read():
    found = peer.settings()
    assert found["pct"] == 5.0 and found["ps"] == 2.0 and found["probe"]["edge"] in ("rise", "fall")


# ---------------------------------------------------------------------------
# CharLib's Liberty
# ---------------------------------------------------------------------------
def test_charlib_tables_are_read_in_ps_on_the_kit_grid(kit_typ):
    slews, loads = kit_axes(kit_typ)
    groups = peer.read_peer(FIXTURE, "sg13g2_a21oi_1", slews, loads, FACTOR)
    assert sorted(groups) == [("Y", "A1"), ("Y", "A2"), ("Y", "B1")]
    for kind in peer.TABLES:
        expected = fixture_table("A1", kind)
        assert groups[("Y", "A1")][kind][2][3] == pytest.approx(expected[2][3] * 1000, rel=1e-9)
        assert groups[("Y", "A1")][kind][6][6] == pytest.approx(expected[6][6] * 1000, rel=1e-9)


def test_each_edge_key_holds_its_own_table(kit_typ):
    slews, loads = kit_axes(kit_typ)
    groups = peer.read_peer(FIXTURE, "sg13g2_a21oi_1", slews, loads, FACTOR)
    rise, fall = fixture_table("B1", "cell_rise"), fixture_table("B1", "cell_fall")
    assert rise[3][3] != fall[3][3]
    assert groups[("Y", "B1")]["cell_rise"][3][3] == pytest.approx(rise[3][3] * 1000)
    assert groups[("Y", "B1")]["cell_fall"][3][3] == pytest.approx(fall[3][3] * 1000)


def test_missing_charlib_liberty_fails(tmp_path, kit_typ):
    with pytest.raises(ScanError, match="IS-1130"):
        peer.read_peer(tmp_path / "none.lib", "sg13g2_a21oi_1", *kit_axes(kit_typ), FACTOR)


def test_garbled_charlib_liberty_fails(tmp_path, kit_typ):
    path = tmp_path / "garbled.lib"
    path.write_text(FIXTURE.read_text()[:3000])
    with pytest.raises(ScanError, match="IS-1131"):
        peer.read_peer(path, "sg13g2_a21oi_1", *kit_axes(kit_typ), FACTOR)


def test_cell_missing_from_charlib_liberty_fails(kit_typ):
    with pytest.raises(ScanError, match="IS-1132"):
        peer.read_peer(FIXTURE, "sg13g2_inv_1", *kit_axes(kit_typ), FACTOR)


def test_table_of_another_size_than_the_grid_fails(tmp_path, kit_typ):
    slews, loads = kit_axes(kit_typ)
    with pytest.raises(ScanError, match="IS-1134"):
        peer.read_peer(FIXTURE, "sg13g2_a21oi_1", slews[:-1], loads, FACTOR)
    with pytest.raises(ScanError, match="IS-1134"):
        peer.read_peer(FIXTURE, "sg13g2_a21oi_1", slews, loads + [0.5], FACTOR)


def test_slews_not_relabelled_by_the_feed_factor_fail(kit_typ):
    with pytest.raises(ScanError, match="IS-1135"):
        peer.read_peer(FIXTURE, "sg13g2_a21oi_1", *kit_axes(kit_typ), 1.0)


@pytest.mark.parametrize("attribute, scale", [('capacitive_load_unit : "1pF";', 1000.0),
                                              ('capacitive_load_unit : "1fF";', 1.0),
                                              ("capacitive_load_unit (1,pf);", 1000.0)])
def test_load_units_of_both_forms_are_read(attribute, scale):
    assert peer.load_scale_ff(parse_liberty(f"library (x) {{ {attribute} }}"), "x") == scale


def test_unknown_load_unit_fails():
    with pytest.raises(ScanError, match="IS-1136"):
        peer.load_scale_ff(parse_liberty('library (x) { capacitive_load_unit : "1xF"; }'), "x")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def test_on_grid_takes_the_kit_points_of_a_refined_table():
    slews, loads = [0.1, 0.15, 0.2, 0.4], [1.0, 1.5, 2.0]
    values = [[10 * i + j for j in range(3)] for i in range(4)]
    assert peer.on_grid(slews, loads, values, [0.1, 0.2, 0.4], [1.0, 2.0], "t") == [[0, 2], [20, 22], [30, 32]]
    with pytest.raises(ScanError, match="IS-1137"):
        peer.on_grid(slews, loads, values, [0.3], [1.0], "t")


@pytest.mark.parametrize("peer_ps, own_ps, expected", [
    (105.01, 100.0, True),    # just past 5 % and 2 ps
    (104.99, 100.0, False),   # within 5 %
    (94.99, 100.0, True),     # below, just past both
    (22.1, 20.0, True),       # 10.5 % and 2.1 ps
    (21.9, 20.0, False),      # 9.5 % but within 2 ps
    (100.0, 94.99, True),     # the same pair in the other order
])
def test_disagreement_needs_both_limits(peer_ps, own_ps, expected):
    assert peer.disagrees(peer_ps, own_ps, LIMITS) is expected


def point(peer_ps, own_ps, kit_ps, table="cell_rise"):
    return peer.Point("c", "A-Y", table, 0.1, 0.01, peer_ps, own_ps, kit_ps)


def test_table_figures_against_a_hand_calculation():
    points = [point(104.0, 98.0, 100.0), point(90.0, 101.0, 100.0), point(101.0, 103.0, 100.0)]
    figures = peer.table_figures(points)
    assert figures["peer_median"] == pytest.approx(4.0) and figures["peer_worst"] == pytest.approx(-10.0)
    assert figures["own_median"] == pytest.approx(2.0) and figures["own_worst"] == pytest.approx(3.0)


@pytest.mark.parametrize("values, worst", [((103.0, 93.0), -7.0), ((97.0, 107.0), 7.0),
                                           ((93.0, 103.0), -7.0), ((107.0, 97.0), 7.0)])
def test_worst_is_the_greatest_magnitude_in_either_order(values, worst):
    figures = peer.table_figures([point(value, 100.0, 100.0) for value in values])
    assert figures["peer_worst"] == pytest.approx(worst)


def test_cause_names_the_state_group_that_charlib_matches():
    states = {"(!A1 * A2)": 80.0, "(!A1 * !A2)": 100.5}
    assert peer.cause_of(100.0, states, LIMITS).endswith("when (!A1 * !A2)")
    assert peer.cause_of(60.0, states, LIMITS) == ""


def test_points_need_a_default_group_in_both_libraries():
    table = {kind: [[1.0]] for kind in peer.TABLES}
    with pytest.raises(ScanError, match="IS-1140"):
        peer.cell_points("c", {("Y", "A"): table}, {("Y", "A", "(B)"): table}, {("Y", "A", ""): table},
                         [0.1], [0.01], LIMITS)


def test_sample_and_fixture_meet_on_every_kit_point(kit_typ):
    slews, loads = kit_axes(kit_typ)
    own = peer.library_groups(parse_liberty(SAMPLE.read_text()), "sg13g2_a21oi_1", 1000.0, slews, loads, "sample")
    points = peer.cell_points("sg13g2_a21oi_1", peer.read_peer(FIXTURE, "sg13g2_a21oi_1", slews, loads, FACTOR),
                              own, own, slews, loads, LIMITS)
    assert len(points) == 3 * 4 * len(slews) * len(loads)
    assert statistics.median(point.own_ps for point in points) > 0


# ---------------------------------------------------------------------------
# CharLib's circuits in batch
# ---------------------------------------------------------------------------
def test_capacitance_deck_loads_every_other_signal_port(kit_typ, typ):
    deck = peer.capacitance_deck("sg13g2_a21oi_1", kit_typ["cells"]["sg13g2_a21oi_1"], "A1", typ, False)
    for port in ("a2", "b1", "y"):
        assert f"Czz_{port}    zz_{port}   0   1p" in deck.text
    assert "Czz_vdd" not in deck.text and "rshunt" not in deck.text


def test_delay_deck_sets_the_sides_that_let_the_pin_switch(kit_typ, typ):
    probe = {"cell": "sg13g2_a21oi_1", "pin": "B1", "edge": "fall", "slew": 0.0966, "load": 0.0234}
    deck = peer.delay_deck("sg13g2_a21oi_1", kit_typ["cells"]["sg13g2_a21oi_1"], kit_typ["header"], typ, probe, True)
    assert "Xzz_dut    zz_out zz_low zz_low zz_pin zz_vdd zz_vss    sg13g2_a21oi_1" in deck.text
    assert "trig v(zz_pin) val=0.6 fall=1 targ v(zz_out) val=0.6 rise=1" in deck.text
    assert ".options rshunt = 1e9" in deck.text


@pytest.mark.parametrize("pin", ["A1", "B1"])
def test_batch_ac_fit_gives_charlib_capacitance(kit_typ, typ, own_cache, pin):
    deck = peer.capacitance_deck("sg13g2_a21oi_1", kit_typ["cells"]["sg13g2_a21oi_1"], pin, typ, False)
    batch = spice.run_deck(deck)["session/capacitance"] * 1e15
    charlib = peer.pin_capacitances(parse_liberty(FIXTURE.read_text()), "sg13g2_a21oi_1", "fixture")[pin]
    assert batch == pytest.approx(charlib, rel=2e-3)


def test_batch_delay_gives_charlib_table_value(kit_typ, typ, own_cache):
    slews, loads = kit_axes(kit_typ)
    probe = {"cell": "sg13g2_a21oi_1", "pin": "A1", "edge": "rise", "slew": slews[1], "load": loads[1]}
    deck = peer.delay_deck("sg13g2_a21oi_1", kit_typ["cells"]["sg13g2_a21oi_1"], kit_typ["header"], typ, probe,
                           False)
    batch = spice.run_deck(deck)
    assert batch["session/delay"] * 1e9 == pytest.approx(fixture_table("A1", "cell_fall")[1][1], rel=2e-3)
    assert batch["session/transition"] * 1e9 == pytest.approx(fixture_table("A1", "fall_transition")[1][1],
                                                              rel=2e-3)


def test_a_default_group_that_repeats_a_conditional_group_is_named():
    fast, slow = {"cell_rise": [[1.0]]}, {"cell_rise": [[2.0]]}
    groups = {("X", "A", ""): fast, ("X", "A", "!B"): slow, ("X", "A", "B"): fast,
              ("X", "B", ""): slow, ("X", "B", "A"): fast}
    assert peer.repeated_groups(groups) == {"A-X": "B"}


def small_library(*whens: str) -> str:
    """A library of one cell with a timing group of A per condition given ('' for none)."""
    tables = "".join(f'{kind} (t) {{ index_1 ("0.1"); index_2 ("0.01"); values ("0.05"); }} '
                     for kind in peer.TABLES)
    conditions = [f'when : "{when}";' if when else "" for when in whens]
    groups = "".join(f'timing () {{ related_pin : "A"; {condition} {tables}}} ' for condition in conditions)
    return f"library (x) {{ cell (c) {{ pin (Y) {{ direction : output; {groups}}} }} }}"


@pytest.mark.parametrize("whens", [("", ""), ("B", "B")])
def test_two_groups_of_one_arc_and_condition_fail(whens):
    with pytest.raises(ScanError, match="IS-1138.*two combinational groups"):
        peer.library_groups(parse_liberty(small_library(*whens)), "c", 1000.0, [0.1], [0.01], "small")


def test_groups_of_one_arc_under_other_conditions_are_kept():
    groups = peer.library_groups(parse_liberty(small_library("", "B", "!B")), "c", 1000.0, [0.1], [0.01], "small")
    assert sorted(groups) == [("Y", "A", ""), ("Y", "A", "!B"), ("Y", "A", "B")]
    assert groups[("Y", "A", "B")]["cell_fall"] == [[pytest.approx(50.0)]]


def test_pin_capacitance_is_read_in_ff_and_a_missing_one_fails():
    library = parse_liberty(FIXTURE.read_text())
    assert peer.pin_capacitances(library, "sg13g2_a21oi_1", "fixture")["A1"] == pytest.approx(
        float(re.search(r"pin \(A1\) \{\s+direction : input;\s+capacitance : ([0-9.]+);", FIXTURE.read_text())[1])
        * 1000)
    with pytest.raises(ScanError, match="IS-1143"):
        text = FIXTURE.read_text().replace("capacitance : 0.00", "max_transition : 0.00", 1)
        peer.pin_capacitances(parse_liberty(text), "sg13g2_a21oi_1", "fixture")
    with pytest.raises(ScanError, match="IS-1132"):
        peer.pin_capacitances(library, "sg13g2_inv_1", "fixture")


def test_kit_header_feeds_each_slew_divided_by_the_twenty_to_eighty_share(kit_typ):
    # slew thresholds 20 and 80 %, no derate: 1 / 0.6
    assert peer.slew_factor(kit_typ["header"]) == pytest.approx(1 / 0.6, rel=1e-12)
