# rppd resistors against the kit's rules and model

import klayout.db as db
import pytest

from incgm import spice
from incgm.layout.mim import Canvas
from incgm.layout.rppd import (Rppd, Rules, body_length, bodies_for, device_lines, draw_rppd, model,
                               resistance, rppd_box)

SINGLE = Rppd(0.5, 10.0)
WIDE = Rppd(2.0, 5.0)
MEANDER = Rppd(0.5, 8.0, bodies=4)
SPACED = Rppd(1.0, 6.0, bodies=3, space_um=0.5)
CASES = [SINGLE, WIDE, MEANDER, SPACED]
IDS = ["single", "wide", "meander", "spaced"]


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.index[layer])).merged()


def boxes(canvas, layer):
    return [shape.dbox for shape in canvas.cell.shapes(canvas.index[layer]).each()]


def drawn(kit, resistor):
    canvas = Canvas(kit, "rppd")
    return canvas, draw_rppd(canvas, resistor, 1.0, 2.0)


def um(canvas, polygon):
    return polygon.bbox().to_dtype(canvas.layout.dbu)


def encloses(outer, inner, by):
    return min(inner.left - outer.left, inner.bottom - outer.bottom,
               outer.right - inner.right, outer.top - inner.top) >= by - 1e-9


@pytest.mark.parametrize("resistor", CASES, ids=IDS)
def test_bodies_are_w_by_l_as_lvs_measures(kit, resistor):
    canvas, geometry = drawn(kit, resistor)
    print(f"{resistor}: box {geometry.box}, plus {geometry.plus}, minus {geometry.minus}")

    # Derive the device as the kit's LVS deck does
    core = region(canvas, "PolyRes") & region(canvas, "EXTBlock") & region(canvas, "pSD") & region(canvas, "SalBlock")
    ports = (region(canvas, "GatPoly").interacting(core) - core)
    bodies = sorted((um(canvas, polygon) for polygon in core.each()), key=lambda box: box.left)
    assert len(bodies) == resistor.bodies
    assert bodies == geometry.bodies
    for body in bodies:
        assert body.width() == pytest.approx(resistor.width_um)
        assert body.height() == pytest.approx(resistor.length_um)

    # Two heads per body, each meeting it along its whole width
    assert ports.count() == 2 * resistor.bodies
    shared = core.edges() & ports.edges()
    assert shared.count() == 2 * resistor.bodies
    assert all(edge.length() * canvas.layout.dbu == pytest.approx(resistor.width_um) for edge in shared.each())

    # The box holds everything, and the size is known before drawing
    assert geometry.box == canvas.cell.dbbox()
    assert rppd_box(kit, resistor).width() == pytest.approx(geometry.box.width())
    assert rppd_box(kit, resistor).height() == pytest.approx(geometry.box.height())


@pytest.mark.parametrize("resistor", CASES, ids=IDS)
def test_implant_and_blocks(kit, resistor):
    canvas, geometry = drawn(kit, resistor)
    poly = (region(canvas, "PolyRes") + region(canvas, "GatPoly")).merged()
    poly_box = um(canvas, poly)
    implant, block, salicide = boxes(canvas, "pSD"), boxes(canvas, "EXTBlock"), boxes(canvas, "SalBlock")
    print(f"poly {poly_box}, pSD {implant}, EXTBlock {block}, SalBlock {salicide}")

    # pSD and EXTBlock round all the poly, one box each
    assert len(implant) == 1 and len(block) == 1
    assert encloses(implant[0], poly_box, kit.rule("Rppd_b"))
    assert encloses(implant[0], poly_box, kit.rule("pSD_n"))
    assert encloses(block[0], poly_box, kit.rule("Rppd_d"))

    # SalBlock: Sal_c past the bodies' sides, ends flush with their ends
    assert len(salicide) == 1
    first, last = geometry.bodies[0], geometry.bodies[-1]
    assert first.left - salicide[0].left == pytest.approx(kit.rule("Sal_c"))
    assert salicide[0].right - last.right == pytest.approx(kit.rule("Sal_c"))
    assert salicide[0].bottom == pytest.approx(first.bottom) and salicide[0].top == pytest.approx(first.top)
    assert salicide[0].height() >= kit.rule("Rppd_e") - 1e-9 and salicide[0].width() >= kit.rule("Sal_a") - 1e-9


