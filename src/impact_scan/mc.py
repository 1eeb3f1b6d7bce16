# ---------------------------------------------------------------------------
# mc.py   Monte Carlo of every arc, global and local
# ---------------------------------------------------------------------------
import datetime
import math
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import chains, corners, distribution, grids, pending, runner
from .characterise import flat_states, ramp_per_slew, shares, units
from .corners import BUILD, ROOT, kit_file, read_toml
from .errors import ScanError
from .files import read_json, write_json
from .spice import Deck, fill
from .sweep import side_text

MC = ROOT / "data" / "mc.toml"
EDGES = ("rise", "fall")
VARIATIONS = ("global", "local")
SECOND_CHECK = "mc-second"


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class ChainRun:
    """Chains of one cell under one section at one supply, in decks of their own."""
    name: str
    cell: str
    variation: str
    vdd: float
    samples: int
    sets: tuple[str, ...]
    judges: bool
    window: float | None = None


@dataclass(frozen=True)
class ChainPlan:
    cell: str
    stages: tuple[int, ...]
    singles: int
    ramp: float
    windows: dict[float, float]
    steps: dict[float, float]
    bootstrap_seed: int
    bootstrap_draws: int
    runs: tuple[ChainRun, ...]

    def window(self, vdd: float) -> float:
        if vdd not in self.windows:
            raise ScanError(1310, f"no chain window at {vdd:g} V in {MC.name}")
        return self.windows[vdd]

    def max_step(self, vdd: float) -> float:
        if vdd not in self.steps:
            raise ScanError(1310, f"no chain time step at {vdd:g} V in {MC.name}")
        return self.steps[vdd]


@dataclass(frozen=True)
class Plan:
    reference_corner: str
    vdd: float
    temp: float
    sections: dict[str, str]
    corner_processes: tuple[str, ...]
    samples: int
    seeds: tuple[int, ...]
    seed_stride: int
    chunk: int
    lead: float
    window: float
    max_step: float
    settle_tolerance: float
    least_relative_spread: float
    not_parsed: dict[str, str]
    second_cell: str
    second_pin: str
    second_bound_pct: float
    draw_bound: float
    pair_tolerance: float
    chains: ChainPlan


def plan(path: Path = MC) -> Plan:
    data = read_toml(path)
    try:
        method = data["second_method"]
        found = Plan(
            reference_corner=str(data["reference_corner"]), vdd=float(data["vdd"]), temp=float(data["temp"]),
            sections={"global": str(data["global_section"]), "local": str(data["local_section"])},
            corner_processes=tuple(str(name) for name in data["corner_processes"]),
            samples=int(data["samples"]), seeds=tuple(int(seed) for seed in data["seeds"]),
            seed_stride=int(data["seed_stride"]), chunk=int(data["chunk"]),
            lead=float(data["lead"]), window=float(data["window"]), max_step=float(data["max_step"]),
            settle_tolerance=float(data["settle_tolerance"]),
            least_relative_spread=float(data["least_relative_spread"]),
            not_parsed={str(name): str(reason) for name, reason in data.get("not_parsed", {}).items()},
            second_cell=str(method["cell"]), second_pin=str(method["pin"]),
            second_bound_pct=float(method["bound_pct"]), draw_bound=float(data["draw_bound"]),
            pair_tolerance=float(data["pair_tolerance"]),
            chains=chain_plan(data["chains"], data.get("chain_runs", [])))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ScanError(1310, f"{path}: missing or unreadable {error}") from None
    if found.samples < 2 or found.chunk < 1:
        raise ScanError(1310, f"{path}: {found.samples} samples in chunks of {found.chunk}; at least 2 and 1")
    if min(found.seeds) < 1 or max(found.seeds) * found.seed_stride + found.samples >= 2 ** 31:
        raise ScanError(1310, f"{path}: seeds must start from 1, and stride times seed plus sample fit 31 bits")
    if found.samples >= found.seed_stride or len(set(found.seeds)) != len(found.seeds):
        raise ScanError(1310, f"{path}: two samples of different seeds would share a setseed value")
    sections = corners.kit_data()["sections"]
    strangers = [name for name in found.corner_processes if name not in sections]
    if strangers:
        raise ScanError(1310, f"{path}: processes {strangers} have no section in the kit's model file")
    return found


