# Capacitor array, one side

import json
from pathlib import Path

from ..kit import Kit
from .floorplan import plan, require
from .mim import Canvas, mim

CELL = "caparray"


def read_params(path):
    data = json.loads(Path(path).read_text())
    return data["caps"]


def bottom_net(name):
    return "out" if name == "cf" else f"b{name[1:]}"


def draw(caps, kit=None):
    kit = kit or Kit()
    rule = kit.rule
    require(caps, ("tap_um",))
    place = plan(caps, kit)
    canvas = Canvas(kit, CELL)

    width = caps["width_um"]
    gap = caps["ring_gap_um"]
    strap = caps["strap_um"]
    tap = caps["tap_um"]
    end = caps["dummy_end_length_um"]
    height = caps["dummy_side_length_um"]
    names = caps["columns"]
    lengths = [caps["segments"][name]["length_um"] for name in names]
    enclosure = rule("Mim_c")
    overhang = (strap - width) / 2
    side_x = place.side_x
    segment_top = place.segment_top

    # Side dummies, each tied plate to plate above the array
    via = rule("TV1_a")
    via_bottom, via_top = place.tie_via
    for x in side_x:
        mim(canvas, x, 0.0, width, height, strap)
        canvas.box("Metal5", x - enclosure, height, x + width + enclosure, place.tie_top)
        canvas.box("TopMetal1", x - overhang, height, x + width + overhang, place.tie_top)
        centre = x + width / 2
        canvas.box("TopVia1", centre - via / 2, via_bottom, centre + via / 2, via_top)
    canvas.pin("TopMetal1", side_x[0] - overhang, height, side_x[0] + width + overhang, place.tie_top, "VSS")

    # Segments with their end dummies
    via2 = rule("TV2_a")
    bus_centre = place.bus_centre
    for column, (name, length) in enumerate(zip(names, lengths)):
        left = place.segment_x[column]
        bottom = segment_top - length
        mim(canvas, left, bottom, width, length, strap, tap=tap)

        # End dummies joined to the side dummies on Metal5 and TopMetal1
        for dummy_bottom in (bottom - gap - end, height - end):
            mim(canvas, left, dummy_bottom, width, end, strap)
            canvas.box("Metal5", side_x[column] + width, dummy_bottom - enclosure,
                       side_x[column + 1], dummy_bottom + end + enclosure)
            canvas.box("TopMetal1", side_x[column] + width, dummy_bottom,
                       side_x[column + 1], dummy_bottom + end)

        # Top plate up to the summing-node bus
        centre = left + width / 2
        canvas.box("TopVia2", centre - via2 / 2, bus_centre - via2 / 2, centre + via2 / 2, bus_centre + via2 / 2)

        # Bottom plate down to its pin on Metal4
        canvas.pin("Metal4", left - enclosure, place.pin_bottom, left + width + enclosure,
                   place.pin_top[column], bottom_net(name))

    # Summing-node bus on TopMetal2
    half = place.bus_half
    canvas.pin("TopMetal2", side_x[0], bus_centre - half, side_x[-1] + width, bus_centre + half, "sum")
    return canvas


def write(params, out):
    canvas = draw(read_params(params))
    path = Path(out) / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return path
