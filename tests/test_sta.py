# ---------------------------------------------------------------------------
# test_sta.py   OpenSTA path runs, report parser and the kit's cut library
# ---------------------------------------------------------------------------
import dataclasses
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from impact_scan import corners, sta
from impact_scan.corners import ROOT
from impact_scan.errors import ScanError
from impact_scan.grids import interpolate

FIXTURES = Path(__file__).parent / "fixtures"
SAMPLE = ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib"
SDC = ROOT / "designs" / "add4sel.sdc"

# tcl/path.tcl on add4sel mapped onto the full library at typ_1p20V_25C
REPORT = (FIXTURES / "add4sel_full.sta.txt").read_text()
FULL_THROUGH = ["_20_/Y", "_28_/Y", "_29_/Y", "_30_/Y", "_31_/Y", "_36_/X", "_38_/X"]

# add4sel mapped onto the committed CI sample
NETLIST = FIXTURES / "add4sel_sample.mapped.v"
SAMPLE_THROUGH = ["_25_/Y", "_34_/Y", "_35_/Y", "_36_/Y", "_37_/Y", "_44_/Y", "_45_/Y", "_47_/Y", "_48_/Y"]
SAMPLE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1")

# a[1] = b[1] = 1 gives _07_ = 0 and _09_ = 1, and a[0] = 0 gives _08_ = 1, so
# _36_ (a21oi_1) sees A1 low and A2 high and B1 stays sensitised
CASE = {"a[1]": 1, "b[1]": 1, "a[0]": 0}
CASE_WHEN = "(!A1 * A2)"
CASE_STAGE = 3


def replaced(old, new, text=REPORT, count=1):
    assert old in text, f"'{old}' is not in the report"
    return text.replace(old, new, count)


# ---------------------------------------------------------------------------
# Parser on the committed report
# ---------------------------------------------------------------------------
def test_worst_path_is_read_with_its_ports_and_arrival():
    path = sta.parse_report(REPORT, "worst")
    assert (path.start, path.start_edge, path.end, path.end_edge) == ("b[2]", "fall", "y", "fall")
    assert path.arrival_ps == pytest.approx(519.115)
    assert path.through == FULL_THROUGH


def test_worst_path_stages_hold_cells_pins_and_edges():
    stages = sta.parse_report(REPORT, "worst").stages
    assert [stage.cell for stage in stages] == ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand2_1",
                                                "sg13g2_a21oi_1", "sg13g2_a21oi_1", "sg13g2_xor2_1",
                                                "sg13g2_mux2_1"]
    assert [stage.input_pin for stage in stages] == ["A", "B", "B", "B1", "B1", "A", "A1"]
    assert [stage.input_edge for stage in stages] == ["fall", "rise", "fall", "rise", "fall", "rise", "fall"]
    assert [stage.output_edge for stage in stages] == ["rise", "fall", "rise", "fall", "rise", "fall", "fall"]


def test_stage_numbers_are_read_in_ps_and_ff():
    stages = sta.parse_report(REPORT, "worst").stages
    xor = stages[5]
    assert (xor.instance, xor.delay_ps, xor.slew_ps, xor.load_ff, xor.arrival_ps) == \
        ("_36_", pytest.approx(126.215), pytest.approx(46.549), pytest.approx(3.458), pytest.approx(391.433))
    assert stages[-1].load_ff == pytest.approx(5.0)
    assert sum(stage.delay_ps for stage in stages) == pytest.approx(519.115, abs=0.005)


def test_labelled_report_is_read_apart_from_the_worst():
    path = sta.parse_report(REPORT, "case")
    assert path.through == FULL_THROUGH
    assert path.arrival_ps == pytest.approx(518.924)


def test_label_that_names_no_report_is_an_error():
    with pytest.raises(ScanError, match="IS-1005"):
        sta.parse_report(REPORT, "missing")


def test_missing_begin_marker_is_an_error():
    with pytest.raises(ScanError, match="IS-1005"):
        sta.parse_report(replaced("@@ begin worst\n", ""), "worst")


def test_missing_end_marker_is_an_error():
    with pytest.raises(ScanError, match="IS-1006"):
        sta.parse_report(replaced("@@ end worst\n", ""), "worst")


