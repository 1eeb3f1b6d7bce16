# ---------------------------------------------------------------------------
# playback.py   Stored delay fit against the sweep's direct runs
# ---------------------------------------------------------------------------
import concurrent.futures
import datetime
import hashlib
import json
import math
import tomllib
from pathlib import Path

from . import fit, pending, runner, stage_fit, stages
from .corners import BUILD, ROOT
from .errors import ScanError
from .files import read_json, write_json
from .sweep import Study, delays_at

FIT = BUILD / "fit"
M_FILE = ROOT / "data" / "fit_m.toml"
PENDING_CHECK = "fit"


def fit_path(set_name: str) -> Path:
    return FIT / set_name / "fit.json"


# ---------------------------------------------------------------------------
# Held-out points
# ---------------------------------------------------------------------------
def held_out_points(plan: Study) -> list[tuple[float, float]]:
    """Every supply that the fit did not use at its temperatures, and every
    supply at the other temperatures."""
    points = []
    for temp in plan.temperatures:
        fitted = temp in plan.fit_temperatures
        points += [(vdd, temp) for vdd in plan.supplies if not (fitted and vdd in plan.fit_supplies)]
    return points


def point_error(fitted: float, direct: float) -> tuple[float, float]:
    """Magnitude of the fitted delay's error, in per cent of the direct run and in ps."""
    return abs(fitted - direct) / direct * 100, abs(fitted - direct) * 1e12


def misses(pct: float, ps: float, plan: Study) -> bool:
    return pct > plan.held_out_pct and ps > plan.held_out_ps


def play_back(model, arc: dict, supplies: list[float], plan: Study) -> dict:
    """Each held-out point of one arc against its direct run, the worst by
    per cent and by ps, and the points that miss."""
    points = []
    for vdd, temp in held_out_points(plan):
        direct = delays_at(arc, supplies, temp)[vdd]
        fitted = model.delay(vdd, temp)
        pct, ps = point_error(fitted, direct)
        points.append({"vdd": vdd, "temp": temp, "direct_s": direct, "fitted_s": fitted, "pct": pct, "ps": ps})
    return {"points": len(points),
            "worst_pct": greatest(points, "pct"), "worst_ps": greatest(points, "ps"),
            "misses": [point for point in points if misses(point["pct"], point["ps"], plan)]}


def greatest(points: list[dict], key: str) -> dict:
    """The point of the greatest value of key; the first of equals."""
    best = points[0]
    for point in points[1:]:
        if point[key] > best[key]:
            best = point
    return best


# ---------------------------------------------------------------------------
# m
# ---------------------------------------------------------------------------
def fitted_delays(arc: dict, supplies: list[float], plan: Study) -> dict[float, dict[float, float]]:
    """The arc's delays at the fitted supplies and temperatures alone."""
    found = {}
    for temp in plan.fit_temperatures:
        delays = delays_at(arc, supplies, temp)
        found[temp] = {vdd: delays[vdd] for vdd in plan.fit_supplies if vdd in delays}
    return found


def m_cost(sweep: dict, names: list[str], counts: dict[str, int], m: float, plan: Study) -> float:
    """Sum of squared relative residuals at the fitted points of the arcs named."""
    cost = 0.0
    for name in names:
        entry = stage_fit.fit_arc(fitted_delays(sweep["arcs"][name], sweep["supplies"], plan),
                                  list(plan.fit_supplies), stages.terms(counts[name]), m, name)
        cost += sum(fits["cost"] for fits in entry["fits"].values())
    return cost


def choose_m(sweep: dict, counts: dict[str, int], plan: Study, workers: int | None = None) -> dict:
    """Per process, the m of least fitted-point residual over every swept
    arc of that process. No held-out point is read."""
    values = stage_fit.candidates(*plan.m_search)
    chosen = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=runner.workers_or_default(workers)) as pool:
        for process in sweep["processes"]:
            names = [name for name, arc in sweep["arcs"].items() if arc["process"] == process]
            jobs = {m: pool.submit(m_cost, sweep, names, counts, m, plan) for m in values}
            costs = {m: job.result() for m, job in jobs.items()}
            best = stage_fit.least(costs, f"m at {process}")
            points = len(names) * len(plan.fit_supplies) * len(plan.fit_temperatures)
            chosen[process] = {"m": best, "arcs": len(names), "points": points,
                               "rms_pct": {f"{m:g}": math.sqrt(cost / points) * 100 for m, cost in costs.items()}}
    return chosen


