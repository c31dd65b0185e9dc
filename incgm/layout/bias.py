# Bias layout

import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from ..kit import Kit, KitError, snap_up
from ..netlist import spice_number
from . import mos, ring, rppd
from .mim import Canvas
from .ota import Transistor, pair_row, single_row, split, strap_vias, via_array

CELL = "bias_cgm"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODEL = "rppd"
MATCHED = (("n1", "n2"), ("p1", "p2"))   # the core's pairs, each in its own ring
REFERENCES = ("n1", "p3")                # every device with a reference's kind, gate and source is its leg
# Widest band: a row's middle must lie within the latch-up distance (LU.a, LU.b) of a ring side
BAND_UM = 36.0
# Spines of the supplies, widened so that the mirrors' sources sit at one level along the cell
SPINE_UM = {"VDD": 2.0, "VSS": 2.0}


class BiasLayoutError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    """One resistor as a series string of equal rppd bodies."""
    name: str               # instance name without the body index, e.g. XRG
    key: str                # its name in params.json, e.g. rg
    plus: str
    minus: str
    bulk: str
    width_um: float
    length_um: float
    bodies: tuple           # instance names from plus to minus


@dataclass(frozen=True)
class Unit:
    """One Activ strip in a band."""
    name: str
    row: mos.Row
    width: float            # of the Activ


@dataclass
class Region:
    name: str
    kind: str               # "nmos" or "pmos"
    well: str               # the ring's net
    bands: list = field(default_factory=list)   # lists of Units, bottom up


# Netlist

