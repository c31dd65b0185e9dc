# Stage top, switch bank and clock generator schematics

import dataclasses
import json
import os
import re
import shlex
import shutil
import subprocess

import pytest

from incgm import cli, emit, netlist, schematic, stage, switches
from incgm import spec as spec_module
from incgm.schematic import SchematicError

PARAMS = "design/pga1db/params.json"
COMMAND = f"incgm schematic specs/pga1db.toml --out design/pga1db --stage {PARAMS}"
CELLS = ("pga1db", "swbank", "clkgen")
BELOW = ("caparray", "ota_fc", "bias_cgm", "booster_n", "booster_p")

# The Makefile's XSCHEM, the design's own symbols on the library path
XSCHEM = ("xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1; "
          "append XSCHEM_LIBRARY_PATH :{folder}'")

DEVICE = re.compile(r"^C \{sg13g2_pr/(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\S+)\n(.*?)^\}$", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=inout\}$", re.MULTILINE)


def record(root):
    return json.loads((root / PARAMS).read_text())


def cells(text, where):
    """Each .subckt's ports and its instances' nodes, model or cell, and sizes."""
    found, name = {}, None
    for number, line in netlist.logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].lower() == ".end":
            continue
        if tokens[0].lower() == ".subckt":
            assert name is None and tokens[1] not in found, f"{where}:{number}: .subckt {tokens[1]}"
            name = tokens[1]
            found[name] = (tokens[2:], {})
            continue
        if tokens[0].lower() == ".ends":
            name = None
            continue

        # Read an instance: name, nodes, model or cell, then key=value sizes
        assert name is not None, f"{where}:{number}: outside a .subckt: {line}"
        positional = [token for token in tokens if "=" not in token]
        values = {key: netlist.spice_number(value) for key, value in
                  (token.split("=", 1) for token in tokens if "=" in token)}
        assert tokens[0][0] in "Xx" and len(positional) >= 3 and set(values) <= {"w", "l", "ng", "m", "b"}, \
            f"{where}:{number}: not an instance line: {line}"
        assert None not in values.values() and values.get("m", 1) == 1 and values.get("b", 0) == 0, \
            f"{where}:{number}: sizes of {line}"
        instance, *nodes, model = positional
        assert instance not in found[name][1], f"{where}:{number}: {instance} twice"
        found[name][1][instance] = (nodes, model, values)
    assert name is None, f"{where}: .subckt {name} has no .ends"
    return found


def expected_cells(codes, bank, clocks):
    text = (stage.top_subckt(codes, bank, clocks)
            + stage.subckt("swbank", stage.bank_ports(codes, bank), bank)
            + stage.subckt("clkgen", stage.clock_ports(codes, clocks), clocks))
    return cells(text, "stage")


def assert_same_stage(text, where, codes, bank, clocks):
    """text holds the stage's three cells as stage.py writes them, device for device and node for
    node, and every cell below them."""
    found = cells(text, where)
    expected = expected_cells(codes, bank, clocks)
    assert list(found)[0] == "pga1db", f"{where}: the top is not the first .subckt"
    assert set(found) == set(CELLS) | set(BELOW), f"{where}: cells {sorted(found)}"
    assert found["pga1db"][0] == stage.ports(codes)
    assert found["caparray"][0] == ["sum", "out"] + [f"b{k}" for k in range(codes)] + ["VSS"]
    for cell in CELLS:
        ports, instances = found[cell]
        expected_ports, expected_instances = expected[cell]
        assert ports == expected_ports, cell
        assert sorted(instances) == sorted(expected_instances), cell
        for name, (nodes, model, values) in expected_instances.items():
            assert instances[name][:2] == (nodes, model), f"{cell} {name}"
            assert instances[name][2] == pytest.approx(values, rel=1e-9), f"{cell} {name}"
        print(f"{where}: {cell}, {len(instances)} instances on {len(ports)} ports, as stage.py writes it")


