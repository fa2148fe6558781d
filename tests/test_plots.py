# ---------------------------------------------------------------------------
# test_plots.py  readers of the datasheet curves and the temperature record
# ---------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
import temperature_record  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


# ---------------------------------------------------------------------------
# CSV records
# ---------------------------------------------------------------------------

def test_record_keeps_comments_and_quoted_notes():
    table = plots.read_table(CASES / "sweep_tt.csv", ["vin_v", "note"])
    assert len(table.comments) == 6
    assert table.comments[2] == "corner: tt"
    assert table.header[:3] == ["vin_v", "rload_ohms", "load_ma"]
    assert list(table.numbers("vin_v")) == [0.65, 0.65, 0.35, 0.35]
    assert table.texts("note")[3] == "run failed: vvp stopped, see r8200.log"
    assert table.lines == [8, 9, 10, 11]


def test_sweep_takes_the_10_kohm_rows_in_input_order():
    sweep = plots.read_sweep(CASES / "sweep_tt.csv", "tt")
    assert list(sweep["vin"]) == [0.35, 0.65]
    assert list(sweep["error_pct"]) == [-0.2, 0.2]
    assert list(sweep["efficiency_pct"]) == [60.5, 63.5]


def test_sweep_of_another_corner_fails():
    with pytest.raises(plots.InputError, match="of corner tt, not fast_hot"):
        plots.read_sweep(CASES / "sweep_tt.csv", "fast_hot")


@pytest.mark.parametrize("case, message", [
    ("missing_column.csv", "no column efficiency_pct in the header"),
    ("garbled_number.csv", r"garbled_number.csv:4: error_pct is not a number: '0.2x'"),
    ("short_row.csv", r"short_row.csv:4: 4 fields where the header has 5"),
    ("not_there.csv", "no such record"),
])
def test_bad_records_fail_with_a_reason(case, message):
    with pytest.raises(plots.InputError, match=message):
        plots.read_sweep(CASES / case, "tt")


def test_empty_field_fails_unless_allowed():
    table = plots.read_table(CASES / "sweep_tt.csv", ["error_pct"])
    with pytest.raises(plots.InputError, match="sweep_tt.csv:11: error_pct is not a number"):
        table.numbers("error_pct")
    assert math.isnan(table.numbers("error_pct", empty=True)[3])


def test_comment_after_header_fails(tmp_path):
    path = tmp_path / "late.csv"
    path.write_text("vin_v,error_pct\n0.35,0.1\n# late\n")
    with pytest.raises(plots.InputError, match="late.csv:3: a '#' line after the header"):
        plots.read_table(path, ["vin_v"])


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "bare.csv"
    path.write_text("# corner: tt\nvin_v,error_pct\n")
    with pytest.raises(plots.InputError, match="no rows"):
        plots.read_table(path, ["vin_v"])


# ---------------------------------------------------------------------------
# Highest load, loop gain and frequency
# ---------------------------------------------------------------------------

def test_highest_load_by_corner_in_input_order():
    loads = plots.read_highest_load(CASES / "highest_load.csv")
    assert list(loads) == ["tt", "slow_cold"]
    assert list(loads["tt"]["vin"]) == [0.35, 0.65]
    assert list(loads["tt"]["load_ma"]) == [0.7151, 5.075]
    assert math.isnan(loads["slow_cold"]["load_ma"][0])
    assert loads["slow_cold"]["load_ma"][1] == 17.2
    assert math.isnan(loads["slow_cold"]["failing_ohms"][1])


def test_highest_load_takes_the_discontinuous_column_where_given(tmp_path):
    path = tmp_path / "highest.csv"
    path.write_text("corner,vin_v,highest_load_ohms,highest_load_ma,first_failing_ohms,highest_discontinuous_ma\n"
                    "tt,0.65,330,5.31,321.1,1.198\ntt,0.35,2898,0.598,2828.6,0.3824\n")
    loads = plots.read_highest_load(path)
    assert list(loads["tt"]["discontinuous_ma"]) == [0.3824, 1.198]
    assert "discontinuous_ma" not in plots.read_highest_load(CASES / "highest_load.csv")["tt"]


def test_highest_load_with_neither_bound_fails(tmp_path):
    path = tmp_path / "highest.csv"
    path.write_text("corner,vin_v,highest_load_ohms,highest_load_ma,first_failing_ohms\ntt,0.5,,,\n")
    with pytest.raises(plots.InputError, match="neither a holding nor a failing load"):
        plots.read_highest_load(path)


