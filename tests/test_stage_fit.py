# ---------------------------------------------------------------------------
# test_stage_fit.py   Stored form: smooth overdrive, stages and m
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from impact_scan import stage_fit, sweep
from impact_scan.errors import ScanError

PLAN = sweep.study()
FITTED = numpy.array(PLAN.fit_supplies)
M = 2.6


# ---------------------------------------------------------------------------
# Smooth overdrive
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0])
def test_smooth_overdrive_equals_the_plain_one_at_twelve_m_phi_t(temp):
    vt = 0.4
    vdd = vt + 12 * M * stage_fit.thermal_voltage(temp)
    assert float(stage_fit.overdrive(vdd, vt, M, temp)) == pytest.approx(vdd - vt, rel=1e-6)


@pytest.mark.parametrize("below", [0.0, 0.1, 0.3])
def test_smooth_overdrive_is_finite_and_positive_at_and_below_vt(below):
    found = float(stage_fit.overdrive(0.45 - below, 0.45, M, -40.0))
    assert math.isfinite(found) and found > 0
    if below == 0.0:
        assert found == pytest.approx(M * stage_fit.thermal_voltage(-40.0) * math.log(2), rel=1e-12)


def test_thermal_voltage_by_hand():
    # k/q = 8.617333262e-5 V/K at 300 K
    assert stage_fit.thermal_voltage(300 - 273.15) == pytest.approx(0.025852, rel=1e-4)


# ---------------------------------------------------------------------------
# Terms
# ---------------------------------------------------------------------------
def test_two_terms_with_the_second_b_very_large_equal_one_term():
    one = [1.5, math.log(2e10), 0.42]
    two = one + [math.log(2e10) + 60, 0.30]
    for temp in (-40.0, 125.0):
        assert stage_fit.form_delay(FITTED, two, M, temp) == pytest.approx(stage_fit.form_delay(FITTED, one, M, temp),
                                                                           rel=1e-12)


def test_anchored_parameters_map_back_to_the_stored_ones():
    params = [1.6, math.log(3e10), 0.38, math.log(7e10), 0.52]
    back = stage_fit.from_anchored(stage_fit.anchored(params, 0.6, M, 25.0), 0.6, M, 25.0)
    assert back == pytest.approx(params, rel=1e-12)


