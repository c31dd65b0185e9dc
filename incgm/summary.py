# Sizing summary

import math
import re
from pathlib import Path

from . import compare, ota
from .layout import floorplan

LABEL = re.compile(r"^(\w+) (-?\d+) C (\d+(?:\.\d+)?) V(?: (\w+) rppd)?$")
DRAWN_CELLS = {"ota_fc": "OTA", "bias_cgm": "bias block"}
HEADINGS = ("figure", "value", "at", "limit", "verdict")


class SummaryError(Exception):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SummaryError(f"{where} is {value!r}, not a number")
    return float(value)


def read(path):
    return compare.read_json(path, "design", SummaryError)


def conditions(predicted):
    found = predicted.get("conditions") if isinstance(predicted, dict) else None
    if not isinstance(found, dict) or not found:
        raise SummaryError("predicted.json has no conditions")
    for label in found:
        if not LABEL.match(label):
            raise SummaryError(f"predicted.json: condition {label!r} is not corner, temperature and supply")
    return found


def worst(found, key):
    """The condition where a figure is greatest, and the figure; every condition must have it."""
    def figure(label):
        if not isinstance(found[label], dict) or key not in found[label]:
            raise SummaryError(f"predicted.json: {label} has no {key}")
        return number(found[label][key], f"predicted.json: {key} at {label}")
    try:
        return compare.worst(list(found), figure, pick=max)
    except compare.CompareError as error:
        raise SummaryError(f"predicted.json: {error}") from None


def apart(value, limit, decimals):
    """Value and limit with as many decimals as it takes to tell them apart, up to six."""
    while decimals < 6 and value != limit and f"{value:.{decimals}f}" == f"{limit:.{decimals}f}":
        decimals += 1
    return f"{value:.{decimals}f}", f"{limit:.{decimals}f}"


def judged(name, value, limit, unit, decimals, where, target=False):
    shown, bound = apart(value, limit, decimals)
    return (name, f"{shown} {unit}", where, f"{bound} {unit}{' target' if target else ''}",
            "met" if value <= limit else "miss")


def drawn_areas(folder, params_path=None):
    """The drawn outline of the OTA and the bias block, um2, from the GDS files that incgm layout
    wrote. A drawing older than the sizing is refused, because its outline is another design's."""
    import klayout.db as db
    areas = {}
    for cell in DRAWN_CELLS:
        path = Path(folder) / f"{cell}.gds"
        if not path.is_file():
            raise SummaryError(f"{path} is missing: run incgm layout {cell} first")
        if params_path is not None and path.stat().st_mtime < Path(params_path).stat().st_mtime:
            raise SummaryError(f"{path} is older than {params_path}: draw it again (make layout)")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise SummaryError(f"{path}: not a GDS file ({error})") from None
        top = layout.cell(cell)
        if top is None:
            raise SummaryError(f"{path} has no cell {cell}")
        box = top.dbbox()
        if box.empty() or box.area() <= 0:
            raise SummaryError(f"{path}: {cell} is empty")
        areas[cell] = box.area()
    return areas


def table(params, predicted, given, drawn=None, kit=None):
    """The summary's lines: the array and OTA sizes, every block's current and area, the worst
    settling, the supply current and the noise, each against the spec file's limit or target."""
    found = conditions(predicted)
    try:
        c0 = number(params["caps"]["c0_ff"], "params.json caps c0_ff")
        id1 = number(params["ota"]["id1_ua"], "params.json ota id1_ua")
        caps = params["caps"]
    except (KeyError, TypeError) as error:
        raise SummaryError(f"params.json has no {error}") from None
    rows = [("C0", f"{c0:.2f} fF", "", "", ""), ("ID1", f"{id1:.1f} uA", "", "", "")]

    # Take the supply current at the spec's supply where it is largest
    nominal = {label: figures for label, figures in found.items()
               if math.isclose(float(LABEL.match(label).group(3)), given.vdd, abs_tol=1e-9)}
    if not nominal:
        raise SummaryError(f"predicted.json has no condition at the spec's supply of {given.vdd:g} V")
    hottest, total = worst(nominal, "total_ua")

    # Give each block's share there, once every condition is known to hold it
    for name, key in (("OTA current", "supply_ua"), ("bias block current", "bias_ua")):
        worst(nominal, key)
        rows.append((name, f"{nominal[hottest][key]:.1f} uA", hottest, "", ""))
    rows.append(("switches and clocks", "0 uA", "no static current", "", ""))
    rows.append(judged("supply current", total / 1e3, given.idd_max_ma, "mA", 3, hottest))

    # Add the areas, the arrays' from their floorplan and the OTA's and bias block's as drawn
    try:
        side = floorplan.plan(caps, kit).area_um2
    except floorplan.FloorplanError as error:
        raise SummaryError(f"params.json: {error}") from None
    rows.append(("capacitor arrays area", f"{2 * side:.0f} um2", "two sides, floorplan", "", ""))
    known, missing = 2 * side, []
    for cell, name in DRAWN_CELLS.items():
        if drawn is None or cell not in drawn:
            rows.append((f"{name} area", "", "not drawn yet", "", ""))
            missing.append(name)
            continue
        area = number(drawn[cell], f"the drawn area of {cell}")
        known += area
        rows.append((f"{name} area", f"{area:.0f} um2", "as drawn", "", ""))
    rows.append(("switches and clocks area", "", "not drawn yet", "", ""))
    missing.append("switches and clocks")
    limit = given.area_max_um2
    shown, bound = apart(known, limit, 0)
    rows.append(("stage area", f"{shown} um2", f"without {', '.join(missing)}", f"{bound} um2",
                 "miss" if known > limit else "open"))

    # Find the slowest settling over every condition
    slowest, settle_ns = worst(found, "t_settle_ns")
    phase_ns = ota.budget(given)["t_amp"] * 1e9
    rows.append(judged("settling time", settle_ns, phase_ns, "ns", 2, slowest))
    farthest, error_pct = worst(found, "err_pct_at_t_amp")
    rows.append(judged("settling error", error_pct, given.settling_pct, "%", 4, farthest))

    # Judge the noise at code 0 against its target
    loudest, noise_uv = worst(found, "noise_uv")
    if given.noise_uv is None:
        rows.append(("output noise", f"{noise_uv:.0f} uV", loudest, "no target", ""))
    else:
        rows.append(judged("output noise", noise_uv, given.noise_uv, "uV", 0, loudest, target=True))

    # Lay the rows out in columns
    widths = [max(len(row[column]) for row in (HEADINGS, *rows)) for column in range(len(HEADINGS))]
    return [("  ".join(cell.ljust(width) for cell, width in zip(row, widths))).rstrip()
            for row in (HEADINGS, *rows)]