def test_truncated_report_is_an_error():
    text = REPORT[:REPORT.index("data arrival time")]
    text = text[:text.rindex("\n")]
    with pytest.raises(ScanError, match="IS-1006"):
        sta.parse_report(text, "worst")


@pytest.mark.parametrize("header", ["Startpoint", "Endpoint"])
def test_missing_header_line_is_an_error(header):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(header))
    with pytest.raises(ScanError, match="IS-1006"):
        sta.parse_report(text, "worst")


def test_missing_path_table_is_an_error():
    with pytest.raises(ScanError, match="IS-1006"):
        sta.parse_report(replaced("Time   Description", "Time"), "worst")


def test_garbled_number_is_an_error():
    with pytest.raises(ScanError, match="IS-1009"):
        sta.parse_report(replaced("0.126215", "0.12x215"), "worst")


def test_extra_column_is_an_error():
    with pytest.raises(ScanError, match="IS-1009"):
        sta.parse_report(replaced("   0.003458", "0.1 0.003458"), "worst")


def test_stage_with_a_wrong_edge_symbol_is_an_error():
    with pytest.raises(ScanError, match="IS-1010.*'\\*'"):
        sta.parse_report(replaced("^ _36_/A", "* _36_/A"), "worst")


def test_input_edge_that_does_not_follow_its_net_is_an_error():
    with pytest.raises(ScanError, match="IS-1012.*_36_/A"):
        sta.parse_report(replaced("^ _36_/A", "v _36_/A"), "worst")


def test_end_edge_that_does_not_follow_its_net_is_an_error():
    with pytest.raises(ScanError, match="IS-1012.*y"):
        sta.parse_report(replaced("v y (out)", "^ y (out)"), "worst")


def test_output_pin_of_another_instance_is_an_error():
    with pytest.raises(ScanError, match="IS-1011"):
        sta.parse_report(replaced("_36_/X", "_37_/X"), "worst")


def test_report_without_stages_is_an_error():
    lines = REPORT.split("@@ end worst")[0].splitlines()
    kept = [line for line in lines if "/" not in line]
    with pytest.raises(ScanError, match="IS-1008"):
        sta.parse_report("\n".join(kept + ["@@ end worst"]), "worst")


def test_delay_that_does_not_add_up_to_the_arrival_is_an_error():
    with pytest.raises(ScanError, match="IS-1013"):
        sta.parse_report(replaced("0.126215    0.391433", "0.125215    0.391433"), "worst")


def test_startpoint_that_is_not_the_first_port_is_an_error():
    with pytest.raises(ScanError, match="IS-1014"):
        sta.parse_report(replaced("Startpoint: b[2]", "Startpoint: a[2]"), "worst")


def test_report_with_two_paths_is_an_error():
    worst = REPORT.split("@@ end worst")[0].split("@@ begin worst\n")[1]
    with pytest.raises(ScanError, match="IS-1015"):
        sta.parse_report(f"@@ begin worst\n{worst}{worst}@@ end worst\n", "worst")


def test_report_without_a_path_is_an_error():
    with pytest.raises(ScanError, match="IS-1007"):
        sta.parse_report("@@ begin none\nNo paths found.\n@@ end none\n", "none")


# ---------------------------------------------------------------------------
# Arrival against the sum of the delays
# ---------------------------------------------------------------------------
def rows(last_time):
    return [sta.Row(sta.EXTERNAL, "", "rise", None, None, 0.0, 0.0),
            sta.Row("a", "in", "rise", 0.001, 0.05, 0.0, 0.0),
            sta.Row("u1/A", "sg13g2_inv_1", "rise", None, 0.05, 0.0, 0.0),
            sta.Row("u1/Y", "sg13g2_inv_1", "fall", 0.002, 0.03, 0.1, last_time)]


@pytest.mark.parametrize("sign", [1, -1])
def test_arrival_within_the_rounding_of_its_digits_passes(sign):
    # four rows each rounded to half a unit of the fourth digit, and the time itself
    time = 0.1 + sign * 5 * 0.00005 * 0.99
    sta.check_times(rows(time), time, 4, "x")


@pytest.mark.parametrize("sign", [1, -1])
def test_arrival_just_past_the_rounding_of_its_digits_is_an_error(sign):
    time = 0.1 + sign * 5 * 0.00005 * 1.01
    with pytest.raises(ScanError, match="IS-1013"):
        sta.check_times(rows(time), time, 4, "x")


