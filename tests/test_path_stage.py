# ---------------------------------------------------------------------------
# test_path_stage.py   Path errors, definition ranking and the report
# ---------------------------------------------------------------------------
import pytest

from impact_scan import path_report, path_stage
from impact_scan.errors import ScanError
from impact_scan.paths import VectorClass

LABELS = ("window", "ramp", "switch", "matched", "kit")


def stage(instance, delay_ps):
    return {"instance": instance, "cell": "sg13g2_inv_1", "input_pin": "A", "output_pin": "Y",
            "input_edge": "rise", "output_edge": "fall", "delay_ps": delay_ps}


def timed_path(delays):
    return {"start": "a", "end": "y", "arrival_ps": sum(delays),
            "stages": [stage(f"u{index}", delay) for index, delay in enumerate(delays)]}


def design(libraries, transistor_stages=(40.0, 60.0)):
    """One design whose transistor-level path is 100 ps on both start edges."""
    transistor = {"path": sum(transistor_stages), "stages": list(transistor_stages), "vector": {"b": 1}}
    return {"set": "full", "design": "hand.v", "top": "hand", "cells": {"sg13g2_inv_1": 2}, "start": "a", "end": "y",
            "worst": timed_path([40.0, 60.0]), "classes": 1, "vectors": 1, "reconvergent": 0, "masking": 0,
            "simulated": {"rise": 1, "fall": 1},
            "transistor": {edge: {"slowest": transistor, "runs": [], "moving": []} for edge in path_stage.EDGES},
            "libraries": {label: {f"{mode}_{edge}": timed_path(delays) for mode in ("default", "case")
                                  for edge in path_stage.EDGES} for label, delays in libraries.items()}}


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------
def test_path_error_against_a_hand_calculation():
    assert path_stage.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert path_stage.error_pct(95.0, 100.0) == pytest.approx(-5.0)


def test_transistor_path_that_is_not_positive_fails():
    with pytest.raises(ScanError, match="IS-1072"):
        path_stage.error_pct(10.0, 0.0)


def test_stage_counts_that_differ_fail():
    with pytest.raises(ScanError, match="IS-1073 OpenSTA's path has 1 stages"):
        path_stage.stage_errors(timed_path([100.0]), {"stages": [40.0, 60.0]})


@pytest.mark.parametrize("delay, missed", [(42.0, False), (42.01, True), (38.0, False), (37.99, True)])
def test_stage_just_past_five_percent_is_named(delay, missed):
    rows = path_stage.figures(design({label: [delay, 60.0] for label in LABELS}))
    assert all(bool(row["misses"]) == missed for row in rows)
    assert all([item["instance"] for item in row["misses"]] == (["u0"] if missed else []) for row in rows)


def test_each_library_and_mode_gives_its_own_row():
    libraries = {"window": [44.0, 66.0], "ramp": [40.0, 60.0], "switch": [42.0, 62.0], "matched": [38.0, 57.0],
                 "kit": [41.0, 60.0]}
    rows = path_stage.figures(design(libraries))
    assert len(rows) == 2 * 2 * len(LABELS)
    errors = {row["library"]: row["error_pct"] for row in rows if (row["edge"], row["mode"]) == ("fall", "case")}
    assert errors == {"window": pytest.approx(10.0), "ramp": pytest.approx(0.0), "switch": pytest.approx(4.0),
                      "matched": pytest.approx(-5.0), "kit": pytest.approx(1.0)}


# ---------------------------------------------------------------------------
# Ranking of the capacitance definitions
# ---------------------------------------------------------------------------
def rows_of(errors):
    return [{"library": label, "mode": "case", "error_pct": error} for label, values in errors.items()
            for error in values]


@pytest.mark.parametrize("order", [1, -1])
def test_least_greatest_error_ranks_first_in_both_orders(order):
    errors = {"window": [1.0, -9.0], "ramp": [-6.0, 2.0], "switch": [7.0, 0.0], "matched": [6.5, 0.0]}
    ranked = path_stage.ranking(rows_of(dict(list(errors.items())[::order])))
    assert [entry["definition"] for entry in ranked] == ["ramp", "matched", "switch", "window"]
    assert ranked[0]["worst_pct"] == pytest.approx(6.0)
    assert ranked[3]["worst_pct"] == pytest.approx(9.0)


def test_equal_greatest_errors_rank_by_the_mean():
    errors = {"window": [5.0, 5.0], "ramp": [5.0, 1.0], "switch": [5.0, -2.0], "matched": [-5.0, 3.0]}
    ranked = path_stage.ranking(rows_of(errors))
    assert [entry["definition"] for entry in ranked] == ["ramp", "switch", "matched", "window"]


def test_default_group_errors_do_not_rank():
    rows = rows_of({"window": [1.0], "ramp": [2.0], "switch": [2.5], "matched": [3.0]})
    rows.append({"library": "window", "mode": "default", "error_pct": 50.0})
    assert path_stage.ranking(rows)[0]["definition"] == "window"


