# A check against its row on signoff/pending

import shutil
import sys

import pytest

from incgm import listed, ota, pending

ROW = pending.parse("incgm:case:pgafine:check-ota  listed miss: 35.4 % sooner "
                    "(range t_settle_ns_c* at ss -40 C *: -35.5 to -35.3 %)\n")["incgm:case:pgafine:check-ota"]
KEY = ROW.key
SLOW = "miss: ss -40 C 1.08 V wcs rppd | t_settle_ns_c{code} | {time} | 22.12\n"


def output(*misses, problems=0, missing=0, verdict=None):
    text = "".join(SLOW.format(code=code, time=time) for code, time in misses)
    return text + (verdict or f"otasim ota_fc: FAIL ({len(misses)} misses, {problems} problems, {missing} missing)\n")


def judged(text, status, listing=ROW):
    stands, lines = listed.judge(KEY, listed.read_output(text, status), listing)
    print("\n".join(lines))
    return stands, "\n".join(lines)


def test_a_passing_check_without_a_row_stands():
    stands, said = judged("otasim ota_fc: PASS\n", 0, None)
    assert stands and said == f"== {KEY} passes"


def test_a_passing_check_under_a_row_fails():
    stands, said = judged("otasim ota_fc: PASS\n", 0)
    assert not stands and "nothing fails under its row" in said


def test_misses_within_the_range_stand():
    stands, said = judged(output((0, 14.2966), (3, 14.2768)), 2)
    assert stands and said.endswith(f"== {KEY} fails, a listed miss (signoff/pending)")
    assert "t_settle_ns_c0 at -35.37 %, a listed miss" in said


@pytest.mark.parametrize("time", [14.36, 14.25, 8.0, -14.3, 30.0])
def test_a_miss_outside_the_range_fails(time):
    stands, said = judged(output((0, 14.2966), (7, time)), 2)
    assert not stands and "t_settle_ns_c7 at" in said and "outside the row's range" in said


def test_a_miss_no_range_covers_fails():
    text = "miss: ss -40 C 1.08 V wcs rppd | gbw_mhz | 100 | 227.9\n" + SLOW.format(code=0, time=14.29)
    stands, said = judged(text + "otasim ota_fc: FAIL (2 misses, 0 problems, 0 missing)\n", 2)
    assert not stands and "gbw_mhz misses, and no range of the row covers it" in said


def test_a_miss_not_listed_fails():
    stands, said = judged(output((0, 14.29)), 2, None)
    assert not stands and said == f"== {KEY} FAILS"


def test_a_range_that_covers_no_miss_fails():
    row = pending.parse(f"{KEY}  listed miss: (range t_settle_ns_c*: -35.5 to -35.3 %) "
                        "(range ugf_mhz: 32.3 %)\n")[KEY]
    stands, said = judged(output((0, 14.29)), 2, row)
    assert not stands and "nothing misses within the range ugf_mhz: 32.3 %" in said


@pytest.mark.parametrize("text, status, says", [
    ("otasim: predicted.json: not JSON\notasim ota_fc: CANNOT RUN\n", 2, "otasim ota_fc cannot run"),
    ("Traceback (most recent call last):\nKeyError: 'gbw_hz'\n", 1, "printed no verdict"),
    ("", 2, "printed no verdict"),
    (output((0, 14.29), problems=1), 2, "1 problems"),
    (output((0, 14.29), missing=2), 2, "2 rows missing"),
    (output(verdict="otasim ota_fc: FAIL (0 misses, 0 problems, 0 missing)\n"), 2, "counts 0 misses"),
    (output((0, 14.29), verdict="otasim ota_fc: FAIL (2 misses, 0 problems, 0 missing)\n"), 2, "counts 2 misses"),
    (output((0, 14.29), verdict="otasim ota_fc: FAIL\n"), 2, "without counting its misses"),
    (output((0, "14.2x")), 2, "cannot be read"),
    (output((0, 14.29)), 0, "exits 0"),
    ("otasim ota_fc: PASS\n", 2, "exits 2 although every verdict is PASS"),
])
def test_a_check_that_cannot_be_judged_fails_whatever_the_row(text, status, says):
    stands, said = judged(text, status)
    assert not stands and says in said and "no row on signoff/pending can excuse" in said


# The checks themselves under the gate

