# ---------------------------------------------------------------------------
# test_model_compare.py  agreement table and the record of one input
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import compare
import loadstep_bench
from synthetic import Record


def run_folder(tmp_path, model_level=1.8, model=True):
    """A load-step run folder with a transistor record and, if asked, a model record."""
    record = Record(stop=loadstep_bench.STOP, step=loadstep_bench.STEP)
    later = record.time - record.step
    record.vout[(later > 0) & (later <= 5e-6)] = 1.782
    record.write(tmp_path / "loadstep.data")
    if model:
        edges = np.arange(0.1e-6, loadstep_bench.STOP, 0.5e-6)
        starts = np.concatenate(([0.0], edges[:-1]))
        low = np.where(starts >= loadstep_bench.STEP, 1.7856, model_level - 0.001)
        rows = [f"{1e9 * a:.4f},{1e9 * b:.4f},{model_level:.7f},{c:.7f}" for a, b, c in zip(starts, edges, low)]
        (tmp_path / "model").mkdir()
        (tmp_path / "model" / "cycles.csv").write_text("start_ns,end_ns,vout_v,vout_min_v\n" + "\n".join(rows) + "\n")
    return tmp_path


def test_figures_of_a_known_run(tmp_path):
    found = compare.corner_figures(run_folder(tmp_path, model_level=1.809))
    assert found["window_v"] == pytest.approx(1.8, abs=1e-4)
    assert found["model_window_v"] == pytest.approx(1.809, abs=1e-6)
    assert found["model_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["droop_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["model_droop_pct"] == pytest.approx(100 * (1.809 - 1.7856) / 1.8, abs=1e-3)
    assert found["model_droop_error_pct"] == pytest.approx(30, abs=1.5)


def test_run_without_a_model_record_fails(tmp_path):
    with pytest.raises(loadstep_bench.BenchError, match="model:"):
        compare.corner_figures(run_folder(tmp_path, model=False))


def test_missing_corner_writes_no_record(tmp_path, capsys):
    (tmp_path / "tt_vin_0.5").mkdir()
    run_folder(tmp_path / "tt_vin_0.5")
    record = tmp_path / "agreement.csv"
    assert compare.main(["--runs", str(tmp_path), "--record", str(record)]) == 1
    assert "slow_cold" in capsys.readouterr().err
    assert not record.exists()


# ---------------------------------------------------------------------------
# Transistor record of one input
# ---------------------------------------------------------------------------

import check_input  # noqa: E402

RECORD = """# generated
# corner: tt
figure,value
vout_error_pct,-0.006
efficiency_pct,61.6
vc_window_v,1.11
idle_ns,241.7
"""


def test_transistor_record_is_read(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(RECORD)
    figures = check_input.read_figures(path)
    assert figures["efficiency_pct"] == 61.6
    assert figures["vout_error_pct"] == -0.006


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("idle_ns,241.7\n", ""), "no idle_ns"),
    (RECORD.replace("61.6", "61,6"), "not a figure and a number"),
    (RECORD.replace("figure,value", "name,value"), "header"),
])
def test_bad_transistor_record_fails(tmp_path, text, message):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(check_input.CheckError, match=message):
        check_input.read_figures(path)


def test_missing_transistor_record_fails(tmp_path):
    with pytest.raises(check_input.CheckError):
        check_input.read_figures(tmp_path / "none.csv")
