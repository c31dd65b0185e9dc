# Bias block benches

import json
import math

import numpy
import pytest

from incgm import bias, biassim, compare, ota, pending

TYPICAL = "tt 27 C 1.2 V"
DEVICES = {name: kind for name, (kind, *_) in bias.TOPOLOGY.items()}


def predicted(**changed):
    figures = {f"bias_{name}_ua": 5.0 for name in biassim.judged_devices()}
    figures.update({f"level_{name}_mv": 150.0 for name in biassim.LEVELS})
    figures.update({f"bias_{name}_mv": 300.0 for name in biassim.voltages()})
    figures.update(gm_ref_us=160.0, bias_ua=120.0, startup_ns=1900.0)
    figures.update(changed)
    return figures


def op_output(figures, **scaled):
    """An op bench's printout carrying the predictions, some currents scaled."""
    values = {f"i_{name}": 1e-6 * figures.get(f"bias_{name}_ua", 1.0) * scaled.get(name, 1.0)
              for name in DEVICES}
    values.update({name: 1e-3 * figures[f"level_{name}_mv"] for name in biassim.LEVELS})
    values.update({name: 1e-3 * figures[f"bias_{name}_mv"] for name in biassim.voltages()})
    values.update(gm_ref=1e-6 * figures["gm_ref_us"], supply=1e-6 * figures["bias_ua"])
    return "".join(f"{name} = {value:.7e}\n" for name, value in values.items())


def write_raw(path, columns):
    """An ngspice binary raw file of these columns, time first."""
    names = list(columns)
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    data = numpy.column_stack([numpy.asarray(columns[name], float) for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype(numpy.float64).tobytes())
    return path


def settling(time, final, start, tau, kick=0.5):
    """A current that steps away from its final value at start and returns with tau."""
    return numpy.where(time < start, final * (1 + kick), final * (1 + kick * numpy.exp(-(time - start) / tau)))


@pytest.fixture(autouse=True)
def at_root(root, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.chdir(root)


# Printed figures

def test_printed_figure_is_read():
    figures = biassim.read_figures("i_p1 = 6.2331016e-06\nsupply = 1.165190e-04\n", ["i_p1", "supply"], "op")
    assert figures == {"i_p1": 6.2331016e-06, "supply": 1.16519e-04}


@pytest.mark.parametrize("output, message", [
    ("supply = 1e-4\n", "no value for i_p1"),
    ("i_p1 = 6.2e-0x\nsupply = 1e-4\n", "'6.2e-0x' is not a number"),
    ("i_p1 = nan\nsupply = 1e-4\n", "'nan' is not a number"),
    ("Error: no such vector @n.xbias.xp1.nsg13_lv_pmos[ids]\ni_p1 = 1e-6\nsupply = 1e-4\n", "ngspice reports"),
])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(biassim.BiassimError, match=message):
        biassim.read_figures(output, ["i_p1", "supply"], "op")


# Files under test

def test_missing_netlist_fails(tmp_path, capsys):
    status = biassim.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "run"),
                           "--bench", "op", "--conditions", TYPICAL])
    out = capsys.readouterr()
    assert status == compare.CANNOT_RUN and out.out.splitlines()[-1] == "biassim bias_cgm: CANNOT RUN"
    assert "absent.spice: missing" in out.err


