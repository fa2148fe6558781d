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
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0),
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
        self.fill_areas = []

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

    # substrate ties under the vss track and along both long sides
    tap_y = vss_track - 2.5
    left, right = -1.98, 7 * pitch + 1 + 1.2
    tie_strip(block, left, tap_y - 0.39, right + 0.78, tap_y + 0.39)
    for x in (left, right):
        tie_strip(block, x, tap_y + 0.39, x + 0.78, length + 0.5)
        block.box("Metal1", x + 0.14, tap_y - 0.25, x + 0.64, tap_y + 0.53)
    for x in ties:
        block.vwire("Metal1", x, tap_y, vss_track)
    block.hwire("Metal2", vss_track, min(ties), max(ties))
    block.port("vss", "Metal2", min(ties) - 0.15, vss_track - 0.15, min(ties) + 0.15, vss_track + 0.15)

    no_fill(block, left - 0.03, tap_y - 0.42, right + 0.81, length + 4.2)


# ---------------------------------------------------------------------------
# Substrate ties and fill exclusion
# ---------------------------------------------------------------------------

# Activ and GatPoly nofill, and NoMetFiller, which keeps the kit's fill off
# every metal. The metal nofill datatypes (x/23) are never drawn, because
# Magic reads them as obstructions between the wires and the substrate and
# drops the wiring capacitance above them.
NO_FILL = [(1, 23), (5, 23), (160, 0)]

# Magic reads Activ nofill onto the plane that holds poly and paints it over
# any poly outside diffusion, which erases resistor bodies and gate ends, and
# both nofill layers shield the fringe of a resistor body from the substrate.
# They are therefore cut back by 1 um from diffusion, poly and the resistor
# marks, where the fill rules keep fill out anyway.
NO_FILL_CLEAR = [(1, 0), (5, 0), (14, 0), (24, 0), (28, 0), (128, 0)]
NO_FILL_MARGIN = 1.0


def tie_strip(block, left, bottom, right, top):
    """A ptap1 strip over the box, with Metal1 along its whole length."""
    block.device("ptap1", left, bottom, w=f"{round(right - left, 3)}u", l=f"{round(top - bottom, 3)}u")
    block.box("Metal1", left + 0.14, bottom + 0.14, right - 0.14, top - 0.14)


def no_fill(block, left, bottom, right, top):
    """Keep the kit's fill off a matched or precision area, drawn once the block is complete."""
    block.fill_areas.append(pya.DBox(left, bottom, right, top))


def draw_no_fill(block):
    """Fill exclusion of every marked area, Activ and GatPoly nofill clear of the finished block's devices."""
    dbu = block.layout.dbu
    areas = pya.Region()
    for area in block.fill_areas:
        areas.insert(area.to_itype(dbu))
    areas.merge()
    cleared = pya.Region()
    for layer in NO_FILL_CLEAR:
        index = block.layout.find_layer(*layer)
        if index is not None:
            cleared += pya.Region(block.cell.begin_shapes_rec(index))
    cleared = cleared.sized(int(round(NO_FILL_MARGIN / dbu)))
    for layer, datatype in NO_FILL:
        shape = areas - cleared if datatype == 23 else areas
        block.cell.shapes(block.layout.layer(layer, datatype)).insert(shape)


# ---------------------------------------------------------------------------
# error_amplifier
# ---------------------------------------------------------------------------

# intermediate metals of a via stack get a patch, so that no pad is under the least area
PATCH = 0.6