def chain_plan(data: dict, runs: list[dict]) -> ChainPlan:
    found = ChainPlan(
        cell=str(data["cell"]), stages=tuple(int(count) for count in data["stages"]), singles=int(data["singles"]),
        ramp=float(data["ramp"]), windows={round(float(vdd), 6): float(value) for vdd, value in data["window"].items()},
        steps={round(float(vdd), 6): float(value) for vdd, value in data["max_step"].items()},
        bootstrap_seed=int(data["bootstrap_seed"]), bootstrap_draws=int(data["bootstrap_draws"]),
        runs=tuple(ChainRun(str(run["name"]), str(run["cell"]), str(run["variation"]), float(run["vdd"]),
                            int(run["samples"]), tuple(str(name) for name in run["sets"]), bool(run.get("judges")),
                            float(run["window"]) if "window" in run else None)
                   for run in runs))
    if 1 not in found.stages or min(found.stages) < 1 or found.singles < 0:
        raise ScanError(1310, f"chains of {list(found.stages)} stages and {found.singles} singles need one of 1 stage")
    strangers = [run.name for run in found.runs if run.variation not in VARIATIONS]
    if strangers:
        raise ScanError(1310, f"chain runs {strangers} name no variation of {list(VARIATIONS)}")
    return found


def start_seed(plan: Plan, seed: int, sample: int) -> int:
    """The setseed value of sample j of seed S."""
    return plan.seed_stride * seed + sample


def chunks(plan: Plan, samples: int | None = None) -> list[tuple[int, int]]:
    """First and last sample of each deck of one seed, counting from 1."""
    samples = samples or plan.samples
    return [(first, min(first + plan.chunk - 1, samples)) for first in range(1, samples + 1, plan.chunk)]


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Instance:
    """One arc's side state as a cell instance of its own."""
    cell: str
    pin: str
    side: dict
    sense: str
    ports: tuple[str, ...]
    slew: float
    load: float
    ramp: float

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.pin}/{side_text({'side': self.side})}"

    def output_edge(self, input_edge: int) -> str:
        """Output edge of input edge 1 (rising) or 2 (falling)."""
        rises = (input_edge == 1) == (self.sense == "positive_unate")
        return "rise" if rises else "fall"


def point(name: str, cell: dict, reference_corner: str) -> tuple[float, float]:
    """The first slew and the first load of the cell's committed grid."""
    grid = grids.load_grid(name, cell, reference_corner)
    if grid is None:
        raise ScanError(1311, f"{name} has no committed grid at {reference_corner}; run impact-scan grids")
    slews, loads = grid
    return slews[0], loads[0]


def instances(cells: list[str], kit_data: dict, arc_data: dict, plan: Plan) -> list[Instance]:
    """Every combinational side state of the cells, in the order given."""
    header = kit_data["header"]
    time_scale, load_scale = units(header)
    share = shares(header["thresholds"])
    spread = ramp_per_slew(time_scale, header["thresholds"]["slew_derate_from_library"], share)
    found = []
    for name in cells:
        if name not in kit_data["cells"] or name not in arc_data:
            raise ScanError(600, f"{name} is not in the kit or arcs stage; rerun those stages")
        cell = kit_data["cells"][name]
        slew, load = point(name, cell, plan.reference_corner)
        for arc_index, _, state in flat_states(arc_data[name]["arcs"]):
            arc = arc_data[name]["arcs"][arc_index]
            found.append(Instance(name, arc["related_pin"], dict(state["side"]), state["sense"],
                                  tuple(cell["ports"]), slew, load * load_scale, slew * spread))
    return found


