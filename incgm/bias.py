# Constant-gm bias

import math
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from . import gmid

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
RATIO = 4                   # K: the source-degenerated device is K times the diode
LENGTH_UM = 1.0             # core PMOS pair
MIRROR_LENGTH_UM = 4.0      # core NMOS mirror and every NMOS leg
GM_ID = 26.0                # of the diode at tt, 27 C: deep enough in weak inversion that I R barely
                            # follows the rppd corner
MIRROR_GM_ID = 20.0
CURRENT = 5e-6              # loop current at tt, 27 C with typical rppd
LEVEL_CURRENT = 8e-6        # each level's leg at tt, 27 C
MOST_DROP = 0.9             # largest I R the tables reach as VSB
NOMINAL = ("tt", 27)
FINGER_UM = 5.0             # finger of the masters' cascodes, the followers and the level diodes
MIRROR_FINGER_UM = 2.5      # finger of the core and every leg: narrow, so that a leg's whole
                            # fingers come within a few percent of its current
MASTER_LEAST_RATIO = 4      # each master at most a quarter of its OTA device
MASTER_CURRENT = 8e-6       # a master's current is kept near this, in whole OTA fingers

# Start-up: s1 feeds ng until s2, a mirror of the loop, has charged the MOS capacitor cs
STARTUP_W_UM, STARTUP_L_UM = 1.0, 0.5
STARTUP_SHARE = 0.25        # S2's width over the core diode's
STARTUP_CAP_UM = 4.0        # side of the MOS capacitor


class BiasError(Exception):
    pass


def table_vgs(table, l_um, density, vds=None, vsb=0.0, what="device"):
    """|VGS| at which a device of this length carries this current per um; vds None is a diode."""
    def excess(vgs):
        drain = vgs if vds is None else min(max(vds, 0.0), 1.2)
        carried = table.lookup("id", l_um, vgs, drain, min(max(vsb, 0.0), 1.0))
        return math.log(max(carried, 1e-30)) - math.log(density)
    try:
        return brentq(excess, 0.02, 1.2, xtol=1e-6)
    except (ValueError, gmid.GmidError) as error:
        raise BiasError(f"{what} at {table.name}: no VGS carries {density * 1e6:.3f} uA/um ({error})") from None


def table_current(table, l_um, width_um, vgs, vds, vsb=0.0):
    return width_um * table.lookup("id", l_um, vgs, min(max(vds, 0.0), 1.2), min(max(vsb, 0.0), 1.0))


@dataclass
class Core:
    """A PMOS constant-gm loop. The diode P1 sets pg; P2, RATIO times as wide, has its source on the
    resistor and its drain on the NMOS diode N1 (ng); N2 mirrors N1 into P1."""
    width_um: float         # P1
    mirror_um: float        # N1 and N2
    resistor_ohm: float     # at 27 C with typical rppd
    sheet_ohm: dict         # rppd sheet resistance by resistor corner
    temperature: tuple      # rppd tc1, tc2
    tables: object
    vdd: float              # the nominal supply, where the design point lies
    solved: dict = field(default_factory=dict, repr=False)

    def resistance(self, temp, res="typ", ohm=None):
        if res not in self.sheet_ohm:
            raise BiasError(f"rppd corner {res!r} is not one of {', '.join(self.sheet_ohm)}")
        tc1, tc2 = self.temperature
        rise = temp - 27.0
        nominal = self.resistor_ohm if ohm is None else ohm
        return nominal * self.sheet_ohm[res] / self.sheet_ohm["typ"] * (1 + tc1 * rise + tc2 * rise ** 2)

    def mismatch(self, corner, temp, current, resistor_ohm, vdd=None):
        """Log of P2's current over the loop current: zero where the loop closes."""
        return self._state(corner, temp, current, resistor_ohm, vdd or self.vdd)["error"]

    def _state(self, corner, temp, current, resistor_ohm, vdd):
        ptable = self.tables.get(PMOS, corner, int(temp))
        ntable = self.tables.get(NMOS, corner, int(temp))
        vgsn = table_vgs(ntable, MIRROR_LENGTH_UM, current / self.mirror_um, what="core mirror N1")

        # N2 carries P1's current at VDS = VDD - VSG1
        def mirror(i1):
            vsg1 = table_vgs(ptable, LENGTH_UM, i1 / self.width_um, what="core diode P1")
            return math.log(table_current(ntable, MIRROR_LENGTH_UM, self.mirror_um, vgsn, vdd - vsg1)) - math.log(i1)
        try:
            i1 = brentq(mirror, current / 3, current * 3, xtol=current * 1e-8)
        except ValueError:
            raise BiasError(f"core mirror at {corner}, {temp:g} C, {vdd:g} V: N2 cannot carry P1's "
                            f"current near {current * 1e6:.3g} uA") from None
        vsg1 = table_vgs(ptable, LENGTH_UM, i1 / self.width_um, what="core diode P1")
        drop = current * resistor_ohm
        if drop >= vsg1:
            return {"error": -30.0 - drop}
        carried = table_current(ptable, LENGTH_UM, RATIO * self.width_um, vsg1 - drop,
                                vdd - drop - vgsn, drop)
        return {"error": math.log(max(carried, 1e-30)) - math.log(current), "i1": i1, "i2": current,
                "vsg1": vsg1, "vgsn": vgsn, "drop": drop}

    def state(self, corner, temp, res="typ", vdd=None):
        """The loop's operating point: i1 in P1 and N2, i2 in P2 and N1, the two gate levels."""
        vdd = vdd or self.vdd
        key = (corner, float(temp), res, round(float(vdd), 4))
        if key not in self.solved:
            self.solved[key] = self._solve(corner, temp, res, vdd)
        return self.solved[key]

    def current(self, corner, temp, res="typ", vdd=None):
        return self.state(corner, temp, res, vdd)["i2"]

    def _solve(self, corner, temp, res, vdd):
        resistor = self.resistance(temp, res)
        low, high = CURRENT / 5, min(CURRENT * 5, MOST_DROP / resistor)

        def balance(current):
            return self.mismatch(corner, temp, current, resistor, vdd)
        try:
            current = brentq(balance, low, high, xtol=CURRENT * 1e-7)
        except ValueError:
            raise BiasError(f"the constant-gm core has no operating point at {corner}, {temp:g} C, "
                            f"{vdd:g} V, {res} rppd between {low * 1e6:.3g} and {high * 1e6:.3g} uA") from None
        return self._state(corner, temp, current, resistor, vdd)

    def scale(self, corner, temp, res="typ", vdd=None):
        """Every mirrored current at this condition over its value at tt, 27 C, typical rppd."""
        return self.current(corner, temp, res, vdd) / self.current(*NOMINAL)

    def level_ratio(self, corner, temp, res="typ", vdd=None):
        """A level made as a mirrored current times an rppd, over its value at tt, 27 C."""
        return self.scale(corner, temp, res, vdd) * self.resistance(temp, res) / self.resistance(27)


