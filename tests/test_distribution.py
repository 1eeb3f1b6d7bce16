# ---------------------------------------------------------------------------
# test_distribution.py   Moments, corner placement and seed agreement
# ---------------------------------------------------------------------------
import math

import pytest

from impact_scan import distribution
from impact_scan.errors import ScanError


def test_moments_of_a_small_sample_match_a_hand_calculation():
    found = distribution.moments([1.0, 2.0, 3.0, 4.0, 10.0])
    assert found["mean"] == pytest.approx(4.0)
    assert found["sigma"] == pytest.approx(math.sqrt(50 / 4))
    # central moments over N: m2 = 10, m3 = 36, m4 = 278.8
    assert found["skew"] == pytest.approx(36 / 10 ** 1.5)
    assert found["kurtosis"] == pytest.approx(278.8 / 100 - 3)
    assert found["p50"] == pytest.approx(3.0)


def test_percentiles_are_in_order_on_a_skewed_sample():
    found = distribution.moments([float(value ** 2) for value in range(200)])
    assert found["p1"] < found["p50"] < found["p99"]
    assert found["skew"] > 0


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 1.0, 1.0], [1.0, 2.0, float("nan")]])
def test_too_few_equal_or_garbled_samples_are_an_error(values):
    with pytest.raises(ScanError, match="IS-1320"):
        distribution.moments(values)


def test_a_corner_is_placed_in_sigma_and_percentile_by_hand():
    values = [float(value) for value in range(1, 11)]    # mean 5.5, sigma sqrt(55 / 6)
    found = distribution.placement(values, 9.0)
    assert found["sigma"] == pytest.approx(3.5 / math.sqrt(55 / 6))
    assert found["percentile"] == pytest.approx(85.0)    # 8 below, 1 equal counted half
    assert (found["slower"], found["faster"]) == (1, 8)


def test_samples_beyond_each_corner_are_counted_on_their_own_side():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert distribution.bound_misses(values, slow=4.5, fast=1.5) == {"slower_than_slow": 1, "faster_than_fast": 1}
    assert distribution.bound_misses(values, slow=5.0, fast=1.0) == {"slower_than_slow": 0, "faster_than_fast": 0}


def test_a_slow_corner_faster_than_the_fast_one_is_an_error():
    with pytest.raises(ScanError, match="IS-1321"):
        distribution.bound_misses([1.0, 2.0, 3.0], slow=1.0, fast=2.0)


def test_expected_spread_of_a_normal_sample_is_sigma_over_root_n_less_one():
    # a21oi_1 A2 rise of the plan: 4.27 ps over 100 samples gives 0.43 ps
    assert distribution.expected_spread(4.27, 0.0, 100) == pytest.approx(4.27 / math.sqrt(99))
    assert distribution.expected_spread(4.27, 0.0, 100) == pytest.approx(0.429, abs=5e-4)


def test_kurtosis_widens_the_expected_spread_by_hand():
    # 1 / 99 + 1.2 / 200 = 0.016101
    assert distribution.expected_spread(2.0, 1.2, 100) == pytest.approx(2.0 * math.sqrt(1 / 99 + 0.006))
    assert distribution.expected_spread(2.0, 1.2, 100) > distribution.expected_spread(2.0, 0.0, 100)


def test_the_worst_arc_per_class_is_picked_in_either_order():
    classes = {"a": "rise", "b": "rise", "c": "fall"}
    assert distribution.worst_per_class({"a": 0.3, "b": 0.5, "c": 0.1}, classes) == \
        {"rise": ("b", 0.5), "fall": ("c", 0.1)}
    assert distribution.worst_per_class({"a": 0.5, "b": 0.3, "c": 0.1}, classes) == \
        {"rise": ("a", 0.5), "fall": ("c", 0.1)}


def test_an_arc_without_a_class_or_a_difference_is_an_error():
    with pytest.raises(ScanError, match="IS-1323"):
        distribution.worst_per_class({"a": 0.3}, {})
    with pytest.raises(ScanError, match="IS-1323"):
        distribution.worst_per_class({"a": float("nan")}, {"a": "rise"})
    with pytest.raises(ScanError, match="IS-1323"):
        distribution.worst_per_class({}, {})
