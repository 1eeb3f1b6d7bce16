# ---------------------------------------------------------------------------
# test_compare.py   Kit error per arc class
# ---------------------------------------------------------------------------
import json

import pytest

from conftest import function_cell as cell
from impact_scan import compare
from impact_scan.arcs import cell_arcs
from impact_scan.errors import ScanError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


ARCS = {
    "sg13g2_mux2_1": {"arcs": cell_arcs("mux2", cell("(!S*A0)+(S*A1)", ["A0", "A1", "S"], "X"))},
    "sg13g2_buf_8": {"arcs": cell_arcs("buf", cell("A", ["A"], "X"))},
}
CELLS = list(ARCS)


def write_csv(path, *rows, header=HEADER):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def classes_of(tmp_path, *rows, items=()):
    reference = compare.read_reference(write_csv(tmp_path / "reference.csv", *rows))
    return compare.classify(ARCS, CELLS, reference, list(items))


BUF_DELAY_RISE = compare.ArcClass("combinational", "positive_unate", "delay", "rise")
MUX_SELECT_RISE = compare.ArcClass("combinational", "non_unate", "delay", "rise")


# ---------------------------------------------------------------------------
# Signoff's files
# ---------------------------------------------------------------------------
def test_missing_reference_file_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-900 missing"):
        compare.read_reference(tmp_path / "reference.csv")


def test_missing_column_fails(tmp_path):
    path = write_csv(tmp_path / "reference.csv", "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,10",
                     header="cell,arc,timing_type,table,index,own_ps")
    with pytest.raises(ScanError, match="IS-901 .* no column kit_ps"):
        compare.read_reference(path)


@pytest.mark.parametrize("row", [
    "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,ten,10",
    "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,10",
    "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,10,nan",
    "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,10,0",
], ids=["not-a-number", "short", "not-finite", "zero-kit"])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(ScanError, match="IS-902 .*reference.csv:2"):
        compare.read_reference(write_csv(tmp_path / "reference.csv", row))


def test_file_with_a_header_alone_fails(tmp_path):
    with pytest.raises(ScanError, match="holds no rows"):
        compare.read_reference(write_csv(tmp_path / "reference.csv"))


def test_unknown_table_fails(tmp_path):
    with pytest.raises(ScanError, match="unknown table 'cell_sideways'"):
        classes_of(tmp_path, "sg13g2_buf_8,A-X,combinational,cell_sideways,0 0,10,10")


