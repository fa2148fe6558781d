# ---------------------------------------------------------------------------
# test_margin.py  margin estimate on loops of known margin
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import closed_loop
import margin
from closed_loop import CYCLE, POLE, ZERO

HIGH = 3.0
LOW = 5.0

CASES = Path(__file__).resolve().parent / "cases" / "margin"


def loop_of(crossover, wanted, delay=CYCLE, rhp=math.inf):
    """Design zero and converter pole, with the C2 pole moved to give the wanted margin."""
    pole = closed_loop.pole_for(crossover, wanted, delay=delay, rhp=rhp)
    assert pole is not None, "the design zero cannot give this margin at this crossover"
    return {"pole": pole, "delay": delay, "rhp": rhp}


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


@pytest.mark.parametrize("rhp", [50e3, 200e3])
def test_model_answer_matches_a_loop_with_a_right_half_plane_zero(rhp):
    shape = loop_of(25e3, 40, rhp=rhp)
    time, response = closed_loop.load_step(25e3, droop=1.0, level=0.0, **shape)
    loop = margin.Loop(25e3, ZERO, shape["pole"], closed_loop.PLANT, CYCLE, rhp)
    assert loop.margin == pytest.approx(closed_loop.true_margin(25e3, **shape), abs=0.05)
    model = margin.step_means(loop, CYCLE, time[0] / CYCLE - 0.5, len(time))
    model *= np.max(np.abs(response)) / np.max(np.abs(model))
    assert np.max(np.abs(model - response)) < 1e-3
    # without the zero the answer differs by far more
    plain = margin.step_means(margin.Loop(25e3, ZERO, shape["pole"], closed_loop.PLANT, CYCLE), CYCLE,
                              time[0] / CYCLE - 0.5, len(time))
    plain *= np.max(np.abs(response)) / np.max(np.abs(plain))
    assert np.max(np.abs(plain - response)) > 1e-2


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


def test_the_amplifier_gain_reads_low():
    # the integrator's pole from R_out (C1 + C2): 200 Hz at typical, 500 Hz at the least 46 dB gain
    for leak in (200.0, 500.0):
        shape = loop_of(25e3, 45)
        true = closed_loop.true_margin(25e3, leak=leak, **shape)
        estimate = margin.phase_margin(*closed_loop.load_step(25e3, leak=leak, **shape))
        assert true - LOW <= estimate <= true


@pytest.mark.parametrize("noise, lowest", [(2e-6, 45 - LOW), (10e-6, 30)])
def test_noise_reads_low_rather_than_high(noise, lowest):
    # 2 and 10 uV against a 1 mV droop; the transistor records leave about 0.3 uV unexplained
    shape = loop_of(25e3, 45)
    time, response = closed_loop.load_step(25e3, **shape)
    noisy = response + np.random.default_rng(7).normal(0, noise, len(time))
    assert lowest <= margin.phase_margin(time, noisy) <= 45 + HIGH


# ---------------------------------------------------------------------------
# Departures from the structure
# ---------------------------------------------------------------------------

def reads_low_or_refuses(crossover, wanted, rhp=math.inf, **departure):
    """The estimate of the loop with the departure, or None where it is refused; never above the truth."""
    shape = loop_of(crossover, wanted, rhp=rhp)
    true = closed_loop.true_margin(crossover, **shape)
    assert true == pytest.approx(wanted, abs=0.05)
    try:
        estimate = margin.phase_margin(*closed_loop.load_step(crossover, **shape, **departure))
    except margin.FitError:
        return None
    assert estimate <= true
    return estimate


# 16 uV/us is the slope at slow_cold when the load steps
@pytest.mark.parametrize("crossover, wanted, drift_time", [
    (25e3, 44, math.inf),
    (25e3, 44, 1e-3),
    (10e3, 40, 1e-3),
])
def test_a_drift_before_the_step_does_not_read_high(crossover, wanted, drift_time):
    estimate = reads_low_or_refuses(crossover, wanted, drift=16.0, drift_time=drift_time)
    assert estimate is None or estimate < 45


