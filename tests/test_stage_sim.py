# The stage bench in ngspice against second computations

import dataclasses
import json
import math
import shutil
import subprocess

import numpy
import pytest

from incgm import biaswindow, caps, ota, spice, stagebench

PARAMS = "design/pga1db/params.json"
PREDICTED = "design/pga1db/predicted.json"
NETLISTS = ["netlist/caparray.spice", "netlist/ota_fc.spice", "netlist/bias_cgm.spice", "netlist/pga1db.spice"]


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


@pytest.fixture(scope="module")
def typical(root, spec, kit, tmp_path_factory):
    """The committed bench on the committed netlists at tt, 27 C, 1.2 V."""
    deck = (root / "design/pga1db/benches/stage.spice").read_text()
    print("running the stage bench at tt, 27 C, 1.2 V")
    result = spice.run(stagebench.standalone(deck, kit, root, [root / path for path in NETLISTS]),
                       tmp_path_factory.mktemp("stage"))
    print(f"ngspice CPU time {result.cpu_seconds:.1f} s")
    return result


@pytest.fixture(scope="module")
def held_wave(root, spec, kit, tmp_path_factory):
    """The middle code's two held cycles with tight tolerances, and the differential output."""
    middle = 2 ** (spec.bits - 1) - 1
    keep = {"off", f"h{middle}p", f"h{middle}m"}
    deck, plan = stagebench.render(spec, root / PARAMS, root / PREDICTED, "design/pga1db", "test",
                                   tight=True, save="wave.txt", keep=keep)
    folder = tmp_path_factory.mktemp("held")
    print(f"running cycles {sorted(keep)} with tight tolerances")
    result = spice.run(stagebench.standalone(deck, kit, root, [root / path for path in NETLISTS]), folder)
    data = numpy.loadtxt(folder / "wave.txt")
    return result, plan, data[:, 0] * 1e9, data[:, 1]


def test_steps_against_the_drawn_capacitances(typical, root, spec):
    # The static error of finite gain is the same at every code, because the feedback factor is:
    # corrected by it, the drawn ratios give each step within 0.01 dB
    steps = stagebench.printed_values(typical.output, "step_db")
    static = stagebench.printed_values(typical.output, "static_err_pct")
    codes = stagebench.settle_codes(spec)
    by_code = {code: (static[2 * index] + static[2 * index + 1]) / 2 for index, code in enumerate(codes)}
    predicted = stagebench.predicted_steps(root / PARAMS, by_code, spec.codes)
    for code, (simulated, expected) in enumerate(zip(steps, predicted), 1):
        print(f"step {code - 1}-{code}: {simulated:.5f} dB, drawn and corrected {expected:.5f} dB")
        assert simulated == pytest.approx(expected, abs=0.01)
    assert len(steps) == spec.codes - 1


def test_code0_gain_against_the_static_error(typical):
    # Code 0's gain is C0 over Cf less the static error the held cycles show at code 0
    code0 = stagebench.printed_values(typical.output, "code0_db")[0]
    static = stagebench.printed_values(typical.output, "static_err_pct")[:2]
    expected = 20 * math.log10(1 + sum(static) / 200)
    print(f"code 0: {code0:.4f} dB, from the static error {expected:.4f} dB")
    assert code0 == pytest.approx(expected, abs=0.01)


def test_supply_current_against_the_prediction(typical, root):
    ratio = biaswindow.ratio(typical.output, root / PREDICTED, "tt", 27, 1.2)
    print(f"supply current over the prediction for the OTA and its bias: {ratio:.4f}")
    assert abs(ratio - 1) <= biaswindow.WINDOW
    assert abs(ratio - 1) < 0.03


def test_settling_error_against_a_single_pole(held_wave, spec):
    # The error at the end of the amplify phase from one pole fitted to the held output's fall
    # from 1 % to 0.01 % of its step, within 1.7 either way, which a factor of 2 or a wrong edge
    # would leave
    result, plan, time, wave = held_wave
    clock = stagebench.timing(spec)
    measured = stagebench.printed_values(result.output, "err_pct")
    held = [cycle for cycle in plan if cycle.held]
    assert len(measured) == len(held) == 2
    for cycle, simulated in zip(held, measured):
        rise = cycle.start_ns + clock.half
        end = rise + clock.amp - clock.edge
        final = float(numpy.interp(rise + clock.amp + cycle.held_ns - clock.edge, time, wave))
        reset = float(numpy.interp(rise, time, wave))
        tau, estimate = stagebench.single_pole(time, wave, rise, end, reset, final)
        print(f"{cycle.label}: tau {tau:.3f} ns, single pole {estimate:.6f} %, bench {simulated:.6f} %")
        assert 1 / 1.7 < simulated / estimate < 1.7
        assert 0.5 < tau < 10


