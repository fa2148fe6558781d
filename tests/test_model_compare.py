# ---------------------------------------------------------------------------
# test_model_compare.py  transistor figures of the model bench's loop
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import compare
import cycles
from synthetic import Record


def test_settled_figures_of_a_known_record(tmp_path):
    # 1 mA from the 0.5 V source is 500 uW, and 1.8 V into 10 kohm is 324 uW.
    record = Record(stop=140e-6, step=400e-6)
    record.current[:] = 1e-3
    record.vout[record.cycle_index() % 2 == 1] = 1.81
    result = compare.transistor_figures(record.write(tmp_path / "loop.data"))
    assert result["settled_v"] == pytest.approx(1.805, abs=1e-4)
    assert result["efficiency_pct"] == pytest.approx(100 * (1.8**2 + 1.81**2) / 2 / 10e3 / 500e-6, rel=1e-3)
    assert result["vc_v"] == pytest.approx(1.3)
    assert result["idle_ns"] == pytest.approx(500, abs=1)


def test_busy_switch_shortens_the_idle_time(tmp_path):
    record = Record(stop=140e-6, step=400e-6)
    record.current[:] = 1e-3
    phase = np.mod(record.time - record.offset, record.period)
    record.gate[phase < 200e-9] = 1.8
    result = compare.transistor_figures(record.write(tmp_path / "loop.data"))
    # each edge of the sampled gate costs up to one 5 ns sample
    assert result["idle_ns"] == pytest.approx(300, abs=6)


def test_record_too_short_for_the_window_fails(tmp_path):
    record = Record(stop=100e-6, step=400e-6)
    record.current[:] = 1e-3
    with pytest.raises(cycles.WindowError):
        compare.transistor_figures(record.write(tmp_path / "loop.data"))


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
