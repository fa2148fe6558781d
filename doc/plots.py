#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  generates the datasheet curves in doc/figures
# ---------------------------------------------------------------------------

import argparse
import csv
import glob
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

import cycles  # noqa: E402
import loadstep_bench  # noqa: E402
import loop_record  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402
import run  # noqa: E402

GENERATOR = "doc/plots.py"
NOMINAL = 1.8
LOAD_OHMS = 10e3
TYPICAL_BAND_PCT = 2.0
CORNER_BAND_PCT = 4.0
EFFICIENCY_STRETCH_PCT = 60.0
FREQUENCY_LIMITS_MHZ = (1.5, 2.5)
LOWEST_LOAD_MA = 0.1
DISCONTINUOUS = "highest_discontinuous_ma"
INPUT_RANGE_V = (0.35, 0.65)

STARTUP_STOP_US = 130.0
STEP_VIEW_US = 80.0

# sequence of the load-step bench, whose record the load-step curve shows
RELEASE_US = 1e6 * loadstep_bench.RELEASE
STEP_UA = 1e6 * loadstep_bench.SINK
STEP_US = 1e6 * loadstep_bench.STEP
STEP_STOP_US = 1e6 * loadstep_bench.STOP

TRANSISTORS = "transistors, extracted core"
MODEL = "model"

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "C0", "slow_cold": "C2", "fast_hot": "C3", "ss": "C2", "ff": "C3"}

SIZE_IN = (6.5, 3.6)
DPI = 110


class InputError(Exception):
    """An input of a figure that is missing or garbled."""


# ---------------------------------------------------------------------------
# CSV records with '#' lines
# ---------------------------------------------------------------------------

class Table:
    """A record's '#' lines, header and rows, each row with its line number."""

    def __init__(self, path, comments, header, rows, lines):
        self.path = path
        self.comments = comments
        self.header = header
        self.rows = rows
        self.lines = lines

    def _selected(self, select):
        if select is None:
            return list(zip(self.rows, self.lines))
        return [pair for pair, keep in zip(zip(self.rows, self.lines), select) if keep]

    def texts(self, column, select=None):
        index = self.header.index(column)
        return [row[index].strip() for row, _ in self._selected(select)]

    def numbers(self, column, select=None, empty=False):
        """Column as floats, with NaN for an empty field only where empty is set."""
        index = self.header.index(column)
        values = []
        for row, line in self._selected(select):
            text = row[index].strip()
            if not text and empty:
                values.append(math.nan)
                continue
            value = records.finite(text)
            if value is None:
                raise InputError(f"{self.path}:{line}: {column} is not a number: {text[:30]!r}")
            values.append(value)
        return np.array(values)

    def comment(self, pattern, what):
        """Groups of the first '#' line that matches the pattern."""
        for line in self.comments:
            match = re.search(pattern, line)
            if match:
                return match.groups()
        raise InputError(f"{self.path}: no '#' line gives {what}")


