# ---------------------------------------------------------------------------
# test_budget.py   CI stage times against the budget
# ---------------------------------------------------------------------------
import pytest

from impact_scan import budget
from impact_scan.corners import read_toml
from impact_scan.errors import ScanError

BUDGET = {"limit_minutes": 60,
          "line": [{"item": "install and unit tests", "stages": ["install", "tests"], "minutes": 2},
                   {"item": "samples", "stages": ["lib"], "minutes": 13}]}


def write(tmp_path, text):
    path = tmp_path / "times.tsv"
    path.write_text(text)
    return path


def test_stage_times_are_read_and_a_repeated_stage_adds_up(tmp_path):
    times = budget.read_times(write(tmp_path, "install\t30\ntests\t55\nlib\t600\ncompare\t4\ncompare\t6\n"))
    assert times == {"install": 30.0, "tests": 55.0, "lib": 600.0, "compare": 10.0}


@pytest.mark.parametrize("text", ["install 30\n", "install\tslow\n", "\t30\n", "install\t30\t1\n", ""])
def test_garbled_or_empty_stage_times_fail(tmp_path, text):
    with pytest.raises(ScanError, match="IS-1161"):
        budget.read_times(write(tmp_path, text))


def test_missing_stage_times_fail(tmp_path):
    with pytest.raises(ScanError, match="IS-1160"):
        budget.read_times(tmp_path / "none.tsv")


def test_lines_against_a_hand_sum():
    lines = budget.budget_lines({"install": 30.0, "tests": 91.0, "lib": 780.0}, BUDGET)
    # 30 + 91 s is 121 s, one second past the 2 minute line
    assert lines[0] == {"item": "install and unit tests", "seconds": 121.0, "budget": 120.0}
    assert lines[1]["seconds"] == 780.0 and lines[1]["budget"] == 780.0


def test_a_line_past_its_budget_reads_no():
    text = budget.report_text({"install": 30.0, "tests": 91.0, "lib": 700.0}, BUDGET, None)
    assert "| install and unit tests | 2.0 | 2.0 | NO |" in text
    assert "| samples | 11.7 | 13.0 | yes |" in text


def test_an_untimed_stage_or_a_stage_of_no_line_fails():
    with pytest.raises(ScanError, match="IS-1162.*lib"):
        budget.budget_lines({"install": 30.0, "tests": 91.0}, BUDGET)
    with pytest.raises(ScanError, match="IS-1162.*path"):
        budget.budget_lines({"install": 30.0, "tests": 91.0, "lib": 1.0, "path": 9.0}, BUDGET)


def test_committed_budget_covers_every_stage_of_ci():
    stages = {stage for line in read_toml(budget.BUDGET)["line"] for stage in line["stages"]}
    assert stages == {"install", "tests", "lib", "map", "direct", "path", "sweep", "mc", "signoff impact_scan",
                      "signoff impact_scan_threestate", "compare"}


POOL = {"wall": 700.0, "workers": 2, "corners": {"typ_1p20V_25C": {"core": 301.4, "wall": 1225.0},
                                                 "slow_1p08V_125C": {"core": 180.0, "wall": 700.2}}}


def test_corner_table_gives_core_and_session_wall_seconds(tmp_path):
    pool = budget.corner_seconds(POOL, tmp_path / "lib.json")
    text = budget.report_text({"install": 30.0, "tests": 91.0, "lib": 700.0}, BUDGET, pool)
    assert "one pool of 2 workers, whose wall time was 700 s" in text
    assert "| typ_1p20V_25C | 301 | 1225 |" in text and "| slow_1p08V_125C | 180 | 700 |" in text


@pytest.mark.parametrize("change", [{"workers": 0}, {"corners": {}}, {"corners": {"typ": {"wall": 1.0}}},
                                    {"corners": {"typ": {"core": "fast", "wall": 1.0}}}, {"wall": None}])
def test_garbled_pool_seconds_fail(tmp_path, change):
    with pytest.raises(ScanError, match="IS-1163"):
        budget.corner_seconds({**POOL, **change}, tmp_path / "lib.json")


def test_earlier_run_stands_beside_with_its_name(tmp_path):
    before = write(tmp_path, "# .ci/run at 0b32dac\ninstall\t40\ntests\t80\n")
    earlier = {"notes": budget.run_notes(before), "times": budget.read_times(before)}
    text = budget.report_text({"install": 30.0, "tests": 91.0, "lib": 700.0}, BUDGET, None, earlier)
    assert "- .ci/run at 0b32dac" in text
    assert "| install and unit tests | 2.0 | 2.0 | NO | 2.0 |" in text
    assert "| samples | 11.7 | 13.0 | yes | not run |" in text
    assert "| install | 30 | 40 |" in text and "| lib | 700 | not run |" in text
