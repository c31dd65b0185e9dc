# Stage testbench

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import compare, emit, stage

EDGE_NS = 0.3               # clock, input and code edges
GAIN_TARGET_V = 0.3         # differential output of the gain cycles
SMALL_VPP = 0.1             # the small-signal gain's amplitude
RUNG_V = 0.05               # the swing ladder's step
RUNGS = 4                   # rungs above the spec's swing, alternating in sign
HOLD_TAUS = 10.0            # a held amplify phase lasts this many of the slowest time constants longer
STEP_TOLERANCE = 0.1        # row 1's tolerance as a share of the step: the swing's compression limit
TIME_STEP_NS = 1.0          # the transient's print step and largest internal step (chosen against a
MAX_STEP_NS = 2.0           # run with tight tolerances, doc/budget.rst)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    label: str
    code: int
    target: float           # differential output the input aims at, V
    v_in: float             # differential input, V
    held_ns: float          # how much longer the amplify phase lasts
    start_ns: float = 0.0

    @property
    def held(self):
        return self.held_ns > 0


@dataclass(frozen=True)
class Timing:
    period: float
    half: float
    nonoverlap: float
    early: float
    amp: float
    edge: float


def timing(spec):
    period = 1e3 / spec.fs_mhz
    half = period / 2
    amp = half - spec.nonoverlap_ns
    return Timing(period, half, spec.nonoverlap_ns, spec.early_ns, amp, min(EDGE_NS, 0.1 * amp))


def drawn_gains(params):
    """Each code's drawn gain, sampled capacitance over Cf, from params.json and words.txt's
    thermometer of the sizing."""
    try:
        record = json.loads(Path(params).read_text())["caps"]
        segments = record["segments"]
        cf = float(segments["cf"]["drawn_ff"])
        drawn = [float(segments[f"c{k}"]["drawn_ff"]) for k in range(len(segments) - 1)]
    except OSError as error:
        raise BenchError(f"{params}: cannot read the sizing ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{params}: not a sized array ({error!r})") from None
    return [sum(drawn[:k + 1]) / cf for k in range(len(drawn))]


def slowest_tau_ns(predicted):
    """The largest predicted time constant over every condition, ns."""
    data = compare.read_json(predicted, "predictions", BenchError)
    try:
        values = [float(figures["tau_ns"]) for figures in data["conditions"].values()]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"{predicted}: no time constants ({error!r})") from None
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"{predicted}: the time constants are not all positive numbers")
    return max(values)


def settle_codes(spec):
    return (0, 2 ** (spec.bits - 1) - 1, spec.codes - 1)


def rungs(spec):
    """The swing ladder above the spec's swing, Vpp, alternating in sign from +."""
    return [(round(spec.swing_vpp + RUNG_V * step, 6), 1 if step % 2 else -1) for step in range(1, RUNGS + 1)]


def cycles(spec, gains, hold_ns, keep=None):
    """Every clock cycle of the bench in order: the offset at code 0 with no input, each code's
    gain with alternating signs, the small-signal gain at the top code, each settling code held
    at + and - half the swing, and the swing ladder at the top code."""
    top = spec.codes - 1
    plan = [Cycle("off", 0, 0.0, 0.0, 0.0)]
    for code in range(spec.codes):
        target = GAIN_TARGET_V * (1 if code % 2 == 0 else -1)
        plan.append(Cycle(f"g{code}", code, target, target / gains[code], 0.0))
    for name, sign in (("sp", 1), ("sm", -1)):
        target = sign * SMALL_VPP / 2
        plan.append(Cycle(name, top, target, target / gains[top], 0.0))
    for code in settle_codes(spec):
        for name, sign in (("p", 1), ("m", -1)):
            target = sign * spec.swing_vpp / 2
            plan.append(Cycle(f"h{code}{name}", code, target, target / gains[code], hold_ns))
    for index, (vpp, sign) in enumerate(rungs(spec), 1):
        target = sign * vpp / 2
        plan.append(Cycle(f"w{index}", top, target, target / gains[top], hold_ns))

    # Place them one after another
    if keep is not None:
        plan = [cycle for cycle in plan if cycle.label in keep]
    placed, start = [], 0.0
    clock = timing(spec)
    for cycle in plan:
        placed.append(Cycle(cycle.label, cycle.code, cycle.target, cycle.v_in, cycle.held_ns, round(start, 6)))
        start += clock.period + cycle.held_ns
    return placed, round(start, 6)


