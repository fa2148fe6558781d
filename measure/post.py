#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py  figures of the closed-loop benches
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cycles  # noqa: E402
import margin  # noqa: E402
import records  # noqa: E402

NOMINAL = 1.8
HARVESTER_OHMS = 5.0
LOAD_OHMS = 10e3
BAND_PCT = 2.0
RIPPLE_SPAN = 50e-6
LATE_CYCLES = 20

COLUMNS = {
    "vout": "v(vout)",
    "clk": "v(xdut.clk)",
    "gate": "v(xdut.gate)",
    "sw": "v(sw)",
    "en": "v(en)",
    "sink": "v(sink_on)",
    "vc": "v(xdut.vc)",
    "open": "v(xstage.oc)",
    "coil": "v(xstage.coil_in)",
}


class Run:
    """One closed-loop record with its clock edges and cycle means."""

    def __init__(self, path):
        data = records.read_record(path, list(COLUMNS.values()))
        self.time = data["time"]
        self.wave = {key: data[name] for key, name in COLUMNS.items()}
        rail = float(np.median(self.wave["vout"]))
        if rail < 0.5:
            raise records.RecordError(f"{path}: the output never rose (median {rail:.3f} V)")
        self.rail = rail
        self.edges = cycles.rising_edges(self.time, self.wave["clk"], 0.5 * rail, 0.25 * rail)
        self.release = self._first_rise("en", 0.5 * rail, "EN never rises")
        self.starts, self.ends, self.means = cycles.cycle_means(self.time, self.wave["vout"], self.edges)

    def _first_rise(self, key, level, complaint):
        found = cycles.rising_edges(self.time, self.wave[key], level, 0.5 * level)
        if len(found) == 0:
            raise records.RecordError(complaint)
        return float(found[0])

    def step_time(self):
        return self._first_rise("sink", 0.5, "the load step never comes")

    def step_response(self, step):
        """Cycle means from the first whole cycle after the step, with their mid times."""
        after = self.starts >= step
        if np.count_nonzero(after) < 20:
            raise cycles.WindowError(f"only {np.count_nonzero(after)} whole cycles follow the load step")
        middle = (self.starts[after] + self.ends[after]) / 2
        return middle - step, self.means[after]

    def margin_figures(self, step):
        """Margin estimate after the step, or none where the fit refuses the response.

        A refused fit leaves the figure out, so its row fails while the other figures of the run
        are still judged. The refusal is no error line, because signoff voids every figure of a
        run whose post script prints one.
        """
        try:
            return {"phase_margin_deg": margin.phase_margin(*self.step_response(step))}
        except margin.FitError as error:
            print(f"phase_margin_deg: no figure, because {error}", file=sys.stderr)
            return {}


def error_pct(value):
    return 100 * (value / NOMINAL - 1)


def late_span(run, before):
    """Start and end of the last 20 whole cycles that end by the given time."""
    whole = run.ends <= before
    if np.count_nonzero(whole) < LATE_CYCLES:
        raise cycles.WindowError(f"fewer than {LATE_CYCLES} whole cycles end by {before * 1e6:.1f} us")
    return run.starts[whole][-LATE_CYCLES], run.ends[whole][-1]


def late_error_pct(run, before):
    """Error of the mean over the last 20 whole cycles that end by the given time."""
    return error_pct(cycles.mean(run.time, run.wave["vout"], *late_span(run, before)))


