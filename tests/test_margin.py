# ---------------------------------------------------------------------------
# test_margin.py  margin estimate on loops of known margin
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import closed_loop
import margin
from closed_loop import CYCLE, POLE, ZERO

HIGH = 3.0
LOW = 5.0


def loop_of(crossover, wanted, delay=CYCLE):
    """Design zero and converter pole, with the C2 pole moved to give the wanted margin."""
    pole = closed_loop.pole_for(crossover, wanted, delay=delay)
    assert pole is not None, "the design zero cannot give this margin at this crossover"
    return {"pole": pole, "delay": delay}


# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------

def test_relation_at_known_points():
    assert margin.margin_from_damping(1.0) == pytest.approx(76.35, abs=0.01)
    assert margin.margin_from_damping(0.5) == pytest.approx(51.83, abs=0.01)
    assert margin.margin_from_damping(0.3) == pytest.approx(33.27, abs=0.01)


@pytest.mark.parametrize("crossover, pole, plant", [(25e3, POLE, closed_loop.PLANT), (12e3, 30e3, 2e3)])
def test_closed_form_margin_agrees_with_the_frequency_grid(crossover, pole, plant):
    loop = margin.Loop(crossover, ZERO, pole, plant, CYCLE)
    assert loop.margin == pytest.approx(closed_loop.true_margin(crossover, pole=pole, plant=plant), abs=0.05)


def test_design_loop_at_the_tone_crossover():
    # tones at typical read 65.8 deg at 25.2 kHz
    assert margin.Loop(25.2e3, ZERO, POLE, closed_loop.PLANT, CYCLE).margin == pytest.approx(66.5, abs=0.1)


def test_model_answer_matches_a_loop_with_a_true_delay():
    time, response = closed_loop.load_step(25e3, droop=1.0, level=0.0)
    loop = margin.Loop(25e3, ZERO, POLE, closed_loop.PLANT, CYCLE)
    model = margin.step_means(loop, CYCLE, time[0] / CYCLE - 0.5, len(time))
    model *= np.max(np.abs(response)) / np.max(np.abs(model))
    assert np.max(np.abs(model - response)) < 1e-3
    assert np.argmin(model) == np.argmin(response)


# ---------------------------------------------------------------------------
# Estimate over the grid
# ---------------------------------------------------------------------------

# With the design zero and converter pole, 70 degrees needs a crossover of 20 kHz or more.
GRID = [(crossover, wanted) for crossover in (10e3, 25e3, 50e3) for wanted in (35, 45, 55)]
GRID += [(15e3, 40), (15e3, 60), (25e3, 70), (35e3, 40), (35e3, 60), (50e3, 70)]


@pytest.mark.parametrize("crossover, wanted", GRID)
def test_estimate_is_close_or_low(crossover, wanted):
    shape = loop_of(crossover, wanted)
    true = closed_loop.true_margin(crossover, **shape)
    estimate = margin.phase_margin(*closed_loop.load_step(crossover, **shape))
    assert true - LOW <= estimate <= true + HIGH


@pytest.mark.parametrize("crossover, wanted, cycles", [(25e3, 70, 0.6), (50e3, 55, 0.6), (25e3, 40, 1.5)])
def test_a_delay_off_the_tried_ones_does_not_read_high(crossover, wanted, cycles):
    shape = loop_of(crossover, wanted, delay=cycles * CYCLE)
    true = closed_loop.true_margin(crossover, **shape)
    estimate = margin.phase_margin(*closed_loop.load_step(crossover, **shape))
    assert true - LOW <= estimate <= true + HIGH


def test_a_40_degree_loop_fails_the_45_degree_rows():
    shape = loop_of(25e3, 40)
    assert margin.phase_margin(*closed_loop.load_step(25e3, **shape)) < 45


def test_both_signs_of_the_step_read_alike():
    shape = loop_of(25e3, 45)
    time, response = closed_loop.load_step(25e3, **shape)
    rising = 2 * 1.8 - response
    assert margin.phase_margin(time, rising) == pytest.approx(margin.phase_margin(time, response), abs=0.2)


def test_a_larger_droop_reads_the_same():
    shape = loop_of(35e3, 40)
    small = margin.phase_margin(*closed_loop.load_step(35e3, droop=1e-3, **shape))
    large = margin.phase_margin(*closed_loop.load_step(35e3, droop=10e-3, **shape))
    assert large == pytest.approx(small, abs=0.1)


def test_settling_before_the_step_is_taken_apart():
    # the output still rises on the loop's slow tail when the load steps, as in the transistor runs
    shape = loop_of(25e3, 45)
    true = closed_loop.true_margin(25e3, **shape)
    time, response = closed_loop.load_step(25e3, **shape)
    tail = 0.4e-3 * (1 - np.exp(-(time + 140e-6) / 27e-6))
    assert true - LOW <= margin.phase_margin(time, response + tail) <= true + HIGH


@pytest.mark.parametrize("noise, lowest", [(2e-6, 45 - LOW), (10e-6, 30)])
def test_noise_reads_low_rather_than_high(noise, lowest):
    # 2 and 10 uV against a 1 mV droop; the transistor records leave about 0.3 uV unexplained
    shape = loop_of(25e3, 45)
    time, response = closed_loop.load_step(25e3, **shape)
    noisy = response + np.random.default_rng(7).normal(0, noise, len(time))
    assert lowest <= margin.phase_margin(time, noisy) <= 45 + HIGH


# ---------------------------------------------------------------------------
# Refused responses
# ---------------------------------------------------------------------------

def design_step():
    return closed_loop.load_step(25e3)


def test_too_short_a_response_fails():
    time, response = design_step()
    with pytest.raises(margin.FitError, match="at least"):
        margin.phase_margin(time[:margin.LEAST_CYCLES - 1], response[:margin.LEAST_CYCLES - 1])


@pytest.mark.parametrize("ripple", [0.0, 1e-16])
def test_flat_response_fails(ripple):
    time, _ = design_step()
    flat = 1.76 + ripple * np.sin(np.arange(len(time)))
    with pytest.raises(margin.FitError, match="flat"):
        margin.phase_margin(time, flat)


def test_noise_alone_fails():
    time, _ = design_step()
    noise = 1.8 + np.random.default_rng(3).normal(0, 1e-4, len(time))
    with pytest.raises(margin.FitError):
        margin.phase_margin(time, noise)


def test_a_held_droop_with_ringing_that_never_decays_fails():
    time, _ = design_step()
    garbled = np.where(time < 10e-6, 1.746, 1.791 + 2e-3 * np.sin(2 * math.pi * 40e3 * time))
    with pytest.raises(margin.FitError, match="unexplained"):
        margin.phase_margin(time, garbled)


def test_a_value_that_is_not_a_number_fails():
    time, response = design_step()
    response[30] = np.nan
    with pytest.raises(margin.FitError, match="finite"):
        margin.phase_margin(time, response)


@pytest.mark.parametrize("garble", ["gap", "early", "length"])
def test_garbled_timing_fails(garble):
    time, response = design_step()
    if garble == "gap":
        time, response = np.delete(time, 50), np.delete(response, 50)
    elif garble == "early":
        time = time - CYCLE
    else:
        response = response[:-1]
    with pytest.raises(margin.FitError):
        margin.phase_margin(time, response)
