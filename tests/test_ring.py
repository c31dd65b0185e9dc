# Guard rings against the kit's rules

import klayout.db as db
import pytest

from incgm.layout.mim import Canvas
from incgm.layout.mos import Row, draw_row
from incgm.layout.ring import draw_ring

ROWS = {"ptap": Row("nmos", 5.0, 0.13, ("s", "d", "s", "d", "s"), ("g",) * 4),
        "ntap": Row("pmos", 5.0, 0.5, ("s", "d", "s", "d"), ("g",) * 3)}


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer])).merged()


def encloses(outer, inner, by):
    return min(inner.left - outer.left, inner.bottom - outer.bottom,
               outer.right - inner.right, outer.top - inner.top) >= by - 1e-9


def ringed(kit, kind):
    canvas = Canvas(kit, kind)
    row = draw_row(canvas, ROWS[kind], 0.0, 0.0)
    return canvas, row, draw_ring(canvas, kind, row.box, "VSS" if kind == "ptap" else "VDD")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_round_its_rows(kit, kind):
    canvas, row, ring = ringed(kit, kind)
    dbu = canvas.layout.dbu
    activ = region(canvas, "Activ") - region(canvas, "Activ").interacting(db.Region(row.active.to_itype(dbu)))
    polygons = list(activ.each())
    print(f"{kind}: outer {ring.outer}, inner {ring.inner}, rows {row.box}")
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox().to_dtype(dbu)
    assert hole == ring.inner
    assert encloses(hole, row.box, kit.rule("Act_b"))

    # Contacts on all four sides
    contacts = region(canvas, "Cont")
    assert len(ring.metal) == 4
    for side in ring.metal:
        assert not (contacts & db.Region(side.to_itype(dbu))).is_empty()


def test_ptap_implant_and_ntap_well(kit):
    canvas, _, ptap = ringed(kit, "ptap")
    dbu = canvas.layout.dbu
    ring_activ = db.Region()
    for side in ptap.metal:
        ring_activ.insert(side.to_itype(dbu))
    assert ptap.well is None
    assert (ring_activ.merged().sized(round(kit.rule("pSD_c1") / dbu)) - region(canvas, "pSD")).is_empty()

    canvas, row, ntap = ringed(kit, "ntap")
    well = list(region(canvas, "NWell").each())
    outer_activ = region(canvas, "Activ").bbox().to_dtype(dbu)
    print(f"ntap: NWell {ntap.well}, Activ {outer_activ}")
    assert len(well) == 1 and well[0].holes() == 0 and well[0].is_box()
    assert encloses(ntap.well, outer_activ, kit.rule("NW_e"))
    assert encloses(ntap.well, row.box, 0.0)
    assert encloses(row.box, region(canvas, "pSD").bbox().to_dtype(dbu), 0.0)


def test_ring_refuses_to_overlap_what_it_encloses(kit):
    canvas = Canvas(kit, "overlap")
    row = draw_row(canvas, ROWS["ptap"], 0.0, 0.0)
    with pytest.raises(ValueError, match="would overlap"):
        draw_ring(canvas, "ptap", row.active, "VSS")
