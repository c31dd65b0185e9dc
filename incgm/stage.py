# Stage top: switch banks and clock generator

import math
from dataclasses import dataclass

from . import switches

NMOS, PMOS = switches.NMOS, switches.PMOS
LENGTH_UM = switches.LENGTH_UM
FINGER_UM = switches.FINGER_UM
FANOUT = 4.0                # gate width an inverter drives over its own input gate width
P_OVER_N = 2.0              # an inverter's PMOS width over its NMOS width
LEAST_N_UM = 0.5
# Gate width the OTA puts on each clock line: its own inverter and four SC CMFB switches
OTA_CLOCK_LOAD_UM = 0.5 + 1.0 + 4 * 0.5
SIDES = ("p", "n")
TOP = "pga1db"             # the stage's top cell, whatever the spec names the design
# A side's fixed switches: the nodes each joins, and the gates of its NMOS and PMOS
BANK_SWITCHES = {
    "bus": ("b0", "in", "p1d", "p1b"),
    "vcm0": ("b0", "vcm", "p2d", "p2b"),
    "sum": ("sum", "vcmi", "p1ed", "p1eb"),
    "out": ("out", "vcm", "p1d", "p1b"),
}
# Clock inverters: output and input
CLOCK_INVERTERS = {
    "p1b": "p1", "p1d": "p1b",
    "p1eb": "p1e", "p1ed": "p1eb",
    "p2b": "p2", "p2d": "p2b",
}


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    ng: int
    l_um: float = LENGTH_UM


def ports(codes):
    """The stage's ports in the order of its symbol and netlist."""
    return (["inp", "inn", "outp", "outn", "vcm", "vcmi"] + [f"s{k}" for k in range(1, codes)]
            + ["p1", "p1e", "p2", "VDD", "VSS"])


def used(ports_, devices):
    """The ports that some device's terminal reaches, in order."""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    return [port for port in ports_ if port in nets]


def bank_ports(codes, devices=None):
    """A side's ports; with its devices, only those they reach (vcb only where a vcm switch has
    a PMOS)."""
    ports_ = (["in", "out", "sum", "vcm", "vcmi"] + [f"b{k}" for k in range(codes)]
            + [f"s{k}" for k in range(1, codes)] + [f"sb{k}" for k in range(1, codes)]
            + list(CLOCK_INVERTERS) + ["VDD", "VSS"])
    return ports_ if devices is None else used(ports_, devices)


def clock_ports(codes, devices=None):
    ports_ = (["p1", "p1e", "p2"] + [f"s{k}" for k in range(1, codes)] + list(CLOCK_INVERTERS)
            + [f"sb{k}" for k in range(1, codes)] + ["VDD", "VSS"])
    return ports_ if devices is None else used(ports_, devices)


def bank_switches(codes):
    """Each switch of a side: the nodes it joins, and its NMOS's and PMOS's gates. A select
    switch ties its segment to the bus while its select is high, a vcm switch ties it to vcm in
    p2, and an idle switch ties it to vcm while its select is low."""
    joined = {name: BANK_SWITCHES[name] for name in ("bus", "vcm0")}
    for k in range(1, codes):
        joined[f"sel{k}"] = (f"b{k}", "b0", f"s{k}", f"sb{k}")
        joined[f"vcm{k}"] = (f"b{k}", "vcm", "p2d", "p2b")
        joined[f"idle{k}"] = (f"b{k}", "vcm", f"sb{k}", f"s{k}")
    joined.update({name: BANK_SWITCHES[name] for name in ("sum", "out")})
    return joined


def switch_name(gate):
    """The bank's name of a sized switch."""
    if gate.role == "select":
        return f"sel{gate.segment[1:]}"
    if gate.role in ("vcm", "idle"):
        return f"{gate.role}{gate.segment[1:]}"
    return gate.role


def bank(plan, codes):
    """One side's switch bank as devices, from the switch plan."""
    sized = {switch_name(gate): gate for gate in plan}
    joined = bank_switches(codes)
    if set(sized) != set(joined):
        raise StageError(f"the switch plan does not fit a {codes}-segment bank "
                         f"({', '.join(sorted(set(sized) ^ set(joined)))} differ)")
    devices = []
    for name, (first, second, gate_n, gate_p) in joined.items():
        gate = sized[name]
        devices.append(Device(f"{name}n", NMOS, first, gate_n, second, "VSS", gate.w_n_um, gate.ng_n))
        if gate.w_p_um > 0:
            devices.append(Device(f"{name}p", PMOS, first, gate_p, second, "VDD", gate.w_p_um, gate.ng_p))
    return devices


def inverter_width(load_um):
    """NMOS width of an inverter whose input is a FANOUT-th of the gate width it drives."""
    return fingered(max(LEAST_N_UM, load_um / FANOUT / (1 + P_OVER_N)))


def fingered(width):
    """A width as one narrow finger, or whole fingers of the tables' width."""
    if width <= FINGER_UM:
        return math.ceil(width * 200) / 200, 1
    count = math.ceil(width / FINGER_UM - 1e-9)
    return count * FINGER_UM, count