def stack(block, x, y, bottom, top):
    """A via stack from bottom to top metal, with patches on the metals between."""
    order = ["GatPoly"] + METALS
    low, high = order.index(bottom), order.index(top)
    for layer in order[low + 1:high]:
        if layer != "TopMetal1":
            block.box(layer, x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    block.via(x, y, bottom, top)


class Mos:
    """A kit MOSFET with its Metal1 strips, gate poly and diffusion in block coordinates."""

    def __init__(self, block, kind, x, y, w, l, ng=1):
        self.block = block
        self.placed = block.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.strips = self.placed.pins()
        self.gates = self.placed.gates()
        self.bottom = y
        self.top = y + w / ng
        self.x = x

    def strip_to(self, index, y, via=True):
        """Extend one Metal1 strip from the diffusion to y, with a via onto Metal2 there."""
        strip = self.strips[index]
        if y > self.top:
            self.block.box("Metal1", strip.left, self.top - 0.1, strip.right, y + 0.105)
        else:
            self.block.box("Metal1", strip.left, y - 0.105, strip.right, self.bottom + 0.1)
        if via:
            self.block.via(strip.center().x, y)
        return strip.center().x

    def gate_bar(self, below=True):
        """Poly across all fingers beyond the diffusion, with one contact; returns its centre."""
        left, right = self.gates[0].left, self.gates[-1].right
        if below:
            edge = min(g.bottom for g in self.gates)
            self.block.box("GatPoly", left, edge - 0.5, right, edge)
            y = edge - 0.25
        else:
            edge = max(g.top for g in self.gates)
            self.block.box("GatPoly", left, edge, right, edge + 0.5)
            y = edge + 0.25
        x = self.gates[0].center().x
        self.block.via(x, y, "GatPoly", "Metal1")
        return x, y

    def gate_to(self, y, below=True):
        """Gate contact and a Metal1 stub to a Metal2 track at y."""
        x, yc = self.gate_bar(below)
        self.block.vwire("Metal1", x, min(y, yc), max(y, yc), 0.26)
        self.block.via(x, y)
        return x


def amplifier_dummy(block, mos, rail_y):
    """Tie a dummy off: gate, source and drain strapped to the rail's tie strip at rail_y."""
    _, gate_y = mos.gate_bar(below=True)
    for strip in mos.strips:
        block.box("Metal1", strip.left, min(gate_y - 0.08, rail_y), strip.right, max(gate_y + 0.08, rail_y))
    block.box("Metal1", mos.strips[0].left, gate_y - 0.08, mos.strips[-1].right, gate_y + 0.08)


def error_amplifier(block):
    b = block

    # columns of Metal3 that join the Metal2 tracks, left and right of the devices
    col = {"vss": -6.5, "en": -5.5, "ibias": -4.5, "vref": -3.5, "fb": -2.5,
           "tail": 88.0, "mirror": 89.0, "nbias": 90.0, "vc": 91.0, "zero": 92.0}
    spans = {name: [] for name in col}

    def track(name, y, x0):
        """A Metal2 track at y over the points x0 (one or a list) to the net's column, with a via onto it."""
        xs = (list(x0) if isinstance(x0, (list, tuple)) else [x0]) + [col[name]]
        b.hwire("Metal2", y, min(xs), max(xs))
        b.via(col[name], y, "Metal2", "Metal3")
        spans[name].append(y)

    # ---------------------------------------------------------------------
    # 1:7 NMOS tail mirror, one row with the diode in the middle
    # ---------------------------------------------------------------------
    # The dummy right of the diode makes the row odd, so that the diode takes
    # its centre while the tail units' centroid stays within 0.14 of a pitch.
    t_nbias, t_tail, t_vss = -1.5, 3.0, -3.0
    ptap_y = 4.39
    order = ["dummy", "t1", "t2", "t3", "t4", "bias", "dummy", "t5", "t6", "t7", "dummy"]
    tail_pitch = 6.0
    gates, drains = [], []
    for i, name in enumerate(order):
        m = Mos(b, "nmosHV", i * tail_pitch, 0.0, 2, 4)
        if name == "dummy":
            amplifier_dummy(b, m, ptap_y)
            continue
        gates.append(m.gate_to(t_nbias))
        m.strip_to(0, ptap_y, via=False)
        if name == "bias":
            bias_drain = m.strip_to(1, t_nbias)
        else:
            drains.append(m.strip_to(1, t_tail))
    track("tail", t_tail, drains)
    track("nbias", t_nbias, gates + [bias_drain])
    row_end = (len(order) - 1) * tail_pitch + 4.68
    b.box("ThickGateOx", -0.27, -0.52, row_end + 0.27, 2.52)
    b.device("ptap1", -7.0, 4.0, w=f"{row_end + 7.0}u", l="0.78u")

    # ---------------------------------------------------------------------
    # Input pair, cross-quad: rows D A B D and D B A D, A = xmn_fb, B = xmn_ref
    # ---------------------------------------------------------------------
    r1, r2 = 9.0, 40.0
    g1_fb, g1_ref = 7.5, 6.5
    t1, ma, v, mb, t2 = 35.0, 36.0, 37.0, 38.0, 39.0
    g2_fb, g2_ref = 66.5, 67.5
    ptap2_y = 69.0
    cols_x = [0.0, 5.18, 13.74, 22.30]
    rows = [(r1, ["d", "A", "B", "d"], True), (r2, ["d", "B", "A", "d"], False)]
    starts = {"fb": [], "vref": [], "t1": [], "t2": [], "ma": [], "mb": [], "v": []}
    for ry, names, bottom_row in rows:
        for x, name in zip(cols_x, names):
            if name == "d":
                m = Mos(b, "nmosHV", x, ry, 25, 3, 1)
                gx, gy = m.gate_bar(below=bottom_row)
                ytap = 4.39 if bottom_row else ptap2_y + 0.39
                for k in (0, 1):
                    strip = m.strips[k]
                    if bottom_row:
                        b.box("Metal1", strip.left, ytap, strip.right, ry + 0.1)
                    else:
                        b.box("Metal1", strip.left, ry + 25 - 0.1, strip.right, ytap)
                b.box("Metal1", m.strips[0].left, gy - 0.08, m.strips[1].right, gy + 0.08)
                continue
            m = Mos(b, "nmosHV", x, ry, 50, 3, 2)
            net = "fb" if name == "A" else "vref"
            if bottom_row:
                gy = g1_fb if net == "fb" else g1_ref
                m.gate_to(gy, below=True)
                starts[net].append((gy, m.gates[0].center().x))
                sy = t1
                dy = ma if name == "A" else v
            else:
                gy = g2_fb if net == "fb" else g2_ref
                m.gate_to(gy, below=False)
                starts[net].append((gy, m.gates[0].center().x))
                sy = t2
                dy = mb if name == "A" else v
            starts["t1" if bottom_row else "t2"] += [m.strip_to(0, sy), m.strip_to(2, sy)]
            key = {ma: "ma", mb: "mb", v: "v"}[dy]
            starts[key].append(m.strip_to(1, dy))
    for net in ("fb", "vref"):
        for gy, gx in starts[net]:
            track(net, gy, gx)
    track("tail", t1, starts["t1"])
    track("tail", t2, starts["t2"])
    track("mirror", ma, starts["ma"])
    track("mirror", mb, starts["mb"])
    track("vc", v, starts["v"])
    b.box("ThickGateOx", -0.27, r1 - 0.52, 22.30 + 3.68 + 0.27, r2 + 25.52)

    # closed substrate ring: the tail row's strip, the strip above and two sides
    ring_left, ring_right = -1.78, 27.0
    b.device("ptap1", -7.0, ptap2_y, w=f"{ring_right + 0.78 + 7.0}u", l="0.78u")
    for x in (ring_left, ring_right):
        tie_strip(b, x, 4.78, x + 0.78, ptap2_y)
        b.box("Metal1", x + 0.14, 4.14, x + 0.64, ptap2_y + 0.64)
    b.box("Metal1", -7.0 + 0.18, ptap2_y + 0.14, ring_right + 0.6, ptap2_y + 0.64)
    no_fill(b, ring_left, 4.0, ring_right + 0.78, ptap2_y + 0.78)

    # ---------------------------------------------------------------------
    # PMOS: 2:1 bias b1 b3 b2, mirror D O O D, enable switches
    # ---------------------------------------------------------------------
    p0 = 76.0
    g_m, g_i, g_en = 72.0, 73.0, 74.0
    d_ibias, d_nbias, d_mirror, d_vc, d_zero = 83.0, 84.0, 85.0, 86.0, 87.0
    ntap_y = 89.0
    vdd_y = ntap_y + 0.5
    # Each matched group has a dummy at both ends, gate and diffusion on vdd.
    pm = [("dummy", 0.0, 4, 2), ("b1", 4.0, 4, 2, g_i, d_ibias), ("b3", 8.0, 4, 2, g_i, d_nbias),
          ("b2", 12.0, 4, 2, g_i, d_ibias), ("dummy", 16.0, 4, 2),
          ("dummy", 20.0, 6, 8), ("dio1", 30.0, 6, 8, g_m, d_mirror), ("out1", 40.0, 6, 8, g_m, d_vc),
          ("out2", 50.0, 6, 8, g_m, d_vc), ("dio2", 60.0, 6, 8, g_m, d_mirror), ("dummy", 70.0, 6, 8),
          ("pullup", 80.0, 1, 0.4, g_en, d_vc), ("short", 83.0, 1, 0.4, g_en, d_zero)]
    first = {}
    for name, x, w, l, *nets in pm:
        m = Mos(b, "pmosHV", x, p0, w, l)
        if name == "dummy":
            amplifier_dummy(b, m, vdd_y)
            continue
        gy, dy = nets
        first.setdefault(gy, []).append(m.gate_to(gy, below=True))
        if name == "short":
            # source on vc, drain on zero
            first.setdefault(d_vc, []).append(m.strip_to(0, d_vc))
        else:
            m.strip_to(0, vdd_y, via=False)
        first.setdefault(dy, []).append(m.strip_to(1, dy))
    track("ibias", g_i, first[g_i])
    track("mirror", g_m, first[g_m])
    track("en", g_en, first[g_en])
    track("ibias", d_ibias, first[d_ibias])
    track("nbias", d_nbias, first[d_nbias])
    track("mirror", d_mirror, first[d_mirror])
    track("vc", d_vc, first[d_vc])
    track("zero", d_zero, first[d_zero])
    b.box("ThickGateOx", -0.62, p0 - 0.62, 83.0 + 1.70, p0 + 6.62)
    b.box("NWell", -1.5, 71.0, 86.0, 91.0)
    b.device("ntap1", -1.0, ntap_y, w="87u", l="1u")

    # ---------------------------------------------------------------------
    # C1 five 70 um plates (3 + 2), C2 in the sixth place; R1 above them
    # ---------------------------------------------------------------------
    x0, y0, pitch = 104.0, 0.0, 72.0
    places = [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1)]
    for i, j in places:
        b.device("cmim", x0 + i * pitch, y0 + j * pitch, w="70u", l="70u")
    c2x, c2y = x0 + 2 * pitch, y0 + pitch
    b.device("cmim", c2x, c2y, w="25.8u", l="25.8u")
    # bottom plates joined on Metal5 by bridges narrower than the slit width
    m5 = (x0 - 3.0, y0 - 4.0, x0 + 2 * pitch + 71.0, y0 + pitch + 71.0)
    for i, j in [(0, 0), (1, 0), (0, 1)]:
        px, py = x0 + i * pitch, y0 + j * pitch
        b.box("Metal5", px + 69.0, py + 30.0, px + pitch + 1.0, py + 40.0)
    for i in (0, 1):
        px = x0 + i * pitch
        b.box("Metal5", px + 30.0, y0 + 69.0, px + 40.0, y0 + pitch + 1.0)
    b.box("Metal5", c2x + 8.0, y0 + 69.0, c2x + 18.0, c2y + 1.0)
    b.box("Metal5", x0 - 3.0, y0 - 4.0, x0 + 1.0, y0 + 10.0)
    # top plates joined on TopMetal1
    for i, j in [(0, 0), (1, 0), (0, 1)]:
        px, py = x0 + i * pitch, y0 + j * pitch
        b.box("TopMetal1", px + 69.0, py + 30.0, px + pitch + 1.0, py + 40.0)
    for i in (0, 1):
        px = x0 + i * pitch
        b.box("TopMetal1", px + 30.0, y0 + 69.0, px + 40.0, y0 + pitch + 1.0)
    # vss onto the bottom plates
    stack(b, x0 - 2.0, t_vss, "Metal2", "Metal5")
    b.hwire("Metal2", t_vss, col["vss"], x0 - 2.0)
    b.via(col["vss"], t_vss, "Metal2", "Metal3")
    spans["vss"].append(t_vss)
    # zero from the first top plate of the upper row
    zy = y0 + pitch + 32.5
    b.box("TopMetal1", x0 - 8.0, zy - 2.5, x0 + 1.0, zy + 2.5)
    stack(b, x0 - 7.0, zy, "Metal2", "TopMetal1")
    track("zero", zy, x0 - 7.0)
    # vc from C2 upwards
    cy = m5[3] + 3.0
    cx = c2x + 12.9
    b.box("TopMetal1", cx - 2.5, c2y + 25.0, cx + 2.5, cy + 1.0)
    stack(b, cx, cy, "Metal2", "TopMetal1")
    track("vc", cy, cx)

    # R1: six rppd strips side by side, joined in series by Metal1 links
    ry0 = cy + 4.0
    strips = []
    for k in range(6):
        r = b.device("rppd", x0 + 239.0, ry0 + 2.0 * k, rotation=90, w="0.5u", l="238u", b="0")
        pins = sorted(r.pins(), key=lambda box: box.left)
        strips.append((pins[0], pins[-1]))
    for k in range(5):
        side = 1 if k % 2 == 0 else 0
        lo, hi = strips[k][side], strips[k + 1][side]
        b.box("Metal1", lo.left, lo.bottom, lo.right, hi.top)
    end_vc, end_zero = strips[0][0], strips[5][0]
    b.via(end_vc.center().x, end_vc.center().y)
    b.vwire("Metal2", end_vc.center().x, cy, end_vc.center().y)
    b.via(end_zero.center().x, end_zero.center().y)
    track("zero", end_zero.center().y, end_zero.center().x)

    # Substrate ties along both long sides of R1, joined at the right end. The
    # lower one reaches vss through a Metal5 tab from the C1 bottom plates.
    r1_low, r1_high = ry0 - 1.78, ry0 + 10.5 + 1.0
    r1_left, r1_right = x0 - 0.5, x0 + 241.0
    for y in (r1_low, r1_high):
        tie_strip(b, r1_left, y, r1_right, y + 0.78)
    b.vwire("Metal1", r1_right - 0.5, r1_low + 0.39, r1_high + 0.39)
    tab_x = x0 + 21.0
    b.box("Metal5", tab_x - 1.0, y0 + pitch + 69.0, tab_x + 1.0, r1_low + 0.39 + 0.5)
    stack(b, tab_x, r1_low + 0.39, "Metal1", "Metal5")
    no_fill(b, r1_left, r1_low, r1_right, r1_high + 0.78)
    no_fill(b, x0 - 4.0, y0 - 5.0, x0 + 2 * pitch + 72.0, y0 + pitch + 72.0)

    # ---------------------------------------------------------------------
    # substrate ties joined, columns and ports
    # ---------------------------------------------------------------------
    stack(b, col["vss"], 4.39, "Metal1", "Metal3")
    spans["vss"].append(4.39)
    stack(b, col["vss"], ptap2_y + 0.39, "Metal1", "Metal3")
    spans["vss"].append(ptap2_y + 0.39)
    spans["en"].append(80.0)
    spans["vc"].append(100.0)
    for name, ys in spans.items():
        if len(ys) > 1:
            b.vwire("Metal3", col[name], min(ys), max(ys))
        elif ys:
            b.vwire("Metal3", col[name], ys[0] - 1.0, ys[0] + 1.0)

    def label(name, x, y):
        b.port(name, "Metal3", x - 0.15, y - 0.5, x + 0.15, y + 0.5)

    label("vss", col["vss"], 30.0)
    label("fb", col["fb"], 30.0)
    label("vref", col["vref"], 30.0)
    label("ibias", col["ibias"], 78.0)
    label("en", col["en"], 78.0)
    label("vc", col["vc"], 100.0)
    b.port("vdd", "Metal1", 1.0, vdd_y - 0.3, 3.0, vdd_y + 0.3)


