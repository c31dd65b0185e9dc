# Folded-cascode OTA with gain-boosted cascodes and SC CMFB

import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy.optimize import brentq

from . import bias, caps, compare, emit, gmid, switches
from .kit import KitError, si_number, snap
from .layout import floorplan

BOLTZMANN = 1.380649e-23
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
EXTREME_TEMPS = (-40, 85)
RESISTORS = ("typ", "bcs", "wcs")

# Device plan: kind, length (a table length), gm/ID at tt and 27 C, and the current it carries as
# a multiple of ID1 (input device), Icas (cascode branch) or Ib (booster branch)
PLAN = {
    "m0":  (PMOS, 0.5, 12.0, "tail"),     # tail, 2 ID1
    "m1":  (PMOS, None, None, "input"),   # input pair, ID1 each; L and gm/ID are solved
    "m3":  (PMOS, 0.5, 25.0, "cas"),      # CMFB-controlled sources
    "m4":  (PMOS, 0.25, 22.0, "cas"),     # PMOS cascodes, boosted
    "m5":  (NMOS, 0.25, 22.0, "cas"),     # NMOS cascodes, boosted
    "m6":  (NMOS, 0.5, 24.0, "sink"),     # sinks, ID1 + Icas
    "bn0": (PMOS, 0.5, 12.0, "btail"),    # NMOS-cascode booster: PMOS tail (on vbp with m0)
    "bn1": (PMOS, 0.25, 15.0, "b"),       # its PMOS input pair
    "bn6": (NMOS, 0.5, 20.0, "bfold"),    # its folding sinks (vbnf)
    "bn5": (NMOS, 0.25, 15.0, "b"),       # its NMOS cascodes
    "bn3": (PMOS, 1.0, 12.0, "b"),        # its PMOS mirror load
    "bp0": (NMOS, 0.5, 20.0, "btail"),    # PMOS-cascode booster: NMOS tail (vbpt)
    "bp1": (NMOS, 0.25, 15.0, "b"),       # its NMOS input pair
    "bp6": (PMOS, 0.5, 12.0, "bfold"),    # its folding sources (vbpf)
    "bp5": (PMOS, 0.25, 15.0, "b"),       # its PMOS cascodes
    "bp3": (NMOS, 1.0, 12.0, "b"),        # its NMOS mirror load
}
# Logic-sized devices: the SC CMFB switches and the clock inverters (kind, W, L)
FIXED = {
    "swn": (NMOS, 0.5, 0.13),
    "swp": (PMOS, 1.0, 0.13),
    "invn": (NMOS, 0.5, 0.13),
    "invp": (PMOS, 1.0, 0.13),
}
INPUT_LENGTHS = (0.13, 0.18, 0.25)
INPUT_GM_ID = tuple(float(value) for value in range(8, 25))
FINGER_UM = gmid.WIDTH_UM   # the tables' own width: a device of such fingers has their density
LEAST_WIDTH_UM = 0.15
RATIOED = ("tail", "input", "cas", "sink", "btail", "bfold")
PAIR_FINGERS = 4            # the input pair's fingers per side: two rows of ABBA units, cross-coupled

# Devices whose VDS a booster's input offset moves, by booster
# Each level of the bias, and the devices below and above it
LEVEL_PAIRS = {"vrefn": ("m6", "m5"), "vrefp_drop": ("m3", "m4"), "vfoldn": ("bn6", "bn5"),
               "vfoldp": ("bp6", "bp5")}
MIXED = ("vrefn", "vrefp_drop")
LEVEL_ROUNDS = 4
MIXES = tuple(step / 40 for step in range(1, 21))
BOOSTED = {"m1": "n", "m5": "n", "m6": "n", "m3": "p", "m4": "p"}
# Booster devices in matched pairs that refer to its input: input pair, folding devices, mirror load
BOOSTER_PAIRS = {"n": ("bn1", "bn6", "bn3"), "p": ("bp1", "bp6", "bp3")}

# Budget choices
CAS_RATIO = 0.5             # Icas / ID1: wide output cascodes load the output, so they carry half
EPS_SHARE = 0.5             # the design settles to half the specified error
SWITCH_SHARE = 0.2          # share of the time constant held for the switches
MARGIN_V = 0.02             # VDS - Vdsat kept at the swing edges, beyond three booster offset sigma
OFFSET_SIGMAS = 3.0
MODEL_ALLOWANCE_V = 0.004   # the sizing's margins over ngspice's at the crossings, held on top,
FOLD_ALLOWANCE_V = 0.008    # and at the booster folds, whose cascodes sit at other VDS than their master
FOLDS = ("bn6", "bp6")
GAIN_MID_DB = 70.0          # DC gain at mid-swing and with the outputs at the swing edges,
GAIN_EDGE_DB = 60.0         # at the least supply
GAIN_ALLOWANCE_DB = 3.0     # the sizing's gain over ngspice's at the crossings, held on top
PHASE_MARGIN_DEG = 60.0
BOOSTER_SPEED = 3.0         # booster unity-gain frequency over the loop's crossover
BOOSTER_LEAST_A = 4e-6
WIRING_SUM_FF = 10.0        # wiring on each summing node
WIRING_OUT_FF = 20.0        # wiring on each output
WIRING_GATE_FF = 50.0       # wiring on each boosted cascode gate, from the OTA's extraction
CMFB_CC_FF = 60.0           # SC CMFB: fixed capacitor per output
CMFB_CS_FF = 30.0           # SC CMFB: switched capacitor per output
CMFB_CAP_WIDTH_UM = 4.0
POWERUP_BAND_V = 0.01       # the outputs' common mode from vcm at a valid sample after power-up
POWERUP_STEPS = 16          # steps of the CMFB node's gate charge over its slew
SUPPLY_SHARE = 0.97         # the OTA's and the bias block's share of the supply-current limit; the
                            # switches and clocks take the rest, which is ten times what they draw (the
                            # stage bench at tt, 27 C: 1.0019 mA against 0.9975 mA for the OTA and bias)
BIAS_SHARE = 0.12           # the bias block's, held while the OTA is sized before the block exists
CURRENT_SHARE = SUPPLY_SHARE - BIAS_SHARE   # the OTA's
AREA_SHARE = 0.6            # the two arrays' share of the area limit
NOISE_C0_STEP = 1.05
C0_STEP = 1.1               # the C0 ladder from the least C0, at most C0_STEPS long; without a
C0_STEPS = 80               # settling design it stops C0_WORSE_STEPS past its closest miss
C0_WORSE_STEPS = 3
ALTERNATIVES = 6            # pairs tried after the least-current one does not fit
# The settling search climbs ID1 from 10 uA in steps of 1.25, up to a ceiling far above what
# any stage draws. The C0 walk is tried under a fixed grid of supply limits from the spec's down,
# and the first design that fits is taken, so within the grid's LIMIT_TRIES steps a looser limit
# never refuses what a tighter one sized.
LADDER_START_A = 10e-6
LADDER_STEPS = 30
ID1_CEILING_A = 2e-3
LIMIT_STEPS_PER_DECADE = 200   # the grid of supply limits the walk is tried under, 1.2 % apart,
LIMIT_TRIES = 40               # down to 37 % below the spec's


class OtaError(Exception):
    pass


class TableError(OtaError):
    """A table that is missing or unreadable: never a design that fails."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    current: float          # design current at tt, 27 C with typical rppd, A


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float
    res: str = "typ"        # rppd corner of the bias resistor

    @property
    def label(self):
        text = f"{self.corner} {self.temp:g} C {self.vdd:g} V"
        return text if self.res == "typ" else f"{text} {self.res} rppd"


@dataclass
class Levels:
    """Bias levels at tt, 27 C, and each mixed level's share of its diode's VGS."""
    vrefn: float            # NMOS cascode source
    vrefp_drop: float       # VDD minus the PMOS cascode source
    vfoldn: float           # booster_n folding nodes above VSS
    vfoldp: float           # booster_p folding nodes below VDD
    mix: dict = field(default_factory=lambda: dict.fromkeys(MIXED, MIXES[0]))


@dataclass
class Design:
    id1: float
    icas: float
    ib: float
    l1: float
    gm_id1: float
    devices: dict
    levels: Levels
    array: object
    budget: dict
    core: object            # the constant-gm core whose current every branch mirrors
    offsets: dict           # booster input offset sigma by booster, V
    cmfb: dict = field(default_factory=dict)        # capacitor: (W, L) in um
    replicas: dict = field(default_factory=dict)    # master drain and cascode gate levels at tt, 27 C, V
    shortfalls: list = field(default_factory=list)  # margins claimed below their need, worst first
    bias: object = None     # the bias block that gives every current and level
    tails: tuple = ()       # the OTA's tail nodes at tt, 27 C, as bias.predict takes them
    floor_misses: list = field(default_factory=list)  # margins below MARGIN_V at the block's levels
    worst: Condition = None
    predictions: dict = field(default_factory=dict)  # condition label: figures
    switch_ff: tuple = (0.0, 0.0)   # the open switches' capacitance on each summing node and output
    mismatch: dict = field(default_factory=dict)     # offset and branch spreads at tt, 27 C

    @property
    def c_sum_ff(self):
        return self.array.summing_ff()

    @property
    def currents(self):
        """Branch currents at tt, 27 C: one per master of the bias, and booster_n's tail on vbp."""
        d = self.devices
        return {"tail": d["m0"].current, "cas": d["m3"].current, "sink": d["m6"].current,
                "boostn": d["bn5"].current, "boostp": d["bp5"].current, "btailn": d["bn0"].current,
                "foldn": d["bn6"].current, "btailp": d["bp0"].current, "foldp": d["bp6"].current}

    @property
    def supply_current(self):
        """Current from VDD at tt, 27 C: the tail, two sources and four boosters."""
        return supply_of(self.devices)

    def supply_at(self, condition):
        return supply_of(scaled_devices(self.devices, self.core, condition))

    def scale(self, condition):
        return self.core.scale(condition.corner, condition.temp, condition.res, condition.vdd)

    def level_ratio(self, condition):
        return self.core.level_ratio(condition.corner, condition.temp, condition.res, condition.vdd)


def margin_need(offsets, name):
    """The VDS - Vdsat this device should keep: MARGIN_V, and three sigma of the booster offset
    that moves its VDS."""
    booster = BOOSTED.get(name)
    return MARGIN_V + (OFFSET_SIGMAS * offsets[booster] if booster else 0.0)


