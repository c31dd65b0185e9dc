# Other stages: the sizing of every case in tests/cases/

import json
import math

import pytest

from incgm import caps, capsim, emit
from incgm import spec as spec_module
from conftest import ROOT

STAGES = sorted(path.stem for path in (ROOT / "tests/cases/stages").glob("*.toml"))
REFUSED = sorted(path.stem for path in (ROOT / "tests/cases/refused").glob("*.toml"))


def built(name):
    """The case's spec and its sizing, which `make cases` wrote under build/cases/NAME."""
    given = spec_module.load(ROOT / f"tests/cases/stages/{name}.toml")
    folder = ROOT / f"build/cases/{name}"
    path = folder / "design/params.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make cases` first")
    return given, folder, json.loads(path.read_text())


def test_cases_differ_from_the_committed_stage(spec):
    # Between them the stages change every key that shapes the array and the OTA's budget
    changed = set()
    for name in STAGES:
        given = spec_module.load(ROOT / f"tests/cases/stages/{name}.toml")
        changed |= {key for key in ("step_db", "bits", "fs_mhz", "settling_pct", "swing_vpp", "load_pf")
                    if getattr(given, key) != getattr(spec, key)}
    assert changed == {"step_db", "bits", "fs_mhz", "settling_pct", "swing_vpp", "load_pf"}
    assert {spec_module.load(ROOT / f"tests/cases/stages/{name}.toml").bits for name in STAGES} >= {2, 3, 5, 6}


@pytest.mark.parametrize("name", STAGES)
def test_array_invariants(name, kit):
    given, _, data = built(name)
    array = caps.design(given, kit, c0_ff=data["caps"]["c0_ff"])
    a, c0 = given.step_ratio, array.c0_ff
    print(f"{name}: {given.bits} bits of {given.step_db:g} dB, C0 = {c0:.2f} fF")

    # C0 + ... + Ck = a^k C0 for every k, in targets and within the match limit as drawn
    for k in range(given.codes):
        targets = sum(segment.target_ff for segment in array.segments[:k + 1])
        drawn = sum(segment.drawn_ff for segment in array.segments[:k + 1])
        assert targets == pytest.approx(a ** k * c0, rel=1e-9), k
        assert abs(drawn / (a ** k * array.segments[0].drawn_ff) - 1) < 2 * caps.MATCH_LIMIT, k

    # Each segment on the grid and within the quantisation bound
    for segment in array.columns:
        assert abs(segment.error) < caps.MATCH_LIMIT, segment.name
        assert 0.5 * kit.grid / segment.length_um < caps.MATCH_LIMIT, segment.name
        assert segment.length_um / kit.grid == pytest.approx(round(segment.length_um / kit.grid), abs=1e-6)
    assert array.width_um / kit.grid == pytest.approx(round(array.width_um / kit.grid), abs=1e-6)

    # The sizing wrote this array, and its gains are k steps
    assert data["caps"] == json.loads(json.dumps(emit.caps_table(array)))
    for code in range(given.codes):
        assert caps.gain_db(array, code) == pytest.approx(code * given.step_db, abs=0.01)


@pytest.mark.parametrize("name", STAGES)
def test_netlist_holds_every_segment(name, kit):
    given, folder, data = built(name)
    array = caps.design(given, kit, c0_ff=data["caps"]["c0_ff"])
    ports, devices = capsim.read_cell(folder / "netlist/caparray.spice")
    assert capsim.topology(ports, devices, array) == []
    assert len(ports) == given.codes + 3
    words = emit.read_words(folder / "design/words.txt")
    assert words == caps.thermometer(given.codes)


@pytest.mark.parametrize("name", STAGES)
def test_predictions_settle_within_the_phase(name):
    given, folder, _ = built(name)
    predicted = json.loads((folder / "design/predicted.json").read_text())["conditions"]
    t_amp = 500 / given.fs_mhz - given.nonoverlap_ns
    slowest = max(figures["t_settle_ns"] for figures in predicted.values())
    print(f"{name}: slowest predicted settling {slowest:.2f} ns of the {t_amp:.2f} ns amplify phase")
    assert math.isfinite(slowest) and slowest < t_amp


@pytest.mark.parametrize("name", REFUSED)
def test_refused_case_says_why_and_writes_nothing(name):
    folder = ROOT / f"build/cases/{name}"
    if not (folder / "size.err").is_file():
        pytest.fail(f"{folder}/size.err is missing: run `make cases` first")
    said = (folder / "size.err").read_text()
    print(said)
    assert said.startswith("incgm size: ")
    assert (ROOT / f"tests/cases/refused/{name}.says").read_text().strip() in said
    assert not (folder / "design").exists()
