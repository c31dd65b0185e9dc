# Stage testbench and its bias judgement

import json
import math
import re
import shutil
import subprocess

import pytest

from incgm import biaswindow, stagebench
from incgm.stagebench import BenchError

PARAMS = "design/pga1db/params.json"
PREDICTED = "design/pga1db/predicted.json"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


@pytest.fixture(scope="module")
def deck(root, spec):
    text, plan = stagebench.render(spec, root / PARAMS, root / PREDICTED, "design/pga1db", "test")
    return text, plan


def printed(text, name):
    return re.findall(rf"^print {name}$", text, re.MULTILINE)


# The deck

def test_committed_bench_is_the_rendered_one(root, spec):
    # make bench writes it from the committed sizing; a stale one measures another design
    command = "incgm bench specs/pga1db.toml --design design/pga1db"
    text, _ = stagebench.render(spec, root / PARAMS, root / PREDICTED, "design/pga1db", command)
    assert (root / "design/pga1db/benches/stage.spice").read_text() == text


def test_every_binding_figure_is_printed(deck, spec):
    text, _ = deck
    counts = {name: len(printed(text, name)) for name in ("code0_db", "step_db", "err_pct", "idd_ma", "vpp")}
    print(counts)
    assert counts == {"code0_db": 1, "step_db": spec.codes - 1, "err_pct": 6, "idd_ma": 1, "vpp": 1}
    assert len(printed(text, "static_err_pct")) == 6


def test_ports_only_besides_the_cmfb_hold(deck, spec):
    # Under a layout fault only labelled nets can be probed: the bench reads the ports, and the
    # hold on the CMFB node is the one inner net it reaches
    text, _ = deck
    inner = set(re.findall(r"\bxdut\.(\w+)", text))
    print("inner nets:", inner)
    assert inner == {"cmfb"}
    selects = " ".join(f"s{k}" for k in range(1, spec.codes))
    assert f"Xdut inp inn outp outn vcm vcmi {selects} p1 p1e p2 VDD 0 pga1db" in text


def test_gain_inputs_alternate_and_aim_at_the_target(deck, root, spec):
    _, plan = deck
    gains = stagebench.drawn_gains(root / PARAMS)
    cycles = [cycle for cycle in plan if cycle.label.startswith("g")]
    assert [cycle.code for cycle in cycles] == list(range(spec.codes))
    for cycle in cycles:
        assert cycle.v_in * gains[cycle.code] == pytest.approx(cycle.target)
        assert abs(cycle.target) == pytest.approx(stagebench.GAIN_TARGET_V)
    signs = [math.copysign(1, cycle.target) for cycle in cycles]
    assert all(a != b for a, b in zip(signs, signs[1:]))


def test_settling_codes_and_holds(deck, root, spec):
    _, plan = deck
    held = [cycle for cycle in plan if cycle.held]
    codes = sorted({cycle.code for cycle in held if cycle.label.startswith("h")})
    assert codes == [0, 2 ** (spec.bits - 1) - 1, spec.codes - 1]
    taus = [figures["tau_ns"] for figures in json.loads((root / PREDICTED).read_text())["conditions"].values()]
    print(f"hold {held[0].held_ns} ns against ten of {max(taus):.3f} ns")
    assert all(cycle.held_ns >= 10 * max(taus) for cycle in held)
    assert all(cycle.held_ns < 10 * max(taus) + 0.11 for cycle in held)
    for code in codes:
        targets = [cycle.target for cycle in held if cycle.label.startswith(f"h{code}")]
        assert targets == [spec.swing_vpp / 2, -spec.swing_vpp / 2]


def test_cycles_follow_one_another(deck, spec):
    _, plan = deck
    clock = stagebench.timing(spec)
    for previous, cycle in zip(plan, plan[1:]):
        assert cycle.start_ns == pytest.approx(previous.start_ns + clock.period + previous.held_ns)


def test_clocks_never_overlap(deck, spec):
    # p2 stays low while p1 is high, p1e falls before p1, and every corner is in time order
    _, plan = deck
    clock = stagebench.timing(spec)
    waves = {name: stagebench.clock_points(plan, clock, name) for name in ("p1", "p1e", "p2")}
    for points in waves.values():
        times = [time for time, _ in points]
        assert times == sorted(times)

    def level(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]
    for cycle in plan:
        for offset in (0.5, clock.half - clock.nonoverlap - clock.early - 0.01, clock.half - clock.nonoverlap - 0.01):
            time = cycle.start_ns + offset
            assert level(waves["p2"], time) == 0
        early_fall = cycle.start_ns + clock.half - clock.nonoverlap - clock.early + 0.01
        assert level(waves["p1e"], early_fall) == 0 and level(waves["p1"], early_fall) == 1


