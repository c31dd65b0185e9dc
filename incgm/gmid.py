# gm/ID tables

import bisect
import json
import math
import os
import resource
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from . import spice
from .kit import Kit

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
DERIVED = ("gm_id", "gm_gds", "ft")
AXES = ("l_um", "vgs", "vds", "vsb")
METADATA = ("device", "corner", "temp", "w_um", "ngspice", "command")
FORMAT = 1

# One finger of 5 um is wide enough that the per-width figures hold for wider devices
WIDTH_UM = 5.0
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)

# Narrow single fingers at the switches' length, where the 5 um finger's density does not hold.
# Only VDS = 0 is read from them, so a coarse VDS step keeps their decks small.
NARROW_LENGTH_UM = 0.13
NARROW_WIDTHS_UM = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
NARROW_VDS_STEP = 0.6

# A deck never sweeps more points than this (every VSB step counted)
MAX_POINTS = 200_000
CURVES_KEPT = 20_000      # curves cached per table before the cache starts again

# PSP operating-point names behind each stored quantity
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdss",
         "cgsol", "cgdol", "cjd")

LOG_IN_VGS = ("id", "gm", "gds", "gmb")
EDGE = 1e-9


class GmidError(Exception):
    pass


# VGS and VDS in 25 mV steps keep one deck near 10 CPU-s. VSB runs past 0.6 V to 1 V because
# transmission gates and PMOS devices with the bulk on VDD sit there.
@dataclass(frozen=True)
class Grid:
    lengths_um: tuple = LENGTHS_UM
    widths_um: tuple = (WIDTH_UM,)
    vgs_step: float = 0.025
    vds_step: float = 0.025
    v_max: float = 1.2
    vsb: tuple = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)

    def steps(self, step, name):
        count = self.v_max / step
        if step <= 0 or abs(count - round(count)) > 1e-6:
            raise GmidError(f"{name} step {step:g} V does not divide {self.v_max:g} V")
        return numpy.round(numpy.arange(round(count) + 1) * step, 9)

    @property
    def vgs(self):
        return self.steps(self.vgs_step, "VGS")

    @property
    def vds(self):
        return self.steps(self.vds_step, "VDS")

    @property
    def points(self):
        return len(self.vgs) * len(self.vds) * len(self.vsb)

    def check(self, limit=MAX_POINTS):
        lengths = numpy.asarray(self.lengths_um, dtype=float)
        if len(lengths) == 0 or numpy.any(numpy.diff(lengths) <= 0) or lengths[0] < 0.13:
            raise GmidError(f"lengths {list(self.lengths_um)} um must rise from at least 0.13 um")
        widths = numpy.asarray(self.widths_um, dtype=float)
        if len(widths) == 0 or numpy.any(numpy.diff(widths) <= 0) or widths[0] <= 0 or widths[-1] > WIDTH_UM:
            raise GmidError(f"finger widths {list(self.widths_um)} um must rise within 0 to {WIDTH_UM:g} um")
        vsb = numpy.asarray(self.vsb, dtype=float)
        if len(vsb) == 0 or numpy.any(numpy.diff(vsb) <= 0) or vsb[0] < 0 or vsb[-1] > self.v_max:
            raise GmidError(f"VSB steps {list(self.vsb)} V must rise within 0 to {self.v_max:g} V")
        if self.points > limit:
            raise GmidError(f"the grid needs {self.points} sweep points per deck, "
                            f"more than the limit of {limit}")
        return self


def narrow(grid=None, widths=NARROW_WIDTHS_UM):
    """The narrow fingers' grid: the switches' length, VGS and VSB as the main grid's."""
    grid = grid or Grid()
    return Grid(lengths_um=(NARROW_LENGTH_UM,), widths_um=tuple(widths), vgs_step=grid.vgs_step,
                vds_step=NARROW_VDS_STEP, v_max=grid.v_max, vsb=grid.vsb)


def temp_name(temp):
    temp = int(temp)
    return f"m{-temp}" if temp < 0 else str(temp)


def main_width(width_um):
    return width_um is None or abs(float(width_um) - WIDTH_UM) < EDGE


def fingers_of(width_um):
    return "" if main_width(width_um) else f" of {float(width_um):g} um fingers"


