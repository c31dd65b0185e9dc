# Stage bench at conditions of the project's own

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import biaswindow, kit as kit_module, spice, stagebench

FIGURES = ("step_db", "code0_db", "err_pct", "vpp", "idd_ma")
NETLISTS = ("caparray", "ota_fc", "bias_cgm", "pga1db")
# The crossings the locked conditions leave out, run once per block outside CI: slow and cold and
# fast and hot at the least supply, every MOS corner at both extremes there, and the rppd and MIM
# extremes against the MOS corners
MOS_CROSSINGS = [(corner, temp, "typ", "typ") for corner in ("ss", "ff", "sf", "fs") for temp in (-40, 85)]
PASSIVE_CROSSINGS = ([(corner, 85, "bcs", "bcs") for corner in ("ss", "ff", "sf", "fs")]
                     + [(corner, -40, "wcs", "wcs") for corner in ("ss", "ff", "sf", "fs")])
# The five process corners at 27 C, where a planted fault of the stage must show
CORNERS = [(corner, 27, "typ", "typ") for corner in ("tt", "ss", "ff", "sf", "fs")]
SETS = {"crossings": MOS_CROSSINGS + PASSIVE_CROSSINGS, "corners": CORNERS}


class StageSimError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def label(self):
        text = f"{self.corner} {self.temp:g} C {self.vdd:g} V"
        return text if (self.res, self.cap) == ("typ", "typ") else f"{text} rppd {self.res} MIM {self.cap}"


def limits(path):
    """Each stage figure's least and most value, from the locked rows that name it."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except OSError as error:
        raise StageSimError(f"{path}: cannot read the limits ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise StageSimError(f"{path}: not a limits file ({error})") from None
    found = {}
    for row in rows:
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench == "stage" and name in FIGURES and not row.get("stretch"):
            found.setdefault(name, (row.get("min", -math.inf), row.get("max", math.inf)))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StageSimError(f"{path}: no row for stage.{', stage.'.join(missing)}")
    return found


def judge(output, bounds, where):
    """Every printed value of each figure against its limits: the worst of each and the misses."""
    figures, misses = {}, []
    for name in FIGURES:
        values = stagebench.printed_values(output, name)
        if not values:
            raise StageSimError(f"{where}: no value for {name}")
        low, high = bounds[name]
        outside = [value for value in values if not low <= value <= high]
        # The worst value is the one nearest a limit, or past one
        worst = min(values, key=lambda value: min(value - low, high - value))
        figures[name] = worst
        misses += [f"{name} = {value:.5g} at {where}, limits {low:g} to {high:g}" for value in outside]
    return figures, misses


def run(conditions, bench, root, folder, predicted, bounds, jobs=None):
    """The bench at each condition, a run folder each, one thread each, the runs spread over the
    cores; each line of the report and the misses."""
    kit = kit_module.Kit()
    deck = Path(bench).read_text()
    netlists = [Path(root) / "netlist" / f"{name}.spice" for name in NETLISTS]

    def one(condition):
        name = condition.label.replace(" ", "_")
        text = stagebench.standalone(deck, kit, root, netlists, condition.corner, condition.temp, condition.vdd,
                                     condition.res, condition.cap)
        try:
            result = spice.run(text, Path(folder) / name)
        except spice.SpiceError as error:
            return condition, None, [f"{condition.label}: {str(error).splitlines()[0]}"], 0.0
        try:
            figures, misses = judge(result.output, bounds, condition.label)
            figures["idd_ratio"] = biaswindow.ratio(result.output, predicted, condition.corner, condition.temp,
                                                    condition.vdd, condition.label, condition.res)
        except (StageSimError, biaswindow.WindowError, stagebench.BenchError) as error:
            return condition, None, [f"{condition.label}: {error}"], result.cpu_seconds
        return condition, figures, misses, result.cpu_seconds

    with ThreadPoolExecutor(max_workers=jobs or spice.workers()) as pool:
        results = list(pool.map(one, conditions))
    lines = [f"{'condition':<38} {'step_db':>9} {'code0_db':>9} {'err_pct':>9} {'vpp':>6} {'idd_ma':>7} "
             f"{'idd_ratio':>9} {'CPU-s':>6}"]
    misses = []
    for condition, figures, missed, seconds in results:
        misses += missed
        if figures is None:
            lines.append(f"{condition.label:<38} did not run: {missed[0]}")
            continue
        lines.append(f"{condition.label:<38} {figures['step_db']:9.4f} {figures['code0_db']:9.4f} "
                     f"{figures['err_pct']:9.4f} {figures['vpp']:6.2f} {figures['idd_ma']:7.4f} "
                     f"{figures['idd_ratio']:9.4f} {seconds:6.1f}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="incgm.stagesim",
                                     description="Run the stage bench at the crossings or the five corners.")
    parser.add_argument("--conditions", choices=sorted(SETS), default="crossings")
    parser.add_argument("--bench", default="design/pga1db/benches/stage.spice")
    parser.add_argument("--predicted", default="design/pga1db/predicted.json")
    parser.add_argument("--limits", default="signoff/pga1db.limits.toml")
    parser.add_argument("--vdd", type=float, required=True,
                        help="the supply: the least one for the crossings, the nominal one for the corners")
    parser.add_argument("--folder", default="build/stagesim")
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.limits)
        conditions = [Condition(corner, temp, args.vdd, res, cap) for corner, temp, res, cap in SETS[args.conditions]]
        print(f"stagesim: the stage bench at {len(conditions)} {args.conditions}, every figure against "
              f"{args.limits}", flush=True)
        lines, misses = run(conditions, args.bench, Path.cwd(), args.folder, args.predicted, bounds)
    except (StageSimError, OSError) as error:
        print(f"stagesim: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for miss in misses:
        print(f"miss {miss}")
    print(f"stagesim pga1db: {'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
