# ---------------------------------------------------------------------------
# test_sdf.py   SDF reader, round-trip log check and the path figure
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from impact_scan import path_stage, pending, sta
from impact_scan.errors import ScanError

FIXTURES = Path(__file__).parent / "fixtures"
SDF = (FIXTURES / "add4sel_low_power_cold.sdf").read_text()
LAST = sta.Stage("_48_", "sg13g2_inv_1", "A", "Y", "fall", "rise", 123.803, 0.0, 0.0, 1386.73)


def test_stage_delay_of_the_sdf_by_hand():
    # (IOPATH A Y (0.088290::0.123803) (0.106010::0.133022)): the greater of the
    # rise triple, 0.123803 ns, is the 123.803 ps of OpenSTA's report
    cells = sta.read_sdf(SDF)
    assert cells["_48_"]["cell"] == "sg13g2_inv_1"
    assert sta.sdf_stage_ps(cells, LAST, 1000.0) == pytest.approx(123.803)
    falling = sta.Stage("_48_", "sg13g2_inv_1", "A", "Y", "rise", "fall", 133.022, 0.0, 0.0, 0.0)
    assert sta.sdf_stage_ps(cells, falling, 1000.0) == pytest.approx(133.022)


def test_missing_cell_or_arc_of_the_sdf_is_an_error():
    cells = sta.read_sdf(SDF)
    with pytest.raises(ScanError, match="IS-1022 the SDF holds no cell _99_"):
        sta.sdf_stage_ps(cells, sta.Stage("_99_", "sg13g2_inv_1", "A", "Y", "fall", "rise", 1, 0, 0, 0), 1000.0)
    with pytest.raises(ScanError, match="IS-1022 the SDF holds no IOPATH B to Y"):
        sta.sdf_stage_ps(cells, sta.Stage("_48_", "sg13g2_inv_1", "B", "Y", "fall", "rise", 1, 0, 0, 0), 1000.0)


@pytest.mark.parametrize("triple", ["0.088290:0.123803", "0.08829::fast", "::"])
def test_garbled_delay_triple_is_an_error(triple):
    with pytest.raises(ScanError, match="IS-1020"):
        sta.read_sdf(SDF.replace("0.088290::0.123803", triple))


def test_sdf_without_a_cell_is_an_error():
    with pytest.raises(ScanError, match="IS-1021"):
        sta.read_sdf("(DELAYFILE (SDFVERSION \"3.0\"))")


def test_round_trip_fails_on_a_planted_warning_line(tmp_path):
    log = (FIXTURES / "add4sel_low_power_cold.sdf_read.log").read_text()
    sta.check_log(log, tmp_path / "sta.log")
    planted = log.replace("Path Type: max", "Path Type: max\nWarning: add4sel.sdf line 12, instance _99_ not found.")
    with pytest.raises(ScanError, match="IS-1004 OpenSTA printed 1 warning"):
        sta.check_log(planted, tmp_path / "sta.log")


# ---------------------------------------------------------------------------
# Path figure
# ---------------------------------------------------------------------------
def rows(*errors):
    return [{"library": "switch", "mode": mode, "edge": edge, "error_pct": error, "design": "add4sel.v"}
            for error, (edge, mode) in zip(errors, [("rise", "default"), ("fall", "default"), ("rise", "case")])]


@pytest.mark.parametrize("errors, worst", [((-4.4, 3.4, -20.0), -4.4), ((3.4, -4.4, 20.0), -4.4),
                                           ((9.9, -10.1, 0.0), -10.1)])
def test_worst_path_is_the_greatest_magnitude_of_the_default_groups(errors, worst):
    stage = {"definition": "switch", "rows": rows(*errors)}
    assert path_stage.worst_path_error(stage)["error_pct"] == worst


@pytest.mark.parametrize("error, missed", [(9.9, False), (10.1, True), (-9.9, False), (-10.1, True)])
def test_a_path_misses_just_past_ten_per_cent_on_either_side(error, missed):
    assert path_stage.path_misses(error, 10.0) is missed


def test_bound_of_the_timed_path_is_the_locked_ten_per_cent():
    assert path_stage.timed_path_bound() == 10.0


# ---------------------------------------------------------------------------
# Every timed path
# ---------------------------------------------------------------------------
def stage_of(corner, errors):
    """One corner's stage whose written paths have the errors given per
    (design, edge), beside a case-analysis row that is never judged."""
    found = [{"library": "switch", "mode": "default", "set": "sample", "design": f"{design}.v", "edge": edge,
              "error_pct": error, "timed_ps": 100.0 + error, "transistor_ps": 100.0}
             for (design, edge), error in errors.items()]
    found.append({"library": "switch", "mode": "case", "set": "sample", "design": "eq4.v", "edge": "rise",
                  "error_pct": 50.0, "timed_ps": 150.0, "transistor_ps": 100.0})
    return {"corner": corner, "definition": "switch", "rows": found}


