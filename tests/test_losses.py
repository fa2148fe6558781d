# ---------------------------------------------------------------------------
# test_losses.py  loss terms of a stage record with known answers
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import losses
import records

CASES = Path(__file__).resolve().parent / "cases" / "losses"

# ---------------------------------------------------------------------------
# Synthetic stage
# ---------------------------------------------------------------------------

OPEN       = 2.5
OUTPUT     = 1.8
COIL       = 2e-3
CORE       = 10e-6
SWITCH     = 1.2e-3
DRIVER     = 3e-6
CONTROLLER = 11e-6


class Stage:
    """Stage waveforms that swing once a clock cycle, with a constant harvester voltage.

    The coil and switch currents are I (1 + sin), so every term has a closed form
    and a mean of squares differs from a square of means.
    """

    def __init__(self, period=500e-9, stop=130e-6, release=25e-6, points_per_cycle=200):
        self.period = period
        self.release = release
        self.time = np.arange(0, stop, period / points_per_cycle)
        self.offset = period / 4
        self.edges = np.arange(self.offset, stop, period)
        self.swing = np.sin(2 * math.pi * (self.time - self.offset) / period)
        self.vout = np.full_like(self.time, OUTPUT)
        self.coil = COIL * (1 + self.swing)
        self.switch = SWITCH * (1 + self.swing)
        self.driver = np.full_like(self.time, DRIVER)
        self.controller = np.full_like(self.time, CONTROLLER)

    def window(self):
        after = self.edges[self.edges > self.release]
        return after[149], after[199]

    def clock(self):
        sample = self.time[1] - self.time[0]
        local = np.mod(self.time - self.offset + sample, self.period)
        return np.where(local < 40e-9, OUTPUT * np.clip(local / (2 * sample), 0, 1), 0.0)

    def columns(self):
        harvester = self.coil + CORE
        coil_in = OPEN - 5.0 * harvester
        sw = coil_in - 5.53e3 * CORE
        rectifier = self.coil + CORE - self.switch
        return {
            "v(vout)": self.vout,
            "v(sw)": sw,
            "v(en)": np.where(self.time > self.release, OUTPUT, 0.0),
            "v(xdut.clk)": self.clock(),
            "v(xstage.oc)": np.full_like(self.time, OPEN),
            "v(xstage.coil_in)": coil_in,
            "v(xstage.coil_mid)": sw + 0.5 * self.coil,
            "i(vmeter_controller)": self.controller,
            "i(vmeter_driver)": self.driver,
            "i(vmeter_switch)": self.switch,
            "i(v.xstage.vharvest)": -harvester,
            "i(l.xstage.lcoil)": self.coil,
            "@r.xstage.rcore[i]": np.full_like(self.time, CORE),
            "@c.xstage.cstore[i]": rectifier - self.vout / 10e3 - self.controller - self.driver,
        }

    def write(self, path, drop=None, change=None):
        columns = self.columns()
        if change:
            columns.update(change(columns))
        names = [name for name in columns if name != drop]
        with open(path, "w") as handle:
            handle.write(" ".join(["time", *names]) + "\n")
            for row in np.column_stack([self.time, *(columns[name] for name in names)]):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
        return path


def known_terms():
    level = OPEN - 5.0 * (COIL + CORE) - 5.53e3 * CORE
    conducting = COIL + CORE - SWITCH
    terms = {
        "source": OPEN * (COIL + CORE),
        "harvester_resistance": 5.0 * ((COIL + CORE) ** 2 + COIL**2 / 2),
        "coil_resistance": 0.5 * 1.5 * COIL**2,
        "core_loss": 5.53e3 * CORE**2,
        "rectifier": (level - OUTPUT) * conducting - 5.0 * COIL * (COIL - SWITCH) / 2,
        "switch": SWITCH * (level - 2.5 * COIL),
        "driver": OUTPUT * DRIVER,
        "controller": OUTPUT * CONTROLLER,
        "load": OUTPUT**2 / 10e3,
        "stored_energy_change": 0.0,
    }
    terms["residual"] = terms["source"] - terms["load"] - sum(terms[name] for name in losses.LOSSES)
    return terms


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    path = Stage().write(tmp_path_factory.mktemp("losses") / "losses.data")
    return path, losses.analyse(path)


