# ---------------------------------------------------------------------------
# test_kit.py   Kit reader
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from conftest import CASES
from impact_scan import kit
from impact_scan.corners import kit_data, kit_file
from impact_scan.errors import ScanError


def test_header_thresholds_and_units(kit_typ):
    thresholds = kit_typ["header"]["thresholds"]
    assert thresholds["input_threshold_pct_rise"] == 50
    assert thresholds["slew_lower_threshold_pct_fall"] == 20
    assert thresholds["slew_upper_threshold_pct_rise"] == 80
    assert thresholds["slew_derate_from_library"] == 1
    names = [name for name, _ in kit_typ["header"]["attributes"]]
    assert "time_unit" in names and "nom_voltage" not in names and "default_wire_load" not in names


def test_cell_pins_area_and_grid(kit_typ):
    cell = kit_typ["cells"]["sg13g2_a21oi_1"]
    assert cell["area"] == pytest.approx(9.072)
    assert cell["ports"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert cell["pins"]["Y"] == {"direction": "output", "function": "!((A1*A2)+B1)"}
    grid = cell["grids"]["Y"]["combinational"]["cell_rise"]
    assert grid["index_1"][0] == 0.0186 and grid["index_2"][-1] == 0.3


def test_kit_values_are_not_read_into_the_cell(kit_typ):
    text = repr(kit_typ["cells"]["sg13g2_inv_1"])
    assert "values" not in text and "capacitance" not in text


def test_other_kit_is_an_error(typ):
    with pytest.raises(ScanError, match="kit 'nokit' is not served"):
        kit.read_kit(typ, ["sg13g2_inv_1"], kit="nokit")


def fake_kit(tmp_path: Path, liberty: Path | None, netlist: Path | None = None) -> Path:
    """A PDK root with some files replaced and the others linked to the kit's."""
    root = tmp_path / "pdk"
    data = kit_data()
    files = {"lef": None, "netlist": netlist, "models": None, "spiceinit": None, "liberty": liberty}
    for key, replacement in files.items():
        target = root / data["kit"] / data[key].format(corner="typ_1p20V_25C")
        target.parent.mkdir(parents=True, exist_ok=True)
        if replacement:
            shutil.copy(replacement, target)
        elif key != "liberty":
            target.symlink_to(kit_file(key))
    return root


def test_missing_kit_liberty_names_the_file(typ, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, None)))
    with pytest.raises(ScanError, match="missing kit file .*sg13g2_stdcell_typ_1p20V_25C.lib"):
        kit.read_kit(typ, ["sg13g2_inv_1"])


def test_garbled_kit_liberty_names_the_file(typ, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CASES / "garbled.lib")))
    with pytest.raises(ScanError, match="cannot parse kit Liberty .*sg13g2_stdcell_typ_1p20V_25C.lib"):
        kit.read_kit(typ, ["sg13g2_inv_1"])


def test_header_without_thresholds_is_an_error(typ, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CASES / "no_thresholds.lib")))
    with pytest.raises(ScanError, match="lacks .*slew_lower_threshold_pct_rise"):
        kit.read_kit(typ, ["sg13g2_inv_1"])


def test_garbled_lef_size_names_the_line(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  SIZE 1.44 3.78 ;\nEND sg13g2_inv_1\n")
    with pytest.raises(ScanError, match="cells.lef:2: unreadable SIZE"):
        kit.lef_areas(lef)


def test_missing_pdk_root_is_an_error(typ, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ScanError, match="PDK_ROOT is not set"):
        kit.read_kit(typ, ["sg13g2_inv_1"])


def test_unshipped_corner_takes_the_named_shipped_header_and_its_own_conditions():
    from impact_scan.corners import corner
    cold = kit.read_kit(corner("low_power_cold"), ["sg13g2_inv_1"])
    slow = kit.read_kit(corner("slow_1p08V_125C"), ["sg13g2_inv_1"])
    assert cold["header_from"] == "slow_1p08V_125C" and cold["liberty"] == slow["liberty"]
    assert cold["header"] == slow["header"] and cold["cells"] == slow["cells"]
    assert (cold["corner"]["vdd"], cold["corner"]["temp"]) == (0.90, -40.0)


def test_unshipped_corner_that_names_no_header_is_an_error():
    from impact_scan.corners import Corner
    with pytest.raises(ScanError, match="IS-116 corner nokit_cold has no shipped Liberty"):
        kit.read_kit(Corner("nokit_cold", "ss", 0.9, -40.0, "mos_ss", False), ["sg13g2_inv_1"])


def test_kit_net_with_the_generated_prefix_is_an_error(typ, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n"
                       "XN0 Y A zz_mid VSS sg13_lv_nmos w=740n l=130n\n"
                       "XN1 zz_mid A VSS VSS sg13_lv_nmos w=740n l=130n\n"
                       ".ends\n")
    liberty = kit_file("liberty", corner="typ_1p20V_25C")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, liberty, netlist)))
    with pytest.raises(ScanError, match="zz_mid"):
        kit.read_kit(typ, ["sg13g2_inv_1"])


def test_cell_sets_are_the_full_build_and_its_sample():
    from impact_scan.corners import cell_set, library_data
    full, sample = cell_set("full"), cell_set("sample")
    assert full.cells == library_data()["cells"]
    assert set(sample.cells) < set(full.cells)
    assert full.folder != sample.folder


def test_unknown_cell_set_is_refused_with_the_known_list():
    from impact_scan.corners import cell_set
    with pytest.raises(ScanError, match=r"IS-106 unknown cell set 'nokit' \(known: sample, threestate, full\)"):
        cell_set("nokit")


def test_cell_set_naming_a_cell_outside_the_full_build_is_refused():
    from impact_scan.corners import cell_set
    data = {"cells": ["sg13g2_inv_1"], "sets": {"small": {"cells": ["sg13g2_inv_2"], "folder": "small"}}}
    with pytest.raises(ScanError, match="IS-107 .*sg13g2_inv_2"):
        cell_set("small", data)


def test_a_cell_left_out_at_a_corner_is_not_built_there():
    from impact_scan.corners import cell_set, library_data
    data = library_data()
    data["sets"]["full"] = {**data["sets"]["full"], "corners": ["shipped", "low_power_cold"],
                            "left_out": {"sg13g2_ebufn_2": {"corners": ["low_power_cold"], "reason": "enable deck"}}}
    full = cell_set("full", data)
    assert "sg13g2_ebufn_2" not in full.cells_at("low_power_cold")
    assert full.cells_at("typ_1p20V_25C") == full.cells


@pytest.mark.parametrize("left_out", [{"sg13g2_ebufn_2": {"corners": ["low_power_cold"]}},
                                      {"sg13g2_ebufn_2": {"corners": ["low_power_hot"], "reason": "enable deck"}},
                                      {"sg13g2_nokit_1": {"corners": ["low_power_cold"], "reason": "enable deck"}}])
def test_a_cell_left_out_without_a_reason_or_outside_the_set_is_an_error(left_out):
    from impact_scan.corners import cell_set, library_data
    data = library_data()
    data["sets"]["full"] = {**data["sets"]["full"], "corners": ["shipped", "low_power_cold"], "left_out": left_out}
    with pytest.raises(ScanError, match="IS-108"):
        cell_set("full", data)
