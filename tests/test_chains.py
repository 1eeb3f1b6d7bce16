# ---------------------------------------------------------------------------
# test_chains.py   Chain decks and the square-root law
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from impact_scan import chains, mc
from impact_scan.errors import ScanError
from impact_scan.spice import run_deck

LAYOUT = chains.layout((1, 4), 2)


# ---------------------------------------------------------------------------
# Law
# ---------------------------------------------------------------------------
def test_the_expected_path_sigma_is_the_quadrature_sum_of_gate_sigmas():
    assert chains.expected_path_sigma(0.9, 4) == pytest.approx(1.8)
    assert chains.expected_path_sigma(0.9, 16) == pytest.approx(3.6)
    assert chains.expected_path_sigma(0.9, 1) == pytest.approx(0.9)


@pytest.mark.parametrize("ratio, passes", [(1.26, False), (0.74, False), (1.24, True), (0.76, True)])
def test_the_figure_is_just_past_25_percent_on_both_sides(ratio, passes):
    assert (chains.ratio_error_pct(ratio * 3.6, 3.6) <= 25) is passes


def test_relative_sigma_equal_at_two_lengths_is_a_trend_violation():
    assert chains.trend_violations([(1, 1.0, 0.02), (4, 2.0, 0.01), (16, 4.0, 0.005)]) == 0
    assert chains.trend_violations([(1, 1.0, 0.02), (4, 2.0, 0.02), (16, 4.0, 0.005)]) == 1


def test_absolute_sigma_falling_is_a_trend_violation_in_any_order_given():
    points = [(16, 1.5, 0.005), (1, 1.0, 0.02), (4, 2.0, 0.01)]
    assert chains.trend_violations(points) == 1


def test_the_worst_stage_is_picked_in_either_order():
    assert chains.worst_stage([0.9, 1.2, 1.0]) == (2, 1.2)
    assert chains.worst_stage([1.2, 0.9, 1.0]) == (1, 1.2)
    assert chains.worst_stage([1.0, 1.2, 1.2]) == (2, 1.2)
    with pytest.raises(ScanError, match="IS-1353"):
        chains.worst_stage([])


def synthetic(samples=100, seed=3, stage_sigma=1.0, correlated=False):
    """Chains of independent stages of 50 ps and the given sigma, rise and
    fall apart; correlated makes every stage of a sample equal."""
    generator = np.random.default_rng(seed)
    rows = []
    for _ in range(samples):
        row = {}
        for name, count in LAYOUT:
            draws = generator.normal(0.0, stage_sigma, size=(count, 2))
            if correlated:
                draws[:] = draws[0]
            stages = 50.0 + draws * np.array([1.0, 1.5])
            row[name] = (np.vstack([np.zeros((1, 2)), np.cumsum(stages, axis=0)]) * 1e-12 + 1e-11).tolist()
        rows.append(row)
    return rows


def test_independent_stages_follow_the_law_and_correlated_ones_do_not():
    independent = chains.law(synthetic(samples=2000), LAYOUT)
    gate = independent["gate_sigma"] * 1e12
    assert gate == pytest.approx(math.sqrt((1.0 + 1.5 ** 2) / 2), rel=0.05)
    assert independent["lengths"][4]["ratio"] == pytest.approx(1.0, abs=0.06)
    assert independent["rho"] == pytest.approx(0.0, abs=0.05)
    correlated = chains.law(synthetic(samples=2000, correlated=True), LAYOUT)
    assert correlated["lengths"][4]["ratio"] == pytest.approx(2.0, rel=0.06)
    assert correlated["rho"] == pytest.approx(1.0)


def test_the_correlated_prediction_counts_adjacent_pairs_by_hand():
    # sqrt(n + 2 (n - 1) rho) / sqrt(n): 16 stages at rho 0.124 give sqrt(19.72) / 4
    assert chains.correlated_ratio(16, 0.124) == pytest.approx(math.sqrt(19.72) / 4)
    assert chains.correlated_ratio(4, 0.0) == pytest.approx(1.0)


