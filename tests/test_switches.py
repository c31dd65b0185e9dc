# Transmission-gate switches

import json
import math

import pytest

from incgm import caps, gmid, ota, spice, switches


def sized(root):
    record = json.loads((root / "design/pga1db/params.json").read_text())
    gm1 = ota.design_gm1(record["ota"]["id1_ua"] * 1e-6, record["ota"]["gm_id1"])
    return record["caps"]["c0_ff"], gm1


@pytest.fixture(scope="module")
def plan(root, spec, kit, tables):
    c0, gm1 = sized(root)
    return switches.plan(spec, tables, caps.design(spec, kit, c0_ff=c0), gm1)


def gate_pair_deck(kit, w_n, w_p, volts):
    """A gate pair fully on at ss, -40 C, 1.08 V with 0.1 mV across it at volts."""
    pmos = f"XP a 0 b vdd sg13_lv_pmos w={w_p}u l=0.13u ng={max(1, round(w_p / 5))}" if w_p else ""
    return "\n".join([
        "* gate pair on-resistance",
        f".lib {kit.models}/cornerMOSlv.lib mos_ss",
        ".temp -40",
        "VDD vdd 0 1.08",
        f"VA a 0 {volts}",
        f"VB b 0 {volts + 1e-4}",
        f"XN a vdd b 0 sg13_lv_nmos w={w_n}u l=0.13u ng={max(1, round(w_n / 5))}",
        pmos,
        ".control", "op", "let resistance = -0.1m / i(VB)", "print resistance", ".endc", ".end", ""])


def fingers(width):
    return switches.whole(width)[1] if width else 0


# The tables give the conductance at VDS = 0, so ngspice puts only 0.1 mV across the pair: at
# ss, -40 C the devices sit near threshold, and 8 mV across them (1 uA through 10/10 um) already
# reads 8.4 % more resistance
@pytest.mark.parametrize("w_n, w_p", [(10.0, 10.0), (0.67, 0.67), (2.0, 2.0), (1.0, 0.0)])
def test_on_resistance_against_ngspice(kit, tables, tmp_path, w_n, w_p):
    # Whole fingers, narrow single fingers between and on the tabled widths, and an NMOS alone, at
    # vcm, where a gate pair conducts least at 1.08 V
    predicted = switches.on_resistance(tables, "ss", -40, 1.08, 0.54, w_n, w_p, fingers(w_n), fingers(w_p))
    simulated = spice.run(gate_pair_deck(kit, w_n, w_p, 0.54), tmp_path / "run").measures["resistance"]
    print(f"{w_n}/{w_p} um at 0.54 V: predicted {predicted / 1e3:.2f} kOhm, ngspice {simulated / 1e3:.2f} kOhm")
    assert simulated == pytest.approx(predicted, rel=0.08)


def test_worst_resistance_is_picked_in_either_range(tables):
    # The pair is weakest just above mid-supply: rising in one range and falling in the other,
    # the worst must come out as the largest of the points either way
    for low, high in ((0.30, 0.54), (0.58, 0.82)):
        worst, where = switches.worst_resistance(tables, "ss", -40, 1.08, low, high, 5.0, 5.0, 1, 1)
        points = [low + (high - low) * index / (switches.POINTS - 1) for index in range(switches.POINTS)]
        values = {volts: switches.on_resistance(tables, "ss", -40, 1.08, volts, 5.0, 5.0, 1, 1) for volts in points}
        print(f"{low} to {high} V: worst {worst / 1e3:.2f} kOhm at {where:.3f} V")
        assert worst == max(values.values()) and values[where] == worst
        assert where == pytest.approx(high if low < 0.5 else low)


def narrower(found, ratio):
    """The drawn pair one step narrower: 5 nm on a narrow finger, a finger off whole ones."""
    w_n, _, ng_n, _ = found
    return switches.pair(w_n - (switches.GRID_UM if ng_n == 1 else switches.FINGER_UM), ratio)


@pytest.mark.parametrize("target, low, high", [(20e3, 0.54, 0.54), (60e3, 0.34, 0.74), (8e3, 0.54, 0.54)])
def test_a_switch_meets_its_target_and_is_the_narrowest(tables, target, low, high):
    # A narrow NMOS at vcm, a narrow pair over the input's range, and whole fingers
    switch = switches.size(tables, 1.08, "vcm", "c7", low, high, target)
    total = switch.w_n_um + switch.w_p_um
    print(f"{target / 1e3:g} kOhm: {switch.w_n_um}/{switch.w_p_um} um in {switch.ng_n}/{switch.ng_p} fingers, "
          f"{switch.worst_ohm / 1e3:.2f} kOhm")
    assert switch.worst_ohm <= target
    for ratio in switches.RATIOS:
        found = switches.narrowest(tables, 1.08, low, high, target, ratio)
        if found is None:
            continue
        assert found[0] + found[1] >= total - 1e-9
        if found[0] > switches.LEAST_WIDTH_UM:
            less = narrower(found, ratio)
            assert switches.worst_resistance(tables, "ss", -40, 1.08, low, high, *less)[0] > target, ratio


