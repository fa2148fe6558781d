# ---------------------------------------------------------------------------
# draw.py  KLayout drawing of the LUBRO core blocks
# ---------------------------------------------------------------------------
#
# Run by `make layout`:
#   klayout -zz -r layout/draw.py -rd out=build/gds [-rd cells=oscillator,...]
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os

import pya

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# least width of a routed wire on each metal
WIDTH = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3, "TopMetal1": 1.64}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Placed:
    """A PCell instance, with its shapes in the block's coordinates."""

    def __init__(self, block, instance):
        self.block = block
        self.instance = instance
        self.box = instance.dbbox()

    def shapes(self, layer, datatype=0):
        """Boxes of one layer, sorted left to right and then bottom to top."""
        layout = self.block.layout
        index = layout.find_layer(layer, datatype)
        if index is None:
            return []
        found = []
        iterator = self.instance.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        found = [box.transformed(self.instance.dcplx_trans) for box in found]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def pins(self):
        """Metal1 terminals, sorted left to right and then bottom to top."""
        return self.shapes(8, 0)

    def gates(self):
        """Gate poly of a transistor, one box a finger."""
        return self.shapes(5, 0)


class Block:
    """One cell of the core being drawn."""

    def __init__(self, layout, library, name):
        self.layout = layout
        self.library = library
        self.cell = layout.create_cell(name)
        self.name = name

    def device(self, kind, x, y, rotation=0, mirror=False, **parameters):
        """Place a kit PCell with its origin at (x, y); parameters are strings such as '2u'."""
        declaration = self.library.layout().pcell_declaration(kind)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        transform = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        instance = self.cell.insert(pya.DCellInstArray(variant, transform))
        return Placed(self, instance)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(left, right), min(bottom, top),
                                                max(left, right), max(bottom, top)))

    def hwire(self, layer, y, left, right, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, left - half, y - half, right + half, y + half)

    def vwire(self, layer, x, bottom, top, width=None):
        half = (width or WIDTH[layer]) / 2
        self.box(layer, x - half, bottom - half, x + half, top + half)

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        """A via stack from the kit's PCell, centred on (x, y)."""
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top,
                           vn_columns=columns, vn_rows=rows)

    def port(self, name, layer, left, bottom, right, top):
        """A labelled pin rectangle on metal, in the block's top cell."""
        layer_number = LAYERS[layer][0]
        pin = self.layout.layer(layer_number, 2)
        box = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(pin).insert(box)
        self.box(layer, left, bottom, right, top)
        self.cell.shapes(pin).insert(pya.DText(name, pya.DTrans(box.center().x, box.center().y)))


# ---------------------------------------------------------------------------
# feedback_divider
# ---------------------------------------------------------------------------

def feedback_divider(block):
    # Eight rhigh units in columns D B A B B A B D, A the two top units and B
    # the four bottom units, so both halves share one centroid.
    length, pitch = 203.0, 2.5
    order = ["dummy1", "low1", "high1", "low2", "low3", "high2", "low4", "dummy2"]
    units = {}
    for column, name in enumerate(order):
        units[name] = block.device("rhigh", column * pitch, 0, w="1u", l=f"{length}u", b="0")

    def end(name, upper):
        pins = sorted(units[name].pins(), key=lambda box: box.bottom)
        return pins[1] if upper else pins[0]

    # stubs from a unit's end to a track, with a via onto the Metal2 track
    def drop(name, upper, track):
        pin = end(name, upper)
        x = pin.center().x
        y = pin.center().y
        block.vwire("Metal1", x, min(y, track), max(y, track))
        block.via(x, track)
        return x

    # ends at the top of the string
    top_tracks = {"high1": length + 2, "low1": length + 3, "low3": length + 4}
    left = drop("high1", True, top_tracks["high1"])
    right = drop("high2", True, top_tracks["high1"])
    block.hwire("Metal2", top_tracks["high1"], left, right)
    left = drop("low1", True, top_tracks["low1"])
    right = drop("low2", True, top_tracks["low1"])
    block.hwire("Metal2", top_tracks["low1"], left, right)
    left = drop("low3", True, top_tracks["low3"])
    right = drop("low4", True, top_tracks["low3"])
    block.hwire("Metal2", top_tracks["low3"], left, right)

    # ends at the bottom
    fb_track, top_track, vss_track = -2.0, -3.0, -4.5
    left = drop("low1", False, fb_track)
    right = drop("high2", False, fb_track)
    block.hwire("Metal2", fb_track, left, right)
    block.port("fb", "Metal2", right - 0.15, fb_track - 0.15, right + 0.15, fb_track + 0.15)

    low2, low3 = end("low2", False), end("low3", False)
    block.box("Metal1", low2.left, low2.bottom, low3.right, low2.top)

    x = drop("high1", False, top_track)
    block.port("top", "Metal2", x - 0.5, top_track - 0.15, x + 0.5, top_track + 0.15)

    # Dummies have both ends on vss: a Metal2 line over each body joins its
    # top end to the vss track.
    ties = [drop("low4", False, vss_track)]
    for name in ("dummy1", "dummy2"):
        x = drop(name, False, vss_track)
        block.via(x, end(name, True).center().y)
        block.vwire("Metal2", x, vss_track, end(name, True).center().y)
        ties.append(x)

    # substrate ties under the vss track
    tap_y = vss_track - 2.5
    tap = block.device("ptap1", 0, tap_y - 0.39, w=f"{7 * pitch + 1}u", l="0.78u")
    for x in ties:
        block.vwire("Metal1", x, tap_y, vss_track)
    block.hwire("Metal2", vss_track, min(ties), max(ties))
    block.port("vss", "Metal2", min(ties) - 0.15, vss_track - 0.15, min(ties) + 0.15, vss_track + 0.15)
    return tap


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

BLOCKS = {
    "feedback_divider": feedback_divider,
}


def main():
    names = globals().get("cells") or ",".join(BLOCKS)
    out = globals().get("out") or "build/gds"
    os.makedirs(out, exist_ok=True)
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        raise SystemExit("error: the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH")
    for name in names.split(","):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        block = Block(layout, library, name)
        BLOCKS[name](block)
        # PCell variants become plain cells, so that Magic reads the GDS alone
        block.cell.flatten(True)
        layout.write(os.path.join(out, f"{name}.gds"))
        print(f"wrote {out}/{name}.gds")


main()
