# Netlist invariant of the stage

import csv
import json
import os
import re
import shlex
import shutil
import subprocess

import pytest

from incgm import emit, invariant, netlist, schematic, stage

DESIGN = "design/pga1db"
PARAMS = f"{DESIGN}/params.json"
WORDS = f"{DESIGN}/words.txt"
COMMITTED = "netlist/pga1db.spice"
PATCH = "tests/faults/stage_summing_cap_changed.patch"
CELLS = ("caparray", "ota_fc", "bias_cgm")

# xschem as the Makefile runs it on the array
XSCHEM = "xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


def stage_text(root, caparray=None):
    """The stage as a hierarchical numeric netlist, from the sizing's switch banks and clocks and
    the committed cell netlists."""
    bank, clocks = stage.read(root / PARAMS)
    codes = len(emit.read_words(root / WORDS))
    cells = {name: (root / f"netlist/{name}.spice").read_text() for name in CELLS}
    if caparray is not None:
        cells["caparray"] = caparray
    return (stage.top_subckt(codes, bank, clocks)
            + stage.subckt("clkgen", stage.clock_ports(codes, clocks), clocks)
            + stage.subckt("swbank", stage.bank_ports(codes, bank), bank)
            + "".join(cells.values()))


@pytest.fixture(scope="module")
def reference(root):
    return stage_text(root)


@pytest.fixture(scope="module")
def sizing(root):
    return json.loads((root / PARAMS).read_text())["caps"]


def mim(kit, sizing, name):
    return kit.mim_capacitance(sizing["width_um"], sizing["segments"][name]["length_um"])


def run(path, words=WORDS, params=PARAMS):
    report = invariant.check(path, words, params)
    for line in report.lines:
        print(line)
    print(f"check-invariant {report.cell}: {'PASS' if report.passed else 'FAIL'}")
    return report


def write(tmp_path, text, name="pga1db.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(text, old, new, count=1):
    """The text with a regular expression replaced exactly `count` times."""
    result, found = re.subn(old, new, text, flags=re.MULTILINE)
    assert found == count, f"{old!r} found {found} times, not {count}"
    return result


def failed(report):
    return [line for line in report.lines if line.startswith("FAIL")]


def length_scaled(kit, length_m, width_um, factor):
    """A MIM length in m that scales its capacitance by `factor` at the same width."""
    target = factor * kit.mim_capacitance(width_um, 1e6 * length_m)
    area, perimeter = kit.mim_area_ff, kit.mim_perimeter_ff
    return 1e-6 * (target - 2 * perimeter * width_um) / (area * width_um + 2 * perimeter)


def scale_cap(kit, text, device, factor, cell="caparray"):
    """The text with one MIM of a cell scaled in capacitance."""
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start)
    body = text[start:end]
    match = re.search(rf"^{re.escape(device)} \S+ \S+ cap_cmim w=(\S+) l=(\S+)", body, re.MULTILINE)
    width, length = float(match.group(1)), float(match.group(2))
    new = length_scaled(kit, length, 1e6 * width, factor)
    body = body[:match.start(2)] + f"{new:.9g}" + body[match.end(2):]
    return text[:start] + body + text[end:]


# The committed netlist and the hand calculation

def test_committed_netlist_passes(root, reference, tmp_path):
    if (root / COMMITTED).is_file():
        print(f"checking the committed {COMMITTED}")
        path = root / COMMITTED
    else:
        print(f"{COMMITTED} is not written yet; checking the stage built from stage.py and the cell netlists")
        path = write(tmp_path, reference)
    report = run(path)
    assert report.passed
    assert set(report.figures) == {"p", "n"}
    assert len([line for line in report.lines if " sampled from " in line]) == 2 * 16


def test_stage_text_passes(reference, tmp_path):
    report = run(write(tmp_path, reference))
    assert report.passed and not failed(report)
    assert report.lines[-1] == "ok   sides agree at every code"