def synthetic(codes):
    """A switch bank and clock generator for codes segments, no two switches of one width."""
    def gate(role, segment, w_n, w_p):
        (w_n, ng_n), (w_p, ng_p) = stage.fingered(w_n), stage.fingered(w_p) if w_p else (0.0, 0)
        return switches.Switch(role, segment, w_n, w_p, ng_n, ng_p, 0.34, 0.74, 1e3, 1e3)
    plan = [gate("bus", "c0", 24.0, 24.0), gate("vcm", "c0", 8.0, 0.0)]
    for k in range(1, codes):
        plan += [gate("select", f"c{k}", 1.0 + 0.01 * k, 1.0 + 0.01 * k), gate("vcm", f"c{k}", 1.5 + 0.01 * k, 0.0),
                 gate("idle", f"c{k}", 0.5 + 0.005 * k, 0.0)]
    plan += [gate("sum", "vcmi", 3.0, 0.0), gate("out", "vcm", 4.0, 4.0)]
    bank = stage.bank(plan, codes)
    return bank, stage.clocks(bank, codes)


def design_for(root, folder, codes):
    """params.json and params.spice of the committed sizing with a stage of codes segments."""
    bank, clocks = synthetic(codes)
    data = record(root)
    data["stage"] = {"bank": [dataclasses.asdict(device) for device in bank],
                     "clocks": [dataclasses.asdict(device) for device in clocks]}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(data))

    # The committed parameters, then a length for every segment and the stage's devices
    lines = [(root / "design/pga1db/params.spice").read_text()]
    lines += [f".param caps_l_c{k} = {10 + 0.005 * k:g}u\n" for k in range(codes)]
    lines += emit.device_params("sw", {device.name: device for device in bank})
    lines += emit.device_params("clk", {device.name: device for device in clocks})
    (folder / "params.spice").write_text("".join(lines))
    return folder / "params.json", folder / "params.spice", bank, clocks


def xschem_netlist(root, tmp_path, design, params_spice):
    """The numeric netlist that make netlist writes of design's stage top."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = shlex.split(XSCHEM.format(folder=design / "xschem")) + [
        "-o", str(tmp_path), "-N", "pga1db.spice", str(design / "xschem/pga1db.sch")]
    result = subprocess.run(command, cwd=root, env={**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2"},
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and (tmp_path / "pga1db.spice").is_file()
    out = netlist.numeric(tmp_path / "pga1db.spice", params_spice, tmp_path / "numeric.spice", "make netlist")
    return out.read_text()


def write_design(spec, params, design):
    """Every view the stage top places: the array, the bias block and the stage's own."""
    schematic.write(spec, design, "incgm schematic")
    schematic.write_bias(params, design, "incgm schematic")
    return schematic.write_stage(spec, params, design, "incgm schematic")


# The committed views and netlist

def test_make_netlist_is_the_sized_stage(root, spec):
    path = root / "netlist/pga1db.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist")
    text = path.read_text()
    assert text.startswith("* pga1db numeric netlist\n* Generated by `make netlist` from "
                           "design/pga1db/xschem/pga1db.sch, ")
    assert_same_stage(text, "netlist/pga1db.spice", spec.codes, *stage.read(root / PARAMS))


def test_committed_views_come_from_the_committed_sizing(root, spec):
    for output, text in schematic.render_stage(spec, root / PARAMS, COMMAND).items():
        print(f"comparing design/pga1db/{output}")
        assert (root / "design/pga1db" / output).read_text() == text, output
        banner = [line for line in text.splitlines() if f"Generated by `{COMMAND}`" in line]
        assert len(banner) == 1 and banner[0].startswith("T {Generated by")


def test_symbol_pins_and_schematic_ports_are_the_cell_ports(root, spec):
    texts = schematic.render_stage(spec, root / PARAMS, COMMAND)
    bank, clocks = stage.read(root / PARAMS)
    for cell, ports in (("pga1db", stage.ports(spec.codes)), ("swbank", stage.bank_ports(spec.codes, bank)),
                        ("clkgen", stage.clock_ports(spec.codes, clocks))):
        print(f"{cell}: {len(ports)} ports")
        assert [pin[4] for pin in PIN.findall(texts[f"xschem/{cell}.sym"])] == ports
        assert re.findall(r"^C \{iopin\.sym\} .* lab=(\S+)\}$", texts[f"xschem/{cell}.sch"], re.MULTILINE) == ports


