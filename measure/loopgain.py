#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loopgain.py  loop gain from tones on the reference
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_record  # noqa: E402
import records  # noqa: E402

TONES_HZ = (10e3, 20e3, 40e3, 80e3)
START = 125e-6
STOP = 325e-6
REFERENCE = "v(vref)"
FEEDBACK = "v(xdut.fb)"

# share of a period by which a window may miss a whole number of them
PERIOD_TOLERANCE = 1e-3
# a reference tone below this share of the largest one counts as absent
ABSENT_TONE = 1e-3


class ToneError(Exception):
    """A window, a set of tones or a loop gain that gives no answer."""


# ---------------------------------------------------------------------------
# Phasors
# ---------------------------------------------------------------------------

def tone_phasors(time, signal, tones_hz, start, stop):
    """Complex amplitude of each tone over the window, so A cos(wt + p) gives A exp(jp)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(signal) != len(time):
        raise ToneError("the record needs at least two samples, with one value for each")
    if not time[0] <= start < stop <= time[-1]:
        raise ToneError(f"{start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")

    span = stop - start
    for tone in tones_hz:
        periods = span * tone
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise ToneError(f"{span * 1e6:.6g} us holds {periods:.6g} periods of {tone:g} Hz, not a whole number")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    steps = np.diff(points)

    phasors = []
    for tone in tones_hz:
        product = values * np.exp(-2j * math.pi * tone * points)
        phasors.append(2 * np.sum(steps * (product[1:] + product[:-1]) / 2) / span)
    return np.array(phasors)


def closed_loop(time, reference, feedback, tones_hz, start, stop):
    """Feedback over reference at each tone, H = T/(1 + T)."""
    driven = tone_phasors(time, reference, tones_hz, start, stop)
    answered = tone_phasors(time, feedback, tones_hz, start, stop)
    weak = np.abs(driven) < ABSENT_TONE * np.max(np.abs(driven))
    if np.max(np.abs(driven)) == 0 or weak.any():
        absent = [f"{tone:g} Hz" for tone, low in zip(tones_hz, weak) if low] or ["every tone"]
        raise ToneError(f"the reference holds no {', '.join(absent)}")
    return answered / driven


def loop_gain(h):
    return h / (1 - h)


# ---------------------------------------------------------------------------
# Crossover and margin
# ---------------------------------------------------------------------------

def crossover(tones_hz, t):
    """Frequency where |T| falls through 1, and 180 degrees plus the phase of T there."""
    tones = np.asarray(tones_hz, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(tones) < 2 or len(t) != len(tones) or np.any(np.diff(tones) <= 0):
        raise ToneError("crossover needs two or more tones in rising order, with one loop gain each")

    magnitude = np.log(np.abs(t))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falls) == 0:
        shown = ", ".join(f"{abs(value):.3g}" for value in t)
        raise ToneError(f"no pair of tones brackets |T| = 1 (|T| = {shown})")
    k = falls[0]

    span = np.log(tones[k + 1]) - np.log(tones[k])
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    frequency = math.exp(np.log(tones[k]) + share * span)

    # The phase of a negative-feedback loop gain lies between -360 and 0
    # degrees, so the unwrapped list is moved by whole turns to put it there.
    phase = np.degrees(np.unwrap(np.angle(t)))
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    turns = math.ceil(at_crossover / 360.0)
    at_crossover -= 360.0 * turns
    return frequency, 180.0 + at_crossover


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def analyse(path, tones_hz=TONES_HZ, start=START, stop=STOP, reference=REFERENCE, feedback=FEEDBACK):
    data = records.read_record(path, [reference, feedback])
    h = closed_loop(data["time"], data[reference], data[feedback], tones_hz, start, stop)
    t = loop_gain(h)
    frequency, margin = crossover(tones_hz, t)
    return h, t, frequency, margin


def loop_phase_deg(t):
    """Unwrapped phase of T, with the first tone between -360 and 0 degrees."""
    phase = np.degrees(np.unwrap(np.angle(np.asarray(t, dtype=complex))))
    return phase - 360.0 * math.ceil(phase[0] / 360.0)


def table(tones_hz, h, t):
    rows = []
    for tone, closed, gain, phase in zip(tones_hz, h, t, loop_phase_deg(t)):
        rows.append((f"{tone:g}", f"{abs(closed):.6g}", f"{math.degrees(np.angle(closed)):.4f}",
                     f"{20 * math.log10(abs(gain)):.4f}", f"{phase:.4f}"))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Loop gain from tones on the reference of a closed-loop record.")
    parser.add_argument("record", nargs="?", help="the wrdata file (default: loopgain.data in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=START, help="window start, s")
    parser.add_argument("--stop", type=float, default=STOP, help="window end, s")
    parser.add_argument("--reference", default=REFERENCE, help="column of the reference")
    parser.add_argument("--feedback", default=FEEDBACK, help="column of the feedback")
    loop_record.add_record_options(parser)
    arguments = parser.parse_args(argv)
    loop_record.check_record_options(parser, arguments)
    path = arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "loopgain.data"

    try:
        h, t, frequency, margin = analyse(path, TONES_HZ, arguments.start, arguments.stop,
                                          arguments.reference, arguments.feedback)
        if arguments.csv:
            window = f"window: {arguments.start * 1e6:g} to {arguments.stop * 1e6:g} us, " \
                     f"crossover {frequency / 1e3:.4g} kHz, phase margin {margin:.4g} deg"
            comments = loop_record.provenance(loop_record.command_line(__file__, argv), arguments.corner,
                                              arguments.source, [window])
            header = ["tone_hz", "closed_loop_magnitude", "closed_loop_phase_deg", "loop_gain_db",
                      "loop_gain_phase_deg"]
            loop_record.write_csv(arguments.csv, comments, header, table(TONES_HZ, h, t))
    except (records.RecordError, ToneError, loop_record.FigureError) as error:
        print(f"error: loopgain: {error}", file=sys.stderr)
        return 1

    print(f"crossover_khz = {frequency / 1e3:.6g}")
    print(f"phase_margin_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
