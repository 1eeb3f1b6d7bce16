# ---------------------------------------------------------------------------
# inversion.py   Temperature-inversion supply, bisected and predicted
# ---------------------------------------------------------------------------
import dataclasses
import datetime
import math
from pathlib import Path

from . import pending, runner, sweep
from .corners import BUILD
from .errors import ScanError
from .files import read_json, write_json
from .sweep import Study, delays_at

COLD, HOT = -40.0, 125.0
RESOLUTION_V = 0.005        # widest final bracket of a bisection
PREDICTION_STEP_V = 0.001   # scan of the fitted log ratio for sign changes
BOUND_MV = 50.0
PENDING_CHECK = "inversion"
NO_INVERSION = "no inversion between 0.60 V and 1.50 V"


def inversion_path(set_name: str) -> Path:
    return BUILD / "inversion" / set_name / "inversion.json"


# ---------------------------------------------------------------------------
# Brackets from the sweep
# ---------------------------------------------------------------------------
def log_ratio(cold: float, hot: float) -> float:
    if not (cold > 0 and hot > 0 and math.isfinite(cold) and math.isfinite(hot)):
        raise ScanError(1230, f"delays {cold!r} and {hot!r} cannot be compared; a run at the bracket's end failed")
    return math.log(cold / hot)


def brackets(points: list[tuple[float, float]]) -> list[tuple[tuple[float, float], tuple[float, float]]]:
    """Neighbouring (supply, log ratio) points, in rising supply, whose ratios
    differ in sign. A ratio of exactly zero is a bracket of no width."""
    points = sorted(points)
    found = [((vdd, ratio), (vdd, ratio)) for vdd, ratio in points if ratio == 0]
    found += [(low, high) for low, high in zip(points, points[1:]) if low[1] * high[1] < 0]
    return sorted(found)


def sign_text(ratio: float) -> str:
    return "-40 C slower" if ratio > 0 else "125 C slower"


def interpolated(low: tuple[float, float], high: tuple[float, float]) -> float:
    """The zero of the straight line through two (supply, ratio) points."""
    (v1, r1), (v2, r2) = low, high
    return v1 if v1 == v2 else v1 - r1 * (v2 - v1) / (r2 - r1)


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------
def bisect(start: dict, measure, resolution: float = RESOLUTION_V) -> dict:
    """Each arc's bracket halved on direct runs until it is no wider than
    resolution, and the crossing interpolated in the last bracket. start maps
    an arc to its bracket ((v, ratio), (v, ratio)); measure takes a list of
    (arc, supply) and returns the log ratio of each."""
    open_brackets = dict(start)
    steps = {name: 0 for name in start}
    while True:
        wanted = {name: round((low[0] + high[0]) / 2, 9) for name, (low, high) in open_brackets.items()
                  if high[0] - low[0] > resolution + 1e-12}
        if not wanted:
            break
        ratios = measure(list(wanted.items()))
        for name, vdd in wanted.items():
            low, high = open_brackets[name]
            ratio = ratios[(name, vdd)]
            steps[name] += 1
            if ratio == 0:
                open_brackets[name] = ((vdd, 0.0), (vdd, 0.0))
            elif ratio * low[1] < 0:
                open_brackets[name] = (low, (vdd, ratio))
            else:
                open_brackets[name] = ((vdd, ratio), high)
    # the slope comes from the starting bracket, 50 mV wide in the sweep,
    # because the runs' own error spoils a slope over the last 5 mV
    return {name: {"supply_v": interpolated(*bracket), "bracket_v": [bracket[0][0], bracket[1][0]],
                   "slope_per_v": slope(*start[name]), "steps": steps[name]}
            for name, bracket in open_brackets.items()}


def slope(low: tuple[float, float], high: tuple[float, float]) -> float | None:
    (v1, r1), (v2, r2) = low, high
    return None if v1 == v2 else (r2 - r1) / (v2 - v1)


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------
def one_state(cell_arcs: dict, pin: str, side: dict) -> dict:
    """The cell's arcs cut down to one combinational side state."""
    for arc in cell_arcs["arcs"]:
        if arc["related_pin"] != pin or arc["timing_type"] != "combinational":
            continue
        for state in arc["states"]:
            if state["side"] == side:
                return {**cell_arcs, "arcs": [{**arc, "states": [state]}]}
    raise ScanError(1231, f"{pin} under {side} is not an arc of the arcs stage; rerun it")


