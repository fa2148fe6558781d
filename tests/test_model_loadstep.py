# ---------------------------------------------------------------------------
# test_model_loadstep.py  parameter decks, agreement and runs of the load-step bench
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

import loadstep_bench as bench
from synthetic import Record

CASES = Path(__file__).resolve().parent / "cases" / "model"
FAKE = Path(__file__).resolve().parent / "cases" / "loadstep"
AMPLIFIER = ["amplifier_offset_mv", "amplifier_balance_v", "amplifier_gm_us", "amplifier_rout_mohm",
             "r1_kohm", "c2_pf", "c1_pf", "amplifier_current_ua"]


def log(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_of_a_control_section_log():
    values = bench.figures(log("amplifier.log"), AMPLIFIER)
    assert values["amplifier_gm_us"] == pytest.approx(23.613979313)
    assert values["r1_kohm"] == pytest.approx(718.01019425)
    assert values["c1_pf"] == pytest.approx(36.949901966)
    assert bench.faults(log("amplifier.log")) == []


def test_figures_of_measure_lines():
    values = bench.figures(log("driver.log"), bench.PARAMETERS["driver"])
    assert values["blanking_ns"] == pytest.approx(63.6273)
    assert values["level_shift_v"] == pytest.approx(0.835517)
    assert values["gate_charge_pc"] == pytest.approx(2.39285)


def test_missing_figure_raises():
    with pytest.raises(bench.BenchError, match="no figure switch_ohms"):
        bench.figures(log("amplifier.log"), AMPLIFIER + ["switch_ohms"])


def test_failed_measure_raises():
    text = log("driver_failed.log")
    assert any("gate_off" in line for line in bench.faults(text))
    with pytest.raises(bench.BenchError, match="level_shift_gain = failed"):
        bench.figures(text, bench.PARAMETERS["driver"])


def test_garbled_number_raises():
    text = log("amplifier.log").replace("c2_pf = 1.1718707945e+00", "c2_pf = 1.17187O7945e+00")
    with pytest.raises(bench.BenchError, match="c2_pf .* is not a number"):
        bench.figures(text, AMPLIFIER)


def test_complex_print_is_garbled():
    text = log("amplifier.log").replace("c2_pf = 1.1718707945e+00", "c2_pf = 1.1718707945e+00,0.0000000000e+00")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures(text, AMPLIFIER)


def test_figure_printed_twice_raises():
    text = log("amplifier.log") + "\nr1_kohm = 5.0e+02\n"
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.figures(text, AMPLIFIER)


def test_error_lines_are_faults():
    text = "No. of Data Rows : 7\nError: Can't evaluate \"real(x)\"\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(bench.faults(text)) == 2


# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------

def test_top_level_is_the_lubro_subcircuit_alone():
    assert bench.lubro_top(log("top.spice")) == [
        ".SUBCKT lubro vout vdrv sw vref en vss",
        "xosc    vout vss ibias_osc ramp clk  oscillator",
        "cw_ramp ramp vss 15f",
        ".ends lubro",
    ]


def test_top_level_of_the_cells_has_no_include():
    lines = bench.lubro_top(bench.TOP_LEVEL.read_text())
    assert lines[0].startswith(".subckt lubro ")
    assert lines[-1] == ".ends lubro"
    assert not any(line.startswith(".include") for line in lines)
    assert sum(line.startswith("x") for line in lines) == 7


def test_unclosed_top_level_raises():
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.lubro_top(log("unclosed.spice"))


def test_missing_top_level_raises():
    with pytest.raises(bench.BenchError, match="0 definitions"):
        bench.lubro_top(log("top.spice").replace(".SUBCKT lubro", ".subckt other"))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

PLACES = {"HEADER": "/h.spice", "NETLIST": "/n.spice", "TOP": "/t.spice", "STAGE": "/s.spice", "VIN": 0.5}


@pytest.mark.parametrize("name", bench.PARAMETERS)
def test_every_parameter_deck_renders_with_its_places(name):
    text = bench.render((bench.DECKS / f"{name}.sp").read_text(), PLACES)
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert not text.startswith(("*", "."))


def test_load_step_deck_takes_the_sequence_of_the_bench():
    text = bench.render(bench.LOADSTEP_DECK.read_text(), PLACES | bench.sequence())
    assert not text.startswith(("*", "."))
    assert "tsink=1.000000e-04 trelease=2.500000e-05" in text
    assert "tran 5n 1.850000e-04 uic" in text
    assert "wrdata loadstep.data" in text


def test_every_parameter_has_one_deck():
    measured = [name for names in bench.PARAMETERS.values() for name in names]
    assert sorted(measured + ["temperature_c", "vref_v"]) == sorted(bench.ORDER)
    assert len(set(measured)) == len(measured)


def test_unfilled_placeholder_raises():
    with pytest.raises(bench.BenchError, match="@TSTEP@"):
        bench.render(bench.LOADSTEP_DECK.read_text(), {"HEADER": "h", "NETLIST": "n", "TOP": "t", "STAGE": "s",
                                                        "VIN": 0.5})


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def model_columns(period=0.5e-6, stop=bench.STOP, level=1.8, offset=0.1e-6):
    """Cycle record of a model run at one level, cycles of the given period."""
    edges = np.arange(offset, stop, period)
    starts, ends = np.concatenate(([0.0], edges[:-1])), edges
    means = np.full(len(starts), level)
    return {"start_ns": 1e9 * starts, "end_ns": 1e9 * ends, "vout_v": means, "vout_min_v": means - 0.001}


def write_columns(columns, path):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(",".join(names) + "\n" + "".join(",".join(f"{value:.9g}" for value in row) + "\n"
                                                     for row in rows))
    return path


def transistor_run(tmp_path, record=None):
    record = record or Record(stop=bench.STOP, step=bench.STEP)
    return bench.post.Run(record.write(tmp_path / "loadstep.data"))


def test_window_holds_the_40_whole_cycles_before_the_step(tmp_path):
    record = Record(stop=bench.STOP, step=bench.STEP)
    before = record.edges[record.edges <= bench.STEP]
    record.vout[:] = 1.75
    record.vout[(record.time >= before[-41]) & (record.time < before[-1])] = 1.83
    run = transistor_run(tmp_path, record)
    found = bench.agreement(run, model_columns(level=1.83), run.step_time())
    assert found["window_v"] == pytest.approx(1.83, abs=2e-4)
    assert found["model_error_pct"] == pytest.approx(0.0, abs=0.02)


def test_window_leaves_out_the_41st_cycle_and_the_one_across_the_step(tmp_path):
    record = Record(stop=bench.STOP, step=bench.STEP)
    before = record.edges[record.edges <= bench.STEP]
    record.vout[:] = 1.8
    record.vout[(record.time >= before[-42]) & (record.time < before[-41])] = 1.0
    record.vout[record.time >= before[-1]] = 1.0
    run = transistor_run(tmp_path, record)
    assert bench.agreement(run, model_columns(), run.step_time())["window_v"] == pytest.approx(1.8, abs=2e-4)


def test_model_window_is_its_own_40_cycles_weighted_by_length():
    columns = model_columns(period=0.4e-6)
    ends = columns["end_ns"]
    whole = np.nonzero(ends <= 1e9 * bench.STEP)[0]
    columns["vout_v"][whole[-40:]] = 1.81
    columns["vout_v"][whole[-41]] = 1.5
    columns["vout_v"][whole[-1] + 1] = 1.5
    found = bench.model_figures(columns)
    assert found["window_v"] == pytest.approx(1.81, abs=1e-9)
    assert found["settled_v"] == pytest.approx(1.81, abs=1e-9)


def test_weighted_mean_of_unequal_cycles():
    assert bench.weighted_mean([0, 1, 4], [1, 4, 5], [1.0, 2.0, 4.0], 0, 5) == pytest.approx((1 + 6 + 4) / 5)


@pytest.mark.parametrize("model, transistors, expected", [(1.81, 1.80, 100 * (1.81 / 1.80 - 1)),
                                                          (1.80, 1.81, 100 * (1.80 / 1.81 - 1))])
def test_model_error_sign_follows_the_model(tmp_path, model, transistors, expected):
    record = Record(stop=bench.STOP, step=bench.STEP)
    record.vout[:] = transistors
    run = transistor_run(tmp_path, record)
    found = bench.agreement(run, model_columns(level=model), run.step_time())
    assert found["model_error_pct"] == pytest.approx(expected, abs=0.01)
    assert np.sign(found["model_error_pct"]) == np.sign(model - transistors)


def test_window_needs_40_cycles_before_the_step():
    columns = model_columns(stop=bench.STOP)
    with pytest.raises(bench.BenchError, match="window needs 40"):
        bench.model_figures(columns, step=15e-6)


@pytest.mark.parametrize("model, transistors, expected", [(0.6, 0.5, 20.0), (0.5, 0.6, -100 / 6)])
def test_droop_ratio_in_both_orders(model, transistors, expected):
    assert bench.relative_pct(model, transistors, "droop") == pytest.approx(expected, rel=1e-9)


def test_droop_ratio_needs_a_transistor_droop():
    with pytest.raises(bench.BenchError, match="no ratio"):
        bench.relative_pct(0.5, 0.0, "droop")


def test_model_droop_is_its_lowest_point_after_the_step():
    columns = model_columns()
    starts = columns["start_ns"]
    before = np.nonzero(starts < 1e9 * bench.STEP)[0][-3]
    after = np.nonzero(starts >= 1e9 * bench.STEP)[0][10]
    columns["vout_min_v"][before] = 1.7
    columns["vout_min_v"][after] = 1.791
    assert bench.model_figures(columns)["droop_pct"] == pytest.approx(0.5, abs=1e-9)


def step_cycles(step, shifts):
    """Cycles of 0.5 us from the step on, at 1.8 V plus the given shifts by cycle."""
    starts = step + 0.5e-6 * np.arange(-10, 140)
    means = np.full(len(starts), 1.8)
    for index, shift in shifts.items():
        means[10 + index] += shift
    return starts, starts + 0.5e-6, means


@pytest.mark.parametrize("first, second", [(0.002, -0.0036), (-0.0036, 0.002)])
def test_step_difference_is_the_largest_in_either_direction(first, second):
    transistors = step_cycles(bench.STEP, {})
    model = step_cycles(bench.STEP, {5: first, 40: second})
    assert bench.step_difference_pct(transistors, model, bench.STEP) == pytest.approx(0.2, rel=1e-6)


def test_step_difference_ends_60_us_after_the_step():
    transistors = step_cycles(bench.STEP, {})
    model = step_cycles(bench.STEP, {125: 0.01})
    assert bench.step_difference_pct(transistors, model, bench.STEP) == pytest.approx(0.0, abs=1e-9)
    model = step_cycles(bench.STEP, {115: 0.0018})
    assert bench.step_difference_pct(transistors, model, bench.STEP) == pytest.approx(0.1, rel=1e-6)


def test_step_difference_is_taken_at_the_same_times():
    # a model clock 4% slower, on a ramp, gives the ramp's value at each mid time
    starts = bench.STEP + 0.5e-6 * np.arange(-10, 140)
    transistors = (starts, starts + 0.5e-6, 1.8 + 100 * (starts + 0.25e-6 - bench.STEP) * 1e-3)
    slow = bench.STEP + 0.52e-6 * np.arange(-10, 140)
    model = (slow, slow + 0.52e-6, 1.8 + 100 * (slow + 0.26e-6 - bench.STEP) * 1e-3)
    assert bench.step_difference_pct(transistors, model, bench.STEP) == pytest.approx(0.0, abs=1e-9)


def test_step_difference_needs_the_model_to_cover_the_span():
    transistors = step_cycles(bench.STEP, {})
    starts, ends, means = step_cycles(bench.STEP, {})
    with pytest.raises(bench.BenchError, match="do not reach"):
        bench.step_difference_pct(transistors, (starts[:60], ends[:60], means[:60]), bench.STEP)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_number.data", "missing_column.data", "short_record.data", "not_there.data"])
def test_bad_transistor_records_fail(case):
    with pytest.raises(bench.BenchError, match="loadstep:"):
        bench.transistor_figures(CASES.parent / case)


def test_transistor_figures_are_the_load_step_figures(tmp_path):
    record = Record(stop=bench.STOP, step=bench.STEP)
    later = record.time - record.step
    record.vout[(later > 0) & (later <= 5e-6)] = 1.782
    _, found = bench.transistor_figures(record.write(tmp_path / "loadstep.data"))
    assert found["droop_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["settled_v"] == pytest.approx(1.8, abs=1e-6)
    assert {"recovery_us", "ripple_pct", "late_error_pct", "ripple_start_us", "idle_ns"} <= set(found)


def test_model_record_missing_or_garbled_fails(tmp_path, monkeypatch):
    def simulate(*args, **options):
        path = tmp_path / "cycles.csv"
        path.write_text("start_ns,end_ns,vout_v,vout_min_v\n0,500,1.8,1.79\n500,1000,1.8x,1.79\n")
        return path

    monkeypatch.setattr(bench.model_run, "simulate", simulate)
    with pytest.raises(bench.BenchError, match="model:"):
        bench.run_model({}, 0.5, tmp_path)
    monkeypatch.setattr(bench.model_run, "simulate", lambda *args, **options: tmp_path / "none.csv")
    with pytest.raises(bench.BenchError, match="model:"):
        bench.run_model({}, 0.5, tmp_path)


def test_model_takes_the_sequence_of_the_bench(tmp_path, monkeypatch):
    taken = {}

    def simulate(parameters, out, vin, **options):
        taken.update(options, vin=vin)
        return write_columns(model_columns(), tmp_path / "cycles.csv")

    monkeypatch.setattr(bench.model_run, "simulate", simulate)
    bench.run_model({}, 0.5, tmp_path)
    assert taken == {"vin": 0.5, "rload": 10e3, "sink_ua": pytest.approx(180), "sink_us": pytest.approx(100),
                     "stop_us": pytest.approx(185), "release_us": pytest.approx(25)}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def in_range_parameters():
    return {name: (low + high) / 2 for name, (low, high) in bench.model_run.CHECKED.items()}


def answers(tmp_path, frequency=2.0, changes=None, loadstep=None):
    """Answers of the stand-in ngspice for every deck of one bench run."""
    values = in_range_parameters() | {"frequency_mhz": frequency} | (changes or {})
    table = {name: {"lines": [f"{key} = {values[key]:.9g}" for key in keys]}
             for name, keys in bench.PARAMETERS.items()}
    if loadstep is None:
        record = Record(stop=bench.STOP, step=bench.STEP)
        later = record.time - record.step
        record.vout[(later > 0) & (later <= 5e-6)] = 1.791
        loadstep = {"record": str(record.write(tmp_path / "transistors.data"))}
    table["loadstep"] = loadstep
    path = tmp_path / "answers.json"
    path.write_text(json.dumps(table))
    return path


@pytest.fixture
def command(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2", "SIGNOFF_VIN": "0.5"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PATH", f"{FAKE}:{bench.os.environ['PATH']}")
    calls = []

    def run_model(parameters, vin, out):
        calls.append(parameters)
        columns = model_columns(level=1.8)
        later = columns["start_ns"] >= 1e9 * bench.STEP
        columns["vout_min_v"][np.nonzero(later)[0][8]] = 1.7928
        return columns

    monkeypatch.setattr(bench, "run_model", run_model)
    return calls


def printed(out):
    return dict((line.split(" = ")[0], float(line.split(" = ")[1])) for line in out.splitlines() if " = " in line)


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setenv("FAKE_NGSPICE_ANSWERS", str(answers(tmp_path)))
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    assert out.splitlines()[0] == "model_frequency_mhz = 2"
    found = printed(out)
    assert found["droop_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["model_droop_pct"] == pytest.approx(0.4, abs=1e-6)
    assert found["model_droop_error_pct"] == pytest.approx(-20, abs=0.5)
    assert found["model_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["model_step_error_pct"] == pytest.approx(100 * 0.009 / 1.8, abs=0.01)
    assert found["model_pwm_delay_ns"] == pytest.approx(14.0)
    assert not any(name in found for name in bench.ORDER)
    assert len(command) == 1 and command[0]["vref_v"] == 1.2
    assert "error" not in err
    assert "cpu: loadstep" in err and "cpu: oscillator" in err


@pytest.mark.parametrize("frequency", [3.5, 1.2])
def test_a_clock_outside_the_range_stops_after_the_oscillator(tmp_path, monkeypatch, capsys, command, frequency):
    # The threshold resistor halved doubles the frequency: the bench must print
    # it for the frequency row and stop in seconds, with nothing read as a failure.
    monkeypatch.setenv("FAKE_NGSPICE_ANSWERS", str(answers(tmp_path, frequency)))
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    assert out.strip() == f"model_frequency_mhz = {frequency:g}"
    assert "not run" in err and "error" not in err.lower()
    assert sorted(path.name for path in (tmp_path / "run").glob("*.sp")) == ["oscillator.sp"]
    assert command == []


def test_another_parameter_outside_the_range_leaves_out_the_model(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setenv("FAKE_NGSPICE_ANSWERS", str(answers(tmp_path, changes={"switch_ohms": 9.0})))
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    found = printed(out)
    assert "droop_pct" in found and "ripple_pct" in found and "model_switch_ohms" in found
    assert not any(name in found for name in ["model_error_pct", "model_droop_pct", "model_step_error_pct"])
    assert "switch_ohms" in err and "error" not in err.lower()
    assert command == []


def test_timestep_too_small_fails_the_bench(tmp_path, monkeypatch, capsys, command):
    # A stopped transient writes a partial record, which must give no figure.
    stopped = {"lines": ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-04, timestep = 1.25e-19: trouble"],
               "record": str(Record(stop=bench.STOP, step=bench.STEP).write(tmp_path / "partial.data"))}
    monkeypatch.setenv("FAKE_NGSPICE_ANSWERS", str(answers(tmp_path, loadstep=stopped)))
    assert bench.main([]) == 1
    out, err = capsys.readouterr()
    assert "Timestep too small" in err
    assert "droop_pct" not in out and "model_error_pct" not in out


def test_a_failed_parameter_deck_fails_the_bench(tmp_path, monkeypatch, capsys, command):
    path = answers(tmp_path)
    table = json.loads(path.read_text())
    table["driver"]["exit"] = 1
    path.write_text(json.dumps(table))
    monkeypatch.setenv("FAKE_NGSPICE_ANSWERS", str(path))
    assert bench.main([]) == 1
    assert "driver: exit code 1" in capsys.readouterr().err
    assert command == []


def test_command_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