# ---------------------------------------------------------------------------
# bias_reference
# ---------------------------------------------------------------------------

# Metal2 tracks between the NMOS and PMOS rows, bottom to top. Nets that only
# the NMOS row reaches lie below those of the PMOS row, so a stub rising from
# one row never meets a stub falling from the other.
BIAS_REFERENCE_TRACKS = ["vss", "ptat", "ibias_osc", "ibias_pwm", "ibias_ea", "ibias_drv",
                         "pgate", "kick", "ngate", "vdd"]
BIAS_REFERENCE_TRACK_BOTTOM = 11.0
BIAS_REFERENCE_TRACK_PITCH  = 0.9


def bias_reference_wire(block, wires, left, bottom, right, top, net):
    """A Metal1 box, refused where it comes near another net's Metal1 from this registry."""
    for other in wires:
        if other[4] == net:
            continue
        apart_x = max(other[0] - right, left - other[2])
        apart_y = max(other[1] - top, bottom - other[3])
        if apart_x < 0.25 and apart_y < 0.25:
            raise RuntimeError(f"Metal1 of {net} meets {other[4]} near ({left:.2f}, {bottom:.2f})")
    wires.append((left, bottom, right, top, net))
    block.box("Metal1", left, bottom, right, top)


def bias_reference_stub(block, wires, pin, y, net):
    """Extend a terminal strip vertically to height y."""
    bias_reference_wire(block, wires, pin.left, min(pin.bottom, y - 0.15),
                        pin.right, max(pin.top, y + 0.15), net)


