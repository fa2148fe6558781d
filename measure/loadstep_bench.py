#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loadstep_bench.py  load step on transistors and on the model
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cycles  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LOADSTEP_DECK = ROOT / "benches" / "loadstep.sp"
STAGE = ROOT / "benches" / "power_stage.spice"
TOP_LEVEL = ROOT / "cells" / "lubro.spice"
sys.path.insert(0, str(ROOT / "model"))

import run as model_run  # noqa: E402

# Sequence of the bench, read by the transistor deck and the model alike.
# The step and the end of the run follow the release.
RELEASE = 25e-6
STEP = RELEASE + 75e-6
STOP = STEP + 85e-6
SINK = 180e-6

NOMINAL = 1.8
WINDOW_CYCLES = 40
SETTLED_CYCLES = 20
STEP_SPAN = 60e-6
PARALLEL_RUNS = 2

# decks in the order they start after the oscillator, the longest first
PARAMETERS = {
    "oscillator": ["frequency_mhz", "ramp_slope_v_per_us", "clock_pulse_ns"],
    "quiescent": ["supply_current_ua"],
    "driver": ["pwm_delay_ns", "level_shift_v", "level_shift_vc_v", "level_shift_gain", "blanking_ns",
               "gate_on_delay_ns", "gate_off_delay_ns", "gate_charge_pc"],
    "amplifier": ["amplifier_offset_mv", "amplifier_balance_v", "amplifier_gm_us", "amplifier_rout_mohm",
                  "r1_kohm", "c2_pf", "c1_pf", "amplifier_current_ua"],
    "switch": ["switch_ohms", "switch_capacitance_pf"],
    "divider": ["divider_ratio"],
}

# keys of the parameter file, in the order they are printed
ORDER = ["frequency_mhz", "ramp_slope_v_per_us", "clock_pulse_ns", "pwm_delay_ns", "level_shift_v",
         "level_shift_vc_v", "level_shift_gain", "blanking_ns",
         "gate_on_delay_ns", "gate_off_delay_ns", "gate_charge_pc", "switch_ohms", "switch_capacitance_pf",
         "amplifier_offset_mv", "amplifier_balance_v", "amplifier_gm_us", "amplifier_rout_mohm", "r1_kohm", "c2_pf",
         "c1_pf", "amplifier_current_ua", "divider_ratio", "supply_current_ua", "temperature_c", "vref_v"]

# Lines that void a run. ngspice exits with 0 after a failed measure and
# after a transient stopped short, so the log is searched as well as the
# exit code checked.
FAULTS = re.compile(
    r"^\s*(error|fatal)\b|\bfailed!|^\s*\w+\s*=\s*failed\b|timestep too small|simulation\(s\) aborted|"
    r"undefined parameter|expression err|cannot compute|not available or has zero length|no such vector|"
    r"unable to open|can't open|cannot open|could not find|unknown (model|subckt|device)|no such command|"
    r"is not a valid|too (few|many) parameters",
    re.I | re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
PLACEHOLDER = re.compile(r"@[A-Z]+@")


class BenchError(Exception):
    """A run, a measure or a figure that the bench cannot use."""


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def faults(text):
    """Lines of an ngspice log that make its figures worthless."""
    return [line.strip()[:160] for line in text.splitlines() if FAULTS.search(line)]


def figures(text, names):
    """{name: value} of the lines 'name = number', each name printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"no figure {name}")
        if len(found[name]) > 1:
            raise BenchError(f"{name} is printed {len(found[name])} times")
        try:
            value = float(found[name][0])
        except ValueError:
            raise BenchError(f"{name} = {found[name][0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[name][0]} is not finite")
        values[name] = value
    return values


def lubro_top(text):
    """Lines of the lubro subcircuit, from .subckt lubro to its .ends, without the blocks it includes."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lubro"]]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of .subckt lubro, where exactly one is needed")
    for k in range(starts[0] + 1, len(lines)):
        words = lines[k].lower().split()
        if words[:1] == [".subckt"]:
            raise BenchError("a subcircuit starts inside lubro")
        if words[:1] == [".ends"]:
            if words[1:2] not in ([], ["lubro"]):
                raise BenchError(f"lubro is closed by '{lines[k].strip()}'")
            return lines[starts[0]:k + 1]
    raise BenchError("no .ends closes lubro")


def render(template, values):
    """A deck with every @NAME@ replaced."""
    for name, value in values.items():
        template = template.replace(f"@{name}@", str(value))
    left = sorted(set(PLACEHOLDER.findall(template)))
    if left:
        raise BenchError(f"no value for {', '.join(left)}")
    return template