def test_code_and_input_change_at_the_amplify_edge(deck, spec):
    # A change while a select gates the sample would corrupt it; at p2's rising edge every
    # bottom plate is on vcm
    _, plan = deck
    clock = stagebench.timing(spec)
    points = stagebench.step_points(plan, clock, lambda cycle: cycle.code)
    rises = {round(cycle.start_ns + clock.half, 6) for cycle in plan}
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            assert round(t0, 6) in rises and t1 - t0 == pytest.approx(clock.edge)


@pytest.mark.parametrize("bits", [2, 6])
def test_other_bit_counts_render(root, spec, bits, tmp_path):
    import dataclasses
    changed = dataclasses.replace(spec, bits=bits)
    params = json.loads((root / PARAMS).read_text())
    segments = {"cf": params["caps"]["segments"]["cf"]}
    for k in range(changed.codes):
        segments[f"c{k}"] = params["caps"]["segments"][f"c{min(k, 15)}"]
    params["caps"]["segments"] = segments
    (tmp_path / "params.json").write_text(json.dumps(params))
    text, plan = stagebench.render(changed, tmp_path / "params.json", root / PREDICTED, "design/x", "test")
    assert len(printed(text, "step_db")) == changed.codes - 1
    assert {cycle.code for cycle in plan if cycle.label.startswith("h")} == {0, 2 ** (bits - 1) - 1, changed.codes - 1}


def test_bit_count_must_match_the_sizing(root, spec):
    import dataclasses
    with pytest.raises(BenchError, match="segments, the spec has 8 codes"):
        stagebench.render(dataclasses.replace(spec, bits=3), root / PARAMS, root / PREDICTED, "d", "test")


@pytest.mark.parametrize("text, match", [(None, "cannot read"), ("", "not a sized array"),
                                         ('{"caps": {"segments": {"cf": {}}}}', "not a sized array")])
def test_missing_or_garbled_sizing_fails(root, spec, tmp_path, text, match):
    path = tmp_path / "params.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=match):
        stagebench.render(spec, path, root / PREDICTED, "d", "test")


@pytest.mark.parametrize("text, match", [(None, "cannot read"), ('{"conditions": ', "not JSON"),
                                         ('{"conditions": {}}', "not all positive"),
                                         ('{"conditions": {"a": {"tau_ns": -1}}}', "not all positive"),
                                         ('{"conditions": {"a": {}}}', "no time constants")])
def test_missing_or_garbled_predictions_fail(root, spec, tmp_path, text, match):
    path = tmp_path / "predicted.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=match):
        stagebench.render(spec, root / PARAMS, path, "d", "test")


# The swing ladder in ngspice's own arithmetic

def swing_deck(deck, values):
    """The deck's swing section run on given outputs instead of a simulation."""
    text, _ = deck
    section = text[text.index("* Swing:"):text.index(".endc")]
    lets = "\n".join(f"let {name} = {value!r}" for name, value in values.items())
    return "\n".join(["* swing section", "V1 a 0 1", "R1 a 0 1", ".control", "op", lets, section, ".endc", ".end", ""])


def ladder_values(deck, spec, err=None, compress=None):
    """Outputs that settle to the target exactly and within 0.001 % at the normal end, except
    where err (label: %) or compress (label: dB) says otherwise."""
    _, plan = deck
    gain_small = 5.0
    values = {"off_e": 0.0, "sp_e": gain_small * 0.01, "sm_e": -gain_small * 0.01}
    by_label = {cycle.label: cycle for cycle in plan}
    values["sp_e"] = gain_small * by_label["sp"].v_in
    values["sm_e"] = gain_small * by_label["sm"].v_in
    for cycle in plan:
        if not cycle.held:
            continue
        final = gain_small * cycle.v_in * 10 ** ((compress or {}).get(cycle.label, 0.0) / 20)
        error = (err or {}).get(cycle.label, 0.001) / 100
        values[f"{cycle.label}_r"] = 0.0
        values[f"{cycle.label}_f"] = final
        values[f"{cycle.label}_e"] = final * (1 - error)
    return values


