# ---------------------------------------------------------------------------
# test_threestate.py   Enable, disable and floating-output measurements
# ---------------------------------------------------------------------------
import pytest

from conftest import function_cell
from impact_scan import arcs, characterise, kit, liberty, spice, threestate
from impact_scan.characterise import SETTLE_TOLERANCE, cell_grid, cell_result, three_state_tables
from impact_scan.errors import ScanError

CELL = "sg13g2_ebufn_2"
PS = 1e-12
VDD = 1.2


@pytest.fixture(scope="module")
def ebufn(typ):
    data = kit.read_kit(typ, [CELL])
    return data, arcs.build_arcs(data)[CELL]


def one_point(deck_builder, ebufn, typ, slew=0.1, load=0.01):
    data, cell_arcs = ebufn
    return deck_builder(CELL, data["cells"][CELL], cell_arcs, typ, data["header"], ([slew], [load]))


# ---------------------------------------------------------------------------
# Arcs and grid
# ---------------------------------------------------------------------------
def test_ebufn_arcs_take_their_edges_from_the_driven_level(ebufn):
    _, cell_arcs = ebufn
    by_type = {arc["timing_type"]: arc for arc in cell_arcs["arcs"]}
    assert by_type["combinational"]["states"][0]["side"] == {"TE_B": 0}
    assert by_type["three_state_enable"]["timing_sense"] == "negative_unate"
    assert by_type["three_state_disable"]["timing_sense"] == "positive_unate"
    assert {state["edge"]: state["side"] for state in by_type["three_state_enable"]["states"]} == \
        {"rise": {"A": 1}, "fall": {"A": 0}}
    # 0 to Z is the disable arc's rise
    assert {state["edge"]: state["side"] for state in by_type["three_state_disable"]["states"]} == \
        {"rise": {"A": 0}, "fall": {"A": 1}}
    assert cell_arcs["floating"] == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]


def test_enable_pin_that_drives_only_one_level_is_an_error():
    cell = function_cell("A", ["A", "TE_B"], "Z")
    cell["pins"]["Z"]["three_state"] = "TE_B * A"
    with pytest.raises(ScanError, match="needs one side state for each edge"):
        arcs.cell_arcs("made_up", cell)


def test_z_loads_are_the_kit_index_less_the_kit_capacitance_of_each_edge(ebufn):
    data, _ = ebufn
    cell = data["cells"][CELL]
    slews, loads = cell_grid(CELL, cell, "Z")
    assert loads[0] == pytest.approx(0.001, abs=1e-12)
    for table in ("cell_rise", "cell_fall"):
        edge = table.removeprefix("cell_")
        kit_index = cell["grids"]["Z"]["combinational"][table]["index_2"]
        own = cell["pins"]["Z"]["kit_capacitance"][edge]
        assert loads == pytest.approx([load - own for load in kit_index], rel=1e-5)


def with_kit_capacitance(ebufn, rise: float, fall: float) -> dict:
    """The kit's ebufn_2 with other Z capacitances, its index unchanged."""
    cell = {**ebufn[0]["cells"][CELL], "pins": {**ebufn[0]["cells"][CELL]["pins"]}}
    cell["pins"]["Z"] = {**cell["pins"]["Z"], "kit_capacitance": {"rise": rise, "fall": fall}}
    return cell


def test_z_loads_that_differ_between_edges_are_an_error(ebufn):
    with pytest.raises(ScanError, match="grids are missing or differ"):
        cell_grid(CELL, with_kit_capacitance(ebufn, 0.0044993, 0.0064), "Z")


def test_z_capacitance_above_the_first_index_is_an_error(ebufn):
    with pytest.raises(ScanError, match="first external load"):
        cell_grid(CELL, with_kit_capacitance(ebufn, 0.0054993, 0.00840361), "Z")


