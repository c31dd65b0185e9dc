# OTA sizing

import dataclasses
import json
import math
import re

import pytest

from incgm import compare, ota


@pytest.fixture(scope="module")
def committed(root, spec, kit, tables):
    """The committed design, read back from params.json with its figures worked out again."""
    design, lookup = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    print(f"ID1 {design.id1 * 1e6:.1f} uA, L1 {design.l1} um, gm/ID {design.gm_id1:g}, "
          f"C0 {design.array.c0_ff:.2f} fF, worst {design.worst.label}")
    return design, lookup


@pytest.fixture(scope="module")
def design(committed):
    return committed[0]


@pytest.fixture(scope="module")
def lookup(committed):
    return committed[1]


def narrow(monkeypatch, design):
    """Search only the chosen input pair, so a test sizes in seconds."""
    monkeypatch.setattr(ota, "INPUT_LENGTHS", (design.l1,))
    monkeypatch.setattr(ota, "INPUT_GM_ID", (design.gm_id1,))


def test_committed_predictions_are_the_design_s(design, root):
    # predicted.json must be what the committed sizes give, or a bench compares against stale
    # figures. The look-ups are cached by rounded current density, so the order of evaluation
    # moves the last digits.
    committed = json.loads((root / "design/pga1db/predicted.json").read_text())["conditions"]
    assert set(committed) == set(design.predictions)
    for label, figures in design.predictions.items():
        for key, value in figures.items():
            assert committed[label][key] == pytest.approx(value, rel=1e-4, abs=1e-4), (label, key)


def test_every_condition_settles_within_its_share(design, lookup, spec, kit):
    plan = ota.budget(spec)
    share = plan["t_amp"] * (1 - ota.SWITCH_SHARE) / math.log(1 / plan["eps"])
    for condition in ota.guard_conditions(spec):
        figures = ota.settle(design, lookup, spec, condition)
        assert figures["tau"] <= share * 1.0001, condition.label

    # A current 1 % lower misses at the worst guard condition
    lower = ota.size_boosters(lookup, spec, kit, design.core, design.array, design.id1 / 1.01,
                              design.l1, design.gm_id1)
    overrun, where = ota.settling_overrun(lookup, spec, lower, ota.guard_conditions(spec))
    print(f"1 % less current overruns by {overrun:.4f} at {where.label}")
    assert overrun > 1.0


def test_slewing_past_the_phase_is_an_infinite_overrun(design, lookup, spec):
    # A 20 V step cannot slew within 24 ns on 160 uA into a pF, and leaves no time for linear settling
    wide = dataclasses.replace(spec, swing_vpp=40.0)
    overrun, where = ota.settling_overrun(lookup, wide, design, [ota.Condition("tt", 27, spec.vdd)])
    assert overrun == math.inf and where.corner == "tt"


def test_feedback_factor_against_a_hand_calculation(design, spec, root):
    # Cf and every segment sit on the summing node: (1 + a^15) C0 with a = 10^(1/20), so
    # 6.6234 C0, plus the input pair's gate, 10 fF of wiring and the open reset switch
    condition = ota.Condition("tt", 27, spec.vdd)
    figures = design.predictions[condition.label]
    c0 = design.array.c0_ff
    summing = 6.6234 * c0
    reset = json.loads((root / "design/pga1db/params.json").read_text())["stage"]["switch_ff"]["sum"]
    beta = design.array.feedback.drawn_ff / (summing + figures["cin_ff"] + 10.0 + reset)
    print(f"beta {figures['beta']:.5f} against {beta:.5f} from the hand calculation")
    assert figures["beta"] == pytest.approx(beta, rel=2e-3)
    assert 0.05 < beta < 0.15


@pytest.mark.xfail(strict=True, reason="listed miss: with the bias block's own levels m5 and m6 sit 0.2 to 0.5 mV "
                   "and bn5 4.1 mV under the 24 mV floor at 85 C, 1.08 V (signoff/pending incgm:check:ota_bias_floor)")
