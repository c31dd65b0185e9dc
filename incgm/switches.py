# Transmission-gate switches

import math
from dataclasses import dataclass

from . import gmid

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH_UM = gmid.NARROW_LENGTH_UM
FINGER_UM = gmid.WIDTH_UM   # the tables' finger; wider switches are whole fingers of it
LEAST_WIDTH_UM = 0.5
RATIOS = (0.0, 1.0, 1.5, 2.0, 2.5, 3.0)     # PMOS width over NMOS width, the one with the least
                                            # total width wins; 0 is an NMOS switch alone
POINTS = 9                  # voltages across each switch's range where its resistance is judged
GRID_UM = 0.005             # drawn width step of a narrow finger
MOST_WIDTH_UM = 2000.0      # the widest NMOS the search tries before it gives up
# Shares of the sampling time constant: the bus switch carries every selected segment, and each
# segment's select switch sits in series with it; the summing node's reset takes the rest
BUS_SHARE = 0.45
SELECT_SHARE = 0.3
SUM_SHARE = 0.25
BUS_ROUNDS = 4
# In p1 the OTA holds its output against the output's reset through Cf, as far as the summing
# node's reset lets the summing node move: a load of gm1 R_sum Cf, which the summing node's reset
# keeps below this share of the load and Cf, with gm1 taken GM1_SPREAD above its design value
MILLER_SHARE = 0.25
GM1_SPREAD = 1.2
WORST = ("ss", -40)         # the corner and temperature where a gate pair conducts least


class SwitchError(Exception):
    pass


@dataclass(frozen=True)
class Switch:
    """One transmission gate: its role, the node capacitance it drives, its sizes and the most
    resistance it shows over its range at the worst crossing."""
    role: str
    segment: str
    w_n_um: float
    w_p_um: float
    ng_n: int
    ng_p: int
    low_v: float
    high_v: float
    target_ohm: float
    worst_ohm: float


def per_finger(tables, device, corner, temp, width_um, fingers, quantity, l_um, vgs, vds, vsb):
    """A quantity of a device of `fingers` equal fingers, from one finger's figure, because a
    finger narrower than the tables' 5 um has a density of its own."""
    if fingers < 1 or width_um <= 0:
        raise SwitchError(f"{device} of {width_um:g} um in {fingers} fingers is not a device")
    finger = tables.finger(device, corner, int(temp), width_um / fingers, quantity, l_um, vgs, vds, vsb)
    return fingers * finger


def on_resistance(tables, corner, temp, vdd, volts, w_n_um, w_p_um, ng_n, ng_p, l_um=LENGTH_UM):
    """Resistance of a gate pair fully on, passing volts, from the tables' conductance at VDS = 0:
    the NMOS with VGS = VDD - V and its source V above its bulk, the PMOS with VSG = V and its
    source VDD - V below its bulk. A width of 0 leaves that device out."""
    conductance = 0.0
    if w_n_um > 0 and vdd - volts > 0:
        conductance += per_finger(tables, NMOS, corner, temp, w_n_um, ng_n, "gds", l_um,
                                  min(vdd - volts, 1.2), 0.0, min(max(volts, 0.0), 1.0))
    if w_p_um > 0 and volts > 0:
        conductance += per_finger(tables, PMOS, corner, temp, w_p_um, ng_p, "gds", l_um,
                                  min(volts, 1.2), 0.0, min(max(vdd - volts, 0.0), 1.0))
    if conductance <= 0:
        return math.inf
    return 1.0 / conductance


def worst_resistance(tables, corner, temp, vdd, low_v, high_v, w_n_um, w_p_um, ng_n, ng_p):
    """The most resistance over low_v to high_v, and the voltage where it lies."""
    points = [low_v + (high_v - low_v) * index / (POINTS - 1) for index in range(POINTS)]
    values = [(on_resistance(tables, corner, temp, vdd, volts, w_n_um, w_p_um, ng_n, ng_p), volts)
              for volts in points]
    return max(values)


