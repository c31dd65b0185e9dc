# Dummy-ring and guard-ring checks

import json
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import Kit

CONDUCTORS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
SIDES = ("left", "right", "bottom", "top")
OTA_CELL = "ota_fc"
PAIR = ("inp", "inn")
TRACED = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")

# One grid step: a common-centroid pair puts both centroids on one point, while swapping two
# neighbouring fingers of opposite sides parts them by twice the pitch over the finger count
# (0.04 um for 24 fingers a side at a pitch of 0.51 um)
CENTROID_TOLERANCE_UM = 0.005


class LayoutCheckError(Exception):
    pass


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failures: int = 0

    def fail(self, text):
        self.failures += 1
        self.lines.append(f"fail {text}")

    def note(self, text):
        self.lines.append(f"ok   {text}")

    @property
    def passed(self):
        return self.failures == 0


def read_cell(gds, cell, report):
    """The layout and its cell, or a failure in the report and no cell."""
    if not Path(gds).is_file():
        report.fail(f"layout {gds}: no such file")
        return None, None
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        report.fail(f"layout {gds}: cannot read ({str(error).splitlines()[0]})")
        return None, None
    top = layout.cell(cell)
    if top is None:
        report.fail(f"layout {gds}: no cell {cell}")
    return layout, top


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


class Nets:
    """Connectivity of the MIM array: plates, straps, vias and pin labels."""

    def __init__(self, layout, cell, kit):
        def region(name):
            index = layout.find_layer(*kit.layer(name))
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index))

        self.dbu = layout.dbu
        self.pieces = {name: list(region(f"{name}.drawing").merged().each()) for name in CONDUCTORS}
        self.mims = list(region("MIM.drawing").each())
        self.links = UnionFind()

        # Vias join the pieces they touch; a TopVia1 over a MIM reaches its top plate instead
        mim_region = region("MIM.drawing")
        self._join(region("Via4.drawing"), ["Metal4", "Metal5"])
        self._join(region("TopVia2.drawing"), ["TopMetal1", "TopMetal2"])
        self._join(region("TopVia1.drawing").outside(mim_region), ["Metal5", "TopMetal1"])
        for number, mim in enumerate(self.mims):
            vias = region("TopVia1.drawing").inside(db.Region(mim))
            for via in vias.each():
                for piece in self._touching("TopMetal1", via):
                    self.links.join(("MIM", number), ("TopMetal1", piece))

        # Pin labels name the nets
        self.names = {}
        for name in CONDUCTORS:
            index = layout.find_layer(*kit.layer(f"{name}.pin"))
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * shape.text.trans.disp
                    for piece in self._containing(name, db.Point(point.x, point.y)):
                        root = self.links.find((name, piece))
                        self.names.setdefault(root, set()).add(shape.text.string)
                shapes.next()

    def _touching(self, layer, shape):
        probe = db.Region(shape)
        return [number for number, piece in enumerate(self.pieces[layer])
                if not probe.interacting(db.Region(piece)).is_empty()]

    def _containing(self, layer, point):
        return [number for number, piece in enumerate(self.pieces[layer]) if piece.inside(point)]

    def _join(self, vias, layers):
        for via in vias.each():
            touched = [(layer, piece) for layer in layers for piece in self._touching(layer, via)]
            for node in touched[1:]:
                self.links.join(touched[0], node)

    def top(self, number):
        return self.links.find(("MIM", number))

    def bottom(self, number):
        plates = self._touching("Metal5", self.mims[number])
        return [self.links.find(("Metal5", piece)) for piece in plates]

    def name(self, node):
        return ",".join(sorted(self.names.get(node, set()))) or "unnamed"

    def box(self, number):
        box = self.mims[number].bbox()
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)


def facing(inner, outer, side):
    """Distance from inner's side to outer, and the span of inner's side that outer faces."""
    left, bottom, right, top = inner
    other_left, other_bottom, other_right, other_top = outer
    if side in ("left", "right"):
        span = (max(bottom, other_bottom), min(top, other_top))
        distance = left - other_right if side == "left" else other_left - right
    else:
        span = (max(left, other_left), min(right, other_right))
        distance = bottom - other_top if side == "bottom" else other_bottom - top
    if span[1] <= span[0] or distance < 0:
        return None
    return distance, span


