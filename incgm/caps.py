# Capacitor-segment array

import math
from dataclasses import dataclass, field

from .kit import snap, snap_up

MATCH_LIMIT = 1e-3          # 0.5 dL / L and each segment's quantisation error


class CapsError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    name: str               # c0 up to c(N-1), and cf
    target_ff: float
    length_um: float
    drawn_ff: float

    @property
    def error(self):
        return (self.drawn_ff - self.target_ff) / self.target_ff


@dataclass(frozen=True)
class CapArray:
    step_ratio: float
    c0_ff: float
    width_um: float
    grid_um: float
    ring_gap_um: float
    strap_um: float
    overhang_um: float
    tap_um: float
    segments: list          # c0 up to c(N-1) in order
    feedback: Segment
    dummy_end_length_um: float
    dummy_side_length_um: float
    words: list = field(default_factory=list)   # code k -> selects s1 up to s(N-1), 0 or 1

    @property
    def columns(self):
        """Left to right: Cf beside C0, then C1 up."""
        return [self.feedback] + list(self.segments)

    @property
    def dummy_end_count(self):
        return 2 * len(self.columns)

    @property
    def dummy_side_count(self):
        return len(self.columns) + 1

    def sampled_ff(self, code, drawn=True):
        word = self.words[code]
        chosen = [self.segments[0]] + [s for s, bit in zip(self.segments[1:], word) if bit]
        return sum(s.drawn_ff if drawn else s.target_ff for s in chosen)

    def summing_ff(self):
        return sum(s.drawn_ff for s in self.columns)


def shortest_length(grid):
    """The shortest segment for 0.5 dL / L below the match limit on this grid."""
    length = snap_up(0.5 * grid / MATCH_LIMIT, grid)
    if 0.5 * grid / length >= MATCH_LIMIT:
        length = round(length + grid, 6)
    return length


def length_for(kit, target_ff, width):
    area, perimeter = kit.mim_area_ff, kit.mim_perimeter_ff
    return (target_ff - 2 * perimeter * width) / (area * width + 2 * perimeter)


def least_c0(kit, step_ratio, width):
    """The least C0 whose smallest segment, (a-1) C0, keeps the shortest length."""
    return kit.mim_capacitance(width, shortest_length(kit.grid)) / (step_ratio - 1.0)


def thermometer(codes):
    return [[1 if j <= code else 0 for j in range(1, codes)] for code in range(codes)]


def design(spec, kit, c0_ff=None):
    a = spec.step_ratio
    c0 = spec.c0_ff if c0_ff is None else c0_ff
    if c0 is None:
        raise CapsError("C0 is neither in the spec file nor solved with the OTA")
    width = snap(spec.width_um if spec.width_um is not None else kit.rule("Mim_a"), kit.grid)
    geometry = kit.mim_geometry(width)
    grid = kit.grid
    shortest = shortest_length(grid)
    longest = kit.rule("Mim_g") / width

    # Targets: C0, then Ck = a^(k-1) (a-1) C0
    targets = [c0] + [a ** (k - 1) * (a - 1.0) * c0 for k in range(1, spec.codes)]
    least = least_c0(kit, a, width)
    if c0 < least:
        raise CapsError(f"C0 = {c0:g} fF is too small: C1 = {targets[1]:.3f} fF would be shorter than "
                        f"{shortest} um at W = {width} um; C0 must be at least {least:.2f} fF")

    # Lengths on the grid
    segments = []
    for k, target in enumerate(targets):
        length = snap(length_for(kit, target, width), grid)
        if length > longest:
            raise CapsError(f"C{k} = {target:.2f} fF needs L = {length} um, past the largest MIM "
                            f"area (Mim_g) at W = {width} um")
        drawn = kit.mim_capacitance(width, length)
        segment = Segment(f"c{k}", target, length, drawn)
        if abs(segment.error) >= MATCH_LIMIT:
            raise CapsError(f"C{k}: quantisation error {100 * segment.error:.3f} % is not below "
                            f"{100 * MATCH_LIMIT:g} %")
        segments.append(segment)
    feedback = Segment("cf", segments[0].target_ff, segments[0].length_um, segments[0].drawn_ff)

    # Dummies: end pieces as long as their TopMetal1 strap is wide, the least MIM area and one TopVia1
    end = snap_up(max(kit.rule("Mim_f") / width,
                      kit.rule("TM1_a"),
                      kit.rule("TV1_a") + 2 * kit.rule("Mim_d"),
                      kit.rule("TV1_a") + 2 * kit.rule("TV1_d")), grid)
    tallest = max(s.length_um for s in segments)
    side = round(2 * end + 2 * geometry.ring_gap + tallest, 6)

    return CapArray(step_ratio=a, c0_ff=c0, width_um=width, grid_um=grid,
                    ring_gap_um=geometry.ring_gap, strap_um=geometry.strap,
                    overhang_um=geometry.overhang, tap_um=geometry.tap, segments=segments,
                    feedback=feedback, dummy_end_length_um=end, dummy_side_length_um=side,
                    words=thermometer(spec.codes))


def gain_db(array, code, drawn=True):
    cf = array.feedback.drawn_ff if drawn else array.feedback.target_ff
    return 20.0 * math.log10(array.sampled_ff(code, drawn) / cf)
