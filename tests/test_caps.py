# Capacitor-segment array

import dataclasses
import math

import pytest

from incgm import caps


def step_db(array, code):
    return 20 * math.log10(array.sampled_ff(code) / array.sampled_ff(code - 1))


@pytest.fixture(scope="module")
def array(spec, kit):
    return caps.design(spec, kit, c0_ff=50.0)


def test_totals_recomputed(array):
    # 1 dB: a = 10^(1/20) = 1.122018, a^15 = 10^0.75 = 5.62341, a^16 = 10^0.8 = 6.30957
    # Separate capacitors per gain: (1 + a + ... + a^15) C0 = (6.30957 - 1) / 0.122018 C0 = 43.5145 C0
    # Combined segments: C0 + (a - 1)(1 + a + ... + a^14) C0 = C0 + (a^15 - 1) C0 = 5.62341 C0
    # At C0 = 50 fF: 2175.73 fF separate, 281.171 fF combined
    separate = sum(array.sampled_ff(code, drawn=False) for code in range(16))
    combined = sum(s.target_ff for s in array.segments)
    print(f"separate capacitors {separate:.2f} fF, combined segments {combined:.3f} fF at C0 = {array.c0_ff:g} fF")
    assert array.c0_ff == 50.0
    assert array.step_ratio == pytest.approx(1.122018, abs=1e-6)
    assert separate == pytest.approx(2175.73, rel=1e-5)
    assert combined == pytest.approx(281.171, rel=1e-5)
    assert array.sampled_ff(15, drawn=False) == pytest.approx(281.171, rel=1e-5)
    assert round(separate / array.c0_ff, 1) == 43.5 and round(combined / array.c0_ff, 2) == 5.62


def test_codes_are_powers_of_the_step(array):
    for code in range(16):
        target = array.sampled_ff(code, drawn=False)
        assert target == pytest.approx(array.step_ratio ** code * array.c0_ff, rel=1e-12)
        assert abs(array.sampled_ff(code) / target - 1) < caps.MATCH_LIMIT


def test_shortest_length_on_two_grids():
    # 0.5 dL / L < 0.1 % gives L > 500 dL: 25 um at dL = 0.05 um, 2.5 um on the kit's grid
    assert caps.shortest_length(0.05) == pytest.approx(25.05)
    assert caps.shortest_length(0.005) == pytest.approx(2.505)
    # 501 grid steps give 0.5 / 501 = 0.0998 %, below the limit; 500 steps give 0.1 %, not below
    for grid in (0.05, 0.005):
        steps = caps.shortest_length(grid) / grid
        print(f"grid {grid} um: shortest {caps.shortest_length(grid)} um, {steps:.3f} steps")
        assert steps == pytest.approx(501, abs=1e-6)
    assert 0.5 / 501 < caps.MATCH_LIMIT
    assert not 0.5 / 500 < caps.MATCH_LIMIT


def test_every_segment_on_the_grid_and_within_the_match_limit(array, kit):
    for segment in array.columns:
        steps = segment.length_um / kit.grid
        assert steps == pytest.approx(round(steps), abs=1e-6)
        assert segment.length_um >= caps.shortest_length(kit.grid)
        assert abs(segment.error) < caps.MATCH_LIMIT, segment
        print(f"{segment.name}: {segment.length_um} um, {100 * segment.error:+.4f} %")


def test_lengths_use_area_and_perimeter(array, kit):
    # C = ca W L + 2 cp (W + L); dropping the perimeter term would move C1 by about 1.6 %
    c1 = array.segments[1]
    width = array.width_um
    area_only = 1.5 * width * c1.length_um
    assert c1.drawn_ff == pytest.approx(area_only + 2 * 0.04 * (width + c1.length_um), rel=1e-12)
    assert abs(area_only / c1.drawn_ff - 1) > 10 * caps.MATCH_LIMIT


def test_feedback_equals_c0(array):
    assert array.feedback.length_um == array.segments[0].length_um
    assert caps.gain_db(array, 0) == pytest.approx(0.0, abs=1e-9)


def test_c0_just_below_the_least_fails(spec, kit):
    least = caps.least_c0(kit, spec.step_ratio, kit.rule("Mim_a"))
    print(f"least C0 {least:.3f} fF")
    caps.design(spec, kit, c0_ff=least * 1.001)
    with pytest.raises(caps.CapsError, match="too small"):
        caps.design(spec, kit, c0_ff=least * 0.999)


def test_steps_are_one_db(array):
    for code in range(1, 16):
        assert step_db(array, code) == pytest.approx(1.0, abs=0.005)


def c7_cut(array):
    segments = list(array.segments)
    c7 = segments[7]
    segments[7] = dataclasses.replace(c7, drawn_ff=0.8 * c7.drawn_ff)
    return dataclasses.replace(array, segments=segments)


def test_c7_cut_fails_step_6_7(array):
    cut = c7_cut(array)
    step = step_db(cut, 7)
    print(f"C7 cut by 20 %: step 6-7 = {step:.3f} dB")
    assert step == pytest.approx(0.809, abs=0.005)
    assert not 0.90 <= step <= 1.10


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the specification expects step 7-8 to fail as well, but C7 also sits in codes "
    "8 to 15, which lose the same 0.049 C0, so step 7-8 is 20 log10(2.463/2.190) = 1.021 dB and "
    "passes; with combined segments only step 6-7 can fail"))
def test_c7_cut_fails_step_7_8(array):
    cut = c7_cut(array)
    step = step_db(cut, 8)
    print(f"C7 cut by 20 %: step 7-8 = {step:.3f} dB")
    assert step == pytest.approx(1.021, abs=0.005)
    assert not 0.90 <= step <= 1.10


def test_thermometer_words():
    words = caps.thermometer(16)
    assert words[0] == [0] * 15 and words[15] == [1] * 15
    assert words[4] == [1, 1, 1, 1] + [0] * 11
