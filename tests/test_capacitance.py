# ---------------------------------------------------------------------------
# test_capacitance.py   Input pin capacitance definitions
# ---------------------------------------------------------------------------
import json

import pytest

from impact_scan import capacitance, characterise
from impact_scan.capacitance import crossing, matched_capacitance, matched_load, with_matched, written
from impact_scan.characterise import SETTLE_TOLERANCE
from impact_scan.errors import ScanError
from impact_scan.spice import run_deck

PS = 1e-12
VDD = 1.2


def straight(delay_at_zero, delay_per_ff, slew_at_zero, slew_per_ff, loads=(0.5, 1.0, 2.0, 4.0, 8.0)):
    """A reference curve whose delay and slew are straight in the load, in seconds."""
    return [{"load_ff": load, "delay": (delay_at_zero + delay_per_ff * load) * PS,
             "slew": (slew_at_zero + slew_per_ff * load) * PS} for load in loads]


# ---------------------------------------------------------------------------
# Matching against the reference curve
# ---------------------------------------------------------------------------
def test_delay_and_slew_alone_give_their_own_crossings():
    points = straight(10, 2, 5, 4)
    assert crossing(points, "delay", 16 * PS, "hand") == pytest.approx(3.0)
    assert crossing(points, "slew", 16 * PS, "hand") == pytest.approx(2.75)


def test_matched_load_against_the_closed_form_of_straight_curves():
    """Delay 10 + 2 C and slew 5 + 4 C ps. The pin reads 16 ps and 15 ps, which
    delay alone matches at 3 fF and slew alone at 2.5 fF. Setting the derivative
    of (d(C)/16 - 1)^2 + (s(C)/15 - 1)^2 to zero gives
    C = (2/16 (1 - 10/16) + 4/15 (1 - 5/15)) / ((2/16)^2 + (4/15)^2) = 2.5901 fF."""
    points = straight(10, 2, 5, 4)
    expected = (2 / 16 * (1 - 10 / 16) + 4 / 15 * (1 - 5 / 15)) / ((2 / 16) ** 2 + (4 / 15) ** 2)
    assert matched_load(points, 16 * PS, 15 * PS, "hand") == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(2.5901, abs=1e-4)


def test_crossing_and_matched_load_in_the_last_interval():
    """Delay 10 + 2 C and slew 5 + 4 C ps over loads up to 8 fF. 25 ps of delay
    lies at 7.5 fF, and 25 ps with 35 ps of slew match 7.5 fF together."""
    points = straight(10, 2, 5, 4)
    assert crossing(points, "delay", 25 * PS, "hand") == pytest.approx(7.5)
    assert matched_load(points, 25 * PS, 35 * PS, "hand") == pytest.approx(7.5)


def test_curve_whose_intervals_differ_is_read_in_the_right_interval():
    """Delay steps of 1, 3 and 6 ps over loads 1, 2, 3 and 5 fF."""
    points = [{"load_ff": load, "delay": delay * PS, "slew": delay * PS}
              for load, delay in ((1, 10), (2, 11), (3, 14), (5, 20))]
    assert crossing(points, "delay", 10.5 * PS, "hand") == pytest.approx(1.5)
    assert crossing(points, "delay", 13 * PS, "hand") == pytest.approx(2 + 2 / 3)
    assert crossing(points, "delay", 17 * PS, "hand") == pytest.approx(4.0)


def test_matched_load_of_a_pin_that_both_curves_agree_on_is_that_load():
    points = straight(10, 2, 5, 4)
    assert matched_load(points, 18 * PS, 21 * PS, "hand") == pytest.approx(4.0)


@pytest.mark.parametrize("delay_ps", [10.99, 26.01])
def test_pin_delay_just_past_either_end_of_the_reference_list_fails(delay_ps):
    points = straight(10, 2, 5, 4)
    with pytest.raises(ScanError, match="IS-465 hand: delay"):
        matched_load(points, delay_ps * PS, 10 * PS, "hand")


def test_pin_delay_at_the_ends_of_the_reference_list_is_matched():
    points = straight(10, 2, 5, 4)
    assert crossing(points, "delay", 11 * PS, "hand") == pytest.approx(0.5)
    assert crossing(points, "delay", 26 * PS, "hand") == pytest.approx(8.0)


def reference_values(curve_ps):
    """Measured lines of the reference deck for delays and slews given in ps, the
    same on both edges. The driver's input crosses 50 % at 100 ps plus half the ramp."""
    context = driver_context()
    measured = {"session/complete": 1.0}
    start = 100 + context["ramp"] / PS / 2
    for k, (delay, slew) in enumerate(curve_ps):
        for edge, (initial, final) in ((1, (VDD, 0.0)), (2, (0.0, VDD))):
            low, high = start + delay - slew / 2, start + delay + slew / 2
            measured.update({f"point/0/{k}/0/cross_mid_{edge}": (start + delay) * PS,
                             f"point/0/{k}/0/cross_lo_{edge}": (low if edge == 2 else high) * PS,
                             f"point/0/{k}/0/cross_hi_{edge}": (high if edge == 2 else low) * PS,
                             f"point/0/{k}/0/initial_{edge}": initial,
                             f"point/0/{k}/0/final_{edge}": final})
    return measured, context


