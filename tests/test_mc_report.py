# ---------------------------------------------------------------------------
# test_mc_report.py   Monte Carlo report on made-up samples
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from impact_scan import chains, mc, mc_report
from impact_scan.errors import ScanError

PLAN = mc.Plan(reference_corner="typ_1p20V_25C", vdd=1.2, temp=25.0,
               sections={"global": "mos_tt_stat", "local": "mos_tt_mismatch"}, corner_processes=("ss", "tt", "ff"),
               samples=100, seeds=(1, 2), seed_stride=100000, chunk=10, lead=100e-12, window=500e-12,
               max_step=2e-12, settle_tolerance=0.01, least_relative_spread=1e-6, not_parsed={},
               second_cell="sg13g2_inv_1", second_pin="A", second_bound_pct=25.0, draw_bound=0.35,
               pair_tolerance=0.1e-12,
               chains=mc.ChainPlan(cell="sg13g2_buf_8", stages=(1, 4), singles=2, ramp=166.7e-12,
                                   windows={1.2: 1.2e-9}, steps={1.2: 2e-12}, bootstrap_seed=7, bootstrap_draws=200,
                                   runs=()))
COMMAND = "impact-scan mc --set small --report reports/mc.md"
FIGURES = {"global": "mc_sg13g2_a21oi_1_A1_global.png", "local": "mc_sg13g2_a21oi_1_A1_local.png",
           "chains": "mc_chain_sigma.png"}
PRIMARY = "sg13g2_buf_8 local 1.20 V"
REDUCED = "sg13g2_buf_8 local 0.70 V"
ARCS = ["sg13g2_inv_1/A/-/rise", "sg13g2_inv_1/A/-/fall",
        "sg13g2_a21oi_1/A1/A2=1,B1=0/rise", "sg13g2_a21oi_1/A1/A2=1,B1=0/fall"]
# 1 to 100 ps: mean 50.5 ps, ss at 80.5 ps with 80 samples below it, ff on the 10 ps sample
EVEN = "sg13g2_inv_1/A/-/rise"
# ss on the fourth slowest sample, so three samples are slower
LOOSE = "sg13g2_inv_1/A/-/fall"


def records() -> dict:
    common = {"file": "sg13g2_moslv_stat.lib", "line": 23, "reason": ""}
    global_ = [
        {**common, "name": "mc_sg13g2_lv_nmos_ctl", "sets": "sg13g2_lv_nmos_ctl", "device": "sg13_lv_nmos",
         "kind": "gauss", "nominal": "sg13g2_lv_nmos_ctl_norm", "nominal_value": 1.208, "spread": "0.1562",
         "varies": True, "sigma": 0.0629, "device_sigmas": {}},
        {**common, "name": "mc_sg13g2_lv_pmos_muew", "sets": "sg13g2_lv_pmos_muew", "device": "sg13_lv_pmos",
         "kind": "gauss", "nominal": "sg13g2_lv_pmos_muew_norm", "nominal_value": 1.0, "spread": "0.0235",
         "varies": False, "reason": "the line lacks a comma", "sigma": None, "device_sigmas": {}}]
    local = [
        {**common, "name": "sg13_lv_nmos.delvto", "sets": "delvto", "device": "sg13_lv_nmos", "kind": "agauss",
         "nominal": "0", "nominal_value": 0.0, "spread": "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
         "varies": True, "sigma": None, "device_sigmas": {"XN0": 0.0112}}]
    return {"global": global_, "local": local}


def chain_crossings(shared: dict, random, stage_s: float, spread_s: float, own_s: float) -> list[dict]:
    """Independent stage delays, the shared draws alike at every supply."""
    found = {}
    for name, draws in shared.items():
        delays = stage_s + spread_s * draws + own_s * random.standard_normal(draws.shape)
        start = np.full((draws.shape[0], 1, 2), 40e-12)
        found[name] = np.concatenate([start, start + np.cumsum(delays, axis=1)], axis=1)
    return [{name: found[name][sample].tolist() for name in found} for sample in range(100)]


def chain_run(crossings: list[dict], variation: str = "local", vdd: float = 1.2, primary: bool = True) -> dict:
    return {"cell": "sg13g2_buf_8", "variation": variation, "vdd": vdd, "seed": 1, "samples": len(crossings),
            "judges": False, "primary": primary, "crossings": crossings}


