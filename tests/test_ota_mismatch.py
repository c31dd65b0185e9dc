# OTA under mismatch

import json
import math
import statistics

import pytest

from incgm import ota, otasim, spice

TYPICAL = "tt 27 C 1.2 V"
SIGMAS = {"tail": 0.024, "sink": 0.039, "cas": 0.12, "source": 0.117, "btailn": 0.025, "foldn": 0.055,
          "boostn": 0.105, "btailp": 0.057, "foldp": 0.025, "boostp": 0.066}


@pytest.fixture(scope="module")
def committed(root, spec, kit, tables):
    design, lookup = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    print(f"offset sigma {design.mismatch['offset_sigma_mv']:.2f} mV at {design.mismatch['condition']}")
    return design, lookup


@pytest.fixture(scope="module")
def design(committed):
    return committed[0]


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


# The prediction

def pelgrom(kit, device, gm_id):
    """A device's input-referred error for the hand calculation: its threshold, and its length error through
    its gm/ID; the current factor and width are a few percent of it and left out."""
    cards = kit_cards(kit)[device.kind]
    threshold = cards["delvto"] / math.sqrt(device.w_um * device.l_um)
    return math.hypot(threshold, cards["dl"] * 1e6 / device.l_um / gm_id)


def kit_cards(kit):
    text = kit.file("ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    cards = {}
    for kind in (ota.NMOS, ota.PMOS):
        prefix = kind.replace("sg13_", "sg13g2_")
        cards[kind] = {card: float(next(line.split("=")[1] for line in text.splitlines()
                                        if line.split("=")[0].split()[-1:] == [f"{prefix}_{card}_mm"]))
                       for card in ("delvto", "dl")}
    return cards


def test_offset_against_a_hand_calculation(design, kit, root):
    # Input pair, sinks and sources at their planned gm/ID, each referred to the input by its gm
    # over gm1, both halves, over the feedback factor
    devices = design.devices
    gm1 = design.gm_id1 * devices["m1"].current
    plan = {name: ota.PLAN[name][2] for name in ("m6", "m3")}
    hand = {"m1": pelgrom(kit, devices["m1"], design.gm_id1)}
    for name in ("m6", "m3"):
        hand[name] = plan[name] * devices[name].current / gm1 * pelgrom(kit, devices[name], plan[name])
    beta = json.loads((root / "design/pga1db/predicted.json").read_text())["conditions"][TYPICAL]["beta"]
    hand = {name: 1e3 * math.sqrt(2) * value / beta for name, value in hand.items()}
    terms = design.mismatch["offset_terms_mv"]
    print("hand " + ", ".join(f"{name} {value:.2f}" for name, value in hand.items()) + " mV")
    print("sizing " + ", ".join(f"{name} {value:.2f}" for name, value in terms.items()) + " mV")
    for name, value in hand.items():
        assert terms[name] == pytest.approx(value, rel=0.2), name

    # The boosters add less than the main devices, so the total lies within 35 % above the hand's
    main = math.sqrt(sum(value ** 2 for value in hand.values()))
    assert main <= design.mismatch["offset_sigma_mv"] <= 1.35 * main
    assert design.mismatch["offset_sigma_mv"] == pytest.approx(
        math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-3)


def test_sink_and_cascode_spread_against_a_hand_calculation(design, kit):
    # The sink line's master, five um wide, outweighs every other device in it; the cascode
    # branch carries three times the sink's error
    master = design.bias.parts["m6"]
    gm_id = ota.PLAN["m6"][2]
    hand = gm_id * pelgrom(kit, master, gm_id)
    sigma = design.mismatch["branch_sigma"]
    print(f"sink master {100 * hand:.2f} %, sink {100 * sigma['sink']:.2f} %, cas {100 * sigma['cas']:.2f} %")
    assert hand <= sigma["sink"] <= 1.3 * hand
    assert 3 * hand <= sigma["cas"] <= 1.3 * 3 * hand


def test_committed_mismatch_is_the_design_s(design, root):
    committed = json.loads((root / "design/pga1db/predicted.json").read_text())["mismatch"]
    assert committed["condition"] == TYPICAL
    assert committed["offset_sigma_mv"] == pytest.approx(design.mismatch["offset_sigma_mv"], rel=1e-3)
    for kind, value in design.mismatch["branch_sigma"].items():
        assert committed["branch_sigma"][kind] == pytest.approx(value, rel=1e-3), kind


class FakeKit:
    def __init__(self, path):
        self.path = path

    def file(self, relative):
        return self.path


def test_kit_cards_are_read_and_a_missing_card_fails(kit, tmp_path):
    cards = ota.mismatch_cards(kit)
    assert cards[ota.NMOS].threshold == kit.threshold_mismatch[ota.NMOS]
    assert cards[ota.PMOS].length == pytest.approx(kit_cards(kit)[ota.PMOS]["dl"] * 1e6)
    text = kit.file("ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text.replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dl"))
    with pytest.raises(ota.OtaError, match="no sg13g2_lv_pmos_dl_mm"):
        ota.mismatch_cards(FakeKit(path))
    path.write_text(text.replace("sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = five"))
    with pytest.raises(ota.OtaError, match="factuo"):
        ota.mismatch_cards(FakeKit(path))


