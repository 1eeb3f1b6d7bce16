# ---------------------------------------------------------------------------
# test_second_method.py   One-sigma moves summed in quadrature
# ---------------------------------------------------------------------------
import dataclasses

import pytest

from impact_scan import mc, second_method, statistical
from impact_scan.corners import kit_file
from impact_scan.errors import ScanError


@pytest.fixture(scope="module")
def parameters():
    plan = mc.plan()
    read = statistical.read_sections(kit_file("models"), [plan.sections[name] for name in mc.VARIATIONS],
                                     plan.not_parsed, plan.least_relative_spread)
    return {name: read[plan.sections[name]] for name in mc.VARIATIONS}


def test_spice_numbers_take_their_suffix():
    assert second_method.spice_number("740.00n") == pytest.approx(0.74e-6)
    assert second_method.spice_number("1.12u") == pytest.approx(1.12e-6)
    assert second_method.spice_number("2") == 2.0
    with pytest.raises(ScanError, match="IS-1330"):
        second_method.spice_number("1.2x")


def test_the_inverter_holds_one_nmos_and_one_pmos_of_the_netlist():
    devices = second_method.cell_devices(kit_file("netlist").read_text(), "sg13g2_inv_1")
    assert [(item["name"], item["model"]) for item in devices] == [("XN0", "sg13_lv_nmos"), ("XP0", "sg13_lv_pmos")]
    assert devices[0]["w"] == pytest.approx(0.74e-6)
    assert devices[1]["l"] == pytest.approx(0.13e-6)
    with pytest.raises(ScanError, match="IS-1330"):
        second_method.cell_devices(kit_file("netlist").read_text(), "nokit_inv_1")


def test_every_varying_parameter_moves_up_and_down_by_its_sigma(parameters):
    moves = second_method.global_moves(parameters["global"])
    assert len(moves) == 2 * 32
    ctl = [move for move in moves if move["name"] == "mc_sg13g2_lv_nmos_ctl"]
    assert [move["value"] for move in ctl] == pytest.approx([1.208 * 1.1562, 1.208 * 0.8438])
    assert all(move["reset"] and move["set"].startswith("alterparam sg13g2_lv_nmos_ctl") for move in ctl)
    assert not [move for move in moves if move["name"] == "mc_sg13g2_lv_pmos_muew"]


def test_each_device_moves_its_own_threshold_by_its_area_sigma(parameters):
    devices = second_method.cell_devices(kit_file("netlist").read_text(), "sg13g2_inv_1")
    moves = second_method.local_moves(parameters["local"], devices)
    assert len(moves) == 2 * 2 * 4
    nmos = [move for move in moves if move["name"] == "XN0.delvto"]
    assert [move["value"] for move in nmos] == pytest.approx([0.0039 / (0.74 * 0.13) ** 0.5,
                                                              -0.0039 / (0.74 * 0.13) ** 0.5])
    assert nmos[0]["set"] == "alter @n.xzz_a0.xn0.nsg13_lv_nmos[delvto] = {value}"
    assert not nmos[0]["reset"]


def test_the_quadrature_sum_matches_a_hand_calculation():
    changes = {"a": {"rise": 3.0, "fall": 0.0}, "b": {"rise": 4.0, "fall": 1.0}}
    assert second_method.quadrature(changes) == {"rise": 5.0, "fall": 1.0}


def test_a_change_is_half_the_difference_of_its_up_and_down_runs_on_its_own_edge():
    moves = [{"name": "a", "sign": 1}, {"name": "a", "sign": -1}]
    rows = [[{"rise": 10.0, "fall": 20.0}], [{"rise": 13.0, "fall": 20.5}], [{"rise": 8.0, "fall": 19.5}]]
    found = second_method.predict(rows, moves)
    assert found["changes_s"] == {"a": {"rise": 2.5, "fall": 0.5}}
    assert found["sigma_s"] == {"rise": 2.5, "fall": 0.5}


def test_a_move_without_its_pair_is_an_error():
    with pytest.raises(ScanError, match="IS-1332"):
        second_method.predict([[{"rise": 1.0, "fall": 1.0}], [{"rise": 1.0, "fall": 1.0}]],
                              [{"name": "a", "sign": 1}])


@pytest.mark.parametrize("ratio, misses", [(1.26, True), (0.74, True), (1.24, False), (0.76, False)])
def test_the_agreement_misses_just_past_its_bound_on_both_sides(ratio, misses):
    samples = [20e-12 + 1e-12 * (-1) ** index for index in range(100)]
    sampled = (sum((value - 20e-12) ** 2 for value in samples) / 99) ** 0.5
    data = {"seeds": [1], "runs": {"global": {"1": {"c/A/-/rise": samples, "c/A/-/fall": samples}}}}
    instance = mc.Instance("c", "A", {}, "negative_unate", ("Y", "A", "VDD", "VSS"), 0.02, 1e-15, 3e-11)
    prediction = {"global": {"sigma_s": {"rise": ratio * sampled, "fall": sampled}}}
    plan = dataclasses.replace(mc.plan(), second_bound_pct=25.0)
    found = second_method.compare(prediction, data, instance, plan)
    assert found["global/rise"]["misses"] is misses
    assert found["global/rise"]["error_pct"] == pytest.approx(100 * (ratio - 1))
    assert found["global/fall"]["misses"] is False


def test_a_sampled_sigma_of_zero_is_an_error():
    with pytest.raises(ScanError, match="IS-1333"):
        second_method.agreement(1e-12, 0.0)


def test_each_stage_of_the_gate_chain_moves_its_own_devices(parameters):
    devices = second_method.cell_devices(kit_file("netlist").read_text(), "sg13g2_buf_8")
    moves = second_method.local_moves(parameters["local"], devices, "xzz_c0_1", "xzz_c0_1.")
    assert len(moves) == 4 * 4 * 2
    delvto = [move for move in moves if move["name"] == "xzz_c0_1.XN1.delvto"]
    assert delvto[0]["set"] == "alter @n.xzz_c0_1.xn1.nsg13_lv_nmos[delvto] = {value}"
    assert delvto[0]["value"] == pytest.approx(0.0039 / (5.92 * 0.13) ** 0.5)


def test_the_gate_prediction_pools_both_edges_against_the_chains_gate_sigma():
    samples = [{"n1": [[0.0, 0.0], [50e-12 + 1e-12 * (-1) ** index, 55e-12 + 2e-12 * (-1) ** index]]}
               for index in range(100)]
    data = {"chains": {"lead": {"cell": "sg13g2_buf_8", "primary": True, "crossings": samples}}}
    plan = dataclasses.replace(mc.plan(), chains=dataclasses.replace(mc.plan().chains, stages=(1,), singles=0))
    sampled = ((1e-24 * 100 / 99 + 4e-24 * 100 / 99) / 2) ** 0.5
    prediction = {"sigma_s": {"rise": 1e-12 * 1.3, "fall": 2e-12 * 1.3}}
    found = second_method.gate_agreement(prediction, data, plan)
    assert found["sampled_ps"] == pytest.approx(sampled * 1e12)
    assert found["error_pct"] == pytest.approx(100 * (1.3 * ((1 + 4) / 2) ** 0.5 * 1e-12 / sampled - 1))
    assert found["misses"] is True
    assert found["arc"] == "sg13g2_buf_8/gate"
