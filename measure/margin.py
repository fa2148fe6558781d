# ---------------------------------------------------------------------------
# margin.py  phase margin estimated from a step response
# ---------------------------------------------------------------------------

import itertools
import math

import numpy as np
from scipy.optimize import least_squares



class FitError(Exception):
    """A response too short or too flat to fit."""


def margin_from_damping(zeta):
    """Phase margin of the second-order loop whose closed-loop pair has damping zeta."""
    zeta = min(max(zeta, 0.0), 1.0)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


CRITICAL_MARGIN_DEG = margin_from_damping(1.0)


# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------

# Both models have three rates and four linear terms, so their residuals compare fairly.
# ringing: y = c0 + c1 exp(-a t) + exp(-s t) (c2 cos w t + c3 sin w t)
# real:    y = c0 + c1 exp(-a t) + c2 exp(-b t) + c3 exp(-c t)

def _columns(t, kind, rates):
    one = np.ones_like(t)
    if kind == "ringing":
        slow, decay, omega = rates
        envelope = np.exp(-decay * t)
        return np.column_stack([one, np.exp(-slow * t), envelope * np.cos(omega * t), envelope * np.sin(omega * t)])
    return np.column_stack([one, *(np.exp(-rate * t) for rate in rates)])


def _residual(t, y, kind, rates):
    columns = _columns(t, kind, rates)
    coefficients, *_ = np.linalg.lstsq(columns, y, rcond=None)
    return y - columns @ coefficients, coefficients


def _fit(t, y, kind, starts, bounds):
    best = None
    for start in starts:
        start = np.clip(np.log(start), bounds[0] + 1e-9, bounds[1] - 1e-9)
        solution = least_squares(lambda p: _residual(t, y, kind, np.exp(p))[0], start, bounds=bounds, max_nfev=400)
        rates = np.exp(solution.x)
        cost = float(np.sum(_residual(t, y, kind, rates)[0] ** 2))
        if best is None or cost < best[0]:
            best = (cost, rates)
    return best


def _best_starts(t, y, kind, grid, count=4):
    scored = []
    for rates in grid:
        residual, _ = _residual(t, y, kind, np.array(rates))
        scored.append((float(np.sum(residual**2)), rates))
    scored.sort(key=lambda item: item[0])
    return [np.array(rates) for _, rates in scored[:count]]


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def damping(t, y):
    """Damping of the ringing part of a step response, and whether any ringing was found.

    The response is fitted twice, with a slow exponential plus a damped sinusoid and with three
    real exponentials. Damping is taken from the sinusoid alone, so a slow recovery of the droop
    cannot hide an underdamped pair. A sinusoid that fits no better than real poles, or that
    completes less than half a period in the record, counts as no ringing.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(t) < 12 or len(t) != len(y):
        raise FitError(f"a step response needs at least 12 points, not {len(t)}")
    t = t - t[0]
    span = t[-1]
    if span <= 0 or np.ptp(y) == 0:
        raise FitError("the step response is flat or has no length")
    scale = np.ptp(y)
    y = (y - y[0]) / scale
    step = float(np.median(np.diff(t)))

    rates = np.geomspace(0.5 / span, 0.5 / step, 14)
    omegas = np.geomspace(math.pi / span, math.pi / (4 * step), 14)
    ratios = [0.05, 0.15, 0.3, 0.5, 0.8, 1.2]
    ringing_grid = [(a, ratio * w, w) for a in rates[::2] for w in omegas for ratio in ratios]
    real_grid = list(itertools.combinations(rates, 3))

    # rates stay within a twentieth of the record and five times the sample rate
    bounds = (math.log(0.05 / span), math.log(5 / step))
    ringing_cost, (slow, decay, omega) = _fit(t, y, "ringing", _best_starts(t, y, "ringing", ringing_grid), bounds)
    real_cost, _ = _fit(t, y, "real", _best_starts(t, y, "real", real_grid), bounds)

    if ringing_cost >= real_cost or omega * span < math.pi:
        return 1.0, False
    return decay / math.hypot(decay, omega), True


def phase_margin(t, y):
    """Phase margin in degrees, estimated from a step response by the second-order relation."""
    zeta, _ = damping(t, y)
    return margin_from_damping(zeta)