def test_missing_prediction_fails(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    netlist = tmp_path / "bias_cgm.spice"
    netlist.write_text(f".subckt bias_cgm {' '.join(bias.PORTS)}\n.ends\n")
    with pytest.raises(biassim.BiassimError, match="predicted.json: missing"):
        biassim.check([TYPICAL], design=design, netlist=netlist, folder=tmp_path / "run", benches=("op",))
    (design / "predicted.json").write_text(json.dumps({"conditions": {"ss 27 C 1.2 V": predicted()}}))
    with pytest.raises(biassim.BiassimError, match=f"no prediction for {TYPICAL}"):
        biassim.check([TYPICAL], design=design, netlist=netlist, folder=tmp_path / "run", benches=("op",))


def test_predicted_figure_missing_fails():
    figures = predicted()
    del figures["bias_m6_ua"]
    with pytest.raises(biassim.BiassimError, match="the prediction has no bias_m6_ua"):
        biassim.judge_op(op_output(predicted()), figures, TYPICAL, DEVICES)


def test_netlist_without_a_judged_device_fails():
    devices = dict(DEVICES)
    del devices["lnr"]
    with pytest.raises(biassim.BiassimError, match="the netlist has no XLNR"):
        biassim.judge_op(op_output(predicted()), predicted(), TYPICAL, devices)


def test_netlist_ports_and_devices(tmp_path):
    path = tmp_path / "bias_cgm.spice"
    path.write_text(f".subckt bias_cgm {' '.join(bias.PORTS)}\nXP1 pg pg VDD VDD sg13_lv_pmos\n+ w=1u l=1u\n"
                    "XR_1 VDD rs VSS rppd w=0.5u l=20u\n.ends\n")
    ports, devices = biassim.read_netlist(path)
    assert ports == list(bias.PORTS) and devices == {"p1": "sg13_lv_pmos"}
    path.write_text(".subckt bias_cgm vbp vbn VDD VSS\n.ends\n")
    with pytest.raises(biassim.BiassimError, match="has ports vbp vbn VDD VSS"):
        biassim.read_netlist(path)


# Judged by the branch currents

@pytest.mark.parametrize("device", ["p1", "lnr", "lng", "m6", "p6"])
@pytest.mark.parametrize("scale, holds", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_current_window_edges(device, scale, holds):
    rows = biassim.judge_op(op_output(predicted(), **{device: scale}), predicted(), TYPICAL, DEVICES)
    row = next(row for row in rows if row.figure == f"i_{device}_ua")
    assert row.limit == biassim.BIAS_WINDOW and row.holds() == holds
    others = [other for other in rows if other is not row and other.judged]
    assert all(other.holds() for other in others)


def test_level_diodes_are_printed_not_judged():
    # dg carries its leg less what rg takes, a difference that magnifies every error
    rows = biassim.judge_op(op_output(predicted(), dg=1.5), predicted(), TYPICAL, DEVICES)
    row = next(row for row in rows if row.figure == "i_dg_ua")
    assert not row.judged and all(other.holds() for other in rows if other.judged)


@pytest.mark.parametrize("shift, holds", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_level_tolerance_edges(shift, holds):
    figures = predicted()
    measured = dict(figures, level_vrefn_mv=figures["level_vrefn_mv"] + shift * biassim.LEVEL_TOLERANCE_MV)
    rows = biassim.judge_op(op_output(measured), figures, TYPICAL, DEVICES)
    assert next(row for row in rows if row.figure == "vrefn_mv").holds() == holds


def test_gates_are_taken_from_their_rails():
    figures = biassim.voltages()
    assert figures["v_vbn"] == ("vbn", bias.NMOS) and figures["v_vbcm"] == ("vbcm", bias.PMOS)
    assert figures["v_cp"] == ("cp", bias.PMOS) and figures["v_vcnb"] == ("vcnb", bias.NMOS)
    assert figures["drain_m6"] == ("xn", bias.NMOS) and figures["drain_p6"] == ("xq", bias.PMOS)
    assert biassim.measured("vbp", bias.PMOS) == "v(vdd) - v(vbp)"
    assert biassim.measured("gn", bias.NMOS) == "v(xbias.gn)"


def test_port_loads_from_the_ota_devices(root):
    loads = biassim.loads(root / "design/pga1db/params.json")
    devices = json.loads((root / "design/pga1db/params.json").read_text())["ota"]["devices"]
    m6 = devices["m6"]
    # In fF, because pytest.approx holds 1e-12 absolute on top of its relative tolerance
    assert 1e15 * loads["vbn"][0] == pytest.approx(2 * m6["w_um"] * m6["l_um"] * 15.4)
    assert loads["vbn"][1] == "0" and loads["vbcm"][1] == "vdd"
    assert 1e15 * loads["vbcm"][0] == pytest.approx(2 * ota.CMFB_CS_FF)
    assert set(loads) == set(bias.PORTS) - {"VDD", "VSS"}


def test_port_loads_without_the_ota_devices_fail(tmp_path):
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"ota": {"devices": {"m6": {"kind": bias.NMOS, "w_um": 10, "l_um": 1, "ng": 2}}}}))
    with pytest.raises(biassim.BiassimError, match="no OTA devices with their sizes"):
        biassim.loads(params)