def left_out(cells: list[str], arc_data: dict) -> list[str]:
    """Arcs of the cells that the decks do not hold: three-state enable and disable."""
    return [f"{name}/{arc['related_pin']}/{arc['timing_type']}" for name in cells
            for arc in arc_data[name]["arcs"] if arc["timing_type"] != "combinational"]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def times(plan: Plan, window: float | None = None) -> dict[str, float]:
    """Each edge's start, the end of the second edge's window and of the run."""
    window = window or plan.window
    t1 = plan.lead
    t2 = t1 + window
    return {"t1": t1, "t2": t2, "tstop": t2 + window, "tend": t2 + window + plan.lead}


def instance_lines(index: int, instance: Instance, output: str) -> list[str]:
    nodes = {"VDD": "zz_vdd", "VSS": "zz_vss", output: f"zz_o{index}", instance.pin: f"zz_s{index}"}
    nodes.update({pin: "zz_vdd" if level else "zz_vss" for pin, level in instance.side.items()})
    missing = [port for port in instance.ports if port not in nodes]
    if missing:
        raise ScanError(1312, f"{instance.name}: ports {missing} are neither switched, held nor supplies")
    ramp = f"{instance.ramp:.6g}"
    return [f"* {instance.name}",
            f"Vzz_s{index:<4} zz_s{index:<5} 0   pwl(0 0 {{t1}} 0 {{t1+{ramp}}} {{vdd}} {{t2}} {{vdd}} "
            f"{{t2+{ramp}}} 0)",
            f"Xzz_a{index:<4} {' '.join(nodes[port] for port in instance.ports)}   {instance.cell}",
            f"Czz_l{index:<4} zz_o{index:<5} 0   {instance.load:.6g}"]


def measure_lines(index: int, instance: Instance, plan: Plan, share: dict, at: dict | None = None) -> list[str]:
    """Each input edge's delay from the ramp's threshold to the output's, and
    the output at the start and end of each window."""
    at = at or times(plan)
    lines = []
    for edge, start in ((1, at["t1"]), (2, at["t2"])):
        output = instance.output_edge(edge)
        crossing = share[f"output_threshold_pct_{output}"] * plan.vdd
        if edge == 1:
            entry = start + instance.ramp * share["input_threshold_pct_rise"]
        else:
            entry = start + instance.ramp * (1 - share["input_threshold_pct_fall"])
        name = f"zz_{index}_{edge}"
        lines += [f"  meas tran {name} when v(zz_o{index})={crossing:.6g} {output}=1 td={start:.6g}",
                  f"  let {name} = {name} - {entry:.6g}",
                  f"  echo point/$&sample/{index}/{edge}/delay = $&{name}"]
    for label, moment in (("start", at["t1"]), ("middle", at["t2"]), ("end", at["tstop"])):
        lines += [f"  meas tran zz_{index}_{label} find v(zz_o{index}) at={moment:.6g}",
                  f"  echo point/$&sample/{index}/0/{label} = $&zz_{index}_{label}"]
    return lines


def refuse_both_sections(text: str, plan: Plan) -> None:
    """ngspice keeps the first of two definitions of the kit's device
    subcircuits with no more than a warning, so a deck holding both
    statistical sections would lose one of them without an error."""
    loaded = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            loaded.add(words[2])
    if set(plan.sections.values()) <= loaded:
        raise ScanError(1313, f"a deck loads both {sorted(plan.sections.values())}; each must run in a deck of its own")