def sequence():
    """Times of the transistor deck, in seconds as ngspice reads them."""
    return {"TRELEASE": f"{RELEASE:.6e}", "TSTEP": f"{STEP:.6e}", "TSTOP": f"{STOP:.6e}"}


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def span_before(starts, ends, moment, count):
    """Start and end of the last count whole cycles that end by the given moment."""
    whole = np.nonzero(np.asarray(ends) <= moment)[0]
    if len(whole) < count:
        raise BenchError(f"only {len(whole)} whole cycles end before {1e6 * moment:.2f} us, "
                         f"and the window needs {count}")
    return float(starts[whole[-count]]), float(ends[whole[-1]])


def weighted_mean(starts, ends, means, start, stop):
    """Mean of the cycle means that lie wholly from start to stop, each weighted by its length."""
    starts, ends, means = (np.asarray(values, dtype=float) for values in (starts, ends, means))
    inside = (starts >= start - 1e-12) & (ends <= stop + 1e-12)
    if not inside.any():
        raise BenchError(f"no whole cycle lies from {1e6 * start:.2f} to {1e6 * stop:.2f} us")
    length = ends[inside] - starts[inside]
    return float(np.sum(means[inside] * length) / np.sum(length))


def relative_pct(model, transistors, name):
    """100 x (model / transistors - 1)."""
    if not transistors > 0:
        raise BenchError(f"the transistors' {name} is {transistors:.4g}, so no ratio is taken")
    return 100 * (model / transistors - 1)


def step_difference_pct(transistor_cycles, model_cycles, step, span=STEP_SPAN):
    """Largest difference of the model's cycle means from the transistors', as % of 1.8 V.

    Each argument holds cycle starts, ends and means in seconds and volts.
    The transistors' cycles that lie wholly within the span after the step
    are compared with the model's means interpolated to the same mid times.
    """
    starts, ends, means = (np.asarray(values, dtype=float) for values in transistor_cycles)
    inside = (starts >= step) & (ends <= step + span)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two transistor cycles lie in the {1e6 * span:g} us after the step")
    middle = (starts[inside] + ends[inside]) / 2

    model_starts, model_ends, model_means = (np.asarray(values, dtype=float) for values in model_cycles)
    model_middle = (model_starts + model_ends) / 2
    if model_middle[0] > middle[0] or model_middle[-1] < middle[-1]:
        raise BenchError(f"the model's cycles do not reach {1e6 * (middle[-1] - step):.1f} us after the step")
    difference = np.interp(middle, model_middle, model_means) - means[inside]
    return float(100 * np.max(np.abs(difference)) / NOMINAL)


def transistor_cycles(run):
    return run.starts, run.ends, run.means


def model_cycles(columns):
    """Cycle starts, ends and mean outputs of a model record, in seconds and volts."""
    return 1e-9 * columns["start_ns"], 1e-9 * columns["end_ns"], columns["vout_v"]


def model_figures(columns, step=STEP):
    """Settled output, mean over the window and droop of a model run, as the transistors' are taken."""
    starts, ends, means = model_cycles(columns)
    settled = weighted_mean(starts, ends, means, *span_before(starts, ends, step, SETTLED_CYCLES))
    window = weighted_mean(starts, ends, means, *span_before(starts, ends, step, WINDOW_CYCLES))
    after = starts >= step
    if not after.any():
        raise BenchError("the model's record ends before the load step")
    lowest = float(np.min(columns["vout_min_v"][after]))
    return {"settled_v": settled, "window_v": window, "droop_pct": 100 * (settled - lowest) / NOMINAL}