def covered(span, pieces, tolerance):
    reach = span[0]
    for low, high in sorted(pieces):
        if low > reach + tolerance:
            break
        reach = max(reach, high)
    return reach >= span[1] - tolerance


def check(gds, params, cell="caparray", summing="sum", kit=None):
    if cell == OTA_CELL:
        return check_ota(gds, cell, kit)
    report = Report()
    kit = kit or Kit()
    try:
        caps = json.loads(Path(params).read_text())["caps"]
        gap, grid = float(caps["ring_gap_um"]), float(caps["grid_um"])
        expected = list(caps["columns"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        report.fail(f"sizing parameters {params}: cannot read ({error})")
        return report
    layout, top = read_cell(gds, cell, report)
    if top is None:
        return report

    nets = Nets(layout, top, kit)
    tolerance = grid / 2
    boxes = [nets.box(number) for number in range(len(nets.mims))]

    # Every MIM must be a rectangle
    for number, mim in enumerate(nets.mims):
        if not mim.is_box():
            report.fail(f"MIM at {boxes[number][:2]}: not a rectangle")

    # Segments carry the summing node on their top plate; dummies have both plates on one net
    segments, dummies = [], set()
    for number in range(len(nets.mims)):
        top_net, bottom_nets = nets.top(number), nets.bottom(number)
        if summing in nets.names.get(top_net, set()):
            segments.append(number)
        elif bottom_nets == [top_net]:
            dummies.add(number)
        else:
            report.fail(f"MIM at ({boxes[number][0]:g}, {boxes[number][1]:g}): neither a segment on "
                        f"{summing} nor a dummy with both plates on one net")
    if len(segments) != len(expected):
        report.fail(f"{len(segments)} MIMs on {summing}, the array has {len(expected)} ({', '.join(expected)})")

    # Each segment: a dummy at exactly the ring gap along the whole of every side, own plates
    for number in sorted(segments, key=lambda n: boxes[n][0]):
        box = boxes[number]
        label = f"segment at ({box[0]:g}, {box[1]:g}) on {nets.name(nets.bottom(number)[0]) if nets.bottom(number) else 'no plate'}"
        bottom_nets = nets.bottom(number)
        if len(bottom_nets) != 1:
            report.fail(f"{label}: {len(bottom_nets)} Metal5 plates under it")
        for other in dummies:
            if set(nets.bottom(other)) & set(bottom_nets):
                report.fail(f"{label}: its bottom plate shares Metal5 with a dummy at "
                            f"({boxes[other][0]:g}, {boxes[other][1]:g})")
                break
        for side in SIDES:
            near = []
            for other in range(len(nets.mims)):
                if other == number:
                    continue
                found = facing(box, boxes[other], side)
                if found:
                    near.append((found[0], found[1], other))
            if not near:
                report.fail(f"{label}: no dummy on the {side}")
                continue
            closest = min(distance for distance, _, _ in near)
            if closest < gap - tolerance:
                report.fail(f"{label}: a MIM {closest:.3f} um off its {side} side, inside the ring gap of {gap} um")
                continue
            ring = [(span, other) for distance, span, other in near if abs(distance - gap) <= tolerance]
            strangers = [other for _, other in ring if other not in dummies]
            if strangers:
                report.fail(f"{label}: the MIM at the ring gap on its {side} is not a dummy")
                continue
            if not covered((box[1], box[3]) if side in ("left", "right") else (box[0], box[2]),
                           [span for span, _ in ring], tolerance):
                report.fail(f"{label}: the dummies on its {side} at the ring gap of {gap} um do not "
                            f"cover the whole side (nearest MIM {closest:.3f} um)")
                continue
        if not any(line.startswith(f"fail {label}") for line in report.lines):
            report.note(f"{label}: dummies on all four sides at {gap} um")
    return report


# Input pair of the OTA

def um(point, dbu):
    return f"({point[0] * dbu:.3f}, {point[1] * dbu:.3f})"


def box_um(box, dbu):
    return f"{um((box.left, box.bottom), dbu)}-{um((box.right, box.top), dbu)} um"


def middle(polygon):
    box = polygon.bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def pair_fingers(layout, top, kit, report):
    """Gates (GatPoly over Activ) whose poly is traced to the inp and inn labels on Metal3.pin."""
    def index(name):
        return layout.find_layer(*kit.layer(name))

    # Trace gate poly to the spines
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    traced = []
    for name in TRACED:
        number = index(f"{name}.drawing")
        traced.append(netlist.make_layer(name) if number is None else netlist.make_layer(number, name))
    for layer in traced:
        netlist.connect(layer)
    for lower, upper in zip(traced, traced[1:]):
        netlist.connect(lower, upper)
    netlist.extract_netlist()

    # Find the labelled nets
    nets = {name: {} for name in PAIR}
    pin = index("Metal3.pin")
    shapes = top.begin_shapes_rec(pin) if pin is not None else None
    while shapes is not None and not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text.string in PAIR:
            point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
            net = netlist.probe_net(traced[-1], point)
            if net is None:
                report.fail(f"input pair: the {shape.text.string} label at {um((point.x, point.y), layout.dbu)} "
                            f"lies on no Metal3")
            else:
                nets[shape.text.string][net.cluster_id] = net
        shapes.next()
    for name in PAIR:
        if not nets[name]:
            report.fail(f"input pair: no {name} label on Metal3.pin in cell {top.name}")
    if not report.passed:
        return None
    if set(nets["inp"]) & set(nets["inn"]):
        report.fail("input pair: inp and inn are one net")
        return None

    # Collect each side's gates
    number = index("Activ.drawing")
    activ = db.Region(top.begin_shapes_rec(number)) if number is not None else db.Region()
    fingers = {}
    for name in PAIR:
        poly = db.Region()
        for net in nets[name].values():
            poly += netlist.shapes_of_net(net, traced[0], True)
        fingers[name] = list((poly & activ).merged().each())
    return fingers


def ring_holes(ntap):
    """Each closed n+ ring with the hull and the holes of its Activ."""
    rings = []
    for polygon in ntap.each():
        if polygon.holes():
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(number))))
                     for number in range(polygon.holes())]
            rings.append((polygon, holes))
    return rings


