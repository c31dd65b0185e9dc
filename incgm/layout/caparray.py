# Capacitor array, one side

import json
from pathlib import Path

from ..kit import Kit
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

    # Column grid: side dummy, gap, segment, gap, side dummy
    pitch = 2 * (width + gap)
    side_x = [j * pitch for j in range(len(names) + 1)]
    segment_top = height - end - gap
    pin_bottom = -enclosure - 1.0

    # Side dummies, each tied plate to plate above the array
    tie = 2.5
    for x in side_x:
        mim(canvas, x, 0.0, width, height, strap)
        canvas.box("Metal5", x - enclosure, height, x + width + enclosure, height + tie)
        canvas.box("TopMetal1", x - overhang, height, x + width + overhang, height + tie)
        via = rule("TV1_a")
        centre = x + width / 2
        canvas.box("TopVia1", centre - via / 2, height + tie - rule("TV1_d") - via,
                   centre + via / 2, height + tie - rule("TV1_d"))
    canvas.pin("TopMetal1", side_x[0] - overhang, height, side_x[0] + width + overhang, height + tie, "VSS")

    # Segments with their end dummies
    via2, enclose2 = rule("TV2_a"), rule("TV2_c")
    bus_centre = segment_top - enclose2 - via2 / 2
    for column, (name, length) in enumerate(zip(names, lengths)):
        left = side_x[column] + width + gap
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
        via_top = bottom - kit.magic_rules["Mim_i"]
        canvas.pin("Metal4", left - enclosure, pin_bottom, left + width + enclosure,
                   via_top + rule("Vn_c1"), bottom_net(name))

    # Summing-node bus on TopMetal2
    half = rule("TM2_a") / 2
    canvas.pin("TopMetal2", side_x[0], bus_centre - half, side_x[-1] + width, bus_centre + half, "sum")
    return canvas


def write(params, out):
    canvas = draw(read_params(params))
    path = Path(out) / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return path