@pytest.mark.parametrize("refused, expected", [({}, "ramp"), ({"ramp": "x"}, "switch"),
                                               ({"ramp": "x", "switch": "y"}, "window")])
def test_best_definition_that_signoff_did_not_refuse_is_accepted(refused, expected):
    ranked = path_stage.ranking(rows_of({"window": [3.0], "ramp": [1.0], "switch": [2.0], "matched": [4.0]}))
    assert path_stage.accepted(ranked, refused)["definition"] == expected


def test_every_definition_refused_or_an_unknown_one_fails():
    ranked = path_stage.ranking(rows_of({"window": [3.0], "ramp": [1.0], "switch": [2.0], "matched": [4.0]}))
    with pytest.raises(ScanError, match="IS-1075 signoff's capacitance check refused every"):
        path_stage.accepted(ranked, dict.fromkeys(("window", "ramp", "switch", "matched"), "x"))
    with pytest.raises(ScanError, match="IS-1075 refused capacitance definitions \\['average'\\]"):
        path_stage.accepted(ranked, {"average": "x"})


def test_definition_without_a_timed_path_fails():
    with pytest.raises(ScanError, match="IS-1074 no path was timed with the matched capacitance"):
        path_stage.ranking(rows_of({"window": [1.0], "ramp": [2.0], "switch": [2.5]}))


# ---------------------------------------------------------------------------
# Written definition and moving side pins
# ---------------------------------------------------------------------------
def test_written_library_names_the_one_copy_it_equals(tmp_path):
    copies = {}
    for label in ("window", "ramp", "switch", "matched"):
        copies[label] = tmp_path / f"{label}.lib"
        copies[label].write_text(f"library ({label}) {{ }}\n")
    written = tmp_path / "written.lib"
    written.write_text("library (ramp) { }\n")
    assert path_stage.written_definition(written, copies) == "ramp"
    written.write_text("library (other) { }\n")
    with pytest.raises(ScanError, match="IS-1071.*equals 0 of"):
        path_stage.written_definition(written, copies)


def test_moving_side_pins_are_named():
    item = VectorClass({"b": 0}, (("u1", (("B", 1),)), ("u2", (("A1", 0), ("A2", (0, 1))))), 1, {})
    assert path_stage.moving_pins(item) == ["u2/A2"]


def test_report_names_the_run_the_best_definition_and_a_stage_past_the_limit():
    libraries = {"window": [44.0, 66.0], "ramp": [40.0, 60.0], "switch": [42.0, 62.0], "matched": [38.0, 57.0],
                 "kit": [41.0, 60.0]}
    hand = design(libraries)
    hand["sdf"] = {"instance": "_25_", "arc": "A-Y", "edge": "rise", "sdf_ps": 76.166, "sta_ps": 76.166}
    rows = path_stage.figures(hand)
    ranked = path_stage.ranking(rows)
    refused = {"ramp": "sg13g2_inv_1 A fall"}
    stage_data = {"corner": "typ_1p20V_25C", "sets": ["full"], "libraries": {"full": "build/full/x.lib"},
                  "definition": "window",
                  "designs": [hand], "rows": rows, "ranking": ranked, "refused": refused,
                  "accepted": path_stage.accepted(ranked, refused)["definition"], "kit": True}
    pins = [{"cell": "sg13g2_inv_1", "pin": "A", **{label: (3.0, 2.9) for label in LABELS}}]
    text = path_report.report_text(stage_data, pins, "impact-scan path --corner typ_1p20V_25C")
    assert ("On this run the best definition is ramp, and the best that signoff's check accepts is switch, which "
            "is not the written one (window).") in text
    assert "| sg13g2_inv_1 A fall |" in text
    assert ("| hand.v | full | fall | 100.0 | +10.0 % | +10.0 % | +0.0 % | +0.0 % | +4.0 % | +4.0 % | -5.0 % | -5.0 % "
            "| +1.0 % | +1.0 % |") in text
    assert "44.0 (+10.0 %)*" in text and "40.0 (+0.0 %) |" in text
    assert "| hand.v | full | _25_ | A-Y | rise | 76.166 | 76.166 |" in text


def test_report_without_the_kit_library_leaves_its_columns_out():
    libraries = {"window": [44.0, 66.0], "ramp": [40.0, 60.0], "switch": [42.0, 62.0], "matched": [38.0, 57.0]}
    hand = design(libraries)
    hand["sdf"] = {"instance": "_25_", "arc": "A-Y", "edge": "rise", "sdf_ps": 76.166, "sta_ps": 76.166}
    rows = path_stage.figures(hand)
    ranked = path_stage.ranking(rows)
    stage_data = {"corner": "low_power_cold", "sets": ["sample"], "libraries": {"sample": "build/lib/x.lib"},
                  "definition": "switch", "designs": [hand], "rows": rows, "ranking": ranked, "refused": {},
                  "accepted": "switch", "kit": False}
    text = path_report.report_text(stage_data, [], "impact-scan path --corner low_power_cold")
    assert "kit default" not in text and "The kit ships no library at this corner" in text