def whole(width_um):
    """A width as one narrow finger, or whole fingers of the tables' width."""
    if width_um <= FINGER_UM:
        return max(LEAST_WIDTH_UM, round(math.ceil(width_um / GRID_UM - 1e-9) * GRID_UM, 3)), 1
    count = math.ceil(width_um / FINGER_UM - 1e-9)
    return count * FINGER_UM, count


def pair(width_um, ratio):
    """The drawn gate pair for an NMOS width and a PMOS-to-NMOS ratio."""
    w_n, ng_n = whole(width_um)
    w_p, ng_p = whole(ratio * w_n) if ratio else (0.0, 0)
    return w_n, w_p, ng_n, ng_p


def narrowest(tables, vdd, low_v, high_v, target_ohm, ratio):
    """The narrowest drawn pair of one ratio that meets target_ohm, or None. A narrow finger
    conducts less per um than a wide one, so the width is searched for rather than scaled."""
    corner, temp = WORST

    def meets(width_um):
        return worst_resistance(tables, corner, temp, vdd, low_v, high_v, *pair(width_um, ratio))[0] <= target_ohm

    # Double the width until the pair meets its target, then halve the step down to the drawn grid
    low, high = 0.0, LEAST_WIDTH_UM
    while not meets(high):
        if high > MOST_WIDTH_UM:
            return None
        low, high = high, 2 * high
    while high - low > GRID_UM * 0.8:
        middle = (low + high) / 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return pair(high, ratio)


def size(tables, vdd, role, segment, low_v, high_v, target_ohm):
    """The narrowest gate pair whose resistance stays at or below target_ohm from low_v to high_v
    at ss, -40 C and this supply; of the PMOS-to-NMOS ratios, the pair with the least total width
    wins, the first ratio on a tie."""
    if target_ohm <= 0 or not math.isfinite(target_ohm):
        raise SwitchError(f"{role} switch of {segment}: a target of {target_ohm:g} Ohm cannot be met")
    corner, temp = WORST
    try:
        pairs = [narrowest(tables, vdd, low_v, high_v, target_ohm, ratio) for ratio in RATIOS]
    except gmid.GmidError as error:
        raise SwitchError(f"{role} switch of {segment}: {error}") from None
    pairs = [found for found in pairs if found is not None]
    if not pairs:
        raise SwitchError(f"{role} switch of {segment}: no gate pair up to {MOST_WIDTH_UM:g} um meets "
                          f"{target_ohm:g} Ohm over {low_v:g} to {high_v:g} V at {corner}, {temp} C, {vdd:g} V")
    w_n, w_p, ng_n, ng_p = min(pairs, key=lambda found: found[0] + found[1])
    worst, _ = worst_resistance(tables, corner, temp, vdd, low_v, high_v, w_n, w_p, ng_n, ng_p)
    return Switch(role, segment, w_n, w_p, ng_n, ng_p, low_v, high_v, target_ohm, worst)


