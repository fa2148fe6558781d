#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_record.py  CSV records of loop runs
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

LOOP_FIGURES = ("vout_error_pct", "late_error_pct", "release_peak_pct", "efficiency_pct", "ripple_pct",
                "vc_window_v", "idle_ns", "window_start_us", "window_end_us", "phase_margin_deg")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
# a figure that the bench's post script declined to give, with its reason
NOTE_LINE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*: no figure, because ")


class FigureError(Exception):
    """A figure list that is missing, garbled or incomplete."""


# ---------------------------------------------------------------------------
# Provenance and writing
# ---------------------------------------------------------------------------

def revision():
    try:
        return records.revision()
    except records.RecordError as error:
        raise FigureError(str(error)) from None


def command_line(script, argv):
    """The command as typed from the project's root."""
    return shlex.join(["python3", str(Path(script).resolve().relative_to(ROOT)), *argv])


def provenance(command, corner, source, extra=()):
    """Comment lines that open every CSV record."""
    return ["generated, do not edit", f"command: {command}", f"corner: {corner}",
            f"revision: {revision()}", f"source: {source}", *extra]


def write_csv(path, comments, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    return path


def add_record_options(parser):
    parser.add_argument("--csv", help="write the CSV record here")
    parser.add_argument("--corner", help="corner of the run, for the record")
    parser.add_argument("--source", help="netlist of the run, for the record (transistors, extracted core)")


def check_record_options(parser, arguments):
    if arguments.csv and not (arguments.corner and arguments.source):
        parser.error("--csv needs --corner and --source")


# ---------------------------------------------------------------------------
# Figures printed by a loop run
# ---------------------------------------------------------------------------

def read_figures(path, required=LOOP_FIGURES):
    """Figures of a 'name = number' list, in the order printed; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such figure list")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or NOTE_LINE.match(line.strip()):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: not a figure: {line.strip()[:60]}")
        name, text = match.groups()
        value = records.finite(text)
        if value is None:
            raise FigureError(f"{path}:{number}: {name} is not a number: {text[:30]}")
        if name in figures:
            raise FigureError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise FigureError(f"{path}: no figure {', '.join(missing)}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Record the figures that a loop run printed.")
    parser.add_argument("figures", help="post.log of the run")
    parser.add_argument("--vin", type=float, required=True, help="harvester voltage of the run, V")
    add_record_options(parser)
    arguments = parser.parse_args(argv)
    check_record_options(parser, arguments)
    try:
        figures = read_figures(arguments.figures)
        if arguments.csv:
            comments = provenance(command_line(__file__, argv), arguments.corner, arguments.source,
                                  [f"input: {arguments.vin:g} V harvester, 10 kohm load"])
            write_csv(arguments.csv, comments, ["figure", "value"],
                      [(name, f"{value:.6g}") for name, value in figures.items()])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
