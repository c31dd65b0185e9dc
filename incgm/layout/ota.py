# OTA layout

import json
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..kit import Kit, snap, snap_up
from ..netlist import spice_number
from . import mos, ring
from .mim import Canvas, mim, via_positions

CELL = "ota_fc"
BAND_UM = 34.0          # widest band, so that every device lies within the latch-up distance of a ring side


class OtaLayoutError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    ng: int
    key: str                # the device's name in params.json

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"

    @property
    def finger_um(self):
        return round(self.w_um / self.ng, 4)


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    key: str


@dataclass(frozen=True)
class Unit:
    """One Activ strip: a device, part of one, or a matched pair sharing its diffusion."""
    name: str
    row: mos.Row
    well: str
    width: float            # of the Activ


@dataclass
class Region:
    kind: str               # "nmos" or "pmos"
    well: str               # bulk net
    bands: list = field(default_factory=list)   # lists of Units, bottom up


# Netlist

def read_netlist(path):
    """Ports, transistors and capacitors of ota_fc with its boosters flattened."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OtaLayoutError(f"{path}: cannot read the netlist ({error.strerror})") from None
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        card = tokens[0].lower()
        if card == ".subckt":
            current = tokens[1]
            cells[current] = {"ports": tokens[2:], "lines": []}
        elif card == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append((number, tokens))
    if CELL not in cells:
        raise OtaLayoutError(f"{path}: no .subckt {CELL}")

    transistors, capacitors = [], []

    def expand(cell, prefix, nets):
        for number, tokens in cells[cell]["lines"]:
            where = f"{path}:{number}"
            positional = [token for token in tokens if "=" not in token]
            values = {}
            for token in tokens:
                if "=" in token:
                    key, _, value = token.partition("=")
                    values[key.lower()] = spice_number(value)
            name, model = positional[0], positional[-1]

            def net(node):
                return nets.get(node, f"{prefix}{node}" if prefix else node)
            if model in cells:
                inner = dict(zip(cells[model]["ports"], [net(node) for node in positional[1:-1]]))
                expand(model, f"{prefix}{name}.", inner)
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(positional) != 6 or any(values.get(key) is None for key in ("w", "l", "ng")):
                    raise OtaLayoutError(f"{where}: not a transistor with w, l and ng: {' '.join(tokens)}")
                if values.get("m", 1) != 1:
                    raise OtaLayoutError(f"{where}: {name} has m={values['m']:g}")
                drain, gate, source, bulk = (net(node) for node in positional[1:5])
                transistors.append(Transistor(prefix + name, model, drain, gate, source, bulk,
                                              round(values["w"] * 1e6, 4), round(values["l"] * 1e6, 4),
                                              int(values["ng"]), device_key(prefix, name)))
            elif model == "cap_cmim":
                top, bottom = (net(node) for node in positional[1:3])
                capacitors.append(Capacitor(prefix + name, top, bottom, round(values["w"] * 1e6, 4),
                                            round(values["l"] * 1e6, 4), name[1:3].lower()))
            else:
                raise OtaLayoutError(f"{where}: {name} is a {model}, which the OTA layout does not draw")

    expand(CELL, "", {port: port for port in cells[CELL]["ports"]})
    return cells[CELL]["ports"], transistors, capacitors


def device_key(prefix, name):
    """The params.json device of an instance: XM3A is m3, XBNA.XB1O is bn1, XTA1N is swn."""
    if prefix:
        booster = "bn" if prefix.startswith("XBN") else "bp"
        return booster + re.match(r"XB(\d)", name).group(1)
    if name.startswith("XMIN") or name.startswith("XMIP"):
        return "invn" if name[3] == "N" else "invp"
    if name.startswith("XT"):
        return "swn" if name.endswith("N") else "swp"
    return "m" + name[2]


def check_sizes(transistors, capacitors, params):
    """The netlist's sizes must be params.json's, or layout and schematic have drifted apart."""
    devices, cmfb = params["devices"], params["cmfb"]
    for device in transistors:
        sized = devices[device.key]
        if (abs(sized["w_um"] - device.w_um) > 1e-6 or abs(sized["l_um"] - device.l_um) > 1e-6
                or sized["ng"] != device.ng):
            raise OtaLayoutError(f"{device.name}: the netlist has w={device.w_um} l={device.l_um} "
                                 f"ng={device.ng}, params.json {device.key} has w={sized['w_um']} "
                                 f"l={sized['l_um']} ng={sized['ng']}")
    for capacitor in capacitors:
        sized = cmfb[capacitor.key]
        if abs(sized["w_um"] - capacitor.w_um) > 1e-6 or abs(sized["l_um"] - capacitor.l_um) > 1e-6:
            raise OtaLayoutError(f"{capacitor.name}: the netlist's size is not params.json's {capacitor.key}")


# Units

def pair_names(transistors):
    """The pairs that share a diffusion net on one Activ. The sources and sinks of the two halves
    are matched rows side by side instead, because interleaved their drains (the folding nodes)
    coupled 110 fF to each other."""
    names = {device.name for device in transistors}
    pairs = [("XMIN1", "XMIN2"), ("XMIP1", "XMIP2")]
    for side in "AB":
        for kind in "NP":
            pairs += [(f"XT{side}1{kind}", f"XT{side}3{kind}"), (f"XT{side}2{kind}", f"XT{side}4{kind}")]
    for booster in ("XBNA.", "XBNB.", "XBPA.", "XBPB."):
        pairs += [(booster + "XB1O", booster + "XB1D"), (booster + "XB6O", booster + "XB6D"),
                  (booster + "XB3D", booster + "XB3O")]
    return [pair for pair in pairs if set(pair) <= names]


def common_net(first, second):
    shared = {first.drain, first.source} & {second.drain, second.source}
    if len(shared) != 1:
        raise OtaLayoutError(f"{first.name} and {second.name} share no single diffusion net")
    return shared.pop()


def other(device, net):
    return device.drain if device.source == net else device.source


def single_row(device, fingers):
    columns = [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]
    return mos.Row(device.kind, device.finger_um, device.l_um, tuple(columns), (device.gate,) * fingers)


def pair_row(first, second, counts, pattern="ABBA"):
    """Two devices on one Activ around their shared net: two-finger units in the pattern, with
    an odd finger of the first at the left end and of the second at the right end."""
    shared = common_net(first, second)
    own = {"A": other(first, shared), "B": other(second, shared)}
    gate = {"A": first.gate, "B": second.gate}
    doubles = {"A": counts[0] // 2, "B": counts[1] // 2}
    order = []
    while doubles["A"] or doubles["B"]:
        for symbol in pattern:
            if doubles[symbol]:
                order.append(symbol)
                doubles[symbol] -= 1
    columns, gates = [], []
    if counts[0] % 2:
        columns.append(own["A"])
        gates.append(gate["A"])
    columns.append(shared)
    for symbol in order:
        columns += [own[symbol], shared]
        gates += [gate[symbol]] * 2
    if counts[1] % 2:
        columns.append(own["B"])
        gates.append(gate["B"])
    return mos.Row(first.kind, first.finger_um, first.l_um, tuple(columns), tuple(gates))


def with_dummies(row, net):
    """One shorted dummy finger at each end, gate and both columns on net."""
    return mos.Row(row.kind, row.finger_um, row.length_um, (net,) + row.columns + (net,),
                   (net,) + row.gates + (net,))


def split(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def parts_for(kit, row):
    """How many rows of at most BAND_UM this row folds into."""
    return max(1, -(-int(mos.row_width(kit, row) * 1000) // int(BAND_UM * 1000)))


def units(kit, transistors):
    """Every device as Units of at most BAND_UM, the input pair as a cross-coupled pair of rows."""
    by_name = {device.name: device for device in transistors}
    done, found = set(), []

    def add(name, row, well):
        found.append(Unit(name, row, well, mos.row_width(kit, row)))

    # Input pair: two rows, the second with A and B swapped, each with end dummies
    first, second = by_name["XM1A"], by_name["XM1B"]
    if first.ng % 4 or first.ng != second.ng:
        raise OtaLayoutError(f"the input pair needs a multiple of 4 fingers a side, not {first.ng}")
    half = (first.ng // 2, second.ng // 2)
    tail = common_net(first, second)
    add("m1_row1", with_dummies(pair_row(first, second, half), tail), first.bulk)
    add("m1_row2", with_dummies(pair_row(second, first, half), tail), first.bulk)
    done |= {first.name, second.name}

    # Matched pairs, folded into parts of at most BAND_UM
    for name_a, name_b in pair_names(transistors):
        first, second = by_name[name_a], by_name[name_b]
        parts = parts_for(kit, pair_row(first, second, (first.ng, second.ng)))
        for index, (count_a, count_b) in enumerate(zip(split(first.ng, parts), split(second.ng, parts))):
            add(f"{name_a}_{index}", pair_row(first, second, (count_a, count_b)), first.bulk)
        done |= {name_a, name_b}

    # Every other device alone
    for device in transistors:
        if device.name in done:
            continue
        parts = parts_for(kit, single_row(device, device.ng))
        for index, count in enumerate(split(device.ng, parts)):
            add(f"{device.name}_{index}", single_row(device, count), device.bulk)
    return found


def regions(found):
    """Units grouped by kind and bulk and packed into bands of one finger width each, bottom up:
    the NMOS region, the wells of their own, then the VDD well. The large sink and source arrays
    lie at the far ends, so that the boosters, the cascodes and the switches sit next to the wells
    in the middle and their nets stay short."""
    grouped = {}
    for unit in found:
        grouped.setdefault((unit.row.kind, unit.well), []).append(unit)
    result = []
    for (kind, well), members in grouped.items():
        region = Region(kind, well)
        far = [unit for unit in members if unit.name.startswith(FAR)]
        near = [unit for unit in members if not unit.name.startswith(FAR)]
        outer, inner = packed(far), packed(near)
        region.bands = outer + inner if kind == "nmos" else inner + outer
        result.append(region)

    def order(region):
        return (region.kind != "nmos", region.well == "VDD", region.well != "tail", region.well)
    return sorted(result, key=order)


FAR = ("XM6", "XM3")


def packed(units_list):
    """Bands of one finger width each, widest units first, each band at most BAND_UM wide."""
    by_width = {}
    for unit in units_list:
        by_width.setdefault(unit.row.finger_um, []).append(unit)
    bands = []
    for width in sorted(by_width, reverse=True):
        group = []
        for unit in sorted(by_width[width], key=lambda unit: -unit.width):
            for band in group:
                if band_width(band) + GAP_UM + unit.width <= BAND_UM:
                    band.append(unit)
                    break
            else:
                group.append([unit])
        bands += group
    return bands


GAP_UM = 1.0


def band_width(band):
    return sum(unit.width for unit in band) + GAP_UM * (len(band) - 1)


# Drawing

def via_array(canvas, layer, box, size, space):
    left, bottom, right, top = box
    for x in via_positions(left, right, size, space) or [round((left + right - size) / 2, 3)]:
        for y in via_positions(bottom, top, size, space) or [round((bottom + top - size) / 2, 3)]:
            canvas.box(layer, x, y, x + size, y + size)


def spaced(nets):
    """A strap order with an empty place on each side of a fast net's strap: the straps run the
    band's width and on to the spines, and side by side at the least space they coupled tens of fF."""
    order = []
    for net in nets:
        if net in FAST_NETS:
            order += [f"{GAP_NET}{len(order)}", net, f"{GAP_NET}{len(order) + 2}"]
        else:
            order.append(net)
    return tuple(order)