@pytest.mark.parametrize("resistor", CASES, ids=IDS)
def test_contacts_and_pads(kit, resistor):
    canvas, geometry = drawn(kit, resistor)
    dbu = canvas.layout.dbu
    contacts = boxes(canvas, "Cont")
    salicide = boxes(canvas, "SalBlock")[0]
    heads = [um(canvas, polygon) for polygon in region(canvas, "GatPoly").each()]
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    print(f"{len(contacts)} contacts in {len(heads)} heads")

    # Square contacts, spaced, inside a head by Cnt_d, exactly Rppd_c from the SalBlock
    assert contacts and len(heads) == 2 * resistor.bodies
    for contact in contacts:
        assert contact.width() == pytest.approx(size) and contact.height() == pytest.approx(size)
        assert sum(encloses(head, contact, kit.rule("Cnt_d")) for head in heads) == 1
        gap = min(abs(contact.top - salicide.bottom), abs(contact.bottom - salicide.top))
        assert gap == pytest.approx(kit.rule("Rppd_c"))
        assert gap >= kit.rule("Sal_e") - 1e-9
    contact_region = region(canvas, "Cont")
    assert contact_region.space_check(round(space / dbu)).count() == 0

    # Every contact under Metal1 with the endcap, every Metal1 shape big enough
    metal = region(canvas, "Metal1")
    assert (contact_region.sized(round(kit.rule("M1_c1") / dbu)) - metal).is_empty()
    assert all(polygon.area() * dbu * dbu >= kit.rule("M1_d") - 1e-9 for polygon in metal.each())
    assert metal.space_check(round(kit.rule("M1_b") / dbu)).count() == 0
    for pad in (geometry.plus, geometry.minus):
        assert not (contact_region & db.Region(pad.to_itype(dbu))).is_empty()


def test_meander_is_joined_in_series(kit):
    canvas, geometry = drawn(kit, MEANDER)
    dbu = canvas.layout.dbu
    metal = list(region(canvas, "Metal1").each())
    heads = region(canvas, "GatPoly")
    print(f"{len(metal)} Metal1 shapes for {MEANDER.bodies} bodies")

    # Both terminals alone; every other Metal1 shape joins exactly two heads
    assert len(metal) == MEANDER.bodies + 1
    for polygon in metal:
        touched = heads.interacting(db.Region(polygon)).count()
        ends = polygon.bbox() in (geometry.plus.to_itype(dbu), geometry.minus.to_itype(dbu))
        assert touched == (1 if ends else 2)

    # Even body count: both terminals at the bottom, at the outer bodies
    assert geometry.plus.top < geometry.bodies[0].bottom and geometry.minus.top < geometry.bodies[-1].bottom
    assert geometry.plus.right < geometry.bodies[1].left and geometry.minus.left > geometry.bodies[-2].right

    # Bodies at the least space the rules allow
    rules = Rules(kit)
    gaps = [second.left - first.right for first, second in zip(geometry.bodies, geometry.bodies[1:])]
    assert gaps == pytest.approx([rules.least_space] * (MEANDER.bodies - 1))
    assert rules.least_space >= kit.rule("Gat_b") - 1e-9


