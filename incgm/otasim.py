# OTA benches against the sizing's claims and predictions

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from . import caps, compare, kit, ota, pending, spec, spice

LIMIT = 0.25                # predicted against simulated gm, GBW and settling time
BIAS_WINDOW = 0.10          # each branch current against the bias block's prediction,
BOOSTER_WINDOW = 0.20       # and the boosters' branches, whose currents are differences of two mirrors
HOLD_TAUS = 40
BENCHES = ("ac", "step")
PHASES = (1, 2, 3, 4)
NORMAL_PHASES = (1, 2)
EDGE_TOLERANCE = 0.01

# Predictions: figure, predicted key, bench figure, scale to the predicted unit. GBW is the
# gain-bandwidth product, |A| f at 10 MHz where the gain falls as one pole.
PREDICTED = (
    ("gm1_ms", "gm1_ms", "gm1", 1e3),
    ("gbw_mhz", "gbw_mhz", "gbw_1pole_hz", 1e-6),
)
# The unity-gain crossing against the same GBW, within the limit or the range its row states
UGF_ROW = "incgm:check:predicted_ugf"
EXTRACTED_UGF_ROW = "incgm:check:ota_extracted"
# Limits: figure, bench figure, least value, predicted key
LEAST = (
    ("a0_db", "a0_db", ota.GAIN_MID_DB, "a0_db_mid"),
    ("a0_edge_db", "a0_edge_db", ota.GAIN_EDGE_DB, "a0_db_edge"),
    ("pm_loop_deg", "pm_loop_deg", ota.PHASE_MARGIN_DEG, "pm_deg"),
)
MAIN_BRANCHES = ("tail",) + tuple(f"{branch}_{half}" for half in "ab" for branch in ("sink", "cas", "source"))
BOOSTER_BRANCHES = tuple(f"{branch}_{half}" for half in "ab"
                         for branch in ("btailn", "foldn", "boostn", "btailp", "foldp", "boostp"))
BRANCHES = MAIN_BRANCHES + BOOSTER_BRANCHES
BOOSTER_DEVICES = ("bn0", "bn1", "bn6", "bn5", "bn3", "bp0", "bp1", "bp6", "bp5", "bp3")
MARGINS = ("m0",) + tuple(f"{name}{half}" for half in "ab"
                          for name in ("m1", "m3", "m4", "m5", "m6") + BOOSTER_DEVICES)
AC_FIGURES = ("gm1", "gbw_hz", "pm_ol_deg", "a0_db", "a0_edge_db", "pm_loop_deg", "gbw_1pole_hz",
              "edge_diff") + tuple(f"margin_{name}" for name in MARGINS)
# The extracted OTA has no device names to probe: its bias is judged by its supply current
AC_FIGURES_EXTRACTED = tuple(name for name in AC_FIGURES if name != "gm1" and not name.startswith("margin_"))
SUPPLY_WINDOW = 0.10
STEP_FIGURES = tuple(f"{name}_{phase}" for phase in PHASES
                     for name in ("t_settle_ns", "err_pct", "settled"))


class OtasimError(Exception):
    pass


def read_figures(output, names, where):
    return compare.read_figures(output, names, where, OtasimError)


def read_json(path, what):
    return compare.read_json(path, what, OtasimError)


def number(predicted, key, where):
    return compare.number(predicted, key, where, OtasimError)


# Bench output

def branch_windows(windows=(BIAS_WINDOW, BOOSTER_WINDOW), widened=None):
    """Each branch's window: its group's, and under mismatch its own widening on top (by branch
    without its half, as mismatch_windows gives them)."""
    widened = widened or {}
    allowed = {}
    for branches, window in zip((MAIN_BRANCHES, BOOSTER_BRANCHES), windows):
        for name in branches:
            allowed[name] = window + widened.get(name.rsplit("_", 1)[0], 0.0)
    return allowed


