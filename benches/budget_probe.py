#!/usr/bin/env python3
# Simulation budget probe

import argparse
import json
import os
import platform
import re
import resource
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from incgm import spice  # noqa: E402

DECK = ROOT / "benches/budget_probe.spice"
FOLDER = ROOT / "build/budget_probe"
PARAMS = ROOT / "design/pga1db/params.json"
CYCLES = 60

# Cycle of each measured sample and the code it runs at
SAMPLES = {5: 0, 14: 0, 20: 7, 29: 7, 35: 15, 44: 15, 50: 3, 59: 3}

# Output over ideal gain times input. Finite OTA gain only lowers it, and a
# code one step off moves it by 12 %, so the band is lopsided.
RATIO_LOW = 0.90
RATIO_HIGH = 1.02
SMALLEST_INPUT = 0.01
COMMON_MODE_ERROR = 0.02

STATISTICS = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "load_s": "Transient load time",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "equations": "Circuit Equations",
}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)


class ProbeError(Exception):
    pass


@dataclass
class Run:
    cpu_s: float
    stats: dict
    measures: dict


def solver_statistics(output):
    """Solver statistics that .options acct prints; every one must be there."""
    stats = {}
    for key, label in STATISTICS.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise ProbeError(f"ngspice printed no '{label}' line")
        try:
            stats[key] = float(match.group(1))
        except ValueError:
            raise ProbeError(f"cannot read '{label}': {match.group(1)!r}") from None
    return stats


def check_samples(measures, step_db, vcm):
    """Each sample's output against the ideal gain; returns (cycle, code, ratio) rows."""
    gain_step = 10.0 ** (step_db / 20.0)
    rows = []
    for cycle, code in SAMPLES.items():
        try:
            vin = measures[f"vin{cycle}"]
            vout = measures[f"vout{cycle}"]
        except KeyError as missing:
            raise ProbeError(f"measure {missing.args[0]} is missing") from None
        if abs(vin) < SMALLEST_INPUT:
            raise ProbeError(f"cycle {cycle}: input {vin:.4g} V is too small to judge the gain")
        ratio = vout / (gain_step ** code * vin)
        if not RATIO_LOW <= ratio <= RATIO_HIGH:
            raise ProbeError(f"cycle {cycle}, code {code}: output {vout:.4g} V is {ratio:.4f} of "
                             f"the ideal gain, outside {RATIO_LOW} to {RATIO_HIGH}")
        rows.append((cycle, code, ratio))
    if "vocm59" not in measures:
        raise ProbeError("measure vocm59 is missing")
    if abs(measures["vocm59"] - vcm) > COMMON_MODE_ERROR:
        raise ProbeError(f"output common mode {measures['vocm59']:.4f} V is more than "
                         f"{COMMON_MODE_ERROR} V from vcm {vcm} V")
    return rows


def read_lines(text, folder, depth=0):
    """Deck lines with continuations joined and .include files read in."""
    if depth > 10:
        raise ProbeError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            path = (Path(folder) / line.split(None, 1)[1].strip().strip("'\"")).resolve()
            if not path.is_file():
                raise ProbeError(f"included file {path} is missing")
            lines += read_lines(path.read_text(), path.parent, depth + 1)
        else:
            lines.append(line)
    return lines


def count_devices(text, folder):
    """Primitive elements after expanding the deck's own subcircuits and includes."""
    lines = read_lines("\n".join(text.splitlines()[1:]), folder)

    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (top if current is None else subcircuits[current]).append(words)

    def expand(elements, depth=0):
        if depth > 20:
            raise ProbeError("subcircuits nest too deep")
        counts = {}
        for words in elements:
            kind = words[0][0].upper()
            if kind == "X":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                if model in MOS_MODELS:
                    add(counts, "MOS")
                elif model in MIM_MODELS:
                    add(counts, "MIM")
                elif model in subcircuits:
                    for key, value in expand(subcircuits[model], depth + 1).items():
                        add(counts, key, value)
                else:
                    raise ProbeError(f"instance {words[0]} of unknown subcircuit {model}")
            else:
                add(counts, kind)
        return counts

    return expand(top)