def file_name(device, corner, temp, width_um=None):
    if main_width(width_um):
        return f"{device}_{corner}_{temp_name(temp)}.npz"
    width = f"{float(width_um):g}".replace(".", "p")
    return f"{device}_{corner}_{temp_name(temp)}_w{width}.npz"


# Operating points of one table

@dataclass(frozen=True)
class Operating:
    gm_id: float
    id_w: float          # A per um of width
    vgs: float
    gm_gds: float
    ft: float
    vdsat: float


class Table:
    def __init__(self, axes, data, meta, source="table"):
        self.source = str(source)
        self.axes = {}
        for name in AXES:
            if name not in axes:
                raise GmidError(f"{self.source}: no axis {name}")
            axis = numpy.asarray(axes[name], dtype=float)
            if axis.ndim != 1 or len(axis) == 0 or not numpy.all(numpy.isfinite(axis)):
                raise GmidError(f"{self.source}: axis {name} is not a list of numbers")
            if numpy.any(numpy.diff(axis) <= 0):
                raise GmidError(f"{self.source}: axis {name} does not rise")
            self.axes[name] = axis
        shape = tuple(len(self.axes[name]) for name in AXES)
        self.points = {name: axis.tolist() for name, axis in self.axes.items()}
        self.curves = {}

        self.data = {}
        for name in QUANTITIES:
            if name not in data:
                raise GmidError(f"{self.source}: no {name} array")
            values = numpy.asarray(data[name], dtype=float)
            if values.shape != shape:
                raise GmidError(f"{self.source}: {name} has shape {values.shape}, "
                                f"the axes give {shape}")
            if not numpy.all(numpy.isfinite(values)):
                raise GmidError(f"{self.source}: {name} holds values that are not finite")
            self.data[name] = values

        missing = [key for key in METADATA if key not in meta]
        if missing:
            raise GmidError(f"{self.source}: no {', '.join(missing)} in the metadata")
        self.meta = dict(meta)
        self.device = str(meta["device"])
        self.corner = str(meta["corner"])
        self.temp = float(meta["temp"])
        if self.device not in DEVICES:
            raise GmidError(f"{self.source}: device {self.device!r} is not one of {', '.join(DEVICES)}")

    @property
    def name(self):
        return f"{self.device} {self.corner} {self.temp:g} C"

    # Files
    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"{path}: no such table (run incgm tables)")
        try:
            with numpy.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise GmidError(f"{path}: not a readable table ({error})") from None
        try:
            format_ = int(arrays["format"])
        except (KeyError, TypeError, ValueError):
            format_ = None
        if format_ != FORMAT:
            raise GmidError(f"{path}: not a table of format {FORMAT}")
        meta = {}
        for key in METADATA:
            if key in arrays:
                value = arrays[key]
                meta[key] = value.item() if value.ndim == 0 else value
        return cls(arrays, arrays, meta, source=path)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)

        # Write beside the target and rename, so a stopped build leaves no half file
        partial = path.with_name(path.name + ".partial.npz")
        arrays = {**self.axes, **self.data, "format": numpy.array(FORMAT)}
        arrays.update({key: numpy.array(self.meta[key]) for key in METADATA})
        numpy.savez_compressed(partial, **arrays)
        os.replace(partial, path)
        return path

    # Interpolation
    def _place(self, name, value):
        """Lower index and weight of value on one axis; outside the axis is an error."""
        axis = self.axes[name]
        value = float(value)
        if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
            raise GmidError(f"{self.name}: {name} = {value:g} is outside the table "
                            f"({axis[0]:g} to {axis[-1]:g})")
        if len(axis) == 1:
            return 0, 0.0
        index = min(max(bisect.bisect_right(self.points[name], value) - 1, 0), len(axis) - 2)
        low, high = self.points[name][index], self.points[name][index + 1]
        return index, min(max((value - low) / (high - low), 0.0), 1.0)

    def curve(self, quantity, l, vds, vsb=0.0):
        """One stored quantity against the VGS axis at one L, VDS and VSB."""
        if quantity not in QUANTITIES:
            raise GmidError(f"unknown quantity {quantity!r}; the table holds {', '.join(QUANTITIES)}")
        key = (quantity, float(l), float(vds), float(vsb))
        if key in self.curves:
            return self.curves[key]
        if len(self.curves) > CURVES_KEPT:
            self.curves.clear()
        self.curves[key] = self._curve(quantity, l, vds, vsb)
        return self.curves[key]

    def _curve(self, quantity, l, vds, vsb):
        length = self._place("l_um", l)
        (drain, drain_weight), (bulk, bulk_weight) = self._place("vds", vds), self._place("vsb", vsb)
        values = self.data[quantity]
        result = numpy.zeros(len(self.axes["vgs"]))
        for drain_up in (0, 1):
            for bulk_up in (0, 1):
                weight = ((drain_weight if drain_up else 1 - drain_weight)
                          * (bulk_weight if bulk_up else 1 - bulk_weight))
                if weight:
                    plane = values[:, :, drain + drain_up, bulk + bulk_up]
                    result += weight * self._along_l(quantity, plane, *length, l)
        return result

    def _along_l(self, quantity, plane, index, weight, l):
        low = plane[index]
        if not weight:
            return low
        high = plane[index + 1]
        linear = (1 - weight) * low + weight * high
        if quantity not in LOG_IN_VGS:
            return linear

        # Take currents and conductances as a power of L, which they follow far better than a line
        axis = self.axes["l_um"]
        power = math.log(l / axis[index]) / math.log(axis[index + 1] / axis[index])
        positive = (low > 0) & (high > 0)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            logs = numpy.exp((1 - power) * numpy.log(low) + power * numpy.log(high))
        return numpy.where(positive, logs, linear)

    def _along_vgs(self, quantity, curve, vgs):
        index, weight = self._place("vgs", vgs)
        if len(curve) == 1:
            return float(curve[0])
        low, high = curve[index], curve[index + 1]
        if weight in (0.0, 1.0):
            return float(high if weight else low)

        # Interpolate currents and conductances on a log scale, because they are exponential below threshold
        if quantity in LOG_IN_VGS and low > 0 and high > 0:
            return float(math.exp((1 - weight) * math.log(low) + weight * math.log(high)))
        return float((1 - weight) * low + weight * high)

    def lookup(self, quantity, l, vgs, vds, vsb=0.0):
        """A quantity at one bias. Every quantity is linear in VDS and VSB. Capacitances, vth and
        vdsat are linear in L and VGS too, while id, gm, gds and gmb follow a power of L and an
        exponential in VGS wherever both neighbouring values are positive."""
        if quantity in DERIVED:
            gm = self.lookup("gm", l, vgs, vds, vsb)
            if quantity == "gm_id":
                return ratio(gm, self.lookup("id", l, vgs, vds, vsb), "gm/ID", self.name)
            if quantity == "gm_gds":
                return ratio(gm, self.lookup("gds", l, vgs, vds, vsb), "gm/gds", self.name)
            return ratio(gm, 2 * math.pi * self.lookup("cgg", l, vgs, vds, vsb), "fT", self.name)
        return self._along_vgs(quantity, self.curve(quantity, l, vds, vsb), vgs)

    def at_gm_id(self, gm_id, l, vds, vsb=0.0):
        """The bias at which gm/ID equals gm_id, on the branch above the gm/ID peak. VGS is
        linear in gm/ID between table steps; the current follows lookup's rules there."""
        gm_id = float(gm_id)
        vgs_axis = self.axes["vgs"]
        curves = {name: self.curve(name, l, vds, vsb) for name in ("id", "gm", "gds", "cgg", "vdsat")}
        current, gm = curves["id"], curves["gm"]
        where = f"{self.name}, L {l:g} um, VDS {vds:g} V, VSB {vsb:g} V"

        # Form gm/ID at every VGS step that carries current
        valid = (current > 0) & (gm > 0)
        if valid.sum() < 2:
            raise GmidError(f"{where}: too few points with current to invert gm/ID")
        ratios = numpy.where(valid, gm / numpy.where(valid, current, 1.0), numpy.nan)
        peak = int(numpy.nanargmax(ratios))
        if gm_id > ratios[peak] + EDGE:
            raise GmidError(f"{where}: gm/ID {gm_id:g} is above the table's largest, "
                            f"{ratios[peak]:.4g} at VGS {vgs_axis[peak]:g} V")
        last = len(vgs_axis) - 1
        if not numpy.isfinite(ratios[last]) or gm_id < ratios[last] - EDGE:
            raise GmidError(f"{where}: gm/ID {gm_id:g} is below the table's least, "
                            f"{ratios[last]:.4g} at VGS {vgs_axis[last]:g} V")

        # Find the first crossing above the peak
        index = peak
        while index < last and ratios[index + 1] > gm_id:
            index += 1
        if index == last:
            vgs = float(vgs_axis[last])
        else:
            high, low = ratios[index], ratios[index + 1]
            weight = 0.0 if high == low else (high - gm_id) / (high - low)
            vgs = float(vgs_axis[index] + weight * (vgs_axis[index + 1] - vgs_axis[index]))

        current = self._along_vgs("id", curves["id"], vgs)
        gm = gm_id * current
        gds = self._along_vgs("gds", curves["gds"], vgs)
        cgg = self._along_vgs("cgg", curves["cgg"], vgs)
        return Operating(gm_id=gm_id, id_w=current, vgs=vgs,
                         gm_gds=ratio(gm, gds, "gm/gds", where),
                         ft=ratio(gm, 2 * math.pi * cgg, "fT", where),
                         vdsat=self._along_vgs("vdsat", curves["vdsat"], vgs))


