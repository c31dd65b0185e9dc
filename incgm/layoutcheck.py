# Dummy-ring check

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import Kit

CONDUCTORS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
SIDES = ("left", "right", "bottom", "top")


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
    report = Report()
    kit = kit or Kit()
    try:
        caps = json.loads(Path(params).read_text())["caps"]
        gap, grid = float(caps["ring_gap_um"]), float(caps["grid_um"])
        expected = list(caps["columns"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        report.fail(f"sizing parameters {params}: cannot read ({error})")
        return report
    if not Path(gds).is_file():
        report.fail(f"layout {gds}: no such file")
        return report
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        report.fail(f"layout {gds}: cannot read ({str(error).splitlines()[0]})")
        return report
    top = layout.cell(cell)
    if top is None:
        report.fail(f"layout {gds}: no cell {cell}")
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