def direct_delays(sweep_data: dict, kit_data: dict, arc_data: dict, plan: Study, workers: int | None):
    """Each (arc, supply) as two sweep decks of its one state, at -40 C and
    125 C, and the two delays. Rising and falling edges of one state at one
    supply share their decks."""
    def delays(requests: list[tuple[str, float]]) -> dict:
        decks, keys = {}, {}
        for name, vdd in requests:
            arc = sweep_data["arcs"][name]
            cell = arc["cell"]
            single = dataclasses.replace(plan, supplies=(vdd,))
            for temp in (COLD, HOT):
                state = one_state(arc_data[cell], arc["pin"], arc["side"])
                deck = sweep.sweep_deck(cell, kit_data["cells"][cell], state, arc["process"], temp,
                                        kit_data["header"], single)
                decks.setdefault(deck.text, deck)
                keys[(name, vdd, temp)] = deck.text
        texts = list(decks)
        results = dict(zip(texts, runner.run_all([decks[text] for text in texts], workers=workers)))
        found = {}
        for name, vdd in requests:
            edge = sweep_data["arcs"][name]["edge"]
            found[(name, vdd)] = tuple(results[keys[(name, vdd, temp)]][0]["delays"][edge][0] for temp in (COLD, HOT))
        return found
    return delays


def ratios(delays):
    """A measure for bisect from a function that gives the cold and hot delays."""
    def measure(requests: list[tuple[str, float]]) -> dict:
        return {key: log_ratio(cold, hot) for key, (cold, hot) in delays(requests).items()}
    return measure


# ---------------------------------------------------------------------------
# The fit that carries a miss
# ---------------------------------------------------------------------------
def carriers(missed: dict, models: dict, delays) -> None:
    """For each miss with a stored fit, the error of the -40 C and the 125 C
    fit against direct runs at the crossing (the bisected one, or else the
    predicted one), and the temperature whose fit errs more."""
    wanted = {}
    for name, entry in missed.items():
        supplies = entry["bisected_v"] or entry.get("predicted_v") or []
        if name in models and len(supplies) == 1:
            wanted[name] = round(supplies[0], 3)
    found = delays(list(wanted.items())) if wanted else {}
    for name, vdd in wanted.items():
        cold, hot = found[(name, vdd)]
        errors = [models[name].delay(vdd, temp) / direct - 1 for temp, direct in ((COLD, cold), (HOT, hot))]
        missed[name]["at_crossing"] = {"vdd": vdd, "cold_pct": errors[0] * 100, "hot_pct": errors[1] * 100,
                                       "carried_by": carrier(*errors)}


