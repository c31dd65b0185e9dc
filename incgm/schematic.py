# Capacitor array and bias schematics and benches

import json
import re
from pathlib import Path

import jinja2

from . import bias, emit, stage

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
LIBRARY = Path(__file__).resolve().parents[1] / "xschem"
# Each output's template, and whether it is the variant for the extracted OTA, which has no
# device names to probe
OUTPUTS = {
    "xschem/caparray.sch": ("xschem/caparray.sch.j2", False),
    "xschem/caparray.sym": ("xschem/caparray.sym.j2", False),
    "benches/caparray_cap.spice": ("benches/caparray_cap.spice.j2", False),
    "benches/ota_ac.spice": ("benches/ota_ac.spice.j2", False),
    "benches/ota_step.spice": ("benches/ota_step.spice.j2", False),
    "benches/ota_powerup.spice": ("benches/ota_powerup.spice.j2", False),
    "benches/ota_ac_extracted.spice": ("benches/ota_ac.spice.j2", True),
    "benches/ota_step_extracted.spice": ("benches/ota_step.spice.j2", True),
}
BITS = (2, 6)
BIAS_OUTPUTS = {
    "xschem/bias_cgm.sch": "xschem/bias_cgm.sch.j2",
    "xschem/bias_cgm.sym": "xschem/bias_cgm.sym.j2",
}
RAILS = ("VDD", "VSS")      # on the symbol's left; the bias lines go on its right
STAGE_OUTPUTS = {
    f"xschem/{cell}.{view}": f"xschem/{cell}.{view}.j2"
    for cell in ("pga1db", "swbank", "clkgen") for view in ("sch", "sym")
}
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([^\s}]+)[^}]*\}$", re.MULTILINE)
# Device drawing: a column per switch or inverter, its NMOS above its PMOS
COLUMN_PITCH = 260
DEVICE_PITCH = 160
ROW_GAP = 240
SELECTS_PER_ROW = 16
# Stage top: a column per cell, the second side's instance below the first
CELL_PITCH = 700
SIDE_GAP = 260


class SchematicError(Exception):
    pass


def xschem_text(text):
    """Text with the characters xschem reads inside braces escaped."""
    return "".join("\\" + character if character in "\\{}" else character for character in text)


def render(spec, command):
    """Each output's relative path and text for the spec's bit count."""
    low, high = BITS
    if not low <= spec.bits <= high:
        raise SchematicError(f"{spec.path}: bits = {spec.bits}: the schematic templates take "
                             f"{low} to {high} bits")
    context = {
        "spec": spec,
        "segments": spec.codes,
        "bottoms": [f"b{k}" for k in range(spec.codes)],
        "spice_banner": emit._banner("*", command).rstrip("\n"),
        "xschem_banner": xschem_text(emit._banner("", command).strip()),
    }
    return render_templates({output: (name, {"extracted": extracted})
                             for output, (name, extracted) in OUTPUTS.items()}, context)


