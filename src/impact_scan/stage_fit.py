# ---------------------------------------------------------------------------
# stage_fit.py   Stored delay fit: a sum of smooth-overdrive stages
# ---------------------------------------------------------------------------
import math

import numpy

from . import fit
from .errors import ScanError

FORM = ("t = sum over stages k of VDD / (b_k Vov_k^a), "
        "Vov_k = m phi_t ln(1 + exp((VDD - Vt_k) / (m phi_t)))")
BOLTZMANN_V_PER_K = 8.617333262e-5
KELVIN = 273.15
ITERATIONS = 2000           # most Levenberg-Marquardt steps of one start
CONVERGED = 1e-10           # relative change of every parameter that ends a start
REDUCTION = 1e-10           # relative fall of the cost, actual and predicted, that ends a start
# Two stages of nearly one Vt leave a trough along which the cost falls by
# parts in a million for hundreds of steps, so a start also ends when the
# last STALL_STEPS steps lowered the cost by less than STALL of itself
STALL_STEPS = 50
STALL = 1e-5
VT_LOWEST = -1.0            # lowest Vt of a stage, V; the highest is the highest fitted supply
SHARES = (0.25, 0.5, 0.75)  # share of the delay given to the second stage at a start
VT_OFFSETS = (-0.15, 0.15)  # second stage's Vt against the one-term fit at a start


# ---------------------------------------------------------------------------
# Form
# ---------------------------------------------------------------------------
def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_V_PER_K * (temp + KELVIN)


def overdrive(vdd, vt, m: float, temp: float):
    """m phi_t ln(1 + exp((VDD - Vt) / (m phi_t))), finite and positive below Vt."""
    scale = m * thermal_voltage(temp)
    return scale * numpy.logaddexp(0.0, (numpy.asarray(vdd, float) - vt) / scale)


def unpack(params) -> tuple[float, list[float], list[float]]:
    """a, then ln b and Vt of each stage, from [a, ln b1, Vt1, ln b2, Vt2 ...]."""
    return params[0], list(params[1::2]), list(params[2::2])


def stage_delays(vdd, params, m: float, temp: float) -> list:
    a, ln_b, vt = unpack(params)
    return [numpy.asarray(vdd, float) / (numpy.exp(ln_b_k) * overdrive(vdd, vt_k, m, temp) ** a)
            for ln_b_k, vt_k in zip(ln_b, vt)]


def form_delay(vdd, params, m: float, temp: float):
    return sum(stage_delays(vdd, params, m, temp))


# ---------------------------------------------------------------------------
# Anchored parameters
# ---------------------------------------------------------------------------
# The fit steps in [a, ln t1(Vref), Vt1, ln t2(Vref), Vt2 ...], each stage's
# delay at the lowest fitted supply Vref in place of its ln b. With ln b, a
# stage that goes subthreshold leaves a curved valley in which ln b and Vt
# climb together for hundreds of steps; anchored, its Vt just goes flat.
def log_overdrive(vdd, vt: float, m: float, temp: float):
    return numpy.log(overdrive(vdd, vt, m, temp))


def anchored(params, reference: float, m: float, temp: float) -> numpy.ndarray:
    a, ln_b, vt = unpack(params)
    found = [a]
    for ln_b_k, vt_k in zip(ln_b, vt):
        found += [math.log(reference) - ln_b_k - a * float(log_overdrive(reference, vt_k, m, temp)), vt_k]
    return numpy.array(found, float)


def from_anchored(params, reference: float, m: float, temp: float) -> list[float]:
    a, ln_t, vt = unpack(params)
    found = [float(a)]
    for ln_t_k, vt_k in zip(ln_t, vt):
        found += [float(math.log(reference) - ln_t_k - a * float(log_overdrive(reference, vt_k, m, temp))),
                  float(vt_k)]
    return found


