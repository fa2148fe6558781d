# ---------------------------------------------------------------------------
# records.py  read ngspice wrdata records, tag written ones
# ---------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class RecordError(Exception):
    """A record that is missing, garbled or too short to measure."""


# The records and figures that a run of the generators rewrites do not count
# as a change of the sources they were made from.
OUTPUTS = [":(exclude)doc/records", ":(exclude)doc/figures"]


def revision():
    """Revision of the work tree, for the first lines of a record that the project writes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *OUTPUTS],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git describe failed: {error}") from None
    return f"{head}-dirty" if changed else head


def finite(text):
    """The finite number that text spells, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_record(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: the record is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise RecordError(f"{path}: the first line is not a header that starts with 'time'")
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: a field is not a number: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}
