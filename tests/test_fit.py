# ---------------------------------------------------------------------------
# test_fit.py   Delay fit, held-out playback and straight-line scaling
# ---------------------------------------------------------------------------
import json
import math

import numpy
import pytest

from impact_scan import fit, fit_report, pending, playback, sweep
from impact_scan.errors import ScanError

PLAN = sweep.study()
SUPPLIES = list(PLAN.supplies)
# a, ln b (t in s) and Vt of each fitted temperature, quadratic in between
TRUTH = {-40.0: (1.42, math.log(2.0e10), 0.41), 25.0: (1.35, math.log(2.4e10), 0.37),
         125.0: (1.21, math.log(2.1e10), 0.33)}


def true_parameters(temp):
    columns = [[1.0, t, t * t] for t in TRUTH]
    return [numpy.linalg.solve(columns, [TRUTH[t][index] for t in TRUTH]) @ [1.0, temp, temp * temp]
            for index in range(3)]


def true_delay(vdd, temp):
    return fit.form_delay(vdd, *true_parameters(temp))


def swept_arc(process="tt", scale=lambda vdd, temp: 1.0):
    return {"cell": "sg13g2_inv_1", "pin": "A", "edge": "fall", "process": process,
            "delay_s": {f"{temp:g}": [true_delay(vdd, temp) * scale(vdd, temp) for vdd in SUPPLIES]
                        for temp in PLAN.temperatures}}


GOOD, BENT = "sg13g2_inv_1/A/-/fall/tt", "sg13g2_inv_1/A/-/rise/tt"


def swept(**arcs):
    return {"supplies": SUPPLIES, "temperatures": list(PLAN.temperatures), "processes": ["tt"], "run": "test",
            "cells": ["sg13g2_inv_1"], "left_out": [], "arcs": arcs}


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def test_fit_recovers_the_parameters_of_its_own_form():
    supplies = list(PLAN.fit_supplies)
    for temp, (a, ln_b, vt) in TRUTH.items():
        found = fit.fit_supply(supplies, [fit.form_delay(vdd, a, ln_b, vt) for vdd in supplies], "truth")
        assert found["a"] == pytest.approx(a, rel=1e-6)
        assert found["ln_b"] == pytest.approx(ln_b, rel=1e-6)
        assert found["vt"] == pytest.approx(vt, rel=1e-6)


def test_exchanged_a_and_b_give_another_fit():
    supplies = list(PLAN.fit_supplies)
    a, ln_b, vt = TRUTH[25.0]
    first = fit.fit_supply(supplies, [fit.form_delay(vdd, a, ln_b, vt) for vdd in supplies], "truth")
    swapped = fit.fit_supply(supplies, [fit.form_delay(vdd, ln_b, a, vt) for vdd in supplies], "swapped")
    assert abs(swapped["a"] - first["a"]) > 1 and abs(swapped["ln_b"] - first["ln_b"]) > 1


def test_quadratic_passes_through_its_three_points_and_refuses_two():
    coefficients = fit.quadratic([-40.0, 25.0, 125.0], [1.42, 1.35, 1.21])
    assert [fit.at_temperature(coefficients, temp) for temp in (-40.0, 25.0, 125.0)] == \
        pytest.approx([1.42, 1.35, 1.21], rel=1e-12)
    with pytest.raises(ScanError, match="IS-1203"):
        fit.quadratic([25.0, 25.0, 125.0], [1.0, 1.0, 2.0])


@pytest.mark.parametrize("delays", [[1e-10, 2e-10, 3e-10], [1e-10, -2e-10, 3e-10, 4e-10],
                                    [1e-10, math.nan, 3e-10, 4e-10]])
def test_too_few_or_unphysical_delays_are_refused(delays):
    with pytest.raises(ScanError, match="IS-1201"):
        fit.fit_supply([0.6, 0.8, 1.0, 1.2][: len(delays)], delays, "arc")


