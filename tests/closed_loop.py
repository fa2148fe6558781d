# ---------------------------------------------------------------------------
# closed_loop.py  load steps of loops with a true delay
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy.linalg import expm

# design loop: R1 735 kohm, C1 37 pF, C2 1 pF, 10 kohm on 100 nF
CYCLE = 0.52e-6
ZERO  = 1 / (2 * math.pi * 735e3 * 37e-12)
POLE  = 1 / (2 * math.pi * 735e3 * 37e-12 * 1e-12 / 38e-12)
PLANT = 2 / (2 * math.pi * 10e3 * 100e-9)


def shape(frequency, zero=ZERO, pole=POLE, plant=PLANT, delay=CYCLE, rhp=math.inf, leak=0.0):
    """Loop gain before scaling, with an optional right-half-plane zero at rhp and the integrator's
    pole at leak."""
    s = 2j * math.pi * np.asarray(frequency)
    loop = (1 + s / (2 * math.pi * zero)) / ((s + 2 * math.pi * leak) * (1 + s / (2 * math.pi * pole))
                                             * (1 + s / (2 * math.pi * plant)))
    return loop * (1 - s / (2 * math.pi * rhp)) * np.exp(-s * delay)


def true_margin(crossover, zero=ZERO, pole=POLE, plant=PLANT, delay=CYCLE, rhp=math.inf, leak=0.0):
    """Margin found on a fine frequency grid, apart from the estimator's closed form."""
    frequency = np.geomspace(crossover / 3, crossover * 3, 200001)
    loop = shape(frequency, zero, pole, plant, delay, rhp, leak) / abs(shape(crossover, zero, pole, plant, 0.0, rhp, leak))
    unity = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[unity]))


def pole_for(crossover, margin, zero=ZERO, plant=PLANT, delay=CYCLE, rhp=math.inf):
    """C2 pole that gives the loop the wanted margin at the given crossover, or None."""
    spare = (90 - math.degrees(math.atan(crossover / plant)) + math.degrees(math.atan(crossover / zero))
             - 360 * crossover * delay - math.degrees(math.atan(crossover / rhp)) - margin)
    if not 0 < spare < 89:
        return None
    return crossover / math.tan(math.radians(spare))


def load_step(crossover, zero=ZERO, pole=POLE, plant=PLANT, delay=CYCLE, cycle=CYCLE, span=60e-6,
              phase=0.3, droop=1e-3, level=1.8, points=200, rhp=math.inf, leak=0.0, drift=0.0,
              drift_time=math.inf):
    """Cycle means of the output after a load step at t = 0, the delay held in a buffer of samples.

    The loop is integrated on a grid of cycle / points with the delayed drive averaged over each
    step, and the cycles begin phase of a cycle after the step. A right-half-plane zero at rhp sits
    in the drive to the output, and leak is the pole that the amplifier's output resistance gives
    the integrator. A drift of the given slope (V/s) at the step, straight or decaying
    with drift_time, is added to the output. Returns mid times and means.
    """
    step = cycle / points
    lag = int(round(delay / step))
    wz, w2, wp, wr, wl = (2 * math.pi * f for f in (zero, pole, plant, rhp, leak))
    crossing = 2j * math.pi * crossover
    compensator = (1 + crossing / wz) / ((crossing + wl) * (1 + crossing / w2))
    gain = abs(crossing + wp) / abs(compensator * (1 - crossing / wr))

    # Output, compensator pair; the delayed drive and the load enter from outside. The zero at rhp
    # takes gain / wr of the drive straight to the measured output, which the compensator sees.
    matrix = np.array([[-wp, 0, 0], [0, -wl, 1], [-1, 0, -w2]])
    inputs = np.array([[gain * (1 + wp / wr), -1.0], [0, 0], [gain / wr, 0]])
    augmented = np.zeros((5, 5))
    augmented[:3, :3] = matrix
    augmented[:3, 3:] = inputs
    discrete = expm(augmented * step)
    advance, drive = discrete[:3, :3], discrete[:3, 3:]

    first = int(round(phase * points))
    total = first + int(span / cycle) * points + 1
    state = np.zeros(3)
    output = np.zeros(total)
    command = np.zeros(total)
    for k in range(total - 1):
        command[k] = w2 * (1 - wl / wz) * state[1] + w2 / wz * state[2]
        back = k - lag
        delayed = 0.5 * (command[back] + command[back + 1]) if back >= 0 else 0.0
        state = advance @ state + drive @ np.array([delayed, 1.0])
        output[k + 1] = state[0] - gain / wr * delayed

    scale = droop / np.max(np.abs(output))
    time = np.arange(total) * step
    if math.isinf(drift_time):
        wander = drift * time
    else:
        wander = drift * drift_time * -np.expm1(-time / drift_time)
    output = scale * output + wander

    edges = np.arange(first, total, points)
    means = [np.trapezoid(output[a:b + 1], dx=step) / cycle for a, b in zip(edges[:-1], edges[1:])]
    mids = (edges[:-1] + edges[1:]) / 2 * step
    return mids, level + np.array(means)