def test_gains_and_margins_hold_at_every_crossing(design, lookup, spec):
    problems, margins, _ = ota.check_margins(lookup, spec, design)
    assert problems == []
    assert len(margins) == len(ota.crossings(spec, ota.RESISTORS)) * 2 * len(ota.PLAN)
    for (name, condition, sign), margin in margins.items():
        assert ota.margin_claim(design.offsets, name, margin) >= ota.MARGIN_V - 1e-9, (name, condition.label)


def test_every_margin_under_the_floor_is_recorded(design, lookup, spec):
    # The floor misses the design records are exactly what the check finds, and the gains hold
    problems, margins, _ = ota.check_margins(lookup, spec, design)
    print("\n".join(problems))
    assert problems == design.floor_misses
    assert not any("DC gain" in problem for problem in problems)
    assert len(margins) == len(ota.crossings(spec, ota.RESISTORS)) * 2 * len(ota.PLAN)


def test_swing_just_past_the_floor_fails(design, lookup, spec):
    # Raise vcm until the tightest top-edge margin of m4 is just under its floor
    _, margins, _ = ota.check_margins(lookup, spec, design)
    top = min(margin for (name, _, sign), margin in margins.items() if sign > 0 and name == "m4")
    slack = top - ota.allowance("m4") - ota.MARGIN_V
    inside = dataclasses.replace(spec, vcm=spec.vcm + slack - 0.002)
    outside = dataclasses.replace(spec, vcm=spec.vcm + slack + 0.002)
    assert not any(problem.startswith("m4 ") for problem in ota.check_margins(lookup, inside, design)[0])
    problems, _, _ = ota.check_margins(lookup, outside, design)
    assert any(problem.startswith("m4 ") for problem in problems)


def test_shortfalls_against_the_offset_need_are_listed(design, root):
    # The need is 20 mV plus three sigma of the booster offset; every shortfall names its device,
    # and predicted.json lists them as the sizing found them
    committed = json.loads((root / "design/pga1db/predicted.json").read_text())["shortfalls"]
    assert committed == design.shortfalls
    assert design.shortfalls, "the listed miss incgm:check:ota_offset_headroom has no figures"
    for text in design.shortfalls:
        assert text.split()[0] in ota.BOOSTED
    assert design.offsets["n"] > 0 and design.offsets["p"] > 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_both_orders(design, lookup, spec, order):
    listed = ota.conditions(spec)[::order]
    worst, tau = compare.worst(listed, lambda c: ota.settle(design, lookup, spec, c)["tau"], pick=max)
    assert worst == design.worst
    assert all(ota.settle(design, lookup, spec, c)["tau"] <= tau for c in listed)


@pytest.mark.parametrize("order", [1, -1])
def test_best_pair_takes_the_least_current_in_both_orders(monkeypatch, spec, order):
    currents = {(0.13, 20.0): 160e-6, (0.18, 16.0): 150e-6, (0.25, 12.0): 150e-6, (0.13, 8.0): None}
    misses = {(0.13, 8.0): ota.Miss(1.5, "slow"), (0.13, 9.0): ota.Miss(1.2, "closer")}
    monkeypatch.setattr(ota, "solve_current", lambda *args, **kwargs: (currents.get((args[5], args[6])),
                                                                       misses.get((args[5], args[6]))))
    candidates = list(currents)[::order]
    best, miss = ota.best_pair(None, spec, None, None, None, candidates, [])
    first_of_tie = (0.18, 16.0) if order == 1 else (0.25, 12.0)
    assert best == (150e-6, *first_of_tie) and miss is None

    # Without a settling pair, the closest miss in either order
    best, miss = ota.best_pair(None, spec, None, None, None, list(misses)[::order], [])
    assert best is None and miss.text == "L1 = 0.13 um, gm/ID 9: closer"


# The C0 walk, with the pair search stood in by a current or a miss for each C0