def relative_residuals(vdd: numpy.ndarray, delay: numpy.ndarray, params, reference: float, m: float,
                       temp: float):
    """Model over delay less one, and its Jacobian in the anchored parameters."""
    a, ln_t, vt = unpack(params)
    scale = m * thermal_voltage(temp)
    parts, columns = [], [0.0]
    for ln_t_k, vt_k in zip(ln_t, vt):
        shift = log_overdrive(reference, vt_k, m, temp) - log_overdrive(vdd, vt_k, m, temp)
        part = numpy.exp(ln_t_k + numpy.log(vdd / reference) + a * shift)
        opening = 1 / (1 + numpy.exp(-(vdd - vt_k) / scale)) / overdrive(vdd, vt_k, m, temp)
        opening_reference = 1 / (1 + numpy.exp(-(reference - vt_k) / scale)) / overdrive(reference, vt_k, m, temp)
        parts.append(part)
        columns[0] = columns[0] + part * shift
        columns += [part, a * part * (opening - opening_reference)]
    return sum(parts) / delay - 1, numpy.column_stack(columns) / delay[:, None]


# ---------------------------------------------------------------------------
# One temperature
# ---------------------------------------------------------------------------
def clipped(params: numpy.ndarray, bounds: tuple[float, float]) -> numpy.ndarray:
    found = params.copy()
    found[2::2] = numpy.clip(found[2::2], *bounds)
    return found


def pinned(params: numpy.ndarray, step: numpy.ndarray, bounds: tuple[float, float]) -> numpy.ndarray:
    """Parameters held at a bound that the step would push past it."""
    held = numpy.zeros(len(params), bool)
    vt, move = params[2::2], step[2::2]
    held[2::2] = ((vt <= bounds[0]) & (move < 0)) | ((vt >= bounds[1]) & (move > 0))
    return held


def damped_step(jacobian: numpy.ndarray, residual: numpy.ndarray, damping: float,
                held: numpy.ndarray) -> numpy.ndarray:
    free = ~held
    part = jacobian[:, free]
    normal = part.T @ part
    step = numpy.zeros(len(held))
    step[free] = numpy.linalg.solve(normal + damping * numpy.eye(len(normal)), -part.T @ residual)
    return step


def least_squares(vdd: numpy.ndarray, delay: numpy.ndarray, start, m: float, temp: float):
    """Levenberg-Marquardt from one start (Nielsen's damping), each Vt held
    inside VT_LOWEST and the highest supply: the parameters as stored, their
    cost and residuals, or None where the start does not settle. As in
    MINPACK, a start ends when a step changes no parameter by more than
    CONVERGED of itself, or when both the actual and the predicted fall of
    the cost are below REDUCTION of it (a term fading away); it also ends
    on a stall (see STALL)."""
    bounds = (VT_LOWEST, float(numpy.max(vdd)))
    reference = float(numpy.min(vdd))
    params = anchored(clipped(numpy.array(start, float), bounds), reference, m, temp)
    residual, jacobian = relative_residuals(vdd, delay, params, reference, m, temp)
    cost = residual @ residual
    damping, growth, history = None, 2.0, [cost]
    for _ in range(ITERATIONS):
        if damping is None:
            damping = 1e-3 * float(numpy.max(numpy.sum(jacobian * jacobian, axis=0)))
        try:
            step = damped_step(jacobian, residual, damping, numpy.zeros(len(params), bool))
            held = pinned(params, step, bounds)
            if held.any():
                step = damped_step(jacobian, residual, damping, held)
        except numpy.linalg.LinAlgError:
            return None
        trial = clipped(params + step, bounds)
        step = trial - params
        with numpy.errstate(over="ignore", invalid="ignore", divide="ignore"):
            trial_residual, trial_jacobian = relative_residuals(vdd, delay, trial, reference, m, temp)
            trial_cost = trial_residual @ trial_residual
        linear = residual + jacobian @ step
        predicted = cost - linear @ linear
        accepted = numpy.isfinite(trial_cost) and numpy.all(numpy.isfinite(trial_jacobian)) and trial_cost <= cost
        if accepted:
            gain = (cost - trial_cost) / predicted if predicted > 0 else 0.0
            small = numpy.all(numpy.abs(step) <= CONVERGED * numpy.maximum(numpy.abs(params), 1.0))
            flat = cost - trial_cost <= REDUCTION * cost and predicted <= REDUCTION * cost
            params, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
            damping *= max(1 / 3, 1 - (2 * gain - 1) ** 3)
            growth = 2.0
            if small or flat:
                return from_anchored(params, reference, m, temp), float(cost), residual
        history.append(cost)
        if len(history) > STALL_STEPS and history[-STALL_STEPS - 1] - cost <= STALL * cost:
            return from_anchored(params, reference, m, temp), float(cost), residual
        if not accepted:
            damping *= growth
            growth *= 2
            if damping > 1e15:
                return from_anchored(params, reference, m, temp), float(cost), residual
    return None