def render_templates(outputs, context):
    """Render every template before anything is written."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    texts = {}
    for output, (name, extra) in outputs.items():
        try:
            texts[output] = environment.get_template(name).render(context, **extra)
        except jinja2.TemplateNotFound as error:
            raise SchematicError(f"{name}: no template {error.name} in {TEMPLATES}") from None
        except jinja2.TemplateSyntaxError as error:
            raise SchematicError(f"{name}:{error.lineno}: {error.message}") from None
        except jinja2.TemplateError as error:
            raise SchematicError(f"{name}: {error}") from None
    return texts


def bias_bodies(params):
    """Each bias resistor's count of rppd bodies, as the sizing's params.json records it."""
    try:
        record = json.loads(Path(params).read_text())["ota"]["bias"]
        parts = set(record["parts"])
        bodies = {name: entry["bodies"] for name, entry in record["resistors"].items()}
    except OSError as error:
        raise SchematicError(f"{params}: cannot read the sizing ({error.strerror})") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SchematicError(f"{params}: not a sizing with a bias block ({error!r})") from None

    # Check the record against the block's topology
    for what, names, expected in (("devices", parts, set(bias.TOPOLOGY)),
                                  ("resistors", set(bodies), set(bias.RESISTOR_NETS))):
        if names != expected:
            raise SchematicError(f"{params}: the bias {what} are not the block's "
                                 f"({', '.join(sorted(names ^ expected))} differ)")
    for name, count in bodies.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SchematicError(f"{params}: bias resistor {name} has {count!r} bodies, not a whole "
                                 f"number of at least 1")
    return bodies


def bias_groups(bodies):
    """The block's devices and rppd bodies in rows: core and start-up, each master, each level."""
    rows = [("Core, start-up and the PMOS legs' reference", [], [])]
    for line in bias.LINES:
        follower = list(line.follower)
        rows.append((f"{line.net} master",
                     [line.leg, line.master, line.cascode] + follower[:3], follower[3:]))
    for level, (leg, diode, resistor, mixing) in bias.LEVELS.items():
        mixing = list(mixing)
        rows.append((f"{level} level", [leg, diode] + mixing[:2], [resistor] + mixing[2:]))

    # Place every device and resistor once; what no master or level names goes in the first row
    placed_devices, placed_resistors = set(), set()
    for _, devices, resistors in rows[1:]:
        devices[:] = [name for name in devices if name in bias.TOPOLOGY and name not in placed_devices]
        resistors[:] = [name for name in resistors if name in bias.RESISTOR_NETS and name not in placed_resistors]
        placed_devices.update(devices)
        placed_resistors.update(resistors)
    rows[0][1].extend(name for name in bias.TOPOLOGY if name not in placed_devices)
    rows[0][2].extend(name for name in bias.RESISTOR_NETS if name not in placed_resistors)

    # Name each instance and its nets as bias.subckt does
    groups = []
    for title, devices, resistors in rows:
        group = {"title": xschem_text(title), "devices": [], "bodies": []}
        for name in devices:
            kind, drain, gate, source, bulk = bias.TOPOLOGY[name]
            group["devices"].append({"name": name.upper(), "parameter": name, "model": kind,
                                     "pmos": kind == bias.PMOS, "drain": drain, "gate": gate,
                                     "source": source, "bulk": bulk})
        for name in resistors:
            plus, minus = bias.RESISTOR_NETS[name]
            count = bodies[name]
            nodes = [plus] + [f"{name}_{index}" for index in range(1, count)] + [minus]
            group["bodies"] += [{"name": f"{name.upper()}_{index + 1}", "parameter": name,
                                 "plus": nodes[index], "minus": nodes[index + 1]} for index in range(count)]
        groups.append(group)
    return groups


def render_bias(params, command):
    """The bias block's schematic and symbol with the body counts of params."""
    groups = bias_groups(bias_bodies(params))
    pins, rows = symbol_pins(bias.PORTS, [name for name in bias.PORTS if name not in RAILS])
    context = {
        "groups": groups,
        "ports": bias.PORTS,
        "pins": pins,
        "rows": rows,
        "xschem_banner": xschem_text(emit._banner("", command).strip()),
    }
    return render_templates({output: (name, {}) for output, name in BIAS_OUTPUTS.items()}, context)


def symbol_pins(ports, right):
    """Each port's side and row on a symbol, the named ones on its right; and the rows it takes."""
    left = [name for name in ports if name not in right]
    right = [name for name in ports if name in right]
    pins = [{"name": name, "right": name in right, "row": (right if name in right else left).index(name)}
            for name in ports]
    return pins, max(len(left), len(right))


def stage_devices(params, codes):
    """One side's switch bank and the clock generator of params, each device wired as the stage's
    topology for codes segments wires it."""
    try:
        bank, clocks = stage.read(params)
    except stage.StageError as error:
        raise SchematicError(str(error)) from None

    # Wiring of each switch; the sizing leaves out a PMOS it does not need
    wiring = {}
    for name, (first, second, gate_n, gate_p) in stage.bank_switches(codes).items():
        wiring[f"{name}n"] = (stage.NMOS, first, gate_n, second, "VSS")
        wiring[f"{name}p"] = (stage.PMOS, first, gate_p, second, "VDD")
    check_wiring(params, "bank", bank, wiring, {name for name in wiring if name.endswith("p")}, codes)

    # Wiring of each inverter, as stage.inverter wires it
    inputs = {**stage.CLOCK_INVERTERS, **{f"sb{k}": f"s{k}" for k in range(1, codes)}}
    wiring = {device.name: (device.kind, device.drain, device.gate, device.source, device.bulk)
              for output, given in inputs.items() for device in stage.inverter(output, given, 1.0, 1)}
    check_wiring(params, "clock generator", clocks, wiring, set(), codes)
    return bank, clocks