def test_narrow_resistance_is_not_scaled_from_the_width(tables):
    # Halving a narrow NMOS more than doubles its resistance, because its conductance per um falls
    one = switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 1.0, 0.0, 1, 0)
    two = switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 2.0, 0.0, 1, 0)
    print(f"NMOS alone: 1 um {one / 1e3:.1f} kOhm, 2 um {two / 1e3:.1f} kOhm")
    assert one > 2.5 * two


@pytest.mark.parametrize("reverse", [False, True])
def test_least_total_width_wins_in_either_order(tables, monkeypatch, reverse):
    # The ratios' pairs differ in total width; the least must win whichever ratio comes first.
    # An NMOS alone cannot pass 0.74 V at 1.08 V, so that ratio has no pair
    pairs = {ratio: switches.narrowest(tables, 1.08, 0.34, 0.74, 20e3, ratio) for ratio in switches.RATIOS}
    assert pairs[0.0] is None
    totals = {ratio: found[0] + found[1] for ratio, found in pairs.items() if found}
    best = min(totals.values())
    print({ratio: round(value, 3) for ratio, value in totals.items()})
    assert len(set(totals.values())) > 1 and list(totals.values()).count(best) == 1
    if reverse:
        monkeypatch.setattr(switches, "RATIOS", tuple(reversed(switches.RATIOS)))
    switch = switches.size(tables, 1.08, "select", "c7", 0.34, 0.74, 20e3)
    assert switch.w_n_um + switch.w_p_um == pytest.approx(best)


def test_finger_below_the_least_tabled_width_fails(tables):
    # 0.499 um lies just below the narrow tables' least finger, which is no extrapolation
    assert switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 0.5, 0.5, 1, 1) > 0
    with pytest.raises(gmid.GmidError, match="finger of 0.499 um is narrower than the narrow tables' least, 0.5 um"):
        switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 0.499, 0.5, 1, 1)
    with pytest.raises(gmid.GmidError, match="narrower than"):
        switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 5.0, 0.998, 1, 2)


def test_no_fingers_fails(tables):
    with pytest.raises(switches.SwitchError, match="in 0 fingers is not a device"):
        switches.on_resistance(tables, "ss", -40, 1.08, 0.54, 1.0, 0.0, 0, 0)


def test_summing_reset_is_an_nmos_alone(plan):
    # At vcmi = 0.3 V a PMOS adds capacitance on the summing node and hardly conducts
    reset = next(switch for switch in plan if switch.role == "sum")
    assert reset.w_p_um == 0 and reset.ng_p == 0


def test_every_switch_within_its_time_constant(plan):
    for switch in plan:
        print(f"{switch.role} {switch.segment}: {switch.w_n_um}/{switch.w_p_um} um, "
              f"{switch.worst_ohm / 1e3:.2f} of {switch.target_ohm / 1e3:.2f} kOhm")
        assert switch.worst_ohm <= switch.target_ohm * (1 + 1e-9), (switch.role, switch.segment)


def test_targets_against_a_hand_calculation(plan, root, spec, kit, tables):
    # 20 MS/s, 1 ns non-overlap: a 24 ns amplify phase; half the 0.1 % band gives ln(2000) = 7.6009
    c0, gm1 = sized(root)
    array = caps.design(spec, kit, c0_ff=c0)
    drawn = {segment.name: segment.drawn_ff * 1e-15 for segment in array.columns}
    held = 0.2 * 24e-9 / math.log(2000)
    sampling = (24e-9 - 0.5e-9) / math.log(2000)
    by_role = {(switch.role, switch.segment): switch for switch in plan}
    print(f"held {held * 1e12:.1f} ps, sampling {sampling * 1e12:.1f} ps")
    assert by_role["vcm", "c7"].target_ohm == pytest.approx(held / drawn["c7"], rel=1e-9)
    assert by_role["select", "c7"].target_ohm == pytest.approx(0.3 * sampling / drawn["c7"], rel=1e-9)
    assert by_role["idle", "c7"].target_ohm == pytest.approx(0.75 * sampling / drawn["c7"], rel=1e-9)
    load = 0.5e-12 + drawn["cf"]
    summing = sum(drawn.values())
    expected = min(0.25 * sampling / summing, 0.25 * load / (1.2 * gm1 * drawn["cf"]))
    assert by_role["sum", "vcmi"].target_ohm == pytest.approx(expected, rel=1e-9)
    hold = 1.2 * gm1 * by_role["sum", "vcmi"].worst_ohm * drawn["cf"]
    assert by_role["out", "vcm"].target_ohm == pytest.approx(sampling / (load + 110e-15 + hold), rel=1e-9)

    # The bus switch drives every segment at the top code, the open switches on the bus and itself
    sampled = sum(value for name, value in drawn.items() if name != "cf")
    opened = [switch for switch in plan if switch.role == "select" or switch.role in ("vcm", "bus") and switch.segment == "c0"]
    on_bus = sum(switches.off_capacitance(tables, switch, spec.vcm, spec.vdd) for switch in opened)
    print(f"bus: {sampled * 1e15:.1f} fF sampled, {on_bus * 1e15:.1f} fF of open switches")
    assert by_role["bus", "c0"].target_ohm == pytest.approx(0.45 * sampling / (sampled + on_bus), rel=1e-6)


