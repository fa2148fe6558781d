# ---------------------------------------------------------------------------
# test_model_bench.py  figures, top level, stop time and window of the model bench
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

import model_bench
from synthetic import Record

CASES = Path(__file__).resolve().parent / "cases" / "model"
AMPLIFIER = ["amplifier_offset_mv", "amplifier_balance_v", "amplifier_gm_us", "amplifier_rout_mohm",
             "r1_kohm", "c2_pf", "c1_pf", "amplifier_current_ua"]


def log(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_of_a_control_section_log():
    values = model_bench.figures(log("amplifier.log"), AMPLIFIER)
    assert values["amplifier_gm_us"] == pytest.approx(23.613979313)
    assert values["r1_kohm"] == pytest.approx(718.01019425)
    assert values["c1_pf"] == pytest.approx(36.949901966)
    assert model_bench.faults(log("amplifier.log")) == []


def test_figures_of_measure_lines():
    values = model_bench.figures(log("driver.log"), model_bench.PARAMETERS["driver"])
    assert values["blanking_ns"] == pytest.approx(63.6273)
    assert values["level_shift_v"] == pytest.approx(0.835517)
    assert values["gate_charge_pc"] == pytest.approx(2.39285)


def test_missing_figure_raises():
    with pytest.raises(model_bench.BenchError, match="no figure switch_ohms"):
        model_bench.figures(log("amplifier.log"), AMPLIFIER + ["switch_ohms"])


def test_failed_measure_raises():
    text = log("driver_failed.log")
    assert any("gate_off" in line for line in model_bench.faults(text))
    with pytest.raises(model_bench.BenchError, match="level_shift_gain = failed"):
        model_bench.figures(text, model_bench.PARAMETERS["driver"])


def test_garbled_number_raises():
    text = log("amplifier.log").replace("c2_pf = 1.1718707945e+00", "c2_pf = 1.17187O7945e+00")
    with pytest.raises(model_bench.BenchError, match="c2_pf .* is not a number"):
        model_bench.figures(text, AMPLIFIER)


def test_complex_print_is_garbled():
    text = log("amplifier.log").replace("c2_pf = 1.1718707945e+00", "c2_pf = 1.1718707945e+00,0.0000000000e+00")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.figures(text, AMPLIFIER)


def test_figure_printed_twice_raises():
    text = log("amplifier.log") + "\nr1_kohm = 5.0e+02\n"
    with pytest.raises(model_bench.BenchError, match="printed 2 times"):
        model_bench.figures(text, AMPLIFIER)


def test_error_lines_are_faults():
    text = "No. of Data Rows : 7\nError: Can't evaluate \"real(x)\"\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(model_bench.faults(text)) == 2


# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------

def test_top_level_is_the_lubro_subcircuit_alone():
    assert model_bench.lubro_top(log("top.spice")) == [
        ".SUBCKT lubro vout vdrv sw vref en vss",
        "xosc    vout vss ibias_osc ramp clk  oscillator",
        "cw_ramp ramp vss 15f",
        ".ends lubro",
    ]


def test_top_level_of_the_cells_has_no_include():
    lines = model_bench.lubro_top(model_bench.TOP_LEVEL.read_text())
    assert lines[0].startswith(".subckt lubro ")
    assert lines[-1] == ".ends lubro"
    assert not any(line.startswith(".include") for line in lines)
    assert sum(line.startswith("x") for line in lines) == 7


def test_unclosed_top_level_raises():
    with pytest.raises(model_bench.BenchError, match="no .ends"):
        model_bench.lubro_top(log("unclosed.spice"))


def test_missing_top_level_raises():
    with pytest.raises(model_bench.BenchError, match="0 definitions"):
        model_bench.lubro_top(log("top.spice").replace(".SUBCKT lubro", ".subckt other"))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [*model_bench.PARAMETERS, "loop"])
def test_every_deck_renders_with_its_places(name):
    places = {"HEADER": "/h.spice", "NETLIST": "/n.spice", "TOP": "/t.spice", "STAGE": "/s.spice",
              "VIN": 0.5, "TSTOP": "1e-4", "TSINK": "2e-4"}
    text = model_bench.render((model_bench.DECKS / f"{name}.sp").read_text(), places)
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert not text.startswith(("*", "."))


def test_every_parameter_has_one_deck():
    measured = [name for names in model_bench.PARAMETERS.values() for name in names]
    assert sorted(measured + ["temperature_c", "vref_v"]) == sorted(model_bench.ORDER)
    assert len(set(measured)) == len(measured)


def test_unfilled_placeholder_raises():
    with pytest.raises(model_bench.BenchError, match="@TSTOP@"):
        model_bench.render((model_bench.DECKS / "loop.sp").read_text(), {"HEADER": "h", "NETLIST": "n"})