def test_row_of_a_timing_type_other_than_the_arcs_stage_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-905 .*three_state_enable"):
        classes_of(tmp_path, "sg13g2_buf_8,A-X,three_state_enable,cell_rise,0 0,10,10")


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def test_missing_report_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-900 missing"):
        compare.read_report(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": ')
    with pytest.raises(ScanError, match="IS-902 cannot read"):
        compare.read_report(tmp_path / "report.json")


def read_items(path):
    return compare.direct_items(compare.read_report(path), path, "typ_1p20V_25C")


def test_report_without_arcs_check_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(ScanError, match="IS-901"):
        read_items(tmp_path / "report.json")


def test_direct_item_without_ngspice_range_fails(tmp_path):
    item = {"name": "sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise", "table_ps": 30.0}
    with pytest.raises(ScanError, match="no ngspice_ps range"):
        read_items(report(tmp_path, [item]))


def test_direct_items_are_read_per_corner_and_kind(tmp_path):
    items = [
        {"name": "sg13g2_buf_8/typ_1p20V_25C/capacitance/A", "text": "3 fF"},
        {"name": "sg13g2_buf_8/typ_1p20V_25C/slew/A-X/fall/between", "table_ps": 30.0, "ngspice_ps": [29, 29]},
        {"name": "sg13g2_buf_8/fast_1p32V_m40C/delay/A-X/rise", "table_ps": 20.0, "ngspice_ps": [20, 20]},
    ]
    (found,) = read_items(report(tmp_path, items))
    assert (found["table"], found["index"], found["low_ps"]) == ("fall_transition", "between", 29)


# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------
def test_mux_select_groups_take_the_sense_of_their_own_state():
    assert compare.arc_group(ARCS, "sg13g2_mux2_1", "S-X") == ("combinational", "non_unate")
    assert compare.arc_group(ARCS, "sg13g2_mux2_1", "S-X@(!A0&A1)") == ("combinational", "positive_unate")
    assert compare.arc_group(ARCS, "sg13g2_mux2_1", "S-X@(A0&!A1)") == ("combinational", "negative_unate")
    assert compare.arc_group(ARCS, "sg13g2_mux2_1", "A0-X@(A1&!S)") == ("combinational", "positive_unate")


@pytest.mark.parametrize("label", ["S-X@(A0&A1)", "S-X@(A0)", "Q-X", "S"])
def test_label_of_no_single_group_fails(label):
    with pytest.raises(ScanError, match="IS-90[34]"):
        compare.arc_group(ARCS, "sg13g2_mux2_1", label)


def test_class_with_one_group_and_a_class_with_none(tmp_path):
    classes = classes_of(tmp_path, "sg13g2_mux2_1,S-X@(A0&!A1),combinational,cell_rise,0 0,11,10")
    select_inverting = compare.ArcClass("combinational", "negative_unate", "delay", "rise")
    assert classes[select_inverting].groups == {"sg13g2_mux2_1 S-X@(A0 * !A1)"}
    assert compare.median_magnitude(classes[select_inverting].reference) == pytest.approx(10.0)
    assert classes[MUX_SELECT_RISE].reference == []
    assert compare.median_magnitude(classes[MUX_SELECT_RISE].reference) is None
    assert compare.worst(classes[MUX_SELECT_RISE].reference) is None
    # mux2_1 A0 and A1 (default and two states each) and S's positive state, and buf_8 A
    assert len(classes[BUF_DELAY_RISE].groups) == 8


def test_median_of_an_odd_and_an_even_count_by_hand(tmp_path):
    rows = ["sg13g2_buf_8,A-X,combinational,cell_rise,0 0,110,100",
            "sg13g2_buf_8,A-X,combinational,cell_rise,0 1,95,100",
            "sg13g2_buf_8,A-X,combinational,cell_rise,0 2,103,100"]
    # 10, 5 and 3 per cent
    assert compare.median_magnitude(classes_of(tmp_path, *rows)[BUF_DELAY_RISE].reference) == pytest.approx(5.0)
    rows.append("sg13g2_buf_8,A-X,combinational,cell_rise,0 3,80,100")
    # 3, 5, 10 and 20 per cent
    assert compare.median_magnitude(classes_of(tmp_path, *rows)[BUF_DELAY_RISE].reference) == pytest.approx(7.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_greatest_magnitude_in_either_order(tmp_path, order):
    rows = ["sg13g2_buf_8,A-X,combinational,cell_rise,0 0,88,100",
            "sg13g2_buf_8,A-X,combinational,cell_rise,1 1,111,100"]
    classes = classes_of(tmp_path, *[rows[index] for index in order])
    far = compare.worst(classes[BUF_DELAY_RISE].reference)
    assert (far.index, far.pct) == ("0 0", pytest.approx(-12.0))


@pytest.mark.parametrize("low, high", [(20.0, 22.0), (22.0, 20.0)])
def test_direct_error_is_zero_inside_the_range_and_relative_to_the_nearer_end(low, high):
    assert compare.direct_error_pct(21.0, low, high) == 0.0
    assert compare.direct_error_pct(24.2, low, high) == pytest.approx(10.0)
    assert compare.direct_error_pct(19.0, low, high) == pytest.approx(-5.0)


def test_rise_and_fall_rows_go_to_their_own_classes(tmp_path):
    classes = classes_of(tmp_path, "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,11,10",
                         "sg13g2_buf_8,A-X,combinational,fall_transition,0 0,9,10")
    fall_slew = compare.ArcClass("combinational", "positive_unate", "slew", "fall")
    assert [error.pct for error in classes[BUF_DELAY_RISE].reference] == [pytest.approx(10.0)]
    assert [error.pct for error in classes[fall_slew].reference] == [pytest.approx(-10.0)]


# ---------------------------------------------------------------------------
# Items under a tool row
# ---------------------------------------------------------------------------
TOOL_ROW = "sample:arcs:sg13g2_buf_8/typ_1p20V_25C/*/A-X/rise/between  tool: signoff loads X wrongly"


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("\n".join(["# made-up rows", *rows]) + "\n")
    return path


def arcs_item(index, table_ps):
    name = "sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise" + (f"/{index}" if index else "")
    return {"name": name, "table_ps": table_ps, "ngspice_ps": [10.0, 10.0]}


def buf_rise_with_rows(tmp_path, rows, *items):
    found = read_items(report(tmp_path, list(items)))
    tool = compare.tool_rows(write_pending(tmp_path, *rows), "sample")
    return compare.classify(ARCS, CELLS, [], found, tool)[BUF_DELAY_RISE]


@pytest.mark.parametrize("tool_ps, judged_ps", [(13.0, 11.0), (11.0, 13.0)], ids=["tool-worse", "judged-worse"])
@pytest.mark.parametrize("reverse", [False, True], ids=["tool-last", "tool-first"])
def test_tool_row_item_is_counted_apart_with_its_own_worst(tmp_path, tool_ps, judged_ps, reverse):
    items = [arcs_item("", judged_ps), arcs_item("between", tool_ps)]
    errors = buf_rise_with_rows(tmp_path, [TOOL_ROW], *(reversed(items) if reverse else items))
    assert [error.index for error in errors.direct] == ["on grid"]
    assert [error.index for error in errors.tool] == ["between"]
    assert compare.worst(errors.direct).pct == pytest.approx((judged_ps - 10) * 10)
    assert compare.worst(errors.tool).pct == pytest.approx((tool_ps - 10) * 10)


@pytest.mark.parametrize("row", [
    TOOL_ROW.replace("sample:", "impact_scan:"),
    TOOL_ROW.replace(":arcs:", ":reference:"),
    TOOL_ROW.replace("tool: ", "not built yet, "),
], ids=["other-configuration", "other-check", "not-a-tool-reason"])
def test_row_of_another_configuration_check_or_reason_leaves_the_item_judged(tmp_path, row):
    errors = buf_rise_with_rows(tmp_path, [row], arcs_item("between", 12.0))
    assert (len(errors.direct), errors.tool) == (1, [])


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-700 missing pending list"):
        compare.tool_rows(tmp_path / "pending", "sample")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def test_report_and_histograms_are_written(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    folder = tmp_path / "build" / "signoff" / "sample"
    (folder / "models").mkdir(parents=True)
    write_csv(folder / "models" / "reference.typ_1p20V_25C.csv",
              "sg13g2_buf_8,A-X,combinational,cell_rise,0 0,11,10",
              "sg13g2_mux2_1,S-X@(A0&!A1),combinational,cell_fall,0 0,20,25")
    items = [arcs_item("", 11.0), arcs_item("between", 14.0)]
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"arcs": {"items": items}}}))
    config = tmp_path / "sample.toml"
    config.write_text('[library]\ncells = ["sg13g2_buf_8", "sg13g2_mux2_1", "sg13g2_ebufn_2"]\n')
    pending = write_pending(tmp_path, TOOL_ROW)
    path = compare.compare("typ_1p20V_25C", config, ARCS, tmp_path / "out", pending)
    text = path.read_text()
    assert "| Direct items | Direct worst | Tool items | Tool worst |" in text
    assert "| combinational positive_unate delay rise | signoff | 8 | 1 | 10.00 | 10.00 |" in text
    assert "cell_rise [0 0] | 1 | 10.00 | 1 | 40.00 |" in text
    assert "| combinational negative_unate delay fall | signoff | 1 | 1 | 20.00 | 20.00 |" in text
    assert "| 2, of which 1 under a 'tool:' row |" in text
    assert "| cells not in the arcs stage | sg13g2_ebufn_2 |" in text
    pictures = sorted((tmp_path / "out" / "reference_typ_1p20V_25C").glob("*.png"))
    assert [picture.name for picture in pictures] == ["combinational.negative_unate.delay.fall.png",
                                                     "combinational.positive_unate.delay.rise.png"]
    assert pictures[0].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------
