# Bias block benches

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import bias, compare, kit, ota, pending, spec, spice

CELL = "bias_cgm"
MODELS = (bias.NMOS, bias.PMOS)
BIAS_WINDOW = 0.10          # every core, leg and master current against its prediction
LEVEL_TOLERANCE_MV = 6.0    # ngspice sits 1.7 to 4.0 mV under the prediction at every op condition
LEVELS = {"vrefn": ("vrefn", bias.NMOS), "vrefp_drop": ("vrefp", bias.PMOS)}     # from VSS, below VDD
PREDICTION_LIMIT = 0.25     # gm of the core's diode and the start-up time against the sizing's
# The start-up time against its prediction, within the limit or the range its row states
STARTUP_ROW = "incgm:check:predicted_bias"
STARTUP_BAND = 0.01         # the end of a start-up run against its .op, and the settling band
DEAD_SHARE = 0.1            # a current under this share of its prediction at the end never started
BENCHES = ("op", "startup")
EVERY_BENCH = BENCHES + ("crossings",)
RAMPS = {"fast": 10e-9, "slow": 10e-6}
STOP = 40e-6                # the slow ramp, its settling and a settled stretch
HOLD = 10e-6                # the currents must stay within their band for this long before STOP

@dataclass(frozen=True)
class Steps:
    """Transient settings of the start-up bench: the largest step and the tolerances."""
    name: str
    step: float
    reltol: float
    vntol: float
    abstol: float


FAST = Steps("fast", 20e-9, 1e-4, 1e-6, 1e-12)
TIGHT = Steps("tight", 2e-9, 1e-5, 1e-7, 1e-13)


class BiassimError(Exception):
    pass


def read_figures(output, names, where):
    return compare.read_figures(output, names, where, BiassimError)


def read_json(path, what):
    return compare.read_json(path, what, BiassimError)


def number(predicted, key, where):
    return compare.number(predicted, key, where, BiassimError)


# The block's figures

def judged_devices():
    """The core, every leg and the masters, each judged by its current. The mixed levels'
    diodes carry their leg less what rg or rgp takes, a difference that magnifies every error,
    so they are printed only."""
    legs = tuple(name for name in bias.TOPOLOGY if name.startswith("l"))
    return ("p1", "p2") + legs + tuple(line.master for line in bias.LINES)


def printed_devices():
    return tuple(mixing[1] for *_, mixing in bias.LEVELS.values() if mixing)


def startup_devices(extracted=False):
    """The currents a start-up run follows; an extracted netlist has no device names, so there
    the block's supply current stands for them."""
    if extracted:
        return ("supply",)
    return ("p1", "p2") + tuple(line.master for line in bias.LINES)


def current(name, devices):
    return "-i(vdd)" if name == "supply" else f"{probe(name, devices[name])}[ids]"


def saved(name, devices):
    return "vdd#branch" if name == "supply" else f"{probe(name, devices[name])}[ids]"


def voltages():
    """Each predicted node voltage: its figure, node and the rail it is taken from. A node of an
    NMOS device is taken from VSS and one of a PMOS device from VDD."""
    out = {}
    for line in bias.LINES:
        out[f"v_{line.net}"] = (line.net, bias.TOPOLOGY[line.master][0])
        if line.cascode:
            drain = bias.TOPOLOGY[line.master][1]
            out[f"drain_{line.master}"] = (drain, bias.TOPOLOGY[line.master][0])
    diodes = {gate: kind for kind, drain, gate, *_ in bias.TOPOLOGY.values() if drain == gate}
    gates = list(bias.LEVEL_GATES.values()) + [bias.TOPOLOGY[mixing[1]][1]
                                               for *_, mixing in bias.LEVELS.values() if mixing]
    for node in gates:
        if node not in diodes:
            raise BiassimError(f"{node}: no diode of the bias block sets it")
        out[f"v_{node}"] = (node, diodes[node])
    return out


# Netlist and predictions

