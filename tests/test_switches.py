# Transmission-gate switches

import json
import math

import pytest

from incgm import caps, gmid, spice, switches


@pytest.fixture(scope="module")
def plan(root, spec, kit, tables):
    c0 = json.loads((root / "design/pga1db/params.json").read_text())["caps"]["c0_ff"]
    return switches.plan(spec, tables, caps.design(spec, kit, c0_ff=c0))


def gate_pair_deck(kit, w_n, w_p, volts):
    """A gate pair fully on at ss, -40 C, 1.08 V, passing 1 uA at volts."""
    pmos = f"XP a 0 b vdd sg13_lv_pmos w={w_p}u l=0.13u ng={max(1, round(w_p / 5))}" if w_p else ""
    return "\n".join([
        "* gate pair on-resistance",
        f".lib {kit.models}/cornerMOSlv.lib mos_ss",
        ".temp -40",
        "VDD vdd 0 1.08",
        f"VA a 0 {volts}",
        "IB a b 1u",
        "RB b 0 1e12",
        f"XN a vdd b 0 sg13_lv_nmos w={w_n}u l=0.13u ng={max(1, round(w_n / 5))}",
        pmos,
        ".control", "op", "let resistance = (v(b) - v(a)) / 1u", "print resistance", ".endc", ".end", ""])


@pytest.mark.parametrize("w_n, w_p", [(10.0, 10.0), (0.67, 0.67)])
def test_on_resistance_against_ngspice(kit, tables, tmp_path, w_n, w_p):
    # Whole fingers and one narrow finger at vcm, where a gate pair conducts least at 1.08 V
    predicted = switches.on_resistance(tables, "ss", -40, 1.08, 0.54, w_n, w_p)
    simulated = spice.run(gate_pair_deck(kit, w_n, w_p, 0.54), tmp_path / "run").measures["resistance"]
    print(f"{w_n}/{w_p} um at 0.54 V: predicted {predicted / 1e3:.2f} kOhm, ngspice {simulated / 1e3:.2f} kOhm")
    assert simulated == pytest.approx(predicted, rel=0.15)
    assert not math.isclose(simulated, 2 * predicted, rel_tol=0.3)


def test_worst_resistance_is_picked_in_either_range(tables):
    # The pair is weakest just above mid-supply: rising in one range and falling in the other,
    # the worst must come out as the largest of the points either way
    for low, high in ((0.30, 0.54), (0.58, 0.82)):
        worst, where = switches.worst_resistance(tables, "ss", -40, 1.08, low, high, 5.0, 5.0)
        points = [low + (high - low) * index / (switches.POINTS - 1) for index in range(switches.POINTS)]
        values = {volts: switches.on_resistance(tables, "ss", -40, 1.08, volts, 5.0, 5.0) for volts in points}
        print(f"{low} to {high} V: worst {worst / 1e3:.2f} kOhm at {where:.3f} V")
        assert worst == max(values.values()) and values[where] == worst
        assert where == pytest.approx(high if low < 0.5 else low)


def test_a_switch_meets_its_target_and_is_the_narrowest(tables):
    switch = switches.size(tables, 1.08, "vcm", "c7", 0.54, 0.54, 20e3)
    assert switch.worst_ohm <= 20e3
    narrower = switches.on_resistance(tables, "ss", -40, 1.08, 0.54, switch.w_n_um * 0.97, switch.w_p_um * 0.97)
    assert narrower > 20e3


def test_summing_reset_is_an_nmos_alone(plan):
    # At vcmi = 0.3 V a PMOS adds capacitance on the summing node and hardly conducts
    reset = next(switch for switch in plan if switch.role == "sum")
    assert reset.w_p_um == 0 and reset.ng_p == 0


def test_every_switch_within_its_time_constant(plan, root, spec, kit):
    c0 = json.loads((root / "design/pga1db/params.json").read_text())["caps"]["c0_ff"]
    array = caps.design(spec, kit, c0_ff=c0)
    by_name = {segment.name: segment.drawn_ff * 1e-15 for segment in array.columns}
    for switch in plan:
        assert switch.worst_ohm <= switch.target_ohm * (1 + 1e-9), (switch.role, switch.segment)
        if switch.role == "vcm":
            tau = switch.worst_ohm * by_name[switch.segment]
            print(f"{switch.segment}: vcm switch {switch.w_n_um}/{switch.w_p_um} um, {tau * 1e12:.0f} ps")
            assert tau <= switch.target_ohm * by_name[switch.segment] * (1 + 1e-9)


def test_impossible_target_fails(tables):
    with pytest.raises(switches.SwitchError, match="cannot be met"):
        switches.size(tables, 1.08, "vcm", "c7", 0.54, 0.54, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(switches.SwitchError, match="no such table"):
        switches.size(gmid.Tables(tmp_path), 1.08, "vcm", "c7", 0.54, 0.54, 20e3)


def test_params_json_records_the_plan(plan, root):
    # incgm size writes the plan it computes; a stale record would size the stage from old figures
    record = json.loads((root / "design/pga1db/params.json").read_text())["switches"]
    assert [(entry["role"], entry["segment"], entry["w_n_um"], entry["w_p_um"]) for entry in record] == \
        [(switch.role, switch.segment, switch.w_n_um, switch.w_p_um) for switch in plan]
