#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# losses.py  power of every loss term of the closed loop
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cycles  # noqa: E402
import loop_record  # noqa: E402
import records  # noqa: E402

# ---------------------------------------------------------------------------
# Bench stage
# ---------------------------------------------------------------------------

HARVESTER_OHMS = 5.0
COIL_OHMS      = 0.5
CORE_OHMS      = 5.53e3
LOAD_OHMS      = 10e3
COIL_HENRIES   = 22e-6
STORE_FARADS   = 100e-9

COLUMNS = {
    "vout":       "v(vout)",
    "sw":         "v(sw)",
    "en":         "v(en)",
    "clk":        "v(xdut.clk)",
    "open":       "v(xstage.oc)",
    "coil_in":    "v(xstage.coil_in)",
    "coil_mid":   "v(xstage.coil_mid)",
    "controller": "i(vmeter_controller)",
    "driver":     "i(vmeter_driver)",
    "switch":     "i(vmeter_switch)",
    "harvester":  "i(v.xstage.vharvest)",
    "coil":       "i(l.xstage.lcoil)",
    "core":       "@r.xstage.rcore[i]",
    "store":      "@c.xstage.cstore[i]",
}

# Two routes to one current agree to the simulator's tolerances, so a
# wider gap means a misread column or a wrong sign.
ROUTE_TOLERANCE = 0.01

TERMS = ("source", "harvester_resistance", "coil_resistance", "core_loss", "rectifier", "switch",
         "driver", "controller", "load", "stored_energy_change", "residual")
LOSSES = ("harvester_resistance", "coil_resistance", "core_loss", "rectifier", "switch", "driver", "controller")


class RouteError(Exception):
    """Two routes to one current that disagree."""


# ---------------------------------------------------------------------------
# Record and window
# ---------------------------------------------------------------------------

def read(path):
    data = records.read_record(path, list(COLUMNS.values()))
    wave = {key: data[name] for key, name in COLUMNS.items()}
    return data["time"], wave


def window(time, wave, first=150, last=200):
    """Start and end of cycles first to last after the release, by the clock."""
    rail = float(np.median(wave["vout"]))
    if rail < 0.5:
        raise records.RecordError(f"the output never rose (median {rail:.3f} V)")
    edges = cycles.rising_edges(time, wave["clk"], 0.5 * rail, 0.25 * rail)
    release = cycles.rising_edges(time, wave["en"], 0.5 * rail, 0.25 * rail)
    if len(release) == 0:
        raise records.RecordError("EN never rises")
    return cycles.cycle_window(edges, release[0], first, last)


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

def currents(wave):
    """Stage currents from the voltages across its resistors and the switch meter."""
    harvester = (wave["open"] - wave["coil_in"]) / HARVESTER_OHMS
    coil = (wave["coil_mid"] - wave["sw"]) / COIL_OHMS
    core = (wave["coil_in"] - wave["sw"]) / CORE_OHMS
    return {"harvester": harvester, "coil": coil, "core": core, "rectifier": coil + core - wave["switch"]}


def route_checks(time, wave, start, stop):
    """Relative gap between two routes to each stage current over the window."""
    def mean(signal):
        return cycles.mean(time, signal, start, stop)

    def rms(signal):
        return np.sqrt(mean(signal**2))

    current = currents(wave)
    into_output = wave["store"] + wave["vout"] / LOAD_OHMS + wave["controller"] + wave["driver"]
    pairs = {
        "harvester_mean": (mean(current["harvester"]), mean(-wave["harvester"])),
        "coil_rms": (rms(current["coil"]), rms(wave["coil"])),
        "core_rms": (rms(current["core"]), rms(wave["core"])),
        "rectifier_mean": (mean(current["rectifier"]), mean(into_output)),
    }
    gaps = {}
    for name, (first, second) in pairs.items():
        scale = max(abs(first), abs(second))
        if scale == 0:
            raise RouteError(f"{name}: both routes read zero")
        gaps[name] = abs(first - second) / scale
    wide = {name: gap for name, gap in gaps.items() if gap > ROUTE_TOLERANCE}
    if wide:
        shown = ", ".join(f"{name} {100 * gap:.3g}%" for name, gap in wide.items())
        raise RouteError(f"two routes to a stage current disagree: {shown}")
    return gaps


