# ---------------------------------------------------------------------------
# test_fit.py   Delay fit, held-out playback and straight-line scaling
# ---------------------------------------------------------------------------
import dataclasses
import json
import math

import numpy
import pytest

from impact_scan import fit, fit_report, pending, playback, stage_fit, sweep
from impact_scan.errors import ScanError

PLAN = sweep.study()
SUPPLIES = list(PLAN.supplies)
M = {"tt": 2.8, "ss": 2.6}
# a, ln b (t in s) and Vt of each fitted temperature, chapter's form
TRUTH = {-40.0: (1.42, math.log(2.0e10), 0.41), 25.0: (1.35, math.log(2.4e10), 0.37),
         125.0: (1.21, math.log(2.1e10), 0.33)}
# the same in the stored form, one stage, ln t quadratic in temperature between
STORED_TRUTH = {"terms": 1, "fits": {f"{temp:g}": {"a": a, "ln_b": [ln_b], "vt": [vt]}
                                     for temp, (a, ln_b, vt) in TRUTH.items()}}


def true_parameters(temp):
    columns = [[1.0, t, t * t] for t in TRUTH]
    return [numpy.linalg.solve(columns, [TRUTH[t][index] for t in TRUTH]) @ [1.0, temp, temp * temp]
            for index in range(3)]


def chapter_delay(vdd, temp):
    return fit.form_delay(vdd, *true_parameters(temp))


def true_delay(vdd, temp, process="tt"):
    return stage_fit.Model(STORED_TRUTH, PLAN.domain, M[process], "truth").delay(vdd, temp)


def swept_arc(process="tt", scale=lambda vdd, temp: 1.0, edge="fall"):
    return {"cell": "sg13g2_inv_1", "pin": "A", "side": {}, "edge": edge, "process": process,
            "delay_s": {f"{temp:g}": [true_delay(vdd, temp, process) * scale(vdd, temp) for vdd in SUPPLIES]
                        for temp in PLAN.temperatures}}


GOOD, BENT = "sg13g2_inv_1/A/-/fall/tt", "sg13g2_inv_1/A/-/rise/tt"


def swept(**arcs):
    return {"supplies": SUPPLIES, "temperatures": list(PLAN.temperatures),
            "processes": sorted({arc["process"] for arc in arcs.values()}), "run": "test",
            "cells": ["sg13g2_inv_1"], "left_out": [], "arcs": arcs}


def counts(data):
    return {name: 1 for name in data["arcs"]}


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
def test_chapter_model_refuses_a_point_just_past_its_domain(vdd, temp):
    entry = fit.fit_arc({temp: {vdd: chapter_delay(vdd, temp) for vdd in PLAN.fit_supplies} for temp in TRUTH},
                        list(PLAN.fit_supplies), "arc")
    model = fit.Model(entry, PLAN.domain, "arc")
    with pytest.raises(ScanError, match="IS-1206.*outside the fit's domain"):
        model.delay(vdd, temp)
    assert model.delay(0.60, -40.0) > model.delay(1.50, 125.0) > 0


def test_chapter_model_refuses_a_garbled_entry():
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


def fit_all(data):
    return playback.fit_all(data, PLAN, counts(data), M)


def test_an_arc_whose_held_out_points_miss_is_left_out_before_storing():
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    kept, missed = fit_all(swept(**{GOOD: swept_arc(), BENT: bent}))
    assert list(kept) == [GOOD] and list(missed) == [BENT]
    assert all(point["temp"] == 85.0 for point in missed[BENT]["held_out"]["misses"])


def test_the_chapters_form_decides_nothing_that_is_stored():
    # a stage whose Vt lies just under the lowest supply at -40 C: its own
    # form is stored, while the chapter's form misses near threshold
    near = {"terms": 1, "fits": {"-40": {"a": 1.4, "ln_b": [23.7], "vt": [0.57]},
                                 "25": {"a": 1.35, "ln_b": [23.8], "vt": [0.50]},
                                 "125": {"a": 1.25, "ln_b": [23.8], "vt": [0.42]}}}
    model = stage_fit.Model(near, PLAN.domain, M["tt"], "near")
    arc = {**swept_arc(), "delay_s": {f"{temp:g}": [model.delay(vdd, temp) for vdd in SUPPLIES]
                                      for temp in PLAN.temperatures}}
    kept, missed = fit_all(swept(**{GOOD: arc}))
    assert list(kept) == [GOOD] and not missed
    assert kept[GOOD]["held_out"]["worst_pct"]["pct"] < 1e-3
    assert kept[GOOD]["chapter"]["held_out"]["misses"]


