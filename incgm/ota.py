# Folded-cascode OTA with gain-boosted cascodes and SC CMFB

import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from . import caps, emit, gmid
from .kit import snap

BOLTZMANN = 1.380649e-23
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
EXTREMES = (("ss", -40), ("ss", 85), ("ff", -40), ("ff", 85))

# Device plan: kind, length (a table length), gm/ID at tt and 27 C, and the current it carries as
# a multiple of ID1 (input device), Icas (cascode branch) or Ib (booster branch)
PLAN = {
    "m0":  (PMOS, 0.5, 12.0, "tail"),     # tail, 2 ID1
    "m1":  (PMOS, None, None, "input"),   # input pair, ID1 each; L and gm/ID are solved
    "m3":  (PMOS, 0.5, 20.0, "cas"),      # CMFB-controlled sources
    "m4":  (PMOS, 0.25, 20.0, "cas"),     # PMOS cascodes, boosted
    "m5":  (NMOS, 0.25, 20.0, "cas"),     # NMOS cascodes, boosted
    "m6":  (NMOS, 0.5, 20.0, "sink"),     # sinks, ID1 + Icas
    "bn0": (PMOS, 0.5, 12.0, "btail"),    # NMOS-cascode booster: PMOS tail (on vbp with m0)
    "bn1": (PMOS, 0.25, 15.0, "b"),       # its PMOS input pair
    "bn6": (NMOS, 0.5, 20.0, "btail"),    # its folding sinks (on vbn with m6)
    "bn5": (NMOS, 0.25, 15.0, "b"),       # its NMOS cascodes
    "bn3": (PMOS, 0.5, 12.0, "b"),        # its PMOS mirror load
    "bp0": (NMOS, 0.5, 20.0, "btail"),    # PMOS-cascode booster: NMOS tail (on vbn with m6)
    "bp1": (NMOS, 0.25, 15.0, "b"),       # its NMOS input pair
    "bp6": (PMOS, 0.5, 12.0, "btail"),    # its folding sources (on vbp with m0)
    "bp5": (PMOS, 0.25, 15.0, "b"),       # its PMOS cascodes
    "bp3": (NMOS, 0.5, 12.0, "b"),        # its NMOS mirror load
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
RATIOED = ("tail", "input", "cas", "sink", "btail")

# Budget choices
CAS_RATIO = 0.5             # Icas / ID1: wide output cascodes load the output, so they carry half
EPS_SHARE = 0.5             # the design settles to half the specified error
SWITCH_SHARE = 0.2          # share of the time constant held for the switches
MARGIN_V = 0.02             # VDS - Vdsat kept at the swing edges
BOOSTER_SPEED = 3.0         # booster unity-gain frequency over the loop's crossover
BOOSTER_LEAST_A = 4e-6
WIRING_SUM_FF = 10.0        # wiring on each summing node
WIRING_OUT_FF = 20.0        # wiring on each output
CMFB_CC_FF = 60.0           # SC CMFB: fixed capacitor per output
CMFB_CS_FF = 30.0           # SC CMFB: switched capacitor per output
CMFB_CAP_WIDTH_UM = 4.0
CURRENT_SHARE = 0.7         # the OTA's share of the supply-current limit; bias, switches and clocks take the rest
AREA_SHARE = 0.6            # the two arrays' share of the area limit
NOISE_C0_STEP = 1.05


class OtaError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    current: float          # design current, A


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


@dataclass
class Levels:
    """Bias levels common to every condition."""
    vrefn: float            # NMOS cascode source (booster reference)
    vrefp_drop: float       # VDD minus the PMOS cascode source
    vfold: float            # booster folding nodes from their rail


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
    worst: Condition = None
    model: object = None

    @property
    def c_sum_ff(self):
        return self.array.summing_ff()

    @property
    def currents(self):
        d = self.devices
        return {"tail": d["m0"].current, "cas": d["m3"].current, "sink": d["m6"].current,
                "boostn": d["bn5"].current, "boostp": d["bp5"].current}

    @property
    def supply_current(self):
        """Current from VDD with ideal bias: the tail, two sources and four boosters."""
        d = self.devices
        booster_n = d["bn0"].current + 2 * d["bn3"].current
        booster_p = 2 * d["bp6"].current
        return d["m0"].current + 2 * d["m3"].current + 2 * (booster_n + booster_p)


def conditions(spec):
    return [Condition(corner, temp, vdd) for corner in CORNERS for temp in TEMPS
            for vdd in (spec.vdd_min, spec.vdd, spec.vdd_max)]


def fingers(width, whole=True):
    """Fingers of the tables' width, so that devices on one gate line share a current density.

    A device narrower than half a finger that mirrors nothing (whole=False) keeps one narrow
    finger; its density then differs from the tables' by the narrow-width effect."""
    if whole or width >= FINGER_UM / 2:
        count = max(1, round(width / FINGER_UM))
        return count, round(count * FINGER_UM, 4)
    return 1, max(LEAST_WIDTH_UM, snap(width, 0.005))


class Model:
    """Small-signal look-ups of one device at one condition, kept per unit width."""

    def __init__(self, tables):
        self.tables = tables
        self.cache = {}

    def table(self, kind, condition):
        return self.tables.get(kind, condition.corner, int(condition.temp))

    def vgs_for(self, device, condition, vds, vsb=0.0):
        """|VGS| at which the device carries its current at this condition."""
        return self._per_width(device, device.current / device.w_um, condition, vds, vsb)["vgs"]

    def _per_width(self, device, density, condition, vds, vsb):
        vds = min(max(vds, 0.0), 1.2)
        vsb = min(max(vsb, 0.0), 1.0)
        key = (device.kind, device.l_um, float(f"{density:.4g}"), condition.corner, condition.temp,
               round(vds, 4), round(vsb, 4))
        if key in self.cache:
            return self.cache[key]
        table = self.table(device.kind, condition)

        def excess(vgs):
            return math.log(table.lookup("id", device.l_um, vgs, vds, vsb)) - math.log(density)
        try:
            if excess(1.2) < 0:
                raise OtaError(f"{device.name} cannot carry {density * 1e6:.2f} uA/um at "
                               f"{condition.label} with VDS {vds:.3f} V")
            vgs = brentq(excess, 0.15, 1.2, xtol=1e-5)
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


def size_device(model, name, current, l_um=None, gm_id=None, vds=0.2, vsb=0.0):
    kind, plan_l, plan_gm_id, _ = PLAN[name]
    l_um = plan_l if l_um is None else l_um
    gm_id = plan_gm_id if gm_id is None else gm_id
    reference = Condition("tt", 27, 1.2)
    try:
        point = model.table(kind, reference).at_gm_id(gm_id, l_um, vds, vsb)
    except gmid.GmidError as error:
        raise OtaError(f"{name}: {error}") from None
    ng, width = fingers(current / point.id_w, whole=PLAN[name][3] in RATIOED)
    return Device(name, kind, width, l_um, ng, current)


def build_devices(model, id1, icas, ib, l1, gm_id1):
    devices = {name: Device(name, kind, w_um, l_um, 1, 0.0) for name, (kind, w_um, l_um) in FIXED.items()}
    roles = {"tail": 2 * id1, "input": id1, "cas": icas, "sink": id1 + icas, "btail": 2 * ib, "b": ib}
    for name, (kind, l_um, gm_id, role) in PLAN.items():
        vds = 0.6 if name == "m1" else 0.3
        if name == "m1":
            devices[name] = size_device(model, name, roles[role], l1, gm_id1, vds)
        else:
            devices[name] = size_device(model, name, roles[role], vds=vds)
    return mirrored(devices)


def mirrored(devices):
    """Currents as the gate lines give them: each finger of a line carries its master's share."""
    per_p = devices["m0"].current / devices["m0"].ng        # vbp: m0, bn0, bp6
    per_n = devices["m6"].current / devices["m6"].ng        # vbn: m6, bn6, bp0
    tail_n, fold_n = per_p * devices["bn0"].ng, per_n * devices["bn6"].ng
    tail_p, fold_p = per_n * devices["bp0"].ng, per_p * devices["bp6"].ng
    branch_n, branch_p = fold_n - tail_n / 2, fold_p - tail_p / 2
    if branch_n <= 0.25 * tail_n or branch_p <= 0.25 * tail_p:
        raise OtaError("a booster's folded branch carries too little of its tail current")
    currents = {"bn0": tail_n, "bn6": fold_n, "bn1": tail_n / 2, "bn5": branch_n, "bn3": branch_n,
                "bp0": tail_p, "bp6": fold_p, "bp1": tail_p / 2, "bp5": branch_p, "bp3": branch_p}
    return {name: replace(device, current=currents.get(name, device.current))
            for name, device in devices.items()}


def rout(gm, gmb, gds_cascode, boost, r_below):
    """Resistance looking into a cascode whose gate is driven by a booster of gain boost."""
    r_cascode = 1.0 / gds_cascode
    return r_cascode + r_below + (gm + gmb) * (1.0 + boost) * r_cascode * r_below


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def evaluate(design, model, spec, condition, offset=0.0):
    """Node voltages, margins and small-signal figures of one half circuit and its boosters.

    offset moves this half's output from vcm (the swing edges use +-swing/4)."""
    d = design.devices
    vdd, levels = condition.vdd, design.levels
    x = levels.vrefn
    f = vdd - levels.vrefp_drop
    out = spec.vcm + offset
    result = {"x": x, "f": f, "out": out}

    # Input pair: the source follows vcmi; its bulk is tied to the tail
    vsd1 = 0.6
    for _ in range(3):
        vsg1 = model.vgs_for(d["m1"], condition, vsd1)
        tail = spec.vcmi + vsg1
        vsd1 = tail - x
    p = {"m1": model.point(d["m1"], condition, vsd1)}
    p["m0"] = model.point(d["m0"], condition, vdd - tail)
    p["m6"] = model.point(d["m6"], condition, x)
    p["m3"] = model.point(d["m3"], condition, vdd - f)
    p["m5"] = model.point(d["m5"], condition, out - x, vsb=x)
    p["m4"] = model.point(d["m4"], condition, f - out, vsb=vdd - f)
    gate_n = x + p["m5"]["vgs"]
    gate_p = f - p["m4"]["vgs"]
    result.update(tail=tail, gate_n=gate_n, gate_p=gate_p)

    # NMOS-cascode booster: PMOS pair at X, folding nodes vfold above VSS
    fold = levels.vfold
    p["bn1"] = model.point(d["bn1"], condition, 0.5)
    source_n = x + p["bn1"]["vgs"]
    p["bn1"] = model.point(d["bn1"], condition, source_n - fold)
    p["bn0"] = model.point(d["bn0"], condition, vdd - source_n)
    p["bn6"] = model.point(d["bn6"], condition, fold)
    p["bn5"] = model.point(d["bn5"], condition, gate_n - fold, vsb=fold)
    p["bn3"] = model.point(d["bn3"], condition, vdd - gate_n)
    # PMOS-cascode booster: NMOS pair at F, folding nodes vfold below VDD; its bulk is VSS
    source_p = f - model.vgs_for(d["bp1"], condition, 0.5, vsb=max(f - 0.6, 0.0))
    p["bp1"] = model.point(d["bp1"], condition, vdd - fold - source_p, vsb=source_p)
    p["bp0"] = model.point(d["bp0"], condition, source_p)
    p["bp6"] = model.point(d["bp6"], condition, fold)
    p["bp5"] = model.point(d["bp5"], condition, vdd - fold - gate_p, vsb=fold)
    p["bp3"] = model.point(d["bp3"], condition, gate_p)
    result["points"] = p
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
    c_gate_n = p["m5"]["cgg"] + p["bn5"]["cdd"] + p["bn3"]["cdd"]
    result.update(boost_n=boost_n, boost_p=boost_p, r_out=parallel(r_up, r_down), gain=gain,
                  gm1=p["m1"]["gm"], cin=cin, c_out=c_out, c_x=c_x, c_gate_n=c_gate_n,
                  gm5=p["m5"]["gm"] + p["m5"]["gmb"], gm6=p["m6"]["gm"], gm3=p["m3"]["gm"],
                  gm_bn1=p["bn1"]["gm"], gm_bp1=p["bp1"]["gm"])
    return result


def loop(design, spec, half):
    """Feedback factor, load, time constant, GBW and phase margin from one half circuit."""
    cf = design.array.feedback.drawn_ff * 1e-15
    c_sum = design.c_sum_ff * 1e-15 + half["cin"] + WIRING_SUM_FF * 1e-15
    beta = cf / c_sum
    cl_eff = spec.load_pf * 1e-12 + cf * (1 - beta) + half["c_out"]
    gm1 = half["gm1"]
    omega_c = beta * gm1 / cl_eff
    pole_x = half["gm5"] / half["c_x"]
    booster = half["gm_bn1"] / half["c_gate_n"]
    phase = 90.0 - math.degrees(math.atan(omega_c / pole_x))
    return {"beta": beta, "cl_eff": cl_eff, "tau": 1.0 / omega_c, "gbw": gm1 / (2 * math.pi * cl_eff),
            "pm": phase, "pole_x": pole_x, "booster_ugf": booster, "omega_c": omega_c}


def slew_time(design, spec, figures, half):
    """Time spent slewing at the start of the amplify phase."""
    step = spec.swing_vpp / 2                       # differential output step from reset
    overdrive = 2.0 / (half["gm1"] / design.id1)    # input that steers the whole tail
    error_in = figures["beta"] * step
    if error_in <= overdrive:
        return 0.0
    rate = min(design.id1, design.icas) / figures["cl_eff"]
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


def levels_for(model, spec, devices):
    """Cascode levels that keep the sinks, sources and booster folds saturated everywhere."""
    worst = {}
    for corner, temp in EXTREMES:
        condition = Condition(corner, temp, spec.vdd_min)
        for name in ("m6", "m3", "bn6", "bp6"):
            vds = 0.2
            for _ in range(3):
                vds = model.point(devices[name], condition, vds)["vdsat"] + MARGIN_V
            worst[name] = max(worst.get(name, 0.0), vds)
    return Levels(vrefn=round(worst["m6"] + 0.0005, 3), vrefp_drop=round(worst["m3"] + 0.0005, 3),
                  vfold=round(max(worst["bn6"], worst["bp6"]) + 0.0005, 3))


def settle(design, model, spec, condition):
    half = evaluate(design, model, spec, condition)
    figures = loop(design, spec, half)
    t_slew = slew_time(design, spec, figures, half)
    figures.update(t_slew=t_slew, half=half)
    return figures


def solve_current(model, spec, array, l1, gm_id1, guard_conditions):
    """Least ID1 at which every guard condition settles within the budget, or None."""
    plan = budget(spec)

    def short(id1):
        """How far the worst guard condition's time constant overruns its share (above 1 fails)."""
        icas = CAS_RATIO * id1
        try:
            devices = build_devices(model, id1, icas, BOOSTER_LEAST_A, l1, gm_id1)
            levels = levels_for(model, spec, devices)
            design = Design(id1, icas, BOOSTER_LEAST_A, l1, gm_id1, devices, levels, array, plan)
            return short_of(model, spec, design, guard_conditions)
        except OtaError:
            return math.inf

    # Climb a ladder of currents, then halve the last step
    ladder = [10e-6 * 1.25 ** step for step in range(30)]
    previous = None
    for id1 in ladder:
        if short(id1) <= 1.0:
            break
        previous = id1
    else:
        return None
    if previous is None:
        return id1
    low, high = previous, id1
    while high / low > 1.005:
        middle = math.sqrt(low * high)
        if short(middle) <= 1.0:
            high = middle
        else:
            low = middle
    return high


def finish(model, spec, array, id1, l1, gm_id1):
    """The design at ID1 with its boosters sized for speed."""
    plan = budget(spec)
    icas = CAS_RATIO * id1
    ib = BOOSTER_LEAST_A
    for _ in range(4):
        devices = build_devices(model, id1, icas, ib, l1, gm_id1)
        levels = levels_for(model, spec, devices)
        design = Design(id1, icas, ib, l1, gm_id1, devices, levels, array, plan)
        typical = settle(design, model, spec, Condition("tt", 27, spec.vdd))
        target = BOOSTER_SPEED * typical["omega_c"]
        needed = ib * target / typical["booster_ugf"]
        if abs(needed / ib - 1) < 0.02 or needed < BOOSTER_LEAST_A and ib == BOOSTER_LEAST_A:
            break
        ib = max(BOOSTER_LEAST_A, needed)
    return design


def check_headroom(model, spec, design):
    """VDS - Vdsat of every device at both swing edges at the four extreme crossings."""
    problems, margins = [], {}
    for corner, temp in EXTREMES:
        condition = Condition(corner, temp, spec.vdd_min)
        for sign in (+1, -1):
            half = evaluate(design, model, spec, condition, sign * spec.swing_vpp / 4)
            for name, margin in half["margins"].items():
                key = (name, corner, temp, sign)
                margins[key] = margin
                if margin < MARGIN_V - 1e-9:
                    problems.append(f"{name} at {corner} {temp:g} C {spec.vdd_min:g} V with the "
                                    f"output at vcm {'+' if sign > 0 else '-'} {spec.swing_vpp / 4:g} V: "
                                    f"VDS - Vdsat = {1000 * margin:.0f} mV")
    return problems, margins


def cap_geometry(kit, target_ff):
    """A MIM of CMFB_CAP_WIDTH_UM width and about target_ff."""
    width = CMFB_CAP_WIDTH_UM
    length = max(kit.rule("Mim_a"), snap(caps.length_for(kit, target_ff, width), kit.grid))
    return width, length


def footprint_um2(array):
    """Area of one drawn array."""
    from .layout import caparray as drawing
    canvas = drawing.draw(emit.caps_table(array))
    box = canvas.cell.dbbox()
    return box.width() * box.height()


def short_of(model, spec, design, guard):
    """How far the worst guard condition's time constant overruns its share."""
    plan = design.budget
    worst = 0.0
    for condition in guard:
        figures = settle(design, model, spec, condition)
        available = (plan["t_amp"] - figures["t_slew"]) * (1 - SWITCH_SHARE) / math.log(1 / plan["eps"])
        worst = max(worst, figures["tau"] / available)
    return worst


def best_pair(model, spec, array, candidates, guard):
    best = None
    for l1, gm_id1 in candidates:
        id1 = solve_current(model, spec, array, l1, gm_id1, guard)
        if id1 is not None and (best is None or id1 < best[0]):
            best = (id1, l1, gm_id1)
    return best


def complete(model, spec, array, best, guard):
    """Boosters sized, then ID1 raised until every guard condition settles again."""
    id1, l1, gm_id1 = best
    for _ in range(20):
        design = finish(model, spec, array, id1, l1, gm_id1)
        if short_of(model, spec, design, guard) <= 1.0:
            return design
        id1 *= 1.02
    raise OtaError(f"the OTA at L1 = {l1} um, gm/ID {gm_id1:g} does not settle once its boosters are sized")


def size(spec, kit, tables):
    """Capacitor array and OTA for the least current that settles at every condition."""
    model = Model(tables)
    guard = [Condition(corner, temp, spec.vdd_min) for corner in CORNERS for temp in (27, 85)]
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
        ladder = [least * 1.001 * 1.1 ** step for step in range(12)]
    chosen = None
    for c0 in ladder:
        array = caps.design(spec, kit, c0_ff=c0)
        if chosen is None:
            candidates = everything
        else:
            _, l1, gm_id1 = chosen[1]
            candidates = [(l1, gm_id1 + step) for step in (-1, 0, 1) if gm_id1 + step in INPUT_GM_ID]
        best = best_pair(model, spec, array, candidates, guard)
        if best is None:
            continue
        if chosen is not None and best[0] > chosen[1][0] * 1.0001:
            break
        chosen = (array, best)
    if chosen is None:
        raise OtaError(f"no input pair settles within {budget(spec)['t_amp'] * 1e9:.1f} ns with a "
                       f"{spec.load_pf:g} pF load at every corner")
    design = complete(model, spec, *chosen, guard)
    if design.supply_current > limit:
        raise OtaError(f"the OTA needs {design.supply_current * 1e3:.3f} mA, more than "
                       f"{CURRENT_SHARE:g} of the {spec.idd_max_ma:g} mA limit")
    problems, _ = check_headroom(model, spec, design)
    if problems:
        raise OtaError("the swing does not fit: " + "; ".join(problems[:4]))

    # Grow C0 toward the noise target while the current and area keep their margins
    if spec.noise_uv and not spec.c0_ff:
        while noise_at(design, model, spec) * 1e6 > spec.noise_uv:
            array = caps.design(spec, kit, c0_ff=design.array.c0_ff * NOISE_C0_STEP)
            if 2 * footprint_um2(array) > AREA_SHARE * spec.area_max_um2:
                break
            best = best_pair(model, spec, array, [(design.l1, design.gm_id1)], guard)
            if best is None:
                break
            try:
                grown = complete(model, spec, array, best, guard)
            except OtaError:
                break
            if grown.supply_current > limit or check_headroom(model, spec, grown)[0]:
                break
            design = grown

    design.worst, _ = gmid.worst(conditions(spec),
                                 lambda condition: settle(design, model, spec, condition)["tau"], pick=max)
    design.model = model
    return design


def noise_at(design, model, spec):
    figures = settle(design, model, spec, Condition("tt", 27, spec.vdd))
    return noise(design, spec, figures, figures["half"])


def predict(design, model, spec, condition):
    """The figures the benches measure, at one condition."""
    figures = settle(design, model, spec, condition)
    half = figures["half"]
    edge = spec.swing_vpp / 4
    upper = evaluate(design, model, spec, condition, +edge)
    lower = evaluate(design, model, spec, condition, -edge)
    edge_gain = half["gm1"] * (upper["r_out"] + lower["r_out"]) / 2
    t_amp = design.budget["t_amp"]
    settled = figures["t_slew"] + figures["tau"] * math.log(1e3)
    return {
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
        "a0_db_edge": 20 * math.log10(edge_gain),
        "booster_n_db": 20 * math.log10(half["boost_n"]),
        "booster_p_db": 20 * math.log10(half["boost_p"]),
        "booster_ugf_mhz": 1e-6 * figures["booster_ugf"] / (2 * math.pi),
        "pole_x_mhz": 1e-6 * figures["pole_x"] / (2 * math.pi),
        "closed_loop_mhz": 1e-6 * figures["omega_c"] / (2 * math.pi),
        "supply_ua": 1e6 * design.supply_current,
        "noise_uv": 1e6 * noise(design, spec, figures, half),
        "least_margin_mv": 1e3 * min(min(upper["margins"].values()), min(lower["margins"].values())),
    }
