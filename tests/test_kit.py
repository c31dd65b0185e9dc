# Kit rules and the ring gap

import json
import os
import shutil
from pathlib import Path

import pytest

from incgm.kit import Kit, KitError, si_number


def test_rules_from_the_kit(kit):
    print(f"grid {kit.grid}, MIM {kit.mim_area_ff} fF/um2 + {kit.mim_perimeter_ff} fF/um, Mim_i {kit.magic_rules['Mim_i']}")
    assert kit.grid == 0.005
    assert kit.layer("MIM.drawing") == (36, 0)
    assert kit.layer("TopMetal1.drawing") == (126, 0)
    # MIM capacitance: a 10 x 10 um plate is 150 fF of area and 1.6 fF of perimeter
    assert kit.mim_capacitance(10, 10) == pytest.approx(151.6, abs=1e-9)


def test_ring_gap_at_the_plan_width(kit):
    # Metal5: 1.05 um tap, 0.24 um wide-line space, 0.6 um enclosure (1.89 um)
    # TopMetal1: a 1.9 um strap for one TopVia2 over a 1.14 um MIM, twice 0.38 um plus 1.64 um (2.40 um)
    geometry = kit.mim_geometry(1.14)
    print(geometry)
    assert geometry.ring_gap_metal5 == pytest.approx(1.89)
    assert geometry.ring_gap_topmetal1 == pytest.approx(2.40)
    assert geometry.ring_gap == pytest.approx(2.40)
    # The review's 2.14 um came from a 1.64 um strap, which overhangs a 1.14 um MIM by 0.25 um.
    # The TopVia2 landing (0.9 um via, 0.5 um enclosure) widens the strap to 1.9 um, so the same
    # 0.25 um overhang comes at W = 1.4 um: twice 0.25 um plus 1.64 um is 2.14 um, above 1.89 um.
    wide = kit.mim_geometry(1.4)
    print(wide)
    assert wide.strap == pytest.approx(1.9)
    assert wide.overhang == pytest.approx(0.25)
    assert wide.ring_gap_metal5 == pytest.approx(1.89)
    assert wide.ring_gap_topmetal1 == pytest.approx(2.14)
    assert wide.ring_gap == pytest.approx(2.14)


def test_rule_values_behind_the_ring_gap(kit):
    # Read the rule file apart from Kit.rule, for the values the worked gaps above use
    path = Path(os.environ["PDK_ROOT"]) / kit.name / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    rules = json.loads(path.read_text())["drc_rules"]
    expected = {"Mim_a": 1.14, "Mim_b": 0.6, "Mim_c": 0.6, "Mn_e": 0.24, "TM1_a": 1.64, "TM1_b": 1.64,
                "TV1_a": 0.42, "TV1_d": 0.42, "TV2_a": 0.9, "TV2_c": 0.5, "Vn_a": 0.19, "Vn_c1": 0.05}
    for key, value in expected.items():
        print(f"{key} {rules[key]} um")
        assert rules[key] == pytest.approx(value, abs=1e-9), key


def test_width_just_below_mim_a_fails(kit):
    kit.mim_geometry(1.14)
    with pytest.raises(KitError, match="below Mim_a"):
        kit.mim_geometry(1.135)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_file_fails(tmp_path, kit):
    copy = tmp_path / "pdk" / kit.name / "libs.tech" / "klayout" / "tech"
    copy.mkdir(parents=True)
    shutil.copy(kit.file("klayout/tech/sg13g2.lyp"), copy)
    partial = Kit(kit.name, pdk_root=tmp_path / "pdk")
    assert partial.layer("MIM.drawing") == (36, 0)
    with pytest.raises(KitError, match="missing file"):
        partial.rules


def test_garbled_rule_file_fails(tmp_path, kit):
    rules = tmp_path / "pdk" / kit.name / "libs.tech" / "klayout/tech/drc/rule_decks"
    rules.mkdir(parents=True)
    (rules / "sg13g2_tech_default.json").write_text('{"drc_rules": {"grid": 0.005, "Mim_a": ')
    with pytest.raises(KitError, match="cannot read"):
        Kit(kit.name, pdk_root=tmp_path / "pdk").rules


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_si_numbers():
    assert si_number("1.5m") == pytest.approx(1.5e-3)
    assert si_number("40p") == pytest.approx(40e-12)
    with pytest.raises(KitError):
        si_number("40 pF")


def test_resistor_and_mismatch_values_from_the_kit(kit):
    # The kit's rppd: 260 Ohm per square typical, 234 and 286 at its corners; threshold mismatch
    # 3.9 mV um (NMOS) and 2.2 mV um (PMOS)
    assert kit.rppd_sheet == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert kit.rppd_temperature == pytest.approx((170e-6, 0.4e-6))
    assert kit.threshold_mismatch == pytest.approx({"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022})


def test_garbled_resistor_models_fail(tmp_path, kit):
    models = tmp_path / "pdk" / kit.name / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rhigh = 1300\n.ENDL res_typ\n")
    partial = Kit(kit.name, pdk_root=tmp_path / "pdk")
    with pytest.raises(KitError, match="no rsh_rppd in section res_typ"):
        partial.rppd_sheet
    with pytest.raises(KitError, match="missing file"):
        partial.threshold_mismatch