# Three-state classes
# ---------------------------------------------------------------------------
EBUFN = cell("A", ["A", "TE_B"], "Z")
EBUFN["pins"]["Z"]["three_state"] = "TE_B"
THREE_STATE = {"sg13g2_ebufn_2": {"arcs": cell_arcs("ebufn", EBUFN)}}


def test_sense_tag_parts_the_enable_from_the_disable_arc():
    assert compare.arc_group(THREE_STATE, "sg13g2_ebufn_2", "TE_B-Z~neg") == ("three_state_enable", "negative_unate")
    assert compare.arc_group(THREE_STATE, "sg13g2_ebufn_2", "TE_B-Z~pos") == ("three_state_disable", "positive_unate")
    assert compare.arc_group(THREE_STATE, "sg13g2_ebufn_2", "A-Z") == ("combinational", "positive_unate")


@pytest.mark.parametrize("timing_type, sense", [("three_state_enable", "negative_unate"),
                                                ("three_state_disable", "positive_unate")])
def test_reference_timing_type_parts_the_enable_from_the_disable_arc(timing_type, sense):
    assert compare.arc_group(THREE_STATE, "sg13g2_ebufn_2", "TE_B-Z", timing_type) == (timing_type, sense)


@pytest.mark.parametrize("label", ["TE_B-Z", "TE_B-Z~sideways"])
def test_three_state_label_of_no_single_arc_fails(label):
    with pytest.raises(ScanError, match="IS-90[34]"):
        compare.arc_group(THREE_STATE, "sg13g2_ebufn_2", label)