def mc_deck(items: list[Instance], section: str, seed: int, first: int, last: int, plan: Plan,
            kit_data: dict, arc_data: dict, chain_set: chains.ChainSet | None = None,
            vdd: float | None = None) -> Deck:
    """Samples first to last of one seed, every chain and then every arc
    instance in one transient a sample. The chains come first, so that their
    devices draw the same values whatever arcs follow them."""
    vdd = vdd or plan.vdd
    if items and vdd != plan.vdd:
        raise ScanError(1312, f"arcs run at {plan.vdd:g} V only, not at {vdd:g} V")
    share = shares(kit_data["header"]["thresholds"])
    window = max(plan.window if items else 0.0, chain_set.window if chain_set else 0.0)
    step = min(plan.max_step if items else math.inf, chain_set.max_step if chain_set else math.inf)
    at = times(plan, window)
    blocks, measures = [], []
    if chain_set:
        blocks += chains.chain_lines(chain_set) + [""]
        measures += chains.measure_lines(chain_set, vdd, (at["t1"], at["t2"]))
    for index, instance in enumerate(items):
        output = next(arc["output"] for arc in arc_data[instance.cell]["arcs"])
        blocks += instance_lines(index, instance, output) + [""]
        measures += measure_lines(index, instance, plan, share, at)
    values = {"models": kit_file("models"), "netlist": kit_file("netlist"), "section": section,
              "temp": f"{plan.temp:g}", "vdd": f"{vdd:g}", "t1": f"{at['t1']:g}", "t2": f"{at['t2']:g}",
              "tend": f"{at['tend']:g}", "step": f"{step / 2:g}", "max_step": f"{step:g}",
              "stride": plan.seed_stride, "seed": seed, "first": first, "last": last,
              "instances": "\n".join(blocks).rstrip(), "measures": "\n".join(measures)}
    text = fill("mc.sp", values)
    refuse_both_sections(text, plan)
    label = f"{section} seed {seed} samples {first} to {last}" + (f", {chain_set.cell} chains at {vdd:g} V"
                                                                   if chain_set else "")

    def check(measured: dict) -> dict:
        return {"arcs": reduce_samples(measured, items, first, last, plan, label) if items else [],
                "chains": chains.reduce_chains(measured, chain_set, first, last, window, label) if chain_set else []}

    instances_count = len(items) + (sum(chain_set.lengths) + 2 * len(chain_set.lengths) if chain_set else 0)
    return Deck(name=f"Monte Carlo {label}", text=text, check=check,
                weight=max(1, round((last - first + 1) * instances_count * window / step / 1000)))


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------
def settled(level: float, target: float, plan: Plan) -> bool:
    return abs(level - target) <= plan.settle_tolerance * plan.vdd


def reduce_samples(measured: dict, items: list[Instance], first: int, last: int, plan: Plan,
                   label: str) -> list[list[dict]]:
    """Each sample's delay per instance and output edge, in seconds. A sample
    whose output does not settle or whose delay is missing fails the deck."""
    found = []
    for sample in range(first, last + 1):
        row = []
        for index, instance in enumerate(items):
            name = f"{label}, sample {sample}, {instance.name}"
            values = {}
            for key in ("1/delay", "2/delay", "0/start", "0/middle", "0/end"):
                entry = f"point/{sample}/{index}/{key}"
                if entry not in measured or not math.isfinite(measured[entry]):
                    raise ScanError(1314, f"{name}: no {key.split('/')[1]} measured")
                values[key] = measured[entry]
            rises = instance.sense == "positive_unate"
            low_high = (0.0, plan.vdd) if rises else (plan.vdd, 0.0)
            for key, target in (("0/start", low_high[0]), ("0/middle", low_high[1]), ("0/end", low_high[0])):
                if not settled(values[key], target, plan):
                    raise ScanError(1315, f"{name}: output is {values[key]:.4g} V at the {key[2:]} of its "
                                          f"windows, not {target:g} V")
            delays = {}
            for edge in (1, 2):
                if values[f"{edge}/delay"] <= 0:
                    raise ScanError(1314, f"{name}: delay of input edge {edge} is not positive")
                delays[instance.output_edge(edge)] = values[f"{edge}/delay"]
            row.append(delays)
        found.append(row)
    if len(found) != last - first + 1:
        raise ScanError(1314, f"{label}: {len(found)} samples of {last - first + 1}")
    return found


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------
def arc_key(instance: Instance, edge: str) -> str:
    return f"{instance.name}/{edge}"