def walk(monkeypatch, spec, kit, outcome, area=lambda c0: 0.0):
    monkeypatch.setattr(ota, "best_pair", lambda lookup, spec, kit, core, array, *rest: outcome(array.c0_ff))
    monkeypatch.setattr(ota, "arrays_area", lambda array, kit: area(array.c0_ff))
    least = 37.5
    ladder = [least * ota.C0_STEP ** step for step in range(ota.C0_STEPS)]
    return least, ota.search_c0(None, spec, kit, None, ladder, [], [(0.13, 20.0)])


def test_c0_walk_goes_on_past_the_old_ladder_while_the_current_falls(monkeypatch, spec, kit):
    # Nothing settles below 4 times the least C0; the current is least at 8 times
    def outcome(c0):
        ratio = c0 / 37.5
        if ratio < 4:
            return None, ota.Miss(5 / ratio, "too slow")
        return (100e-6 * (1 + (math.log(ratio / 8)) ** 2), 0.13, 20.0), None
    least, (chosen, closest, stop) = walk(monkeypatch, spec, kit, outcome)
    print(stop)
    assert chosen[0].c0_ff / least == pytest.approx(8, rel=0.1) and closest is None
    assert stop.startswith("the current rises past C0")


def test_c0_walk_stops_when_settling_gets_no_closer(monkeypatch, spec, kit):
    # The miss is least at 3 times the least C0, where beta stops paying for the load
    least, (chosen, closest, stop) = walk(
        monkeypatch, spec, kit, lambda c0: (None, ota.Miss(2 + abs(math.log(c0 / 37.5 / 3)), "too slow")))
    assert chosen is None and closest[0] / least == pytest.approx(3, rel=0.1)
    assert stop.startswith(f"settling got no closer in {ota.C0_WORSE_STEPS} steps past C0 = {closest[0]:.2f} fF")


def test_c0_walk_stops_at_the_area_limit(monkeypatch, spec, kit):
    limit = ota.AREA_SHARE * spec.area_max_um2
    least, (chosen, closest, stop) = walk(
        monkeypatch, spec, kit, lambda c0: (None, ota.Miss(1e3 / c0, "too slow")),
        area=lambda c0: limit * c0 / (6 * 37.5))
    assert chosen is None and closest[0] < 6 * least <= closest[0] * ota.C0_STEP ** 2
    assert "more than 0.6 of the 30000 um2 area limit" in stop


def test_walk_limits_are_one_grid_for_every_limit(spec):
    tight = ota.walk_limits(dataclasses.replace(spec, idd_max_ma=1.5))
    loose = ota.walk_limits(dataclasses.replace(spec, idd_max_ma=2.0))
    step = 10 ** (1 / ota.LIMIT_STEPS_PER_DECADE)
    assert 1.5e-3 / step < tight[0] <= 1.5e-3 and 2.0e-3 / step < loose[0] <= 2.0e-3
    assert all(high > low for high, low in zip(tight, tight[1:]))
    # Every walk of the tighter limit that the looser one reaches is the same walk
    reached = [limit for limit in tight if limit >= loose[-1]]
    assert reached and all(any(math.isclose(limit, other, rel_tol=1e-12) for other in loose) for limit in reached)


def sized_under(monkeypatch, spec, kit, idd_max_ma):
    """Size with the walk and the fit stood in: under a walk limit of 1.95 mA or more the walk
    chooses a design that needs 1.933 mA, below it one that needs 1.682 mA."""
    needs = {"A": 1.933e-3, "B": 1.682e-3}
    monkeypatch.setattr(ota, "walk_ceiling", lambda lookup, spec, core, limit: limit)
    monkeypatch.setattr(ota, "search_c0", lambda lookup, spec, kit, core, ladder, guard, candidates, ceiling, **rest:
                        ((None, "A" if ceiling >= 1.95e-3 else "B"), None, "stand-in"))

    def fitting(lookup, spec, kit, core, chosen, guard, everything, limit, strict, ceiling):
        name = chosen[1]
        if needs[name] > limit:
            raise ota.OtaError(f"design {name} needs {1e3 * needs[name]:.3f} mA")
        return dataclasses.make_dataclass("Chosen", ["name", ("floor_misses", list, None)])(name), []
    monkeypatch.setattr(ota, "fitting_design", fitting)
    monkeypatch.setattr(ota, "with_bias", lambda design, lookup, spec, kit: design)
    loose = dataclasses.replace(spec, idd_max_ma=idd_max_ma, noise_uv=None)
    return ota.size_with(loose, kit, None, None, strict=True).name


