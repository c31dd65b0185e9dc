# OTA benches against the sizing's claims and predictions

import json
import re
import shutil

import pytest

from incgm import compare, ota, otasim, pending

PREDICTED = {"gm1_ms": 3.2, "gbw_mhz": 600.0, "t_settle_ns": 14.0, "a0_db_mid": 77.0,
             "a0_db_edge": 77.0, "pm_deg": 84.0, "err_pct_at_t_amp": 0.0015}
PREDICTED.update({f"margin_{name}_mv": 300.0 for name in ota.PLAN})
OFFSETS = {"n": 0.002, "p": 0.003}


def ac_output(**changed):
    figures = {"gm1": 3.2344033e-03, "a0_db": 77.43981, "gbw_hz": 4.126790e+08, "pm_ol_deg": 48.519,
               "gbw_1pole_hz": 5.5195033e+08, "pm_loop_deg": 82.7413, "a0_edge_db": 76.82579,
               "edge_diff": 3.9994851e-01}
    figures.update({f"margin_{name}": 0.3 for name in otasim.MARGINS})
    figures.update(changed)
    return bias_output() + "".join(f"{name} = {value:e}\n" for name, value in figures.items())


def bias_output(off=0, **ratios):
    values = {f"bias_{name}": 1.0 for name in otasim.BRANCHES}
    values.update({f"bias_{name}": value for name, value in ratios.items()})
    return "".join(f"{name} = {value:e}\n" for name, value in values.items()) + f"bias_off = {off}\n"