def check_wiring(params, part, devices, wiring, optional, codes):
    found = {device.name: (device.kind, device.drain, device.gate, device.source, device.bulk)
             for device in devices}
    differ = sorted((set(found) - set(wiring)) | (set(wiring) - optional - set(found)))
    if differ:
        listed = ", ".join(differ[:6]) + (f" and {len(differ) - 6} more" if len(differ) > 6 else "")
        raise SchematicError(f"{params}: the stage's {part} does not fit a {codes}-segment stage "
                             f"({listed} differ)")
    for name, terminals in found.items():
        if terminals != wiring[name]:
            raise SchematicError(f"{params}: stage device {name} is wired {' '.join(terminals)}, "
                                 f"not {' '.join(wiring[name])}")


def device_groups(devices, prefix, title_of, width=None):
    """The devices in titled rows of columns, a column per switch or inverter, each with its
    place and its parameters' names."""
    rows = {}
    for device in devices:
        rows.setdefault(title_of(device), {}).setdefault(device.name[:-1], []).append(device)
    groups, y = [], 0
    for title, columns in rows.items():
        columns = list(columns.values())
        step = width or len(columns)
        for start in range(0, len(columns), step):
            chunk = columns[start:start + step]
            group = {"title": xschem_text(title), "y": y, "devices": []}
            for index, column in enumerate(chunk):
                for place, device in enumerate(column):
                    group["devices"].append({
                        "name": device.name.upper(), "model": device.kind, "pmos": device.kind == stage.PMOS,
                        "w": f"{prefix}_w_{device.name}", "l": f"{prefix}_l_{device.name}",
                        "ng": f"{prefix}_ng_{device.name}", "drain": device.drain, "gate": device.gate,
                        "source": device.source, "bulk": device.bulk,
                        "x": COLUMN_PITCH * index, "y": y + DEVICE_PITCH * place})
            groups.append(group)
            y += DEVICE_PITCH * max(len(column) for column in chunk) + ROW_GAP
    return groups