def test_a_falling_drift_does_not_read_high():
    reads_low_or_refuses(25e3, 44, drift=-16.0)


def test_a_drift_is_taken_apart_rather_than_refused():
    estimate = reads_low_or_refuses(25e3, 44, drift=16.0, drift_time=1e-3)
    assert estimate == pytest.approx(44, abs=LOW)


def test_a_right_half_plane_zero_at_twice_the_crossover_is_refused():
    shape = loop_of(25e3, 40, rhp=50e3)
    with pytest.raises(margin.FitError, match="right-half-plane"):
        margin.phase_margin(*closed_loop.load_step(25e3, **shape))


@pytest.mark.parametrize("crossover, rhp", [(25e3, 100e3), (25e3, 200e3), (10e3, 80e3), (25e3, 500e3)])
def test_a_right_half_plane_zero_further_out_does_not_read_high(crossover, rhp):
    reads_low_or_refuses(crossover, 40, rhp=rhp)


@pytest.mark.parametrize("crossover, wanted, cycles", [(25e3, 45, 3.0), (50e3, 45, 2.0)])
def test_a_delay_of_two_or_three_cycles_gives_a_figure(crossover, wanted, cycles):
    shape = loop_of(crossover, wanted, delay=cycles * CYCLE)
    true = closed_loop.true_margin(crossover, **shape)
    estimate = margin.phase_margin(*closed_loop.load_step(crossover, **shape))
    assert true - LOW <= estimate <= true


def test_a_zero_below_the_corners_is_refused():
    # R1 C1 twice the design's, far outside the corners' spread
    shape = {"zero": ZERO / 2, "pole": 60e3}
    with pytest.raises(margin.FitError, match="floor"):
        margin.phase_margin(*closed_loop.load_step(25e3, **shape))


# ---------------------------------------------------------------------------
# Transistor records
# ---------------------------------------------------------------------------

def test_the_typical_loop_gives_a_figure():
    # tones at typical read 65.8 deg at 25.2 kHz
    estimate = margin.phase_margin(*margin.read_means(CASES / "loop_tt_0.5.csv"))
    assert 45 <= estimate <= 66


@pytest.mark.parametrize("name", ["loop_slow_cold_0.35", "loop_slow_cold_0.65", "loop_fast_hot_0.35",
                                  "loadstep_tt_0.5", "loadstep_slow_cold_0.5"])
def test_the_judged_records_give_a_figure(name):
    assert 45 <= margin.phase_margin(*margin.read_means(CASES / f"{name}.csv")) <= 75


def test_a_converter_pole_at_its_bound_does_not_swamp_the_error():
    # The drift fits leave the converter pole a hair above 10 Hz and undetermined, and the crossover
    # and the zero trade with it. Capping the pole's own error left theirs at 7 to 8.5 degrees of
    # margin, and the record was refused. Tones on the reference read 58.5 deg at this corner with the
    # former blanking timer, whose loop record differs from this one by 10 uV.
    t, y = margin.read_means(CASES / "loop_fast_hot_0.35_pole_at_bound.csv")
    assert 45 <= margin.phase_margin(t, y) <= 58.5


def test_means_round_trip(tmp_path):
    time, response = design_step()
    path = tmp_path / "means.csv"
    margin.write_means(path, time, response, "synthetic")
    back_time, back_response = margin.read_means(path)
    assert np.allclose(back_time, time, rtol=1e-8) and np.allclose(back_response, response, rtol=1e-11)
    assert path.read_text().startswith("# cycle means after the load step, synthetic")


@pytest.mark.parametrize("text", ["", "time,vout\n1e-6,1.8\n", "time_s,vout_v\n1e-6,1.8\n2e-6\n",
                                  "time_s,vout_v\n1e-6,1.8x\n"])
def test_garbled_means_fail(tmp_path, text):
    path = tmp_path / "means.csv"
    path.write_text(text)
    with pytest.raises(margin.FitError):
        margin.read_means(path)


def test_missing_means_fail(tmp_path):
    with pytest.raises(margin.FitError):
        margin.read_means(tmp_path / "none.csv")
    assert margin.main([str(tmp_path / "none.csv")]) == 1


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
