# ---------------------------------------------------------------------------
# test_mc.py   Monte Carlo decks, samples, figures and stored results
# ---------------------------------------------------------------------------
import dataclasses
import json

import pytest

from impact_scan import mc, pending
from impact_scan.errors import ScanError
from impact_scan.spice import Deck, run_deck


@pytest.fixture(scope="module")
def plan():
    return dataclasses.replace(mc.plan(), samples=3, chunk=3)


@pytest.fixture(scope="module")
def inverter(kit_typ, arcs_typ, plan):
    return mc.instances(["sg13g2_inv_1"], kit_typ, arcs_typ, plan)


def samples(items, section, seed, first, last, plan, kit_typ, arcs_typ, folder):
    deck = mc.mc_deck(items, section, seed, first, last, plan, kit_typ, arcs_typ)
    return run_deck(deck, folder / "cache", folder / "runs")["arcs"]


# ---------------------------------------------------------------------------
# Plan and instances
# ---------------------------------------------------------------------------
def test_the_plan_seeds_each_sample_from_its_seed_and_number():
    plan = mc.plan()
    assert mc.start_seed(plan, 1, 1) == 100001
    assert mc.start_seed(plan, 2, 100) == 200100
    assert mc.chunks(dataclasses.replace(plan, samples=25, chunk=10)) == [(1, 10), (11, 20), (21, 25)]


def test_a_seed_of_zero_is_refused(tmp_path):
    text = mc.MC.read_text().replace("seeds       = [1, 2]", "seeds       = [0, 2]")
    (tmp_path / "mc.toml").write_text(text)
    with pytest.raises(ScanError, match="IS-1310"):
        mc.plan(tmp_path / "mc.toml")


def test_the_point_is_the_first_slew_and_load_of_the_committed_grid(inverter):
    assert len(inverter) == 1
    item = inverter[0]
    assert item.slew == pytest.approx(0.0186, rel=0.01)
    assert item.load == pytest.approx(1e-15, rel=0.01)
    assert (item.output_edge(1), item.output_edge(2)) == ("fall", "rise")


def test_a_deck_that_loads_both_sections_is_refused(inverter, plan, kit_typ, arcs_typ):
    deck = mc.mc_deck(inverter, "mos_tt_mismatch", 1, 1, 3, plan, kit_typ, arcs_typ)
    models = next(line for line in deck.text.splitlines() if line.startswith(".lib"))
    both = deck.text.replace(models, models + "\n" + models.replace("mos_tt_mismatch", "mos_tt_stat"))
    with pytest.raises(ScanError, match="IS-1313"):
        mc.refuse_both_sections(both, plan)
    mc.refuse_both_sections(deck.text, plan)


# ---------------------------------------------------------------------------
# Samples under ngspice
# ---------------------------------------------------------------------------
def test_samples_differ_repeat_on_a_rerun_and_differ_between_seeds(inverter, plan, kit_typ, arcs_typ, tmp_path):
    first = samples(inverter, "mos_tt_mismatch", 1, 1, 3, plan, kit_typ, arcs_typ, tmp_path / "one")
    again = samples(inverter, "mos_tt_mismatch", 1, 1, 3, plan, kit_typ, arcs_typ, tmp_path / "two")
    other = samples(inverter, "mos_tt_mismatch", 2, 1, 3, plan, kit_typ, arcs_typ, tmp_path / "three")
    delays = [row[0]["fall"] for row in first]
    assert len(set(delays)) == 3
    assert again == first
    assert all(row[0]["fall"] != value for row, value in zip(other, delays))


def test_a_sample_is_the_same_in_one_chunk_or_in_three(inverter, plan, kit_typ, arcs_typ, tmp_path):
    whole = samples(inverter, "mos_tt_stat", 1, 1, 3, plan, kit_typ, arcs_typ, tmp_path)
    parts = [samples(inverter, "mos_tt_stat", 1, sample, sample, plan, kit_typ, arcs_typ, tmp_path)[0]
             for sample in (1, 2, 3)]
    assert parts == whole
    assert len({row[0]["rise"] for row in whole}) == 3


def test_an_instance_draws_the_same_mismatch_whatever_follows_it(kit_typ, arcs_typ, plan, tmp_path):
    alone = mc.instances(["sg13g2_inv_1"], kit_typ, arcs_typ, plan)
    followed = mc.instances(["sg13g2_inv_1", "sg13g2_a21oi_1"], kit_typ, arcs_typ, plan)
    one = samples(alone, "mos_tt_mismatch", 1, 1, 3, plan, kit_typ, arcs_typ, tmp_path)
    two = samples(followed, "mos_tt_mismatch", 1, 1, 3, plan, kit_typ, arcs_typ, tmp_path)
    for short, long in zip(one, two):
        assert long[0] == pytest.approx(short[0], rel=1e-5)


