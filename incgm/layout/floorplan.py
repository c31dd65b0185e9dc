# Capacitor array floorplan

from dataclasses import dataclass

from ..kit import Kit

# Side dummies are tied plate to plate this far above the array
TIE_UM = 2.5
# Bottom-plate pins reach this far below the side dummies' Metal5
PIN_DROP_UM = 1.0

KEYS = ("width_um", "ring_gap_um", "strap_um", "dummy_end_length_um", "dummy_side_length_um",
        "columns", "segments")


class FloorplanError(Exception):
    pass


@dataclass(frozen=True)
class Floorplan:
    """Positions of one array in um, origin at the first side dummy's MIM corner."""
    pitch: float
    side_x: tuple           # side dummies' left edges, one more than the columns
    segment_x: tuple        # segments' left edges, by column
    segment_bottom: tuple   # segments' bottom edges, by column
    segment_top: float
    tie_top: float
    tie_via: tuple          # TopVia1 bottom and top in each tie
    bus_centre: float
    bus_half: float
    pin_bottom: float
    pin_top: tuple          # Metal4 pin top, by column
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width_um(self):
        return self.right - self.left

    @property
    def height_um(self):
        return self.top - self.bottom

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def require(caps, keys):
    missing = [key for key in keys if key not in caps]
    if missing:
        raise FloorplanError(f"the caps table has no {', '.join(missing)}")


def plan(caps, kit=None):
    """Where every group of one array lies, from the caps table and the kit's rules."""
    kit = kit or Kit()
    rule = kit.rule
    require(caps, KEYS)
    width = caps["width_um"]
    gap = caps["ring_gap_um"]
    strap = caps["strap_um"]
    end = caps["dummy_end_length_um"]
    height = caps["dummy_side_length_um"]
    names = caps["columns"]
    enclosure = rule("Mim_c")
    overhang = (strap - width) / 2

    # Check each segment fits between its end dummies
    missing = [name for name in names if "length_um" not in caps["segments"].get(name, {})]
    if missing:
        raise FloorplanError(f"the caps table has no length for {', '.join(missing)}")
    lengths = [caps["segments"][name]["length_um"] for name in names]
    room = height - 2 * end - 2 * gap
    for name, length in zip(names, lengths):
        if length > room + 1e-9:
            raise FloorplanError(f"{name} is {length} um long, past the {room:.3f} um between its "
                                 f"end dummies")

    # Place the columns: side dummy, gap, segment, gap, side dummy
    pitch = 2 * (width + gap)
    side_x = tuple(j * pitch for j in range(len(names) + 1))
    segment_x = tuple(side_x[column] + width + gap for column in range(len(names)))
    segment_top = height - end - gap
    segment_bottom = tuple(segment_top - length for length in lengths)

    # Tie the side dummies above the array
    tie_top = height + TIE_UM
    via = rule("TV1_a")
    tie_via = (tie_top - rule("TV1_d") - via, tie_top - rule("TV1_d"))

    # Run the summing-node bus across the segments' tops
    bus_centre = segment_top - rule("TV2_c") - rule("TV2_a") / 2
    bus_half = rule("TM2_a") / 2

    # Drop the bottom-plate pins below the array
    pin_bottom = -enclosure - PIN_DROP_UM
    pin_top = tuple(bottom - kit.magic_rules["Mim_i"] + rule("Vn_c1") for bottom in segment_bottom)

    # Bound the outline: Metal5 or strap beside the outer side dummies, pins to ties
    side = max(enclosure, overhang)
    return Floorplan(pitch=pitch, side_x=side_x, segment_x=segment_x, segment_bottom=segment_bottom,
                     segment_top=segment_top, tie_top=tie_top, tie_via=tie_via, bus_centre=bus_centre,
                     bus_half=bus_half, pin_bottom=pin_bottom, pin_top=pin_top,
                     left=side_x[0] - side, bottom=pin_bottom,
                     right=side_x[-1] + width + side, top=max(tie_top, height + enclosure))