# Start-up time

@pytest.mark.parametrize("taus, last", [((0.3e-6, 0.6e-6), "m6"), ((0.6e-6, 0.3e-6), "p1")])
def test_startup_time_takes_the_last_current(taus, last):
    time = numpy.linspace(0, 20e-6, 20001)
    supply = numpy.clip(time / 1e-6, 0, 1) * 1.2
    start = 1e-6
    currents = {"p1": settling(time, 5e-6, start, taus[0]), "m6": settling(time, 8e-6, start, taus[1])}
    elapsed, found = biassim.startup_time(time, supply, currents)
    expected = start + max(taus) * math.log(0.5 / 0.01) - 0.9e-6
    print(f"taus {taus}: {elapsed * 1e6:.4f} us, {found} last, expected {expected * 1e6:.4f} us")
    assert found == last and elapsed == pytest.approx(expected, abs=2e-9)


def test_supply_that_never_rises_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(biassim.BiassimError, match="never reaches 90 %"):
        biassim.startup_time(time, numpy.zeros(11), {"p1": numpy.ones(11)})


def startup_run(tmp_path, scale, ends=None):
    time = numpy.linspace(0, biassim.STOP, 4001)
    columns = {"time": time, "v(vdd)": numpy.clip(time / 10e-9, 0, 1) * 1.2}
    figures = predicted()
    output = ""
    for name in biassim.startup_devices():
        final = 1e-6 * figures[f"bias_{name}_ua"] * scale
        columns[f"i(i_{name})"] = settling(time, final, 0.0, 0.5e-6)
        output += f"op_i_{name} = {(ends or final):.7e}\n"
    return write_raw(tmp_path / "startup.raw", columns), output, figures


def test_live_startup_passes(tmp_path):
    raw, output, figures = startup_run(tmp_path, 1.0)
    rows = biassim.judge_startup(output, raw, figures, f"{TYPICAL} fast")
    judged = set(biassim.startup_rows(f"{TYPICAL} fast"))
    assert {(row.where, row.figure) for row in rows} == judged
    assert (f"{TYPICAL} fast", "t_start_predicted_us") in judged
    assert ("tt slow", "t_start_predicted_us") not in set(biassim.startup_rows("tt slow"))
    assert all(row.holds() for row in rows if (row.where, row.figure) in judged)


def test_dead_run_fails(tmp_path):
    raw, output, figures = startup_run(tmp_path, 1e-4, ends=1e-10)
    with pytest.raises(biassim.BiassimError, match="the bias stays dead, p1 carries 0.0005 uA"):
        biassim.judge_startup(output, raw, figures, f"{TYPICAL} slow")


def test_end_away_from_its_op_misses(tmp_path):
    raw, output, figures = startup_run(tmp_path, 1.0)
    output = output.replace(f"op_i_m3 = {5e-6:.7e}", f"op_i_m3 = {5e-6 / 1.011:.7e}")
    rows = biassim.judge_startup(output, raw, figures, f"{TYPICAL} fast")
    assert [row.figure for row in rows if not row.holds()] == ["i_m3_end_ua"]