def pending_rows(*items):
    return [pending.Row(f"study:path:{item}", "miss", number) for number, item in enumerate(items, 1)]


@pytest.mark.parametrize("first, second", [(-10.3, 6.5), (6.5, -10.3)])
def test_every_path_figure_is_the_greatest_magnitude_at_any_corner(first, second):
    stages = [stage_of("typ_1p20V_25C", {("eq4", "rise"): first}),
              stage_of("low_power_cold", {("eq4", "rise"): second, ("add4sel", "fall"): 3.4})]
    judged = path_stage.judge_paths(stages, set(), 10.0)
    assert judged["worst_pct"] == pytest.approx(10.3)
    assert judged["worst"] == ("eq4/sample/typ_1p20V_25C/rise" if first == -10.3 else "eq4/sample/low_power_cold/rise")
    assert judged["misses"] == [judged["worst"]]
    assert len(judged["judged"]) == 3


def test_a_listed_miss_leaves_the_figure_and_still_shows():
    stages = [stage_of("low_power_cold", {("eq4", "rise"): -10.3, ("eq4", "fall"): -9.8})]
    judged = path_stage.judge_paths(stages, {"eq4/sample/low_power_cold/rise"}, 10.0)
    assert judged["worst_pct"] == pytest.approx(9.8)
    assert judged["listed"] == ["eq4/sample/low_power_cold/rise"] and judged["misses"] == []


@pytest.mark.parametrize("listed, message", [("eq4/sample/low_power_cold/fall", "lies within 10 % \\(-9.8 %\\)"),
                                             ("parity4/sample/low_power_cold/rise", "listed but was not timed")])
def test_a_listed_path_that_passes_or_was_not_timed_is_an_error(listed, message):
    stages = [stage_of("low_power_cold", {("eq4", "rise"): -10.3, ("eq4", "fall"): -9.8})]
    with pytest.raises(ScanError, match=f"(?s)IS-1079 .*{message}"):
        path_stage.judge_paths(stages, {listed}, 10.0)


def test_a_figure_over_no_unlisted_path_is_an_error():
    stages = [stage_of("low_power_cold", {("eq4", "rise"): -10.3})]
    with pytest.raises(ScanError, match="IS-1079 every timed path is listed"):
        path_stage.judge_paths(stages, {"eq4/sample/low_power_cold/rise"}, 10.0)


def test_listed_paths_are_those_of_the_set_and_a_garbled_row_fails():
    rows = pending_rows("eq4/sample/low_power_cold/rise", "add4sel/full/typ_1p20V_25C/fall")
    rows.append(pending.Row("study:fit:sg13g2_inv_1/A/-/fall/tt", "held out", 9))
    assert path_stage.listed_paths(rows, "sample") == {"eq4/sample/low_power_cold/rise"}
    for garbled in ("eq4/sample/low_power_cold", "eq4/sample/low_power_cold/up", "eq4/*/low_power_cold/rise"):
        with pytest.raises(ScanError, match="IS-1079 pending row"):
            path_stage.listed_paths(pending_rows(garbled), "sample")


def test_timed_paths_hold_the_locked_row_and_every_mapped_design():
    names, designs, locked = path_stage.timed_paths()
    assert names == ["typ_1p20V_25C", "low_power_cold"]
    assert [design.name for design in designs] == ["eq4.v", "parity4.v", "add4sel.v"]
    assert locked == {"corner": "low_power_cold", "designs": ["add4sel.v"]}


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("timed_paths"), "gives no corners and designs"),
    (lambda data: data["timed_paths"].update(corners=["typ_1p20V_25C"]), "is not among the timed paths"),
    (lambda data: data["timed_paths"].update(designs=["designs/eq4.v"]), "is not among the timed paths"),
])
def test_timed_paths_without_the_locked_path_or_missing_are_an_error(monkeypatch, change, message):
    data = {"timed_path": {"corner": "low_power_cold", "designs": ["designs/add4sel.v"]},
            "timed_paths": {"corners": ["typ_1p20V_25C", "low_power_cold"],
                            "designs": ["designs/eq4.v", "designs/add4sel.v"]}}
    change(data)
    monkeypatch.setattr(path_stage.corners, "library_data", lambda: data)
    with pytest.raises(ScanError, match=f"IS-1078 .*{message}"):
        path_stage.timed_paths()


def test_the_locked_figure_leaves_out_designs_it_does_not_name():
    stage = stage_of("low_power_cold", {("eq4", "rise"): -10.3, ("add4sel", "fall"): 3.4, ("add4sel", "rise"): -4.4})
    assert path_stage.worst_path_error(stage, ["add4sel.v"])["error_pct"] == -4.4
    assert path_stage.worst_path_error(stage)["error_pct"] == -10.3