def check_bias(output, where, windows=(BIAS_WINDOW, BOOSTER_WINDOW), widened=None):
    """Every branch current within its window of its sized value; else no figure of the run counts."""
    figures = read_figures(output, [f"bias_{name}" for name in BRANCHES] + ["bias_off"], where)
    allowed = branch_windows(windows, widened)
    branch, slack = compare.worst(BRANCHES, lambda name: allowed[name] - abs(figures[f"bias_{name}"] - 1), pick=min)
    if slack < 0:
        raise OtasimError(f"{where}: the bias is off, {branch} carries {figures[f'bias_{branch}']:.3f} "
                          f"of its sized current (window {100 * allowed[branch]:.3g} %), so no figure is read")
    if figures["bias_off"] != 0:
        raise OtasimError(f"{where}: the bench found its bias off, so no figure is read")
    return figures


def check_supply(output, where, window=SUPPLY_WINDOW):
    """The extracted OTA's supply current within its window of the predicted; else no figure counts."""
    figures = read_figures(output, ["supply_ratio", "bias_off"], where)
    if abs(figures["supply_ratio"] - 1) > window or figures["bias_off"] != 0:
        raise OtasimError(f"{where}: the bias is off, the OTA draws {figures['supply_ratio']:.3f} of its "
                          f"predicted supply current (window {100 * window:g} %), so no figure is read")
    return figures


def check_edge(reached, target, where):
    """The swing-edge figures count only where the outputs reached their target."""
    if not abs(reached - target) <= EDGE_TOLERANCE * abs(target):
        raise OtasimError(f"{where}: the outputs reached {reached:.4f} V differential, not the "
                          f"swing edge of {target:g} V, so the edge figures are undecided")


def step_figures(raw, where):
    """Settling time over every amplify phase and the error at the end of a normal one."""
    unsettled = [phase for phase in PHASES if raw[f"settled_{phase}"] != 1.0]
    if unsettled:
        raise OtasimError(f"{where}: amplify phase {', '.join(map(str, unsettled))} does not stay "
                          f"within its band of its final value by the end of its window")
    return {"t_settle_ns": max(raw[f"t_settle_ns_{phase}"] for phase in PHASES),
            "err_pct": max(raw[f"err_pct_{phase}"] for phase in NORMAL_PHASES)}


def settling_codes(bits):
    """The codes whose settling is run: 0, the middle code and the top code."""
    return sorted({0, 2 ** (bits - 1) - 1, 2 ** bits - 1})


def predictions_judged(extracted):
    """The predicted figures a bench can judge: the extracted OTA has no gm probe."""
    return tuple(entry for entry in PREDICTED if not (extracted and entry[2] == "gm1"))


def compare_condition(where, predicted, offsets, ac, steps, extracted=False, ugf_row=UGF_ROW):
    """Rows of one condition from its prediction, the claimed margins and its benches' figures;
    steps holds the step bench's figures by code. The extracted OTA has no gm or margin probes."""
    rows = []
    for name, key, figure, scale in predictions_judged(extracted):
        value = number(predicted, key, where)
        if value == 0:
            raise OtasimError(f"{where}: predicted {key} is zero")
        rows.append(compare.Row(where, name, ac[figure] * scale, predicted=value, limit=LIMIT))
    settling = number(predicted, "t_settle_ns", where)
    if settling == 0:
        raise OtasimError(f"{where}: predicted t_settle_ns is zero")
    for code, step in steps.items():
        rows.append(compare.Row(where, f"t_settle_ns_c{code}", step["t_settle_ns"], predicted=settling,
                                limit=LIMIT))
    try:
        listing = pending.listing(ugf_row)
    except pending.PendingError as error:
        raise OtasimError(str(error)) from None
    ugf = compare.Row(where, "ugf_mhz", ac["gbw_hz"] * 1e-6, predicted=number(predicted, "gbw_mhz", where),
                      limit=LIMIT)
    rows.append(compare.listed(ugf, listing))
    for name, figure, least, key in LEAST:
        rows.append(compare.Row(where, name, ac[figure], predicted=number(predicted, key, where), least=least))
    for name in () if extracted else MARGINS:
        device = name if name == "m0" else name[:-1]
        expected = number(predicted, f"margin_{device}_mv", where)
        claim = 1e3 * ota.margin_claim(offsets, device, expected * 1e-3)
        rows.append(compare.Row(where, f"margin_{name}_mv", 1e3 * ac[f"margin_{name}"], predicted=expected,
                                least=claim))
    for code, step in steps.items():
        rows.append(compare.Row(where, f"err_pct_c{code}", step["err_pct"],
                                predicted=number(predicted, "err_pct_at_t_amp", where)))
    return rows