def collect(items: list[Instance], rows: list[list[dict]]) -> dict[str, list[float]]:
    """Samples per arc and output edge, in sample order."""
    found = {arc_key(instance, edge): [] for instance in items for edge in EDGES}
    for row in rows:
        for instance, delays in zip(items, row):
            for edge in EDGES:
                found[arc_key(instance, edge)].append(delays[edge])
    return found


def chain_set(cell: str, plan: Plan, kit_data: dict, arc_data: dict, vdd: float) -> chains.ChainSet:
    """The chains of one single-input cell at one supply."""
    if cell not in kit_data["cells"] or cell not in arc_data or len(arc_data[cell]["inputs"]) != 1:
        raise ScanError(1312, f"{cell} is not a single-input cell of the kit and arcs stages")
    output = next(arc["output"] for arc in arc_data[cell]["arcs"])
    return chains.ChainSet(cell, tuple(kit_data["cells"][cell]["ports"]), output, arc_data[cell]["inputs"][0],
                           plan.chains.stages, plan.chains.singles, plan.chains.ramp, plan.chains.window(vdd),
                           plan.chains.max_step(vdd))


def primary_run(plan: Plan) -> ChainRun:
    """The chains that lead the first seed's local decks."""
    return ChainRun(f"{plan.chains.cell} local {plan.vdd:.2f} V", plan.chains.cell, "local", plan.vdd,
                    plan.samples, (), False)


def chain_runs(plan: Plan, set_name: str) -> list[ChainRun]:
    return [primary_run(plan)] + [run for run in plan.chains.runs if set_name in run.sets]


def run_decks(items: list[Instance], plan: Plan, kit_data: dict, arc_data: dict, set_name: str,
              workers: int | None) -> dict:
    """Every seed of both variations, the first seed's local decks led by the
    chains, the chain runs of the set and one run per corner process."""
    primary, *others = chain_runs(plan, set_name)
    lead = chain_set(primary.cell, plan, kit_data, arc_data, primary.vdd)
    jobs = []
    for variation in VARIATIONS:
        for seed in plan.seeds:
            led = lead if (variation, seed) == ("local", plan.seeds[0]) else None
            for first, last in chunks(plan):
                jobs.append((variation, seed, mc_deck(items, plan.sections[variation], seed, first, last, plan,
                                                      kit_data, arc_data, led)))
    for chain_run in others:
        found = chain_set(chain_run.cell, plan, kit_data, arc_data, chain_run.vdd)
        if chain_run.window:
            found = replace(found, window=chain_run.window)
        for first, last in chunks(plan, chain_run.samples):
            jobs.append(("chains", chain_run.name, mc_deck([], plan.sections[chain_run.variation], plan.seeds[0],
                                                           first, last, plan, kit_data, arc_data, found,
                                                           chain_run.vdd)))
    sections = corners.kit_data()["sections"]
    for process in plan.corner_processes:
        jobs.append(("corner", process, mc_deck(items, sections[process], 1, 1, 1, plan, kit_data, arc_data)))
    results = runner.run_all([deck for _, _, deck in jobs], workers=workers)

    runs = {variation: {str(seed): [] for seed in plan.seeds} for variation in VARIATIONS}
    crossings = {chain_run.name: [] for chain_run in [primary, *others]}
    found_corners = {}
    for (kind, key, _), result in zip(jobs, results):
        if kind == "corner":
            found_corners[key] = {arc: values[0] for arc, values in collect(items, result["arcs"]).items()}
        elif kind == "chains":
            crossings[key].extend(result["chains"])
        else:
            runs[kind][str(key)].extend(result["arcs"])
            if result["chains"]:
                crossings[primary.name].extend(result["chains"])
    check_pairs(primary, others, crossings, plan)
    return {"runs": {variation: {seed: collect(items, rows) for seed, rows in seeds.items()}
                     for variation, seeds in runs.items()},
            "corners": found_corners,
            "chains": {chain_run.name: {"cell": chain_run.cell, "variation": chain_run.variation,
                                        "vdd": chain_run.vdd, "seed": plan.seeds[0], "samples": chain_run.samples,
                                        "judges": chain_run.judges, "primary": chain_run is primary,
                                        "crossings": crossings[chain_run.name]}
                       for chain_run in [primary, *others]}}