def design(tables, kit, vdd):
    """The core whose diode runs at GM_ID with CURRENT at tt, 27 C, and the resistor that closes it."""
    corner, temp = NOMINAL
    ptable = tables.get(PMOS, corner, temp)
    ntable = tables.get(NMOS, corner, temp)
    try:
        point = ptable.at_gm_id(GM_ID, LENGTH_UM, 0.5)
        point = ptable.at_gm_id(GM_ID, LENGTH_UM, point.vgs)
        mirror = ntable.at_gm_id(MIRROR_GM_ID, MIRROR_LENGTH_UM, 0.4)
        mirror = ntable.at_gm_id(MIRROR_GM_ID, MIRROR_LENGTH_UM, mirror.vgs)
    except gmid.GmidError as error:
        raise BiasError(f"constant-gm core: {error}") from None
    width = whole(CURRENT / point.id_w, MIRROR_FINGER_UM)
    mirror_width = whole(CURRENT / mirror.id_w, MIRROR_FINGER_UM)
    core = Core(width, mirror_width, 1.0, kit.rppd_sheet, kit.rppd_temperature, tables, vdd)

    def balance(resistor):
        return core.mismatch(corner, temp, CURRENT, resistor)
    try:
        resistor = brentq(balance, 100.0, MOST_DROP / CURRENT / 2, xtol=1e-3)
    except ValueError:
        raise BiasError("constant-gm core: no resistor closes the loop at tt, 27 C") from None
    return Core(width, mirror_width, resistor, kit.rppd_sheet, kit.rppd_temperature, tables, vdd)


def fingered(width_um):
    """A width on the 5 nm grid."""
    return round(width_um * 200) / 200


def whole(width_um, finger_um=FINGER_UM):
    """A width of whole fingers, because the kit's lv devices carry a current per um that
    depends on the finger's width, so mirrored devices must share it."""
    return finger_um * max(1, round(width_um / finger_um))