def test_written_z_index_is_the_external_load_plus_the_own_capacitance_of_each_edge():
    result = {"loads": [0.001, 0.05], "output_capacitance": {"rise": 0.0057, "fall": 0.0051}}
    index = liberty.output_index(result, "Z", True)
    assert index["rise"] == pytest.approx([0.0067, 0.0557])
    assert index["fall"] == pytest.approx([0.0061, 0.0551])
    assert liberty.output_index(result, "Y", False) == {"rise": [0.001, 0.05], "fall": [0.001, 0.05]}


# ---------------------------------------------------------------------------
# Enable
# ---------------------------------------------------------------------------
def enabling(rises: bool, delay_ps: float, slew_ps: float, **changes) -> dict:
    """TE_B falls from 100 ps over a 50 ps ramp and crosses 50 % at 125 ps."""
    start, final = (0.0, VDD) if rises else (VDD, 0.0)
    first, second = (125 + delay_ps - slew_ps / 2, 125 + delay_ps + slew_ps / 2)
    low, high = (first, second) if rises else (second, first)
    values = {"t1_2": 100 * PS, "tstop_2": 900 * PS, "ramp_2": 50 * PS,
              "cross_mid_2": (125 + delay_ps) * PS, "cross_lo_2": low * PS, "cross_hi_2": high * PS,
              "initial_2": start, "final_2": final, "charge_2": 6e-15 * VDD, "charge_ramp_2": 4e-15 * VDD,
              "charge_switch_2": 4.5e-15 * VDD}
    values.update(changes)
    return values


def measured_states(*states: dict) -> dict:
    return {f"point/{index}/0/0/{name}": value
            for index, values in enumerate(states) for name, value in values.items()}


def test_each_enable_key_holds_its_own_edge(ebufn, typ):
    deck = one_point(threestate.enable_deck, ebufn, typ)
    # state 0 is A low (Z falls), state 1 is A high (Z rises)
    session = deck.check(measured_states(enabling(False, 40, 30), enabling(True, 70, 55)))
    by_state = {entry["state"]: entry["tables"] for entry in session["states"]}
    assert by_state[0] == {"cell_fall": [[pytest.approx(0.040)]], "fall_transition": [[pytest.approx(0.030)]]}
    assert by_state[1] == {"cell_rise": [[pytest.approx(0.070)]], "rise_transition": [[pytest.approx(0.055)]]}
    assert session["states"][0]["capacitance"] == {"fall": [[pytest.approx(0.006)]]}
    assert session["states"][0]["ramp_capacitance"] == {"fall": [[pytest.approx(0.004)]]}
    assert session["states"][0]["switch_capacitance"] == {"fall": [[pytest.approx(0.0045)]]}


def test_enable_with_z_not_at_the_other_rail_fails_the_point(ebufn, typ):
    deck = one_point(threestate.enable_deck, ebufn, typ)
    past = VDD - 1.01 * SETTLE_TOLERANCE * VDD
    inside = VDD - 0.99 * SETTLE_TOLERANCE * VDD
    deck.check(measured_states(enabling(False, 40, 30, initial_2=inside), enabling(True, 70, 55)))
    with pytest.raises(ScanError, match="output starts the falling-input edge at"):
        deck.check(measured_states(enabling(False, 40, 30, initial_2=past), enabling(True, 70, 55)))


def test_group_of_a_three_state_arc_takes_each_table_from_its_own_edge(ebufn):
    _, cell_arcs = ebufn
    arc = next(arc for arc in cell_arcs["arcs"] if arc["timing_type"] == "three_state_enable")
    entries = [{"state": 0, "tables": {"cell_fall": [[0.04]], "fall_transition": [[0.03]]}},
               {"state": 1, "tables": {"cell_rise": [[0.07]], "rise_transition": [[0.055]]}}]
    assert three_state_tables(arc, entries, 1) == {"cell_rise": [[0.07]], "cell_fall": [[0.04]],
                                                   "rise_transition": [[0.055]], "fall_transition": [[0.03]]}