# ---------------------------------------------------------------------------
# Stop time and settled window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, stop", [(2.0, 130e-6), (1.6, 155.75e-6)])
def test_stop_time_holds_206_periods_after_release(frequency, stop):
    assert model_bench.stop_time(frequency) == pytest.approx(stop, rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, -1.9, float("nan")])
def test_stop_time_needs_a_clock(frequency):
    with pytest.raises(model_bench.BenchError):
        model_bench.stop_time(frequency)


def test_settled_output_is_the_mean_of_cycles_150_to_200(tmp_path):
    frequency = 1.9e6
    record = Record(frequency=frequency, stop=model_bench.stop_time(1.9), step=1e-3)
    after = record.edges[record.edges > record.release]
    inside = (record.time >= after[149]) & (record.time <= after[199])
    record.vout[:] = 1.75
    record.vout[inside] = 1.83
    path = record.write(tmp_path / "loop.data")
    assert model_bench.settled_voltage(path) == pytest.approx(1.83, abs=1e-4)


def test_settled_output_is_a_mean_not_a_sample(tmp_path):
    record = Record(frequency=2.1e6, stop=model_bench.stop_time(2.1), step=1e-3)
    local = np.mod(record.time - record.offset, record.period) / record.period
    record.vout[:] = 1.78 + 0.02 * local
    path = record.write(tmp_path / "loop.data")
    assert model_bench.settled_voltage(path) == pytest.approx(1.79, abs=2e-4)


def test_record_short_of_cycle_200_raises(tmp_path):
    record = Record(frequency=2.0e6, stop=25e-6 + 180 / 2.0e6, step=1e-3)
    path = record.write(tmp_path / "loop.data")
    with pytest.raises(model_bench.BenchError, match="clock edges follow the release"):
        model_bench.settled_voltage(path)


# ---------------------------------------------------------------------------
# Model and command
# ---------------------------------------------------------------------------

def test_model_figure_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("LUBRO_MODEL_RUN", str(CASES / "fake_model.py"))
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps({"divider_ratio": 0.6}))
    assert model_bench.run_model(parameters, 0.5, tmp_path / "model") == pytest.approx(2.05)


def test_failed_model_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("LUBRO_MODEL_RUN", str(CASES / "fake_model.py"))
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps({"vref_v": 1.2}))
    with pytest.raises(model_bench.BenchError, match="exit code 1"):
        model_bench.run_model(parameters, 0.5, tmp_path / "model")


def test_command_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert model_bench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def in_range_parameters():
    return {name: (low + high) / 2 for name, (low, high) in model_bench.model_run.CHECKED.items()}


@pytest.mark.parametrize("frequency, refused", [(2.0, False), (3.5, True), (1.2, True)])
def test_parameters_outside_the_checked_range_skip_the_loop(tmp_path, monkeypatch, capsys, frequency, refused):
    # The threshold resistor halved doubles the frequency: the bench must print
    # it for the frequency row and then stop before the long transistor loop.
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2", "SIGNOFF_VIN": "0.5"}.items():
        monkeypatch.setenv(name, value)
    parameters = in_range_parameters() | {"frequency_mhz": frequency}
    monkeypatch.setattr(model_bench.Bench, "parameters", lambda self: dict(parameters))
    calls = []
    monkeypatch.setattr(model_bench, "run_model", lambda *args: calls.append("model") or 1.8)
    monkeypatch.setattr(model_bench.Bench, "loop", lambda *args: calls.append("loop") or 1.8)

    assert model_bench.main([]) == 0
    out, err = capsys.readouterr()
    assert f"frequency_mhz = {frequency:g}" in out
    if refused:
        assert calls == []
        assert "settled_error_pct" not in out
        assert "frequency_mhz" in err and "refused" in err and "error" not in err
    else:
        assert calls == ["model", "loop"]
        assert "settled_error_pct = 0" in out


@pytest.mark.parametrize("frequency, decks", [(3.5, ["oscillator"]), (2.0, sorted(model_bench.PARAMETERS))])
def test_a_clock_outside_the_range_stops_after_the_oscillator_deck(tmp_path, monkeypatch, frequency, decks):
    ran = []

    def simulate(self, name, text, names):
        ran.append(name)
        return {key: (frequency if key == "frequency_mhz" else in_range_parameters()[key]) for key in names}

    monkeypatch.setattr(model_bench.Bench, "simulate", simulate)
    monkeypatch.setattr(model_bench.Bench, "deck", lambda self, name, **extra: name)
    values = model_bench.Bench(tmp_path, tmp_path / "h", tmp_path / "n").parameters()
    assert sorted(ran) == decks
    assert ran[0] == "oscillator"
    assert values["frequency_mhz"] == frequency