def make_chains(reduced: bool = False, seed: int = 11) -> dict:
    random = np.random.default_rng(seed)
    shared = {name: random.standard_normal((100, count, 2)) for name, count in mc.chain_layout(PLAN)}
    found = {PRIMARY: chain_run(chain_crossings(shared, random, 50e-12, 1e-12, 0.0))}
    if reduced:
        found[REDUCED] = chain_run(chain_crossings(shared, random, 250e-12, 6e-12, 2e-12), vdd=0.7, primary=False)
    return found


def make_data(seed: int = 7) -> dict:
    random = np.random.default_rng(seed)
    runs = {variation: {"1": {}, "2": {}} for variation in mc.VARIATIONS}
    corners = {"ss": {}, "tt": {}, "ff": {}}
    for arc in ARCS:
        for variation, spread in (("global", 3e-12), ("local", 1e-12)):
            for name in ("1", "2"):
                runs[variation][name][arc] = [float(value) for value in random.normal(40e-12, spread, 100)]
        corners["ss"][arc], corners["tt"][arc], corners["ff"][arc] = 60e-12, 40e-12, 20e-12
    runs["global"]["1"][EVEN] = [index * 1e-12 for index in range(1, 101)]
    corners["ss"][EVEN], corners["ff"][EVEN] = 80.5e-12, 10 * 1e-12
    corners["ss"][LOOSE] = sorted(runs["global"]["1"][LOOSE])[-4]

    changes = {"global": {"mc_sg13g2_lv_nmos_ctl": {"rise": 1.1e-12, "fall": -2.0e-12}},
               "local": {"XN0.delvto": {"rise": 0.2e-12, "fall": 0.8e-12}}}
    predictions = {variation: {"typical_s": {"rise": 40e-12, "fall": 40e-12},
                               "sigma_s": {edge: abs(change[edge]) for edge in mc.EDGES for change in
                                           changes[variation].values()},
                               "changes_s": changes[variation]} for variation in mc.VARIATIONS}
    agreement = {f"{variation}/{edge}": {"arc": f"sg13g2_inv_1/A/-/{edge}", "predicted_ps": 1.0, "sampled_ps": 1.5,
                                         "error_pct": -33.3, "misses": variation == "local"}
                 for variation in mc.VARIATIONS for edge in mc.EDGES}
    predictions["gate"] = {"typical_s": {"rise": 50e-12, "fall": 54e-12}, "sigma_s": {"rise": 0.8e-12, "fall": 1e-12},
                           "changes_s": {"xzz_c0_1.XN1.delvto": {"rise": 0.3e-12, "fall": 0.5e-12}}}
    agreement["local/gate"] = {"arc": "sg13g2_buf_8/gate", "predicted_ps": 0.905, "sampled_ps": 0.9,
                               "error_pct": 0.6, "misses": False}
    return {"generated": "impact-scan mc", "run": "2026-12-20 16:05 UTC", "cells": ["sg13g2_inv_1", "sg13g2_a21oi_1"],
            "vdd": 1.2, "temp": 25.0, "sections": dict(PLAN.sections), "samples": 100, "seeds": [1, 2],
            "points": {"sg13g2_inv_1": {"slew": 0.0966, "load_f": 2.34e-15, "ramp_s": 120e-12},
                       "sg13g2_a21oi_1": {"slew": 0.0966, "load_f": 2.34e-15, "ramp_s": 120e-12}},
            "arcs": list(ARCS), "left_out": ["sg13g2_ebufn_2/TE_B/three_state_enable"], "runs": runs,
            "corners": corners, "parameters": records(), "chains": make_chains(),
            "draws": {"mc_sg13g2_lv_nmos_ctl": {"mean": 1.2, "sigma": 0.18, "expected_sigma": 0.1887},
                      "mc_sg13g2_lv_pmos_muew": {"mean": 1.052, "sigma": 0.0, "expected_sigma": 0.0}},
            "second_method": {"bound_pct": 25.0, "predictions": predictions, "agreement": agreement,
                              "devices": [{"name": "XN0", "model": "sg13_lv_nmos", "w": 0.74e-6, "l": 0.13e-6, "m": 1.0}]}}


def part(text: str, number: int) -> str:
    return text.split(f"## {number}. ")[1].split(f"## {number + 1}. ")[0]


def row_of(text: str, arc: str) -> list[str]:
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {arc} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_the_gate_row_of_the_second_method_pools_both_edges():
    text = mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES)
    assert "| sg13g2_buf_8 | local | both, pooled | 52.0 | 0.905 | 0.900 | +0.6 | within |" in text