def step_output(settled=(1, 1, 1, 1), times=(13.9, 14.0, 14.1, 14.2), errors=(4e-4, 4.1e-4, 1e-5, 1e-5)):
    lines = []
    for phase, flag, time, error in zip(otasim.PHASES, settled, times, errors):
        lines += [f"err_pct_{phase} = {error:e}", f"t_settle_ns_{phase} = {time:e}", f"settled_{phase} = {flag:e}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


# Step figures: the greatest wherever it falls

@pytest.mark.parametrize("times, expected", [((15.0, 14.0, 14.1, 14.2), 15.0), ((13.9, 16.0, 14.1, 14.2), 16.0),
                                             ((13.9, 14.0, 17.0, 14.2), 17.0), ((13.9, 14.0, 14.1, 18.0), 18.0)])
def test_settling_time_is_the_greatest_of_every_phase(times, expected):
    raw = otasim.read_figures(step_output(times=times), otasim.STEP_FIGURES, "step")
    assert otasim.step_figures(raw, "step")["t_settle_ns"] == expected


@pytest.mark.parametrize("errors, expected", [((5e-4, 4e-4, 1e-5, 1e-5), 5e-4), ((4e-4, 5e-4, 1e-5, 1e-5), 5e-4),
                                              ((4e-4, 5e-4, 9e-3, 1e-5), 5e-4)])
def test_error_is_the_greatest_of_the_normal_phases(errors, expected):
    # The held phases 3 and 4 settle for longer, so their error at t_amp is no settling error
    raw = otasim.read_figures(step_output(errors=errors), otasim.STEP_FIGURES, "step")
    assert otasim.step_figures(raw, "step")["err_pct"] == expected


def test_unsettled_phase_fails():
    raw = otasim.read_figures(step_output((1, 1, 0, 1)), otasim.STEP_FIGURES, "step")
    with pytest.raises(otasim.OtasimError, match="amplify phase 3 does not stay"):
        otasim.step_figures(raw, "step")


# The bias judged by its branch currents

def test_bias_within_its_windows_passes():
    otasim.check_bias(bias_output(tail=1.099, boostp_a=0.801), "ac")


@pytest.mark.parametrize("ratios, branch", [({"sink_a": 1.101}, "sink_a"), ({"tail": 0.899}, "tail"),
                                            ({"boostn_b": 1.201}, "boostn_b"), ({"foldp_a": 0.799}, "foldp_a"),
                                            ({"sink_b": 0.0}, "sink_b")])
def test_bias_just_past_its_window_fails(ratios, branch):
    with pytest.raises(otasim.OtasimError, match=f"bias is off, {branch} carries"):
        otasim.check_bias(bias_output(**ratios), "ac")


@pytest.mark.parametrize("order", [1, -1])
def test_bias_names_the_worst_branch_in_both_orders(order):
    ratios = dict([("sink_a", 0.5), ("cas_b", 1.3)][::order])
    with pytest.raises(otasim.OtasimError, match="sink_a carries 0.500"):
        otasim.check_bias(bias_output(**ratios), "ac")


def test_bias_the_bench_found_off_fails():
    with pytest.raises(otasim.OtasimError, match="found its bias off"):
        otasim.check_bias(bias_output(off=1), "ac")


def test_missing_or_garbled_bias_fails():
    with pytest.raises(otasim.OtasimError, match="no value for bias_tail"):
        otasim.check_bias(bias_output().replace("bias_tail", "bias_tial"), "ac")
    with pytest.raises(otasim.OtasimError, match="is not a number"):
        otasim.check_bias(bias_output().replace("bias_off = 0", "bias_off = nan"), "ac")


# Figures, claims and rows

STEPS = {0: {"t_settle_ns": 14.0, "err_pct": 4e-4}, 7: {"t_settle_ns": 14.1, "err_pct": 4e-4},
         15: {"t_settle_ns": 14.2, "err_pct": 4e-4}}


def rows(ac=None, steps=None, predicted=PREDICTED):
    ac = otasim.read_figures(ac or ac_output(), otasim.AC_FIGURES, "ac")
    return otasim.compare_condition("tt 27 C 1.2 V", predicted, OFFSETS, ac, steps or STEPS)


def test_a_clean_condition_passes_with_its_listed_miss():
    # The fixture's crossing lies 31.2 % below the predicted GBW, within the row's range
    report = compare.Report(rows(), expected=otasim.expected_rows(["tt 27 C 1.2 V"], [0, 7, 15]))
    for line in report.lines():
        print(line)
    assert report.passed
    assert [row.figure for row in report.rows if row.excused] == ["ugf_mhz"]
    assert ("tt 27 C 1.2 V", "ugf_mhz") in otasim.expected_rows(["tt 27 C 1.2 V"], [0, 7, 15])


def ugf_row(gbw_hz):
    return next(row for row in rows(ac_output(gbw_hz=gbw_hz)) if row.figure == "ugf_mhz")


@pytest.mark.parametrize("error_pct, verdict", [(-31.2, "listed miss"), (-35.4, "listed miss"), (-29.6, "listed miss"),
                                                (-35.6, "MISS"), (-29.4, "MISS"), (-24.9, "PASS"),
                                                (24.9, "PASS"), (32.0, "MISS"), (-60.0, "MISS")])
def test_crossing_within_the_limit_or_its_listed_range(tmp_path, monkeypatch, error_pct, verdict):
    # A row that states 30 to 35 % below the predicted 600 MHz, read to the whole percent
    listing = tmp_path / "pending"
    listing.write_text(f"{otasim.UGF_ROW}  listed miss: 30 to 35 % below (range ugf_mhz: -35 to -30 %)\n")
    monkeypatch.setattr(pending, "PATH", listing)
    row = ugf_row(600e6 * (1 + error_pct / 100))
    print(f"{error_pct:+.1f} %: {row.verdict()}")
    assert row.verdict().startswith(verdict)


def test_extracted_crossing_takes_the_row_it_is_given(tmp_path, monkeypatch):
    # 47 % below is the extracted OTA's listed miss and a MISS on the schematic, and 29 % the other way
    listing = tmp_path / "pending"
    listing.write_text(f"{otasim.UGF_ROW}  listed miss (range ugf_mhz: -31 to -27 %)\n"
                       f"{otasim.EXTRACTED_UGF_ROW}  listed miss (range ugf_mhz: -48 to -46 %)\n")
    monkeypatch.setattr(pending, "PATH", listing)
    ac = otasim.read_figures(ac_output(gbw_hz=0.53 * PREDICTED["gbw_mhz"] * 1e6), otasim.AC_FIGURES_EXTRACTED, "ac")
    extracted = otasim.compare_condition("tt 27 C 1.2 V", PREDICTED, OFFSETS, ac, STEPS, extracted=True,
                                         ugf_row=otasim.EXTRACTED_UGF_ROW)
    schematic = otasim.compare_condition("tt 27 C 1.2 V", PREDICTED, OFFSETS,
                                         otasim.read_figures(ac_output(gbw_hz=0.53 * PREDICTED["gbw_mhz"] * 1e6),
                                                             otasim.AC_FIGURES, "ac"), STEPS)
    crossing = {name: next(row for row in rows if row.figure == "ugf_mhz")
                for name, rows in (("extracted", extracted), ("schematic", schematic))}
    assert crossing["extracted"].verdict().startswith("listed miss")
    assert crossing["schematic"].verdict().startswith("MISS")


def test_crossing_mutated_to_minus_half_the_gbw_fails():
    # The row once printed -0.5 times the crossing, -206 MHz, as a listed miss
    row = ugf_row(-0.5 * 4.126790e+08)
    assert row.simulated == pytest.approx(-206.3, abs=0.1)
    report = compare.Report(rows(ac_output(gbw_hz=-0.5 * 4.126790e+08)))
    assert not report.passed and [miss.figure for miss in report.misses] == ["ugf_mhz"]


def test_crossing_without_its_row_is_held_to_the_limit(tmp_path, monkeypatch):
    listing = tmp_path / "pending"
    listing.write_text("incgm:check:other  listed miss: something else entirely\n")
    monkeypatch.setattr(pending, "PATH", listing)
    row = ugf_row(4.126790e+08)
    assert not row.listed and row.verdict() == "MISS"


def test_an_unreadable_row_stops_the_check(tmp_path, monkeypatch):
    listing = tmp_path / "pending"
    listing.write_text(f"{otasim.UGF_ROW}  listed miss: (range ugf_mhz -35 to -30 %)\n")
    monkeypatch.setattr(pending, "PATH", listing)
    with pytest.raises(otasim.OtasimError, match="is not \\(range"):
        rows()


@pytest.mark.parametrize("figure, value", [("a0_db", 69.99), ("a0_edge_db", 59.99), ("pm_loop_deg", 59.9)])
def test_gain_and_phase_margin_just_below_their_limits_fail(figure, value):
    report = compare.Report(rows(ac_output(**{figure: value})))
    assert [row.figure for row in report.misses] == [figure]


def test_margin_claim_is_the_need_or_the_prediction_less_its_allowance():
    # m4 keeps 20 mV plus three sigma of booster_p's 3 mV: 29 mV, when its prediction allows it
    need = 1e3 * ota.margin_need(OFFSETS, "m4")
    assert need == pytest.approx(29.0)
    ample = {row.figure: row for row in rows(ac_output(margin_m4b=0.0291))}
    assert ample["margin_m4b_mv"].holds()
    assert not {row.figure: row for row in rows(ac_output(margin_m4b=0.0289))}["margin_m4b_mv"].holds()

    # With 25 mV predicted, the claim is 21 mV (4 mV allowance)
    short = dict(PREDICTED, margin_m4_mv=25.0)
    assert {row.figure: row for row in rows(ac_output(margin_m4b=0.0211), predicted=short)}["margin_m4b_mv"].holds()
    assert not {row.figure: row for row in rows(ac_output(margin_m4b=0.0209), predicted=short)}["margin_m4b_mv"].holds()


def test_missing_figure_fails():
    with pytest.raises(otasim.OtasimError, match="no value for gbw_hz"):
        otasim.read_figures(ac_output().replace("gbw_hz", "gbw"), otasim.AC_FIGURES, "ac")


@pytest.mark.parametrize("garbled, message", [
    ("gbw_hz = 4.12679O+08", "is not a number"),
    ("gbw_hz = nan", "is not a number"),
    ("Error: measure  gbw_hz  when(WHEN) : out of interval", "ngspice reports"),
])
def test_garbled_output_fails(garbled, message):
    text = ac_output().replace("gbw_hz = 4.126790e+08", garbled)
    with pytest.raises(otasim.OtasimError, match=message):
        otasim.read_figures(text, otasim.AC_FIGURES, "ac")


@pytest.mark.parametrize("reached, passes", [(0.3961, True), (0.4039, True), (0.3959, False),
                                             (0.4041, False), (0.0, False)])
def test_swing_edge_must_be_reached(reached, passes):
    if passes:
        otasim.check_edge(reached, 0.4, "ac")
    else:
        with pytest.raises(otasim.OtasimError, match="edge figures are undecided"):
            otasim.check_edge(reached, 0.4, "ac")


def test_missing_prediction_fails():
    ac = otasim.read_figures(ac_output(), otasim.AC_FIGURES, "ac")
    with pytest.raises(otasim.OtasimError, match="no gbw_mhz"):
        otasim.compare_condition("tt", {k: v for k, v in PREDICTED.items() if k != "gbw_mhz"}, OFFSETS, ac, STEPS)


@pytest.mark.parametrize("slow_code", [0, 7, 15])
def test_settling_is_judged_at_every_code(slow_code):
    steps = {code: dict(figures, t_settle_ns=17.6 if code == slow_code else 14.0) for code, figures in STEPS.items()}
    report = compare.Report(rows(steps=steps))
    assert [row.figure for row in report.misses] == [f"t_settle_ns_c{slow_code}"]


def test_a_code_left_out_is_missing():
    steps = {code: figures for code, figures in STEPS.items() if code != 7}
    report = compare.Report(rows(steps=steps), expected=otasim.expected_rows(["tt 27 C 1.2 V"], [0, 7, 15]))
    assert report.missing == [("tt 27 C 1.2 V", "t_settle_ns_c7")] and not report.passed


@pytest.mark.parametrize("bits, codes", [(2, [0, 1, 3]), (3, [0, 3, 7]), (4, [0, 7, 15]), (6, [0, 31, 63])])
def test_settling_codes(bits, codes):
    assert otasim.settling_codes(bits) == codes


# Decks and inputs

TARGETS = {"ota_fc.spice": "netlist/ota_fc.spice", "caparray.spice": "netlist/caparray.spice",
           "params.spice": "design/pga1db/params.spice", "select.spice": "design/pga1db/select.spice",
           "bias_cgm.spice": "netlist/bias_cgm.spice"}
BENCHES = "design/pga1db/benches"


def copied_design(tmp_path, root, *leave_out):
    design = tmp_path / "design"
    shutil.copytree(root / "design/pga1db", design)
    for name in leave_out:
        (design / name).unlink()
    return design


def test_deck_points_at_the_files_and_condition(tmp_path, spec):
    condition = ota.Condition("sf", -40, spec.vdd_min, "wcs")
    text = otasim.deck(f"{BENCHES}/ota_step.spice", condition, TARGETS,
                       {"t_hold": 1.1e-7, "expect_tail": 3.3e-4, "code_under_test": 15, "gain_code": 5.62})
    assert ".lib cornerMOSlv.lib mos_sf\n" in text and ".temp -40\n" in text
    assert ".lib cornerRES.lib res_wcs\n" in text
    assert ".param t_hold = 1.1e-07\n" in text and ".param expect_tail = 0.00033\n" in text
    assert ".param code_under_test = 15\n" in text and ".param gain_code = 5.62\n" in text
    assert "netlist/bias_cgm.spice\n" in text and "../" not in text
    bench = tmp_path / "ota_ac.spice"
    bench.write_text(open(f"{BENCHES}/ota_ac.spice").read().replace(".include ../../../netlist/bias_cgm.spice\n", ""))
    with pytest.raises(otasim.OtasimError, match="no .include of bias_cgm.spice"):
        otasim.deck(bench, condition, TARGETS, {})


def test_branches_expected_from_the_bias_prediction():
    # The cascodes and booster branches carry what their lines leave them
    figures = {"ota_m0_ua": 340.0, "ota_m6_ua": 250.0, "ota_bn0_ua": 34.0, "ota_bn6_ua": 31.0,
               "ota_bp0_ua": 29.0, "ota_bp6_ua": 30.0}
    expected = otasim.expected_branches(figures, "tt")
    assert expected["expect_cas"] == pytest.approx(80e-6)
    assert expected["expect_boostn"] == pytest.approx(14e-6)
    assert expected["expect_boostp"] == pytest.approx(15.5e-6)
    del figures["ota_bp6_ua"]
    with pytest.raises(otasim.OtasimError, match="no ota_bp6_ua"):
        otasim.expected_branches(figures, "tt")


def test_gain_at_each_code_against_a_hand_calculation(spec):
    # Code k samples C0 to Ck, a^k C0, on Cf = C0: 10^(k/20) within the quantisation
    gains = otasim.code_gains(spec, "design/pga1db/params.json")
    assert gains == pytest.approx([10 ** (code / 20) for code in range(16)], rel=1e-3)


def test_missing_prediction_file_fails(tmp_path, root):
    design = copied_design(tmp_path, root, "predicted.json")
    with pytest.raises(otasim.OtasimError, match="cannot read the predictions"):
        otasim.check(["tt 27 C 1.2 V"], design=design, folder=tmp_path / "run")


@pytest.mark.parametrize("sample", [True, False])
def test_cut_prediction_file_cannot_run(tmp_path, root, capsys, sample):
    # predicted.json cut to {"conditions": is no verdict of FAIL, which a listed row could excuse
    design = copied_design(tmp_path, root)
    (design / "predicted.json").write_text('{"conditions": ')
    status = otasim.main(["--design", str(design), "--folder", str(tmp_path / "run")]
                         + (["--sample"] if sample else ["--conditions", "tt 27 C 1.2 V"]))
    out = capsys.readouterr()
    assert status == compare.CANNOT_RUN and out.out.splitlines()[-1] == "otasim ota_fc: CANNOT RUN"
    assert "not JSON" in out.err


def test_missing_bench_fails(tmp_path, root):
    design = copied_design(tmp_path, root, "benches/ota_step.spice")
    with pytest.raises(otasim.OtasimError, match="ota_step.spice: missing"):
        otasim.check(["tt 27 C 1.2 V"], design=design, folder=tmp_path / "run")


def test_unknown_condition_fails(tmp_path):
    with pytest.raises(otasim.OtasimError, match="no bench condition tt 30 C"):
        otasim.check(["tt 30 C 1.2 V"], folder=tmp_path / "run")


def test_design_without_offsets_fails(tmp_path, root):
    design = copied_design(tmp_path, root)
    (design / "params.json").write_text('{"ota": {"offsets_mv": {"n": 1.0}}}')
    with pytest.raises(otasim.OtasimError, match="not for every booster"):
        otasim.check(["tt 27 C 1.2 V"], design=design, folder=tmp_path / "run")


@pytest.mark.parametrize("slowest", ["ss 85 C 1.08 V", "ff -40 C 1.08 V wcs rppd"])
def test_sample_is_tt_and_the_slowest(tmp_path, root, spec, slowest):
    design = copied_design(tmp_path, root)
    data = json.loads((design / "predicted.json").read_text())
    for label, figures in data["conditions"].items():
        figures["t_settle_ns"] = 20.0 if label == slowest else 10.0
    (design / "predicted.json").write_text(json.dumps(data))
    assert otasim.sample_labels(spec, design / "predicted.json") == ["tt 27 C 1.2 V", slowest]


def test_conditions_are_the_corners_and_crossings(spec):
    labels = [condition.label for condition in otasim.bench_conditions(spec)]
    assert len(labels) == 5 + 8 + 8 and len(set(labels)) == len(labels)
    assert "ss -40 C 1.08 V" in labels and "ff 85 C 1.08 V bcs rppd" in labels and "tt 27 C 1.2 V" in labels


# The benches in ngspice

SAMPLE = ["tt 27 C 1.2 V", "ss -40 C 1.08 V", "ff 85 C 1.08 V bcs rppd"]


def test_benches_hold_at_a_corner_and_two_crossings(tmp_path, kit):
    print("running ota_ac and ota_step at " + ", ".join(SAMPLE))
    report = otasim.check(SAMPLE, folder=tmp_path / "run")
    for line in report.lines():
        print(line)
    assert report.passed, report.problems + [f"{row.where} {row.figure}" for row in report.misses]


def test_halved_tail_leg_is_caught(tmp_path, root, kit):
    # A bias whose tail master gets half its leg must fail the branch currents, not pass slow
    text = (root / "netlist/bias_cgm.spice").read_text()
    line = re.search(r"^XLP .*$", text, re.MULTILINE).group(0)
    count = int(re.search(r"ng=(\d+)", line).group(1))
    width = float(re.search(r"w=(\S+)", line).group(1))
    halved = line.replace(f"ng={count}", f"ng={count // 2}").replace(
        re.search(r"w=(\S+)", line).group(0), f"w={width / count * (count // 2):.6g}")
    copy = tmp_path / "bias_cgm.spice"
    copy.write_text(text.replace(line, halved))
    report = otasim.check(["tt 27 C 1.2 V"], bias=copy, folder=tmp_path / "run", codes=[0])
    print(report.problems)
    assert not report.passed
    assert any("the bias is off" in problem for problem in report.problems)


# The benches on an extracted netlist

@pytest.mark.parametrize("ratio, passes", [(0.901, True), (1.099, True), (0.899, False), (1.101, False)])
def test_supply_window_edges(ratio, passes):
    output = f"supply_ratio = {ratio}\nbias_off = 0\n"
    if passes:
        otasim.check_supply(output, "ac")
    else:
        with pytest.raises(otasim.OtasimError, match="the bias is off, the OTA draws"):
            otasim.check_supply(output, "ac")


def test_supply_check_needs_its_figures():
    with pytest.raises(otasim.OtasimError, match="no value for supply_ratio"):
        otasim.check_supply("bias_off = 0\n", "ac")
    with pytest.raises(otasim.OtasimError, match="the bias is off"):
        otasim.check_supply("supply_ratio = 1.0\nbias_off = 1\n", "ac")


def test_extracted_rows_leave_out_the_probes(tmp_path, monkeypatch):
    # The extracted crossing, 47 % below the prediction, within its own row's range
    listing = tmp_path / "pending"
    listing.write_text(f"{otasim.EXTRACTED_UGF_ROW}  listed miss (range ugf_mhz: -48 to -46 %)\n")
    monkeypatch.setattr(pending, "PATH", listing)
    ac = otasim.read_figures(ac_output(gbw_hz=0.53 * PREDICTED["gbw_mhz"] * 1e6), otasim.AC_FIGURES_EXTRACTED, "ac")
    rows = otasim.compare_condition("tt 27 C 1.2 V", PREDICTED, OFFSETS, ac, STEPS, extracted=True,
                                    ugf_row=otasim.EXTRACTED_UGF_ROW)
    figures = {row.figure for row in rows}
    assert "gm1_ms" not in figures and not any(figure.startswith("margin_") for figure in figures)
    report = compare.Report(rows, expected=otasim.expected_rows(["tt 27 C 1.2 V"], [0, 7, 15], extracted=True))
    assert report.passed


def test_extracted_conditions_are_the_corners_and_crossings(spec):
    labels = [condition.label for condition in otasim.extracted_conditions(spec)]
    assert len(labels) == 13 and "ff -40 C 1.08 V" in labels and "ss 85 C 1.08 V" in labels
    assert not any("rppd" in label for label in labels)


def test_unknown_code_fails(tmp_path):
    with pytest.raises(otasim.OtasimError, match="the settling codes are 0, 7, 15"):
        otasim.check(["tt 27 C 1.2 V"], codes=[3], folder=tmp_path / "run")


def test_bias_nodes_from_their_rails():
    # PMOS lines and vrefp are predicted as drops from VDD, the rest from VSS
    figures = {key: 300.0 for _, key, _ in otasim.BIAS_NODES}
    nodes = otasim.bias_nodes(figures, 1.08, "tt")
    assert nodes["node_vbp"] == pytest.approx(0.78) and nodes["node_vbn"] == pytest.approx(0.3)
    assert nodes["node_vrefp"] == pytest.approx(0.78) and nodes["node_vrefn"] == pytest.approx(0.3)
    del figures["bias_v_vcpb_mv"]
    with pytest.raises(otasim.OtasimError, match="no bias_v_vcpb_mv"):
        otasim.bias_nodes(figures, 1.08, "tt")