def read_table(path, columns):
    """A CSV record of '#' lines, a header and rows that hold the given columns."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such record")
    comments, header, rows, lines = [], None, [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if header is not None:
                raise InputError(f"{path}:{number}: a '#' line after the header")
            comments.append(line[1:].strip())
            continue
        fields = next(csv.reader([line]))
        if header is None:
            header = [field.strip() for field in fields]
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        rows.append(fields)
        lines.append(number)
    if header is None:
        raise InputError(f"{path}: no header line")
    missing = [column for column in columns if column not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)} in the header")
    if not rows:
        raise InputError(f"{path}: no rows")
    return Table(path, comments, header, rows, lines)


def comment_number(table, pattern, what):
    texts = table.comment(pattern, what)
    try:
        values = [float(text) for text in texts]
    except ValueError:
        raise InputError(f"{table.path}: {what} is not a number: {texts}") from None
    if not all(map(math.isfinite, values)):
        raise InputError(f"{table.path}: {what} is not finite: {texts}")
    return values


def check_unique(path, values, what):
    seen, repeated = set(), set()
    for value in values:
        (repeated if value in seen else seen).add(value)
    if repeated:
        raise InputError(f"{path}: {what} {sorted(repeated)} appears twice")


# ---------------------------------------------------------------------------
# Readers of each source
# ---------------------------------------------------------------------------

def read_sweep(path, corner):
    """Input, output error and efficiency of the model at 10 kohm, in input order."""
    table = read_table(path, ["vin_v", "rload_ohms", "error_pct", "efficiency_pct", "note"])
    stated = table.comment(r"^corner:\s*(\S+)", "the corner")[0]
    if stated != corner:
        raise InputError(f"{path}: the record is of corner {stated}, not {corner}")
    nominal = table.numbers("rload_ohms") == LOAD_OHMS
    if not nominal.any():
        raise InputError(f"{path}: no row at {LOAD_OHMS:g} ohms")
    notes = [note for note in table.texts("note", nominal) if note]
    if notes:
        raise InputError(f"{path}: a run at {LOAD_OHMS:g} ohms failed: {notes[0]}")
    vin = table.numbers("vin_v", nominal)
    check_unique(path, vin, "input")
    order = np.argsort(vin)
    return {"vin": vin[order], "error_pct": table.numbers("error_pct", nominal)[order],
            "efficiency_pct": table.numbers("efficiency_pct", nominal)[order]}


def read_highest_load(path):
    """Highest load current within 4% against input, for each corner in the record.

    An empty highest load means that not even 10 kohm held, and an empty first
    failing load means that the smallest load of the sweep still held. Where
    the record has it, the highest load that still conducts discontinuously
    comes along."""
    table = read_table(path, ["corner", "vin_v", "highest_load_ohms", "highest_load_ma", "first_failing_ohms"])
    corners = table.texts("corner")
    result = {}
    for corner in dict.fromkeys(corners):
        select = [name == corner for name in corners]
        vin = table.numbers("vin_v", select)
        check_unique(path, vin, f"input of {corner}")
        ohms = table.numbers("highest_load_ohms", select, empty=True)
        current = table.numbers("highest_load_ma", select, empty=True)
        failing = table.numbers("first_failing_ohms", select, empty=True)
        if np.any(np.isnan(ohms) != np.isnan(current)):
            raise InputError(f"{path}: {corner} gives a highest load in ohms without its current, or the reverse")
        if np.any(np.isnan(ohms) & np.isnan(failing)):
            raise InputError(f"{path}: {corner} has a row with neither a holding nor a failing load")
        order = np.argsort(vin)
        result[corner] = {"vin": vin[order], "load_ma": current[order], "failing_ohms": failing[order]}
        if DISCONTINUOUS in table.header:
            result[corner]["discontinuous_ma"] = table.numbers(DISCONTINUOUS, select, empty=True)[order]
    return result


def read_loop_gain(path, runs):
    """Loop gain against frequency, with the crossover and phase margin that the record gives.

    A record with runs holds one tone a run and, in its last run, the four
    tones of the transistor bench."""
    columns = ["tone_hz", "loop_gain_db", "loop_gain_phase_deg"] + (["run"] if runs else [])
    table = read_table(path, columns)
    if runs:
        crossover_khz, margin = comment_number(
            table, r"crossover_khz\s*=\s*(\S+?),\s*phase_margin_deg\s*=\s*(\S+?)(?:[\s,]|$)", "the crossover")
    else:
        crossover_khz, margin = comment_number(
            table, r"crossover\s+(\S+)\s+kHz,\s*phase margin\s+(\S+)\s+deg", "the crossover")
    tone = table.numbers("tone_hz")
    if np.any(tone <= 0):
        raise InputError(f"{path}: a tone at or below 0 Hz")
    result = {"tone_hz": tone, "gain_db": table.numbers("loop_gain_db"),
              "phase_deg": table.numbers("loop_gain_phase_deg"),
              "crossover_hz": 1e3 * crossover_khz, "margin_deg": margin}
    if runs:
        number = table.numbers("run")
        result["last_run"] = number == number.max()
        if result["last_run"].all():
            raise InputError(f"{path}: every row is of run {number.max():g}, so no single tones")
    else:
        result["last_run"] = np.zeros(len(tone), bool)
    return result


def read_frequency_temperature(path):
    """Frequency against temperature for each process in the record."""
    table = read_table(path, ["corner", "process", "temp_c", "vdd_v", "frequency_mhz"])
    processes = table.texts("process")
    temp = table.numbers("temp_c")
    frequency = table.numbers("frequency_mhz")
    vdd = table.numbers("vdd_v")
    if np.any(frequency <= 0):
        raise InputError(f"{path}: a frequency at or below 0 MHz")
    result = {}
    for process in dict.fromkeys(processes):
        select = np.array([name == process for name in processes])
        check_unique(path, temp[select], f"temperature of {process}")
        order = np.argsort(temp[select])
        result[process] = {"temp_c": temp[select][order], "frequency_mhz": frequency[select][order],
                           "vdd_v": vdd[select][order]}
    return result, table.comments


def run_folder(path):
    """Corner and input of a loop run, from its folder's name (CORNER_vin_VOLTS)."""
    match = re.match(r"^(\w+?)_vin_([0-9.]+)$", Path(path).parent.name)
    if not match:
        raise InputError(f"{path}: the folder's name does not give a corner and input")
    return match.group(1), float(match.group(2))


