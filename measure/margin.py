# ---------------------------------------------------------------------------
# margin.py  phase margin estimated from a load-step response
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.interpolate import pade
from scipy.optimize import least_squares
from scipy.signal import tf2ss

# modulator delays tried, in cycles
DELAYS         = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
PADE_ORDER     = 3
REFINED_STARTS = 2

# responses refused
LEAST_CYCLES   = 40
SPACING_SPREAD = 0.05
FLAT_SHARE     = 1e-6
WORST_RESIDUAL = 0.05

# fits kept and the figure taken
NEAR_RATIO        = 1.5
WIDEST_SPREAD_DEG = 5.0
SPREADS           = 2.0

# Bounds of the fitted loop, in Hz. The converter pole stays below 1 kHz, above the 0.4 to 0.8 kHz of
# the stage at 180 to 360 uA. Left free, it trades against the zero and the crossover along fits of
# equal residual whose margins reach 20 degrees higher.
BOUNDS_HZ = {"crossover": (2e3, 250e3), "zero": (300.0, 100e3), "pole": (3e3, 20e6), "plant": (10.0, 1e3)}
NAMES = tuple(BOUNDS_HZ)


class FitError(Exception):
    """A response that is too short, flat, garbled or undecided to give a margin."""


def margin_from_damping(zeta):
    """Phase margin of the second-order loop whose closed-loop pair has damping zeta."""
    zeta = min(max(zeta, 0.0), 1.0)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """Integrator, R1 C1 zero, C2 pole, converter pole and modulator delay, scaled to cross at crossover."""

    crossover: float
    zero: float
    pole: float
    plant: float
    delay: float

    @property
    def margin(self):
        lag = (math.atan(self.crossover / self.plant) - math.atan(self.crossover / self.zero)
               + math.atan(self.crossover / self.pole))
        return 90 - math.degrees(lag) - 360 * self.crossover * self.delay


@lru_cache(maxsize=16)
def _template(cycles):
    """Fixed part of the state matrix for a delay of the given length, time in cycles, with the
    delay's Pade approximant in state space. States: output, compensator pair, delay."""
    if cycles == 0:
        a, b, c, d = np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    else:
        taylor = [(-cycles) ** k / math.factorial(k) for k in range(2 * PADE_ORDER + 1)]
        numerator, denominator = pade(taylor, PADE_ORDER)
        a, b, c, d = tf2ss(numerator.coeffs, denominator.coeffs)
        b, c, d = b[:, 0], c[0], float(d[0, 0])
    size = 3 + len(a)
    matrix = np.zeros((size, size))
    matrix[1, 2] = 1.0
    matrix[2, 0] = -1.0
    matrix[3:, 3:] = a
    return matrix, b, c, d