def ratio(top, bottom, what, where):
    if not bottom > 0:
        raise GmidError(f"{where}: {what} is undefined here (denominator {bottom:g})")
    return top / bottom


class Tables:
    """Tables of one folder, opened by device, corner, temperature and, for the narrow tables,
    finger width."""

    def __init__(self, folder="build/gmid", widths=NARROW_WIDTHS_UM):
        self.folder = Path(folder)
        self.widths = tuple(float(width) for width in widths)
        self.opened = {}

    def get(self, device, corner, temp, width_um=None):
        if device not in DEVICES:
            raise GmidError(f"device {device!r} is not one of {', '.join(DEVICES)}")
        if corner not in CORNERS:
            raise GmidError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        width = WIDTH_UM if main_width(width_um) else float(width_um)
        if width != WIDTH_UM:
            tabled = [value for value in self.widths if abs(value - width) < EDGE]
            if not tabled:
                raise GmidError(f"no table of {width:g} um fingers; the narrow tables hold "
                                f"{', '.join(f'{value:g}' for value in self.widths)} um")
            width = tabled[0]
        key = (device, corner, int(temp), width)
        if key not in self.opened:
            table = Table.load(self.folder / file_name(*key))
            held = (table.device, table.corner, int(table.temp), float(table.meta["w_um"]))
            if held != key:
                raise GmidError(f"{table.source}: holds {table.name}{fingers_of(held[3])}, "
                                f"not {device} {corner} {temp} C{fingers_of(width)}")
            self.opened[key] = table
        return self.opened[key]

    def finger(self, device, corner, temp, width_um, quantity, l, vgs, vds, vsb=0.0):
        """A quantity of one finger of width_um: from the main table at 5 um and above, and
        between the neighbouring tabled widths below. Currents and conductances follow a power of
        the width there, the rest a line; a finger narrower than the least tabled is an error."""
        if quantity not in QUANTITIES:
            raise GmidError(f"unknown quantity {quantity!r}; the table holds {', '.join(QUANTITIES)}")
        width = float(width_um)
        scale = (lambda value, at: value * at) if quantity in PER_WIDTH else (lambda value, at: value)
        if not math.isfinite(width) or width < self.widths[0] - EDGE:
            raise GmidError(f"{device} {corner} {temp} C: a finger of {width:g} um is narrower than the "
                            f"narrow tables' least, {self.widths[0]:g} um")
        if width >= WIDTH_UM - EDGE:
            return scale(self.lookup(device, corner, temp, quantity, l, vgs, vds, vsb), width)

        # Neighbouring tabled widths, the main table's 5 um finger above the last
        steps = [*self.widths, WIDTH_UM]
        index = min(max(bisect.bisect_right(steps, width) - 1, 0), len(steps) - 2)
        low_width, high_width = steps[index], steps[index + 1]
        low = scale(self.get(device, corner, temp, low_width).lookup(quantity, l, vgs, vds, vsb), low_width)
        if abs(width - low_width) < EDGE:
            return low
        high = scale(self.get(device, corner, temp, high_width).lookup(quantity, l, vgs, vds, vsb), high_width)
        if quantity in LOG_IN_VGS and low > 0 and high > 0:
            power = math.log(width / low_width) / math.log(high_width / low_width)
            return math.exp((1 - power) * math.log(low) + power * math.log(high))
        weight = (width - low_width) / (high_width - low_width)
        return (1 - weight) * low + weight * high

    def lookup(self, device, corner, temp, quantity, l, vgs, vds, vsb=0.0):
        return self.get(device, corner, temp).lookup(quantity, l, vgs, vds, vsb)

    def at_gm_id(self, device, corner, temp, gm_id, l, vds, vsb=0.0):
        return self.get(device, corner, temp).at_gm_id(gm_id, l, vds, vsb)