def test_model_loop_gain_splits_off_the_last_run():
    gain = plots.read_loop_gain(CASES / "loop_gain_model.csv", runs=True)
    assert gain["crossover_hz"] == pytest.approx(27.5e3)
    assert gain["margin_deg"] == pytest.approx(61.25)
    assert list(gain["last_run"]) == [False, False, True, True]
    assert list(gain["gain_db"]) == [-4.5, 9.2, 9.0, 2.2]
    assert list(gain["phase_deg"]) == [-115, -120, -121, -114]


def test_transistor_loop_gain_reads_its_window_line():
    gain = plots.read_loop_gain(CASES / "loop_gain_transistors.csv", runs=False)
    assert gain["crossover_hz"] == pytest.approx(25.22e3)
    assert gain["margin_deg"] == pytest.approx(65.81)
    assert list(gain["tone_hz"]) == [10e3, 20e3]
    assert not gain["last_run"].any()


def test_loop_gain_without_crossover_fails():
    with pytest.raises(plots.InputError, match="no '#' line gives the crossover"):
        plots.read_loop_gain(CASES / "loop_gain_no_crossover.csv", runs=False)


def test_frequency_by_process_in_temperature_order():
    processes, comments = plots.read_frequency_temperature(CASES / "frequency_temperature.csv")
    assert list(processes) == ["tt", "ss"]
    assert list(processes["tt"]["temp_c"]) == [-40, 105]
    assert list(processes["tt"]["frequency_mhz"]) == [1.92737, 1.90308]
    assert list(processes["ss"]["frequency_mhz"]) == [1.61021]
    assert comments[1].startswith("command: signoff sim")


# ---------------------------------------------------------------------------
# Transistor loop points
# ---------------------------------------------------------------------------

def loop_log(tmp_path, folder):
    path = tmp_path / folder / "post.log"
    path.parent.mkdir()
    shutil.copy(CASES / "post.log", path)
    return path


def test_loop_points_from_folders_and_a_record(tmp_path):
    logs = [loop_log(tmp_path, "tt_vin_0.65"), loop_log(tmp_path, "tt_vin_0.35")]
    points = plots.read_loop_points(logs, CASES / "loop_045.csv")
    assert [(corner, vin) for corner, vin, _ in points] == [("tt", 0.35), ("tt", 0.45), ("tt", 0.65)]
    assert points[0][2]["efficiency_pct"] == pytest.approx(60.4908)
    assert points[1][2]["vout_error_pct"] == pytest.approx(-0.00604126)
    assert points[1][2]["efficiency_pct"] == pytest.approx(61.5972)


def test_loop_point_of_an_unnamed_folder_fails(tmp_path):
    with pytest.raises(plots.InputError, match="does not give a corner and input"):
        plots.read_loop_points([loop_log(tmp_path, "loop")])


def test_loop_point_without_efficiency_fails(tmp_path):
    path = loop_log(tmp_path, "slow_cold_vin_0.35")
    path.write_text("vout_error_pct = 0.01\n")
    with pytest.raises(plots.InputError, match="no figure efficiency_pct"):
        plots.read_loop_points([path])


def test_loop_point_twice_fails(tmp_path):
    path = loop_log(tmp_path, "tt_vin_0.45")
    with pytest.raises(plots.InputError, match="appears twice"):
        plots.read_loop_points([path], CASES / "loop_045.csv")


# ---------------------------------------------------------------------------
# Oscillator runs of the temperature record
# ---------------------------------------------------------------------------

def oscillator_run(tmp_path, corner="slow_cold"):
    folder = tmp_path / "spec" / "oscillator" / f"{corner}_vdd_1.8"
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice", "run.log"):
        shutil.copy(CASES / name, folder / name)
    return folder


def test_oscillator_run_gives_its_corner_and_frequency(tmp_path):
    row = temperature_record.read_run(oscillator_run(tmp_path))
    assert row == {"process": "ss", "temp_c": -40.0, "vdd_v": 1.8, "frequency_mhz": 1.6102120569}


