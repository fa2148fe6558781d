#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  real-number model against the transistors at one corner
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cycles  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STAGE = ROOT / "benches" / "power_stage.spice"
TOP_LEVEL = ROOT / "cells" / "lubro.spice"
MODEL_RUN = ROOT / "model" / "run.py"
sys.path.insert(0, str(MODEL_RUN.parent))

import run as model_run  # noqa: E402

RELEASE = 25e-6
HELD_CYCLES = 206
TAIL = 2e-6
SINK_DELAY = 10e-6
PARALLEL_RUNS = 2

# decks in the order they start, the oscillator alone and then the longest first
PARAMETERS = {
    "quiescent": ["supply_current_ua"],
    "oscillator": ["frequency_mhz", "ramp_slope_v_per_us", "clock_pulse_ns"],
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

# Lines that void a run. ngspice exits with 0 after a failed measure, so the
# log is searched as well as the exit code checked.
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


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

def stop_time(frequency_mhz):
    """End of the closed-loop run, 2 us after the 206th clock period from the release."""
    if not frequency_mhz > 0:
        raise BenchError(f"a clock of {frequency_mhz} MHz gives no stop time")
    return RELEASE + HELD_CYCLES / (frequency_mhz * 1e6) + TAIL


def settled_voltage(path):
    """Mean output over cycles 150 to 200 after the release."""
    try:
        run = post.Run(path)
        start, stop = cycles.cycle_window(run.edges, run.release)
        return cycles.mean(run.time, run.wave["vout"], start, stop)
    except (records.RecordError, cycles.WindowError) as error:
        raise BenchError(f"loop: {error}") from None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.places = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve()}
        self.times = {}
        self.lock = threading.Lock()

    def deck(self, name, **extra):
        text = (DECKS / f"{name}.sp").read_text()
        return render(text, self.places | extra)

    def simulate(self, name, text, names):
        """Run one deck in the bench folder and return its figures."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log, errors = self.folder / f"{name}.log", self.folder / f"{name}.err"
        with open(log, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=err,
                                       stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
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

    def parameters(self):
        """Every parameter deck, two at a time, after the oscillator deck alone.

        A clock outside the model's checked range ends the bench, so the rest
        of the decks are not run for it."""
        decks = {name: self.deck(name, TOP=self.top()) for name in PARAMETERS}
        values = self.simulate("oscillator", decks["oscillator"], PARAMETERS["oscillator"])
        if model_run.outside_range(values):
            return values
        problems = []
        rest = {name: names for name, names in PARAMETERS.items() if name != "oscillator"}
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            jobs = [pool.submit(self.simulate, name, decks[name], names) for name, names in rest.items()]
            # a failure cancels the decks not yet started
            for job in as_completed(jobs):
                if job.cancelled():
                    continue
                try:
                    values |= job.result()
                except BenchError as error:
                    problems.append(str(error))
                    for other in jobs:
                        other.cancel()
        if problems:
            raise BenchError("\n".join(problems))
        return {name: values[name] for name in ORDER if name in values}

    def top(self):
        path = self.folder / "lubro_top.spice"
        if not path.exists():
            path.write_text("\n".join(lubro_top(TOP_LEVEL.read_text())) + "\n")
        return path

    def loop(self, frequency_mhz, vin):
        stop = stop_time(frequency_mhz)
        text = self.deck("loop", TOP=self.top(), STAGE=STAGE, VIN=vin,
                         TSTOP=f"{stop:.6e}", TSINK=f"{stop + SINK_DELAY:.6e}")
        self.simulate("loop", text, [])
        return settled_voltage(self.folder / "loop.data")


def run_model(parameters_file, vin, folder):
    """Settled output of the real-number model at the given input."""
    runner = os.environ.get("LUBRO_MODEL_RUN") or str(MODEL_RUN)
    command = ["python3", runner, "--parameters", str(parameters_file), "--vin", str(vin), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(parameters_file).parent / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = " ".join(done.stderr.strip().splitlines()[-3:])
        raise BenchError(f"model: exit code {done.returncode}: {tail}")
    try:
        return figures(done.stdout, ["settled_v"])["settled_v"]
    except BenchError as error:
        raise BenchError(f"model: {error}") from None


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the model's parameters, run the model and the "
                                                 "transistor loop, and print their agreement.")
    parser.add_argument("--parameters-only", action="store_true", help="stop after the parameter decks")
    arguments = parser.parse_args(argv)

    bench = None
    try:
        folder, header, netlist, temperature, vref = environment(
            ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF"])
        vin = None if arguments.parameters_only else number(environment(["SIGNOFF_VIN"])[0], "SIGNOFF_VIN")
        bench = Bench(folder, header, netlist)

        # parameter decks
        parameters = bench.parameters()
        parameters["temperature_c"] = number(temperature, "SIGNOFF_TEMP")
        parameters["vref_v"] = number(vref, "SIGNOFF_VREF")
        for name, value in parameters.items():
            show(name, value)
        refused = model_run.outside_range(parameters, vin=vin)
        if not refused:
            parameters_file = bench.folder / "parameters.json"
            parameters_file.write_text(json.dumps(parameters, indent=2) + "\n")
        if arguments.parameters_only:
            return 0

        # A corner whose blocks lie outside the model's checked range gets no
        # agreement figure, which fails model_agreement, and the long
        # transistor loop is not run for it. The exit stays 0 and no line
        # reads as an error, so that signoff still judges the parameter
        # figures printed above.
        if refused:
            print("model: refused, so neither the model nor the transistor loop was run, because "
                  + "; ".join(refused), file=sys.stderr)
            return 0

        # model, then the transistor loop alone
        model_v = run_model(parameters_file, vin, bench.folder / "model")
        transistor_v = bench.loop(parameters["frequency_mhz"], vin)
    except BenchError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            for name, seconds in bench.times.items():
                print(f"cpu: {name} {seconds:.1f} s", file=sys.stderr)

    show("transistor_settled_v", transistor_v)
    show("model_settled_v", model_v)
    show("settled_error_pct", 100 * (model_v / transistor_v - 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
