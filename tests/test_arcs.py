# ---------------------------------------------------------------------------
# test_arcs.py   Side states, senses and the default group
# ---------------------------------------------------------------------------
import pytest

from impact_scan.arcs import cell_arcs
from impact_scan.characterise import default_tables
from impact_scan.errors import ScanError


def cell(function, inputs, output="Y"):
    pins = {output: {"direction": "output", "function": function}}
    pins.update({pin: {"direction": "input"} for pin in inputs})
    return {"ports": [output, *inputs, "VDD", "VSS"], "pins": pins}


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
