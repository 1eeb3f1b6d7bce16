# ---------------------------------------------------------------------------
# test_measure.py   Delay, slew and capacitance of one point
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from impact_scan import characterise
from impact_scan.characterise import SETTLE_TOLERANCE, point_edges, reduce_session, shares
from impact_scan.corners import ROOT, kit_file
from impact_scan.grids import arc_bound, interpolate, miss
from impact_scan.errors import ScanError
from impact_scan.spice import DeckTemplate, run_deck

PS = 1e-12
VDD = 1.2


@pytest.fixture
def context(kit_typ, typ):
    return {"share": shares(kit_typ["header"]["thresholds"]), "derate": 1.0, "corner": typ}


def falling_output(**changes):
    """Each input edge starts at 100 ps with a 50 ps ramp, so the input crosses
    50 % at 125 ps. On the rising input the output falls 40 ps later with a
    30 ps 20-80 % time; on the falling input it rises 70 ps later with 55 ps."""
    values = {"t1_1": 100 * PS, "tstop_1": 900 * PS, "ramp_1": 50 * PS,
              "cross_mid_1": 165 * PS, "cross_hi_1": 150 * PS, "cross_lo_1": 180 * PS,
              "initial_1": VDD, "final_1": 0.0, "charge_1": -3e-15 * VDD, "charge_ramp_1": -2e-15 * VDD,
              "charge_switch_1": -2.2e-15 * VDD,
              "t1_2": 100 * PS, "tstop_2": 900 * PS, "ramp_2": 50 * PS,
              "cross_mid_2": 195 * PS, "cross_lo_2": 170 * PS, "cross_hi_2": 225 * PS,
              "initial_2": 0.0, "final_2": VDD, "charge_2": 2.5e-15 * VDD, "charge_ramp_2": 1.5e-15 * VDD,
              "charge_switch_2": 1.8e-15 * VDD}
    values.update(changes)
    return values


def test_delay_and_slew_against_a_hand_calculation(context):
    edges = point_edges(falling_output(), False, VDD, context, "hand")
    assert edges["fall"]["delay"] == pytest.approx(40 * PS)
    assert edges["fall"]["slew"] == pytest.approx(30 * PS)
    assert edges["rise"]["delay"] == pytest.approx(70 * PS)
    assert edges["rise"]["slew"] == pytest.approx(55 * PS)
    assert edges["capacitance"] == {"rise": pytest.approx(3e-15), "fall": pytest.approx(2.5e-15)}
    assert edges["ramp_capacitance"] == {"rise": pytest.approx(2e-15), "fall": pytest.approx(1.5e-15)}
    assert edges["switch_capacitance"] == {"rise": pytest.approx(2.2e-15), "fall": pytest.approx(1.8e-15)}


def test_each_edge_key_holds_its_own_edge(context):
    """A positive-unate state rises on the first edge; the same crossings then
    give the rise key the first edge's numbers."""
    values = falling_output(initial_1=0.0, final_1=VDD, initial_2=VDD, final_2=0.0)
    edges = point_edges(values, True, VDD, context, "hand")
    assert edges["rise"]["delay"] == pytest.approx(40 * PS)
    assert edges["fall"]["delay"] == pytest.approx(70 * PS)


def test_slew_is_divided_by_the_derate(context):
    context = {**context, "derate": 0.5}
    assert point_edges(falling_output(), False, VDD, context, "hand")["fall"]["slew"] == pytest.approx(60 * PS)


def test_negative_delay_of_a_complete_edge_is_kept(context):
    values = falling_output(cross_mid_1=110 * PS, cross_hi_1=105 * PS, cross_lo_1=118 * PS)
    assert point_edges(values, False, VDD, context, "hand")["fall"]["delay"] == pytest.approx(-15 * PS)


@pytest.mark.parametrize("level", ["initial_1", "final_1", "initial_2", "final_2"])
def test_output_just_past_the_settle_limit_fails(context, level):
    rail = falling_output()[level]
    step = SETTLE_TOLERANCE * VDD
    inside = rail - 0.99 * step if rail else 0.99 * step
    outside = rail - 1.01 * step if rail else 1.01 * step
    point_edges(falling_output(**{level: inside}), False, VDD, context, "hand")
    with pytest.raises(ScanError, match="hand: "):
        point_edges(falling_output(**{level: outside}), False, VDD, context, "hand")