def allowance(name):
    return FOLD_ALLOWANCE_V if name in FOLDS else MODEL_ALLOWANCE_V


def margin_claim(offsets, name, predicted):
    """What the sizing claims of a margin it predicts, and ngspice must show: the device's need,
    or where the prediction falls short of it, the prediction less its allowance."""
    return min(margin_need(offsets, name), predicted - allowance(name))


def supply_of(devices):
    d = devices
    booster_n = d["bn0"].current + 2 * d["bn3"].current
    booster_p = 2 * d["bp6"].current
    return d["m0"].current + 2 * d["m3"].current + 2 * (booster_n + booster_p)


# Devices a bias master repeats a finger of, so at least four fingers each
MASTERED = ("m0", "m6", "m3", "bn6", "bp0", "bp6")
# OTA devices whose current a gate line sets, and those that take the difference of two
LINE_DEVICES = ("m0", "m6", "bn0", "bn6", "bp0", "bp6")
HALVES = {"m1": "m0", "bn1": "bn0", "bp1": "bp0"}
DIFFERENCES = {"m5": ("m6", "m1"), "m3": ("m6", "m1"), "m4": ("m6", "m1"),
               "bn5": ("bn6", "bn1"), "bn3": ("bn6", "bn1"), "bp5": ("bp6", "bp1"), "bp3": ("bp6", "bp1")}


def scaled_devices(devices, core, condition):
    """The devices with the currents the constant-gm bias gives at this condition. A core seen
    through its bias block gives each gate line's own factor; the pair, the cascodes and the
    booster branches then carry what their lines leave them."""
    factor = core.scale(condition.corner, condition.temp, condition.res, condition.vdd)
    if not hasattr(core, "line_factor"):
        return {name: replace(device, current=device.current * factor) for name, device in devices.items()}
    currents = {name: devices[name].current * factor * core.line_factor(name, condition) for name in LINE_DEVICES}
    currents.update({name: currents[line] / 2 for name, line in HALVES.items()})
    currents.update({name: currents[a] - currents[b] for name, (a, b) in DIFFERENCES.items()})
    return {name: replace(device, current=currents.get(name, device.current * factor))
            for name, device in devices.items()}


class Biased:
    """The constant-gm core seen through a sized bias block: each gate line's current and each
    level's leg over what the core alone would give, from the block's predictions with the OTA's
    tail nodes at tt, 27 C."""

    LEVEL_LEGS = ("lnr", "lcr", "lnc", "lpc")

    def __init__(self, core, block, devices, tails):
        self.core, self.block, self.devices, self.tails = core, block, devices, tails
        self.predicted = {}
        self.typical = Condition(*bias.NOMINAL, core.vdd)

    def __getattr__(self, name):
        return getattr(self.core, name)

    def _at(self, condition):
        if condition.label not in self.predicted:
            try:
                self.predicted[condition.label] = bias.predict(self.block, self.devices, condition, *self.tails)
            except bias.BiasError as error:
                raise OtaError(str(error)) from None
        return self.predicted[condition.label]

    def _factor(self, key, condition):
        core = self.core.scale(condition.corner, condition.temp, condition.res, condition.vdd)
        return self._at(condition)[key] / self._at(self.typical)[key] / core

    def line_factor(self, name, condition):
        """The line's current over the device's design current times the core's scale: the
        block's leg carries whole fingers, so this need not be one at tt, 27 C."""
        core = self.core.scale(condition.corner, condition.temp, condition.res, condition.vdd)
        return self._at(condition)[f"ota_{name}"] / (self.devices[name].current * core)

    def level(self, name, condition):
        """A level as the block gives it at this condition."""
        return self._at(condition)["levels"][name]

    def level_ratio(self, corner, temp, res="typ", vdd=None):
        condition = Condition(corner, temp, vdd or self.core.vdd, res)
        legs = [self._factor(f"i_{leg}", condition) for leg in self.LEVEL_LEGS]
        return self.core.level_ratio(corner, temp, res, vdd) * sum(legs) / len(legs)


def conditions(spec):
    """Every condition of the specification, with typical rppd."""
    return [Condition(corner, temp, vdd) for corner in CORNERS for temp in TEMPS
            for vdd in (spec.vdd_min, spec.vdd, spec.vdd_max)]


def crossings(spec, resistors=("typ",)):
    """The extreme crossings: every process corner but tt, -40 and 85 C, at the least supply."""
    return [Condition(corner, temp, spec.vdd_min, res) for corner in CORNERS[1:]
            for temp in EXTREME_TEMPS for res in resistors]


def rppd_crossings(spec):
    """The rppd extremes against the MOS corners: low rppd hot, high rppd cold."""
    return ([Condition(corner, 85, spec.vdd_min, "bcs") for corner in CORNERS[1:]]
            + [Condition(corner, -40, spec.vdd_min, "wcs") for corner in CORNERS[1:]])


def predicted_conditions(spec):
    """Every condition, the rppd extremes at the least supply, and low rppd hot at the nominal
    supply, where the supply current is largest."""
    hot = [Condition(corner, 85, spec.vdd, "bcs") for corner in CORNERS]
    return conditions(spec) + rppd_crossings(spec) + hot


def fingers(width, whole=True, multiple=1):
    """Fingers of the tables' width, so that devices on one gate line share a current density,
    in a multiple of `multiple`.

    A device narrower than half a finger that mirrors nothing (whole=False) keeps one narrow
    finger; its density then differs from the tables' by the narrow-width effect."""
    if whole or width >= FINGER_UM / 2:
        count = max(multiple, multiple * round(width / FINGER_UM / multiple))
        return count, round(count * FINGER_UM, 4)
    return 1, max(LEAST_WIDTH_UM, snap(width, 0.005))


class Lookup:
    """Small-signal figures of one device at one condition from the tables, cached per unit width."""

    def __init__(self, tables):
        self.tables = tables
        self.cache = {}

    def table(self, kind, condition):
        try:
            return self.tables.get(kind, condition.corner, int(condition.temp))
        except gmid.GmidError as error:
            raise TableError(str(error)) from None

    def vgs_for(self, device, condition, vds, vsb=0.0):
        """|VGS| at which the device carries its current at this condition."""
        return self._per_width(device, device.current / device.w_um, condition, vds, vsb)["vgs"]

    def _per_width(self, device, density, condition, vds, vsb):
        vds = min(max(vds, 0.0), 1.2)
        vsb = min(max(vsb, 0.0), 1.0)
        # Work at the rounded point the cache keys on, so that a figure does not hang on which
        # caller came first
        density, vds, vsb = float(f"{density:.4g}"), round(vds, 4), round(vsb, 4)
        key = (device.kind, device.l_um, density, condition.corner, condition.temp, vds, vsb)
        if key in self.cache:
            return self.cache[key]
        table = self.table(device.kind, condition)

        def excess(vgs):
            return math.log(table.lookup("id", device.l_um, vgs, vds, vsb)) - math.log(density)
        try:
            if excess(1.2) < 0:
                raise OtaError(f"{device.name} cannot carry {density * 1e6:.2f} uA/um at "
                               f"{condition.label} with VDS {vds:.3f} V")
            vgs = brentq(excess, 0.02, 1.2, xtol=1e-5)
            values = {q: table.lookup(q, device.l_um, vgs, vds, vsb) for q in gmid.QUANTITIES}
        except (ValueError, gmid.GmidError) as error:
            raise OtaError(f"{device.name} at {condition.label}: {error}") from None
        values["vgs"] = vgs
        self.cache[key] = values
        return values

    def point(self, device, condition, vds, vsb=0.0):
        per_width = self._per_width(device, device.current / device.w_um, condition, vds, vsb)
        values = {q: per_width[q] * device.w_um if q in gmid.PER_WIDTH else per_width[q]
                  for q in per_width}
        values.update(vds=vds, vsb=vsb, margin=vds - values["vdsat"])
        return values


def size_device(lookup, name, current, l_um=None, gm_id=None, vds=0.2, vsb=0.0):
    kind, plan_l, plan_gm_id, _ = PLAN[name]
    l_um = plan_l if l_um is None else l_um
    gm_id = plan_gm_id if gm_id is None else gm_id
    table = lookup.table(kind, Condition("tt", 27, 1.2))
    try:
        point = table.at_gm_id(gm_id, l_um, vds, vsb)
    except gmid.GmidError as error:
        raise OtaError(f"{name}: {error}") from None
    ng, width = fingers(current / point.id_w, whole=PLAN[name][3] in RATIOED,
                        multiple=PAIR_FINGERS if name == "m1" else 1)
    if name in MASTERED and ng < bias.MASTER_LEAST_RATIO:
        ng, width = bias.MASTER_LEAST_RATIO, round(bias.MASTER_LEAST_RATIO * FINGER_UM, 4)
    return Device(name, kind, width, l_um, ng, current)


def build_devices(lookup, id1, icas, ib, l1, gm_id1):
    devices = {name: Device(name, kind, w_um, l_um, 1, 0.0) for name, (kind, w_um, l_um) in FIXED.items()}
    roles = {"tail": 2 * id1, "input": id1, "cas": icas, "sink": id1 + icas, "btail": 2 * ib,
             "bfold": 2 * ib, "b": ib}
    for name, (kind, l_um, gm_id, role) in PLAN.items():
        vds = 0.6 if name == "m1" else 0.3
        if name == "m1":
            devices[name] = size_device(lookup, name, roles[role], l1, gm_id1, vds)
        else:
            devices[name] = size_device(lookup, name, roles[role], vds=vds)
    return mirrored(devices)


def mirrored(devices):
    """Currents as the gate lines give them. bn0 shares vbp with m0, so each of its fingers carries
    m0's share; every other booster device has a line and a master of its own."""
    tail_n = devices["m0"].current / devices["m0"].ng * devices["bn0"].ng
    tail_p = devices["bp0"].current
    branch = devices["bn5"].current
    if tail_n / 2 < 0.25 * branch:
        raise OtaError("booster_n's tail on vbp carries too little for its input pair")
    currents = {"bn0": tail_n, "bn1": tail_n / 2, "bn6": tail_n / 2 + branch, "bn3": branch,
                "bp1": tail_p / 2, "bp6": tail_p / 2 + branch, "bp3": branch}
    return {name: replace(device, current=currents.get(name, device.current))
            for name, device in devices.items()}


def threshold_sigma(kit, device):
    return kit.threshold_mismatch[device.kind] / math.sqrt(device.w_um * device.l_um)


