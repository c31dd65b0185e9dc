# Transmission-gate switches

import math
from dataclasses import dataclass

from . import gmid

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH_UM = 0.13
FINGER_UM = 5.0             # the tables' finger; wider switches are whole fingers of it
LEAST_WIDTH_UM = 0.5
RATIOS = (0.0, 1.0, 1.5, 2.0, 2.5, 3.0)     # PMOS width over NMOS width, the one with the least
                                            # total width wins; 0 is an NMOS switch alone
POINTS = 9                  # voltages across each switch's range where its resistance is judged
SAMPLE_SHARE = 0.5          # of the sampling time constant for the input switches, the rest for the
                            # summing node's reset switch, which all segments share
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


def on_resistance(tables, corner, temp, vdd, volts, w_n_um, w_p_um, l_um=LENGTH_UM):
    """Resistance of a gate pair fully on, passing volts, from the tables' conductance at VDS = 0:
    the NMOS with VGS = VDD - V and its source V above its bulk, the PMOS with VSG = V and its
    source VDD - V below its bulk."""
    nmos, pmos = tables.get(NMOS, corner, int(temp)), tables.get(PMOS, corner, int(temp))
    conductance = 0.0
    if vdd - volts > 0:
        conductance += w_n_um * nmos.lookup("gds", l_um, min(vdd - volts, 1.2), 0.0, min(max(volts, 0.0), 1.0))
    if volts > 0:
        conductance += w_p_um * pmos.lookup("gds", l_um, min(volts, 1.2), 0.0, min(max(vdd - volts, 0.0), 1.0))
    if conductance <= 0:
        return math.inf
    return 1.0 / conductance


def worst_resistance(tables, corner, temp, vdd, low_v, high_v, w_n_um, w_p_um):
    """The most resistance over low_v to high_v, and the voltage where it lies."""
    points = [low_v + (high_v - low_v) * index / (POINTS - 1) for index in range(POINTS)]
    values = [(on_resistance(tables, corner, temp, vdd, volts, w_n_um, w_p_um), volts) for volts in points]
    return max(values)


def whole(width_um):
    """A width as one narrow finger, or whole fingers of the tables' width."""
    if width_um <= FINGER_UM:
        return max(LEAST_WIDTH_UM, math.ceil(width_um * 200) / 200), 1
    count = math.ceil(width_um / FINGER_UM - 1e-9)
    return count * FINGER_UM, count


def size(tables, vdd, role, segment, low_v, high_v, target_ohm):
    """The narrowest gate pair whose resistance stays at or below target_ohm from low_v to high_v
    at ss, -40 C and this supply; the PMOS-to-NMOS ratio that needs the least width wins."""
    if target_ohm <= 0 or not math.isfinite(target_ohm):
        raise SwitchError(f"{role} switch of {segment}: a target of {target_ohm:g} Ohm cannot be met")
    corner, temp = WORST
    try:
        unit = {ratio: worst_resistance(tables, corner, temp, vdd, low_v, high_v, 1.0, ratio)[0]
                for ratio in RATIOS}
    except gmid.GmidError as error:
        raise SwitchError(f"{role} switch of {segment}: {error}") from None
    if not any(math.isfinite(value) for value in unit.values()):
        raise SwitchError(f"{role} switch of {segment}: no gate pair conducts over {low_v:g} to "
                          f"{high_v:g} V at {corner}, {temp} C, {vdd:g} V")
    ratio = min(RATIOS, key=lambda r: unit[r] * (1 + r))
    w_n, ng_n = whole(unit[ratio] / target_ohm)
    w_p, ng_p = whole(ratio * w_n) if ratio else (0.0, 0)
    worst, _ = worst_resistance(tables, corner, temp, vdd, low_v, high_v, w_n, w_p)
    return Switch(role, segment, w_n, w_p, ng_n, ng_p, low_v, high_v, target_ohm, worst)


def plan(spec, tables, array):
    """Every switch of one side, each sized for its time constant.

    In p2 each segment's bottom plate goes to vcm through its vcm switch, inside the OTA's
    feedback, so that switch's time constant takes the share of the settling time that the OTA's
    sizing holds for the switches. In p1 each input switch and the summing node's reset switch
    to vcmi charge the segments in series; the input switch takes SAMPLE_SHARE of the sampling
    time constant. The output's reset switch to vcm clears the load and Cf in p1."""
    from . import ota
    budget = ota.budget(spec)
    settle = math.log(1 / budget["eps"])
    held = ota.SWITCH_SHARE * budget["t_amp"] / settle
    sampling = (budget["t_amp"] - spec.early_ns * 1e-9) / settle
    edge = spec.swing_vpp / 4
    vdd = spec.vdd_min
    signal = (spec.vcm - edge, spec.vcm + edge)
    switches = []
    for segment in array.columns:
        capacitance = segment.drawn_ff * 1e-15
        if segment.name != "cf":
            switches.append(size(tables, vdd, "input", segment.name, *signal, SAMPLE_SHARE * sampling / capacitance))
            switches.append(size(tables, vdd, "vcm", segment.name, spec.vcm, spec.vcm, held / capacitance))
    summing = array.summing_ff() * 1e-15
    switches.append(size(tables, vdd, "sum", "vcmi", spec.vcmi, spec.vcmi,
                         (1 - SAMPLE_SHARE) * sampling / summing))
    load = (spec.load_pf * 1e-12 + array.feedback.drawn_ff * 1e-15)
    switches.append(size(tables, vdd, "out", "vcm", *signal, sampling / load))
    return switches
