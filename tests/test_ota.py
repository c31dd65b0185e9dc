# OTA sizing

import dataclasses
import math

import pytest

from incgm import gmid, ota


@pytest.fixture(scope="module")
def design(spec, kit, tables):
    sized = ota.size(spec, kit, tables)
    print(f"ID1 {sized.id1 * 1e6:.1f} uA, L1 {sized.l1} um, gm/ID {sized.gm_id1:g}, "
          f"C0 {sized.array.c0_ff:.2f} fF, worst {sized.worst.label}")
    return sized


def narrow(monkeypatch, design):
    """Search only the chosen input pair, so a test sizes in seconds."""
    monkeypatch.setattr(ota, "INPUT_LENGTHS", (design.l1,))
    monkeypatch.setattr(ota, "INPUT_GM_ID", (design.gm_id1,))


def test_every_condition_settles_within_its_share(design, spec):
    plan = ota.budget(spec)
    share = plan["t_amp"] * (1 - ota.SWITCH_SHARE) / math.log(1 / plan["eps"])
    for condition in ota.conditions(spec):
        figures = ota.settle(design, design.model, spec, condition)
        assert figures["tau"] <= share * 1.0001, condition.label
    # A current 1 % lower misses at the worst guard condition
    guard = [ota.Condition(c, t, spec.vdd_min) for c in ota.CORNERS for t in (27, 85)]
    lower = ota.finish(design.model, spec, design.array, design.id1 / 1.01, design.l1, design.gm_id1)
    assert ota.short_of(design.model, spec, lower, guard) > 1.0


def test_prediction_matches_its_own_formulas(design, spec):
    # tau = CL,eff / (beta gm1) and GBW = gm1 / (2 pi CL,eff), recomputed from the parts
    condition = ota.Condition("tt", 27, spec.vdd)
    figures = ota.predict(design, design.model, spec, condition)
    gm1 = figures["gm1_ms"] * 1e-3
    cl_eff = figures["cl_eff_ff"] * 1e-15
    assert figures["tau_ns"] == pytest.approx(1e9 * cl_eff / (figures["beta"] * gm1), rel=1e-6)
    assert figures["gbw_mhz"] == pytest.approx(1e-6 * gm1 / (2 * math.pi * cl_eff), rel=1e-6)
    cf = design.array.feedback.drawn_ff
    c_sum = design.array.summing_ff() + figures["cin_ff"] + ota.WIRING_SUM_FF
    assert figures["beta"] == pytest.approx(cf / c_sum, rel=1e-6)
    print(figures)


def test_dc_gain_targets(design, spec):
    # At least 70 dB at mid-swing and 60 dB at the swing edges, at vdd_min and 85 C
    for corner in ota.CORNERS:
        figures = ota.predict(design, design.model, spec, ota.Condition(corner, 85, spec.vdd_min))
        print(corner, round(figures["a0_db_mid"], 1), round(figures["a0_db_edge"], 1))
        assert figures["a0_db_mid"] >= 70.0
        assert figures["a0_db_edge"] >= 60.0


def test_booster_between_crossover_and_fold_pole(design, spec):
    figures = ota.predict(design, design.model, spec, ota.Condition("tt", 27, spec.vdd))
    assert figures["closed_loop_mhz"] < figures["booster_ugf_mhz"] < figures["pole_x_mhz"]


def test_headroom_at_every_extreme(design, spec):
    problems, margins = ota.check_headroom(design.model, spec, design)
    assert problems == []
    assert min(margins.values()) >= ota.MARGIN_V - 1e-9
    assert len(margins) == len(ota.EXTREMES) * 2 * len(ota.PLAN)


def test_headroom_just_past_the_margin_fails(design, spec):
    # Raise vcm until the tightest top-edge margin is just under MARGIN_V
    _, margins = ota.check_headroom(design.model, spec, design)
    top = min(margin for (name, _, _, sign), margin in margins.items() if sign > 0 and name == "m4")
    slack = top - ota.MARGIN_V
    assert ota.check_headroom(design.model, dataclasses.replace(spec, vcm=spec.vcm + slack - 0.002),
                              design)[0] == []
    problems, _ = ota.check_headroom(design.model, dataclasses.replace(spec, vcm=spec.vcm + slack + 0.002),
                                     design)
    assert any(problem.startswith("m4 ") for problem in problems)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_both_orders(design, spec, order):
    listed = ota.conditions(spec)[::order]
    worst, tau = gmid.worst(listed, lambda c: ota.settle(design, design.model, spec, c)["tau"], pick=max)
    assert worst == design.worst
    assert all(ota.settle(design, design.model, spec, c)["tau"] <= tau for c in listed)


def test_current_within_its_share(design, spec):
    assert design.supply_current <= ota.CURRENT_SHARE * spec.idd_max_ma * 1e-3


def test_current_limit_just_past_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    fixed = dataclasses.replace(spec, c0_ff=design.array.c0_ff, noise_uv=None)
    needed = ota.size(fixed, kit, tables).supply_current
    limit_ma = needed * 1e3 / ota.CURRENT_SHARE
    ota.size(dataclasses.replace(fixed, idd_max_ma=limit_ma * 1.001), kit, tables)
    with pytest.raises(ota.OtaError, match="more than"):
        ota.size(dataclasses.replace(fixed, idd_max_ma=limit_ma * 0.999), kit, tables)


def test_load_that_cannot_settle_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    heavy = dataclasses.replace(spec, load_pf=20.0, c0_ff=design.array.c0_ff, noise_uv=None)
    with pytest.raises(ota.OtaError, match="no input pair settles"):
        ota.size(heavy, kit, tables)


def test_swing_that_cannot_fit_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    wide = dataclasses.replace(spec, swing_vpp=1.0, c0_ff=design.array.c0_ff, noise_uv=None)
    with pytest.raises(ota.OtaError, match="the swing does not fit"):
        ota.size(wide, kit, tables)


def test_c0_below_the_array_least_fails(design, spec, kit, tables, monkeypatch):
    narrow(monkeypatch, design)
    with pytest.raises(ota.OtaError, match="below the least"):
        ota.size(dataclasses.replace(spec, c0_ff=30.0, noise_uv=None), kit, tables)


def test_fingers_stay_narrow(design):
    for device in design.devices.values():
        assert device.w_um / device.ng <= ota.FINGER_UM + 1e-9
        assert device.w_um / device.ng >= ota.LEAST_WIDTH_UM - 1e-9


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