def starts(vdd: numpy.ndarray, delay: numpy.ndarray, terms: int, m: float, temp: float, label: str) -> list:
    """One start from the chapter's log-linear start; for two stages, the
    best one-stage fit split between the stages at fixed shares and offsets."""
    a, ln_b, vt = fit.log_linear_start(vdd, delay)
    if terms == 1:
        return [[a, ln_b, vt]]
    single = least_squares(vdd, delay, [a, ln_b, vt], m, temp)
    if single is None:
        raise ScanError(1202, f"{label}: the one-stage start of a two-stage fit does not converge")
    a, ln_b, vt = single[0]
    found = []
    for share in SHARES:
        for offset in VT_OFFSETS:
            found.append([a, ln_b - math.log(1 - share), vt, ln_b - math.log(share), vt + offset])
    return found


def fit_temperature(vdd, delay, terms: int, m: float, temp: float, label: str) -> dict:
    """a shared by the stages, ln b and Vt of each, by least squares on
    relative error; the converged start of least cost."""
    vdd, delay = numpy.asarray(vdd, float), numpy.asarray(delay, float)
    if terms not in (1, 2):
        raise ScanError(1201, f"{label}: {terms} stages; the stored form has one or two")
    if len(vdd) < 2 * terms + 2 or len(vdd) != len(delay):
        raise ScanError(1201, f"{label}: {len(delay)} delays at {len(vdd)} supplies are too few for "
                              f"{terms} stages")
    if not (numpy.all(numpy.isfinite(delay)) and numpy.all(delay > 0) and numpy.all(vdd > 0)):
        raise ScanError(1201, f"{label}: a delay or supply is not positive")
    best = None
    for start in starts(vdd, delay, terms, m, temp, label):
        result = least_squares(vdd, delay, start, m, temp)
        if result is not None and (best is None or result[1] < best[1]):
            best = result
    if best is None:
        raise ScanError(1202, f"{label}: no start of the fit converges in {ITERATIONS} steps")
    # two stages in either order are one fit, so the stages are kept in
    # rising Vt and the first term is always the same one
    a, ln_b, vt = unpack([float(value) for value in best[0]])
    order = sorted(range(terms), key=lambda index: vt[index])
    return {"a": a, "ln_b": [ln_b[index] for index in order], "vt": [vt[index] for index in order], "cost": best[1],
            "worst_pct": float(numpy.max(numpy.abs(best[2]))) * 100}


