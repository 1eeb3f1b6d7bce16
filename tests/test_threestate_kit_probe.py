# ---------------------------------------------------------------------------
# test_threestate_kit_probe.py   Report of the three-state kit probe
# ---------------------------------------------------------------------------
import copy
import importlib.util
import json
from pathlib import Path

import pytest

from impact_scan import arcs, kit
from impact_scan.errors import ScanError

PROBE = Path(__file__).parents[1] / "probes" / "threestate_kit" / "threestate_kit.py"
spec = importlib.util.spec_from_file_location("threestate_kit", PROBE)
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)


def point(slew, load, own, kit_ps):
    return {"slew_ns": slew, "load_pf": load, "own_ps": own, "kit_ps": kit_ps}


# Errors of the written points: -50 %, +10 %, -20 %; of the variant: -5 %, +2 %, +30 %
WRITTEN = [point(0.0186, 0.0084, 50.0, 100.0), point(0.0186, 0.607, 220.0, 200.0),
           point(2.5074, 0.0084, 320.0, 400.0)]
VARIANT = [point(0.0186, 0.0084, 95.0, 100.0), point(0.0186, 0.607, 204.0, 200.0),
           point(2.5074, 0.0084, 520.0, 400.0)]
RESULTS = {
    "cell": "sg13g2_ebufn_2", "corner": "typ_1p20V_25C", "ngspice": "ngspice-45", "commit": "abc1234",
    "made": "2026-12-20 00:00 UTC",
    "kit_falls": {"slew_ns": 0.0186, "load_pf": 0.607, "combinational_delay_ps": 1314.3,
                  "combinational_transition_ps": 1669.5, "three_state_enable_delay_ps": 2175.3,
                  "three_state_enable_transition_ps": 1669.4},
    "tables": [
        {"arc": "enable", "edge": "fall", "variant": "written", "about": "Z crosses 50 %", "points": WRITTEN},
        {"arc": "enable", "edge": "fall", "variant": "crossing_20", "about": "Z crosses 20 %", "points": VARIANT},
    ],
}


def write(tmp_path, data) -> Path:
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def changed(edit) -> dict:
    data = copy.deepcopy(RESULTS)
    edit(data)
    return data


# ---------------------------------------------------------------------------
# Garbled results
# ---------------------------------------------------------------------------
def test_missing_results_fail_the_report(tmp_path):
    with pytest.raises(ScanError, match="IS-962 missing"):
        probe.write_report(tmp_path / "results.json", tmp_path / "report.md")


@pytest.mark.parametrize("edit, number", [
    (lambda data: data.update(tables=[]), 963),
    (lambda data: data.pop("commit"), 963),
    (lambda data: data["kit_falls"].update(combinational_delay_ps="slow"), 963),
    (lambda data: data["tables"][0].update(edge="sideways"), 963),
    (lambda data: data["tables"][1].update(points=[]), 964),
    (lambda data: data["tables"][0]["points"][1].update(own_ps="nan"), 964),
    (lambda data: data["tables"][0]["points"][1].update(own_ps=float("inf")), 964),
    (lambda data: data["tables"][0]["points"][2].pop("kit_ps"), 964),
    (lambda data: data["tables"][0]["points"][0].update(kit_ps=0.0), 964),
], ids=["no-tables", "no-commit", "kit-fall-text", "unknown-edge", "no-points", "text-value", "infinite-value",
        "missing-kit", "zero-kit"])
def test_garbled_results_fail_the_report(tmp_path, edit, number):
    report = tmp_path / "report.md"
    with pytest.raises(ScanError, match=f"IS-{number}"):
        probe.write_report(write(tmp_path, changed(edit)), report)
    assert not report.exists()


def test_results_that_are_not_json_fail_the_report(tmp_path):
    with pytest.raises(ScanError, match="IS-962 cannot read"):
        probe.write_report(write(tmp_path, '{"tables": ['), tmp_path / "report.md")


def test_variant_that_misses_a_point_of_the_written_definition_fails(tmp_path):
    data = changed(lambda data: data["tables"][1]["points"][2].update(slew_ns=0.3294))
    with pytest.raises(ScanError, match="IS-965 .*2.5074 ns, 0.0084 pF is not"):
        probe.write_report(write(tmp_path, data), tmp_path / "report.md")


def test_variant_with_a_point_more_than_the_written_definition_fails(tmp_path):
    data = changed(lambda data: data["tables"][1]["points"].append(point(0.3294, 0.0084, 1.0, 1.0)))
    with pytest.raises(ScanError, match="IS-965 .*holds 4 points"):
        probe.write_report(write(tmp_path, data), tmp_path / "report.md")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_medians_and_worst_against_a_hand_calculation():
    # written: |-50|, |10|, |-20| has median 20 and signed median -20; worst -50
    assert probe.summary(WRITTEN) == (pytest.approx(20.0), pytest.approx(-20.0), WRITTEN[0])
    # variant: |-5|, |2|, |30| has median 5 and signed median 2; worst +30
    assert probe.summary(VARIANT) == (pytest.approx(5.0), pytest.approx(2.0), VARIANT[2])


@pytest.mark.parametrize("points", [WRITTEN, WRITTEN[::-1]], ids=["worst-first", "worst-last"])
def test_worst_point_is_the_greatest_magnitude_in_either_order(points):
    assert probe.summary(points)[2] is WRITTEN[0]


def test_report_lists_each_variant_with_its_figures(tmp_path):
    report = probe.write_report(write(tmp_path, RESULTS), tmp_path / "report.md")
    text = report.read_text()
    assert "| enable | fall | written | Z crosses 50 % | 20.0 | -20.0 | -50.0 | 0.0186, 0.0084 |" in text
    assert "| enable | fall | crossing_20 | Z crosses 20 % | 5.0 | +2.0 | +30.0 | 2.5074, 0.0084 |" in text
    assert "| 2.5074 | 0.0084 | 400.0 | 320.0 | -20.0 | 520.0 | +30.0 |" in text
    assert "at commit abc1234" in text


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def test_variant_of_a_value_the_deck_does_not_take_is_an_error(typ):
    data = kit.read_kit(typ, [probe.CELL])
    cell_arcs = arcs.build_arcs(data)[probe.CELL]
    with pytest.raises(ScanError, match="IS-961 .*nokey"):
        probe.variant_deck(data, cell_arcs, typ, "disable", "fall", {"nokey": "1"}, [0.0186], [0.001])
    deck = probe.variant_deck(data, cell_arcs, typ, "disable", "fall", {"hold": "0"}, [0.0186], [0.001])
    assert "Vzz_hold   zz_out   0   {vdd*hold}" in deck.text and ".param hold    = 0\n" in deck.text