def read_netlist(path):
    """Ports, transistors and resistors of bias_cgm."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BiasLayoutError(f"{path}: cannot read the netlist ({error.strerror})") from None
    ports, lines, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            if not lines or not inside:
                raise BiasLayoutError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1][1].extend(" ".join(tokens)[1:].split())
            continue
        card = tokens[0].lower()
        if card == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == CELL
            if inside:
                ports = tokens[2:]
        elif card == ".ends":
            inside = False
        elif inside:
            lines.append((number, tokens))
    if ports is None:
        raise BiasLayoutError(f"{path}: no .subckt {CELL}")

    transistors, strings = [], {}
    for number, tokens in lines:
        where = f"{path}:{number}"
        if tokens[0].startswith("."):
            raise BiasLayoutError(f"{where}: the bias layout does not read {tokens[0]} cards")
        positional = [token for token in tokens if "=" not in token]
        values = {}
        for token in tokens:
            if "=" in token:
                key, _, value = token.partition("=")
                values[key.lower()] = spice_number(value)
                if values[key.lower()] is None:
                    raise BiasLayoutError(f"{where}: {token!r} is not a number")
        name = positional[0]
        model = next((token for token in positional[1:] if token in MODELS + (RESISTOR_MODEL,)), positional[-1])
        if values.get("m", 1) != 1:
            raise BiasLayoutError(f"{where}: {name} has m={values['m']:g}")
        if model in MODELS:
            if (len(positional) != 6 or not name.upper().startswith("X")
                    or any(values.get(key) is None for key in ("w", "l", "ng")) or values["ng"] % 1):
                raise BiasLayoutError(f"{where}: not a transistor with w, l and ng: {' '.join(tokens)}")
            drain, gate, source, bulk = positional[1:5]
            transistors.append(Transistor(name, model, drain, gate, source, bulk, round(values["w"] * 1e6, 4),
                                          round(values["l"] * 1e6, 4), int(values["ng"]), name[1:].lower()))
        elif model == RESISTOR_MODEL:
            if len(positional) != 5 or any(values.get(key) is None for key in ("w", "l")):
                raise BiasLayoutError(f"{where}: not an rppd with w and l: {' '.join(tokens)}")
            if values.get("b", 0):
                raise BiasLayoutError(f"{where}: {name} has b={values['b']:g}; the layout draws straight bodies")
            found = re.fullmatch(r"X(.+?)(?:_(\d+))?", name, re.IGNORECASE)
            if not found:
                raise BiasLayoutError(f"{where}: {name} is not named X<resistor>_<body>")
            strings.setdefault(f"X{found.group(1)}", []).append(
                (int(found.group(2) or 0), name, tuple(positional[1:4]),
                 round(values["w"] * 1e6, 4), round(values["l"] * 1e6, 4), where))
        else:
            raise BiasLayoutError(f"{where}: {name} is a {model}, which the bias layout does not draw")

    used = [net for device in transistors for net in (device.drain, device.gate, device.source, device.bulk)]
    used += [net for bodies in strings.values() for body in bodies for net in body[2]]
    resistors = [chain(name, bodies, used) for name, bodies in strings.items()]
    return ports, transistors, resistors


def chain(name, bodies, used):
    """The bodies of one resistor in series order from its plus end."""
    bodies = sorted(bodies)
    where = bodies[0][5]
    if len(bodies) > 1 and bodies[0][0] == 0:
        raise BiasLayoutError(f"{where}: {name} has several bodies, so each needs its index (_1, _2, ...)")
    if len({(width, length) for _, _, _, width, length, _ in bodies}) != 1:
        raise BiasLayoutError(f"{where}: the bodies of {name} differ in w or l")
    if len({nodes[2] for _, _, nodes, _, _, _ in bodies}) != 1:
        raise BiasLayoutError(f"{where}: the bodies of {name} sit on different bulk nets")

    # Walk the string from its plus end
    ends = [node for _, _, nodes, _, _, _ in bodies for node in nodes[:2]]
    outer = [node for node in ends if ends.count(node) == 1]
    if len(outer) != 2 or any(ends.count(node) > 2 for node in ends):
        raise BiasLayoutError(f"{where}: the bodies of {name} do not form one series string")
    start = next(node for node in bodies[0][2][:2] if node in outer) if len(bodies) > 1 else bodies[0][2][0]
    order, node, left = [], start, list(bodies)
    while left:
        body = next((body for body in left if node in body[2][:2]), None)
        if body is None:
            raise BiasLayoutError(f"{where}: the bodies of {name} do not form one series string")
        left.remove(body)
        order.append(body[1])
        first, second = body[2][:2]
        node = second if node == first else first
        if left and used.count(node) != 2:
            raise BiasLayoutError(f"{where}: {node}, inside the string {name}, is used elsewhere")
    _, _, nodes, width, length, _ = bodies[0]
    return Resistor(name, name[1:].lower(), start, node, nodes[2], width, length, tuple(order))


def check_sizes(transistors, resistors, bias):
    """The netlist's sizes must be params.json's, or layout and schematic have drifted apart."""
    parts, sized_resistors = bias["parts"], bias["resistors"]
    for device in transistors:
        if device.key not in parts:
            raise BiasLayoutError(f"{device.name}: params.json has no bias part {device.key}")
        sized = parts[device.key]
        if (sized["kind"] != device.model or abs(sized["w_um"] - device.w_um) > 1e-6
                or abs(sized["l_um"] - device.l_um) > 1e-6 or sized["ng"] != device.ng):
            raise BiasLayoutError(f"{device.name}: the netlist has {device.model} w={device.w_um} l={device.l_um} "
                                  f"ng={device.ng}, params.json {device.key} has {sized['kind']} w={sized['w_um']} "
                                  f"l={sized['l_um']} ng={sized['ng']}")
    for resistor in resistors:
        if resistor.key not in sized_resistors:
            raise BiasLayoutError(f"{resistor.name}: params.json has no bias resistor {resistor.key}")
        sized = sized_resistors[resistor.key]
        if (sized["bodies"] != len(resistor.bodies) or abs(sized["length_um"] - resistor.length_um) > 1e-6
                or abs(sized["width_um"] - resistor.width_um) > 1e-6):
            raise BiasLayoutError(f"{resistor.name}: the netlist has {len(resistor.bodies)} bodies of "
                                  f"w={resistor.width_um} l={resistor.length_um}, params.json {resistor.key} has "
                                  f"{sized['bodies']} of w={sized['width_um']} l={sized['length_um']}")
    missing = sorted(set(parts) - {device.key for device in transistors})
    missing += sorted(set(sized_resistors) - {resistor.key for resistor in resistors})
    if missing:
        raise BiasLayoutError(f"the netlist lacks the bias devices {', '.join(missing)} of params.json")


# Units

class Spacing:
    """Gaps between the strips of a band, between bands and between rings, from the kit's rules."""

    def __init__(self, kit):
        rule, grid = kit.rule, kit.grid
        self.rules = rules = mos.Rules(kit)
        overhang = max(0.0, rules.metal_inset + rules.contact + rules.contact_to_gate - rules.end)
        self.unit = snap_up(max(rule("Act_b"), rule("M1_b") + 2 * overhang), grid)
        self.band = snap_up(max(rule("M1_b"), rule("Mn_b"), rule("Mn_e")), grid)
        self.region = snap_up(max(rule("NW_b"), rule("NW_d"), rule("NW_f"), rule("Act_b"), rule("M1_b")), grid)

        # Check a band's middle against the latch-up distance to its ring's tie
        reach = BAND_UM / 2 + max(ring.dimensions(kit, "ptap")[3],
                                  snap_up(rule("NW_c"), grid) + ring.dimensions(kit, "ntap")[3])
        if reach > min(rule("LU_a"), rule("LU_b")):
            raise KitError(f"kit {kit.name}: a band of {BAND_UM} um leaves its middle {reach:.2f} um from the "
                           f"ring's tie, beyond LU.a and LU.b")


