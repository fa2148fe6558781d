# ---------------------------------------------------------------------------
# test_loopgain.py  loop gain from tones on known loops
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import loop_record
import loopgain
import records

CASES = Path(__file__).resolve().parent / "cases" / "loopgain"
TONES = (10e3, 20e3, 40e3, 80e3)
CROSSOVER = 30e3
POLE = 100e3


def integrator(frequency):
    return 2 * math.pi * CROSSOVER / (2j * math.pi * frequency)


def integrator_with_pole(frequency):
    gain = 2 * math.pi * CROSSOVER * math.sqrt(1 + (CROSSOVER / POLE) ** 2)
    s = 2j * math.pi * frequency
    return gain / (s * (1 + s / (2 * math.pi * POLE)))


def uneven_time(stop=325e-6, points=40000, seed=7):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, points))))


def triangle(time, frequency, peak):
    return peak * (2 * np.abs(2 * np.mod(time * frequency, 1.0) - 1) - 1)


def loop_record_of(gain, time=None, amplitude=2e-3, ripple=1.5e-3):
    """Reference and feedback of a loop with the given T(f), with a 1.93 MHz ripple on top."""
    time = uneven_time() if time is None else time
    reference = np.full_like(time, 1.2)
    feedback = np.full_like(time, 1.2)
    for tone in TONES:
        t = gain(tone)
        h = t / (1 + t)
        omega = 2 * math.pi * tone
        reference += amplitude * np.sin(omega * time)
        feedback += amplitude * abs(h) * np.sin(omega * time + np.angle(h))
    feedback += triangle(time, 1.93e6, ripple)
    reference += triangle(time, 1.93e6, 0.1 * ripple)
    return time, reference, feedback


def answer(time, reference, feedback, start=125e-6, stop=325e-6):
    h = loopgain.closed_loop(time, reference, feedback, TONES, start, stop)
    return loopgain.crossover(TONES, loopgain.loop_gain(h))


# ---------------------------------------------------------------------------
# Phasors
# ---------------------------------------------------------------------------

def test_phasor_of_a_known_cosine_on_an_uneven_grid():
    time = uneven_time()
    signal = 0.7 + 3e-3 * np.cos(2 * math.pi * 20e3 * time + 0.4) + 1e-3 * np.cos(2 * math.pi * 80e3 * time - 2.0)
    phasors = loopgain.tone_phasors(time, signal, TONES, 125e-6, 325e-6)
    assert abs(phasors[1]) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(phasors[1]) == pytest.approx(0.4, abs=1e-4)
    assert abs(phasors[3]) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(phasors[3]) == pytest.approx(-2.0, abs=1e-3)
    assert abs(phasors[0]) < 1e-7


def test_window_ends_between_samples_are_interpolated():
    time = np.linspace(0, 325e-6, 3001)
    signal = np.sin(2 * math.pi * 10e3 * time)
    phasors = loopgain.tone_phasors(time, signal, (10e3,), 125.03e-6, 225.03e-6)
    assert abs(phasors[0]) == pytest.approx(1.0, rel=1e-3)


# ---------------------------------------------------------------------------
# Crossover and margin
# ---------------------------------------------------------------------------

def test_integrator_crosses_at_its_gain_with_90_degrees():
    frequency, margin = answer(*loop_record_of(integrator))
    assert frequency == pytest.approx(CROSSOVER, rel=0.02)
    assert margin == pytest.approx(90.0, abs=2)


def test_added_pole_takes_its_phase_from_the_margin():
    frequency, margin = answer(*loop_record_of(integrator_with_pole))
    assert frequency == pytest.approx(CROSSOVER, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(CROSSOVER / POLE)), abs=2)
    assert margin < 80


def test_swapped_reference_and_feedback_give_another_answer():
    time, reference, feedback = loop_record_of(integrator_with_pole)
    try:
        frequency, margin = answer(time, feedback, reference)
    except loopgain.ToneError:
        return
    assert abs(frequency / CROSSOVER - 1) > 0.02 or abs(margin - 73.3) > 2


def test_crossover_interpolates_in_log_frequency():
    tones = (10e3, 100e3)
    t = np.array([10.0 * np.exp(-1j * math.radians(100)), 0.1 * np.exp(-1j * math.radians(140))])
    frequency, margin = loopgain.crossover(tones, t)
    assert frequency == pytest.approx(31.623e3, rel=1e-4)
    assert margin == pytest.approx(60.0, abs=1e-6)