def run_swing(deck, values, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "swing.spice"
    path.write_text(swing_deck(deck, values))
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path).stdout
    assert "rror" not in output, output
    found = dict(re.findall(r"^(vpp\w*) = (\S+)", output, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_swing_when_every_rung_holds(deck, spec, tmp_path):
    figures = run_swing(deck, ladder_values(deck, spec), tmp_path)
    print(figures)
    tops = {1: max(vpp for vpp, sign in stagebench.rungs(spec) if sign > 0),
            -1: max(vpp for vpp, sign in stagebench.rungs(spec) if sign < 0)}
    assert figures["vpp_plus"] == pytest.approx(tops[1])
    assert figures["vpp_minus"] == pytest.approx(tops[-1])
    assert figures["vpp"] == pytest.approx(min(tops.values()))


@pytest.mark.parametrize("label, err, compress, side, expected", [
    ("w1", 0.101, 0.0, "vpp_plus", 0.8),        # just past the band on the first plus rung
    ("w1", 0.099, 0.0, "vpp_plus", 0.95),       # just inside it
    ("w2", 0.0, -0.101, "vpp_minus", 0.8),      # just past the compression limit
    ("w2", 0.0, -0.099, "vpp_minus", 1.0),
    ("w4", 0.0, 0.101, "vpp_minus", 0.9),       # expansion counts as well
    ("h15p", 0.2, 0.0, "vpp_plus", 0.0),        # the spec's own swing fails: nothing holds
])
def test_swing_rung_limits(deck, spec, tmp_path, label, err, compress, side, expected):
    values = ladder_values(deck, spec, err={label: err} if err else None,
                           compress={label: compress} if compress else None)
    figures = run_swing(deck, values, tmp_path)
    print(label, err, compress, figures)
    assert figures[side] == pytest.approx(expected)
    assert figures["vpp"] == pytest.approx(min(figures["vpp_plus"], figures["vpp_minus"]))


def test_swing_takes_the_lesser_side_in_either_order(deck, spec, tmp_path):
    plus_short = run_swing(deck, ladder_values(deck, spec, err={"w3": 0.5}), tmp_path)
    minus_short = run_swing(deck, ladder_values(deck, spec, err={"w2": 0.5}), tmp_path)
    print(plus_short, minus_short)
    assert plus_short["vpp"] == pytest.approx(0.85) and plus_short["vpp_minus"] == pytest.approx(1.0)
    assert minus_short["vpp"] == pytest.approx(0.8) and minus_short["vpp_plus"] == pytest.approx(0.95)


def test_a_later_rung_cannot_revive_a_broken_ladder(deck, spec, tmp_path):
    figures = run_swing(deck, ladder_values(deck, spec, err={"w1": 0.5}), tmp_path)
    assert figures["vpp_plus"] == pytest.approx(0.8)


# The bias window

def log(idd):
    return f"idd_mean = -1e-3\nidd_ma = {idd}\n"


def predictions(tmp_path, total=900.0, label="tt 27 C 1.2 V"):
    path = tmp_path / "predicted.json"
    path.write_text(json.dumps({"conditions": {label: {"total_ua": total}}}))
    return path


def test_bias_ratio_against_the_prediction(tmp_path):
    path = predictions(tmp_path)
    assert biaswindow.ratio(log(0.9), path, "tt", "27", "1.2") == pytest.approx(1.0)
    assert biaswindow.ratio(log(0.45), path, "tt", "27.0", "1.20") == pytest.approx(0.5)


@pytest.mark.parametrize("idd, inside", [(0.9 * 1.149, 1), (0.9 * 1.151, 0), (0.9 * 0.851, 1), (0.9 * 0.849, 0)])
def test_bias_window_edges(tmp_path, monkeypatch, capsys, idd, inside):
    (tmp_path / "run.log").write_text(log(idd))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for key, value in (("PROCESS", "tt"), ("TEMP", "27"), ("VDD", "1.2")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert biaswindow.main(["--predicted", str(predictions(tmp_path))]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"bias_in_window = {inside}" in out


@pytest.mark.parametrize("text, match", [("", "no value for idd_ma"), ("idd_ma = nan\n", "not a number"),
                                         ("idd_ma = 1.0\nidd_ma = x\n", "not a number")])
def test_bias_window_garbled_log_fails(tmp_path, text, match):
    with pytest.raises(biaswindow.WindowError, match=match):
        biaswindow.ratio(text, predictions(tmp_path), "tt", "27", "1.2")


def test_bias_window_needs_the_condition(tmp_path):
    with pytest.raises(biaswindow.WindowError, match="no predicted supply current at ss 85 C 1.08 V"):
        biaswindow.ratio(log(0.9), predictions(tmp_path), "ss", "85", "1.08")
    with pytest.raises(biaswindow.WindowError, match="is 0.0"):
        biaswindow.ratio(log(0.9), predictions(tmp_path, total=0.0), "tt", "27", "1.2")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(biaswindow.WindowError, match="not JSON"):
        biaswindow.ratio(log(0.9), tmp_path / "bad.json", "tt", "27", "1.2")


def test_bias_window_without_its_environment_fails(tmp_path, monkeypatch):
    for key in ("DIR", "PROCESS", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert biaswindow.main(["--predicted", str(predictions(tmp_path))]) == 2


def test_predictions_cover_every_locked_condition(root):
    # The window needs a prediction at every corner, temperature and supply the rows run at
    labels = set(json.loads((root / PREDICTED).read_text())["conditions"])
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40, 27, 85):
            for vdd in (1.08, 1.2, 1.32):
                assert biaswindow.label(corner, temp, vdd) in labels