def booster_offsets(lookup, kit, devices):
    """Input offset sigma of each booster: its pair, and its folding devices and mirror load
    referred to the input by their gm, at tt, 27 C."""
    typical = Condition("tt", 27, 1.2)
    offsets = {}
    for booster, (pair, fold, load) in BOOSTER_PAIRS.items():
        gm = {name: lookup.point(devices[name], typical, 0.3)["gm"] for name in (pair, fold, load)}
        variance = sum((gm[name] / gm[pair] * threshold_sigma(kit, devices[name])) ** 2
                       for name in (pair, fold, load))
        offsets[booster] = math.sqrt(2 * variance)
    return offsets


def rout(gm, gmb, gds_cascode, boost, r_below):
    """Resistance looking into a cascode whose gate is driven by a booster of gain boost."""
    r_cascode = 1.0 / gds_cascode
    return r_cascode + r_below + (gm + gmb) * (1.0 + boost) * r_cascode * r_below


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def evaluate(design, lookup, spec, condition, offset=0.0, systematic=False):
    """Node voltages, margins and small-signal figures of one half circuit and its boosters.

    offset moves this half's output from vcm (the swing edges use +-swing/4). systematic moves
    the boosted nodes and the booster folds by the boosters' systematic offsets, which the
    margins need and the settling does not."""
    d = scaled_devices(design.devices, design.core, condition)
    shifts = {"x": 0.0, "f": 0.0, "fold_n": 0.0, "fold_p": 0.0}
    result = half_circuit(design, lookup, spec, condition, d, offset, shifts)
    for _ in range(2 if systematic else 0):
        shifts = booster_shifts(lookup, condition, d, result)
        result = half_circuit(design, lookup, spec, condition, d, offset, shifts)
    result["shifts"] = shifts
    return result


def mirror_ratio(lookup, device, condition, vds_out):
    """Output over diode current of a mirror at one VGS, the output at vds_out."""
    vgs = 0.5
    for _ in range(3):
        vgs = lookup.vgs_for(device, condition, vgs)
    table = lookup.table(device.kind, condition)
    return (table.lookup("id", device.l_um, vgs, min(vds_out, 1.2))
            / table.lookup("id", device.l_um, vgs, vgs))


def booster_shifts(lookup, condition, devices, half):
    """Systematic moves of X, F and the booster folds. Each booster's mirror output sits at
    another VDS than its diode, so its branches differ by the mirror's ratio; the input pair
    takes up the difference at an offset of that current over its gm, and the output branch's
    cascode moves its fold by the current error over its gm."""
    p = half["points"]
    shifts = {}
    for booster, (pair, cascode, load, out_vds, node, fold) in {
            "n": ("bn1", "bn5", "bn3", condition.vdd - half["gate_n"], "x", "fold_n"),
            "p": ("bp1", "bp5", "bp3", half["gate_p"], "f", "fold_p")}.items():
        ratio = mirror_ratio(lookup, devices[load], condition, out_vds)
        branch = devices[cascode].current
        diode_side = 2 * branch / (1 + ratio)
        step = (ratio - 1) * diode_side
        shifts[node] = step / p[pair]["gm"] * (1 if booster == "n" else -1)
        shifts[fold] = -(ratio * diode_side - branch) / (p[cascode]["gm"] + p[cascode]["gmb"])
    return shifts


def half_circuit(design, lookup, spec, condition, d, offset, shifts):
    vdd = condition.vdd
    x = level_at(design, lookup, "vrefn", condition) + shifts["x"]
    f = vdd - level_at(design, lookup, "vrefp_drop", condition) + shifts["f"]
    out = spec.vcm + offset
    result = {"x": x, "f": f, "out": out}

    # Input pair: the source follows vcmi; its bulk is tied to the tail
    vsd1 = 0.6
    for _ in range(3):
        vsg1 = lookup.vgs_for(d["m1"], condition, vsd1)
        tail = spec.vcmi + vsg1
        vsd1 = tail - x
    p = {"m1": lookup.point(d["m1"], condition, vsd1)}
    p["m0"] = lookup.point(d["m0"], condition, vdd - tail)
    p["m6"] = lookup.point(d["m6"], condition, x)
    p["m3"] = lookup.point(d["m3"], condition, vdd - f)
    p["m5"] = lookup.point(d["m5"], condition, out - x, vsb=x)
    p["m4"] = lookup.point(d["m4"], condition, f - out, vsb=vdd - f)
    gate_n = x + p["m5"]["vgs"]
    gate_p = f - p["m4"]["vgs"]
    result.update(tail=tail, gate_n=gate_n, gate_p=gate_p)

    # NMOS-cascode booster: PMOS pair at X, folding nodes vfoldn above VSS
    fold_n = level_at(design, lookup, "vfoldn", condition) + shifts["fold_n"]
    p["bn1"] = lookup.point(d["bn1"], condition, 0.5)
    source_n = x + p["bn1"]["vgs"]
    p["bn1"] = lookup.point(d["bn1"], condition, source_n - fold_n)
    p["bn0"] = lookup.point(d["bn0"], condition, vdd - source_n)
    p["bn6"] = lookup.point(d["bn6"], condition, fold_n)
    p["bn5"] = lookup.point(d["bn5"], condition, gate_n - fold_n, vsb=fold_n)
    p["bn3"] = lookup.point(d["bn3"], condition, vdd - gate_n)
    # PMOS-cascode booster: NMOS pair at F, folding nodes vfoldp below VDD; its bulk is VSS
    fold_p = level_at(design, lookup, "vfoldp", condition) + shifts["fold_p"]
    source_p = f - lookup.vgs_for(d["bp1"], condition, 0.5, vsb=max(f - 0.6, 0.0))
    p["bp1"] = lookup.point(d["bp1"], condition, vdd - fold_p - source_p, vsb=source_p)
    p["bp0"] = lookup.point(d["bp0"], condition, source_p)
    p["bp6"] = lookup.point(d["bp6"], condition, fold_p)
    p["bp5"] = lookup.point(d["bp5"], condition, vdd - fold_p - gate_p, vsb=fold_p)
    p["bp3"] = lookup.point(d["bp3"], condition, gate_p)
    result.update(source_n=source_n, source_p=source_p, points=p)
    result["margins"] = {name: point["margin"] for name, point in p.items()}

    # Booster gains: input gm into the cascoded fold against the mirror output
    def booster(pair, cascode, sink, load):
        r_fold = parallel(1 / p[sink]["gds"], 1 / p[pair]["gds"])
        r_down = rout(p[cascode]["gm"], p[cascode]["gmb"], p[cascode]["gds"], 0.0, r_fold)
        return p[pair]["gm"] * parallel(r_down, 1 / p[load]["gds"])
    boost_n = booster("bn1", "bn5", "bn6", "bn3")
    boost_p = booster("bp1", "bp5", "bp6", "bp3")

    # Output resistance and DC gain of the half circuit
    r_x = parallel(1 / p["m6"]["gds"], 1 / p["m1"]["gds"])
    r_down = rout(p["m5"]["gm"], p["m5"]["gmb"], p["m5"]["gds"], boost_n, r_x)
    r_up = rout(p["m4"]["gm"], p["m4"]["gmb"], p["m4"]["gds"], boost_p, 1 / p["m3"]["gds"])
    gain = p["m1"]["gm"] * parallel(r_up, r_down)

    # Capacitances
    cin = p["m1"]["cgg"]
    c_out = (p["m4"]["cdd"] + p["m5"]["cdd"] + (CMFB_CC_FF + CMFB_CS_FF + WIRING_OUT_FF) * 1e-15)
    c_x = (p["m1"]["cdd"] + p["m6"]["cdd"] + (p["m5"]["cdd"] - p["m5"]["cgd"])
           + p["m5"]["cgs"] + p["bn1"]["cgg"])
    c_gate_n = p["m5"]["cgg"] + p["bn5"]["cdd"] + p["bn3"]["cdd"] + WIRING_GATE_FF * 1e-15
    result.update(boost_n=boost_n, boost_p=boost_p, r_out=parallel(r_up, r_down), gain=gain,
                  gm1=p["m1"]["gm"], cin=cin, c_out=c_out, c_x=c_x, c_gate_n=c_gate_n,
                  gm5=p["m5"]["gm"] + p["m5"]["gmb"], gm6=p["m6"]["gm"], gm3=p["m3"]["gm"],
                  gm_bn1=p["bn1"]["gm"], gm_bp1=p["bp1"]["gm"], id1=d["m1"].current,
                  icas=d["m3"].current)
    return result


def loop(design, spec, half):
    """Feedback factor, load, time constant, GBW and phase margin from one half circuit."""
    cf = design.array.feedback.drawn_ff * 1e-15
    switch_sum, switch_out = (value * 1e-15 for value in design.switch_ff)
    c_sum = design.c_sum_ff * 1e-15 + half["cin"] + WIRING_SUM_FF * 1e-15 + switch_sum
    beta = cf / c_sum
    cl_eff = spec.load_pf * 1e-12 + cf * (1 - beta) + half["c_out"] + switch_out
    gm1 = half["gm1"]
    omega_c = beta * gm1 / cl_eff
    pole_x = half["gm5"] / half["c_x"]
    booster = half["gm_bn1"] / half["c_gate_n"]
    phase = 90.0 - math.degrees(math.atan(omega_c / pole_x))
    return {"beta": beta, "cl_eff": cl_eff, "tau": 1.0 / omega_c, "gbw": gm1 / (2 * math.pi * cl_eff),
            "pm": phase, "pole_x": pole_x, "booster_ugf": booster, "omega_c": omega_c}


def slew_time(spec, figures, half):
    """Time spent slewing at the start of the amplify phase."""
    step = spec.swing_vpp / 2                       # differential output step from reset
    overdrive = 2.0 / (half["gm1"] / half["id1"])   # input that steers the whole tail
    error_in = figures["beta"] * step
    if error_in <= overdrive:
        return 0.0
    rate = min(half["id1"], half["icas"]) / figures["cl_eff"]
    return (error_in - overdrive) / figures["beta"] / rate


def noise(design, spec, figures, half):
    """Output rms: sampled kT/C of the summing node and the OTA's thermal noise."""
    kt = BOLTZMANN * 300.0
    cf = design.array.feedback.drawn_ff * 1e-15
    sampled = 2 * kt / (figures["beta"] * cf)
    excess = 1 + (half["gm6"] + half["gm3"]) / half["gm1"]
    amplifier = 4 * kt / (3 * figures["beta"] * figures["cl_eff"]) * excess
    return math.sqrt(sampled + amplifier)


