# ---------------------------------------------------------------------------
# test_paths.py   Mapped netlists, sensitising vectors and path decks
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from impact_scan import kit, paths, spice
from impact_scan.corners import ROOT
from impact_scan.errors import ScanError

from conftest import CASES

FIXTURES = Path(__file__).parent / "fixtures"
ADD4SEL = FIXTURES / "add4sel_full.mapped.v"
RECONVERGE = CASES / "reconverge.v"
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1", "sg13g2_mux2_1",
         "sg13g2_nor3_2", "sg13g2_ebufn_2"]
VDD = 1.2
PS = 1e-12

# a nand2 feeding an a21oi whose B1 input comes back from the start through a nor3
RECONVERGE_PATH = [("u1", "A", "Y"), ("u3", "A1", "Y"), ("u4", "A", "X")]
# a21oi, xor2 and mux2 of the adder
SHORT_PATH = [("_31_", "A1", "Y"), ("_36_", "A", "X"), ("_38_", "A1", "X")]
# OpenSTA's worst path of the adder on the full library at typ_1p20V_25C
WORST_ADD4SEL = [("_20_", "A", "Y"), ("_28_", "B", "Y"), ("_29_", "B", "Y"), ("_30_", "B1", "Y"),
                 ("_31_", "B1", "Y"), ("_36_", "A", "X"), ("_38_", "A1", "X")]


@pytest.fixture(scope="module")
def kit_data(typ):
    return kit.read_kit(typ, CELLS)


@pytest.fixture(scope="module")
def cells(kit_data):
    return kit_data["cells"]


def variant(tmp_path, replacements, source=ADD4SEL):
    """A copy of a netlist with text replaced, each replacement found first."""
    text = source.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def inverter_netlist(path, count):
    """A bank of inverters on a bus of the given width."""
    lines = ["module bank(i, y);", f"  input [{count - 1}:0] i;", f"  wire [{count - 1}:0] i;",
             f"  output [{count - 1}:0] y;", f"  wire [{count - 1}:0] y;"]
    for bit in range(count):
        lines += [f"  sg13g2_inv_1 u{bit} (", f"    .A(i[{bit}]),", f"    .Y(y[{bit}])", "  );"]
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return path


# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------
def test_committed_yosys_netlist_is_read(cells):
    netlist = paths.read_netlist(ADD4SEL, cells)
    assert netlist.top == "add4sel"
    assert netlist.inputs == ["a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[1]", "b[2]", "b[3]", "sel"]
    assert netlist.outputs == ["y"]
    assert len(netlist.instances) == 20
    mux = netlist.instances["_38_"]
    assert mux.cell == "sg13g2_mux2_1"
    assert mux.pins == {"A0": "_18_", "A1": "_17_", "S": "sel", "X": "y"}


def test_assigned_alias_is_followed_to_its_driver(tmp_path, cells):
    path = variant(tmp_path, [(".X(y)", ".X(yy)"), ("endmodule", "  wire yy;\n  assign y = yy;\nendmodule")],
                   RECONVERGE)
    netlist = paths.read_netlist(path, cells)
    assert netlist.net("y") == "yy" and netlist.instances["u4"].pins["X"] == "yy"
    levels = paths.evaluate(netlist, cells, {"a": 1, "b": 1, "c": 1, "d": 1, "e": 0, "f": 0})
    assert levels["y"] == levels["yy"] == 1
    assert paths.path_nets(netlist, cells, RECONVERGE_PATH) == ("a", "y", ["a", "n1", "n4", "yy"])


@pytest.mark.parametrize("old, new, number", [
    (".A(a[2]),", ".A(a[2],", 1031),                    # unbalanced connection
    ("  wire _00_;", "  reg _00_;", 1031),                # statement Yosys does not write here
    (".A(a[2]),", ".A({a[2], b[2]}),", 1031),            # concatenation
    ("sg13g2_inv_1 _19_ (", "sg13g2_inv_1 (", 1031),       # instance without a name
    ("endmodule", "", 1032),                               # cut short
    (".A(a[2]),", ".A(a[7]),", 1034),                     # bit outside the bus
    (".A(a[2]),", ".A(a),", 1034),                        # whole bus on one pin
    (".A(a[2]),", ".A(carry),", 1034),                    # undeclared net
    (".A(a[2]),", ".A(1'h0),", 1037),                     # constant
    (".A(a[2]),", ".A(),", 1036),                         # open input
    ("  input sel;", "  inout sel;", 1033),               # bidirectional port
])
def test_garbled_netlist_fails(tmp_path, cells, old, new, number):
    with pytest.raises(ScanError, match=f"IS-{number}"):
        paths.read_netlist(variant(tmp_path, [(old, new)]), cells)


