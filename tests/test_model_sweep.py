# ---------------------------------------------------------------------------
# test_model_sweep.py  load search of the model sweep
# ---------------------------------------------------------------------------

import pytest

import sweep


def fake_point(threshold_ohms, continuous_below=0.0):
    """A stage that holds down to the given load and runs continuous below another."""
    def point(parameters, image, out, vin, rload):
        idle = 0.0 if rload < continuous_below else 100.0
        return {"vin_v": vin, "rload_ohms": rload, "holds": int(rload >= threshold_ohms),
                "load_ma": 1.8 / rload * 1e3, "efficiency_pct": 60.0, "idle_ns": idle}
    return point


@pytest.fixture(autouse=True)
def no_compile(monkeypatch):
    monkeypatch.setattr(sweep.run, "compile_model", lambda out: "image")


@pytest.mark.parametrize("threshold", [3000.0, 700.0])
def test_search_brackets_the_threshold(monkeypatch, tmp_path, threshold):
    monkeypatch.setattr(sweep, "point", fake_point(threshold))
    _, rows, holding, failing = sweep.sweep_input(({}, tmp_path, 0.5))
    assert holding >= threshold > failing
    # three halvings of an E12 gap leave it within about 3%
    assert holding / failing < 1.03
    assert rows[0]["rload_ohms"] == 10e3


def test_no_holding_load_leaves_no_highest(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "point", fake_point(20e3))
    _, rows, holding, failing = sweep.sweep_input(({}, tmp_path, 0.3))
    assert holding is None and failing == 10e3 and len(rows) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_heaviest_discontinuous_load(monkeypatch, tmp_path, order):
    monkeypatch.setattr(sweep, "point", fake_point(1000.0, continuous_below=3000.0))
    vin, rows, holding, failing = sweep.sweep_input(({}, tmp_path, 0.5))
    fields = sweep.summary_row("tt", vin, rows[::order], holding, failing).split(",")
    assert float(fields[2]) == pytest.approx(holding)
    assert float(fields[6]) == 3300.0
    assert float(fields[7]) == pytest.approx(1.8 / 3300 * 1e3, rel=1e-3)


def test_summary_of_a_failing_input_is_empty(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "point", fake_point(20e3))
    vin, rows, holding, failing = sweep.sweep_input(({}, tmp_path, 0.3))
    assert sweep.summary_row("tt", vin, rows, holding, failing) == "tt,0.30,,,10000,,,"
