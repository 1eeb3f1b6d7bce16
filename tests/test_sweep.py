# ---------------------------------------------------------------------------
# test_sweep.py   Sweep decks, windows and the study data
# ---------------------------------------------------------------------------
import dataclasses

import pytest

from conftest import CASES
from impact_scan import characterise, corners, sweep
from impact_scan.corners import kit_file
from impact_scan.errors import ScanError
from impact_scan.spice import cache_key, run_deck

PLAN = sweep.study()
CELL = "sg13g2_inv_1"


def deck(kit_typ, arcs_typ, process="ss", temp=-40.0, plan=PLAN):
    return sweep.sweep_deck(CELL, kit_typ["cells"][CELL], arcs_typ[CELL], process, temp, kit_typ["header"], plan)


def release_1_window(kit_typ, vdd):
    """The arc deck's window after its lead: two ramps, the lead and the load's share."""
    header = kit_typ["header"]
    slew, load = sweep.reference_point(CELL, kit_typ["cells"][CELL], PLAN.reference_corner)
    time_scale, load_scale = characterise.units(header)
    spread = characterise.ramp_per_slew(time_scale, header["thresholds"]["slew_derate_from_library"],
                                        characterise.shares(header["thresholds"]))
    return 2 * slew * spread + characterise.LEAD_S + characterise.SETTLE_S_V_PER_F * load * load_scale / vdd


def test_study_supplies_run_down_with_the_shipped_ones_between():
    assert PLAN.supplies[0] == 1.50 and PLAN.supplies[-1] == 0.60 and len(PLAN.supplies) == 21
    assert 1.08 in PLAN.supplies and 1.32 in PLAN.supplies
    assert PLAN.fit_supplies == (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)


@pytest.mark.parametrize("change, says", [("supply_step     = 0.05", "supply_step     = 0.07"),
                                          ("between_steps   = [1.08, 1.32]", "between_steps   = [1.08, 1.62]"),
                                          ('processes        = ["tt", "ss"]', 'processes        = ["tt", "nokit"]'),
                                          ("held_out_pct = 5.0", "held_out_pct = fast"),
                                          ("fit_temperatures = [-40, 25, 125]", "fit_temperatures = [-40, 30, 125]")])
def test_garbled_study_data_is_an_error(tmp_path, change, says):
    path = tmp_path / "study.toml"
    path.write_text(sweep.STUDY.read_text().replace(change, says))
    with pytest.raises(ScanError, match="IS-1(00|210)"):
        sweep.study(path)


def test_two_temperatures_and_two_processes_never_share_a_key(kit_typ, arcs_typ):
    keys = {cache_key(deck(kit_typ, arcs_typ, process, temp).text)
            for process in ("tt", "ss") for temp in (-40.0, 125.0)}
    assert len(keys) == 4


def test_arc_names_hold_side_state_edge_and_process(arcs_typ):
    state = arcs_typ["sg13g2_a21oi_1"]["arcs"][2]["states"][1]
    assert sweep.arc_name("sg13g2_a21oi_1", "B1", state, "fall", "ss") == "sg13g2_a21oi_1/B1/A1=0,A2=1/fall/ss"
    assert sweep.arc_name(CELL, "A", arcs_typ[CELL]["arcs"][0]["states"][0], "rise", "tt") == \
        "sg13g2_inv_1/A/-/rise/tt"


def test_point_that_settles_after_the_release_1_window_yields_its_delay(kit_typ, arcs_typ, tmp_path):
    alone = dataclasses.replace(PLAN, supplies=(0.60,))
    states = run_deck(deck(kit_typ, arcs_typ, plan=alone), tmp_path / "cache", tmp_path / "runs")
    window = release_1_window(kit_typ, 0.60)
    for edge in sweep.EDGES:
        assert states[0]["delays"][edge][0] > window


def test_point_that_may_not_lengthen_its_window_fails(kit_typ, arcs_typ, tmp_path):
    fixed = dataclasses.replace(PLAN, supplies=(0.60,), window_extensions=0)
    with pytest.raises(ScanError, match="IS-411.*does not settle"):
        run_deck(deck(kit_typ, arcs_typ, plan=fixed), tmp_path / "cache", tmp_path / "runs")


def test_window_that_follows_the_supply_above_gives_the_delay_of_a_point_alone(kit_typ, arcs_typ, tmp_path):
    followed = dataclasses.replace(PLAN, supplies=(0.70, 0.65, 0.60))
    alone = dataclasses.replace(PLAN, supplies=(0.60,))
    chained = run_deck(deck(kit_typ, arcs_typ, plan=followed), tmp_path / "cache", tmp_path / "runs")
    single = run_deck(deck(kit_typ, arcs_typ, plan=alone), tmp_path / "cache", tmp_path / "runs")
    for edge in sweep.EDGES:
        assert chained[0]["delays"][edge][-1] == pytest.approx(single[0]["delays"][edge][0], rel=2e-3)


def test_sweep_corner_takes_the_process_section(typ):
    corner = sweep.sweep_corner("ss", -40.0, 1.5)
    assert corner.section == corners.kit_data()["sections"]["ss"] and corner.temp == -40.0


def test_a_sweep_session_that_fails_fails_the_sweep(kit_typ, arcs_typ, monkeypatch, own_cache):
    plan = dataclasses.replace(PLAN, supplies=(0.60,), processes=("tt",), temperatures=(25.0,))
    real = sweep.sweep_deck

    def failing(*args, **kwargs):
        deck = real(*args, **kwargs)
        deck.text = deck.text.replace(str(kit_file("netlist")), str(CASES / "broken_netlist.spice"))
        return deck
    monkeypatch.setattr(sweep, "sweep_deck", failing)
    with pytest.raises(ScanError, match="IS-320 1 of 1 decks failed"):
        sweep.run([CELL], kit_typ, arcs_typ, plan)
