# ---------------------------------------------------------------------------
# test_model_run.py  model runs, cycle records and settled figures
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

import run

CASES = Path(__file__).resolve().parent / "cases" / "model_run"


# ---------------------------------------------------------------------------
# Cycle records
# ---------------------------------------------------------------------------

def write_ramp(path):
    """300 cycles of 500 and 520 ns in turn, vout rising 1 mV a cycle."""
    names = ["start_ns", "end_ns", "vout_v", "vout_min_v", "vout_max_v", "vc_v", "fb_v", "vref_v", "duty",
             "idle_ns", "coil_peak_a", "source_w", "load_w"] + run.LOSSES + ["stored_w", "threshold_v"]
    lines, start = [",".join(names)], 0.0
    for k in range(300):
        length = 500.0 if k % 2 == 0 else 520.0
        values = dict.fromkeys(names, 0.0)
        values.update(start_ns=start, end_ns=start + length, vout_v=1 + 0.001 * k,
                      vout_min_v=1 + 0.001 * k - 0.002, vout_max_v=1 + 0.001 * k + 0.002,
                      idle_ns=200 - 0.1 * k, source_w=500e-6, load_w=300e-6, duty=0.4)
        lines.append(",".join(f"{values[name]:.9g}" for name in names))
        start += length
    path.write_text("\n".join(lines) + "\n")
    return path


def test_window_holds_cycles_150_to_200_after_release(tmp_path):
    # The first edge after 25 us ends cycle 49, so edges 150 and 200 end
    # cycles 198 and 248 and the window holds cycles 199 to 248: 25 of each
    # length, mean index (520 * 223 + 500 * 224) / 1020.
    cycles = run.read_cycles(write_ramp(tmp_path / "ramp.csv"))
    result = run.figures(cycles)
    assert result["settled_v"] == pytest.approx(1 + 0.001 * 227960 / 1020, abs=1e-7)
    assert result["efficiency_pct"] == pytest.approx(60.0)
    assert result["idle_ns"] == pytest.approx(200 - 24.8)
    assert result["ripple_pct"] == pytest.approx(100 * (0.049 + 0.004) / 1.8)


def test_window_needs_200_edges_after_release(tmp_path):
    cycles = run.read_cycles(write_ramp(tmp_path / "ramp.csv"))
    with pytest.raises(run.ModelError, match="window needs 200"):
        run.window(cycles, release_us=60.0)