def bias_reference_gate_bar(block, devices, below):
    """Join the gates of a row by a poly bar beyond the active, contacted under a Metal1 strap."""
    gates = [gate for device in devices for gate in device.gates()]
    if below:
        edge = min(gate.bottom for gate in gates)
        bar = (edge - 0.5, edge)
    else:
        edge = max(gate.top for gate in gates)
        bar = (edge, edge + 0.5)
    y = (bar[0] + bar[1]) / 2
    block.box("GatPoly", gates[0].left, bar[0], gates[-1].right, bar[1])
    for gate in gates:
        block.via(gate.center().x, y, "GatPoly", "Metal1")
    block.hwire("Metal1", y, gates[0].center().x, gates[-1].center().x)
    return y


def bias_reference_dummy(block, wires, device, outer, below, net):
    """Tie a dummy's gate to its outer terminal; returns the x of that terminal."""
    y = bias_reference_gate_bar(block, [device], below)
    gate = device.gates()[0]
    bias_reference_wire(block, wires, min(outer.left, gate.center().x), y - 0.15,
                        max(outer.right, gate.center().x), y + 0.15, net)
    bias_reference_stub(block, wires, outer, y, net)
    return outer.center().x


def bias_reference_thick_oxide(block, devices):
    """Cover a row with one ThickGateOx box, since the PCells' own boxes leave gaps under TGO.e."""
    boxes = [box for device in devices for box in device.shapes(44, 0)]
    cover = pya.DBox(min(box.left for box in boxes), min(box.bottom for box in boxes),
                     max(box.right for box in boxes), max(box.top for box in boxes))
    block.cell.shapes(block.layout.layer(44, 0)).insert(cover)


def bias_reference(block):
    wires = []
    track_y = {net: BIAS_REFERENCE_TRACK_BOTTOM + BIAS_REFERENCE_TRACK_PITCH * index
               for index, net in enumerate(BIAS_REFERENCE_TRACKS)}
    track_x = {net: [] for net in BIAS_REFERENCE_TRACKS}

    def to_track(pin, net):
        bias_reference_stub(block, wires, pin, track_y[net], net)
        block.via(pin.center().x, track_y[net])
        track_x[net].append(pin.center().x)

    def column_to_track(x, y, net):
        bias_reference_wire(block, wires, x - 0.15, min(y, track_y[net]) - 0.15,
                            x + 0.15, max(y, track_y[net]) + 0.15, net)
        block.via(x, track_y[net])
        track_x[net].append(x)

    # -----------------------------------------------------------------------
    # NMOS row
    # -----------------------------------------------------------------------

    # The diode sits in the middle of the row. The eight ratio units lie four
    # on each side of it, and each output pair is placed symmetrically about
    # it, so every mirror shares the diode's centroid. The sense unit needs no
    # matching and takes the last place before the right dummy.
    order = (["dummy", "ibias_osc", "ibias_pwm", "ibias_ea", "ibias_drv"] + ["ratio"] * 4
             + ["diode"] + ["ratio"] * 4
             + ["ibias_drv", "ibias_ea", "ibias_pwm", "ibias_osc", "sense", "dummy"])
    pitch = 5.6
    units = [block.device("nmosHV", index * pitch, 0, w="10u", l="4u", ng="1")
             for index in range(len(order))]
    active = [unit for name, unit in zip(order, units) if name != "dummy"]
    bias_reference_thick_oxide(block, units)
    ngate_y = bias_reference_gate_bar(block, active, below=True)

    tap_y = -2.81
    for name, unit in zip(order, units):
        source, drain = unit.pins()
        if name == "dummy":
            outer = source if unit is units[0] else drain
            x = bias_reference_dummy(block, wires, unit, outer, True, "vss")
            bias_reference_wire(block, wires, x - 0.08, tap_y, x + 0.08, ngate_y, "vss")
            to_track(source, "vss")
            to_track(drain, "vss")
        elif name == "ratio":
            to_track(source, "ptat")
            to_track(drain, "pgate")
        elif name == "diode":
            to_track(source, "vss")
            bias_reference_stub(block, wires, drain, ngate_y, "ngate")
            to_track(drain, "ngate")
        elif name == "sense":
            to_track(source, "vss")
            to_track(drain, "kick")
        else:
            to_track(source, "vss")
            to_track(drain, name)

    # substrate ties along the row, the start-up device and the resistors
    block.device("ptap1", -1.0, tap_y - 0.39, w="172u", l="0.78u")

    # -----------------------------------------------------------------------
    # PMOS mirror
    # -----------------------------------------------------------------------

    # Each device of the pair is drawn as two 1u halves in common centroid,
    # which LVS merges back into the schematic's 2u device.
    row_y = 21.0
    order = ["dummy", "mirror", "diode", "diode", "mirror", "dummy"]
    origin = 2.8
    halves = [block.device("pmosHV", origin + index * pitch, row_y, w="1u", l="4u", ng="1")
              for index in range(len(order))]
    pgate_y = bias_reference_gate_bar(block, halves[1:-1], below=False)
    well_ties = []
    for name, half in zip(order, halves):
        source, drain = half.pins()
        if name == "dummy":
            outer = source if half is halves[0] else drain
            well_ties.append(bias_reference_dummy(block, wires, half, outer, False, "vdd"))
            to_track(source, "vdd")
            to_track(drain, "vdd")
        elif name == "mirror":
            to_track(source, "vdd")
            to_track(drain, "ngate")
        else:
            to_track(source, "vdd")
            to_track(drain, "pgate")
            bias_reference_stub(block, wires, drain, pgate_y, "pgate")

    # -----------------------------------------------------------------------
    # Start-up pull-up chain
    # -----------------------------------------------------------------------

    chain_pitch = 11.6
    origin = 38.0
    chain = [block.device("pmosHV", origin + index * chain_pitch, row_y, w="0.3u", l="10u", ng="1")
             for index in range(6)]
    chain_y = bias_reference_gate_bar(block, chain, below=False)
    for upper, lower in zip(chain, chain[1:]):
        drain, source = upper.pins()[1], lower.pins()[0]
        bias_reference_wire(block, wires, drain.left, drain.bottom, source.right, drain.top,
                            f"pull{chain.index(upper) + 1}")
    to_track(chain[0].pins()[0], "vdd")
    last_drain = chain[-1].pins()[1]
    to_track(last_drain, "kick")
    ngate_x = last_drain.right + 1.0
    block.hwire("Metal1", chain_y, chain[-1].gates()[0].center().x, ngate_x)
    column_to_track(ngate_x, chain_y, "ngate")

    # well tie over both groups, reached through the mirror dummies
    well_y = 23.2
    block.device("ntap1", 2.5, well_y, w=f"{ngate_x - 2.5 - 1.0:.2f}u", l="1u")
    for x in well_ties:
        bias_reference_wire(block, wires, x - 0.08, pgate_y, x + 0.08, well_y + 0.5, "vdd")
    block.box("NWell", 1.5, row_y - 0.62, ngate_x - 0.5, well_y + 1.5)

    # -----------------------------------------------------------------------
    # Start-up device
    # -----------------------------------------------------------------------

    start = block.device("nmosHV", 113.0, 4.0, w="1u", l="1u", ng="1")
    source, drain = start.pins()
    to_track(source, "ngate")
    to_track(drain, "pgate")
    gate = start.gates()[0]
    contact_y = gate.bottom - 0.5
    block.box("GatPoly", gate.left, contact_y - 0.3, gate.right, gate.bottom)
    block.via(gate.center().x, contact_y, "GatPoly", "Metal1")
    bias_reference_wire(block, wires, gate.center().x - 0.25, contact_y - 0.18,
                        gate.center().x + 0.25, contact_y + 0.18, "kick")

    # The gate reaches kick through this one strap alone, so that a patch can
    # move it onto the source (the start-up leg fault).
    kick_x = drain.right + 1.0
    column_to_track(kick_x, contact_y, "kick")
    block.hwire("Metal1", contact_y, gate.center().x + 0.25, kick_x)

    # local substrate tie
    tie = block.device("ptap1", kick_x + 1.0, 3.0, w="1u", l="1u").pins()[0]
    column_to_track(tie.center().x, tie.center().y, "vss")

    # -----------------------------------------------------------------------
    # Gate-line capacitors
    # -----------------------------------------------------------------------

    cap_y = 23.0
    for left, top_net, bottom_net in ((118.0, "pgate", "vdd"), (132.0, "ngate", "vss")):
        block.device("cmim", left, cap_y, w="10u", l="10u")
        via_y = cap_y - 2.5
        top_x, bottom_x = left + 2.5, left + 7.5
        block.via(top_x, via_y, "Metal1", "TopMetal1", 2, 2)
        block.box("TopMetal1", top_x - 0.82, via_y - 0.82, top_x + 0.82, cap_y + 1.5)
        block.via(bottom_x, via_y, "Metal1", "Metal5", 2, 2)
        block.box("Metal5", bottom_x - 0.6, via_y - 0.6, bottom_x + 0.6, cap_y)
        column_to_track(top_x, via_y, top_net)
        column_to_track(bottom_x, via_y, bottom_net)

    # -----------------------------------------------------------------------
    # PTAT resistor
    # -----------------------------------------------------------------------

    right_end = 168.0
    segments = [block.device("rppd", right_end, -6.0 - 2.0 * index, rotation=90,
                             w="0.5u", l="170u", b="0") for index in range(3)]
    ends = [sorted(segment.pins(), key=lambda box: box.left) for segment in segments]

    def centre(box):
        return box.center().x, box.center().y

    (first_left, first_right), (second_left, second_right), (third_left, third_right) = ends
    block.vwire("Metal1", first_right.center().x, second_right.center().y, first_right.center().y)
    block.vwire("Metal1", second_left.center().x, third_left.center().y, second_left.center().y)

    # second substrate tie along the lower side, joined to vss at the right end
    lower_tap_y = -11.51
    tie_strip(block, -1.0, lower_tap_y - 0.39, 171.0, lower_tap_y + 0.39)
    x, y = centre(third_right)
    block.hwire("Metal1", y, x, x + 1.7)
    block.vwire("Metal1", x + 1.7, lower_tap_y, tap_y)

    # ptat leaves the track on a Metal2 column left of the rows
    ptat_x = -3.5
    x, y = centre(first_left)
    block.hwire("Metal1", y, ptat_x, x)
    block.via(ptat_x, y)
    block.vwire("Metal2", ptat_x, y, track_y["ptat"])
    track_x["ptat"].append(ptat_x)

    # -----------------------------------------------------------------------
    # Tracks and ports
    # -----------------------------------------------------------------------

    for net, xs in track_x.items():
        block.hwire("Metal2", track_y[net], min(xs), max(xs))
    for net in ["vdd", "vss", "ibias_osc", "ibias_pwm", "ibias_ea", "ibias_drv"]:
        x, y = min(track_x[net]), track_y[net]
        block.port(net, "Metal2", x - 0.15, y - 0.15, x + 0.85, y + 0.15)

    # fill kept off the resistor and the capacitors
    no_fill(block, -3.0, lower_tap_y - 0.42, 171.0, -4.0)
    for left in (118.0, 132.0):
        no_fill(block, left - 0.6, cap_y - 0.6, left + 10.6, cap_y + 10.6)