def test_resistance_against_hand_calculation(kit):
    # 260 Ohm/sq over w + 0.006 um (subckt) + 0.006 um (xw), and 35 Ohm um per head
    found = model(kit)
    print(f"model: {found}, sheet {kit.rppd_sheet}")
    assert found.width_offset_um == pytest.approx(0.012)
    assert found.head_ohm_um == pytest.approx(35.0)
    assert kit.rppd_sheet["typ"] == pytest.approx(260.0)
    assert resistance(kit, 1.0, 20.0) == pytest.approx(260 * 20 / 1.012 + 2 * 35 / 1.0)
    assert resistance(kit, 0.5, 8.0, bodies=4) == pytest.approx(4 * (260 * 8 / 0.512 + 2 * 35 / 0.5))
    assert resistance(kit, 0.5, 10.0, corner="wcs") == pytest.approx(286 * 10 / 0.512 + 140)

    # Length for a wanted value, on the grid and within half a grid step of it
    length = body_length(kit, 20e3, 0.5)
    exact = (20e3 - 140) * 0.512 / 260
    print(f"20 kOhm at w = 0.5 um: l = {length} um (exact {exact:.4f} um)")
    assert abs(length - exact) <= kit.grid / 2 + 1e-9
    assert length == pytest.approx(round(length / kit.grid) * kit.grid)

    # Split in series: fewest bodies no longer than 20 um
    count, each = bodies_for(kit, 100e3, 0.5, 20.0)
    print(f"100 kOhm at w = 0.5 um in bodies of at most 20 um: {count} x {each} um")
    assert count == 10 and each <= 20.0
    assert resistance(kit, 0.5, each, count) == pytest.approx(100e3, rel=1e-3)


def test_resistance_against_ngspice(kit, tmp_path):
    # A small drive keeps the model's field dependence out of the reading
    sizes = [(0.5, 10.0), (2.0, 5.0)]
    lines = ["* rppd resistance", f".lib {kit.models}/cornerRES.lib res_typ"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"V{index} n{index} 0 0.01", f"XR{index} n{index} 0 0 rppd w={width}u l={length}u"]
    lines += [".control", "op"]
    lines += [f"let r{index} = 0.01 / abs(i(v{index}))" for index in range(len(sizes))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(sizes))), ".endc", ".end", ""]
    result = spice.run("\n".join(lines), tmp_path / "run")
    for index, (width, length) in enumerate(sizes):
        simulated, predicted = result.measures[f"r{index}"], resistance(kit, width, length)
        print(f"w {width} um, l {length} um: ngspice {simulated:.2f} Ohm, helper {predicted:.2f} Ohm")
        assert simulated == pytest.approx(predicted, rel=1e-4)


def test_below_least_width_is_refused(kit):
    with pytest.raises(ValueError, match=r"rppd w = 0.495 um is below the kit's least rppd w of 0.5 um"):
        drawn(kit, Rppd(0.495, 10.0))
    with pytest.raises(ValueError, match=r"rppd l = 0.45 um is below the kit's least rppd l of 0.5 um"):
        drawn(kit, Rppd(0.5, 0.45))
    with pytest.raises(ValueError, match="body space 0.15 um is below the least"):
        drawn(kit, Rppd(0.5, 5.0, bodies=2, space_um=0.15))
    with pytest.raises(ValueError, match="below the least of 0.5 um"):
        body_length(kit, 200.0, 0.5)


def test_off_grid_values_are_refused(kit):
    # Sizes are refused, not snapped, so the drawn device is exactly the one in the netlist
    with pytest.raises(ValueError, match=r"rppd l = 10.002 um is not on the kit's 0.005 um grid"):
        drawn(kit, Rppd(0.5, 10.002))
    with pytest.raises(ValueError, match="not on the kit's 0.005 um grid"):
        drawn(kit, Rppd(0.503, 10.0))
    with pytest.raises(ValueError, match=r"origin \(1.001, 0.0\) is not on the kit's"):
        draw_rppd(Canvas(kit, "rppd"), SINGLE, 1.001, 0.0)


def test_device_lines_match_the_drawing(kit):
    assert device_lines("XR1", "a", "b", "VSS", SINGLE) == ["XR1 a b VSS rppd w=0.5u l=10u"]
    lines = device_lines("XR2", "a", "b", "VSS", Rppd(1.0, 6.0, bodies=3))
    print("\n".join(lines))
    assert lines == ["XR2_1 a R2_1 VSS rppd w=1u l=6u",
                     "XR2_2 R2_1 R2_2 VSS rppd w=1u l=6u",
                     "XR2_3 R2_2 b VSS rppd w=1u l=6u"]
    assert device_lines("RR3", "a", "b", "VSS", SINGLE) == ["RR3 a b VSS rppd w=0.5u l=10u"]
    with pytest.raises(ValueError, match="must begin with X or R"):
        device_lines("M3", "a", "b", "VSS", SINGLE)