# The block's devices: name: (kind, drain, gate, source, bulk). Legs from ng feed the PMOS
# masters and levels; the PMOS diode p3 on one of them sets pd for the PMOS legs.
TOPOLOGY = {
    "p1": (PMOS, "pg", "pg", "VDD", "VDD"),
    "p2": (PMOS, "ng", "pg", "rs", "VDD"),
    "n1": (NMOS, "ng", "ng", "VSS", "VSS"),
    "n2": (NMOS, "pg", "ng", "VSS", "VSS"),
    "s1": (PMOS, "ng", "su", "VDD", "VDD"),
    "s2": (PMOS, "su", "pg", "VDD", "VDD"),
    "cs": (NMOS, "VSS", "su", "VSS", "VSS"),
    "lr": (NMOS, "pd", "ng", "VSS", "VSS"),
    "p3": (PMOS, "pd", "pd", "VDD", "VDD"),
    # vbn: the sink master at vrefn under its cascode; a follower closes the loop a VGS above the
    # master's gate, where the cascode has room, and rq holds the OTA's gate line off the loop
    "ln": (PMOS, "yn", "pd", "VDD", "VDD"),
    "m5": (NMOS, "yn", "cn", "xn", "VSS"),
    "m6": (NMOS, "xn", "hn", "VSS", "VSS"),
    "fn": (NMOS, "VDD", "yn", "hn", "VSS"),
    "lfn": (NMOS, "hn", "ng", "VSS", "VSS"),
    "kn": (NMOS, "VSS", "yn", "VSS", "VSS"),
    # vbnf: booster_n's folding sink at its fold level, under a cascode of bn5's density
    "lnf": (PMOS, "yf", "pd", "VDD", "VDD"),
    "b5": (NMOS, "yf", "vcnb", "xf", "VSS"),
    "b6": (NMOS, "xf", "hf", "VSS", "VSS"),
    "ff": (NMOS, "VDD", "yf", "hf", "VSS"),
    "lff": (NMOS, "hf", "ng", "VSS", "VSS"),
    "kf": (NMOS, "VSS", "yf", "VSS", "VSS"),
    # vbpt: booster_p's tail, a diode
    "lpt": (PMOS, "vbpt", "pd", "VDD", "VDD"),
    "b0": (NMOS, "vbpt", "vbpt", "VSS", "VSS"),
    # vbp: the tail, a diode
    "lp": (NMOS, "vbp", "ng", "VSS", "VSS"),
    "m0": (PMOS, "vbp", "vbp", "VDD", "VDD"),
    # vbcm: the source master at vrefp, diode-connected through its cascode: a PMOS master's VSG
    # leaves its cascode room, and a follower's VSG on top would not fit at ss, -40 C
    "lc": (NMOS, "vbcm", "ng", "VSS", "VSS"),
    "m4": (PMOS, "vbcm", "cp", "xp", "VDD"),
    "m3": (PMOS, "xp", "vbcm", "VDD", "VDD"),
    # vbpf: booster_p's folding source at its fold level, under a cascode of bp5's density
    "lpf": (NMOS, "vbpf", "ng", "VSS", "VSS"),
    "p5": (PMOS, "vbpf", "vcpb", "xq", "VDD"),
    "p6": (PMOS, "xq", "vbpf", "VDD", "VDD"),
    # vrefn: a leg through d5 into rn, and a share of dg's VGS through rg
    "lnr": (PMOS, "cn", "pd", "VDD", "VDD"),
    "d5": (NMOS, "cn", "cn", "vrefn", "VSS"),
    "lng": (PMOS, "gn", "pd", "VDD", "VDD"),
    "dg": (NMOS, "gn", "gn", "VSS", "VSS"),
    # vrefp, the same from VDD
    "lcr": (NMOS, "cp", "ng", "VSS", "VSS"),
    "d4": (PMOS, "cp", "cp", "vrefp", "VDD"),
    "lcg": (NMOS, "gp", "ng", "VSS", "VSS"),
    "dgp": (PMOS, "gp", "gp", "VDD", "VDD"),
    # vcnb and vcpb: a leg through a diode of the booster cascode's density into a resistor
    "lnc": (PMOS, "vcnb", "pd", "VDD", "VDD"),
    "db5": (NMOS, "vcnb", "vcnb", "rf", "VSS"),
    "lpc": (NMOS, "vcpb", "ng", "VSS", "VSS"),
    "dp5": (PMOS, "vcpb", "vcpb", "rfp", "VDD"),
}
RESISTOR_NETS = {"r": ("VDD", "rs"), "rn": ("vrefn", "VSS"), "rg": ("gn", "vrefn"),
                 "rp": ("VDD", "vrefp"), "rgp": ("gp", "vrefp"), "rf": ("rf", "VSS"), "rfp": ("VDD", "rfp"),
                 "qn": ("hn", "vbn"), "qf": ("hf", "vbnf")}
PORTS = ("vbp", "vbn", "vbcm", "vrefn", "vrefp", "vcnb", "vcpb", "vbnf", "vbpt", "vbpf", "VDD", "VSS")
MIRRORED = ("p1", "p2", "n1", "n2", "s2", "p3")   # with the legs, of MIRROR_FINGER_UM
RESISTOR_WIDTH_UM = 0.5
RESISTOR_BODY_UM = 20.0     # longest body; a resistor takes as many as it needs
REFERENCE_CURRENT = 8e-6    # lr and p3, which set pd
REFERENCE_GM_ID = 18.0
REFERENCE_LENGTH_UM = 2.0   # p3 and every PMOS leg
CASCODE_SHARE = 0.25        # vbn's and vbcm's cascodes at this share of m5's and m4's density
MIX_DIODE_SHARE = 0.5       # dg and dgp carry this share of LEVEL_CURRENT


@dataclass(frozen=True)
class Part:
    name: str
    kind: str
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class Resistor:
    name: str
    ohm: float              # drawn, at 27 C with typical rppd
    bodies: int
    length_um: float
    width_um: float = RESISTOR_WIDTH_UM


@dataclass(frozen=True)
class Line:
    """One gate line of the OTA: its master and leg, the OTA devices on it, the level the master's
    drain sits at ("" for a diode) and the cascode that holds it there."""
    net: str
    master: str
    leg: str
    devices: tuple          # OTA devices on the line; the first one's finger the master repeats
    level: str = ""
    cascode: str = ""
    reference: str = ""     # OTA device whose density the cascode takes
    follower: tuple = ()    # follower, its leg, the capacitor on its gate, the line's resistor