def read_netlist(path, cell=CELL):
    """The ports of the block's .subckt and its MOS devices by name, with their models."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BiassimError(f"{path}: cannot read the netlist ({error.strerror})") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        card = tokens[0].lower()
        if card == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            ports, inside = tokens[2:], True
        elif card == ".ends":
            inside = False
        elif inside and card.startswith("x") and len(tokens) > 5 and tokens[5] in MODELS:
            devices[card[1:]] = tokens[5]
    if ports is None:
        raise BiassimError(f"{path}: no .subckt {cell}")
    if sorted(ports) != sorted(bias.PORTS):
        raise BiassimError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(bias.PORTS)}")
    return ports, devices


def read_predicted(path, labels):
    data = read_json(path, "predictions")
    out = {}
    for label in labels:
        try:
            out[label] = data["conditions"][label]
        except (KeyError, TypeError):
            raise BiassimError(f"{path}: no prediction for {label}") from None
    return out


def loads(params_path):
    """The capacitance on each port, F, as the bias block's sizing reckons it, and the node of
    the rail its devices' sources sit on."""
    data = read_json(params_path, "design")
    try:
        devices = {name: ota.Device(name, entry["kind"], float(entry["w_um"]), float(entry["l_um"]),
                                    int(entry["ng"]), 0.0)
                   for name, entry in data["ota"]["devices"].items()}
        found = bias.port_loads(devices)
    except (KeyError, TypeError, ValueError, AttributeError):
        raise BiassimError(f"{params_path}: no OTA devices with their sizes") from None
    except bias.BiasError as error:
        raise BiassimError(f"{params_path}: {error}") from None
    return {port: (total, "vdd" if rail == "VDD" else "0") for port, (total, rail) in found.items()}


# Bench output

def startup_time(time, supply, currents, band=STARTUP_BAND):
    """From the supply reaching 90 % of its final value to the last moment any current lies
    outside band of its final value, with the current that was last; negative where every
    current settled before the supply reached 90 %."""
    time, supply = numpy.asarray(time, float), numpy.asarray(supply, float)
    start = supply_start(time, supply)
    latest, last = -math.inf, None
    for name, values in currents.items():
        values = numpy.asarray(values, float)
        final = values[-1]
        excess = numpy.abs(values - final) - band * abs(final)
        outside = numpy.nonzero(excess > 0)[0]
        if not len(outside):
            moment = time[0]
        else:
            # Take the band's crossing between the last sample outside and the next
            index = outside[-1]
            if index + 1 >= len(time):
                moment = time[-1]
            else:
                share = excess[index] / (excess[index] - excess[index + 1])
                moment = time[index] + share * (time[index + 1] - time[index])
        if moment > latest:
            latest, last = moment, name
    return latest - start, last