def test_a_sample_whose_measurement_fails_fails_the_deck(inverter, plan, kit_typ, arcs_typ, tmp_path):
    deck = mc.mc_deck(inverter, "mos_tt_mismatch", 1, 1, 2, plan, kit_typ, arcs_typ)
    broken = Deck(deck.name, deck.text.replace("when v(zz_o0)=0.6 fall=1", "when v(zz_o0)=5 fall=1"), deck.check)
    assert broken.text != deck.text
    with pytest.raises(ScanError, match="IS-310"):
        run_deck(broken, tmp_path / "cache", tmp_path / "runs")


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------
def measured_sample(rises=False, vdd=1.2):
    low, high = (0.0, vdd) if rises else (vdd, 0.0)
    return {"point/1/0/1/delay": 2e-11, "point/1/0/2/delay": 1.8e-11, "point/1/0/0/start": low,
            "point/1/0/0/middle": high, "point/1/0/0/end": low}


def test_each_input_edge_lands_on_its_own_output_edge(inverter, plan):
    found = mc.reduce_samples(measured_sample(), inverter, 1, 1, plan, "test")
    assert found == [[{"fall": 2e-11, "rise": 1.8e-11}]]


def test_a_missing_delay_or_an_output_that_does_not_settle_fails(inverter, plan):
    values = measured_sample()
    del values["point/1/0/2/delay"]
    with pytest.raises(ScanError, match="IS-1314"):
        mc.reduce_samples(values, inverter, 1, 1, plan, "test")
    values = measured_sample()
    values["point/1/0/0/middle"] = 0.013    # just past 1 % of 1.20 V
    with pytest.raises(ScanError, match="IS-1315"):
        mc.reduce_samples(values, inverter, 1, 1, plan, "test")
    values["point/1/0/0/middle"] = 0.011
    mc.reduce_samples(values, inverter, 1, 1, plan, "test")


# ---------------------------------------------------------------------------
# Figures and stored results
# ---------------------------------------------------------------------------
def stored(first_sigma=1.0, second_sigma=1.2, arcs=("c/A/-/rise", "c/A/-/fall")):
    """Results of two seeds whose sigmas are known: 100 samples at mean 20 ps
    in a symmetric pattern scaled to each sigma."""
    pattern = [(-1) ** index * (1 + (index % 5) / 4) for index in range(100)]
    scale = (sum(value ** 2 for value in pattern) / 99 - (sum(pattern) / 100) ** 2 * 100 / 99) ** 0.5

    def delays(sigma):
        return [20e-12 + sigma * 1e-12 * value / scale for value in pattern]

    runs = {variation: {"1": {arc: delays(first_sigma) for arc in arcs},
                        "2": {arc: delays(second_sigma) for arc in arcs}} for variation in mc.VARIATIONS}
    return {"samples": 100, "seeds": [1, 2], "arcs": list(arcs), "cells": ["c"], "runs": runs,
            "chains": {}, "corners": {"ss": {arc: 25e-12 for arc in arcs}, "tt": {arc: 20e-12 for arc in arcs},
                        "ff": {arc: 15e-12 for arc in arcs}}}


def test_the_second_seed_figure_is_the_difference_of_sigma_in_ps():
    found = mc.figures(stored(1.0, 1.2))
    assert found["second_seed_worst_ps"] == pytest.approx(0.2)
    assert set(found["classes"]) == {"global combinational rise", "global combinational fall",
                                     "local combinational rise", "local combinational fall"}


def test_the_worst_class_is_found_whichever_seed_is_wider():
    data = stored(1.0, 1.0)
    data["runs"]["local"]["2"]["c/A/-/fall"] = stored(1.0, 1.5)["runs"]["local"]["2"]["c/A/-/fall"]
    assert mc.figures(data)["worst_class"] == "local combinational fall"
    data["runs"]["local"]["1"], data["runs"]["local"]["2"] = data["runs"]["local"]["2"], data["runs"]["local"]["1"]
    found = mc.figures(data)
    assert found["worst_class"] == "local combinational fall"
    assert found["second_seed_worst_ps"] == pytest.approx(0.5)


def test_corners_are_placed_on_the_global_samples():
    found = mc.corner_placements(stored())["c/A/-/rise"]
    assert found["ss"]["sigma"] == pytest.approx(5.0)
    assert found["ff"]["sigma"] == pytest.approx(-5.0)
    assert (found["slower_than_slow"], found["faster_than_fast"]) == (0, 0)


