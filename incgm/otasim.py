# OTA benches against the sizing's predictions

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, ota, spec, spice

LIMIT = 0.25
CORNERS = ota.CORNERS
TEMP = 27
HOLD_TAUS = 40
BENCHES = ("ac", "step")
PHASES = (1, 2, 3, 4)
NORMAL_PHASES = (1, 2)

# Judged figures: name, predicted key, bench, bench figure, scale to the predicted unit
# GBW is the gain-bandwidth product, |A| f at 10 MHz where the gain falls as one pole; the
# unity-gain crossing (ugf_mhz) is judged against the same prediction and is a listed miss
JUDGED = (
    ("gm1_ms", "gm1_ms", "ac", "gm1", 1e3),
    ("gbw_mhz", "gbw_mhz", "ac", "gbw_1pole_hz", 1e-6),
    ("ugf_mhz", "gbw_mhz", "ac", "gbw_hz", 1e-6),
    ("t_settle_ns", "t_settle_ns", "step", "t_settle_ns", 1.0),
)
# Printed figures, not judged
PRINTED = (
    ("a0_db", "a0_db_mid", "ac", "a0_db", 1.0),
    ("a0_edge_db", "a0_db_edge", "ac", "a0_edge_db", 1.0),
    ("pm_loop_deg", "pm_deg", "ac", "pm_loop_deg", 1.0),
    ("err_pct", "err_pct_at_t_amp", "step", "err_pct", 1.0),
)
AC_FIGURES = ("gm1", "gbw_hz", "pm_ol_deg", "a0_db", "a0_edge_db", "pm_loop_deg", "gbw_1pole_hz",
              "edge_diff")
EDGE_TOLERANCE = 0.01
STEP_FIGURES = tuple(f"{name}_{phase}" for phase in PHASES
                     for name in ("t_settle_ns", "err_pct", "settled"))
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class OtasimError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    simulated: float
    judged: bool = True

    @property
    def error(self):
        return (self.simulated - self.predicted) / self.predicted

    def passed(self, limit=LIMIT):
        return abs(self.error) <= limit


@dataclass
class Report:
    rows: list
    problems: list = field(default_factory=list)
    cpu_seconds: dict = field(default_factory=dict)
    corners: tuple = CORNERS
    limit: float = LIMIT

    @property
    def judged(self):
        return [row for row in self.rows if row.judged]

    @property
    def misses(self):
        return [row for row in self.judged if not row.passed(self.limit)]

    @property
    def passed(self):
        expected = {(corner, name) for corner in self.corners for name, *_ in JUDGED}
        found = {(row.corner, row.figure) for row in self.judged}
        return not self.problems and expected <= found and not self.misses

    def lines(self):
        out = [f"{'corner':<7} {'figure':<14} {'predicted':>11} {'simulated':>11} {'error %':>9}  verdict"]
        for row in self.rows:
            verdict = ("PASS" if row.passed(self.limit) else "MISS") if row.judged else "-"
            out.append(f"{row.corner:<7} {row.figure:<14} {row.predicted:11.4g} {row.simulated:11.4g} "
                       f"{100 * row.error:+9.1f}  {verdict}")
        out += [f"problem: {problem}" for problem in self.problems]
        if self.judged:
            row = worst(self.judged)
            out.append(f"worst: {row.corner} {row.figure} {100 * row.error:+.1f} % "
                       f"(limit {100 * self.limit:g} %)")
        for name, seconds in self.cpu_seconds.items():
            out.append(f"ngspice CPU time {name}: {seconds:.2f} s")
        return out


def worst(rows):
    if not rows:
        raise OtasimError("no figures to compare")
    return max(rows, key=lambda row: abs(row.error))


# Bench output

def read_figures(output, names, where):
    """The named figures printed by a bench; an error, a missing or an unparsed value raises."""
    for pattern in spice.FAILURES:
        match = pattern.search(output)
        if match:
            line = output[match.start():].splitlines()[0].strip()
            raise OtasimError(f"{where}: ngspice reports {line!r}")
    figures, problems = {}, []
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not found:
            problems.append(f"no value for {name}")
            continue
        text = found[-1]
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            problems.append(f"{name} = {text!r} is not a number")
            continue
        figures[name] = float(text)
    if problems:
        raise OtasimError(f"{where}: " + "; ".join(problems))
    return figures


def check_edge(reached, target, where):
    """The swing-edge gain counts only where the outputs reached their target."""
    if not abs(reached - target) <= EDGE_TOLERANCE * abs(target):
        raise OtasimError(f"{where}: the outputs reached {reached:.4f} V differential, not the "
                          f"swing edge of {target:g} V, so the edge gain is undecided")


def step_figures(raw, where):
    """Settling time over every amplify phase and the error at the end of a normal one."""
    unsettled = [phase for phase in PHASES if raw[f"settled_{phase}"] != 1.0]
    if unsettled:
        raise OtasimError(f"{where}: amplify phase {', '.join(map(str, unsettled))} does not stay "
                          f"within 0.1 % of its final value by the end of its window")
    return {"t_settle_ns": max(raw[f"t_settle_ns_{phase}"] for phase in PHASES),
            "err_pct": max(raw[f"err_pct_{phase}"] for phase in NORMAL_PHASES)}


def compare(corner, predicted, ac, step):
    """Rows of one corner from its prediction and its two benches' figures."""
    benches = {"ac": ac, "step": step}
    rows = []
    for table, judged in ((JUDGED, True), (PRINTED, False)):
        for name, key, bench, figure, scale in table:
            if key not in predicted:
                raise OtasimError(f"{corner}: the prediction has no {key}")
            value = predicted[key]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
                raise OtasimError(f"{corner}: predicted {key} = {value!r} cannot be compared")
            if figure not in benches[bench]:
                raise OtasimError(f"{corner}: the {bench} bench gave no {figure}")
            rows.append(Row(corner, name, float(value), benches[bench][figure] * scale, judged))
    return rows