def add(counts, key, value=1):
    counts[key] = counts.get(key, 0) + value


def machine():
    model = "unknown"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return {"cores": os.cpu_count(), "cpu": model, "system": platform.platform()}


def ngspice_version():
    process = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True)
    match = re.search(r"ngspice-(\S+)", process.stdout)
    if process.returncode != 0 or not match:
        raise ProbeError(f"cannot read the ngspice version:\n{process.stdout}")
    return f"ngspice-{match.group(1)}"


def run_once(deck, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(deck, folder, name=DECK.name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(cpu, solver_statistics(result.output), result.measures)


def with_tmax(deck, tmax):
    changed, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+(\S+)\s*$", rf".tran \1 \2 0 {tmax}", deck)
    if count != 1:
        raise ProbeError("the deck must hold exactly one plain .tran line")
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure what a transient of the stage costs.")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--tmax", help="largest time step, added to the .tran line")
    parser.add_argument("--json", type=Path, help="write the figures here as well")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error("--runs must be at least 1")

    try:
        params = json.loads(PARAMS.read_text())
        step_db = float(params["spec"]["step_db"])
        vcm = float(params["spec"]["vcm"])
        deck = DECK.read_text()
        if args.tmax:
            deck = with_tmax(deck, args.tmax)
        devices = count_devices(deck, FOLDER)
        version = ngspice_version()

        runs = []
        for index in range(args.runs):
            print(f"run {index + 1} of {args.runs} in {FOLDER.relative_to(ROOT)} ...", flush=True)
            run = run_once(deck, FOLDER)
            rows = check_samples(run.measures, step_db, vcm)
            print(f"  {run.cpu_s:.2f} CPU-s, {run.stats['timepoints']:.0f} time points, "
                  f"gain ratios {min(r for _, _, r in rows):.4f} to "
                  f"{max(r for _, _, r in rows):.4f}", flush=True)
            runs.append(run)
    except (ProbeError, spice.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"budget probe FAILED: {error}", file=sys.stderr)
        return 1

    median = statistics.median(run.cpu_s for run in runs)
    middle = min(runs, key=lambda run: abs(run.cpu_s - median))
    figures = {
        "command": " ".join(["build/venv/bin/python", "benches/budget_probe.py",
                             *(sys.argv[1:] if argv is None else argv)]),
        "ngspice": version,
        "machine": machine(),
        "devices": devices,
        "cycles": CYCLES,
        "cpu_s": [round(run.cpu_s, 2) for run in runs],
        "median_cpu_s": round(median, 2),
        "median_cpu_s_per_cycle": round(median / CYCLES, 3),
        "statistics": middle.stats,
        "samples": {f"vout{cycle}": middle.measures[f"vout{cycle}"] for cycle in SAMPLES},
    }

    print()
    print(f"command      {figures['command']}")
    print(f"ngspice      {version}, one thread")
    print(f"machine      {figures['machine']['cores']} cores, {figures['machine']['cpu']}")
    print("devices      " + ", ".join(f"{key} {value}" for key, value in sorted(devices.items())))
    print(f"CPU-s        {', '.join(f'{value:.2f}' for value in figures['cpu_s'])}")
    print(f"median       {median:.2f} CPU-s for {CYCLES} cycles, "
          f"{median / CYCLES:.3f} CPU-s per cycle")
    stats = middle.stats
    print(f"solver       {stats['timepoints']:.0f} time points ({stats['rejected']:.0f} rejected), "
          f"{stats['iterations']:.0f} iterations, {stats['equations']:.0f} equations, "
          f"device load {stats['load_s']:.2f} of {stats['transient_s']:.2f} s")
    if args.json:
        args.json.write_text(json.dumps(figures, indent=1) + "\n")
    print("budget probe PASSED")
    return 0


if __name__ == "__main__":
    sys.exit(main())
