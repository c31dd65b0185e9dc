# Constant-gm reference core

import math

import pytest

from incgm import bias, spice


@pytest.fixture(scope="module")
def core(tables, kit):
    found = bias.design(tables, kit)
    print(f"diode {found.width_um:.2f}/{bias.LENGTH_UM} um, R {found.resistor_ohm:.0f} Ohm at tt, 27 C")
    return found


def test_loop_closes_at_its_design_point(core):
    assert core.scale("tt", 27) == pytest.approx(1.0, abs=1e-6)
    assert abs(core.mismatch("tt", 27, bias.CURRENT, core.resistor_ohm)) < 1e-5


def test_current_rises_hot_and_with_low_rppd(core):
    # gm R is held, so the current follows the mobility and the resistor: about T/R in weak inversion
    cold, hot = core.scale("tt", -40), core.scale("tt", 85)
    low, high = core.scale("tt", 85, "bcs"), core.scale("tt", 85, "wcs")
    print(f"-40 C {cold:.3f}, 85 C {hot:.3f}, low rppd {low:.3f}, high rppd {high:.3f}")
    assert 0.7 < cold < 0.9 and 1.1 < hot < 1.3
    assert high < hot < low


def test_resistance_against_the_kit_values(core):
    # rppd: 260, 234 and 286 Ohm per square at typ, bcs and wcs; tc1 170 ppm/K, tc2 0.4 ppm/K2
    assert core.resistance(27, "bcs") / core.resistance(27) == pytest.approx(234 / 260)
    assert core.resistance(27, "wcs") / core.resistance(27) == pytest.approx(286 / 260)
    assert core.resistance(85) / core.resistance(27) == pytest.approx(1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2)


def test_unknown_rppd_corner_fails(core):
    with pytest.raises(bias.BiasError, match="nokit"):
        core.resistance(27, "nokit")


def test_missing_table_fails(kit, tmp_path):
    from incgm import gmid
    with pytest.raises(gmid.GmidError):
        bias.design(gmid.Tables(tmp_path), kit)


@pytest.mark.parametrize("corner, temp, res", [("ss", 85, "bcs"), ("ff", -40, "typ")])
def test_loop_current_against_ngspice(core, kit, tmp_path, corner, temp, res):
    # Force the solved current into the diode, give the K-times device the gate, the resistor and
    # the diode's VDS, and read its current: the two agree where the loop closes
    current = core.current(corner, temp, res)
    resistor = core.resistance(temp, res)
    ratio = bias.RATIO
    deck = "\n".join([
        "* constant-gm core at its solved current",
        f".lib {kit.models}/cornerMOSlv.lib mos_{corner}",
        f".temp {temp}",
        "VDD vdd 0 1.2",
        f"XM1 g g vdd vdd sg13_lv_pmos w={core.width_um:.6g}u l={bias.LENGTH_UM}u ng=1",
        f"I1 g 0 {current:.9g}",
        f"R2 vdd s {resistor:.6g}",
        f"XM2 d g s vdd sg13_lv_pmos w={ratio * core.width_um:.6g}u l={bias.LENGTH_UM}u ng={ratio}",
        "VD d dm 0",
        "BD dm 0 V = v(g) - (v(vdd) - v(s))",
        ".control", "op", "let second = i(vd)", "print second", ".endc", ".end", ""])
    result = spice.run(deck, tmp_path / "run")
    simulated = result.measures["second"]
    print(f"{corner} {temp} C {res}: solved {current * 1e6:.3f} uA, ngspice {simulated * 1e6:.3f} uA")
    assert simulated == pytest.approx(current, rel=0.03)
    assert not math.isclose(simulated, current / 2, rel_tol=0.1)


def test_rppd_temperature_against_ngspice(core, kit, tmp_path):
    # A long rppd in ngspice at 27 and 85 C: the body's change is the core's, contacts aside
    values = {}
    for temp in (27, 85):
        deck = "\n".join([
            "* rppd against temperature",
            f".lib {kit.models}/cornerRES.lib res_typ",
            f".temp {temp}",
            "V1 a 0 1",
            "XR a 0 0 rppd w=0.5u l=40u",
            ".control", "op", "let resistance = 1 / abs(i(v1))", "print resistance", ".endc", ".end", ""])
        values[temp] = spice.run(deck, tmp_path / f"r{temp}").measures["resistance"]
    print(values)
    assert values[85] / values[27] == pytest.approx(core.resistance(85) / core.resistance(27), abs=2e-3)
