# Capacitor array in ngspice against caps.py

import re
import shutil
from types import SimpleNamespace

import pytest

from incgm import capsim, compare, emit

NETLIST = "netlist/caparray.spice"
DESIGN = "design/pga1db"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


def run(tmp_path, netlist=NETLIST, select=None, design=DESIGN):
    report = capsim.check(netlist, design, select, folder=tmp_path / "run")
    for line in report.lines():
        print(line)
    return report


def patched(tmp_path, name, change):
    text = change(open(NETLIST).read())
    path = tmp_path / name
    path.write_text(text)
    return path


def scale_length(text, device, factor):
    def scaled(match):
        return f"{match.group(1)}{float(match.group(2)) * factor:.9g}"
    pattern = rf"^({re.escape(device)} .* l=)(\S+)"
    changed, count = re.subn(pattern, scaled, text, flags=re.MULTILINE)
    assert count == 1
    return changed


def length_for_error(array, kit, error):
    """Cf's length change that moves it by `error`."""
    slope = kit.mim_area_ff * array.width_um + 2 * kit.mim_perimeter_ff
    return 1 + error * array.feedback.drawn_ff / slope / array.feedback.length_um


@pytest.fixture(scope="module")
def array(spec, kit, root):
    from incgm import caps
    return caps.design(spec, kit, c0_ff=capsim.sized_c0(root / "design/pga1db/params.json"))


def test_clean_netlist_passes(tmp_path):
    report = run(tmp_path)
    assert report.passed and not report.problems
    assert len(report.rows) == 3 * 16 + 2
    assert abs(report.worst().error) < capsim.LIMIT


def test_doubled_segment_fails(tmp_path):
    report = run(tmp_path, patched(tmp_path, "c5_doubled.spice",
                                   lambda text: scale_length(text, "XC5", 2.0)))
    assert not report.passed
    failed = {row.figure for row in report.rows if abs(row.error) > capsim.LIMIT}
    assert "sampled_4" not in failed and {"sampled_5", "sampled_15", "total_0"} <= failed


@pytest.mark.parametrize("error, passes", [(0.002, False), (-0.002, False), (0.0005, True)])
def test_feedback_off_by(tmp_path, array, kit, error, passes):
    factor = length_for_error(array, kit, error)
    report = run(tmp_path, patched(tmp_path, "cf_off.spice",
                                   lambda text: scale_length(text, "XCf", factor)))
    row = next(row for row in report.rows if row.figure == "feedback_0")
    assert row.error == pytest.approx(error, rel=0.01)
    assert report.passed is passes


def test_swapped_plates_fail(tmp_path):
    path = patched(tmp_path, "c9_swapped.spice",
                   lambda text: text.replace("XC9 sum b9 ", "XC9 b9 sum "))
    report = run(tmp_path, path)
    assert report.problems == ["C9 (XC9): plates swapped, top plate on b9"]
    assert not report.passed


def test_dummy_off_vss_fails(tmp_path):
    path = patched(tmp_path, "dummy_on_sum.spice",
                   lambda text: text.replace("XCDS[3] VSS VSS ", "XCDS[3] VSS sum "))
    report = run(tmp_path, path)
    assert "dummy XCDS[3]: on VSS sum, not VSS VSS" in report.problems
    assert not report.passed


def test_multiplier_fails(tmp_path):
    path = patched(tmp_path, "m2.spice",
                   lambda text: re.sub(r"^(XCDE\[0\] .*)m=1$", r"\1m=2", text, flags=re.MULTILINE))
    report = run(tmp_path, path)
    assert "XCDE[0] has m=2" in report.problems
    assert not report.passed


def select_from(tmp_path, text):
    words = tmp_path / "words.txt"
    words.write_text(text)
    select = tmp_path / "select.spice"
    select.write_text(emit.select_spice(SimpleNamespace(words=emit.read_words(words)), "test"))
    return select


def test_select_skipping_c4_fails(tmp_path, root):
    text = (root / DESIGN / "words.txt").read_text()
    assert "\n4 111100000000000\n" in text
    select = select_from(tmp_path, text.replace("\n4 111100000000000\n", "\n4 111000000000000\n"))
    report = run(tmp_path, select=select)
    failed = [row.figure for row in report.rows if abs(row.error) > capsim.LIMIT]
    assert failed == ["sampled_4"]
    assert not report.passed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(capsim.CapsimError, match="cannot read the netlist"):
        run(tmp_path, tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [(None, "cannot read the netlist"), ("", "no .subckt caparray"),
                                           (".subckt caparray sum out\nXC0 sum b0 cap_cmim w=1u l=1x\n.ends\n",
                                            "l=1x is not a number")])
def test_netlist_that_cannot_be_read_cannot_run(tmp_path, capsys, text, message):
    # A missing, an empty and a garbled netlist: no verdict of FAIL that a listed row could excuse
    netlist = tmp_path / "caparray.spice"
    if text is not None:
        netlist.write_text(text)
    status = capsim.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr()
    assert status == compare.CANNOT_RUN and out.out == "capsim caparray: CANNOT RUN\n"
    assert message in out.err


def test_truncated_netlist_fails(tmp_path):
    path = patched(tmp_path, "truncated.spice", lambda text: text.split("XCDE[5]")[0])
    with pytest.raises(capsim.CapsimError, match="has no .ends"):
        run(tmp_path, path)


def test_garbled_device_fails(tmp_path):
    def garble(text):
        changed, count = re.subn(r"^(XC7 .* l=)\S+", r"\1six", text, flags=re.MULTILINE)
        assert count == 1
        return changed
    path = patched(tmp_path, "garbled.spice", garble)
    with pytest.raises(capsim.CapsimError, match="l=six is not a number"):
        run(tmp_path, path)


def test_select_for_another_bit_count_fails(tmp_path):
    select = select_from(tmp_path, "0 000\n1 100\n2 110\n3 111\n")
    with pytest.raises(capsim.CapsimError, match="drives s1, s2, s3, the array needs s1 to s15"):
        run(tmp_path, select=select)
    with pytest.raises(capsim.CapsimError, match="cannot read the selection sources"):
        run(tmp_path, select=tmp_path / "none.spice")


def test_missing_measure_fails(tmp_path, root):
    design = tmp_path / "design"
    (design / "benches").mkdir(parents=True)
    shutil.copy(root / DESIGN / "params.json", design)
    shutil.copy(root / DESIGN / "select.spice", design)
    text = (root / DESIGN / "benches/caparray_cap.spice").read_text()
    (design / "benches/caparray_cap.spice").write_text(text.replace("  print total_$code\n", ""))
    with pytest.raises(capsim.CapsimError, match="no value for total_0"):
        run(tmp_path, design=design)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(capsim.CapsimError, match="ngspice is not on PATH"):
        run(tmp_path)


@pytest.mark.parametrize("error, passes", [(0.0011, False), (-0.0011, False), (0.0009, True),
                                           (-0.0009, True)])
def test_limit_edges(error, passes):
    rows = [capsim.row("sampled_0", 50.0 * (1 + error), 50.0)]
    assert compare.Report(rows).passed is passes


def test_nothing_compared_is_no_pass():
    assert not compare.Report([]).passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    small = capsim.row("sampled_1", 100.05, 100.0)
    large = capsim.row("sampled_2", 99.92, 100.0)
    assert compare.Report([small, large][::order]).worst() is large


def test_missing_sizing_parameters_fail(tmp_path):
    with pytest.raises(capsim.CapsimError, match="cannot read C0"):
        capsim.check(design=tmp_path, folder=tmp_path / "run")