def test_startup_conditions(spec):
    labels = [condition.label for condition in biassim.startup_conditions(spec)]
    assert len(labels) == 20 and "ss -40 C 1.08 V" in labels and "ff 85 C 1.32 V" in labels
    assert len(biassim.op_conditions(spec)) == 25


# The bench in ngspice

def test_op_at_tt_against_the_predictions(tmp_path, root, spec, kit, tables):
    # Take the netlist from the same sizing as the predictions
    design, _ = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    netlist = tmp_path / "bias_cgm.spice"
    netlist.write_text(bias.subckt(design.bias))
    print(f"running the op bench at {TYPICAL} on the block of design/pga1db/params.json")
    report = biassim.check([TYPICAL], netlist=netlist, folder=tmp_path / "run", benches=("op",))
    for line in report.lines():
        print(line)
    assert report.passed, report.problems + [f"{row.where} {row.figure}" for row in report.misses]



@pytest.mark.parametrize("where, error_pct, verdict", [
    ("ss -40 C 1.08 V fast", -24.9, "PASS"), ("ss -40 C 1.08 V fast", 24.9, "PASS"),
    ("tt -40 C 1.08 V fast", -30.3, "listed miss"), ("fs -40 C 1.32 V fast", -44.3, "listed miss"),
    ("tt -40 C 1.08 V fast", -27.6, "listed miss"), ("tt -40 C 1.08 V fast", -27.4, "MISS"),
    ("tt -40 C 1.08 V fast", -44.6, "MISS"), ("tt -40 C 1.08 V fast", 30.0, "MISS"),
    ("tt 85 C 1.08 V fast", -30.3, "MISS"), ("tt 85 C 1.08 V fast", -24.8, "PASS"),
])
def test_startup_prediction_within_the_limit_or_a_range_at_minus_40_c(tmp_path, monkeypatch, where, error_pct,
                                                                     verdict):
    # The row as it stood before vbcm's load was corrected: ngspice 28 to 44 % shorter at -40 C
    listing = tmp_path / "pending"
    listing.write_text(f"{biassim.STARTUP_ROW}  listed miss: shorter at -40 C "
                       "(range t_start_predicted_us at * -40 C *: -44 to -28 %)\n")
    monkeypatch.setattr(pending, "PATH", listing)
    row = biassim.startup_prediction(where, 1.3e-6 * (1 + error_pct / 100), 1.3e-6)
    print(f"{where}: {error_pct:+.1f} %, {row.verdict()}")
    assert row.judged and row.verdict().startswith(verdict)
    assert compare.Report([row]).passed is (verdict != "MISS")


@pytest.mark.parametrize("where, error_pct, verdict", [
    ("ss -40 C 1.08 V fast", 24.9, "PASS"), ("tt 85 C 1.08 V fast", -24.9, "PASS"),
    ("ss -40 C 1.08 V fast", 25.1, "MISS"), ("tt 85 C 1.08 V fast", -25.1, "MISS"),
    ("tt -40 C 1.08 V fast", 54.8, "MISS"), ("ff 85 C 1.08 V fast", 115.4, "MISS"),
])
def test_startup_prediction_within_the_limit_at_every_condition(where, error_pct, verdict):
    # signoff/pending lists no start-up range since the core's relaxation is predicted
    assert pending.listing(biassim.STARTUP_ROW) is None
    row = biassim.startup_prediction(where, 1.3e-6 * (1 + error_pct / 100), 1.3e-6)
    print(f"{where}: {error_pct:+.1f} %, {row.verdict()}")
    assert row.judged and row.verdict().startswith(verdict)
    assert compare.Report([row]).passed is (verdict != "MISS")


