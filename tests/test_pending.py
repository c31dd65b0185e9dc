# The list of open items and the ranges its rows state

import pytest

from incgm import pending

TEXT = """# comment
pga1db:spec:area        not built: caparray alone is one side
incgm:check:a\tlisted miss: 30 to 35 % below (range ugf_mhz: -35 to -30 %) at every condition
incgm:check:b   listed miss: (range t_start_predicted_us at * -40 C *: -44 to -28 %) and
   # indented comment
incgm:check:c   listed miss: (range wiring_in?_ff: 21.7 to 31.1 fF) (range ugf_mhz: 32.3 %)
"""


def test_rows_by_key_with_their_reasons():
    rows = pending.parse(TEXT)
    assert list(rows) == ["pga1db:spec:area", "incgm:check:a", "incgm:check:b", "incgm:check:c"]
    assert rows["pga1db:spec:area"].reason == "not built: caparray alone is one side"
    assert rows["pga1db:spec:area"].ranges == ()
    assert rows["incgm:check:a"].reason.startswith("listed miss: 30 to 35 % below (range")


def test_ranges_are_read_from_the_reason():
    rows = pending.parse(TEXT)
    (ugf,) = rows["incgm:check:a"].ranges
    assert (ugf.figure, ugf.where, ugf.low, ugf.high, ugf.unit) == ("ugf_mhz", "*", -35.0, -30.0, "%")
    (start,) = rows["incgm:check:b"].ranges
    assert start.where == "* -40 C *" and start.text == "t_start_predicted_us at * -40 C *: -44 to -28 %"
    wiring, single = rows["incgm:check:c"].ranges
    assert (wiring.low, wiring.high, wiring.unit) == (21.7, 31.1, "fF") and wiring.text == "wiring_in?_ff: 21.7 to 31.1 fF"
    assert (single.low, single.high) == (32.3, 32.3) and single.text == "ugf_mhz: 32.3 %"


def test_a_range_covers_its_figures_and_places():
    rows = pending.parse(TEXT)
    start = rows["incgm:check:b"]
    assert start.range_for("ss -40 C 1.08 V fast", "t_start_predicted_us") is start.ranges[0]
    assert start.range_for("ss 85 C 1.08 V fast", "t_start_predicted_us") is None
    assert start.range_for("ss -40 C 1.08 V fast", "t_start_us") is None
    wiring = rows["incgm:check:c"]
    assert wiring.range_for("ota_fc extracted", "wiring_inn_ff") is wiring.ranges[0]
    assert wiring.range_for("ota_fc extracted", "wiring_outn_ff") is None


@pytest.mark.parametrize("error_pct, holds", [(-35.49, True), (-35.51, False), (-29.51, True), (-29.49, False),
                                              (-32.0, True), (30.0, False)])
def test_a_relative_range_at_its_stated_digits(error_pct, holds):
    # -35 to -30 % holds what a person reads as -35 to -30 %, to the whole percent
    (ugf,) = pending.parse(TEXT)["incgm:check:a"].ranges
    assert ugf.contains(600.0 * (1 + error_pct / 100), 600.0) is holds


@pytest.mark.parametrize("value, holds", [(21.6499, False), (21.6501, True), (31.1499, True), (31.1501, False)])
def test_a_range_of_values_at_its_stated_digits(value, holds):
    wiring = pending.parse(TEXT)["incgm:check:c"].ranges[0]
    assert wiring.contains(value, 10.0) is holds


def test_a_relative_range_needs_a_prediction():
    (ugf,) = pending.parse(TEXT)["incgm:check:a"].ranges
    assert not ugf.contains(400.0, None) and not ugf.contains(400.0, 0.0) and not ugf.contains(float("nan"), 600.0)


@pytest.mark.parametrize("reason, message", [
    ("listed miss (range ugf_mhz -35 to -30 %)", "is not \\(range FIGURE"),
    ("listed miss (range ugf_mhz: -35 to -30)", "is not \\(range FIGURE"),
    ("listed miss (range ugf_mhz: -30 to -35 %)", "runs from -30 down to -35"),
    ("listed miss (range wiring_inp_ff: 21 to 22 MHz)", "a range in MHz cannot hold wiring_inp_ff"),
])
def test_a_range_that_cannot_be_read_fails(reason, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.parse(f"incgm:check:x  {reason}\n")


def test_a_key_listed_twice_fails():
    with pytest.raises(pending.PendingError, match="incgm:check:x is listed twice"):
        pending.parse("incgm:check:x  one reason here\nincgm:check:x  another reason here\n")


def test_a_missing_list_holds_nothing(tmp_path):
    assert pending.read(tmp_path / "pending") == {}
    assert pending.listing("incgm:check:x", tmp_path / "pending") is None


def test_the_project_list_reads_with_the_keys_signoff_reads(root):
    # signoff takes the first word of every line that is no comment as its key
    text = (root / "signoff/pending").read_text()
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = pending.read(root / "signoff/pending")
    assert list(rows) == keys


@pytest.mark.parametrize("key, figures", [
    ("incgm:check:ota_parasitics", ["wiring_inp_ff", "wiring_inn_ff", "wiring_outp_ff", "wiring_outn_ff",
                                    "wiring_gna_ff", "wiring_gnb_ff"]),
    ("incgm:case:pgafine:check-ota", ["t_settle_ns_c0", "t_settle_ns_c3", "t_settle_ns_c7", "ugf_mhz"]),
    ("incgm:check:predicted_ugf", ["ugf_mhz"]),
])
def test_gated_rows_state_their_ranges(root, key, figures):
    row = pending.read(root / "signoff/pending")[key]
    print(key, [found.text for found in row.ranges])
    assert all(row.range_for("ss -40 C 1.08 V wcs rppd", figure) for figure in figures if "wiring" not in figure)
    assert all(row.range_for("ota_fc extracted", figure) for figure in figures if "wiring" in figure)