def test_hand_calculation(root, reference, tmp_path, kit, spec):
    rows = list(csv.DictReader(line for line in (root / f"{DESIGN}/segments.csv").read_text().splitlines()
                               if not line.startswith("#")))
    width = {row["name"]: float(row["width_um"]) for row in rows}
    length = {row["name"]: float(row["length_um"]) for row in rows}
    drawn = {row["name"]: float(row["drawn_ff"]) for row in rows}

    # Convert the kit's MIM figures outside the kit reader: F/m2 to fF/um2 and F/m to fF/um
    def prefixed(text):
        scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    area = prefixed(kit.techparams["cmim_caspec"]) * 1e15 / 1e12
    perimeter = prefixed(kit.techparams["cmim_cpspec"]) * 1e15 / 1e6
    print(f"kit: {area:.6g} fF/um2 and {perimeter:.6g} fF/um")
    assert (area, perimeter) == pytest.approx((kit.mim_area_ff, kit.mim_perimeter_ff), rel=1e-12)

    # Compute C = ca W L + 2 cp (W + L) directly from the table's lengths
    def by_hand(name):
        return area * width[name] * length[name] + 2 * perimeter * (width[name] + length[name])

    c0, cf = by_hand("c0"), by_hand("cf")
    sampled_7 = sum(by_hand(f"c{k}") for k in range(8))
    summing = cf + sum(by_hand(f"c{k}") for k in range(16))
    a = 10 ** (spec.step_db / 20)
    print(f"hand calculation: C0 {c0:.4f} fF, Cf {cf:.4f} fF, C0..C7 {sampled_7:.4f} fF, a^7 C0 {a ** 7 * c0:.4f} fF, "
          f"summing node {summing:.4f} fF")
    assert sampled_7 == pytest.approx(a ** 7 * c0, rel=1e-3)
    assert all(abs(by_hand(name) - drawn[name]) < 1e-4 for name in drawn)

    # Compare the check's figures with the hand values
    report = run(write(tmp_path, reference))
    for side in ("p", "n"):
        figures = report.figures[side]
        assert figures["cf"][7] == pytest.approx(cf, rel=1e-6)
        assert figures["sampled"][0] == pytest.approx(c0, rel=1e-6)
        assert figures["sampled"][7] == pytest.approx(sampled_7, rel=1e-6)
        assert figures["summing"][7] == pytest.approx(summing, rel=1e-6)

    # Show that the tolerance tells the perimeter counted once or the area doubled
    once = area * width["c0"] * length["c0"] + perimeter * (width["c0"] + length["c0"])
    assert abs(once / c0 - 1) > 1e-3 and abs(2 * area * width["c0"] * length["c0"] / c0 - 1) > 1e-3


def test_swapped_plate_fails(root, tmp_path, kit, sizing):
    caparray = (root / "netlist/caparray.spice").read_text()
    caparray = changed(caparray, r"^XCf sum out ", "XCf sum b7 ")
    caparray = changed(caparray, r"^XC7 sum b7 ", "XC7 sum out ")
    report = run(write(tmp_path, stage_text(root, caparray)))
    assert not report.passed
    assert report.figures["p"]["cf"][0] == pytest.approx(mim(kit, sizing, "c7"), rel=1e-6)
    assert any(line.startswith("FAIL sump Cf to outp") for line in report.lines)
    assert any(line.startswith("FAIL sump code 7 sampled") for line in report.lines)
    assert any(line.startswith("ok   sump code 6 sampled") for line in report.lines)


# Limits

@pytest.mark.parametrize("device, factor, passes", [
    ("XCf", 1.002, False), ("XCf", 0.998, False), ("XCf", 1.0005, True), ("XCf", 0.9995, True),
    ("XC0", 1.002, False), ("XC0", 0.998, False), ("XC0", 1.0005, True), ("XC0", 0.9995, True),
])
def test_capacitor_off_by(reference, tmp_path, kit, sizing, device, factor, passes):
    report = run(write(tmp_path, scale_cap(kit, reference, device, factor)))
    assert report.passed is passes
    if device == "XC0":
        assert report.figures["p"]["sampled"][0] == pytest.approx(factor * mim(kit, sizing, "c0"), rel=1e-6)
    if not passes:
        label = "Cf to outp" if device == "XCf" else "code 0 sampled"
        assert any(line.startswith(f"FAIL sump {label}") for line in report.lines)