def open_table(folder, device, corner, temp):
    return Tables(folder).get(device, corner, temp)


# Table build

def instance(device, index):
    return f"x{device[-4]}{index}"


def vector(device, index, name):
    return f"@n.{instance(device, index)}.n{device}[{name}]"


def sweep_name(step):
    return f"sweep{step}.raw"


def devices_of(grid):
    """Finger width and length of each instance of a deck, in instance order."""
    return [(width, length) for width in grid.widths_um for length in grid.lengths_um]


def deck(corner, temp, grid, devices=DEVICES, kit=None):
    kit = kit or Kit()
    library = kit.models / "cornerMOSlv.lib"
    stop_vgs = grid.v_max + grid.vgs_step / 2
    stop_vds = grid.v_max + grid.vds_step / 2
    fingers = "" if grid.widths_um == (WIDTH_UM,) else \
        f", single fingers of {', '.join(f'{width:g}' for width in grid.widths_um)} um"
    lines = [f"* gm/ID sweep of {' and '.join(devices)}, corner {corner}, {temp:g} C{fingers}",
             f".lib {library} mos_{corner}",
             f".temp {temp:g}",
             "",
             "* NMOS terminals, source at ground",
             "vgn gn 0 0",
             "vdn dn 0 0",
             "vbn bn 0 0",
             "",
             "* PMOS terminals mirror the NMOS ones",
             "egp gp 0 gn 0 -1",
             "edp dp 0 dn 0 -1",
             "ebp bp 0 bn 0 -1",
             ""]
    nodes = {"sg13_lv_nmos": "dn gn 0 bn", "sg13_lv_pmos": "dp gp 0 bp"}
    for device in devices:
        for index, (width, length) in enumerate(devices_of(grid)):
            lines.append(f"{instance(device, index)} {nodes[device]} {device} "
                         f"w={width:g}u l={length:g}u ng=1")

    # Save the operating-point vectors explicitly, because a sweep keeps none by default
    lines += ["", ".control", "set filetype=binary", "save v(gn) v(dn) v(bn)"]
    for device in devices:
        for index in range(len(devices_of(grid))):
            lines.append("save " + " ".join(vector(device, index, name) for name in SAVED))

    # Unroll the VSB steps, because ngspice 45 crashed on a dc sweep inside a foreach loop
    for step, vsb in enumerate(grid.vsb):
        lines += [f"alter vbn dc={-vsb:g}",
                  f"dc vgn 0 {stop_vgs:.6g} {grid.vgs_step:g} vdn 0 {stop_vds:.6g} {grid.vds_step:g}",
                  f"write {sweep_name(step)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def collect(folder, corner, temp, grid, devices=DEVICES, command=""):
    """Tables of one finished deck, read from its raw files, by device and finger width."""
    folder = Path(folder)
    vgs, vds = grid.vgs, grid.vds
    shape = (len(devices_of(grid)), len(vgs), len(vds), len(grid.vsb))
    raw_data = {device: {name: numpy.zeros(shape) for name in SAVED} for device in devices}
    version = ""
    for step, vsb in enumerate(grid.vsb):
        try:
            raw = spice.read_raw(folder / sweep_name(step))
        except spice.SpiceError as error:
            raise GmidError(str(error)) from None
        where = f"{raw.path} (VSB {vsb:g} V)"
        if len(raw) != len(vgs) * len(vds):
            raise GmidError(f"{where}: {len(raw)} points, the grid needs {len(vgs) * len(vds)}; "
                            f"the sweep stopped early")
        version = raw.command

        # Unfold the sweep, VGS inner and VDS outer
        try:
            gate = raw["gn"].reshape(len(vds), len(vgs)).T
            drain = raw["dn"].reshape(len(vds), len(vgs)).T
            bulk = raw["bn"]
            if (numpy.abs(gate - vgs[:, None]).max() > 1e-6 or numpy.abs(drain - vds[None, :]).max() > 1e-6
                    or numpy.abs(bulk + vsb).max() > 1e-6):
                raise GmidError(f"{where}: swept voltages do not match the grid")
            for device in devices:
                for index in range(shape[0]):
                    for name in SAVED:
                        values = raw[vector(device, index, name)]
                        raw_data[device][name][index, :, :, step] = values.reshape(len(vds), len(vgs)).T
        except spice.SpiceError as error:
            raise GmidError(str(error)) from None

    tables = {}
    count = len(grid.lengths_um)
    for device in devices:
        for step, width in enumerate(grid.widths_um):
            saved = {name: values[step * count:(step + 1) * count] for name, values in raw_data[device].items()}

            # Add the overlaps and the drain junction to PSP's intrinsic capacitances
            data = {"id": saved["ids"], "gm": saved["gm"], "gds": saved["gds"], "gmb": saved["gmb"],
                    "cgg": saved["cgg"] + saved["cgsol"] + saved["cgdol"],
                    "cgs": saved["cgs"] + saved["cgsol"],
                    "cgd": saved["cgd"] + saved["cgdol"],
                    "cdd": saved["cdd"] + saved["cgdol"] + saved["cjd"],
                    "vth": saved["vth"], "vdsat": saved["vdss"]}
            for name in PER_WIDTH:
                data[name] = data[name] / width

            # Check the sign, since PSP reports the PMOS in its own frame and every current must be positive
            conducting = data["id"][:, vgs >= 0.5, :, :][:, :, vds > 0, :]
            if not numpy.all(conducting > 0):
                raise GmidError(f"{folder}: {device} of {width:g} um has no positive current at VGS >= 0.5 V")
            axes = {"l_um": numpy.array(grid.lengths_um, dtype=float), "vgs": vgs, "vds": vds,
                    "vsb": numpy.array(grid.vsb, dtype=float)}
            meta = {"device": device, "corner": corner, "temp": float(temp), "w_um": float(width),
                    "ngspice": version, "command": command}
            tables[device, float(width)] = Table(axes, data, meta, source=f"{folder} {device}")
    return tables


@dataclass
class Build:
    files: list = field(default_factory=list)
    decks: list = field(default_factory=list)
    cpu_seconds: float = 0.0
    python_cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    workers: int = 0
    narrow: dict = field(default_factory=dict)


def build(out, corners=CORNERS, temps=TEMPS, grid=None, devices=DEVICES, command="incgm tables",
          kit=None, width=None, keep_raw=False, ngspice="ngspice", runs=None, max_points=MAX_POINTS,
          narrow_widths=NARROW_WIDTHS_UM):
    """Every (corner, temperature) deck on the pool, the main grid's and the narrow fingers',
    then one table file per device and finger width."""
    kit = kit or Kit()
    grid = (grid or Grid()).check(max_points)
    fine = narrow(grid, narrow_widths).check(max_points) if len(narrow_widths) else None
    out = Path(out)
    for corner in corners:
        if corner not in CORNERS:
            raise GmidError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for temp in temps:
        if int(temp) not in TEMPS:
            raise GmidError(f"temperature {temp} C is not one of {', '.join(map(str, TEMPS))}")
    for device in devices:
        if device not in DEVICES:
            raise GmidError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    conditions = [(corner, int(temp)) for corner in corners for temp in temps]
    if not conditions or not devices:
        raise GmidError("nothing to build")

    # Run every deck, each in its own folder
    grids = {"main": grid, "narrow": fine} if fine else {"main": grid}
    runs_of = [(kind, corner, temp) for kind in grids for corner, temp in conditions]
    jobs = []
    for kind, corner, temp in runs_of:
        prefix = "" if kind == "main" else f"{kind}_"
        folder = Path(runs or out / "runs") / f"{prefix}{corner}_{temp_name(temp)}"
        for old in folder.glob("sweep*.raw"):
            old.unlink()
        jobs.append((deck(corner, temp, grids[kind], devices, kit), folder))
    workers = min(width or spice.workers(), spice.workers(), len(jobs))
    start = time.perf_counter()
    before = resource.getrusage(resource.RUSAGE_SELF)
    try:
        results = spice.run_many(jobs, kit=kit, width=workers, ngspice=ngspice)
    except spice.SpiceError as error:
        raise GmidError(f"table build failed: {error}") from None
    summary = Build(workers=workers)

    # Convert the raw files, then drop them
    def convert(run, result):
        kind, corner, temp = run
        tables = collect(result.folder, corner, temp, grids[kind], devices, command)
        paths = [str(table.save(out / file_name(device, corner, temp, finger)))
                 for (device, finger), table in tables.items()]
        if not keep_raw:
            for raw in result.folder.glob("sweep*.raw"):
                raw.unlink()
        return paths

    with ThreadPoolExecutor(max_workers=workers) as pool:
        converted = list(pool.map(convert, runs_of, results))
    if fine:
        summary.narrow = {"grid": asdict(fine), "points_per_deck": fine.points, "files": [], "decks": [],
                          "cpu_seconds": 0.0}
    for (kind, corner, temp), result, paths in zip(runs_of, results, converted):
        entry = {"corner": corner, "temp": temp, "cpu_seconds": round(result.cpu_seconds, 2)}
        if kind == "narrow":
            summary.narrow["files"] += paths
            summary.narrow["decks"].append(entry)
            summary.narrow["cpu_seconds"] += result.cpu_seconds
        else:
            summary.files += paths
            summary.decks.append(entry)
            summary.cpu_seconds += result.cpu_seconds
    summary.wall_seconds = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_SELF)
    summary.python_cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    manifest = {"command": command, "grid": asdict(grid), "width_um": WIDTH_UM,
                "points_per_deck": grid.points, **asdict(summary)}
    (out / "tables.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return summary


# Plots

PLOTTED = (("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85))


def plot(folder, out=None, conditions=PLOTTED, devices=DEVICES, vds=0.3, vsb=0.0):
    """gm/ID charts per device and condition, one curve per L, as PNG files."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    tables = Tables(folder)
    out = Path(out or Path(folder) / "plots")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        for corner, temp in conditions:
            table = tables.get(device, corner, temp)
            figure, (density, gain, speed) = pyplot.subplots(1, 3, figsize=(15, 4.8))
            colours = pyplot.cm.viridis(numpy.linspace(0, 0.9, len(table.axes["l_um"])))
            for colour, length in zip(colours, table.axes["l_um"]):
                current = table.curve("id", length, vds, vsb)
                gm = table.curve("gm", length, vds, vsb)
                gds = table.curve("gds", length, vds, vsb)
                cgg = table.curve("cgg", length, vds, vsb)

                # Keep the branch above the gm/ID peak, where the inverse is defined
                valid = (current > 0) & (gm > 0) & (gds > 0)
                ratios = numpy.where(valid, gm / numpy.where(valid, current, 1.0), numpy.nan)
                keep = valid & (numpy.arange(len(ratios)) >= numpy.nanargmax(ratios)) & (ratios >= 3)
                label = f"L = {length:g} um"
                density.semilogx(current[keep] * 1e6, ratios[keep], color=colour, label=label)
                gain.plot(ratios[keep], gm[keep] / gds[keep], color=colour, label=label)
                speed.semilogy(ratios[keep], gm[keep] / (2 * math.pi * cgg[keep]) / 1e9,
                               color=colour, label=label)

            density.set(xlabel="ID / W (uA/um)", ylabel="gm / ID (1/V)", title="gm/ID against current density")
            gain.set(xlabel="gm / ID (1/V)", ylabel="gm / gds", title="intrinsic gain")
            speed.set(xlabel="gm / ID (1/V)", ylabel="fT (GHz)", title="transit frequency")
            gain.set_yscale("log")
            gain.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
            gain.yaxis.set_major_formatter(ticker.ScalarFormatter())
            gain.yaxis.set_minor_formatter(ticker.NullFormatter())
            speed.set_ylim(bottom=0.01)
            for axes in (density, gain, speed):
                axes.grid(True, which="both", alpha=0.3)
            handles, labels = speed.get_legend_handles_labels()
            figure.legend(handles, labels, fontsize=8, loc="center right")
            figure.suptitle(f"{device}, {corner}, {temp} C, VDS = {vds:g} V, VSB = {vsb:g} V "
                            f"({table.meta['command']})", fontsize=10)
            figure.tight_layout(rect=(0, 0, 0.91, 1))
            path = out / f"{device}_{corner}_{temp_name(temp)}.png"
            figure.savefig(path, dpi=90)
            pyplot.close(figure)
            written.append(path)
    return written