# ---------------------------------------------------------------------------
# Channel routing shared by the oscillator and the PWM comparator
# ---------------------------------------------------------------------------
#
# Devices stand in rows. Each row has a channel below it for the gates and one
# above it for sources, drains and taps, every terminal reaching its net's
# Metal3 track by a Metal2 stub. Nets met in more than one channel are joined
# by Metal4 spines that run over the rows near their terminals, never over the
# gate of a matched device. Switching nets are kept apart from the
# high-impedance ones.

TRACK_PITCH = 0.8
SPINE_PITCH = 1.2
DEVICE_GAP  = 0.8
TAP_GAP     = 1.5
STRIP_PITCH = 2.0

# space from a matched gate to any spine, and from a device group to its ring
KEEPOUT_GAP = 0.3
RING_GAP    = 1.0
RING_WIDTH  = 0.78

def oscillator_router(noisy):
    return {"tracks": [], "noisy": set(noisy), "keepout": []}


def oscillator_keepout(router, gates):
    """Keep spines off these gate boxes."""
    router["keepout"].extend(gates)


def oscillator_ring(block, left, bottom, right, top):
    """A closed ptap ring whose inner edge is the given box; returns its outer box."""
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    width = round(outer[2] - outer[0], 2)
    height = round(top - bottom, 2)
    block.device("ptap1", outer[0], outer[1], w=f"{width}u", l=f"{RING_WIDTH}u")
    block.device("ptap1", outer[0], top, w=f"{width}u", l=f"{RING_WIDTH}u")
    block.device("ptap1", outer[0], bottom, w=f"{RING_WIDTH}u", l=f"{height}u")
    block.device("ptap1", right, bottom, w=f"{RING_WIDTH}u", l=f"{height}u")

    # Metal1 over the corners, which the strips alone leave as notches
    for side in (outer[0], right):
        block.box("Metal1", side + 0.14, outer[1] + 0.3, side + RING_WIDTH - 0.14, outer[3] - 0.3)
    return outer


