# ---------------------------------------------------------------------------
# test_post.py  closed-loop figures on records with known answers
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import margin
import post
from synthetic import Record

CASES = Path(__file__).resolve().parent / "cases"


def window_of(record):
    after = record.edges[record.edges > record.release]
    return after[149], after[199]


def figures(record, tmp_path, bench="loop", ring=True):
    if ring and bench == "loop":
        record.ring()
    path = record.write(tmp_path / f"{bench}.data")
    return post.BENCHES[bench](post.Run(path))


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def test_output_error_is_taken_over_cycles_150_to_200(tmp_path):
    record = Record(frequency=1.7e6)
    start, stop = window_of(record)
    inside = (record.time >= start) & (record.time <= stop)
    record.vout[:] = 1.75
    record.vout[inside] = 1.818
    record.current[:] = 1e-3
    result = figures(record, tmp_path)
    assert result["vout_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["window_start_us"] == pytest.approx(start * 1e6, abs=1e-3)


def test_late_mean_is_the_last_20_cycles_before_the_step(tmp_path):
    record = Record()
    before = record.edges[record.edges < record.step]
    late = (record.time >= before[-21]) & (record.time < before[-1])
    record.vout[:] = 1.76
    record.vout[late] = 1.791
    record.current[:] = 1e-3
    result = figures(record, tmp_path, ring=False)
    assert result["late_error_pct"] == pytest.approx(-0.5, abs=0.01)


def test_late_mean_needs_20_whole_cycles(tmp_path):
    record = Record()
    run = post.Run(record.write(tmp_path / "loop.data"))
    with pytest.raises(post.cycles.WindowError):
        post.late_error_pct(run, record.edges[15])


def test_efficiency_of_a_known_draw(tmp_path):
    record = Record()
    record.current[:] = 1.8**2 / 10e3 / 0.5 / 0.6
    assert figures(record, tmp_path)["efficiency_pct"] == pytest.approx(60.0, abs=0.01)


def test_ripple_is_the_spread_in_the_window(tmp_path):
    record = Record()
    local = np.mod(record.time - record.offset, record.period) / record.period
    record.vout += 0.009 * (local - 0.5)
    record.current[:] = 1e-3
    assert figures(record, tmp_path)["ripple_pct"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.827, 1.8135), (1.8135, 1.827)])
