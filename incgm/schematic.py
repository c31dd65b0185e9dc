# Capacitor array and bias schematics and benches

import json
from pathlib import Path

import jinja2

from . import bias, emit

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
# Each output's template, and whether it is the variant for the extracted OTA, which has no
# device names to probe
OUTPUTS = {
    "xschem/caparray.sch": ("xschem/caparray.sch.j2", False),
    "xschem/caparray.sym": ("xschem/caparray.sym.j2", False),
    "benches/caparray_cap.spice": ("benches/caparray_cap.spice.j2", False),
    "benches/ota_ac.spice": ("benches/ota_ac.spice.j2", False),
    "benches/ota_step.spice": ("benches/ota_step.spice.j2", False),
    "benches/ota_ac_extracted.spice": ("benches/ota_ac.spice.j2", True),
    "benches/ota_step_extracted.spice": ("benches/ota_step.spice.j2", True),
}
BITS = (2, 6)
BIAS_OUTPUTS = {
    "xschem/bias_cgm.sch": "xschem/bias_cgm.sch.j2",
    "xschem/bias_cgm.sym": "xschem/bias_cgm.sym.j2",
}
RAILS = ("VDD", "VSS")      # on the symbol's left; the bias lines go on its right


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
    left = [name for name in bias.PORTS if name in RAILS]
    right = [name for name in bias.PORTS if name not in RAILS]
    pins = [{"name": name, "right": name in right, "row": (right if name in right else left).index(name)}
            for name in bias.PORTS]
    context = {
        "groups": groups,
        "ports": bias.PORTS,
        "pins": pins,
        "rows": max(len(left), len(right)),
        "xschem_banner": xschem_text(emit._banner("", command).strip()),
    }
    return render_templates({output: (name, {}) for output, name in BIAS_OUTPUTS.items()}, context)


def write(spec, out, command):
    """Write every output under out or none; return the written paths."""
    return write_texts(render(spec, command), out)


def write_bias(params, out, command):
    """Write the bias block's schematic and symbol under out, both or neither."""
    return write_texts(render_bias(params, command), out)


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
