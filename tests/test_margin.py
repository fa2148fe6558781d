# ---------------------------------------------------------------------------
# test_margin.py  phase margin from step responses of known damping
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

import margin

CYCLE = 0.5e-6


def second_order(zeta, natural=2 * math.pi * 40e3, span=60e-6):
    time = np.arange(0, span, CYCLE)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta**2)
        shape = np.cos(damped * time) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * time)
        return time, 1 - np.exp(-zeta * natural * time) * shape
    return time, 1 - (1 + natural * time) * np.exp(-natural * time)


def regulated_droop(crossover, zero, pole, plant=300.0, span=100e-6):
    """Output after a load step of a loop k (s + wz) / (s (1 + s/wp) (1 + s/w2)), and its true margin."""
    wz, w2, wp = (2 * math.pi * f for f in (zero, pole, plant))
    numerator = np.array([1, wz])
    denominator = np.polymul([1, 0], np.polymul([1 / wp, 1], [1 / w2, 1]))
    gain = 1 / abs(np.polyval(numerator, 2j * math.pi * crossover) / np.polyval(denominator, 2j * math.pi * crossover))
    omegas = np.geomspace(1e3, 1e8, 400000)
    loop = gain * np.polyval(numerator, 1j * omegas) / np.polyval(denominator, 1j * omegas)
    unity = np.argmin(np.abs(np.abs(loop) - 1))
    true_margin = 180 + math.degrees(np.angle(loop[unity]))
    closed = np.polyadd(denominator, gain * numerator)
    time = np.arange(0, span, CYCLE)
    _, response = signal.step(signal.lti(denominator, np.polymul([1 / wp, 1], closed)), T=time)
    return time, -response, true_margin


def test_relation_at_known_points():
    assert margin.margin_from_damping(1.0) == pytest.approx(76.35, abs=0.01)
    assert margin.margin_from_damping(0.5) == pytest.approx(51.83, abs=0.01)
    assert margin.margin_from_damping(0.3) == pytest.approx(33.27, abs=0.01)


@pytest.mark.parametrize("zeta", [0.2, 0.3, 0.5, 0.7])
def test_second_order_damping_is_recovered(zeta):
    time, response = second_order(zeta)
    assert margin.phase_margin(time, response) == pytest.approx(margin.margin_from_damping(zeta), abs=1.0)


def test_damping_of_half_is_not_taken_for_a_quarter():
    time, response = second_order(0.25)
    low = margin.phase_margin(time, response)
    time, response = second_order(0.5)
    assert margin.phase_margin(time, response) - low > 20


def test_sign_of_the_response_does_not_matter():
    time, response = second_order(0.3)
    assert margin.phase_margin(time, -response) == pytest.approx(margin.phase_margin(time, response), abs=0.1)


@pytest.mark.parametrize("zeta", [1.0, 1.5])
def test_no_overshoot_reads_critical_damping(zeta):
    time = np.arange(0, 60e-6, CYCLE)
    if zeta == 1.0:
        time, response = second_order(1.0)
    else:
        response = 1 - 1.5 * np.exp(-time / 5e-6) + 0.5 * np.exp(-time / 1.67e-6)
    assert margin.phase_margin(time, response) == pytest.approx(76.35, abs=0.01)


def test_ringing_hidden_under_a_slow_recovery_is_found():
    # crossover 28.6 kHz, zero 3 kHz and a C2 pole slipped to 20 kHz: under 30 degrees, and the
    # output rings about a droop that recovers slowly, so it never overshoots its final value early on
    time, response, true_margin = regulated_droop(28.6e3, 3e3, 20e3)
    assert true_margin == pytest.approx(29.6, abs=0.5)
    estimate = margin.phase_margin(time, response)
    assert estimate < 45
    assert estimate == pytest.approx(true_margin, abs=4)


def test_a_healthy_loop_stays_above_the_limit():
    time, response, true_margin = regulated_droop(50e3, 3e3, 150e3)
    assert true_margin > 60
    assert margin.phase_margin(time, response) == pytest.approx(true_margin, abs=5)


def test_noise_of_a_tenth_of_a_percent_does_not_move_the_estimate_much():
    time, response = second_order(0.4)
    noisy = response + np.random.default_rng(11).normal(0, 1e-3, len(time))
    assert margin.phase_margin(time, noisy) == pytest.approx(margin.margin_from_damping(0.4), abs=3)


@pytest.mark.parametrize("time, response", [(np.arange(5.0), np.arange(5.0)), (np.arange(20.0), np.ones(20))])
def test_short_or_flat_responses_fail(time, response):
    with pytest.raises(margin.FitError):
        margin.phase_margin(time, response)