# Windows under mismatch

def widened():
    return otasim.mismatch_windows(SIGMAS)


@pytest.mark.parametrize("ratio, passes", [(1.579, True), (1.581, False), (0.421, True), (0.419, False)])
def test_cascode_just_inside_and_just_past_its_window(ratio, passes):
    # cas: 10 % and four sigma of 12 %
    output = bias_output(cas_b=ratio)
    if passes:
        otasim.check_bias(output, "seed", widened=widened())
    else:
        with pytest.raises(otasim.OtasimError, match=r"cas_b carries .* \(window 58 %\)"):
            otasim.check_bias(output, "seed", widened=widened())


@pytest.mark.parametrize("ratio, passes", [(0.381, True), (0.379, False)])
def test_booster_branch_just_inside_and_just_past_its_window(ratio, passes):
    # boostn: 20 % and four sigma of 10.5 %
    output = bias_output(boostn_a=ratio)
    if passes:
        otasim.check_bias(output, "seed", widened=widened())
    else:
        with pytest.raises(otasim.OtasimError, match="boostn_a carries"):
            otasim.check_bias(output, "seed", widened=widened())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_branch_is_the_one_furthest_past_its_own_window_in_both_orders(order):
    # cas_b is further from its sized current, but sink_a is further past its window
    ratios = dict([("sink_a", 1.30), ("cas_b", 1.60)][::order])
    with pytest.raises(otasim.OtasimError, match="sink_a carries 1.300"):
        otasim.check_bias(bias_output(**ratios), "seed", widened=widened())


def test_nominal_windows_are_unchanged_without_mismatch():
    with pytest.raises(otasim.OtasimError, match=r"cas_b carries .* \(window 10 %\)"):
        otasim.check_bias(bias_output(cas_b=1.2), "ac")


def test_window_that_reaches_every_current_fails():
    with pytest.raises(otasim.OtasimError, match="mismatch windows of cas_a, cas_b reach 100 %"):
        otasim.mismatch_windows({**SIGMAS, "cas": 0.23})


# One seed's figures

def bias_output(off=0, **ratios):
    values = {f"bias_{name}": 1.0 for name in otasim.BRANCHES}
    values.update({f"bias_{name}": value for name, value in ratios.items()})
    return "".join(f"{name} = {value:e}\n" for name, value in values.items()) + f"bias_off = {off}\n"


def seed_output(offset=0.004, settled=1, **ratios):
    lines = [f"v_final_pos = {0.4 + offset:e}", f"v_final_neg = {-0.4 + offset:e}"]
    for phase in otasim.PHASES:
        lines += [f"err_pct_{phase} = 1e-3", f"t_settle_ns_{phase} = 12.5", f"settled_{phase} = {settled}"]
    return bias_output(**ratios) + "\n".join(lines) + "\n"


def test_seed_offset_is_the_mean_of_the_held_outputs():
    figures = otasim.seed_figures(seed_output(offset=-0.0123, cas_a=1.3), "seed 1", widened())
    assert figures["offset_mv"] == pytest.approx(-12.3)
    assert figures["cas_a"] == 1.3