def test_every_top_pin_has_a_label_on_it(root, spec):
    texts = schematic.render_stage(spec, root / PARAMS, COMMAND)
    symbols = {"swbank": texts["xschem/swbank.sym"], "clkgen": texts["xschem/clkgen.sym"],
               "caparray": (root / "design/pga1db/xschem/caparray.sym").read_text(),
               "bias_cgm": (root / "design/pga1db/xschem/bias_cgm.sym").read_text(),
               "ota_fc": (root / "xschem/ota_fc.sym").read_text()}
    drawing = texts["xschem/pga1db.sch"]
    labels = {(float(x), float(y)): net for x, y, net in
              re.findall(r"^C \{lab_pin\.sym\} (\S+) (\S+) [02] 0 \{name=l\d+ sig_type=std_logic lab=(\S+)\}$",
                         drawing, re.MULTILINE)}
    placed = re.findall(r"^C \{(\w+)\.sym\} (\S+) (\S+) 0 0 \{name=(\w+)\}$", drawing, re.MULTILINE)
    bank, clocks = stage.read(root / PARAMS)
    connections = {name: (cell, pins) for name, cell, pins in stage.instances(spec.codes, bank, clocks)}
    assert [name for _, _, _, name in placed] == list(connections)

    # Each pin's centre, from its symbol, against the label there
    points = 0
    for cell, x, y, name in placed:
        assert connections[name][0] == cell
        for x1, y1, x2, y2, pin in PIN.findall(symbols[cell]):
            point = (float(x) + (float(x1) + float(x2)) / 2, float(y) + (float(y1) + float(y2)) / 2)
            assert labels.get(point) == connections[name][1][pin], f"{name} {pin} at {point}"
            points += 1
    assert points == len(labels)
    print(f"pga1db.sch: {points} pins of {len(placed)} instances, each with its net's label")


def test_devices_are_sized_by_their_parameters(root, spec):
    texts = schematic.render_stage(spec, root / PARAMS, COMMAND)
    for cell, prefix, devices in zip(("swbank", "clkgen"), ("sw", "clk"), stage.read(root / PARAMS)):
        drawn = {name: (symbol, body) for symbol, name, body in DEVICE.findall(texts[f"xschem/{cell}.sch"])}
        assert sorted(drawn) == sorted(device.name.upper() for device in devices)
        for device in devices:
            symbol, body = drawn[device.name.upper()]
            assert symbol == device.kind
            assert body.split() == [f"w={prefix}_w_{device.name}", f"l={prefix}_l_{device.name}",
                                    f"ng={prefix}_ng_{device.name}", "m=1", f"model={device.kind}", "spiceprefix=X"]
        print(f"{cell}: {len(devices)} devices, each sized by its {prefix}_ parameters")


# Rendered and netlisted by xschem

def test_committed_sizing_renders_and_netlists_as_the_stage(root, tmp_path, spec):
    design = tmp_path / "design"
    write_design(spec, root / PARAMS, design)
    text = xschem_netlist(root, tmp_path, design, root / "design/pga1db/params.spice")
    assert_same_stage(text, "rendered from the committed sizing", spec.codes, *stage.read(root / PARAMS))


@pytest.mark.parametrize("bits", [2, 6])
def test_other_bit_counts_render_and_netlist_as_the_stage(root, tmp_path, spec_with, bits):
    given = spec_with(bits)
    params, params_spice, bank, clocks = design_for(root, tmp_path / "sizing", given.codes)
    print(f"{bits} bits: {len(bank)} switch devices a side, {len(clocks)} clock devices")
    design = tmp_path / "design"
    write_design(given, params, design)
    text = xschem_netlist(root, tmp_path, design, params_spice)
    assert_same_stage(text, f"rendered for {bits} bits", given.codes, bank, clocks)


# Refusals

def garbled(data, how):
    part = data["stage"]
    if how == "no stage":
        del data["stage"]
    elif how == "no clocks":
        del part["clocks"]
    elif how == "text width":
        part["bank"][0]["w_um"] = "wide"
    elif how == "bad kind":
        part["clocks"][0]["kind"] = "sg13_hv_nmos"
    elif how == "twice":
        part["bank"].append(part["bank"][0])
    elif how == "missing switch":
        part["bank"] = [device for device in part["bank"] if device["name"] != "sel3n"]
    elif how == "miswired":
        part["bank"][0]["gate"] = "p2d"
    return json.dumps(data)


