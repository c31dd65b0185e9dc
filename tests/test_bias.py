# Constant-gm bias

import json
import math
import re

import pytest

from incgm import bias, ota, spice


@pytest.fixture(scope="module")
def core(tables, kit):
    found = bias.design(tables, kit, 1.2)
    print(f"diode {found.width_um:.2f}/{bias.LENGTH_UM} um, mirror {found.mirror_um:.2f}/"
          f"{bias.MIRROR_LENGTH_UM} um, R {found.resistor_ohm:.0f} Ohm at tt, 27 C")
    return found


@pytest.fixture(scope="module")
def committed(root, spec, kit, tables):
    design, _ = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    return design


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


def test_level_barely_follows_the_rppd_corner(core):
    # I R is what the levels are made of: the loop's current goes as 1/R, so the product holds
    spread = [core.level_ratio("ss", 85, res, 1.08) for res in ("bcs", "typ", "wcs")]
    print("I R at ss, 85 C, 1.08 V by rppd corner: " + ", ".join(f"{value:.4f}" for value in spread))
    assert max(spread) / min(spread) < 1.03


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
        bias.design(gmid.Tables(tmp_path), kit, 1.2)


def core_deck(core, kit, corner, temp, vdd, res):
    """The loop alone with its mirror: P1, P2 on the resistor, N1 and N2."""
    return "\n".join([
        "* constant-gm core",
        f".lib {kit.models}/cornerMOSlv.lib mos_{corner}",
        f".lib {kit.models}/cornerRES.lib res_{res}",
        f".temp {temp}",
        f"VDD vdd 0 {vdd}",
        f"XP1 pg pg vdd vdd sg13_lv_pmos w={core.width_um:.6g}u l={bias.LENGTH_UM}u "
        f"ng={round(core.width_um / bias.MIRROR_FINGER_UM)}",
        f"XP2 ng pg rs vdd sg13_lv_pmos w={bias.RATIO * core.width_um:.6g}u l={bias.LENGTH_UM}u "
        f"ng={bias.RATIO * round(core.width_um / bias.MIRROR_FINGER_UM)}",
        f"RR vdd rs {core.resistance(temp, res):.6g}",
        f"XN1 ng ng 0 0 sg13_lv_nmos w={core.mirror_um:.6g}u l={bias.MIRROR_LENGTH_UM}u "
        f"ng={round(core.mirror_um / bias.MIRROR_FINGER_UM)}",
        f"XN2 pg ng 0 0 sg13_lv_nmos w={core.mirror_um:.6g}u l={bias.MIRROR_LENGTH_UM}u "
        f"ng={round(core.mirror_um / bias.MIRROR_FINGER_UM)}",
        ".nodeset v(pg)={:.4f} v(ng)=0.3".format(vdd - 0.45),
        ".control", "op", "let second = -i(vdd)", "print second", ".endc", ".end", ""])


@pytest.mark.parametrize("corner, temp, vdd, res", [("ss", 85, 1.2, "bcs"), ("ff", -40, 1.08, "typ"),
                                                    ("tt", 27, 1.32, "wcs")])
def test_loop_current_against_ngspice(core, kit, tmp_path, corner, temp, vdd, res):
    # The whole loop in ngspice, started near its conducting point, against the solved branches
    state = core.state(corner, temp, res, vdd)
    result = spice.run(core_deck(core, kit, corner, temp, vdd, res), tmp_path / "run")
    simulated = result.measures["second"]
    solved = state["i1"] + state["i2"]
    print(f"{corner} {temp} C {vdd} V {res}: solved {solved * 1e6:.3f} uA, ngspice {simulated * 1e6:.3f} uA")
    assert simulated == pytest.approx(solved, rel=0.05)
    assert not math.isclose(simulated, solved / 2, rel_tol=0.1)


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


# The sized block

def test_every_device_sized_once(committed):
    block = committed.bias
    assert set(block.parts) == set(bias.TOPOLOGY)
    assert set(block.resistors) == set(bias.RESISTOR_NETS)
    for name, part in block.parts.items():
        assert part.kind == bias.TOPOLOGY[name][0], name
        assert part.w_um > 0 and part.l_um > 0 and part.ng >= 1, name


def test_mirrors_share_one_finger(committed):
    # The kit's lv devices carry a current per um that depends on the finger, so every leg and
    # its reference have MIRROR_FINGER_UM fingers
    for name, part in committed.bias.parts.items():
        if name in bias.MIRRORED or name.startswith("l"):
            assert part.w_um / part.ng == pytest.approx(bias.MIRROR_FINGER_UM), name


def test_masters_are_ota_fingers_at_least_four_down(committed):
    for line in bias.LINES:
        device = committed.devices[line.devices[0]]
        master = committed.bias.parts[line.master]
        assert master.l_um == device.l_um
        assert master.w_um / master.ng == pytest.approx(device.w_um / device.ng)
        assert device.ng / master.ng >= bias.MASTER_LEAST_RATIO, line.net


