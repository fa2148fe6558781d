# ---------------------------------------------------------------------------
# test_layout.py  fill exclusion of the drawn core blocks
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parent.parent
BLOCKS = ["bias_reference", "oscillator", "pwm_comparator", "error_amplifier", "feedback_divider"]

# Metal1 to TopMetal2
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
NOFILL = 23

# Activ and GatPoly nofill against diffusion, poly and the resistor marks
FRONT_END_NOFILL = {"Activ": 1, "GatPoly": 5}
DEVICES          = {"Activ": (1, 0), "GatPoly": (5, 0), "PolyRes": (128, 0), "RES": (24, 0)}
CLEARANCE        = 1.0


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def region(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    found = db.Region()
    for cell in layout.top_cells():
        found += db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def fill_faults(path):
    """Fill-exclusion shapes of a GDS that Magic would read as obstructions over wiring or devices."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.top_cells():
        raise ValueError(f"{path} holds no cell")

    faults = []
    for name, layer in METALS.items():
        shapes = region(layout, layer, NOFILL)
        if not shapes.is_empty():
            faults.append(f"{name} nofill ({layer}/{NOFILL}) drawn, {shapes.area() * layout.dbu ** 2:.2f} um2")

    # Sized one database unit short of the clearance, so that exactly 1 um passes.
    reach = int(round(CLEARANCE / layout.dbu)) - 1
    devices = db.Region()
    for layer, datatype in DEVICES.values():
        devices += region(layout, layer, datatype)
    near = devices.sized(reach)
    for name, layer in FRONT_END_NOFILL.items():
        shapes = region(layout, layer, NOFILL)
        touching = shapes & near
        if not touching.is_empty():
            box = touching.bbox().to_dtype(layout.dbu)
            faults.append(f"{name} nofill ({layer}/{NOFILL}) within {CLEARANCE} um of a device at {box}")
    return faults


# ---------------------------------------------------------------------------
# Drawn blocks
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every block drawn by layout/draw.py into a folder of its own."""
    out = tmp_path_factory.mktemp("gds")
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    environment = dict(os.environ)
    environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                        "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "draw.py"), "-rd", f"out={out}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_fill_exclusion(drawn, block):
    assert fill_faults(drawn / f"{block}.gds") == []


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_keeps_fill_off(drawn, block):
    # every block marks some area, so an empty helper would show here
    layout = db.Layout()
    layout.read(str(drawn / f"{block}.gds"))
    assert region(layout, 160, 0).area() * layout.dbu ** 2 > 100.0


# ---------------------------------------------------------------------------
# Planted layouts
# ---------------------------------------------------------------------------

def planted(path, shapes):
    """A one-cell GDS of (layer, datatype, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")
    for layer, datatype, *box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


GATE = (5, 0, 0.0, 0.0, 0.5, 2.0)


def test_metal_nofill_fails(tmp_path):
    gds = planted(tmp_path / "metal.gds", [GATE, (10, 23, 10.0, 10.0, 20.0, 20.0)])
    faults = fill_faults(gds)
    assert len(faults) == 1 and "Metal2" in faults[0]


def test_top_metal_nofill_fails(tmp_path):
    gds = planted(tmp_path / "top.gds", [(134, 23, 0.0, 0.0, 5.0, 5.0), (8, 23, 0.0, 0.0, 1.0, 1.0)])
    faults = fill_faults(gds)
    assert len(faults) == 2
    assert any("TopMetal2" in fault for fault in faults) and any("Metal1" in fault for fault in faults)


def test_no_met_filler_passes(tmp_path):
    gds = planted(tmp_path / "filler.gds", [GATE, (160, 0, -5.0, -5.0, 5.0, 5.0)])
    assert fill_faults(gds) == []


def test_activ_nofill_over_gate_fails(tmp_path):
    gds = planted(tmp_path / "activ.gds", [GATE, (1, 23, 0.2, 0.5, 3.0, 1.0)])
    faults = fill_faults(gds)
    assert len(faults) == 1 and "Activ" in faults[0]


def test_gatpoly_nofill_near_resistor_fails(tmp_path):
    # 0.5 um beside a resistor mark that has no poly drawn under it
    gds = planted(tmp_path / "near.gds", [(128, 0, 0.0, 0.0, 10.0, 0.5), (5, 23, 0.0, 1.0, 10.0, 3.0)])
    faults = fill_faults(gds)
    assert len(faults) == 1 and "GatPoly" in faults[0]


def test_nofill_at_the_clearance_passes(tmp_path):
    gds = planted(tmp_path / "clear.gds", [GATE, (1, 23, 1.5, 0.0, 4.0, 2.0), (5, 23, -3.0, -3.0, -1.0, 3.0)])
    assert fill_faults(gds) == []


def test_nofill_just_inside_the_clearance_fails(tmp_path):
    gds = planted(tmp_path / "inside.gds", [GATE, (5, 23, 1.49, 0.0, 4.0, 2.0)])
    assert len(fill_faults(gds)) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fill_faults(tmp_path / "oscillator.gds")


def test_empty_layout_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(FileNotFoundError):
        fill_faults(empty)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(RuntimeError):
        fill_faults(garbled)
