# Netlist invariant of the stage

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import caps, emit, kit as kit_module
from .netlist import logical_lines, spice_number

LIMIT = 1e-3                # each capacitance against the sizing, and side against side
SAME = 1e-9                 # a figure that must not move with the code
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
CAP_MODEL = "cap_cmim"
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
OTA_CELL = "ota_fc"
SUPPLY, GROUND = "VDD", "VSS"
RAILS = (SUPPLY, GROUND, "0")
CLOCKS = ("p1", "p1e", "p2")
PHASES = {"p1": {"p1": 1, "p1e": 1, "p2": 0}, "p2": {"p1": 0, "p1e": 0, "p2": 1}}
# Each side: the input it samples, its output, and the OTA pin its summing node drives. Side p's
# feedback capacitor returns from outp, so its summing node sits on the OTA's inverting input.
SIDES = {"p": ("inp", "outp", "inn"), "n": ("inn", "outn", "inp")}
ANALOG_PORTS = ("inp", "inn", "outp", "outn", "vcm", "vcmi")


class InvariantError(Exception):
    pass


@dataclass
class Report:
    cell: str = "pga1db"
    lines: list = field(default_factory=list)
    failures: int = 0
    figures: dict = field(default_factory=dict)

    def judge(self, good, text):
        self.lines.append(f"{'ok  ' if good else 'FAIL'} {text}")
        if not good:
            self.failures += 1

    @property
    def passed(self):
        return self.failures == 0 and bool(self.lines)


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Cap:
    name: str
    plates: tuple
    ff: float


@dataclass
class Cell:
    name: str
    ports: list
    cards: list             # (where, tokens)


@dataclass
class Flat:
    ports: list
    mos: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)   # (name, first, second)
    instances: dict = field(default_factory=lambda: defaultdict(list))   # cell -> [(path, pins)]


# Netlist text