def step_means(loop, width, first, count, settling=False):
    """Cycle means of the output after a unit load step at t = 0, cycles of the given width from first on.

    Time runs in cycles inside, so the states stay well scaled from the converter pole to the C2 pole.
    The output follows the load through the converter pole, and the loop closes through the delay.
    With settling, the cycle means of the loop's slowest mode come back as well.
    """
    turn = 2 * math.pi * width
    crossover, zero, pole, plant = turn * loop.crossover, turn * loop.zero, turn * loop.pole, turn * loop.plant
    template, delay_b, delay_c, delay_d = _template(round(loop.delay / width, 9))
    crossing = 1j * crossover
    scale = abs(crossing + plant) * abs(crossing * (1 + crossing / pole) / (1 + crossing / zero))

    matrix = template.copy()
    drive = scale * delay_d
    matrix[0, 0] = -plant
    matrix[0, 1] = drive * pole
    matrix[0, 2] = drive * pole / zero
    matrix[0, 3:] = scale * delay_c
    matrix[2, 2] = -pole
    matrix[3:, 1] += delay_b * pole
    matrix[3:, 2] += delay_b * pole / zero

    # Each cycle mean is the settled state plus a sum of closed-loop modes, so no step is integrated.
    load = np.zeros(len(matrix))
    load[0] = 1.0
    try:
        settled = np.linalg.solve(matrix, load)
        rates, modes = np.linalg.eig(matrix)
        terms = modes[0] * np.linalg.solve(modes, -settled) * np.expm1(rates) / rates
    except (np.linalg.LinAlgError, FloatingPointError, ZeroDivisionError) as error:
        raise FitError(f"the loop model has no settled state: {error}") from None
    if not np.all(np.isfinite(terms)) or np.sum(np.abs(terms)) > 1e8 * (abs(terms.sum().real) + 1e-12):
        raise FitError("the loop model has repeated closed-loop poles")
    waves = np.exp(np.outer(first + np.arange(count), rates))
    response = settled[0] + (waves @ terms).real
    if not settling:
        return response
    slowest = np.argmax(rates.real)
    if rates[slowest].real >= 0:
        raise FitError("the fitted loop is unstable")
    mode = waves[:, slowest].real
    return response, mode / np.max(np.abs(mode))


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _checked(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise FitError("the times and the cycle means differ in shape")
    if len(t) < LEAST_CYCLES:
        raise FitError(f"a step response needs at least {LEAST_CYCLES} cycle means, not {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise FitError("the step response holds a value that is not a finite number")
    spacing = np.diff(t)
    width = float(np.median(spacing))
    if width <= 0 or np.max(np.abs(spacing - width)) > SPACING_SPREAD * width:
        raise FitError("the cycle means are not evenly spaced")
    if not 0 <= t[0] - width / 2 < 1.01 * width:
        raise FitError(f"the first cycle begins {1e6 * (t[0] - width / 2):.3g} us from the step, not within one cycle after it")
    if np.ptp(y) <= FLAT_SHARE * max(np.max(np.abs(y)), 1e-3):
        raise FitError("the step response is flat")
    return t, y, width


def _columns(t, width, parameters, delay):
    loop = Loop(*np.exp(parameters), delay=delay * width)
    response, slowest = step_means(loop, width, t[0] / width - 0.5, len(t), settling=True)
    return np.column_stack([np.ones_like(t), response, slowest])


def _residual(t, y, width, parameters, delay):
    # an unstable or degenerate loop explains none of the response
    try:
        columns = _columns(t, width, parameters, delay)
    except FitError:
        return y - np.mean(y)
    try:
        coefficients = np.linalg.solve(columns.T @ columns, columns.T @ y)
    except np.linalg.LinAlgError:
        return y - np.mean(y)
    return y - columns @ coefficients


def _starts():
    for crossover in np.geomspace(5e3, 120e3, 6):
        for zero in (1.5e3, 4e3, 10e3):
            for pole in (30e3, 120e3, 1e6):
                for plant in (100.0, 1e3):
                    yield np.log([crossover, zero, pole, plant])


@dataclass(frozen=True)
class Fit:
    """A fitted loop, the standard error of its margin in degrees and its rms residual as a share of the span."""

    loop: Loop
    spread: float
    residual: float

    @property
    def estimate(self):
        return self.loop.margin - SPREADS * self.spread


def fit(t, y, delay=1.0, start=None):
    """Loop of the known structure whose closed-loop answer best fits the cycle means after a load step.

    t holds the mid times of the cycles from the step and y their means. The modulator delay is held
    at the given number of cycles. Besides the step answer and an offset, the fit may take any amount
    of the loop's slowest mode, because the output can still be settling when the load steps. A start
    (the log of crossover, zero, pole and plant in Hz) joins the best points of a coarse grid.
    """
    t, y, width = _checked(t, y)
    y = (y - np.mean(y)) / np.ptp(y)
    lower = np.log([BOUNDS_HZ[name][0] for name in NAMES])
    upper = np.log([BOUNDS_HZ[name][1] for name in NAMES])

    def residual(parameters):
        return _residual(t, y, width, parameters, delay)

    scored = sorted((float(np.sum(residual(point) ** 2)), tuple(point)) for point in _starts())
    starts = [np.array(point) for _, point in scored[:REFINED_STARTS]]
    if start is not None:
        starts.append(np.clip(start, lower + 1e-6, upper - 1e-6))
    best = None
    for point in starts:
        solution = least_squares(residual, point, bounds=(lower, upper), diff_step=1e-4,
                                 ftol=1e-7, xtol=1e-7, max_nfev=100)
        if best is None or solution.cost < best.cost:
            best = solution

    loop = Loop(*np.exp(best.x), delay=delay * width)
    left = residual(best.x)
    return Fit(loop, _margin_spread(best, left, width, delay), float(np.sqrt(np.mean(left**2))))


def _margin_spread(solution, residual, width, delay):
    """Standard error of the fitted loop's margin, from the fit's covariance.

    Parameters held at a bound are left out, because the fit could not move them.
    """
    free = solution.active_mask == 0
    if not free.any():
        return 0.0
    jacobian = solution.jac[:, free]
    degrees = len(residual) - np.count_nonzero(free) - 3
    variance = float(np.sum(residual**2)) / max(degrees, 1)
    covariance = variance * np.linalg.pinv(jacobian.T @ jacobian)

    gradient = np.zeros(np.count_nonzero(free))
    for k, index in enumerate(np.nonzero(free)[0]):
        nudge = np.zeros_like(solution.x)
        nudge[index] = 1e-5
        upper = Loop(*np.exp(solution.x + nudge), delay=delay * width).margin
        lower = Loop(*np.exp(solution.x - nudge), delay=delay * width).margin
        gradient[k] = (upper - lower) / 2e-5
    return float(math.sqrt(max(gradient @ covariance @ gradient, 0.0)))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def fits(t, y):
    """One fit for each modulator delay that the loop may have."""
    found, start = [], None
    for delay in DELAYS:
        found.append(fit(t, y, delay, start))
        loop = found[-1].loop
        start = np.log([loop.crossover, loop.zero, loop.pole, loop.plant])
    return found


def phase_margin(t, y):
    """Phase margin in degrees, the lowest estimate among the fits that explain the response.

    A delay longer than the true one can fit just as closely and read high, so every delay whose fit
    comes near the best one is kept and the lowest margin, less two standard errors, is taken.
    """
    candidates = fits(t, y)
    closest = min(candidate.residual for candidate in candidates)
    if closest > WORST_RESIDUAL:
        raise FitError(f"the loop model leaves {100 * closest:.1f}% of the response unexplained")
    near = [candidate for candidate in candidates if candidate.residual <= NEAR_RATIO * closest]
    lowest = min(near, key=lambda candidate: candidate.estimate)
    if lowest.spread > WIDEST_SPREAD_DEG:
        raise FitError(f"the fit leaves the margin undecided ({lowest.loop.margin:.1f} deg, "
                       f"standard error {lowest.spread:.1f} deg)")
    return lowest.estimate