def test_each_edge_keeps_its_own_sigma():
    found = chains.law(synthetic(samples=2000), LAYOUT)["lengths"][4]["edges"]
    assert found["rise"]["sigma"] * 1e12 == pytest.approx(2.0, rel=0.06)
    assert found["fall"]["sigma"] * 1e12 == pytest.approx(3.0, rel=0.06)


def test_the_bootstrap_interval_repeats_with_its_seed():
    rows = synthetic()
    first = chains.bootstrap(rows, LAYOUT, 7, 500)
    assert chains.bootstrap(rows, LAYOUT, 7, 500) == first
    assert chains.bootstrap(rows, LAYOUT, 8, 500) != first
    low, high = first["ratio"][4]
    assert low < chains.law(rows, LAYOUT)["lengths"][4]["ratio"] < high


def test_a_paired_change_of_a_run_against_itself_is_nil():
    rows = synthetic()
    found = chains.paired_change(rows, rows, LAYOUT, 7, 200)
    assert found["ratio"][4] == (0.0, 0.0)
    with pytest.raises(ScanError, match="IS-1354"):
        chains.paired_change(rows, rows[:50], LAYOUT, 7, 200)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def plan():
    base = mc.plan()
    return dataclasses.replace(base, samples=2, chunk=2,
                               chains=dataclasses.replace(base.chains, stages=(1, 4), singles=1))


def chain_values(measured, chain_set, window):
    return chains.reduce_chains(measured, chain_set, 1, 1, window, "test")


def test_a_chain_sample_with_a_missing_crossing_fails(plan, kit_typ, arcs_typ):
    chain_set = mc.chain_set("sg13g2_inv_1", plan, kit_typ, arcs_typ, 1.2)
    measured = {f"point/1/{chain}/{stage}/chain_{edge}": 1e-11 * (stage + 1)
                for chain, count in enumerate(chain_set.lengths) for stage in range(count + 1) for edge in (1, 2)}
    assert len(chain_values(measured, chain_set, 1e-9)) == 1
    del measured["point/1/1/3/chain_2"]
    with pytest.raises(ScanError, match="IS-1351"):
        chain_values(measured, chain_set, 1e-9)


def test_a_wave_still_in_its_chain_at_the_next_edge_fails(plan, kit_typ, arcs_typ):
    chain_set = mc.chain_set("sg13g2_inv_1", plan, kit_typ, arcs_typ, 1.2)
    measured = {f"point/1/{chain}/{stage}/chain_{edge}": 1e-10 * (stage + 1)
                for chain, count in enumerate(chain_set.lengths) for stage in range(count + 1) for edge in (1, 2)}
    with pytest.raises(ScanError, match="IS-1352"):
        chain_values(measured, chain_set, 4.5e-10)


def test_the_chains_delays_are_unchanged_when_an_arc_follows_them(plan, kit_typ, arcs_typ, tmp_path):
    chain_set = mc.chain_set("sg13g2_inv_1", plan, kit_typ, arcs_typ, 1.2)
    arcs = mc.instances(["sg13g2_a21oi_1"], kit_typ, arcs_typ, plan)
    alone = mc.mc_deck([], "mos_tt_mismatch", 1, 1, 2, plan, kit_typ, arcs_typ, chain_set)
    followed = mc.mc_deck(arcs, "mos_tt_mismatch", 1, 1, 2, plan, kit_typ, arcs_typ, chain_set)
    one = run_deck(alone, tmp_path / "cache", tmp_path / "runs")["chains"]
    two = run_deck(followed, tmp_path / "cache", tmp_path / "runs")["chains"]
    assert one[0]["n4"] != one[1]["n4"]
    for first, second in zip(one, two):
        for name in first:
            assert np.max(np.abs(np.asarray(first[name]) - np.asarray(second[name]))) <= plan.pair_tolerance
