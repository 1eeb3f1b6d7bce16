# ---------------------------------------------------------------------------
# test_arcs.py   Side states, senses and the default group
# ---------------------------------------------------------------------------
import pytest

from conftest import function_cell as cell
from impact_scan.arcs import cell_arcs
from impact_scan.characterise import default_tables
from impact_scan.errors import ScanError


def test_a21oi_has_one_state_on_a_and_three_on_b():
    arcs = {arc["related_pin"]: arc for arc in cell_arcs("a21oi", cell("!((A1*A2)+B1)", ["A1", "A2", "B1"]))}
    assert [state["side"] for state in arcs["A1"]["states"]] == [{"A2": 1, "B1": 0}]
    assert [state["when"] for state in arcs["B1"]["states"]] == ["(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)"]
    assert arcs["B1"]["states"][2]["sdf_cond"] == "(A1 == 1'b1 && A2 == 1'b0)"
    assert {arc["timing_sense"] for arc in arcs.values()} == {"negative_unate"}


def test_inverter_has_one_state_without_condition():
    (arc,) = cell_arcs("inv", cell("!(A)", ["A"]))
    assert arc["states"] == [{"side": {}, "sense": "negative_unate", "when": "", "sdf_cond": ""}]


def test_mux_select_is_non_unate_and_data_pins_have_two_states():
    arcs = {arc["related_pin"]: arc for arc in cell_arcs("mux2", cell("(!S*A0)+(S*A1)", ["A0", "A1", "S"], "X"))}
    assert arcs["S"]["timing_sense"] == "non_unate"
    assert sorted(state["sense"] for state in arcs["S"]["states"]) == ["negative_unate", "positive_unate"]
    assert len(arcs["A0"]["states"]) == len(arcs["A1"]["states"]) == 2
    assert arcs["A0"]["timing_sense"] == "positive_unate"


def test_function_naming_an_unknown_pin_is_an_error():
    with pytest.raises(ScanError, match="not inputs"):
        cell_arcs("bad", cell("!(A*Q)", ["A"]))


def test_cell_without_arcs_is_an_error():
    with pytest.raises(ScanError, match="no timing arc"):
        cell_arcs("tie", cell("1", ["A"]))


def tables(rise, fall, rise_transition, fall_transition):
    return {"cell_rise": [[rise]], "rise_transition": [[rise_transition]],
            "cell_fall": [[fall]], "fall_transition": [[fall_transition]]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("states, expected", [
    # each state slowest on one edge, with the greater transition there
    ([tables(0.30, 0.20, 0.030, 0.020), tables(0.10, 0.50, 0.010, 0.050)], (0.30, 0.50, 0.030, 0.050)),
    # first state slower on both edges, second with the greater transitions
    ([tables(0.30, 0.40, 0.020, 0.025), tables(0.25, 0.35, 0.060, 0.070)], (0.30, 0.40, 0.060, 0.070)),
], ids=["transition-of-the-slowest", "transition-of-the-faster"])
def test_default_group_takes_the_slowest_delay_and_greatest_transition(states, expected, order):
    default = default_tables([states[index] for index in order])
    assert default == tables(*expected)


def test_default_group_picks_per_point():
    first = tables(1.0, 2.0, 0.1, 0.2)
    second = tables(1.5, 1.8, 0.15, 0.18)
    for kind in first:
        first[kind][0].append(first[kind][0][0] * 2)
        second[kind][0].append(second[kind][0][0] * 1.1)
    default = default_tables([first, second])
    assert default["cell_rise"] == [[1.5, 2.0]] and default["rise_transition"] == [[0.15, 0.2]]
    assert default["cell_fall"] == [[2.0, 4.0]] and default["fall_transition"] == [[0.2, 0.4]]


def test_xor_pins_have_two_states_of_opposite_sense():
    arcs = {arc["related_pin"]: arc for arc in cell_arcs("xor2", cell("(A^B)", ["A", "B"], "X"))}
    for pin, other in (("A", "B"), ("B", "A")):
        assert arcs[pin]["timing_sense"] == "non_unate"
        assert [(state["side"], state["sense"]) for state in arcs[pin]["states"]] == \
            [({other: 0}, "positive_unate"), ({other: 1}, "negative_unate")]
        assert [state["when"] for state in arcs[pin]["states"]] == [f"(!{other})", f"({other})"]


def edge_values(rising_input_delay, falling_input_delay, vdd=1.2, positive=True):
    """Hand measurements of one point: input edges at 1 ns and 11 ns, 100 ps ramps,
    output slews of a fifth of each delay."""
    values = {}
    for edge, (t1, delay) in {1: (1e-9, rising_input_delay), 2: (11e-9, falling_input_delay)}.items():
        output_rises = positive == (edge == 1)
        cross = t1 + 50e-12 + delay
        low, high = cross - delay / 10, cross + delay / 10
        values.update({f"t1_{edge}": t1, f"tstop_{edge}": t1 + 5e-9, f"ramp_{edge}": 100e-12,
                       f"cross_mid_{edge}": cross,
                       f"cross_lo_{edge}": low if output_rises else high,
                       f"cross_hi_{edge}": high if output_rises else low,
                       f"initial_{edge}": 0.0 if output_rises else vdd,
                       f"final_{edge}": vdd if output_rises else 0.0,
                       **{f"{measure}_{edge}": -3e-15 if edge == 1 else 3e-15
                          for measure in ("charge", "charge_ramp", "charge_switch")}})
    return values


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_non_unate_default_takes_the_slower_state_per_output_edge(order):
    from impact_scan.characterise import point_edges
    share = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5}
    context = {"share": share, "derate": 1.0}
    # B low: X follows A; B high: X inverts A, slower on the rising output
    follows = point_edges(edge_values(40e-12, 30e-12), True, 1.2, context, "B low")
    inverts = point_edges(edge_values(25e-12, 70e-12, positive=False), False, 1.2, context, "B high")
    assert follows["rise"]["delay"] == pytest.approx(40e-12)
    assert inverts["rise"]["delay"] == pytest.approx(70e-12)
    assert inverts["fall"]["delay"] == pytest.approx(25e-12)
    states = [tables(edges["rise"]["delay"], edges["fall"]["delay"], edges["rise"]["slew"], edges["fall"]["slew"])
              for edges in (follows, inverts)]
    default = default_tables([states[index] for index in order])
    assert default["cell_rise"][0][0] == pytest.approx(70e-12)
    assert default["cell_fall"][0][0] == pytest.approx(30e-12)
    assert default["rise_transition"][0][0] == pytest.approx(14e-12)
    assert default["fall_transition"][0][0] == pytest.approx(6e-12)