@pytest.mark.parametrize("change, message", [
    (("v_final_pos", "v_final_pso"), "no value for v_final_pos"),
    (("v_final_neg = -3.960000e-01", "v_final_neg = nan"), "v_final_neg = 'nan' is not a number"),
    (("bias_source_b", "bias_sourceb"), "no value for bias_source_b"),
    (("settled_4 = 1", "settled_4 = 0"), "amplify phase 4 does not stay"),
    (("err_pct_2 = 1e-3", "Error: timestep too small"), "ngspice reports"),
])
def test_missing_or_garbled_seed_output_fails(change, message):
    output = seed_output()
    assert change[0] in output
    with pytest.raises(otasim.OtasimError, match=message):
        otasim.seed_figures(output.replace(*change), "seed 1", widened())


def test_empty_seed_output_fails():
    with pytest.raises(otasim.OtasimError, match="no value for bias_tail"):
        otasim.seed_figures("", "seed 1", widened())


# The sigma over the seeds

def offsets_with_sigma(sigma, count=20):
    """Offsets of alternating sign whose sample sigma is exactly sigma."""
    step = sigma / math.sqrt(count / (count - 1))
    return [step if index % 2 else -step for index in range(count)]


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_offset_sigma_just_inside_and_just_past_its_limit(ratio, passes):
    offsets = offsets_with_sigma(15.0 * ratio)
    assert statistics.stdev(offsets) == pytest.approx(15.0 * ratio)
    row = otasim.offset_row(TYPICAL, offsets, 15.0)
    assert row.judged and row.holds() == passes


def test_too_few_seeds_leave_the_sigma_undecided():
    with pytest.raises(otasim.OtasimError, match="9 seeds with figures, fewer than the 10"):
        otasim.offset_row(TYPICAL, offsets_with_sigma(15.0, count=9), 15.0)
    with pytest.raises(otasim.OtasimError, match="5 seeds cannot decide a sigma"):
        otasim.check_mismatch(5)


# The prediction file

def predicted_file(tmp_path, root, change):
    data = json.loads((root / "design/pga1db/predicted.json").read_text())
    change(data)
    path = tmp_path / "predicted.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("mismatch"), "no mismatch prediction"),
    (lambda data: data["mismatch"].pop("offset_sigma_mv"), "has no offset_sigma_mv"),
    (lambda data: data["mismatch"]["branch_sigma"].pop("boostp"), "has no boostp"),
    (lambda data: data["mismatch"]["branch_sigma"].update(cas="wide"), "cas = 'wide' cannot be compared"),
    (lambda data: data["mismatch"].update(offset_sigma_mv=0.0), "offset_sigma_mv not above zero"),
])
def test_missing_or_garbled_mismatch_prediction_fails(tmp_path, root, change, message):
    with pytest.raises(otasim.OtasimError, match=message):
        otasim.read_mismatch(predicted_file(tmp_path, root, change))


def test_cut_prediction_file_fails(tmp_path):
    path = tmp_path / "predicted.json"
    path.write_text('{"conditions": ')
    with pytest.raises(otasim.OtasimError, match="not JSON"):
        otasim.read_mismatch(path)


# The seeds' decks

def test_seed_deck_takes_the_mismatch_sections_and_its_seed(root):
    text = (root / "design/pga1db/benches/ota_step.spice").read_text()
    changed = otasim.seed_deck(text, 7, "ota_step")
    for line in (".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerCAP.lib cap_typ_mismatch",
                 ".lib cornerRES.lib res_typ_mismatch", ".temp 27\n.option seed=7\n"):
        assert line in changed
    assert changed.replace("_mismatch", "").replace(".option seed=7\n", "") == text
    with pytest.raises(otasim.OtasimError, match="0 lines match"):
        otasim.seed_deck(text.replace(".lib cornerCAP.lib cap_typ\n", ""), 7, "ota_step")


def fake_runs(outputs):
    """spice.run_many standing in for ngspice: each seed's output, or a SpiceError."""
    def run_many(jobs, width=None, keep_going=False, **_):
        assert keep_going and len(jobs) == len(outputs)
        for text, _ in jobs:
            assert ".option seed=" in text and "mos_tt_mismatch" in text
        return [output if isinstance(output, spice.SpiceError) else spice.Result(None, output, {}, 1.0)
                for output in outputs]
    return run_many


