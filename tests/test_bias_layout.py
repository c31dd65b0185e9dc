# Bias layout from its netlist and sizes

import json
from collections import Counter

import klayout.db as db
import pytest

from incgm import bias as sizing
from incgm.layout import bias

NETLIST = "netlist/bias_cgm.spice"
PARAMS = "design/pga1db/params.json"


@pytest.fixture(scope="module")
def parts(root):
    return bias.read_netlist(root / NETLIST)


@pytest.fixture(scope="module")
def params(root):
    return bias.read_params(root / PARAMS)


@pytest.fixture(scope="module")
def found(kit, parts):
    _, transistors, resistors = parts
    return bias.regions(kit, transistors, resistors)


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    path, width, height = bias.write(root / PARAMS, root / NETLIST, folder)
    print(f"bias_cgm {width:.2f} x {height:.2f} um")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(bias.CELL), width, height


def region(kit, layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer(f"{name}.drawing")))).merged()


def test_netlist_gives_the_topology(parts):
    ports, transistors, resistors = parts
    print(f"{len(transistors)} transistors, {len(resistors)} resistors of "
          f"{sum(len(resistor.bodies) for resistor in resistors)} bodies")
    assert tuple(ports) == sizing.PORTS
    assert {device.key: (device.model, device.drain, device.gate, device.source, device.bulk)
            for device in transistors} == sizing.TOPOLOGY
    assert {resistor.key: (resistor.plus, resistor.minus) for resistor in resistors} == sizing.RESISTOR_NETS
    assert all(resistor.bulk == "VSS" for resistor in resistors)


def test_sizes_agree_with_the_sizing(parts, params):
    _, transistors, resistors = parts
    bias.check_sizes(transistors, resistors, params)
    for resistor in resistors:
        sized = params["resistors"][resistor.key]
        assert len(resistor.bodies) == sized["bodies"] and resistor.length_um == pytest.approx(sized["length_um"])


def test_every_finger_is_drawn_once_with_its_size(found, parts):
    # Sum each device's fingers over the strips by the nets, W and L round each finger
    _, transistors, _ = parts
    counted = Counter()
    for area in found:
        for band in area.bands:
            for strip in band:
                row = strip.row
                for index, gate in enumerate(row.gates):
                    terminals = frozenset((row.columns[index], row.columns[index + 1]))
                    counted[area.kind, gate, terminals, row.finger_um, row.length_um] += 1
    for device in transistors:
        key = (device.kind, device.gate, frozenset((device.drain, device.source)), device.finger_um, device.l_um)
        assert counted.pop(key) == device.ng, device.name
        print(f"{device.name}: {device.ng} fingers of {device.finger_um} x {device.l_um} um")

    # What is left are shorted dummies
    assert counted and all(terminals == {gate} for _, gate, terminals, _, _ in counted)


def test_every_resistor_body_is_drawn_once_with_its_size(kit, drawn, parts):
    layout, cell, _, _ = drawn
    _, _, resistors = parts
    bodies = (region(kit, layout, cell, "PolyRes") & region(kit, layout, cell, "SalBlock")
              & region(kit, layout, cell, "EXTBlock") & region(kit, layout, cell, "pSD"))
    sizes = Counter()
    for polygon in bodies.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        assert polygon.is_box()
        sizes[round(box.width(), 3), round(box.height(), 3)] += 1
    wanted = Counter()
    for resistor in resistors:
        wanted[round(resistor.width_um, 3), round(resistor.length_um, 3)] += len(resistor.bodies)
    print(f"{sum(sizes.values())} rppd bodies: {dict(sizes)}")
    assert sizes == wanted


def test_core_pairs_are_matched(found):
    by_name = {area.name: area for area in found}

    # p1 in the middle of every row of the PMOS core, between two equal halves of p2
    for band in by_name["pmos_core"].bands:
        assert [strip.name.split("_")[0] for strip in band] == ["p2", "p1", "p2"]
        assert band[0].row.fingers == band[2].row.fingers

    # n1 and n2 interleaved, every other row swapped, with shorted end dummies
    rows = [band[0].row for band in by_name["nmos_core"].bands]
    firsts = [next(net for net in row.columns[1:-1] if net != "VSS") for row in rows]
    assert len(set(firsts[0::2])) == 1 and len(set(firsts[1::2])) == 1 and firsts[0] != firsts[1]
    for row in rows:
        assert row.gates[0] == row.columns[0] == row.columns[1]
        assert row.gates[-1] == row.columns[-1] == row.columns[-2]


def test_legs_lie_beside_their_references(found, parts):
    _, transistors, _ = parts
    by_key = {device.key: device for device in transistors}
    nmos, pmos = found[0], found[-1]
    for area, reference, nearest in ((nmos, by_key["n1"], nmos.bands[-1]), (pmos, by_key["p3"], pmos.bands[0])):
        legs = [strip for band in area.bands for strip in band if strip.name.startswith("legs_")]
        print(f"{reference.name}: its legs on {len(legs)} strips")
        assert legs and all(strip.row.finger_um == reference.finger_um for strip in legs)
        assert nearest[0].name.startswith("legs_")
    assert "pd" in pmos.bands[0][0].row.gates and "pd" in pmos.bands[0][0].row.columns


