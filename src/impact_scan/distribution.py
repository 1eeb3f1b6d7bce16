# ---------------------------------------------------------------------------
# distribution.py   Sample moments, corner placement and seed agreement
# ---------------------------------------------------------------------------
import math

import numpy as np

from .errors import ScanError

PERCENTILES = (1, 50, 99)


# ---------------------------------------------------------------------------
# Moments
# ---------------------------------------------------------------------------
def moments(values: list[float]) -> dict[str, float]:
    """Mean, sigma (N - 1), skew and excess kurtosis (central moments over N)
    and the 1st, 50th and 99th percentiles, in the unit of the values."""
    samples = np.asarray(values, dtype=float)
    if samples.size < 3 or not np.all(np.isfinite(samples)):
        raise ScanError(1320, f"{samples.size} samples, or one that is not finite; at least 3 are needed")
    centred = samples - samples.mean()
    second = float(np.mean(centred ** 2))
    if second <= 0:
        raise ScanError(1320, "every sample is equal, so the samples do not vary")
    found = {"mean": float(samples.mean()), "sigma": float(samples.std(ddof=1)),
             "skew": float(np.mean(centred ** 3)) / second ** 1.5,
             "kurtosis": float(np.mean(centred ** 4)) / second ** 2 - 3}
    for share, value in zip(PERCENTILES, np.percentile(samples, PERCENTILES)):
        found[f"p{share}"] = float(value)
    return found


# ---------------------------------------------------------------------------
# Corners on the distribution
# ---------------------------------------------------------------------------
def placement(values: list[float], corner: float) -> dict[str, float]:
    """A corner's distance from the mean in sigma, and the share of samples
    below it in per cent, samples equal to it counted half."""
    found = moments(values)
    samples = np.asarray(values, dtype=float)
    below = np.count_nonzero(samples < corner) + 0.5 * np.count_nonzero(samples == corner)
    return {"sigma": (corner - found["mean"]) / found["sigma"], "percentile": 100 * below / samples.size,
            "slower": int(np.count_nonzero(samples > corner)), "faster": int(np.count_nonzero(samples < corner))}


def bound_misses(values: list[float], slow: float, fast: float) -> dict[str, int]:
    """Samples slower than the slow corner and faster than the fast one. A
    corner is a bound of the samples only where its count is zero."""
    if slow < fast:
        raise ScanError(1321, f"the slow corner's delay {slow:.4g} is below the fast corner's {fast:.4g}")
    samples = np.asarray(values, dtype=float)
    return {"slower_than_slow": int(np.count_nonzero(samples > slow)),
            "faster_than_fast": int(np.count_nonzero(samples < fast))}


# ---------------------------------------------------------------------------
# Second seed
# ---------------------------------------------------------------------------
def expected_spread(sigma: float, kurtosis: float, count: int) -> float:
    """Standard deviation of the difference of two independent sample sigmas
    of count samples each. Var(s) is about sigma^2 (2 / (N - 1) + k / N) / 4
    for excess kurtosis k, so the difference has sigma sqrt(1 / (N - 1) + k / (2 N))."""
    if count < 2 or sigma < 0:
        raise ScanError(1322, f"no spread for {count} samples and sigma {sigma:g}")
    return sigma * math.sqrt(max(0.0, 1 / (count - 1) + kurtosis / (2 * count)))


def worst_per_class(differences: dict[str, float], classes: dict[str, str]) -> dict[str, tuple[str, float]]:
    """The arc with the greatest difference in each class. Arcs of equal
    difference keep the first in name order."""
    found: dict[str, tuple[str, float]] = {}
    for name in sorted(differences):
        if name not in classes:
            raise ScanError(1323, f"{name} has no arc class")
        value = differences[name]
        if not math.isfinite(value):
            raise ScanError(1323, f"{name}: difference {value} is not finite")
        kind = classes[name]
        if kind not in found or value > found[kind][1]:
            found[kind] = (name, value)
    if not found:
        raise ScanError(1323, "no arc to compare between seeds")
    return found
