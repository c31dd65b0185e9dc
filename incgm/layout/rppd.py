# rppd resistors

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from ..kit import KitError, snap_up
from .mos import moved, on_grid, positions

# Layers the rppd needs beyond the canvas's own
LAYERS = {"SalBlock": "SalBlock.drawing", "EXTBlock": "EXTBlock.drawing", "PolyRes": "PolyRes.drawing"}


@dataclass(frozen=True)
class Rppd:
    """Equal rppd bodies side by side in series, sizes in um.

    Every body is its own rppd device, as the kit's LVS extracts it: a PolyRes strip with a
    GatPoly head at each end, the bodies joined by Metal1 at alternating ends. With the kit's
    default series combination LVS then merges them into one rppd of the summed length.
    """
    width_um: float          # w of every body
    length_um: float         # l of every body: the salicide-blocked part between the heads
    bodies: int = 1
    space_um: float = 0.0    # poly space between bodies; the least the rules allow when 0


@dataclass
class RppdGeometry:
    box: db.DBox             # everything drawn, implant and blocks included
    bodies: list             # the PolyRes strip of each body, left to right
    plus: db.DBox            # Metal1 pad at the bottom of the first body
    minus: db.DBox           # Metal1 pad at the far end of the last body


@dataclass(frozen=True)
class Model:
    """What the kit's rppd model adds to the drawn body."""
    width_offset_um: float   # the subckt's weff offset and the r3_cmc card's xw together
    head_ohm_um: float       # rzspec: one head's contact resistance times w, Ohm um


class Rules:
    """The resistor's dimensions, derived from the kit's rules and rounded to its grid."""

    def __init__(self, kit):
        rule = kit.rule
        self.grid = grid = kit.grid
        self.least_width = rule("Rppd_a")
        self.least_length = max(rule("Rppd_e"), rule("Sal_a"))
        self.implant = snap_up(max(rule("Rppd_b"), rule("pSD_n")), grid)
        self.block = snap_up(rule("Rppd_d"), grid)
        self.salicide_side = snap_up(rule("Sal_c"), grid)
        self.contact = rule("Cnt_a")
        self.contact_space = rule("Cnt_b")
        self.contact_in_poly = rule("Cnt_d")
        self.metal1_endcap = rule("M1_c1")
        self.metal1_area = rule("M1_d")

        # Rppd.c is a most as well as a least, so the contacts sit exactly this far from the SalBlock
        self.contact_to_block = rule("Rppd_c")
        if self.contact_to_block < rule("Sal_e") - 1e-9:
            raise KitError(f"Rppd_c ({self.contact_to_block} um) is below Sal_e ({rule('Sal_e')} um)")
        self.head = round(self.contact_to_block + self.contact + self.contact_in_poly, 6)

        # Least body space: poly, head contacts, and the Metal1 pads of ends left unjoined
        pad_inset = self.contact_in_poly - self.metal1_endcap
        self.least_space = snap_up(max(rule("Gat_b"), rule("Cnt_b") - 2 * self.contact_in_poly,
                                       rule("M1_b") - 2 * pad_inset), grid)


def check(rules, resistor):
    if resistor.bodies < 1 or resistor.bodies != int(resistor.bodies):
        raise ValueError(f"an rppd needs a whole number of bodies, not {resistor.bodies}")
    for name, value, least in (("w", resistor.width_um, rules.least_width),
                               ("l", resistor.length_um, rules.least_length)):
        if not on_grid(value, rules.grid):
            raise ValueError(f"rppd {name} = {value} um is not on the kit's {rules.grid} um grid")
        if value < least - 1e-9:
            raise ValueError(f"rppd {name} = {value} um is below the kit's least rppd {name} of {least} um")
    if resistor.space_um:
        if not on_grid(resistor.space_um, rules.grid):
            raise ValueError(f"rppd body space {resistor.space_um} um is not on the kit's {rules.grid} um grid")
        if resistor.space_um < rules.least_space - 1e-9:
            raise ValueError(f"rppd body space {resistor.space_um} um is below the least of {rules.least_space} um")