def gate(capsys, key, *command):
    status = listed.main([key, "--", *command])
    said = capsys.readouterr().out
    return status, said


@pytest.mark.parametrize("text", ["Cw0 inp VSS 3x\n", "", "Cw0 a VSS 10f\nCw1 b VSS 20f\n"])
def test_parasitics_that_cannot_run_fail_under_their_row(tmp_path, capsys, text):
    # A garbled, an empty and an otherwise-named extraction, with incgm:check:ota_parasitics listed
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(text)
    status, said = gate(capsys, "incgm:check:ota_parasitics", sys.executable, "-m", "incgm.parasitics",
                        "--netlist", str(netlist))
    assert status == 1
    assert "parasitics ota_fc: CANNOT RUN" in said and "parasitics ota_fc cannot run" in said and "a listed miss" not in said


def extraction(tmp_path, **changed):
    """An extraction with the wiring the row states, nets changed from it in fF."""
    figures = {"inp": 21.75, "inn": 31.07, "outp": 105.08, "outn": 102.44, "gna": 42.38, "gnb": 41.8,
               "gpa": 45.01, "gpb": 47.61}
    figures.update(changed)
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text("".join(f"Cw{index} {net} VSS {value}f\n" for index, (net, value) in enumerate(figures.items())))
    return netlist


def test_parasitics_at_the_rows_figures_stand(tmp_path, capsys):
    status, said = gate(capsys, "incgm:check:ota_parasitics", sys.executable, "-m", "incgm.parasitics",
                        "--netlist", str(extraction(tmp_path)))
    assert status == 0 and "incgm:check:ota_parasitics fails, a listed miss" in said


@pytest.mark.parametrize("net, value", [("inp", 25.0), ("outn", 110.0), ("gnb", 40.0)])
def test_parasitics_past_the_rows_figures_fail(tmp_path, capsys, net, value):
    status, said = gate(capsys, "incgm:check:ota_parasitics", sys.executable, "-m", "incgm.parasitics",
                        "--netlist", str(extraction(tmp_path, **{net: value})))
    assert status == 1 and f"wiring_{net}_ff at {value:.4g} fF, outside the row's range" in said


def test_parasitics_within_the_assumptions_fail_under_their_row(tmp_path, capsys):
    assumed = {"inp": ota.WIRING_SUM_FF, "inn": ota.WIRING_SUM_FF, "outp": ota.WIRING_OUT_FF,
               "outn": ota.WIRING_OUT_FF, "gna": ota.WIRING_GATE_FF, "gnb": ota.WIRING_GATE_FF}
    status, said = gate(capsys, "incgm:check:ota_parasitics", sys.executable, "-m", "incgm.parasitics",
                        "--netlist", str(extraction(tmp_path, **assumed)))
    assert status == 1 and "the check passes, so nothing fails under its row" in said


def test_cut_predictions_fail_the_case_under_its_row(tmp_path, root, capsys, monkeypatch):
    # pgafine's predicted.json cut short: otasim cannot read it, and the listed row cannot excuse that
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)
    design = tmp_path / "design"
    shutil.copytree(root / "design/pga1db", design)
    (design / "predicted.json").write_text('{"conditions": ')
    status, said = gate(capsys, "incgm:case:pgafine:check-ota", sys.executable, "-m", "incgm.otasim",
                        "--design", str(design), "--folder", str(tmp_path / "run"), "--sample")
    assert status == 1
    assert "not JSON" in said and "otasim ota_fc: CANNOT RUN" in said and "a listed miss" not in said


def test_a_command_that_does_not_start_fails(tmp_path, capsys):
    status, said = gate(capsys, "incgm:check:ota_parasitics", str(tmp_path / "absent"))
    assert status == 1 and "printed no verdict" in said


def test_the_log_keeps_the_output(tmp_path, capsys):
    log = tmp_path / "case/check-ota.txt"
    status = listed.main(["--log", str(log), "incgm:check:nothing", "--", sys.executable, "-c",
                          "print('otasim ota_fc: PASS')"])
    assert status == 0 and log.read_text() == "otasim ota_fc: PASS\n"
    assert capsys.readouterr().out.splitlines()[-1] == "== incgm:check:nothing passes"


def test_a_gate_needs_its_command():
    with pytest.raises(SystemExit):
        listed.main(["incgm:check:ota_parasitics"])
