# ---------------------------------------------------------------------------
# test_bench.py   Paired timing rows and the speed per table point
# ---------------------------------------------------------------------------
import pytest

from conftest import function_cell as cell
from impact_scan import bench
from impact_scan.arcs import cell_arcs
from impact_scan.errors import ScanError

ROWS = """# Paired run of 2026-12-20
                     min      median         max   n: A 3, B 3; whole process
A user s         280.000     281.000     290.000
A sys s            2.000       2.100       2.200
A cpu s          282.000     283.100     292.200
A wall s         283.000     284.000     293.000
A peak MiB         200.0       201.0       202.0
B user s          48.000      49.000      50.000
B sys s            0.500       0.600       0.700
B cpu s           48.500      49.600      50.700
B wall s          49.000      50.000      51.000
B peak MiB          90.0        91.0        92.0
A/B user          5.6000      5.7300      5.9000
A/B cpu           5.6000      5.7100      5.9000
A/B wall          5.5000      5.6800      5.8000
"""


def write(tmp_path, text):
    path = tmp_path / "paired.txt"
    path.write_text(text)
    return path


def test_paired_rows_are_read_with_their_notes(tmp_path):
    paired = bench.read_paired(write(tmp_path, ROWS))
    assert paired["notes"] == ["Paired run of 2026-12-20"]
    assert paired["rows"]["A/B wall"] == (5.5, 5.68, 5.8)
    assert paired["rows"]["B cpu s"][1] == 49.6


def test_missing_paired_file_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-1150"):
        bench.read_paired(tmp_path / "none.txt")


def test_an_unparsed_line_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-1151"):
        bench.read_paired(write(tmp_path, ROWS.replace("B wall s          49.000", "B wall s          fast")))


def test_a_missing_row_fails(tmp_path):
    text = "\n".join(line for line in ROWS.splitlines() if not line.startswith("A/B cpu"))
    with pytest.raises(ScanError, match="IS-1152"):
        bench.read_paired(write(tmp_path, text))


def test_speed_per_point_against_a_hand_calculation():
    # CharLib 5.68 times as long for 147 points against 294: 11.36 times per point
    assert bench.speed_per_point(5.68, 147, 294) == pytest.approx(11.36)
    assert bench.speed_per_point(5.68, 294, 147) == pytest.approx(2.84)


def test_speed_per_point_needs_positive_figures():
    with pytest.raises(ScanError, match="IS-1153"):
        bench.speed_per_point(0.0, 147, 294)


def test_written_groups_count_a_default_beside_conditional_groups():
    a21oi = {"arcs": cell_arcs("a21oi", cell("!((A1*A2)+B1)", ["A1", "A2", "B1"]))}
    inv = {"arcs": cell_arcs("inv", cell("!A", ["A"]))}
    assert bench.written_groups(a21oi) == 6
    assert bench.written_groups(inv) == 1


def test_paired_text_names_both_speeds(tmp_path):
    text = bench.paired_text(bench.read_paired(write(tmp_path, ROWS)), "sg13g2_a21oi_1", 147, 294)
    assert "| wall seconds | 284.0 (283.0 to 293.0) | 50.0 (49.0 to 51.0) | 5.68 (5.50 to 5.80) | 11.4 |" in text
    assert "Paired run of 2026-12-20" in text