def head(rules, left, right, edge, outward):
    """GatPoly head, its contacts and Metal1 pad at a body end `edge`, away from the body."""
    grid = rules.grid
    step = 1 if outward else -1
    drawn = []

    # Head poly
    far = round(edge + step * rules.head, 6)
    drawn.append(("GatPoly", db.DBox(left, min(edge, far), right, max(edge, far))))

    # Contacts in one row
    near = round(edge + step * rules.contact_to_block, 6)
    outer = round(near + step * rules.contact, 6)
    low, high = min(near, outer), max(near, outer)
    across = positions(left + rules.contact_in_poly, right - rules.contact_in_poly,
                       rules.contact, rules.contact_space, grid)
    drawn += [("Cont", db.DBox(x, low, x + rules.contact, high)) for x in across]

    # Metal1 pad, grown away from the body if the area rule needs it
    pad_left = round(left + rules.contact_in_poly - rules.metal1_endcap, 6)
    pad_right = round(right - rules.contact_in_poly + rules.metal1_endcap, 6)
    depth = max(rules.contact + 2 * rules.metal1_endcap,
                snap_up(rules.metal1_area / (pad_right - pad_left), grid))
    start = round(near - step * rules.metal1_endcap, 6)
    finish = round(start + step * depth, 6)
    pad = db.DBox(pad_left, min(start, finish), pad_right, max(start, finish))
    drawn.append(("Metal1", pad))
    return drawn, pad


def shapes(kit, resistor):
    """Every box of the resistor with its first body's lower-left at the origin, and its geometry."""
    rules = Rules(kit)
    check(rules, resistor)
    width, length = resistor.width_um, resistor.length_um
    space = resistor.space_um or rules.least_space
    pitch = round(width + space, 6)
    drawn, bodies, bottom_pads, top_pads = [], [], [], []

    # Bodies with a head at each end
    for index in range(resistor.bodies):
        left = round(index * pitch, 6)
        right = round(left + width, 6)
        body = db.DBox(left, 0.0, right, length)
        bodies.append(body)
        drawn.append(("PolyRes", body))
        boxes, pad = head(rules, left, right, 0.0, outward=False)
        drawn += boxes
        bottom_pads.append(pad)
        boxes, pad = head(rules, left, right, length, outward=True)
        drawn += boxes
        top_pads.append(pad)

    # Metal1 joins, top after even bodies and bottom after odd ones
    for index in range(resistor.bodies - 1):
        pads = top_pads if index % 2 == 0 else bottom_pads
        first, second = pads[index], pads[index + 1]
        drawn.append(("Metal1", db.DBox(first.left, first.bottom, second.right, first.top)))
    plus = bottom_pads[0]
    minus = top_pads[-1] if resistor.bodies % 2 else bottom_pads[-1]

    # SalBlock over the bodies only, so its ends mark the length LVS measures
    span = db.DBox(bodies[0].left, 0.0, bodies[-1].right, length)
    drawn.append(("SalBlock", span.enlarged(rules.salicide_side, 0.0)))

    # pSD and EXTBlock round all the poly, heads included
    poly = db.DBox(span.left, -rules.head, span.right, round(length + rules.head, 6))
    drawn.append(("pSD", poly.enlarged(rules.implant, rules.implant)))
    drawn.append(("EXTBlock", poly.enlarged(rules.block, rules.block)))

    box = db.DBox()
    for _, shape in drawn:
        box += shape
    return drawn, RppdGeometry(box=box, bodies=bodies, plus=plus, minus=minus)


def draw_rppd(canvas, resistor, x, y):
    """Draw the resistor with its first body's lower-left corner at (x, y) um; labels nothing."""
    kit = canvas.kit
    if not (on_grid(x, kit.grid) and on_grid(y, kit.grid)):
        raise ValueError(f"rppd origin ({x}, {y}) is not on the kit's {kit.grid} um grid")
    for key, name in LAYERS.items():
        if key not in canvas.index:
            canvas.index[key] = canvas.layout.layer(*kit.layer(name))
    drawn, geometry = shapes(kit, resistor)
    for layer, box in drawn:
        shifted = moved(box, x, y)
        canvas.box(layer, shifted.left, shifted.bottom, shifted.right, shifted.top)
    return RppdGeometry(box=moved(geometry.box, x, y), bodies=[moved(body, x, y) for body in geometry.bodies],
                        plus=moved(geometry.plus, x, y), minus=moved(geometry.minus, x, y))