def agreement(run, columns, step):
    """Model figures and their agreement with a transistor record."""
    starts, ends, means = transistor_cycles(run)
    window = cycles.mean(run.time, run.wave["vout"], *span_before(starts, ends, step, WINDOW_CYCLES))
    model = model_figures(columns, step)
    return {
        "window_v": window,
        "model_window_v": model["window_v"],
        "model_settled_v": model["settled_v"],
        "model_droop_pct": model["droop_pct"],
        "model_error_pct": relative_pct(model["window_v"], window, "mean output"),
        "model_step_error_pct": step_difference_pct((starts, ends, means), model_cycles(columns), step),
    }


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.places = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve()}
        self.times = {}
        self.lock = threading.Lock()
        self.running = {}
        self.stopped = False

    def deck(self, name, **extra):
        text = (DECKS / f"{name}.sp").read_text()
        return render(text, self.places | extra)

    def top(self):
        path = self.folder / "lubro_top.spice"
        if not path.exists():
            path.write_text("\n".join(lubro_top(TOP_LEVEL.read_text())) + "\n")
        return path

    def loadstep_deck(self, vin):
        return render(LOADSTEP_DECK.read_text(), self.places | sequence() | {"TOP": self.top(), "STAGE": STAGE,
                                                                               "VIN": vin})

    def stop(self):
        """Refuse further decks and end the ones still running."""
        with self.lock:
            self.stopped = True
            for process in self.running.values():
                process.terminate()

    def simulate(self, name, text, names):
        """Run one deck in the bench folder and return its figures."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log, errors = self.folder / f"{name}.log", self.folder / f"{name}.err"
        with open(log, "w") as out, open(errors, "w") as err:
            with self.lock:
                if self.stopped:
                    raise BenchError(f"{name}: not run, because another deck failed")
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                           stderr=err, stdin=subprocess.DEVNULL)
                self.running[name] = process
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            del self.running[name]
            self.times[name] = usage.ru_utime + usage.ru_stime

        text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
        found = faults(text)
        if process.returncode != 0:
            found.insert(0, f"exit code {process.returncode}")
        if found:
            raise BenchError(f"{name}: " + "; ".join(found[:3]) + f" (see {log})")
        try:
            return figures(log.read_text(errors="replace"), names)
        except BenchError as error:
            raise BenchError(f"{name}: {error} (see {log})") from None

    def oscillator(self):
        return self.simulate("oscillator", self.deck("oscillator", TOP=self.top()), PARAMETERS["oscillator"])

    def transistors_and_parameters(self, vin):
        """The transistor load step beside the other parameter decks, two runs at a time.

        A failure ends the runs still going, because the bench fails anyway."""
        jobs = {"loadstep": (self.loadstep_deck(vin), [])}
        jobs |= {name: (self.deck(name, TOP=self.top()), names) for name, names in PARAMETERS.items()
                 if name != "oscillator"}
        values, problems = {}, []
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            futures = [pool.submit(self.simulate, name, text, names) for name, (text, names) in jobs.items()]
            for future in as_completed(futures):
                try:
                    values |= future.result()
                except BenchError as error:
                    if not self.stopped:
                        problems.append(str(error))
                        self.stop()
        if problems:
            raise BenchError("\n".join(problems))
        return values


def run_model(parameters, vin, folder):
    """Cycle record of the model through the bench's release and load step."""
    try:
        path = model_run.simulate(parameters, folder, vin, rload=post.LOAD_OHMS, sink_ua=1e6 * SINK,
                                  sink_us=1e6 * STEP, stop_us=1e6 * STOP, release_us=1e6 * RELEASE)
        return model_run.read_cycles(path)
    except model_run.ModelError as error:
        raise BenchError(f"model: {error}") from None


def transistor_figures(path):
    """The transistor record and its load-step figures, as the load-step bench has always printed them."""
    try:
        run = post.Run(path)
        return run, post.loadstep_figures(run)
    except (records.RecordError, cycles.WindowError) as error:
        raise BenchError(f"loadstep: {error}") from None


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text} is not a number") from None


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(bench, vin, temperature, vref):
    """Run every part of the bench, printing figures as they come."""

    # oscillator alone
    parameters = bench.oscillator()
    show("model_frequency_mhz", parameters["frequency_mhz"])

    # A clock outside the model's range ends the bench here, with exit 0 and
    # no line that reads as a failure, because signoff voids every figure of
    # a run that prints one and the frequency row must still judge this one.
    refused = model_run.outside_range({"frequency_mhz": parameters["frequency_mhz"]})
    if refused:
        note("the transistor load step and the model were not run, because " + "; ".join(refused))
        return

    # transistors and the rest of the parameters
    parameters |= bench.transistors_and_parameters(vin)
    parameters["temperature_c"] = number(temperature, "SIGNOFF_TEMP")
    parameters["vref_v"] = number(vref, "SIGNOFF_VREF")
    parameters = {name: parameters[name] for name in ORDER}
    for name in ORDER[1:]:
        show(f"model_{name}", parameters[name])

    run, found = transistor_figures(bench.folder / "loadstep.data")
    for name, value in found.items():
        show(name, value)

    # model
    refused = model_run.outside_range(parameters, vin=vin, rload=post.LOAD_OHMS, sink_ua=1e6 * SINK)
    if refused:
        note("the model was not run, so its figures are left out, because " + "; ".join(refused))
        return
    (bench.folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    before = children_seconds()
    columns = run_model(parameters, vin, bench.folder / "model")
    bench.times["model"] = children_seconds() - before

    step = run.step_time()
    if abs(step - STEP) > 1e-6:
        raise BenchError(f"the transistors' load step comes at {1e6 * step:.2f} us, not at {1e6 * STEP:.2f} us")
    compared = agreement(run, columns, step)
    for name, value in compared.items():
        show(name, value)
    try:
        show("model_droop_error_pct", relative_pct(compared["model_droop_pct"], found["droop_pct"], "droop"))
    except BenchError as failure:
        note(f"model_droop_error_pct is left out: {failure}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the load step on the transistors and on the model "
                                                 "with the parameters of the same corner, and print both.")
    parser.parse_args(argv)

    bench = None
    try:
        folder, header, netlist, temperature, vref, vin = environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VIN"])
        vin = number(vin, "SIGNOFF_VIN")
        bench = Bench(folder, header, netlist)
        measure(bench, vin, temperature, vref)
    except BenchError as failure:
        print(f"error: loadstep: {failure}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            for name, seconds in bench.times.items():
                print(f"cpu: {name} {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
