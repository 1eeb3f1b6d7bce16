# ---------------------------------------------------------------------------
# test_inversion.py   Bisection, prediction and figure of the inversion supply
# ---------------------------------------------------------------------------
import json
import math

import pytest

from impact_scan import fit, inversion, pending, stage_fit, sweep
from impact_scan.errors import ScanError

PLAN = sweep.study()
# a = 1 at both ends, so that b_c (V - vt_c) = b_h (V - vt_h) crosses at
# V0 = (b_c vt_c - b_h vt_h) / (b_c - b_h) = 1.1 V
VT_COLD, VT_HOT, B_COLD = 0.45, 0.35, 2.0e10
B_HOT = B_COLD * (1.1 - VT_COLD) / (1.1 - VT_HOT)
CROSSING = (B_COLD * VT_COLD - B_HOT * VT_HOT) / (B_COLD - B_HOT)


def model(vt_cold=VT_COLD, vt_hot=VT_HOT, b_hot=B_HOT):
    temps = [-40.0, 25.0, 125.0]
    entry = {"a": fit.quadratic(temps, [1.0, 1.0, 1.0]),
             "ln_b": fit.quadratic(temps, [math.log(B_COLD), math.log((B_COLD + b_hot) / 2), math.log(b_hot)]),
             "vt": fit.quadratic(temps, [vt_cold, (vt_cold + vt_hot) / 2, vt_hot])}
    return fit.Model(entry, PLAN.domain, "arc"), entry


def ratio_of(vdd, vt_cold=VT_COLD, vt_hot=VT_HOT, b_hot=B_HOT):
    return math.log(fit.form_delay(vdd, 1.0, math.log(B_COLD), vt_cold) /
                    fit.form_delay(vdd, 1.0, math.log(b_hot), vt_hot))


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------
def test_crossing_lies_at_its_hand_solution():
    assert CROSSING == pytest.approx(1.1, abs=1e-12)
    assert ratio_of(0.9) > 0 > ratio_of(1.3)


def test_bisection_finds_a_known_crossing_within_five_millivolts():
    points = [(vdd, ratio_of(vdd)) for vdd in PLAN.supplies]
    start = inversion.brackets(points)
    assert len(start) == 1 and start[0][0][0] == 1.10
    asked = []

    def measure(requests):
        asked.extend(requests)
        return {(name, vdd): ratio_of(vdd) for name, vdd in requests}
    found = inversion.bisect({"arc": start[0]}, measure)["arc"]
    assert abs(found["supply_v"] - CROSSING) < 0.005
    assert found["bracket_v"][1] - found["bracket_v"][0] <= 0.005 + 1e-12 and found["steps"] == len(asked)


def test_bisection_of_a_crossing_inside_a_bracket():
    shifted = dict(vt_cold=0.465)
    points = [(vdd, ratio_of(vdd, **shifted)) for vdd in PLAN.supplies]
    (start,) = inversion.brackets(points)
    found = inversion.bisect({"arc": start}, lambda requests: {(n, v): ratio_of(v, **shifted) for n, v in requests})
    exact = (B_COLD * 0.465 - B_HOT * VT_HOT) / (B_COLD - B_HOT)
    assert start[0][0] < exact < start[1][0] and abs(found["arc"]["supply_v"] - exact) < 0.005


@pytest.mark.parametrize("b_hot, sign", [(B_COLD * 0.2, "125 C slower"), (B_COLD * 5.0, "-40 C slower")])
def test_pair_that_never_crosses_has_no_bracket_and_keeps_its_sign(b_hot, sign):
    points = [(vdd, ratio_of(vdd, b_hot=b_hot)) for vdd in PLAN.supplies]
    assert inversion.brackets(points) == []
    assert {inversion.sign_text(ratio) for _, ratio in points} == {sign}


@pytest.mark.parametrize("cold, hot", [(1e-10, 0.0), (-1e-10, 1e-10), (math.nan, 1e-10)])
def test_a_bracket_end_whose_run_failed_is_refused(cold, hot):
    with pytest.raises(ScanError, match="IS-1230"):
        inversion.log_ratio(cold, hot)


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------
def test_prediction_solves_the_stored_coefficients_by_hand():
    found, entry = model()
    # at -40 C and 125 C the quadratics give back a = 1, b and Vt exactly
    a_cold, ln_b_cold, vt_cold = (fit.at_temperature(entry[name], -40.0) for name in ("a", "ln_b", "vt"))
    a_hot, ln_b_hot, vt_hot = (fit.at_temperature(entry[name], 125.0) for name in ("a", "ln_b", "vt"))
    by_hand = (math.exp(ln_b_cold) * vt_cold - math.exp(ln_b_hot) * vt_hot) / (math.exp(ln_b_cold) - math.exp(ln_b_hot))
    assert a_cold == pytest.approx(1.0) and a_hot == pytest.approx(1.0)
    (predicted,) = inversion.predicted(found, 0.60, 1.50)
    assert predicted == pytest.approx(by_hand, abs=1e-6) and predicted == pytest.approx(1.1, abs=1e-6)


