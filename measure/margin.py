# ---------------------------------------------------------------------------
# margin.py  phase margin estimated from a load-step response
# ---------------------------------------------------------------------------

import argparse
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.interpolate import pade
from scipy.optimize import least_squares
from scipy.signal import tf2ss

# modulator delays tried, in cycles
DELAYS         = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
PADE_ORDER     = 3
REFINED_STARTS = 3
BOUND_MARGIN   = 1e-4

# responses refused
LEAST_CYCLES   = 40
SPACING_SPREAD = 0.05
FLAT_SHARE     = 1e-6
WORST_RESIDUAL = 0.05

# fits kept and the figure taken
NEAR_RATIO        = 1.5
WIDEST_SPREAD_DEG = 5.0
SPREADS           = 2.0

# On noiseless loops of the known structure the fitted margin reads up to 0.56 degrees high where
# the true delay lies between the tried ones, so no fit's standard error counts for less than this.
MODEL_SPREAD_DEG  = 0.35

# Bounds of the fitted loop, in Hz. The converter pole stays below 1 kHz, above the 0.4 to 0.8 kHz of
# the stage at 180 to 360 uA. Left free, it trades against the zero and the crossover along fits of
# equal residual whose margins reach 20 degrees higher. The zero stays above 4.5 kHz, the lowest
# that the corners' R1 and C1 allow. A fit that ends there is refused, because a drift or a
# right-half-plane zero lowers it to lift the margin.
BOUNDS_HZ = {"crossover": (2e3, 250e3), "zero": (4.5e3, 100e3), "pole": (3e3, 20e6), "plant": (10.0, 1e3)}
NAMES = tuple(BOUNDS_HZ)

# Departures from the known structure that a fit may take, with their bounds: a drift before the
# step with its own time constant in s, and a right-half-plane zero in Hz. A fit with one stands in
# for the plain fits only where it takes the residual below this share of theirs.
EXTRA_BOUNDS = {"drift": (0.25e-3, 1.0), "rhp": (2e3, 20e6)}
EXTRA_STARTS = {"drift": (0.5e-3, 5e-3, 1.0), "rhp": (50e3, 300e3, 2e6)}
EXTRA_GAIN   = 0.5

# A right-half-plane zero below this many crossovers is refused, not read.
RHP_CROSSOVERS = 10.0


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
    """Integrator, R1 C1 zero, C2 pole, converter pole and modulator delay, scaled to cross at
    crossover, with a right-half-plane zero in the converter where rhp is finite."""

    crossover: float
    zero: float
    pole: float
    plant: float
    delay: float
    rhp: float = math.inf

    @property
    def margin(self):
        lag = (math.atan(self.crossover / self.plant) - math.atan(self.crossover / self.zero)
               + math.atan(self.crossover / self.pole) + math.atan(self.crossover / self.rhp))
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
    rhp = turn * loop.rhp
    template, delay_b, delay_c, delay_d = _template(round(loop.delay / width, 9))
    crossing = 1j * crossover
    scale = (abs(crossing + plant) * abs(crossing * (1 + crossing / pole) / (1 + crossing / zero))
             / abs(1 - crossing / rhp))

    matrix = template.copy()
    drive = scale * delay_d
    matrix[0, 0] = -plant
    matrix[0, 1] = drive * pole
    matrix[0, 2] = drive * pole / zero
    matrix[0, 3:] = scale * delay_c
    matrix[2, 2] = -pole
    matrix[3:, 1] += delay_b * pole
    matrix[3:, 2] += delay_b * pole / zero

    # A right-half-plane zero takes part of the drive straight to the sensed output.
    through = np.zeros(len(matrix))
    if math.isfinite(rhp):
        through[1:] = matrix[0, 1:] / rhp
        matrix[0, 1:] *= 1 + plant / rhp
        matrix[2] += through
    sensed = -through
    sensed[0] += 1.0

    # Each cycle mean is the settled state plus a sum of closed-loop modes, so no step is integrated.
    load = np.zeros(len(matrix))
    load[0] = 1.0
    try:
        settled = np.linalg.solve(matrix, load)
        rates, modes = np.linalg.eig(matrix)
        terms = (sensed @ modes) * np.linalg.solve(modes, -settled) * np.expm1(rates) / rates
    except (np.linalg.LinAlgError, FloatingPointError, ZeroDivisionError) as error:
        raise FitError(f"the loop model has no settled state: {error}") from None
    if not np.all(np.isfinite(terms)) or np.sum(np.abs(terms)) > 1e8 * (abs(terms.sum().real) + 1e-12):
        raise FitError("the loop model has repeated closed-loop poles")
    waves = np.exp(np.outer(first + np.arange(count), rates))
    response = sensed @ settled + (waves @ terms).real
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


def _loop(parameters, extras, delay):
    """The loop and the drift's time constant (none without a drift) from a fit's parameters."""
    values = dict(zip(extras, np.exp(parameters[4:])))
    return Loop(*np.exp(parameters[:4]), delay=delay, rhp=values.get("rhp", math.inf)), values.get("drift")