def test_a_missing_or_truncated_result_file_fails(tmp_path):
    with pytest.raises(ScanError, match="IS-1316"):
        mc.read(tmp_path / "absent.json")
    data = stored()
    data["runs"]["local"]["2"]["c/A/-/fall"] = data["runs"]["local"]["2"]["c/A/-/fall"][:99]
    (tmp_path / "mc.json").write_text(json.dumps(data))
    with pytest.raises(ScanError, match="IS-1317"):
        mc.read(tmp_path / "mc.json")
    (tmp_path / "mc.json").write_text(json.dumps(stored())[:200])
    with pytest.raises(ScanError, match="IS-1316"):
        mc.read(tmp_path / "mc.json")


def test_a_second_method_miss_must_stand_on_the_list_and_an_agreement_must_not():
    data = {"cells": ["sg13g2_inv_1"], "second_method": {"agreement": {
        "global/rise": {"arc": "sg13g2_inv_1/A/-/rise", "misses": True},
        "global/fall": {"arc": "sg13g2_inv_1/A/-/fall", "misses": False}}}}
    row = pending.Row("study:mc-second:sg13g2_inv_1/A/-/rise/global", "off by 30 %", 1)
    mc.check_listed(data, [row])
    with pytest.raises(ScanError, match="IS-1319"):
        mc.check_listed(data, [])
    stray = pending.Row("study:mc-second:sg13g2_inv_1/A/-/fall/global", "off", 2)
    with pytest.raises(ScanError, match="IS-1319"):
        mc.check_listed(data, [row, stray])


# ---------------------------------------------------------------------------
# Parameters as drawn
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Drawn:
    name: str
    varies: bool
    spread: float
    reason: str = ""
    kind: str = "gauss"

    def sigma(self):
        return self.spread


def draws(values):
    return {f"point/{sample}/0/0/value": value for sample, value in enumerate(values, 1)}


@pytest.mark.parametrize("scale, fails", [(1.36, True), (0.64, True), (1.34, False), (0.66, False)])
def test_draws_spread_by_the_readers_sigma_within_the_bound(plan, scale, fails):
    found = [1.0 + 0.1 * scale * value for value in (-1.0, 0.0, 1.0)]    # sample sigma 0.1 times scale
    item = Drawn("p", True, 0.1)
    if fails:
        with pytest.raises(ScanError, match="IS-1325"):
            mc.reduce_draws(draws(found), [item], plan)
    else:
        assert mc.reduce_draws(draws(found), [item], plan)["p"]["sigma"] == pytest.approx(0.1 * scale)


def test_a_held_parameter_that_prints_two_values_fails(plan):
    item = Drawn("muew", False, 0.0, "listed")
    assert mc.reduce_draws(draws([1.052, 1.052, 1.052]), [item], plan)["muew"]["sigma"] == 0
    with pytest.raises(ScanError, match="IS-1325"):
        mc.reduce_draws(draws([1.052, 1.053, 1.052]), [item], plan)


def test_a_missing_draw_fails(plan):
    with pytest.raises(ScanError, match="IS-1324"):
        mc.reduce_draws(draws([1.0, 1.1]), [Drawn("p", True, 0.1)], plan)


# ---------------------------------------------------------------------------
# Chains in the stored results
# ---------------------------------------------------------------------------
def chain_entry(samples=2, primary=True, judges=False):
    row = {"n1": [[1e-11, 2e-11], [6e-11, 7e-11]]}
    return {"cell": "sg13g2_buf_8", "variation": "local", "vdd": 1.2, "seed": 1, "samples": samples,
            "judges": judges, "primary": primary, "crossings": [row] * samples}


def test_a_truncated_or_garbled_chain_run_fails(tmp_path):
    data = stored()
    data["chains"] = {"lead": chain_entry()}
    (tmp_path / "mc.json").write_text(json.dumps(data))
    assert mc.read(tmp_path / "mc.json")["chains"]["lead"]["samples"] == 2
    data["chains"]["lead"]["crossings"] = data["chains"]["lead"]["crossings"][:1]
    (tmp_path / "mc.json").write_text(json.dumps(data))
    with pytest.raises(ScanError, match="IS-1317"):
        mc.read(tmp_path / "mc.json")
    data["chains"] = {"lead": chain_entry()}
    data["chains"]["lead"]["crossings"] = [{"n1": [[1e-11, 2e-11], [6e-11]]}] * 2
    (tmp_path / "mc.json").write_text(json.dumps(data))
    with pytest.raises(ScanError, match="IS-1317"):
        mc.read(tmp_path / "mc.json")


def test_the_law_is_judged_on_the_marked_run_or_else_on_the_leading_one():
    assert mc.judged_run({"chains": {"lead": chain_entry()}}) == "lead"
    both = {"chains": {"lead": chain_entry(), "long": chain_entry(4, primary=False, judges=True)}}
    assert mc.judged_run(both) == "long"
    with pytest.raises(ScanError, match="IS-1318"):
        mc.judged_run({"chains": {"other": chain_entry(primary=False)}})
