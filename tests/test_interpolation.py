"""Every interpolation of the project, off the grid in both axes and in the last interval, on
tables and waveforms whose corners and steps all differ: read.Table.between (NLDM and power
tables, both axis orders), replay.lookup (the pin-level receiver capacitance by slew),
measure.crossing, measure.integral, measure.resample, and consistency.integrate with
measure.crossing and consistency.sample_past (the integrated CCS voltage)."""
from __future__ import annotations

import numpy as np
import pytest
from conftest import case

from udtwin.char import measure
from udtwin.liberty import read
from udtwin.verify import consistency, replay

SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.1]


def plane(s: float, c: float) -> float:
    # bilinear with a cross term, so every corner of every cell differs and no axis is separable
    return 0.02 + 0.3 * s + 4.0 * c + 7.0 * s * c


def render(values_by_slew: bool, slew_var: str = read.SLEW) -> str:
    first, second = (SLEWS, LOADS) if values_by_slew else (LOADS, SLEWS)
    var1, var2 = (slew_var, read.LOAD) if values_by_slew else (read.LOAD, slew_var)
    rows = []
    for a in first:
        rows.append('"' + ", ".join(f"{(plane(a, b) if values_by_slew else plane(b, a)):.9g}" for b in second) + '"')
    return case("liberty/cell_rise_table.lib", var1=var1, var2=var2, index_1=", ".join(map(str, first)),
                index_2=", ".join(map(str, second)), values=", ".join(rows))


def table(tmp_path, values_by_slew=True, slew_var=read.SLEW) -> read.Table:
    p = tmp_path / "t.lib"
    p.write_text(render(values_by_slew, slew_var))
    lib = read.load_library(p)
    assert lib.error is None, lib.error
    return read.Table(lib.root.sub("cell_rise")[0], read.templates(lib.root, "lu_table_template"), slew_var)


@pytest.mark.parametrize("values_by_slew", [True, False])
@pytest.mark.parametrize("slew,load", [
    (0.03, 0.001),      # first interval of both axes
    (0.12, 0.004),      # a middle interval of both axes
    (1.1, 0.07),        # last interval of both axes
    (0.05, 0.07),       # on a slew point, last load interval
    (1.1, 0.002),       # last slew interval, on a load point
])
def test_between_is_exact_on_a_bilinear_table(tmp_path, values_by_slew, slew, load):
    assert table(tmp_path, values_by_slew).between(slew, load) == pytest.approx(plane(slew, load), rel=1e-7)


def test_between_by_hand_in_the_last_interval(tmp_path):
    # corners of the last cell: (0.2, 0.01) (0.2, 0.1) (1.5, 0.01) (1.5, 0.1), all different
    t = table(tmp_path)
    corners = [t.at(s, c) for s in (0.2, 1.5) for c in (0.01, 0.1)]
    assert len(set(corners)) == 4
    u, w = (1.1 - 0.2) / 1.3, (0.07 - 0.01) / 0.09
    hand = (1 - u) * (1 - w) * corners[0] + (1 - u) * w * corners[1] + u * (1 - w) * corners[2] + u * w * corners[3]
    assert t.between(1.1, 0.07) == pytest.approx(hand, rel=1e-12)
    # an axis swapped would give another figure
    assert abs(t.between(1.1, 0.07) - plane(0.07, 1.1)) > 0.1


def test_between_on_the_ends_of_the_axes(tmp_path):
    t = table(tmp_path)
    assert t.between(SLEWS[-1], LOADS[-1]) == pytest.approx(plane(1.5, 0.1), rel=1e-7)
    assert t.between(SLEWS[0], LOADS[0]) == pytest.approx(plane(0.01, 0.0005), rel=1e-7)


@pytest.mark.parametrize("slew,load", [(1.5001, 0.01), (0.0099, 0.01), (0.2, 0.1001), (0.2, 0.00049)])
def test_between_refuses_a_point_just_outside_the_axes(tmp_path, slew, load):
    with pytest.raises(read.LibertyReadError, match="outside"):
        table(tmp_path).between(slew, load)


def test_power_table_reads_its_own_slew_variable(tmp_path):
    t = table(tmp_path, slew_var=read.POWER_SLEW)
    assert t.between(0.12, 0.004) == pytest.approx(plane(0.12, 0.004), rel=1e-7)
    lib = read.load_library(tmp_path / "t.lib")
    with pytest.raises(read.LibertyReadError, match="variables"):
        read.Table(lib.root.sub("cell_rise")[0], read.templates(lib.root, "lu_table_template"))


