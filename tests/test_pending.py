# ---------------------------------------------------------------------------
# test_pending.py   Guard on the pending list
# ---------------------------------------------------------------------------
import pytest

from impact_scan import pending
from impact_scan.errors import ScanError

BUILT = {"typ_1p20V_25C"}
SHIPPED = {"typ_1p20V_25C", "typ_1p50V_25C"}


def rows(text, tmp_path):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read_rows(path)


def found(text, tmp_path):
    return pending.violations(rows(text, tmp_path), "impact_scan", BUILT, SHIPPED)


def test_unbuilt_corner_and_cell_rows_may_stand(tmp_path):
    assert found("impact_scan:liberty:typ_1p50V_25C/present  not built yet\n"
                 "impact_scan:liberty:sg13g2_nand2_1/typ_1p20V_25C/present  not built yet\n"
                 "study:path:timed-path  not built yet\n", tmp_path) == []


@pytest.mark.parametrize("key", [
    "impact_scan:reference:typ_1p20V_25C",
    "impact_scan:arcs:sg13g2_a21oi_1/typ_1p20V_25C/delay/B1-Y/rise/between",
    "impact_scan:arcs",
    "impact_scan:arcs:*",
    "impact_*:reference:*",
    "impact_scan:spec:timed_path",
    "impact_scan:spec:fit_held_out",
    "impact_scan:spec:inversion_supply",
])
def test_accuracy_gate_rows_are_refused(key, tmp_path):
    assert len(found(f"{key}  27 % over\n", tmp_path)) == 1


ROW_BENCHES = {"fit_held_out": "fit", "inversion_supply": "inversion", "timed_path": "path", "worst_corner": "corners"}


def spec_found(text, tmp_path, benches):
    return pending.violations(rows(text, tmp_path), "impact_scan", BUILT, SHIPPED, {}, benches, ROW_BENCHES)


def test_gate_spec_row_stands_as_not_built_while_no_bench_prints_its_figure(tmp_path):
    text = "impact_scan:spec:fit_held_out  not built yet\nimpact_scan:spec:timed_path  not built yet\n"
    assert spec_found(text, tmp_path, {"inversion"}) == []
    refused = spec_found(text, tmp_path, {"fit"})
    assert len(refused) == 1 and "bench 'fit'" in refused[0]


def test_gate_spec_row_with_another_reason_or_a_wildcard_is_refused(tmp_path):
    assert len(spec_found("impact_scan:spec:inversion_supply  60 mV off\n", tmp_path, set())) == 1
    assert len(spec_found("impact_scan:spec:*  60 mV off\n", tmp_path, set())) == 3


def test_other_spec_rows_are_not_gates(tmp_path):
    assert spec_found("impact_scan:spec:worst_corner  2 arcs disagree\n", tmp_path, {"corners"}) == []


def test_locked_gate_rows_name_their_benches():
    assert {gate: bench for gate, bench in pending.spec_benches().items() if gate in pending.GATE_SPEC_ROWS} == \
        {"fit_held_out": "fit", "inversion_supply": "inversion", "timed_path": "path"}


def test_built_shipped_corner_row_is_refused(tmp_path):
    assert found("impact_scan:liberty:typ_1p20V_25C/present  not built yet\n", tmp_path)


def test_gate_of_an_unbuilt_corner_is_not_judged_here(tmp_path):
    assert found("impact_scan:reference:typ_1p50V_25C  not built yet\n", tmp_path) == []


def test_rows_of_another_configuration_are_left_alone(tmp_path):
    assert found("impact_scan_full:arcs:x/typ_1p20V_25C  24 % over\n", tmp_path) == []


@pytest.mark.parametrize("text", ["impact_scan:liberty:typ_1p50V_25C/present\n", "nokey reason\n"])
def test_row_without_key_or_reason_is_an_error(text, tmp_path):
    with pytest.raises(ScanError, match="needs a key and a reason"):
        rows(text, tmp_path)


def test_missing_list_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="missing pending list"):
        pending.read_rows(tmp_path / "pending")


def test_project_list_passes_its_own_guard():
    """The stand-in checks run after the build, so here every 'tool:' row's
    check is taken as passing; CI's pending step reads their reports."""
    config = pending.ROOT / "signoff" / "impact_scan.toml"
    listed = pending.read_rows()
    checks = {tuple(row.key.split(":")[2].split("/")[:2]): True for row in listed if row.reason.startswith("tool:")}
    shipped = {corner.name for corner in pending.corners().values() if corner.shipped}
    assert pending.violations(listed, "impact_scan", pending.built_corners(config), shipped, checks,
                              pending.config_benches(config), pending.spec_benches()) == []


# ---------------------------------------------------------------------------
# 'tool:' rows on an accuracy gate
# ---------------------------------------------------------------------------
TOOL_ROW = "impact_scan:arcs:sg13g2_ebufn_2/typ_1p20V_25C/*/A-Z/*  tool: signoff loads Z at its full index\n"


def found_with(text, tmp_path, checks):
    return pending.violations(rows(text, tmp_path), "impact_scan", BUILT, SHIPPED, checks)


def test_tool_row_stands_while_its_direct_check_passes(tmp_path):
    assert found_with(TOOL_ROW, tmp_path, {("sg13g2_ebufn_2", "typ_1p20V_25C"): True}) == []


@pytest.mark.parametrize("checks", [
    {},
    {("sg13g2_ebufn_2", "typ_1p20V_25C"): False},
    {("sg13g2_ebufn_2", "typ_1p50V_25C"): True},
    {("sg13g2_inv_1", "typ_1p20V_25C"): True},
], ids=["no-check", "failed-check", "other-corner", "other-cell"])
def test_tool_row_without_a_passing_check_of_its_cell_is_refused(checks, tmp_path):
    assert len(found_with(TOOL_ROW, tmp_path, checks)) == 1


def test_tool_row_on_the_kit_median_is_refused_even_with_a_passing_check(tmp_path):
    row = "impact_scan:reference:sg13g2_ebufn_2/typ_1p20V_25C  tool: signoff reads the kit wrongly\n"
    assert len(found_with(row, tmp_path, {("sg13g2_ebufn_2", "typ_1p20V_25C"): True})) == 1


def test_tool_row_with_a_wildcard_cell_is_refused(tmp_path):
    row = "impact_scan:arcs:*/typ_1p20V_25C/*  tool: signoff loads Z at its full index\n"
    assert len(found_with(row, tmp_path, {("sg13g2_ebufn_2", "typ_1p20V_25C"): True})) == 1


def test_gate_row_without_tool_reason_is_refused_even_with_a_passing_check(tmp_path):
    row = TOOL_ROW.replace("tool: ", "")
    assert len(found_with(row, tmp_path, {("sg13g2_ebufn_2", "typ_1p20V_25C"): True})) == 1


def test_stand_in_report_of_another_library_build_is_not_counted(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "lib" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    library = folder / "impact_scan_typ_1p20V_25C.lib"
    library.write_text("library (x) { }\n")
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typ_1p20V_25C"\nlib = ["build/lib/typ_1p20V_25C/*.lib"]\n')
    monkeypatch.setattr(pending, "ROOT", tmp_path)
    report = {"corner": "typ_1p20V_25C", "digest": pending.direct.digest(library),
              "cells": {"sg13g2_ebufn_2": {"passed": True}}}
    pending.direct.write_json(folder / pending.direct.REPORT, report)
    assert pending.stand_ins(config) == {("sg13g2_ebufn_2", "typ_1p20V_25C"): True}
    library.write_text("library (y) { }\n")
    assert pending.stand_ins(config) == {}
