# Capacitor array against ngspice

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import caps, compare, kit, spec, spice
from .netlist import spice_number

LIMIT = 1e-3
CELL = "caparray"
MODEL = "cap_cmim"


class CapsimError(Exception):
    pass


# Netlist text

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    params: dict


def read_cell(path, cell=CELL):
    """The ports and MIM devices of one .subckt in a numeric netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapsimError(f"{path}: cannot read the netlist ({error.strerror})") from None
    ports, devices, state = None, [], "before"
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            raise CapsimError(f"{where}: continuation lines are not expected in a numeric netlist")
        tokens = stripped.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if state != "before":
                raise CapsimError(f"{where}: a second .subckt")
            if len(tokens) < 2 or tokens[1] != cell:
                raise CapsimError(f"{where}: .subckt is not {cell}")
            ports, state = tokens[2:], "inside"
        elif card == ".ends":
            if state != "inside":
                raise CapsimError(f"{where}: .ends without .subckt")
            state = "after"
        elif card == ".end" and state != "inside":
            continue
        elif state != "inside":
            raise CapsimError(f"{where}: {tokens[0]} outside .subckt {cell}")
        else:
            devices.append(parse_device(tokens, where))
    if state == "before":
        raise CapsimError(f"{path}: no .subckt {cell}")
    if state == "inside":
        raise CapsimError(f"{path}: .subckt {cell} has no .ends")
    return ports, devices


def parse_device(tokens, where):
    positional = [token for token in tokens if "=" not in token]
    if not tokens[0].upper().startswith("X") or len(positional) != 4:
        raise CapsimError(f"{where}: not a two-terminal {MODEL} instance: {' '.join(tokens)}")
    if positional[3] != MODEL:
        raise CapsimError(f"{where}: {tokens[0]} is a {positional[3]}, not a {MODEL}")
    params = {}
    for token in tokens[4:]:
        key, _, value = token.partition("=")
        number_value = spice_number(value)
        if number_value is None:
            raise CapsimError(f"{where}: {token} is not a number")
        params[key.lower()] = number_value
    for key in ("w", "l"):
        if key not in params:
            raise CapsimError(f"{where}: {tokens[0]} has no {key}=")
    return Device(tokens[0], (positional[1], positional[2]), params)


def topology(ports, devices, array):
    """Problems with the plates: each top plate on sum, each dummy wholly on VSS."""
    problems = []
    bottoms = [f"b{k}" for k in range(len(array.segments))]
    expected = ["sum", "out"] + bottoms + ["VSS"]
    if ports != expected:
        problems.append(f"ports are {' '.join(ports)}, not {' '.join(expected)}")

    # Check multipliers
    for device in devices:
        if device.params.get("m", 1.0) != 1.0:
            problems.append(f"{device.name} has m={device.params['m']:g}")

    # Check the segments and Cf
    for plate, label in [(node, f"C{k}") for k, node in enumerate(bottoms)] + [("out", "Cf")]:
        found = [device for device in devices if plate in device.nodes]
        if len(found) != 1:
            problems.append(f"{label}: {len(found)} devices on {plate}, not one")
            continue
        device = found[0]
        if device.nodes == (plate, "sum"):
            problems.append(f"{label} ({device.name}): plates swapped, top plate on {plate}")
        elif device.nodes != ("sum", plate):
            problems.append(f"{label} ({device.name}): on {' '.join(device.nodes)}, "
                            f"not sum {plate}")

    # Check the dummies
    plates = set(bottoms) | {"out"}
    dummies = [device for device in devices if not plates & set(device.nodes)]
    for device in dummies:
        if device.nodes != ("VSS", "VSS"):
            problems.append(f"dummy {device.name}: on {' '.join(device.nodes)}, not VSS VSS")
    for length, count, label in ((array.dummy_end_length_um, array.dummy_end_count, "end"),
                                 (array.dummy_side_length_um, array.dummy_side_count, "side")):
        found = sum(1 for device in dummies if math.isclose(device.params["l"], length * 1e-6,
                                                               rel_tol=1e-6))
        if found != count:
            problems.append(f"{found} {label} dummies of L = {length:g} um, not {count}")
    return problems


# Simulation

def deck(bench, netlist, select):
    """The bench with its two includes pointed at the files under test."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise CapsimError(f"{bench}: cannot read the bench ({error.strerror})") from None
    targets = {f"{CELL}.spice": netlist, "select.spice": select}
    try:
        return spice.point_includes(text, targets, bench)
    except spice.SpiceError as error:
        raise CapsimError(str(error)) from None