def test_axis_that_does_not_increase_fails(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(render(True).replace('index_1 ("0.01, 0.05, 0.2, 1.5")', 'index_1 ("0.01, 0.2, 0.05, 1.5")'))
    lib = read.load_library(p)
    with pytest.raises(read.LibertyReadError, match="strictly increase"):
        read.Table(lib.root.sub("cell_rise")[0], read.templates(lib.root, "lu_table_template"))


# replay.lookup: linear in the slew axis

RC_SLEWS = [0.01, 0.05, 0.2, 1.5]
RC_VALUES = [1.0e-3, 1.3e-3, 1.45e-3, 1.9e-3]      # every step differs


@pytest.mark.parametrize("slew,want", [
    (0.03, 1.0e-3 + 0.5 * 0.3e-3),                 # first interval
    (0.125, 1.3e-3 + 0.5 * 0.15e-3),               # middle interval
    (1.2, 1.45e-3 + (1.0 / 1.3) * 0.45e-3),        # last interval
    (1.5, 1.9e-3), (0.01, 1.0e-3),
])
def test_replay_lookup_off_the_grid(slew, want):
    assert replay.lookup((RC_SLEWS, RC_VALUES), slew) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("slew", [1.5001, 0.0099])
def test_replay_lookup_refuses_just_outside(slew):
    with pytest.raises(replay.ReplayError, match="outside"):
        replay.lookup((RC_SLEWS, RC_VALUES), slew)


# measure.crossing: linear between samples

T = np.array([0.0, 1.0, 3.0, 3.5, 6.0, 6.8, 7.5])      # steps 1, 2, 0.5, 2.5, 0.8, 0.7
V = np.array([0.1, 0.5, 1.4, 1.6, 0.3, 0.9, 1.7])      # steps 0.4, 0.9, 0.2, -1.3, 0.6, 0.8
M = 1.8 - V                                           # mirrored, so falls where V rises


@pytest.mark.parametrize("wave,level,rising,want", [
    (V, 0.2, True, 0.0 + 1.0 * (0.2 - 0.1) / (0.5 - 0.1)),       # first interval
    (V, 1.0, True, 1.0 + 2.0 * (1.0 - 0.5) / (1.4 - 0.5)),       # middle, first of two
    (V, 1.65, True, 6.8 + 0.7 * (1.65 - 0.9) / (1.7 - 0.9)),     # last interval
    (V, 1.0, False, 3.5 + 2.5 * (1.0 - 1.6) / (0.3 - 1.6)),      # middle
    (M, 1.6, False, 0.0 + 1.0 * (1.6 - 1.7) / (1.3 - 1.7)),      # first interval
    (M, 0.15, False, 6.8 + 0.7 * (0.15 - 0.9) / (0.1 - 0.9)),    # last interval
    (M, 0.8, True, 3.5 + 2.5 * (0.8 - 0.2) / (1.5 - 0.2)),       # middle
])
def test_measure_crossing_off_the_samples(wave, level, rising, want):
    assert measure.crossing(T, wave, level, rising) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("wave,rising,level", [(V, True, 1.0), (M, False, 0.8)])
@pytest.mark.parametrize("after,last,pick", [
    (None, False, 0), (None, True, 1),
    (0.5, False, 0), (0.5, True, 1),
    (3.0, False, 1), (3.0, True, 1),
])
def test_measure_crossing_after_and_last_pick_one_of_two(wave, rising, level, after, last, pick):
    # V rises through 1.0 and M falls through 0.8 in the intervals 1 .. 3 and 6.8 .. 7.5
    both = [1.0 + 2.0 * 0.5 / 0.9, 6.8 + 0.7 * 0.1 / 0.8]
    assert measure.crossing(T, wave, level, rising, after=after, last=last) == pytest.approx(both[pick], rel=1e-12)


@pytest.mark.parametrize("wave,level,rising,after", [
    (V, 1.8, True, None), (V, 0.05, False, None), (M, 1.75, False, None),
    (V, 1.0, True, 7.0), (M, 0.8, False, 7.0),
])
def test_measure_crossing_never_crossed_fails(wave, level, rising, after):
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(T, wave, level, rising, after=after)


# measure.integral: trapezoid, both ends interpolated

IT = np.array([0.0, 1.0, 3.0, 3.5, 6.0])
IY = np.array([0.1, 0.5, 1.4, 1.6, 0.3])


@pytest.mark.parametrize("t_from,t_to,want", [
    # y(0.4) = 0.1 + 0.4 * 0.4 = 0.26, y(5.0) = 1.6 - 0.6 * 1.3 = 0.82
    (0.4, 5.0, 0.6 * (0.26 + 0.5) / 2 + 2.0 * (0.5 + 1.4) / 2 + 0.5 * (1.4 + 1.6) / 2 + 1.5 * (1.6 + 0.82) / 2),
    (0.4, 6.0, 0.6 * (0.26 + 0.5) / 2 + 2.0 * (0.5 + 1.4) / 2 + 0.5 * (1.4 + 1.6) / 2 + 2.5 * (1.6 + 0.3) / 2),
    (4.0, 5.5, 1.5 * ((1.6 - 0.2 * 1.3) + (1.6 - 0.8 * 1.3)) / 2),  # both ends in the last interval
])
def test_measure_integral_off_the_samples(t_from, t_to, want):
    assert measure.integral(IT, IY, t_from, t_to) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("t_from,t_to,match", [
    (5.0, 0.4, "reversed"), (-0.1, 5.0, "outside"), (0.4, 6.01, "outside"),
])
def test_measure_integral_refuses_a_bad_window(t_from, t_to, match):
    with pytest.raises(measure.MeasureError, match=match):
        measure.integral(IT, IY, t_from, t_to)


# measure.resample: kept samples read back by np.interp

KNOTS_T = [0.0, 0.3, 1.1, 2.0, 4.0]
KNOTS_Y = [0.0, 2.5, 1.2, 0.4, 0.05]
RT = np.unique(np.concatenate([KNOTS_T, 4.0 * np.linspace(0.0, 1.0, 40) ** 1.5]))
RY = np.interp(RT, KNOTS_T, KNOTS_Y)


def test_resample_keeps_the_ends_and_the_peak():
    y = -RY[::-1]      # peak is negative and late, so it is found by magnitude
    kept = measure.resample(RT, y, 3)
    assert list(kept) == [0, int(np.argmin(y)), RT.size - 1]


def test_resample_keeps_every_sample_of_a_short_vector():
    assert list(measure.resample(RT[:7], RY[:7], 7)) == list(range(7))
    assert list(measure.resample(RT[:7], RY[:7], 40)) == list(range(7))


@pytest.mark.parametrize("n", [0, 2])
def test_resample_needs_three_points(n):
    with pytest.raises(measure.MeasureError, match="at least 3"):
        measure.resample(RT, RY, n)


@pytest.mark.parametrize("n", [5, 6, 9])
@pytest.mark.parametrize("at,want", [
    (0.1, 2.5 * 0.1 / 0.3),                        # first kept interval
    (0.7, 2.5 + (0.4 / 0.8) * (1.2 - 2.5)),
    (1.55, 1.2 + (0.45 / 0.9) * (0.4 - 1.2)),
    (3.0, 0.4 + (1.0 / 2.0) * (0.05 - 0.4)),       # last kept interval
    (3.9, 0.4 + (1.9 / 2.0) * (0.05 - 0.4)),
])
def test_resample_reads_back_a_piecewise_linear_vector(n, at, want):
    kept = measure.resample(RT, RY, n)
    assert len(kept) <= n and at not in RT[kept]
    assert np.interp(at, RT[kept], RY[kept]) == pytest.approx(want, rel=1e-12)


# consistency.integrate, measure.crossing and consistency.sample_past: OpenSTA's integrated CCS voltage

def test_consistency_integrate_by_hand():
    v = consistency.integrate([0.0, 1.0, 3.0, 3.5], [0.2, 0.6, 0.1, 0.4], 2.0, 0.3)
    want = [0.3, 0.3 + 1.0 * 0.8 / 2 / 2.0, 0.3 + (0.4 + 2.0 * 0.7 / 2) / 2.0,
            0.3 + (0.4 + 0.7 + 0.5 * 0.5 / 2) / 2.0]
    assert v == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("wave,level,rising,want", [
    (V, 0.2, True, (0.0 + 1.0 * (0.2 - 0.1) / (0.5 - 0.1), 1)),       # first interval
    (V, 1.0, True, (1.0 + 2.0 * (1.0 - 0.5) / (1.4 - 0.5), 2)),       # middle, first of two
    (V, 1.65, True, (6.8 + 0.7 * (1.65 - 0.9) / (1.7 - 0.9), 6)),     # last interval
    (M, 1.6, False, (0.0 + 1.0 * (1.6 - 1.7) / (1.3 - 1.7), 1)),
    (M, 0.8, False, (1.0 + 2.0 * (0.8 - 1.3) / (0.4 - 1.3), 2)),
    (M, 0.15, False, (6.8 + 0.7 * (0.15 - 0.9) / (0.1 - 0.9), 6)),
])
def test_crossing_and_the_sample_past_it(wave, level, rising, want):
    got = measure.crossing(T, wave, level, rising)
    assert consistency.sample_past(T, got) == want[1] and got == pytest.approx(want[0], rel=1e-12)


def test_crossing_from_the_start_or_never():
    # a waveform already past the level at its first sample has no crossing; the integrated
    # voltage of the consistency check starts at its rail, so it never meets this case
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(T, V, 0.05, True)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(T, V, 1.8, True)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(T, M, 0.05, False)