def test_jacobian_of_the_anchored_fit_against_differences():
    params = stage_fit.anchored([1.6, math.log(3e10), 0.38, math.log(7e10), 0.52], 0.6, M, 25.0)
    delay = stage_fit.form_delay(FITTED, [1.5, math.log(2.5e10), 0.4, math.log(8e10), 0.5], M, 25.0)
    _, jacobian = stage_fit.relative_residuals(FITTED, delay, params, 0.6, M, 25.0)
    for index in range(len(params)):
        moved = params.copy()
        moved[index] += 1e-7
        up, _ = stage_fit.relative_residuals(FITTED, delay, moved, 0.6, M, 25.0)
        moved[index] -= 2e-7
        down, _ = stage_fit.relative_residuals(FITTED, delay, moved, 0.6, M, 25.0)
        assert jacobian[:, index] == pytest.approx((up - down) / 2e-7, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("truth, terms", [([1.45, math.log(2.2e10), 0.41], 1),
                                          ([1.55, math.log(3.0e10), 0.36, math.log(9.0e10), 0.48], 2)])
def test_fit_recovers_the_delays_of_its_own_form(truth, terms):
    delay = stage_fit.form_delay(FITTED, truth, M, 25.0)
    found = stage_fit.fit_temperature(FITTED, delay, terms, M, 25.0, "truth")
    params = [found["a"]] + [value for pair in zip(found["ln_b"], found["vt"]) for value in pair]
    assert stage_fit.form_delay(FITTED, params, M, 25.0) == pytest.approx(delay, rel=1e-6)
    assert found["worst_pct"] < 1e-4 and len(found["ln_b"]) == terms
    if terms == 2:
        assert found["vt"][0] < found["vt"][1]


@pytest.mark.parametrize("terms, count", [(3, 10), (2, 5), (1, 3)])
def test_a_fit_with_too_many_terms_or_too_few_points_is_refused(terms, count):
    with pytest.raises(ScanError, match="IS-1201"):
        stage_fit.fit_temperature(FITTED[:count], numpy.full(count, 1e-10), terms, M, 25.0, "arc")


def test_a_fit_of_a_non_positive_delay_is_refused():
    delay = numpy.full(len(FITTED), 1e-10)
    delay[3] = -1e-10
    with pytest.raises(ScanError, match="IS-1201"):
        stage_fit.fit_temperature(FITTED, delay, 1, M, 25.0, "arc")


def test_a_fit_without_a_fitted_supply_is_an_error():
    delays = {25.0: {vdd: 1e-10 for vdd in PLAN.fit_supplies}}
    del delays[25.0][0.70]
    with pytest.raises(ScanError, match="IS-1204.*0.7"):
        stage_fit.fit_arc(delays, list(PLAN.fit_supplies), 1, M, "arc")


def test_a_fit_that_cannot_settle_in_its_steps_is_an_error(monkeypatch):
    delay = stage_fit.form_delay(FITTED, [1.45, math.log(2.2e10), 0.41], M, 25.0) * (1 + 0.02 * numpy.sin(9 * FITTED))
    monkeypatch.setattr(stage_fit, "ITERATIONS", 1)
    with pytest.raises(ScanError, match="IS-1202"):
        stage_fit.fit_temperature(FITTED, delay, 1, M, 25.0, "arc")


def test_vt_stays_inside_the_lowest_and_the_highest_supply():
    # an exponential in supply has no finite fit of the form, so Vt runs to a bound
    delay = 1e-10 * numpy.exp(-(FITTED - 0.6) / 0.03)
    found = stage_fit.fit_temperature(FITTED, delay, 1, M, 25.0, "arc")
    assert found["vt"][0] in (pytest.approx(stage_fit.VT_LOWEST), pytest.approx(max(FITTED)))
    pulled_down = stage_fit.clipped(numpy.array([1.0, 20.0, -3.0, 21.0, 2.0]), (stage_fit.VT_LOWEST, 1.5))
    assert list(pulled_down[2::2]) == [stage_fit.VT_LOWEST, 1.5]


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------
def test_lagrange_weights_pass_through_the_three_temperatures_and_refuse_two():
    temps = [-40.0, 25.0, 125.0]
    for index, temp in enumerate(temps):
        assert stage_fit.lagrange(temps, temp) == pytest.approx([1.0 if k == index else 0.0 for k in range(3)],
                                                                abs=1e-12)
    # at 0 C by hand: 3125 / 10725, 5000 / 6500 and -1000 / 16500
    assert stage_fit.lagrange(temps, 0.0) == pytest.approx([3125 / 10725, 5000 / 6500, -1000 / 16500], rel=1e-12)
    with pytest.raises(ScanError, match="IS-1203"):
        stage_fit.lagrange([25.0, 25.0, 125.0], 0.0)


def entry(terms=1):
    fits = {"-40": {"a": 1.40, "ln_b": [23.7], "vt": [0.45]}, "25": {"a": 1.35, "ln_b": [23.9], "vt": [0.40]},
            "125": {"a": 1.25, "ln_b": [23.8], "vt": [0.33]}}
    if terms == 2:
        for values in fits.values():
            values["ln_b"].append(24.6)
            values["vt"].append(0.55)
    return {"terms": terms, "fits": fits}


@pytest.mark.parametrize("vdd, temp", [(0.595, 25.0), (1.505, 25.0), (1.0, -40.1), (1.0, 125.1)])
def test_model_refuses_a_point_just_past_its_domain(vdd, temp):
    model = stage_fit.Model(entry(), PLAN.domain, M, "arc")
    with pytest.raises(ScanError, match="IS-1206.*outside the fit's domain"):
        model.delay(vdd, temp)
    assert model.delay(0.60, -40.0) > model.delay(1.50, 125.0) > 0


@pytest.mark.parametrize("change", ["no terms", "terms 2 with one b", "two temperatures", "m missing",
                                    "m negative", "a text"])
def test_model_refuses_a_garbled_entry(change):
    found, m = entry(), M
    if change == "no terms":
        del found["terms"]
    elif change == "terms 2 with one b":
        found["terms"] = 2
    elif change == "two temperatures":
        del found["fits"]["25"]
    elif change == "m missing":
        m = None
    elif change == "m negative":
        m = -2.6
    else:
        found["fits"]["25"]["a"] = "1.3x"
    with pytest.raises(ScanError, match="IS-1205"):
        stage_fit.Model(found, PLAN.domain, m, "arc")


# ---------------------------------------------------------------------------
# m
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_m_is_found_in_either_order(order):
    costs = [(2.0, 5.0), (2.5, 3.0), (3.0, 4.0), (3.5, 6.0)]
    assert stage_fit.least(dict(costs[index] for index in order), "m") == 2.5


@pytest.mark.parametrize("costs", [{2.0: 1.0, 2.5: 3.0, 3.0: 4.0}, {2.0: 4.0, 2.5: 3.0, 3.0: 1.0}])
def test_least_m_at_an_end_of_the_search_is_an_error(costs):
    with pytest.raises(ScanError, match="IS-1209"):
        stage_fit.least(costs, "m")


@pytest.mark.parametrize("search", [(1.5, 0.1, 2), (1.5, 0.0, 31), (0.0, 0.1, 31)])
def test_a_search_of_too_few_values_or_no_step_is_refused(search):
    with pytest.raises(ScanError, match="IS-1208"):
        stage_fit.candidates(*search)


def test_candidates_step_by_count():
    assert stage_fit.candidates(1.5, 0.1, 4) == [1.5, 1.6, 1.7, 1.8]