# ---------------------------------------------------------------------------
# Terms
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [name for name in losses.TERMS if name not in ("stored_energy_change",)])
def test_each_term_has_its_known_power(steady, name):
    terms = steady[1][0]
    assert terms[name] == pytest.approx(known_terms()[name], rel=1e-4, abs=1e-12)


def test_terms_are_unequal_so_a_swap_shows():
    values = [round(value, 12) for value in known_terms().values() if value != 0]
    assert len(set(values)) == len(values)


def test_stored_energy_is_level_over_whole_cycles(steady):
    assert abs(steady[1][0]["stored_energy_change"]) < 1e-12


def test_efficiency_is_load_over_source(steady):
    terms = steady[1][0]
    assert losses.efficiency_pct(terms) == pytest.approx(100 * 0.324e-3 / (OPEN * (COIL + CORE)), rel=1e-4)


def test_window_is_cycles_150_to_200_after_release(tmp_path):
    stage = Stage()
    start, stop = stage.window()
    sample = stage.time[1] - stage.time[0]
    outside = (stage.time < start - sample) | (stage.time > stop + sample)
    stage.driver[outside] = 100 * DRIVER
    terms, _, window = losses.analyse(stage.write(tmp_path / "losses.data"))
    assert window == pytest.approx((start, stop), abs=1e-10)
    assert terms["driver"] == pytest.approx(OUTPUT * DRIVER, rel=1e-3)


def test_rising_output_and_coil_store_energy(tmp_path):
    stage = Stage()
    start, stop = stage.window()
    stage.vout = OUTPUT + 2e4 * (stage.time - start)
    stage.coil = stage.coil + 10.0 * (stage.time - start)
    terms = losses.analyse(stage.write(tmp_path / "losses.data"))[0]
    span = stop - start
    capacitor = 0.5 * 100e-9 * ((OUTPUT + 2e4 * span) ** 2 - OUTPUT**2)
    inductor = 0.5 * 22e-6 * ((COIL + 10.0 * span) ** 2 - COIL**2)
    assert terms["stored_energy_change"] == pytest.approx((capacitor + inductor) / span, rel=1e-3)
    assert inductor / span > 1e-7


# ---------------------------------------------------------------------------
# Routes and refusals
# ---------------------------------------------------------------------------

def test_routes_agree_on_a_consistent_record(steady):
    assert max(steady[1][1].values()) < 1e-6


@pytest.mark.parametrize("column, factor, route", [
    ("i(v.xstage.vharvest)", -1.0, "harvester_mean"),
    ("i(l.xstage.lcoil)", 2.0, "coil_rms"),
    ("@r.xstage.rcore[i]", 0.5, "core_rms"),
    ("i(vmeter_switch)", 1.05, "rectifier_mean"),
])
def test_disagreeing_routes_fail(tmp_path, column, factor, route):
    path = Stage().write(tmp_path / "losses.data", change=lambda columns: {column: factor * columns[column]})
    with pytest.raises(losses.RouteError, match=route):
        losses.analyse(path)


def test_missing_column_fails(capsys):
    with pytest.raises(records.RecordError, match="no column i\\(vmeter_driver\\)"):
        losses.analyse(CASES / "missing_driver.data")
    assert losses.main([str(CASES / "missing_driver.data")]) == 1
    assert "no column" in capsys.readouterr().err


def test_record_short_of_cycle_200_fails(tmp_path):
    path = Stage(stop=120e-6).write(tmp_path / "losses.data")
    with pytest.raises(losses.cycles.WindowError, match="clock edges follow the release"):
        losses.analyse(path)


def test_command_line_writes_the_record(tmp_path, capsys, steady):
    output = tmp_path / "losses.csv"
    assert losses.main([str(steady[0]), "--csv", str(output), "--corner", "tt",
                        "--source", "transistors, extracted core"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["load_uw"]) == pytest.approx(324.0, rel=1e-4)

    lines = output.read_text().splitlines()
    assert lines[0] == "# generated, do not edit"
    assert lines[1].startswith("# command: python3 measure/losses.py ")
    assert "# corner: tt" in lines and "# source: transistors, extracted core" in lines
    table = [line.split(",") for line in lines if not line.startswith("#")]
    assert table[0] == ["term", "power_uw", "share_of_source_pct"]
    assert [row[0] for row in table[1:]] == list(losses.TERMS)
    share = {row[0]: float(row[2]) for row in table[1:]}
    assert share["source"] == pytest.approx(100.0)
    assert share["load"] == pytest.approx(losses.efficiency_pct(known_terms()), abs=1e-3)
