# Numeric netlist from xschem

import pytest

from incgm import cli, netlist

CASES = "tests/cases/netlist"


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.chdir(root)


def test_numbers_replace_every_name(tmp_path, root):
    out = netlist.numeric(f"{CASES}/raw.spice", f"{CASES}/params.spice",
                          tmp_path / "caparray.spice", "make netlist")
    text = out.read_text()
    print(text)
    assert text == (root / CASES / "expected.spice").read_text()


def test_output_is_the_same_on_a_second_run(tmp_path):
    first = netlist.numeric(f"{CASES}/raw.spice", f"{CASES}/params.spice", tmp_path / "a.spice",
                            "make netlist").read_text()
    second = netlist.numeric(f"{CASES}/raw.spice", f"{CASES}/params.spice", tmp_path / "b.spice",
                             "make netlist").read_text()
    assert first == second


def test_spice_numbers():
    assert netlist.spice_number("1.14u") == pytest.approx(1.14e-6)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("0.5p") == pytest.approx(5e-13)
    assert netlist.spice_number("caps_w") is None


def test_unknown_parameter_fails(tmp_path, root):
    raw = tmp_path / "raw.spice"
    raw.write_text((root / CASES / "raw.spice").read_text().replace("caps_l_c1", "caps_l_c9"))
    with pytest.raises(netlist.NetlistError, match="unknown parameter 'caps_l_c9'"):
        netlist.numeric(raw, f"{CASES}/params.spice", tmp_path / "out.spice", "make netlist")
    assert not (tmp_path / "out.spice").exists()


def test_expression_fails(tmp_path, root):
    raw = tmp_path / "raw.spice"
    text = (root / CASES / "raw.spice").read_text()
    raw.write_text(text.replace("l=caps_l_cf", "l={2*caps_l_cf}"))
    with pytest.raises(netlist.NetlistError, match="neither a number nor a parameter name"):
        netlist.numeric(raw, f"{CASES}/params.spice", tmp_path / "out.spice", "make netlist")


def test_missing_params_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the parameters"):
        netlist.numeric(f"{CASES}/raw.spice", tmp_path / "none.spice", tmp_path / "out.spice",
                        "make netlist")


def test_params_without_numbers_fail(tmp_path):
    params = tmp_path / "params.spice"
    params.write_text("* nothing here\n")
    with pytest.raises(netlist.NetlistError, match="no .param lines"):
        netlist.numeric(f"{CASES}/raw.spice", params, tmp_path / "out.spice", "make netlist")
    params.write_text(".param caps_w = wide\n")
    with pytest.raises(netlist.NetlistError, match="not a name and a number"):
        netlist.numeric(f"{CASES}/raw.spice", params, tmp_path / "out.spice", "make netlist")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the netlist"):
        netlist.numeric(tmp_path / "none.spice", f"{CASES}/params.spice", tmp_path / "out.spice",
                        "make netlist")


def test_no_subckt_fails(tmp_path, root):
    # xschem comments the top cell's .subckt out unless top_is_subckt is set
    raw = tmp_path / "raw.spice"
    text = (root / CASES / "raw.spice").read_text()
    raw.write_text(text.replace(".subckt", "**.subckt").replace(".ends", "**.ends"))
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.numeric(raw, f"{CASES}/params.spice", tmp_path / "out.spice", "make netlist")


def test_truncated_netlist_fails(tmp_path, root):
    raw = tmp_path / "raw.spice"
    raw.write_text((root / CASES / "raw.spice").read_text().split(".ends")[0])
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.numeric(raw, f"{CASES}/params.spice", tmp_path / "out.spice", "make netlist")


def test_cli_reports_the_error(tmp_path, capsys):
    code = cli.main(["netlist", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                     "--params", f"{CASES}/params.spice"])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "cannot read the netlist" in error


# Hierarchy: the OTA and its boosters

OTA = "netlist/ota_fc.spice"
OTA_PORTS = "inp inn outp outn cmfb vcm p1 p2 vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD VSS".split()
BOOSTER_PORTS = {"booster_n": "in ref out vtail vfold vcas VDD VSS".split(),
                 "booster_p": "in ref out vtail vfold vcas VDD VSS".split()}
