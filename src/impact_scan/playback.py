# ---------------------------------------------------------------------------
# playback.py   Stored delay fit against the sweep's direct runs
# ---------------------------------------------------------------------------
import datetime
import hashlib
from pathlib import Path

from . import fit, pending
from .corners import BUILD, ROOT
from .errors import ScanError
from .files import read_json, write_json
from .sweep import Study, delays_at

FIT = BUILD / "fit"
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


def play_back(model: fit.Model, arc: dict, supplies: list[float], plan: Study) -> dict:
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
# Fit stage
# ---------------------------------------------------------------------------
def fit_all(sweep: dict, plan: Study) -> tuple[dict, dict]:
    """Each swept arc's fit, and the arcs whose held-out points miss. The
    decision is taken on the fit in memory, before anything is stored."""
    kept, missed = {}, {}
    for name, arc in sweep["arcs"].items():
        delays = {temp: delays_at(arc, sweep["supplies"], temp) for temp in plan.fit_temperatures}
        entry = fit.fit_arc(delays, list(plan.fit_supplies), name)
        result = play_back(fit.Model(entry, plan.domain, name), arc, sweep["supplies"], plan)
        (missed if result["misses"] else kept)[name] = {**entry, "held_out": result}
    return kept, missed


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_fit(path: Path, kept: dict, sweep_path: Path, sweep: dict, plan: Study) -> Path:
    arcs = {}
    for name, entry in kept.items():
        arcs[name] = {"a": entry["a"], "ln_b": entry["ln_b"], "vt": entry["vt"], "fits": entry["fits"]}
    return write_json(path, {
        "generated": "impact-scan fit",
        "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        "form": fit.FORM, "unit": "s, V and C; a, ln b and Vt are c0 + c1 T + c2 T^2",
        "domain": plan.domain, "fit_supplies": list(plan.fit_supplies),
        "fit_temperatures": list(plan.fit_temperatures),
        "sweep": {"path": str(sweep_path.relative_to(ROOT)) if sweep_path.is_relative_to(ROOT) else str(sweep_path),
                  "sha256": digest(sweep_path), "run": sweep.get("run", "")},
        "arcs": arcs})


def read_fit(path: Path) -> dict:
    data = read_json(path, 1220, "run 'impact-scan fit'")
    try:
        models = {name: fit.Model(entry, data["domain"], name) for name, entry in data["arcs"].items()}
        data["sweep"]["sha256"]
    except (KeyError, TypeError, AttributeError) as error:
        raise ScanError(1220, f"{path}: missing or unreadable {error}") from None
    return {**data, "models": models}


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


def linear_scaling(arc: dict, supplies: list[float], model: fit.Model | None) -> list[dict]:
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