def test_release_peak_is_the_highest_output_before_the_step(tmp_path, first, second):
    record = Record()
    record.vout[(record.time > 30e-6) & (record.time < 32e-6)] = first
    record.vout[(record.time > 120e-6) & (record.time < 122e-6)] = second
    record.vout[record.time < record.release] = 1.85
    record.current[:] = 1e-3
    assert figures(record, tmp_path)["release_peak_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("short", [5, 190, 260])
def test_least_idle_time_is_the_shortest_cycle_after_release(tmp_path, short):
    record = Record()
    local = np.mod(record.time - record.offset, record.period)
    record.gate[:] = np.where(local > 300e-9, 1.8, 0.0)
    conduction = np.full_like(record.time, 100e-9)
    index = record.cycle_index()
    after = np.nonzero(record.edges > record.release)[0][0]
    conduction[index == after + short - 1] = 160e-9
    # the longest conduction before the release must not count
    conduction[index == after - 5] = 190e-9
    record.sw[:] = np.where(local < conduction, 2.2, 0.5)
    record.current[:] = 1e-3
    # idle is what is left of the 500 ns cycle after 200 ns on and 160 ns of rectifier conduction
    assert figures(record, tmp_path)["idle_ns"] == pytest.approx(140, abs=6)


def test_phase_margin_of_a_known_ringing(tmp_path):
    record = Record()
    zeta, natural = 0.35, 2 * math.pi * 40e3
    later = np.clip(record.time - record.step, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    ringing = np.exp(-zeta * natural * later) * (np.cos(damped * later) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * later))
    record.vout[:] = 1.8 - 0.005 * (1 - ringing)
    record.current[:] = 1e-3
    assert figures(record, tmp_path, ring=False)["phase_margin_deg"] == pytest.approx(margin.margin_from_damping(zeta), abs=3)


def test_a_refused_margin_fit_leaves_the_other_figures(tmp_path, capsys):
    # a flat output after the step gives the fit nothing to explain
    record = Record()
    record.current[:] = 1e-3
    result = figures(record, tmp_path, ring=False)
    assert "phase_margin_deg" not in result
    assert result["vout_error_pct"] == pytest.approx(0.0, abs=1e-6)
    err = capsys.readouterr().err
    assert "phase_margin_deg: no figure" in err and "error" not in err


def test_fewer_than_200_edges_after_release_give_no_figure(tmp_path):
    record = Record(frequency=1.5e6, stop=150e-6, step=140e-6)
    path = record.write(tmp_path / "loop.data")
    assert post.main(["loop", "--record", str(path)]) == 1


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

def step_record(hold=10e-6, droop=0.054, ripple=0.002, offset=0.009):
    record = Record(stop=200e-6, step=100e-6)
    later = record.time - record.step
    record.vout[:] = 1.8
    record.vout[(later > 0) & (later <= hold)] = 1.8 - droop
    tail = later > hold
    record.vout[tail] = 1.8 - offset + ripple * np.sin(2 * math.pi * 40e3 * later[tail])
    return record


def test_load_step_figures(tmp_path):
    result = figures(step_record(), tmp_path, "loadstep")
    assert result["droop_pct"] == pytest.approx(3.0, abs=0.01)
    assert 10.0 <= result["recovery_us"] <= 10.6
    assert result["ripple_pct"] == pytest.approx(0.4 / 1.8, abs=0.01)


def test_late_mean_of_the_load_step_is_the_end_of_the_record(tmp_path):
    record = step_record()
    whole = record.edges[record.edges <= record.time[-1]]
    record.vout[record.time >= whole[-21]] = 1.818
    assert figures(record, tmp_path, "loadstep")["late_error_pct"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("late", [False, True])
def test_least_idle_time_from_release_in_the_load_step(tmp_path, late):
    record = step_record()
    local = np.mod(record.time - record.offset, record.period)
    record.gate[:] = np.where(local > 300e-9, 1.8, 0.0)
    conduction = np.full_like(record.time, 100e-9)
    after = np.nonzero(record.edges > record.step)[0][0]
    release = np.nonzero(record.edges > record.release)[0][0]
    conduction[record.cycle_index() == (after + 150 if late else release + 3)] = 180e-9
    # the longest conduction before the release must not count
    conduction[record.cycle_index() == release - 10] = 190e-9
    record.sw[:] = np.where(local < conduction, 2.2, 0.5)
    assert figures(record, tmp_path, "loadstep")["idle_ns"] == pytest.approx(120, abs=6)


def test_droop_is_taken_from_the_settled_mean_before_the_step(tmp_path):
    # the last cycle before the step sits 9 mV high, the 20 before it at 1.8 V
    record = step_record()
    before = record.edges[record.edges < record.step]
    record.vout[(record.time >= before[-2]) & (record.time < before[-1])] = 1.809
    assert figures(record, tmp_path, "loadstep")["droop_pct"] == pytest.approx(3.0 + 100 * 0.009 / 1.8 / 20, abs=0.01)


def test_ripple_window_opens_after_the_lowest_point(tmp_path):
    # A 0.44% sawtooth dip that never leaves 2%, then 2 mV of ripple. Read
    # from the step, the dip itself would give about 0.45%.
    record = step_record(hold=0.0, offset=0.001, ripple=0.001)
    later = record.time - record.step
    dip = (later > 0) & (later <= 4e-6)
    record.vout[dip] = 1.8 - 0.008 * later[dip] / 4e-6
    result = figures(record, tmp_path, "loadstep")
    assert result["recovery_us"] == 0
    assert result["droop_pct"] == pytest.approx(100 * 0.008 / 1.8, abs=0.01)
    assert result["ripple_start_us"] == pytest.approx(1e6 * record.step + 4, abs=0.1)
    assert result["ripple_pct"] == pytest.approx(100 * 0.002 / 1.8, abs=0.01)


def test_droop_is_below_the_settled_mean_not_above(tmp_path):
    record = step_record(droop=-0.02)
    result = figures(record, tmp_path, "loadstep")
    assert result["droop_pct"] == pytest.approx(100 * (0.009 + 0.002) / 1.8, abs=0.02)


def test_a_record_that_never_recovers_gives_no_figure(tmp_path):
    record = step_record(hold=200e-6)
    path = record.write(tmp_path / "loadstep.data")
    assert post.main(["loadstep", "--record", str(path)]) == 1


def test_recovery_too_late_for_the_ripple_window_gives_no_figure(tmp_path):
    record = step_record(hold=80e-6)
    path = record.write(tmp_path / "loadstep.data")
    assert post.main(["loadstep", "--record", str(path)]) == 1


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_number.data", "missing_column.data", "not_there.data"])
def test_bad_records_exit_non_zero(case, capsys):
    assert post.main(["loop", "--record", str(CASES / case)]) == 1
    assert "error: loop:" in capsys.readouterr().err


def test_a_load_step_inside_the_window_gives_no_figure(tmp_path, capsys):
    record = Record(step=60e-6).ring()
    record.current[:] = 1e-3
    path = record.write(tmp_path / "loop.data")
    assert post.main(["loop", "--record", str(path)]) == 1
    assert "comes before the window ends" in capsys.readouterr().err


def test_a_record_with_no_load_step_gives_no_margin(tmp_path):
    record = Record(step=400e-6)
    record.current[:] = 1e-3
    path = record.write(tmp_path / "loop.data")
    assert post.main(["loop", "--record", str(path)]) == 1
