# OTA power-up from 0 V

import argparse
import math
import sys
from pathlib import Path

from . import compare, kit, ota, otasim, spec, spice

BENCH = "ota_powerup.spice"
LIMIT = 0.25                # measured against predicted power-up time
SUPPLY_WINDOW = 0.10        # the supply current at the end against the OTA's and bias block's prediction
RAMP = 10e-9
HOLD_CYCLES = 10            # valid samples that must follow the power-up before the run ends
STOP_SHARE = 1.5            # the run lasts this share of the predicted power-up, then HOLD_CYCLES more
WIDTH = 2                   # ngspice runs at once
CODE = 0
MAIN_BRANCHES = otasim.MAIN_BRANCHES
BOOSTER_BRANCHES = otasim.BOOSTER_BRANCHES
BRANCHES = MAIN_BRANCHES + BOOSTER_BRANCHES
FIGURES = (("clock_mhz", "samples", "first_valid", "valid_run", "powerup_ns", "cm_end_mv", "cmfb_end_mv",
            "vbcm_end_mv", "supply_ratio") + tuple(f"end_{name}" for name in BRANCHES))
JUDGED = ("powerup_ns", "valid_samples", "main_worst", "booster_worst", "cm_end_mv", "supply_ratio")
CLOCK_TOLERANCE = 1e-6


class PowerupError(Exception):
    pass


def corners(given):
    """The five corners at 27 C and the nominal supply."""
    return [ota.Condition(corner, 27, given.vdd) for corner in ota.CORNERS]


def conditions(given):
    """The corners, and the crossings at the least supply."""
    return corners(given) + ota.crossings(given)


def cycles_for(given, predicted_ns, ramp=RAMP):
    """Clock cycles a run takes: the ramp, STOP_SHARE of the predicted power-up and HOLD_CYCLES."""
    period = 1 / (given.fs_mhz * 1e6)
    return math.ceil((ramp + STOP_SHARE * predicted_ns * 1e-9) / period) + HOLD_CYCLES


# Bench output

def read(output, where):
    return compare.read_figures(output, FIGURES, where, PowerupError)


def judge(figures, predicted_ns, given, cycles, where, timed=True,
          windows=(otasim.BIAS_WINDOW, otasim.BOOSTER_WINDOW)):
    """Rows of one run: the power-up time against its prediction, the valid samples that follow
    it, the worst branch of each group and the common mode at the last sample, and the supply
    current there. The prediction counts from the supply's arrival after a fast ramp, so after a
    slow one (timed False) the time is printed only. A run that never gives a valid sample, or at
    another clock, judges nothing."""
    if abs(figures["clock_mhz"] - given.fs_mhz) > CLOCK_TOLERANCE * given.fs_mhz:
        raise PowerupError(f"{where}: the bench clocks at {figures['clock_mhz']:g} MHz, not at the spec's "
                           f"{given.fs_mhz:g} MHz")
    if figures["samples"] != cycles:
        raise PowerupError(f"{where}: the bench judged {figures['samples']:g} samples, not {cycles}")
    first, run = figures["first_valid"], figures["valid_run"]
    if run < 1 or first < 1 or first + run - 1 != cycles:
        raise PowerupError(f"{where}: the last of {cycles} samples is not valid, so the OTA did not power up "
                           f"within {cycles} cycles")
    rows = [compare.Row(where, "powerup_ns", figures["powerup_ns"], predicted=predicted_ns,
                        limit=LIMIT if timed else None),
            compare.Row(where, "valid_samples", run, least=HOLD_CYCLES)]

    # Worst branch of each group at the last sample
    for group, branches, window in (("main_worst", MAIN_BRANCHES, windows[0]),
                                    ("booster_worst", BOOSTER_BRANCHES, windows[1])):
        branch, error = compare.worst(branches, lambda name: abs(figures[f"end_{name}"] - 1))
        print(f"powerup: {where}: {group.split('_')[0]} branches worst {branch} at "
              f"{figures[f'end_{branch}']:.4f} of its sized current")
        rows.append(compare.Row(where, group, error, most=window))
    band = 1e3 * ota.POWERUP_BAND_V
    rows.append(compare.Row(where, "cm_end_mv", figures["cm_end_mv"], least=-band, most=band))
    rows.append(compare.Row(where, "supply_ratio", figures["supply_ratio"], predicted=1.0, limit=SUPPLY_WINDOW))
    return rows


def expected_rows(labels, timed=True):
    return {(label, name) for label in labels for name in JUDGED if timed or name != "powerup_ns"}


# Runs