def read_loop_points(paths, record=None):
    """Output error and efficiency of transistor loop runs, as (corner, input, figures)."""
    points = []
    for path in paths:
        corner, vin = run_folder(path)
        try:
            figures = loop_record.read_figures(path, ("vout_error_pct", "efficiency_pct"))
        except loop_record.FigureError as error:
            raise InputError(str(error)) from None
        points.append((corner, vin, figures))
    if record is not None:
        table = read_table(record, ["figure", "value"])
        corner = table.comment(r"^corner:\s*(\S+)", "the corner")[0]
        vin = comment_number(table, r"^input:\s*(\S+)\s+V\b", "the input")[0]
        names = table.texts("figure")
        check_unique(record, names, "figure")
        values = dict(zip(names, table.numbers("value")))
        missing = [name for name in ("vout_error_pct", "efficiency_pct") if name not in values]
        if missing:
            raise InputError(f"{record}: no figure {', '.join(missing)}")
        points.append((corner, vin, values))
    check_unique("the loop runs", [(corner, vin) for corner, vin, _ in points], "corner and input")
    return sorted(points, key=lambda point: (point[0], point[1]))


def read_loop_run(path):
    """A transistor loop record with its cycle means."""
    try:
        return post.Run(path)
    except (records.RecordError, cycles.WindowError) as error:
        raise InputError(f"{path}: {error}") from None


def check_timing(path, moment_us, expected_us, what, tolerance_us=0.5):
    if abs(moment_us - expected_us) > tolerance_us:
        raise InputError(f"{path}: {what} at {moment_us:.2f} us, where the model has it at {expected_us:g} us")


def check_reaches(path, last_us, stop_us, tolerance_us):
    if last_us < stop_us - tolerance_us:
        raise InputError(f"{path}: ends at {last_us:.2f} us, short of {stop_us:g} us")


def model_run(parameters, out, **options):
    """Cycle record of one model run at 0.5 V and 10 kohm."""
    try:
        values = run.load_parameters(parameters)
        path = run.simulate(values, out, 0.5, rload=LOAD_OHMS, **options)
        result = run.read_cycles(path)
    except run.ModelError as error:
        raise InputError(f"model: {error}") from None
    check_reaches(path, 1e-3 * result["end_ns"][-1], options["stop_us"], 2.0)
    return result


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def new_figure(panels=1):
    plt.rcParams.update({"font.size": 8, "legend.fontsize": 7, "axes.titlesize": 8})
    figure, axes = plt.subplots(panels, 1, figsize=SIZE_IN, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="both", linewidth=0.4, alpha=0.6)
    return figure, list(axes[:, 0])


# Figures are held here until every one of the run has been drawn, so that a
# failure leaves the committed PNGs as they were.
PENDING = []


def save(figure, out, name, legend=None, right=0.67):
    """Lay out the figure, with a legend of (handles, labels) to the right of the axes where given."""
    path = Path(out) / f"{name}.png"
    figure.tight_layout(pad=0.4, rect=(0, 0, right if legend else 1, 1))
    if legend:
        figure.legend(*legend, loc="upper left", bbox_to_anchor=(right, 0.98), borderaxespad=0)
    PENDING.append((figure, path))
    return path


def write_pending():
    for figure, path in PENDING:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
    PENDING.clear()


def drop_pending():
    for figure, _ in PENDING:
        plt.close(figure)
    PENDING.clear()


def plain_log(axis, scale=1.0):
    """Label a log axis at 1, 2 and 5 of each decade in plain numbers, divided by scale."""
    axis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value / scale:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def caption(name, text, sources):
    listed = ", ".join(str(source) for source in sources)
    return f"{name}.png: {text} Generated by {GENERATOR} from {listed}."


def cycle_middle_us(starts, ends):
    return 0.5e6 * (starts + ends)