def read_cells(path):
    """Every .subckt of a netlist by its lower-case name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InvariantError(f"{path}: cannot read the netlist ({error.strerror})") from None
    cells, inside = {}, None
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = stripped.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if inside:
                raise InvariantError(f"{where}: .subckt inside .subckt {inside.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise InvariantError(f"{where}: not a .subckt with a name and ports: {stripped}")
            if tokens[1].lower() in cells:
                raise InvariantError(f"{where}: .subckt {tokens[1]} written twice")
            inside = Cell(tokens[1], tokens[2:], [])
            cells[tokens[1].lower()] = inside
        elif card == ".ends":
            if not inside:
                raise InvariantError(f"{where}: .ends without .subckt")
            inside = None
        elif card == ".end" and not inside:
            continue
        elif not inside:
            raise InvariantError(f"{where}: {tokens[0]} outside a .subckt")
        elif not card.startswith("x"):
            raise InvariantError(f"{where}: not an instance line: {stripped}")
        else:
            inside.cards.append((where, tokens))
    if inside:
        raise InvariantError(f"{path}: .subckt {inside.name} has no .ends")
    if not cells:
        raise InvariantError(f"{path}: no .subckt")
    return cells


def parameters(tokens, where):
    values = {}
    for token in tokens:
        key, equals, text = token.partition("=")
        value = spice_number(text) if equals else None
        if value is None or not math.isfinite(value):
            raise InvariantError(f"{where}: {token} is not a parameter with a number")
        values[key.lower()] = value
    return values


def flatten(cells, top, kit):
    if top.lower() not in cells:
        raise InvariantError(f"no .subckt {top}")
    flat = Flat(ports=list(cells[top.lower()].ports))

    # Expand each instance, internal nets prefixed by its path
    def expand(cell, pins, path, stack):
        def net(name):
            if name in pins:
                return pins[name]
            return name if name == "0" else f"{path}{name}"

        for where, tokens in cell.cards:
            positional = [token for token in tokens if "=" not in token]
            if len(positional) < 3:
                raise InvariantError(f"{where}: not an instance with nodes and a cell: {' '.join(tokens)}")
            name, nodes, model = positional[0], positional[1:-1], positional[-1]
            values = parameters(tokens[len(positional):], where)
            lowered = model.lower()
            if lowered in MOS_MODELS:
                if len(nodes) != 4:
                    raise InvariantError(f"{where}: {name} has {len(nodes)} nodes, not a MOS's 4")
                drain, gate, source, _ = (net(node) for node in nodes)
                flat.mos.append(Mos(path + name, MOS_MODELS[lowered], drain, gate, source))
            elif lowered == CAP_MODEL:
                if len(nodes) != 2 or "w" not in values or "l" not in values:
                    raise InvariantError(f"{where}: {name} is not a {CAP_MODEL} with two plates, w and l")
                width, length = 1e6 * values["w"], 1e6 * values["l"]
                if width <= 0 or length <= 0 or values.get("m", 1.0) <= 0:
                    raise InvariantError(f"{where}: {name} has no area")
                capacitance = values.get("m", 1.0) * kit.mim_capacitance(width, length)
                flat.caps.append(Cap(path + name, (net(nodes[0]), net(nodes[1])), capacitance))
            elif lowered in RESISTOR_MODELS:
                if len(nodes) not in (2, 3):
                    raise InvariantError(f"{where}: {name} is not a resistor with two ends")
                flat.resistors.append((path + name, net(nodes[0]), net(nodes[1])))
            elif lowered in cells:
                child = cells[lowered]
                if lowered in stack:
                    raise InvariantError(f"{where}: {child.name} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise InvariantError(f"{where}: {name} gives {len(nodes)} nodes to {child.name}, "
                                         f"which has {len(child.ports)} ports")
                if set(values) - {"m"} or values.get("m", 1.0) != 1.0:
                    raise InvariantError(f"{where}: {name} carries parameters ({' '.join(tokens[len(positional):])})")
                connected = dict(zip(child.ports, (net(node) for node in nodes)))
                flat.instances[lowered].append((path + name, connected))
                expand(child, connected, f"{path}{name}.", stack | {lowered})
            else:
                raise InvariantError(f"{where}: {name} uses {model}, which is neither a .subckt of the "
                                     f"netlist nor a known device")

    top_cell = cells[top.lower()]
    expand(top_cell, {port: port for port in top_cell.ports}, "", {top.lower()})
    return flat


# Logic levels and switch groups

def inverters(flat):
    """(input, output) of each NMOS and PMOS pair with common gate and drain whose sources sit on
    ground and the supply."""
    pulls = {"n": set(), "p": set()}
    for mos in flat.mos:
        rail = GROUND if mos.kind == "n" else SUPPLY
        ends = (mos.drain, mos.source)
        rails = [end for end in ends if end == rail or (mos.kind == "n" and end == "0")]
        if len(rails) != 1:
            continue
        output = mos.source if rails[0] == mos.drain else mos.drain
        if output in RAILS or output == mos.gate:
            continue
        pulls[mos.kind].add((mos.gate, output))
    return sorted(pulls["n"] & pulls["p"])


def levels(given, gates):
    """Logic levels from the given nets through the inverters. A net that two drivers set
    differently is left undecided, and so is everything it drives."""
    conflicted = set()
    while True:
        level = {net: value for net, value in {SUPPLY: 1, GROUND: 0, "0": 0, **given}.items()
                 if net not in conflicted}
        found = set()
        changed = True
        while changed:
            changed = False
            for gate, output in gates:
                if gate not in level or output in conflicted:
                    continue
                value = 1 - level[gate]
                if output not in level:
                    level[output] = value
                    changed = True
                elif level[output] != value:
                    found.add(output)
        if found <= conflicted:
            return level, conflicted
        conflicted |= found


class Groups:
    def __init__(self, nets):
        self.parent = {net: net for net in nets}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def members(self, net):
        root = self.find(net)
        return {other for other in list(self.parent) if self.find(other) == root}


def network(flat, starts):
    """The nets reached from the capacitors' plates through MOS channels and resistors, stopping
    at the top cell's ports, and the switches: every MOS with a channel end in it, and every MOS
    between two ports other than the rails."""
    stops = set(flat.ports) | {"0"}
    channels = defaultdict(list)
    for mos in flat.mos:
        channels[mos.drain].append(mos.source)
        channels[mos.source].append(mos.drain)
    for _, first, second in flat.resistors:
        channels[first].append(second)
        channels[second].append(first)
    reached, queue = set(), [net for net in starts if net not in stops]
    while queue:
        net = queue.pop()
        if net in reached:
            continue
        reached.add(net)
        queue += [other for other in channels[net] if other not in stops and other not in reached]
    switches = [mos for mos in flat.mos
                if mos.drain in reached or mos.source in reached
                or (mos.drain in stops and mos.source in stops and mos.drain != mos.source
                    and not {mos.drain, mos.source} & set(RAILS))]
    resistors = [(first, second) for _, first, second in flat.resistors if first in reached or second in reached]
    return reached, switches, resistors


# Sizing and words

def read_sizing(path):
    """The sizing's array as caps.py models it, selecting C0 up to Ck at code k."""
    try:
        record = json.loads(Path(path).read_text())["caps"]
        table = record["segments"]
        codes = sum(1 for name in table if re.fullmatch(r"c\d+", name))

        def segment(name):
            entry = table[name]
            return caps.Segment(name, float(entry["target_ff"]), float(entry["length_um"]),
                                float(entry["drawn_ff"]))

        segments = [segment(f"c{k}") for k in range(codes)]
        array = caps.CapArray(
            step_ratio=float(record["step_ratio"]), c0_ff=float(record["c0_ff"]),
            width_um=float(record["width_um"]), grid_um=float(record["grid_um"]),
            ring_gap_um=float(record["ring_gap_um"]), strap_um=float(record["strap_um"]),
            overhang_um=float(record["overhang_um"]), tap_um=float(record["tap_um"]),
            segments=segments, feedback=segment("cf"),
            dummy_end_length_um=float(record["dummy_end_length_um"]),
            dummy_side_length_um=float(record["dummy_side_length_um"]),
            words=caps.thermometer(codes))
        summing = float(record["summing_ff"])
    except OSError as error:
        raise InvariantError(f"{path}: cannot read the sizing ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise InvariantError(f"{path}: not a sizing with a capacitor array ({error!r})") from None
    figures = [s.drawn_ff for s in segments] + [array.feedback.drawn_ff, summing, array.step_ratio]
    if codes < 2 or not all(math.isfinite(value) and value > 0 for value in figures):
        raise InvariantError(f"{path}: the capacitor array has no segments or a capacitance that is not positive")
    return array, summing


def read_words(path):
    try:
        return emit.read_words(path)
    except emit.EmitError as error:
        raise InvariantError(str(error)) from None


# Judgement

def deviation(value, expected):
    return (value - expected) / expected


def span(values):
    return f"{values[0]:.3f} fF at every code" if max(values) - min(values) <= SAME * max(values) else \
        f"from {min(values):.3f} to {max(values):.3f} fF over the codes"


def steady(values, expected):
    same = max(values) - min(values) <= SAME * max(values)
    return same and abs(deviation(values[0], expected)) <= LIMIT


def check(netlist, words, params, cell="pga1db", kit=None):
    kit = kit or kit_module.Kit()
    report = Report(cell)
    array, summing_ff = read_sizing(params)
    selections = read_words(words)
    flat = flatten(read_cells(netlist), cell, kit)
    codes = len(selections)

    # Check the ports and the select count
    selects = [port for port in flat.ports if re.fullmatch(r"s\d+", port)]
    if selects != [f"s{k}" for k in range(1, len(selects) + 1)]:
        raise InvariantError(f"{netlist}: the selects of {cell} are not s1 up in order ({' '.join(selects)})")
    if len(selects) != len(selections[0]):
        raise InvariantError(f"{netlist}: {cell} has {len(selects)} selects, the words {len(selections[0])}")
    if codes != len(array.segments):
        raise InvariantError(f"{words}: {codes} codes, the sizing {len(array.segments)} segments")
    missing = [port for port in ANALOG_PORTS + CLOCKS + (SUPPLY, GROUND) if port not in flat.ports]
    if missing:
        raise InvariantError(f"{netlist}: {cell} has no port {', '.join(missing)}")

    # Find the summing nodes and their capacitors
    sides = summing_nodes(flat, netlist, cell)
    nodes = [summing for _, _, summing in sides.values()]
    if len(set(nodes)) != 2 or set(nodes) & set(flat.ports):
        report.judge(False, f"summing nodes {' and '.join(nodes)}: not two nets inside {cell}")
        return report
    attached = {side: [(c, other_plate(c, summing)) for c in flat.caps if summing in c.plates]
                for side, (_, _, summing) in sides.items()}
    plates = {other for pairs in attached.values() for _, other in pairs}

    # Group the nets at each code and phase
    groups = switch_groups(flat, selections, set(nodes) | plates, report)
    if groups is None:
        return report
    for side, (given, output, summing) in sides.items():
        judge_side(report, side, (given, output, summing), attached[side], groups, array, summing_ff,
                   set(flat.ports))
    compare_sides(report, codes)
    return report


def summing_nodes(flat, netlist, cell):
    """Each side's input, output and summing node, the net on the OTA's input pin."""
    otas = flat.instances.get(OTA_CELL, [])
    if len(otas) != 1:
        raise InvariantError(f"{netlist}: {len(otas)} instances of {OTA_CELL} in {cell}, not one")
    sides = {}
    for side, (given, output, pin) in SIDES.items():
        if pin not in otas[0][1]:
            raise InvariantError(f"{netlist}: {OTA_CELL} has no port {pin}")
        sides[side] = (given, output, otas[0][1][pin])
    return sides


def other_plate(cap, net):
    return cap.plates[1] if cap.plates[0] == net else cap.plates[0]


def switch_groups(flat, selections, starts, report):
    """Nets joined through conducting switches, by code and phase; None, with the switches
    named in the report, where some gate has no level."""
    reached, switches, resistors = network(flat, starts)
    gates = inverters(flat)
    groups, undecided = {}, defaultdict(set)
    for code, word in enumerate(selections):
        for phase, clocks in PHASES.items():
            level, conflicted = levels({**clocks, **{f"s{k}": bit for k, bit in enumerate(word, 1)}}, gates)
            joined = Groups(reached | set(flat.ports))
            for first, second in resistors:
                joined.join(first, second)
            for mos in switches:
                if mos.gate not in level:
                    reason = "is driven both ways" if mos.gate in conflicted else "has no logic level"
                    undecided[mos.name, mos.gate, reason].add((code, phase))
                elif level[mos.gate] == (1 if mos.kind == "n" else 0):
                    joined.join(mos.drain, mos.source)
            groups[code, phase] = joined
    for (name, gate, reason), cases in undecided.items():
        phases = " and ".join(phase for phase in PHASES if any(case[1] == phase for case in cases))
        report.judge(False, f"cannot decide {name}: gate {gate} {reason} "
                            f"(at {len({case[0] for case in cases})} of {len(selections)} codes in {phases})")
    return None if undecided else groups


def judge_side(report, side, nets, attached, groups, array, summing_ff, ports):
    given, output, summing = nets
    codes = len(array.segments)
    outputs = {output for _, output, _ in SIDES.values()}
    driven = ports - outputs

    # Sum the capacitance on the summing node, Cf and the sampled capacitance at each code
    summed, feedback, sampled = [], [], []
    for code in range(codes):
        held = sample = cf = 0.0
        for cap, other in attached:
            if other == summing:
                continue
            if other == output:
                cf += cap.ff
            if groups[code, "p2"].members(other) & (driven | {output}):
                held += cap.ff
            if other != output and given in groups[code, "p1"].members(other):
                sample += cap.ff
        summed.append(held)
        feedback.append(cf)
        sampled.append(sample)
    report.figures[side] = {"summing_node": summing, "summing": summed, "cf": feedback, "sampled": sampled}

    # Judge the summing node and Cf
    shorted = [cap.name for cap, other in attached if other == summing]
    report.judge(steady(summed, summing_ff) and not shorted,
                 f"{summing} summing node: {span(summed)}, sizing {summing_ff:.3f} fF "
                 f"({100 * deviation(summed[0], summing_ff):+.3f} %)"
                 + (f", {names(shorted)} with both plates on it" if shorted else ""))
    cf_ff = array.feedback.drawn_ff
    report.judge(steady(feedback, cf_ff),
                 f"{summing} Cf to {output}: {span(feedback)}, sizing {cf_ff:.3f} fF "
                 f"({100 * deviation(feedback[0], cf_ff):+.3f} %)" if feedback[0] > 0 else
                 f"{summing} Cf to {output}: none, sizing {cf_ff:.3f} fF")

    # Judge the sampled capacitance
    for code in range(codes):
        expected = array.sampled_ff(code)
        error = deviation(sampled[code], expected)
        report.judge(abs(error) <= LIMIT,
                     f"{summing} code {code} sampled from {given}: {sampled[code]:.3f} fF, "
                     f"drawn a^{code} C0 {expected:.3f} fF ({100 * error:+.3f} %)")

    # Judge where each plate, the summing node and the output sit in each phase
    bottoms = sorted({other for _, other in attached} - {summing, output}, key=natural)
    faults = []
    for code in range(codes):
        for phase in PHASES:
            joined = groups[code, phase]
            found = []
            for plate in bottoms:
                members = joined.members(plate)
                on = members & driven
                if phase == "p1" and on not in ({given}, {"vcm"}):
                    found.append(f"{plate} on {names(on)}")
                elif phase == "p2" and (on != {"vcm"} or members & outputs):
                    found.append(f"{plate} on {names(members & ports)}")
                elif summing in members:
                    found.append(f"{plate} joined to {summing}")
            members = joined.members(summing)
            if phase == "p1" and (members & ports != {"vcmi"} or members & set(bottoms)):
                found.append(f"{summing} on {names(members & ports)}")
            elif phase == "p2" and members != {summing}:
                found.append(f"{summing} joined to {names(members - {summing})}")
            on = joined.members(output) & driven
            if (phase == "p1" and on != {"vcm"}) or (phase == "p2" and on):
                found.append(f"{output} on {names(on)}")
            if found:
                more = f" and {len(found) - 4} more" if len(found) > 4 else ""
                faults.append(f"code {code} {phase}: {', '.join(found[:4])}{more}")
    for text in faults[:8]:
        report.judge(False, f"{summing} switches: {text}")
    if len(faults) > 8:
        report.judge(False, f"{summing} switches: wrong in {len(faults) - 8} more of the "
                            f"{len(PHASES) * codes} cases of code and phase")
    if not faults:
        report.judge(True, f"{summing} switches: at every code the {len(bottoms)} bottom plates sit on "
                           f"{given} or vcm in p1 and on vcm in p2, {summing} on vcmi in p1 and on "
                           f"nothing in p2, {output} on vcm in p1 only")


def compare_sides(report, codes):
    worst, where = 0.0, ""
    for figure in ("summing", "cf", "sampled"):
        for code in range(codes):
            first, second = (report.figures[side][figure][code] for side in SIDES)
            error = abs(first - second) / max(first, second, 1e-30)
            if error > worst:
                worst, where = error, f"{figure} at code {code}: {first:.3f} and {second:.3f} fF"
    if not where:
        report.judge(True, "sides agree at every code")
    else:
        report.judge(worst <= LIMIT, f"sides {'agree' if worst <= LIMIT else 'differ'} within "
                                     f"{100 * worst:.3f} % ({where})")


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def names(nets):
    return " ".join(sorted(nets, key=natural)) if nets else "nothing"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.invariant",
                                     description="Check the stage's summing node, Cf and sampled "
                                                 "capacitance at every code.")
    parser.add_argument("--netlist", default="netlist/pga1db.spice")
    parser.add_argument("--words", default="design/pga1db/words.txt")
    parser.add_argument("--params", default="design/pga1db/params.json")
    parser.add_argument("--cell", default="pga1db")
    args = parser.parse_args(argv)
    try:
        report = check(args.netlist, args.words, args.params, args.cell)
    except (InvariantError, kit_module.KitError) as error:
        print(f"check-invariant: {error}", file=sys.stderr)
        print(f"check-invariant {args.cell}: FAIL")
        return 2
    for line in report.lines:
        print(line)
    print(f"check-invariant {args.cell}: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