def test_arrival_apart_from_the_last_time_is_an_error():
    with pytest.raises(ScanError, match="IS-1013"):
        sta.check_times(rows(0.1), 0.1001, 4, "x")


# ---------------------------------------------------------------------------
# Requests and settings
# ---------------------------------------------------------------------------
def request(**changes):
    return dataclasses.replace(sta.Request("open", "b[2]", "fall", "y", SAMPLE_THROUGH), **changes)


def test_settings_brace_bus_ports_and_pins():
    text = sta.settings({"liberty": Path("/x.lib")}, "add4sel", [request(case={"a[1]": 1})])
    assert "{open {b[2]} fall {y} {{_25_/Y}" in text and "{{a[1]} 1}}" in text


@pytest.mark.parametrize("changes", [{"label": "worst"}, {"label": "two words"}, {"start_edge": "up"},
                                     {"case": {"a[1]": 2}}, {"case": {"a[1]": True}}, {"start": "a{1}"},
                                     {"through": ["_25_/Y", "x y"]}])
def test_request_that_cannot_be_passed_is_an_error(changes):
    with pytest.raises(ScanError, match="IS-1002"):
        sta.settings({}, "add4sel", [request(**changes)])


def test_repeated_label_is_an_error():
    with pytest.raises(ScanError, match="IS-1002"):
        sta.settings({}, "add4sel", [request(), request()])


def test_path_that_misses_a_requested_pin_is_an_error():
    path = sta.parse_report(REPORT, "worst")
    sta.check_request(path, request(through=FULL_THROUGH[::2]))
    with pytest.raises(ScanError, match="IS-1016"):
        sta.check_request(path, request(through=FULL_THROUGH[1::-1]))
    with pytest.raises(ScanError, match="IS-1016"):
        sta.check_request(path, request(through=FULL_THROUGH, start_edge="rise"))


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    requests = [request(), request(label="case", case=CASE)]
    worst, paths = sta.run_sta(SAMPLE, NETLIST, "add4sel", SDC, requests, folder)
    return worst, paths, folder


def test_run_reads_the_worst_path_and_keeps_its_log(sample_run):
    worst, paths, folder = sample_run
    assert worst.through == SAMPLE_THROUGH and worst.start == "b[2]"
    assert paths["open"].arrival_ps == pytest.approx(worst.arrival_ps)
    assert (folder / "sta.log").is_file() and (folder / "settings.tcl").is_file()


def test_case_analysis_keeps_the_through_pins(sample_run):
    _, paths, _ = sample_run
    assert paths["open"].through == paths["case"].through == SAMPLE_THROUGH


def b1_tables(cell, when):
    groups = [group for group in cell.get_group("pin", "Y").get_groups("timing")
              if group["related_pin"].value == "B1" and (group["when"].value if group["when"] else None) == when]
    assert len(groups) == 1, f"no single B1 group with when {when}"
    table = groups[0].get_group("cell_fall")
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values").tolist())


def test_case_analysis_takes_the_delay_of_its_when_group(sample_run):
    """The default group is the greatest over the side states, so without case
    analysis the stage reads it. With A1 low and A2 high, OpenSTA disables the
    default group and the other states and reads (!A1 * A2) alone."""
    _, paths, _ = sample_run
    cell = parse_liberty(SAMPLE.read_text()).get_groups("cell", "sg13g2_a21oi_1")[0]
    tolerance = 0.005
    delays = {}
    for label, when in (("open", None), ("case", CASE_WHEN)):
        stages = paths[label].stages
        stage = stages[CASE_STAGE]
        assert (stage.cell, stage.input_pin, stage.input_edge) == ("sg13g2_a21oi_1", "B1", "rise")
        slew = stages[CASE_STAGE - 1].slew_ps / 1000
        expected = interpolate(*b1_tables(cell, when), slew, stage.load_ff / 1000) * 1000
        assert stage.delay_ps == pytest.approx(expected, abs=tolerance)
        delays[label] = stage.delay_ps, expected
    open_delay, default = delays["open"]
    case_delay, state = delays["case"]
    assert (abs(default - state) > tolerance) == (abs(open_delay - case_delay) > tolerance)
    assert case_delay <= open_delay


