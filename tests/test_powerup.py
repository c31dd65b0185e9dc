# OTA power-up: prediction, bench output and judging

import json
import math
import re

import numpy
import pytest

from incgm import bias, ota, otasim, powerup, schematic, spice

COMMAND = "incgm schematic specs/pga1db.toml --out design/pga1db"
TYPICAL = "tt 27 C 1.2 V"
CYCLES = 80


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


def output(**changed):
    """Bench output of a run that powers up at sample 41 of CYCLES, every figure in its bounds."""
    figures = {"clock_mhz": 20.0, "samples": CYCLES, "first_valid": 41, "valid_run": CYCLES - 40,
               "powerup_ns": 2038.9, "cm_end_mv": -1.1, "cmfb_end_mv": 849.5, "vbcm_end_mv": 849.3,
               "supply_ratio": 0.974}
    figures.update({f"end_{name}": 1.0 for name in powerup.BRANCHES})
    figures.update(changed)
    return "".join(f"{name} = {value:e}\n" if isinstance(value, (int, float)) else f"{name} = {value}\n"
                   for name, value in figures.items())


def judged(spec, text, predicted=2000.0, timed=True):
    rows = powerup.judge(powerup.read(text, "run"), predicted, spec, CYCLES, "run", timed)
    return {row.figure: row for row in rows}


def misses(spec, text, predicted=2000.0):
    return {figure for figure, row in judged(spec, text, predicted).items() if row.judged and not row.holds()}


# The prediction against a hand calculation

@pytest.fixture(scope="module")
def committed(root, spec, kit, tables):
    design, lookup = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    return design, lookup


def test_powerup_time_against_a_hand_calculation(committed, spec):
    design, lookup = committed
    condition = ota.Condition("tt", 27, spec.vdd)
    half = ota.evaluate(design, lookup, spec, condition)
    block = bias.predict(design.bias, design.devices, condition, half["tail"],
                         condition.vdd - half["source_p"], condition.vdd - half["source_n"])
    released, lines = bias.startup_parts(design.bias, design.devices, condition, block)
    assert bias.startup_time(design.bias, design.devices, condition, block) == released + max(lines.values())

    # Bias lines of the OTA's branches, after the core's relaxation
    started = released + max(lines.values())

    # CMFB node after the ramp, from the sources' gate capacitance at VSG = 0
    m3 = design.devices["m3"]
    table = lookup.table(m3.kind, condition)
    vds = block["levels"]["vrefp_drop"]
    cc, cs = 60e-15, 30e-15
    vdd = 1.2
    off = 2 * m3.w_um * table.lookup("cgg", m3.l_um, 0.0, vds)
    start = (off * vdd + 2 * cc * 0.54) / (off + 2 * cc)
    final = vdd - block["v_vbcm"]

    # Mean gate capacitance over the slew, on a fine grid
    vsg = numpy.linspace(vdd - start, vdd - final, 201)
    gates = numpy.array([2 * m3.w_um * table.lookup("cgg", m3.l_um, value, vds) for value in vsg])
    mean = float(numpy.sum((gates[1:] + gates[:-1]) / 2) / (len(vsg) - 1))

    # Slew: each cycle moves the node by 2 Cs / (Cg + 2 Cc + 2 Cs) of its distance to where the
    # outputs on the cascodes' sources pull it; then the common mode settles by 2/3 a cycle
    drop = 0.54 - block["levels"]["vrefn"]
    pull = drop * mean / (mean + 2 * cc)
    slewing = math.log((start - final + pull) / pull) / -math.log(1 - 2 * cs / (mean + 2 * cc + 2 * cs))
    settling = math.log(drop / 0.01) / math.log(1.5)
    expected = started + (slewing + settling) * 50e-9
    print(f"bias lines {started * 1e9:.0f} ns, CMFB from {start:.3f} to {final:.3f} V over {mean * 1e12:.2f} pF: "
          f"{slewing:.1f} cycles slewing, {settling:.1f} settling; {expected * 1e9:.0f} ns in all")
    assert 0.65e-6 < started < 0.85e-6 and 25 < slewing < 45 and 8 < settling < 10
    assert ota.predict(design, lookup, spec, condition)["powerup_ns"] == pytest.approx(1e9 * expected, rel=0.01)