def expected_rows(labels, codes, extracted=False):
    judged = [name for name, *_ in predictions_judged(extracted)] + ["ugf_mhz"] + [name for name, *_ in LEAST]
    judged += [] if extracted else [f"margin_{name}_mv" for name in MARGINS]
    judged += [f"t_settle_ns_c{code}" for code in codes]
    return {(label, name) for label in labels for name in judged}


# Decks

def replace_line(text, pattern, line, bench):
    changed, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise OtasimError(f"{bench}: {count} lines match {pattern!r}, not one")
    return changed


def deck(bench, condition, targets, params):
    """The bench at one condition, its includes on the files under test."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise OtasimError(f"{bench}: cannot read the bench ({error.strerror})") from None
    needed = {name: path for name, path in targets.items() if re.search(
        rf"^\s*\.include\s+\S*{re.escape(name)}\s*$", text, re.MULTILINE | re.IGNORECASE)}
    for name in ("ota_fc.spice", "params.spice", "bias_cgm.spice"):
        if name not in needed:
            raise OtasimError(f"{bench}: no .include of {name}")
    try:
        text = spice.point_includes(text, needed, bench)
    except spice.SpiceError as error:
        raise OtasimError(str(error)) from None
    text = replace_line(text, r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$",
                        f".lib cornerMOSlv.lib mos_{condition.corner}", bench)
    text = replace_line(text, r"^\.lib\s+cornerRES\.lib\s+res_\w+\s*$", f".lib cornerRES.lib res_{condition.res}", bench)
    text = replace_line(text, r"^\.temp\s+\S+\s*$", f".temp {condition.temp:g}", bench)
    text = replace_line(text, r"^\.param\s+vsupply\s*=.*$", f".param vsupply = {condition.vdd:g}", bench)
    for name, value in params.items():
        text = replace_line(text, rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value:.6g}", bench)
    return text


def read_predicted(path, label):
    data = read_json(path, "predictions")
    try:
        return data["conditions"][label]
    except (KeyError, TypeError):
        raise OtasimError(f"{path}: no prediction for {label}") from None


def read_offsets(path):
    """Booster offset sigma by booster, V, as the sizing recorded them."""
    data = read_json(path, "design")
    try:
        offsets = {name: float(value) * 1e-3 for name, value in data["ota"]["offsets_mv"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise OtasimError(f"{path}: no booster offsets") from None
    if set(offsets) != set(ota.BOOSTER_PAIRS):
        raise OtasimError(f"{path}: offsets for {', '.join(sorted(offsets))}, not for every booster")
    return offsets


def hold_time(given, predicted):
    """Hold for HOLD_TAUS predicted time constants past a normal amplify phase."""
    t_amp = ota.budget(given)["t_amp"]
    return math.ceil((t_amp + HOLD_TAUS * predicted["tau_ns"] * 1e-9) * 1e9) * 1e-9


def bench_conditions(given):
    """The five corners at 27 C and the nominal supply, the crossings at the least supply, and
    the rppd extremes against the MOS corners."""
    return ([ota.Condition(corner, 27, given.vdd) for corner in ota.CORNERS]
            + ota.crossings(given) + ota.rppd_crossings(given))


# Runs

def code_gains(given, params_json):
    """The drawn gain at each code, from the sized C0."""
    data = read_json(params_json, "design")
    try:
        c0 = float(data["caps"]["c0_ff"])
    except (KeyError, TypeError, ValueError):
        raise OtasimError(f"{params_json}: no C0") from None
    try:
        array = caps.design(given, kit.Kit(), c0_ff=c0)
    except caps.CapsError as error:
        raise OtasimError(f"{params_json}: {error}") from None
    return [array.sampled_ff(code) / array.feedback.drawn_ff for code in range(given.codes)]


def extracted_conditions(given):
    """The five corners at 27 C and the nominal supply, and the crossings at the least supply."""
    return [ota.Condition(corner, 27, given.vdd) for corner in ota.CORNERS] + ota.crossings(given)


def sample_labels(given, predicted):
    """tt at 27 C and the nominal supply, and the bench condition of the longest predicted settling."""
    typical = ota.Condition("tt", 27, given.vdd).label
    labels = [condition.label for condition in bench_conditions(given)]
    slowest, _ = compare.worst(labels, lambda label: number(read_predicted(predicted, label), "t_settle_ns", label))
    return [typical] if slowest == typical else [typical, slowest]


def expected_branches(figures, label):
    """Each branch's current as the bias block gives it at this condition: the lines' own, and
    the cascodes and booster branches as what their lines leave them."""
    current = {name: number(figures, f"ota_{name}_ua", label) * 1e-6
               for name in ("m0", "m6", "bn0", "bn6", "bp0", "bp6")}
    return {"expect_tail": current["m0"], "expect_sink": current["m6"],
            "expect_cas": current["m6"] - current["m0"] / 2,
            "expect_btailn": current["bn0"], "expect_foldn": current["bn6"],
            "expect_boostn": current["bn6"] - current["bn0"] / 2,
            "expect_btailp": current["bp0"], "expect_foldp": current["bp6"],
            "expect_boostp": current["bp6"] - current["bp0"] / 2}


# The bias lines and levels the extracted benches start from: name, predicted key, from VDD
BIAS_NODES = (("vbp", "bias_v_vbp_mv", True), ("vbn", "bias_v_vbn_mv", False),
              ("vbcm", "bias_v_vbcm_mv", True), ("vbnf", "bias_v_vbnf_mv", False),
              ("vbpt", "bias_v_vbpt_mv", False), ("vbpf", "bias_v_vbpf_mv", True),
              ("vrefn", "level_vrefn_mv", False), ("vrefp", "level_vrefp_drop_mv", True),
              ("vcnb", "bias_v_vcnb_mv", False), ("vcpb", "bias_v_vcpb_mv", True))


def bias_nodes(figures, vdd, label):
    """Each bias line's voltage from VSS as the bias block's prediction gives it."""
    nodes = {}
    for name, key, from_vdd in BIAS_NODES:
        value = number(figures, key, label) * 1e-3
        nodes[f"node_{name}"] = vdd - value if from_vdd else value
    return nodes


def check(labels=None, spec_path="specs/pga1db.toml", design="design/pga1db", select=None,
          netlists="netlist", bias=None, folder="build/otasim", width=None,
          sample=False, extracted=None, codes=None, ugf_row=UGF_ROW):
    given = spec.load(spec_path)
    design = Path(design)
    select = design / "select.spice" if select is None else Path(select)
    targets = {"ota_fc.spice": Path(extracted or Path(netlists) / "ota_fc.spice"),
               "caparray.spice": Path(netlists) / "caparray.spice",
               "params.spice": design / "params.spice", "select.spice": select,
               "bias_cgm.spice": Path(bias or Path(netlists) / "bias_cgm.spice")}
    variant = "_extracted" if extracted else ""
    benches = {bench: design / "benches" / f"ota_{bench}{variant}.spice" for bench in BENCHES}
    for name, path in list(targets.items()) + [(path.name, path) for path in benches.values()]:
        if not Path(path).is_file():
            raise OtasimError(f"{path}: missing ({name})")
    every = {condition.label: condition for condition in bench_conditions(given)}
    if sample:
        labels = sample_labels(given, design / "predicted.json")
    if labels is None:
        labels = [condition.label for condition in (extracted_conditions(given) if extracted else every.values())]
    labels = list(labels)
    unknown = [label for label in labels if label not in every]
    if unknown:
        raise OtasimError(f"no bench condition {', '.join(unknown)}; the conditions are {', '.join(every)}")
    offsets = read_offsets(design / "params.json")
    gains = code_gains(given, design / "params.json")
    every_code = settling_codes(given.bits)
    codes = every_code if codes is None else list(codes)
    if set(codes) - set(every_code) or not codes:
        raise OtasimError(f"codes {codes}: the settling codes are {', '.join(map(str, every_code))}")

    # Write one deck per condition and bench, and per code for the step
    jobs, names, predictions = [], [], {}
    for label in labels:
        condition = every[label]
        predictions[label] = figures = read_predicted(design / "predicted.json", label)
        for key in ("tau_ns", "beta"):
            number(figures, key, label)
        common = {**expected_branches(figures, label), "bias_window": BIAS_WINDOW,
                  "booster_window": BOOSTER_WINDOW}
        if extracted:
            common.update(supply_expected=number(figures, "supply_ua", label) * 1e-6, supply_window=SUPPLY_WINDOW,
                          **bias_nodes(figures, condition.vdd, label))
        runs = [("ac", None, {"swing_vpp": given.swing_vpp, "beta_loop": figures["beta"], **common})]
        runs += [("step", code, {"t_hold": hold_time(given, figures), "v_target": given.swing_vpp / 2,
                                 "settle_band": given.settling_pct / 100, "code_under_test": code,
                                 "gain_code": gains[code], **common}) for code in codes]
        for bench, code, settings in runs:
            text = deck(benches[bench], condition, targets, settings)
            run = f"{label.replace(' ', '_')}_{bench}" + ("" if code is None else f"_c{code}")
            jobs.append((text, Path(folder) / run))
            names.append((label, bench, code))

    # Run them side by side
    report = compare.Report([], expected=expected_rows(labels, codes, bool(extracted)))
    results = spice.run_many(jobs, width=width, keep_going=True)

    # Read every figure and compare
    outputs = {}
    for (label, bench, code), result in zip(names, results):
        if not isinstance(result, spice.SpiceError):
            report.cpu_seconds[f"{label} {bench}" + ("" if code is None else f" code {code}")] = result.cpu_seconds
        outputs[label, bench, code] = result
    for label in labels:
        try:
            for (where, bench, code), result in outputs.items():
                if where != label:
                    continue
                run = f"{label} {bench}" + ("" if code is None else f" code {code}")
                if isinstance(result, spice.SpiceError):
                    raise OtasimError(f"{run}: ngspice: {str(result).splitlines()[0]}")
                if extracted:
                    check_supply(result.output, run)
                else:
                    check_bias(result.output, run)
            ac = read_figures(outputs[label, "ac", None].output,
                              AC_FIGURES_EXTRACTED if extracted else AC_FIGURES, f"{label} ac")
            check_edge(ac["edge_diff"], given.swing_vpp / 2, f"{label} ac")
            steps = {}
            for code in codes:
                run = f"{label} step code {code}"
                steps[code] = step_figures(read_figures(outputs[label, "step", code].output, STEP_FIGURES, run), run)
            report.rows += compare_condition(label, predictions[label], offsets, ac, steps, bool(extracted), ugf_row)
        except OtasimError as error:
            report.problems.append(str(error))
    return report


# Mismatch: the step bench at tt, 27 C with the kit's mismatch on, one run per fixed seed

MISMATCH_SIGMAS = 4.0       # a branch's window under mismatch: its own and this many of its sigma
OFFSET_LIMIT = 0.25         # the output offset's sigma over the seeds against the sizing's
LEAST_SEEDS = 10            # fewer seeds leave a sigma undecided
MISMATCH_CODE = 0
OFFSET_FIGURES = ("v_final_pos", "v_final_neg")
MODEL_SECTIONS = (("cornerMOSlv", "mos"), ("cornerCAP", "cap"), ("cornerRES", "res"))
BRANCH_KINDS = tuple(dict.fromkeys(name.rsplit("_", 1)[0] for name in BRANCHES))


def read_mismatch(path):
    """The sizing's output offset sigma (mV), its branch sigmas and the condition of both."""
    data = read_json(path, "predictions")
    entry = data.get("mismatch") if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise OtasimError(f"{path}: no mismatch prediction")
    where = f"{path} mismatch"
    offset = number(entry, "offset_sigma_mv", where)
    if not isinstance(entry.get("branch_sigma"), dict):
        raise OtasimError(f"{where}: no branch_sigma")
    sigmas = {kind: number(entry["branch_sigma"], kind, f"{where} branch_sigma") for kind in BRANCH_KINDS}
    low = [name for name, value in [("offset_sigma_mv", offset), *sigmas.items()] if not value > 0]
    if low:
        raise OtasimError(f"{where}: {', '.join(low)} not above zero")
    return offset, sigmas, entry.get("condition")


