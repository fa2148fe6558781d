# ---------------------------------------------------------------------------
# test_cycles.py  clock edges, cycle means and windows
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import cycles
from synthetic import Record


def test_edges_land_on_the_rising_clock():
    record = Record(frequency=1.5e6, stop=40e-6)
    edges = cycles.rising_edges(record.time, record.clock(), 0.9, 0.45)
    expected = record.edges[record.edges < record.time[-1] - record.period / 2]
    assert len(edges) == len(expected)
    assert np.max(np.abs(edges - expected)) < 1e-12


def test_falling_edges_are_not_counted():
    record = Record(stop=10e-6)
    falling = cycles.rising_edges(record.time, 1.8 - record.clock(), 0.9, 0.45)
    rising = cycles.rising_edges(record.time, record.clock(), 0.9, 0.45)
    # the inverted clock rises at the end of each pulse, a pulse width later
    assert np.allclose(falling[1:] - rising[1:len(falling)], record.pulse, atol=record.period / 50)


def test_window_counts_edges_after_release_at_one_and_a_half_megahertz():
    record = Record(frequency=1.5e6, stop=225e-6)
    edges = cycles.rising_edges(record.time, record.clock(), 0.9, 0.45)
    start, stop = cycles.cycle_window(edges, record.release)
    after = record.edges[record.edges > record.release]
    assert start == pytest.approx(after[149], abs=1e-12)
    assert stop == pytest.approx(after[199], abs=1e-12)
    assert (stop - start) * 1.5e6 == pytest.approx(50, abs=1e-6)


def test_window_refuses_a_run_that_ends_before_cycle_200():
    record = Record(frequency=1.5e6, stop=125e-6)
    edges = cycles.rising_edges(record.time, record.clock(), 0.9, 0.45)
    with pytest.raises(cycles.WindowError, match="clock edges follow the release"):
        cycles.cycle_window(edges, record.release)


def test_cycle_means_of_a_sawtooth():
    record = Record(stop=20e-6)
    local = np.mod(record.time - record.offset, record.period) / record.period
    signal = 1.0 + 0.2 * local
    _, _, means = cycles.cycle_means(record.time, signal, record.edges[record.edges < 19e-6])
    assert np.allclose(means, 1.1, atol=2e-3)


def test_integral_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(cycles.WindowError, match="outside the record"):
        cycles.integral(time, time, 0.5, 1.5)


def test_integral_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert cycles.integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)