@pytest.mark.parametrize("name, old, new, message", [
    ("cells.spice", "* oscillator, extracted by Magic", "* oscillator, schematic", "oscillator not extracted"),
    ("run.log", "frequency_mhz = 1.6102120569e+00", "frequency_mhz = nan", "not a number"),
    ("run.log", "frequency_mhz = 1.6102120569e+00", "", "0 frequency_mhz lines"),
    ("run.sp", ".temp -40", ".temp 27", "do not give the title's -40 C"),
    ("run.sp", ".param vdd=1.8\n.param vref", ".param vdd=1.6\n.param vref", "do not all give the title's 1.8 V"),
    ("run.sp", "* run at ss, 1.8 V", "* ss run", "not a title line"),
])
def test_garbled_oscillator_run_fails(tmp_path, name, old, new, message):
    folder = oscillator_run(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(temperature_record.RunError, match=message):
        temperature_record.read_run(folder)


def test_missing_corner_fails(tmp_path):
    oscillator_run(tmp_path)
    with pytest.raises(temperature_record.RunError, match="no run of corner tt_m40"):
        temperature_record.read_runs(tmp_path, corners=["slow_cold", "tt_m40"])


def test_record_sorts_by_process_then_temperature(tmp_path):
    rows = [{"corner": corner, "process": process, "temp_c": temp, "vdd_v": 1.8, "frequency_mhz": frequency}
            for corner, process, temp, frequency in [("ff_27", "ff", 27.0, 2.34), ("tt_105", "tt", 105.0, 1.90),
                                                     ("tt_m40", "tt", -40.0, 1.93), ("ss_27", "ss", 27.0, 1.61)]]
    path = temperature_record.write_record(tmp_path / "record.csv", rows, "generator line", "command line")
    processes, comments = plots.read_frequency_temperature(path)
    assert comments[1:3] == ["generator: generator line", "command: command line"]
    assert list(processes) == ["tt", "ss", "ff"]
    assert np.array_equal(processes["tt"]["temp_c"], [-40, 105])
    assert np.array_equal(processes["tt"]["frequency_mhz"], [1.93, 1.90])


# ---------------------------------------------------------------------------
# Settling time of the captions
# ---------------------------------------------------------------------------

MIDDLE_US = np.array([10.0, 20.0, 30.0, 40.0, 50.0])


def test_settling_counts_from_release_past_the_last_stray_cycle():
    means = np.array([1.70, 1.75, 1.79, 1.80, 1.80])
    assert plots.settle_us(MIDDLE_US, means, 15.0, 1.0) == pytest.approx(15.0)
    assert plots.settle_us(MIDDLE_US, means, 15.0, 3.0) == pytest.approx(0.0)


def test_settling_sees_a_cycle_above_the_band():
    means = np.array([1.80, 1.80, 1.80, 1.83, 1.80])
    assert plots.settle_us(MIDDLE_US, means, 15.0, 1.0) == pytest.approx(35.0)


def test_settling_is_nan_when_the_last_cycle_is_outside():
    means = np.array([1.80, 1.80, 1.80, 1.80, 1.77])
    assert math.isnan(plots.settle_us(MIDDLE_US, means, 15.0, 1.0))


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def test_figure_is_drawn_at_its_size(tmp_path, capsys):
    assert plots.main(["frequency_temperature", "--frequency-temperature", str(CASES / "frequency_temperature.csv"),
                       "--out", str(tmp_path)]) == 0
    image = plots.plt.imread(tmp_path / "frequency_temperature.png")
    assert image.shape[:2] == (396, 715)
    assert "Generated by doc/plots.py from" in capsys.readouterr().out


def test_bad_input_draws_nothing(tmp_path, capsys):
    assert plots.main(["loop_gain", "--loop-gain-model", str(CASES / "loop_gain_model.csv"),
                       "--loop-gain-transistors", str(CASES / "loop_gain_no_crossover.csv"),
                       "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "loop_gain.png").exists()
    error = capsys.readouterr().err
    assert "no '#' line gives the crossover" in error
    assert "not drawn: loop_gain" in error


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def test_one_figure_that_cannot_be_drawn_writes_none(tmp_path):
    out = tmp_path / "figures"
    status = plots.main(["highest_load", "frequency_temperature", "--out", str(out),
                         "--highest-load", str(CASES / "highest_load.csv"),
                         "--frequency-temperature", str(tmp_path / "not_there.csv")])
    assert status == 1
    assert not out.exists() or list(out.iterdir()) == []


def test_figures_that_can_be_drawn_are_written(tmp_path):
    out = tmp_path / "figures"
    assert plots.main(["highest_load", "--out", str(out), "--highest-load", str(CASES / "highest_load.csv")]) == 0
    assert [path.name for path in out.iterdir()] == ["highest_load.png"]


def test_loop_points_are_required(tmp_path):
    status = plots.main(["efficiency_input", "--out", str(tmp_path / "figures"),
                         "--sweep", str(CASES / "sweep_{corner}.csv"), "--corners", "tt",
                         "--loop-figures", str(tmp_path / "none" / "*" / "post.log"),
                         "--loop-045", str(tmp_path / "none.csv")])
    assert status == 1
    assert not (tmp_path / "figures").exists()
