#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  compile and run the LUBRO model in Icarus
# ---------------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SOURCES = [HERE / "lubro.sv", HERE / "bench.sv"]

NOMINAL = 1.8
RELEASE_US = 25.0
FIRST_CYCLE = 150
LAST_CYCLE = 200

# block parameters that the bench requires, in the units of their names
PARAMETERS = [
    "frequency_mhz", "ramp_slope_v_per_us", "clock_pulse_ns", "pwm_delay_ns", "level_shift_v",
    "level_shift_vc_v", "level_shift_gain", "blanking_ns", "gate_on_delay_ns", "gate_off_delay_ns",
    "amplifier_gm_us", "amplifier_rout_mohm", "amplifier_offset_mv", "amplifier_current_ua", "amplifier_balance_v",
    "r1_kohm", "c1_pf", "c2_pf", "divider_ratio", "supply_current_ua", "gate_charge_pc", "switch_ohms", "switch_capacitance_pf",
    "temperature_c", "vref_v",
]

# Range over which the model was compared with the transistors: the spread of
# the block parameters over tt, slow_cold and fast_hot, widened by about a
# fifth, the frequency held to 1.5 to 2.5 MHz, and the bench conditions of
# the sweeps. Outside it the model is not known to hold.
CHECKED = {
    "frequency_mhz":         (1.5,   2.5),
    "ramp_slope_v_per_us":   (0.6,   2.2),
    "clock_pulse_ns":        (5.0,   30.0),
    "pwm_delay_ns":          (8.0,   20.0),
    "level_shift_v":         (0.6,   1.1),
    "level_shift_vc_v":      (1.0,   1.6),
    "level_shift_gain":      (0.6,   0.95),
    "blanking_ns":           (35.0,  115.0),
    "gate_on_delay_ns":      (1.0,   5.0),
    "gate_off_delay_ns":     (1.0,   5.0),
    "amplifier_gm_us":       (15.0,  35.0),
    "amplifier_rout_mohm":   (12.0,  32.0),
    "amplifier_offset_mv":   (-10.0, 10.0),
    "amplifier_current_ua":  (1.0,   3.0),
    "amplifier_balance_v":   (0.8,   1.7),
    "r1_kohm":               (520.0, 940.0),
    "c1_pf":                 (26.0,  50.0),
    "c2_pf":                 (0.8,   1.6),
    "divider_ratio":         (0.66,  0.6733),
    "supply_current_ua":     (6.0,   19.0),
    "gate_charge_pc":        (1.8,   3.2),
    "switch_ohms":           (2.7,   6.0),
    "switch_capacitance_pf": (0.15,  0.35),
    "temperature_c":         (-40.0, 105.0),
    "vref_v":                (1.14,  1.26),
}
CONDITIONS = {
    "vin":     (0.30, 0.70),
    "rload":   (100.0, 1e6),
    "sink_ua": (0.0,  360.0),
}

# the window's first and last ten cycle means must agree this closely
SETTLED_PCT = 0.2

LOSSES = ["harvester_w", "coil_w", "core_w", "rectifier_w", "switch_w", "controller_w", "driver_w"]


class ModelError(Exception):
    """A model run that failed or a record that cannot be read."""


def stop_time_us(frequency_mhz, cycles=206):
    """Release plus the given number of clock periods plus 2 us."""
    if frequency_mhz <= 0:
        raise ModelError(f"frequency {frequency_mhz} MHz")
    return RELEASE_US + cycles / frequency_mhz + 2.0


def load_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {value!r}")
    return parameters


def outside_range(parameters, **conditions):
    """Parameters and conditions outside the range the model was checked over, as messages."""
    found = []
    for table, values in ((CHECKED, parameters), (CONDITIONS, conditions)):
        for name, (low, high) in table.items():
            if name in values and values[name] is not None and not low <= values[name] <= high:
                found.append(f"{name} = {values[name]:.6g} lies outside {low:g} to {high:g}")
    return found


def check_range(parameters, **conditions):
    found = outside_range(parameters, **conditions)
    if found:
        raise ModelError("the model was not checked here: " + "; ".join(found))