# ---------------------------------------------------------------------------
# Domain
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, temp", [(0.595, 25.0), (1.505, 25.0), (1.0, -40.1), (1.0, 125.1)])
def test_model_refuses_a_point_just_past_its_domain(vdd, temp):
    entry = fit.fit_arc({temp: {vdd: true_delay(vdd, temp) for vdd in PLAN.fit_supplies} for temp in TRUTH},
                        list(PLAN.fit_supplies), "arc")
    model = fit.Model(entry, PLAN.domain, "arc")
    with pytest.raises(ScanError, match="IS-1206.*outside the fit's domain"):
        model.delay(vdd, temp)
    assert model.delay(0.60, -40.0) > model.delay(1.50, 125.0) > 0


def test_model_refuses_a_garbled_entry():
    with pytest.raises(ScanError, match="IS-1205"):
        fit.Model({"a": [1, 2, 3], "ln_b": [1, 2], "vt": [0, 0, 0]}, PLAN.domain, "arc")
    with pytest.raises(ScanError, match="IS-1205"):
        fit.Model({"a": [1, 2, 3], "vt": [0, 0, 0]}, PLAN.domain, "arc")


# ---------------------------------------------------------------------------
# Held-out points
# ---------------------------------------------------------------------------
def test_held_out_points_are_the_unfitted_supplies_and_temperatures():
    points = playback.held_out_points(PLAN)
    assert (1.08, 25.0) in points and (1.32, -40.0) in points and (0.65, 125.0) in points
    assert (0.70, 25.0) not in points and (1.50, -40.0) not in points
    assert (0.70, 0.0) in points and (1.50, 85.0) in points
    assert len(points) == 3 * (len(SUPPLIES) - len(PLAN.fit_supplies)) + 2 * len(SUPPLIES)


@pytest.mark.parametrize("pct, ps, missed", [(5.1, 2.1, True), (5.1, 1.9, False), (4.9, 2.1, False)])
def test_a_point_misses_only_past_both_bounds(pct, ps, missed):
    assert playback.misses(pct, ps, PLAN) is missed


MOVED = {(1.08, 0.0): (5.1, 2.1), (1.32, 85.0): (5.1, 1.9), (0.65, 25.0): (4.9, 2.1)}


class MovedModel:
    """Off its direct run by the wanted per cent and ps at the moved points,
    and on it elsewhere: with the direct run at ps / pct, a delay of
    direct (1 - pct) is off by exactly pct and ps."""

    def __init__(self, arc):
        self.arc = arc

    def delay(self, vdd, temp):
        if (vdd, temp) in MOVED:
            pct, ps = MOVED[(vdd, temp)]
            return ps * 1e-12 / (pct / 100) * (1 - pct / 100)
        return sweep.delays_at(self.arc, SUPPLIES, temp)[vdd]