def opening(ntap, gates, dbu):
    """Where an n+ Activ round the gates without a hole opens: its gaps, by side."""
    around = gates.bbox()
    for polygon in ntap.each():
        box = polygon.bbox()
        if polygon.holes() or not around.inside(box):
            continue
        inner = (db.Region(box) - db.Region(polygon)).merged().interacting(gates)
        edge = db.Region(box) - db.Region(box.enlarged(-1, -1))
        gaps = []
        for gap in (inner & edge).merged().each():
            found = gap.bbox()
            if found.width() == 1:
                side = "left" if found.left == box.left else "right"
                gaps.append(f"a gap on its {side} side from y = {found.bottom * dbu:.3f} "
                            f"to {found.top * dbu:.3f} um")
            elif found.height() == 1:
                side = "bottom" if found.bottom == box.bottom else "top"
                gaps.append(f"a gap on its {side} side from x = {found.left * dbu:.3f} "
                            f"to {found.right * dbu:.3f} um")
            else:
                gaps.append(f"a gap round a corner at {box_um(found, dbu)}")
        return box, gaps
    return None, []


def check_ring(layout, top, kit, fingers, report):
    """Every finger in the hole of one closed ntap ring, under one NWell over the ring."""
    def region(name):
        number = layout.find_layer(*kit.layer(name))
        return db.Region(top.begin_shapes_rec(number)) if number is not None else db.Region()

    dbu = layout.dbu
    ntap = (region("Activ.drawing") - region("pSD.drawing")).merged()
    nwell = region("NWell.drawing").merged()
    rings = ring_holes(ntap)
    everyone = [(name, finger) for name in PAIR for finger in fingers[name]]

    # Place each finger in the ring holes round it
    places = [{(ring_number, hole_number) for ring_number, (_, holes) in enumerate(rings)
               for hole_number, hole in enumerate(holes) if (db.Region(finger) - hole).is_empty()}
              for _, finger in everyone]
    counted = Counter(key for found in places for key in found)

    # Locate the opening when no closed ring holds a finger
    if not counted:
        gates = db.Region([finger for _, finger in everyone])
        box, gaps = opening(ntap, gates, dbu)
        if box is None:
            report.fail(f"input pair: no ntap ring round its fingers ({box_um(gates.bbox(), dbu)})")
        else:
            report.fail(f"input pair: the ntap ring at {box_um(box, dbu)} is open: "
                        f"{'; '.join(gaps) or 'it has no hole'}")
        return

    # The ring holding most fingers must hold them all
    home = counted.most_common(1)[0][0]
    ring, holes = rings[home[0]]
    strays = 0
    for (name, finger), found in zip(everyone, places):
        if home in found:
            continue
        strays += 1
        where = (f"in the hole of another ntap ring at {box_um(rings[min(found)[0]][0].bbox(), dbu)}"
                 if found else "in no closed ntap ring")
        report.fail(f"input pair: the {name} finger at {um(middle(finger), dbu)} um is outside the ntap ring "
                    f"at {box_um(ring.bbox(), dbu)} round the other fingers, {where}")

    # Cover the ring with NWell
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    if not (hull - nwell).is_empty():
        report.fail(f"input pair: the ntap ring at {box_um(ring.bbox(), dbu)} is not inside one NWell "
                    f"(uncovered at {box_um((hull - nwell).bbox(), dbu)})")
        return
    if not strays:
        report.note(f"input pair: all {len(everyone)} fingers in the hole "
                    f"{box_um(holes[home[1]].bbox(), dbu)} of one closed ntap ring at "
                    f"{box_um(ring.bbox(), dbu)}, in an NWell over the ring")