def test_a_ci_arcs_stored_fit_equals_that_of_a_larger_set():
    other = dict(swept_arc("ss"), edge="rise")
    alone, _ = fit_all(swept(**{GOOD: swept_arc()}))
    larger, _ = fit_all(swept(**{"sg13g2_inv_1/A/-/rise/ss": other, GOOD: swept_arc(),
                                 BENT: swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)}))
    assert playback.stored_entry(alone[GOOD]) == playback.stored_entry(larger[GOOD])


# ---------------------------------------------------------------------------
# m
# ---------------------------------------------------------------------------
SMALL_SEARCH = dataclasses.replace(PLAN, m_search=(2.4, 0.2, 3))


def test_m_of_least_fitted_point_residual_is_the_one_the_delays_were_made_with():
    data = swept(**{GOOD: swept_arc("ss"), BENT: swept_arc("ss", edge="rise")})
    chosen = playback.choose_m(data, counts(data), SMALL_SEARCH, workers=1)
    assert chosen["ss"]["m"] == 2.6 and chosen["ss"]["points"] == 2 * 30
    assert chosen["ss"]["rms_pct"]["2.6"] < 1e-4 < min(chosen["ss"]["rms_pct"]["2.4"], chosen["ss"]["rms_pct"]["2.8"])


def test_m_does_not_change_when_a_held_out_delay_changes():
    data = swept(**{GOOD: swept_arc("ss")})
    before = playback.choose_m(data, counts(data), SMALL_SEARCH, workers=1)
    data["arcs"][GOOD]["delay_s"]["0"][SUPPLIES.index(0.65)] *= 1.4
    data["arcs"][GOOD]["delay_s"]["-40"][SUPPLIES.index(0.75)] *= 0.6
    after = playback.choose_m(data, counts(data), SMALL_SEARCH, workers=1)
    assert after == before


def test_m_file_round_trip_and_a_missing_process_is_an_error(tmp_path):
    data = swept(**{GOOD: swept_arc("ss")})
    chosen = playback.choose_m(data, counts(data), SMALL_SEARCH, workers=1)
    path = playback.write_m(tmp_path / "fit_m.toml", chosen, data, SMALL_SEARCH, "test")
    assert playback.read_m(path, ["ss"]) == {"ss": 2.6}
    # a rerun of the same decks writes the same file, whatever its run time
    again = playback.write_m(tmp_path / "again.toml", chosen, {**data, "run": "later"}, SMALL_SEARCH, "test")
    assert again.read_text() == path.read_text()
    with pytest.raises(ScanError, match="IS-1224.*tt"):
        playback.read_m(path, ["ss", "tt"])


@pytest.mark.parametrize("text", ["", "[m]\ntt = 0\n", "[m]\ntt = \"3\"\n", "[m\ntt = 3\n"])
def test_a_garbled_m_file_is_an_error(tmp_path, text):
    path = tmp_path / "fit_m.toml"
    path.write_text(text)
    with pytest.raises(ScanError, match="IS-1224"):
        playback.read_m(path, ["tt"])


def test_a_missing_m_file_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-1224.*make fit-report"):
        playback.read_m(tmp_path / "fit_m.toml", ["tt"])


def test_the_committed_m_file_holds_both_processes():
    found = playback.read_m(playback.M_FILE, list(PLAN.processes))
    assert set(found) == {"tt", "ss"} and all(1.0 < value < 5.0 for value in found.values())


# ---------------------------------------------------------------------------
# Stored fit and figures
# ---------------------------------------------------------------------------
def stored_case(tmp_path, arcs):
    data = swept(**arcs)
    sweep_file = tmp_path / "sweep.json"
    sweep_file.write_text(json.dumps(data))
    kept, missed = fit_all(data)
    path = playback.write_fit(tmp_path / "fit.json", kept, missed, sweep_file, data, PLAN, M)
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
    assert found["held_out_worst_pct"] < 1e-3


