# OTA benches in ngspice against the sizing's predictions

import pytest

from incgm import otasim

AC_OUTPUT = """gm1 = 3.2344033e-03
a0_db               =  7.743981e+01
gbw_hz              =  4.126790e+08
pm_ol_deg = 4.8519000e+01
gbw_1pole_hz = 5.5195033e+08
pm_loop_deg = 8.2741300e+01
a0_edge_db          =  7.682579e+01
edge_diff = 3.9994851e-01
"""
PREDICTED = {"gm1_ms": 3.2, "gbw_mhz": 600.0, "t_settle_ns": 14.0, "a0_db_mid": 77.0,
             "a0_db_edge": 77.0, "pm_deg": 84.0, "err_pct_at_t_amp": 0.0015}


def step_output(settled=(1, 1, 1, 1)):
    lines = []
    for phase, flag in zip(otasim.PHASES, settled):
        lines += [f"err_pct_{phase} = {4e-4 + 1e-5 * phase:e}", f"t_settle_ns_{phase} = {13.9 + 0.1 * phase:e}",
                  f"settled_{phase} = {flag:e}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


# Comparison logic

@pytest.mark.parametrize("simulated, passes", [(12.6, False), (7.4, False), (12.4, True), (7.6, True)])
def test_limit_edges(simulated, passes):
    row = otasim.Row("tt", "t_settle_ns", 10.0, simulated)
    print(row, f"{100 * row.error:+.1f} %")
    assert row.passed() is passes


def test_worst_in_both_orders():
    small = otasim.Row("tt", "gm1_ms", 3.0, 3.3)
    large = otasim.Row("ss", "gbw_mhz", 600.0, 420.0)
    assert otasim.worst([small, large]) is large
    assert otasim.worst([large, small]) is large
    with pytest.raises(otasim.OtasimError):
        otasim.worst([])


def test_figures_compare_by_row():
    ac = otasim.read_figures(AC_OUTPUT, otasim.AC_FIGURES, "ac")
    raw = otasim.read_figures(step_output(), otasim.STEP_FIGURES, "step")
    step = otasim.step_figures(raw, "step")
    assert step["t_settle_ns"] == pytest.approx(14.3) and step["err_pct"] == pytest.approx(4.2e-4)
    rows = otasim.compare("tt", PREDICTED, ac, step)
    for row in rows:
        print(row)
    report = otasim.Report(rows, corners=("tt",))
    # The unity-gain crossing misses; the gain-bandwidth product passes
    assert [row.figure for row in report.misses] == ["ugf_mhz"]
    assert not report.passed
    without = [row for row in rows if row.figure != "ugf_mhz"]
    assert not otasim.Report(without, corners=("tt",)).passed


def test_every_judged_row_passing_passes():
    rows = [otasim.Row("tt", name, 1.0, 1.1) for name, *_ in otasim.JUDGED]
    rows.append(otasim.Row("tt", "pm_deg", 84.0, 48.0, judged=False))
    assert otasim.Report(rows, corners=("tt",)).passed
    assert not otasim.Report(rows, corners=("tt", "ss")).passed
    assert not otasim.Report(rows, ["ngspice: crashed"], corners=("tt",)).passed


def test_missing_figure_fails():
    with pytest.raises(otasim.OtasimError, match="no value for gbw_hz"):
        otasim.read_figures(AC_OUTPUT.replace("gbw_hz", "gbw"), otasim.AC_FIGURES, "ac")


@pytest.mark.parametrize("garbled, message", [
    ("gbw_hz              =  4.12679O+08", "is not a number"),
    ("gbw_hz              =  nan", "is not a number"),
    ("Error: measure  gbw_hz  when(WHEN) : out of interval", "ngspice reports"),
])
def test_garbled_output_fails(garbled, message):
    text = AC_OUTPUT.replace("gbw_hz              =  4.126790e+08", garbled)
    with pytest.raises(otasim.OtasimError, match=message):
        otasim.read_figures(text, otasim.AC_FIGURES, "ac")


@pytest.mark.parametrize("reached, passes", [(0.3961, True), (0.4039, True), (0.3959, False),
                                             (0.4041, False), (0.0, False)])
def test_swing_edge_must_be_reached(reached, passes):
    if passes:
        otasim.check_edge(reached, 0.4, "ac")
    else:
        with pytest.raises(otasim.OtasimError, match="edge gain is undecided"):
            otasim.check_edge(reached, 0.4, "ac")


def test_unsettled_phase_fails():
    raw = otasim.read_figures(step_output((1, 1, 0, 1)), otasim.STEP_FIGURES, "step")
    with pytest.raises(otasim.OtasimError, match="amplify phase 3 does not stay"):
        otasim.step_figures(raw, "step")


def test_missing_prediction_fails():
    ac = otasim.read_figures(AC_OUTPUT, otasim.AC_FIGURES, "ac")
    step = {"t_settle_ns": 14.0, "err_pct": 4e-4}
    with pytest.raises(otasim.OtasimError, match="no gbw_mhz"):
        otasim.compare("tt", {k: v for k, v in PREDICTED.items() if k != "gbw_mhz"}, ac, step)


def test_deck_points_at_the_files_and_corner(tmp_path, spec):
    targets = {"ota_fc.spice": "netlist/ota_fc.spice", "caparray.spice": "netlist/caparray.spice",
               "params.spice": "design/pga1db/params.spice", "select.spice": "design/pga1db/select.spice",
               "ota_bias.spice": "benches/ota_bias.spice"}
    condition = otasim.ota.Condition("sf", 27, spec.vdd)
    text = otasim.deck("benches/ota_step.spice", "sf", condition, targets, {"t_hold": 1.1e-7})
    assert ".lib cornerMOSlv.lib mos_sf\n" in text and ".param t_hold = 1.1e-07\n" in text
    bench = tmp_path / "ota_ac.spice"
    bench.write_text(open("benches/ota_ac.spice").read().replace(".include ../netlist/ota_fc.spice\n", ""))
    with pytest.raises(otasim.OtasimError, match="no .include of ota_fc.spice"):
        otasim.deck(bench, "tt", condition, targets, {})


def test_missing_prediction_file_fails(tmp_path):
    with pytest.raises(otasim.OtasimError, match="cannot read the predictions"):
        otasim.check(("tt",), predicted=tmp_path / "none.json", folder=tmp_path / "run")


# Both benches at the five process corners

@pytest.fixture(scope="module")
def corners(tmp_path_factory, kit):
    print("running ota_ac and ota_step at " + ", ".join(otasim.CORNERS))
    report = otasim.check(otasim.CORNERS, folder=tmp_path_factory.mktemp("otasim"))
    for line in report.lines():
        print(line)
    assert not report.problems, report.problems
    return {(row.corner, row.figure): row for row in report.rows}


UGF_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the unity-gain crossing lies 32 to 33 % below the predicted GBW at every corner "
    "(tt 408.5 against 605.2 MHz), while the gain-bandwidth product at 10 MHz agrees within 8 to "
    "11 %; the doublet of the boosted cascodes between 200 and 700 MHz pulls the crossing down, "
    "which ota.predict's gm1 / (2 pi CL,eff) leaves out"))


@pytest.mark.parametrize("corner", otasim.CORNERS)
@pytest.mark.parametrize("figure", [
    "gm1_ms",
    "gbw_mhz",
    pytest.param("ugf_mhz", marks=UGF_MISS),
    "t_settle_ns",
])
def test_prediction_at_each_corner(corners, corner, figure):
    row = corners[corner, figure]
    print(f"{corner} {figure}: predicted {row.predicted:.4g}, simulated {row.simulated:.4g}, "
          f"{100 * row.error:+.1f} %")
    assert row.passed()