def settle_us(middle_us, means, release_us, band_pct):
    """Time after release from which every cycle mean lies within the band."""
    after = middle_us > release_us
    outside = np.abs(100 * (means / NOMINAL - 1)) > band_pct
    stray = np.nonzero(after & outside)[0]
    if len(stray) and stray[-1] == len(means) - 1:
        return math.nan
    return (middle_us[stray[-1] + 1] if len(stray) else release_us) - release_us


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def startup_release(arguments):
    loop = read_loop_run(arguments.loop_record)
    model = model_run(arguments.parameters, Path(arguments.work) / "startup", stop_us=STARTUP_STOP_US)

    release_us = 1e6 * loop.release
    check_timing(arguments.loop_record, release_us, run.RELEASE_US, "EN rises")
    check_reaches(arguments.loop_record, 1e6 * loop.time[-1], STARTUP_STOP_US, 1e-3)
    shown = loop.time <= STARTUP_STOP_US * 1e-6
    middle = cycle_middle_us(loop.starts, loop.ends)
    whole = loop.ends <= STARTUP_STOP_US * 1e-6
    vc_means = cycles.cycle_means(loop.time, loop.wave["vc"], loop.edges)[2]
    model_middle = 1e-3 * 0.5 * (model["start_ns"] + model["end_ns"])

    figure, (top, bottom) = new_figure(2)
    top.plot(1e6 * loop.time[shown], loop.wave["vout"][shown], color="0.55", linewidth=0.4,
             label=f"v(vout), {TRANSISTORS}")
    top.plot(middle[whole], loop.means[whole], color="C0", linewidth=1.2, label=f"cycle mean, {TRANSISTORS}")
    top.plot(model_middle, model["vout_v"], color="C1", linewidth=1.0, linestyle="--",
             label=f"cycle mean, {MODEL}")
    top.axhline(NOMINAL, color="k", linewidth=0.6, linestyle=":")
    top.set_ylim(1.72, 1.83)
    top.set_ylabel("output (V)")
    top.legend(loc="lower right", ncol=1)

    bottom.plot(middle[whole], vc_means[whole], color="C0", linewidth=1.2, label=f"VC cycle mean, {TRANSISTORS}")
    bottom.plot(model_middle, model["vc_v"], color="C1", linewidth=1.0, linestyle="--",
                label=f"VC cycle mean, {MODEL}")
    bottom.set_ylim(0.9, 1.85)
    bottom.set_ylabel("VC (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right")
    for axis in (top, bottom):
        axis.axvline(release_us, color="k", linewidth=0.6, linestyle="-.")
    top.annotate("EN release", (release_us, 1.825), xytext=(3, 0), textcoords="offset points",
                 fontsize=7, va="top")
    bottom.set_xlim(0, STARTUP_STOP_US)
    path = save(figure, arguments.out, "startup_release")

    released = middle > release_us
    model_released = model_middle > release_us
    text = (f"Output and VC at tt, 0.5 V input, 10 kohm, pre-charged to 1.75 V and released by EN at "
            f"{release_us:.1f} us. The pre-charge ramp of the first 5 us lies below both axes. "
            f"Lowest cycle mean after release {loop.means[released & whole].min():.4f} V (transistors), "
            f"{model['vout_v'][model_released].min():.4f} V (model). "
            f"Every cycle mean is within 1% of 1.8 V from "
            f"{settle_us(middle[whole], loop.means[whole], release_us, 1.0):.1f} us after release (transistors), "
            f"{settle_us(model_middle, model['vout_v'], release_us, 1.0):.1f} us (model). "
            f"Last cycle mean before {STARTUP_STOP_US:g} us {loop.means[whole][-1]:.4f} V (transistors), "
            f"{model['vout_v'][-1]:.4f} V (model).")
    return path, caption("startup_release", text, [arguments.loop_record, f"a model run with {arguments.parameters}"])