def mismatch_windows(sigmas, windows=(BIAS_WINDOW, BOOSTER_WINDOW)):
    """Each branch kind's widening under mismatch. A window of 100 % or more would pass a branch
    that carries nothing, so it cannot judge that branch."""
    widened = {kind: MISMATCH_SIGMAS * sigma for kind, sigma in sigmas.items()}
    blind = [name for name, window in branch_windows(windows, widened).items() if window >= 1]
    if blind:
        raise OtasimError(f"the mismatch windows of {', '.join(blind)} reach 100 %, so they cannot "
                          f"judge those branches")
    return widened


def seed_deck(text, seed, bench):
    """The deck with the kit's mismatch sections and one fixed seed, as the sign-off tool draws
    its mismatch samples."""
    for library, prefix in MODEL_SECTIONS:
        text = replace_line(text, rf"^\.lib\s+{library}\.lib\s+({prefix}_[a-z]+)\s*$",
                            rf".lib {library}.lib \1_mismatch", bench)
    return replace_line(text, r"^\.temp\s+\S+\s*$", rf"\g<0>\n.option seed={seed}", bench)


def seed_figures(output, where, widened):
    """One seed's branch currents, settling and output offset (mV): the mean of the two held
    outputs, one of each sign, which leaves the gain out."""
    branches = check_bias(output, where, widened=widened)
    step = step_figures(read_figures(output, STEP_FIGURES, where), where)
    held = read_figures(output, OFFSET_FIGURES, where)
    return {"offset_mv": 1e3 * (held["v_final_pos"] + held["v_final_neg"]) / 2, **step,
            **{name: branches[f"bias_{name}"] for name in BRANCHES}}