def test_every_condition_has_a_predicted_powerup(root):
    conditions = json.loads((root / "design/pga1db/predicted.json").read_text())["conditions"]
    times = {label: figures.get("powerup_ns") for label, figures in conditions.items()}
    assert all(isinstance(value, float) and 1000 < value < 5000 for value in times.values()), times


def test_run_lasts_past_the_prediction_by_its_hold(spec):
    # 10 ns ramp and 1.5 x 2000 ns at 50 ns a cycle: 60.2, so 61 cycles, and 10 more
    assert powerup.cycles_for(spec, 2000.0) == 71


# Bench output

def test_full_output_is_read():
    figures = powerup.read(output(), "run")
    assert figures["powerup_ns"] == 2038.9 and figures["end_cas_b"] == 1.0


@pytest.mark.parametrize("name", ["powerup_ns", "valid_run", "end_cas_b", "cm_end_mv", "supply_ratio", "clock_mhz"])
def test_missing_figure_fails(name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", output())
    with pytest.raises(powerup.PowerupError, match=f"no value for {name}"):
        powerup.read(text, "run")


@pytest.mark.parametrize("name, value", [("powerup_ns", "2.0389e+03x"), ("cm_end_mv", "nan"),
                                         ("end_tail", "inf"), ("first_valid", "-")])
def test_garbled_figure_fails(name, value):
    with pytest.raises(powerup.PowerupError, match=f"{name} = '.*' is not a number"):
        powerup.read(output(**{name: value}), "run")


def test_ngspice_error_fails():
    with pytest.raises(powerup.PowerupError, match="ngspice reports"):
        powerup.read("Error: measure at_main failed\n" + output(), "run")


# Judging

def test_run_within_every_bound_passes(spec):
    rows = judged(spec, output())
    assert set(rows) == set(powerup.JUDGED) and all(row.holds() for row in rows.values())


@pytest.mark.parametrize("measured, holds", [(2500.0, True), (2500.1, False), (1500.0, True), (1499.9, False)])
def test_powerup_time_just_past_its_limit(spec, measured, holds):
    assert ("powerup_ns" not in misses(spec, output(powerup_ns=measured))) == holds


def test_slow_ramp_prints_the_time_unjudged(spec):
    row = judged(spec, output(powerup_ns=9000.0), timed=False)["powerup_ns"]
    assert not row.judged and row.simulated == 9000.0
    assert powerup.expected_rows(["run"], timed=False) == {("run", name) for name in powerup.JUDGED} - {("run", "powerup_ns")}


@pytest.mark.parametrize("run, holds", [(10, True), (9, False)])
def test_valid_samples_just_past_the_hold(spec, run, holds):
    text = output(first_valid=CYCLES - run + 1, valid_run=run)
    assert ("valid_samples" not in misses(spec, text)) == holds


@pytest.mark.parametrize("branch, ratio, figure", [
    ("tail", 1.101, "main_worst"), ("cas_b", 0.899, "main_worst"), ("source_a", 1.101, "main_worst"),
    ("boostn_b", 1.201, "booster_worst"), ("btailp_a", 0.799, "booster_worst")])
def test_branch_just_past_its_window_fails(spec, branch, ratio, figure):
    assert misses(spec, output(**{f"end_{branch}": ratio})) == {figure}


@pytest.mark.parametrize("branch, ratio", [("tail", 1.099), ("cas_b", 0.901), ("boostn_b", 1.199), ("foldp_a", 0.801)])
def test_branch_just_inside_its_window_passes(spec, branch, ratio):
    assert not misses(spec, output(**{f"end_{branch}": ratio}))


@pytest.mark.parametrize("first, second", [(("tail", 1.2), ("sink_a", 0.85)), (("tail", 0.85), ("sink_a", 1.2)),
                                           (("cas_a", 1.05), ("cas_b", 0.7)), (("cas_a", 0.7), ("cas_b", 1.05))])
def test_worst_branch_whichever_comes_first(spec, first, second):
    text = output(**{f"end_{name}": ratio for name, ratio in (first, second)})
    worst = max(abs(first[1] - 1), abs(second[1] - 1))
    assert judged(spec, text)["main_worst"].simulated == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [(("foldn_a", 1.3), ("boostp_b", 0.9)), (("foldn_a", 0.9), ("boostp_b", 1.3))])
