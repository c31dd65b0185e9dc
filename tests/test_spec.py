# Spec file reader

import pytest

from incgm import cli
from incgm.spec import SpecError, load

GOOD = """
[stage]
name = "pga1db"
step_db = 1.0
bits = 4
fs_mhz = 20.0
settling_pct = 0.1
swing_vpp = 0.8
load_pf = 0.5
idd_max_ma = 1.5
area_max_um2 = 30000.0

[clock]
nonoverlap_ns = 1.0
early_ns = 0.5

[supply]
vdd = 1.2
vdd_min = 1.08
vdd_max = 1.32

[common_mode]
vcm = 0.6
vcmi = 0.7

[caps]
c0_ff = 50.0
"""


def write(tmp_path, text):
    path = tmp_path / "stage.toml"
    path.write_text(text)
    return path


def test_committed_spec_reads(root):
    spec = load(root / "specs/pga1db.toml")
    print(f"step ratio {spec.step_ratio:.5f}, {spec.codes} codes")
    assert spec.codes == 16
    assert spec.step_ratio == pytest.approx(1.12202, abs=1e-5)


def test_good_spec_reads(tmp_path):
    spec = load(write(tmp_path, GOOD))
    assert spec.noise_uv is None
    assert spec.load_pf == 0.5


@pytest.mark.parametrize("old, new, words", [
    ("step_db = 1.0", "", "[stage] step_db: missing"),
    ("step_db = 1.0", "step_db = 6.01", "step_db = 6.01: above"),
    ("step_db = 1.0", "step_db = 0.009", "step_db = 0.009: below"),
    ("bits = 4", "bits = 7", "bits = 7: above"),
    ("bits = 4", "bits = 1", "bits = 1: below"),
    ("bits = 4", "bits = 4.0", "bits: expected a whole number"),
    ("load_pf = 0.5", "load_pf = true", "load_pf: expected a number"),
    ("load_pf = 0.5", "load_pf = \"0.5p\"", "load_pf: expected a number"),
    ("load_pf = 0.5", "load_pf = 0.5\ncload = 1.0", "cload: unknown key"),
    ("vdd_max = 1.32", "vdd_max = 1.19", "vdd_min < vdd < vdd_max"),
    ("vcm = 0.6", "vcm = 0.2", "vcm = 0.2"),
    ("vcm = 0.6", "vcm = 0.881", "vcm = 0.881"),
    ("vcmi = 0.7", "vcmi = 1.08", "vcmi = 1.08: not below vdd_min"),
    ("[caps]", "[capacitors]", "unknown table [capacitors]"),
    ("idd_max_ma = 1.5", "", "[stage] idd_max_ma: missing"),
    ("nonoverlap_ns = 1.0", "nonoverlap_ns = 12.5", "leaves no amplify phase"),
    ("early_ns = 0.5", "early_ns = 7.3", "early_ns must be well inside a phase"),
    ("name = \"pga1db\"", "name = \"pga 1db\"", "name: expected a name"),
])
def test_bad_spec_fails(tmp_path, old, new, words):
    assert old in GOOD
    with pytest.raises(SpecError) as error:
        load(write(tmp_path, GOOD.replace(old, new, 1)))
    print(error.value)
    assert words in str(error.value)


def test_swing_just_inside_limit(tmp_path):
    # vcm 0.21 leaves 0.01 V under the 0.2 V half swing of 0.8 Vpp
    load(write(tmp_path, GOOD.replace("vcm = 0.6", "vcm = 0.21")))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(SpecError, match="not valid TOML"):
        load(write(tmp_path, GOOD[: len(GOOD) // 2] + "\n[stage\n"))
    with pytest.raises(SpecError, match="cannot read"):
        load(tmp_path / "absent.toml")


def test_bad_spec_writes_nothing(tmp_path, capsys):
    out = tmp_path / "design"
    code = cli.main(["size", str(write(tmp_path, GOOD.replace("bits = 4", "bits = 0"))), "--out", str(out)])
    assert code == 2
    assert "bits = 0: below" in capsys.readouterr().err
    assert not out.exists()