def offset_row(where, offsets, predicted, limit=OFFSET_LIMIT):
    """The offset's sample sigma over the seeds against the predicted sigma."""
    if len(offsets) < LEAST_SEEDS:
        raise OtasimError(f"{where}: {len(offsets)} seeds with figures, fewer than the {LEAST_SEEDS} "
                          f"that decide a sigma")
    return compare.Row(where, "offset_sigma_mv", statistics.stdev(offsets), predicted=predicted, limit=limit)


def spread_rows(where, measured, sigmas):
    """Each branch kind's current sigma over the seeds, both halves pooled, beside the sizing's;
    these are shown and not judged, because the windows judge every seed."""
    rows = []
    for kind in BRANCH_KINDS:
        names = [name for name in BRANCHES if name.rsplit("_", 1)[0] == kind]
        variance = statistics.fmean(statistics.variance([seed[name] for seed in measured.values()])
                                    for name in names)
        rows.append(compare.Row(where, f"{kind}_sigma_pct", 100 * math.sqrt(variance), predicted=100 * sigmas[kind]))
    return rows


def seed_lines(measured, widened):
    """Each seed's output offset, settling and the branch nearest its window."""
    allowed = branch_windows(widened=widened)
    lines = [f"{'seed':>4} {'offset mV':>10} {'settle ns':>10} {'err %':>9}  nearest its window"]
    for seed, figures in measured.items():
        branch, _ = compare.worst(BRANCHES, lambda name: allowed[name] - abs(figures[name] - 1), pick=min)
        lines.append(f"{seed:>4} {figures['offset_mv']:>+10.2f} {figures['t_settle_ns']:>10.2f} "
                     f"{figures['err_pct']:>9.5f}  {branch} {figures[branch]:.3f} "
                     f"(window {100 * allowed[branch]:.3g} %)")
    return lines