def test_case_analysis_on_a_missing_port_fails_the_run(tmp_path):
    with pytest.raises(ScanError, match="IS-1004.*Warning"):
        sta.run_sta(SAMPLE, NETLIST, "add4sel", SDC, [request(case={"nothere": 1})], tmp_path)
    assert "nothere" in (tmp_path / "sta.log").read_text()


def test_unknown_sdc_command_fails_the_run(tmp_path):
    sdc = tmp_path / "unknown.sdc"
    sdc.write_text(SDC.read_text() + "set_made_up_limit 1\n")
    with pytest.raises(ScanError, match="IS-1004.*set_made_up_limit"):
        sta.run_sta(SAMPLE, NETLIST, "add4sel", sdc, [], tmp_path / "run")


def test_start_held_by_case_analysis_finds_no_path(tmp_path):
    with pytest.raises(ScanError, match="IS-1007"):
        sta.run_sta(SAMPLE, NETLIST, "add4sel", SDC, [request(case={"b[2]": 0})], tmp_path)


def test_non_zero_exit_fails_the_run(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "sta"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\nexit 3\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ScanError, match="IS-1003.*exited with 3"):
        sta.run_sta(SAMPLE, NETLIST, "add4sel", SDC, [], tmp_path / "run")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ScanError, match="IS-1000"):
        sta.run_sta(SAMPLE, NETLIST, "add4sel", SDC, [], tmp_path / "run")


@pytest.mark.parametrize("name", ["liberty", "netlist", "sdc"])
def test_missing_input_file_fails(tmp_path, name):
    files = {"liberty": SAMPLE, "netlist": NETLIST, "sdc": SDC, name: tmp_path / "none"}
    with pytest.raises(ScanError, match=f"IS-1001.*{name}"):
        sta.run_sta(files["liberty"], files["netlist"], "add4sel", files["sdc"], [], tmp_path / "run")


# ---------------------------------------------------------------------------
# Kit's library cut to the written cells
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_liberty():
    return corners.kit_file("liberty", corner="typ_1p20V_25C")


@pytest.fixture(scope="module")
def cut(kit_liberty, tmp_path_factory):
    return sta.cut_library(kit_liberty, SAMPLE_CELLS, tmp_path_factory.mktemp("cut") / "kit_cut.lib")


def test_cut_library_holds_exactly_the_named_cells(cut):
    cells = [str(group.args[0]) for group in parse_liberty(cut.read_text()).get_groups("cell")]
    assert sorted(cells) == sorted(SAMPLE_CELLS)


def test_cut_library_keeps_the_kit_text_outside_the_removed_cells(cut, kit_liberty):
    kit_text, cut_text = kit_liberty.read_text(), cut.read_text()
    header = kit_text[:kit_text.index("  cell (")]
    assert cut_text.startswith(header) and "wire_load_from_area (0, 635, 0_1k);" in header
    for cell in SAMPLE_CELLS:
        start = kit_text.index(f"  cell ({cell})")
        body = kit_text[start:kit_text.index("\n  cell (", start)]
        assert body in cut_text


def test_cut_library_times_the_same_path(cut, tmp_path):
    worst, paths = sta.run_sta(cut, NETLIST, "add4sel", SDC, [request()], tmp_path)
    assert paths["open"].through == SAMPLE_THROUGH
    assert worst.arrival_ps > 0


def test_cell_the_kit_does_not_hold_fails(kit_liberty, tmp_path):
    with pytest.raises(ScanError, match="IS-1021.*sg13g2_made_up_1"):
        sta.cut_library(kit_liberty, ("sg13g2_inv_1", "sg13g2_made_up_1"), tmp_path / "cut.lib")


def test_missing_or_garbled_kit_liberty_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-1020"):
        sta.cut_library(tmp_path / "none.lib", SAMPLE_CELLS, tmp_path / "cut.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (\n")
    with pytest.raises(ScanError, match="IS-1020"):
        sta.cut_library(garbled, SAMPLE_CELLS, tmp_path / "cut.lib")


def test_cut_without_cells_fails(kit_liberty, tmp_path):
    with pytest.raises(ScanError, match="IS-1022"):
        sta.cut_library(kit_liberty, (), tmp_path / "cut.lib")
