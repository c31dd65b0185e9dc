# Extracted wiring capacitance against the sizing's

import pytest

from incgm import compare, ota, parasitics

# inp: 4 fF to tail and 3 fF to inn, 2 fF between two of its own pieces (no load)
SMALL = """* ota_fc, extracted by Magic
.subckt ota_fc inp inn outp outn
Cw0 inp__a1 tail__b2 4e-15
Cw1 inp inn__label3 3f
Cw2 inp__a1 inp__a2 2e-15
Cw3 outp__x outn 20e-15
Cw4 outp VSS 2.2e-15
Cw5 outn VDD 1e-15
Rw0 inp inp__a1 12.5
.ends
"""


# The boosted cascode gates at the sizing's assumption
GATES = "".join(f"Cg{index} {net} VSS {ota.WIRING_GATE_FF}f\n" for index, net in enumerate(("gna", "gnb", "gpa", "gpb")))


def write(tmp_path, text):
    path = tmp_path / "ota_fc.spice"
    path.write_text(text)
    return path


def test_totals_against_a_hand_calculation(tmp_path):
    totals = parasitics.wiring(write(tmp_path, SMALL))
    assert totals["inp"] == pytest.approx(7.0)
    assert totals["inn"] == pytest.approx(3.0)
    assert totals["outp"] == pytest.approx(22.2)
    assert totals["outn"] == pytest.approx(21.0)
    assert totals["tail"] == pytest.approx(4.0)


@pytest.mark.parametrize("outp, passes", [(21.9, True), (22.1, False), (18.1, True), (17.9, False)])
def test_limit_edges(tmp_path, outp, passes):
    # outp's 20 fF assumption, 10 % either way; the other nets are set to their assumptions
    text = (f"Cw0 inp VSS {ota.WIRING_SUM_FF}f\nCw1 inn VSS {ota.WIRING_SUM_FF}f\n"
            f"Cw2 outp VSS {outp}f\nCw3 outn VSS {ota.WIRING_OUT_FF}f\n" + GATES)
    report = parasitics.check(write(tmp_path, text))
    assert report.passed is passes
    assert [row.figure for row in report.misses] == ([] if passes else ["wiring_outp_ff"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_net_in_both_orders(tmp_path, order):
    lines = [f"Cw0 inp VSS {ota.WIRING_SUM_FF * 1.5}f", f"Cw1 inn VSS {ota.WIRING_SUM_FF * 1.2}f",
             f"Cw2 outp VSS {ota.WIRING_OUT_FF}f", f"Cw3 outn VSS {ota.WIRING_OUT_FF}f"]
    report = parasitics.check(write(tmp_path, "\n".join(lines[::order]) + "\n" + GATES))
    assert report.worst().figure == "wiring_inp_ff"


def test_missing_garbled_or_empty_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.wiring(tmp_path / "none.spice")
    with pytest.raises(parasitics.ParasiticsError, match="is not a capacitance"):
        parasitics.wiring(write(tmp_path, "Cw0 inp VSS 3x\n"))
    with pytest.raises(parasitics.ParasiticsError, match="not a capacitor"):
        parasitics.wiring(write(tmp_path, "Cw0 inp\n"))
    with pytest.raises(parasitics.ParasiticsError, match="no capacitors"):
        parasitics.wiring(write(tmp_path, "Rw0 inp VSS 1\n"))


def test_net_without_wiring_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on outn, so its nets are not the OTA's"):
        parasitics.check(write(tmp_path, "Cw0 inp VSS 10f\nCw1 inn VSS 10f\nCw2 outp VSS 20f\n" + GATES))


@pytest.mark.parametrize("text, message", [
    ("Cw0 inp VSS 3x\n", "3x is not a capacitance"),
    ("", "no capacitors"),
    ("Cw0 a__1 VSS 10f\nCw1 b VSS 20f\n", "no capacitance on inp, inn, outp, outn, gna, gnb, gpa, gpb"),
])
def test_extraction_that_cannot_be_read_cannot_run(tmp_path, capsys, text, message):
    # A garbled, an empty and an otherwise-named extraction: no verdict of FAIL that a row could excuse
    status = parasitics.main(["--netlist", str(write(tmp_path, text))])
    out = capsys.readouterr()
    assert status == compare.CANNOT_RUN and out.out == "parasitics ota_fc: CANNOT RUN\n"
    assert message in out.err


def test_misses_are_printed_for_the_gate(tmp_path, capsys):
    text = (f"Cw0 inp VSS 21.75f\nCw1 inn VSS {ota.WIRING_SUM_FF}f\nCw2 outp VSS {ota.WIRING_OUT_FF}f\n"
            f"Cw3 outn VSS {ota.WIRING_OUT_FF}f\n" + GATES)
    assert parasitics.main(["--netlist", str(write(tmp_path, text))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["miss: ota_fc extracted | wiring_inp_ff | 21.75 | 10",
                          "parasitics ota_fc: FAIL (1 misses, 0 problems, 0 missing)"]
