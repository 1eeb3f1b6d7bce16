# ---------------------------------------------------------------------------
# chains.py   Cell chains and the square-root law
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from . import distribution
from .errors import ScanError

EDGE_NAMES = ("rise", "fall")


# ---------------------------------------------------------------------------
# Chain set
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class ChainSet:
    """Chains of one cell in one deck: measured chains of each length, then
    more independent 1-stage chains. Each is driven through one unmeasured
    stage and loaded by one more."""
    cell: str
    ports: tuple[str, ...]
    output: str
    input: str
    stages: tuple[int, ...]
    singles: int
    ramp: float
    window: float
    max_step: float

    @property
    def names(self) -> list[str]:
        return [name for name, _ in layout(self.stages, self.singles)]

    @property
    def lengths(self) -> list[int]:
        return [count for _, count in layout(self.stages, self.singles)]


def layout(stages: tuple[int, ...], singles: int) -> list[tuple[str, int]]:
    """Name and measured length of each chain in deck order."""
    return [(f"n{count}", count) for count in stages] + [(f"s{index}", 1) for index in range(1, singles + 1)]


def one_stage(chains: list[tuple[str, int]]) -> list[str]:
    """The chains of one measured stage, whose sigmas make the gate sigma."""
    return [name for name, count in chains if count == 1]


def measured(chains: list[tuple[str, int]]) -> dict[int, str]:
    """The measured chain of each length."""
    return {count: name for name, count in chains if name.startswith("n")}


def node(chain: int, stage) -> str:
    return f"zz_c{chain}_{stage}"


def stage_line(name: str, chain_set: ChainSet, source: str, target: str) -> str:
    nodes = {"VDD": "zz_vdd", "VSS": "zz_vss", chain_set.input: source, chain_set.output: target}
    missing = [port for port in chain_set.ports if port not in nodes]
    if missing:
        raise ScanError(1350, f"{chain_set.cell}: ports {missing} are neither the chain's input, output nor supplies")
    return f"{name:<12} {' '.join(nodes[port] for port in chain_set.ports)}   {chain_set.cell}"


def chain_lines(chain_set: ChainSet) -> list[str]:
    """One ramp into every chain's driver, then the chains in order."""
    ramp = f"{chain_set.ramp:.6g}"
    lines = [f"* chains of {chain_set.cell}",
             f"Vzz_cin      zz_cin   0   pwl(0 0 {{t1}} 0 {{t1+{ramp}}} {{vdd}} {{t2}} {{vdd}} {{t2+{ramp}}} 0)"]
    for chain, count in enumerate(chain_set.lengths):
        lines.append(f"* {chain_set.names[chain]}: {count} measured stages")
        lines.append(stage_line(f"Xzz_c{chain}_d", chain_set, "zz_cin", node(chain, 0)))
        for stage in range(1, count + 1):
            lines.append(stage_line(f"Xzz_c{chain}_{stage}", chain_set, node(chain, stage - 1), node(chain, stage)))
        lines.append(stage_line(f"Xzz_c{chain}_l", chain_set, node(chain, count), node(chain, "l")))
    return lines


def measure_lines(chain_set: ChainSet, vdd: float, starts: tuple[float, float]) -> list[str]:
    """The first and second crossing of half the supply at the driver's
    output and at every measured stage's output, from each edge's start."""
    lines = []
    for chain, count in enumerate(chain_set.lengths):
        for stage in range(count + 1):
            for edge, start in zip((1, 2), starts):
                name = f"zz_c{chain}_{stage}_{edge}"
                lines += [f"  meas tran {name} when v({node(chain, stage)})={vdd / 2:.6g} cross={edge}",
                          f"  let {name} = {name} - {start:.6g}",
                          f"  echo point/$&sample/{chain}/{stage}/chain_{edge} = $&{name}"]
    return lines


def reduce_chains(values: dict, chain_set: ChainSet, first: int, last: int, window: float,
                  label: str) -> list[dict[str, list[list[float]]]]:
    """Each sample's crossings per chain, stage and edge, in seconds from the
    edge's start. A missing crossing, or a wave still in its chain when the
    next edge starts, fails the deck."""
    found = []
    for sample in range(first, last + 1):
        row = {}
        for chain, (name, count) in enumerate(zip(chain_set.names, chain_set.lengths)):
            crossings = []
            for stage in range(count + 1):
                pair = []
                for edge in (1, 2):
                    key = f"point/{sample}/{chain}/{stage}/chain_{edge}"
                    value = values.get(key)
                    if value is None or not math.isfinite(value):
                        raise ScanError(1351, f"{label}, sample {sample}, chain {name}: no crossing at stage "
                                              f"{stage} on edge {edge}")
                    pair.append(value)
                crossings.append(pair)
            if max(crossings[-1]) >= window:
                raise ScanError(1352, f"{label}, sample {sample}, chain {name}: the wave leaves the chain "
                                      f"{max(crossings[-1]) * 1e12:.0f} ps after its edge, past the window of "
                                      f"{window * 1e12:.0f} ps")
            if any(later[edge] <= earlier[edge] for earlier, later in zip(crossings, crossings[1:]) for edge in (0, 1)):
                raise ScanError(1351, f"{label}, sample {sample}, chain {name}: a stage crosses before the one "
                                      "that drives it")
            row[name] = crossings
        found.append(row)
    return found