def driver_context():
    from impact_scan.corners import corner
    share = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5}
    return {"corner": corner("typ_1p20V_25C"), "share": share, "ramp": 31 * PS, "tstop": 900 * PS,
            "derate": 1.0}


def test_reference_curve_is_read_per_pin_edge(monkeypatch):
    monkeypatch.setattr(capacitance, "REFERENCE_FF", [1.0, 2.0])
    measured, context = reference_values([(20, 12), (23, 15)])
    curves = capacitance.reduce_reference(measured, context, "hand")
    assert [point["delay"] for point in curves["rise"]] == [pytest.approx(20 * PS), pytest.approx(23 * PS)]
    assert [point["slew"] for point in curves["fall"]] == [pytest.approx(12 * PS), pytest.approx(15 * PS)]


@pytest.mark.parametrize("curve", [[(20, 12), (20, 15)], [(20, 15), (23, 15)], [(23, 12), (20, 15)]])
def test_reference_curve_that_does_not_grow_fails(monkeypatch, curve):
    monkeypatch.setattr(capacitance, "REFERENCE_FF", [1.0, 2.0])
    measured, context = reference_values(curve)
    with pytest.raises(ScanError, match="IS-464"):
        capacitance.reduce_reference(measured, context, "hand")


@pytest.mark.parametrize("name", ["initial_1", "final_2"])
def test_driven_node_just_past_the_settle_limit_fails(monkeypatch, name):
    monkeypatch.setattr(capacitance, "REFERENCE_FF", [1.0, 2.0])
    measured, context = reference_values([(20, 12), (23, 15)])
    rail = measured[f"point/0/0/0/{name}"]
    step = SETTLE_TOLERANCE * VDD
    measured[f"point/0/0/0/{name}"] = rail - 0.99 * step if rail else 0.99 * step
    capacitance.reduce_reference(measured, context, "hand")
    measured[f"point/0/0/0/{name}"] = rail - 1.01 * step if rail else 1.01 * step
    with pytest.raises(ScanError, match="IS-462"):
        capacitance.reduce_reference(measured, context, "hand")


def test_missing_reference_measurement_fails(monkeypatch):
    monkeypatch.setattr(capacitance, "REFERENCE_FF", [1.0, 2.0])
    measured, context = reference_values([(20, 12), (23, 15)])
    del measured["point/0/1/0/cross_hi_2"]
    with pytest.raises(ScanError, match="IS-413.*missing measurement cross_hi_2"):
        capacitance.reduce_reference(measured, context, "hand")


# ---------------------------------------------------------------------------
# Written definition
# ---------------------------------------------------------------------------
def pin_result(rise_ps, fall_ps):
    return {"side": {}, "rise": {"delay": rise_ps[0] * PS, "slew": rise_ps[1] * PS},
            "fall": {"delay": fall_ps[0] * PS, "slew": fall_ps[1] * PS}}


def charges(rise, fall):
    return {"rise": rise, "fall": fall, "capacitance": (rise + fall) / 2}


def cell_with_three_definitions():
    """Rise and fall differ in every definition, and every definition differs."""
    result = {"input_capacitance": {"A": {"window": charges(0.0037, 0.0036), "ramp": charges(0.0029, 0.0028),
                                          "switch": charges(0.0033, 0.0031)}}}
    curves = {"rise": straight(10, 2, 5, 4), "fall": straight(12, 3, 6, 5)}
    # rise: 16 ps and 17 ps on 10 + 2 C and 5 + 4 C both match 3 fF; fall: 18 and 16 ps match 2 fF
    return with_matched(result, [[pin_result((16, 17), (18, 16))]], ["A"], curves, 1e-12, "hand")


@pytest.mark.parametrize("definition, rise, fall", [("window", 0.0037, 0.0036), ("ramp", 0.0029, 0.0028),
                                                    ("switch", 0.0033, 0.0031), ("matched", 0.003, 0.002)])
def test_written_capacitance_of_each_edge_holds_that_edge_own_measurement(definition, rise, fall):
    pin = written(cell_with_three_definitions(), definition)["capacitance"]["A"]
    assert pin["rise"] == pytest.approx(rise)
    assert pin["fall"] == pytest.approx(fall)
    assert pin["capacitance"] == pytest.approx((rise + fall) / 2)


def test_matched_capacitance_is_the_mean_over_side_states():
    curves = {"rise": straight(10, 2, 5, 4), "fall": straight(10, 2, 5, 4)}
    states = [pin_result((16, 17), (16, 17)), pin_result((18, 21), (18, 21))]
    values = matched_capacitance(states, curves, 1e-12, "hand")
    assert values["rise"] == pytest.approx(0.0035)
    assert [state["rise"]["matched_ff"] for state in values["states"]] == [pytest.approx(3.0), pytest.approx(4.0)]