def _columns(t, width, parameters, extras, delay):
    loop, drift_time = _loop(parameters, extras, delay * width)
    response, slowest = step_means(loop, width, t[0] / width - 0.5, len(t), settling=True)
    columns = [np.ones_like(t), response, slowest]
    if drift_time is not None:
        # straight as the time constant grows, so the column stays well scaled
        columns.append(-np.expm1(-t / drift_time) * drift_time / t[-1])
    return np.column_stack(columns)


def _residual(t, y, width, parameters, extras, delay):
    # an unstable or degenerate loop explains none of the response
    try:
        columns = _columns(t, width, parameters, extras, delay)
    except FitError:
        return y - np.mean(y)
    try:
        coefficients = np.linalg.solve(columns.T @ columns, columns.T @ y)
    except np.linalg.LinAlgError:
        return y - np.mean(y)
    return y - columns @ coefficients


START_CROSSOVERS = tuple(np.geomspace(5e3, 120e3, 12))
START_ZEROS      = (5e3, 10e3, 30e3)
START_POLES      = (30e3, 120e3, 1e6)
START_PLANTS     = (100.0, 1e3)


def _starts(extras):
    middle = [EXTRA_STARTS[name][len(EXTRA_STARTS[name]) // 2] for name in extras]
    for crossover in START_CROSSOVERS:
        for zero in START_ZEROS:
            for pole in START_POLES:
                for plant in START_PLANTS:
                    yield np.log([crossover, zero, pole, plant] + middle)


@dataclass(frozen=True)
class Fit:
    """A fitted loop, the standard error of its margin in degrees, its rms residual as a share of the
    span and the time constant of the drift taken with it (none without one)."""

    loop: Loop
    spread: float
    residual: float
    drift_time: float | None = None

    @property
    def estimate(self):
        return self.loop.margin - SPREADS * math.hypot(self.spread, MODEL_SPREAD_DEG)

    @property
    def point(self):
        return np.log([self.loop.crossover, self.loop.zero, self.loop.pole, self.loop.plant])


def fit(t, y, delay=1.0, starts=(), extras=()):
    """Loop of the known structure whose closed-loop answer best fits the cycle means after a load step.

    t holds the mid times of the cycles from the step and y their means. The modulator delay is held
    at the given number of cycles. Besides the step answer and an offset, the fit may take any amount
    of the loop's slowest mode, because the output can still be settling when the load steps. The
    extras ("drift", "rhp") add an exponential drift of its own time constant and a right-half-plane
    zero. Starts (the logs of crossover, zero, pole and plant in Hz, then of the extras) join the
    best points of a coarse grid.
    """
    t, y, width = _checked(t, y)
    y = (y - np.mean(y)) / np.ptp(y)
    lower = np.log([BOUNDS_HZ[name][0] for name in NAMES] + [EXTRA_BOUNDS[name][0] for name in extras])
    upper = np.log([BOUNDS_HZ[name][1] for name in NAMES] + [EXTRA_BOUNDS[name][1] for name in extras])

    def residual(parameters):
        return _residual(t, y, width, parameters, extras, delay)

    grid = [np.clip(point, lower, upper) for point in _starts(extras)]
    scored = sorted((float(np.sum(residual(point) ** 2)), k) for k, point in enumerate(grid))
    chosen = [grid[k] for _, k in scored[:REFINED_STARTS]] + [np.asarray(point) for point in starts]
    best = None
    for point in chosen:
        solution = least_squares(residual, np.clip(point, lower + 1e-6, upper - 1e-6), bounds=(lower, upper),
                                 diff_step=1e-4, ftol=1e-7, xtol=1e-7, max_nfev=100)
        if best is None or solution.cost < best.cost:
            best = solution

    loop, drift_time = _loop(best.x, extras, delay * width)
    left = residual(best.x)
    spread = _margin_spread(best, left, extras, delay * width, lower, upper)
    return Fit(loop, spread, float(np.sqrt(np.mean(left**2))), drift_time)


def _margin_spread(solution, residual, extras, delay, lower, upper):
    """Standard error of the fitted loop's margin, from the fit's covariance.

    Parameters held at a bound are left out, because the fit could not move them. The solver does not
    always mark a parameter that stopped a hair inside its bound, so those count as held too. The
    bounds also enter as an even spread over each parameter's range, added to the fit's information,
    so that a poorly determined converter pole cannot swamp the rest. Capping its own error alone is
    not enough: the crossover and the zero trade with it, and their errors would still carry its
    whole spread.
    """
    held = (solution.x - lower < BOUND_MARGIN) | (upper - solution.x < BOUND_MARGIN)
    free = (solution.active_mask == 0) & ~held
    if not free.any():
        return 0.0
    jacobian = solution.jac[:, free]
    linear = 3 + ("drift" in extras)
    degrees = len(residual) - np.count_nonzero(free) - linear
    variance = float(np.sum(residual**2)) / max(degrees, 1)
    widest = (upper - lower)[free] / math.sqrt(12)
    covariance = np.linalg.pinv(jacobian.T @ jacobian / variance + np.diag(1 / widest**2))

    gradient = np.zeros(np.count_nonzero(free))
    for k, index in enumerate(np.nonzero(free)[0]):
        nudge = np.zeros_like(solution.x)
        nudge[index] = 1e-5
        upper = _loop(solution.x + nudge, extras, delay)[0].margin
        lower = _loop(solution.x - nudge, extras, delay)[0].margin
        gradient[k] = (upper - lower) / 2e-5
    return float(math.sqrt(max(gradient @ covariance @ gradient, 0.0)))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def _extended(found, extras):
    values = {"drift": found.drift_time, "rhp": found.loop.rhp}
    return np.append(found.point, np.log([values[name] for name in extras]))


def fits(t, y, extras=(), plain=None):
    """One fit for each modulator delay that the loop may have, each started from the last.

    With extras, each also starts from the plain fit at its delay (in plain), with each start of the
    extras.
    """
    found = []
    for k, delay in enumerate(DELAYS):
        starts = [_extended(found[-1], extras)] if found else []
        if extras and plain is not None:
            for values in zip(*(EXTRA_STARTS[name] for name in extras)):
                starts.append(np.append(plain[k].point, np.log(values)))
        found.append(fit(t, y, delay, starts, extras))
    return found


def candidates(t, y):
    """The fits from which the figure is taken: the plain ones, or those with a departure from the
    structure where it halves their residual.

    Each departure is first tried at the delay of the closest plain fit alone, and fitted at every
    delay only where it halves the residual there.
    """
    plain = fits(t, y)
    chosen = plain
    nearest = min(range(len(plain)), key=lambda k: plain[k].residual)
    for name in EXTRA_BOUNDS:
        starts = [np.append(plain[nearest].point, math.log(value)) for value in EXTRA_STARTS[name]]
        trial = fit(t, y, DELAYS[nearest], starts, (name,))
        if trial.residual < EXTRA_GAIN * min(candidate.residual for candidate in chosen):
            chosen = fits(t, y, (name,), plain)
    return chosen


def phase_margin(t, y):
    """Phase margin in degrees, the lowest estimate among the fits that explain the response.

    A delay longer than the true one can fit just as closely and read high, so every delay whose fit
    comes near the best one is kept and the lowest margin, less two standard errors, is taken. A
    family with a departure stands in for the plain fits only where it halves their residual,
    because its freedom widens the margin's standard error.
    """
    found = candidates(t, y)
    closest = min(found, key=lambda candidate: candidate.residual)
    if closest.residual > WORST_RESIDUAL:
        raise FitError(f"the loop model leaves {100 * closest.residual:.1f}% of the response unexplained")
    if closest.loop.rhp < RHP_CROSSOVERS * closest.loop.crossover:
        raise FitError(f"the response holds a right-half-plane zero near {closest.loop.rhp / 1e3:.0f} kHz, "
                       f"within {RHP_CROSSOVERS:.0f} times the {closest.loop.crossover / 1e3:.1f} kHz crossover")
    floor = BOUNDS_HZ["zero"][0]
    if closest.loop.zero < 1.001 * floor:
        raise FitError(f"the fit puts the R1 C1 zero at its floor of {floor / 1e3:.1f} kHz, the lowest "
                       "that the corners allow, so the response holds more than the loop")
    near = [candidate for candidate in found if candidate.residual <= NEAR_RATIO * closest.residual]
    lowest = min(near, key=lambda candidate: candidate.estimate)
    if lowest.spread > WIDEST_SPREAD_DEG:
        raise FitError(f"the fit leaves the margin undecided ({lowest.loop.margin:.1f} deg, "
                       f"standard error {lowest.spread:.1f} deg)")
    return lowest.estimate


# ---------------------------------------------------------------------------
# Cycle means on file
# ---------------------------------------------------------------------------

MEANS_COLUMNS = "time_s,vout_v"


def write_means(path, t, y, source):
    """Cycle means after a load step as CSV, under a line naming the run that made them."""
    with open(path, "w") as handle:
        handle.write(f"# cycle means after the load step, {source}, written by measure/post.py --step-means\n")
        handle.write(MEANS_COLUMNS + "\n")
        for time, mean in zip(t, y):
            handle.write(f"{time:.9e},{mean:.12e}\n")


def read_means(path):
    """Mid times and cycle means from a file of write_means."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != MEANS_COLUMNS:
        raise FitError(f"{path}: the columns must be {MEANS_COLUMNS}")
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise FitError(f"{path}: every line must hold a time and a mean")
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the margin estimate of cycle means after a load step.")
    parser.add_argument("means", nargs="+", help="CSV files of measure/post.py --step-means")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.means:
        try:
            print(f"{path}: {phase_margin(*read_means(path)):.2f} deg")
        except FitError as error:
            print(f"{path}: no figure, because {error}")
            status = 1
    return status


if __name__ == "__main__":
    raise SystemExit(main())
