# gm/ID tables: build, look-up and failures

import json
import math
import shutil
import stat

import numpy
import pytest

from incgm import cli, gmid, spice
from incgm.compare import worst

FIXTURE = "tests/fixtures/gmid"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TINY = gmid.Grid(lengths_um=(0.5,), vgs_step=0.3, vds_step=0.3, vsb=(0.0, 0.3))


@pytest.fixture(autouse=True)
def environment(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def table(root):
    return gmid.open_table(root / FIXTURE, NMOS, "tt", 27)


@pytest.fixture(scope="module")
def tiny(tmp_path_factory, kit):
    """Both device types on a coarse grid, built fresh."""
    out = tmp_path_factory.mktemp("tiny")
    summary = gmid.build(out, ["tt"], [27], TINY, command="test tiny build", kit=kit)
    print(f"tiny build: {summary.cpu_seconds:.2f} CPU-s")
    return gmid.Tables(out)


def op_deck(kit, device, l_um, gate, drain, source, bulk, width_um=gmid.WIDTH_UM):
    """One device at one bias: the operating point, then AC drives on gate, drain and source."""
    name = f"@n.xm1.n{device}"
    return "\n".join([
        f"* single point of {device}",
        f".lib {kit.models}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vg g 0 {gate}",
        f"vd d 0 {drain}",
        f"vs s 0 {source}",
        f"vb b 0 {bulk}",
        f"xm1 d g s b {device} w={width_um:g}u l={l_um:g}u ng=1",
        ".control",
        "op",
        "let id_op = abs(i(vd))",
        *[f"let {key}_op = {name}[{key}]" for key in ("gm", "gds", "gmb", "vth", "vdss")],
        "print id_op gm_op gds_op gmb_op vth_op vdss_op",
        "alter vg ac=1",
        "ac lin 1 1e6 1e6",
        "let cgg_ac = -imag(i(vg)) / (2 * pi * 1e6)",
        "print cgg_ac",
        "alter vg ac=0",
        "alter vd ac=1",
        "ac lin 1 1e6 1e6",
        "let cgd_ac = imag(i(vg)) / (2 * pi * 1e6)",
        "let cdd_ac = -imag(i(vd)) / (2 * pi * 1e6)",
        "print cgd_ac cdd_ac",
        "alter vd ac=0",
        "alter vs ac=1",
        "ac lin 1 1e6 1e6",
        "let cgs_ac = imag(i(vg)) / (2 * pi * 1e6)",
        "print cgs_ac",
        ".endc",
        ".end",
        ""])


OP_NAMES = {"id": "id_op", "gm": "gm_op", "gds": "gds_op", "gmb": "gmb_op", "vth": "vth_op",
            "vdsat": "vdss_op", "cgg": "cgg_ac", "cgd": "cgd_ac", "cdd": "cdd_ac", "cgs": "cgs_ac"}


def compare(table, measures, l_um, vgs, vds, vsb):
    width = table.meta["w_um"]
    worst = 0.0
    for quantity in gmid.QUANTITIES:
        stored = table.lookup(quantity, l_um, vgs, vds, vsb)
        if quantity in gmid.PER_WIDTH:
            stored *= width
        simulated = abs(measures[OP_NAMES[quantity]])
        error = stored / simulated - 1
        worst = max(worst, abs(error))
        print(f"  {quantity:6} table {stored:12.5g}  .op {simulated:12.5g}  {100 * error:+.3f} %")
    return worst


def test_fixture_holds_its_grid(table):
    print(table.meta)
    assert (table.device, table.corner, table.temp) == (NMOS, "tt", 27.0)
    assert table.meta["w_um"] == gmid.WIDTH_UM
    assert table.meta["command"].startswith("incgm tables ")
    assert table.meta["ngspice"].startswith("ngspice-")
    assert list(table.axes["l_um"]) == [0.13, 1.0, 4.0]
    assert table.data["id"].shape == (3, 49, 5, 2)


def test_nmos_point_against_op(tmp_path, table, kit):
    # A grid point: L = 1 um, VGS = 0.6 V, VDS = 0.6 V, VSB = 0.3 V
    deck = op_deck(kit, NMOS, 1.0, gate=0.6, drain=0.6, source=0, bulk=-0.3)
    result = spice.run(deck, tmp_path / "op")
    print("sg13_lv_nmos at L 1 um, VGS 0.6 V, VDS 0.6 V, VSB 0.3 V:")
    assert compare(table, result.measures, 1.0, 0.6, 0.6, 0.3) < 0.01


def test_pmos_point_against_op(tmp_path, tiny, kit):
    # Source at 1.2 V, so VSG = 0.6 V, VSD = 0.9 V and VBS = 0.3 V
    deck = op_deck(kit, PMOS, 0.5, gate=0.6, drain=0.3, source=1.2, bulk=1.5)
    result = spice.run(deck, tmp_path / "op")
    print("sg13_lv_pmos at L 0.5 um, VSG 0.6 V, VSD 0.9 V, VBS 0.3 V:")
    assert compare(tiny.get(PMOS, "tt", 27), result.measures, 0.5, 0.6, 0.9, 0.3) < 0.01


def test_gm_id_against_slope_of_ln_id(table):
    # Central difference of ln(id) over two VGS steps at L = 1 um, VDS = 0.6 V, VSB = 0
    vgs = table.axes["vgs"]
    step = vgs[1] - vgs[0]
    for target in (0.2, 0.4, 0.6):
        index = int(numpy.argmin(abs(vgs - target)))
        current = [table.lookup("id", 1.0, vgs[index + shift], 0.6, 0.0) for shift in (-1, 1)]
        slope = (math.log(current[1]) - math.log(current[0])) / (2 * step)
        gm_id = table.lookup("gm_id", 1.0, vgs[index], 0.6, 0.0)
        print(f"VGS {vgs[index]:.3f} V: gm/ID {gm_id:.3f}, d ln(id)/dVGS {slope:.3f}")
        assert gm_id == pytest.approx(slope, rel=0.01)


def test_lookup_on_a_grid_point_is_the_stored_value(table):
    assert table.lookup("gm", 1.0, 0.5, 0.3, 0.3) == table.data["gm"][1, 20, 1, 1]
    assert table.lookup("cgg", 4.0, 1.2, 1.2, 0.0) == table.data["cgg"][2, 48, 4, 0]


def test_lookup_between_points_lies_between_them(table):
    low, high = table.lookup("id", 1.0, 0.5, 0.6), table.lookup("id", 1.0, 0.525, 0.6)
    assert low < table.lookup("id", 1.0, 0.5125, 0.6) < high
    assert table.lookup("vth", 0.13, 0.5, 0.6) > table.lookup("vth", 0.5, 0.5, 0.6) > table.lookup("vth", 1.0, 0.5, 0.6)


@pytest.mark.parametrize("axis, value", [("l", 4.001), ("l", 0.129), ("vgs", 1.201), ("vgs", -0.001),
                                         ("vds", 1.201), ("vds", -0.001), ("vsb", 0.301), ("vsb", -0.001)])
def test_lookup_just_outside_the_table_fails(table, axis, value):
    bias = {"l": 1.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    bias[axis] = value
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.lookup("gm", **bias)


def test_lookup_at_the_table_edges_passes(table):
    assert table.lookup("gm", 4.0, 1.2, 1.2, 0.3) > 0
    assert table.lookup("id", 0.13, 0.0, 0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_unknown_quantity_fails(table):
    with pytest.raises(gmid.GmidError, match="unknown quantity"):
        table.lookup("gain", 1.0, 0.6, 0.6)


def test_inverse_at_a_grid_point(table):
    gm_id = table.data["gm"][1, 16, 1, 0] / table.data["id"][1, 16, 1, 0]
    point = table.at_gm_id(gm_id, 1.0, 0.3)
    print(point)
    assert point.vgs == pytest.approx(0.4, abs=1e-9)
    assert point.id_w == pytest.approx(table.data["id"][1, 16, 1, 0], rel=1e-9)
    assert point.gm_gds == pytest.approx(table.data["gm"][1, 16, 1, 0] / table.data["gds"][1, 16, 1, 0], rel=1e-9)
    assert point.ft == pytest.approx(table.data["gm"][1, 16, 1, 0] / (2 * math.pi * table.data["cgg"][1, 16, 1, 0]),
                                     rel=1e-9)


def test_inverse_between_points_agrees_with_lookup(table):
    point = table.at_gm_id(12.0, 1.0, 0.3, 0.3)
    print(point)
    assert table.lookup("gm_id", 1.0, point.vgs, 0.3, 0.3) == pytest.approx(12.0, rel=0.01)
    assert table.lookup("id", 1.0, point.vgs, 0.3, 0.3) == pytest.approx(point.id_w, rel=1e-9)


def test_inverse_falls_with_gm_id(table):
    strong, weak = table.at_gm_id(8.0, 1.0, 0.6), table.at_gm_id(16.0, 1.0, 0.6)
    assert strong.vgs > weak.vgs and strong.id_w > weak.id_w and strong.ft > weak.ft


def gm_id_range(table, l_um, vds):
    ratios = [table.lookup("gm_id", l_um, vgs, vds) for vgs in table.axes["vgs"]]
    return ratios[-1], max(ratios)


@pytest.mark.parametrize("edge, factor, message", [("least", 0.999, "below the table's least"),
                                                   ("largest", 1.001, "above the table's largest")])
def test_inverse_just_outside_the_gm_id_range_fails(table, edge, factor, message):
    least, largest = gm_id_range(table, 1.0, 0.6)
    print(f"gm/ID from {least:.4f} to {largest:.4f} at L 1 um, VDS 0.6 V")
    with pytest.raises(gmid.GmidError, match=message):
        table.at_gm_id((least if edge == "least" else largest) * factor, 1.0, 0.6)


@pytest.mark.parametrize("edge, factor", [("least", 1.001), ("largest", 0.999)])
def test_inverse_just_inside_the_gm_id_range_passes(table, edge, factor):
    least, largest = gm_id_range(table, 1.0, 0.6)
    point = table.at_gm_id((least if edge == "least" else largest) * factor, 1.0, 0.6)
    assert 0 <= point.vgs <= 1.2 and point.id_w > 0


def test_inverse_outside_the_length_range_fails(table):
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.at_gm_id(12.0, 4.5, 0.6)


# Table files

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.open_table(tmp_path, NMOS, "tt", 27)


def test_truncated_table_fails(tmp_path, root):
    data = (root / FIXTURE / "sg13_lv_nmos_tt_27.npz").read_bytes()
    path = tmp_path / "sg13_lv_nmos_tt_27.npz"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.Table.load(path)


def test_garbled_table_fails(tmp_path, root):
    data = bytearray((root / FIXTURE / "sg13_lv_nmos_tt_27.npz").read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path = tmp_path / "sg13_lv_nmos_tt_27.npz"
    path.write_bytes(bytes(data))
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.Table.load(path)


def test_text_in_place_of_a_table_fails(tmp_path):
    path = tmp_path / "sg13_lv_nmos_tt_27.npz"
    path.write_text("id gm gds\n1 2 3\n")
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.Table.load(path)


def rewritten(table, path, **changes):
    arrays = {**table.axes, **table.data, "format": numpy.array(gmid.FORMAT)}
    arrays.update({key: numpy.array(value) for key, value in table.meta.items()})
    arrays.update(changes)
    arrays = {key: value for key, value in arrays.items() if value is not None}
    numpy.savez_compressed(path, **arrays)
    return path


def test_array_of_the_wrong_shape_fails(tmp_path, table):
    path = rewritten(table, tmp_path / "t.npz", gds=table.data["gds"][:, :, :4, :])
    with pytest.raises(gmid.GmidError, match=r"gds has shape \(3, 49, 4, 2\), the axes give \(3, 49, 5, 2\)"):
        gmid.Table.load(path)


def test_missing_quantity_fails(tmp_path, table):
    path = rewritten(table, tmp_path / "t.npz", cdd=None)
    with pytest.raises(gmid.GmidError, match="no cdd array"):
        gmid.Table.load(path)


def test_axis_that_does_not_rise_fails(tmp_path, table):
    path = rewritten(table, tmp_path / "t.npz", vds=table.axes["vds"][::-1])
    with pytest.raises(gmid.GmidError, match="axis vds does not rise"):
        gmid.Table.load(path)


def test_not_a_number_in_a_table_fails(tmp_path, table):
    gm = table.data["gm"].copy()
    gm[1, 10, 2, 0] = numpy.nan
    path = rewritten(table, tmp_path / "t.npz", gm=gm)
    with pytest.raises(gmid.GmidError, match="gm holds values that are not finite"):
        gmid.Table.load(path)


def test_table_of_another_condition_fails(tmp_path, table):
    rewritten(table, tmp_path / gmid.file_name(NMOS, "ss", 85))
    with pytest.raises(gmid.GmidError, match="holds sg13_lv_nmos tt 27 C, not sg13_lv_nmos ss 85 C"):
        gmid.open_table(tmp_path, NMOS, "ss", 85)


def test_unknown_corner_fails(root):
    with pytest.raises(gmid.GmidError, match="corner 'mc' is not one of"):
        gmid.open_table(root / FIXTURE, NMOS, "mc", 27)


# Worst case over conditions

@pytest.fixture(scope="module")
def two_corners(tmp_path_factory, table):
    """The fixture as tt and, with gm 10 % lower, as ss."""
    folder = tmp_path_factory.mktemp("corners")
    table.save(folder / gmid.file_name(NMOS, "tt", 27))
    slow = gmid.Table(table.axes, {**table.data, "gm": table.data["gm"] * 0.9},
                      {**table.meta, "corner": "ss"})
    slow.save(folder / gmid.file_name(NMOS, "ss", 27))
    return gmid.Tables(folder)


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_worst_picks_the_least_in_either_order(two_corners, order):
    def figure(corner):
        return two_corners.lookup(NMOS, corner, 27, "gm", 1.0, 0.6, 0.6)
    corner, value = worst(order, figure, pick=min)
    assert corner == "ss"
    assert value == pytest.approx(0.9 * figure("tt"))


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
def test_worst_picks_the_greatest_in_either_order(two_corners, order):
    def figure(corner):
        return two_corners.at_gm_id(NMOS, corner, 27, 12.0, 1.0, 0.3).id_w
    corner, value = worst(order, figure, pick=max)
    assert corner == "tt"


# Table build failures

def crashing_ngspice(folder):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'Circuit: crash stand-in'\nkill -SEGV $$\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def silent_ngspice(folder):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'Circuit: stand-in that writes no raw file'\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_crashed_ngspice_fails_the_run(tmp_path, kit):
    with pytest.raises(spice.SpiceError, match="ngspice exited with -11"):
        spice.run("* deck\n.end\n", tmp_path / "run", kit=kit, ngspice=crashing_ngspice(tmp_path))


def test_crashed_ngspice_fails_the_build(tmp_path, kit):
    with pytest.raises(gmid.GmidError, match="table build failed: .*exited with -11"):
        gmid.build(tmp_path / "out", ["tt"], [27], TINY, kit=kit, ngspice=crashing_ngspice(tmp_path))
    assert not list((tmp_path / "out").glob("*.npz"))


def test_run_without_raw_files_fails_the_build(tmp_path, kit):
    with pytest.raises(gmid.GmidError, match="cannot read the raw file"):
        gmid.build(tmp_path / "out", ["tt"], [27], TINY, kit=kit, ngspice=silent_ngspice(tmp_path))


def test_sweep_stopped_early_fails(tmp_path, kit):
    # The VDS sweep ends at 0.6 V instead of 1.2 V, so each raw file is short
    deck = gmid.deck("tt", 27, TINY, kit=kit)
    short = deck.replace("vdn 0 1.35 0.3", "vdn 0 0.75 0.3")
    assert short != deck
    result = spice.run(short, tmp_path / "run", kit=kit)
    with pytest.raises(gmid.GmidError, match="15 points, the grid needs 25; the sweep stopped early"):
        gmid.collect(result.folder, "tt", 27, TINY)


def test_truncated_raw_file_fails(tmp_path, kit):
    result = spice.run(gmid.deck("tt", 27, TINY, kit=kit), tmp_path / "run", kit=kit)
    assert result.cpu_seconds > 0
    raw = result.folder / gmid.sweep_name(1)
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(gmid.GmidError, match="bytes of data, the header needs"):
        gmid.collect(result.folder, "tt", 27, TINY)


def test_grid_past_the_point_limit_fails_before_any_run(tmp_path, kit):
    grid = gmid.Grid(vgs_step=0.005, vds_step=0.005, vsb=(0.0, 0.3, 0.6, 0.9))
    assert grid.points == 241 * 241 * 4 > gmid.MAX_POINTS
    with pytest.raises(gmid.GmidError, match="232324 sweep points per deck, more than the limit of 200000"):
        gmid.build(tmp_path / "out", ["tt"], [27], grid, kit=kit)
    assert not (tmp_path / "out").exists()


def test_grid_at_the_point_limit_passes(tmp_path, kit):
    assert TINY.points == 50
    summary = gmid.build(tmp_path / "out", ["tt"], [27], TINY, kit=kit, max_points=50)
    assert len(summary.files) == 2
    with pytest.raises(gmid.GmidError, match="50 sweep points per deck, more than the limit of 49"):
        gmid.build(tmp_path / "out", ["tt"], [27], TINY, kit=kit, max_points=49)


def test_default_grid_is_within_the_point_limit():
    assert gmid.Grid().check().points == 49 * 49 * 9


def test_step_that_does_not_divide_the_range_fails():
    with pytest.raises(gmid.GmidError, match="VGS step 0.07 V does not divide 1.2 V"):
        gmid.Grid(vgs_step=0.07).check()


def test_unknown_corner_or_temperature_fails_the_build(tmp_path, kit):
    with pytest.raises(gmid.GmidError, match="corner 'tf' is not one of"):
        gmid.build(tmp_path, ["tf"], [27], TINY, kit=kit)
    with pytest.raises(gmid.GmidError, match="temperature 100 C is not one of"):
        gmid.build(tmp_path, ["tt"], [100], TINY, kit=kit)


# Command line

def test_command_line_build_at_minus_40(tmp_path, capsys):
    out = tmp_path / "tables"
    status = cli.main(["tables", "--out", str(out), "--corners", "ss", "--temps", "-40",
                       "--lengths", "0.5", "--vgs-step", "0.3", "--vds-step", "0.3", "--vsb", "0", "0.3"])
    print(capsys.readouterr().out)
    assert status == 0
    narrow = [f"{device}_ss_m40_w{name}.npz" for device in (NMOS, PMOS)
              for name in ("0p5", "0p75", "1", "1p5", "2", "3", "4")]
    assert sorted(path.name for path in out.glob("*.npz")) == sorted(
        ["sg13_lv_nmos_ss_m40.npz", "sg13_lv_pmos_ss_m40.npz", *narrow])
    table = gmid.open_table(out, PMOS, "ss", -40)
    assert table.meta["command"].startswith("incgm tables --out ")
    assert not list((out / "runs" / "ss_m40").glob("*.raw"))


def test_command_line_keeps_the_raw_files(tmp_path, capsys):
    out = tmp_path / "tables"
    status = cli.main(["tables", "--out", str(out), "--corners", "tt", "--temps", "27", "--lengths", "0.5",
                       "--vgs-step", "0.3", "--vds-step", "0.3", "--vsb", "0", "0.3", "--keep-raw"])
    print(capsys.readouterr().out)
    assert status == 0
    raws = sorted((out / "runs" / "tt_27").glob("*.raw"))
    assert [path.name for path in raws] == ["sweep0.raw", "sweep1.raw"]
    assert [len(spice.read_raw(path)) for path in raws] == [25, 25]


def test_raw_header_with_a_missing_variable_fails(tmp_path):
    path = tmp_path / "sweep0.raw"
    header = "Title: cut\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n"
    path.write_bytes(header.encode() + b"Binary:\n" + numpy.zeros(3).tobytes())
    with pytest.raises(spice.SpiceError, match="header lists 2 variables, not 3"):
        spice.read_raw(path)


def test_command_line_rejects_an_unknown_corner(tmp_path, capsys):
    status = cli.main(["tables", "--out", str(tmp_path), "--corners", "nokit"])
    assert status == 2
    assert "corner 'nokit' is not one of" in capsys.readouterr().err


def test_plots_from_tables(tmp_path, tiny, capsys):
    paths = gmid.plot(tiny.folder, tmp_path / "plots", conditions=[("tt", 27)])
    assert [path.name for path in paths] == ["sg13_lv_nmos_tt_27.png", "sg13_lv_pmos_tt_27.png"]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in paths)


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "sweep0.raw"
    path.write_text("Title: cut\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n")
    with pytest.raises(spice.SpiceError, match="no Binary: line"):
        spice.read_raw(path)


@pytest.fixture(scope="module")
def built(tables):
    return tables


def off_grid(tmp_path, built, kit, device, l_um):
    # Between grid points in VGS, VDS and VSB: 0.4375, 0.3125 and 0.15 V
    vgs, vds, vsb = 0.4375, 0.3125, 0.15
    if device == NMOS:
        deck = op_deck(kit, device, l_um, gate=vgs, drain=vds, source=0, bulk=-vsb)
    else:
        deck = op_deck(kit, device, l_um, gate=1.2 - vgs, drain=1.2 - vds, source=1.2, bulk=1.2 + vsb)
    result = spice.run(deck, tmp_path / "op")
    print(f"{device} at L {l_um} um, |VGS| {vgs} V, |VDS| {vds} V, |VSB| {vsb} V:")
    return compare(built.get(device, "tt", 27), result.measures, l_um, vgs, vds, vsb)


SHORT_L_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the NMOS threshold moves fast with L below 1 um, so interpolation in L misses "
    "id, gm, gds and gmb by 1.5 % at 0.6 um and 3 % at 0.3 um; the sizing picks lengths on the grid"))


@pytest.mark.parametrize("device, l_um", [
    (NMOS, 0.75), (PMOS, 0.75), pytest.param(NMOS, 0.6, marks=SHORT_L_MISS), (PMOS, 2.5),
    pytest.param(NMOS, 0.3, marks=SHORT_L_MISS), (PMOS, 0.3)])
def test_interpolation_between_points_against_op(tmp_path, built, kit, device, l_um):
    assert off_grid(tmp_path, built, kit, device, l_um) < 0.01


# Narrow fingers at the switches' length

@pytest.fixture(scope="module")
def fingers(tmp_path_factory, kit):
    """The main tables at 0.13 um and the narrow fingers' tables at tt, 27 C on a coarse grid."""
    out = tmp_path_factory.mktemp("fingers")
    grid = gmid.Grid(lengths_um=(0.13,), vgs_step=0.3, vds_step=0.3, vsb=(0.0, 0.3))
    summary = gmid.build(out, ["tt"], [27], grid, command="test narrow build", kit=kit)
    print(f"narrow build: {summary.narrow['cpu_seconds']:.2f} CPU-s for {len(summary.narrow['files'])} tables")
    return gmid.Tables(out)


def test_narrow_tables_are_recorded_in_the_manifest(fingers):
    manifest = json.loads((fingers.folder / "tables.json").read_text())
    narrow = manifest["narrow"]
    print(narrow["grid"], narrow["points_per_deck"])
    assert narrow["grid"]["widths_um"] == list(gmid.NARROW_WIDTHS_UM)
    assert narrow["grid"]["lengths_um"] == [0.13] and narrow["grid"]["vds_step"] == 0.6
    assert narrow["points_per_deck"] == 5 * 3 * 2
    assert sorted(narrow["files"]) == sorted(str(fingers.folder / gmid.file_name(device, "tt", 27, width))
                                             for device in (NMOS, PMOS) for width in gmid.NARROW_WIDTHS_UM)
    assert manifest["files"] == [str(fingers.folder / gmid.file_name(device, "tt", 27)) for device in (NMOS, PMOS)]
    table = fingers.get(NMOS, "tt", 27, 0.75)
    assert table.meta["w_um"] == 0.75 and list(table.axes["vds"]) == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("device, width", [(NMOS, 1.0), (PMOS, 0.5)])
def test_narrow_point_against_op(tmp_path, fingers, kit, device, width):
    # A grid point: L = 0.13 um, |VGS| = 0.6 V, |VDS| = 0.6 V, |VSB| = 0.3 V
    if device == NMOS:
        deck = op_deck(kit, device, 0.13, gate=0.6, drain=0.6, source=0, bulk=-0.3, width_um=width)
    else:
        deck = op_deck(kit, device, 0.13, gate=0.6, drain=0.6, source=1.2, bulk=1.5, width_um=width)
    result = spice.run(deck, tmp_path / "op")
    print(f"{device} of {width} um at L 0.13 um:")
    assert compare(fingers.get(device, "tt", 27, width), result.measures, 0.13, 0.6, 0.6, 0.3) < 0.01


def finger(tables, width, quantity="gds"):
    return tables.finger(NMOS, "tt", 27, width, quantity, 0.13, 0.6, 0.0, 0.3)


def stored(tables, width, quantity="gds"):
    """One finger's figure straight from the table of its width."""
    return width * tables.get(NMOS, "tt", 27, width).lookup(quantity, 0.13, 0.6, 0.0, 0.3)


@pytest.mark.parametrize("width", [0.5, 1.0, 4.0, 5.0, 7.5])
def test_finger_at_a_tabled_width_is_the_stored_value(fingers, width):
    # The least and a middle narrow width, the last narrow one, and the main table at 5 um and above
    assert finger(fingers, width) == pytest.approx(stored(fingers, min(width, gmid.WIDTH_UM)) * max(width / 5, 1),
                                                  rel=1e-12, abs=0)
    assert finger(fingers, width, "cdd") == pytest.approx(
        stored(fingers, min(width, gmid.WIDTH_UM), "cdd") * max(width / 5, 1), rel=1e-12, abs=0)


def test_narrow_fingers_conduct_less_per_um(fingers):
    densities = [finger(fingers, width) / width for width in (*gmid.NARROW_WIDTHS_UM, gmid.WIDTH_UM)]
    print([f"{value * 1e6:.2f}" for value in densities])
    assert densities == sorted(densities) and densities[0] < 0.9 * densities[-1]


@pytest.mark.parametrize("width, low, high", [(0.5 + 1e-6, 0.5, 0.75), (5.0 - 1e-6, 4.0, 5.0)])
def test_finger_just_inside_the_ends(fingers, width, low, high):
    value = finger(fingers, width)
    near = stored(fingers, low) if width - low < high - width else stored(fingers, high)
    assert value == pytest.approx(near, rel=1e-5, abs=0)
    assert min(stored(fingers, low), stored(fingers, high)) <= value <= max(stored(fingers, low), stored(fingers, high))


@pytest.mark.parametrize("width, low, high", [(0.6, 0.5, 0.75), (1.2, 1.0, 1.5), (4.5, 4.0, 5.0)])
def test_finger_between_tabled_widths(fingers, width, low, high):
    # The conductance follows a power of the width between neighbours, the capacitance a line
    power = math.log(width / low) / math.log(high / low)
    conductance = stored(fingers, low) ** (1 - power) * stored(fingers, high) ** power
    weight = (width - low) / (high - low)
    capacitance = (1 - weight) * stored(fingers, low, "cdd") + weight * stored(fingers, high, "cdd")
    print(f"{width} um: {finger(fingers, width) * 1e6:.3f} uS, {finger(fingers, width, 'cdd') * 1e15:.4f} fF")
    assert finger(fingers, width) == pytest.approx(conductance, rel=1e-12, abs=0)
    assert finger(fingers, width, "cdd") == pytest.approx(capacitance, rel=1e-12, abs=0)
    assert stored(fingers, low) < finger(fingers, width) < stored(fingers, high)


def test_finger_below_the_least_tabled_width_fails(fingers):
    assert finger(fingers, 0.5 - 1e-12) == pytest.approx(stored(fingers, 0.5), rel=1e-12, abs=0)
    with pytest.raises(gmid.GmidError, match="a finger of 0.499 um is narrower than the narrow tables' least, 0.5 um"):
        finger(fingers, 0.499)


def test_untabled_narrow_width_fails(fingers):
    with pytest.raises(gmid.GmidError, match="no table of 1.2 um fingers; the narrow tables hold 0.5, 0.75"):
        fingers.get(NMOS, "tt", 27, 1.2)


def test_narrow_lookup_off_the_switch_length_fails(fingers):
    with pytest.raises(gmid.GmidError, match="l_um = 0.18 is outside the table"):
        fingers.finger(NMOS, "tt", 27, 1.0, "gds", 0.18, 0.6, 0.0, 0.3)


@pytest.fixture
def copied(tmp_path, fingers):
    folder = tmp_path / "tables"
    shutil.copytree(fingers.folder, folder, ignore=shutil.ignore_patterns("runs"))
    return folder


def test_missing_narrow_table_fails(copied):
    (copied / gmid.file_name(NMOS, "tt", 27, 1.0)).unlink()
    tables = gmid.Tables(copied)
    with pytest.raises(gmid.GmidError, match="sg13_lv_nmos_tt_27_w1.npz: no such table"):
        tables.get(NMOS, "tt", 27, 1.0)
    with pytest.raises(gmid.GmidError, match="no such table"):
        tables.finger(NMOS, "tt", 27, 0.9, "gds", 0.13, 0.6, 0.0, 0.3)


def test_garbled_narrow_table_fails(copied):
    path = copied / gmid.file_name(NMOS, "tt", 27, 1.0)
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.Tables(copied).finger(NMOS, "tt", 27, 1.2, "gds", 0.13, 0.6, 0.0, 0.3)


def test_main_table_under_a_narrow_name_fails(copied):
    shutil.copy(copied / gmid.file_name(NMOS, "tt", 27), copied / gmid.file_name(NMOS, "tt", 27, 1.0))
    with pytest.raises(gmid.GmidError, match="holds sg13_lv_nmos tt 27 C, not sg13_lv_nmos tt 27 C of 1 um fingers"):
        gmid.Tables(copied).get(NMOS, "tt", 27, 1.0)


@pytest.mark.parametrize("widths", [(0.5, 5.01), (1.0, 0.5), (0.0, 1.0), ()])
def test_finger_widths_outside_the_main_finger_fail(widths):
    with pytest.raises(gmid.GmidError, match="finger widths .* must rise within 0 to 5 um"):
        gmid.Grid(widths_um=widths).check()


def test_finger_widths_up_to_the_main_finger_pass():
    assert gmid.Grid(widths_um=(0.5, 5.0)).check().widths_um == (0.5, 5.0)
