#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# count_cuts.py   contact and via counts of the drawn HBM paths
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

# GDS layer and datatype (libs.tech/klayout/tech/sg13g2.map)
LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}

# cut widths of the layout rules Cnt.a, V1.a to V4.a, TV1.a and TV2.a, um
CUT_WIDTH = {
    "cont":    0.16,
    "via1":    0.19,
    "via2":    0.19,
    "via3":    0.19,
    "via4":    0.19,
    "topvia1": 0.42,
    "topvia2": 0.90,
}

STACK = ["diffusion", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3",
         "metal4", "via4", "metal5", "topvia1", "topmetal1"]
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]


class CountError(Exception):
    pass


# ------------------------------------------------------------------------------
# Drawing and its nets
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, path, cell_name):
        if not path.is_file():
            raise CountError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).split(" in Layout.read")[0]
            raise CountError(f"{path}: unreadable layout ({reason})")
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise CountError(f"{path}: no cell {cell_name}")
        self.path = path
        self.cell = cell
        self.dbu = self.layout.dbu

        self.flat = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.layer(layer, datatype)
            self.flat[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        for name in CUT_WIDTH:
            self.check_cuts(name)

        # Contacts, TopVia2 and the top metal join nets here. TopVia2 is left
        # out so that each device's drain stack stays a net of its own.
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, cell, []))
        self.net_layers = {}
        for name in LAYERS:
            layer, datatype = LAYERS[name]
            self.net_layers[name] = self.l2n.make_layer(self.layout.layer(layer, datatype), name)
        diffusion = self.net_layers["activ"] - self.net_layers["gatpoly"]
        self.l2n.register(diffusion, "diffusion")
        self.net_layers["diffusion"] = diffusion
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.net_layers[lower], self.net_layers[upper])
        for name in STACK + ["topmetal2"]:
            self.l2n.connect(self.net_layers[name])
        self.l2n.extract_netlist()

    # Magic writes the cuts of overlapping contact areas twice, so cuts are
    # counted after merging, and each merged cut must be one cut of the kit.
    def check_cuts(self, name):
        width = round(CUT_WIDTH[name] / self.dbu)
        for polygon in self.flat[name].each():
            box = polygon.bbox()
            if polygon.num_points() != 4 or box.width() != width or box.height() != width:
                where = f"({box.center().x * self.dbu:.3f}, {box.center().y * self.dbu:.3f})"
                raise CountError(f"{self.path}: {name} at {where} is not a single "
                                 f"{CUT_WIDTH[name]} um cut")

    def label(self, text):
        found = []
        for index in self.layout.layer_indexes():
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == text:
                    point = shape.bbox().transformed(shapes.trans()).center()
                    found.append((self.layout.get_info(index).layer, point))
                shapes.next()
        if not found:
            raise CountError(f"{self.path}: no label {text}")
        layer, point = found[0]
        metals = [name for name in METALS if LAYERS[name][0] == layer]
        if not metals:
            raise CountError(f"{self.path}: label {text} is on layer {layer}, not on a metal")
        net = self.l2n.probe_net(self.net_layers[metals[0]], point)
        if net is None:
            raise CountError(f"{self.path}: label {text} is on no {metals[0]} shape")
        return net, point

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.net_layers[name], True).merged()


def centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def centres_inside(cuts, region):
    return [centre for centre in centres(cuts)
            if not region.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).is_empty()]


def hole_box(ring):
    return db.Polygon(list(ring.each_point_hole(0))).bbox()


# ------------------------------------------------------------------------------
# pad_devices
# ------------------------------------------------------------------------------

# Each device is an Activ area crossed by gates, MP_PAD in the n-well and
# MN_PAD outside it. Its guard ring is the smallest Activ ring around it. The
# side of the ring nearer the PAD label is its pad side, and the Via1 past
# the finger ends form the source bar.
def find_devices(drawing):
    activ = drawing.flat["activ"]
    gates = activ & drawing.flat["gatpoly"]
    devices = {"mp": [], "mn": []}
    rings = []
    for polygon in activ.each():
        area = db.Region(polygon)
        if polygon.holes() == 1:
            rings.append(polygon)
        elif polygon.holes() == 0 and not gates.interacting(area).is_empty():
            in_well = not (area & drawing.flat["nwell"]).is_empty()
            devices["mp" if in_well else "mn"].append(polygon)
    for prefix, found in devices.items():
        if len(found) != 1:
            raise CountError(f"{drawing.path}: {len(found)} {prefix.upper()}_PAD device areas, "
                             "expected one")
    return {prefix: (found[0], rings) for prefix, found in devices.items()}


def guard_ring(drawing, prefix, device, rings):
    box = device.bbox()
    around = [ring for ring in rings if hole_box(ring).contains(box.p1)
              and hole_box(ring).contains(box.p2)]
    if not around:
        raise CountError(f"{drawing.path}: no guard ring around {prefix.upper()}_PAD")
    return min(around, key=lambda ring: ring.bbox().area())