def load_step(arguments):
    loop = read_loop_run(arguments.loadstep_record)
    model = model_run(arguments.parameters, Path(arguments.work) / "loadstep",
                      sink_ua=STEP_UA, sink_us=STEP_US, stop_us=STEP_STOP_US, release_us=RELEASE_US)

    step = loop.step_time()
    check_timing(arguments.loadstep_record, 1e6 * loop.release, RELEASE_US, "EN rises")
    check_timing(arguments.loadstep_record, 1e6 * step, STEP_US, "the load step comes")
    check_reaches(arguments.loadstep_record, 1e6 * loop.time[-1], STEP_STOP_US, 1e-3)
    shown = loop.time >= STEP_VIEW_US * 1e-6
    middle = cycle_middle_us(loop.starts, loop.ends)
    view = loop.starts >= STEP_VIEW_US * 1e-6
    model_middle = 1e-3 * 0.5 * (model["start_ns"] + model["end_ns"])
    model_view = model_middle >= STEP_VIEW_US

    figure, (axis,) = new_figure(1)
    axis.plot(1e6 * loop.time[shown], loop.wave["vout"][shown], color="0.55", linewidth=0.4,
              label=f"v(vout), {TRANSISTORS}")
    axis.plot(middle[view], loop.means[view], color="C0", linewidth=1.2, label=f"cycle mean, {TRANSISTORS}")
    axis.plot(model_middle[model_view], model["vout_v"][model_view], color="C1", linewidth=1.0,
              linestyle="--", label=f"cycle mean, {MODEL}")
    axis.axvline(1e6 * step, color="k", linewidth=0.6, linestyle="-.")
    axis.axhline(NOMINAL, color="k", linewidth=0.6, linestyle=":")
    axis.annotate("load 180 to 360 uA", (1e6 * step, 1.0), xycoords=("data", "axes fraction"),
                  xytext=(3, -3), textcoords="offset points", fontsize=7, va="top")
    axis.set_xlim(STEP_VIEW_US, STEP_STOP_US)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (V)")
    axis.legend(loc="lower right")
    path = save(figure, arguments.out, "load_step")

    before = loop.means[loop.ends <= step][-1]
    lowest = loop.wave["vout"][loop.time >= step].min()
    model_before = model["vout_v"][model["end_ns"] <= STEP_US * 1e3][-1]
    model_lowest = model["vout_min_v"][model["end_ns"] > STEP_US * 1e3].min()
    text = (f"Output around a load step from 180 to 360 uA at {1e6 * step:.1f} us, tt, 0.5 V input. "
            f"Droop below the last cycle mean before the step {100 * (before - lowest) / NOMINAL:.2f}% "
            f"(transistors, {before:.4f} V to {lowest:.4f} V), "
            f"{100 * (model_before - model_lowest) / NOMINAL:.2f}% (model). "
            f"Last cycle mean {loop.means[-1]:.4f} V (transistors), {model['vout_v'][-1]:.4f} V (model).")
    return path, caption("load_step", text, [arguments.loadstep_record, f"a model run with {arguments.parameters}"])


def sweep_inputs(arguments):
    sweeps = {corner: read_sweep(arguments.sweep.format(corner=corner), corner) for corner in arguments.corners}
    found = sorted(glob.glob(arguments.loop_figures))
    if not found:
        raise InputError(f"no transistor loop run matches {arguments.loop_figures}; `make test` makes them")
    extra = arguments.loop_045 if Path(arguments.loop_045).exists() else None
    points = read_loop_points(found, extra)
    sources = [arguments.sweep.format(corner=corner) for corner in arguments.corners] + found
    if extra:
        sources.append(extra)
    return sweeps, points, sources


def draw_against_input(axis, sweeps, points, key, figure_name):
    for corner, sweep in sweeps.items():
        axis.plot(sweep["vin"], sweep[key], color=COLOURS.get(corner), marker=".", linewidth=1.0,
                  label=f"{corner}, {MODEL}")
    for corner in dict.fromkeys(corner for corner, _, _ in points):
        mine = [(vin, figures[figure_name]) for name, vin, figures in points if name == corner]
        axis.plot(*zip(*mine), linestyle="none", marker="o", markersize=5, markerfacecolor="none",
                  markeredgewidth=1.2, color=COLOURS.get(corner), label=f"{corner}, {TRANSISTORS}")
    for edge in INPUT_RANGE_V:
        axis.axvline(edge, color="0.4", linewidth=0.6, linestyle=":")
    axis.set_xlabel("harvester open-circuit voltage (V)")


def describe_points(points, key, unit, digits=2):
    return ", ".join(f"{figures[key]:.{digits}f}{unit} at {vin:g} V ({corner})" for corner, vin, figures in points)


def describe_sweeps(sweeps, key, unit, digits=2, inside=INPUT_RANGE_V):
    parts = []
    for corner, sweep in sweeps.items():
        select = (sweep["vin"] >= inside[0] - 1e-9) & (sweep["vin"] <= inside[1] + 1e-9)
        if not select.any():
            raise InputError(f"the sweep of {corner} holds no input from {inside[0]:g} to {inside[1]:g} V")
        values = sweep[key][select]
        parts.append(f"{corner} {values.min():.{digits}f} to {values.max():.{digits}f}{unit}")
    return ", ".join(parts)