def pwl(points):
    return " ".join(f"{time:.6g}n {value}" for time, value in points)


def clock_points(plan, clock, which):
    """PWL corners of p1, p1e or p2 in units of vdd; the first cycle starts in p1."""
    points = []
    for cycle in plan:
        start = cycle.start_ns
        if which in ("p1", "p1e"):
            fall = start + clock.half - clock.nonoverlap - (clock.early if which == "p1e" else 0.0)
            rise = [(start, 1)] if start == 0 else [(start, 0), (start + clock.edge, 1)]
            points += rise + [(fall - clock.edge, 1), (fall, 0)]
        else:
            rise = start + clock.half
            fall = rise + clock.amp + cycle.held_ns
            points += [(rise, 0), (rise + clock.edge, 1), (fall - clock.edge, 1), (fall, 0)]
    return points


def step_points(plan, clock, value):
    """A level per cycle, changed at the previous cycle's p2 rising edge, when every bottom plate
    is on vcm and no select gates a sample."""
    points = [(0.0, value(plan[0]))]
    for previous, cycle in zip(plan, plan[1:]):
        change = previous.start_ns + clock.half
        points += [(change, value(previous)), (change + clock.edge, value(cycle))]
    return points


def render(spec, params, predicted, design, command, tight=False, save=None, keep=None):
    """The stage testbench deck for signoff, and its cycle plan. Tight, it runs with the
    tolerances its time step was chosen against; keep names the only cycles it runs (the offset
    cycle among them), and save a file for the differential output."""
    from . import schematic
    gains = drawn_gains(params)
    if len(gains) != spec.codes:
        raise BenchError(f"{params}: {len(gains)} segments, the spec has {spec.codes} codes")
    hold = math.ceil(HOLD_TAUS * slowest_tau_ns(predicted) * 10) / 10
    plan, stop = cycles(spec, gains, hold, keep)
    clock = timing(spec)
    by_label = {cycle.label: cycle for cycle in plan}
    top = spec.codes - 1

    def at(time):
        return f"{time:.6g}"

    measured = []
    for cycle in plan:
        rise = cycle.start_ns + clock.half
        final = at(rise + clock.amp + cycle.held_ns - clock.edge) if cycle.held else None
        measured.append({"label": cycle.label, "rise": at(rise), "end": at(rise + clock.amp - clock.edge),
                         "final": final})
    ladder = {}
    wanted = ["sp", "sm", f"h{top}p", f"h{top}m"] + [f"w{index}" for index in range(1, RUNGS + 1)]
    if all(label in by_label for label in wanted):
        ladder = {"plus": [(f"h{top}p", f"{by_label[f'h{top}p'].v_in:.9g}", spec.swing_vpp)],
                  "minus": [(f"h{top}m", f"{by_label[f'h{top}m'].v_in:.9g}", spec.swing_vpp)]}
        for index, (vpp, sign) in enumerate(rungs(spec), 1):
            side = ladder["plus" if sign > 0 else "minus"]
            side.append((f"w{index}", f"{by_label[f'w{index}'].v_in:.9g}", vpp))
        for side, steps in ladder.items():
            amplitudes = [0.0] + [vpp for _, _, vpp in steps]
            ladder[side] = [(label, v_in, f"{high - low:.6g}") for (label, v_in, _), low, high
                            in zip(steps, amplitudes, amplitudes[1:])]
    gain_cycles = [f"g{code}" for code in range(spec.codes)]
    whole = all(label in by_label for label in gain_cycles + ["sp", "sm"])
    context = {
        "spec": spec,
        "spice_banner": emit._banner("*", command).rstrip("\n"),
        "design": design,
        "settle_codes": settle_codes(spec),
        "edge": f"{clock.edge:g}",
        "hold": f"{hold:g}",
        "code_pwl": pwl(step_points(plan, clock, lambda cycle: cycle.code)),
        "input_pwl": pwl(step_points(plan, clock, lambda cycle: f"{cycle.v_in:.9g}")),
        "clocks": [(name, pwl([(time, f"{{{level}*vdd}}") for time, level in clock_points(plan, clock, name)]))
                   for name in ("p1", "p1e", "p2")],
        "selects": " ".join(f"s{k}" for k in range(1, spec.codes)),
        "top": stage.TOP,
        "tight": tight,
        "save": save,
        "step": f"{0.05 if tight else TIME_STEP_NS:g}",
        "largest": f"{0.05 if tight else MAX_STEP_NS:g}",
        "stop": at(stop),
        "plan": measured,
        "gain_inputs": [(code, f"{by_label[f'g{code}'].v_in:.9g}") for code in range(spec.codes)] if whole else [],
        "idd_from": at(by_label[f"g{top}"].start_ns) if whole else None,
        "idd_to": at(by_label["sm"].start_ns + clock.period) if whole else None,
        "held": [(f"h{code}{name}", f"{by_label[f'h{code}{name}'].v_in:.9g}", f"{gains[code]:.9g}")
                 for code in settle_codes(spec) for name in ("p", "m") if f"h{code}{name}" in by_label],
        "small_span": f"{by_label['sp'].v_in - by_label['sm'].v_in:.9g}" if ladder else None,
        "limit_db": f"{STEP_TOLERANCE * spec.step_db:g}",
        "ladder": list(ladder.items()),
    }
    try:
        text = schematic.render_templates({"stage.spice": ("benches/stage.spice.j2", {})}, context)["stage.spice"]
    except schematic.SchematicError as error:
        raise BenchError(str(error)) from None
    return text, plan


