# ---------------------------------------------------------------------------
# test_stages.py   Channel-connected stages read from the kit's netlist
# ---------------------------------------------------------------------------
import pytest

from impact_scan import stages
from impact_scan.errors import ScanError


def arc(cell, pin, side):
    return {"cell": cell, "pin": pin, "side": side}


@pytest.mark.parametrize("cell, pin, side, count", [
    ("sg13g2_inv_1", "A", {}, 1),
    ("sg13g2_a21oi_1", "B1", {"A1": 0, "A2": 1}, 1),
    ("sg13g2_buf_8", "A", {}, 2),
    ("sg13g2_ebufn_2", "A", {"TE_B": 0}, 2),
    ("sg13g2_xor2_1", "A", {"B": 0}, 2),
    ("sg13g2_xor2_1", "A", {"B": 1}, 1),
    ("sg13g2_mux2_1", "S", {"A0": 0, "A1": 1}, 3),
])
def test_stage_count_of_an_arc_from_the_kit_netlist(cell, pin, side, count):
    name = f"{cell}/{pin}"
    found = stages.arc_stages({name: arc(cell, pin, side)})
    assert found[name] == count
    assert stages.terms(found[name]) == (1 if count == 1 else 2)


def test_both_edges_of_one_state_share_their_count():
    arcs = {f"sg13g2_buf_8/A/-/{edge}/tt": arc("sg13g2_buf_8", "A", {}) for edge in ("rise", "fall")}
    assert set(stages.arc_stages(arcs).values()) == {2}


def test_switch_levels_of_a_nand_and_its_inner_node():
    cell = stages.cell_devices("sg13g2_nand2_1")
    levels = stages.evaluate(cell, {"A": 1, "B": 1}, "nand2")
    assert (levels["Y"], levels["net1"]) == (0, 0)
    assert stages.evaluate(cell, {"A": 0, "B": 1}, "nand2")["Y"] == 1


NETLIST = """\
.subckt cell_ok Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
.subckt cell_bad_line Y A VDD VSS
XN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt cell_resistor Y A VDD VSS
XR0 Y A rppd w=1u l=1u
.ends
.subckt cell_no_supply Y A VDD
XN0 Y A VDD VDD sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt cell_open Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_a_made_up_inverter_has_one_stage(netlist):
    assert stages.arc_stages({"x": arc("cell_ok", "A", {})}, netlist) == {"x": 1}


@pytest.mark.parametrize("cell, says", [("cell_bad_line", "IS-1250"), ("cell_resistor", "IS-1250"),
                                        ("cell_no_supply", "IS-1251"), ("cell_missing", "IS-1251"),
                                        ("cell_open", "IS-1253")])
def test_a_garbled_missing_or_open_cell_is_an_error(netlist, cell, says):
    with pytest.raises(ScanError, match=says):
        stages.arc_stages({"x": arc(cell, "A", {})}, netlist)


def test_a_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-110"):
        stages.cell_devices("sg13g2_inv_1", tmp_path / "none.spice")