def test_seeds_against_the_prediction(monkeypatch, root):
    predicted = json.loads((root / "design/pga1db/predicted.json").read_text())["mismatch"]["offset_sigma_mv"]
    offsets = offsets_with_sigma(1e-3 * predicted * 1.1)
    monkeypatch.setattr(spice, "run_many", fake_runs([seed_output(offset) for offset in offsets]))
    report, measured, _ = otasim.check_mismatch(20)
    for line in report.lines():
        print(line)
    assert report.passed and len(measured) == 20


@pytest.mark.parametrize("broken", [
    lambda output: output.replace("v_final_neg", "v_final_ng"),
    lambda output: output[:len(output) // 3],
    lambda output: spice.SpiceError("ngspice exited with 139"),
])
def test_one_broken_seed_fails_the_run(monkeypatch, broken):
    outputs = [seed_output(offset) for offset in offsets_with_sigma(0.0149)]
    outputs[11] = broken(outputs[11])
    monkeypatch.setattr(spice, "run_many", fake_runs(outputs))
    report, measured, _ = otasim.check_mismatch(20)
    print(report.problems)
    assert not report.passed
    assert any("seed 12" in problem for problem in report.problems)
    assert 12 not in measured


def test_seed_outside_its_window_fails_the_run(monkeypatch):
    outputs = [seed_output(offset) for offset in offsets_with_sigma(0.0149)]
    outputs[3] = seed_output(0.004, sink_b=0.70)
    monkeypatch.setattr(spice, "run_many", fake_runs(outputs))
    report, _, _ = otasim.check_mismatch(20)
    assert not report.passed
    assert any("seed 4: the bias is off, sink_b carries 0.700" in problem for problem in report.problems)


# In ngspice

def test_two_seeds_in_ngspice(tmp_path, root, spec):
    # The kit's mismatch must move the offset well past the nominal bench's few microvolts, and
    # each seed its own way
    print("running ota_step at tt, 27 C with the kit's mismatch, seeds 1 and 2")
    figures = otasim.read_predicted(root / "design/pga1db/predicted.json", TYPICAL)
    _, sigmas, _ = otasim.read_mismatch(root / "design/pga1db/predicted.json")
    widened = otasim.mismatch_windows(sigmas)
    allowed = otasim.branch_windows(widened=widened)
    targets = {"ota_fc.spice": root / "netlist/ota_fc.spice", "caparray.spice": root / "netlist/caparray.spice",
               "params.spice": root / "design/pga1db/params.spice", "select.spice": root / "design/pga1db/select.spice",
               "bias_cgm.spice": root / "netlist/bias_cgm.spice"}
    settings = {**otasim.expected_branches(figures, TYPICAL),
                "bias_window": max(allowed[name] for name in otasim.MAIN_BRANCHES),
                "booster_window": max(allowed[name] for name in otasim.BOOSTER_BRANCHES),
                "t_hold": otasim.hold_time(spec, figures), "v_target": spec.swing_vpp / 2,
                "settle_band": spec.settling_pct / 100, "code_under_test": 0,
                "gain_code": otasim.code_gains(spec, root / "design/pga1db/params.json")[0]}
    bench = root / "design/pga1db/benches/ota_step.spice"
    text = otasim.deck(bench, ota.Condition("tt", 27, spec.vdd), targets, settings)
    jobs = [(otasim.seed_deck(text, seed, bench), tmp_path / f"seed_{seed}") for seed in (1, 2)]
    offsets = []
    for seed, result in zip((1, 2), spice.run_many(jobs, width=2)):
        seed_figures = otasim.seed_figures(result.output, f"seed {seed}", widened)
        print(f"seed {seed}: offset {seed_figures['offset_mv']:+.2f} mV, cas_a {seed_figures['cas_a']:.3f}")
        offsets.append(seed_figures["offset_mv"])
    assert min(abs(value) for value in offsets) > 0.1
    assert abs(offsets[0] - offsets[1]) > 0.1


# The command

def test_mismatch_run_stands_alone():
    with pytest.raises(SystemExit):
        otasim.main(["--mismatch", "20", "--sample"])


def test_too_few_seeds_cannot_run(capsys):
    assert otasim.main(["--mismatch", "5"]) != 0
    assert "otasim ota_fc mismatch: CANNOT RUN" in capsys.readouterr().out