def test_levels_sit_at_their_values_at_tt(committed):
    typical = ota.Condition("tt", 27, 1.2)
    out = bias.predict(committed.bias, committed.devices, typical, *committed.tails)
    for name, (value, _) in committed.bias.levels.items():
        print(f"{name}: {1e3 * out['levels'][name]:.2f} mV for {1e3 * value:.2f} mV")
        assert out["levels"][name] == pytest.approx(value, abs=1e-3)


def test_legs_carry_their_targets_at_tt(committed):
    # Whole fingers of 2.5 um leave each line within a few percent of its OTA device's current
    typical = ota.Condition("tt", 27, 1.2)
    out = bias.predict(committed.bias, committed.devices, typical, *committed.tails)
    for line in bias.LINES:
        name = line.devices[0]
        error = out[f"ota_{name}"] / committed.devices[name].current - 1
        print(f"{line.net}: {name} {1e6 * out[f'ota_{name}']:.2f} uA, {100 * error:+.2f} %")
        assert abs(error) < 0.06


def test_subckt_holds_every_device_and_body(committed):
    text = bias.subckt(committed.bias)
    names = re.findall(r"^X(\S+)", text, re.MULTILINE)
    bodies = sum(r.bodies for r in committed.bias.resistors.values())
    assert len(names) == len(bias.TOPOLOGY) + bodies == len(set(names))
    assert text.splitlines()[0] == ".subckt bias_cgm " + " ".join(bias.PORTS)


def test_params_json_records_the_block(root):
    record = json.loads((root / "design/pga1db/params.json").read_text())["ota"]["bias"]
    assert set(record["parts"]) == set(bias.TOPOLOGY)
    assert set(record["resistors"]) == set(bias.RESISTOR_NETS)


def test_vbcm_carries_the_cmfb_switched_capacitors(root, kit, committed):
    # vbcm meets no gate of the OTA: the sample-phase switches put one Cs per output on it, whose
    # other plate sits on vcm, and the sources' gates (m3, 12.8 pF) hang on cmfb
    text = (root / "netlist/ota_fc.spice").read_text().split(".subckt ota_fc", 1)[1].split(".ends", 1)[0]
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    mos = [card for card in cards if len(card) > 5 and card[5] in (bias.NMOS, bias.PMOS)]
    assert mos and not [card[0] for card in mos if card[2] == "vbcm"]
    switched = {card[1] if card[3] == "vbcm" else card[3] for card in mos if "vbcm" in (card[1], card[3])}
    plates = [card for card in cards if "cap_cmim" in card and switched & set(card[1:3])]
    print(f"vbcm switches onto {', '.join(sorted(switched))}, plates of {', '.join(card[0] for card in plates)}")
    assert len(switched) == len(plates) == bias.SWITCHED_LOADS["vbcm"] == 2

    # Two capacitors of 30 fF against the sizing's load and the drawn MIMs
    load, rail = bias.port_loads(committed.devices)["vbcm"]
    m3 = committed.devices["m3"]
    gates = 2 * m3.w_um * m3.l_um * 17.5e-15
    drawn = 2 * kit.mim_capacitance(*committed.cmfb["cs"]) * 1e-15
    print(f"vbcm: {load * 1e15:.2f} fF to {rail}, drawn {drawn * 1e15:.2f} fF, m3's gates {gates * 1e12:.3f} pF")
    assert 2 * ota.CMFB_CS_FF == 60.0
    assert 1e15 * load == pytest.approx(60.0, rel=1e-9)
    assert 1e15 * load == pytest.approx(1e15 * drawn, rel=0.01) and rail == "VDD"
    assert load < gates / 100


def core_tables(committed, corner, temp):
    return {kind: committed.bias.core.tables.get(kind, corner, temp) for kind in (bias.NMOS, bias.PMOS)}


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.2), ("ss", -40, 1.08), ("ff", 85, 1.32)])
def test_core_relaxes_within_its_band_from_any_overdrive(committed, corner, temp, vdd):
    # From a large overdrive the core takes about tau ln(101); from none it would take nothing
    block = committed.bias
    state = block.core.state(corner, temp, "typ", vdd)
    relaxed = bias.relaxation(block, core_tables(committed, corner, temp), state, vdd)
    print(f"{corner}, {temp} C, {vdd} V: the core relaxes in {relaxed * 1e9:.1f} ns")
    assert 400e-9 < relaxed < 800e-9


def test_core_without_its_resistor_has_no_relaxation(committed):
    # No drop across r leaves P2 four times P1's gm, a loop gain above 1
    block = committed.bias
    state = dict(block.core.state("tt", 27, "typ", 1.2), drop=0.0)
    with pytest.raises(bias.BiasError, match="loop gain"):
        bias.relaxation(block, core_tables(committed, "tt", 27), state, 1.2)


def test_supply_budget_at_the_hottest_low_rppd(root):
    # Row 5 is budgeted at 85 C with low rppd at the nominal supply: the OTA and the bias
    # together stay below the 1.5 mA limit with room for the switches and clocks
    data = json.loads((root / "design/pga1db/predicted.json").read_text())["conditions"]
    hot = {label: figures["total_ua"] for label, figures in data.items() if "85 C 1.2 V bcs" in label}
    worst = max(hot, key=hot.get)
    print(f"most current: {hot[worst]:.1f} uA at {worst}")
    assert len(hot) == 5 and hot[worst] < 1500