def test_unknown_cell_fails(tmp_path, cells):
    with pytest.raises(ScanError, match="IS-1035.*unknown cell sg13g2_mux9_1"):
        paths.read_netlist(variant(tmp_path, [("sg13g2_mux2_1", "sg13g2_mux9_1")]), cells)


def test_pin_that_the_kit_cell_lacks_fails(tmp_path, cells):
    with pytest.raises(ScanError, match="IS-1036.*has no pin S0"):
        paths.read_netlist(variant(tmp_path, [(".S(sel)", ".S0(sel)")]), cells)


def test_doubly_driven_net_fails(tmp_path, cells):
    # _19_ drives _01_ as well as _20_
    with pytest.raises(ScanError, match="IS-1039.*_01_ is driven by _19_.Y, _20_.Y"):
        paths.read_netlist(variant(tmp_path, [(".Y(_00_)", ".Y(_01_)")]), cells)


def test_net_driven_by_a_cell_and_an_assignment_fails(tmp_path, cells):
    path = variant(tmp_path, [("endmodule", "  assign n1 = b;\nendmodule")], RECONVERGE)
    with pytest.raises(ScanError, match="IS-1039.*n1"):
        paths.read_netlist(path, cells)


def test_undriven_net_fails(tmp_path, cells):
    path = variant(tmp_path, [("    .B(b),", "    .B(n9),"), ("  wire n1;", "  wire n1;\n  wire n9;")], RECONVERGE)
    with pytest.raises(ScanError, match="IS-1038.*n9 read by u1.B"):
        paths.read_netlist(path, cells)


def test_missing_netlist_fails(tmp_path, cells):
    with pytest.raises(ScanError, match="IS-1030"):
        paths.read_netlist(tmp_path / "none.v", cells)


# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
def test_levels_follow_the_cell_functions(cells):
    netlist = paths.read_netlist(RECONVERGE, cells)
    # n1 = !(a b) = 0, n3 = !(a + d + e) = 0, n4 = !(n1 c + n3) = 1, y = n4 ^ f = 0
    levels = paths.evaluate(netlist, cells, {"a": 1, "b": 1, "c": 0, "d": 0, "e": 0, "f": 1})
    assert {net: levels[net] for net in ("n1", "n3", "n4", "y")} == {"n1": 0, "n3": 0, "n4": 1, "y": 0}


@pytest.mark.parametrize("values", [{"a": 1, "b": 1, "c": 0, "d": 0, "e": 0},
                                    {"a": 1, "b": 1, "c": 0, "d": 0, "e": 0, "f": 2},
                                    {"a": 1, "b": 1, "c": 0, "d": 0, "e": 0, "f": 0, "g": 1}])
def test_evaluation_without_one_level_for_each_input_fails(cells, values):
    with pytest.raises(ScanError, match="IS-1041"):
        paths.evaluate(paths.read_netlist(RECONVERGE, cells), cells, values)


def test_combinational_loop_fails(tmp_path, cells):
    netlist = paths.read_netlist(variant(tmp_path, [("    .B(b),", "    .B(n4),")], RECONVERGE), cells)
    with pytest.raises(ScanError, match="IS-1040.*loop through u1, u3"):
        paths.evaluate(netlist, cells, {"a": 1, "b": 1, "c": 0, "d": 0, "e": 0, "f": 1})


def test_floating_three_state_output_fails(tmp_path, cells):
    path = tmp_path / "bus.v"
    path.write_text("module bus(a, t, z);\n  input a;\n  input t;\n  output z;\n"
                    "  sg13g2_ebufn_2 u1 (\n    .A(a),\n    .TE_B(t),\n    .Z(z)\n  );\nendmodule\n")
    netlist = paths.read_netlist(path, cells)
    assert paths.evaluate(netlist, cells, {"a": 1, "t": 0})["z"] == 1
    with pytest.raises(ScanError, match="IS-1042.*Z of u1 floats"):
        paths.evaluate(netlist, cells, {"a": 1, "t": 1})