def measure_device(drawing, prefix, device, rings, rail, pad_net, pad_point):
    name = f"{prefix.upper()}_PAD"
    area = db.Region(device)
    counts = {}

    # strips and the nets on them
    strips = (drawing.flat["activ"] - drawing.flat["gatpoly"]) & area
    gates = drawing.flat["activ"] & drawing.flat["gatpoly"] & area
    rail_net, _ = drawing.label(rail)
    rail_strips = drawing.shapes(rail_net, "diffusion") & area
    if rail_strips.is_empty():
        raise CountError(f"{drawing.path}: no strip of {name} is on {rail}")
    drain_nets = {}
    for strip in strips.each():
        centre = strip.bbox().center()
        if not strip.inside(centre):
            raise CountError(f"{drawing.path}: {name} strip at {strip.bbox()} is not a rectangle")
        net = drawing.l2n.probe_net(drawing.net_layers["diffusion"], centre)
        if net is not None and net.cluster_id != rail_net.cluster_id:
            drain_nets[net.cluster_id] = net
    if len(drain_nets) != 1:
        raise CountError(f"{drawing.path}: {name} drains are on {len(drain_nets)} nets, expected one")
    drain_net = next(iter(drain_nets.values()))

    # drain stack up to the TopVia2 band under the pad
    for layer, key in (("cont", "contacts"), ("via1", "via1"), ("via2", "via2"), ("via3", "via3"),
                       ("via4", "via4"), ("topvia1", "topvia1")):
        counts[f"{prefix}_drain_{key}"] = drawing.shapes(drain_net, layer).count()
    plate = drawing.shapes(drain_net, "topmetal1")
    pad_metal = drawing.shapes(pad_net, "topmetal2")
    counts[f"{prefix}_drain_topvia2"] = drawing.flat["topvia2"].inside(plate).inside(pad_metal).count()

    # sources and their straps, an end strap having a gate on one side only
    counts[f"{prefix}_source_contacts"] = drawing.shapes(rail_net, "cont").inside(area).count()
    merged = ends = 0
    for strip in rail_strips.each():
        neighbours = gates.interacting(db.Region(strip).sized(1)).count()
        if neighbours == 2:
            merged += 1
        elif neighbours == 1:
            ends += 1
        else:
            raise CountError(f"{drawing.path}: {name} source strip at {strip.bbox()} "
                             f"has {neighbours} gates beside it")
    counts[f"{prefix}_source_straps"] = merged
    counts[f"{prefix}_end_straps"] = ends

    # guard ring branches, in u growing away from the pad
    ring = guard_ring(drawing, prefix, device, rings)
    if drawing.shapes(rail_net, "diffusion").interacting(db.Region(ring)).is_empty():
        raise CountError(f"{drawing.path}: guard ring of {name} is not on {rail}")
    outer = ring.bbox()
    hole = hole_box(ring)
    sign = 1 if device.bbox().center().y > pad_point.y else -1

    def u(y):
        return sign * (y - pad_point.y)

    near_outer, far_outer = sorted((u(outer.bottom), u(outer.top)))
    near_inner, far_inner = sorted((u(hole.bottom), u(hole.top)))
    finger_end = max(u(device.bbox().bottom), u(device.bbox().top))

    def branch(point):
        if point.x < outer.left or point.x > outer.right:
            return None
        if near_outer <= u(point.y) <= near_inner:
            return "pad"
        if far_inner <= u(point.y) <= far_outer:
            return "bus"
        if near_inner < u(point.y) < far_inner:
            if point.x <= hole.left:
                return "west"
            if point.x >= hole.right:
                return "east"
        return None

    ring_contacts = {"pad": 0, "bus": 0, "west": 0, "east": 0}
    for centre in centres(drawing.shapes(rail_net, "cont").inside(db.Region(ring))):
        where = branch(centre)
        if where is None:
            raise CountError(f"{drawing.path}: ring contact of {name} at {centre} is on no branch")
        ring_contacts[where] += 1

    ring_via1 = {"pad": 0, "west": 0, "east": 0, "bar": 0}
    bar_via1 = []
    for centre in centres(drawing.shapes(rail_net, "via1")):
        where = branch(centre)
        if outer.left <= centre.x <= outer.right and u(centre.y) > finger_end:
            ring_via1["bar"] += 1
            bar_via1.append(centre)
        elif where in ("west", "east") and u(centre.y) <= finger_end:
            ring_via1[where] += 1
        elif where == "pad":
            ring_via1["pad"] += 1

    for kind, west, east in (("contacts", ring_contacts["west"], ring_contacts["east"]),
                             ("Via1", ring_via1["west"], ring_via1["east"])):
        if west != east:
            raise CountError(f"{drawing.path}: ring sides of {name} differ, {west} and {east} {kind}")

    # Via2 from the bar's Metal2 up to the bus, past the finger ends
    bar_points = db.Region([db.Box(point, point).enlarged(1, 1) for point in bar_via1])
    bar_metal = drawing.shapes(rail_net, "metal2").interacting(bar_points)
    bar_via2 = sum(1 for centre in centres_inside(drawing.shapes(rail_net, "via2"), bar_metal)
                   if u(centre.y) > finger_end)

    counts[f"{prefix}_ring_bus_contacts"] = ring_contacts["bus"]
    counts[f"{prefix}_ring_pad_contacts"] = ring_contacts["pad"]
    counts[f"{prefix}_ring_pad_via1"] = ring_via1["pad"]
    counts[f"{prefix}_ring_side_contacts"] = ring_contacts["west"]
    counts[f"{prefix}_ring_side_via1"] = ring_via1["west"]
    counts[f"{prefix}_bar_via1"] = ring_via1["bar"]
    counts[f"{prefix}_bar_via2"] = bar_via2
    return counts