def compile_model(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / "lubro.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(parameters, out, vin, rload=10e3, sink_ua=0.0, sink_us=None, stop_us=None,
             tones_khz=(), tone_mv=0.0, image=None, name="cycles", release_us=RELEASE_US):
    """Run the model once and return the path of its cycle record."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if image is None:
        image = compile_model(out)
    if stop_us is None:
        stop_us = stop_time_us(parameters["frequency_mhz"])
    if len(tones_khz) > 8:
        raise ModelError("the bench takes at most eight tones")

    records = out / f"{name}.csv"
    arguments = [f"+{key}={parameters[key]:.9g}" for key in PARAMETERS]
    arguments += [f"+vin={vin:.9g}", f"+rload_ohms={rload:.9g}", f"+stop_us={stop_us:.9g}",
                  f"+sink_ua={sink_ua:.9g}", f"+release_us={release_us:.9g}", f"+records={records}"]
    if sink_us is not None:
        arguments.append(f"+sink_us={sink_us:.9g}")
    arguments += [f"+tone{k}_khz={tone:.9g}" for k, tone in enumerate(tones_khz, start=1)]
    if tones_khz:
        arguments.append(f"+tone_mv={tone_mv:.9g}")

    log = out / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower() or "fatal" in text.lower():
        raise ModelError(f"the model run failed, see {log}:\n{text[-2000:]}")
    return records


def read_cycles(path):
    """Columns of a cycle record as arrays, one row a clock period."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise ModelError(f"{path}: no cycles")
    names = lines[0].split(",")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    columns = {name: data[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(columns["start_ns"]) <= 0):
        raise ModelError(f"{path}: cycle starts do not rise")
    return columns


def window(cycles, release_us=RELEASE_US, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Rows of the cycles from clock edge first to clock edge last after release."""
    edges = cycles["end_ns"]
    after = edges[edges > release_us * 1e3]
    if len(after) < last:
        raise ModelError(f"only {len(after)} clock edges follow the release, and the window needs {last}")
    start, stop = after[first - 1], after[last - 1]
    rows = (cycles["start_ns"] >= start - 1e-6) & (cycles["end_ns"] <= stop + 1e-6)
    return rows


def window_mean(cycles, column, rows):
    length = cycles["end_ns"][rows] - cycles["start_ns"][rows]
    return float(np.sum(cycles[column][rows] * length) / np.sum(length))


def figures(cycles, rows=None):
    """Settled figures of one run over its window."""
    if rows is None:
        rows = window(cycles)
    settled = window_mean(cycles, "vout_v", rows)
    source = window_mean(cycles, "source_w", rows)
    if source <= 0:
        raise ModelError("the harvester delivers no power in the window")
    means = cycles["vout_v"][rows]
    if len(means) < 20:
        raise ModelError(f"the window holds {len(means)} cycles, not at least 20")
    drift = 100 * (float(np.mean(means[-10:])) - float(np.mean(means[:10]))) / NOMINAL
    result = {
        "settled_v": settled,
        "settled_error_pct": 100 * (settled / NOMINAL - 1),
        "drift_pct": drift,
        "efficiency_pct": 100 * window_mean(cycles, "load_w", rows) / source,
        "duty": window_mean(cycles, "duty", rows),
        "vc_v": window_mean(cycles, "vc_v", rows),
        "idle_ns": float(np.min(cycles["idle_ns"][rows])),
        "ripple_pct": 100 * float(np.max(cycles["vout_max_v"][rows]) - np.min(cycles["vout_min_v"][rows])) / NOMINAL,
        "source_uw": 1e6 * source,
        "load_uw": 1e6 * window_mean(cycles, "load_w", rows),
    }
    for name in LOSSES:
        result[name.replace("_w", "_uw")] = 1e6 * window_mean(cycles, name, rows)

    # What is left is charge on the switch node that backward Euler damps at
    # each edge and in the ring after the rectifier stops.
    result["stored_uw"] = 1e6 * window_mean(cycles, "stored_w", rows)
    result["node_uw"] = result["source_uw"] - result["load_uw"] - result["stored_uw"] \
        - sum(result[name.replace("_w", "_uw")] for name in LOSSES)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LUBRO model once.")
    parser.add_argument("--parameters", required=True, help="JSON file of block parameters")
    parser.add_argument("--vin", type=float, required=True)
    parser.add_argument("--rload", type=float, default=10e3)
    parser.add_argument("--sink-ua", type=float, default=0.0)
    parser.add_argument("--sink-us", type=float)
    parser.add_argument("--stop-us", type=float)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        parameters = load_parameters(arguments.parameters)
        check_range(parameters, vin=arguments.vin, rload=arguments.rload, sink_ua=arguments.sink_ua)
        records = simulate(parameters, arguments.out, arguments.vin, arguments.rload,
                           arguments.sink_ua, arguments.sink_us, arguments.stop_us)
        result = figures(read_cycles(records))
        if abs(result["drift_pct"]) > SETTLED_PCT:
            raise ModelError(f"the output has not settled: it moves by {result['drift_pct']:+.3f}% of 1.8 V "
                             f"across cycles 150 to 200, more than {SETTLED_PCT:g}%")
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