def delays_digest(sweep: dict) -> str:
    """SHA-256 of the swept delays alone, which a rerun of the same decks repeats."""
    return hashlib.sha256(json.dumps(sweep["arcs"], sort_keys=True).encode()).hexdigest()


def write_m(path: Path, chosen: dict, sweep: dict, plan: Study, command: str) -> Path:
    first, step, count = plan.m_search
    lines = ["# " + "-" * 75,
             "# fit_m.toml   Slope factor m of the smooth overdrive, per process",
             "# " + "-" * 75,
             f"# Generated by {command} from the sweep of {len(sweep['arcs'])} arcs",
             f"# of {len(sweep['cells'])} cells. Each m is the one of least RMS relative residual over every",
             "# fitted point of every arc of its process; no held-out point is read.",
             "# Every fit reads m from here.",
             f"delays_sha256 = \"{delays_digest(sweep)}\"", "",
             "[search]",
             f"first = {first:g}", f"step  = {step:g}", f"count = {count}", "",
             "[m]"]
    lines += [f"{process} = {entry['m']:g}" for process, entry in chosen.items()]
    lines += ["", "# RMS relative residual at the fitted points, per cent, for each m searched"]
    for process, entry in chosen.items():
        lines += ["", f"[rms_pct.{process}]"]
        lines += [f"\"{m}\" = {value:.4f}" for m, value in entry["rms_pct"].items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_m(path: Path = M_FILE, processes: list[str] | None = None) -> dict[str, float]:
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ScanError(1224, f"missing {path}; run 'make fit-report' to choose m") from None
    except tomllib.TOMLDecodeError as error:
        raise ScanError(1224, f"{path}: unreadable, {error}") from None
    found = {}
    for process in processes or []:
        value = data.get("m", {}).get(process)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ScanError(1224, f"{path}: no m for process {process}")
        found[process] = float(value)
    return found


# ---------------------------------------------------------------------------
# Fit stage
# ---------------------------------------------------------------------------
def fit_all(sweep: dict, plan: Study, counts: dict[str, int], m: dict[str, float]) -> tuple[dict, dict]:
    """Each swept arc's stored form and chapter's form, and the arcs whose
    stored form misses at held-out points. The decision is taken on the fit
    in memory, before anything is stored; the chapter's form decides nothing."""
    kept, missed = {}, {}
    for name, arc in sweep["arcs"].items():
        delays = fitted_delays(arc, sweep["supplies"], plan)
        chapter = fit.fit_arc(delays, list(plan.fit_supplies), name)
        chapter["held_out"] = play_back(fit.Model(chapter, plan.domain, name), arc, sweep["supplies"], plan)
        entry = stage_fit.fit_arc(delays, list(plan.fit_supplies), stages.terms(counts[name]), m[arc["process"]],
                                  name)
        model = stage_fit.Model(entry, plan.domain, m[arc["process"]], name)
        result = play_back(model, arc, sweep["supplies"], plan)
        (missed if result["misses"] else kept)[name] = {**entry, "stages": counts[name], "process": arc["process"],
                                                         "held_out": result, "chapter": chapter}
    return kept, missed


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def stored_entry(entry: dict) -> dict:
    fits = {temp: {"a": values["a"], "ln_b": values["ln_b"], "vt": values["vt"]}
            for temp, values in entry["fits"].items()}
    return {"process": entry["process"], "stages": entry["stages"], "terms": entry["terms"], "fits": fits}


def write_fit(path: Path, kept: dict, missed: dict, sweep_path: Path, sweep: dict, plan: Study,
              m: dict[str, float]) -> Path:
    everything = {**kept, **missed}
    chapter = {name: {key: everything[name]["chapter"][key] for key in ("a", "ln_b", "vt")}
               for name in sweep["arcs"]}
    return write_json(path, {
        "generated": "impact-scan fit",
        "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        "form": stage_fit.FORM,
        "temperature": "ln t at each supply quadratic through the three fitted temperatures",
        "unit": "s, V and C; b in V^(1-a)/s", "m": {process: m[process] for process in sweep["processes"]},
        "m_file": {"path": str(M_FILE.relative_to(ROOT)), "sha256": digest(M_FILE)},
        "domain": plan.domain, "fit_supplies": list(plan.fit_supplies),
        "fit_temperatures": list(plan.fit_temperatures),
        "sweep": {"path": str(sweep_path.relative_to(ROOT)) if sweep_path.is_relative_to(ROOT) else str(sweep_path),
                  "sha256": digest(sweep_path), "run": sweep.get("run", "")},
        "arcs": {name: stored_entry(entry) for name, entry in kept.items()},
        "chapter": {"form": fit.FORM, "unit": "a, ln b and Vt are c0 + c1 T + c2 T^2", "arcs": chapter}})


def read_fit(path: Path) -> dict:
    data = read_json(path, 1220, "run 'impact-scan fit'")
    try:
        m = data["m"]
        models = {}
        for name, entry in data["arcs"].items():
            if entry["process"] not in m:
                raise ScanError(1220, f"{path}: no m for process {entry['process']} of {name}")
            models[name] = stage_fit.Model(entry, data["domain"], m[entry["process"]], name)
        data["sweep"]["sha256"]
    except (KeyError, TypeError, AttributeError) as error:
        raise ScanError(1220, f"{path}: missing or unreadable {error}") from None
    return {**data, "models": models}


def chapter_models(stored: dict, plan: Study) -> dict[str, fit.Model]:
    """The chapter's form of every swept arc, from the fit file."""
    try:
        return {name: fit.Model(entry, plan.domain, name) for name, entry in stored["chapter"]["arcs"].items()}
    except (KeyError, TypeError, AttributeError) as error:
        raise ScanError(1220, f"the fit file holds no chapter's form: {error}") from None


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(fit_file: Path, sweep_file: Path, sweep: dict, plan: Study, rows: list[pending.Row]) -> dict:
    """Held-out figures of the stored fit, read from its file, over every arc it holds."""
    stored = read_fit(fit_file)
    if stored["sweep"]["sha256"] != digest(sweep_file):
        raise ScanError(1221, f"{fit_file} was fitted to another sweep than {sweep_file}; rerun impact-scan fit")
    listed = pending.listed_items(rows, PENDING_CHECK, sweep["cells"])
    problems = pending.coverage(set(stored["models"]), listed, set(sweep["arcs"]), "the stored fit")
    if problems:
        raise ScanError(1222, "the stored fit and the pending list do not make up the swept arcs:\n  "
                        + "\n  ".join(problems))
    if not stored["models"]:
        raise ScanError(1223, f"{fit_file} holds no arc, so no held-out point can be judged")
    results = {name: play_back(model, sweep["arcs"][name], sweep["supplies"], plan)
               for name, model in stored["models"].items()}
    worst_pct = greatest([result["worst_pct"] for result in results.values()], "pct")
    worst_ps = greatest([result["worst_ps"] for result in results.values()], "ps")
    return {"held_out_misses": sum(len(result["misses"]) for result in results.values()),
            "held_out_worst_pct": worst_pct["pct"], "held_out_worst_ps": worst_ps["ps"],
            "held_out_points": sum(result["points"] for result in results.values()),
            "arcs": len(results), "results": results}


# ---------------------------------------------------------------------------
# Straight-line scaling in supply
# ---------------------------------------------------------------------------
LINEAR = {"tt": {"temp": 25.0, "between": (1.20, 1.50)}, "ss": {"temp": 125.0, "between": (1.08, 1.35)}}
LINEAR_AT = (0.90, 1.08)


def linear_delay(low: tuple[float, float], high: tuple[float, float], vdd: float) -> float:
    """Delay on the straight line through two (supply, delay) points."""
    (v1, t1), (v2, t2) = low, high
    return t1 + (t2 - t1) * (vdd - v1) / (v2 - v1)


def linear_scaling(arc: dict, supplies: list[float], model) -> list[dict]:
    """Straight-line scaling between the process's two shipped supplies at its
    temperature, at each supply of LINEAR_AT, against the direct run and the fit."""
    basis = LINEAR[arc["process"]]
    delays = delays_at(arc, supplies, basis["temp"])
    low, high = basis["between"]
    rows = []
    for vdd in LINEAR_AT:
        direct = delays[vdd]
        line = linear_delay((low, delays[low]), (high, delays[high]), vdd)
        fitted = model.delay(vdd, basis["temp"]) if model else None
        rows.append({"vdd": vdd, "temp": basis["temp"], "direct_s": direct, "linear_s": line,
                     "linear_pct": (line - direct) / direct * 100,
                     "fit_pct": (fitted - direct) / direct * 100 if fitted is not None else None})
    return rows
