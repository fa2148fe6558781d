# ---------------------------------------------------------------------------
# wire_estimate.py  extracted net capacitance against the drawn wire
# ---------------------------------------------------------------------------
#
#   python layout/wire_estimate.py build/signoff/oscillator oscillator ramp threshold stage

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Wire capacitance to substrate
# ---------------------------------------------------------------------------

# Area (aF/um2) and fringe (aF/um of edge) to substrate, nominal variant of
# the kit's Magic extraction rules (defaultoverlap and defaultsideoverlap to
# pwell). Coupling and shielding are left out, so a crowded net reads higher
# in the extraction than here.
COEFFICIENTS = {
    "poly":      (87.433, 44.537),
    "Metal1":    (35.015, 39.585),
    "Metal2":    (18.180, 34.798),
    "Metal3":    (11.994, 31.352),
    "Metal4":    (8.948,  29.083),
    "Metal5":    (7.136,  27.527),
    "TopMetal1": (5.649,  37.383),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "PolyRes": (128, 0), "RES": (24, 0), "NWell": (31, 0), "pSD": (14, 0),
}
STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1")]


class Wiring:
    """Conductors of a GDS joined through contacts and vias."""

    def __init__(self, gds):
        if not Path(gds).is_file():
            raise FileNotFoundError(f"no layout at {gds}")
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.top_cells():
            raise ValueError(f"{gds} holds no cell")
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cells()[0], []))
        drawn = {name: self.l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

        # Diffusion is cut at the gates, poly at the resistor bodies, and the
        # gate poly over diffusion is kept for joining but not counted as wire.
        self.layers = {
            "diffusion": drawn["Activ"] - drawn["GatPoly"],
            "poly":      drawn["GatPoly"] - drawn["PolyRes"] - drawn["RES"],
            "well tie":  (drawn["Activ"] & drawn["NWell"]) - drawn["pSD"] - drawn["GatPoly"],
            "well":      drawn["NWell"],
        }
        self.gate = drawn["GatPoly"] & drawn["Activ"]
        self.mim = drawn["MIM"]
        for name in COEFFICIENTS:
            if name != "poly":
                self.layers[name] = drawn[name]
        for name in ("diffusion", "poly", "well tie"):
            self.l2n.register(self.layers[name], name)
        for region in self.layers.values():
            self.l2n.connect(region)
        for name in ("diffusion", "poly", "well tie"):
            self.l2n.connect(self.layers[name], drawn["Cont"])
        self.l2n.connect(self.layers["well tie"], self.layers["well"])
        self.l2n.connect(drawn["Cont"], self.layers["Metal1"])
        for low, via, high in STACK:
            self.l2n.connect(drawn[via])
            self.l2n.connect(self.layers[low], drawn[via])
            self.l2n.connect(drawn[via], self.layers[high])
        self.l2n.extract_netlist()

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))

    def estimate(self, net):
        """Capacitance to substrate of a net's wire in fF, from its area and edge length."""
        total = 0.0
        for name, (area_cap, fringe_cap) in COEFFICIENTS.items():
            shapes = self.l2n.shapes_of_net(net, self.layers[name], True).merged()
            if name == "poly":
                shapes -= self.gate
            if name == "TopMetal1":
                shapes -= self.mim
            area = shapes.area() * self.dbu ** 2
            edge = shapes.perimeter() * self.dbu
            total += area * area_cap + edge * fringe_cap
        return total * 1e-3


# ---------------------------------------------------------------------------
# Magic's netlists
# ---------------------------------------------------------------------------

# tile types of the extraction's node records and the conductor to probe there
TILE_LAYERS = [(re.compile(r"^m([1-5])$"), lambda match: f"Metal{match.group(1)}"),
               (re.compile(r"^m6$"), lambda match: "TopMetal1"),
               (re.compile(r"^p$|^poly$"), lambda match: "poly"),
               (re.compile(r"dif|tap"), lambda match: "diffusion"),
               (re.compile(r"^nw$"), lambda match: "well")]