@pytest.mark.parametrize("where, error_pct, verdict", [
    ("ss -40 C 1.08 V fast", 39.4, "listed miss"), ("tt -40 C 1.08 V fast", 25.3, "listed miss"),
    ("ss -40 C 1.08 V fast", 40.6, "MISS"), ("ss -40 C 1.32 V fast", 26.0, "MISS"),
    ("tt 85 C 1.08 V fast", 24.9, "PASS"),
])
def test_extracted_startup_takes_the_row_it_is_given(where, error_pct, verdict):
    # The extracted block's row covers -40 C, 1.08 V only, 25 to 40 % long
    key = "incgm:check:bias_extracted"
    assert pending.listing(key) is not None
    row = biassim.startup_prediction(where, 0.737e-6 * (1 + error_pct / 100), 0.737e-6, key)
    print(f"{where}: {error_pct:+.1f} %, {row.verdict()}")
    assert row.verdict().startswith(verdict)


@pytest.mark.parametrize("where", ["tt -40 C 1.08 V fast", "tt 85 C 1.08 V fast"])
def test_negative_startup_prediction_fails(where):
    # bias.startup_time once returned -10 (released + slowest) and the row printed a listed miss
    row = biassim.startup_prediction(where, 0.94e-6, -10 * 1.344e-6)
    assert row.verdict().startswith("MISS") and not compare.Report([row]).passed


def test_startup_prediction_without_its_row_is_held_to_the_limit(tmp_path, monkeypatch):
    listing = tmp_path / "pending"
    listing.write_text("incgm:check:other  listed miss: something else entirely\n")
    monkeypatch.setattr(pending, "PATH", listing)
    row = biassim.startup_prediction("tt -40 C 1.08 V fast", 0.94e-6, 1.344e-6)
    assert not row.listed and row.verdict() == "MISS"


