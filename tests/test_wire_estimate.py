# ---------------------------------------------------------------------------
# test_wire_estimate.py  drawn-wire capacitance against known answers
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import wire_estimate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wire_estimate"

# Metal2 wire 100 x 0.3 um: 30 um2 at 18.180 aF/um2 and 200.6 um of edge at 34.798 aF/um
WIRE_FF = (30.0 * 18.180 + 200.6 * 34.798) * 1e-3

# Poly bar 10 x 0.5 um with a 2 um gate in its middle: two 4 x 0.5 um pieces
GATE_LINE_FF = (4.0 * 87.433 + 18.0 * 44.537) * 1e-3


def run_folder(tmp_path, layout=True):
    """A run folder as signoff leaves it, with the case's netlists and a GDS drawn here."""
    cells = tmp_path / "cells" / "cell"
    cells.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "flat.ext", cells)
    shutil.copy(CASES / "flat.spice", cells)
    shutil.copy(CASES / "cell.spice", tmp_path / "netlists")
    if layout:
        drawing = db.Layout()
        drawing.dbu = 0.001
        top = drawing.create_cell("flat")
        for (layer, datatype), box in [((10, 0), (0, 0, 100, 0.3)), ((5, 0), (0, 10, 10, 10.5)),
                                       ((1, 0), (4, 9, 6, 11)), ((8, 0), (0, -5, 1, -4))]:
            top.shapes(drawing.layer(layer, datatype)).insert(db.DBox(*box))
        drawing.write(str(cells / "flat.gds"))
    return tmp_path


def test_known_wires(tmp_path):
    rows = wire_estimate.table(run_folder(tmp_path), "cell", ["wire", "gate"])
    assert [row[0] for row in rows] == ["wire", "gate"]
    wire, gate = rows
    assert wire[1] == pytest.approx(6.0) and wire[2] == pytest.approx(5.0)
    assert gate[1] == pytest.approx(1.5) and gate[2] == pytest.approx(0.5)
    assert wire[3] == pytest.approx(WIRE_FF, rel=1e-3)
    assert gate[3] == pytest.approx(GATE_LINE_FF, rel=1e-3)


def test_rows_follow_the_order_asked(tmp_path):
    rows = wire_estimate.table(run_folder(tmp_path), "cell", ["gate", "wire"])
    assert [row[0] for row in rows] == ["gate", "wire"]
    assert rows[1][3] == pytest.approx(WIRE_FF, rel=1e-3)


def test_printed_table(tmp_path, capsys):
    assert wire_estimate.main([str(run_folder(tmp_path)), "cell", "wire"]) == 0
    line = capsys.readouterr().out.splitlines()[-1]
    assert line == f"| wire | 6.00 | 5.00 | {WIRE_FF:.2f} | {6.0 / WIRE_FF:.2f} |"


def test_unknown_net_fails(tmp_path):
    with pytest.raises(ValueError):
        wire_estimate.table(run_folder(tmp_path), "cell", ["ramp"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_estimate.table(run_folder(tmp_path, layout=False), "cell", ["wire"])


def test_missing_extraction_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells" / "cell" / "flat.ext").unlink()
    with pytest.raises(FileNotFoundError):
        wire_estimate.table(folder, "cell", ["wire"])


def test_garbled_node_fails(tmp_path):
    folder = run_folder(tmp_path)
    ext = folder / "cells" / "cell" / "flat.ext"
    ext.write_text(ext.read_text().replace('node "a_0_0#" 1 100 0 0 m2', 'node "a_0_0#" 1'))
    with pytest.raises(ValueError):
        wire_estimate.table(folder, "cell", ["wire"])


def test_garbled_capacitor_fails(tmp_path):
    folder = run_folder(tmp_path)
    netlist = folder / "netlists" / "cell.spice"
    netlist.write_text(netlist.read_text().replace("Cw2 gate vss 5e-16", "Cw2 gate vss five"))
    with pytest.raises(ValueError):
        wire_estimate.table(folder, "cell", ["wire"])


def test_device_count_mismatch_fails(tmp_path):
    folder = run_folder(tmp_path)
    netlist = folder / "netlists" / "cell.spice"
    netlist.write_text(netlist.read_text().replace(".ends", "X1 wire gate vss vss sg13_hv_nmos w=1u l=1u\n.ends"))
    with pytest.raises(ValueError):
        wire_estimate.table(folder, "cell", ["wire"])
