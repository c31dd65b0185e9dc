# OTA layout from its netlist and sizes

import json
from collections import Counter

import klayout.db as db
import pytest

from incgm.layout import ota

NETLIST = "netlist/ota_fc.spice"
PARAMS = "design/pga1db/params.json"


@pytest.fixture(scope="module")
def parts(root):
    return ota.read_netlist(root / NETLIST)


@pytest.fixture(scope="module")
def params(root):
    return json.loads((root / PARAMS).read_text())["ota"]


def test_netlist_is_flattened_with_the_boosters(parts):
    ports, transistors, capacitors = parts
    assert ports[:4] == ["inp", "inn", "outp", "outn"] and ports[-2:] == ["VDD", "VSS"]
    names = {device.name for device in transistors}
    assert {"XM1A", "XM1B", "XBNA.XB1O", "XBPB.XB3D"} <= names
    assert len(transistors) == 11 + 4 * 9 + 4 + 16
    booster = next(device for device in transistors if device.name == "XBNA.XB1O")
    assert (booster.drain, booster.gate, booster.source, booster.bulk) == ("XBNA.fo", "xa", "XBNA.t", "XBNA.t")
    assert {(capacitor.top, capacitor.bottom) for capacitor in capacitors} >= {("outp", "cmfb"), ("outn", "cmfb")}


def test_every_finger_is_drawn_once(kit, parts):
    # Sum each device's fingers over the rows by the nets round each finger
    _, transistors, _ = parts
    drawn = Counter()
    for unit in ota.units(kit, transistors):
        row = unit.row
        for index, gate in enumerate(row.gates):
            terminals = frozenset((row.columns[index], row.columns[index + 1]))
            drawn[gate, terminals] += 1
    for device in transistors:
        key = (device.gate, frozenset((device.drain, device.source)))
        assert drawn.pop(key) == device.ng, device.name
    # What is left are the input pair's shorted dummies
    assert set(drawn) == {("tail", frozenset({"tail"}))} and drawn["tail", frozenset({"tail"})] == 4


def test_units_fit_their_bands(kit, parts):
    _, transistors, _ = parts
    found = ota.units(kit, transistors)
    assert all(unit.width <= ota.BAND_UM for unit in found)
    for region in ota.regions(found):
        for band in region.bands:
            assert ota.band_width(band) <= ota.BAND_UM
            assert len({unit.row.finger_um for unit in band}) == 1


def test_input_pair_rows_are_cross_coupled(kit, parts):
    _, transistors, _ = parts
    rows = {unit.name: unit.row for unit in ota.units(kit, transistors) if unit.name.startswith("m1_")}
    first, second = rows["m1_row1"], rows["m1_row2"]
    swap = {"inp": "inn", "inn": "inp"}
    assert [swap.get(gate, gate) for gate in first.gates] == list(second.gates)
    assert first.gates[0] == first.gates[-1] == "tail"
    assert Counter(first.gates)["inp"] == Counter(first.gates)["inn"]


@pytest.mark.parametrize("counts, pattern", [((4, 4), "AABBBBAA"), ((3, 2), "AAABB"), ((2, 3), "AABBB"),
                                             ((6, 6), "AABBBBAAAABB")])
def test_pair_row_pattern(parts, counts, pattern):
    # Two-finger units in ABBA order; an odd finger of A at the left end, of B at the right end
    _, transistors, _ = parts
    by_name = {device.name: device for device in transistors}
    first, second = by_name["XMIN1"], by_name["XMIN2"]
    row = ota.pair_row(first, second, counts)
    assert "".join("A" if gate == first.gate else "B" for gate in row.gates) == pattern
    shared = ota.common_net(first, second)
    owns = [column for column in row.columns if column != shared]
    assert len(owns) == sum(count // 2 + count % 2 for count in counts)


def test_sizes_that_differ_from_the_sizing_fail(parts, params):
    ports, transistors, capacitors = parts
    changed = json.loads(json.dumps(params))
    changed["devices"]["m4"]["ng"] += 1
    with pytest.raises(ota.OtaLayoutError, match="XM4A: the netlist has"):
        ota.check_sizes(transistors, capacitors, changed)


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(ota.OtaLayoutError, match="cannot read the netlist"):
        ota.read_netlist(tmp_path / "none.spice")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(ota.OtaLayoutError, match="no .subckt ota_fc"):
        ota.read_netlist(path)
    path.write_text(".subckt ota_fc a b\nXR1 a b rppd w=1u l=1u\n.ends\n")
    with pytest.raises(ota.OtaLayoutError, match="does not draw"):
        ota.read_netlist(path)


def test_drawn_cell_labels_every_port_on_metal(root, tmp_path, parts):
    ports = parts[0]
    path, width, height = ota.write(root / PARAMS, root / NETLIST, tmp_path)
    print(f"ota_fc {width:.2f} x {height:.2f} um")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(ota.CELL)
    from incgm.kit import Kit
    index = layout.find_layer(*Kit().layer("Metal3.pin"))
    labels = {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == set(ports)
    box = cell.dbbox()
    assert (box.width(), box.height()) == pytest.approx((width, height))


def test_regions_keep_the_large_arrays_at_the_far_ends(kit, parts):
    _, transistors, _ = parts
    found = ota.regions(ota.units(kit, transistors))
    assert [region.well for region in found] == ["VSS", "tail", "XBNA.t", "XBNB.t", "VDD"]
    nmos, vdd = found[0], found[-1]

    def is_far(band):
        return all(unit.name.startswith(ota.FAR) for unit in band)
    flags = [is_far(band) for band in nmos.bands]
    assert flags == sorted(flags, reverse=True) and flags[0] and not flags[-1]
    flags = [is_far(band) for band in vdd.bands]
    assert flags == sorted(flags) and flags[-1] and not flags[0]


def test_strap_orders_space_the_fast_nets():
    order = ota.spaced({"VDD": None, "xa": None, "vbn": None})
    assert order[0] == "VDD" and order[2] == "xa" and order[-1] == "vbn"
    assert order[1].startswith(ota.GAP_NET) and order[3].startswith(ota.GAP_NET) and len(set(order)) == 5