def activ_width(rules, fingers, length):
    return round(2 * rules.end + fingers * length + (fingers - 1) * rules.column(length), 6)


def most_fingers(rules, length):
    """Most fingers of this L on one Activ of at most BAND_UM."""
    column = rules.column(length)
    return max(2, math.floor(round((BAND_UM - 2 * rules.end + column) / (length + column), 6)))


def unit(spacing, name, row):
    return Unit(name, row, activ_width(spacing.rules, row.fingers, row.length_um))


def band_width(spacing, band):
    return round(sum(strip.width for strip in band) + spacing.unit * (len(band) - 1), 6)


def with_end_dummies(row):
    """One dummy finger at each end, its gate and outer column on the end column's net, so that
    it is shorted and drops out of LVS."""
    first, last = row.columns[0], row.columns[-1]
    return mos.Row(row.kind, row.finger_um, row.length_um, (first,) + row.columns + (last,),
                   (first,) + row.gates + (last,))


def shares_diffusion(first, second):
    return len({first.drain, first.source} & {second.drain, second.source}) == 1


def matched(spacing, first, second):
    """Two matched devices as bands of one strip row each. Where they share a diffusion net they
    interleave on one Activ, every other row swapped, with end dummies. Else each row holds the
    smaller device in the middle between two halves of the larger, each on its own Activ, so
    that both have their centroid in the row's middle."""
    if (first.kind, first.finger_um, first.l_um) != (second.kind, second.finger_um, second.l_um):
        raise BiasLayoutError(f"{first.name} and {second.name} are matched, so they need one kind, finger and L")
    rules = spacing.rules
    if shares_diffusion(first, second):
        for parts in range(1, max(first.ng, second.ng) + 1):
            rows = []
            for index, counts in enumerate(zip(split(first.ng, parts), split(second.ng, parts))):
                pair = (first, second) if index % 2 == 0 else (second, first)
                rows.append(with_end_dummies(pair_row(*pair, counts if index % 2 == 0 else counts[::-1])))
            if all(activ_width(rules, row.fingers, row.length_um) <= BAND_UM for row in rows):
                break
        return [[unit(spacing, f"{first.key}{second.key}_{index}", row)] for index, row in enumerate(rows)]

    # Split the larger round the smaller
    small, large = sorted((first, second), key=lambda device: device.ng)
    for parts in range(1, small.ng + 1):
        bands = []
        for index, (middle, count) in enumerate(zip(split(small.ng, parts), split(large.ng, parts))):
            band = [(f"{large.key}_{index}a", large, count // 2), (f"{small.key}_{index}", small, middle),
                    (f"{large.key}_{index}b", large, count - count // 2)]
            bands.append([unit(spacing, name, single_row(device, fingers))
                          for name, device, fingers in band if fingers])
        if all(band_width(spacing, band) <= BAND_UM for band in bands):
            break
    return bands


def legs(spacing, reference, devices):
    """A reference's legs (and the reference, if listed) on shared Activ with their sources
    shared, in strips of at most BAND_UM: two-finger units (source, drain, source) in order,
    and an odd finger at a strip's end."""
    for device in devices:
        if (device.finger_um, device.l_um) != (reference.finger_um, reference.l_um):
            raise BiasLayoutError(f"{device.name} is a leg of {reference.name}, so it needs its finger "
                                  f"{reference.finger_um} um and L {reference.l_um} um, not {device.finger_um} "
                                  f"and {device.l_um} um")
    first = devices[0]
    most = most_fingers(spacing.rules, first.l_um)
    strips = [[None, [], None]]      # left odd finger, two-finger units, right odd finger

    def count(strip):
        return 2 * len(strip[1]) + (strip[0] is not None) + (strip[2] is not None)
    for device in devices:
        for _ in range(device.ng // 2):
            if strips[-1][2] is not None or count(strips[-1]) + 2 > most:
                strips.append([None, [], None])
            strips[-1][1].append(device)
        if device.ng % 2:
            strip = strips[-1]
            if count(strip) + 1 > most:
                strips.append([device, [], None])
            elif strip[0] is None:
                strip[0] = device
            elif strip[2] is None:
                strip[2] = device
            else:
                strips.append([device, [], None])

    bands = []
    for index, (left, pairs, right) in enumerate(strip for strip in strips if count(strip)):
        columns, gates = [], []
        if left:
            columns.append(left.drain)
            gates.append(left.gate)
        columns.append(first.source)
        for device in pairs:
            columns += [device.drain, first.source]
            gates += [device.gate] * 2
        if right:
            columns.append(right.drain)
            gates.append(right.gate)
        row = mos.Row(first.kind, first.finger_um, first.l_um, tuple(columns), tuple(gates))
        bands.append([unit(spacing, f"legs_{first.gate}_{index}", row)])
    return bands


def stacked(transistors, resistors):
    """Groups of devices to keep side by side: pairs joined by a net that only their diffusions
    use (a master under its cascode), the upper one first, then every other device alone, in
    the netlist's order."""
    uses = [net for device in transistors for net in (device.drain, device.gate, device.source, device.bulk)]
    uses += [net for resistor in resistors for net in (resistor.plus, resistor.minus, resistor.bulk)]
    groups, grouped = [], set()
    for upper in transistors:
        lower = next((device for device in transistors if device is not upper and device.drain == upper.source
                      and uses.count(upper.source) == 2), None)
        if lower and not {upper.name, lower.name} & grouped:
            groups.append([upper, lower])
            grouped |= {upper.name, lower.name}
    return groups + [[device] for device in transistors if device.name not in grouped]


def folded(spacing, device):
    """A device alone, in as many strips of at most BAND_UM as it needs."""
    for parts in range(1, device.ng + 1):
        counts = split(device.ng, parts)
        if max(activ_width(spacing.rules, count, device.l_um) for count in counts) <= BAND_UM:
            break
    return [unit(spacing, f"{device.key}_{index}", single_row(device, count)) for index, count in enumerate(counts)]


def widest(band):
    return max(strip.row.finger_um for strip in band)


def pack(spacing, bands, groups):
    """Each group of strips, widest fingers first, into the first band with room whose fingers
    are no narrower, else into a new band; a group too wide for one band goes strip by strip."""
    for group in sorted(groups, key=lambda group: -widest(group)):
        if band_width(spacing, group) > BAND_UM and len(group) > 1:
            pack(spacing, bands, [[strip] for strip in group])
            continue
        for band in bands:
            if widest(group) <= widest(band) and band_width(spacing, band + group) <= BAND_UM:
                band += group
                break
        else:
            bands.append(list(group))
    return bands


def regions(kit, transistors, resistors=()):
    """The NMOS devices, the core's NMOS pair, its PMOS pair and the PMOS devices, bottom up.
    Each leg lies on strips with the others of its reference, in the bands next to the core."""
    spacing = Spacing(kit)
    by_key = {device.key: device for device in transistors}
    for key in [key for pair in MATCHED for key in pair] + list(REFERENCES):
        if key not in by_key:
            raise BiasLayoutError(f"the netlist has no {key.upper()}, which the bias layout places")
    wells = {by_key[first].kind: by_key[first].bulk for first, _ in MATCHED}
    for device in transistors:
        if device.bulk != wells[device.kind]:
            raise BiasLayoutError(f"{device.name} has its bulk on {device.bulk}; every {device.kind} of the "
                                  f"bias lies in the {wells[device.kind]} ring")

    # Place the matched pairs and each reference's legs
    placed = {key for pair in MATCHED for key in pair}
    cores = {by_key[first].kind: matched(spacing, by_key[first], by_key[second]) for first, second in MATCHED}
    chains = {}
    for key in REFERENCES:
        reference = by_key[key]
        members = [device for device in transistors if device.kind == reference.kind and device.gate == reference.gate
                   and device.source == reference.source and device.key not in placed]
        if key not in placed:
            members = [reference] + [device for device in members if device is not reference]
        placed |= {device.key for device in members}
        chains[reference.kind] = legs(spacing, reference, members) if members else []

    # Pack every other device beside the legs, masters next to their cascodes
    devices = {}
    for kind in ("nmos", "pmos"):
        others = [[strip for device in group for strip in folded(spacing, device)]
                  for group in stacked(transistors, resistors)
                  if group[0].kind == kind and not {device.key for device in group} & placed]
        devices[kind] = pack(spacing, list(chains[kind]), others)

    # Run the NMOS bands down from the core, the PMOS bands up
    return [Region("nmos_devices", "nmos", wells["nmos"], devices["nmos"][::-1]),
            Region("nmos_core", "nmos", wells["nmos"], cores["nmos"]),
            Region("pmos_core", "pmos", wells["pmos"], cores["pmos"]),
            Region("pmos_devices", "pmos", wells["pmos"], devices["pmos"])]


# Drawing

def connect(connections, net, straps):
    """Record one Metal2 run of a net across a band: from its first strap to its last."""
    connections.setdefault(net, []).append((min(strap.left for strap in straps), max(strap.right for strap in straps),
                                            straps[0].bottom, straps[0].top))


def floored(kit, band):
    """Each strip's row and strap orders. In a band of several finger widths every strip gets
    an empty first place on each side, as much wider as its gates end lower or its gate
    contacts sit higher than the band's, so that every net's strap lies at one height."""
    above = tuple(dict.fromkeys(net for strip in band for net in strip.row.columns))
    below = tuple(dict.fromkeys(net for strip in band for net in strip.row.gates))
    if len({strip.row.finger_um for strip in band}) == 1:
        return [(strip.row, above, below) for strip in band]

    # Measure gate tops and contact bottoms
    edges = []
    for strip in band:
        drawn = mos.shapes(kit, strip.row)[0]
        edges.append((max(box.top for layer, box in drawn if layer == "GatPoly"),
                      min(box.bottom for layer, box in drawn if layer == "Cont")))
    top = max(edge for edge, _ in edges)
    bottom = min(edge for _, edge in edges)
    base = snap_up(kit.rule("Mn_e_w"), kit.grid)
    rows = []
    for strip, (gate_top, contact_bottom) in zip(band, edges):
        widths = ((FLOOR_ABOVE, round(base + top - gate_top, 6)),
                  (FLOOR_BELOW, round(base + contact_bottom - bottom, 6)))
        rows.append((replace(strip.row, track_widths=strip.row.track_widths + widths),
                     (FLOOR_ABOVE,) + above, (FLOOR_BELOW,) + below))
    return rows


FLOOR_ABOVE, FLOOR_BELOW = "~above", "~below"


def draw_bands(canvas, spacing, bands, y, connections):
    """Draw the bands bottom up from y, every band's first Activ at x = 0. Returns the box round them."""
    kit = canvas.kit
    inner = db.DBox()
    for band in bands:
        rows = floored(kit, band)
        lift = snap_up(-min(mos.shapes(kit, *row)[1].box.bottom for row in rows), kit.grid)
        x, box, geometries = 0.0, db.DBox(), []
        for strip, row in zip(band, rows):
            geometry = mos.draw_row(canvas, *row[:1], x, round(y + lift, 6), *row[1:])
            geometries.append(geometry)
            box += geometry.box
            x = round(x + strip.width + spacing.unit, 6)

        # Join each net's straps across the band
        for net in dict.fromkeys(net for strip in band for net in strip.row.columns):
            connect(connections, net, [geometry.tracks[net] for strip, geometry in zip(band, geometries)
                                       if net in strip.row.columns])
        for net in dict.fromkeys(net for strip in band for net in strip.row.gates):
            connect(connections, net, [geometry.gate_tracks[net] for strip, geometry in zip(band, geometries)
                                       if net in strip.row.gates])
        inner += box
        y = snap_up(box.top + spacing.band, kit.grid)
    return inner


def ring_margin(kit, kind):
    """From a ring's outer edge to the box it surrounds."""
    width, _, implant, gap = ring.dimensions(kit, kind)
    beyond = implant if kind == "ptap" else snap_up(kit.rule("NW_e"), kit.grid)
    return round(gap + width + beyond, 6)


def draw_ring(canvas, kind, inner, net, connections):
    """A tap ring round inner, its bottom side lifted onto Metal2 for the spine."""
    geometry = ring.draw_ring(canvas, kind, inner, net)
    side = min(geometry.metal, key=lambda box: box.bottom)
    strap_vias(canvas, canvas.kit, side)
    connections.setdefault(net, []).append((side.left, side.right, side.bottom, side.top))
    return geometry


def draw_region(canvas, spacing, region, y, connections):
    kind = "ptap" if region.kind == "nmos" else "ntap"
    inner = draw_bands(canvas, spacing, region.bands, round(y + ring_margin(canvas.kit, kind), 6), connections)
    return draw_ring(canvas, kind, inner, region.well, connections)


def draw_resistors(canvas, spacing, resistors, y, connections):
    """The resistors side by side as meanders of their bodies, inside a ptap ring. Each end's
    Metal1 pad runs on away from the bodies to a Metal2 strap of its net across the block."""
    kit = canvas.kit
    rule, grid = kit.rule, kit.grid
    rules = rppd.Rules(kit)

    # Place the strings with their SalBlocks spaced, bodies' bottoms at 0
    apart = snap_up(2 * rules.salicide_side + rule("Sal_b"), grid)
    x, placed, ends = 0.0, [], []
    for resistor in resistors:
        shape = rppd.Rppd(resistor.width_um, resistor.length_um, len(resistor.bodies))
        geometry = rppd.shapes(kit, shape)[1]
        placed.append((shape, x, mos.moved(geometry.box, x, 0.0)))
        ends.append((resistor.plus, mos.moved(geometry.plus, x, 0.0), False))
        ends.append((resistor.minus, mos.moved(geometry.minus, x, 0.0), len(resistor.bodies) % 2 == 1))
        x = round(x + geometry.bodies[-1].right + apart, 6)

    # Stack the straps below and above the pads, and run each pad out to its own
    left = min(pad.left for _, pad, _ in ends)
    right = max(pad.right for _, pad, _ in ends)
    low = min(pad.bottom for _, pad, up in ends if not up)
    high = max((pad.top for _, pad, up in ends if up), default=low)
    spans = {up: mos.stack(list(dict.fromkeys(net for net, _, side in ends if side == up)), {},
                           high if up else low, spacing.rules, upward=up) for up in (False, True)}
    size, endcap = rule("V1_a"), rule("V1_c1")
    runs, vias = [], []
    for net, pad, up in ends:
        bottom, top = spans[up][net]
        via_y = mos.positions(bottom + spacing.rules.metal2_enclosure, top - spacing.rules.metal2_enclosure,
                              size, rule("V1_b"), grid)
        via_x = round(math.floor(round((pad.left + pad.right - size) / 2 / grid, 6)) * grid, 6)
        vias += [db.DBox(via_x, via, via_x + size, via + size) for via in via_y]
        if up:
            runs.append(db.DBox(pad.left, pad.top, pad.right, round(via_y[-1] + size + endcap, 6)))
        else:
            runs.append(db.DBox(pad.left, round(via_y[0] - endcap, 6), pad.right, pad.bottom))
    straps = [(net, db.DBox(left, bottom, right, top))
              for side in spans.values() for net, (bottom, top) in side.items()]
    block = db.DBox()
    for box in [box for _, _, box in placed] + runs + [box for _, box in straps]:
        block += box

    # Shift the block above y, clear of the ring's pSD by pSD.b
    width, _, implant, gap = ring.dimensions(kit, "ptap")
    clear = snap_up(max(0.0, rule("pSD_b") - (gap - implant)), grid)
    lift = snap_up(y + ring_margin(kit, "ptap") + clear - block.bottom, grid)
    for shape, offset, _ in placed:
        rppd.draw_rppd(canvas, shape, offset, lift)
    for layer, boxes in (("Metal1", runs), ("Via1", vias), ("Metal2", [box for _, box in straps])):
        for box in boxes:
            canvas.box(layer, box.left, box.bottom + lift, box.right, box.top + lift)
    for net, box in straps:
        connections.setdefault(net, []).append((box.left, box.right, round(box.bottom + lift, 6),
                                                round(box.top + lift, 6)))
    inner = mos.moved(block, 0.0, lift).enlarged(clear, clear)
    return draw_ring(canvas, "ptap", inner, resistors[0].bulk, connections)


def draw(params, netlist, kit=None):
    kit = kit or Kit()
    rule, grid = kit.rule, kit.grid
    ports, transistors, resistors = read_netlist(netlist)
    check_sizes(transistors, resistors, params)
    bulks = {resistor.bulk for resistor in resistors}
    if len(bulks) > 1:
        raise BiasLayoutError(f"the resistors sit on several bulk nets ({', '.join(sorted(bulks))}); "
                              f"their ptap ring is one")
    canvas = Canvas(kit, CELL)
    spacing = Spacing(kit)
    connections = {}        # net -> [(left, right, bottom, top)] of its Metal2 runs

    # Stack the regions: NMOS devices, NMOS core, resistors, PMOS core, PMOS devices
    nmos_devices, nmos_core, pmos_core, pmos_devices = regions(kit, transistors, resistors)
    y, rings = 0.0, []
    for region in (nmos_devices, nmos_core, None, pmos_core, pmos_devices):
        if region is None and not resistors:
            continue
        if region is None:
            geometry = draw_resistors(canvas, spacing, resistors, y, connections)
        else:
            geometry = draw_region(canvas, spacing, region, y, connections)
        rings.append(geometry)
        y = snap_up(geometry.outer.top + spacing.region, grid)
    right = max(geometry.outer.right for geometry in rings)
    top = max(geometry.outer.top for geometry in rings)

    # Place one Metal3 spine per net over the regions' right side, the ports rightmost
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BiasLayoutError(f"ports with nothing to connect: {', '.join(missing)}")
    least = snap_up(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1")), grid)
    nets = sorted(net for net in connections if net not in ports and len(connections[net]) > 1)
    nets += [port for port in ports if port not in SPINE_UM] + [port for port in ports if port in SPINE_UM]
    widths = {net: max(least, SPINE_UM.get(net, 0.0)) for net in nets}
    spine_x, x, previous = {}, right, None
    for net in reversed(nets):
        if previous is not None:
            x -= spacing.rules.track_space(widths[net], previous)
        x = round(math.floor(round((x - widths[net]) / grid, 6)) * grid, 6)
        spine_x[net] = x
        previous = widths[net]

    # Extend each Metal2 run to its spine, Via2 where they cross
    size, inset = rule("Vn_a"), rule("Vn_c1")
    for net, runs in connections.items():
        for left, run_right, bottom, run_top in runs:
            if net in spine_x:
                left, run_right = min(left, spine_x[net]), max(run_right, spine_x[net] + widths[net])
                via_array(canvas, "Via2", (spine_x[net] + inset, bottom + rule("Vn_c"),
                                           spine_x[net] + widths[net] - inset, run_top - rule("Vn_c")),
                          size, rule("Vn_b"))
            canvas.box("Metal2", left, bottom, run_right, run_top)

    # Draw the spines, the ports up to the top edge with their pins there
    for net in nets:
        low = min(bottom for _, _, bottom, _ in connections[net])
        high = top if net in ports else max(run_top for _, _, _, run_top in connections[net])
        least = snap_up(rule("Mn_d") / widths[net], grid)
        high = max(high, low + least)
        canvas.box("Metal3", spine_x[net], low, spine_x[net] + widths[net], high)
        if net in ports:
            canvas.pin("Metal3", spine_x[net], high - max(least, widths[net]), spine_x[net] + widths[net], high, net)
    return canvas


def read_params(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise BiasLayoutError(f"{path}: cannot read the design ({error.strerror})") from None
    except ValueError as error:
        raise BiasLayoutError(f"{path}: not JSON ({error})") from None
    try:
        bias = data["ota"]["bias"]
        for group, keys in (("parts", ("kind", "w_um", "l_um", "ng")),
                            ("resistors", ("bodies", "length_um", "width_um"))):
            for name, sized in bias[group].items():
                absent = [key for key in keys if key not in sized]
                if absent:
                    raise BiasLayoutError(f"{path}: bias {group[:-1]} {name} has no {', '.join(absent)}")
        return bias
    except (KeyError, TypeError, AttributeError) as error:
        raise BiasLayoutError(f"{path}: not a sized bias (no ota.bias parts and resistors: {error!r})") from None


def write(params, netlist, out):
    canvas = draw(read_params(params), netlist)
    path = Path(out) / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    box = canvas.cell.dbbox()
    return path, box.width(), box.height()