# ---------------------------------------------------------------------------
# Sensitising vectors
# ---------------------------------------------------------------------------
def test_path_with_a_masking_reconvergent_input_has_two_classes_and_four_excluded_vectors(cells):
    # Path a -> u1 (nand2) -> n1 -> u3.A1 (a21oi) -> n4 -> u4.A (xor2) -> y, other
    # inputs b c d e f in that order. n1 follows a when b = 1, n4 follows n1 when
    # c = 1 and B1 = n3 = !(a + d + e) stays 0, which takes d or e at 1 (three
    # of the four d e pairs). f only chooses the edge of y, so the 2 * 3
    # sensitising vectors form two classes, f = 0 and f = 1, of three each.
    # With b = 1 and d = e = 0, n3 falls with a and holds B1 at 1 before the
    # edge, which masks A1: those four vectors (c and f free) are excluded.
    sensitisation = paths.sensitise(paths.read_netlist(RECONVERGE, cells), cells, RECONVERGE_PATH)
    assert sensitisation.start == "a" and sensitisation.end == "y"
    assert sensitisation.nets == ["a", "n1", "n4", "y"]
    assert sensitisation.excluded == 4
    assert sensitisation.reconvergent == 0
    first, second = sensitisation.classes
    assert first.vector == {"b": 1, "c": 1, "d": 0, "e": 1, "f": 0}
    assert second.vector == {"b": 1, "c": 1, "d": 0, "e": 1, "f": 1}
    assert first.count == second.count == 3
    assert first.side == (("u1", (("B", 1),)), ("u3", (("A2", 1), ("B1", 0))), ("u4", (("B", 0),)))
    assert first.edges == {"rise": ("rise", "fall", "rise", "rise"), "fall": ("fall", "rise", "fall", "fall")}
    assert second.edges == {"rise": ("rise", "fall", "rise", "fall"), "fall": ("fall", "rise", "fall", "rise")}


def test_worst_adder_path_is_sensitised_with_its_start_moving_a_side_input(cells):
    """b[2] reaches _31_ (a21oi) through B1 and directly on A2, so A2 moves in
    every vector. B1 passes when A1 and A2 are not both high, so A2 never masks
    the path only where A1 is low."""
    netlist = paths.read_netlist(ADD4SEL, cells)
    sensitisation = paths.sensitise(netlist, cells, WORST_ADD4SEL)
    assert sensitisation.reconvergent == sum(item.count for item in sensitisation.classes) > 0
    for item in sensitisation.classes:
        instance, levels = item.side[4]
        assert instance == "_31_" and dict(levels) == {"A1": 0, "A2": (0, 1)}


def test_path_that_no_vector_sensitises_is_false(cells):
    # y = !(n2 & b) with n2 = !(a & !a), which is 1 whatever a is
    netlist = paths.read_netlist(CASES / "false_path.v", cells)
    with pytest.raises(ScanError, match=r"IS-1045.*from a to y .*so it is a false path"):
        paths.sensitise(netlist, cells, [("u2", "A", "Y"), ("u3", "A", "Y")])


@pytest.mark.parametrize("stages, reason", [
    ([], "no stage"),
    ([("_31_", "A1", "Y"), ("_38_", "A0", "X")], "not driven by the stage before it"),
    ([("_31_", "A1", "Y"), ("_36_", "A", "X")], "drives no output port"),
    ([("_36_", "A", "X"), ("_38_", "A1", "X")], "no input port"),
    ([("_31_", "Y", "A1")], "has no arc"),
    ([("_99_", "A", "Y")], "unknown instance"),
])
def test_broken_path_fails(cells, stages, reason):
    with pytest.raises(ScanError, match=f"IS-1043.*{reason}"):
        paths.sensitise(paths.read_netlist(ADD4SEL, cells), cells, stages)


def test_twelve_inputs_are_searched_and_thirteen_fail(tmp_path, cells):
    twelve = paths.read_netlist(inverter_netlist(tmp_path / "twelve.v", 12), cells)
    sensitisation = paths.sensitise(twelve, cells, [("u0", "A", "Y")])
    assert [item.count for item in sensitisation.classes] == [2 ** 11]
    thirteen = paths.read_netlist(inverter_netlist(tmp_path / "thirteen.v", 13), cells)
    with pytest.raises(ScanError, match="IS-1044"):
        paths.sensitise(thirteen, cells, [("u0", "A", "Y")])