def test_worst_booster_branch_whichever_comes_first(spec, first, second):
    text = output(**{f"end_{name}": ratio for name, ratio in (first, second)})
    assert judged(spec, text)["booster_worst"].simulated == pytest.approx(0.3)


def test_half_with_its_cascodes_off_fails(spec):
    # The second operating point: one half's cascodes and sources carry nothing
    text = output(end_cas_b=0.0, end_source_b=0.0, end_boostn_b=0.05)
    assert misses(spec, text) == {"main_worst", "booster_worst"}


@pytest.mark.parametrize("cm, holds", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_common_mode_just_past_its_band(spec, cm, holds):
    assert ("cm_end_mv" not in misses(spec, output(cm_end_mv=cm))) == holds


@pytest.mark.parametrize("ratio, holds", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_supply_current_just_past_its_window(spec, ratio, holds):
    assert ("supply_ratio" not in misses(spec, output(supply_ratio=ratio))) == holds


@pytest.mark.parametrize("changed, message", [
    ({"clock_mhz": 10.0}, "clocks at 10 MHz, not at the spec's 20 MHz"),
    ({"samples": CYCLES - 1}, "judged 79 samples, not 80"),
    ({"valid_run": 0}, "last of 80 samples is not valid"),
    ({"first_valid": 0}, "last of 80 samples is not valid"),
    ({"first_valid": 30}, "last of 80 samples is not valid")])
def test_run_that_cannot_be_judged_fails(spec, changed, message):
    with pytest.raises(powerup.PowerupError, match=message):
        judged(spec, output(**changed))


# Runs

def test_conditions_are_the_corners_and_crossings(spec):
    labels = [condition.label for condition in powerup.conditions(spec)]
    assert labels[:5] == [f"{corner} 27 C 1.2 V" for corner in ("tt", "ss", "ff", "sf", "fs")]
    assert sorted(labels[5:]) == sorted(f"{corner} {temp} C 1.08 V" for corner in ("ss", "ff", "sf", "fs")
                                        for temp in (-40, 85))


def fake_runs(text):
    """ngspice in place: each deck gives text with its own cycle count."""
    def run_many(jobs, width=None, keep_going=False):
        assert width <= powerup.WIDTH and keep_going
        results = []
        for deck, folder in jobs:
            cycles = int(re.search(r"(?m)^\.param cycles = (\d+)$", deck).group(1))
            results.append(text(cycles) if callable(text) else text)
        return results
    return run_many


def test_runs_are_judged(root, tmp_path, monkeypatch):
    def result(cycles):
        return spice.Result(tmp_path, output(samples=cycles, first_valid=cycles - 39, valid_run=40,
                                             powerup_ns=2400.0), {}, 30.0)
    monkeypatch.setattr(powerup.spice, "run_many", fake_runs(result))
    report = powerup.check([TYPICAL, "ss -40 C 1.08 V"], folder=tmp_path, width=8)
    assert report.passed and not report.missing and len(report.judged) == 2 * len(powerup.JUDGED)
    assert report.cpu_seconds["in all"] == 60.0


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(powerup.spice, "run_many", fake_runs(spice.SpiceError("deck.spice: ngspice exited with 1")))
    report = powerup.check([TYPICAL], folder=tmp_path)
    assert not report.passed and report.problems == [f"{TYPICAL}: ngspice: deck.spice: ngspice exited with 1"]


def test_run_without_its_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(powerup.spice, "run_many", fake_runs(spice.Result(tmp_path, "", {}, 1.0)))
    report = powerup.check([TYPICAL], folder=tmp_path)
    assert not report.passed and "no value for clock_mhz" in report.problems[0]


@pytest.mark.parametrize("missing", ["benches/ota_powerup.spice", "predicted.json", "select.spice"])
def test_missing_input_cannot_run(root, tmp_path, missing):
    design = tmp_path / "design"
    for name in ("params.json", "params.spice", "predicted.json", "select.spice", "benches/ota_powerup.spice"):
        if name != missing:
            (design / name).parent.mkdir(parents=True, exist_ok=True)
            (design / name).write_text((root / "design/pga1db" / name).read_text())
    with pytest.raises(powerup.PowerupError, match=f"{missing}: missing"):
        powerup.check([TYPICAL], design=design, folder=tmp_path / "runs")


def test_prediction_without_powerup_cannot_run(root, tmp_path):
    design = tmp_path / "design"
    (design / "benches").mkdir(parents=True)
    for name in ("params.json", "params.spice", "select.spice", "benches/ota_powerup.spice"):
        (design / name).write_text((root / "design/pga1db" / name).read_text())
    data = json.loads((root / "design/pga1db/predicted.json").read_text())
    del data["conditions"][TYPICAL]["powerup_ns"]
    (design / "predicted.json").write_text(json.dumps(data))
    with pytest.raises(powerup.PowerupError, match=f"{TYPICAL}: the prediction has no powerup_ns"):
        powerup.check([TYPICAL], design=design, folder=tmp_path / "runs")


def test_corners_run_from_the_command_line(tmp_path, monkeypatch, capsys):
    def result(cycles):
        return spice.Result(tmp_path, output(samples=cycles, first_valid=cycles - 39, valid_run=40,
                                             powerup_ns=2400.0), {}, 30.0)
    monkeypatch.setattr(powerup.spice, "run_many", fake_runs(result))
    assert powerup.main(["--corners", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert printed.count(": predicted ") == 5 and "powerup ota_fc: PASS" in printed


def test_command_line_without_its_design_cannot_run(tmp_path, capsys):
    assert powerup.main(["--design", str(tmp_path / "none"), "--folder", str(tmp_path)]) != 0
    assert "powerup ota_fc: CANNOT RUN" in capsys.readouterr().out


def test_unknown_condition_cannot_run(tmp_path):
    with pytest.raises(powerup.PowerupError, match="no power-up condition tt 85 C 1.2 V"):
        powerup.check(["tt 85 C 1.2 V"], folder=tmp_path)


# The rendered deck

@pytest.fixture(scope="module")
def deck(spec):
    return schematic.render(spec, COMMAND)["benches/ota_powerup.spice"]


def test_supply_ramps_from_zero(deck):
    assert "VDD VDD 0 PWL(0 0 {t_ramp} {vsupply})\n" in deck
    assert ".param t_ramp = 10n\n" in deck


def test_no_node_is_set(deck):
    cards = [line for line in deck.splitlines() if not line.startswith("*")]
    assert not [line for line in cards if re.match(r"\s*\.(nodeset|ic)\b", line, re.IGNORECASE)]
    assert [line.split()[:1] for line in cards if line.startswith("tran ")] == [["tran"]]
    assert not [line for line in cards if line.startswith("tran ") and "uic" in line.lower()]
    assert not re.search(r"(?m)^\s*op\s*$", deck)


def test_clocks_run_at_the_spec_rate(deck, root, spec):
    assert ".param t_period = {1 / fs}\n" in deck
    for name in ("VU1", "VU1E", "VU2"):
        assert re.search(rf"(?m)^{name} \S+ 0 PULSE\(0 1 .* {{t_period}}\)$", deck), name
    params = (root / "design/pga1db/params.spice").read_text()
    assert re.search(rf"(?m)^\.param fs = {spec.fs_mhz:g}meg$", params)


def test_runner_sets_its_deck(spec, root):
    # The runner's deck at a crossing: its corner, supply, ramp, cycles and band
    condition = ota.Condition("ss", -40, spec.vdd_min)
    targets = {name: root / path for name, path in (
        ("ota_fc.spice", "netlist/ota_fc.spice"), ("caparray.spice", "netlist/caparray.spice"),
        ("params.spice", "design/pga1db/params.spice"), ("select.spice", "design/pga1db/select.spice"),
        ("bias_cgm.spice", "netlist/bias_cgm.spice"))}
    text = otasim.deck(root / "design/pga1db/benches/ota_powerup.spice", condition, targets,
                       {"cycles": 94, "t_ramp": 1e-8, "cm_band": 0.01})
    for line in (".lib cornerMOSlv.lib mos_ss", ".temp -40", ".param vsupply = 1.08", ".param cycles = 94",
                 ".param t_ramp = 1e-08", ".param cm_band = 0.01"):
        assert f"\n{line}\n" in text, line