def check(labels=None, spec_path="specs/pga1db.toml", design="design/pga1db", select=None,
          netlists="netlist", folder="build/powerup", ramp=RAMP, width=WIDTH):
    given = spec.load(spec_path)
    design = Path(design)
    bench = design / "benches" / BENCH
    targets = {"ota_fc.spice": Path(netlists) / "ota_fc.spice", "caparray.spice": Path(netlists) / "caparray.spice",
               "params.spice": design / "params.spice",
               "select.spice": design / "select.spice" if select is None else Path(select),
               "bias_cgm.spice": Path(netlists) / "bias_cgm.spice"}
    for name, path in [*targets.items(), (BENCH, bench), ("predictions", design / "predicted.json")]:
        if not Path(path).is_file():
            raise PowerupError(f"{path}: missing ({name})")
    every = {condition.label: condition for condition in conditions(given)}
    labels = list(every) if labels is None else list(labels)
    unknown = [label for label in labels if label not in every]
    if unknown or not labels:
        raise PowerupError(f"no power-up condition {', '.join(unknown)}; the conditions are {', '.join(every)}")
    try:
        gain = otasim.code_gains(given, design / "params.json")[CODE]
    except otasim.OtasimError as error:
        raise PowerupError(str(error)) from None

    # Write one deck per condition
    jobs, runs = [], []
    for label in labels:
        try:
            figures = otasim.read_predicted(design / "predicted.json", label)
            predicted = compare.number(figures, "powerup_ns", label, PowerupError)
            cycles = cycles_for(given, predicted, ramp)
            settings = {**otasim.expected_branches(figures, label),
                        "supply_expected": compare.number(figures, "total_ua", label, PowerupError) * 1e-6,
                        "bias_window": otasim.BIAS_WINDOW, "booster_window": otasim.BOOSTER_WINDOW,
                        "cm_band": ota.POWERUP_BAND_V, "t_ramp": ramp, "cycles": cycles,
                        "code_under_test": CODE, "gain_code": gain, "v_target": given.swing_vpp / 2}
            text = otasim.deck(bench, every[label], targets, settings)
        except otasim.OtasimError as error:
            raise PowerupError(str(error)) from None
        jobs.append((text, Path(folder) / label.replace(" ", "_")))
        runs.append((label, predicted, cycles))
        print(f"powerup: {label}: predicted {predicted:.0f} ns, {cycles} cycles")

    # Run them, at most width at once
    print(f"powerup: {len(jobs)} runs, {min(width, WIDTH)} at once", flush=True)
    results = spice.run_many(jobs, width=min(width, WIDTH), keep_going=True)

    # Judge every run
    timed = ramp == RAMP
    report = compare.Report([], expected=expected_rows(labels, timed))
    for (label, predicted, cycles), result in zip(runs, results):
        try:
            if isinstance(result, spice.SpiceError):
                raise PowerupError(f"{label}: ngspice: {str(result).splitlines()[0]}")
            report.cpu_seconds[label] = result.cpu_seconds
            report.rows += judge(read(result.output, label), predicted, given, cycles, label, timed)
        except PowerupError as error:
            report.problems.append(str(error))
    if report.cpu_seconds:
        seconds = report.cpu_seconds.values()
        report.cpu_seconds["in all"] = sum(seconds)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.powerup",
                                     description="Power the OTA up from 0 V with its bias block and SC CMFB, the "
                                                 "clocks running, at the corners and crossings, and judge the "
                                                 "first valid sample against the sizing's prediction.")
    parser.add_argument("--conditions", nargs="+", metavar="LABEL",
                        help="condition labels as predicted.json names them (default: every corner and crossing)")
    parser.add_argument("--corners", action="store_true", help="only the five corners at 27 C")
    parser.add_argument("--spec", default="specs/pga1db.toml")
    parser.add_argument("--design", default="design/pga1db",
                        help="the sizing's folder: params.json, params.spice, predicted.json and benches/")
    parser.add_argument("--select", help="selection sources (default DESIGN/select.spice)")
    parser.add_argument("--netlists", default="netlist", help="folder of ota_fc.spice, caparray.spice and bias_cgm.spice")
    parser.add_argument("--folder", default="build/powerup")
    parser.add_argument("--ramp", type=float, default=RAMP, metavar="SECONDS",
                        help="supply ramp (default 10 ns); after another ramp the power-up time is not judged")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"ngspice runs at once (at most {WIDTH})")
    args = parser.parse_args(argv)
    print(f"powerup: ota_powerup from 0 V with a {args.ramp * 1e9:g} ns supply ramp, code {CODE}")
    try:
        labels = args.conditions
        if args.corners:
            labels = [condition.label for condition in corners(spec.load(args.spec))]
        report = check(labels, args.spec, args.design, args.select, args.netlists, args.folder,
                       args.ramp, args.width)
    except (PowerupError, spec.SpecError, kit.KitError) as error:
        return compare.cannot_run("powerup ota_fc", error)
    return compare.verdict(report, "powerup ota_fc")


if __name__ == "__main__":
    sys.exit(main())