# ---------------------------------------------------------------------------
# Selection and slowest vector
# ---------------------------------------------------------------------------
def made_up_classes(count):
    return [paths.VectorClass({"x": index}, (("u", (("B", index),)),), 1, {}) for index in range(count)]


@pytest.mark.parametrize("order", ["rising delays", "falling delays"])
def test_seventeen_classes_keep_sixteen_and_drop_the_least_delay(order):
    classes = made_up_classes(17)
    delays = [100.0 + index for index in range(17)]
    if order == "falling delays":
        delays.reverse()
    least = delays.index(min(delays))
    kept = paths.select_vectors(classes, {"rise": delays, "fall": delays[::-1]})
    assert kept["rise"] == [item for index, item in enumerate(classes) if index != least]
    assert kept["fall"] == [item for index, item in enumerate(classes) if index != 16 - least]


def test_sixteen_classes_are_all_kept():
    classes = made_up_classes(16)
    kept = paths.select_vectors(classes, {"rise": [1.0] * 16, "fall": [float(index) for index in range(16)]})
    assert kept == {"rise": classes, "fall": classes}


def test_equal_delays_keep_the_earlier_classes():
    classes = made_up_classes(17)
    kept = paths.select_vectors(classes, {"rise": [5.0] * 17, "fall": [5.0] * 17}, limit=15)
    assert kept["rise"] == kept["fall"] == classes[:15]


@pytest.mark.parametrize("delays", [{"rise": [1.0, 2.0]}, {"rise": [1.0, 2.0], "fall": [1.0]},
                                    {"rise": [1.0, 2.0], "fall": [1.0, float("nan")]}])
def test_missing_or_broken_delays_fail(delays):
    with pytest.raises(ScanError, match="IS-1046"):
        paths.select_vectors(made_up_classes(2), delays)


@pytest.mark.parametrize("first, second", [(100.0, 120.0), (120.0, 100.0)])
def test_slowest_vector_has_the_greatest_path_delay(first, second):
    results = [{"path": first, "vector": {"b": 0}}, {"path": second, "vector": {"b": 1}}]
    assert paths.slowest(results) == ({"b": 0} if first > second else {"b": 1})


def test_slowest_of_no_result_fails():
    with pytest.raises(ScanError, match="IS-1057"):
        paths.slowest([])


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("design", ["eq4", "parity4", "add4sel"])
def test_design_constraints_are_read(design):
    assert paths.read_constraints(ROOT / "designs" / f"{design}.sdc") == (0.05, 0.005)


@pytest.mark.parametrize("text", [
    "set_input_transition 0.05 [all_inputs]\nset_load 0.0o5 [all_outputs]\n",
    "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_inputs]\n",
    "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs]\nset_input_delay 0.1 [all_inputs]\n",
    "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs\n",
    "set_input_transition 0.05 [all_inputs]\n",
    "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs]\nset_load 0.006 [all_outputs]\n",
    "set_input_transition 0 [all_inputs]\nset_load 0.005 [all_outputs]\n",
])
def test_garbled_constraints_fail(tmp_path, text):
    (tmp_path / "design.sdc").write_text(text)
    with pytest.raises(ScanError, match="IS-1049"):
        paths.read_constraints(tmp_path / "design.sdc")


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(ScanError, match="IS-1048"):
        paths.read_constraints(tmp_path / "none.sdc")


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def adder(cells):
    netlist = paths.read_netlist(ADD4SEL, cells)
    return netlist, paths.sensitise(netlist, cells, SHORT_PATH)


def short_deck(adder, kit_data, typ, start_edge="rise", vector=None):
    netlist, sensitisation = adder
    return paths.path_deck(netlist, kit_data, typ, (0.05, 0.005), SHORT_PATH,
                           vector or sensitisation.classes[0].vector, start_edge)


def test_deck_names_design_edge_vector_and_corner_and_keeps_its_section_order(adder, kit_data, typ):
    lines = [" ".join(line.split()) for line in short_deck(adder, kit_data, typ, "fall").text.splitlines()]
    assert lines[0] == ("* path.sp add4sel path from a[2] fall at typ_1p20V_25C, vector a[0]=0 a[1]=0 "
                        "a[3]=0 b[0]=0 b[1]=0 b[2]=1 b[3]=0 sel=1")
    sections = ["* models", "* supplies", "* stimulus", "* cells", "* loads", ".control"]
    assert [lines.index(section) for section in sections] == sorted(lines.index(section) for section in sections)
    assert "set num_threads=1" in lines and "set strict_errorhandling" in lines
    assert "Vzz_n_a_2_ zz_n_a_2_ 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0)" in lines
    assert "Vzz_n_b_2_ zz_n_b_2_ 0 {vdd}" in lines
    assert "Vzz_n_sel zz_n_sel 0 {vdd}" in lines and "Vzz_n_a_0_ zz_n_a_0_ 0 0" in lines
    assert ".param ramp = 8.33333e-11" in lines
    assert "Czz_load_y zz_n_y 0 5e-15" in lines
    assert "set nodes = ( zz_n_a_2_ zz_n__12_ zz_n__17_ zz_n_y )" in lines
    assert "compose rises values 0 1 0 0 0" in lines