def budget(spec):
    t_amp = (0.5 / (spec.fs_mhz * 1e6)) - spec.nonoverlap_ns * 1e-9
    eps = spec.settling_pct / 100 * EPS_SHARE
    return {"t_amp": t_amp, "eps": eps}


def levels_for(lookup, spec, devices, core, offsets, shifts=None):
    """Cascode levels at tt, 27 C that keep the sinks, sources and booster folds saturated at every
    crossing, where each level moves as the bias's current times its rppd, with the sinks and
    sources also clear of three booster offset sigma. shifts holds the boosters' systematic moves
    of X, F and the folds by condition label."""
    worst = {}
    moved = {"m6": ("x", -1), "m3": ("f", 1), "bn6": ("fold_n", -1), "bp6": ("fold_p", -1)}
    for condition in crossings(spec, RESISTORS):
        scaled = scaled_devices(devices, core, condition)
        shift = (shifts or {}).get(condition.label, {})
        ratio = core.level_ratio(condition.corner, condition.temp, condition.res, condition.vdd)
        for name, (node, sign) in moved.items():
            extra = margin_need(offsets, name) + allowance(name)
            vds = 0.2
            for _ in range(3):
                vds = lookup.point(scaled[name], condition, vds)["vdsat"] + extra
            worst[name] = max(worst.get(name, 0.0), (vds + sign * shift.get(node, 0.0)) / ratio)
    return Levels(vrefn=level_up(worst["m6"]), vrefp_drop=level_up(worst["m3"]),
                  vfoldn=level_up(worst["bn6"]), vfoldp=level_up(worst["bp6"]))


def level_diode(lookup, name, condition, scale):
    """VGS of a mixed level's diode at its density at tt, 27 C times the bias's scale."""
    kind = bias.MIX_DIODE[name]
    key = ("density", kind)
    if key not in lookup.cache:
        try:
            lookup.cache[key] = bias.mix_density(lookup.tables, kind)
        except bias.BiasError as error:
            raise TableError(str(error)) from None
    diode = Device("level", kind, 1.0, bias.MIX_DIODE_L_UM, 1, lookup.cache[key] * scale)
    vgs = 0.4
    for _ in range(2):
        vgs = lookup.vgs_for(diode, condition, vgs)
    return vgs


def level_at(design, lookup, name, condition, level0=None, mix=None):
    """A level at this condition: mix times its diode's VGS, and the rest the bias's mirrored
    current through an rppd, which moves with the current and the resistor."""
    level0 = getattr(design.levels, name) if level0 is None else level0
    mix = design.levels.mix.get(name, 0.0) if mix is None else mix
    given = getattr(design.core, "level", None)
    if given is not None and design.core.block.levels[name] == (level0, mix):
        return given(name, condition)
    ratio = design.level_ratio(condition)
    if mix == 0.0:
        return level0 * ratio
    typical = Condition(*bias.NOMINAL, design.core.vdd)
    diode = level_diode(lookup, name, condition, design.scale(condition))
    return mix * diode + (level0 - mix * level_diode(lookup, name, typical, 1.0)) * ratio


def remix(design, lookup, spec, margins):
    """Each mixed level's share of its diode's VGS and its value at tt, 27 C that give its lower
    and upper device the most slack on their needs at the worst crossing."""
    levels = design.levels
    for name in MIXED:
        lower, upper = LEVEL_PAIRS[name]
        slack = {}
        for (device, condition, _), margin in margins.items():
            if device in (lower, upper):
                value = margin - margin_need(design.offsets, device) - allowance(device)
                key = (device, condition)
                slack[key] = min(slack.get(key, value), value)
        conditions = sorted({condition for _, condition in slack}, key=lambda c: c.label)
        old = {c: level_at(design, lookup, name, c) for c in conditions}
        best = None
        for mix in MIXES:
            level0 = getattr(levels, name)
            moved = {c: level_at(design, lookup, name, c, level0, mix) for c in conditions}

            # Move the level at tt, 27 C until the lower and upper devices' least slacks meet
            def worst(delta, side):
                change = {c: moved[c] - old[c] + delta * design.level_ratio(c) for c in conditions}
                if side == "lower":
                    return min(slack[lower, c] + change[c] for c in conditions)
                return min(slack[upper, c] - change[c] for c in conditions)
            low, high = -0.1, 0.1
            for _ in range(40):
                middle = (low + high) / 2
                if worst(middle, "lower") < worst(middle, "upper"):
                    low = middle
                else:
                    high = middle
            value = min(worst(low, "lower"), worst(low, "upper"))
            if best is None or value > best[0] + 1e-4:
                best = (value, mix, round(level0 + low, 4))
        _, mix, level0 = best
        levels = replace(levels, **{name: level0}, mix={**levels.mix, name: mix})
    return replace(design, levels=levels)


def level_up(level):
    """A level rounded up to the next 0.1 mV."""
    return math.ceil(round(level * 1e4, 6)) / 1e4


def relevel(design, lookup, spec):
    """The design with its levels set again for the boosters' systematic offsets at each crossing,
    each stack's level then moved so that its two devices keep equal slack on their needs."""
    shifts = {condition.label: evaluate(design, lookup, spec, condition, systematic=True)["shifts"]
              for condition in crossings(spec, RESISTORS)}
    design = replace(design, levels=levels_for(lookup, spec, design.devices, design.core,
                                               design.offsets, shifts))

    # Mix the cascode levels, then settle every level in turn, because each move shifts the
    # boosters' systematic offsets a little
    design = remix(design, lookup, spec, check_margins(lookup, spec, design)[1])
    for _ in range(3):
        design = replace(design, levels=rebalanced(design, lookup, spec))
    return design


def rebalanced(design, lookup, spec):
    """The levels moved so that each stack's two devices keep equal slack on their needs, and
    each fold clear of its sink's or source's."""
    _, margins, _ = check_margins(lookup, spec, design)
    slack = {name: min(margin - margin_need(design.offsets, name) - allowance(name)
                       for (device, _, _), margin in margins.items() if device == name)
             for name in ("m3", "m4", "m5", "m6") + FOLDS}
    levels = design.levels
    return replace(levels,
                   vrefn=round(levels.vrefn + (slack["m5"] - slack["m6"]) / 2, 4),
                   vrefp_drop=round(levels.vrefp_drop + (slack["m4"] - slack["m3"]) / 2, 4),
                   vfoldn=level_up(levels.vfoldn - min(slack["bn6"], 0.0)),
                   vfoldp=level_up(levels.vfoldp - min(slack["bp6"], 0.0)))


def settle(design, lookup, spec, condition):
    half = evaluate(design, lookup, spec, condition)
    figures = loop(design, spec, half)
    figures.update(t_slew=slew_time(spec, figures, half), half=half)
    return figures


def assemble(lookup, spec, kit, core, array, id1, ib, l1, gm_id1):
    """The design at these currents, with its offsets and levels worked out."""
    icas = CAS_RATIO * id1
    devices = build_devices(lookup, id1, icas, ib, l1, gm_id1)
    offsets = booster_offsets(lookup, kit, devices)
    levels = levels_for(lookup, spec, devices, core, offsets)
    return Design(id1, icas, ib, l1, gm_id1, devices, levels, array, budget(spec), core, offsets,
                  switch_ff=switch_load(lookup, spec, array, design_gm1(id1, gm_id1)))


def design_gm1(id1, gm_id1):
    """The input pair's gm at its design point, which the switches' resets are sized against."""
    return gm_id1 * id1


def switch_load(lookup, spec, array, gm1):
    """The switches' capacitance on each summing node and output, fF, for this array and gm1."""
    key = ("switches", array.c0_ff, round(gm1, 9))
    if key not in lookup.cache:
        try:
            lookup.cache[key] = tuple(1e15 * value for value in switches.loads(spec, lookup.tables, array, gm1))
        except gmid.GmidError as error:
            raise TableError(str(error)) from None
        except switches.SwitchError as error:
            raise OtaError(str(error)) from None
    return lookup.cache[key]


def settling_overrun(lookup, spec, design, guard, stop=math.inf):
    """How far the worst guard condition's time constant overruns its share (above 1 fails),
    and that condition. The search stops at the first overrun past stop. A slewing time that
    leaves no linear settling is an infinite overrun."""
    plan = design.budget
    worst, where = 0.0, None
    for condition in guard:
        figures = settle(design, lookup, spec, condition)
        left = plan["t_amp"] - figures["t_slew"]
        if left <= 0:
            return math.inf, condition
        available = left * (1 - SWITCH_SHARE) / math.log(1 / plan["eps"])
        if figures["tau"] / available > worst:
            worst, where = figures["tau"] / available, condition
        if worst > stop:
            break
    return worst, where


@dataclass(frozen=True)
class Miss:
    """Why the closest attempt does not settle: its score (the overrun, or past 1000 where
    slewing outlasts the phase), and the binding constraint in words."""
    score: float
    text: str


def settling_miss(lookup, spec, design, guard):
    """The binding constraint of a design that does not settle at its worst guard condition."""
    overrun, where = settling_overrun(lookup, spec, design, guard)
    figures = settle(design, lookup, spec, where)
    plan = design.budget
    t_amp, t_slew = plan["t_amp"], figures["t_slew"]
    if t_slew >= t_amp:
        return Miss(1e3 + t_slew / t_amp, f"slewing takes {1e9 * t_slew:.1f} ns of the {1e9 * t_amp:.1f} ns "
                                          f"amplify phase at {where.label}")
    share = (t_amp - t_slew) * (1 - SWITCH_SHARE) / math.log(1 / plan["eps"])
    return Miss(overrun, f"the time constant is {1e9 * figures['tau']:.2f} ns at {where.label}, where "
                         f"settling to {100 * plan['eps']:.3g} % ({EPS_SHARE:g} of the "
                         f"{spec.settling_pct:g} % band) in the {1e9 * (t_amp - t_slew):.1f} ns "
                         f"that slewing leaves needs {1e9 * share:.2f} ns, with {SWITCH_SHARE:g} of "
                         f"the time held for the switches")


def supply_conditions(spec):
    """Where the OTA's supply is judged: every corner and temperature at the nominal supply, with
    the rppd corners that give the bias its most current."""
    return [Condition(corner, temp, spec.vdd, res) for corner in CORNERS for temp in TEMPS
            for res in ("typ", "bcs")]