def check_mismatch(seeds, spec_path="specs/pga1db.toml", design="design/pga1db", select=None,
                   netlists="netlist", bias=None, folder="build/otasim_mismatch", width=None):
    """ota_step at tt, 27 C, the nominal supply and code 0 for seeds 1 to seeds; the report, and
    each seed's figures by seed."""
    if seeds < LEAST_SEEDS:
        raise OtasimError(f"{seeds} seeds cannot decide a sigma; run at least {LEAST_SEEDS}")
    given = spec.load(spec_path)
    design = Path(design)
    targets = {"ota_fc.spice": Path(netlists) / "ota_fc.spice", "caparray.spice": Path(netlists) / "caparray.spice",
               "params.spice": design / "params.spice",
               "select.spice": design / "select.spice" if select is None else Path(select),
               "bias_cgm.spice": Path(bias or Path(netlists) / "bias_cgm.spice")}
    bench = design / "benches" / "ota_step.spice"
    for name, path in list(targets.items()) + [(bench.name, bench)]:
        if not Path(path).is_file():
            raise OtasimError(f"{path}: missing ({name})")
    condition = ota.Condition("tt", 27, given.vdd)
    label = condition.label
    predicted_offset, sigmas, recorded = read_mismatch(design / "predicted.json")
    if recorded != label:
        raise OtasimError(f"{design / 'predicted.json'}: the mismatch is predicted at {recorded!r}, not at {label}")
    widened = mismatch_windows(sigmas)

    # Write the deck once, with the bench's own windows at the widest branch's of each group
    figures = read_predicted(design / "predicted.json", label)
    allowed = branch_windows(widened=widened)
    gains = code_gains(given, design / "params.json")
    settings = {**expected_branches(figures, label), "bias_window": max(allowed[name] for name in MAIN_BRANCHES),
                "booster_window": max(allowed[name] for name in BOOSTER_BRANCHES),
                "t_hold": hold_time(given, figures), "v_target": given.swing_vpp / 2,
                "settle_band": given.settling_pct / 100, "code_under_test": MISMATCH_CODE,
                "gain_code": gains[MISMATCH_CODE]}
    text = deck(bench, condition, targets, settings)
    numbers = list(range(1, seeds + 1))
    jobs = [(seed_deck(text, seed, bench), Path(folder) / f"seed_{seed}") for seed in numbers]

    # Run the seeds side by side, then read each
    report = compare.Report([], expected={(label, "offset_sigma_mv")})
    measured = {}
    for seed, result in zip(numbers, spice.run_many(jobs, width=width, keep_going=True)):
        where = f"{label} seed {seed}"
        try:
            if isinstance(result, spice.SpiceError):
                raise OtasimError(f"{where}: ngspice: {str(result).splitlines()[0]}")
            report.cpu_seconds[f"seed {seed}"] = result.cpu_seconds
            measured[seed] = seed_figures(result.output, where, widened)
        except OtasimError as error:
            report.problems.append(str(error))
    try:
        report.rows.append(offset_row(label, [seed["offset_mv"] for seed in measured.values()], predicted_offset))
    except OtasimError as error:
        report.problems.append(str(error))
    if len(measured) > 1:
        report.rows += spread_rows(label, measured, sigmas)
    return report, measured, widened


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.otasim",
                                     description="Run the OTA benches at the corners and crossings and "
                                                 "judge them against the sizing's claims and predictions.")
    parser.add_argument("--conditions", nargs="+", metavar="LABEL",
                        help="condition labels as predicted.json names them (default: every bench condition)")
    parser.add_argument("--spec", default="specs/pga1db.toml")
    parser.add_argument("--design", default="design/pga1db",
                        help="the sizing's folder: params.json, params.spice, predicted.json and benches/")
    parser.add_argument("--select", help="selection sources (default DESIGN/select.spice)")
    parser.add_argument("--netlists", default="netlist", help="folder of ota_fc.spice and caparray.spice")
    parser.add_argument("--bias", help="the bias block's netlist (default NETLISTS/bias_cgm.spice)")
    parser.add_argument("--folder", default="build/otasim")
    parser.add_argument("--extracted", metavar="NETLIST",
                        help="run the benches on this extracted ota_fc netlist, at the corners and crossings")
    parser.add_argument("--ugf-row", default=UGF_ROW, metavar="KEY",
                        help=f"the signoff/pending row whose range the unity-gain crossing may lie in (default {UGF_ROW})")
    parser.add_argument("--codes", nargs="+", type=int, metavar="CODE",
                        help="settling codes of the step bench (default: 0, the middle and the top code)")
    parser.add_argument("--sample", action="store_true",
                        help="only tt at 27 C and the condition of the longest predicted settling")
    parser.add_argument("--mismatch", type=int, metavar="SEEDS",
                        help="run ota_step at tt, 27 C with the kit's mismatch on for seeds 1 to SEEDS, and "
                             "judge the output offset's sigma against the sizing's")
    args = parser.parse_args(argv)
    if args.mismatch is not None:
        if args.conditions or args.extracted or args.sample or args.codes:
            parser.error("--mismatch runs ota_step at tt, 27 C and code 0 alone")
        return main_mismatch(args)
    print("otasim: ota_ac, and ota_step at the settling codes, at the corners and crossings"
          + (f", with the OTA from {args.extracted} in the benches for a netlist without device names"
             if args.extracted else ""))
    try:
        report = check(args.conditions, args.spec, args.design, args.select, args.netlists,
                       bias=args.bias, folder=args.folder, sample=args.sample, extracted=args.extracted,
                       codes=args.codes, ugf_row=args.ugf_row)
    except (OtasimError, spec.SpecError, kit.KitError) as error:
        return compare.cannot_run("otasim ota_fc", error)
    return compare.verdict(report, "otasim ota_fc" + (f" from {args.extracted}" if args.extracted else ""))


def main_mismatch(args):
    tool = "otasim ota_fc mismatch"
    print(f"otasim: ota_step at tt, 27 C, code 0, with the kit's mismatch on, seeds 1 to {args.mismatch}")
    try:
        report, measured, widened = check_mismatch(args.mismatch, args.spec, args.design, args.select,
                                                   args.netlists, bias=args.bias, folder=args.folder)
    except (OtasimError, spec.SpecError, kit.KitError) as error:
        return compare.cannot_run(tool, error)
    for line in seed_lines(measured, widened):
        print(line)
    offsets = [seed["offset_mv"] for seed in measured.values()]
    if offsets:
        print(f"output offset over {len(offsets)} seeds: mean {statistics.fmean(offsets):+.2f} mV, "
              f"from {min(offsets):+.2f} to {max(offsets):+.2f} mV")
    return compare.verdict(report, tool)


if __name__ == "__main__":
    sys.exit(main())