LINES = (
    Line("vbn", "m6", "ln", ("m6",), "vrefn", "m5", "m5", ("fn", "lfn", "kn", "qn")),
    Line("vbnf", "b6", "lnf", ("bn6",), "vfoldn", "b5", "bn5", ("ff", "lff", "kf", "qf")),
    Line("vbpt", "b0", "lpt", ("bp0",)),
    Line("vbp", "m0", "lp", ("m0", "bn0")),
    Line("vbcm", "m3", "lc", ("m3",), "vrefp_drop", "m4", "m4"),
    Line("vbpf", "p6", "lpf", ("bp6",), "vfoldp", "p5", "bp5"),
)
FOLLOWER_GM_ID = 15.0
FOLLOWER_L_UM = 0.5
FOLLOWER_SHARE = 1.0        # a follower's current over its master's
COMPENSATION_UM = 6.0       # side of the MOS capacitor on the follower's gate
FILTER_OHM = 40e3           # between the master's gate and the OTA's gate line
# Each level: its leg, the diode from the cascode gate to the level, the resistor to the rail,
# and for a mixed level the leg, diode and resistor that add a share of a diode's VGS
LEVELS = {"vrefn": ("lnr", "d5", "rn", ("lng", "dg", "rg")),
          "vrefp_drop": ("lcr", "d4", "rp", ("lcg", "dgp", "rgp")),
          "vfoldn": ("lnc", "db5", "rf", ()),
          "vfoldp": ("lpc", "dp5", "rfp", ())}
LEVEL_GATES = {"vrefn": "cn", "vrefp_drop": "cp", "vfoldn": "vcnb", "vfoldp": "vcpb"}
MIX_DIODE = {"vrefn": NMOS, "vrefp_drop": PMOS}
MIX_DIODE_L_UM = 1.0
# Gate capacitance per area: epsilon_ox over the oxide thickness of the kit's lv PSP cards
# (toxo 2.24 nm for the NMOS, 1.97 nm for the PMOS)
COX_FF_UM2 = {NMOS: 15.4, PMOS: 17.5}
# OTA devices on each port besides the masters' lines, and how many of each the OTA holds (two
# halves, two boosters of each kind, both of a booster's branches on its fold and cascode gates)
LEVEL_LOADS = {"vrefn": ("bn1",), "vrefp": ("bp1",), "vcnb": ("bn5",), "vcpb": ("bp5",)}
OTA_COUNTS = {"m0": 1, "m6": 2, "bn0": 2, "bp0": 2, "bn6": 4, "bp6": 4,
              "bn1": 2, "bp1": 2, "bn5": 4, "bp5": 4}
# Ports that reach no OTA gate, with the CMFB's switched capacitors on each. vbcm charges one Cs
# per output in the sample phase, with its other plate on vcm; the sources' gates hang on cmfb.
SWITCHED_LOADS = {"vbcm": 2}
SETTLE_BAND = 0.01          # the start-up is over when every master is within this of its end
FOLD_CASCODE_VDS = 0.3      # a booster cascode's VDS, where its fold level is read
MIX_DIODE_GM_ID = 15.0


@dataclass
class Bias:
    """The bias block: its core, every device's size and the resistors."""
    core: Core
    parts: dict             # name: Part
    resistors: dict         # name: Resistor
    levels: dict            # level: (value at tt, 27 C, mix)
    masters: dict           # line net: (master current at tt, 27 C, OTA fingers per master finger)


def mix_density(tables, kind):
    """Current per um of a mixed level's diode at MIX_DIODE_GM_ID at tt, 27 C."""
    try:
        return tables.get(kind, *NOMINAL).at_gm_id(MIX_DIODE_GM_ID, MIX_DIODE_L_UM, 0.4).id_w
    except gmid.GmidError as error:
        raise BiasError(f"level diode: {error}") from None


def resistor(kit, name, ohm):
    from .layout import rppd
    try:
        count, length = rppd.bodies_for(kit, ohm, RESISTOR_WIDTH_UM, RESISTOR_BODY_UM)
    except ValueError as error:
        raise BiasError(f"{name}: {error}") from None
    return Resistor(name, rppd.resistance(kit, RESISTOR_WIDTH_UM, length, count), count, length)