@pytest.mark.parametrize("idd_max_ma, chosen", [(2.0, "B"), (2.3, "A"), (2.28, "A"), (1.999, "B")])
def test_a_looser_limit_sizes_what_a_tighter_one_sized(monkeypatch, spec, kit, idd_max_ma, chosen):
    # At 2 mA the first walk's design needs more than 0.85 of the limit, and a walk under a
    # lower limit finds one that fits
    assert sized_under(monkeypatch, spec, kit, idd_max_ma) == chosen


def test_the_spec_limits_refusal_is_given_when_no_walk_fits(monkeypatch, spec, kit):
    # Every walk chooses B at 1.9 mA, which needs more than 0.85 of it
    with pytest.raises(ota.OtaError, match="design B needs 1.682 mA"):
        sized_under(monkeypatch, spec, kit, 1.9)


def test_slewing_past_the_phase_names_the_binding_constraint(design, lookup, spec):
    wide = dataclasses.replace(spec, swing_vpp=40.0)
    miss = ota.settling_miss(lookup, wide, design, [ota.Condition("tt", 27, spec.vdd)])
    print(miss.text)
    assert re.fullmatch(r"slewing takes \d+\.\d ns of the 24\.0 ns amplify phase at tt 27 C 1\.2 V", miss.text)
    assert miss.score > 1e3


def test_top_current_is_where_the_supply_meets_the_limit(design, lookup, spec):
    # The design rebuilt at the ceiling draws the OTA's share of the limit, branch by branch:
    # the tail, both sources and both boosters' branches at the worst condition
    top = ota.top_current(lookup, spec, design.core, design.ib, design.l1, design.gm_id1)
    devices = ota.build_devices(lookup, top, ota.CAS_RATIO * top, design.ib, design.l1, design.gm_id1)
    at_top = dataclasses.replace(design, devices=devices)
    drawn, where = ota.most_current(at_top, spec)
    scaled = ota.scaled_devices(devices, design.core, where)
    branches = (scaled["m0"].current + 2 * scaled["m3"].current
                + 2 * (scaled["bn0"].current + 2 * scaled["bn3"].current + 2 * scaled["bp6"].current))
    print(f"ID1 {1e6 * design.id1:.1f} uA, ceiling {1e6 * top:.1f} uA, drawing {1e3 * drawn:.4f} mA at {where.label}")
    assert branches == pytest.approx(0.85 * 1.5e-3, rel=1e-4)
    assert drawn == pytest.approx(branches, rel=1e-9)

    # The tail and the two sources alone, 3 ID1 at the bias's greatest scale, would allow far more
    factor = max(design.core.scale(corner, temp, res) for corner in ota.CORNERS for temp in ota.TEMPS
                 for res in ("typ", "bcs"))
    assert design.id1 < top < 0.9 * 0.85 * 1.5e-3 / 3 / factor


def test_top_current_follows_the_limit(design, lookup, spec):
    # Half the limit leaves less than half the ceiling, because the boosters' current is held
    top = ota.top_current(lookup, spec, design.core, design.ib, design.l1, design.gm_id1)
    lower = ota.top_current(lookup, dataclasses.replace(spec, idd_max_ma=spec.idd_max_ma / 2), design.core,
                            design.ib, design.l1, design.gm_id1)
    assert lower < top / 2