@pytest.mark.parametrize("name, value", [("cross_mid_1", 99 * PS), ("cross_lo_2", 901 * PS)])
def test_crossing_outside_its_window_fails(context, name, value):
    with pytest.raises(ScanError, match="outside its window"):
        point_edges(falling_output(**{name: value}), False, VDD, context, "hand")


def session_context(context, arcs_typ):
    arcs = arcs_typ["sg13g2_inv_1"]["arcs"]
    return {**context, "cell": "sg13g2_inv_1", "arcs": arcs, "states": [(0, 0, arcs[0]["states"][0])],
            "slews": [0.1], "loads": [0.01], "time_scale": 1e-9, "load_scale": 1e-12}


def measured(**changes):
    values = {f"point/0/0/0/{name}": value for name, value in falling_output(**changes).items()}
    values["session/complete"] = 1.0
    return values


def test_session_tables_are_in_library_units(context, arcs_typ):
    result = reduce_session(measured(), session_context(context, arcs_typ))
    tables = result["states"][0]["tables"]
    assert tables["cell_fall"] == [[pytest.approx(0.040)]]
    assert tables["rise_transition"] == [[pytest.approx(0.055)]]
    assert result["states"][0]["capacitance"]["rise"] == [[pytest.approx(0.003)]]
    assert result["states"][0]["ramp_capacitance"]["fall"] == [[pytest.approx(0.0015)]]


def test_missing_measurement_names_cell_arc_and_point(context, arcs_typ):
    values = measured()
    del values["point/0/0/0/cross_lo_2"]
    with pytest.raises(ScanError, match="sg13g2_inv_1 at typ_1p20V_25C, arc A .*slew 0.1 load 0.01: "
                                        "missing measurement cross_lo_2"):
        reduce_session(values, session_context(context, arcs_typ))


@pytest.mark.parametrize("name, edge", [("charge_1", "rise"), ("charge_ramp_2", "fall"), ("charge_switch_1", "rise")])
def test_non_positive_input_charge_fails(context, arcs_typ, name, edge):
    """The rising input draws charge from its source, so its charge is negative."""
    value = 1e-18 if name.endswith("_1") else -1e-18
    with pytest.raises(ScanError, match=f"input charge of the {edge} edge"):
        reduce_session(measured(**{name: value}), session_context(context, arcs_typ))


# ---------------------------------------------------------------------------
# Against ngspice
# ---------------------------------------------------------------------------
def inv_delays(one_point, corner, own_cache, **changes):
    result = run_deck(one_point(corner, **changes))
    return result["states"][0]["tables"]


def test_cold_and_hot_decks_differ(one_point, typ, own_cache):
    """At 1.2 V the supply lies close to the temperature-inversion point, so the
    decks run at 0.8 V, where the cold inverter is clearly the slower one."""
    cold = inv_delays(one_point, typ, own_cache, temp=-40.0, vdd=0.8)
    hot = inv_delays(one_point, typ, own_cache, temp=125.0, vdd=0.8)
    for kind in ("cell_rise", "cell_fall"):
        assert hot[kind][0][0] / cold[kind][0][0] < 0.9


def ac_capacitance(tmp_path):
    text = DeckTemplate((CASES / "inv_input_ac.sp").read_text()).substitute(
        models=kit_file("models"), netlist=kit_file("netlist"))
    (tmp_path / "deck.sp").write_text(text)
    shutil.copy(kit_file("spiceinit"), tmp_path / ".spiceinit")
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}).stdout
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("ac/")]
    assert len(values) == 2, output[-2000:]
    return sum(values) / 2