# ---------------------------------------------------------------------------
# Power terms
# ---------------------------------------------------------------------------

def breakdown(time, wave, start, stop):
    """Mean power of each term over the window, in W."""
    def mean(signal):
        return cycles.mean(time, signal, start, stop)

    current = currents(wave)
    vout = wave["vout"]
    terms = {
        "source": mean(wave["open"] * current["harvester"]),
        "harvester_resistance": mean(current["harvester"] ** 2 * HARVESTER_OHMS),
        "coil_resistance": mean(current["coil"] ** 2 * COIL_OHMS),
        "core_loss": mean(current["core"] ** 2 * CORE_OHMS),
        "rectifier": mean((wave["sw"] - vout) * current["rectifier"]),
        # port power over whole cycles, so the switch-node charge dumped at
        # turn-on is included along with conduction
        "switch": mean(wave["sw"] * wave["switch"]),
        "driver": mean(vout * wave["driver"]),
        "controller": mean(vout * wave["controller"]),
        "load": mean(vout**2 / LOAD_OHMS),
    }
    if terms["source"] <= 0:
        raise cycles.WindowError("the harvester delivers no power in the window")

    def stored(moment):
        voltage = np.interp(moment, time, vout)
        coil = np.interp(moment, time, current["coil"])
        return 0.5 * STORE_FARADS * voltage**2 + 0.5 * COIL_HENRIES * coil**2

    terms["stored_energy_change"] = (stored(stop) - stored(start)) / (stop - start)
    terms["residual"] = (terms["source"] - terms["load"] - sum(terms[name] for name in LOSSES)
                         - terms["stored_energy_change"])
    return terms


def efficiency_pct(terms):
    return 100 * terms["load"] / terms["source"]


def analyse(path):
    time, wave = read(path)
    start, stop = window(time, wave)
    gaps = route_checks(time, wave, start, stop)
    return breakdown(time, wave, start, stop), gaps, (start, stop)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Power of every loss term over cycles 150 to 200 after release.")
    parser.add_argument("record", nargs="?", help="the wrdata file (default: losses.data in $SIGNOFF_DIR)")
    loop_record.add_record_options(parser)
    arguments = parser.parse_args(argv)
    loop_record.check_record_options(parser, arguments)
    path = arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "losses.data"

    try:
        terms, gaps, (start, stop) = analyse(path)
        source = terms["source"]
        if arguments.csv:
            checks = ", ".join(f"{name} {100 * gap:.3g}%" for name, gap in gaps.items())
            extra = [f"window: cycles 150 to 200 after release, {start * 1e6:.4f} to {stop * 1e6:.4f} us",
                     f"efficiency: {efficiency_pct(terms):.4g}%",
                     f"gap between two routes to each stage current: {checks}"]
            comments = loop_record.provenance(loop_record.command_line(__file__, argv), arguments.corner,
                                              arguments.source, extra)
            rows = [(name, f"{1e6 * terms[name]:.6g}", f"{100 * terms[name] / source:.4f}") for name in TERMS]
            loop_record.write_csv(arguments.csv, comments, ["term", "power_uw", "share_of_source_pct"], rows)
    except (records.RecordError, cycles.WindowError, RouteError, loop_record.FigureError) as error:
        print(f"error: losses: {error}", file=sys.stderr)
        return 1

    for name in TERMS:
        print(f"{name}_uw = {1e6 * terms[name]:.6g}")
    print(f"efficiency_pct = {efficiency_pct(terms):.6g}")
    print(f"residual_pct = {100 * terms['residual'] / source:.6g}")
    print(f"route_gap_pct = {100 * max(gaps.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