def supply_start(time, supply):
    """The moment the supply first reaches 90 % of its final value, between samples."""
    target = 0.9 * supply[-1]
    above = numpy.nonzero(supply >= target)[0]
    if supply[-1] <= 0 or not len(above):
        raise BiassimError("the supply never reaches 90 % of its final value")
    index = above[0]
    if index == 0:
        return time[0]
    share = (target - supply[index - 1]) / (supply[index] - supply[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def check_alive(ends, predicted, where):
    """A run whose currents end near zero never started."""
    for name, value in ends.items():
        expected = predicted[name]
        if not abs(value) >= DEAD_SHARE * expected:
            raise BiassimError(f"{where}: the bias stays dead, {name} carries {value * 1e6:.4g} uA at the end "
                               f"against {expected * 1e6:.4g} uA predicted")


# Decks

def instance(ports):
    nodes = {"VDD": "vdd", "VSS": "0"}
    return f"XBIAS {' '.join(nodes.get(port, port) for port in ports)} {CELL}"


def probe(device, model):
    return f"@n.xbias.x{device}.n{model}"


def node(name):
    return name if name in bias.PORTS else f"xbias.{name}"


def measured(name, kind):
    """A node's voltage from the rail of its device's kind, as the predictions take it."""
    return f"v(vdd) - v({node(name)})" if kind == bias.PMOS else f"v({node(name)})"


def header(title, condition, netlist):
    return [f"* {title} at {condition.label}",
            f".lib cornerMOSlv.lib mos_{condition.corner}",
            f".lib cornerRES.lib res_{condition.res}",
            f".include {Path(netlist).resolve()}",
            f".temp {condition.temp:g}"]


def op_deck(condition, netlist, ports, devices):
    """The block alone on its supply: every device current, the gates, levels and nodes."""
    lines = header(f"{CELL} operating point", condition, netlist)
    saved = [f"{probe(name, model)}[ids]" for name, model in devices.items()]
    saved += [f"{probe('p1', devices['p1'])}[gm]"] if "p1" in devices else []
    lines += [f"VDD vdd 0 {condition.vdd:g}", instance(ports), "",
              ".control", "set noaskquit", "set numdgt = 7", "save all " + " ".join(saved), "op"]
    for name, model in devices.items():
        lines += [f"let i_{name} = {probe(name, model)}[ids]", f"print i_{name}"]
    if "p1" in devices:
        lines += [f"let gm_ref = {probe('p1', devices['p1'])}[gm]", "print gm_ref"]
    lines += ["let supply = -i(vdd)", "print supply"]
    for figure, (name, kind) in {**voltages(), **LEVELS}.items():
        lines += [f"let {figure} = {measured(name, kind)}", f"print {figure}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(condition, netlist, ports, devices, ramp, port_loads, steps=FAST, extracted=False):
    """Every node from 0 V with the supply ramped up: the .op first, then the transient to STOP,
    its currents and supply written to startup.raw."""
    names = startup_devices(extracted)
    lines = header(f"{CELL} start-up, a {ramp * 1e9:g} ns supply ramp,", condition, netlist)
    lines += [f"VDD vdd 0 DC {condition.vdd:g} PWL(0 0 {ramp:g} {condition.vdd:g})", instance(ports)]

    # Load each port with the OTA's capacitance on it
    for port, (capacitance, rail) in port_loads.items():
        lines.append(f"CL{port.upper()} {port} {rail} {capacitance:.4g}")
    lines += [f".options reltol={steps.reltol:g} vntol={steps.vntol:g} abstol={steps.abstol:g}", "",
              ".control", "set noaskquit", "set numdgt = 7", "set filetype = binary",
              "save v(vdd) " + " ".join(f"v({port})" for port in port_loads) + " "
              + " ".join(saved(name, devices) for name in names), "op"]

    # Print the .op's currents, then start from 0 V on every node
    for name in names:
        lines += [f"let op_i_{name} = {current(name, devices)}", f"print op_i_{name}"]
    lines += [f"tran {steps.step:g} {STOP:g} 0 {steps.step:g} uic"]
    lines += [f"let i_{name} = {current(name, devices)}" for name in names]
    lines += ["write startup.raw v(vdd) " + " ".join(f"v({port})" for port in port_loads) + " "
              + " ".join(f"i_{name}" for name in names), ".endc", ".end", ""]
    return "\n".join(lines)


# Judges

def judge_op(output, predicted, label, devices):
    """Rows of one operating point: every judged current within BIAS_WINDOW, the levels within
    LEVEL_TOLERANCE_MV, and the rest printed against its prediction."""
    where = f"{label} op"
    missing = [name for name in judged_devices() if name not in devices]
    if missing:
        raise BiassimError(f"{where}: the netlist has no {', '.join('X' + name.upper() for name in missing)}")
    names = ([f"i_{name}" for name in devices] + ["gm_ref", "supply"] + list(voltages()) + list(LEVELS))
    figures = read_figures(output, names, where)

    # Judge the currents and levels, print the rest
    rows = []
    for name in judged_devices():
        rows.append(compare.Row(label, f"i_{name}_ua", 1e6 * figures[f"i_{name}"],
                                predicted=number(predicted, f"bias_{name}_ua", label), limit=BIAS_WINDOW))
    for name in LEVELS:
        expected = number(predicted, f"level_{name}_mv", label)
        rows.append(compare.Row(label, f"{name}_mv", 1e3 * figures[name], predicted=expected,
                                least=expected - LEVEL_TOLERANCE_MV, most=expected + LEVEL_TOLERANCE_MV))
    for name in printed_devices():
        rows.append(compare.Row(label, f"i_{name}_ua", 1e6 * figures[f"i_{name}"],
                                predicted=predicted.get(f"bias_{name}_ua")))
    rows.append(compare.Row(label, "gm_ref_us", 1e6 * figures["gm_ref"],
                            predicted=number(predicted, "gm_ref_us", label), limit=PREDICTION_LIMIT))
    rows.append(compare.Row(label, "supply_ua", 1e6 * figures["supply"], predicted=predicted.get("bias_ua")))
    for name in voltages():
        rows.append(compare.Row(label, f"{name}_mv", 1e3 * figures[name], predicted=predicted.get(f"bias_{name}_mv")))
    return rows


def judge_startup(output, raw_path, predicted, where, extracted=False, row_key=STARTUP_ROW):
    """Rows of one start-up run: each current at the end within STARTUP_BAND of the .op's, and
    the start-up time, which must leave the currents HOLD settled before STOP."""
    names = startup_devices(extracted)
    op = read_figures(output, [f"op_i_{name}" for name in names], where)
    try:
        raw = spice.read_raw(raw_path)
        time = raw["time"]
        supply = raw["vdd"]
        currents = {name: raw[f"i_{name}"] for name in names}
    except spice.SpiceError as error:
        raise BiassimError(f"{where}: {error}") from None
    if len(time) < 2 or not time[-1] >= STOP * (1 - 1e-9):
        raise BiassimError(f"{where}: the transient stops at {time[-1] * 1e6:.4g} us, not at {STOP * 1e6:g} us")

    # Judge the end against the .op once the loop has started
    ends = {name: float(values[-1]) for name, values in currents.items()}
    expected = {name: 1e-6 * number(predicted, "bias_ua" if name == "supply" else f"bias_{name}_ua", where)
                for name in names}
    check_alive(ends, expected, where)
    rows = [compare.Row(where, f"i_{name}_end_ua", 1e6 * ends[name], predicted=1e6 * op[f"op_i_{name}"],
                        limit=STARTUP_BAND) for name in names]

    # Time the start-up
    elapsed, last = startup_time(time, supply, currents)
    start = supply_start(time, supply)
    print(f"biassim: {where}: settled {elapsed * 1e6:.3f} us after the supply reached 90 %, {last} last")
    rows.append(compare.Row(where, "t_start_us", 1e6 * elapsed, most=1e6 * (STOP - HOLD - start)))
    if where.endswith("fast"):
        rows.append(startup_prediction(where, elapsed, 1e-9 * number(predicted, "startup_ns", where), row_key))
    return rows


def startup_prediction(where, elapsed, predicted, row_key=STARTUP_ROW):
    """The start-up time against its prediction, within PREDICTION_LIMIT or within the range
    that the row row_key of signoff/pending states for it at this condition."""
    try:
        listing = pending.listing(row_key)
    except pending.PendingError as error:
        raise BiassimError(str(error)) from None
    row = compare.Row(where, "t_start_predicted_us", 1e6 * elapsed, predicted=1e6 * predicted,
                      limit=PREDICTION_LIMIT)
    return compare.listed(row, listing)


def startup_rows(where, extracted=False):
    """The rows a start-up run must judge: the fast ramp's time against its prediction too."""
    rows = [(where, f"i_{name}_end_ua") for name in startup_devices(extracted)] + [(where, "t_start_us")]
    return rows + ([(where, "t_start_predicted_us")] if where.endswith("fast") else [])


# Runs

def op_conditions(given):
    """The five corners at 27 C and the nominal supply, and each at -40 and 85 C at the least
    and greatest supply."""
    return ([ota.Condition(corner, 27, given.vdd) for corner in ota.CORNERS]
            + startup_conditions(given))


def crossing_conditions(given):
    """The crossings the corners leave out, for the operating point: slow and cold, fast and hot
    at the least supply, and the rppd extremes against the MOS corners."""
    return ([ota.Condition("ss", -40, given.vdd_min), ota.Condition("ff", 85, given.vdd_min)]
            + ota.rppd_crossings(given))


def startup_conditions(given):
    return [ota.Condition(corner, temp, vdd) for corner in ota.CORNERS for temp in ota.EXTREME_TEMPS
            for vdd in (given.vdd_min, given.vdd_max)]


def folder_name(label):
    return label.replace(" ", "_")


def check(labels=None, spec_path="specs/pga1db.toml", design="design/pga1db", netlist="netlist/bias_cgm.spice",
          folder="build/biassim", benches=BENCHES, width=None, steps=FAST, extracted=False, row_key=STARTUP_ROW):
    """The benches on the block's netlist. An extracted netlist runs the start-up only, judged by
    the block's supply current, because its devices have lost their names."""
    given = spec.load(spec_path)
    if extracted and set(benches) - {"startup"}:
        raise BiassimError("an extracted netlist runs the start-up bench only")
    design = Path(design)
    needed = [netlist, design / "predicted.json"] + ([design / "params.json"] if "startup" in benches else [])
    for path in needed:
        if not Path(path).is_file():
            raise BiassimError(f"{path}: missing")
    ports, devices = read_netlist(netlist)
    conditions = {"op": {condition.label: condition for condition in op_conditions(given)},
                  "startup": {condition.label: condition for condition in startup_conditions(given)},
                  "crossings": {condition.label: condition for condition in crossing_conditions(given)}}
    every = {**conditions["op"], **conditions["startup"], **conditions["crossings"]}
    unknown = [label for label in labels or () if label not in every]
    if unknown:
        raise BiassimError(f"no bench condition {', '.join(unknown)}; the conditions are {', '.join(every)}")
    runs = {bench: [label for label in conditions[bench] if labels is None or label in labels] for bench in benches}
    if not any(runs.values()):
        raise BiassimError(f"no condition of {', '.join(benches)} among {', '.join(labels)}")
    predicted = read_predicted(design / "predicted.json", sorted({label for found in runs.values() for label in found}))
    missing = [name for name in startup_devices(extracted) if name not in devices and name != "supply"]
    if runs.get("startup") and missing:
        raise BiassimError(f"{netlist}: no {', '.join('X' + name.upper() for name in missing)} to probe")
    port_loads = loads(design / "params.json") if runs.get("startup") else {}

    # Write one deck per condition, and per ramp for the start-up
    jobs, names, report = [], [], compare.Report([])
    for bench in ("op", "crossings"):
        for label in runs.get(bench, ()):
            jobs.append((op_deck(every[label], netlist, ports, devices), Path(folder) / bench / folder_name(label)))
            names.append((label, "op", None))
            report.expected |= {(label, f"i_{name}_ua") for name in judged_devices()}
            report.expected |= {(label, f"{name}_mv") for name in LEVELS}
    for label in runs.get("startup", ()):
        for ramp, seconds in RAMPS.items():
            deck = startup_deck(every[label], netlist, ports, devices, seconds, port_loads, steps, extracted)
            jobs.append((deck, Path(folder) / "startup" / f"{folder_name(label)}_{ramp}"))
            names.append((label, "startup", ramp))
            report.expected |= set(startup_rows(f"{label} {ramp}", extracted))
    for port, (capacitance, rail) in port_loads.items():
        print(f"biassim: {port} loaded by {capacitance * 1e12:.3f} pF to {'VDD' if rail == 'vdd' else 'VSS'}")
    print(f"biassim: {len(jobs)} runs", flush=True)

    # Run them side by side
    results = spice.run_many(jobs, width=width, keep_going=True)

    # Judge every run
    for (label, bench, ramp), result, (_, run_folder) in zip(names, results, jobs):
        where = label if ramp is None else f"{label} {ramp}"
        try:
            if isinstance(result, spice.SpiceError):
                raise BiassimError(f"{where} {bench}: ngspice: {str(result).splitlines()[0]}")
            report.cpu_seconds[f"{where} {bench}"] = result.cpu_seconds
            if bench == "op":
                report.rows += judge_op(result.output, predicted[label], label, devices)
            else:
                report.rows += judge_startup(result.output, Path(run_folder) / "startup.raw",
                                             predicted[label], where, extracted, row_key)
        except BiassimError as error:
            report.problems.append(str(error))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.biassim",
                                     description="Run the bias block's operating-point and start-up benches "
                                                 "and judge them against the sizing's predictions.")
    parser.add_argument("--spec", default="specs/pga1db.toml")
    parser.add_argument("--design", default="design/pga1db", help="the sizing's folder: params.json and predicted.json")
    parser.add_argument("--netlist", default="netlist/bias_cgm.spice")
    parser.add_argument("--folder", default="build/biassim")
    parser.add_argument("--bench", choices=EVERY_BENCH, action="append",
                        help="op, startup or crossings (the operating point at the crossings the corners "
                             "leave out), again for more (default op and startup)")
    parser.add_argument("--conditions", nargs="+", metavar="LABEL",
                        help="condition labels as predicted.json names them (default: every condition of the bench)")
    parser.add_argument("--width", type=int, help="ngspice runs at once (default: one a core)")
    parser.add_argument("--startup-row", default=STARTUP_ROW, metavar="KEY",
                        help=f"the signoff/pending row whose ranges the start-up time may lie in (default {STARTUP_ROW})")
    parser.add_argument("--extracted", action="store_true",
                        help="the netlist is an extraction: run the start-up only, judged by the supply current")
    parser.add_argument("--tight", action="store_true",
                        help="run the start-up with the tight steps and tolerances the fast ones are held against")
    args = parser.parse_args(argv)
    benches = tuple(args.bench or (("startup",) if args.extracted else BENCHES))
    print(f"biassim: {' and '.join(benches)} benches of {args.netlist}")
    try:
        report = check(args.conditions, args.spec, args.design, args.netlist, args.folder, benches,
                       width=args.width, steps=TIGHT if args.tight else FAST, extracted=args.extracted,
                       row_key=args.startup_row)
    except (BiassimError, spec.SpecError, kit.KitError) as error:
        return compare.cannot_run(f"biassim {CELL}", error)
    return compare.verdict(report, f"biassim {CELL}")


if __name__ == "__main__":
    sys.exit(main())