def test_bands_fit_and_keep_their_straps_level(kit, found):
    spacing = bias.Spacing(kit)
    for area in found:
        for band in area.bands:
            assert bias.band_width(spacing, band) <= bias.BAND_UM
            heights = {}
            for row, above, below in bias.floored(kit, band):
                geometry = bias.mos.shapes(kit, row, above, below)[1]
                for side, straps in (("above", geometry.tracks), ("below", geometry.gate_tracks)):
                    for net, strap in straps.items():
                        if (side == "above") == (net in row.columns):
                            heights.setdefault((side, net), set()).add((strap.bottom, strap.top))
            assert all(len(found_heights) == 1 for found_heights in heights.values()), band


def test_ports_are_pins_at_the_top_edge(kit, drawn):
    layout, cell, width, height = drawn
    index = layout.find_layer(*kit.layer("Metal3.pin"))
    labels = {shape.text.string: shape.text.position() for shape in cell.shapes(index).each() if shape.is_text()}
    pins = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
    box = cell.dbbox()
    print(f"ports {', '.join(labels)}")
    assert set(labels) == set(sizing.PORTS)
    assert len(pins) == len(labels) and all(pin.top == pytest.approx(box.top) for pin in pins)
    assert (box.width(), box.height()) == pytest.approx((width, height))


def test_missing_or_garbled_netlist_fails(root, tmp_path):
    with pytest.raises(bias.BiasLayoutError, match="cannot read the netlist"):
        bias.read_netlist(tmp_path / "none.spice")
    text = (root / NETLIST).read_text()
    cases = [
        (".subckt other a b\nR1 a b 1k\n.ends\n", "no .subckt bias_cgm"),
        (text.replace("w=", "w=wide", 1), "is not a number"),
        (text.replace(" ng=", " ", 1), "not a transistor with w, l and ng"),
        (text.replace("rppd", "rhigh", 1), "which the bias layout does not draw"),
        (text.replace("XRG_3 rg_2", "XRG_3 rg_9", 1), "do not form one series string"),
        (text.replace(".ends", ".param x=1\n.ends", 1), "does not read .param"),
    ]
    for index, (garbled, says) in enumerate(cases):
        path = tmp_path / f"garbled{index}.spice"
        path.write_text(garbled)
        print(f"garbled netlist {index}: expect {says!r}")
        with pytest.raises(bias.BiasLayoutError, match=says):
            bias.read_netlist(path)


def test_missing_or_garbled_params_fail(root, tmp_path):
    with pytest.raises(bias.BiasLayoutError, match="cannot read the design"):
        bias.read_params(tmp_path / "none.json")
    path = tmp_path / "params.json"
    path.write_text("{ not json")
    with pytest.raises(bias.BiasLayoutError, match="not JSON"):
        bias.read_params(path)
    path.write_text(json.dumps({"ota": {"devices": {}}}))
    with pytest.raises(bias.BiasLayoutError, match="not a sized bias"):
        bias.read_params(path)
    data = json.loads((root / PARAMS).read_text())
    del data["ota"]["bias"]["resistors"]["rg"]["bodies"]
    path.write_text(json.dumps(data))
    with pytest.raises(bias.BiasLayoutError, match="rg has no bodies"):
        bias.read_params(path)


def test_sizes_that_differ_from_the_sizing_fail(parts, params):
    _, transistors, resistors = parts
    for group, name, key, says in (("parts", "lr", "ng", "XLR: the netlist has"),
                                   ("parts", "p2", "l_um", "XP2: the netlist has"),
                                   ("resistors", "rg", "bodies", "XRG: the netlist has 9 bodies"),
                                   ("resistors", "qn", "length_um", "XQN: the netlist has")):
        changed = json.loads(json.dumps(params))
        changed[group][name][key] += 1
        print(f"{name} {key} changed: expect {says!r}")
        with pytest.raises(bias.BiasLayoutError, match=says):
            bias.check_sizes(transistors, resistors, changed)
    changed = json.loads(json.dumps(params))
    changed["parts"]["extra"] = dict(changed["parts"]["lr"])
    with pytest.raises(bias.BiasLayoutError, match="lacks the bias devices extra"):
        bias.check_sizes(transistors, resistors, changed)


def test_command_draws_the_cell(root, tmp_path, capsys):
    from incgm.cli import main
    assert main(["layout", "bias_cgm", "--params", str(root / PARAMS), "--netlist", str(root / NETLIST),
                 "--out", str(tmp_path)]) == 0
    said = capsys.readouterr().out
    print(said)
    assert (tmp_path / "bias_cgm.gds").is_file() and "um wide" in said
    assert main(["layout", "bias_cgm", "--params", str(tmp_path / "none.json"), "--netlist",
                 str(root / NETLIST), "--out", str(tmp_path)]) == 2
