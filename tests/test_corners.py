# ---------------------------------------------------------------------------
# test_corners.py   Corners, their headers, keys and the one build pool
# ---------------------------------------------------------------------------
import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from impact_scan import bench, corners, kit, libraries, liberty, runner, spice
from impact_scan.errors import ScanError
from impact_scan.spice import Deck, Usage, cache_key

SHIPPED = ["typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C",
           "fast_1p65V_m40C"]


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------
def test_unknown_corner_is_refused_with_the_known_list():
    with pytest.raises(ScanError, match=r"IS-105 unknown corner 'nokit' \(known: typ_1p20V_25C, .*low_power_hot\)"):
        corners.corner("nokit")
    with pytest.raises(ScanError, match="IS-105"):
        corners.expand(["shipped", "nokit"])


def test_shipped_stands_for_the_six_corners_with_a_kit_liberty():
    assert corners.expand(["shipped"]) == SHIPPED
    assert corners.expand(["slow_1p08V_125C", "shipped"]) == ["slow_1p08V_125C"] + \
        [name for name in SHIPPED if name != "slow_1p08V_125C"]
    assert corners.expand(["low_power_cold"]) == ["low_power_cold"]


def test_cell_sets_carry_their_corners():
    assert corners.cell_set("sample").corners == SHIPPED + ["low_power_cold", "low_power_hot"]
    assert corners.cell_set("full").cells_at("low_power_cold") == \
        [name for name in corners.cell_set("full").cells if name != "sg13g2_ebufn_2"]
    assert corners.cell_set("threestate").corners == ["typ_1p20V_25C"]
    assert "sg13g2_ebufn_2" in corners.cell_set("threestate").cells
    assert "sg13g2_ebufn_2" not in corners.cell_set("sample").cells


# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def two_corners():
    found = {}
    for name in ("typ_1p20V_25C", "slow_1p08V_125C"):
        corner = corners.corner(name)
        found[name] = (corner, kit.read_kit(corner, ["sg13g2_inv_1"]))
    return found


def test_each_corner_reads_its_own_kit_liberty(two_corners):
    for name, (_, data) in two_corners.items():
        assert data["liberty"].endswith(f"sg13g2_stdcell_{name}.lib")


def test_each_written_header_holds_its_own_corner(two_corners):
    written = {}
    for name, (corner, data) in two_corners.items():
        shipped = kit.read_liberty(corners.kit_file("liberty", corner=name))
        library = liberty.library_group(corner, f"impact_scan_{name}", data, {})
        own = {attribute.name: attribute.value for attribute in library.attributes}
        assert float(own["nom_voltage"]) == float(shipped["nom_voltage"])
        assert float(own["nom_temperature"]) == float(shipped["nom_temperature"])
        conditions = library.get_group("operating_conditions")
        assert float(conditions["voltage"]) == corner.vdd and float(conditions["temperature"]) == corner.temp
        written[name] = (own["nom_voltage"], own["nom_temperature"])
    assert written["typ_1p20V_25C"] != written["slow_1p08V_125C"]


# ---------------------------------------------------------------------------
# Decks and keys
# ---------------------------------------------------------------------------
def test_two_corners_share_no_run_folder(one_point):
    keys = [cache_key(one_point(corners.corner(name)).text) for name in SHIPPED]
    assert len({key[:16] for key in keys}) == len(SHIPPED)


def test_decks_of_one_arc_at_minus_40_and_125_c_differ(one_point, typ):
    cold, hot = one_point(typ, temp=-40.0).text, one_point(typ, temp=125.0).text
    assert ".temp -40" in cold and ".temp 125" in hot
    assert cache_key(cold) != cache_key(hot)


# ---------------------------------------------------------------------------
# One pool
# ---------------------------------------------------------------------------
class Recording(ThreadPoolExecutor):
    def __init__(self):
        super().__init__(max_workers=1)
        self.names = []

    def submit(self, job):
        deck = job.args[0]
        self.names.append(deck.name)
        return super().submit(lambda: ({"name": deck.name}, Usage(), None))


@pytest.mark.parametrize("weights, first", [((1, 5), "b"), ((5, 1), "a")])
def test_heaviest_deck_starts_first_and_results_keep_their_order(weights, first):
    decks = [Deck("a", "", weight=weights[0]), Deck("b", "", weight=weights[1])]
    executor = Recording()
    results = runner.run_all(decks, executor=executor)
    executor.shutdown()
    assert executor.names[0] == first
    assert [result["name"] for result in results] == ["a", "b"]


def test_a_cell_of_two_sets_is_characterised_once_per_corner(monkeypatch):
    asked, written = {}, []
    monkeypatch.setattr(libraries, "characterise_cells",
                        lambda wanted, workers: asked.update(wanted) or
                        ({corner: {cell: cell for cell in cells} for corner, cells in wanted.items()},
                         {corner: 0.0 for corner in wanted}))
    monkeypatch.setattr(libraries, "write_corner",
                        lambda corner, cell_set, results: written.append((cell_set.name, corner, sorted(results))))
    sample = dataclasses.replace(corners.cell_set("sample"), corners=["typ_1p20V_25C", "slow_1p08V_125C"])
    libraries.build([sample, corners.cell_set("threestate")])
    assert asked["typ_1p20V_25C"] == sample.cells[:3] + ["sg13g2_buf_8", "sg13g2_ebufn_2"]
    assert asked["slow_1p08V_125C"] == sample.cells
    assert len(written) == 3 and ("threestate", "typ_1p20V_25C", sorted(corners.cell_set("threestate").cells)) \
        in written


def test_unchanged_rerun_runs_no_session_again(own_cache, kit_typ, arcs_typ):
    # sg13g2_inv_1 at one corner: its arc session, its pin A and one reference driver
    build = bench.build_times(["typ_1p20V_25C"], ["sg13g2_inv_1"], 2, arcs_typ, {"typ_1p20V_25C": kit_typ})
    assert build["sessions"] == 3
    assert build["rerun"] == 0
    assert spice.CACHE == own_cache / "cache"


# ---------------------------------------------------------------------------
# Windows at a slow corner
# ---------------------------------------------------------------------------
def a21oi_slow_point(one_point):
    return one_point(corners.corner("slow_1p08V_125C"), cell="sg13g2_a21oi_1", slew=0.0186, load=0.001)


def test_window_is_lengthened_until_the_output_settles(one_point, own_cache):
    deck = a21oi_slow_point(one_point)
    values = spice.run_deck(Deck(deck.name, deck.text))
    # A2 falling with A1 high: the output climbs through one pull-up device. The
    # first window is 2 ramps of 31 ps, 100 ps and 36 ns V/pF x 1 fF / 1.08 V,
    # 195.3 ps after the 100 ps lead, and it is doubled once.
    assert values["point/1/0/0/tstop_2"] == pytest.approx(100e-12 + 2 * 195.3e-12, rel=1e-3)
    assert abs(values["point/1/0/0/final_2"] - 1.08) <= 0.01 * 1.08
    deck.check(values)


def test_a_window_that_may_not_grow_leaves_the_output_unsettled(one_point, own_cache, monkeypatch):
    from impact_scan import characterise
    monkeypatch.setattr(characterise, "EXTENSIONS", 0)
    deck = a21oi_slow_point(one_point)
    with pytest.raises(ScanError, match="IS-411 .*arc A2 .*falling-input window"):
        spice.run_deck(deck)