CORE = {
    "XM0": "tail vbp VDD VDD sg13_lv_pmos", "XM1A": "xa inp tail tail sg13_lv_pmos",
    "XM1B": "xb inn tail tail sg13_lv_pmos", "XM3A": "fa cmfb VDD VDD sg13_lv_pmos",
    "XM3B": "fb cmfb VDD VDD sg13_lv_pmos", "XM4A": "outn gpa fa VDD sg13_lv_pmos",
    "XM4B": "outp gpb fb VDD sg13_lv_pmos", "XM5A": "outn gna xa VSS sg13_lv_nmos",
    "XM5B": "outp gnb xb VSS sg13_lv_nmos", "XM6A": "xa vbn VSS VSS sg13_lv_nmos",
    "XM6B": "xb vbn VSS VSS sg13_lv_nmos",
    "XBNA": "xa vrefn gna vbp vbnf vcnb VDD VSS booster_n",
    "XBNB": "xb vrefn gnb vbp vbnf vcnb VDD VSS booster_n",
    "XBPA": "fa vrefp gpa vbpt vbpf vcpb VDD VSS booster_p",
    "XBPB": "fb vrefp gpb vbpt vbpf vcpb VDD VSS booster_p",
    "XCCA": "outp cmfb cap_cmim", "XCSA": "sa sb cap_cmim",
    "XCCB": "outn cmfb cap_cmim", "XCSB": "sc sd cap_cmim",
    "XMIP1": "p1b p1 VDD VDD sg13_lv_pmos", "XMIN1": "p1b p1 VSS VSS sg13_lv_nmos",
    "XMIP2": "p2b p2 VDD VDD sg13_lv_pmos", "XMIN2": "p2b p2 VSS VSS sg13_lv_nmos",
}
# SC CMFB switches per side: plate, clock, other node
for side, out, a, b in (("A", "outp", "sa", "sb"), ("B", "outn", "sc", "sd")):
    for index, (plate, clock, other) in enumerate(((a, "p1", "vcm"), (b, "p1", "vbcm"),
                                                    (a, "p2", out), (b, "p2", "cmfb")), 1):
        CORE[f"XT{side}{index}N"] = f"{plate} {clock} {other} VSS sg13_lv_nmos"
        CORE[f"XT{side}{index}P"] = f"{plate} {clock}b {other} VDD sg13_lv_pmos"
BOOSTER_N = {
    "XB0": "t vtail VDD VDD sg13_lv_pmos", "XB1O": "fo in t t sg13_lv_pmos",
    "XB1D": "fd ref t t sg13_lv_pmos", "XB6O": "fo vfold VSS VSS sg13_lv_nmos",
    "XB6D": "fd vfold VSS VSS sg13_lv_nmos", "XB5O": "out vcas fo VSS sg13_lv_nmos",
    "XB5D": "d vcas fd VSS sg13_lv_nmos", "XB3D": "d d VDD VDD sg13_lv_pmos",
    "XB3O": "out d VDD VDD sg13_lv_pmos",
}
BOOSTER_P = {
    "XB0": "t vtail VSS VSS sg13_lv_nmos", "XB1O": "fo in t VSS sg13_lv_nmos",
    "XB1D": "fd ref t VSS sg13_lv_nmos", "XB6O": "fo vfold VDD VDD sg13_lv_pmos",
    "XB6D": "fd vfold VDD VDD sg13_lv_pmos", "XB5O": "out vcas fo VDD sg13_lv_pmos",
    "XB5D": "d vcas fd VDD sg13_lv_pmos", "XB3D": "d d VSS VSS sg13_lv_nmos",
    "XB3O": "out d VSS VSS sg13_lv_nmos",
}


def cells(path):
    """Ports and instance lines of each .subckt in a numeric netlist."""
    found, name = {}, None
    for line in open(path).read().splitlines():
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        if tokens[0] == ".subckt":
            name = tokens[1]
            found[name] = (tokens[2:], {})
        elif tokens[0] == ".ends":
            name = None
        else:
            assert name, f"{line!r} outside a .subckt"
            found[name][1][tokens[0]] = tokens[1:]
    return found


def test_every_subckt_is_kept(tmp_path, root):
    out = netlist.numeric(f"{CASES}/raw_hierarchy.spice", f"{CASES}/params_hierarchy.spice",
                          tmp_path / "ota_fc.spice", "make netlist")
    text = out.read_text()
    print(text)
    assert text == (root / CASES / "expected_hierarchy.spice").read_text()


def test_subckt_written_twice_fails(tmp_path, root):
    raw = tmp_path / "raw.spice"
    text = (root / CASES / "raw_hierarchy.spice").read_text()
    raw.write_text(text.replace(".end\n", ".subckt booster_n a b\n.ends\n.end\n"))
    with pytest.raises(netlist.NetlistError, match="booster_n written twice"):
        netlist.numeric(raw, f"{CASES}/params_hierarchy.spice", tmp_path / "out.spice", "make netlist")


def test_ota_netlist_holds_its_boosters(root):
    found = cells(root / OTA)
    print(sorted(found))
    assert sorted(found) == ["booster_n", "booster_p", "ota_fc"]
    assert found["ota_fc"][0] == OTA_PORTS
    for name, ports in BOOSTER_PORTS.items():
        assert found[name][0] == ports


@pytest.mark.parametrize("cell, expected", [("ota_fc", CORE), ("booster_n", BOOSTER_N),
                                            ("booster_p", BOOSTER_P)])
def test_ota_connections(root, cell, expected):
    devices = cells(root / OTA)[cell][1]
    for name, nodes in expected.items():
        positional = [token for token in devices[name] if "=" not in token]
        print(name, " ".join(positional))
        assert positional == nodes.split(), name
    assert sorted(devices) == sorted(expected)


def test_ota_netlist_is_numeric(root):
    text = (root / OTA).read_text()
    assert "ota_" not in text.split("\n", 2)[2].replace("ota_fc", "")
    multipliers = [token for token in text.split() if token.startswith("m=")]
    assert multipliers and set(multipliers) == {"m=1"}
    assert text.splitlines()[1].startswith("* Generated by `make netlist` from xschem/ota_fc.sch, "
                                           "xschem/booster_n.sch, xschem/booster_p.sch and ")