def test_bias_scales_the_currents(design, spec):
    typical = ota.Condition("tt", 27, spec.vdd)
    hot = ota.Condition("tt", 85, spec.vdd)
    low = ota.Condition("tt", 85, spec.vdd, "bcs")
    assert design.scale(typical) == pytest.approx(1.0, abs=1e-6)
    assert design.scale(low) > design.scale(hot) > 1.0 > design.scale(ota.Condition("tt", -40, spec.vdd))
    # Each line carries what the bias block predicts for it; the pair halves the tail
    scaled = ota.scaled_devices(design.devices, design.core, hot)
    block = ota.bias.predict(design.bias, design.devices, hot, *design.tails)
    assert scaled["m0"].current == pytest.approx(block["ota_m0"])
    assert scaled["m1"].current == pytest.approx(block["ota_m0"] / 2)
    assert scaled["m5"].current == pytest.approx(block["ota_m6"] - block["ota_m0"] / 2)


def test_current_within_its_share(design, spec):
    drawn, where = ota.most_current(design, spec)
    print(f"{drawn * 1e3:.3f} mA at {where.label}")
    assert drawn <= ota.CURRENT_SHARE * spec.idd_max_ma * 1e-3


def test_current_limit_just_past_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    fixed = dataclasses.replace(spec, c0_ff=design.array.c0_ff, noise_uv=None)
    sized = ota.size(fixed, kit, tables)
    # The OTA and its bias at their share of the limit bind here, a hair before the OTA's own
    # share on the first pass's currents
    limit_ma = 1e3 * ota.most_total(sized, fixed)[0] / ota.SUPPLY_SHARE
    print(f"limit {limit_ma:.4f} mA; the OTA alone needs {1e3 * ota.most_current(sized, fixed)[0]:.4f} mA")
    ota.size(dataclasses.replace(fixed, idd_max_ma=limit_ma * 1.001), kit, tables)
    with pytest.raises(ota.OtaError, match="more than"):
        ota.size(dataclasses.replace(fixed, idd_max_ma=limit_ma * 0.999), kit, tables)


def test_load_that_cannot_settle_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    heavy = dataclasses.replace(spec, load_pf=20.0, c0_ff=design.array.c0_ff, noise_uv=None)
    with pytest.raises(ota.OtaError, match="no input pair settles") as error:
        ota.size(heavy, kit, tables)
    print(error.value)
    assert re.search(r"with a 20 pF load and C0 = 107.09 fF; the closest, at C0 = 107.09 fF and ID1 = "
                     r"\d+\.\d uA, where the OTA with its least boosters draws 0.85 of 1.496 mA, is L1 = 0.13 um, gm/ID 20: "
                     r"(slewing takes|the time constant is) .* at \w\w -?\d+ C 1.08 V", str(error.value))


def test_swing_that_cannot_fit_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    wide = dataclasses.replace(spec, swing_vpp=1.0, c0_ff=design.array.c0_ff, noise_uv=None)
    with pytest.raises(ota.OtaError, match="the swing does not fit"):
        ota.size(wide, kit, tables)


def test_c0_below_the_array_least_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    with pytest.raises(ota.OtaError, match="below the least"):
        ota.size(dataclasses.replace(spec, c0_ff=30.0, noise_uv=None), kit, tables)


def test_missing_tables_are_no_design_miss(design, spec, kit, tmp_path, monkeypatch):
    from incgm import gmid
    narrow(monkeypatch, design)
    with pytest.raises(ota.TableError, match="sg13_lv"):
        ota.size(dataclasses.replace(spec, c0_ff=design.array.c0_ff, noise_uv=None), kit,
                 gmid.Tables(tmp_path / "none"))


def test_fingers_stay_narrow(design):
    for device in design.devices.values():
        assert device.w_um / device.ng <= ota.FINGER_UM + 1e-9
        assert device.w_um / device.ng >= ota.LEAST_WIDTH_UM - 1e-9


