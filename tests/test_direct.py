# ---------------------------------------------------------------------------
# test_direct.py   Direct-run check of written three-state tables
# ---------------------------------------------------------------------------
import pytest

from impact_scan import direct
from impact_scan.corners import ROOT
from impact_scan.errors import ScanError
from impact_scan.grids import interpolate

BOUND = (5.0, 2.0)
PS_PER_NS = 1000.0
SLEWS = [0.02, 0.1, 0.3, 1.2]
LOADS = [0.0067, 0.0527, 0.1357]
# every corner differs, and the table bends along both axes
VALUES = [[0.030, 0.150, 0.300],
          [0.045, 0.170, 0.330],
          [0.080, 0.220, 0.390],
          [0.200, 0.380, 0.600]]


def written(kind="cell_rise"):
    table = {"index_1": SLEWS, "index_2": LOADS, "values": VALUES}
    return {"output": "Z", "capacitance": {"rise": 0.0057, "fall": 0.0051},
            "groups": [{"related_pin": "TE_B", "timing_type": "three_state_enable", "when": "",
                        "tables": {kind: table}}]}


def runs_from(values: dict) -> dict:
    """A measured result per check point holding one group's default table,
    at the point's slew and the rise table's external load."""
    points = {name: (slew, load - 0.0057) for name, slew, load in direct.check_points(SLEWS, LOADS)}
    return {name: {"slew": points[name][0], "load": points[name][1],
                   "result": {"arcs": [{"related_pin": "TE_B", "timing_type": "three_state_enable",
                                        "default": {"cell_rise": [[value]]}}]}}
            for name, value in values.items()}


def interpolated() -> dict:
    return {name: interpolate(SLEWS, LOADS, VALUES, slew, load)
            for name, slew, load in direct.check_points(SLEWS, LOADS)}


def test_check_points_lie_on_the_grid_and_between_it_in_both_axes():
    points = {name: (slew, load) for name, slew, load in direct.check_points(SLEWS, LOADS)}
    assert points["on/first"] == (0.02, 0.0067)
    assert points["on/middle"] == (0.3, 0.0527)
    assert points["on/last"] == (1.2, 0.1357)
    assert points["between/first"] == pytest.approx((0.06, 0.0297))
    assert points["between/middle"] == pytest.approx((0.2, 0.0942))
    # the last interval of both axes
    assert points["between/last"] == pytest.approx((0.75, 0.0942))
    for name, (slew, load) in points.items():
        if name.startswith("between/"):
            assert slew not in SLEWS and load not in LOADS


def test_interpolation_between_points_is_against_a_hand_calculation():
    # centre of the last interval: the mean of its four corners
    assert interpolated()["between/last"] == pytest.approx((0.220 + 0.390 + 0.380 + 0.600) / 4)


def test_tables_that_match_their_runs_pass():
    items = direct.compare(written(), runs_from(interpolated()), BOUND, PS_PER_NS)
    assert len(items) == 6 and all(item.passed for item in items)


@pytest.mark.parametrize("point", ["on/last", "between/middle"])
def test_table_just_past_five_percent_fails(point):
    values = interpolated()
    table = values[point]
    values[point] = table / 0.9495    # the table reads 5.05 % below its run
    items = {item.name.rsplit("/", 2)[-2] + "/" + item.name.rsplit("/", 1)[-1]: item
             for item in direct.compare(written(), runs_from(values), BOUND, PS_PER_NS)}
    assert not items[point].passed
    assert sum(not item.passed for item in items.values()) == 1
    values[point] = table / 0.9505
    assert all(item.passed for item in direct.compare(written(), runs_from(values), BOUND, PS_PER_NS))


@pytest.mark.parametrize("sign", [1, -1])
def test_small_table_value_just_past_two_ps_fails(sign):
    values = interpolated()
    table = values["on/first"]    # 30 ps, where 5 % is less than 2 ps
    values["on/first"] = table + sign * 0.00201
    assert not all(item.passed for item in direct.compare(written(), runs_from(values), BOUND, PS_PER_NS))
    values["on/first"] = table + sign * 0.00199
    assert all(item.passed for item in direct.compare(written(), runs_from(values), BOUND, PS_PER_NS))


def test_run_missing_at_a_point_is_an_error():
    values = interpolated()
    del values["between/first"]
    with pytest.raises(ScanError, match="no direct run at between/first"):
        direct.compare(written(), runs_from(values), BOUND, PS_PER_NS)


@pytest.mark.parametrize("key, shift", [("slew", 0.001), ("load", 0.0004)])
def test_run_at_another_slew_or_load_than_its_point_is_an_error(key, shift):
    runs = runs_from(interpolated())
    runs["on/middle"][key] += shift
    with pytest.raises(ScanError, match="on/middle lies at"):
        direct.compare(written(), runs, BOUND, PS_PER_NS)


@pytest.mark.parametrize("shift, passes", [(1.09e-7, True), (1.11e-7, False), (-1.11e-7, False)])
def test_loads_of_the_rise_and_fall_tables_meet_within_the_written_digits(shift, passes):
    # index 0.0527 and capacitance 0.0057 are each kept to six digits, in units
    # of 1e-7 and 1e-8, so the two external loads may part by 1.1e-7
    own = {"rise": 0.0057, "fall": 0.0051}
    assert direct.same_load(0.047, 0.047 + shift, 0.0527, own) is passes
    assert direct.written_unit(0.0527) == pytest.approx(1e-7)
    assert direct.written_unit(0.0057) == pytest.approx(1e-8)


def test_group_with_a_condition_is_refused():
    cell = written()
    cell["groups"][0]["when"] = "(A)"
    with pytest.raises(ScanError, match="has a condition"):
        direct.compare(cell, runs_from(interpolated()), BOUND, PS_PER_NS)


def test_index_below_the_written_capacitance_leaves_no_external_load():
    assert direct.external(0.0067, "rise", {"rise": 0.0057}) == pytest.approx(0.001)
    with pytest.raises(ScanError, match="leaves no external load"):
        direct.external(0.0057, "rise", {"rise": 0.0057})


# ---------------------------------------------------------------------------
# Written library
# ---------------------------------------------------------------------------
def test_missing_library_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="missing library"):
        direct.written_cell(tmp_path / "none.lib", "sg13g2_ebufn_2")


def test_garbled_library_is_an_error(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (sg13g2_ebufn_2) { pin (Z) { ")
    with pytest.raises(ScanError, match="cannot parse"):
        direct.written_cell(path, "sg13g2_ebufn_2")


def test_cell_missing_from_the_library_is_an_error():
    with pytest.raises(ScanError, match="is not in"):
        direct.written_cell(ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib", "nokit_ebufn")


def test_cell_without_a_three_state_output_is_refused():
    with pytest.raises(ScanError, match="has 0 three-state outputs"):
        direct.written_cell(ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib", "sg13g2_inv_1")


def test_written_ebufn_reads_its_z_capacitance_and_three_groups():
    cell = direct.written_cell(ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib", "sg13g2_ebufn_2")
    assert cell["output"] == "Z" and set(cell["capacitance"]) == {"rise", "fall"}
    assert [group["timing_type"] for group in cell["groups"]] == \
        ["combinational", "three_state_enable", "three_state_disable"]
    rise = cell["groups"][0]["tables"]["cell_rise"]["index_2"][0]
    fall = cell["groups"][0]["tables"]["cell_fall"]["index_2"][0]
    assert rise - cell["capacitance"]["rise"] == pytest.approx(0.001, abs=1e-6)
    assert fall - cell["capacitance"]["fall"] == pytest.approx(0.001, abs=1e-6)
