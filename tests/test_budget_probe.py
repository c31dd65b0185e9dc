# Budget probe checks

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("budget_probe", ROOT / "benches/budget_probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

STATS = """
Total iterations = 100
Transient iterations = 98
Circuit Equations = 12
Transient timepoints = 50
Accepted timepoints = 48
Rejected timepoints = 2
Total analysis time (seconds) = 1.5
Transient analysis time = 1.4
Transient load time = 1.1
"""

GAIN = 10.0 ** (1.0 / 20.0)


def measures(ratio=0.95, vin=0.05, vocm=0.6):
    values = {"vocm59": vocm}
    for cycle, code in probe.SAMPLES.items():
        values[f"vin{cycle}"] = vin
        values[f"vout{cycle}"] = ratio * GAIN ** code * vin
    return values


# Solver statistics
def test_statistics_read():
    stats = probe.solver_statistics(STATS)
    assert stats["timepoints"] == 50
    assert stats["rejected"] == 2
    assert stats["analysis_s"] == 1.5


def test_statistics_missing_line_fails():
    text = STATS.replace("Transient load time = 1.1\n", "")
    with pytest.raises(probe.ProbeError, match="Transient load time"):
        probe.solver_statistics(text)


def test_statistics_garbled_value_fails():
    text = STATS.replace("Transient timepoints = 50", "Transient timepoints = fifty")
    with pytest.raises(probe.ProbeError, match="fifty"):
        probe.solver_statistics(text)


def test_statistics_empty_output_fails():
    with pytest.raises(probe.ProbeError):
        probe.solver_statistics("")


# Gain samples
def test_samples_in_band_pass():
    rows = probe.check_samples(measures(), 1.0, 0.6)
    assert len(rows) == len(probe.SAMPLES)
    assert all(ratio == pytest.approx(0.95) for _, _, ratio in rows)


@pytest.mark.parametrize("ratio", [probe.RATIO_LOW - 0.001, probe.RATIO_HIGH + 0.001])
def test_ratio_just_outside_fails(ratio):
    with pytest.raises(probe.ProbeError, match="ideal gain"):
        probe.check_samples(measures(ratio=ratio), 1.0, 0.6)


@pytest.mark.parametrize("ratio", [probe.RATIO_LOW + 0.001, probe.RATIO_HIGH - 0.001])
def test_ratio_just_inside_passes(ratio):
    probe.check_samples(measures(ratio=ratio), 1.0, 0.6)


def test_code_one_step_off_fails():
    values = measures()
    values["vout35"] /= GAIN
    with pytest.raises(probe.ProbeError, match="cycle 35"):
        probe.check_samples(values, 1.0, 0.6)
    values = measures()
    values["vout20"] *= GAIN
    with pytest.raises(probe.ProbeError, match="cycle 20"):
        probe.check_samples(values, 1.0, 0.6)


def test_inverted_output_fails():
    values = measures()
    values["vout50"] = -values["vout50"]
    with pytest.raises(probe.ProbeError, match="cycle 50"):
        probe.check_samples(values, 1.0, 0.6)


def test_missing_measure_fails():
    values = measures()
    del values["vout44"]
    with pytest.raises(probe.ProbeError, match="vout44"):
        probe.check_samples(values, 1.0, 0.6)
    values = measures()
    del values["vocm59"]
    with pytest.raises(probe.ProbeError, match="vocm59"):
        probe.check_samples(values, 1.0, 0.6)


def test_small_input_is_undecided_and_fails():
    with pytest.raises(probe.ProbeError, match="too small"):
        probe.check_samples(measures(vin=0.009), 1.0, 0.6)


@pytest.mark.parametrize("vocm", [0.6 - probe.COMMON_MODE_ERROR - 0.001,
                                  0.6 + probe.COMMON_MODE_ERROR + 0.001])
def test_common_mode_just_outside_fails(vocm):
    with pytest.raises(probe.ProbeError, match="common mode"):
        probe.check_samples(measures(vocm=vocm), 1.0, 0.6)


# Device count
DECK = """* count
.subckt pair a b
XMn a b 0 0 sg13_lv_nmos w=1u l=0.13u
XMp a b vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
.ends pair
.subckt two a b
X1 a b pair
X2 b a pair
B1 a 0 V = 1
.ends two
Xtop a b two
Xcap a b cap_cmim w=1u l=2u m=1
.include extra.spice
V1 a 0 1
.end
"""


def test_devices_counted_through_subcircuits_and_includes(tmp_path):
    (tmp_path / "extra.spice").write_text("Bx x 0 V = 0\nC1 x 0 1p\n")
    counts = probe.count_devices(DECK, tmp_path)
    assert counts == {"MOS": 4, "MIM": 1, "B": 2, "C": 1, "V": 1}


def test_missing_include_fails(tmp_path):
    with pytest.raises(probe.ProbeError, match="missing"):
        probe.count_devices(DECK, tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "extra.spice").write_text("")
    with pytest.raises(probe.ProbeError, match="unknown subcircuit"):
        probe.count_devices(DECK.replace("Xtop a b two", "Xtop a b three"), tmp_path)


def test_probe_deck_count(root):
    counts = probe.count_devices(probe.DECK.read_text(), probe.FOLDER)
    assert counts["MOS"] == 218
    assert counts["MIM"] == 34


# Time step option
def test_tmax_added():
    assert ".tran 0.1n 3u 0 1n" in probe.with_tmax("x\n.tran 0.1n 3u\n.end\n", "1n")


def test_tmax_without_plain_tran_fails():
    with pytest.raises(probe.ProbeError):
        probe.with_tmax("x\n.tran 0.1n 3u 0 2n\n.end\n", "1n")


# Whole probe on small decks
def small_deck(tmp_path, monkeypatch, text):
    deck = tmp_path / "budget_probe.spice"
    deck.write_text(text)
    monkeypatch.setattr(probe, "DECK", deck)
    monkeypatch.setattr(probe, "FOLDER", tmp_path / "build" / "budget_probe")
    monkeypatch.setattr(probe, "ROOT", tmp_path)


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys, kit):
    small_deck(tmp_path, monkeypatch, "* broken\nXM1 d g 0 0 nokit_nmos w=1u l=1u\n"
                                      "V1 d 0 1\n.tran 1n 10n\n.end\n")
    assert probe.main(["--runs", "1"]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_deck_without_samples_fails(tmp_path, monkeypatch, capsys, kit):
    small_deck(tmp_path, monkeypatch, "* no samples\n.options acct\nV1 a 0 1\nR1 a 0 1k\n"
                                      ".tran 1n 10n\n.meas tran va find v(a) at=5n\n.end\n")
    assert probe.main(["--runs", "1"]) == 1
    assert "vin5 is missing" in capsys.readouterr().err
