# Capacitor array schematics and benches

from pathlib import Path

import jinja2

from . import emit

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
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    context = {
        "spec": spec,
        "segments": spec.codes,
        "bottoms": [f"b{k}" for k in range(spec.codes)],
        "spice_banner": emit._banner("*", command).rstrip("\n"),
        "xschem_banner": xschem_text(emit._banner("", command).strip()),
    }

    # Render every template before anything is written
    texts = {}
    for output, (name, extracted) in OUTPUTS.items():
        try:
            texts[output] = environment.get_template(name).render(context, extracted=extracted)
        except jinja2.TemplateNotFound as error:
            raise SchematicError(f"{name}: no template {error.name} in {TEMPLATES}") from None
        except jinja2.TemplateSyntaxError as error:
            raise SchematicError(f"{name}:{error.lineno}: {error.message}") from None
        except jinja2.TemplateError as error:
            raise SchematicError(f"{name}: {error}") from None
    return texts


def write(spec, out, command):
    """Write every output under out or none; return the written paths."""
    texts = render(spec, command)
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