def test_cell_lines_keep_the_kit_port_order(adder, kit_data, typ):
    cells = [line.split() for line in short_deck(adder, kit_data, typ).text.splitlines() if line.startswith("X")]
    assert len(cells) == 20
    assert ["Xzz__38_", "zz_n_y", "zz_n__18_", "zz_n__17_", "zz_n_sel", "zz_vdd", "zz_vss",
            "sg13g2_mux2_1"] in cells
    assert all(node.startswith("zz_") for line in cells for node in line[1:-1])


def test_vector_that_does_not_sensitise_the_path_is_refused(adder, kit_data, typ):
    vector = {**adder[1].classes[0].vector, "sel": 0}
    with pytest.raises(ScanError, match=r"IS-1047.*does not sensitise the path \(blocked\)"):
        short_deck(adder, kit_data, typ, vector=vector)


def test_vector_without_every_other_input_is_refused(adder, kit_data, typ):
    vector = dict(adder[1].classes[0].vector)
    del vector["sel"]
    with pytest.raises(ScanError, match="IS-1047"):
        short_deck(adder, kit_data, typ, vector=vector)


def test_unknown_start_edge_is_refused(adder, kit_data, typ):
    with pytest.raises(ScanError, match="IS-1058"):
        short_deck(adder, kit_data, typ, "up")


def test_input_threshold_off_the_output_threshold_is_refused(adder, kit_data, typ):
    header = {**kit_data["header"], "thresholds": {**kit_data["header"]["thresholds"],
                                                   "input_threshold_pct_rise": 40.0}}
    with pytest.raises(ScanError, match="IS-1050"):
        short_deck(adder, {**kit_data, "header": header}, typ)


def test_nets_that_meet_on_one_deck_node_are_refused(tmp_path, cells, kit_data, typ):
    path = variant(tmp_path, [("  wire n3;", "  wire N1;"), (".Y(n3)", ".Y(N1)"), (".B1(n3)", ".B1(N1)")],
                   RECONVERGE)
    netlist = paths.read_netlist(path, cells)
    with pytest.raises(ScanError, match="IS-1051.*n1 and N1|IS-1051.*N1 and n1"):
        paths.path_deck(netlist, kit_data, typ, (0.05, 0.005), RECONVERGE_PATH,
                        {"b": 1, "c": 1, "d": 0, "e": 1, "f": 0}, "rise")


# ---------------------------------------------------------------------------
# Result of a deck
# ---------------------------------------------------------------------------
def measured(edges, t1=100e-12, ramp=83.3333e-12, tstop=633.333e-12, step=50e-12):
    """Measurements of nodes that cross one after another, step apart."""
    values = {"session/t1": t1, "session/ramp": ramp, "session/tstop": tstop, "session/extension": 0,
              "session/tstep": 1e-12, "session/complete": 1}
    for index, edge in enumerate(edges):
        middle = t1 + ramp / 2 + index * step
        lower, upper = (middle - 10e-12, middle + 10e-12) if edge == "rise" else (middle + 10e-12, middle - 10e-12)
        values.update({f"point/{index}/0/0/initial": 0.0 if edge == "rise" else VDD,
                       f"point/{index}/0/0/final": VDD if edge == "rise" else 0.0,
                       f"point/{index}/0/0/cross_mid": middle, f"point/{index}/0/0/cross_lo": lower,
                       f"point/{index}/0/0/cross_hi": upper})
    return values


@pytest.fixture
def short_rise(adder, kit_data, typ):
    deck = short_deck(adder, kit_data, typ)
    return deck, adder[1].classes[0].edges["rise"]