def read_nodes(ext):
    """Node name to (x, y, tile type) in um from Magic's .ext file."""
    if not Path(ext).is_file():
        raise FileNotFoundError(f"no extraction at {ext}")
    scale = None
    nodes = {}
    for line in Path(ext).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["scale"]:
            scale = float(fields[3]) * 0.01
        elif fields[:1] == ["node"]:
            if scale is None or len(fields) < 7:
                raise ValueError(f"{ext}: unreadable node record: {line}")
            nodes[fields[1].strip('"')] = (float(fields[4]) * scale, float(fields[5]) * scale, fields[6])
    if not nodes:
        raise ValueError(f"{ext} holds no node")
    return nodes


def instances(spice):
    """Instance lines of a netlist as (name, [nodes]), with the subcircuit's ports first."""
    if not Path(spice).is_file():
        raise FileNotFoundError(f"no netlist at {spice}")
    ports, devices = None, []
    for line in Path(spice).read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            ports = fields[2:]
        elif fields and fields[0][0] in "Xx":
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            devices.append((fields[0], nodes))
    if ports is None or not devices:
        raise ValueError(f"{spice} holds no subcircuit")
    return ports, devices


def net_names(flat, named):
    """Magic's node names onto the names of the signed-off netlist, device by device."""
    flat_ports, flat_devices = instances(flat)
    ports, devices = instances(named)
    if len(flat_devices) != len(devices):
        raise ValueError(f"{flat} has {len(flat_devices)} devices, {named} {len(devices)}")
    names = {}
    for (_, raw), (_, nodes) in zip(flat_devices, devices):
        if len(raw) != len(nodes):
            raise ValueError(f"terminal counts differ between {flat} and {named}")
        for old, new in zip(raw, nodes):
            if names.setdefault(old, new) != new:
                raise ValueError(f"{old} maps onto both {names[old]} and {new}")
    return names


def extracted(named):
    """Total and to-vss capacitance of each net in fF from the netlist's C lines."""
    total, ground = {}, {}
    for line in Path(named).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"{named}: unreadable capacitor: {line}")
        value = float(fields[3]) * 1e15
        for net, other in ((fields[1], fields[2]), (fields[2], fields[1])):
            total[net] = total.get(net, 0.0) + value
            if other == "vss":
                ground[net] = ground.get(net, 0.0) + value
    return total, ground


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def table(run, cell, nets):
    """Rows of (net, extracted total, extracted to vss, estimate) in fF."""
    folder = Path(run) / "cells" / cell
    named = Path(run) / "netlists" / f"{cell}.spice"
    nodes = read_nodes(folder / "flat.ext")
    names = net_names(folder / "flat.spice", named)
    total, ground = extracted(named)
    wiring = Wiring(folder / "flat.gds")

    rows = []
    for net in nets:
        found = None
        for raw, name in names.items():
            if name != net or raw not in nodes:
                continue
            x, y, tile = nodes[raw]
            for pattern, layer in TILE_LAYERS:
                match = pattern.search(tile)
                if match:
                    # a node's point is the lower left corner of one of its tiles
                    found = wiring.probe(layer(match), x + 0.0025, y + 0.0025)
                    break
            if found is not None:
                break
        if found is None:
            raise ValueError(f"net {net} of {cell} was not found in the layout")
        rows.append((net, total.get(net, 0.0), ground.get(net, 0.0), wiring.estimate(found)))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="extracted net capacitance against the drawn wire")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/oscillator")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args(arguments)
    print(f"| net | extracted, total (fF) | extracted, to vss (fF) | drawn wire to substrate (fF) | ratio |")
    print(f"|---|---|---|---|---|")
    for net, total, ground, estimate in table(options.run, options.cell, options.nets):
        ratio = total / estimate if estimate > 0 else float("inf")
        print(f"| {net} | {total:.2f} | {ground:.2f} | {estimate:.2f} | {ratio:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