def test_inverter_input_capacitance_against_ac_small_signal(one_point, typ, own_cache, tmp_path):
    """The full-swing charge also holds the Miller charge of the gate-drain
    overlap, which the AC value at a static rail lacks, so it lies above the
    AC value, by well under a factor of 2."""
    result = run_deck(one_point(typ, slew=0.0186, load=0.001))
    capacitance = result["states"][0]["capacitance"]
    ac = ac_capacitance(tmp_path) / 1e-12
    for edge in ("rise", "fall"):
        assert 1.0 < capacitance[edge][0][0] / ac < 1.6


def test_default_transition_between_points_meets_the_greatest_state(one_point, typ, own_cache, arcs_typ):
    """Near this point two B1 states of a21oi_1 tie on delay while their fall
    transitions differ by about a quarter, so a default that followed the
    slowest state stepped here. The committed sample is read between its points
    and compared with the greatest direct transition over the B1 states."""
    slew, load = 1.9055, 0.001289
    sample = parse_liberty((ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib").read_text())
    output = sample.get_group("cell", "sg13g2_a21oi_1").get_group("pin", "Y")
    default = next(group for group in output.get_groups("timing")
                   if group["related_pin"].value == "B1" and "when" not in group)
    table = default.get_group("fall_transition")
    written = interpolate(table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
                          table.get_array("values").tolist(), slew, load)

    result = run_deck(one_point(typ, cell="sg13g2_a21oi_1", slew=slew, load=load))
    b1 = next(index for index, arc in enumerate(arcs_typ["sg13g2_a21oi_1"]["arcs"]) if arc["related_pin"] == "B1")
    transitions = [entry["tables"]["fall_transition"][0][0] for entry in result["states"] if entry["arc"] == b1]
    assert len(transitions) == 3
    assert miss(written, max(transitions), arc_bound(), 1000) < 1


@pytest.mark.parametrize("slew, load", [(2.5074, 0.1872), (0.3294, 0.5184)])
def test_strong_cell_edge_matches_a_fine_step_run(one_point, typ, own_cache, monkeypatch, slew, load):
    """buf_8's output edge is far shorter than the window that a slow input or a
    heavy load sets. With the window's own step alone, its fall transition read
    7.6 % and 2.8 % above a run of 4000 points per window at these two points."""
    normal = run_deck(one_point(typ, cell="sg13g2_buf_8", slew=slew, load=load))["states"][0]["tables"]
    monkeypatch.setattr(characterise, "POINTS_PER_WINDOW", 4000)
    fine = run_deck(one_point(typ, cell="sg13g2_buf_8", slew=slew, load=load))["states"][0]["tables"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert normal[kind][0][0] == pytest.approx(fine[kind][0][0], rel=0.005), kind


def test_edge_step_count_reaches_the_deck(one_point, typ, monkeypatch):
    monkeypatch.setattr(characterise, "STEPS_PER_EDGE", 17)
    assert "let steps_per_edge = 17" in one_point(typ).text


def test_output_that_has_not_reached_its_far_threshold_lengthens_the_window_first(tmp_path):
    # sg13g2_mux2_1 S at 0.90 V and -40 C: at the fastest slew and lightest
    # load the output has not crossed 20 % at the end of the first window
    from impact_scan import arcs as arc_stage, kit as kit_stage
    from impact_scan.corners import corner
    cold = corner("low_power_cold")
    kit_data = kit_stage.read_kit(cold, ["sg13g2_mux2_1"])
    cell_arcs = arc_stage.build_arcs(kit_data)["sg13g2_mux2_1"]
    select = {**cell_arcs, "arcs": [arc for arc in cell_arcs["arcs"] if arc["related_pin"] == "S"]}
    deck = characterise.arc_deck("sg13g2_mux2_1", kit_data["cells"]["sg13g2_mux2_1"], select, cold,
                                 kit_data["header"], ([0.0186], [0.001]))
    result = run_deck(deck, tmp_path / "cache", tmp_path / "runs")
    first_window = 2 * 0.0186 / 0.6 + 0.1 + 36 * 0.001 / 0.9
    delays = [state["tables"][kind][0][0] for state in result["states"] for kind in ("cell_rise", "cell_fall")]
    assert min(delays) > 0 and max(delays) > first_window
