#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# temperature_record.py  oscillator frequency against temperature, as CSV
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import records  # noqa: E402

CONFIG = "corners/temperature.toml"
CORNERS = ["tt_m40", "tt_0", "tt", "tt_60", "tt_85", "tt_105",
           "slow_cold", "ss_27", "ss_105", "ff_m40", "ff_27", "fast_hot"]
VDD = 1.8
RUNS = "build/signoff/temperature"
SOURCE = ("transistors, extracted oscillator (bias reference and PWM comparator extracted too, "
          "gate driver and power switch schematic)")

TITLE = re.compile(r"^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C\b")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
FREQUENCY = re.compile(r"^frequency_mhz\s*=\s*(\S+)\s*$")
EXTRACTED = [f"* {cell}, extracted by Magic" for cell in ("bias_reference", "oscillator", "pwm_comparator")]


class RunError(Exception):
    """A run folder that is missing, garbled or not the extracted oscillator."""


def signoff_command(runs=RUNS):
    return (f"signoff sim {CONFIG} oscillator --corner {','.join(CORNERS)} --at vdd={VDD:g} -j 3 "
            f"--out {runs}")


def revision():
    try:
        return records.revision()
    except records.RecordError as error:
        raise RunError(str(error)) from None


# ---------------------------------------------------------------------------
# One run folder
# ---------------------------------------------------------------------------

def number(text, what, where):
    value = records.finite(text)
    if value is None:
        raise RunError(f"{where}: {what} is not a number: {text[:30]}")
    return value


def read_text(path):
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


def read_run(folder):
    """Process, temperature, rail and frequency of one oscillator run."""
    folder = Path(folder)
    deck = folder / "run.sp"
    lines = read_text(deck)
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise RunError(f"{deck}:1: not a title line of the form '* run at PROCESS, VDD V, TEMP C'")
    process = title.group(1)
    vdd = number(title.group(2), "the title's rail", deck)
    temp = number(title.group(3), "the title's temperature", deck)

    # deck lines against the title
    temps = [match.group(1) for match in map(TEMPERATURE.match, lines) if match]
    rails = [match.group(1) for match in map(SUPPLY.match, lines) if match]
    if len(temps) != 1 or number(temps[0], ".temp", deck) != temp:
        raise RunError(f"{deck}: .temp lines {temps} do not give the title's {temp:g} C")
    if not rails or any(number(rail, ".param vdd", deck) != vdd for rail in rails):
        raise RunError(f"{deck}: .param vdd lines {rails} do not all give the title's {vdd:g} V")

    cells = folder / "cells.spice"
    headings = {line.strip() for line in read_text(cells)}
    missing = [line[2:].split(",")[0] for line in EXTRACTED if line not in headings]
    if missing:
        raise RunError(f"{cells}: {', '.join(missing)} not extracted")

    log = folder / "run.log"
    found = [match.group(1) for match in map(FREQUENCY.match, read_text(log)) if match]
    if len(found) != 1:
        raise RunError(f"{log}: {len(found)} frequency_mhz lines, expected exactly one")
    frequency = number(found[0], "frequency_mhz", log)
    if frequency <= 0:
        raise RunError(f"{log}: frequency_mhz is {frequency:g}")
    return {"process": process, "temp_c": temp, "vdd_v": vdd, "frequency_mhz": frequency}


def read_runs(runs, corners=CORNERS, vdd=VDD):
    """One row for each corner, from its folder under spec/oscillator."""
    rows = []
    for corner in corners:
        folder = Path(runs) / "spec" / "oscillator" / f"{corner}_vdd_{vdd:g}"
        if not folder.is_dir():
            raise RunError(f"{folder}: no run of corner {corner} at {vdd:g} V")
        row = read_run(folder)
        if row["vdd_v"] != vdd:
            raise RunError(f"{folder}: run at {row['vdd_v']:g} V, expected {vdd:g} V")
        rows.append({"corner": corner, **row})
    return rows


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def write_record(path, rows, generator, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    order = {"tt": 0, "ss": 1, "ff": 2}
    rows = sorted(rows, key=lambda row: (order.get(row["process"], 3), row["process"], row["temp_c"]))
    with open(path, "w", newline="") as handle:
        for line in ["generated, do not edit", f"generator: {generator}", f"command: {command}",
                     f"revision: {revision()}", f"source: {SOURCE}"]:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "process", "temp_c", "vdd_v", "frequency_mhz"])
        for row in rows:
            writer.writerow([row["corner"], row["process"], f"{row['temp_c']:g}", f"{row['vdd_v']:g}",
                             f"{row['frequency_mhz']:.6g}"])
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write the oscillator's frequency against temperature.")
    parser.add_argument("--runs", default=RUNS, help="--out folder of the signoff sim run")
    parser.add_argument("--csv", default="doc/records/frequency_temperature.csv")
    arguments = parser.parse_args(argv)
    generator = shlex.join(["python3", "doc/temperature_record.py", *argv])
    try:
        rows = read_runs(arguments.runs)
        write_record(arguments.csv, rows, generator, signoff_command(arguments.runs))
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['corner']:10s} {row['process']} {row['temp_c']:5g} C {row['vdd_v']:g} V  "
              f"{row['frequency_mhz']:.4f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