def inverter(output, given, w_n, ng_n):
    w_p, ng_p = fingered(w_n * P_OVER_N)
    return [Device(f"{output}n", NMOS, output, given, "VSS", "VSS", w_n, ng_n),
            Device(f"{output}p", PMOS, output, given, "VDD", "VDD", w_p, ng_p)]


def clocks(bank_devices, codes):
    """The clock generator: each clock's complement and buffered copy, sized from the last stage
    back, and each select's complement. A select holds for a whole sample, so its inverter is
    the least one."""
    loads = {}
    for device in bank_devices:
        loads[device.gate] = loads.get(device.gate, 0.0) + len(SIDES) * device.w_um
    for line in ("p1d", "p2d"):
        loads[line] = loads.get(line, 0.0) + OTA_CLOCK_LOAD_UM
    devices = []
    for output in ("p1d", "p1ed", "p2d", "p1b", "p1eb", "p2b"):
        load = loads.get(output, 0.0) + sum(d.w_um for d in devices if d.gate == output)
        devices = inverter(output, CLOCK_INVERTERS[output], *inverter_width(load)) + devices
    order = list(CLOCK_INVERTERS)
    devices.sort(key=lambda device: order.index(device.drain))
    for k in range(1, codes):
        devices += inverter(f"sb{k}", f"s{k}", LEAST_N_UM, 1)
    return devices


def subckt(name, ports_, devices):
    lines = [f".subckt {name} {' '.join(ports_)}"]
    for device in devices:
        lines.append(f"X{device.name.upper()} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.kind} w={device.w_um:.6g}u l={device.l_um:.6g}u ng={device.ng} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


OTA_PORTS = ("inp", "inn", "outp", "outn", "cmfb", "vcm", "p1", "p2", "vbp", "vbn", "vbcm", "vrefn",
             "vrefp", "vcnb", "vcpb", "vbnf", "vbpt", "vbpf", "VDD", "VSS")
BIAS_LINES = ("vbp", "vbn", "vbcm", "vrefn", "vrefp", "vcnb", "vcpb", "vbnf", "vbpt", "vbpf")


def instances(codes, bank_devices, clock_devices):
    """The stage's instances as (name, cell, {pin: net}). Side p samples inp onto the array whose
    summing node sump drives the OTA's inn and whose feedback capacitor returns from outp; side n
    mirrors it."""
    selects = {net: net for net in clock_ports(codes, clock_devices) if net not in ("VDD", "VSS")}
    rails = {"VDD": "VDD", "VSS": "VSS"}
    result = [("Xclk", "clkgen", {**selects, **rails})]
    for side in SIDES:
        pins = {"in": f"in{side}", "out": f"out{side}", "sum": f"sum{side}", "vcm": "vcm", "vcmi": "vcmi",
                **{f"b{k}": f"b{side}{k}" for k in range(codes)}}
        connections = {pin: pins.get(pin, pin) for pin in bank_ports(codes, bank_devices)}
        result.append((f"Xsw{side}", "swbank", connections))
    for side in SIDES:
        connections = {"sum": f"sum{side}", "out": f"out{side}",
                       **{f"b{k}": f"b{side}{k}" for k in range(codes)}, "VSS": "VSS"}
        result.append((f"Xc{side}", "caparray", connections))
    ota = {port: port for port in OTA_PORTS}
    ota.update(inp="sumn", inn="sump", p1="p1d", p2="p2d")
    result.append(("Xota", "ota_fc", ota))
    result.append(("Xbias", "bias_cgm", {**{line: line for line in BIAS_LINES}, **rails}))
    return result


def top_subckt(codes, bank_devices, clock_devices, name=TOP):
    """The stage's top cell as SPICE, its cells as subcircuits of their own."""
    lines = [f".subckt {name} {' '.join(ports(codes))}"]
    for instance, cell, connections in instances(codes, bank_devices, clock_devices):
        lines.append(f"{instance} {' '.join(connections.values())} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read(params):
    """One side's switch bank and the clock generator as params.json records them."""
    import json
    from pathlib import Path
    try:
        record = json.loads(Path(params).read_text())["stage"]
        parts = {part: [Device(entry["name"], entry["kind"], entry["drain"], entry["gate"], entry["source"],
                               entry["bulk"], float(entry["w_um"]), int(entry["ng"]), float(entry["l_um"]))
                        for entry in record[part]]
                 for part in ("bank", "clocks")}
    except OSError as error:
        raise StageError(f"{params}: cannot read the sizing ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise StageError(f"{params}: not a sizing with a stage ({error!r})") from None
    for part, devices in parts.items():
        names = [device.name for device in devices]
        if not devices or len(set(names)) != len(names):
            raise StageError(f"{params}: the stage's {part} is empty or names a device twice")
        for device in devices:
            if device.kind not in (NMOS, PMOS) or device.w_um <= 0 or device.l_um <= 0 or device.ng < 1:
                raise StageError(f"{params}: stage device {device.name} is not a sized lv MOS")
    return parts["bank"], parts["clocks"]
