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
    "impact_scan:spec:timed_path_error_pct",
    "impact_scan:spec:fit_heldout_error_pct",
])
def test_accuracy_gate_rows_are_refused(key, tmp_path):
    assert len(found(f"{key}  27 % over\n", tmp_path)) == 1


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
    pending.check(pending.ROOT / "signoff" / "impact_scan.toml")