def top_current(lookup, spec, core, ib, l1, gm_id1, limit=None):
    """The most ID1 at which the OTA, with these boosters, draws no more than its share of the
    supply-current limit at any condition, branch by branch, found by halving between the ends of
    the settling search's ladder."""
    limit = CURRENT_SHARE * spec.idd_max_ma * 1e-3 if limit is None else limit
    conditions = supply_conditions(spec)

    def drawn(id1):
        devices = build_devices(lookup, id1, CAS_RATIO * id1, ib, l1, gm_id1)
        return max(supply_of(scaled_devices(devices, core, condition)) for condition in conditions)

    low, high = LADDER_START_A, ID1_CEILING_A
    if drawn(low) > limit:
        return 0.0
    if drawn(high) <= limit:
        return high
    while high / low > 1 + 1e-6:
        middle = math.sqrt(low * high)
        if drawn(middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def walk_ceiling(lookup, spec, core, limit):
    """The most ID1 the settling search may take under this supply limit: the current at which
    the OTA with its least boosters draws the OTA's share of it. The currents do not depend on the
    input pair's geometry, so any pair gives it."""
    key = ("ceiling", id(core), limit)
    if key not in lookup.cache:
        lookup.cache[key] = min(ID1_CEILING_A, top_current(lookup, spec, core, BOOSTER_LEAST_A, INPUT_LENGTHS[0],
                                                           INPUT_GM_ID[0], CURRENT_SHARE * limit))
    return lookup.cache[key]


def walk_limits(spec):
    """The supply limits the C0 walk is tried under, from the spec's down: a fixed grid, so that a
    looser limit tries every walk a tighter one tries."""
    limit = spec.idd_max_ma * 1e-3
    top = math.floor(LIMIT_STEPS_PER_DECADE * math.log10(limit / 1e-3) + 1e-9)
    return [1e-3 * 10 ** ((top - step) / LIMIT_STEPS_PER_DECADE) for step in range(LIMIT_TRIES)]


def solve_current(lookup, spec, kit, core, array, l1, gm_id1, guard, ceiling=ID1_CEILING_A, explain=True):
    """Least ID1 at which every guard condition settles within the budget, or None and, explained,
    the binding constraint at the ceiling. The ladder and its halving do not depend on the
    ceiling, so a pair's current is the same whatever ceiling it is found under."""
    order = list(guard)
    lookup.cache[("core", id(core))] = core
    known = ("least", id(core), array.c0_ff, l1, gm_id1)
    least, above = lookup.cache.get(known, (None, 0.0))
    if least is not None and least <= ceiling:
        return least, None
    if (least is not None or ceiling <= above) and not explain:
        return None, None

    def settles(id1):
        key = ("settles", id(core), array.c0_ff, l1, gm_id1, id1)
        if key in lookup.cache:
            return lookup.cache[key]
        try:
            design = assemble(lookup, spec, kit, core, array, id1, BOOSTER_LEAST_A, l1, gm_id1)
            overrun, where = settling_overrun(lookup, spec, design, order, stop=1.0)
        except TableError:
            raise
        except OtaError:
            lookup.cache[key] = False
            return False

        # Try the condition that failed first next time
        if overrun > 1.0 and where is not None:
            order.remove(where)
            order.insert(0, where)
        lookup.cache[key] = overrun <= 1.0
        return lookup.cache[key]

    # Check the ceiling: a pair that misses there is out
    if not settles(ceiling):
        lookup.cache[known] = (least, max(above, ceiling))
        if not explain:
            return None, None
        try:
            design = assemble(lookup, spec, kit, core, array, ceiling, BOOSTER_LEAST_A, l1, gm_id1)
        except TableError:
            raise
        except OtaError as error:
            return None, Miss(math.inf, str(error))
        return None, settling_miss(lookup, spec, design, guard)

    # Climb the ladder of currents to the first that settles, then halve the last step
    ladder = [LADDER_START_A * 1.25 ** step for step in range(LADDER_STEPS)]
    previous = None
    for id1 in ladder:
        if settles(id1):
            break
        previous = id1
    if previous is None:
        lookup.cache[known] = (id1, above)
        return id1, None
    low, high = previous, id1
    while high / low > 1.005:
        middle = math.sqrt(low * high)
        if settles(middle):
            high = middle
        else:
            low = middle
    lookup.cache[known] = (high, above)
    return high, None


def size_boosters(lookup, spec, kit, core, array, id1, l1, gm_id1):
    """The design at ID1 with its boosters sized for speed."""
    ib = BOOSTER_LEAST_A
    for _ in range(4):
        design = assemble(lookup, spec, kit, core, array, id1, ib, l1, gm_id1)
        typical = settle(design, lookup, spec, Condition("tt", 27, spec.vdd))
        target = BOOSTER_SPEED * typical["omega_c"]
        needed = ib * target / typical["booster_ugf"]
        if abs(needed / ib - 1) < 0.02 or needed < BOOSTER_LEAST_A and ib == BOOSTER_LEAST_A:
            break
        ib = max(BOOSTER_LEAST_A, needed)
    return design


def check_margins(lookup, spec, design):
    """VDS - Vdsat of every device at both swing edges, and the DC gain, at every crossing and
    rppd corner at the least supply. Problems: a margin whose claim falls below MARGIN_V, or a
    gain below its target. Shortfalls: the worst claim below each device's need, listed with the
    design."""
    problems, shortfalls, margins = [], {}, {}
    for condition in crossings(spec, RESISTORS):
        edges = {}
        for sign in (+1, -1):
            edges[sign] = half = evaluate(design, lookup, spec, condition, sign * spec.swing_vpp / 4,
                                         systematic=True)
            where = (f"at {condition.label} with the output at vcm "
                     f"{'+' if sign > 0 else '-'} {spec.swing_vpp / 4:g} V")
            for name, margin in half["margins"].items():
                margins[name, condition, sign] = margin
                claim = margin_claim(design.offsets, name, margin)
                if claim < MARGIN_V - 1e-9:
                    problems.append(f"{name} {where}: VDS - Vdsat = {1000 * margin:.2f} mV, needs "
                                    f"{1000 * (MARGIN_V + allowance(name)):.2f} mV")
                elif claim < margin_need(design.offsets, name) - 1e-9:
                    short = margin_need(design.offsets, name) - claim
                    if short > shortfalls.get(name, (0.0,))[0]:
                        shortfalls[name] = (short, f"{name} {where}: claims {1000 * claim:.2f} mV of "
                                                   f"{1000 * margin_need(design.offsets, name):.2f} mV")
        middle = 20 * math.log10(evaluate(design, lookup, spec, condition)["gain"])
        edge = 20 * math.log10(edge_gain(edges[+1], edges[-1]))
        if middle < GAIN_MID_DB + GAIN_ALLOWANCE_DB:
            problems.append(f"DC gain {middle:.2f} dB at mid-swing at {condition.label}, "
                            f"needs {GAIN_MID_DB + GAIN_ALLOWANCE_DB:.2f} dB")
        if edge < GAIN_EDGE_DB + GAIN_ALLOWANCE_DB:
            problems.append(f"DC gain {edge:.2f} dB at the swing edges at {condition.label}, "
                            f"needs {GAIN_EDGE_DB + GAIN_ALLOWANCE_DB:.2f} dB")
    return problems, margins, [text for _, text in sorted(shortfalls.values(), reverse=True)]


def edge_gain(upper, lower):
    """Differential gain with one output at each swing edge."""
    return upper["gm1"] * (upper["r_out"] + lower["r_out"]) / 2


def cap_geometry(kit, target_ff):
    """A MIM of CMFB_CAP_WIDTH_UM width and about target_ff."""
    width = CMFB_CAP_WIDTH_UM
    length = max(kit.rule("Mim_a"), snap(caps.length_for(kit, target_ff, width), kit.grid))
    return width, length


def best_pair(lookup, spec, kit, core, array, candidates, guard, ceiling=ID1_CEILING_A, explain=True):
    """The candidate (L1, gm/ID) with the least settling ID1 up to the ceiling, first found on a
    tie, as (ID1, L1, gm/ID); or None and the closest miss. A pair that does not settle at the
    best current found so far cannot be better, so it is tried there once."""
    best, closest = None, None
    for l1, gm_id1 in candidates:
        id1, miss = solve_current(lookup, spec, kit, core, array, l1, gm_id1, guard,
                                  best[0] if best else ceiling, explain=explain and best is None)
        if id1 is None and best is not None:
            continue
        if id1 is not None and (best is None or id1 < best[0]):
            best = (id1, l1, gm_id1)
        if miss is not None and (closest is None or miss.score < closest.score):
            closest = replace(miss, text=f"L1 = {l1} um, gm/ID {gm_id1:g}: {miss.text}")
    return best, (None if best else closest)


def arrays_area(array, kit):
    """Area of the stage's two capacitor arrays, um2."""
    return 2 * floorplan.plan(emit.caps_table(array), kit).area_um2


def search_c0(lookup, spec, kit, core, ladder, guard, candidates, ceiling=ID1_CEILING_A, explain=True):
    """Walk C0 up the ladder while the least settling current up to the ceiling falls. Returns
    the chosen (array, (ID1, L1, gm/ID)) or None, the closest miss as (C0, Miss) where nothing
    settles, and why the walk stopped. Unexplained, a walk finds no misses and goes on to the end
    of the ladder or the area limit while nothing settles."""
    chosen, closest, worse = None, None, 0
    for c0 in ladder:
        try:
            array = caps.design(spec, kit, c0_ff=c0)
        except caps.CapsError as error:
            return chosen, closest, f"C0 = {c0:.2f} fF cannot be drawn: {error}"
        area = arrays_area(array, kit)
        if area > AREA_SHARE * spec.area_max_um2:
            return chosen, closest, (f"at C0 = {c0:.2f} fF the two arrays would take {area:.0f} um2, "
                                     f"more than {AREA_SHARE:g} of the {spec.area_max_um2:g} um2 area limit")

        # Search every pair until one settles, then the chosen pair's neighbours
        if chosen is not None:
            _, l1, gm_id1 = chosen[1]
            candidates = [(l1, gm_id1 + step) for step in (-1, 0, 1) if gm_id1 + step in INPUT_GM_ID]
        best, miss = best_pair(lookup, spec, kit, core, array, candidates, guard, ceiling, explain)
        if chosen is not None:
            if best is None or best[0] > chosen[1][0] * 1.0001:
                return chosen, None, f"the current rises past C0 = {chosen[0].c0_ff:.2f} fF"
            chosen = (array, best)
            continue
        if best is not None:
            chosen = (array, best)
            continue

        # Give up once the closest miss has not improved for C0_WORSE_STEPS steps
        if miss is None:
            continue
        if closest is None or miss.score < closest[1].score:
            closest, worse = (c0, miss), 0
        else:
            worse += 1
        if worse >= C0_WORSE_STEPS:
            return None, closest, (f"settling got no closer in {C0_WORSE_STEPS} steps past "
                                   f"C0 = {closest[0]:.2f} fF")
    return chosen, closest, f"the ladder ends at {ladder[-1]:.2f} fF"


def settled_design(lookup, spec, kit, core, array, best, guard):
    """Boosters sized, then ID1 raised until every guard condition settles again."""
    id1, l1, gm_id1 = best
    for _ in range(20):
        design = size_boosters(lookup, spec, kit, core, array, id1, l1, gm_id1)
        if settling_overrun(lookup, spec, design, guard, stop=1.0)[0] <= 1.0:
            return design
        id1 *= 1.02
    raise OtaError(f"the OTA at L1 = {l1} um, gm/ID {gm_id1:g} does not settle once its boosters are sized")


def guard_conditions(spec):
    """Conditions the settling search holds: every corner and temperature at the least supply."""
    return [Condition(corner, temp, spec.vdd_min) for corner in CORNERS for temp in TEMPS]


def most_current(design, spec):
    """Supply current at the nominal supply where the bias gives the most, and its condition."""
    worst, drawn = compare.worst(supply_conditions(spec), design.supply_at, pick=max)
    return drawn, worst


def size(spec, kit, tables):
    """Capacitor array and OTA for the least current that settles at every condition."""
    lookup = Lookup(tables)
    try:
        core = bias.design(tables, kit, spec.vdd)
    except bias.BiasError as error:
        raise OtaError(str(error)) from None
    except gmid.GmidError as error:
        raise TableError(str(error)) from None

    # Size with the core's currents, then again with the lines' own currents as the bias block
    # that the first design needs gives them
    first = size_with(spec, kit, lookup, core, strict=True)
    biased = Biased(core, first.bias, first.devices, first.tails)
    return through_bias(size_with(spec, kit, Lookup(tables), biased, strict=False), lookup, spec, kit)


def through_bias(design, lookup, spec, kit, settle=True):
    """The design's predictions with its own bias block's currents and levels. With settle, the
    levels are moved on the block's own levels at every crossing, and the block sized again, until
    its stacks keep equal slack."""
    core = getattr(design.core, "core", design.core)

    def biased(design):
        design = with_bias(replace(design, core=core), lookup, spec, kit)
        return replace(design, core=Biased(core, design.bias, design.devices, design.tails))
    design = biased(design)
    for _ in range(LEVEL_ROUNDS if settle else 0):
        levels = rebalanced(design, lookup, spec)
        if levels == design.levels:
            break
        design = biased(replace(design, levels=levels))
    # The sizing held its floor on its own model of the levels; where the block's own levels
    # leave a margin below it, the design records that with its shortfalls
    problems, _, design.shortfalls = check_margins(lookup, spec, design)
    design.floor_misses = problems
    design = with_predictions(design, lookup, spec, kit)
    drawn, where = most_total(design, spec)
    if drawn > SUPPLY_SHARE * spec.idd_max_ma * 1e-3 and settle:
        raise OtaError(f"the OTA and its bias draw {drawn * 1e3:.3f} mA at {where}, more than "
                       f"{SUPPLY_SHARE:g} of the {spec.idd_max_ma:g} mA limit")
    return design


def most_total(design, spec):
    """The OTA's and the bias block's current at the nominal supply where it is largest."""
    totals = {label: figures["total_ua"] * 1e-6 for label, figures in design.predictions.items()
              if f" {spec.vdd:g} V" in label}
    worst, drawn = compare.worst(list(totals), totals.get, pick=max)
    return drawn, worst


def size_with(spec, kit, lookup, core, strict):
    """The design for this core, with its bias block and without predictions. Strict, the swing
    must fit; otherwise, seen through a bias block, a margin below the floor is recorded with the
    design, because the block's own spread is what moved it."""
    guard = guard_conditions(spec)
    width = spec.width_um or kit.rule("Mim_a")
    least = caps.least_c0(kit, spec.step_ratio, width)
    limit = CURRENT_SHARE * spec.idd_max_ma * 1e-3
    everything = [(l1, gm_id1) for l1 in INPUT_LENGTHS for gm_id1 in INPUT_GM_ID]

    # C0 fixed by the spec file, or the least current over a ladder from the least C0
    if spec.c0_ff:
        if spec.c0_ff < least:
            raise OtaError(f"C0 = {spec.c0_ff:g} fF is below the least the array allows ({least:.2f} fF)")
        ladder = [spec.c0_ff]
    else:
        ladder = [least * 1.001 * C0_STEP ** step for step in range(C0_STEPS)]
    # Walk C0 under each limit of the grid from the spec's down, until a design fits the spec's
    refusal = None
    for walk_limit in walk_limits(spec):
        ceiling = walk_ceiling(lookup, spec, core, walk_limit)
        chosen, closest, stop = search_c0(lookup, spec, kit, core, ladder, guard, everything, ceiling,
                                          explain=refusal is None)
        if chosen is None and refusal is not None:
            raise refusal
        if chosen is None and closest is None:
            raise OtaError(f"the array does not fit: {stop}, and the least C0 the array allows is "
                           f"{least:.2f} fF")
        if chosen is None:
            t_amp = budget(spec)["t_amp"] * 1e9
            searched = (f"and C0 = {spec.c0_ff:.2f} fF" if spec.c0_ff else
                        f"at any C0 from {ladder[0]:.2f} fF up ({stop})")
            text = (f"no input pair settles within the {t_amp:.1f} ns amplify phase with a "
                    f"{spec.load_pf:g} pF load {searched}")
            if closest is not None:
                text += (f"; the closest, at C0 = {closest[0]:.2f} fF and ID1 = {1e6 * ceiling:.1f} uA, "
                         f"where the OTA with its least boosters draws {CURRENT_SHARE:g} of "
                         f"{1e3 * walk_limit:.3f} mA, is {closest[1].text}")
            raise OtaError(text)
        try:
            design, problems = fitting_design(lookup, spec, kit, core, chosen, guard, everything, limit, strict,
                                              ceiling)
        except TableError:
            raise
        except OtaError as error:
            refusal = refusal or error
            continue
        break
    else:
        raise refusal
    design.floor_misses = problems

    # Grow C0 toward the noise target while the current and area keep their margins
    if spec.noise_uv and not spec.c0_ff:
        while noise_at(design, lookup, spec) * 1e6 > spec.noise_uv:
            try:
                array = caps.design(spec, kit, c0_ff=design.array.c0_ff * NOISE_C0_STEP)
            except caps.CapsError:
                break
            if arrays_area(array, kit) > AREA_SHARE * spec.area_max_um2:
                break
            best, _ = best_pair(lookup, spec, kit, core, array, [(design.l1, design.gm_id1)], guard)
            if best is None:
                break
            try:
                grown = relevel(settled_design(lookup, spec, kit, core, array, best, guard), lookup, spec)
            except TableError:
                raise
            except OtaError:
                break
            if most_current(grown, spec)[0] > limit:
                break
            problems, _, grown.shortfalls = check_margins(lookup, spec, grown)
            if problems:
                break
            design = grown
    return with_bias(design, lookup, spec, kit)


def fitting_design(lookup, spec, kit, core, chosen, guard, everything, limit, strict, ceiling=ID1_CEILING_A):
    """The chosen pair's design, or where its current or, strict, its swing does not fit, the
    next pairs in order of their settling current up to the ceiling at the same C0, ALTERNATIVES
    of them at most. The first pair's refusal is the one given when none fits."""
    array, best = chosen
    tried, first = 0, None
    ranked = None
    while True:
        key = ("refused", id(core), array.c0_ff, best, limit, strict)
        refusal = lookup.cache.get(key)
        if refusal is None:
            design = relevel(settled_design(lookup, spec, kit, core, array, best, guard), lookup, spec)
            drawn, where = most_current(design, spec)
            problems, _, design.shortfalls = check_margins(lookup, spec, design)
            if drawn > limit:
                top = top_current(lookup, spec, design.core, design.ib, design.l1, design.gm_id1)
                refusal = (f"the OTA needs {drawn * 1e3:.3f} mA at {where.label}, more than "
                           f"{CURRENT_SHARE:g} of the {spec.idd_max_ma:g} mA limit: it settles at ID1 = "
                           f"{1e6 * design.id1:.1f} uA, and the limit allows {1e6 * top:.1f} uA with its pair "
                           f"(L1 = {design.l1} um, gm/ID {design.gm_id1:g})")
            elif problems and strict:
                refusal = "the swing does not fit: " + "; ".join(problems[:4])
            else:
                return design, problems
            lookup.cache[key] = refusal
        first = first or refusal
        tried += 1
        if ranked is None:
            ranked = ranked_pairs(lookup, spec, kit, core, array, best, guard, everything, ceiling)
        if tried > ALTERNATIVES or not ranked:
            raise OtaError(first)
        best = ranked.pop(0)


def ranked_pairs(lookup, spec, kit, core, array, best, guard, everything, ceiling):
    """Every other pair that settles at this C0 up to the ceiling, least current first."""
    settling = [(solve_current(lookup, spec, kit, core, array, l1, gm_id1, guard, ceiling, explain=False)[0],
                 l1, gm_id1) for l1, gm_id1 in everything]
    return sorted(pair for pair in settling if pair[0] is not None and pair[1:] != best[1:])


def with_predictions(design, lookup, spec, kit):
    """The CMFB capacitors, the bias block if the design has none yet, the worst settling
    condition and every prediction."""
    if design.bias is None:
        with_bias(design, lookup, spec, kit)
    design.predictions = {condition.label: predict(design, lookup, spec, condition)
                          for condition in predicted_conditions(spec)}
    design.mismatch = mismatch(design, lookup, spec, kit)
    design.worst, _ = compare.worst(conditions(spec),
                                    lambda condition: design.predictions[condition.label]["tau_ns"], pick=max)
    return design


def with_bias(design, lookup, spec, kit):
    """The CMFB capacitors, the master levels and the bias block that the design needs."""
    design.cmfb = {name: cap_geometry(kit, target) for name, target in (("cc", CMFB_CC_FF), ("cs", CMFB_CS_FF))}

    # Hold the tail masters' drains where their devices sit at tt, 27 C
    typical = Condition("tt", 27, spec.vdd)
    half = evaluate(design, lookup, spec, typical)
    levels = {name: (getattr(design.levels, name), design.levels.mix.get(name, 0.0)) for name in LEVEL_PAIRS}
    design.tails = tails = (half["tail"], typical.vdd - half["source_p"], typical.vdd - half["source_n"])
    try:
        design.bias = bias.size(getattr(design.core, "core", design.core), design.devices, levels, kit,
                                typical, tails)
    except bias.BiasError as error:
        raise OtaError(str(error)) from None
    design.replicas = {"tail": half["tail"], "btailp_drop": typical.vdd - half["source_p"],
                       "gaten": half["gate_n"], "gatep_drop": typical.vdd - half["gate_p"]}
    return design


def noise_at(design, lookup, spec):
    figures = settle(design, lookup, spec, Condition("tt", 27, spec.vdd))
    return noise(design, spec, figures, figures["half"])


def predict(design, lookup, spec, condition):
    """The figures the benches measure, at one condition."""
    figures = settle(design, lookup, spec, condition)
    half = figures["half"]
    edge = spec.swing_vpp / 4
    upper = evaluate(design, lookup, spec, condition, +edge, systematic=True)
    lower = evaluate(design, lookup, spec, condition, -edge, systematic=True)
    t_amp = design.budget["t_amp"]
    band = spec.settling_pct / 100
    settled = figures["t_slew"] + figures["tau"] * math.log(1 / band)
    factor = design.scale(condition)
    figures_out = {
        "scale": factor,
        "gm1_ms": 1e3 * half["gm1"],
        "gbw_mhz": 1e-6 * figures["gbw"],
        "pm_deg": figures["pm"],
        "beta": figures["beta"],
        "cl_eff_ff": 1e15 * figures["cl_eff"],
        "cin_ff": 1e15 * half["cin"],
        "tau_ns": 1e9 * figures["tau"],
        "t_settle_ns": 1e9 * settled,
        "err_pct_at_t_amp": 100 * math.exp(-(t_amp - figures["t_slew"]) / figures["tau"]),
        "a0_db_mid": 20 * math.log10(half["gain"]),
        "a0_db_edge": 20 * math.log10(edge_gain(upper, lower)),
        "booster_n_db": 20 * math.log10(half["boost_n"]),
        "booster_p_db": 20 * math.log10(half["boost_p"]),
        "booster_ugf_mhz": 1e-6 * figures["booster_ugf"] / (2 * math.pi),
        "pole_x_mhz": 1e-6 * figures["pole_x"] / (2 * math.pi),
        "closed_loop_mhz": 1e-6 * figures["omega_c"] / (2 * math.pi),
        "supply_ua": 1e6 * design.supply_at(condition),
        **bias_figures(design, condition, half),
        "powerup_ns": 1e9 * powerup_time(design, lookup, spec, condition, half),
        "noise_uv": 1e6 * noise(design, spec, figures, half),
        "least_margin_mv": 1e3 * min(min(upper["margins"].values()), min(lower["margins"].values())),
    }
    for name in upper["margins"]:
        figures_out[f"margin_{name}_mv"] = 1e3 * min(upper["margins"][name], lower["margins"][name])
    return figures_out


def bias_figures(design, condition, half):
    """The bias block's currents and levels at this condition, its OTA devices' currents as it
    biases them, and the total supply current."""
    try:
        block = bias.predict(design.bias, design.devices, condition, half["tail"],
                             condition.vdd - half["source_p"], condition.vdd - half["source_n"])
    except bias.BiasError as error:
        raise OtaError(str(error)) from None
    figures = {f"bias_{key[2:]}_ua": 1e6 * value for key, value in block.items() if key.startswith("i_")}
    figures.update({f"{key}_ua": 1e6 * value for key, value in block.items() if key.startswith("ota_")})
    figures.update({f"bias_{key}_mv": 1e3 * value for key, value in block.items()
                    if key.startswith(("v_", "drain_"))})
    figures.update({f"level_{name}_mv": 1e3 * value for name, value in block["levels"].items()})
    figures["gm_ref_us"] = 1e6 * block["gm_ref"]
    figures["startup_ns"] = 1e9 * block["startup"]
    figures["bias_ua"] = 1e6 * block["supply"]
    figures["total_ua"] = 1e6 * (design.supply_at(condition) + block["supply"])
    return figures


def cmfb_gates(design, lookup, condition, vsg, vds):
    """Both sources' gate capacitance on the CMFB node at this VSG, F."""
    device = design.devices["m3"]
    return 2 * device.w_um * lookup.table(device.kind, condition).lookup("cgg", device.l_um, vsg, vds)


def powerup_time(design, lookup, spec, condition, half):
    """Time from the supply's arrival to the first sample with every branch in its window and
    the outputs' common mode within POWERUP_BAND_V of vcm, s. The bias lines come up first, then
    the CMFB node slews down from where the supply's ramp left it, a share of the switched
    capacitors' charge each cycle, while the outputs sit on the NMOS cascodes' sources in every
    amplify phase; once the sources conduct, the output common mode settles geometrically by
    Cc / (Cc + Cs) a cycle."""
    try:
        block = bias.predict(design.bias, design.devices, condition, half["tail"],
                             condition.vdd - half["source_p"], condition.vdd - half["source_n"])
        released, lines = bias.startup_parts(design.bias, design.devices, condition, block)
    except bias.BiasError as error:
        raise OtaError(str(error)) from None

    # Bias lines of the OTA's branches
    started = released + max(lines.values())

    # CMFB node after the ramp: the sources' gates to VDD against Cc to the reset outputs
    cc, cs = CMFB_CC_FF * 1e-15, CMFB_CS_FF * 1e-15
    vdd, vds = condition.vdd, block["levels"]["vrefp_drop"]
    off = cmfb_gates(design, lookup, condition, 0.0, vds)
    start = (off * vdd + 2 * cc * spec.vcm) / (off + 2 * cc)
    final = vdd - block["v_vbcm"]
    if not start > final:
        raise OtaError(f"the CMFB node starts at {start:.3f} V at {condition.label}, not above its "
                       f"level of {final:.3f} V, which the power-up model does not cover")

    # Mean gate capacitance over the slew, from the gate charge
    steps = POWERUP_STEPS
    gates = [cmfb_gates(design, lookup, condition, (vdd - start) + (start - final) * k / steps, vds)
             for k in range(steps + 1)]
    mean = (sum(gates) - (gates[0] + gates[-1]) / 2) / steps

    # Cycles of slewing toward the outputs' floor, then of linear settling to the band
    drop = spec.vcm - block["levels"]["vrefn"]
    share = 2 * cs / (mean + 2 * cc + 2 * cs)
    pull = drop * mean / (mean + 2 * cc)
    slewing = math.log((start - final + pull) / pull) / -math.log(1 - share)
    settling = max(0.0, math.log(drop / POWERUP_BAND_V) / math.log(1 + cs / cc))
    return started + (slewing + settling) / (spec.fs_mhz * 1e6)


# The committed design, read back

def load(params, spec, kit, tables):
    """The design that params.json records, with its predictions worked out again."""
    try:
        data = json.loads(Path(params).read_text())
        record = data["ota"]
        devices = {name: Device(name, entry["kind"], entry["w_um"], entry["l_um"], entry["ng"],
                                entry["current_ua"] * 1e-6)
                   for name, entry in record["devices"].items()}
        levels = Levels(**record["levels"])
        c0 = data["caps"]["c0_ff"]
        scalars = [record[key] for key in ("id1_ua", "icas_ua", "ib_ua", "l1_um", "gm_id1")]
    except OSError as error:
        raise OtaError(f"{params}: cannot read the design ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise OtaError(f"{params}: not a sized OTA ({error!r})") from None
    expected = set(PLAN) | set(FIXED)
    if set(devices) != expected:
        raise OtaError(f"{params}: the devices are not the OTA's "
                       f"({', '.join(sorted(set(devices) ^ expected))} differ)")
    lookup = Lookup(tables)
    try:
        core = bias.design(tables, kit, spec.vdd)
    except bias.BiasError as error:
        raise OtaError(str(error)) from None
    array = caps.design(spec, kit, c0_ff=c0)
    id1, icas, ib, l1, gm_id1 = scalars
    design = Design(id1 * 1e-6, icas * 1e-6, ib * 1e-6, l1, gm_id1, devices, levels, array,
                    budget(spec), core, booster_offsets(lookup, kit, devices),
                    switch_ff=switch_load(lookup, spec, array, design_gm1(id1 * 1e-6, gm_id1)))
    return through_bias(design, lookup, spec, kit, settle=False), lookup


# Mismatch at tt, 27 C and the nominal supply, from the kit's mismatch cards

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_STEP = 1e-3        # relative step of the core's loop current for its slope


@dataclass(frozen=True)
class Cards:
    """One device kind's mismatch cards as the kit's models apply them: threshold (V um) and
    current factor (um) over the root of the gate area, and width and length (um) absolute."""
    threshold: float
    factor: float
    width: float
    length: float


def mismatch_cards(kit):
    try:
        path = kit.file(f"ngspice/models/{MISMATCH_FILE}")
        text = path.read_text()
    except KitError as error:
        raise OtaError(str(error)) from None
    except OSError as error:
        raise OtaError(f"{path}: cannot read the mismatch cards ({error.strerror})") from None

    # Read each card by kind
    cards = {}
    for kind in (NMOS, PMOS):
        values = {}
        for card in ("delvto", "factuo", "dw", "dl"):
            key = f"{kind.replace('sg13_', 'sg13g2_')}_{card}_mm"
            found = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
            try:
                values[card] = si_number(found.group(1)) if found else None
            except KitError as error:
                raise OtaError(f"{path}: {key}: {error}") from None
            if values[card] is None:
                raise OtaError(f"{path}: no {key}")
        cards[kind] = Cards(values["delvto"], values["factuo"], 1e6 * values["dw"], 1e6 * values["dl"])
    return cards


def current_spread(cards, device, gm_id):
    """Relative sigma of a device's current at a fixed gate voltage. A length error counts as
    -dL/L, the long-channel rule, because the tables are too coarse in L to give the slope."""
    card = cards[device.kind]
    area = device.w_um * device.l_um
    return math.sqrt(((gm_id * card.threshold) ** 2 + card.factor ** 2) / area
                     + (card.length / device.l_um) ** 2 + (card.width / device.w_um) ** 2)


def summed(*terms):
    """A weighted sum of spreads. A spread maps each independent source to its share of a
    relative current error, so sources that two currents share add before they square."""
    total = {}
    for weight, spread in terms:
        for source, share in spread.items():
            total[source] = total.get(source, 0.0) + weight * share
    return total


def sigma_of(spread):
    return math.sqrt(sum(share ** 2 for share in spread.values()))


def gm_id_at(table, l_um, vgs, vds, vsb=0.0):
    return table.lookup("gm", l_um, vgs, vds, vsb) / table.lookup("id", l_um, vgs, vds, vsb)


def core_spread(design, lookup, cards, condition):
    """The constant-gm loop's current error from its own devices. Each device's error is taken to
    P2's gate as a voltage and moves the loop's balance by its slope in the log of the current.
    The kit's rppd mismatch is left out, because a body of the core's size moves by a few tenths
    of a percent."""
    core, parts = design.bias.core, design.bias.parts
    state = core.state(condition.corner, condition.temp, condition.res, condition.vdd)
    ptable, ntable = lookup.table(PMOS, condition), lookup.table(NMOS, condition)
    vsg1, vgsn, drop = state["vsg1"], state["vgsn"], state["drop"]
    gm_id = {"p1": gm_id_at(ptable, parts["p1"].l_um, vsg1, vsg1),
             "p2": gm_id_at(ptable, parts["p2"].l_um, vsg1 - drop, condition.vdd - drop - vgsn, drop),
             "n1": gm_id_at(ntable, parts["n1"].l_um, vgsn, vgsn)}
    gm_id["n2"] = gm_id["n1"]
    own = {name: current_spread(cards, parts[name], gm_id[name]) for name in ("p1", "p2", "n1", "n2")}

    # Slope of the balance in the log of the loop current
    resistor = core.resistance(condition.temp, condition.res)
    balance = [core.mismatch(condition.corner, condition.temp, state["i2"] * (1 + sign * MISMATCH_STEP),
                             resistor, condition.vdd) for sign in (1, -1)]
    slope = (balance[0] - balance[1]) / (math.log(1 + MISMATCH_STEP) - math.log(1 - MISMATCH_STEP))

    # P2's own error, and P1's and the mirror's through P1's gate
    ratio = gm_id["p2"] / gm_id["p1"]
    moves = {"p2": 1.0, "p1": -ratio, "n2": ratio, "n1": -ratio}
    return {f"bias {name}": -moves[name] * own[name] / slope for name in moves}


def line_spreads(design, lookup, cards, condition, gm_id):
    """Each gate line's master current as a spread: the core, the leg's mirror from ng (and for
    a PMOS leg, lr's and p3's mirror too), by line. gm_id holds the OTA devices', which their
    masters share."""
    block, parts = design.bias, design.bias.parts
    figures = bias.predict(block, design.devices, condition, *design.tails)
    state = block.core.state(condition.corner, condition.temp, condition.res, condition.vdd)
    ptable, ntable = lookup.table(PMOS, condition), lookup.table(NMOS, condition)
    vsg3 = bias.table_vgs(ptable, parts["p3"].l_um, figures["i_lr"] / parts["p3"].w_um, what="p3")
    gm_id_n = gm_id_at(ntable, parts["n1"].l_um, state["vgsn"], state["vgsn"])
    gm_id_p = gm_id_at(ptable, parts["p3"].l_um, vsg3, vsg3)

    def own(name, value):
        return current_spread(cards, parts[name], value)
    core = core_spread(design, lookup, cards, condition)
    reference = summed((1, core), (-1, {"bias n1": own("n1", gm_id_n)}))
    pmos_reference = summed((1, reference), (1, {"bias lr": own("lr", gm_id_n)}),
                            (-1, {"bias p3": own("p3", gm_id_p)}))
    lines = {}
    for line in bias.LINES:
        leg = parts[line.leg]
        if leg.kind == PMOS:
            current = summed((1, pmos_reference), (1, {f"bias {line.leg}": own(line.leg, gm_id_p)}))
        else:
            current = summed((1, reference), (1, {f"bias {line.leg}": own(line.leg, gm_id_n)}))
        master = own(line.master, gm_id[line.devices[0]])
        lines[line.net] = summed((1, current), (-1, {f"bias {line.master}": master}))
    return lines


def branch_spreads(design, lookup, spec, kit):
    """Each branch's current error at tt, 27 C, where the OTA benches judge it: in p1, with the
    summing nodes and outputs reset. Each OTA device takes its line's master current times its
    own error less the master's. A cascode branch carries its sink less its input device, so
    both count three and two times over; the sources split the cascodes' sum, which the bench's
    CMFB level sets, by their own difference; a booster's output branch is the mean of its two
    folds less half its tail, its mirror load's error halved, because the booster's input takes
    up the rest."""
    typical = Condition("tt", 27, spec.vdd)
    cards = mismatch_cards(kit)
    half = evaluate(design, lookup, spec, typical)
    points = half["points"]
    gm_id = {name: point["gm"] / point["id"] for name, point in points.items()}
    lines = line_spreads(design, lookup, cards, typical, gm_id)
    current = {name: device.current for name, device in scaled_devices(design.devices, design.core, typical).items()}
    nets = {device: line.net for line in bias.LINES for device in line.devices}

    def own(name, instance):
        return {instance: current_spread(cards, design.devices[name], gm_id[name])}

    def on_line(name, instance):
        return summed((1, lines[nets[name]]), (1, own(name, instance)))

    # Main branches of each half
    tail = on_line("m0", "m0")
    split = summed((0.5, own("m1", "m1a")), (-0.5, own("m1", "m1b")))
    branches = {"tail": tail}
    for half_name, sign in (("a", 1), ("b", -1)):
        sink = on_line("m6", f"m6{half_name}")
        pair = summed((1, tail), (sign, split))
        branches[f"sink_{half_name}"] = sink
        branches[f"cas_{half_name}"] = summed((current["m6"] / current["m5"], sink),
                                              (-current["m1"] / current["m5"], pair))
    sources = summed((0.5, own("m3", "m3a")), (-0.5, own("m3", "m3b")))
    common = summed((0.5, branches["cas_a"]), (0.5, branches["cas_b"]))
    branches["source_a"] = summed((1, common), (1, sources))
    branches["source_b"] = summed((1, common), (-1, sources))

    # Booster branches: tail, output fold, and output branch
    for booster, tail_name, fold, load, cascode in (("n", "bn0", "bn6", "bn3", "bn5"),
                                                    ("p", "bp0", "bp6", "bp3", "bp5")):
        for half_name in "ab":
            where = f"{booster}{half_name}"
            booster_tail = on_line(tail_name, f"{tail_name} {where}")
            folds = [on_line(fold, f"{fold}{side} {where}") for side in "od"]
            mirror = summed((0.5, own(load, f"{load}o {where}")), (-0.5, own(load, f"{load}d {where}")))
            scale = current[fold] / current[cascode]
            branches[f"btail{booster}_{half_name}"] = booster_tail
            branches[f"fold{booster}_{half_name}"] = folds[0]
            branches[f"boost{booster}_{half_name}"] = summed(
                (scale / 2, folds[0]), (scale / 2, folds[1]),
                (-current[tail_name] / 2 / current[cascode], booster_tail), (1, mirror))
    return branches


def offset_terms(design, lookup, spec, kit):
    """The OTA's input offset sigma by contributor, V. Where the output is free (p2), a current
    error in one half must be met by the input pair, so each device's error counts through its
    current over gm1: the input pair, the sinks and the sources. A cascode's threshold moves only
    its source, which its booster holds, so it counts nothing. A booster's input offset moves the
    node it holds, and with it the current of the devices under it by their gds. The bias lines
    feed both halves alike and count nothing. In p1 the summing nodes and outputs are reset, so
    the difference between a half's source and cascode currents flows into the output reset and
    nothing of the offset is stored: p2 shows all of it."""
    typical = Condition("tt", 27, spec.vdd)
    cards = mismatch_cards(kit)
    half = evaluate(design, lookup, spec, typical)
    points, gm1 = half["points"], half["gm1"]
    current = {name: device.current for name, device in scaled_devices(design.devices, design.core, typical).items()}

    def device(name):
        gm_id = points[name]["gm"] / points[name]["id"]
        return math.sqrt(2) * current[name] * current_spread(cards, design.devices[name], gm_id) / gm1
    boosted_n = (points["m6"]["gds"] + points["m1"]["gds"]) / gm1
    boosted_p = points["m3"]["gds"] / gm1
    return {"m1": device("m1"), "m6": device("m6"), "m3": device("m3"),
            "booster_n": math.sqrt(2) * boosted_n * design.offsets["n"],
            "booster_p": math.sqrt(2) * boosted_p * design.offsets["p"]}


def mismatch(design, lookup, spec, kit):
    """The OTA's output offset sigma in the amplify phase and each branch's current sigma, at tt,
    27 C and the nominal supply. The offset is the input offset over the feedback factor, the
    noise gain of a stage whose summing nodes are reset without the OTA."""
    typical = Condition("tt", 27, spec.vdd)
    try:
        terms = offset_terms(design, lookup, spec, kit)
        branches = branch_spreads(design, lookup, spec, kit)
    except bias.BiasError as error:
        raise OtaError(str(error)) from None
    except gmid.GmidError as error:
        raise TableError(str(error)) from None
    beta = loop(design, spec, evaluate(design, lookup, spec, typical))["beta"]
    offset = math.sqrt(sum(value ** 2 for value in terms.values()))
    kinds = {name.rsplit("_", 1)[0] for name in branches}
    return {"condition": typical.label, "beta": round(beta, 6),
            "input_offset_sigma_mv": round(1e3 * offset, 4),
            "offset_sigma_mv": round(1e3 * offset / beta, 4),
            "offset_terms_mv": {name: round(1e3 * value / beta, 4) for name, value in terms.items()},
            "branch_sigma": {kind: round(max(sigma_of(spread) for name, spread in branches.items()
                                             if name.rsplit("_", 1)[0] == kind), 5)
                             for kind in sorted(kinds)}}
