# Dummy-ring and guard-ring checks

import json
import shutil
import subprocess
import sys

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


# OTA input pair

def pair(tmp_path, kit, pattern="ABBA", shift=0.0, labels=True, cell="ota_fc"):
    """Fingers at a 1 um pitch, A on inp below and B on inn above, in an ntap ring and NWell;
    shift moves the first A finger sideways."""
    canvas = Canvas(kit, cell)
    right = len(pattern)
    canvas.box("Activ", -0.5, 0.0, right, 2.0)
    canvas.box("pSD", -0.7, -0.2, right + 0.2, 2.2)
    for net, low in (("inp", -1.0), ("inn", 2.8)):
        canvas.box("Metal1", -1.0, low, right + 1.0, low + 0.2)
        for layer in ("Via1", "Metal2", "Via2", "Metal3"):
            canvas.box(layer, right + 0.8, low, right + 1.0, low + 0.2)
        if labels:
            canvas.pin("Metal3", right + 0.8, low, right + 1.0, low + 0.2, net)
    for number, symbol in enumerate(pattern):
        x = number + (shift if number == pattern.find("A") else 0.0)
        low, high, contact = (-1.0, 2.2, -1.0) if symbol == "A" else (-0.2, 3.0, 2.8)
        canvas.box("GatPoly", x, low, x + 0.2, high)
        canvas.box("Cont", x, contact, x + 0.2, contact + 0.2)

    # Ring round the fingers and the well over it
    for box in ((-2.5, -2.5, right + 2.5, -2.0), (-2.5, 4.0, right + 2.5, 4.5),
                (-2.5, -2.0, -2.0, 4.0), (right + 2.0, -2.0, right + 2.5, 4.0)):
        canvas.box("Activ", *box)
    canvas.box("NWell", -3.0, -3.0, right + 3.0, 5.0)
    gds = tmp_path / "ota_fc.gds"
    canvas.write(gds)
    return gds


def run_ota(gds, kit):
    report = layoutcheck.check(gds, "unused.json", cell="ota_fc", kit=kit)
    for line in report.lines:
        print(line)
    return report


@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_centroid_at_the_tolerance(tmp_path, kit, offset, passes):
    # Two fingers a side: the first inp finger moved by s moves its side's centroid by s / 2
    shift = 2 * (layoutcheck.CENTROID_TOLERANCE_UM + offset)
    report = run_ota(pair(tmp_path, kit, shift=shift), kit)
    assert report.passed == passes
    assert any(f"{abs(shift) / 2:.4f} um apart" in line for line in report.lines)


@pytest.mark.parametrize("pattern, says", [("ABBAA", "3 fingers on inp, 2 on inn: the sides differ"),
                                           ("ABBAB", "2 fingers on inp, 3 on inn: the sides differ"),
                                           ("AA", "no gate on inn")])
def test_unequal_sides_fail(tmp_path, kit, pattern, says):
    report = run_ota(pair(tmp_path, kit, pattern=pattern), kit)
    assert not report.passed
    assert any(says in line for line in report.lines)


def test_missing_garbled_cell_less_and_label_less_layouts_fail(tmp_path, kit):
    assert "no such file" in run_ota(tmp_path / "absent.gds", kit).lines[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    assert "cannot read" in run_ota(garbled, kit).lines[0]
    assert "no cell ota_fc" in run_ota(pair(tmp_path, kit, cell="other"), kit).lines[0]
    report = run_ota(pair(tmp_path, kit, labels=False), kit)
    assert not report.passed and "no inp label" in report.lines[0]


def drawn(root, tmp_path, fault=None):
    """Draw the OTA from a copy of its sources, a fault's patch applied, and check the drawing."""
    copy = tmp_path / "copy"
    shutil.copytree(root / "incgm", copy / "incgm", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("design/pga1db/params.json", "netlist/ota_fc.spice"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, copy / name)
    if fault:
        subprocess.run(["patch", "-p1", "-s", "-i", str(root / f"tests/faults/{fault}.patch")], cwd=copy, check=True)
    incgm = [sys.executable, "-m", "incgm"]
    subprocess.run(incgm + ["layout", "ota_fc", "--params", "design/pga1db/params.json",
                            "--netlist", "netlist/ota_fc.spice", "--out", "build/gds"], cwd=copy, check=True)
    result = subprocess.run(incgm + ["check-layout", "--cell", "ota_fc", "--gds", "build/gds/ota_fc.gds",
                                     "--params", "design/pga1db/params.json"],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_drawn_ota_passes(root, tmp_path):
    result = drawn(root, tmp_path)
    assert result.returncode == 0 and result.stdout.endswith("check-layout ota_fc: PASS\n")


@pytest.mark.parametrize("fault, says", [("ota_ring_opened", "is open: a gap on its left side"),
                                         ("ota_pair_finger_outside", "is outside the ntap ring")])
def test_planted_fault_fails(root, tmp_path, fault, says):
    result = drawn(root, tmp_path, fault)
    assert result.returncode == 1 and result.stdout.endswith("check-layout ota_fc: FAIL\n")
    assert says in result.stdout