def stored_model(vt_cold=VT_COLD, m=1.5):
    """The stored form with a = 1 and the same b and Vt at both ends. With
    m = 1.5 the smooth overdrive equals VDD - Vt within 1e-6 at the crossing."""
    fits = {"-40": {"a": 1.0, "ln_b": [math.log(B_COLD)], "vt": [vt_cold]},
            "25": {"a": 1.0, "ln_b": [math.log((B_COLD + B_HOT) / 2)], "vt": [(vt_cold + VT_HOT) / 2]},
            "125": {"a": 1.0, "ln_b": [math.log(B_HOT)], "vt": [VT_HOT]}}
    return stage_fit.Model({"terms": 1, "fits": fits}, PLAN.domain, m, "arc")


def test_prediction_from_the_stored_form_by_hand():
    (predicted,) = inversion.predicted(stored_model(), 0.60, 1.50)
    assert predicted == pytest.approx(CROSSING, abs=1e-4)
    (moved,) = inversion.predicted(stored_model(vt_cold=VT_COLD + 0.03), 0.60, 1.50)
    exact = (B_COLD * (VT_COLD + 0.03) - B_HOT * VT_HOT) / (B_COLD - B_HOT)
    assert moved == pytest.approx(exact, abs=1e-4) and moved - predicted > 0.05


def test_prediction_of_a_fit_that_never_crosses_is_empty():
    found, _ = model(b_hot=B_COLD * 0.2)
    assert inversion.predicted(found, 0.60, 1.50) == []


@pytest.mark.parametrize("bisected, predicted, difference, reason", [
    ([1.10], [1.149], 49.0, None), ([1.10], [1.151], 51.0, None), ([1.10], [1.051], -49.0, None),
    ([1.10], [1.049], -51.0, None), ([], [], None, None), ([1.10], [], None, "where the fit does not cross"),
    ([], [1.2], None, "where the runs do not cross")])
def test_comparison_of_bisected_and_predicted_supplies(bisected, predicted, difference, reason):
    found, why = inversion.compare(bisected, predicted)
    assert (found is None) == (difference is None)
    if difference is not None:
        assert found == pytest.approx(difference)
    assert (why is None) == (reason is None) and (reason is None or reason in why)


@pytest.mark.parametrize("difference, missed", [(49.0, False), (51.0, True), (-49.0, False), (-51.0, True)])
def test_a_difference_misses_past_fifty_millivolts_in_either_sense(difference, missed):
    assert inversion.misses(difference, None) is missed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_difference_is_the_greatest_magnitude_in_either_order(order):
    items = [{"arc": "a", "mv": 30.0}, {"arc": "b", "mv": -45.0}, {"arc": "c", "mv": 44.0}]
    assert inversion.greatest_magnitude([items[index] for index in order])["arc"] == "b"


# ---------------------------------------------------------------------------
# The fit that carries a miss
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cold, hot, carried", [(0.03, -0.01, "-40 C"), (-0.01, 0.03, "125 C"),
                                                (-0.03, 0.01, "-40 C"), (0.01, -0.03, "125 C")])
def test_the_carrier_is_the_temperature_whose_fit_errs_more_in_either_order(cold, hot, carried):
    assert inversion.carrier(cold, hot) == carried


def test_the_errors_at_the_crossing_by_hand():
    found = stored_model()
    cold, hot = found.delay(1.2, -40.0), found.delay(1.2, 125.0)
    asked = []

    def delays(requests):
        asked.extend(requests)
        return {(name, vdd): (cold * 1.02, hot * 0.99) for name, vdd in requests}
    missed = {"arc": {"bisected_v": [1.2004], "predicted_v": [1.26]},
              "gone": {"bisected_v": [1.1], "predicted_v": None}}
    inversion.carriers(missed, {"arc": found}, delays)
    entry = missed["arc"]["at_crossing"]
    assert asked == [("arc", 1.2)]
    assert entry["cold_pct"] == pytest.approx((1 / 1.02 - 1) * 100, rel=1e-9)
    assert entry["hot_pct"] == pytest.approx((1 / 0.99 - 1) * 100, rel=1e-9)
    assert entry["carried_by"] == "-40 C" and "at_crossing" not in missed["gone"]


# ---------------------------------------------------------------------------
# Stored results and figures
# ---------------------------------------------------------------------------
NAME, OTHER = "sg13g2_inv_1/A/-/fall/tt", "sg13g2_inv_1/A/-/rise/tt"


