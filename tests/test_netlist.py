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
