# Array floorplan against the drawn array

import dataclasses
import json
import subprocess
import sys

import pytest

from incgm import caps, emit
from incgm.layout import caparray, floorplan

DBU = 0.001


@pytest.fixture(scope="module")
def committed(root):
    return json.loads((root / "design/pga1db/params.json").read_text())["caps"]


@pytest.fixture(scope="module")
def wide(spec, kit):
    return emit.caps_table(caps.design(dataclasses.replace(spec, width_um=1.4), kit, c0_ff=60.0))


def compare(table, kit):
    place = floorplan.plan(table, kit)
    canvas = caparray.draw(table, kit)
    box = canvas.cell.dbbox()
    print(f"W = {table['width_um']} um, C0 = {table['c0_ff']:.2f} fF: floorplan {place.width_um:.3f} x "
          f"{place.height_um:.3f} um, drawn {box.width():.3f} x {box.height():.3f} um")
    assert place.left == pytest.approx(box.left, abs=DBU)
    assert place.bottom == pytest.approx(box.bottom, abs=DBU)
    assert place.right == pytest.approx(box.right, abs=DBU)
    assert place.top == pytest.approx(box.top, abs=DBU)
    assert place.width_um == pytest.approx(box.width(), abs=DBU)
    assert place.height_um == pytest.approx(box.height(), abs=DBU)
    assert place.area_um2 == pytest.approx(box.width() * box.height(), abs=DBU * (box.width() + box.height()))
    return place


def test_committed_array_matches_its_drawing(committed, kit):
    compare(committed, kit)


def test_wider_array_matches_its_drawing(wide, kit):
    place = compare(wide, kit)

    # 17 columns at 2 (1.4 + 2.14) = 7.08 um, the last side dummy, 0.6 um of Metal5 each side
    # 17 x 7.08 + 1.4 + 2 x 0.6 = 122.96 um
    assert place.pitch == pytest.approx(7.08, abs=DBU)
    assert place.width_um == pytest.approx(122.96, abs=DBU)


def test_two_arrays_differ(committed, wide, kit):
    first, second = floorplan.plan(committed, kit), floorplan.plan(wide, kit)
    print(f"committed {first.area_um2:.1f} um2, wider {second.area_um2:.1f} um2")
    assert abs(first.width_um - second.width_um) > 0.1
    assert abs(first.height_um - second.height_um) > 1.0


@pytest.mark.parametrize("key", floorplan.KEYS)
def test_missing_key_fails(committed, kit, key):
    table = {name: value for name, value in committed.items() if name != key}
    with pytest.raises(floorplan.FloorplanError, match=f"caps table has no {key}"):
        floorplan.plan(table, kit)


def test_missing_length_fails(committed, kit):
    table = dict(committed, segments={name: dict(entry) for name, entry in committed["segments"].items()})
    del table["segments"]["c7"]["length_um"]
    with pytest.raises(floorplan.FloorplanError, match="no length for c7"):
        floorplan.plan(table, kit)


def test_drawing_without_the_tap_fails(committed, kit):
    table = {name: value for name, value in committed.items() if name != "tap_um"}
    with pytest.raises(floorplan.FloorplanError, match="caps table has no tap_um"):
        caparray.draw(table, kit)


def test_segment_one_grid_past_its_room_fails(committed, kit):
    # The side dummies leave L = side - 2 end - 2 gap for the longest segment
    room = round(committed["dummy_side_length_um"] - 2 * committed["dummy_end_length_um"]
                 - 2 * committed["ring_gap_um"], 6)
    table = dict(committed, segments={name: dict(entry) for name, entry in committed["segments"].items()})
    table["segments"]["c15"]["length_um"] = room
    floorplan.plan(table, kit)
    table["segments"]["c15"]["length_um"] = round(room + committed["grid_um"], 6)
    with pytest.raises(floorplan.FloorplanError, match="c15 is"):
        floorplan.plan(table, kit)


def test_floorplan_loads_no_drawing_code(root):
    # Import in a fresh interpreter, since this one has klayout loaded already
    probe = "import sys, incgm.layout.floorplan; print(sorted(m for m in sys.modules if 'klayout' in m))"
    result = subprocess.run([sys.executable, "-c", probe], cwd=root, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.strip() == "[]"