GAP_NET = "~gap"


def widened(row, nets):
    """The row with the band's wide straps, the same in every row of the band."""
    return replace(row, track_widths=tuple((net, WIDE_UM[net]) for net in nets if net in WIDE_UM))


def band_strips(kit, band):
    """Each unit's Activ origin in a band whose lowest box edge is at 0, and the band's strap
    orders above and below."""
    above = spaced(dict.fromkeys(net for unit in band for net in unit.row.columns))
    below = spaced(dict.fromkeys(net for unit in band for net in unit.row.gates))
    shapes = [mos.shapes(kit, widened(unit.row, above + below), above, below)[1] for unit in band]
    lift = snap_up(-min(geometry.box.bottom for geometry in shapes), kit.grid)
    origins, x = [], 0.0
    for geometry in shapes:
        x = snap_up(x - geometry.box.left, kit.grid)
        origins.append((x, lift))
        x = x + geometry.box.right + GAP_UM
    return origins, above, below


def draw(params, netlist, kit=None):
    kit = kit or Kit()
    rule = kit.rule
    ports, transistors, capacitors = read_netlist(netlist)
    check_sizes(transistors, capacitors, params)
    canvas = Canvas(kit, CELL)
    connections = {}        # net -> [(left, bottom, top)] of its Metal2 straps

    # Place the regions bottom up, each inside its guard ring
    y = 0.0
    rings = []
    for region in regions(units(kit, transistors)):
        band_y = snap_up(y + RING_CLEAR_UM, kit.grid)
        inner = None
        for band in region.bands:
            origins, above, below = band_strips(kit, band)
            geometries = [mos.draw_row(canvas, widened(unit.row, above + below), round(x, 6),
                                       round(band_y + lift, 6), above, below)
                          for unit, (x, lift) in zip(band, origins)]
            box = geometries[0].box
            for geometry in geometries[1:]:
                box = box + geometry.box
            inner = box if inner is None else inner + box

            # Each strap from the first row that has it on to the spines
            for net in (net for net in above if not net.startswith(GAP_NET)):
                strap = next(geometry.tracks[net] for unit, geometry in zip(band, geometries)
                             if net in unit.row.columns)
                connections.setdefault(net, []).append((strap.left, strap.bottom, strap.top))
            for net in (net for net in below if not net.startswith(GAP_NET)):
                strap = next(geometry.gate_tracks[net] for unit, geometry in zip(band, geometries)
                             if net in unit.row.gates)
                connections.setdefault(net, []).append((strap.left, strap.bottom, strap.top))
            band_y = snap_up(box.top + GAP_UM, kit.grid)
        geometry = ring.draw_ring(canvas, "ptap" if region.kind == "nmos" else "ntap", inner, region.well)
        rings.append(geometry)

        # Strap the ring to its net along its bottom side
        bottom_side = min(geometry.metal, key=lambda box: box.bottom)
        connections.setdefault(region.well, []).append((bottom_side.left, bottom_side.bottom, bottom_side.top))
        strap_vias(canvas, kit, bottom_side)
        y = snap_up(geometry.outer.top + REGION_GAP_UM, kit.grid)
    right = max(geometry.outer.right for geometry in rings)

    # Spines: one Metal3 line per net, each Metal2 strap run out to it
    spine_width = snap_up(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1")), kit.grid)
    pitch = snap_up(spine_width + max(rule("Mn_b"), rule("Mn_e")), kit.grid)
    nets = sorted(set(connections) | {capacitor.top for capacitor in capacitors}
                  | {capacitor.bottom for capacitor in capacitors})
    first_spine = snap_up(right + SPINE_GAP_UM, kit.grid)
    spine_x, widths, x = {}, {}, first_spine
    for net in nets:
        room = SIGNAL_SPACE_UM if net in FAST_NETS else 0.0
        widths[net] = max(spine_width, SPINE_UM.get(net, 0.0))
        spine_x[net] = snap_up(x + room, kit.grid)
        x = spine_x[net] + widths[net] + pitch - spine_width + room
    spans = {}
    size = rule("Vn_a")
    inset = rule("Vn_c1")
    for net, places in connections.items():
        right_edge = spine_x[net] + widths[net]
        for left, bottom, top_edge in places:
            canvas.box("Metal2", left, bottom, right_edge, top_edge)
            via_array(canvas, "Via2", (spine_x[net] + inset, bottom + rule("Vn_c"), right_edge - inset,
                                       top_edge - rule("Vn_c")), size, rule("Vn_b"))
            spans.setdefault(net, []).append((bottom, top_edge))

    # Capacitors right of the spines, each plate out to its spine on Metal4
    cap_left = snap_up(x + SPINE_GAP_UM, kit.grid)
    cap_y = 0.0
    half = spine_width / 2
    for capacitor in capacitors:
        cap_y, plates = draw_capacitor(canvas, kit, capacitor, cap_left, cap_y)
        for net, middle in plates:
            canvas.box("Metal4", spine_x[net], middle - half, cap_left, middle + half)
            via_array(canvas, "Via3", (spine_x[net] + inset, middle - half, spine_x[net] + widths[net] - inset,
                                       middle + half), size, rule("Vn_b"))
            spans.setdefault(net, []).append((middle - half, middle + half))

    # Draw the spines, the ports labelled on them
    missing = [port for port in ports if port not in spine_x]
    if missing:
        raise OtaLayoutError(f"ports with nothing to connect: {', '.join(missing)}")
    for net in nets:
        low, high = min(bottom for bottom, _ in spans[net]), max(top for _, top in spans[net])
        least = snap_up(rule("Mn_d") / widths[net], kit.grid)
        if high - low < least:
            low, high = (low + high - least) / 2, (low + high + least) / 2
        if net in ports:
            canvas.pin("Metal3", spine_x[net], low, spine_x[net] + widths[net], high, net)
        else:
            canvas.box("Metal3", spine_x[net], low, spine_x[net] + widths[net], high)
    return canvas


RING_CLEAR_UM = 2.0
# Spines of the nets the amplify phase moves fast keep this much more room on each side, so
# that the long Metal3 lines load them less
FAST_NETS = ("inp", "inn", "outp", "outn", "xa", "xb", "fa", "fb", "gna", "gnb", "gpa", "gpb", "cmfb")
SIGNAL_SPACE_UM = 1.0
# Straps and spines of the nets that carry the branch currents, widened so that their drops stay
# below a millivolt: 0.2 um straps and spines of the supplies dropped tens of mV along the cell
# and set the two halves' sinks apart
WIDE_UM = {"VDD": 1.0, "VSS": 1.0, "tail": 0.8, "xa": 0.6, "xb": 0.6, "fa": 0.6, "fb": 0.6}
SPINE_UM = {"VDD": 3.0, "VSS": 3.0, "tail": 2.0, "xa": 1.0, "xb": 1.0, "fa": 1.0, "fb": 1.0,
            "outp": 0.6, "outn": 0.6}
REGION_GAP_UM = 3.0
SPINE_GAP_UM = 2.0


def strap_vias(canvas, kit, box):
    """Via1 along a ring side's Metal1 under the Metal2 strap that runs out to the spine."""
    rule = kit.rule
    inset = rule("V1_c1")
    via_array(canvas, "Via1", (box.left + inset, box.bottom + inset, box.right - inset, box.top - inset),
              rule("V1_a"), rule("V1_b"))


def draw_capacitor(canvas, kit, capacitor, left, bottom):
    """A MIM with its bottom plate tapped below onto Metal4 and its top plate lifted above onto a
    Metal5 island and down to Metal4. Returns the next free y and each plate's Metal4 height."""
    rule = kit.rule
    geometry = kit.mim_geometry(capacitor.w_um)
    strap = geometry.strap
    tap = geometry.tap
    mim_bottom = bottom + tap + rule("Mim_c")
    mim(canvas, left, mim_bottom, capacitor.w_um, capacitor.l_um, strap, tap=tap)

    # Bottom plate: the tap's Via4 row lands on a Metal4 strip
    via_top = mim_bottom - kit.magic_rules["Mim_i"]
    bottom_middle = via_top - rule("Vn_a") / 2
    half = snap_up(max(rule("Mn_a"), rule("Vn_a") + 2 * rule("Vn_c1")) / 2, kit.grid)
    canvas.box("Metal4", left - geometry.enclosure, bottom_middle - half,
               left + capacitor.w_um + geometry.enclosure, bottom_middle + half)

    # Top plate: TopMetal1 up past the plate to a Metal5 island
    plate_top = mim_bottom + capacitor.l_um + rule("Mim_c")
    pad = snap_up(max(rule("TM1_a"), rule("TV1_a") + 2 * rule("TV1_d")), kit.grid)
    island_bottom = snap_up(plate_top + ISLAND_GAP_UM, kit.grid)
    overhang = (strap - capacitor.w_um) / 2
    canvas.box("TopMetal1", left - overhang, mim_bottom, left - overhang + max(strap, pad), island_bottom + pad)
    island = snap_up(max(rule("TV1_a") + 2 * rule("TV1_c"), rule("Vn_a") + 2 * rule("Vn_c1"), rule("Mn_a")), kit.grid)
    island_left = left - overhang + (max(strap, pad) - island) / 2
    island_box = (island_left, island_bottom + (pad - island) / 2, island_left + island,
                  island_bottom + (pad + island) / 2)
    canvas.box("Metal5", *island_box)
    middle = (island_box[1] + island_box[3]) / 2
    centre = (island_box[0] + island_box[2]) / 2
    for layer, size in (("TopVia1", rule("TV1_a")), ("Via4", rule("Vn_a"))):
        canvas.box(layer, centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2)
    canvas.box("Metal4", left - geometry.enclosure, middle - half, centre + island / 2, middle + half)
    next_y = snap_up(island_bottom + pad + CAP_GAP_UM, kit.grid)
    return next_y, [(capacitor.bottom, bottom_middle), (capacitor.top, middle)]


ISLAND_GAP_UM = 1.5
CAP_GAP_UM = 3.0


def read_params(path):
    try:
        data = json.loads(Path(path).read_text())
        return data["ota"]
    except OSError as error:
        raise OtaLayoutError(f"{path}: cannot read the design ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise OtaLayoutError(f"{path}: not a sized OTA ({error!r})") from None


def write(params, netlist, out):
    canvas = draw(read_params(params), netlist)
    path = Path(out) / f"{CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    box = canvas.cell.dbbox()
    return path, box.width(), box.height()