def test_three_state_classes_come_from_the_timing_type():
    classes = compare.library_classes(THREE_STATE, ["sg13g2_ebufn_2"])
    kinds = {(key.timing_type, key.sense) for key in classes}
    assert kinds == {("combinational", "positive_unate"), ("three_state_enable", "negative_unate"),
                     ("three_state_disable", "positive_unate")}
    assert len(classes) == 12


@pytest.mark.parametrize("index", ["bend1", "bend12"])
def test_item_at_a_sharp_bend_is_read(tmp_path, index):
    report = {"checks": {"arcs": {"items": [
        {"name": f"sg13g2_ebufn_2/typ_1p20V_25C/delay/TE_B-Z~neg/rise/{index}", "table_ps": -188.5,
         "ngspice_ps": [-30.9, -29.7]}]}}}
    (found,) = compare.direct_items(report, tmp_path / "report.json", "typ_1p20V_25C")
    assert (found["arc"], found["table"], found["index"]) == ("TE_B-Z~neg", "cell_rise", index)


@pytest.mark.parametrize("index", ["bend", "bendx", "near"])
def test_item_with_an_unknown_index_fails(tmp_path, index):
    report = {"checks": {"arcs": {"items": [
        {"name": f"sg13g2_ebufn_2/typ_1p20V_25C/delay/A-Z/rise/{index}", "table_ps": 1, "ngspice_ps": [1, 1]}]}}}
    with pytest.raises(ScanError, match="IS-903"):
        compare.direct_items(report, tmp_path / "report.json", "typ_1p20V_25C")