def test_single_pole_on_a_known_exponential():
    time = numpy.linspace(0, 50, 2001)
    wave = 0.4 * (1 - numpy.exp(-(time - 5) / 2.0))
    wave[time < 5] = 0.0
    tau, error = stagebench.single_pole(time, wave, 5.0, 29.0, 0.0, 0.4)
    assert tau == pytest.approx(2.0, rel=1e-3)
    assert error == pytest.approx(100 * math.exp(-24 / 2.0), rel=1e-2)
    with pytest.raises(stagebench.BenchError, match="never falls"):
        stagebench.single_pole(time, numpy.zeros_like(time) + 0.2, 5.0, 29.0, 0.0, 0.4)


def test_predicted_steps_need_two_codes(root):
    with pytest.raises(stagebench.BenchError, match="two codes"):
        stagebench.predicted_steps(root / PARAMS, {0: -0.1}, 16)
    with pytest.raises(stagebench.BenchError, match="outside"):
        stagebench.predicted_steps(root / PARAMS, {0: -0.1, 7: -0.1}, 16)


# The planted faults of the stage bench, worked out from the sizing's own models

def test_select_skips_c4_by_the_capacitances(root, spec, kit):
    # Code 4 without C4 samples what code 3 does: step 3-4 is 0 dB and step 4-5 twice a step
    record = json.loads((root / PARAMS).read_text())
    array = caps.design(spec, kit, c0_ff=record["caps"]["c0_ff"])
    drawn = [array.sampled_ff(code) for code in range(spec.codes)]
    drawn[4] = array.sampled_ff(3)
    steps = [20 * math.log10(high / low) for low, high in zip(drawn, drawn[1:])]
    print(f"step 3-4 {steps[3]:.3f} dB, step 4-5 {steps[4]:.3f} dB")
    assert steps[3] == pytest.approx(0.0, abs=1e-9) and steps[4] == pytest.approx(2.0, abs=0.01)


@pytest.fixture(scope="module")
def loaded(root, spec, kit, tables):
    print(f"loading {PARAMS}")
    return ota.load(root / PARAMS, spec, kit, tables)


class CutLine:
    """The core seen through the bias block, with some gate lines' currents cut."""

    def __init__(self, core, names, factor):
        self.core, self.names, self.factor = core, names, factor

    def __getattr__(self, name):
        return getattr(self.core, name)

    def line_factor(self, name, condition):
        value = self.core.line_factor(name, condition)
        return value * self.factor if name in self.names else value


def test_slowed_ota_is_predicted_far_past_the_band(loaded, spec):
    # The tail's master four times as wide cuts the tail and booster_n's tail to a quarter
    design, lookup = loaded
    slowed = dataclasses.replace(design, core=CutLine(design.core, ("m0", "bn0"), 0.25))
    for condition in (ota.Condition("tt", 27, 1.2), ota.Condition("ss", 27, 1.2)):
        error = ota.predict(slowed, lookup, spec, condition)["err_pct_at_t_amp"]
        print(f"{condition.label}: predicted error {error:.3f} % at the end of the amplify phase")
        assert error > 5 * spec.settling_pct


def test_quartered_pair_prediction(loaded, spec):
    # A quarter of the pair's width at its current: the sizing's prediction of the error, which
    # signoff/pending quotes beside the fault's measured figure
    design, lookup = loaded
    quartered = dataclasses.replace(design, devices={**design.devices, "m1": dataclasses.replace(
        design.devices["m1"], w_um=design.devices["m1"].w_um / 4)})
    for condition in (ota.Condition("tt", 27, 1.2), ota.Condition("ss", -40, 1.08)):
        before = ota.predict(design, lookup, spec, condition)
        after = ota.predict(quartered, lookup, spec, condition)
        print(f"{condition.label}: gm1 {before['gm1_ms']:.2f} -> {after['gm1_ms']:.2f} mS, error "
              f"{before['err_pct_at_t_amp']:.4f} -> {after['err_pct_at_t_amp']:.4f} %")
        assert after["gm1_ms"] < before["gm1_ms"] and after["err_pct_at_t_amp"] > before["err_pct_at_t_amp"]


@pytest.mark.parametrize("name", ["select_skips_c4", "input_pair_quarter", "ota_tail_quarter",
                                  "stage_summing_cap_changed"])
def test_fault_patches_apply_and_say_so(root, tmp_path, name):
    path = root / "tests/faults" / f"{name}.patch"
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=root, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0 and "FAILED" not in done.stdout and "fuzz" not in done.stdout.lower()