@pytest.mark.parametrize("text, message", [
    ("start_ns,end_ns\n0,500\n500,x\n", "could not convert"),
    ("start_ns,end_ns\n0,500\n500\n", "1 fields"),
    ("start_ns,end_ns\n", "no cycles"),
    ("start_ns,end_ns\n500,1000\n0,500\n", "do not rise"),
    ("start_ns,end_ns\n0,500\n500,nan\n", "not finite"),
])
def test_bad_cycle_records_fail(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(run.ModelError, match=message):
        run.read_cycles(path)


def test_missing_cycle_record_fails(tmp_path):
    with pytest.raises(run.ModelError):
        run.read_cycles(tmp_path / "none.csv")


def test_stop_time_holds_206_periods():
    assert run.stop_time_us(2.0) == pytest.approx(25 + 103 + 2)
    with pytest.raises(run.ModelError):
        run.stop_time_us(0.0)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_parameters_missing_or_garbled_fail(tmp_path):
    parameters = json.loads((CASES / "parameters.json").read_text())
    del parameters["c1_pf"]
    (tmp_path / "short.json").write_text(json.dumps(parameters))
    with pytest.raises(run.ModelError, match="c1_pf"):
        run.load_parameters(tmp_path / "short.json")

    parameters["c1_pf"] = "37p"
    (tmp_path / "text.json").write_text(json.dumps(parameters))
    with pytest.raises(run.ModelError, match="c1_pf"):
        run.load_parameters(tmp_path / "text.json")

    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(run.ModelError):
        run.load_parameters(tmp_path / "broken.json")


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    parameters = run.load_parameters(CASES / "parameters.json")
    records = run.simulate(parameters, tmp_path_factory.mktemp("model"), vin=0.5)
    cycles = run.read_cycles(records)
    return parameters, cycles, run.window(cycles)


def test_clock_period_is_one_over_frequency(settled):
    parameters, cycles, rows = settled
    period = cycles["end_ns"][rows] - cycles["start_ns"][rows]
    assert period == pytest.approx(1e3 / parameters["frequency_mhz"], abs=2e-3)


def test_ramp_top_is_slope_times_ramp_time(settled):
    parameters, cycles, rows = settled
    ramp_ns = 1e3 / parameters["frequency_mhz"] - parameters["clock_pulse_ns"]
    assert cycles["threshold_v"][rows] == pytest.approx(parameters["ramp_slope_v_per_us"] * 1e-3 * ramp_ns, abs=2e-5)


def test_duty_follows_the_leading_edge_equation(settled):
    # The switch turns on t_pwm + t_on after the ramp passes the shifted level
    # and off t_off after the next clock edge. The case has t_on = 5 ns against
    # t_off = 25 ns, so swapped delays move the duty by 0.08.
    parameters, cycles, rows = settled
    slope = parameters["ramp_slope_v_per_us"] * 1e-3
    period = 1e3 / parameters["frequency_mhz"]
    reference = parameters["level_shift_vc_v"]
    level = reference - parameters["level_shift_v"] + parameters["level_shift_gain"] * (cycles["vc_v"][rows] - reference)
    on_ns = (cycles["threshold_v"][rows] - level) / slope - parameters["pwm_delay_ns"] \
        - parameters["gate_on_delay_ns"] + parameters["gate_off_delay_ns"]
    assert cycles["duty"][rows] == pytest.approx(on_ns / period, abs=0.004)


def test_output_settles_at_the_divided_reference(settled):
    # 1.8 V less the offset referred to the output, within the finite-gain error
    parameters, cycles, rows = settled
    expected = (parameters["vref_v"] + 1e-3 * parameters["amplifier_offset_mv"]) / parameters["divider_ratio"]
    assert run.figures(cycles, rows)["settled_v"] == pytest.approx(expected, rel=0.002)


def test_energy_in_the_window_balances(settled):
    # What the harvester gives goes to the load, the listed losses, the stored
    # energy, and the switch node, which backward Euler damps at each edge.
    # That last share must stay small.
    _, cycles, rows = settled
    result = run.figures(cycles, rows)
    assert 0 < result["node_uw"] < 0.04 * result["source_uw"]
    assert result["stored_uw"] > 0


def test_run_without_a_parameter_fails(tmp_path):
    parameters = run.load_parameters(CASES / "parameters.json")
    del parameters["r1_kohm"]
    with pytest.raises(KeyError):
        run.simulate(parameters, tmp_path, vin=0.5)


# ---------------------------------------------------------------------------
# Checked range
# ---------------------------------------------------------------------------

def test_every_parameter_has_a_checked_range():
    assert sorted(run.CHECKED) == sorted(run.PARAMETERS)
    assert all(low < high for low, high in run.CHECKED.values())


def centre():
    return {name: (low + high) / 2 for name, (low, high) in run.CHECKED.items()}


def test_centre_of_the_range_passes():
    run.check_range(centre(), vin=0.5, rload=10e3, sink_ua=0.0)


@pytest.mark.parametrize("change, conditions, name", [
    ({"frequency_mhz": 3.5}, {}, "frequency_mhz"),
    ({"frequency_mhz": 1.2}, {}, "frequency_mhz"),
    ({}, {"vin": 2.5}, "vin"),
    ({}, {"vin": 0.2}, "vin"),
    ({"divider_ratio": 0.5}, {}, "divider_ratio"),
])
def test_values_outside_the_checked_range_are_refused(change, conditions, name):
    with pytest.raises(run.ModelError, match=name):
        run.check_range(centre() | change, **({"vin": 0.5} | conditions))


def test_a_flag_is_not_a_number(tmp_path):
    parameters = json.loads((CASES / "parameters.json").read_text())
    parameters["frequency_mhz"] = True
    (tmp_path / "flag.json").write_text(json.dumps(parameters))
    with pytest.raises(run.ModelError, match="frequency_mhz"):
        run.load_parameters(tmp_path / "flag.json")


def test_runner_refuses_an_input_outside_the_range(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(centre()))
    assert run.main(["--parameters", str(path), "--vin", "2.5", "--out", str(tmp_path / "out")]) == 1
    assert "vin = 2.5" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_drift_across_the_window(tmp_path):
    # vout rises 1 mV a cycle, so the last ten means lie 40 mV above the first ten
    cycles = run.read_cycles(write_ramp(tmp_path / "ramp.csv"))
    assert run.figures(cycles)["drift_pct"] == pytest.approx(100 * 0.040 / 1.8, abs=1e-3)


def test_runner_refuses_a_rail_that_has_not_settled(tmp_path, monkeypatch, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(centre()))
    monkeypatch.setattr(run, "simulate", lambda *args, **kwargs: write_ramp(tmp_path / "ramp.csv"))
    assert run.main(["--parameters", str(path), "--vin", "0.5", "--out", str(tmp_path / "out")]) == 1
    assert "not settled" in capsys.readouterr().err