# ---------------------------------------------------------------------------
# The project's own kit error where signoff's reference file has none
# ---------------------------------------------------------------------------
DISABLE_LIBRARY = """library (own) {
  time_unit : "1ns";
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.006, 0.3"); values ("0.05, 0.05", "0.2, 0.2"); }
        cell_fall (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.006, 0.3"); values ("0.03, 0.03", "0.1, 0.1"); }
        rise_transition (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.006, 0.3"); values ("0.05, 0.05", "0.2, 0.2"); }
        fall_transition (t) { index_1 ("0.0186, 2.5074"); index_2 ("0.006, 0.3"); values ("0.03, 0.03", "0.1, 0.1"); }
      }
    }
  }
}
"""


def kit_disable_rise(slew, load):
    from liberty.parser import parse_liberty
    from impact_scan.corners import kit_file
    from impact_scan.grids import interpolate
    kit = parse_liberty(kit_file("liberty", corner="typ_1p20V_25C").read_text())
    pin = kit.get_groups("cell", "sg13g2_ebufn_2")[0].get_groups("pin", "Z")[0]
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == "three_state_disable")
    table = timing.get_group("cell_rise")
    return interpolate(table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
                       table.get_array("values").tolist(), slew, load)


def test_own_kit_error_of_a_disable_entry_against_a_hand_calculation(tmp_path):
    path = tmp_path / "own.lib"
    path.write_text(DISABLE_LIBRARY)
    rows = compare.own_reference("typ_1p20V_25C", path, ["sg13g2_ebufn_2"], {"three_state_disable"})
    assert len(rows) == 16
    (corner,) = [row for row in rows if row["table"] == "cell_rise" and row["index"] == "1 0"]
    kit = kit_disable_rise(2.5074, 0.006)
    assert corner["own_ps"] == pytest.approx(200.0) and corner["kit_ps"] == pytest.approx(kit * 1000)
    # the same point by hand, with the kit's value read from its own table
    assert compare.kit_error_pct(corner["own_ps"], corner["kit_ps"]) == pytest.approx((0.2 - kit) / kit * 100)
    assert {row["timing_type"] for row in rows} == {"three_state_disable"}


def test_own_kit_error_needs_the_kit_group_and_the_written_library(tmp_path):
    path = tmp_path / "own.lib"
    path.write_text(DISABLE_LIBRARY.replace("three_state_disable", "three_state_enable"))
    rows = compare.own_reference("typ_1p20V_25C", path, ["sg13g2_ebufn_2"], {"three_state_enable"})
    assert len(rows) == 16
    with pytest.raises(ScanError, match="IS-508 missing library"):
        compare.own_reference("typ_1p20V_25C", tmp_path / "none.lib", ["sg13g2_ebufn_2"], {"three_state_disable"})
    path.write_text(DISABLE_LIBRARY.replace('related_pin : "TE_B"', 'related_pin : "A"'))
    with pytest.raises(ScanError, match="IS-906 .*no three_state_disable group of A to Z"):
        compare.own_reference("typ_1p20V_25C", path, ["sg13g2_ebufn_2"], {"three_state_disable"})


def test_no_left_out_timing_type_reads_nothing(tmp_path):
    assert compare.own_reference("typ_1p20V_25C", tmp_path / "none.lib", ["sg13g2_ebufn_2"], set()) == []


@pytest.mark.parametrize("patterns, message", [([], "names 0 built"), (["*.lib", "*.lib"], "names 2 built")])
def test_corner_must_name_one_built_library(patterns, message):
    data = {"corner": [{"name": "typ_1p20V_25C", "lib": [f"liberty/{pattern}" for pattern in patterns]}]}
    with pytest.raises(ScanError, match=message):
        compare.library_of(data, "typ_1p20V_25C")
    with pytest.raises(ScanError, match="no corner"):
        compare.library_of(data, "typ_1p50V_25C")