def output_input(arguments):
    sweeps, points, sources = sweep_inputs(arguments)
    figure, (top, bottom) = new_figure(2)
    top.axhspan(-TYPICAL_BAND_PCT, TYPICAL_BAND_PCT, color="C2", alpha=0.12, linewidth=0,
                label=f"±{TYPICAL_BAND_PCT:g}% typical")
    for sign in (-1, 1):
        top.axhline(sign * CORNER_BAND_PCT, color="C3", linewidth=0.8, linestyle="--",
                    label=f"±{CORNER_BAND_PCT:g}% every corner" if sign > 0 else None)
    for axis in (top, bottom):
        draw_against_input(axis, sweeps, points, "error_pct", "vout_error_pct")
    top.set_ylim(-1.25 * CORNER_BAND_PCT, 1.25 * CORNER_BAND_PCT)
    top.set_ylabel("output error (%)")
    bottom.set_ylabel("enlarged (%)")
    top.set_xlabel("")
    path = save(figure, arguments.out, "output_input", legend=top.get_legend_handles_labels())
    text = ("Settled output error from 1.8 V (mean over cycles 150 to 200 after release) against input "
            "at 10 kohm, with the limits above and the same curves enlarged below. From 0.35 to 0.65 V the "
            f"model gives {describe_sweeps(sweeps, 'error_pct', '%', 3)}. "
            f"Transistors: {describe_points(points, 'vout_error_pct', '%', 3) or 'no runs found'}. "
            "Dotted lines mark the specified input range.")
    return path, caption("output_input", text, sources)


def efficiency_input(arguments):
    sweeps, points, sources = sweep_inputs(arguments)
    figure, (axis,) = new_figure(1)
    axis.axhline(EFFICIENCY_STRETCH_PCT, color="C4", linewidth=0.8, linestyle="--",
                 label=f"{EFFICIENCY_STRETCH_PCT:g}% stretch goal")
    draw_against_input(axis, sweeps, points, "efficiency_pct", "efficiency_pct")
    axis.set_ylabel("efficiency (%)")
    axis.legend(loc="lower right", ncol=2)
    path = save(figure, arguments.out, "efficiency_input")
    text = ("Power into 10 kohm over power from the open-circuit harvester, cycles 150 to 200 after release, "
            f"against input. From 0.35 to 0.65 V the model gives {describe_sweeps(sweeps, 'efficiency_pct', '%')}. "
            f"Transistors: {describe_points(points, 'efficiency_pct', '%') or 'no runs found'}. "
            "Dotted lines mark the specified input range.")
    return path, caption("efficiency_input", text, sources)


def milliamps(value):
    return "none" if math.isnan(value) else f"{value:.3g} mA"


def highest_load(arguments):
    loads = read_highest_load(arguments.highest_load)
    figure, (axis,) = new_figure(1)
    axis.axhline(1e3 * NOMINAL / LOAD_OHMS, color="k", linewidth=0.6, linestyle=":",
                 label="10 kohm at 1.8 V (0.18 mA)")
    notes = []
    for corner, load in loads.items():
        colour = COLOURS.get(corner)
        axis.plot(load["vin"], load["load_ma"], color=colour, marker=".", linewidth=1.0,
                  label=f"{corner}, {MODEL}")
        if "discontinuous_ma" in load:
            axis.plot(load["vin"], load["discontinuous_ma"], color=colour, linewidth=1.0, linestyle="--")
        none = np.isnan(load["load_ma"])
        if none.any():
            axis.plot(load["vin"][none], np.full(none.sum(), LOWEST_LOAD_MA), color=colour, marker="x",
                      linestyle="none", clip_on=False)
            notes.append(f"{corner} holds not even 10 kohm at "
                         f"{', '.join(f'{vin:g}' for vin in load['vin'][none])} V (crosses on the lower edge)")
        unbounded = np.isnan(load["failing_ohms"])
        if unbounded.any():
            notes.append(f"{corner} still holds the smallest load of the sweep at "
                         f"{', '.join(f'{vin:g}' for vin in load['vin'][unbounded])} V")
    axis.set_xlabel("harvester open-circuit voltage (V)")
    axis.set_ylabel("highest load (mA)")
    axis.set_yscale("log")
    drawn = [load[key] for load in loads.values() for key in ("load_ma", "discontinuous_ma") if key in load]
    largest = max((np.nanmax(values) for values in drawn if not np.isnan(values).all()), default=1.0)
    axis.set_ylim(LOWEST_LOAD_MA, max(10.0, 1.5 * largest))
    plain_log(axis.yaxis)
    for edge in INPUT_RANGE_V:
        axis.axvline(edge, color="0.4", linewidth=0.6, linestyle=":")
    axis.plot([], [], color="k", linewidth=1.0, label="within 4%")
    if any("discontinuous_ma" in load for load in loads.values()):
        axis.plot([], [], color="k", linewidth=1.0, linestyle="--", label="within 4% and discontinuous")
    axis.legend(loc="upper left", ncol=2)
    path = save(figure, arguments.out, "highest_load")
    summary = []
    for edge in INPUT_RANGE_V:
        for key, what in (("load_ma", "within 4%"), ("discontinuous_ma", "still discontinuous")):
            values = [f"{corner} {milliamps(load[key][np.isclose(load['vin'], edge)][0])}"
                      for corner, load in loads.items() if key in load and np.isclose(load["vin"], edge).any()]
            if values:
                summary.append(f"At {edge:g} V, {what}: {', '.join(values)}.")
    text = " ".join(["Highest load current that keeps the settled output within 4% of 1.8 V (solid), and the "
                     "highest that also leaves the coil idle for part of every cycle (discontinuous conduction, "
                     "dashed), against input. The loads are E12 values down from 10 kohm, with three bisections in conductance "
                     "of the last step within 4%.", *summary, *(note + "." for note in notes)])
    return path, caption("highest_load", text.strip(), [arguments.highest_load])