def oscillator_channel(block, router, terminals, base, upward):
    """Tracks for the terminals, above base when upward, else below it."""
    nets = []
    for net, *_ in terminals:
        if net not in nets:
            nets.append(net)

    # A vss track runs between the quiet nets and the switching ones.
    noisy = [net for net in nets if net in router["noisy"]]
    quiet = [net for net in nets if net not in router["noisy"] and net != "vss"]
    if noisy and quiet:
        nets = quiet + ["vss"] + noisy
    step = TRACK_PITCH if upward else -TRACK_PITCH
    track_y = {net: base + step * (index + 1) for index, net in enumerate(nets)}
    span = [x for _, x, *_ in terminals]

    for net, x, y, *layer in terminals:
        if not layer:
            block.via(x, y)
        block.vwire("Metal2", x, min(y, track_y[net]), max(y, track_y[net]))
        block.via(x, track_y[net], "Metal2", "Metal3")

    for net in nets:
        xs = [x for name, x, *_ in terminals if name == net]
        if net == "vss" and noisy and quiet:
            xs = [min(span), max(span)]
        router["tracks"].append((net, track_y[net], xs))
    return base + step * (len(nets) + 1)


def oscillator_row(block, router, bottom, devices, tap, matched=()):
    """One row of MOS devices with its two channels; returns the top.

    Devices whose gate net is in matched, the mirror units and the end
    dummies, keep spines off their gates."""
    kinds = {kind for kind, *_ in devices if kind != "gap"}
    pmos = kinds == {"pmosHV"}
    gate_nets = [unit[5] for unit in devices if unit[0] != "gap"]

    # gate channel
    channel_top = bottom + TRACK_PITCH * (len(set(gate_nets)) + 1)
    y = channel_top + 0.8

    up = []
    down = []

    # devices
    x = 1.0 + TAP_GAP
    first = x
    height = 0.0
    for unit in devices:
        if unit[0] == "gap":
            x += unit[1]
            continue
        kind, width, length, source, drain, gate = unit
        placed = block.device(kind, x, y, w=f"{width}u", l=f"{length}u", ng="1")
        pins = placed.pins()
        poly = placed.gates()[0]
        if gate in matched:
            oscillator_keepout(router, [poly])
        up.append((source, pins[0].center().x, pins[0].center().y))
        up.append((drain, pins[1].center().x, pins[1].center().y))
        block.box("GatPoly", poly.left, y - 0.71, poly.right, poly.bottom)
        block.via(poly.center().x, y - 0.53, "GatPoly", "Metal1")
        block.box("Metal1", poly.center().x - 0.18, y - 0.68, poly.center().x + 0.18, y - 0.38)
        down.append((gate, poly.center().x, y - 0.53))
        height = max(height, width)
        x += length + 0.68 + DEVICE_GAP
    last = x - DEVICE_GAP

    # Body tie as a strip along the top of the row, so that every device
    # stays well inside the latch-up distance to a tie.
    tie_y = y + height + 1.0
    tie_kind, tie_height = ("ntap1", 1.0) if pmos else ("ptap1", 0.78)
    tie = block.device(tie_kind, 0, tie_y, w=f"{round(last, 2)}u", l=f"{tie_height}u")
    tie_pin = max(tie.pins(), key=lambda box: box.area())
    up.insert(0, (tap, 0.5, tie_pin.center().y))

    # wells and implants over the whole row
    block.box("ThickGateOx", first - 0.62, y - 1.0, last + 0.62, y + height + 0.62)
    if pmos:
        block.box("NWell", -0.62, y - 0.62, last + 0.62, tie_y + tie_height + 0.62)
        block.box("pSD", first - 0.18, y - 0.4, last + 0.18, y + height + 0.4)

    oscillator_channel(block, router, down, channel_top, False)
    return oscillator_channel(block, router, up, tie_y + tie_height + 1.0, True)


def oscillator_comparator(block, router, bottom, pair, load, gain, inputs):
    """Comparator core: PMOS pair over its NMOS load inside a ptap ring, wired without tracks.

    pair, load and gain are (width, length); inputs names the two pair gates.
    The mirror and stage nets stay inside, so they carry only short Metal2."""
    pair_width, pair_length = pair
    extent = pair_length + 0.68

    # gate channel: the two inputs and vss, then the lower side of the ring
    channel_top = bottom + TRACK_PITCH * 4
    ring_bottom = channel_top + 0.4 + RING_WIDTH
    y = ring_bottom + RING_GAP + 0.71
    down = []
    up = []

    # NMOS: mirror diode, stage load, gain device
    pitch = max(2.5, load[1] + 2.0)
    nmos = []
    for x, (width, length) in zip((0.0, pitch, 2 * pitch), (load, load, gain)):
        nmos.append(block.device("nmosHV", x, y, w=f"{width}u", l=f"{length}u", ng="1"))
    height = max(load[0], gain[0])
    for placed in nmos:
        poly = placed.gates()[0]
        block.box("GatPoly", poly.left, y - 0.71, poly.right, poly.bottom)
    mirror_drain = nmos[0].pins()[1]
    stage_drain = nmos[1].pins()[1]
    gate = [placed.gates()[0] for placed in nmos]
    oscillator_keepout(router, gate[:2])

    # mirror gates joined by a poly bar, its contact strapped to the diode drain
    block.box("GatPoly", gate[0].left, y - 0.71, gate[1].right, y - 0.41)
    middle = round((gate[0].right + gate[1].left) / 2, 3)
    block.via(middle, y - 0.56, "GatPoly", "Metal1")
    block.box("Metal1", mirror_drain.left, y - 0.71, middle + 0.18, y - 0.41)
    block.box("Metal1", mirror_drain.left, y - 0.41, mirror_drain.right, mirror_drain.bottom)

    # stage drain strapped to the gain gate
    block.via(gate[2].center().x, y - 0.56, "GatPoly", "Metal1")
    block.box("Metal1", stage_drain.left, y - 0.71, gate[2].center().x + 0.18, y - 0.41)
    block.box("Metal1", stage_drain.left, y - 0.41, stage_drain.right, stage_drain.bottom)

    # substrate tie strip above the NMOS, sources strapped up to it
    tie_y = y + height + 1.0
    right = nmos[2].pins()[1].right + 0.3
    block.device("ptap1", -3.0, tie_y, w=f"{round(right + 3.0, 2)}u", l="0.78u")
    for placed in nmos:
        source = placed.pins()[0]
        block.box("Metal1", source.left, source.top, source.right, tie_y + 0.2)
    block.box("ThickGateOx", -0.62, y - 1.0, nmos[2].box.right + 0.35, y + height + 0.62)

    # PMOS pair, each drain straight over its NMOS drain
    pair_y = tie_y + 0.78 + 1.6
    pmos = []
    for drain in (mirror_drain, stage_drain):
        x = round(drain.center().x - (extent - 0.15), 3)
        pmos.append(block.device("pmosHV", x, pair_y, w=f"{pair_width}u", l=f"{pair_length}u", ng="1"))
    for placed, drain in zip(pmos, (mirror_drain, stage_drain)):
        top = placed.pins()[1]
        block.via(top.center().x, top.center().y)
        block.via(drain.center().x, drain.center().y)
        block.vwire("Metal2", drain.center().x, drain.center().y, top.center().y)
    oscillator_keepout(router, [placed.gates()[0] for placed in pmos])

    # Pair gates leave sideways on Metal1, then drop to the channel on Metal2
    # clear of the drain lines.
    left, right_pair = pmos[0].box.left + 0.62, pmos[1].box.right - 0.62
    exits = (left - 0.9, right_pair + 0.9)
    for placed, exit_x, net in zip(pmos, exits, inputs):
        poly = placed.gates()[0]
        center = poly.center().x
        block.box("GatPoly", poly.left, pair_y - 0.71, poly.right, poly.bottom)
        block.via(center, pair_y - 0.56, "GatPoly", "Metal1")
        block.box("Metal1", min(center - 0.18, exit_x - 0.15), pair_y - 0.71,
                  max(center + 0.18, exit_x + 0.15), pair_y - 0.41)
        block.via(exit_x, pair_y - 0.56)
        down.append((net, exit_x, pair_y - 0.56, "Metal2"))

    # well tie strip on the tail, sources strapped up to it
    tie_top = pair_y + pair_width + 1.0
    tie_left = left - 0.5
    block.device("ntap1", tie_left, tie_top, w=f"{round(right_pair + 0.5 - tie_left, 2)}u", l="1u")
    for placed in pmos:
        source = placed.pins()[0]
        block.box("Metal1", source.left, source.top, source.right, tie_top + 0.2)
    up.append(("tail", tie_left + 0.5, tie_top + 0.5))
    well = (tie_left - 0.62, pair_y - 0.62, right_pair + 1.12, tie_top + 1.62)
    block.box("NWell", *well)
    block.box("pSD", left - 0.18, pair_y - 0.4, right_pair + 0.18, pair_y + pair_width + 0.4)
    block.box("ThickGateOx", left - 0.62, pair_y - 1.0, right_pair + 0.62,
                    pair_y + pair_width + 0.62)

    # Closed substrate ring about pair and load. The inner tie reaches its
    # left side on Metal1, and vss leaves from its lower side.
    inner_left = min(-3.0, well[0]) - RING_GAP
    inner_right = max(right, well[2], nmos[2].box.right + 0.35) + RING_GAP
    ring = oscillator_ring(block, inner_left, ring_bottom, inner_right, well[3] + RING_GAP)
    block.box("Metal1", inner_left - 0.3, tie_y + 0.2, -2.5, tie_y + 0.58)
    down.append(("vss", ring[0] + 0.5, ring[1] + 0.39))
    no_fill(block, *ring)

    # gain output rises past the pair to the upper channel
    gain_drain = nmos[2].pins()[1]
    up.append(("gain", gain_drain.center().x, gain_drain.center().y))

    oscillator_channel(block, router, down, channel_top, False)
    return oscillator_channel(block, router, up, ring[3] + 0.4, True)