def check_pairs(primary: ChainRun, others: list[ChainRun], crossings: dict, plan: Plan) -> None:
    """A chain run of the primary's cell, section and supply draws the same
    mismatch in every sample that both hold, whatever follows the chains."""
    for chain_run in others:
        if (chain_run.cell, chain_run.variation, chain_run.vdd) != (primary.cell, primary.variation, primary.vdd):
            continue
        for sample, (one, two) in enumerate(zip(crossings[primary.name], crossings[chain_run.name]), 1):
            for name in one:
                apart = float(np.max(np.abs(np.asarray(one[name]) - np.asarray(two[name]))))
                if apart > plan.pair_tolerance:
                    raise ScanError(1355, f"sample {sample} of chain {name}: {chain_run.name} is "
                                          f"{apart * 1e12:.3f} ps off {primary.name}, whose decks hold the arcs "
                                          "after the same chains")


def run(cells: list[str], kit_data: dict, arc_data: dict, plan: Plan, workers: int | None = None,
        set_name: str = "sample") -> dict:
    items = instances(cells, kit_data, arc_data, plan)
    measured = run_decks(items, plan, kit_data, arc_data, set_name, workers)
    points = {}
    for instance in items:
        points[instance.cell] = {"slew": instance.slew, "load_f": instance.load, "ramp_s": instance.ramp}
    return {"generated": "impact-scan mc",
            "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
            "cells": cells, "vdd": plan.vdd, "temp": plan.temp, "sections": plan.sections,
            "samples": plan.samples, "seeds": list(plan.seeds), "points": points,
            "arcs": [arc_key(instance, edge) for instance in items for edge in EDGES],
            "left_out": left_out(cells, arc_data), **measured}


def mc_path(set_name: str) -> Path:
    return BUILD / "mc" / set_name / "mc.json"


def write(data: dict, path: Path) -> Path:
    return write_json(path, data)


def read(path: Path) -> dict:
    """The stored samples, every arc with every sample of every seed."""
    data = read_json(path, 1316, "run 'impact-scan mc'")
    try:
        samples, seeds, arcs = int(data["samples"]), [str(seed) for seed in data["seeds"]], list(data["arcs"])
        for variation in VARIATIONS:
            for seed in seeds:
                for arc in arcs:
                    values = data["runs"][variation][seed][arc]
                    if len(values) != samples or not all(isinstance(value, float) and math.isfinite(value)
                                                         and value > 0 for value in values):
                        raise ScanError(1317, f"{path}: {variation} seed {seed} {arc} holds {len(values)} "
                                              f"samples of {samples}, or one that is not a positive delay")
        for process, delays in data["corners"].items():
            absent = [arc for arc in arcs if not isinstance(delays.get(arc), float)]
            if absent:
                raise ScanError(1317, f"{path}: the {process} run lacks {absent[:3]}")
        for name, entry in data["chains"].items():
            check_crossings(path, name, entry)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ScanError(1317, f"{path}: missing or unreadable {error}") from None
    if not arcs:
        raise ScanError(1317, f"{path} holds no arc")
    return data


def check_crossings(path: Path, name: str, entry: dict) -> None:
    """Every sample of a chain run holds every chain with two crossings at
    each stage."""
    rows = entry["crossings"]
    if len(rows) != int(entry["samples"]) or not rows:
        raise ScanError(1317, f"{path}: {name} holds {len(rows)} samples of {entry['samples']}")
    chains_of = rows[0].keys()
    for sample, row in enumerate(rows, 1):
        if row.keys() != chains_of:
            raise ScanError(1317, f"{path}: {name} sample {sample} holds other chains than sample 1")
        for chain, crossings in row.items():
            if len(crossings) != len(rows[0][chain]) or not all(
                    len(pair) == 2 and all(isinstance(value, float) and math.isfinite(value) for value in pair)
                    for pair in crossings):
                raise ScanError(1317, f"{path}: {name} sample {sample} chain {chain} is truncated or garbled")



