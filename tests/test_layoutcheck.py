# Dummy-ring check

import json

import klayout.db as db
import pytest

from incgm import layoutcheck
from incgm.layout.mim import Canvas, mim

WIDTH, LENGTH, STRAP, GAP, END = 1.14, 6.0, 1.9, 2.4, 1.64


def tie(canvas, box, side):
    """Short a dummy's plates on a tab past its far side."""
    left, bottom, right, top = box
    if side == "left":
        tab = (left - 2.6, bottom, left - 0.6, top)
    elif side == "right":
        tab = (right + 0.6, bottom, right + 2.6, top)
    elif side == "bottom":
        tab = (left, bottom - 2.6, right, bottom - 0.6)
    else:
        tab = (left, top + 0.6, right, top + 2.6)
    canvas.box("Metal5", tab[0] - 0.6, tab[1] - 0.6, tab[2] + 0.6, tab[3] + 0.6)
    canvas.box("TopMetal1", min(tab[0], left) - 0.38, min(tab[1], bottom), max(tab[2], right) + 0.38, max(tab[3], top))
    centre_x, centre_y = (tab[0] + tab[2]) / 2, (tab[1] + tab[3]) / 2
    canvas.box("TopVia1", centre_x - 0.21, centre_y - 0.21, centre_x + 0.21, centre_y + 0.21)
    text = db.DText("VSS", db.DTrans(db.DVector(centre_x, centre_y)))
    canvas.cell.shapes(canvas.index["TopMetal1.pin"]).insert(text)


def build(tmp_path, kit, gaps=None, skip=(), extra=(), shift=0.0):
    """One segment with a dummy on each side; gaps by side, extra dummies as (side, gap).

    shift moves the top dummy sideways, so it faces only part of the segment's top.
    """
    gaps = {side: GAP for side in layoutcheck.SIDES} | (gaps or {})
    canvas = Canvas(kit, "caparray")
    mim(canvas, 0.0, 0.0, WIDTH, LENGTH, STRAP)
    canvas.pin("TopMetal1", -0.38, 0.0, WIDTH + 0.38, LENGTH, "sum")
    placed = [(side, gaps[side]) for side in layoutcheck.SIDES if side not in skip] + list(extra)
    for side, gap in placed:
        if side == "left":
            box = (-gap - WIDTH, -GAP, -gap, LENGTH + GAP)
        elif side == "right":
            box = (WIDTH + gap, -GAP, WIDTH + gap + WIDTH, LENGTH + GAP)
        elif side == "bottom":
            box = (0.0, -gap - END, WIDTH, -gap)
        else:
            box = (shift, LENGTH + gap, WIDTH + shift, LENGTH + gap + END)
        mim(canvas, box[0], box[1], box[2] - box[0], box[3] - box[1], STRAP)
        tie(canvas, box, side)
    gds = tmp_path / "array.gds"
    canvas.write(gds)
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"caps": {"ring_gap_um": GAP, "grid_um": 0.005, "columns": ["c0"]}}))
    return gds, params


def run(gds, params, kit):
    report = layoutcheck.check(gds, params, kit=kit)
    for line in report.lines:
        print(line)
    return report


def test_ring_at_the_gap_passes(tmp_path, kit):
    assert run(*build(tmp_path, kit), kit).passed


@pytest.mark.parametrize("side", layoutcheck.SIDES)
def test_missing_dummy_fails(tmp_path, kit, side):
    report = run(*build(tmp_path, kit, skip=(side,)), kit)
    assert not report.passed
    assert any(f"no dummy on the {side}" in line for line in report.lines)


@pytest.mark.parametrize("offset", [-0.005, 0.005])
def test_dummy_one_grid_off_the_gap_fails(tmp_path, kit, offset):
    report = run(*build(tmp_path, kit, gaps={"right": GAP + offset}), kit)
    assert not report.passed


def test_dummy_at_mim_space_fails(tmp_path, kit):
    report = run(*build(tmp_path, kit, gaps={"top": 0.6}), kit)
    assert not report.passed
    assert any("0.600 um off its top side" in line for line in report.lines)


@pytest.mark.parametrize("order", [((("right", 4.0),), {"right": GAP}), ((("right", GAP),), {"right": 4.0})])
def test_nearer_of_two_dummies_decides(tmp_path, kit, order):
    # Two dummies on the right, at the gap and beyond it, drawn in both orders
    extra, gaps = order
    assert run(*build(tmp_path, kit, gaps=gaps, extra=extra), kit).passed


@pytest.mark.parametrize("order", [((("right", 1.0),), {"right": GAP}), ((("right", GAP),), {"right": 1.0})])
def test_nearer_dummy_inside_the_gap_fails_in_both_orders(tmp_path, kit, order):
    extra, gaps = order
    report = run(*build(tmp_path, kit, gaps=gaps, extra=extra), kit)
    assert not report.passed
    assert any("1.000 um off its right side" in line for line in report.lines)


def test_dummy_that_covers_part_of_a_side_fails(tmp_path, kit):
    report = run(*build(tmp_path, kit, shift=0.3), kit)
    assert any("do not cover the whole side" in line for line in report.lines)


def test_missing_garbled_and_wrong_inputs_fail(tmp_path, kit):
    gds, params = build(tmp_path, kit)
    assert not run(tmp_path / "absent.gds", params, kit).passed
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    report = run(garbled, params, kit)
    assert not report.passed and "cannot read" in report.lines[0]
    assert not layoutcheck.check(gds, params, cell="other", kit=kit).passed
    assert not run(gds, tmp_path / "absent.json", kit).passed
    broken = tmp_path / "broken.json"
    broken.write_text('{"caps": {"ring_gap_um": ')
    assert not run(gds, broken, kit).passed


def test_segment_count_must_match(tmp_path, kit):
    gds, params = build(tmp_path, kit)
    params.write_text(json.dumps({"caps": {"ring_gap_um": GAP, "grid_um": 0.005, "columns": ["c0", "c1"]}}))
    report = run(gds, params, kit)
    assert any("1 MIMs on sum, the array has 2" in line for line in report.lines)