@pytest.mark.parametrize("factor, passes", [(1.002, False), (0.998, False), (1.0005, True), (0.9995, True)])
def test_summing_node_off_by(reference, tmp_path, kit, sizing, factor, passes):
    text = reference
    for device in ["XCf"] + [f"XC{k}" for k in range(16)]:
        text = scale_cap(kit, text, device, factor)
    report = run(write(tmp_path, text))
    assert report.passed is passes
    assert report.figures["n"]["summing"][3] == pytest.approx(factor * sizing["summing_ff"], rel=1e-6)
    assert any(line.startswith(f"{'ok  ' if passes else 'FAIL'} sumn summing node") for line in report.lines)


@pytest.mark.parametrize("factor, passes", [(1.002, False), (1.0005, True)])
def test_one_side_off_by(reference, tmp_path, kit, factor, passes):
    # Give side n an array of its own with Cf moved
    own = reference[reference.index(".subckt caparray "):]
    own = own[:own.index(".ends") + len(".ends\n")].replace(".subckt caparray ", ".subckt caparray_n ")
    text = changed(reference, r"^(Xcn .*) caparray$", r"\1 caparray_n") + scale_cap(kit, own, "XCf", factor,
                                                                                    cell="caparray_n")
    report = run(write(tmp_path, text))
    assert report.passed is passes
    assert any(line.startswith(f"{'ok  ' if passes else 'FAIL'} sides ") for line in report.lines)
    assert not any(line.startswith("FAIL sump") for line in report.lines)


# Selection words

@pytest.mark.parametrize("code, bit, value", [(4, 5, "1"), (4, 4, "0"), (15, 15, "0"), (0, 1, "1")])
def test_flipped_select_fails(root, reference, tmp_path, code, bit, value):
    lines = (root / WORDS).read_text().splitlines()
    for number, line in enumerate(lines):
        if re.fullmatch(rf"{code} [01]+", line):
            word = line.split()[1]
            assert word[bit - 1] != value
            lines[number] = f"{code} {word[:bit - 1]}{value}{word[bit:]}"
    words = write(tmp_path, "\n".join(lines) + "\n", "words.txt")
    report = run(write(tmp_path, reference), words=words)
    assert not report.passed
    wrong = {int(re.search(r"code (\d+) sampled", line).group(1)) for line in failed(report) if "sampled" in line}
    assert wrong == {code}


# Wiring

def test_swapped_select_gate_fails(reference, tmp_path):
    text = changed(reference, r"^XSEL3N b3 s3 b0 ", "XSEL3N b3 sb3 b0 ")
    report = run(write(tmp_path, text))
    assert not report.passed
    assert any(line.startswith("FAIL sump code 0 sampled") for line in report.lines)
    assert any("switches: code 0 p1" in line and "inp vcm" in line for line in failed(report))


def test_input_switch_on_the_wrong_side_fails(reference, tmp_path):
    text = changed(reference, r"^Xswp inp outp sump ", "Xswp inn outp sump ")
    report = run(write(tmp_path, text))
    assert not report.passed
    assert report.figures["p"]["sampled"] == [0.0] * 16
    assert any(line.startswith("FAIL sides differ") for line in report.lines)


def test_missing_idle_switch_fails(reference, tmp_path):
    text = changed(reference, r"^XIDLE9N .*\n", "")
    report = run(write(tmp_path, text))
    assert not report.passed
    assert any("code 3 p1: bp9 on nothing" in line for line in failed(report))


def test_clock_followed_through_its_inverters(reference, tmp_path):
    # Swap two clock lines' names everywhere: the circuit is the same, so it passes
    swapped = re.sub(r"\b(p1d|p1b)\b", lambda match: {"p1d": "p1b", "p1b": "p1d"}[match.group(1)], reference)
    assert swapped != reference
    assert run(write(tmp_path, swapped, "swapped.spice")).passed

    # Feed the buffered p1 from p1 itself: it becomes p1's complement and the check fails
    wired = changed(reference, r"^(XP1D[NP] p1d) p1b ", r"\1 p1 ", count=2)
    report = run(write(tmp_path, wired, "wired.spice"))
    assert not report.passed
    assert any(line.startswith("FAIL sump switches: code 0 p2: bp0 on inn inp outn outp vcm")
               for line in report.lines)