def loop_gain(arguments):
    model = read_loop_gain(arguments.loop_gain_model, runs=True)
    transistors = read_loop_gain(arguments.loop_gain_transistors, runs=False)

    figure, (top, bottom) = new_figure(2)
    single = ~model["last_run"]
    order = np.argsort(model["tone_hz"][single])
    tone = model["tone_hz"][single][order]
    phase = np.degrees(np.unwrap(np.radians(model["phase_deg"][single][order])))
    top.semilogx(tone, model["gain_db"][single][order], color="C1", marker=".", linewidth=1.0,
                 label=f"{MODEL}, one tone a run")
    bottom.semilogx(tone, phase, color="C1", marker=".", linewidth=1.0, label=f"{MODEL}, one tone a run")
    four = model["last_run"]
    if four.any():
        top.semilogx(model["tone_hz"][four], model["gain_db"][four], color="C1", marker="s", markersize=4,
                     markerfacecolor="none", linestyle="none", label=f"{MODEL}, four tones")
        bottom.semilogx(model["tone_hz"][four], model["phase_deg"][four], color="C1", marker="s", markersize=4,
                        markerfacecolor="none", linestyle="none", label=f"{MODEL}, four tones")
    top.semilogx(transistors["tone_hz"], transistors["gain_db"], color="C0", marker="o", markersize=5,
                 linestyle="none", label=TRANSISTORS)
    bottom.semilogx(transistors["tone_hz"], transistors["phase_deg"], color="C0", marker="o", markersize=5,
                    linestyle="none", label=TRANSISTORS)

    top.axhline(0, color="k", linewidth=0.6)
    bottom.axhline(-180, color="k", linewidth=0.6)

    def other(source):
        return transistors if source is model else model

    for source, colour in ((model, "C1"), (transistors, "C0")):
        for axis in (top, bottom):
            axis.axvline(source["crossover_hz"], color=colour, linewidth=0.7, linestyle="--")
        bottom.annotate("", xy=(source["crossover_hz"], -180 + source["margin_deg"]),
                        xytext=(source["crossover_hz"], -180),
                        arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8})
        right = source["crossover_hz"] >= other(source)["crossover_hz"]
        side = {"xytext": (3 if right else -3, 0), "textcoords": "offset points", "fontsize": 7, "color": colour,
                "ha": "left" if right else "right"}
        bottom.annotate(f"PM {source['margin_deg']:.1f}°",
                        (source["crossover_hz"], -180 + 0.5 * source["margin_deg"]), va="center", **side)
        top.annotate(f"{1e-3 * source['crossover_hz']:.1f} kHz", (source["crossover_hz"], 1.0),
                     xycoords=("data", "axes fraction"), va="top", **side)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (kHz)")
    plain_log(bottom.xaxis, 1e3)
    bottom.set_ylim(-200, -60)
    top.legend(loc="lower left")
    path = save(figure, arguments.out, "loop_gain")
    text = ("Loop gain T at tt, 0.5 V input, 10 kohm, from tones on the reference. Dashed lines mark the "
            f"crossover, {1e-3 * model['crossover_hz']:.1f} kHz with {model['margin_deg']:.1f} deg phase margin "
            f"(model, single tones), {1e-3 * transistors['crossover_hz']:.1f} kHz with "
            f"{transistors['margin_deg']:.1f} deg (transistors, four tones).")
    return path, caption("loop_gain", text, [arguments.loop_gain_model, arguments.loop_gain_transistors])