def loop_figures(run):
    start, stop = cycles.cycle_window(run.edges, run.release)
    mean = cycles.mean(run.time, run.wave["vout"], start, stop)
    inside = (run.time >= start) & (run.time <= stop)

    load_power = cycles.mean(run.time, run.wave["vout"] ** 2 / LOAD_OHMS, start, stop)
    drawn = (run.wave["open"] - run.wave["coil"]) / HARVESTER_OHMS
    source_power = cycles.mean(run.time, run.wave["open"] * drawn, start, stop)
    if source_power <= 0:
        raise cycles.WindowError("the harvester delivers no power in the window")

    step = run.step_time()
    if step < stop:
        raise cycles.WindowError(f"the load step at {step * 1e6:.1f} us comes before the window ends")
    settling = (run.time > run.release) & (run.time < step)
    figures = {
        "vout_error_pct": error_pct(mean),
        "late_error_pct": late_error_pct(run, step),
        "release_peak_pct": error_pct(run.wave["vout"][settling].max()),
        "efficiency_pct": 100 * load_power / source_power,
        "ripple_pct": 100 * np.ptp(run.wave["vout"][inside]) / NOMINAL,
        "vc_window_v": cycles.mean(run.time, run.wave["vc"], start, stop),
        "idle_ns": 1e9 * least_idle(run, run.release, run.edges[-1]),
        "window_start_us": 1e6 * start,
        "window_end_us": 1e6 * stop,
    }
    figures.update(run.margin_figures(step))
    return figures


def least_idle(run, start, stop):
    """Shortest time in a cycle with neither the switch nor the rectifier conducting."""
    gate_on = run.wave["gate"] > 0.5 * run.rail
    diode_on = run.wave["sw"] > run.wave["vout"] + 0.1
    busy = (gate_on | diode_on).astype(float)
    window = run.edges[(run.edges >= start) & (run.edges <= stop)]
    idle = [(b - a) - cycles.integral(run.time, busy, a, b) for a, b in zip(window[:-1], window[1:])]
    return min(idle)


def loadstep_figures(run):
    step = run.step_time()
    if not (run.ends <= step).any():
        raise cycles.WindowError("no whole cycle precedes the load step")
    settled = cycles.mean(run.time, run.wave["vout"], *late_span(run, step))
    after = run.time >= step
    lowest = int(np.argmin(np.where(after, run.wave["vout"], np.inf)))
    droop = 100 * (settled - run.wave["vout"][lowest]) / NOMINAL

    later = run.starts >= step
    outside = np.abs(error_pct(run.means)) > BAND_PCT
    if not later.any():
        raise cycles.WindowError("no whole cycle follows the load step")
    if outside[later][-1]:
        raise cycles.WindowError("the last cycle mean of the record still lies outside 2%")
    stray = np.nonzero(later & outside)[0]
    recovered = run.ends[stray[-1]] if len(stray) else step
    figures = {"droop_pct": droop, "recovery_us": 1e6 * (recovered - step), "settled_v": settled,
               "late_error_pct": late_error_pct(run, run.time[-1])}

    # The ripple window opens after the droop's lowest point, so that the
    # droop itself is not read as ripple when the output never left 2%.
    opening = max(recovered, run.time[lowest])
    closing = opening + RIPPLE_SPAN
    period = float(np.median(np.diff(run.edges)))
    if run.edges[-1] < closing - 2 * period:
        raise cycles.WindowError(f"the record ends {1e6 * (run.edges[-1] - opening):.1f} us after the droop "
                                 "and recovery, short of 50 us")
    span = (run.starts >= opening) & (run.ends <= closing)
    if np.count_nonzero(span) < 2:
        raise cycles.WindowError("fewer than two whole cycles lie in the 50 us after recovery")
    figures["ripple_pct"] = 100 * np.ptp(run.means[span]) / NOMINAL
    figures["ripple_start_us"] = 1e6 * opening
    figures["idle_ns"] = 1e9 * least_idle(run, run.release, run.edges[-1])
    figures.update(run.margin_figures(step))
    return figures


BENCHES = {"loop": loop_figures, "loadstep": loadstep_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a closed-loop bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--record", help="the wrdata file (default: BENCH.data in $SIGNOFF_DIR)")
    parser.add_argument("--step-means", metavar="CSV", help="also write the cycle means after the load step")
    parser.add_argument("--source", default="", help="the run named in the first line of that file")
    arguments = parser.parse_args(argv)
    path = arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.data"
    try:
        run = Run(path)
        figures = BENCHES[arguments.bench](run)
        if arguments.step_means:
            margin.write_means(arguments.step_means, *run.step_response(run.step_time()),
                               f"{arguments.bench} bench, {arguments.source or path}")
    except (records.RecordError, cycles.WindowError, margin.FitError) as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