def measured(result, name):
    value = result.measures.get(name)
    if value is None or not math.isfinite(value):
        raise CapsimError(f"{result.folder}: ngspice printed no value for {name}")
    return value * 1e15


def simulate(array, netlist, select, bench, folder, limit=LIMIT):
    """Run the bench once; return the rows and the CPU seconds ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = spice.run(deck(bench, netlist, select), folder, name="caparray_cap.spice")
    except spice.SpiceError as error:
        raise CapsimError(str(error)) from None

    rows = []
    for code in range(len(array.words)):
        rows.append(row(f"sampled_{code}", measured(result, f"sampled_{code}"), array.sampled_ff(code), limit))
    for code in range(len(array.words)):
        rows.append(row(f"feedback_{code}", measured(result, f"feedback_{code}"), array.feedback.drawn_ff, limit))
    for code in range(len(array.words)):
        rows.append(row(f"total_{code}", measured(result, f"total_{code}"), array.summing_ff(), limit))

    # Compare the codes with each other: Cf and the total must not move with the code
    for kind in ("feedback", "total"):
        values = [entry.simulated for entry in rows if entry.figure.startswith(kind + "_")]
        rows.append(row(f"{kind}_spread", max(values), min(values), limit))
    return rows, result.cpu_seconds


def check_select(path, array):
    """The selection sources must drive s1 to s(N-1), one each."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapsimError(f"{path}: cannot read the selection sources ({error.strerror})") from None
    driven = [int(number) for number in re.findall(r"^Bs(\d+)\s", text, re.MULTILINE)]
    needed = list(range(1, len(array.segments)))
    if driven != needed:
        raise CapsimError(f"{path}: drives {', '.join(f's{j}' for j in driven) or 'no select'}, "
                          f"the array needs s1 to s{needed[-1]} in order")


def row(name, measured_ff, predicted_ff, limit=LIMIT):
    """A capacitance in fF against its drawn value."""
    return compare.Row(CELL, name, measured_ff, predicted=predicted_ff, limit=limit)


def sized_c0(params):
    try:
        return float(json.loads(Path(params).read_text())["caps"]["c0_ff"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CapsimError(f"{params}: cannot read C0 ({error})") from None


def check(netlist="netlist/caparray.spice", design="design/pga1db", select=None,
          spec_path="specs/pga1db.toml", folder="build/capsim/caparray", limit=LIMIT):
    design = Path(design)
    select = design / "select.spice" if select is None else Path(select)
    array = caps.design(spec.load(spec_path), kit.Kit(), c0_ff=sized_c0(design / "params.json"))
    ports, devices = read_cell(netlist)
    problems = topology(ports, devices, array)
    check_select(select, array)
    rows, cpu = simulate(array, netlist, select, design / "benches/caparray_cap.spice", folder, limit)
    return compare.Report(rows, problems, cpu_seconds={CELL: cpu})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.capsim",
                                     description="Simulate the array against caps.py.")
    parser.add_argument("--netlist", default="netlist/caparray.spice")
    parser.add_argument("--design", default="design/pga1db",
                        help="the sizing's folder: params.json and benches/caparray_cap.spice")
    parser.add_argument("--select", help="selection sources (default DESIGN/select.spice)")
    parser.add_argument("--spec", default="specs/pga1db.toml")
    parser.add_argument("--folder", default="build/capsim/caparray")
    args = parser.parse_args(argv)
    try:
        report = check(args.netlist, args.design, args.select, args.spec, args.folder)
    except (CapsimError, spec.SpecError, kit.KitError, caps.CapsError) as error:
        return compare.cannot_run(f"capsim {CELL}", error)
    return compare.verdict(report, f"capsim {CELL}")


if __name__ == "__main__":
    sys.exit(main())
