# Numeric netlists

import os
import re
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"(" + NUMBER.pattern + r")(meg|[tgkmunpf]?)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, or None."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the parameters ({error.strerror})") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
            continue
        pairs = re.sub(r"\s*=\s*", "=", line).split()[1:]
        if not pairs:
            raise NetlistError(f"{path}:{number}: .param without a name and value")
        for pair in pairs:
            name, _, value = pair.partition("=")
            number_value = spice_number(value)
            if not NAME.fullmatch(name) or number_value is None:
                raise NetlistError(f"{path}:{number}: not a name and a number: {pair!r}")
            params[name.lower()] = number_value
    if not params:
        raise NetlistError(f"{path}: no .param lines")
    return params


def logical_lines(text):
    """Lines with their '+' continuations joined, numbered from their first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def substitute(line, params, where):
    """Replace each parameter name in key=value pairs by its number."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    out = []
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals:
            out.append(token)
            continue
        bare = value[1:-1] if value[:1] + value[-1:] in ("{}", "''") else value
        if spice_number(bare) is not None:
            out.append(f"{key}={bare}")
        elif NAME.fullmatch(bare):
            if bare.lower() not in params:
                raise NetlistError(f"{where}: unknown parameter {bare!r} in {key}={value}")
            out.append(f"{key}={params[bare.lower()]:.9g}")
        else:
            raise NetlistError(f"{where}: {key}={value} is neither a number nor a parameter name")
    return " ".join(out)


def shown(path):
    """A path relative to the working folder, so the output names no absolute path."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return f"{path.parent.name}/{path.name}"


def numeric(raw, params, out, command):
    values = read_params(params)
    try:
        text = Path(raw).read_text()
    except OSError as error:
        raise NetlistError(f"{raw}: cannot read the netlist ({error.strerror})") from None

    if not re.search(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise NetlistError(f"{raw}: no .subckt; xschem writes one for the top cell only with "
                           f"top_is_subckt set")

    # Keep every subcircuit, numbers in place of names
    body, sources, cells, inside = [], [], [], None
    for number, line in logical_lines(text):
        where = f"{raw}:{number}"
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith("** sch_path:"):
            source = shown(stripped.split(":", 1)[1].strip())
            if source not in sources:
                sources.append(source)
            continue
        if not stripped or stripped.startswith("*"):
            continue
        card = lowered.split()[0]
        if card == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt inside .subckt {inside}")
            inside = stripped.split()[1] if len(stripped.split()) > 1 else "?"
            if inside.lower() in (cell.lower() for cell in cells):
                raise NetlistError(f"{where}: .subckt {inside} written twice")
            cells.append(inside)
            body.append(stripped)
        elif card == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            body.append(".ends")
            inside = None
        elif card == ".end":
            continue
        elif not inside:
            raise NetlistError(f"{where}: {stripped.split()[0]} outside a .subckt")
        elif card.startswith("."):
            raise NetlistError(f"{where}: {stripped.split()[0]} is not expected in a cell netlist")
        else:
            body.append(substitute(stripped, values, where))
    if inside:
        raise NetlistError(f"{raw}: .subckt {inside} has no .ends")

    # Write it with its title and generator
    inputs = (sources or [shown(raw)]) + [shown(params)]
    header = [f"* {cells[0]} numeric netlist",
              f"* Generated by `{command}` from {', '.join(inputs[:-1])} and {inputs[-1]}; do not edit."]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.write_text("\n".join(header + body) + "\n")
    os.replace(temporary, out)
    return out