def test_margin_takes_the_phase_below_zero():
    # -200 degrees reads as +160 from the angle; the margin is -20, not 340
    t = np.array([2.0 * np.exp(1j * math.radians(160)), 0.5 * np.exp(1j * math.radians(160))])
    assert loopgain.crossover((10e3, 40e3), t)[1] == pytest.approx(-20.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_window_of_no_whole_number_of_periods_is_refused():
    time, reference, feedback = loop_record_of(integrator)
    with pytest.raises(loopgain.ToneError, match="not a whole number"):
        answer(time, reference, feedback, 125e-6, 320e-6)


def test_record_too_short_is_refused():
    time, reference, feedback = loop_record_of(integrator, time=uneven_time(stop=300e-6))
    with pytest.raises(loopgain.ToneError, match="outside the record"):
        answer(time, reference, feedback)


@pytest.mark.parametrize("scale", [30.0, 1 / 30.0])
def test_no_bracketing_pair_is_refused(scale):
    time, reference, feedback = loop_record_of(lambda frequency: scale * integrator(frequency))
    with pytest.raises(loopgain.ToneError, match="brackets"):
        answer(time, reference, feedback)


def test_rising_gain_is_no_crossover():
    t = np.array([0.5, 2.0, 4.0])
    with pytest.raises(loopgain.ToneError, match="brackets"):
        loopgain.crossover((10e3, 20e3, 40e3), t)


def test_reference_without_a_tone_is_refused():
    time = uneven_time()
    reference = 1.2 + 2e-3 * sum(np.sin(2 * math.pi * tone * time) for tone in TONES[:3])
    with pytest.raises(loopgain.ToneError, match="80000 Hz"):
        loopgain.closed_loop(time, reference, reference, TONES, 125e-6, 325e-6)


# ---------------------------------------------------------------------------
# Command line and record
# ---------------------------------------------------------------------------

def write_wrdata(path, time, reference, feedback):
    with open(path, "w") as handle:
        handle.write("time v(vref) v(xdut.fb)\n")
        for row in zip(time, reference, feedback):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_command_line_writes_the_record(tmp_path, capsys):
    record = write_wrdata(tmp_path / "loopgain.data", *loop_record_of(integrator_with_pole))
    output = tmp_path / "loop_gain.csv"
    assert loopgain.main([str(record), "--csv", str(output), "--corner", "tt",
                          "--source", "transistors, extracted core"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["crossover_khz"]) == pytest.approx(30.0, rel=0.02)

    lines = output.read_text().splitlines()
    comments = [line for line in lines if line.startswith("# ")]
    assert comments[0] == "# generated, do not edit"
    assert comments[1].startswith("# command: python3 measure/loopgain.py ")
    assert "# corner: tt" in comments and "# source: transistors, extracted core" in comments
    assert any(line.startswith("# revision: ") and len(line) > len("# revision: ") for line in comments)
    table = [line.split(",") for line in lines if not line.startswith("#")]
    assert table[0] == ["tone_hz", "closed_loop_magnitude", "closed_loop_phase_deg", "loop_gain_db",
                        "loop_gain_phase_deg"]
    assert [row[0] for row in table[1:]] == ["10000", "20000", "40000", "80000"]
    # 10 kHz lies a factor 3 below crossover on an integrator with a far pole
    assert float(table[1][3]) == pytest.approx(20 * math.log10(abs(integrator_with_pole(10e3))), abs=0.05)
    assert -180 < float(table[1][4]) < -90


def test_record_options_go_together(tmp_path):
    record = write_wrdata(tmp_path / "loopgain.data", *loop_record_of(integrator))
    with pytest.raises(SystemExit):
        loopgain.main([str(record), "--csv", str(tmp_path / "out.csv")])


def test_missing_feedback_column_fails(capsys):
    with pytest.raises(records.RecordError, match="no column v\\(xdut.fb\\)"):
        loopgain.analyse(CASES / "missing_feedback.data")
    assert loopgain.main([str(CASES / "missing_feedback.data")]) == 1
    assert "no column" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Figures of a loop run
# ---------------------------------------------------------------------------

FIGURES = "\n".join(f"{name} = {value}" for name, value in zip(
    loop_record.LOOP_FIGURES, [0.04, 0.03, 0.06, 61.5, 0.11, 1.1, 250.0, 102.9, 128.9, 76.3]))


def test_loop_figures_are_recorded_in_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(FIGURES + "\n")
    output = tmp_path / "loop.csv"
    assert loop_record.main([str(log), "--vin", "0.45", "--csv", str(output), "--corner", "tt",
                             "--source", "transistors, extracted core"]) == 0
    lines = output.read_text().splitlines()
    assert "# input: 0.45 V harvester, 10 kohm load" in lines
    table = [line for line in lines if not line.startswith("#")]
    assert table[0] == "figure,value"
    assert table[4] == "efficiency_pct,61.5"
    assert table[-1] == "phase_margin_deg,76.3"


@pytest.mark.parametrize("text, message", [
    (FIGURES.replace("idle_ns = 250.0\n", ""), "no figure idle_ns"),
    (FIGURES.replace("61.5", "nan%"), "not a number"),
    (FIGURES.replace("61.5", "nan"), "not a number"),
    (FIGURES + "\nerror: loop: the output never rose", "not a figure"),
    (FIGURES + "\nidle_ns = 3", "printed twice"),
])
def test_garbled_or_short_figure_lists_fail(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(loop_record.FigureError, match=message):
        loop_record.read_figures(log)


def test_missing_figure_list_fails(tmp_path):
    assert loop_record.main([str(tmp_path / "post.log"), "--vin", "0.45"]) == 1
