# ---------------------------------------------------------------------------
# test_statistical.py   Gauss and agauss parameters of the kit's sections
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from impact_scan import statistical
from impact_scan.corners import ROOT, kit_file, read_toml
from impact_scan.errors import ScanError

MODELS = Path(__file__).parent / "cases" / "statistical" / "models.lib"
MC = read_toml(ROOT / "data" / "mc.toml")
LEAST = MC["least_relative_spread"]


def by_name(parameters):
    return {parameter.name: parameter for parameter in parameters}


@pytest.fixture(scope="module")
def kit():
    found = statistical.read_sections(kit_file("models"), ["mos_tt_stat", "mos_tt_mismatch"],
                                      MC["not_parsed"], LEAST)
    return {section: by_name(parameters) for section, parameters in found.items()}


# ---------------------------------------------------------------------------
# The kit
# ---------------------------------------------------------------------------
def test_the_global_section_holds_34_gauss_parameters_of_which_32_vary(kit):
    found = kit["mos_tt_stat"].values()
    assert len(found) == 34 and {parameter.kind for parameter in found} == {"gauss"}
    assert sum(parameter.varies for parameter in found) == 32


def test_pmos_muew_is_held_with_its_listed_reason_and_pmos_dphiblw_for_its_tiny_spread(kit):
    muew, dphiblw = (kit["mos_tt_stat"][f"mc_sg13g2_lv_pmos_{name}"] for name in ("muew", "dphiblw"))
    assert not muew.varies and muew.reason == MC["not_parsed"]["mc_sg13g2_lv_pmos_muew"]
    assert not dphiblw.varies and "1.0e-9" in dphiblw.reason
    assert muew.sigma() == dphiblw.sigma() == 0.0


def test_nmos_ctl_sigma_is_its_nominal_times_its_spread(kit):
    ctl = kit["mos_tt_stat"]["mc_sg13g2_lv_nmos_ctl"]
    assert (ctl.sets, ctl.device) == ("sg13g2_lv_nmos_ctl", "sg13_lv_nmos")
    assert ctl.sigma() == pytest.approx(1.2080 * 0.1562, rel=1e-12)


def test_the_local_section_holds_w_l_delvto_and_factuo_of_each_device_all_varying(kit):
    found = kit["mos_tt_mismatch"]
    assert sorted(found) == sorted(f"sg13_lv_{device}.{name}" for device in ("nmos", "pmos")
                                   for name in ("w", "l", "delvto", "factuo"))
    assert all(parameter.varies and parameter.kind == "agauss" for parameter in found.values())
    assert statistical.as_record(found["sg13_lv_nmos.w"])["file"] == "sg13g2_moslv_mod_mismatch.lib"


def test_nmos_delvto_sigma_follows_the_device_area_and_pmos_factuo_sits_at_1(kit):
    delvto = kit["mos_tt_mismatch"]["sg13_lv_nmos.delvto"]
    assert delvto.sigma({"w": 0.74e-6, "l": 0.13e-6, "m": 1}) == pytest.approx(0.0039 / math.sqrt(0.74 * 0.13),
                                                                                 rel=1e-12)
    assert kit["mos_tt_mismatch"]["sg13_lv_pmos.factuo"].nominal_value == 1.0


def test_the_kit_muew_line_fails_without_its_listing():
    with pytest.raises(ScanError, match=r"IS-1301 .*sg13g2_moslv_stat.lib:63: .*0.0235  num_sigmas"):
        statistical.read_section(kit_file("models"), "mos_tt_stat", {}, LEAST)


# ---------------------------------------------------------------------------
# Made-up sections
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("section", ["two_arguments", "unbalanced", "unknown_nominal"])
def test_a_garbled_gauss_line_fails(section):
    with pytest.raises(ScanError, match=r"IS-1301 .*models.lib:\d+: cannot read mc_nokit_lv_nmos_ctl"):
        statistical.read_section(MODELS, section, {}, LEAST)


@pytest.mark.parametrize("name", ["mc_nokit_lv_nmos_gone", "mc_nokit_lv_nmos_above"])
def test_a_listed_name_whose_line_is_gone_or_reads_cleanly_fails(name):
    with pytest.raises(ScanError, match=f"IS-1302 .*{name}"):
        statistical.read_section(MODELS, "spread", {name: "a reason"}, LEAST)


@pytest.mark.parametrize("section", ["nokit_none", "missing_include"])
def test_a_missing_section_or_include_fails(section):
    with pytest.raises(ScanError, match="IS-1300"):
        statistical.read_section(MODELS, section, {}, LEAST)


def test_a_relative_spread_just_below_the_least_is_held_and_just_above_varies():
    found = by_name(statistical.read_section(MODELS, "spread", {}, LEAST))
    below, above = found["mc_nokit_lv_nmos_below"], found["mc_nokit_lv_nmos_above"]
    assert not below.varies and "1.98e-6" in below.reason and below.sets == "nokit_lv_nmos_below"
    assert above.varies and above.sets == "mc_nokit_lv_nmos_above"
    assert above.sigma() == pytest.approx(1.5 * 1.01e-6, rel=1e-12)


def test_an_agauss_drawn_in_two_branches_is_one_parameter_whose_sigma_needs_the_instance():
    found = by_name(statistical.read_section(MODELS, "mismatch", {}, LEAST))
    assert list(found) == ["nokit_nmos.w", "nokit_nmos.delvto"]
    assert found["nokit_nmos.w"].nominal_value is None and found["nokit_nmos.w"].sigma() == 4e-9
    delvto = found["nokit_nmos.delvto"]
    assert delvto.sigma({"w": 1e-6, "l": 1e-6}) == pytest.approx(0.004, rel=1e-12)
    with pytest.raises(ScanError, match="IS-1303 nokit_nmos.delvto: its spread needs 'w'"):
        delvto.sigma({"l": 1e-6})