def rppd_box(kit, resistor):
    """Box of everything the resistor draws, with its first body's lower-left at the origin."""
    return shapes(kit, resistor)[1].box


@lru_cache(maxsize=None)
def model(kit):
    """Width offset and head resistance of the kit's rppd subckt in resistors_mod.lib."""
    path = kit.file("ngspice/models/resistors_mod.lib")
    text = path.read_text()
    found = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise KitError(f"kit {kit.name}: no rppd subckt in {path}")
    block = found.group(1)

    def number(pattern, what):
        value = re.search(pattern, block, re.MULTILINE | re.IGNORECASE)
        if not value:
            raise KitError(f"kit {kit.name}: the rppd subckt in {path} has no {what}")
        return float(value.group(1))

    # r3_cmc takes xw in um, the subckt's weff offset is in m
    offset = number(r"\bweff\s*=\s*w\s*\+\s*([-+0-9.eE]+)", "weff = w + offset") * 1e6
    offset += number(r"^\+\s*xw\s*=\s*([-+0-9.eE]+)", "xw")
    head_ohm_um = number(r"\brzspec\s*=\s*([-+0-9.eE]+)", "rzspec") * 1e6
    return Model(width_offset_um=round(offset, 9), head_ohm_um=head_ohm_um)


def resistance(kit, width_um, length_um, bodies=1, corner="typ"):
    """Resistance of `bodies` equal rppd bodies in series, heads included, Ohm."""
    if corner not in kit.rppd_sheet:
        raise ValueError(f"rppd corner {corner!r} is not one of {', '.join(kit.rppd_sheet)}")
    found = model(kit)
    body = kit.rppd_sheet[corner] * length_um / (width_um + found.width_offset_um)
    return bodies * (body + 2 * found.head_ohm_um / width_um)


def body_length(kit, ohms, width_um, bodies=1, corner="typ"):
    """Length of each of `bodies` rppd bodies of width width_um for `ohms` in series, on the grid, um."""
    if corner not in kit.rppd_sheet:
        raise ValueError(f"rppd corner {corner!r} is not one of {', '.join(kit.rppd_sheet)}")
    rules = Rules(kit)
    found = model(kit)
    share = ohms / bodies - 2 * found.head_ohm_um / width_um
    length = share * (width_um + found.width_offset_um) / kit.rppd_sheet[corner]
    length = round(round(length / rules.grid) * rules.grid, 6)
    if length < rules.least_length - 1e-9:
        least = resistance(kit, width_um, rules.least_length, bodies, corner)
        raise ValueError(f"{ohms:g} Ohm in {bodies} rppd bodies of w = {width_um} um needs l = {length} um, "
                         f"below the least of {rules.least_length} um ({least:.0f} Ohm)")
    return length


def bodies_for(kit, ohms, width_um, most_length_um, corner="typ"):
    """Fewest bodies of width width_um, each no longer than most_length_um, for `ohms`."""
    per_body = resistance(kit, width_um, most_length_um, 1, corner)
    count = max(1, math.ceil(ohms / per_body - 1e-9))
    return count, body_length(kit, ohms, width_um, count, corner)


def device_lines(name, plus, minus, bulk, resistor):
    """SPICE lines matching draw_rppd: one rppd per body, named name_1, name_2, ... when several.

    A name beginning with X calls the kit's rppd subckt, as ngspice and the sign-off LVS read it.
    The kit's own KLayout LVS reads only R lines, so a netlist for it takes names beginning with R.
    """
    if name[:1].upper() not in ("X", "R"):
        raise ValueError(f"rppd instance name {name!r} must begin with X or R")
    parameters = f"rppd w={resistor.width_um:g}u l={resistor.length_um:g}u"
    if resistor.bodies == 1:
        return [f"{name} {plus} {minus} {bulk} {parameters}"]
    nodes = [plus] + [f"{name[1:]}_{index}" for index in range(1, resistor.bodies)] + [minus]
    return [f"{name}_{index + 1} {nodes[index]} {nodes[index + 1]} {bulk} {parameters}"
            for index in range(resistor.bodies)]