def test_miss_count_with_points_just_past_each_bound():
    arc = swept_arc()
    for (vdd, temp), (pct, ps) in MOVED.items():
        arc["delay_s"][f"{temp:g}"][SUPPLIES.index(vdd)] = ps * 1e-12 / (pct / 100)
    result = playback.play_back(MovedModel(arc), arc, SUPPLIES, PLAN)
    assert [(point["vdd"], point["temp"]) for point in result["misses"]] == [(1.08, 0.0)]
    assert result["worst_pct"]["pct"] == pytest.approx(5.1) and result["worst_ps"]["ps"] == pytest.approx(2.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_is_picked_in_either_order(order):
    points = [{"pct": 3.0, "ps": 9.0, "vdd": 0.65}, {"pct": 4.0, "ps": 1.0, "vdd": 1.45}]
    points = [points[index] for index in order]
    assert playback.greatest(points, "pct")["vdd"] == 1.45
    assert playback.greatest(points, "ps")["vdd"] == 0.65


def test_an_arc_whose_held_out_points_miss_is_left_out_before_storing():
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    kept, missed = playback.fit_all(swept(**{GOOD: swept_arc(), BENT: bent}), PLAN)
    assert list(kept) == [GOOD] and list(missed) == [BENT]
    assert all(point["temp"] == 85.0 for point in missed[BENT]["held_out"]["misses"])


# ---------------------------------------------------------------------------
# Stored fit and figures
# ---------------------------------------------------------------------------
def stored_case(tmp_path, arcs):
    data = swept(**arcs)
    sweep_file = tmp_path / "sweep.json"
    sweep_file.write_text(json.dumps(data))
    kept, missed = playback.fit_all(data, PLAN)
    path = playback.write_fit(tmp_path / "fit.json", kept, sweep_file, data, PLAN)
    return data, sweep_file, path, missed


def rows(*keys):
    return [pending.Row(key, "held out 30 % at 0.6 V and 85 C", number) for number, key in enumerate(keys, 1)]


def test_figures_of_the_stored_fit_pass_with_the_missed_arc_listed(tmp_path):
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc(), BENT: bent})
    # a row of a cell that this sweep did not run belongs to another cell set
    found = playback.figures(path, sweep_file, data, PLAN,
                             rows(f"study:fit:{BENT}", "study:fit:sg13g2_nor3_2/A/-/rise/tt"))
    assert found["held_out_misses"] == 0 and found["arcs"] == 1
    assert found["held_out_worst_pct"] < 1e-4


@pytest.mark.parametrize("keys, says", [((), f"{BENT} is neither"),
                                        ((f"study:fit:{BENT}", f"study:fit:{GOOD}"), f"{GOOD} is both"),
                                        ((f"study:fit:{BENT}", "study:fit:sg13g2_inv_1/A/-/rise/ss"),
                                         "rise/ss is in the stored fit or listed")])
def test_figures_fail_unless_stored_and_listed_arcs_make_up_the_swept_ones(tmp_path, keys, says):
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc(), BENT: bent})
    with pytest.raises(ScanError, match=f"IS-1222(.|\\n)*{says}"):
        playback.figures(path, sweep_file, data, PLAN, rows(*keys))