# ---------------------------------------------------------------------------
# Distributions and figures
# ---------------------------------------------------------------------------
def arc_class(variation: str, arc: str) -> str:
    """Every arc that the decks hold is combinational, so its class is its
    variation and output edge."""
    return f"{variation} combinational {arc.rsplit('/', 1)[1]}"


def distributions(data: dict) -> dict[str, dict[str, dict]]:
    """Moments per variation and arc over the first seed's samples, in seconds."""
    first = str(data["seeds"][0])
    return {variation: {arc: distribution.moments(data["runs"][variation][first][arc]) for arc in data["arcs"]}
            for variation in VARIATIONS}


def corner_placements(data: dict, slow: str = "ss", fast: str = "ff") -> dict[str, dict]:
    """The slow and fast corners of each arc on its global distribution, and
    the samples beyond each."""
    first = str(data["seeds"][0])
    found = {}
    for arc in data["arcs"]:
        values = data["runs"]["global"][first][arc]
        slow_delay, fast_delay = data["corners"][slow][arc], data["corners"][fast][arc]
        found[arc] = {slow: distribution.placement(values, slow_delay),
                      fast: distribution.placement(values, fast_delay),
                      **distribution.bound_misses(values, slow_delay, fast_delay)}
    return found


def second_seed(data: dict) -> dict[str, dict]:
    """The worst per-arc difference of sigma between the first two seeds in
    each arc class, in picoseconds, with the spread expected of it."""
    first, second = (str(seed) for seed in data["seeds"][:2])
    count = int(data["samples"])
    found = {}
    for variation in VARIATIONS:
        differences, classes, expected = {}, {}, {}
        for arc in data["arcs"]:
            one = distribution.moments(data["runs"][variation][first][arc])
            two = distribution.moments(data["runs"][variation][second][arc])
            differences[arc] = abs(one["sigma"] - two["sigma"]) * 1e12
            classes[arc] = arc_class(variation, arc)
            expected[arc] = distribution.expected_spread((one["sigma"] + two["sigma"]) / 2 * 1e12,
                                                         (one["kurtosis"] + two["kurtosis"]) / 2, count)
        for kind, (arc, difference) in distribution.worst_per_class(differences, classes).items():
            found[kind] = {"arc": arc, "difference_ps": difference, "expected_ps": expected[arc]}
    return found


def chain_layout(plan: Plan) -> list[tuple[str, int]]:
    return chains.layout(plan.chains.stages, plan.chains.singles)


def judged_run(data: dict) -> str:
    """The chain run that the law's figures come from: the one marked to
    judge, or else the chains of the first seed's local decks."""
    marked = [name for name, entry in data["chains"].items() if entry["judges"]]
    primary = [name for name, entry in data["chains"].items() if entry["primary"]]
    if len(marked) > 1 or len(primary) != 1:
        raise ScanError(1318, f"chain runs {marked} judge and {primary} lead; one of each at most")
    return (marked or primary)[0]


def law_figures(data: dict, plan: Plan) -> dict:
    """The square-root law of the judged run, with bootstrap intervals."""
    name = judged_run(data)
    layout = chain_layout(plan)
    found = chains.law(data["chains"][name]["crossings"], layout)
    intervals = chains.bootstrap(data["chains"][name]["crossings"], layout, plan.chains.bootstrap_seed,
                                 plan.chains.bootstrap_draws)
    printed = {}
    for count, entry in found["lengths"].items():
        if count > 1:
            printed[f"sqrt_ratio_error_pct_{count}"] = entry["error_pct"]
            printed[f"sqrt_ratio_{count}"] = entry["ratio"]
            printed[f"sqrt_ratio_{count}_p5"], printed[f"sqrt_ratio_{count}_p95"] = intervals["ratio"][count]
    printed["sigma_trend_violations"] = found["trend_violations"]
    return {"run": name, "law": found, "intervals": intervals, "printed": printed}