def test_the_report_names_its_run_and_command():
    text = mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES)
    assert "2026-12-20 16:05 UTC" in text and f"`{COMMAND}`" in text
    assert "sg13g2_inv_1, sg13g2_a21oi_1" in text


def test_every_arc_has_a_distribution_row_in_each_variation():
    section = part(mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES), 2)
    for arc in ARCS:
        assert sum(line.startswith(f"| {arc} |") for line in section.splitlines()) == len(mc.VARIATIONS)


def test_an_arc_where_ss_is_not_a_bound_is_named_with_its_count():
    section = part(mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES), 3)
    named = [line for line in section.splitlines() if line.startswith("- ")]
    assert f"- {LOOSE}: 3 slower than ss, 0 faster than ff" in named
    assert not any(line.startswith(f"- {ARCS[2]}:") for line in named)


def test_corner_sigma_and_percentile_match_a_hand_calculation():
    sigma = math.sqrt(sum((index - 50.5) ** 2 for index in range(1, 101)) / 99)
    row = row_of(part(mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES), 3), EVEN)
    assert row[1:4] == ["80.5", f"{30 / sigma:+.2f}", "80.0"]
    assert row[4:7] == ["10.0", f"{-40.5 / sigma:+.2f}", "9.5"]    # 9 below, 1 equal counted half
    assert row[8] == "50.5"


def test_a_missing_arc_for_the_histogram_is_an_error(tmp_path):
    data = make_data()
    data["arcs"] = ARCS[:2]
    with pytest.raises(ScanError, match="IS-1340"):
        mc_report.write_report(tmp_path / "mc.md", data, PLAN, COMMAND)
    with pytest.raises(ScanError, match="IS-1340"):
        mc_report.histogram(tmp_path / "one.png", data, "global", ARCS[3])


def test_data_without_corners_is_an_error():
    data = make_data()
    del data["corners"]
    with pytest.raises(ScanError, match="IS-1341"):
        mc_report.report_text(data, PLAN, COMMAND, FIGURES)


def test_write_report_writes_both_histograms_beside_the_text(tmp_path):
    path = mc_report.write_report(tmp_path / "mc.md", make_data(), PLAN, COMMAND)
    for name in FIGURES.values():
        assert (tmp_path / name).stat().st_size > 0
        assert f"]({name})" in path.read_text()


def test_the_chain_table_holds_each_length_with_its_ratio_and_interval():
    data = make_data()
    section = part(mc_report.report_text(data, PLAN, COMMAND, FIGURES), 7)
    layout = mc.chain_layout(PLAN)
    law = chains.law(data["chains"][PRIMARY]["crossings"], layout)
    intervals = chains.bootstrap(data["chains"][PRIMARY]["crossings"], layout, 7, 200)
    assert row_of(section, "1")[7] == "1"
    row = row_of(section, "4")
    assert row[5] == f"{law['lengths'][4]['path_sigma'] * 1e12:.3f}"
    assert row[7] == f"{law['lengths'][4]['ratio']:.3f}" and abs(float(row[7]) - 1) < 0.25
    assert row[8] == mc_report.span(intervals["ratio"][4])


def test_a_reduced_supply_run_gets_a_paired_change_row():
    data = make_data()
    data["chains"] = make_chains(reduced=True)
    text = mc_report.report_text(data, PLAN, COMMAND, FIGURES)
    row = row_of(part(text, 8), REDUCED)
    assert 5 < float(row[2]) < 8 and " to " in row[4]
    assert "run only in the full build" not in part(text, 10)


def test_a_sample_build_says_the_other_chain_runs_are_not_run():
    text = mc_report.report_text(make_data(), PLAN, COMMAND, FIGURES)
    assert "run only in the full build" in part(text, 10)
    assert "No local run below 1.20 V" in part(text, 8)


def test_write_report_writes_the_chain_figure(tmp_path):
    data = make_data()
    data["chains"] = make_chains(reduced=True)
    path = mc_report.write_report(tmp_path / "mc.md", data, PLAN, COMMAND)
    assert (tmp_path / "mc_chain_sigma.png").stat().st_size > 0
    assert "](mc_chain_sigma.png)" in path.read_text()


def test_a_chain_run_without_crossings_is_an_error(tmp_path):
    data = make_data()
    del data["chains"][PRIMARY]["crossings"]
    with pytest.raises(ScanError, match="IS-1341"):
        mc_report.report_text(data, PLAN, COMMAND, FIGURES)
    with pytest.raises(ScanError, match="IS-1341"):
        mc_report.write_report(tmp_path / "mc.md", data, PLAN, COMMAND)