def plan(spec, tables, array, gm1):
    """Every switch of one side, each sized for its time constant.

    C0's bottom plate is the side's bus, which the bus switch ties to the input in p1. Each other
    segment's select switch, held by its select for the whole sample, ties its bottom plate to the
    bus, so a selected segment samples the input through two switches in series. In p2 each
    segment's vcm switch ties its bottom plate to vcm, inside the OTA's feedback, where the
    switches share the part of the settling time that the OTA's sizing holds for them. An idle
    switch, held by the select's complement, keeps an unselected segment on vcm in p1, where it
    carries only what the summing node's reset moves, and is given the selected path's time
    constant.
    """
    from . import ota
    budget = ota.budget(spec)
    settle = math.log(1 / budget["eps"])
    held = ota.SWITCH_SHARE * budget["t_amp"] / settle
    sampling = (budget["t_amp"] - spec.early_ns * 1e-9) / settle
    edge = spec.swing_vpp / 4
    vdd = spec.vdd_min
    signal = (spec.vcm - edge, spec.vcm + edge)
    selects, vcms, idles = [], [], []
    for code, segment in enumerate(array.segments):
        capacitance = segment.drawn_ff * 1e-15

        # A vcm switch brings its plate back from the input it sampled, largest at the lowest code
        # that selects it
        travel = edge * array.feedback.drawn_ff / array.sampled_ff(code)
        vcms.append(size(tables, vdd, "vcm", segment.name, spec.vcm - travel, spec.vcm + travel,
                         held / capacitance))
        if segment.name != "c0":
            selects.append(size(tables, vdd, "select", segment.name, *signal, SELECT_SHARE * sampling / capacitance))
            idles.append(size(tables, vdd, "idle", segment.name, spec.vcm, spec.vcm,
                              (BUS_SHARE + SELECT_SHARE) * sampling / capacitance))

    # The bus carries every selected segment and the open switches on it: size its switch again
    # on its own capacitance until it settles
    top = array.sampled_ff(len(array.words) - 1) * 1e-15
    on_bus = (sum(off_capacitance(tables, switch, spec.vcm, spec.vdd) for switch in selects)
              + off_capacitance(tables, vcms[0], spec.vcm, spec.vdd))
    bus = None
    for _ in range(BUS_ROUNDS):
        load = top + on_bus + (off_capacitance(tables, bus, spec.vcm, spec.vdd) if bus else 0.0)
        bus = size(tables, vdd, "bus", "c0", *signal, BUS_SHARE * sampling / load)
    switches = [bus, vcms[0]] + [switch for group in zip(selects, vcms[1:], idles) for switch in group]
    switches += resets(spec, tables, array, gm1)
    return switches


def resets(spec, tables, array, gm1):
    """The summing node's reset to vcmi and the output's to vcm."""
    from . import ota
    budget = ota.budget(spec)
    sampling = (budget["t_amp"] - spec.early_ns * 1e-9) / math.log(1 / budget["eps"])
    edge = spec.swing_vpp / 4
    summing = array.summing_ff() * 1e-15
    cf = array.feedback.drawn_ff * 1e-15
    load = spec.load_pf * 1e-12 + cf
    held_off = MILLER_SHARE * load / (GM1_SPREAD * gm1 * cf)
    summing_reset = size(tables, spec.vdd_min, "sum", "vcmi", spec.vcmi, spec.vcmi,
                         min(SUM_SHARE * sampling / summing, held_off))

    # The output's reset clears the load, Cf, the OTA's own output and the OTA's hold on it
    own = (ota.CMFB_CC_FF + ota.CMFB_CS_FF + ota.WIRING_OUT_FF) * 1e-15
    hold = GM1_SPREAD * gm1 * summing_reset.worst_ohm * cf
    output_reset = size(tables, spec.vdd_min, "out", "vcm", spec.vcm - edge, spec.vcm + edge,
                        sampling / (load + own + hold))
    return [summing_reset, output_reset]


def off_capacitance(tables, switch, volts, vdd, l_um=LENGTH_UM):
    """Capacitance an open gate pair puts on one of its nodes at volts, from the tables' drain
    capacitance (junction and overlap) per finger at VGS = 0 and tt, 27 C, its PMOS's bulk on vdd."""
    total = 0.0
    for kind, width, fingers in ((NMOS, switch.w_n_um, switch.ng_n), (PMOS, switch.w_p_um, switch.ng_p)):
        if width > 0:
            bulk = volts if kind == NMOS else vdd - volts
            total += per_finger(tables, kind, "tt", 27, width, fingers, "cdd", l_um, 0.0, 0.0,
                                min(max(bulk, 0.0), 1.0))
    return total


def loads(spec, tables, array, gm1):
    """The switches' capacitance on each summing node and each output, F."""
    gates = {switch.role: switch for switch in resets(spec, tables, array, gm1)}
    return (off_capacitance(tables, gates["sum"], spec.vcmi, spec.vdd),
            off_capacitance(tables, gates["out"], spec.vcm, spec.vdd))