def test_three_state_arc_missing_a_te_b_state_is_an_error(ebufn):
    _, cell_arcs = ebufn
    arc = next(arc for arc in cell_arcs["arcs"] if arc["timing_type"] == "three_state_enable")
    entries = [{"state": 1, "tables": {"cell_rise": [[0.07]], "rise_transition": [[0.055]]}}]
    with pytest.raises(ScanError, match="no state for cell_fall, fall_transition"):
        three_state_tables(arc, entries, 1)


def test_cell_result_without_a_te_b_state_session_is_an_error(ebufn):
    _, cell_arcs = ebufn
    session = {"slews": [0.1], "loads": [0.01], "states": []}
    with pytest.raises(ScanError, match="sessions hold states"):
        cell_result(cell_arcs, [session])


# ---------------------------------------------------------------------------
# Disable
# ---------------------------------------------------------------------------
def disabling(driven: int, delay_ps: float, **changes) -> dict:
    """TE_B rises from 100 ps over a 50 ps ramp and crosses 50 % at 125 ps."""
    initial = -100e-6 if driven == 0 else 60e-6
    values = {"t1_1": 100 * PS, "tstop_1": 1200 * PS, "ramp_1": 50 * PS,
              "cross_share_1": (125 + delay_ps) * PS,
              "initial_1": initial, "final_1": initial * 1e-4, "charge_1": -5e-15 * VDD,
              "charge_ramp_1": -3e-15 * VDD, "charge_switch_1": -3.5e-15 * VDD}
    values.update(changes)
    return values


def test_each_disable_key_holds_its_own_edge(ebufn, typ):
    deck = one_point(threestate.disable_deck, ebufn, typ)
    # state 0 drives 0 (0 to Z, the rise), state 1 drives 1 (1 to Z, the fall)
    session = deck.check(measured_states(disabling(0, 38), disabling(1, 22)))
    by_state = {entry["state"]: entry["tables"] for entry in session["states"]}
    assert by_state[0] == {"cell_rise": [[pytest.approx(0.038)]], "rise_transition": [[pytest.approx(0.038)]]}
    assert by_state[1] == {"cell_fall": [[pytest.approx(0.022)]], "fall_transition": [[pytest.approx(0.022)]]}
    assert session["states"][1]["capacitance"] == {"rise": [[pytest.approx(0.005)]]}
    assert session["states"][1]["ramp_capacitance"] == {"rise": [[pytest.approx(0.003)]]}
    assert session["states"][1]["switch_capacitance"] == {"rise": [[pytest.approx(0.0035)]]}


def test_disable_table_of_one_column_fills_every_load(ebufn):
    _, cell_arcs = ebufn
    arc = next(arc for arc in cell_arcs["arcs"] if arc["timing_type"] == "three_state_disable")
    entries = [{"state": 0, "tables": {"cell_rise": [[0.038], [0.1]], "rise_transition": [[0.01], [0.04]]}},
               {"state": 1, "tables": {"cell_fall": [[0.022], [0.06]], "fall_transition": [[0.01], [0.16]]}}]
    tables = three_state_tables(arc, entries, 3)
    assert tables["cell_rise"] == [[0.038] * 3, [0.1] * 3]
    assert tables["fall_transition"] == [[0.01] * 3, [0.16] * 3]


@pytest.mark.parametrize("changes, message", [
    ({"initial_1": 100e-6}, "not driven before the disabling edge"),
    ({"initial_1": 0.0}, "not driven before the disabling edge"),
    ({"final_1": -100e-6 * 1.01 * SETTLE_TOLERANCE}, "still carries"),
    ({"cross_share_1": 1300 * PS}, "outside its window"),
    ({"cross_share_1": 120 * PS}, "cannot stand as its transition"),
])
def test_disable_point_that_is_not_a_release_fails(ebufn, typ, changes, message):
    deck = one_point(threestate.disable_deck, ebufn, typ)
    deck.check(measured_states(disabling(0, 38, final_1=-100e-6 * 0.99 * SETTLE_TOLERANCE), disabling(1, 22)))
    with pytest.raises(ScanError, match=message):
        deck.check(measured_states(disabling(0, 38, **changes), disabling(1, 22)))