def test_garbled_design_file_fails(root, spec, kit, tables, tmp_path):
    data = json.loads((root / "design/pga1db/params.json").read_text())
    del data["ota"]["devices"]["m4"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ota.OtaError, match="m4 differ"):
        ota.load(path, spec, kit, tables)
    path.write_text("{")
    with pytest.raises(ota.OtaError, match="not a sized OTA"):
        ota.load(path, spec, kit, tables)
    with pytest.raises(ota.OtaError, match="cannot read"):
        ota.load(tmp_path / "absent.json", spec, kit, tables)


def test_spec_file_with_an_unmeetable_load_writes_nothing(design, root, tmp_path, monkeypatch, capsys):
    from incgm import cli
    narrow(monkeypatch, design)
    text = (root / "specs/pga1db.toml").read_text().replace("load_pf = 0.5 ", "load_pf = 20.0 ")
    assert "load_pf = 20.0" in text
    path = tmp_path / "heavy.toml"
    path.write_text(text)
    out = tmp_path / "design"
    code = cli.main(["size", str(path), "--out", str(out), "--tables", str(root / "build/gmid")])
    assert code == 2
    assert "no input pair settles" in capsys.readouterr().err
    assert not out.exists()


def test_settling_band_comes_from_the_spec(design, lookup, spec):
    # A band five times tighter adds ln(5) time constants to the predicted settling
    condition = ota.Condition("tt", 27, spec.vdd)
    loose = ota.predict(design, lookup, spec, condition)
    tight = ota.predict(design, lookup, dataclasses.replace(spec, settling_pct=0.02), condition)
    assert tight["t_settle_ns"] - loose["t_settle_ns"] == pytest.approx(loose["tau_ns"] * math.log(5), rel=1e-6)


# Levels as the bias block makes them

def test_unmixed_level_follows_current_times_resistor(design, lookup, spec):
    # A fold level has no diode share: its value at tt, 27 C times the core's I R ratio
    hot = ota.Condition("ss", 85, spec.vdd_min, "bcs")
    model = dataclasses.replace(design, core=design.core.core)
    expected = design.levels.vfoldn * design.core.core.level_ratio("ss", 85, "bcs", spec.vdd_min)
    assert ota.level_at(model, lookup, "vfoldn", hot) == pytest.approx(expected)


def test_mixed_level_holds_its_value_at_tt_and_moves_less_than_i_r(design, lookup, spec):
    # The diode's share is CTAT, so a mixed level rises less from -40 to 85 C than I R alone
    model = dataclasses.replace(design, core=design.core.core)
    typical = ota.Condition("tt", 27, spec.vdd)
    level0, mix = design.levels.vrefn, design.levels.mix["vrefn"]
    assert ota.level_at(model, lookup, "vrefn", typical) == pytest.approx(level0, abs=2e-4)
    cold, hot = (ota.Condition("tt", temp, spec.vdd) for temp in (-40, 85))
    mixed = ota.level_at(model, lookup, "vrefn", hot) / ota.level_at(model, lookup, "vrefn", cold)
    plain = ota.level_at(model, lookup, "vrefn", hot, level0, 0.0) / ota.level_at(model, lookup, "vrefn", cold, level0, 0.0)
    print(f"mix {mix}: hot over cold {mixed:.3f}, I R alone {plain:.3f}")
    assert 0 < mix < 1 and 1.0 < mixed < plain


def test_the_block_s_own_levels_stand_in_for_the_model(design, lookup, spec):
    # Through its own block the design reads each level as the block predicts it
    hot = ota.Condition("ff", 85, spec.vdd_min, "bcs")
    block = ota.bias.predict(design.bias, design.devices, hot, *design.tails)
    assert ota.level_at(design, lookup, "vrefn", hot) == pytest.approx(block["levels"]["vrefn"])


def test_lines_carry_the_block_s_currents(design, spec):
    # At tt, 27 C each line gives its OTA device the sized current within the legs' whole fingers
    typical = ota.Condition("tt", 27, spec.vdd)
    for name in ota.LINE_DEVICES:
        factor = design.core.line_factor(name, typical)
        print(f"{name}: {factor:.4f}")
        assert factor == pytest.approx(1.0, abs=0.06)