# Decks

def point_includes(text, targets, bench):
    try:
        return spice.point_includes(text, targets, bench)
    except spice.SpiceError as error:
        raise OtasimError(str(error)) from None


def replace_line(text, pattern, line, bench):
    changed, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise OtasimError(f"{bench}: {count} lines match {pattern!r}, not one")
    return changed


def deck(bench, corner, condition, targets, params):
    """The bench at one corner and condition, its includes on the files under test."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise OtasimError(f"{bench}: cannot read the bench ({error.strerror})") from None
    needed = {name: path for name, path in targets.items() if re.search(
        rf"^\s*\.include\s+\S*{re.escape(name)}\s*$", text, re.MULTILINE | re.IGNORECASE)}
    text = point_includes(text, needed, bench)
    for name in ("ota_fc.spice", "params.spice"):
        if name not in needed:
            raise OtasimError(f"{bench}: no .include of {name}")
    text = replace_line(text, r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$",
                        f".lib cornerMOSlv.lib mos_{corner}", bench)
    text = replace_line(text, r"^\.temp\s+\S+\s*$", f".temp {condition.temp:g}", bench)
    text = replace_line(text, r"^\.param\s+vsupply\s*=.*$", f".param vsupply = {condition.vdd:g}", bench)
    for name, value in params.items():
        text = replace_line(text, rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value:.6g}", bench)
    return text


def read_predicted(path, label):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise OtasimError(f"{path}: cannot read the predictions ({error.strerror})") from None
    except ValueError as error:
        raise OtasimError(f"{path}: not JSON ({error})") from None
    try:
        return data["conditions"][label]
    except (KeyError, TypeError):
        raise OtasimError(f"{path}: no prediction for {label}") from None


def hold_time(given, predicted):
    """Hold for HOLD_TAUS predicted time constants past a normal amplify phase."""
    t_amp = ota.budget(given)["t_amp"]
    return math.ceil((t_amp + HOLD_TAUS * predicted["tau_ns"] * 1e-9) * 1e9) * 1e-9


# Runs

def check(corners=CORNERS, spec_path="specs/pga1db.toml", predicted="design/pga1db/predicted.json",
          netlist="netlist/ota_fc.spice", caparray="netlist/caparray.spice",
          params="design/pga1db/params.spice", select="design/pga1db/select.spice",
          bias="benches/ota_bias.spice", benches="benches", folder="build/otasim", width=None):
    given = spec.load(spec_path)
    targets = {"ota_fc.spice": netlist, "caparray.spice": caparray, "params.spice": params,
               "select.spice": select, "ota_bias.spice": bias}
    for name, path in targets.items():
        if not Path(path).is_file():
            raise OtasimError(f"{path}: missing ({name})")

    # Write one deck per corner and bench
    jobs, names, predictions = [], [], {}
    for corner in corners:
        condition = ota.Condition(corner, TEMP, given.vdd)
        predictions[corner] = read_predicted(predicted, condition.label)
        if "tau_ns" not in predictions[corner] or "beta" not in predictions[corner]:
            raise OtasimError(f"{predicted}: {condition.label} has no tau_ns or beta")
        settings = {
            "ac": {"swing_vpp": given.swing_vpp, "beta_loop": predictions[corner]["beta"]},
            "step": {"t_hold": hold_time(given, predictions[corner])},
        }
        for bench in BENCHES:
            text = deck(Path(benches) / f"ota_{bench}.spice", corner, condition, targets, settings[bench])
            jobs.append((text, Path(folder) / f"{corner}_{bench}"))
            names.append((corner, bench))

    # Run them side by side
    try:
        results = spice.run_many(jobs, width=width)
    except spice.SpiceError as error:
        return Report([], [f"ngspice: {error}"], corners=tuple(corners))

    # Read every figure and compare
    report = Report([], corners=tuple(corners))
    outputs = {}
    for (corner, bench), result in zip(names, results):
        report.cpu_seconds[f"{corner} {bench}"] = result.cpu_seconds
        outputs[corner, bench] = result.output
    for corner in corners:
        try:
            ac = read_figures(outputs[corner, "ac"], AC_FIGURES, f"{corner} ac")
            check_edge(ac["edge_diff"], given.swing_vpp / 2, f"{corner} ac")
            raw = read_figures(outputs[corner, "step"], STEP_FIGURES, f"{corner} step")
            step = step_figures(raw, f"{corner} step")
            report.rows += compare(corner, predictions[corner], ac, step)
        except OtasimError as error:
            report.problems.append(str(error))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.otasim",
                                     description="Run the OTA benches at the process corners and "
                                                 "compare them with the sizing's predictions.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--spec", default="specs/pga1db.toml")
    parser.add_argument("--predicted", default="design/pga1db/predicted.json")
    parser.add_argument("--netlist", default="netlist/ota_fc.spice")
    parser.add_argument("--caparray", default="netlist/caparray.spice")
    parser.add_argument("--params", default="design/pga1db/params.spice")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--folder", default="build/otasim")
    args = parser.parse_args(argv)
    print(f"otasim: ota_ac and ota_step at {', '.join(args.corners)}, {TEMP} C, nominal supply")
    try:
        report = check(args.corners, args.spec, args.predicted, args.netlist, args.caparray,
                       args.params, benches=args.benches, folder=args.folder)
    except (OtasimError, spec.SpecError, kit.KitError) as error:
        print(f"otasim: {error}", file=sys.stderr)
        return 1
    for line in report.lines():
        print(line)
    print(f"otasim ota_fc: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