def test_unknown_definition_fails():
    with pytest.raises(ScanError, match="IS-466 unknown input capacitance definition 'average'"):
        written(cell_with_three_definitions(), "average")


def test_pin_without_the_definition_fails():
    result = {"input_capacitance": {"A": {"window": charges(0.0037, 0.0036)}}}
    with pytest.raises(ScanError, match="IS-467 pin A has no matched capacitance"):
        written(result, "matched")


# ---------------------------------------------------------------------------
# Against ngspice, sg13g2_inv_1 A at the first grid point
# ---------------------------------------------------------------------------
FIRST_SLEW, FIRST_LOAD = 0.0186, 0.001


def raw_values(own_cache):
    """The measured lines of the one deck in the test's cache."""
    entries = list((own_cache / "cache").glob("*.json"))
    assert len(entries) == 1
    return json.loads(entries[0].read_text())


def test_each_charge_against_its_own_run(one_point, typ, own_cache):
    """Each edge's capacitance is its own charge over the supply: the rising
    input's source delivers the charge, so its integral is negative."""
    result = run_deck(one_point(typ, slew=FIRST_SLEW, load=FIRST_LOAD))
    values = {key.split("/")[-1]: value for key, value in raw_values(own_cache).items() if key.startswith("point/")}
    state = result["states"][0]
    hand = {}
    for kind, measure in (("capacitance", "charge"), ("ramp_capacitance", "charge_ramp"),
                          ("switch_capacitance", "charge_switch")):
        hand[kind, "rise"] = -values[f"{measure}_1"]
        hand[kind, "fall"] = values[f"{measure}_2"]
    for (kind, edge), charge in hand.items():
        assert state[kind][edge][0][0] == pytest.approx(charge / VDD / 1e-12, rel=1e-9)
    for edge in ("rise", "fall"):
        ramp, switch, window = (state[kind][edge][0][0] for kind in
                                ("ramp_capacitance", "switch_capacitance", "capacitance"))
        assert 0.5 * window < ramp <= switch < window
    assert state["capacitance"]["rise"][0][0] * 1e3 == pytest.approx(3.75, abs=0.1)


@pytest.fixture(scope="module")
def inverter_match(kit_typ, arcs_typ, typ, tmp_path_factory):
    folder = tmp_path_factory.mktemp("match")
    header, cells = kit_typ["header"], kit_typ["cells"]
    reference = capacitance.reference_deck(typ, header, FIRST_SLEW, cells)
    curves = run_deck(reference, folder / "cache", folder / "runs")
    deck = capacitance.pin_deck("sg13g2_inv_1", cells["sg13g2_inv_1"], arcs_typ["sg13g2_inv_1"], "A", typ, header,
                                ([FIRST_SLEW], [FIRST_LOAD]), cells)
    pin = run_deck(deck, folder / "cache", folder / "runs")
    return curves, pin, matched_capacitance(pin, curves, 1e-12, "inv_1 A")


def test_delay_matched_load_against_a_hand_interpolation_of_its_run(inverter_match):
    curves, pin, values = inverter_match
    for edge in ("rise", "fall"):
        delay = pin[0][edge]["delay"]
        below = max((point for point in curves[edge] if point["delay"] <= delay), key=lambda point: point["delay"])
        above = min((point for point in curves[edge] if point["delay"] > delay), key=lambda point: point["delay"])
        hand = below["load_ff"] + 0.5 * (delay - below["delay"]) / (above["delay"] - below["delay"])
        state = values["states"][0][edge]
        assert state["delay_ff"] == pytest.approx(hand, abs=1e-9)
        low, high = sorted((state["delay_ff"], state["slew_ff"]))
        assert low <= state["matched_ff"] <= high
    # the pin rises on the driver's falling input, and the two edges differ
    assert values["rise"] != pytest.approx(values["fall"], rel=0.02)


def test_reference_driver_into_the_delay_matched_load_repeats_the_pin_delay(inverter_match, kit_typ, typ,
                                                                           monkeypatch, tmp_path):
    """A second simulation: the driver into a capacitor of the delay-matched load
    must give the delay that the driver gave into the pin."""
    _, pin, values = inverter_match
    for edge in ("rise", "fall"):
        load = values["states"][0][edge]["delay_ff"]
        monkeypatch.setattr(capacitance, "REFERENCE_FF", [load - 0.01, load, load + 0.01])
        deck = capacitance.reference_deck(typ, kit_typ["header"], FIRST_SLEW, kit_typ["cells"])
        curves = run_deck(deck, tmp_path / "cache", tmp_path / "runs")
        assert curves[edge][1]["delay"] == pytest.approx(pin[0][edge]["delay"], abs=0.05 * PS)