def stored_case(tmp_path, listed=(), predicted_shift=0.0):
    found, _ = model(vt_cold=VT_COLD + predicted_shift)
    results = {NAME: {"bisected_v": [CROSSING]}}
    missed = {OTHER: {"bisected_v": [1.2], "predicted_v": None, "reason": "left out"}}
    path = inversion.write(tmp_path / "inversion.json", results, missed, tmp_path / "sweep.json", tmp_path / "fit.json")
    sweep_data = {"cells": ["sg13g2_inv_1"], "arcs": {NAME: {}, OTHER: {}}}
    rows = [pending.Row(f"study:inversion:{name}", "bisected", number) for number, name in enumerate(listed, 1)]
    return path, {"models": {NAME: found}}, sweep_data, rows


def test_figure_of_the_stored_results_with_the_missed_arc_listed(tmp_path):
    path, stored, sweep_data, rows = stored_case(tmp_path, listed=[OTHER])
    found = inversion.figures(path, stored, sweep_data, PLAN, rows)
    assert found["worst_difference_mv"] == pytest.approx(0.0, abs=1e-3)
    assert (found["arcs_with_inversion"], found["arcs_without_inversion"]) == (1, 0)


def test_figure_solves_the_prediction_again_from_the_stored_fit(tmp_path):
    # a cold Vt 30 mV higher moves the fitted crossing above the bisected one
    path, stored, sweep_data, rows = stored_case(tmp_path, listed=[OTHER], predicted_shift=0.03)
    found = inversion.figures(path, stored, sweep_data, PLAN, rows)
    exact = (B_COLD * (VT_COLD + 0.03) - B_HOT * VT_HOT) / (B_COLD - B_HOT)
    assert found["worst_difference_mv"] == pytest.approx((exact - CROSSING) * 1000, rel=1e-4)


@pytest.mark.parametrize("listed, says", [((), f"{OTHER} is neither"), ((OTHER, NAME), f"{NAME} is both"),
                                          ((OTHER, "sg13g2_inv_1/B/-/fall/tt"), "B/-/fall/tt is in the inversion results or listed")])
def test_figure_fails_unless_results_and_listed_arcs_make_up_the_swept_ones(tmp_path, listed, says):
    path, stored, sweep_data, rows = stored_case(tmp_path, listed=listed)
    with pytest.raises(ScanError, match=f"IS-1233(.|\\n)*{says}"):
        inversion.figures(path, stored, sweep_data, PLAN, rows)


def test_a_figure_over_no_crossing_fails_its_row(tmp_path):
    path = inversion.write(tmp_path / "inversion.json", {NAME: {"bisected_v": []}},
                           {OTHER: {"bisected_v": [1.2], "predicted_v": None, "reason": "left out"}},
                           tmp_path / "sweep.json", tmp_path / "fit.json")
    found, _ = model(b_hot=B_COLD * 0.2)
    sweep_data = {"cells": ["sg13g2_inv_1"], "arcs": {NAME: {}, OTHER: {}}}
    rows = [pending.Row(f"study:inversion:{OTHER}", "bisected", 1)]
    with pytest.raises(ScanError, match="IS-1235"):
        inversion.figures(path, {"models": {NAME: found}}, sweep_data, PLAN, rows)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"arcs": {}}), json.dumps({"arcs": {"x": {"bisected_v": "1.1"}},
                                                                                   "missed": {}})])
def test_garbled_inversion_file_is_an_error(tmp_path, text):
    path = tmp_path / "inversion.json"
    path.write_text(text)
    with pytest.raises(ScanError, match="IS-1232"):
        inversion.read(path)


def test_missing_inversion_file_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-1232"):
        inversion.read(tmp_path / "inversion.json")


def test_one_state_of_a_cell_is_cut_out(arcs_typ):
    cut = inversion.one_state(arcs_typ["sg13g2_a21oi_1"], "B1", {"A1": 0, "A2": 1})
    assert [(arc["related_pin"], [state["side"] for state in arc["states"]]) for arc in cut["arcs"]] == \
        [("B1", [{"A1": 0, "A2": 1}])]
    with pytest.raises(ScanError, match="IS-1231"):
        inversion.one_state(arcs_typ["sg13g2_a21oi_1"], "B1", {"A1": 1, "A2": 1})


def test_report_row_of_a_miss_names_the_fit_that_carries_it():
    from impact_scan import inversion_report
    missed = {NAME: {"bisected_v": [1.172], "predicted_v": [1.224], "reason": None, "difference_mv": 52.0,
                     "at_crossing": {"vdd": 1.172, "cold_pct": 1.78, "hot_pct": -0.12, "carried_by": "-40 C"}},
              OTHER: {"bisected_v": [], "predicted_v": None, "reason": "left out of the stored fit"}}
    rows = inversion_report.missed_rows(missed)
    assert rows[2] == f"| {NAME} | 1.172 | 1.224 | off by 52.0 mV | 1.172 | +1.78 | -0.12 | -40 C |"
    assert rows[3] == f"| {OTHER} | none | none, left out of the fit | left out of the stored fit |  |  |  |  |"