def test_vcm_switches_cover_the_plate_travel(plan, root, spec, kit):
    # C0 comes back from the whole input swing at code 0, a segment from its lowest code's input
    c0, _ = sized(root)
    array = caps.design(spec, kit, c0_ff=c0)
    for code, segment in enumerate(array.segments):
        switch = next(s for s in plan if s.role == "vcm" and s.segment == segment.name)
        travel = 0.2 * array.feedback.drawn_ff / array.sampled_ff(code)
        assert switch.high_v - spec.vcm == pytest.approx(travel) and spec.vcm - switch.low_v == pytest.approx(travel)
    assert next(s for s in plan if s.role == "vcm" and s.segment == "c0").high_v == pytest.approx(0.74)


def test_off_capacitance_against_the_tables(tables):
    switch = switches.Switch("out", "vcm", 20.0, 10.0, 4, 2, 0.34, 0.74, 1.0, 1.0)
    nmos = tables.get("sg13_lv_nmos", "tt", 27).lookup("cdd", 0.13, 0.0, 0.0, 0.54)
    pmos = tables.get("sg13_lv_pmos", "tt", 27).lookup("cdd", 0.13, 0.0, 0.0, 1.2 - 0.54)
    value = switches.off_capacitance(tables, switch, 0.54, 1.2)
    print(f"{value * 1e15:.2f} fF, {nmos * 1e15:.3f} and {pmos * 1e15:.3f} fF/um")
    assert value == pytest.approx(20 * nmos + 10 * pmos, rel=1e-9, abs=0)
    assert 0.3e-15 < nmos < 3e-15 and 0.3e-15 < pmos < 3e-15


def test_off_capacitance_of_narrow_fingers(tables):
    # A narrow finger's drain has its own capacitance per um, read from its own table
    switch = switches.Switch("select", "c7", 1.0, 0.75, 1, 1, 0.34, 0.74, 1.0, 1.0)
    nmos = tables.get("sg13_lv_nmos", "tt", 27, 1.0).lookup("cdd", 0.13, 0.0, 0.0, 0.54)
    pmos = tables.get("sg13_lv_pmos", "tt", 27, 0.75).lookup("cdd", 0.13, 0.0, 0.0, 1.2 - 0.54)
    wide = tables.get("sg13_lv_nmos", "tt", 27).lookup("cdd", 0.13, 0.0, 0.0, 0.54)
    value = switches.off_capacitance(tables, switch, 0.54, 1.2)
    print(f"{value * 1e15:.3f} fF; NMOS {nmos * 1e15:.4f} fF/um at 1 um, {wide * 1e15:.4f} fF/um at 5 um")
    assert value == pytest.approx(1.0 * nmos + 0.75 * pmos, rel=1e-9, abs=0)
    assert nmos != pytest.approx(wide, rel=1e-3, abs=0)


def test_loads_are_the_resets_open_capacitance(root, spec, kit, tables):
    c0, gm1 = sized(root)
    array = caps.design(spec, kit, c0_ff=c0)
    summing, output = switches.loads(spec, tables, array, gm1)
    resets = {switch.role: switch for switch in switches.resets(spec, tables, array, gm1)}
    assert summing == pytest.approx(switches.off_capacitance(tables, resets["sum"], spec.vcmi, spec.vdd), abs=0)
    assert output == pytest.approx(switches.off_capacitance(tables, resets["out"], spec.vcm, spec.vdd), abs=0)
    record = json.loads((root / "design/pga1db/params.json").read_text())["stage"]["switch_ff"]
    assert record == {"sum": pytest.approx(summing * 1e15), "out": pytest.approx(output * 1e15)}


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