# ---------------------------------------------------------------------------
# Square-root law
# ---------------------------------------------------------------------------
def crossings_array(samples: list[dict], name: str) -> np.ndarray:
    """Crossings of one chain as [sample, stage, edge]."""
    return np.asarray([sample[name] for sample in samples], dtype=float)


def path_delays(crossings: np.ndarray) -> np.ndarray:
    """Driver output to last measured output, as [sample, edge]."""
    return crossings[:, -1, :] - crossings[:, 0, :]


def stage_delays(crossings: np.ndarray) -> np.ndarray:
    """Each measured stage's delay, as [sample, stage, edge]."""
    return np.diff(crossings, axis=1)


def edge_sigma(delays: np.ndarray) -> float:
    """sqrt((sigma_rise^2 + sigma_fall^2) / 2) of [sample, edge] delays."""
    return math.sqrt(float(np.mean(delays.var(axis=0, ddof=1))))


def gate_sigma(singles: list[np.ndarray]) -> float:
    """The edge sigma pooled over independent 1-stage chains, as the mean of
    their variances."""
    if not singles:
        raise ScanError(1353, "no 1-stage chain to take the gate sigma from")
    return math.sqrt(float(np.mean([delays.var(axis=0, ddof=1) for delays in singles])))


def expected_path_sigma(gate: float, count: int) -> float:
    """The law's path sigma: n stage sigmas of one gate sigma each, summed in quadrature."""
    stages = [gate] * count
    return math.sqrt(sum(sigma ** 2 for sigma in stages))


def ratio_error_pct(path: float, expected: float) -> float:
    if expected <= 0:
        raise ScanError(1353, f"expected path sigma {expected:g} is not positive")
    return abs(path / expected - 1) * 100


def adjacent_rho(stages: np.ndarray) -> float:
    """Mean Pearson coefficient of adjacent stage delays over the pairs of the
    chain and both edges."""
    first, second = stages[:, :-1, :], stages[:, 1:, :]
    first = first - first.mean(axis=0)
    second = second - second.mean(axis=0)
    pearson = (first * second).sum(axis=0) / np.sqrt((first ** 2).sum(axis=0) * (second ** 2).sum(axis=0))
    return float(pearson.mean())


def correlated_ratio(count: int, rho: float) -> float:
    """Path-to-gate ratio over sqrt(n) when adjacent stages correlate by rho."""
    return math.sqrt(count + 2 * (count - 1) * rho) / math.sqrt(count)


def trend_violations(points: list[tuple[int, float, float]]) -> int:
    """Steps between successive lengths (n, absolute sigma, relative sigma)
    where relative sigma does not fall or absolute sigma does not rise."""
    ordered = sorted(points)
    return sum(1 for (_, absolute, relative), (_, next_absolute, next_relative) in zip(ordered, ordered[1:])
               if next_relative >= relative or next_absolute <= absolute)


def law(samples: list[dict], chains: list[tuple[str, int]]) -> dict:
    """Gate sigma, each measured length's path sigma against the law, the
    trend and the adjacent-stage correlation of the longest chain."""
    arrays = {name: crossings_array(samples, name) for name, _ in chains}
    singles = [path_delays(arrays[name]) for name in one_stage(chains)]
    gate = gate_sigma(singles)
    single_mean = float(np.mean([delays.mean() for delays in singles]))
    lengths = {}
    for count, name in measured(chains).items():
        delays = path_delays(arrays[name])
        path = edge_sigma(delays)
        expected = expected_path_sigma(gate, count)
        moments = [distribution.moments(list(delays[:, edge])) for edge in (0, 1)]
        lengths[count] = {"chain": name, "path_sigma": path, "expected_sigma": expected,
                          "ratio": path / expected, "error_pct": ratio_error_pct(path, expected),
                          "mean": float(delays.mean()), "relative": path / float(delays.mean()),
                          "edges": {edge: {"mean": moment["mean"], "sigma": moment["sigma"], "skew": moment["skew"]}
                                    for edge, moment in zip(EDGE_NAMES, moments)}}
    points = [(1, gate, gate / single_mean)] + [(count, entry["path_sigma"], entry["relative"])
                                               for count, entry in lengths.items() if count > 1]
    longest = max(lengths)
    stages = stage_delays(arrays[lengths[longest]["chain"]])
    rho = adjacent_rho(stages) if longest > 1 else float("nan")
    stage_sigmas = stages.std(axis=0, ddof=1)
    found = {"gate_sigma": gate, "gate_mean": single_mean, "lengths": lengths,
             "trend_violations": trend_violations(points), "rho": rho,
             "correlated": {count: correlated_ratio(count, rho) for count in lengths if count > 1},
             "stage_sigmas": [math.sqrt(float(np.mean(pair ** 2))) for pair in stage_sigmas]}
    return found