@pytest.mark.parametrize("keys, says", [((), f"{BENT} is neither"),
                                        ((f"study:fit:{BENT}", f"study:fit:{GOOD}"), f"{GOOD} is both"),
                                        ((f"study:fit:{BENT}", "study:fit:sg13g2_inv_1/A/-/rise/ss"),
                                         "rise/ss is in the stored fit or listed")])
def test_figures_fail_unless_stored_and_listed_arcs_make_up_the_swept_ones(tmp_path, keys, says):
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc(), BENT: bent})
    with pytest.raises(ScanError, match=f"IS-1222(.|\\n)*{says}"):
        playback.figures(path, sweep_file, data, PLAN, rows(*keys))


def test_a_figure_over_no_stored_arc_fails_its_row(tmp_path):
    bent = swept_arc(scale=lambda vdd, temp: 1.3 if temp == 85.0 else 1.0)
    data, sweep_file, path, _ = stored_case(tmp_path, {BENT: bent})
    with pytest.raises(ScanError, match="IS-1223"):
        playback.figures(path, sweep_file, data, PLAN, rows(f"study:fit:{BENT}"))


def test_exchanged_a_and_b_of_the_first_term_in_the_stored_file_show_as_misses(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    stored = json.loads(path.read_text())
    for fits in stored["arcs"][GOOD]["fits"].values():
        fits["a"], fits["ln_b"][0] = fits["ln_b"][0], fits["a"]
    path.write_text(json.dumps(stored))
    found = playback.figures(path, sweep_file, data, PLAN, [])
    assert found["held_out_misses"] == found["held_out_points"] > 0


def test_fit_of_another_sweep_is_refused(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    sweep_file.write_text(sweep_file.read_text() + " ")
    with pytest.raises(ScanError, match="IS-1221"):
        playback.figures(path, sweep_file, data, PLAN, [])


def by_hand(fits: dict, m: float, vdd: float, temp: float) -> float:
    """The stored form at one held-out point from the file's numbers alone."""
    temps = [-40.0, 25.0, 125.0]
    logs = []
    for fitted in temps:
        values = fits[f"{fitted:g}"]
        scale = m * 8.617333262e-5 * (fitted + 273.15)
        total = 0.0
        for ln_b, vt in zip(values["ln_b"], values["vt"]):
            overdrive = scale * math.log(1 + math.exp((vdd - vt) / scale))
            total += vdd / (math.exp(ln_b) * overdrive ** values["a"])
        logs.append(math.log(total))
    weights = [(temp - 25) * (temp - 125) / ((-40 - 25) * (-40 - 125)),
               (temp + 40) * (temp - 125) / ((25 + 40) * (25 - 125)),
               (temp + 40) * (temp - 25) / ((125 + 40) * (125 - 25))]
    return math.exp(sum(weight * value for weight, value in zip(weights, logs)))


def test_held_out_value_against_a_hand_calculation_from_the_stored_coefficients(tmp_path):
    data, sweep_file, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    stored = json.loads(path.read_text())
    fits, m = stored["arcs"][GOOD]["fits"], stored["m"]["tt"]
    temp, vdd = 85.0, 1.08
    model = playback.read_fit(path)["models"][GOOD]
    assert model.delay(vdd, temp) == pytest.approx(by_hand(fits, m, vdd, temp), rel=1e-12)
    assert by_hand(fits, m, vdd, temp) == pytest.approx(true_delay(vdd, temp), rel=1e-6)
    for values in fits.values():
        values["a"], values["ln_b"][0] = values["ln_b"][0], values["a"]
    assert abs(math.log(by_hand(fits, m, vdd, temp) / true_delay(vdd, temp))) > math.log(2)


def test_two_term_value_against_a_hand_calculation(tmp_path):
    two = {"terms": 2, "fits": {f"{temp:g}": {"a": a, "ln_b": [ln_b, ln_b + 1.2], "vt": [vt, vt + 0.1]}
                                for temp, (a, ln_b, vt) in TRUTH.items()}}
    model = stage_fit.Model(two, PLAN.domain, 2.7, "two")
    assert model.delay(0.75, 0.0) == pytest.approx(by_hand(two["fits"], 2.7, 0.75, 0.0), rel=1e-12)


@pytest.mark.parametrize("change", ["terms", "m", "m of the process", "process"])
def test_a_fit_file_without_its_term_count_or_m_is_an_error(tmp_path, change):
    _, _, path, _ = stored_case(tmp_path, {GOOD: swept_arc()})
    stored = json.loads(path.read_text())
    if change == "terms":
        del stored["arcs"][GOOD]["terms"]
    elif change == "m":
        del stored["m"]
    elif change == "m of the process":
        stored["m"] = {"ss": 2.6}
    else:
        del stored["arcs"][GOOD]["process"]
    path.write_text(json.dumps(stored))
    with pytest.raises(ScanError, match="IS-12(05|20)"):
        playback.read_fit(path)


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


def test_a_chapter_fit_without_a_fitted_supply_is_an_error():
    delays = {temp: {vdd: chapter_delay(vdd, temp) for vdd in PLAN.fit_supplies} for temp in PLAN.fit_temperatures}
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


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report_case(tmp_path, arcs):
    data, sweep_file, path, missed = stored_case(tmp_path, arcs)
    chosen = playback.choose_m(data, counts(data), dataclasses.replace(PLAN, m_search=(2.6, 0.2, 3)), workers=1)
    m_file = playback.write_m(tmp_path / "fit_m.toml", chosen, data, PLAN, "test")
    stored = playback.read_fit(path)
    results = {name: missed[name]["held_out"] if name in missed else
               playback.play_back(stored["models"][name], data["arcs"][name], SUPPLIES, PLAN) for name in data["arcs"]}
    models = playback.chapter_models(stored, PLAN)
    chapter = {name: playback.play_back(models[name], data["arcs"][name], SUPPLIES, PLAN) for name in data["arcs"]}
    text = fit_report.report_text(data, stored, results, missed, chapter, PLAN, "test", [], m_file, "abc1234")
    return data, stored, text


def test_report_gives_the_held_out_error_of_a_hand_calculation(tmp_path):
    bent = swept_arc(scale=lambda vdd, temp: 1.03 if (vdd, temp) == (0.75, 85.0) else 1.0)
    data, stored, text = report_case(tmp_path, {GOOD: bent})
    fits = json.loads((tmp_path / "fit.json").read_text())["arcs"][GOOD]["fits"]
    direct = true_delay(0.75, 85.0) * 1.03
    expected = abs(by_hand(fits, M["tt"], 0.75, 85.0) - direct) / direct * 100
    row = next(line for line in text.splitlines() if line.startswith(f"| {GOOD} | 1 | 1 |"))
    assert row.split("|")[4].strip() == f"{expected:.2f}" and "0.75 V, 85 C" in row
    assert 2.5 < expected < 3.5


def test_report_gives_the_chapters_form_error_beside_the_stored_one(tmp_path):
    data, stored, text = report_case(tmp_path, {GOOD: swept_arc()})
    model = playback.chapter_models(stored, PLAN)[GOOD]
    worst = max(abs(model.delay(vdd, temp) / true_delay(vdd, temp) - 1) * 100
                for vdd, temp in playback.held_out_points(PLAN))
    row = next(line for line in text.splitlines() if line.startswith(f"| {GOOD} | 1 | 1 |"))
    assert row.split("|")[-2].strip() == f"{worst:.2f}"
    assert "| m | tt 2.8 " in text and "| arcs of one term | 1 |" in text


@pytest.mark.parametrize("text", ["", "{", json.dumps({"arcs": {GOOD: {"terms": 1}}, "domain": PLAN.domain,
                                                        "m": {"tt": 2.8}, "sweep": {"sha256": "x"}}),
                                  json.dumps({"arcs": {}, "domain": PLAN.domain})])
def test_garbled_or_truncated_fit_file_is_an_error(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ScanError, match="IS-12(05|20)"):
        playback.read_fit(path)


def test_missing_fit_file_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-1220"):
        playback.read_fit(tmp_path / "fit.json")


def test_two_term_arcs_with_a_vt_below_zero_or_at_the_highest_supply_are_counted():
    def model(vt_pair, terms=2):
        fits = {temp: {"a": 1.5, "ln_b": [23.0, 24.0][:terms], "vt": list(vt_pair)[:terms]}
                for temp in ("-40", "25", "125")}
        return stage_fit.Model({"terms": terms, "fits": fits}, PLAN.domain, 2.7, "arc")
    models = {"one": model((-0.2, 0.4), terms=1), "below": model((-0.3, 0.4)), "top": model((0.3, 1.5)),
              "inside": model((0.2, 0.45))}
    assert fit_report.two_term_bounds(models) == (3, 1, 1)