def oscillator_string(block, router, bottom, nodes, length):
    """Straight rppd strips in series, linked at alternate ends by Metal1, between two ptap strips."""
    count = len(nodes) - 1

    # substrate tie strips along both long sides, joined at the left end
    tie_left, tie_width = -3.5, round(length + 4.5, 2)
    low_tie = bottom + 0.2
    base = low_tie + 0.78 + RING_GAP + 0.2
    high_tie = base + (count - 1) * STRIP_PITCH + 0.5 + RING_GAP + 0.2
    for tie_y in (low_tie, high_tie):
        block.device("ptap1", tie_left, tie_y, w=f"{tie_width}u", l="0.78u")
    block.vwire("Metal1", -3.0, low_tie + 0.39, high_tie + 0.39)

    strips = []
    for index in range(count):
        y = base + (count - 1 - index) * STRIP_PITCH
        placed = block.device("rppd", length, y, rotation=90, w="0.5u", l=f"{length}u", b="0")
        strips.append(sorted(placed.pins(), key=lambda box: box.left))

    # Strip k runs from nodes[k] to nodes[k + 1], starting on the left when k
    # is even. Each joint is a Metal1 link between two ends.
    def side(index, node):
        starts_left = index % 2 == 0
        return 0 if (node == index) == starts_left else 1

    for index in range(count - 1):
        end = side(index, index + 1)
        upper, lower = strips[index][end], strips[index + 1][end]
        block.box("Metal1", upper.left, lower.bottom, upper.right, upper.top)

    # ends of the string
    first = strips[0][0]
    up = [(nodes[0], first.center().x, first.center().y)]
    end = side(count - 1, count)
    last = strips[count - 1][end]
    if end == 0:
        lead = last.left - 1.2
        block.box("Metal1", lead - 0.3, last.bottom, last.right, last.top)
        up.append((nodes[-1], lead, last.center().y))
    else:
        up.append((nodes[-1], last.center().x, last.center().y))
    up.append(("vss", -3.0, high_tie + 0.39))
    no_fill(block, -1.0, base - 0.4, length + 1.0, base + (count - 1) * STRIP_PITCH + 0.9)

    return oscillator_channel(block, router, up, high_tie + 0.78 + 1.2, True)


def oscillator_capacitors(block, router, bottom, capacitors):
    """MIM capacitors in a row, both plates brought up to the channel."""
    y = bottom + 1.0
    x = 0.0
    up = []
    height = 0.0
    for size, top_net, bottom_net in capacitors:
        block.device("cmim", x, y, w=f"{size}u", l=f"{size}u")
        no_fill(block, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)

        # bottom plate on Metal5
        block.via(x + 0.5, y + size + 1.6, "Metal2", "Metal5", 2, 2)
        block.box("Metal5", x + 0.15, y + size, x + 0.85, y + size + 1.6)
        up.append((bottom_net, x + 0.5, y + size + 1.6, "Metal2"))

        # top plate on TopMetal1
        block.via(x + size - 1.1, y + size + 2.6, "Metal2", "TopMetal1", 2, 2)
        block.box("TopMetal1", x + size - 2.2, y + size - 1.0, x + size, y + size + 2.6)
        up.append((top_net, x + size - 1.1, y + size + 2.6, "Metal2"))

        height = max(height, size)
        x += size + 4.0
    return oscillator_channel(block, router, up, y + height + 3.8, True)