# ---------------------------------------------------------------------------
# Floating output
# ---------------------------------------------------------------------------
LOW_A = {"levels": {"A": 0, "TE_B": 1}, "rise": 0.0044, "fall": 0.0051}
HIGH_A = {"levels": {"A": 1, "TE_B": 1}, "rise": 0.0057, "fall": 0.0049}


@pytest.mark.parametrize("levels", [[LOW_A, HIGH_A], [HIGH_A, LOW_A]], ids=["low-first", "high-first"])
def test_greater_z_capacitance_of_each_edge_is_written(levels):
    values = threestate.output_capacitance(levels)
    assert values["rise"] == 0.0057 and values["fall"] == 0.0051
    assert values["capacitance"] == pytest.approx(0.0054)
    assert values["levels"] == levels


def test_no_floating_level_is_an_error():
    with pytest.raises(ScanError, match="no floating-output level"):
        threestate.output_capacitance([])


def test_floating_output_charge_is_keyed_by_the_output_edge(ebufn, typ):
    deck = one_point(threestate.output_deck, ebufn, typ)
    measured = {"point/0/0/0/charge_1": -4.4e-15 * VDD, "point/0/0/0/charge_2": 5.1e-15 * VDD,
                "point/1/0/0/charge_1": -5.7e-15 * VDD, "point/1/0/0/charge_2": 4.9e-15 * VDD}
    values = deck.check(measured)["output"]
    assert values["rise"] == pytest.approx(0.0057) and values["fall"] == pytest.approx(0.0051)
    del measured["point/1/0/0/charge_2"]
    with pytest.raises(ScanError, match="missing measurement charge_2"):
        deck.check(measured)


# ---------------------------------------------------------------------------
# Second methods at one point
# ---------------------------------------------------------------------------
CHANNEL = (0.9, 1.1)
CHARGE_AGAINST_AC = (0.7, 1.3)
OUTPUT_DEVICES = {"rise": "n.xzz_dut.xn2.nsg13_lv_nmos", "fall": "n.xzz_dut.xp3.nsg13_lv_pmos"}


def disable_at(ebufn, typ, folder, slew) -> tuple[dict, dict]:
    """Raw measurements and tables of both disable states at one slew."""
    deck = one_point(threestate.disable_deck, ebufn, typ, slew=slew, load=0.001)
    raw = spice.run_deck(spice.Deck(deck.name, deck.text), folder / "cache", folder / "runs")
    tables = {}
    for entry in deck.check(raw)["states"]:
        tables.update(entry["tables"])
    return raw, tables


@pytest.fixture(scope="module")
def fastest_disable(ebufn, typ, tmp_path_factory):
    return disable_at(ebufn, typ, tmp_path_factory.mktemp("disable"), 0.0186)[1]


def test_disable_delay_agrees_with_the_output_transistor_current(ebufn, typ, own_cache, fastest_disable):
    """The pin current's release against the drain current of the transistor
    that drives each edge (XN2 pulls Z low, XP3 pulls it high). The rise (0 to Z)
    is about 1.5 times the fall here, so a swapped edge falls outside the band."""
    data, cell_arcs = ebufn
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        deck = threestate.channel_deck(CELL, data["cells"][CELL], cell_arcs, typ, data["header"], 0.0186,
                                       edge, OUTPUT_DEVICES[edge])
        channel = spice.run_deck(deck)[edge]
        assert CHANNEL[0] < channel / fastest_disable[f"cell_{edge}"][0][0] < CHANNEL[1]
        assert not CHANNEL[0] < channel / fastest_disable[f"cell_{other}"][0][0] < CHANNEL[1]


