#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fake_model.py  stand-in model runner with a fixed answer
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--parameters", required=True)
parser.add_argument("--vin", type=float, required=True)
parser.add_argument("--out", required=True)
arguments = parser.parse_args()

parameters = json.loads(Path(arguments.parameters).read_text())
if "divider_ratio" not in parameters:
    print("error: no divider_ratio", file=sys.stderr)
    sys.exit(1)
print(f"settled_v = {1.2 / parameters['divider_ratio'] + 0.1 * arguments.vin:.6g}")
