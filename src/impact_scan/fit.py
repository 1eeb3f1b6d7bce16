# ---------------------------------------------------------------------------
# fit.py   Alpha-power delay fit per arc
# ---------------------------------------------------------------------------
import math

import numpy

from .errors import ScanError

FORM = "t = VDD / (b (VDD - Vt)^a)"
PARAMETERS = ("a", "ln_b", "vt")
ITERATIONS = 200            # most Levenberg-Marquardt steps of one fit
CONVERGED = 1e-12           # relative change of every parameter that ends a fit
VT_STARTS = 60              # threshold guesses of the log-linear start


# ---------------------------------------------------------------------------
# Form
# ---------------------------------------------------------------------------
def form_delay(vdd, a: float, ln_b: float, vt: float):
    """The chapter's delay against supply, in the unit that b was fitted in."""
    return vdd / (math.exp(ln_b) * (vdd - vt) ** a)


def relative_residuals(vdd: numpy.ndarray, delay: numpy.ndarray, a: float, ln_b: float, vt: float):
    model = form_delay(vdd, a, ln_b, vt)
    residual = model / delay - 1
    jacobian = numpy.column_stack([-model * numpy.log(vdd - vt), -model, model * a / (vdd - vt)]) / delay[:, None]
    return residual, jacobian


# ---------------------------------------------------------------------------
# One temperature
# ---------------------------------------------------------------------------
def log_linear_start(vdd: numpy.ndarray, delay: numpy.ndarray) -> tuple[float, float, float]:
    """For each trial Vt, ln(VDD/t) = ln b + a ln(VDD - Vt) is linear in ln b and
    a. The trial of least log error starts the fit."""
    best = None
    for vt in numpy.linspace(0.0, 0.95 * vdd.min(), VT_STARTS):
        columns = numpy.column_stack([numpy.log(vdd - vt), numpy.ones_like(vdd)])
        (a, ln_b), *_ = numpy.linalg.lstsq(columns, numpy.log(vdd / delay), rcond=None)
        error = numpy.sum((columns @ [a, ln_b] - numpy.log(vdd / delay)) ** 2)
        if best is None or error < best[0]:
            best = (error, float(a), float(ln_b), float(vt))
    return best[1:]


def fit_supply(vdd, delay, label: str) -> dict:
    """a, ln b and Vt by least squares on relative error (Levenberg-Marquardt)."""
    vdd, delay = numpy.asarray(vdd, float), numpy.asarray(delay, float)
    if len(vdd) < 4 or len(vdd) != len(delay):
        raise ScanError(1201, f"{label}: {len(delay)} delays at {len(vdd)} supplies; the fit needs four or more")
    if not (numpy.all(numpy.isfinite(delay)) and numpy.all(delay > 0) and numpy.all(vdd > 0)):
        raise ScanError(1201, f"{label}: a delay or supply is not positive")
    params = numpy.array(log_linear_start(vdd, delay))
    damping = 1e-3
    residual, jacobian = relative_residuals(vdd, delay, *params)
    cost = residual @ residual
    for _ in range(ITERATIONS):
        normal = jacobian.T @ jacobian
        step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -jacobian.T @ residual)
        trial = params + step
        if trial[2] >= vdd.min():
            damping *= 10
            continue
        trial_residual, trial_jacobian = relative_residuals(vdd, delay, *trial)
        trial_cost = trial_residual @ trial_residual
        if trial_cost <= cost:
            converged = numpy.all(numpy.abs(step) <= CONVERGED * numpy.maximum(numpy.abs(params), 1.0))
            params, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
            damping = max(damping / 10, 1e-15)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e15:
                break
    else:
        raise ScanError(1202, f"{label}: the fit did not converge in {ITERATIONS} steps")
    a, ln_b, vt = (float(value) for value in params)
    return {"a": a, "ln_b": ln_b, "vt": vt, "worst_pct": float(numpy.max(numpy.abs(residual))) * 100}


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------
def quadratic(temperatures: list[float], values: list[float]) -> list[float]:
    """Coefficients c0, c1, c2 of c0 + c1 T + c2 T^2 through three points."""
    if len(temperatures) != 3 or len(set(temperatures)) != 3:
        raise ScanError(1203, f"a quadratic in temperature needs three distinct temperatures, not {temperatures}")
    matrix = numpy.array([[1.0, temp, temp * temp] for temp in temperatures])
    return [float(value) for value in numpy.linalg.solve(matrix, numpy.asarray(values, float))]


def at_temperature(coefficients: list[float], temp: float) -> float:
    return coefficients[0] + coefficients[1] * temp + coefficients[2] * temp * temp


def fit_arc(delays: dict[float, dict[float, float]], supplies: list[float], label: str) -> dict:
    """Fits at each fitted temperature, and a, ln b and Vt quadratic in
    temperature through them. delays maps temperature, then supply, to
    seconds."""
    temperatures = sorted(delays)
    fits = {}
    for temp in temperatures:
        missing = [vdd for vdd in supplies if vdd not in delays[temp]]
        if missing:
            raise ScanError(1204, f"{label} at {temp:g} C: no delay at {missing} V")
        fits[temp] = fit_supply(supplies, [delays[temp][vdd] for vdd in supplies], f"{label} at {temp:g} C")
    model = {name: quadratic(temperatures, [fits[temp][name] for temp in temperatures]) for name in PARAMETERS}
    return {**model, "fits": {f"{temp:g}": fits[temp] for temp in temperatures}}


def inside_domain(label: str, supplies: tuple[float, float], temperatures: tuple[float, float], vdd: float,
                  temp: float) -> None:
    """Refuse a supply or temperature outside a fit's domain."""
    if not supplies[0] - 1e-9 <= vdd <= supplies[1] + 1e-9:
        raise ScanError(1206, f"{label}: {vdd:g} V lies outside the fit's domain {supplies[0]:g} to {supplies[1]:g} V")
    if not temperatures[0] - 1e-9 <= temp <= temperatures[1] + 1e-9:
        raise ScanError(1206, f"{label}: {temp:g} C lies outside the fit's domain "
                              f"{temperatures[0]:g} to {temperatures[1]:g} C")


class Model:
    """One arc's fit of the chapter's form, which refuses a point outside its domain."""

    def __init__(self, entry: dict, domain: dict, label: str):
        try:
            self.coefficients = {name: [float(value) for value in entry[name]] for name in PARAMETERS}
            self.vdd = (float(domain["vdd"][0]), float(domain["vdd"][1]))
            self.temp = (float(domain["temp"][0]), float(domain["temp"][1]))
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ScanError(1205, f"{label}: stored fit is missing or garbled at {error}") from None
        if any(len(values) != 3 for values in self.coefficients.values()):
            raise ScanError(1205, f"{label}: stored fit needs three coefficients per parameter")
        self.label = label

    def parameters(self, temp: float) -> tuple[float, float, float]:
        return tuple(at_temperature(self.coefficients[name], temp) for name in PARAMETERS)

    def delay(self, vdd: float, temp: float) -> float:
        inside_domain(self.label, self.vdd, self.temp, vdd, temp)
        a, ln_b, vt = self.parameters(temp)
        if vdd <= vt:
            raise ScanError(1207, f"{self.label}: {vdd:g} V lies at or below the fitted Vt {vt:.4g} V at {temp:g} C")
        return form_delay(vdd, a, ln_b, vt)