def oscillator_finish(block, router, ports):
    """Metal3 tracks, Metal4 spines and the labelled ports."""
    tracks = router["tracks"]
    channels = {}
    for net, _, _ in tracks:
        channels[net] = channels.get(net, 0) + 1

    # Each spine stands near the middle of its net's terminals, stepped aside
    # from spines it would run beside and from matched gates. A switching net
    # keeps three pitches from a high-impedance one.
    def noisy(net):
        return net in router["noisy"]

    def over_gate(x, low, high):
        half = WIDTH["Metal4"] / 2 + KEEPOUT_GAP
        return any(gate.bottom < high and gate.top > low
                   and x + half > gate.left and x - half < gate.right
                   for gate in router["keepout"])

    spine_x = {}
    extent = {}
    for net in sorted((net for net in channels if channels[net] > 1), key=lambda net: -channels[net]):
        ys = [y for name, y, _ in tracks if name == net]
        xs = sorted(x for name, _, line in tracks if name == net for x in line)
        low, high = min(ys), max(ys)
        target = round(xs[len(xs) // 2] / 0.05) * 0.05
        for step in sorted(range(-400, 401), key=abs):
            x = target + step * SPINE_PITCH / 2
            clear = not over_gate(x, low, high)
            for other, other_x in spine_x.items():
                if not clear:
                    break
                other_low, other_high = extent[other]
                if other_low > high + 1.0 or other_high < low - 1.0:
                    continue
                distance = SPINE_PITCH * (3 if noisy(net) != noisy(other) else 1)
                if abs(x - other_x) < distance - 1e-6:
                    clear = False
            if clear:
                break
        else:
            raise RuntimeError(f"no place for the Metal4 spine of {net}")
        spine_x[net] = x
        extent[net] = (low, high)

    for net, y, xs in tracks:
        reach = xs + ([spine_x[net]] if net in spine_x else [])
        left, right = min(reach), max(reach)
        if right - left < 0.6:
            right = left + 0.6
        block.hwire("Metal3", y, left, right)
        if net in spine_x:
            block.via(spine_x[net], y, "Metal3", "Metal4")

    for net, x in spine_x.items():
        block.vwire("Metal4", x, *extent[net])

    for name in ports:
        net, y, xs = next(track for track in tracks if track[0] == name)
        block.port(name, "Metal3", xs[0] - 0.3, y - 0.15, xs[0] + 0.3, y + 0.15)


# ---------------------------------------------------------------------------
# oscillator
# ---------------------------------------------------------------------------

def oscillator(block, threshold_length=257.0):
    router = oscillator_router(["gain", "clkb1", "clkb2", "clk"])

    # C_r and the threshold filter
    y = oscillator_capacitors(block, router, 0.0, [(16.0, "ramp", "vss"), (10.0, "threshold", "vss")])

    # R_th, eight strips, threshold and vss at the left end
    nodes = ["threshold"] + [f"th{index}" for index in range(1, 8)] + ["vss"]
    y = oscillator_string(block, router, y, nodes, threshold_length)

    # comparator
    y = oscillator_comparator(block, router, y, (8.0, 1.0), (0.5, 2.0), (1.0, 0.45),
                              ("ramp", "threshold"))

    # clock buffer and reset switch
    unit = "nmosHV"
    y = oscillator_row(block, router, y, [
        (unit, 1.0, 0.45, "vss", "clkb1",  "gain"),
        (unit, 1.0, 0.45, "vss", "clkb2",  "clkb1"),
        (unit, 2.0, 0.45, "vss", "clk",    "clkb2"),
        (unit, 2.0, 0.45, "vss", "ramp",   "clk"),
    ], "vss")

    # Clock buffer and the pull-up of gain beside it, then the current mirror
    # between end dummies. I_c (A) and I_th (B) stand A B diode B A, so both
    # share the diode's centroid.
    unit = "pmosHV"
    y = oscillator_row(block, router, y, [
        (unit, 1.0, 0.4, "vdd", "clkb1",     "gain"),
        (unit, 2.0, 0.4, "vdd", "clkb2",     "clkb1"),
        (unit, 4.0, 0.4, "vdd", "clk",       "clkb2"),
        (unit, 2.0, 4.0, "vdd", "gain",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "gain",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "gain",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "gain",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "gain",      "ibias"),
        ("gap", 1.0),
        (unit, 2.0, 4.0, "vdd", "vdd",       "vdd"),
        (unit, 2.0, 4.0, "vdd", "tail",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",      "ibias"),
        (unit, 2.0, 8.0, "vdd", "ramp",      "ibias"),
        (unit, 2.0, 8.0, "vdd", "threshold", "ibias"),
        (unit, 2.0, 4.0, "vdd", "ibias",     "ibias"),
        (unit, 2.0, 8.0, "vdd", "threshold", "ibias"),
        (unit, 2.0, 8.0, "vdd", "ramp",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",      "ibias"),
        (unit, 2.0, 4.0, "vdd", "vdd",       "vdd"),
    ], "vdd", matched=("ibias", "vdd"))

    oscillator_finish(block, router, ["vdd", "vss", "ibias", "ramp", "clk"])


# ---------------------------------------------------------------------------
# pwm_comparator
# ---------------------------------------------------------------------------

def pwm_comparator(block):
    router = oscillator_router(["gain", "set"])

    # R_S, five strips from the shifted level back to the follower source
    nodes = ["shift", "rs4", "rs3", "rs2", "rs1", "source"]
    y = oscillator_string(block, router, 0.0, nodes, 220.0)

    # output, sink mirror with its diode in the middle between end dummies,
    # follower
    unit = "nmosHV"
    y = oscillator_row(block, router, y, [
        (unit, 1.0,  0.45, "vss",    "set",    "gain"),
        ("gap", 1.0),
        (unit, 1.0,  4.0,  "vss",    "vss",    "vss"),
        (unit, 1.0,  4.0,  "vss",    "shift",  "nbias"),
        (unit, 1.0,  4.0,  "vss",    "nbias",  "nbias"),
        (unit, 1.0,  4.0,  "vss",    "shift",  "nbias"),
        (unit, 1.0,  4.0,  "vss",    "vss",    "vss"),
        ("gap", 1.0),
        (unit, 10.0, 1.0,  "source", "vdd",    "vc"),
    ], "vss", matched=("nbias", "vss"))

    # comparator
    y = oscillator_comparator(block, router, y, (1.0, 0.4), (0.4, 0.5), (0.4, 0.5),
                              ("ramp", "shift"))

    # output, then the current mirror with the diode in the middle between
    # end dummies, and the quarter unit
    unit = "pmosHV"
    y = oscillator_row(block, router, y, [
        (unit, 2.0, 0.4, "vdd", "set",   "gain"),
        ("gap", 1.0),
        (unit, 2.0, 4.0, "vdd", "vdd",   "vdd"),
        (unit, 2.0, 4.0, "vdd", "tail",  "ibias"),
        (unit, 2.0, 4.0, "vdd", "gain",  "ibias"),
        (unit, 2.0, 4.0, "vdd", "ibias", "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",  "ibias"),
        (unit, 2.0, 4.0, "vdd", "tail",  "ibias"),
        (unit, 2.0, 4.0, "vdd", "vdd",   "vdd"),
        ("gap", 1.5),
        (unit, 1.0, 8.0, "vdd", "nbias", "ibias"),
    ], "vdd", matched=("ibias", "vdd"))

    oscillator_finish(block, router, ["vdd", "vss", "ibias", "ramp", "vc", "set"])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

BLOCKS = {
    "bias_reference":   bias_reference,
    "oscillator":       oscillator,
    "pwm_comparator":   pwm_comparator,
    "error_amplifier":  error_amplifier,
    "feedback_divider": feedback_divider,
}


def main():
    names = globals().get("cells") or ",".join(BLOCKS)
    out = globals().get("out") or "build/gds"
    os.makedirs(out, exist_ok=True)
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        # KLayout ends with status 0 on SystemExit, so a plain exception is raised
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH")
    for name in names.split(","):
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        block = Block(layout, library, name)
        BLOCKS[name](block)
        draw_no_fill(block)
        # PCell variants become plain cells, so that Magic reads the GDS alone
        block.cell.flatten(True)
        layout.write(os.path.join(out, f"{name}.gds"))
        print(f"wrote {out}/{name}.gds")


main()