def centroid(polygons):
    """Area-weighted centroid of polygons, dbu, from the signed areas of their outlines."""
    area = moment_x = moment_y = 0.0
    for polygon in polygons:
        outlines = [list(polygon.each_point_hull())]
        outlines += [list(polygon.each_point_hole(number)) for number in range(polygon.holes())]
        for points in outlines:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross / 2
                moment_x += (first.x + second.x) * cross / 6
                moment_y += (first.y + second.y) * cross / 6
    return moment_x / area, moment_y / area


def check_ota(gds, cell=OTA_CELL, kit=None):
    """The OTA's input pair: fingers on inp and inn, their guard ring and common centroid."""
    report = Report()
    kit = kit or Kit()
    layout, top = read_cell(gds, cell, report)
    if top is None:
        return report
    dbu = layout.dbu

    # Count the fingers a side
    fingers = pair_fingers(layout, top, kit, report)
    if fingers is None:
        return report
    counts = {name: len(fingers[name]) for name in PAIR}
    summary = f"input pair: {counts['inp']} fingers on inp, {counts['inn']} on inn"
    empty = [name for name in PAIR if not counts[name]]
    if empty:
        report.fail(f"{summary}: no gate on {' or '.join(empty)}")
        return report
    if counts["inp"] != counts["inn"]:
        report.fail(f"{summary}: the sides differ")
    else:
        report.note(summary)

    check_ring(layout, top, kit, fingers, report)

    # Compare the centroids
    points = {name: centroid(fingers[name]) for name in PAIR}
    distance = math.dist(points["inp"], points["inn"]) * dbu
    text = (f"input pair: centroid of inp ({points['inp'][0] * dbu:.4f}, {points['inp'][1] * dbu:.4f}) um, "
            f"of inn ({points['inn'][0] * dbu:.4f}, {points['inn'][1] * dbu:.4f}) um, {distance:.4f} um apart")
    if round(distance, 6) > CENTROID_TOLERANCE_UM:
        report.fail(f"{text}, more than the tolerance of {CENTROID_TOLERANCE_UM} um")
    else:
        report.note(f"{text}, within {CENTROID_TOLERANCE_UM} um")
    return report