def test_startup_time_against_a_hand_calculation(root, spec, kit, tables):
    # At tt, 27 C, 1.2 V on the committed block: cs charged by s2 until s1 lets go, then the later
    # of the core's relaxation and each diode line slewing its load over its gate voltage with
    # its master's current and settling to 1 % at its master's gm. The load is the OTA's gates on
    # the line, and on vbcm the CMFB's two switched capacitors of 30 fF. The follower lines (vbn,
    # vbnf) are left out.
    design, _ = ota.load(root / "design/pga1db/params.json", spec, kit, tables)
    block, devices = design.bias, design.devices
    condition = ota.Condition("tt", 27, spec.vdd)
    out = bias.predict(block, devices, condition, *design.tails)
    core = block.core.state("tt", 27, "typ", spec.vdd)
    cox = {bias.NMOS: 15.4e-15, bias.PMOS: 17.5e-15}
    nmos, pmos = tables.get(bias.NMOS, "tt", 27), tables.get(bias.PMOS, "tt", 27)
    parts = block.parts

    # Release: cs's gate charge over s2's share of P1's current
    cs, s2, p1, p2, n1 = (parts[name] for name in ("cs", "s2", "p1", "p2", "n1"))
    released = cs.w_um * cs.l_um * cox[bias.NMOS] * (spec.vdd - core["vsg1"]) / (core["i1"] * s2.w_um / p1.w_um)

    # Core: ng's gates (N1, N2 and every NMOS leg) over N1's gm, pg's (P1, P2, S2) over P1's gm
    vgsn, vsg1, drop = core["vgsn"], core["vsg1"], core["drop"]
    on_ng = ("n1", "n2", "lr", "lfn", "lff", "lp", "lc", "lpf", "lcr", "lcg", "lpc")
    c_ng = sum(parts[name].w_um * nmos.lookup("cgg", 4.0, vgsn, vgsn) for name in on_ng)
    c_pg = sum(part.w_um * pmos.lookup("cgg", 1.0, vsg1, vsg1) for part in (p1, p2, s2))
    gm_n1 = n1.w_um * nmos.lookup("gm", 4.0, vgsn, vgsn)
    gm_p1 = p1.w_um * pmos.lookup("gm", 1.0, vsg1, vsg1)
    t_ng, t_pg = c_ng / gm_n1, c_pg / gm_p1

    # Loop gain: N2 at P1's drain, P2 at 4 P1's width on r's drop, its body on VDD
    gm_n2 = n1.w_um * nmos.lookup("gm", 4.0, vgsn, spec.vdd - vsg1)
    gm_p2, gmb_p2 = (4 * p1.w_um * pmos.lookup(name, 1.0, vsg1 - drop, spec.vdd - drop - vgsn, drop)
                     for name in ("gm", "gmb"))
    resistor = block.core.resistance(27)
    gain = gm_n2 / gm_n1 * gm_p2 / (1 + (gm_p2 + gmb_p2) * resistor) / gm_p1

    # Slow root of (1 + s t_ng) (1 + s t_pg) = gain, by the quadratic formula
    a, b, c = t_ng * t_pg, t_ng + t_pg, 1 - gain
    tau = -1 / ((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    # Overdrive: s1 with its gate on VSS feeds ng besides P2, then dx/dt = -x (x - 1) / tau
    s1 = parts["s1"]
    s1_current = s1.w_um * pmos.lookup("id", s1.l_um, spec.vdd, spec.vdd - vgsn)
    overdrive = 1 + s1_current / core["i2"]
    relaxed = tau * math.log((1 - 1 / overdrive) / (0.01 / 1.01))
    print(f"core: ng {c_ng * 1e12:.2f} pF / {gm_n1 * 1e6:.1f} uS, pg {c_pg * 1e12:.2f} pF / {gm_p1 * 1e6:.1f} uS, "
          f"loop gain {gain:.3f}, tau {tau * 1e9:.1f} ns, overdrive {overdrive:.2f}: {relaxed * 1e9:.1f} ns")

    # Slew and settle of each diode line: the OTA's gates on it, two halves and two boosters
    lines = {"vbpt": ("b0", {"bp0": 2}, None), "vbp": ("m0", {"m0": 1, "bn0": 2}, None),
             "vbcm": ("m3", {}, "vrefp_drop"), "vbpf": ("p6", {"bp6": 4}, "vfoldp")}
    switched = {"vbcm": 2 * 30e-15}
    times = {}
    for net, (master, gates, level) in lines.items():
        load = switched.get(net, 0.0) + sum(count * devices[name].w_um * devices[name].l_um * cox[devices[name].kind]
                                            for name, count in gates.items())
        part = parts[master]
        gate, current = out[f"v_{net}"], out[f"i_{master}"]
        drain = gate if level is None else out["levels"][level]
        gm = part.w_um * tables.get(part.kind, "tt", 27).lookup("gm", part.l_um, gate, drain)
        times[net] = load * gate / current + math.log(100) * load / gm
        print(f"{net}: {load * 1e12:.3f} pF over {gate:.3f} V at {current * 1e6:.2f} uA, gm {gm * 1e6:.1f} uS: "
              f"{times[net] * 1e9:.1f} ns")
    expected = released + max(relaxed, *times.values())
    found = bias.startup_time(block, devices, condition, out)
    print(f"released after {released * 1e9:.1f} ns; start-up {expected * 1e9:.1f} ns from the hand calculation, {found * 1e9:.1f} ns")
    assert 0 < gain < 1 and max(t_ng, t_pg) < tau
    assert max(times.values()) < relaxed and 0 < released < expected
    assert found == pytest.approx(expected, rel=1e-9)


def test_crossing_conditions(spec):
    # Slow and cold, fast and hot at the least supply, and the four rppd extremes of each kind
    labels = [condition.label for condition in biassim.crossing_conditions(spec)]
    assert labels[:2] == ["ss -40 C 1.08 V", "ff 85 C 1.08 V"]
    assert sum("bcs rppd" in label for label in labels) == 4 and sum("wcs rppd" in label for label in labels) == 4