def test_exchanged_a_and_b_in_the_stored_file_show_as_misses(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    stored = json.loads(path.read_text())
    entry = stored["arcs"][GOOD]
    entry["a"], entry["ln_b"] = entry["ln_b"], entry["a"]
    path.write_text(json.dumps(stored))
    found = playback.figures(path, sweep_file, data, PLAN, [])
    assert found["held_out_misses"] == found["held_out_points"] > 0


def test_fit_of_another_sweep_is_refused(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    sweep_file.write_text(sweep_file.read_text() + " ")
    with pytest.raises(ScanError, match="IS-1221"):
        playback.figures(path, sweep_file, data, PLAN, [])


def test_held_out_value_against_a_hand_calculation_from_the_stored_coefficients(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    entry = json.loads(path.read_text())["arcs"][GOOD]
    temp, vdd = 85.0, 1.08
    a, ln_b, vt = (entry[name][0] + entry[name][1] * temp + entry[name][2] * temp ** 2 for name in ("a", "ln_b", "vt"))
    by_hand = vdd / (math.exp(ln_b) * (vdd - vt) ** a)
    model = playback.read_fit(path)["models"][GOOD]
    assert model.delay(vdd, temp) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(true_delay(vdd, temp), rel=1e-6)


# ---------------------------------------------------------------------------
# Sweep file
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["", "{", json.dumps({"supplies": [1.0], "temperatures": [25]}),
                                  json.dumps({"supplies": [1.0, 0.9], "temperatures": [25], "arcs": {
                                      "x": {"cell": "c", "pin": "A", "edge": "rise", "process": "tt",
                                            "delay_s": {"25": [1e-10]}}}}),
                                  json.dumps({"supplies": [1.0], "temperatures": [25], "arcs": {
                                      "x": {"cell": "c", "pin": "A", "edge": "rise", "process": "tt",
                                            "delay_s": {"25": [-1e-10]}}}}),
                                  json.dumps({"supplies": [1.0], "temperatures": [25], "arcs": {}})])
def test_garbled_or_truncated_sweep_file_is_an_error(tmp_path, text):
    path = tmp_path / "sweep.json"
    path.write_text(text)
    with pytest.raises(ScanError, match="IS-121[34]"):
        sweep.read(path)


def test_missing_sweep_file_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-1213"):
        sweep.read(tmp_path / "sweep.json")


def test_a_fit_without_a_fitted_supply_is_an_error():
    arc = swept_arc()
    delays = {temp: sweep.delays_at(arc, SUPPLIES, temp) for temp in PLAN.fit_temperatures}
    del delays[25.0][0.70]
    with pytest.raises(ScanError, match="IS-1204.*0.7"):
        fit.fit_arc(delays, list(PLAN.fit_supplies), "arc")


# ---------------------------------------------------------------------------
# Straight-line scaling
# ---------------------------------------------------------------------------
def test_straight_line_between_two_supplies_by_hand():
    # 100 ps at 1.2 V and 70 ps at 1.5 V: 0.9 V lies 0.3 V below, at 130 ps
    assert playback.linear_delay((1.2, 100e-12), (1.5, 70e-12), 0.9) == pytest.approx(130e-12)
    arc = swept_arc()
    rows_found = playback.linear_scaling(arc, SUPPLIES, None)
    direct = sweep.delays_at(arc, SUPPLIES, 25.0)
    line = direct[1.2] + (direct[1.5] - direct[1.2]) * (0.9 - 1.2) / 0.3
    assert rows_found[0]["linear_pct"] == pytest.approx((line - direct[0.9]) / direct[0.9] * 100)
    ss = playback.linear_scaling(swept_arc("ss"), SUPPLIES, None)
    assert ss[1]["vdd"] == 1.08 and ss[1]["linear_pct"] == pytest.approx(0.0, abs=1e-9)


def test_report_gives_the_held_out_error_of_a_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_report, "project_commit", lambda: "abc1234")
    bent = swept_arc(scale=lambda vdd, temp: 1.03 if (vdd, temp) == (0.75, 85.0) else 1.0)
    data, sweep_file, path, missed = stored_case(tmp_path, {GOOD: bent})
    stored = playback.read_fit(path)
    entry = json.loads(path.read_text())["arcs"][GOOD]
    a, ln_b, vt = (entry[name][0] + entry[name][1] * 85.0 + entry[name][2] * 85.0 ** 2 for name in ("a", "ln_b", "vt"))
    direct = true_delay(0.75, 85.0) * 1.03
    by_hand = abs(0.75 / (math.exp(ln_b) * (0.75 - vt) ** a) - direct) / direct * 100
    results = {GOOD: playback.play_back(stored["models"][GOOD], data["arcs"][GOOD], SUPPLIES, PLAN)}
    text = fit_report.report_text({**data, "arcs": data["arcs"]}, stored, results, missed, PLAN, "test", [])
    row = next(line for line in text.splitlines() if line.startswith(f"| {GOOD} | 75 |"))
    assert row.split("|")[3].strip() == f"{by_hand:.2f}" and "0.75 V, 85 C" in row
    assert 2.5 < by_hand < 3.5


@pytest.mark.parametrize("text", ["", "{", json.dumps({"arcs": {GOOD: {"a": [1, 2, 3]}}, "domain": PLAN.domain,
                                                        "sweep": {"sha256": "x"}}),
                                  json.dumps({"arcs": {}, "domain": PLAN.domain})])
def test_garbled_or_truncated_fit_file_is_an_error(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ScanError, match="IS-12(05|20)"):
        playback.read_fit(path)


def test_missing_fit_file_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-1220"):
        playback.read_fit(tmp_path / "fit.json")
