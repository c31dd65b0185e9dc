# Transistor rows against the kit's rules

import klayout.db as db
import pytest

from incgm.layout.mim import Canvas
from incgm.layout.mos import Row, draw_row, row_height, row_width

INTERDIGITATED = Row("nmos", 2.0, 0.13, ("s", "a", "s", "b", "s", "b", "s", "a", "s"),
                     ("ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga"))
PMOS = Row("pmos", 5.0, 0.5, ("s", "d", "s", "d"), ("g",) * 3)


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer])).merged()


def boxes(canvas, layer):
    """The layer's drawn boxes, in um."""
    return [shape.dbox for shape in canvas.cell.shapes(canvas.index[layer]).each()]


def drawn(kit, row):
    canvas = Canvas(kit, "row")
    return canvas, draw_row(canvas, row, 1.0, 2.0)


def straps(row, geometry):
    """(net, Metal2 strap) of both sides, the diffusion nets' first."""
    return [(net, geometry.tracks[net]) for net in dict.fromkeys(row.columns)] + list(geometry.gate_tracks.items())


@pytest.mark.parametrize("row", [INTERDIGITATED, PMOS], ids=["nmos", "pmos"])
def test_fingers_are_w_by_l(kit, row):
    canvas, geometry = drawn(kit, row)
    dbu = canvas.layout.dbu

    # Gates: Activ under poly, one per finger, L by W
    gates = list((region(canvas, "GatPoly") & region(canvas, "Activ")).each())
    print(f"{row.kind}: {len(gates)} gates, Activ {geometry.active}, box {geometry.box}")
    assert len(gates) == len(row.gates)
    for gate in gates:
        assert gate.bbox().width() * dbu == pytest.approx(row.length_um)
        assert gate.bbox().height() * dbu == pytest.approx(row.finger_um)
    assert geometry.active.height() == pytest.approx(row.finger_um)

    # Sizes before drawing, and the box round everything drawn
    assert row_width(kit, row) == pytest.approx(geometry.active.width())
    assert row_height(kit, row) == pytest.approx(geometry.box.height())
    assert geometry.box.contains(canvas.cell.dbbox().p1) and geometry.box.contains(canvas.cell.dbbox().p2)


def test_every_column_is_contacted(kit):
    canvas, _ = drawn(kit, INTERDIGITATED)
    columns = sorted((region(canvas, "Activ") - region(canvas, "GatPoly")).each(), key=lambda p: p.bbox().left)
    contacts = region(canvas, "Cont")
    assert len(columns) == len(INTERDIGITATED.columns)
    for column in columns:
        assert not (contacts & db.Region(column)).is_empty()


def test_vias_only_on_their_own_track(kit):
    row = INTERDIGITATED
    canvas, geometry = drawn(kit, row)
    dbu = canvas.layout.dbu

    # Each diffusion column and gate contact, left to right
    metal = boxes(canvas, "Metal1")
    vias = boxes(canvas, "Via1")
    columns = sorted((region(canvas, "Activ") - region(canvas, "GatPoly")).each(), key=lambda p: p.bbox().left)
    column_boxes = [polygon.bbox().to_dtype(dbu) for polygon in columns]
    gate_boxes = sorted((box for box in boxes(canvas, "Cont") if box.top < geometry.active.bottom),
                        key=lambda box: box.left)

    def owner(via):
        strip = next(box for box in metal if box.contains(via.p1) and box.contains(via.p2))
        for box, net in zip(column_boxes, row.columns):
            if strip.overlaps(box):
                return net
        for box, net in zip(gate_boxes, row.gates):
            if strip.overlaps(box):
                return net

    # Via1 per strap: one for each strip of its net, and each on a strip of its net
    counted = 0
    for side, (net, strap) in enumerate(straps(row, geometry)):
        on = [via for via in vias if strap.contains(via.p1) and strap.contains(via.p2)]
        expected = row.columns.count(net) if side < len(set(row.columns)) else row.gates.count(net)
        print(f"{net}: {len(on)} Via1 on {strap}, {expected} strips")
        assert len(on) == expected
        assert all(owner(via) == net for via in on)
        counted += len(on)
    assert counted == len(vias)


def test_tracks_are_spaced(kit):
    _, geometry = drawn(kit, INTERDIGITATED)
    found = sorted((box for _, box in straps(INTERDIGITATED, geometry)), key=lambda box: box.bottom)
    assert len(found) == len(set(INTERDIGITATED.columns)) + len(set(INTERDIGITATED.gates))
    for lower, upper in zip(found, found[1:]):
        assert upper.bottom - lower.top >= kit.rule("Mn_b") - 1e-9
    assert all(box.height() >= kit.rule("Mn_a") - 1e-9 for box in found)

    # A diode: its net has a strap on each side
    diode = Row("nmos", 1.0, 0.13, ("s", "d", "s"), ("d", "d"))
    _, geometry = drawn(kit, diode)
    assert geometry.tracks["d"].bottom > geometry.active.top > geometry.active.bottom > geometry.gate_tracks["d"].top


def test_pmos_well_and_implant(kit):
    canvas, geometry = drawn(kit, PMOS)
    active, well = geometry.active, geometry.well
    enclosure, implant = kit.rule("NW_c"), kit.rule("pSD_c")
    print(f"Activ {active}, NWell {well}")

    # NWell round the Activ by NW_c, pSD over it by pSD_c
    assert active.left - well.left >= enclosure - 1e-9 and well.right - active.right >= enclosure - 1e-9
    assert active.bottom - well.bottom >= enclosure - 1e-9 and well.top - active.top >= enclosure - 1e-9
    assert (region(canvas, "Activ") - region(canvas, "pSD").sized(round(-implant / canvas.layout.dbu))).is_empty()

    # No well or implant in an nmos row
    nmos_canvas, nmos = drawn(kit, INTERDIGITATED)
    assert nmos.well is None and region(nmos_canvas, "pSD").is_empty() and region(nmos_canvas, "NWell").is_empty()


def test_row_refuses_mismatched_columns(kit):
    with pytest.raises(ValueError, match="3 gates needs 4 diffusion columns, not 3"):
        drawn(kit, Row("nmos", 1.0, 0.13, ("s", "d", "s"), ("g",) * 3))


def test_rows_share_strap_heights(kit):
    canvas = Canvas(kit, "band")
    above, below = ("s", "x", "y"), ("g1", "g2")
    first = draw_row(canvas, Row("nmos", 1.0, 0.2, ("s", "x", "s"), ("g1", "g1")), 0.0, 0.0, above, below)
    second = draw_row(canvas, Row("nmos", 1.0, 0.2, ("s", "y", "s"), ("g2", "g2")), 5.0, 0.0, above, below)
    assert first.tracks["s"].bottom == second.tracks["s"].bottom
    assert "y" not in first.tracks and "x" not in second.tracks
    assert second.tracks["y"].bottom - first.tracks["x"].top >= kit.rule("Mn_b") - 1e-9
    assert first.gate_tracks["g1"].bottom - second.gate_tracks["g2"].top >= kit.rule("Mn_b") - 1e-9
    with pytest.raises(ValueError, match="lacks the row's nets"):
        draw_row(canvas, Row("nmos", 1.0, 0.2, ("s", "z", "s"), ("g1", "g1")), 10.0, 0.0, above, below)