@pytest.mark.parametrize("how, says", [
    ("not json", r"params\.json: not a sizing with a stage \(JSONDecodeError"),
    ("missing file", r"params\.json: cannot read the sizing"),
    ("no stage", r"params\.json: not a sizing with a stage \(KeyError\('stage'\)\)"),
    ("no clocks", r"params\.json: not a sizing with a stage \(KeyError\('clocks'\)\)"),
    ("text width", r"params\.json: not a sizing with a stage \(ValueError"),
    ("bad kind", r"params\.json: stage device p1bn is not a sized lv MOS"),
    ("twice", r"params\.json: the stage's bank is empty or names a device twice"),
    ("missing switch", r"params\.json: the stage's bank does not fit a 16-segment stage \(sel3n differ\)"),
    ("miswired", r"params\.json: stage device busn is wired sg13_lv_nmos b0 p2d in VSS, not "
                 r"sg13_lv_nmos b0 p1d in VSS"),
])
def test_garbled_params_are_refused_and_nothing_is_written(root, tmp_path, spec, how, says):
    params = tmp_path / "params.json"
    if how == "not json":
        params.write_text((root / PARAMS).read_text()[:500])
    elif how != "missing file":
        params.write_text(garbled(record(root), how))
    out = tmp_path / "design"
    with pytest.raises(SchematicError, match=says) as error:
        schematic.write_stage(spec, params, out, COMMAND)
    print(f"{how}: {error.value}")
    assert not out.exists()


@pytest.mark.parametrize("bits, sized, says", [
    (3, 4, r"the stage's bank does not fit a 8-segment stage \(idle10n, idle11n, .* and \d+ more differ\)"),
    (6, 2, r"the stage's bank does not fit a 64-segment stage \(idle10n, "),
    (2, 6, r"the stage's bank does not fit a 4-segment stage \(idle10n, "),
])
def test_another_bit_count_is_refused_and_nothing_is_written(root, tmp_path, spec_with, bits, sized, says):
    if sized == 4:
        params = root / PARAMS
    else:
        params, *_ = design_for(root, tmp_path / "sizing", 2 ** sized)
    out = tmp_path / "design"
    with pytest.raises(SchematicError, match=says) as error:
        schematic.write_stage(spec_with(bits), params, out, COMMAND)
    print(f"{bits} bits on a sizing of {sized}: {error.value}")
    assert not out.exists()


def test_command_line_refuses_garbled_params_and_writes_nothing(root, tmp_path, capsys):
    params = tmp_path / "params.json"
    params.write_text("{\"stage\": ")
    out = tmp_path / "design"
    assert cli.main(["schematic", str(root / "specs/pga1db.toml"), "--out", str(out), "--stage", str(params)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith(f"incgm schematic: {params}: not a sizing with a stage")
    assert not out.exists()


def test_command_line_refuses_bias_and_stage_together(root, tmp_path, capsys):
    out = tmp_path / "design"
    argv = ["schematic", str(root / "specs/pga1db.toml"), "--out", str(out), "--bias", str(root / PARAMS),
            "--stage", str(root / PARAMS)]
    assert cli.main(argv) == 2
    print(capsys.readouterr().err)
    assert not out.exists()


def test_command_line_writes_the_three_cells(root, tmp_path, capsys):
    argv = ["schematic", str(root / "specs/pga1db.toml"), "--out", str(tmp_path), "--stage", str(root / PARAMS)]
    assert cli.main(argv) == 0
    print(capsys.readouterr().out)
    texts = schematic.render_stage(spec_module.load(root / "specs/pga1db.toml"), root / PARAMS,
                                   " ".join(["incgm", *argv]))
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*") if path.is_file()) == \
        sorted(texts) == sorted(f"xschem/{cell}.{view}" for cell in CELLS for view in ("sch", "sym"))
    for output, text in texts.items():
        assert (tmp_path / output).read_text() == text
