# Sizing summary and the layout commands' design

import copy
import dataclasses
import json
import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from incgm import caps, emit, ota, summary
from incgm import spec as spec_module
from incgm.cli import main
from incgm.layout import floorplan

PARAMS = "design/pga1db/params.json"
PREDICTED = "design/pga1db/predicted.json"


def cells(lines, name):
    """The row named name, cut at the heading's columns."""
    heading = lines[0]
    starts = [heading.index(title) for title in summary.HEADINGS]
    for line in lines[1:]:
        if line.startswith(name + "  "):
            padded = line.ljust(len(heading) + 40)
            values = [padded[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]
            return dict(zip(summary.HEADINGS, values))
    raise AssertionError(f"no row {name} in\n" + "\n".join(lines))


def figures(settle_ns=17.0, error_pct=0.006, noise_uv=380.0, ota_ua=900.0, bias_ua=120.0):
    return {"t_settle_ns": settle_ns, "err_pct_at_t_amp": error_pct, "noise_uv": noise_uv,
            "supply_ua": ota_ua, "bias_ua": bias_ua, "total_ua": ota_ua + bias_ua}


@pytest.fixture(scope="module")
def params(root):
    return json.loads((root / PARAMS).read_text())


@pytest.fixture(scope="module")
def phase_ns(spec):
    return ota.budget(spec)["t_amp"] * 1e9


def predicted(*pairs):
    return {"conditions": dict(pairs)}


# Committed design

def test_committed_design_names_its_misses(root, params, spec, kit):
    # The noise prediction lies near 0.9 mV against the 400 uV target, so it must read as a miss
    lines = summary.table(params, json.loads((root / PREDICTED).read_text()), spec, kit=kit)
    print("\n".join(lines))
    noise = cells(lines, "output noise")
    assert noise["verdict"] == "miss" and noise["limit"] == f"{spec.noise_uv:.0f} uV target"
    assert float(noise["value"].split()[0]) > 2 * spec.noise_uv
    assert cells(lines, "C0")["value"] == f"{params['caps']['c0_ff']:.2f} fF"
    assert cells(lines, "ID1")["value"] == f"{params['ota']['id1_ua']:.1f} uA"
    assert cells(lines, "supply current")["limit"] == f"{spec.idd_max_ma:.3f} mA"
    assert cells(lines, "switches and clocks")["value"] == "0 uA"
    arrays = 2 * floorplan.plan(params["caps"], kit).area_um2
    assert cells(lines, "capacitor arrays area")["value"] == f"{arrays:.0f} um2"
    assert cells(lines, "stage area")["verdict"] == "open"


def test_drawn_areas_join_the_stage_area(params, spec, kit):
    # With the OTA and bias drawn past the limit between them, the stage area is a miss
    arrays = 2 * floorplan.plan(params["caps"], kit).area_um2
    rest = spec.area_max_um2 - arrays
    design = predicted(("tt 27 C 1.2 V", figures()))
    inside = summary.table(params, design, spec, {"ota_fc": rest / 2, "bias_cgm": rest / 2 - 1}, kit)
    past = summary.table(params, design, spec, {"ota_fc": rest / 2, "bias_cgm": rest / 2 + 1}, kit)
    print("\n".join(inside + past))
    assert cells(inside, "stage area")["verdict"] == "open"
    assert cells(past, "stage area")["verdict"] == "miss"
    assert cells(past, "stage area")["at"] == "without switches and clocks"


# Limits, just inside and just past

@pytest.mark.parametrize("late", [True, False])
def test_settling_just_past_and_just_inside(params, spec, kit, phase_ns, late):
    # One row just past its limit and the other just inside, then the other way round
    settle = phase_ns + (0.001 if late else -0.001)
    error = spec.settling_pct + (-1e-5 if late else 1e-5)
    design = predicted(("ss 85 C 1.08 V", figures(settle, error)), ("tt 27 C 1.2 V", figures()))
    lines = summary.table(params, design, spec, kit=kit)
    print("\n".join(lines))
    time, band = cells(lines, "settling time"), cells(lines, "settling error")
    assert time["verdict"] == ("miss" if late else "met")
    assert band["verdict"] == ("met" if late else "miss")
    assert time["value"] != time["limit"] and band["value"] != band["limit"]
    assert time["at"] == band["at"] == "ss 85 C 1.08 V"


@pytest.mark.parametrize("step, verdict", [(1e-3, "miss"), (-1e-3, "met")])
def test_supply_current_at_its_limit(params, spec, kit, step, verdict):
    bias = 100.0
    ota_ua = spec.idd_max_ma * 1e3 + step - bias
    lines = summary.table(params, predicted(("ff 85 C 1.2 V", figures(ota_ua=ota_ua, bias_ua=bias))),
                          spec, kit=kit)
    row = cells(lines, "supply current")
    print(row)
    assert row["verdict"] == verdict and row["value"] != row["limit"]


@pytest.mark.parametrize("step, verdict", [(0.4, "miss"), (-0.4, "met")])
def test_noise_at_its_target(params, spec, kit, step, verdict):
    lines = summary.table(params, predicted(("tt 27 C 1.2 V", figures(noise_uv=spec.noise_uv + step))),
                          spec, kit=kit)
    row = cells(lines, "output noise")
    print(row)
    assert row["verdict"] == verdict and row["value"] != row["limit"].removesuffix(" target")


def test_noise_without_a_target(params, spec, kit):
    lines = summary.table(params, predicted(("tt 27 C 1.2 V", figures())),
                          dataclasses.replace(spec, noise_uv=None), kit=kit)
    assert cells(lines, "output noise")["limit"] == "no target"
    assert cells(lines, "output noise")["verdict"] == ""


# Worst conditions in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_conditions_in_both_orders(params, spec, kit, order):
    slow = ("ss -40 C 1.08 V", figures(settle_ns=19.0, error_pct=0.004, noise_uv=390.0, ota_ua=800.0))
    hot = ("ff 85 C 1.2 V", figures(settle_ns=15.0, error_pct=0.009, noise_uv=410.0, ota_ua=1100.0))
    cool = ("tt 27 C 1.2 V", figures(settle_ns=17.0, error_pct=0.006, noise_uv=400.0, ota_ua=900.0))
    lines = summary.table(params, predicted(*[slow, hot, cool][::order]), spec, kit=kit)
    print("\n".join(lines))
    assert cells(lines, "settling time")["at"] == "ss -40 C 1.08 V"
    assert cells(lines, "settling time")["value"] == "19.00 ns"
    assert cells(lines, "settling error")["at"] == "ff 85 C 1.2 V"
    assert cells(lines, "output noise")["at"] == "ff 85 C 1.2 V"
    assert cells(lines, "supply current")["at"] == "ff 85 C 1.2 V"
    assert cells(lines, "OTA current")["value"] == "1100.0 uA"


def test_supply_is_taken_at_the_spec_supply_only(params, spec, kit):
    # The least supply draws more here, but the limit holds at the spec's supply
    low = ("ff 85 C 1.08 V", figures(ota_ua=1400.0))
    nominal = ("ff 85 C 1.2 V bcs rppd", figures(ota_ua=1000.0))
    lines = summary.table(params, predicted(low, nominal), spec, kit=kit)
    assert cells(lines, "supply current")["at"] == "ff 85 C 1.2 V bcs rppd"


# Missing and garbled inputs

@pytest.mark.parametrize("key", ["t_settle_ns", "err_pct_at_t_amp", "noise_uv", "total_ua", "supply_ua",
                                 "bias_ua"])
def test_missing_figure_fails(params, spec, kit, key):
    broken = figures()
    del broken[key]
    design = predicted(("tt 27 C 1.2 V", figures()), ("ss 85 C 1.2 V", broken))
    with pytest.raises(summary.SummaryError, match=f"ss 85 C 1.2 V has no {key}"):
        summary.table(params, design, spec, kit=kit)


@pytest.mark.parametrize("value", ["17 ns", None, float("nan"), True])
def test_garbled_figure_fails(params, spec, kit, value):
    design = predicted(("tt 27 C 1.2 V", {**figures(), "t_settle_ns": value}))
    with pytest.raises(summary.SummaryError, match="t_settle_ns at tt 27 C 1.2 V is .*not a number"):
        summary.table(params, design, spec, kit=kit)


@pytest.mark.parametrize("design, says", [
    ({}, "has no conditions"),
    ({"conditions": {}}, "has no conditions"),
    ({"conditions": {"tt hot": figures()}}, "'tt hot' is not corner, temperature and supply"),
    ({"conditions": {"tt 27 C 1.08 V": figures()}}, "no condition at the spec's supply of 1.2 V"),
])
def test_garbled_conditions_fail(params, spec, kit, design, says):
    with pytest.raises(summary.SummaryError, match=re.escape(says)):
        summary.table(params, design, spec, kit=kit)


@pytest.mark.parametrize("cut", [("caps", "c0_ff"), ("ota", "id1_ua"), ("caps",)])
def test_missing_size_fails(params, spec, kit, cut):
    broken = copy.deepcopy(params)
    holder = broken
    for key in cut[:-1]:
        holder = holder[key]
    del holder[cut[-1]]
    with pytest.raises(summary.SummaryError, match="params.json has no"):
        summary.table(broken, predicted(("tt 27 C 1.2 V", figures())), spec, kit=kit)


def test_missing_or_stale_drawing_fails(tmp_path):
    import klayout.db as db
    params = tmp_path / "params.json"
    params.write_text("{}")
    with pytest.raises(summary.SummaryError, match="ota_fc.gds is missing"):
        summary.drawn_areas(tmp_path, params)

    # Draw two boxes of known size, then make the sizing newer than them
    for cell, (width, height) in {"ota_fc": (100.0, 50.0), "bias_cgm": (40.0, 25.0)}.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
        layout.write(str(tmp_path / f"{cell}.gds"))
    assert summary.drawn_areas(tmp_path, params) == {"ota_fc": pytest.approx(5000.0), "bias_cgm": pytest.approx(1000.0)}
    later = (tmp_path / "ota_fc.gds").stat().st_mtime + 10
    os.utime(params, (later, later))
    with pytest.raises(summary.SummaryError, match="is older than"):
        summary.drawn_areas(tmp_path, params)

    # A file that is not GDS
    os.utime(params, (0, 0))
    (tmp_path / "bias_cgm.gds").write_text("not a layout")
    with pytest.raises(summary.SummaryError, match="not a GDS file"):
        summary.drawn_areas(tmp_path, params)


# Margins that miss read as two numbers

def test_apart_tells_a_miss_from_its_limit():
    assert summary.apart(27.96, 28.0, 1) == ("27.96", "28.00")
    assert summary.apart(28.0, 28.0, 1) == ("28.0", "28.0")
    assert summary.apart(0.1000001, 0.1, 4) == ("0.100000", "0.100000")


def test_margin_texts_show_a_miss_of_hundredths(monkeypatch, spec):
    # bp6 at 27.96 mV against its 28 mV floor, m5 claiming 31.96 mV of a 32 mV need, and a
    # mid-swing gain of 72.96 dB against 73 dB must each print two different numbers
    condition = ota.Condition("ss", -40, 1.08, "bcs")
    gain_mid = 10 ** ((ota.GAIN_MID_DB + ota.GAIN_ALLOWANCE_DB - 0.04) / 20)
    gain_edge = 10 ** ((ota.GAIN_EDGE_DB + ota.GAIN_ALLOWANCE_DB + 10) / 20)
    offsets = {"n": 0.004, "p": 0.004}
    need = ota.margin_need(offsets, "m5")
    m5 = need - 0.00004 + ota.allowance("m5")
    bp6 = ota.MARGIN_V + ota.allowance("bp6") - 0.00004

    def evaluate(design, lookup, given, where, offset=0.0, systematic=False):
        return {"margins": {"bp6": bp6, "m5": m5}, "gain": gain_mid, "gm1": 1.0, "r_out": gain_edge}
    monkeypatch.setattr(ota, "crossings", lambda given, resistors: [condition])
    monkeypatch.setattr(ota, "evaluate", evaluate)
    problems, _, shortfalls = ota.check_margins(None, spec, SimpleNamespace(offsets=offsets))
    print("\n".join(problems + shortfalls))
    assert any(text.startswith("bp6 ") and text.endswith("VDS - Vdsat = 27.96 mV, needs 28.00 mV")
               for text in problems)
    assert any(text.startswith("m5 ") and text.endswith(f"claims {1000 * need - 0.04:.2f} mV of {1000 * need:.2f} mV")
               for text in shortfalls)
    assert f"DC gain 72.96 dB at mid-swing at {condition.label}, needs 73.00 dB" in problems
    for text in problems + shortfalls:
        numbers = re.findall(r"(\d+\.\d+) (?:mV|dB)", text)
        assert len(set(numbers[-2:])) == 2, text


# The summary command

def test_summary_command_ends_on_the_table(root, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert main(["summary", "specs/pga1db.toml"]) == 0
    said = capsys.readouterr().out.splitlines()
    print("\n".join(said))
    assert said[0] == "incgm summary: design/pga1db/ against specs/pga1db.toml"
    assert said[1].split() == list(summary.HEADINGS)
    assert said[-1].startswith("output noise")


def test_make_ends_on_the_summary(root):
    # Plan only: the summary must be the last step of make all, after the layout check
    # Run outside any make that called pytest, whose flags and level would reach this one
    outside = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "-o", "build/gmid/tables.json", "all"], cwd=root,
                            capture_output=True, text=True, env=outside)
    steps = result.stdout.strip().splitlines()
    print("\n".join(steps[-3:]))
    assert result.returncode == 0
    assert steps[-1].endswith("-m incgm summary specs/pga1db.toml --design design/pga1db --gds build/gds")