def worst_stage(stage_sigmas: list[float]) -> tuple[int, float]:
    """The measured stage (from 1) with the greatest sigma; the first of equals."""
    if not stage_sigmas:
        raise ScanError(1353, "no measured stage")
    index = max(range(len(stage_sigmas)), key=lambda stage: (stage_sigmas[stage], -stage))
    return index + 1, stage_sigmas[index]


# ---------------------------------------------------------------------------
# Bootstrap
# ---------------------------------------------------------------------------
def resampled_variance(delays: np.ndarray, draws: np.ndarray) -> np.ndarray:
    """The edge variance of [sample, edge] delays in each bootstrap draw."""
    picked = delays[draws]                          # [draw, sample, edge]
    return picked.var(axis=1, ddof=1).mean(axis=1)


def resampled_gate(arrays: dict[str, np.ndarray], chains: list[tuple[str, int]], draws: np.ndarray) -> np.ndarray:
    """The gate sigma pooled over the 1-stage chains in each bootstrap draw."""
    return np.sqrt(np.mean([resampled_variance(path_delays(arrays[name]), draws) for name in one_stage(chains)],
                           axis=0))


def resampled_ratio(arrays: dict[str, np.ndarray], chains: list[tuple[str, int]], count: int,
                    draws: np.ndarray, gate: np.ndarray) -> np.ndarray:
    """The path-to-expected ratio of one length in each bootstrap draw, on
    that draw's gate sigma."""
    path = np.sqrt(resampled_variance(path_delays(arrays[measured(chains)[count]]), draws))
    expected = np.array([expected_path_sigma(value, count) for value in gate])
    return path / expected


def resampled_rho(arrays: dict[str, np.ndarray], chains: list[tuple[str, int]], draws: np.ndarray) -> np.ndarray:
    lengths = measured(chains)
    stages = stage_delays(arrays[lengths[max(lengths)]])
    return np.array([adjacent_rho(stages[index]) for index in draws])


def draws_of(count: int, seed: int, repeats: int) -> np.ndarray:
    return np.random.default_rng(seed).integers(0, count, size=(repeats, count))


def interval(values: np.ndarray) -> tuple[float, float]:
    low, high = np.percentile(values, [5, 95])
    return float(low), float(high)


def bootstrap(samples: list[dict], chains: list[tuple[str, int]], seed: int, repeats: int) -> dict:
    """90 % intervals of each length's ratio and of rho, over resampled samples."""
    arrays = {name: crossings_array(samples, name) for name, _ in chains}
    draws = draws_of(len(samples), seed, repeats)
    gate = resampled_gate(arrays, chains, draws)
    found = {"ratio": {count: interval(resampled_ratio(arrays, chains, count, draws, gate))
                       for count in measured(chains) if count > 1}}
    found["rho"] = interval(resampled_rho(arrays, chains, draws))
    return found


def paired_change(base: list[dict], other: list[dict], chains: list[tuple[str, int]], seed: int,
                  repeats: int) -> dict:
    """Intervals of the change of each ratio and of rho from base to other,
    resampling the same sample numbers in both, since sample j draws the
    same mismatch at every supply."""
    if len(base) != len(other):
        raise ScanError(1354, f"{len(base)} and {len(other)} samples cannot be paired")
    first = {name: crossings_array(base, name) for name, _ in chains}
    second = {name: crossings_array(other, name) for name, _ in chains}
    draws = draws_of(len(base), seed, repeats)
    gates = resampled_gate(first, chains, draws), resampled_gate(second, chains, draws)
    found = {"ratio": {}}
    for count in measured(chains):
        if count > 1:
            change = (resampled_ratio(second, chains, count, draws, gates[1])
                      - resampled_ratio(first, chains, count, draws, gates[0]))
            found["ratio"][count] = interval(change)
    found["rho"] = interval(resampled_rho(second, chains, draws) - resampled_rho(first, chains, draws))
    return found