def carrier(cold_error: float, hot_error: float) -> str:
    """The temperature whose fit errs more at the crossing; the cold one of equals."""
    return f"{HOT:g} C" if abs(math.log1p(hot_error)) > abs(math.log1p(cold_error)) else f"{COLD:g} C"


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------
def predicted(model, low: float, high: float, step: float = PREDICTION_STEP_V) -> list[float]:
    """Supplies where the fitted delays at -40 C and 125 C are equal."""
    def ratio(vdd):
        return math.log(model.delay(vdd, COLD) / model.delay(vdd, HOT))

    count = round((high - low) / step)
    grid = [low + (high - low) * index / count for index in range(count + 1)]
    values = [ratio(vdd) for vdd in grid]
    found = [vdd for vdd, value in zip(grid, values) if value == 0]
    for (v1, r1), (v2, r2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if r1 * r2 < 0:
            for _ in range(60):
                middle = (v1 + v2) / 2
                value = ratio(middle)
                if value * r1 > 0:
                    v1, r1 = middle, value
                else:
                    v2 = middle
            found.append((v1 + v2) / 2)
    return sorted(found)


def compare(bisected: list[float], prediction: list[float]) -> tuple[float | None, str | None]:
    """The signed difference of predicted and bisected supply in mV, or the
    reason that the two cannot be compared."""
    if len(bisected) > 1 or len(prediction) > 1:
        return None, f"more than one crossing (bisected {bisected}, predicted {prediction})"
    if not bisected and not prediction:
        return None, None
    if not bisected:
        return None, f"the fit crosses at {prediction[0]:.3f} V where the runs do not cross"
    if not prediction:
        return None, f"the runs cross at {bisected[0]:.3f} V where the fit does not cross"
    return (prediction[0] - bisected[0]) * 1000, None


def misses(difference_mv: float | None, reason: str | None, bound: float = BOUND_MV) -> bool:
    return reason is not None or (difference_mv is not None and abs(difference_mv) > bound)


# ---------------------------------------------------------------------------
# Error budget
# ---------------------------------------------------------------------------
def budget_mv(model, arc: dict, supplies: list[float], crossing: float, slope_per_v: float | None,
              plan: Study) -> float | None:
    """Crossing shift that the fit's errors at -40 C and 125 C at the held-out
    supply nearest the crossing would cause: the difference of the two
    relative errors over the slope of the log ratio."""
    if not slope_per_v:
        return None
    held = [vdd for vdd in supplies if vdd not in plan.fit_supplies]
    nearest = min(held, key=lambda vdd: abs(vdd - crossing))
    errors = []
    for temp in (COLD, HOT):
        direct = delays_at(arc, supplies, temp)[nearest]
        errors.append(math.log(model.delay(nearest, temp) / direct))
    return abs(errors[0] - errors[1]) / abs(slope_per_v) * 1000


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------
def sweep_points(arc: dict, supplies: list[float]) -> list[tuple[float, float]]:
    cold, hot = delays_at(arc, supplies, COLD), delays_at(arc, supplies, HOT)
    return sorted((vdd, log_ratio(cold[vdd], hot[vdd])) for vdd in supplies)


def run(sweep_data: dict, stored_fit: dict, delays, plan: Study) -> tuple[dict, dict]:
    """Every swept arc's bisected and predicted crossings, split into the
    results and the misses. The split is taken here, before storing. delays
    takes a list of (arc, supply) and gives the cold and hot delay of each."""
    starts, found = {}, {}
    for name, arc in sweep_data["arcs"].items():
        points = sweep_points(arc, sweep_data["supplies"])
        found[name] = {"points": points, "brackets": brackets(points)}
        for index, bracket in enumerate(found[name]["brackets"]):
            starts[(name, index)] = bracket
    bisected = bisect_many(starts, ratios(delays))
    results, missed = {}, {}
    low, high = plan.domain["vdd"]
    for name, arc in sweep_data["arcs"].items():
        crossings = [bisected[(name, index)] for index in range(len(found[name]["brackets"]))]
        supplies = [crossing["supply_v"] for crossing in crossings]
        model = stored_fit["models"].get(name)
        entry = {"bisected_v": supplies, "slope_per_v": [crossing["slope_per_v"] for crossing in crossings],
                 "steps": sum(crossing["steps"] for crossing in crossings),
                 "sign": None if supplies else sign_text(found[name]["points"][0][1]),
                 "slower": [[vdd, sign_text(ratio) if ratio else "equal"] for vdd, ratio in found[name]["points"]]}
        if model is None:
            missed[name] = {**entry, "predicted_v": None, "difference_mv": None,
                            "reason": "left out of the stored fit, so nothing predicts its crossing"}
            continue
        prediction = predicted(model, low, high)
        difference, reason = compare(supplies, prediction)
        budget = budget_mv(model, arc, sweep_data["supplies"], supplies[0], entry["slope_per_v"][0], plan) \
            if len(supplies) == 1 else None
        entry.update(predicted_v=prediction, difference_mv=difference, reason=reason, budget_mv=budget)
        (missed if misses(difference, reason) else results)[name] = entry
    carriers(missed, stored_fit["models"], delays)
    return results, missed


def bisect_many(starts: dict, measure) -> dict:
    """bisect over keys (arc, index), measured by arc name."""
    def by_name(requests):
        ratios = measure([(key[0], vdd) for key, vdd in requests])
        return {(key, vdd): ratios[(key[0], vdd)] for key, vdd in requests}
    return bisect(starts, by_name)


def write(path: Path, results: dict, missed: dict, sweep_file: Path, fit_file: Path) -> Path:
    return write_json(path, {
        "generated": "impact-scan inversion",
        "run": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        "sweep": str(sweep_file), "fit": str(fit_file), "resolution_v": RESOLUTION_V,
        "arcs": results, "missed": missed})


def read(path: Path) -> dict:
    data = read_json(path, 1232, "run 'impact-scan inversion'")
    try:
        for name, entry in data["arcs"].items():
            if not isinstance(entry["bisected_v"], list) or not all(
                    isinstance(vdd, (int, float)) for vdd in entry["bisected_v"]):
                raise ScanError(1232, f"{path}: {name} holds an unreadable bisected supply")
        data["missed"]
    except (KeyError, TypeError, AttributeError) as error:
        raise ScanError(1232, f"{path}: missing or unreadable {error}") from None
    return data


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(path: Path, stored_fit: dict, sweep_data: dict, plan: Study, rows: list[pending.Row]) -> dict:
    """The worst difference of predicted and bisected supply over the stored
    results, with each prediction solved again from the stored fit."""
    data = read(path)
    listed = pending.listed_items(rows, PENDING_CHECK, sweep_data["cells"])
    problems = pending.coverage(set(data["arcs"]), listed, set(sweep_data["arcs"]), "the inversion results")
    if problems:
        raise ScanError(1233, "the inversion results and the pending list do not make up the swept arcs:\n  "
                        + "\n  ".join(problems))
    low, high = plan.domain["vdd"]
    differences, crossing, none = [], 0, 0
    for name, entry in data["arcs"].items():
        model = stored_fit["models"].get(name)
        if model is None:
            raise ScanError(1234, f"{name} has inversion results but no stored fit")
        difference, reason = compare(entry["bisected_v"], predicted(model, low, high))
        if reason:
            raise ScanError(1234, f"{name}: {reason}")
        if difference is None:
            none += 1
        else:
            crossing += 1
            differences.append({"arc": name, "mv": difference})
    worst = greatest_magnitude(differences)
    if worst is None:
        raise ScanError(1235, f"no stored arc of {path} crosses, so no difference can be judged")
    return {"worst_difference_mv": abs(worst["mv"]), "worst_arc": worst["arc"],
            "arcs_with_inversion": crossing, "arcs_without_inversion": none}


def greatest_magnitude(differences: list[dict]) -> dict | None:
    """The difference of greatest magnitude; the first of equals."""
    best = None
    for item in differences:
        if best is None or abs(item["mv"]) > abs(best["mv"]):
            best = item
    return best