def symbol_pin_places(text, where):
    """Each pin of a symbol's text in order, with the centre of its box."""
    pins = [(name, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name in PIN.findall(text)]
    if not pins:
        raise SchematicError(f"{where}: no pins")
    return pins


def coordinate(value):
    return f"{value:g}"


def stage_symbols(spec, command, rendered):
    """The text of each cell's symbol that the stage top places. The array's and the bias block's
    are rendered here as incgm schematic writes them; their pins follow the bit count and the
    block's ports only."""
    banner = xschem_text(emit._banner("", command).strip())
    pins, rows = symbol_pins(bias.PORTS, [name for name in bias.PORTS if name not in RAILS])
    bias_symbol = render_templates({"bias": ("xschem/bias_cgm.sym.j2", {})},
                                   {"pins": pins, "rows": rows, "xschem_banner": banner})["bias"]
    try:
        ota_symbol = (LIBRARY / "ota_fc.sym").read_text()
    except OSError as error:
        raise SchematicError(f"{LIBRARY / 'ota_fc.sym'}: cannot read the OTA's symbol ({error.strerror})") from None
    return {"clkgen": rendered["xschem/clkgen.sym"], "swbank": rendered["xschem/swbank.sym"],
            "caparray": render(spec, command)["xschem/caparray.sym"], "ota_fc": ota_symbol,
            "bias_cgm": bias_symbol}


def stage_instances(codes, bank, clocks, symbols):
    """Each instance of the stage top with its place and a label on each pin; a column per cell,
    the second side below the first."""
    columns, bottoms, placed = [], {}, []
    for name, cell, connections in stage.instances(codes, bank, clocks):
        pins = symbol_pin_places(symbols[cell], f"{cell}.sym")
        if [pin for pin, _, _ in pins] != list(connections):
            raise SchematicError(f"{cell}.sym: its pins ({' '.join(pin for pin, _, _ in pins)}) are not the "
                                 f"ports the stage connects ({' '.join(connections)})")
        if cell not in columns:
            columns.append(cell)
        x, y = CELL_PITCH * columns.index(cell), bottoms.get(cell, 0)
        bottoms[cell] = y + max(pin_y for _, _, pin_y in pins) + SIDE_GAP
        placed.append({"name": name, "cell": cell, "x": coordinate(x), "y": coordinate(y),
                       "pins": [{"x": coordinate(x + pin_x), "y": coordinate(y + pin_y), "right": pin_x > 0,
                                 "net": connections[pin]} for pin, pin_x, pin_y in pins]})
    return placed


def render_stage(spec, params, command):
    """The stage top, its switch bank and its clock generator with the devices of params."""
    low, high = BITS
    if not low <= spec.bits <= high:
        raise SchematicError(f"{spec.path}: bits = {spec.bits}: the schematic templates take "
                             f"{low} to {high} bits")
    codes = spec.codes
    bank, clocks = stage_devices(params, codes)
    banner = xschem_text(emit._banner("", command).strip())
    complements = [f"sb{k}" for k in range(1, codes)]

    # The two cells of devices, their inputs on the symbol's left
    cells = {
        "swbank": (stage.bank_ports(codes, bank), ["out", "sum"] + [f"b{k}" for k in range(codes)],
                   device_groups(bank, "sw", lambda device: f"Switches on {device.drain}")),
        "clkgen": (stage.clock_ports(codes, clocks), list(stage.CLOCK_INVERTERS) + complements,
                   device_groups(clocks, "clk", lambda device: "Clock complements and buffered clocks"
                                 if device.drain in stage.CLOCK_INVERTERS else "Select complements",
                                 SELECTS_PER_ROW)),
    }
    texts = {}
    for cell, (ports, right, groups) in cells.items():
        pins, rows = symbol_pins(ports, right)
        context = {"ports": ports, "pins": pins, "rows": rows, "groups": groups, "segments": codes,
                   "xschem_banner": banner}
        texts.update(render_templates({f"xschem/{cell}.{view}": (f"xschem/{cell}.{view}.j2", {})
                                       for view in ("sch", "sym")}, context))

    # The top, every pin of its instances labelled with its net
    ports = stage.ports(codes)
    pins, rows = symbol_pins(ports, ["outp", "outn"])
    context = {"ports": ports, "pins": pins, "rows": rows, "segments": codes, "xschem_banner": banner,
               "instances": stage_instances(codes, bank, clocks, stage_symbols(spec, command, texts))}
    texts.update(render_templates({f"xschem/pga1db.{view}": (f"xschem/pga1db.{view}.j2", {})
                                   for view in ("sch", "sym")}, context))
    return {output: texts[output] for output in STAGE_OUTPUTS}


def write(spec, out, command):
    """Write every output under out or none; return the written paths."""
    return write_texts(render(spec, command), out)


def write_bias(params, out, command):
    """Write the bias block's schematic and symbol under out, both or neither."""
    return write_texts(render_bias(params, command), out)


def write_stage(spec, params, out, command):
    """Write the stage top, the switch bank and the clock generator under out, every view or none."""
    return write_texts(render_stage(spec, params, command), out)


def write_texts(texts, out):
    """Write each text under out, every one or none; return the written paths."""
    out = Path(out)
    folders = {}
    for output, text in texts.items():
        path = Path(output)
        folders.setdefault(path.parent, {})[path.name] = text
    paths = [out / output for output in texts]

    # Write folder by folder; a failure puts back what was there before
    before = {}
    try:
        for path in paths:
            before[path] = path.read_text() if path.is_file() else None
        for folder, files in folders.items():
            emit.write_all(out / folder, files)
    except OSError as error:
        for path, text in before.items():
            if text is not None:
                path.write_text(text)
            elif path.is_file():
                path.unlink()
        raise SchematicError(f"{out}: cannot write the schematic and benches ({error})") from None
    return paths