def size(core, devices, levels, kit, typical=None, tails=None):
    """Masters of whole OTA fingers near MASTER_CURRENT, legs at their reference's density, and
    every level from a leg through an rppd with a diode of its cascode's density on top. levels
    maps each level to its value at tt, 27 C and its share of a diode's VGS. With typical (the
    condition at tt, 27 C and the nominal supply) and tails (the OTA's tail nodes there, as
    predict takes them), every leg is then widened or narrowed until it carries its target at
    its own drain voltage."""
    tables = core.tables
    parts, resistors, masters = {}, {}, {}

    def part(name, w_um, l_um, square=False):
        kind = TOPOLOGY[name][0]
        finger = MIRROR_FINGER_UM if name in MIRRORED or name.startswith("l") else FINGER_UM
        if square or w_um < 0.75 * finger:
            parts[name] = Part(name, kind, fingered(w_um), l_um, 1)
        else:
            width = whole(w_um, finger)
            parts[name] = Part(name, kind, width, l_um, round(width / finger))

    # Core, start-up and the PMOS legs' reference
    part("p1", core.width_um, LENGTH_UM)
    parts["p2"] = Part("p2", PMOS, RATIO * parts["p1"].w_um, LENGTH_UM, RATIO * parts["p1"].ng)
    part("n1", core.mirror_um, MIRROR_LENGTH_UM)
    parts["n2"] = replace(parts["n1"], name="n2")
    part("s1", STARTUP_W_UM, STARTUP_L_UM)
    part("s2", STARTUP_SHARE * core.width_um, LENGTH_UM)
    part("cs", STARTUP_CAP_UM, STARTUP_CAP_UM, square=True)
    resistors["r"] = resistor(kit, "r", core.resistor_ohm)
    try:
        reference = tables.get(PMOS, *NOMINAL).at_gm_id(REFERENCE_GM_ID, REFERENCE_LENGTH_UM, 0.5)
    except gmid.GmidError as error:
        raise BiasError(f"PMOS leg reference: {error}") from None
    part("p3", REFERENCE_CURRENT / reference.id_w, REFERENCE_LENGTH_UM)

    def leg(name, current):
        if TOPOLOGY[name][0] == PMOS:
            part(name, parts["p3"].w_um * current / REFERENCE_CURRENT, REFERENCE_LENGTH_UM)
        else:
            part(name, core.mirror_um * current / CURRENT, MIRROR_LENGTH_UM)
    leg("lr", REFERENCE_CURRENT)

    # Masters in whole fingers of their OTA device, at least MASTER_LEAST_RATIO down
    for line in LINES:
        device = devices[line.devices[0]]
        count = min(max(1, round(MASTER_CURRENT / master_current(device))), device.ng // MASTER_LEAST_RATIO)
        if count < 1:
            raise BiasError(f"{line.net}: {device.name} has {device.ng} fingers, too few for a master "
                            f"{MASTER_LEAST_RATIO} times smaller")
        current = master_current(device) * count
        parts[line.master] = Part(line.master, device.kind, device.w_um / device.ng * count, device.l_um, count)
        leg(line.leg, current)
        if line.cascode:
            cascode = devices[line.reference]
            share = CASCODE_SHARE if line.reference in ("m5", "m4") else 1.0
            part(line.cascode, cascode.w_um * current / (cascode.current * share), cascode.l_um)
        masters[line.net] = (current, device.ng / count)
        if line.follower:
            follower, follower_leg, capacitor, filter_name = line.follower
            kind = TOPOLOGY[follower][0]
            try:
                density = tables.get(kind, *NOMINAL).at_gm_id(FOLLOWER_GM_ID, FOLLOWER_L_UM, 0.4).id_w
            except gmid.GmidError as error:
                raise BiasError(f"{follower}: {error}") from None
            part(follower, FOLLOWER_SHARE * current / density, FOLLOWER_L_UM)
            leg(follower_leg, FOLLOWER_SHARE * current)
            part(capacitor, COMPENSATION_UM, COMPENSATION_UM, square=True)
            resistors[filter_name] = resistor(kit, filter_name, FILTER_OHM)

    # Levels: the leg's current through the diode into the resistor, and for a mixed level the
    # share of its diode's VGS that rg sets against rn
    for name, (leg_name, diode, res, mixing) in LEVELS.items():
        line = next(line for line in LINES if line.level == name)
        cascode = parts[line.cascode]
        density = masters[line.net][0] / cascode.w_um
        part(diode, LEVEL_CURRENT / density, cascode.l_um)
        leg(leg_name, LEVEL_CURRENT)
        value, mix = levels[name]
        if not mixing:
            resistors[res] = resistor(kit, res, value / LEVEL_CURRENT)
            continue
        mix_leg, mix_diode, mix_res = mixing
        kind = MIX_DIODE[name]
        share = MIX_DIODE_SHARE * LEVEL_CURRENT
        part(mix_diode, share / mix_density(tables, kind), MIX_DIODE_L_UM)
        gate = table_vgs(tables.get(kind, *NOMINAL), MIX_DIODE_L_UM, share / parts[mix_diode].w_um,
                         what=mix_diode)
        lower = (value - mix * gate) / ((1 - mix) * LEVEL_CURRENT)
        resistors[res] = resistor(kit, res, lower)
        resistors[mix_res] = resistor(kit, mix_res, lower * (1 - mix) / mix)
        leg(mix_leg, share + (gate - value) / resistors[mix_res].ohm)
    block = Bias(core, parts, resistors, dict(levels), masters)
    if typical is not None:
        calibrate(block, devices, typical, tails, kit)
    return block


def calibrate(block, devices, typical, tails, kit):
    """Give each leg the whole fingers that carry its target at tt, 27 C at its own drain
    voltage, then move each level's resistors until the level sits at its value there, in turn,
    because p3's VSG moves every PMOS leg and each leg moves its level."""
    targets = {"i_lr": REFERENCE_CURRENT}
    for line in LINES:
        targets[f"ota_{line.devices[0]}"] = devices[line.devices[0]].current
        if line.follower:
            targets[f"i_{line.follower[1]}"] = FOLLOWER_SHARE * block.masters[line.net][0]
    for name, (leg_name, _, _, mixing) in LEVELS.items():
        targets[f"i_{leg_name}"] = LEVEL_CURRENT
        if mixing:
            targets[f"i_{mixing[1]}"] = MIX_DIODE_SHARE * LEVEL_CURRENT
    legs = {f"ota_{line.devices[0]}": line.leg for line in LINES}
    legs.update({f"i_{mixing[1]}": mixing[0] for _, _, _, mixing in LEVELS.values() if mixing})
    for _ in range(4):
        out = predict(block, devices, typical, *tails)
        for target, current in targets.items():
            leg = legs.get(target, target[2:])
            part = block.parts[leg]
            count = max(1, round(part.ng * current / out[target]))
            block.parts[leg] = replace(part, w_um=round(part.w_um / part.ng * count, 6), ng=count)
        out = predict(block, devices, typical, *tails)
        for name, (_, _, lower, mixing) in LEVELS.items():
            factor = block.levels[name][0] / out["levels"][name]
            for resistor_name in (lower,) + ((mixing[2],) if mixing else ()):
                block.resistors[resistor_name] = resistor(kit, resistor_name,
                                                          block.resistors[resistor_name].ohm * factor)


def master_current(device):
    return device.current / device.ng


# Predictions at one condition

def predict(block, devices, condition, tail_level, btailp_drop, btailn_drop):
    """Every branch current of the block (i_NAME, by device) and of the OTA's biased devices
    (ota_NAME) at this condition, the levels, and the block's own supply current. tail_level is the OTA's tail node above VSS;
    btailp_drop and btailn_drop are VDD less booster_p's tail node and booster_n's."""
    corner, temp, res, vdd = condition.corner, condition.temp, condition.res, condition.vdd
    core = block.core
    tables = {kind: core.tables.get(kind, corner, int(temp)) for kind in (PMOS, NMOS)}
    state = core.state(corner, temp, res, vdd)
    parts = block.parts

    def ohm(name):
        return core.resistance(temp, res, block.resistors[name].ohm)

    def vgs(name, current, vds=None, vsb=0.0):
        part = parts[name]
        return table_vgs(tables[part.kind], part.l_um, current / part.w_um, vds, vsb, what=name)

    def carried(name, vgs_value, vds, vsb=0.0):
        part = parts[name]
        return table_current(tables[part.kind], part.l_um, part.w_um, vgs_value, vds, vsb)

    # The PMOS legs' reference: lr from ng into the diode p3
    out = {"i_p1": state["i1"], "i_p2": state["i2"],
           "gm_ref": parts["p1"].w_um * tables[PMOS].lookup("gm", LENGTH_UM, state["vsg1"], state["vsg1"])}
    vsg3 = 0.5
    for _ in range(4):
        out["i_lr"] = carried("lr", state["vgsn"], vdd - vsg3)
        vsg3 = vgs("p3", out["i_lr"])

    def leg(name, node_from_rail):
        """A leg's current with its drain node_from_rail from the rail its device does not sit on."""
        gate = vsg3 if parts[name].kind == PMOS else state["vgsn"]
        out[f"i_{name}"] = carried(name, gate, vdd - node_from_rail)
        return out[f"i_{name}"]

    # Levels, each from the rail its resistor sits on
    levels = {}
    for name, (leg_name, diode, lower, mixing) in LEVELS.items():
        current = leg(leg_name, 0.6)
        level, mix_gate = current * ohm(lower), 0.4
        for _ in range(8):
            extra = 0.0
            if mixing:
                mix_leg, mix_diode, mix_res = mixing
                fed = leg(mix_leg, mix_gate)
                for _ in range(4):
                    mix_gate = vgs(mix_diode, max(fed - (mix_gate - level) / ohm(mix_res), 1e-9))
                extra = (mix_gate - level) / ohm(mix_res)
                out[f"i_{mix_diode}"] = fed - extra
                out[f"v_{TOPOLOGY[mix_diode][1]}"] = mix_gate
            level = ohm(lower) * (current + extra)
            gate = level + vgs(diode, current, None, level)
            current = leg(leg_name, gate)
        levels[name] = level
        out[f"v_{LEVEL_GATES[name]}"] = gate
    out["levels"] = levels

    # Masters: the leg's current at the master's gate; a cascoded master's drain where its
    # cascode leaves it, and the cascode's drain a follower's VGS above the master's gate
    for line in LINES:
        current = leg(line.leg, 0.4)
        drain, top = None, 0.6
        for _ in range(6):
            if line.cascode and not line.follower:
                drain = drain if drain is not None else levels[line.level]
                gate = vgs(line.master, current, drain)
                cascode_gate = out[f"v_{LEVEL_GATES[line.level]}"]
                drain = cascode_gate - vgs(line.cascode, current, max(gate - drain, 0.0), drain)
                current = leg(line.leg, gate)
            elif line.cascode:
                follower, follower_leg, _, _ = line.follower
                drain = drain if drain is not None else levels[line.level]
                gate = vgs(line.master, current, drain)
                shifted = leg(follower_leg, vdd - gate)
                top = gate + vgs(follower, shifted, condition.vdd - gate, gate)
                cascode_gate = out[f"v_{LEVEL_GATES[line.level]}"]
                drain = cascode_gate - vgs(line.cascode, current, max(top - drain, 0.0), drain)
                current = leg(line.leg, top)
            else:
                gate = vgs(line.master, current)
                current = leg(line.leg, gate)
        out[f"v_{line.net}"] = gate
        out[f"i_{line.master}"] = current
        if line.cascode:
            out[f"drain_{line.master}"] = drain

    # The OTA's devices at their own drains. A fold level is where booster's cascode, of the
    # OTA's own finger, leaves its fold node under the gate line, so it waits for the branch
    # current that the fold and tail lines give.
    def ota_currents():
        for line in LINES:
            part = parts[line.master]
            for name in line.devices:
                if line.level:
                    vds = levels[line.level]
                elif name == "m0":
                    vds = vdd - tail_level
                elif name == "bn0":
                    vds = btailn_drop
                else:
                    vds = vdd - btailp_drop
                per_finger = table_current(tables[part.kind], part.l_um, part.w_um / part.ng,
                                           out[f"v_{line.net}"], vds)
                out[f"ota_{name}"] = per_finger * devices[name].ng
    for _ in range(3):
        ota_currents()
        for name, cascode, fold, tail in (("vfoldn", "bn5", "bn6", "bn0"), ("vfoldp", "bp5", "bp6", "bp0")):
            device = devices[cascode]
            branch = out[f"ota_{fold}"] - out[f"ota_{tail}"] / 2
            levels[name] = out[f"v_{LEVEL_GATES[name]}"] - table_vgs(
                tables[device.kind], device.l_um, max(branch, 1e-9) / device.w_um, FOLD_CASCODE_VDS,
                levels[name], what=cascode)
    out["supply"] = state["i1"] + state["i2"] + sum(
        out[f"i_{name}"] for name, (kind, *_ ) in TOPOLOGY.items() if name.startswith("l"))
    out["startup"] = startup_time(block, devices, condition, out)
    return out


# Views

def subckt(block, name="bias_cgm"):
    """The block as a numeric SPICE subcircuit, one rppd per resistor body."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, (kind, drain, gate, source, bulk) in TOPOLOGY.items():
        part = block.parts[device]
        lines.append(f"X{device.upper()} {drain} {gate} {source} {bulk} {kind} w={part.w_um:.6g}u "
                     f"l={part.l_um:.6g}u ng={part.ng} m=1")
    for resistor_name, (plus, minus) in RESISTOR_NETS.items():
        lines += resistor_lines(block.resistors[resistor_name], plus, minus)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def resistor_lines(resistor, plus, minus, value=None):
    """One rppd per body in series, named X<NAME>_1, X<NAME>_2, ..."""
    length = value or f"{resistor.length_um:.6g}u"
    nodes = [plus] + [f"{resistor.name}_{index}" for index in range(1, resistor.bodies)] + [minus]
    return [f"X{resistor.name.upper()}_{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd "
            f"w={resistor.width_um:g}u l={length}" for index in range(resistor.bodies)]


def table(block):
    """The block as params.json records it."""
    return {
        "parts": {name: {"kind": part.kind, "w_um": part.w_um, "l_um": part.l_um, "ng": part.ng}
                  for name, part in block.parts.items()},
        "resistors": {name: {"ohm": r.ohm, "bodies": r.bodies, "length_um": r.length_um, "width_um": r.width_um}
                      for name, r in block.resistors.items()},
        "levels": {name: {"value": value, "mix": mix} for name, (value, mix) in block.levels.items()},
        "masters": {net: {"current_ua": 1e6 * current, "ratio": ratio} for net, (current, ratio) in block.masters.items()},
    }


# Start-up

def port_loads(devices):
    """The OTA's capacitance on each port, F, and the rail it is taken to: W L Cox of the gates
    on a line or level, the switched capacitors on a port of the CMFB. Wiring and the switches'
    junctions are left out."""
    # Import here, because ota imports this module
    from .ota import CMFB_CS_FF

    lines = {line.net: line.devices for line in LINES if line.net not in SWITCHED_LOADS}
    out = {}
    for port, names in {**lines, **LEVEL_LOADS}.items():
        kinds = {devices[name].kind for name in names}
        if len(kinds) != 1:
            raise BiasError(f"{port}: the OTA devices on it are of {len(kinds)} kinds")
        kind = kinds.pop()
        total = sum(OTA_COUNTS[name] * devices[name].w_um * devices[name].l_um * COX_FF_UM2[kind] * 1e-15
                    for name in names)
        out[port] = (total, "VDD" if kind == PMOS else "VSS")

    # Switched capacitors to the rail the line's master sits on, from which its swing is reckoned
    masters = {line.net: line.master for line in LINES}
    for port, count in SWITCHED_LOADS.items():
        kind = TOPOLOGY[masters[port]][0]
        out[port] = (count * CMFB_CS_FF * 1e-15, "VDD" if kind == PMOS else "VSS")
    return out


def startup_time(block, devices, condition, out):
    """Time from the supply's arrival until every master is within SETTLE_BAND of its current:
    cs charged by s2 until s1 lets go, then the later of the core's relaxation from the
    overdrive s1 left it at and the slowest diode line slewing its load over its gate voltage
    with its leg's current and settling at its master's gm. The follower lines' masters sit
    behind their filter resistors, so their loads charge from the follower."""
    released, lines = startup_parts(block, devices, condition, out)
    return released + max(lines.values())


def startup_parts(block, devices, condition, out):
    """The start-up's two parts: the time until s1 lets go, and each part's time from then, by
    net: the core's relaxation under ng and each diode line under its own."""
    core = block.core
    tables = {kind: core.tables.get(kind, condition.corner, int(condition.temp)) for kind in (PMOS, NMOS)}
    loads = port_loads(devices)
    state = core.state(condition.corner, condition.temp, condition.res, condition.vdd)

    # Charge cs until s1's gate is a threshold below VDD
    capacitor = block.parts["cs"]
    charge = capacitor.w_um * capacitor.l_um * COX_FF_UM2[NMOS] * 1e-15
    s2 = block.parts["s2"]
    released = charge * (condition.vdd - state["vsg1"]) / (state["i1"] * s2.w_um / block.parts["p1"].w_um)

    # Relax the core, then slew and settle each diode line
    lines = {"ng": relaxation(block, tables, state, condition.vdd)}
    for line in LINES:
        if line.follower:
            continue
        load, _ = loads[line.net]
        current = out[f"i_{line.master}"]
        gate = out[f"v_{line.net}"]
        part = block.parts[line.master]
        vds = gate if not line.level else out["levels"][line.level]
        gm = part.w_um * tables[part.kind].lookup("gm", part.l_um, gate, min(max(vds, 0.0), 1.2))
        lines[line.net] = load * gate / current + math.log(1 / SETTLE_BAND) * load / gm
    return released, lines


def relaxation(block, tables, state, vdd):
    """Time for the core to come from the overdrive s1 leaves it at to within SETTLE_BAND of its
    current, s. ng holds the gates of the core's mirror and of every NMOS leg, and its pole
    C / gm of N1 is slowed by the loop's positive gain L to tau, with pg's pole beside it. Near
    weak inversion gm follows the current, so the core's current x (over its own) falls as
    dx/dt = -x (x - 1) / tau, and from any large overdrive it takes about tau ln(1 / band)."""
    parts = block.parts
    vgsn, vsg1, drop = state["vgsn"], state["vsg1"], state["drop"]

    def small(name, quantity, vgs, vds, vsb=0.0):
        part = parts[name]
        return part.w_um * tables[part.kind].lookup(quantity, part.l_um, vgs, vds, vsb)

    # Each node's gates at its diode's level; wiring and junctions are left out
    def gates(node, level):
        return sum(small(name, "cgg", level, level) for name, (_, _, gate, *_) in TOPOLOGY.items() if gate == node)
    ng = gates("ng", vgsn) / small("n1", "gm", vgsn, vgsn)
    pg = gates("pg", vsg1) / small("p1", "gm", vsg1, vsg1)

    # Loop gain: N2 into P1's diode, P2 degenerated by r and by its own body
    p2 = (vsg1 - drop, vdd - drop - vgsn, drop)
    degenerated = small("p2", "gm", *p2) / (1 + (small("p2", "gm", *p2) + small("p2", "gmb", *p2))
                                             * drop / state["i2"])
    gain = (small("n2", "gm", vgsn, vdd - vsg1) / small("n1", "gm", vgsn, vgsn)
            * degenerated / small("p1", "gm", vsg1, vsg1))
    if not 0 <= gain < 1:
        raise BiasError(f"the core's loop gain is {gain:.3f}, so it has no stable operating point")

    # Slow root of (1 + s ng) (1 + s pg) = gain
    tau = (ng + pg + math.sqrt((ng - pg) ** 2 + 4 * ng * pg * gain)) / (2 * (1 - gain))

    # Overdrive: n1 carries s1's current besides P2's while cs is empty. The tables end at
    # 1.2 V, so s1's VSG is taken there at a greater supply; the overdrive enters only through
    # ln(1 - 1 / x).
    s1 = parts["s1"]
    fed = table_current(tables[PMOS], s1.l_um, s1.w_um, min(vdd, 1.2), vdd - vgsn)
    overdrive = 1 + fed / state["i2"]
    return tau * math.log((1 - 1 / overdrive) * (1 + SETTLE_BAND) / SETTLE_BAND)