def fit_arc(delays: dict[float, dict[float, float]], supplies: list[float], terms: int, m: float,
            label: str) -> dict:
    """One fit per fitted temperature; delays maps temperature, then supply,
    to seconds."""
    fits = {}
    for temp in sorted(delays):
        missing = [vdd for vdd in supplies if vdd not in delays[temp]]
        if missing:
            raise ScanError(1204, f"{label} at {temp:g} C: no delay at {missing} V")
        fits[f"{temp:g}"] = fit_temperature(supplies, [delays[temp][vdd] for vdd in supplies], terms, m, temp,
                                            f"{label} at {temp:g} C")
    return {"terms": terms, "fits": fits}


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------
def lagrange(temperatures: list[float], temp: float) -> list[float]:
    """Weights of the quadratic through three temperatures, at temp."""
    if len(temperatures) != 3 or len(set(temperatures)) != 3:
        raise ScanError(1203, f"a quadratic in temperature needs three distinct temperatures, not {temperatures}")
    weights = []
    for index, own in enumerate(temperatures):
        others = [other for position, other in enumerate(temperatures) if position != index]
        weights.append(math.prod((temp - other) / (own - other) for other in others))
    return weights


class Model:
    """One arc's stored fit, which refuses a point outside its domain. ln t
    at each supply is quadratic through the three fitted temperatures."""

    def __init__(self, entry: dict, domain: dict, m: float, label: str):
        self.label = label
        try:
            self.terms = int(entry["terms"])
            self.fits = {float(temp): self.parameters(fits) for temp, fits in entry["fits"].items()}
            self.m = float(m)
            self.vdd = (float(domain["vdd"][0]), float(domain["vdd"][1]))
            self.temp = (float(domain["temp"][0]), float(domain["temp"][1]))
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
            raise ScanError(1205, f"{label}: stored fit is missing or garbled at {error!r}") from None
        if len(self.fits) != 3:
            raise ScanError(1205, f"{label}: stored fit needs three fitted temperatures, not {len(self.fits)}")
        if not (math.isfinite(self.m) and self.m > 0):
            raise ScanError(1205, f"{label}: m {self.m!r} is not a positive number")

    def parameters(self, fits: dict) -> list[float]:
        ln_b, vt = [float(value) for value in fits["ln_b"]], [float(value) for value in fits["vt"]]
        if len(ln_b) != self.terms or len(vt) != self.terms or self.terms not in (1, 2):
            raise ScanError(1205, f"{self.label}: {self.terms} terms, but {len(ln_b)} b and {len(vt)} Vt stored")
        params = [float(fits["a"])]
        for ln_b_k, vt_k in zip(ln_b, vt):
            params += [ln_b_k, vt_k]
        if not all(math.isfinite(value) for value in params):
            raise ScanError(1205, f"{self.label}: a stored coefficient is not a number")
        return params

    def at_fitted(self, vdd: float, temp: float) -> float:
        return float(form_delay(vdd, self.fits[temp], self.m, temp))

    def delay(self, vdd: float, temp: float) -> float:
        fit.inside_domain(self.label, self.vdd, self.temp, vdd, temp)
        temperatures = sorted(self.fits)
        weights = lagrange(temperatures, temp)
        found = math.exp(sum(weight * math.log(self.at_fitted(vdd, fitted))
                             for weight, fitted in zip(weights, temperatures)))
        if not (math.isfinite(found) and found > 0):
            raise ScanError(1207, f"{self.label}: no finite delay at {vdd:g} V and {temp:g} C")
        return found


# ---------------------------------------------------------------------------
# m
# ---------------------------------------------------------------------------
def candidates(first: float, step: float, count: int) -> list[float]:
    if count < 3 or step <= 0 or first <= 0:
        raise ScanError(1208, f"an m search of {count} values from {first:g} in steps of {step:g} is not a search")
    return [round(first + index * step, 9) for index in range(count)]


def least(costs: dict[float, float], label: str) -> float:
    """The m of least cost, which must lie inside the search; the first of equals."""
    values = sorted(costs)
    best = values[0]
    for value in values[1:]:
        if costs[value] < costs[best]:
            best = value
    if best in (values[0], values[-1]):
        raise ScanError(1209, f"{label}: the least fitted-point residual lies at the end of the m search "
                              f"({best:g} of {values[0]:g} to {values[-1]:g})")
    return best
