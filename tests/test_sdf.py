# ---------------------------------------------------------------------------
# test_sdf.py   SDF reader, round-trip log check and the path figure
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from impact_scan import path_stage, sta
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