@pytest.mark.parametrize("gate, says", [("vcm", "no logic level"), ("nowhere", "no logic level")])
def test_undecided_gate_fails(reference, tmp_path, gate, says):
    text = changed(reference, r"^XSEL2N b2 s2 ", f"XSEL2N b2 {gate} ")
    report = run(write(tmp_path, text))
    assert not report.passed and not report.figures
    assert all(line.startswith("FAIL cannot decide") for line in report.lines)
    assert len(report.lines) == 2
    assert says in report.lines[0] and "XSEL2N" in report.lines[0] and "at 16 of 16 codes in p1 and p2" in report.lines[0]


def test_clock_driven_both_ways_fails(reference, tmp_path):
    text = changed(reference, r"^(XSB4N sb4) s4 ", r"\1 s5 ")
    text = changed(text, r"^(XSB4P sb4) s4 ", r"\1 s5 ")
    text = changed(text, r"^\.ends\n(\.subckt swbank)", r"XSB4Q sb4 s4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
                                                        r"XSB4R sb4 s4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n.ends\n\1")
    report = run(write(tmp_path, text))
    assert not report.passed
    assert any("driven both ways" in line for line in report.lines)


# Inputs that cannot be read

def reasons(path, words=WORDS, params=PARAMS):
    with pytest.raises(invariant.InvariantError) as error:
        invariant.check(path, words, params)
    print(f"refused: {error.value}")
    return str(error.value)


def test_missing_empty_and_garbled_netlists_fail(reference, tmp_path):
    assert "cannot read the netlist" in reasons(tmp_path / "none.spice")
    assert "no .subckt" in reasons(write(tmp_path, "", "empty.spice"))
    assert "not an instance line" in reasons(write(tmp_path, reference.replace("XBUSN", "BUSN", 1), "a.spice"))
    assert "outside a .subckt" in reasons(write(tmp_path, "garbage here\n" + reference, "b.spice"))
    assert "has no .ends" in reasons(write(tmp_path, reference[:reference.rindex(".ends")], "c.spice"))
    assert "is not a parameter with a number" in reasons(
        write(tmp_path, reference.replace("l=0.13u", "l=caps_l", 1), "d.spice"))
    assert "not a cap_cmim with two plates" in reasons(
        write(tmp_path, changed(reference, r"^(XC3 sum b3 cap_cmim) w=\S+", r"\1"), "e.spice"))


def test_missing_subcircuit_fails(reference, tmp_path):
    start = reference.index(".subckt bias_cgm ")
    text = reference[:start] + reference[reference.index(".ends", start) + len(".ends\n"):]
    assert "uses bias_cgm, which is neither" in reasons(write(tmp_path, text))
    assert "no .subckt pga1db" in reasons(write(tmp_path, reference.replace(".subckt pga1db ", ".subckt top ")))


def test_wrong_port_count_fails(reference, tmp_path):
    text = changed(reference, r"^(Xcp sump outp bp0) ", r"\1 bp0 ")
    assert "gives 20 nodes to caparray, which has 19 ports" in reasons(write(tmp_path, text))


def test_select_count_must_match_the_words(root, reference, tmp_path):
    words = "".join(f"{code} {''.join('1' if j <= code else '0' for j in range(1, 8))}\n" for code in range(8))
    path = write(tmp_path, words, "words.txt")
    assert "has 15 selects, the words 7" in reasons(write(tmp_path, reference), words=path)


def test_missing_empty_and_garbled_words_fail(reference, tmp_path):
    netlist_path = write(tmp_path, reference)
    assert "cannot read the selection words" in reasons(netlist_path, words=tmp_path / "none.txt")
    assert "no selection words" in reasons(netlist_path, words=write(tmp_path, "", "empty.txt"))
    assert "not a code and a word" in reasons(netlist_path, words=write(tmp_path, "0 0000x\n", "bad.txt"))