def figures(data: dict) -> dict:
    if len(data["seeds"]) < 2:
        raise ScanError(1318, "the second-seed figure needs two seeds")
    classes = second_seed(data)
    worst = max(sorted(classes), key=lambda kind: classes[kind]["difference_ps"])
    return {"classes": classes, "worst_class": worst, "second_seed_worst_ps": classes[worst]["difference_ps"]}


# ---------------------------------------------------------------------------
# Parameters as drawn
# ---------------------------------------------------------------------------
def draws_deck(parameters: list, plan: Plan) -> Deck:
    """Every gauss parameter of the global section over the first seed's samples."""
    chosen = [item for item in parameters if item.kind == "gauss"]
    if not chosen:
        raise ScanError(1324, f"{plan.sections['global']} holds no gauss parameter to draw")
    sources, echoes = [], []
    for index, item in enumerate(chosen):
        sources += [f"Vzz_p{index:<3} zz_p{index:<3} 0   {{{item.sets}}}", f"Rzz_p{index:<3} zz_p{index:<3} 0   1"]
        echoes.append(f"  echo point/$&sample/{index}/0/value = $&v(zz_p{index})")
    seed = plan.seeds[0]
    values = {"models": kit_file("models"), "section": plan.sections["global"], "temp": f"{plan.temp:g}",
              "stride": plan.seed_stride, "seed": seed, "first": 1, "last": plan.samples,
              "sources": "\n".join(sources), "echoes": "\n".join(echoes)}
    text = fill("mc_draws.sp", values)
    return Deck(name=f"draws of {plan.sections['global']} seed {seed}", text=text, weight=1,
                check=lambda measured: reduce_draws(measured, chosen, plan))


def reduce_draws(measured: dict, chosen: list, plan: Plan) -> dict[str, dict]:
    """Mean and sigma of each parameter's draws, against the reader's. A
    parameter that the reader holds still must print one value in every
    sample, and one that it lets vary must spread by its sigma within the
    draw bound."""
    found = {}
    for index, item in enumerate(chosen):
        keys = [f"point/{sample}/{index}/0/value" for sample in range(1, plan.samples + 1)]
        missing = [key for key in keys if key not in measured]
        if missing:
            raise ScanError(1324, f"{item.name}: {len(missing)} of {plan.samples} draws not printed")
        values = [measured[key] for key in keys]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        expected = item.sigma() if item.varies else 0.0
        if not item.varies and max(values) > min(values):
            raise ScanError(1325, f"{item.name} is held still by the reader ({item.reason}), but its draws "
                                  f"range from {min(values):.6g} to {max(values):.6g}")
        if item.varies and abs(sigma / expected - 1) > plan.draw_bound:
            raise ScanError(1325, f"{item.name}: draws spread by {sigma:.4g} against a sigma of {expected:.4g} "
                                  f"from the reader, more than {plan.draw_bound:.0%} apart")
        found[item.name] = {"mean": mean, "sigma": sigma, "expected_sigma": expected}
    return found


# ---------------------------------------------------------------------------
# Second method against the pending list
# ---------------------------------------------------------------------------
def second_method_items(data: dict) -> dict[str, dict]:
    """Each agreement of the second method by its item name, ARC/VARIATION."""
    return {f"{entry['arc']}/{name.split('/')[0]}": entry for name, entry in data["second_method"]["agreement"].items()}


def check_listed(data: dict, rows: list) -> None:
    """A second-method prediction that misses its bound stands on the pending
    list as study:mc-second:ARC/VARIATION, and one that agrees does not."""
    items = second_method_items(data)
    kept = {name for name, entry in items.items() if not entry["misses"]}
    listed = pending.listed_items(rows, SECOND_CHECK, data["cells"])
    problems = pending.coverage(kept, listed, set(items), "the second method's agreements")
    if problems:
        raise ScanError(1319, "the second method and the pending list disagree:\n  " + "\n  ".join(problems))