def measure_pad_devices(drawing):
    pad_net, pad_point = drawing.label("PAD")
    counts = {}
    for prefix, (device, rings) in find_devices(drawing).items():
        rail = "VDD" if prefix == "mp" else "VSS"
        counts.update(measure_device(drawing, prefix, device, rings, rail, pad_net, pad_point))
    return counts


# ------------------------------------------------------------------------------
# clamp_n
# ------------------------------------------------------------------------------

# Each rail has a bus, the Metal3 column that runs the whole height of the
# rail's Metal3, and straps, the rest of it. The unit strips are the n+
# diffusion of the rail, and the p+ tap rows are left out.
def bus_column(drawing, net, label_point, rail):
    metal = drawing.shapes(net, "metal3")
    extent = metal.bbox()
    cut = db.Region()
    for gap in (db.Region(extent) - metal).each():
        box = gap.bbox()
        cut.insert(db.Box(box.left, extent.bottom, box.right, extent.top))
    column = db.Region(extent) - cut
    column = column.interacting(db.Region(db.Box(label_point, label_point).enlarged(1, 1)))
    if column.is_empty():
        raise CountError(f"{drawing.path}: no Metal3 bus runs the height of {rail} at its label")
    return column


def measure_rail(drawing, rail, prefix, bus_prefix):
    net, point = drawing.label(rail)
    strips = drawing.shapes(net, "diffusion") - drawing.flat["psd"]
    if strips.is_empty():
        raise CountError(f"{drawing.path}: no unit strip on {rail}")
    counts = {f"{prefix}_strips": strips.count()}
    for layer, key in (("cont", "contacts"), ("via1", "via1"), ("via2", "via2")):
        counts[f"{prefix}_{key}"] = len(centres_inside(drawing.shapes(net, layer), strips))

    column = bus_column(drawing, net, point, rail)
    bus = {}
    for layer in ("via3", "via4", "topvia1"):
        cuts = drawing.shapes(net, layer)
        bus[layer] = len(centres_inside(cuts, column))
        counts[f"{prefix}_strap_{layer}"] = cuts.count() - bus[layer]
    for layer, count in bus.items():
        counts[f"{bus_prefix}_bus_{layer}"] = count
    return counts


def measure_clamp_n(drawing):
    counts = {}
    counts.update(measure_rail(drawing, "VDD", "clamp_n_drain", "clamp_n_vdd"))
    counts.update(measure_rail(drawing, "VSS", "clamp_n_source", "clamp_n_vss"))

    # Via1 of the gate bar of the unit farthest from the feed, the fewest
    # where several are as far
    net, point = drawing.label("GATE")
    via1 = drawing.shapes(net, "via1")
    bars = []
    for bar in drawing.shapes(net, "metal1").each():
        cuts = via1.inside(db.Region(bar)).count()
        if cuts:
            centre = bar.bbox().center()
            bars.append(((centre - point).length(), cuts))
    if not bars:
        raise CountError(f"{drawing.path}: no gate bar with Via1 on GATE")
    farthest = max(distance for distance, _ in bars)
    counts["clamp_n_gate_via1"] = min(cuts for distance, cuts in bars if distance > farthest - 1)
    return counts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

MEASUREMENTS = {
    "pad_devices": measure_pad_devices,
    "clamp_n":     measure_clamp_n,
}


def main():
    parser = argparse.ArgumentParser(
        description="print the cut counts of the hand-computed path resistors of a drawn cell")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell", choices=sorted(MEASUREMENTS))
    options = parser.parse_args()
    try:
        counts = MEASUREMENTS[options.cell](Drawing(options.gds, options.cell))
        for key, count in counts.items():
            if count <= 0:
                raise CountError(f"{options.gds}: no cut counted for {key}")
    except CountError as error:
        print(f"count_cuts: {error}", file=sys.stderr)
        return 1
    width = max(len(key) for key in counts)
    for key, count in counts.items():
        print(f"{key:<{width}}  {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