def test_pull_resistor_definition_reads_early_where_the_driver_weakens(ebufn, typ, own_cache, fastest_disable):
    """The voltage definition that was not kept: at the fastest slew it reads
    within a factor of 2 of the written delay, and at 0.6408 ns Z has sagged by
    the share while the pull-up transistor still conducts, so 1 to Z is negative."""
    data, cell_arcs = ebufn
    fast = spice.run_deck(threestate.pull_deck(CELL, data["cells"][CELL], cell_arcs, typ, data["header"], 0.0186))
    for edge in ("rise", "fall"):
        assert 0.5 < fast[edge] / fastest_disable[f"cell_{edge}"][0][0] < 1.0
    slow = spice.run_deck(threestate.pull_deck(CELL, data["cells"][CELL], cell_arcs, typ, data["header"], 0.6408))
    assert slow["fall"] < 0 < slow["rise"]


def test_z_charge_over_swing_agrees_with_its_small_signal_value(ebufn, typ, own_cache):
    data, cell_arcs = ebufn
    charge = spice.run_deck(one_point(threestate.output_deck, ebufn, typ, slew=0.0186))["output"]
    small_signal = spice.run_deck(threestate.ac_deck(CELL, data["cells"][CELL], cell_arcs, typ, data["header"]))
    assert [level["levels"] for level in small_signal] == [level["levels"] for level in charge["levels"]]
    for level, ac in zip(charge["levels"], small_signal):
        for edge in ("rise", "fall"):
            assert CHARGE_AGAINST_AC[0] < level[edge] / ac["capacitance"] < CHARGE_AGAINST_AC[1]


# ---------------------------------------------------------------------------
# Disable time step at the slowest slew
# ---------------------------------------------------------------------------
SLOWEST = 2.5074
QUARTER = 4


def release_steps(raw: dict, state: int) -> float:
    """Steps of the last run in the fall of the driven current from 90 % to 10 %."""
    release = raw[f"point/{state}/0/0/cross_share_1"] - raw[f"point/{state}/0/0/cross_upper_1"]
    return release / raw[f"point/{state}/0/0/step_1"]


def test_disable_reruns_only_a_release_that_holds_fewer_steps_than_the_rule(ebufn, typ, tmp_path, monkeypatch):
    """1 to Z (state 1) at the slowest slew releases over about 47 window
    steps. Asking for 2 % more steps than it holds reruns it, 2 % fewer does not."""
    raw, _ = disable_at(ebufn, typ, tmp_path / "as_written", SLOWEST)
    assert raw["point/1/0/0/reruns_1"] == 0
    held = release_steps(raw, 1)
    assert held > characterise.STEPS_PER_EDGE
    for steps, reruns in ((held * 0.98, 0), (held * 1.02, 1)):
        monkeypatch.setattr(characterise, "STEPS_PER_EDGE", steps)
        raw, _ = disable_at(ebufn, typ, tmp_path / f"steps_{steps:.2f}", SLOWEST)
        assert raw["point/1/0/0/reruns_1"] == reruns


def test_written_disable_at_the_slowest_slew_matches_a_quarter_step_run(ebufn, typ, tmp_path, monkeypatch):
    """At 2.5074 ns the window step is 37.8 ps. 0 to Z releases in about 280 ps
    and is rerun at a finer step, while 1 to Z releases over 1.8 ns and is not."""
    raw, written = disable_at(ebufn, typ, tmp_path / "written", SLOWEST)
    assert raw["point/0/0/0/reruns_1"] == 1 and raw["point/1/0/0/reruns_1"] == 0
    monkeypatch.setattr(characterise, "POINTS_PER_WINDOW", characterise.POINTS_PER_WINDOW * QUARTER)
    monkeypatch.setattr(characterise, "STEPS_PER_EDGE", characterise.STEPS_PER_EDGE * QUARTER)
    fine_raw, fine = disable_at(ebufn, typ, tmp_path / "quarter", SLOWEST)
    for state in (0, 1):
        ratio = raw[f"point/{state}/0/0/step_1"] / fine_raw[f"point/{state}/0/0/step_1"]
        assert ratio == pytest.approx(QUARTER, rel=0.02)
    for table in ("cell_rise", "cell_fall"):
        assert written[table][0][0] == pytest.approx(fine[table][0][0], rel=0.002)