def test_delays_are_read_from_the_node_crossings(short_rise):
    deck, edges = short_rise
    result = deck.check(measured(edges))
    assert result["path"] == pytest.approx(150.0, abs=1e-6)
    assert result["stages"] == pytest.approx([50.0, 50.0, 50.0], abs=1e-6)
    assert result["edges"] == ["rise", "fall", "rise", "rise"]


@pytest.mark.parametrize("key, share, passes", [("initial", 0.0099, True), ("initial", 0.0101, False),
                                                ("final", 0.0099, True), ("final", 0.0101, False)])
def test_node_level_just_past_one_percent_of_its_rail_fails(short_rise, key, share, passes):
    deck, edges = short_rise
    values = measured(edges)
    # node 1 falls, so it starts at VDD and ends at 0
    values[f"point/1/0/0/{key}"] += (-share if key == "initial" else share) * VDD
    if passes:
        deck.check(values)
    else:
        number = 1053 if key == "initial" else 1054
        with pytest.raises(ScanError, match=f"IS-{number}.*node _12_"):
            deck.check(values)


@pytest.mark.parametrize("time, passes", [(632.9e-12, True), (633.4e-12, False), (99.9e-12, False)])
def test_crossing_outside_the_window_fails(short_rise, time, passes):
    deck, edges = short_rise
    values = measured(edges)
    values["point/3/0/0/cross_hi"] = time
    values["point/3/0/0/cross_mid"] = min(time, values["point/3/0/0/cross_mid"])
    values["point/3/0/0/cross_lo"] = min(time, values["point/3/0/0/cross_lo"])
    if passes:
        deck.check(values)
    else:
        with pytest.raises(ScanError, match="IS-1055.*node y"):
            deck.check(values)


def test_thresholds_passed_in_the_other_order_fail(short_rise):
    deck, edges = short_rise
    values = measured(edges)
    values["point/1/0/0/cross_lo"], values["point/1/0/0/cross_hi"] = \
        values["point/1/0/0/cross_hi"], values["point/1/0/0/cross_lo"]
    with pytest.raises(ScanError, match="IS-1056.*node _12_.*fall order"):
        deck.check(values)


@pytest.mark.parametrize("key", ["point/2/0/0/cross_mid", "session/tstop", "point/0/0/0/initial"])
def test_missing_measurement_fails(short_rise, key):
    deck, edges = short_rise
    values = measured(edges)
    del values[key]
    with pytest.raises(ScanError, match="IS-1052"):
        deck.check(values)


# ---------------------------------------------------------------------------
# Transistor-level runs
# ---------------------------------------------------------------------------
def run_with_levels(deck):
    """Result of a deck and the measurements it was reduced from."""
    seen = {}
    check = deck.check
    deck.check = lambda values: (seen.update(values), check(values))[1]
    return spice.run_deck(deck), seen


@pytest.mark.parametrize("start_edge", paths.EDGES)
def test_short_path_delay_is_the_sum_of_its_stage_delays(own_cache, adder, kit_data, typ, start_edge):
    result, values = run_with_levels(short_deck(adder, kit_data, typ, start_edge))
    assert len(result["stages"]) == 3
    assert result["path"] == pytest.approx(sum(result["stages"]), abs=0.1)
    assert 100 < result["path"] < 1000
    assert result["edges"] == list(adder[1].classes[0].edges[start_edge])
    for index, edge in enumerate(result["edges"]):
        start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        assert values[f"point/{index}/0/0/initial"] == pytest.approx(start, abs=0.01 * VDD)
        assert values[f"point/{index}/0/0/final"] == pytest.approx(end, abs=0.01 * VDD)
        lower, upper = values[f"point/{index}/0/0/cross_lo"], values[f"point/{index}/0/0/cross_hi"]
        assert (lower < upper) == (edge == "rise")


def test_window_cut_short_is_extended_and_fails_without_extensions(own_cache, adder, kit_data, typ, monkeypatch):
    full = spice.run_deck(short_deck(adder, kit_data, typ))
    assert full["extensions"] == 0

    monkeypatch.setattr(paths, "STAGE_S", 0.0)
    extended = spice.run_deck(short_deck(adder, kit_data, typ))
    assert extended["extensions"] >= 1
    assert extended["path"] == pytest.approx(full["path"], abs=0.1)

    monkeypatch.setattr(paths, "EXTENSIONS", extended["extensions"] - 1)
    with pytest.raises(ScanError, match="IS-1054.*has not settled"):
        spice.run_deck(short_deck(adder, kit_data, typ))