def test_summary_command_without_a_drawing_fails(root, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(root)
    assert main(["summary", "specs/pga1db.toml", "--gds", str(tmp_path)]) == 2
    assert "ota_fc.gds is missing" in capsys.readouterr().err


# The layout commands take the spec's design

@pytest.fixture
def other(tmp_path, root, kit, monkeypatch):
    """A 3-bit stage named pgaother with its own array in design/pgaother/, in a folder of its own."""
    monkeypatch.chdir(tmp_path)
    text = (root / "specs/pga1db.toml").read_text()
    text = re.sub(r'(?m)^name = .*$', 'name = "pgaother"', text)
    text = re.sub(r"(?m)^bits = \d+", "bits = 3", text)
    (tmp_path / "pgaother.toml").write_text(text)
    given = spec_module.load(tmp_path / "pgaother.toml")
    array = caps.design(given, kit, c0_ff=80.0)
    design = tmp_path / "design/pgaother"
    design.mkdir(parents=True)
    (design / "params.json").write_text(json.dumps({"spec": {"name": given.name},
                                                    "caps": emit.caps_table(array)}))
    shutil.copytree(root / "design/pga1db", tmp_path / "design/pga1db", dirs_exist_ok=True,
                    ignore=shutil.ignore_patterns("xschem", "benches"))
    return tmp_path, array


def test_layout_draws_the_spec_design(other, kit, capsys):
    import klayout.db as db
    folder, array = other
    assert main(["layout", "caparray", "--spec", "pgaother.toml", "--out", "gds"]) == 0
    print(capsys.readouterr().out)
    layout = db.Layout()
    layout.read(str(folder / "gds/caparray.gds"))
    box = layout.top_cell().dbbox()
    place = floorplan.plan(emit.caps_table(array), kit)
    committed = floorplan.plan(json.loads((folder / PARAMS).read_text())["caps"], kit)
    assert box.width() == pytest.approx(place.width_um, abs=1e-3)
    assert abs(place.width_um - committed.width_um) > 10

    # Its ring check reads the same design
    assert main(["check-layout", "--spec", "pgaother.toml", "--gds", "gds/caparray.gds"]) == 0
    assert capsys.readouterr().out.endswith("check-layout caparray: PASS\n")


@pytest.mark.parametrize("command", ["layout", "check-layout"])
def test_layout_without_the_spec_design_fails(other, capsys, command):
    folder, _ = other
    text = (folder / "pgaother.toml").read_text().replace('name = "pgaother"', 'name = "pganone"')
    (folder / "pganone.toml").write_text(text)
    assert main([command, "--spec", "pganone.toml"]) == 2
    said = capsys.readouterr().err
    print(said)
    assert "design/pganone/params.json does not exist" in said and "incgm size pganone.toml" in said
    assert not (folder / "build/gds").exists()


@pytest.mark.parametrize("command", ["layout", "check-layout"])
def test_layout_without_spec_or_params_fails(other, capsys, command):
    assert main([command]) == 2
    assert "give the spec file" in capsys.readouterr().err


def test_layout_refuses_another_spec_design(other, capsys):
    assert main(["layout", "caparray", "--spec", "pgaother.toml", "--params", PARAMS, "--out", "gds"]) == 2
    assert "is the design of pga1db, not of pgaother" in capsys.readouterr().err


def test_params_alone_still_draws(other, capsys):
    folder, _ = other
    assert main(["layout", "caparray", "--params", PARAMS, "--out", "gds"]) == 0
    assert (folder / "gds/caparray.gds").is_file()