def standalone(deck, kit, root, netlists, corner="tt", temp=27, vdd=1.2, res="typ", cap="typ"):
    """The deck as signoff would run it, for a run of the project's own: the kit's models at the
    corner (and rppd and MIM corner), the temperature, the supply and the cells' netlists."""
    header = [f".lib {kit.models}/cornerMOSlv.lib mos_{corner}", f".lib {kit.models}/cornerCAP.lib cap_{cap}",
              f".lib {kit.models}/cornerRES.lib res_{res}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    header += [f".include {Path(path).resolve()}" for path in netlists]
    title, _, rest = deck.partition("\n")
    return "\n".join([title] + header + [rest.replace("$ROOT", str(Path(root).resolve()))])


def write(spec, params, predicted, design, out, command):
    text, _ = render(spec, params, predicted, design, command)
    out = Path(out)
    emit.write_all(out.parent, {out.name: text})
    return out


# Second computations of the bench's figures

def printed_values(output, name):
    """Every value printed under name, in order."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    values = []
    for text in found:
        try:
            values.append(float(text))
        except ValueError:
            raise BenchError(f"{name} = {text!r} is not a number") from None
    return values


def predicted_steps(params, static_by_code, codes):
    """Each step from the drawn capacitances, corrected by the static error measured at a few
    codes and taken as straight between them, dB."""
    gains = drawn_gains(params)
    known = sorted(static_by_code.items())
    if len(known) < 2:
        raise BenchError("the static error is needed at two codes at least")

    def static(code):
        for (low, low_error), (high, high_error) in zip(known, known[1:]):
            if low <= code <= high:
                return low_error + (high_error - low_error) * (code - low) / (high - low)
        raise BenchError(f"code {code} lies outside the codes whose static error was measured")
    corrected = [gains[code] * (1 + static(code) / 100) for code in range(codes)]
    return [20 * math.log10(high / low) for low, high in zip(corrected, corrected[1:])]


def single_pole(times, values, rise, end, reset, final, high=1e-2, low=1e-4):
    """The time constant of the error's fall from high to low of the step, fitted as one pole,
    and the error it leaves at end, %."""
    step = abs(final - reset)
    if step <= 0:
        raise BenchError("the step is zero")
    points = [(time, abs(value - final) / step) for time, value in zip(times, values) if rise < time < end]
    start = next((index for index, (_, error) in enumerate(points) if error < high), None)
    if start is None:
        raise BenchError(f"the error never falls below {high:g} of the step")
    window = [(time, math.log(error)) for time, error in points[start:] if low < error < high]
    if len(window) < 5:
        raise BenchError(f"{len(window)} points between {low:g} and {high:g} of the step, too few to fit")
    count = len(window)
    mean_t = sum(time for time, _ in window) / count
    mean_y = sum(value for _, value in window) / count
    slope = (sum((time - mean_t) * (value - mean_y) for time, value in window)
             / sum((time - mean_t) ** 2 for time, _ in window))
    if slope >= 0:
        raise BenchError("the error does not fall")
    tau = -1 / slope
    error = math.exp(mean_y + slope * (end - mean_t))
    return tau, 100 * error
