#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# summary.py  figures of the main closed-loop run, with units
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_record  # noqa: E402

CELLS = ["bias_reference", "oscillator", "pwm_comparator", "error_amplifier", "feedback_divider",
         "gate_driver", "power_switch"]

# figure, what it is, unit
FIGURES = [
    ("vout_error_pct",   "output error, mean over cycles 150 to 200 after release", "%"),
    ("late_error_pct",   "output error, mean over the last 20 cycles before the step", "%"),
    ("release_peak_pct", "highest output after release, above 1.8 V", "%"),
    ("efficiency_pct",   "efficiency into 10 kohm, cycles 150 to 200", "%"),
    ("ripple_pct",       "output ripple, peak to peak, cycles 150 to 200", "%"),
    ("vc_window_v",      "amplifier output VC, cycles 150 to 200", "V"),
    ("idle_ns",          "least idle time in a cycle, release to end", "ns"),
    ("phase_margin_deg", "phase margin, estimated from the 18 uA step", "deg"),
]


# The margin fit may refuse a record, which the loop bench then prints no figure for.
OPTIONAL = {"phase_margin_deg"}


class SummaryError(Exception):
    """A run folder that lacks a figure or a netlist."""


def netlists(folder):
    """Which netlist the run took for each cell: extracted layout or schematic."""
    found = {}
    for cell in CELLS:
        extracted = folder / "netlists" / f"{cell}.spice"
        schematic = folder / "netlists" / f"{cell}.schematic.spice"
        if extracted.is_file() and "extracted" in extracted.read_text(errors="replace").split("\n", 1)[0]:
            found[cell] = "extracted layout"
        elif schematic.is_file():
            found[cell] = "schematic"
        else:
            raise SummaryError(f"{folder}/netlists holds no netlist of {cell}")
    return found


def summary(folder, corner, vin):
    folder = Path(folder)
    run = folder / "spec" / "loop" / f"{corner}_vin_{vin:g}" / "post.log"
    try:
        figures = loop_record.read_figures(run, [name for name, _, _ in FIGURES if name not in OPTIONAL])
    except loop_record.FigureError as error:
        raise SummaryError(str(error)) from None
    lines = [f"LUBRO closed loop at {corner}, {vin:g} V harvester, 10 kohm load ({run.parent})", "",
             "Netlists of this run:"]
    lines += [f"  {cell:<18} {kind}" for cell, kind in netlists(folder).items()]
    lines += ["", f"  {'figure':<62} {'value':>10}  unit"]
    lines += [f"  {text:<62} {figures[name]:>10.4g}  {unit}" if name in figures else
              f"  {text:<62} {'none':>10}  (the fit was refused)" for name, text, unit in FIGURES]
    lines += ["", "This is one run at one corner and input. The rows of the specification are judged",
              "over every corner and input by `make test`."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the main closed-loop run.")
    parser.add_argument("folder", help="run folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vin", type=float, default=0.5)
    arguments = parser.parse_args(argv)
    try:
        print(summary(arguments.folder, arguments.corner, arguments.vin))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