def frequency_temperature(arguments):
    processes, comments = read_frequency_temperature(arguments.frequency_temperature)
    figure, (axis,) = new_figure(1)
    for limit in FREQUENCY_LIMITS_MHZ:
        axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--",
                     label="limits 1.5 and 2.5 MHz" if limit == FREQUENCY_LIMITS_MHZ[0] else None)
    for process, values in processes.items():
        axis.plot(values["temp_c"], values["frequency_mhz"], color=COLOURS.get(process, "C0"), marker="o",
                  markersize=4, linewidth=1.0, label=f"{process}, transistors, extracted oscillator")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_ylim(1.4, 2.6)
    axis.legend(loc="center", bbox_to_anchor=(0.5, 0.62), ncol=2)
    path = save(figure, arguments.out, "frequency_temperature")
    rails = sorted({f"{vdd:g}" for values in processes.values() for vdd in values["vdd_v"]})
    parts = []
    for process, values in processes.items():
        frequency, temp = values["frequency_mhz"], values["temp_c"]
        part = f"{process} {frequency.min():.3f} to {frequency.max():.3f} MHz"
        if len(frequency) > 1:
            drift = 1e6 * (frequency[-1] - frequency[0]) / (frequency.mean() * (temp[-1] - temp[0]))
            part += f" ({drift:+.0f} ppm/°C end to end)"
        parts.append(part)
    command = next((line.split(":", 1)[1].strip() for line in comments if line.startswith("command:")), "not stated")
    text = (f"Oscillator frequency against temperature at {' and '.join(rails)} V: {', '.join(parts)}. "
            f"Runs: {command}.")
    return path, caption("frequency_temperature", text, [arguments.frequency_temperature])


FIGURES = {
    "startup_release": startup_release,
    "load_step": load_step,
    "output_input": output_input,
    "efficiency_input": efficiency_input,
    "highest_load": highest_load,
    "loop_gain": loop_gain,
    "frequency_temperature": frequency_temperature,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/figures.")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"figures to draw (default every one): {', '.join(FIGURES)}")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--work", default="build/plots", help="folder of the model runs")
    parser.add_argument("--loop-record", default="build/signoff/lubro/spec/loop/tt_vin_0.5/loop.data")
    parser.add_argument("--loadstep-record", default="build/signoff/lubro/spec/loadstep/tt_vin_0.5/loadstep.data")
    parser.add_argument("--parameters", default="build/signoff/lubro/spec/loadstep/tt_vin_0.5/parameters.json",
                        help="model parameters at tt")
    parser.add_argument("--sweep", default="doc/records/sweep_{corner}.csv", help="{corner} is replaced")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--loop-figures", default="build/signoff/lubro/spec/loop/tt_vin_*/post.log",
                        help="post.log of the transistor loop runs, a glob pattern")
    parser.add_argument("--loop-045", default="doc/records/loop_045_transistors.csv",
                        help="record of a transistor loop run, used where it exists")
    parser.add_argument("--highest-load", default="doc/records/highest_load.csv")
    parser.add_argument("--loop-gain-model", default="doc/records/loop_gain_model.csv")
    parser.add_argument("--loop-gain-transistors", default="doc/records/loop_gain_transistors.csv")
    parser.add_argument("--frequency-temperature", default="doc/records/frequency_temperature.csv")
    arguments = parser.parse_args(argv)
    arguments.corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    print(f"{GENERATOR}: datasheet curves into {arguments.out}")
    failed, drawn = [], []
    PENDING.clear()
    for name in arguments.figures or FIGURES:
        try:
            drawn.append(FIGURES[name](arguments))
        except (InputError, records.RecordError, cycles.WindowError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        drop_pending()
        print(f"error: not drawn: {', '.join(failed)}; no figure was written", file=sys.stderr)
        return 1
    write_pending()
    for path, text in drawn:
        print(f"{path}\n  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