def test_missing_empty_and_garbled_params_fail(root, reference, tmp_path):
    netlist_path = write(tmp_path, reference)
    assert "cannot read the sizing" in reasons(netlist_path, params=tmp_path / "none.json")
    assert "not a sizing" in reasons(netlist_path, params=write(tmp_path, "", "empty.json"))
    assert "not a sizing" in reasons(netlist_path, params=write(tmp_path, '{"caps": {}}', "bad.json"))
    text = (root / PARAMS).read_text().replace('"summing_ff": ', '"summing_ff": -', 1)
    assert "not positive" in reasons(netlist_path, params=write(tmp_path, text, "negative.json"))


def test_command_line_exit_codes(reference, tmp_path, capsys):
    path = write(tmp_path, reference)
    arguments = ["--words", WORDS, "--params", PARAMS]
    assert invariant.main(["--netlist", str(path)] + arguments) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "check-invariant pga1db: PASS"

    bad = write(tmp_path, changed(reference, r"^Xswp inp ", "Xswp inn "), "bad.spice")
    assert invariant.main(["--netlist", str(bad)] + arguments) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "check-invariant pga1db: FAIL"

    assert invariant.main(["--netlist", str(tmp_path / "none.spice")] + arguments) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out.splitlines()[-1] == "check-invariant pga1db: FAIL"
    assert "cannot read the netlist" in captured.err


# The planted fault

def caparray_from_templates(root, templates, folder, spec):
    """The array's numeric netlist written from a templates folder through xschem, as make
    netlist writes it."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    views = folder / "design"
    original = schematic.TEMPLATES
    schematic.TEMPLATES = templates
    try:
        schematic.write(spec, views, "incgm schematic specs/pga1db.toml")
    finally:
        schematic.TEMPLATES = original
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    command = shlex.split(XSCHEM) + ["-o", str(folder), "-N", "caparray.raw",
                                     str(views / "xschem/caparray.sch")]
    result = subprocess.run(command, cwd=root, env={**os.environ, "HOME": str(home), "PDK": "ihp-sg13g2"},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and (folder / "caparray.raw").is_file(), result.stdout + result.stderr
    out = netlist.numeric(folder / "caparray.raw", root / f"{DESIGN}/params.spice", folder / "caparray.spice",
                          "make netlist")
    return out.read_text()


def test_planted_fault_fails(root, tmp_path, spec, kit, sizing):
    text = (root / PATCH).read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")

    # Write the array from the committed templates: the stage passes
    clean = tmp_path / "clean"
    shutil.copytree(root / "templates", clean / "templates")
    print("writing the array from the committed templates")
    report = run(write(tmp_path, stage_text(root, caparray_from_templates(root, clean / "templates", clean, spec)),
                       "clean.spice"))
    assert report.passed

    # Apply the patch to a copy and write the array again: the stage fails
    planted = tmp_path / "planted"
    shutil.copytree(root / "templates", planted / "templates")
    result = subprocess.run(["patch", "-p1", "-i", str(root / PATCH)], cwd=planted, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    print("writing the array from the patched templates")
    caparray = caparray_from_templates(root, planted / "templates", planted, spec)
    lengths = {re.match(r"XC(\d+) ", line).group(1): re.search(r" l=(\S+)", line).group(1)
               for line in caparray.splitlines() if re.match(r"XC\d+ ", line)}
    assert lengths["5"] == lengths["4"] != lengths["6"]
    report = run(write(tmp_path, stage_text(root, caparray), "planted.spice"))
    assert not report.passed
    lost = mim(kit, sizing, "c5") - mim(kit, sizing, "c4")
    assert report.figures["p"]["summing"][0] == pytest.approx(sizing["summing_ff"] - lost, rel=1e-6)
    wrong = failed(report)
    assert any(line.startswith("FAIL sump summing node") for line in wrong)
    assert any(line.startswith("FAIL sump code 5 sampled") for line in wrong)
    assert not any("code 4 sampled" in line for line in wrong)
