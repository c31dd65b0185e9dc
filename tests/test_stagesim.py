# Stage bench at the crossings: limits and judgement

import math

import pytest

from incgm import stagesim
from incgm.stagesim import StageSimError

BOUNDS = {"step_db": (0.9, 1.1), "code0_db": (-0.15, 0.15), "err_pct": (-math.inf, 0.1),
          "vpp": (0.8, math.inf), "idd_ma": (-math.inf, 1.5)}


def output(**values):
    figures = {"step_db": [1.0, 1.0], "code0_db": [0.0], "err_pct": [0.01, 0.02], "vpp": [0.95], "idd_ma": [1.0]}
    figures.update(values)
    return "".join(f"{name} = {value!r}\n" for name, listed in figures.items() for value in listed)


def test_limits_come_from_the_locked_rows(root):
    bounds = stagesim.limits(root / "signoff/pga1db.limits.toml")
    print(bounds)
    assert bounds["step_db"] == (0.9, 1.1) and bounds["code0_db"] == (-0.15, 0.15)
    assert bounds["err_pct"][1] == 0.1 and bounds["vpp"][0] == 0.8 and bounds["idd_ma"][1] == 1.5


def test_limits_missing_or_garbled_fail(tmp_path):
    with pytest.raises(StageSimError, match="cannot read"):
        stagesim.limits(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(StageSimError, match="not a limits file"):
        stagesim.limits(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text('[[spec]]\nname = "a"\nfigure = "stage.step_db"\nmin = 0.9\n')
    with pytest.raises(StageSimError, match="no row for stage.code0_db"):
        stagesim.limits(tmp_path / "short.toml")


def test_clean_run_has_no_miss():
    figures, misses = stagesim.judge(output(), BOUNDS, "tt")
    assert misses == [] and figures["err_pct"] == 0.02


@pytest.mark.parametrize("name, values, missed", [
    ("step_db", [1.0, 1.101], True), ("step_db", [1.099, 1.0], False), ("step_db", [0.899, 1.0], True),
    ("code0_db", [-0.151], True), ("code0_db", [0.149], False),
    ("err_pct", [0.05, 0.101], True), ("err_pct", [0.099, 0.05], False),
    ("vpp", [0.79], True), ("vpp", [0.8], False), ("idd_ma", [1.51], True)])
def test_each_limit_just_past(name, values, missed):
    figures, misses = stagesim.judge(output(**{name: values}), BOUNDS, "ss -40 C 1.08 V")
    print(name, values, misses)
    assert bool(misses) == missed
    assert figures[name] in values


@pytest.mark.parametrize("values", [[0.95, 1.08], [1.08, 0.95]])
def test_worst_step_is_nearest_a_limit_in_either_order(values):
    figures, _ = stagesim.judge(output(step_db=values), BOUNDS, "tt")
    assert figures["step_db"] == 1.08


def test_a_missing_or_garbled_figure_fails():
    text = output().replace("vpp = 0.95\n", "")
    with pytest.raises(StageSimError, match="no value for vpp"):
        stagesim.judge(text, BOUNDS, "tt")
    with pytest.raises(Exception, match="not a number"):
        stagesim.judge(output(vpp=["nan0"]).replace("'nan0'", "nan0"), BOUNDS, "tt")


def test_crossings_cover_the_corners_and_passives():
    labels = {(corner, temp, res) for corner, temp, res, _ in stagesim.MOS_CROSSINGS + stagesim.PASSIVE_CROSSINGS}
    assert ("ss", -40, "typ") in labels and ("ff", 85, "typ") in labels
    assert ("ss", 85, "bcs") in labels and ("fs", -40, "wcs") in labels
    assert len(labels) == 16
