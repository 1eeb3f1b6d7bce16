# ---------------------------------------------------------------------------
# test_mapping.py   Small designs mapped onto written libraries
# ---------------------------------------------------------------------------
import json
import os

import pytest
from liberty.parser import parse_liberty

from impact_scan import mapping
from impact_scan.corners import ROOT
from impact_scan.errors import ScanError

from conftest import CASES

SAMPLE = ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib"
NO_BUFFER = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1")


def sample_with(cells, path):
    """The committed sample cut down to the named cells."""
    library = parse_liberty(SAMPLE.read_text())
    library.groups = [group for group in library.groups
                      if group.group_name != "cell" or str(group.args[0]) in cells]
    path.write_text(str(library) + "\n")
    return path


# ---------------------------------------------------------------------------
# Libraries that map and libraries that must fail
# ---------------------------------------------------------------------------
def test_committed_sample_maps_both_designs(tmp_path):
    results = mapping.map_library(SAMPLE, folder=tmp_path)
    assert [result.design for result in results] == ["eq4.v", "parity4.v", "add4sel.v"]
    for result in results:
        assert sum(result.cells.values()) > 0 and result.area > 0
        assert all(name.startswith("sg13g2_") for name in result.cells)


def test_mapped_area_is_the_sum_of_cell_areas(tmp_path):
    library = parse_liberty(SAMPLE.read_text())
    areas = {str(cell.args[0]): float(cell["area"]) for cell in library.get_groups("cell")}
    for result in mapping.map_library(SAMPLE, folder=tmp_path):
        assert result.area == pytest.approx(sum(count * areas[name] for name, count in result.cells.items()))


def test_garbled_library_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-807"):
        mapping.map_library(CASES / "garbled.lib", folder=tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-801"):
        mapping.map_library(tmp_path / "none.lib", folder=tmp_path)


def test_library_that_abc_cannot_map_fails(tmp_path):
    library = sample_with(NO_BUFFER, tmp_path / "no_buffer.lib")
    with pytest.raises(ScanError, match="IS-807.*yosys exited"):
        mapping.map_library(library, folder=tmp_path / "map")


def test_missing_design_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-803"):
        mapping.map_library(SAMPLE, [tmp_path / "none.v"], folder=tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScanError, match="IS-804"):
        mapping.map_library(SAMPLE, folder=tmp_path)


# ---------------------------------------------------------------------------
# Stale SCL cache
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, maps", [(NO_BUFFER + ("sg13g2_buf_8",), NO_BUFFER, False),
                                                 (NO_BUFFER, NO_BUFFER + ("sg13g2_buf_8",), True)])
def test_library_rewritten_in_the_same_second_is_mapped_afresh(tmp_path, first, second, maps):
    path = tmp_path / "rewritten.lib"
    sample_with(first, path)
    os.utime(path, (1_700_000_000, 1_700_000_000))
    try:
        mapping.map_library(path, folder=tmp_path / "first")
    except ScanError:
        pass
    sample_with(second, path)
    os.utime(path, (1_700_000_000, 1_700_000_000))
    if maps:
        assert mapping.map_library(path, folder=tmp_path / "second")
    else:
        with pytest.raises(ScanError, match="IS-807"):
            mapping.map_library(path, folder=tmp_path / "second")


def test_copies_of_different_contents_have_different_names(tmp_path):
    path = tmp_path / "library.lib"
    path.write_text("library (a) { }\n")
    first = mapping.hashed_copy(path, tmp_path / "copies")
    path.write_text("library (b) { }\n")
    second = mapping.hashed_copy(path, tmp_path / "copies")
    assert first != second and first.read_text() != second.read_text()
    assert mapping.hashed_copy(path, tmp_path / "copies") == second


# ---------------------------------------------------------------------------
# Cell counts
# ---------------------------------------------------------------------------
def stat_file(path, cells, area=12.5):
    path.write_text(json.dumps({"design": {"num_cells_by_type": cells, "area": area}}))
    return path


def test_cell_counts_and_area_are_read(tmp_path):
    cells, area = mapping.mapped_cells(stat_file(tmp_path / "s.json", {"sg13g2_inv_1": 2}), "x")
    assert cells == {"sg13g2_inv_1": 2} and area == 12.5


def test_unmapped_gate_fails(tmp_path):
    with pytest.raises(ScanError, match=r"IS-806.*\$_XOR_"):
        mapping.mapped_cells(stat_file(tmp_path / "s.json", {"sg13g2_inv_1": 2, "$_XOR_": 1}), "x")


def test_design_without_cells_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-806"):
        mapping.mapped_cells(stat_file(tmp_path / "s.json", {}), "x")


def test_missing_or_garbled_counts_fail(tmp_path):
    with pytest.raises(ScanError, match="IS-805"):
        mapping.mapped_cells(tmp_path / "none.json", "x")
    (tmp_path / "s.json").write_text('{"design": {"num_cells_by_type": ')
    with pytest.raises(ScanError, match="IS-805"):
        mapping.mapped_cells(tmp_path / "s.json", "x")
    (tmp_path / "t.json").write_text('{"design": {"num_cells_by_type": {"sg13g2_inv_1": "two"}, "area": 1}}')
    with pytest.raises(ScanError, match="IS-805"):
        mapping.mapped_cells(tmp_path / "t.json", "x")
    (tmp_path / "u.json").write_text('{"design": {"num_cells_by_type": {"sg13g2_inv_1": 2}}}')
    with pytest.raises(ScanError, match="IS-805"):
        mapping.mapped_cells(tmp_path / "u.json", "x")
