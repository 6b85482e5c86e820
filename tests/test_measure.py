"""Tests of udtwin.measure on synthetic waveforms (numpy arrays shaped like ngspice wrdata).

The synthetic point: an ideal input ramp on pin A (linear input capacitance CIN, so
i(va) = -CIN dv/dt), an output Y that answers with an exponential step of time constant TAU
starting D0 after the input's 50 % crossing, charging the load C, i(vload_y) = C dv/dt, and a
supply VPWR that delivers the load's charge (rising output only), a short-circuit charge QSC and a
leakage current. Every expected figure below is written from these formulas, by hand.
No ngspice is run in this file.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from udtwin.verify.charge import CHARGE_REL
from udtwin.char.measure import (CCS_POINTS, DRIVEN_PCT, MeasureError, PointSpec, Thresholds, crossing, integral,
                            measure_point, resample)

VDD = 1.8
T0 = 50e-12      # s, start of the input ramp
SLEW = 100e-12   # s, the point's input transition (index_1)
C = 10e-15       # F, load
CIN = 2e-15      # F, linear input capacitance
TAU = 40e-12     # s, output time constant
D0 = 5e-12       # s, output starts this long after the input's 50 % crossing
QSC = 5e-15      # C, short-circuit charge from VPWR, a Gaussian at the output edge
ILEAK = 1e-9     # A, leakage from VPWR
EPS = 1e-18      # s, the twin of a sample at a corner, so steps in current integrate exactly
HD = Thresholds(vdd=VDD)                 # 20/80, 50/50, derate 1.0
HDLL = Thresholds(vdd=VDD, derate=0.75)  # the hdll header's derate


# crossing


def test_crossing_rising_and_falling_interpolate_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 0.6, 0.0])
    assert crossing(t, v, 0.5, rising=True) == pytest.approx(1.0 + 0.3 / 0.8)
    assert crossing(t, v, 0.5, rising=False) == pytest.approx(3.0 + 0.1 / 0.6)


def test_crossing_after_and_last_pick_the_later_crossings():
    t = np.arange(7.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 1.0])   # rises through 0.5 at 0.5, 2.5, 4.5
    assert crossing(t, v, 0.5, True) == pytest.approx(0.5)
    assert crossing(t, v, 0.5, True, last=True) == pytest.approx(4.5)
    assert crossing(t, v, 0.5, True, after=1.2) == pytest.approx(2.5)
    assert crossing(t, v, 0.5, True, after=3.2) == pytest.approx(4.5)
    assert crossing(t, v, 0.5, False, after=1.2) == pytest.approx(1.5)
    assert crossing(t, v, 0.5, False, after=2.2) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, True, after=5.0)


def test_crossing_after_never_returns_an_earlier_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])     # rises through 0.5 at 0.5 and at 2.5
    assert crossing(t, v, 0.5, True, after=0.7) == pytest.approx(2.5)


def test_crossing_never_crossed_raises():
    t = np.arange(5.0)
    v = np.array([0.0, 0.3, 0.6, 0.9, 1.0])
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(t, v, 1.2, rising=True)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(t, v, 0.5, rising=False)       # crossed, but only rising


def test_crossing_in_the_last_interval_is_interpolated_at_the_right_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 7.0])
    v = np.array([0.0, 0.0, 0.1, 0.1, 1.1])
    # last interval 3..7 goes 0.1 -> 1.1: 0.85 is reached 0.75 of the way, at 6.0
    assert crossing(t, v, 0.85, True) == pytest.approx(6.0)
    assert crossing(t, 1.1 - v, 1.1 - 0.85, False) == pytest.approx(6.0)


# integral


def test_integral_reversed_window_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="reversed"):
        integral(t, t, 0.6, 0.4)


def test_integral_window_with_both_ends_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = 2.0 * t + 1.0                     # linear: trapezoid with interpolated ends is exact
    a, b = 0.25, 3.5
    assert integral(t, y, a, b) == pytest.approx((b * b + b) - (a * a + a))
    # both ends inside one interval, no sample between them
    assert integral(t, y, 1.2, 1.7) == pytest.approx((1.7 ** 2 + 1.7) - (1.2 ** 2 + 1.2))


def test_integral_window_past_the_samples_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        integral(t, np.ones_like(t), 0.5, 2.0)


# resample


def test_resample_short_vector_is_kept_whole():
    t = np.linspace(0, 1e-9, 25)
    assert list(resample(t, np.sin(t * 1e10))) == list(range(25))


def test_resample_at_most_40_and_keeps_both_ends_and_the_peak():
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 1e-9, 3000))
    y = rng.normal(size=3000) * 1e-3
    y[1234] = -9e-3                        # the peak of |y|, negative
    keep = resample(t, y)
    assert len(keep) <= CCS_POINTS == 40
    assert keep[0] == 0 and keep[-1] == t.size - 1 and 1234 in keep
    assert np.all(np.diff(keep) > 0)


def test_resample_never_returns_more_than_n():
    t = np.linspace(0, 1, 100)
    y = np.exp(-((t - 0.5) / 0.1) ** 2)
    assert len(resample(t, y, n=3)) == 3
    with pytest.raises(MeasureError):     # both ends and the peak do not fit in 2
        resample(t, y, n=2)


def test_resample_puts_points_at_the_knee():
    t = np.linspace(0, 1e-9, 2001)
    tk = 0.8e-9
    k = int(np.searchsorted(t, tk))          # the knee's sample, 1600
    # the peak is at t = 0; a long linear stretch down to the knee, then a sharp exponential fall
    y = np.where(t <= tk, 1e-3 * (1 - 0.8 * t / tk), 0.2e-3 * np.exp(-(t - tk) / 5e-12))
    keep = resample(t, y)
    assert len(keep) <= 40
    assert k in keep
    near = keep[(keep >= k) & (keep <= k + 20)]          # within 10 ps (two time constants) of the knee
    stretch = keep[keep <= k - 40]                       # 780 ps of straight line
    assert len(near) >= 10
    assert np.max(np.diff(near)) <= 3                    # at the knee: every few samples
    assert np.min(np.diff(stretch)) >= 25                # along the line: sparse


def test_resample_running_charge_within_1pct_on_a_smooth_pulse():
    t = np.linspace(0, 1e-9, 3001)
    y = 1e-3 * np.exp(-((t - 0.3e-9) / 0.08e-9) ** 2) * (1 + 0.5 * np.sin(t / 0.1e-9))
    keep = resample(t, y)
    assert len(keep) <= 40

    def running(tt, yy):
        return np.concatenate(([0.0], np.cumsum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))))

    q = running(t, y)
    # the chosen points' current, interpolated linearly (as OpenSTA reads a vector), integrated
    qi = running(t, np.interp(t, t[keep], y[keep]))
    assert np.max(np.abs(qi - q)) <= 0.01 * q[-1]
    # the chosen points' own running charge, interpolated linearly between them
    qc = np.interp(t, t[keep], running(t[keep], y[keep]))
    assert np.max(np.abs(qc - q)) <= 0.01 * q[-1]


# Thresholds


def test_ramp_time_hd_and_hdll():
    s = 0.3e-9
    assert HD.ramp_time(s) == pytest.approx(s / 0.6)
    assert HDLL.ramp_time(s) == pytest.approx(1.25 * s)


# measure_point


def synth(in_rise=False, out_rise=True, th=HD, slew=SLEW, c_actual=C, miller_in=0.0, bump=0.0,
          glitch=0.0, start_off=0.0, settle_taus=14.0, n=4000):
    """wrdata columns of one synthetic point (see the module doc). miller_in: extra input charge
    (C, signed with the edge) in the second receiver segment; bump: height (V) of an output dip
    against its edge before the edge; glitch: a small blip (V) with the edge before that dip;
    start_off: the output held this far (V) off its initial rail until its edge."""
    T = th.ramp_time(slew)
    a, b = (0.0, VDD) if in_rise else (VDD, 0.0)
    ti50 = T0 + T / 2
    t_on = ti50 + D0
    t_end = t_on + settle_taus * TAU
    corners = [T0, T0 + T, t_on]
    t = np.unique(np.concatenate((np.linspace(0, t_end, n), corners, [x + EPS for x in corners])))
    slope_at = lambda x: np.where((x > T0) & (x < T0 + T), (b - a) / T, 0.0)  # noqa: E731
    vin = np.clip(a + (b - a) * (t - T0) / T, min(a, b), max(a, b))
    iin = CIN * slope_at(t - EPS / 2)          # into the pin: left derivative at a corner, right at its twin
    if miller_in:
        # a smooth bump of charge miller_in inside the second segment, in time order
        lo_t, hi_t = ti50, T0 + T * (th.slew_upper_pct / 100 if in_rise else 1 - th.slew_lower_pct / 100)
        w = hi_t - lo_t
        x = np.clip((t - lo_t) / w, 0, 1)
        iin = iin + miller_in * (2 / w) * np.sin(np.pi * x) ** 2

    sgn = 1.0 if out_rise else -1.0
    v0 = 0.0 if out_rise else VDD
    x = np.clip((t - t_on) / TAU, 0, None)
    dx = np.where(t - EPS / 2 > t_on, 1.0 / TAU, 0.0)
    span = VDD - start_off
    vout = v0 + sgn * start_off + sgn * span * (1 - np.exp(-x))
    dv = sgn * span * np.exp(-x) * dx
    if bump:      # Miller dip against the edge, W = 40 ps, ending 20 ps before the edge
        W, tb = 40e-12, t_on - 60e-12
        u = np.clip((t - tb) / W, 0, 1)
        vout = vout - sgn * bump * np.sin(np.pi * u) ** 2
        dv = dv - sgn * bump * (np.pi / W) * np.sin(2 * np.pi * u) * ((t > tb) & (t < tb + W))
    if glitch:    # a blip with the edge, 10 ps wide, ending before the dip
        W, tg = 10e-12, t_on - 80e-12
        u = np.clip((t - tg) / W, 0, 1)
        vout = vout + sgn * glitch * np.sin(np.pi * u) ** 2
        dv = dv + sgn * glitch * (np.pi / W) * np.sin(2 * np.pi * u) * ((t > tg) & (t < tg + W))
    iload = c_actual * dv
    isc = QSC / (10e-12 * math.sqrt(math.pi)) * np.exp(-((t - t_on) / 10e-12) ** 2)
    ivpwr = -((iload if out_rise else 0.0) + isc + ILEAK)
    w = {"time": t, "v(a)": vin, "v(y)": vout, "i(vload_y)": iload, "i(va)": -iin, "i(vvpwr)": ivpwr}
    spec = PointSpec(slew=slew, load=C, cext=C, t0=T0, in_rise=in_rise, out_rise=out_rise)
    return w, spec, {"ti50": ti50, "t_on": t_on, "T": T}


def run(w, spec, th=HD):
    return measure_point(w, spec, th, "A", "Y", {"VPWR": VDD})


EDGES = [(False, True), (True, False), (True, True), (False, False)]   # (in_rise, out_rise)


@pytest.mark.parametrize("in_rise,out_rise", EDGES)
@pytest.mark.parametrize("th", [HD, HDLL], ids=["hd", "hdll"])
def test_delay_and_transition_as_computed_by_hand(in_rise, out_rise, th):
    w, spec, k = synth(in_rise, out_rise, th=th)
    r = run(w, spec, th)
    assert r["reference_time"] == pytest.approx((T0 + th.ramp_time(SLEW) / 2) * 1e9, rel=1e-9)
    assert r["delay"] == pytest.approx((D0 + TAU * math.log(2)) * 1e9, rel=1e-4)
    assert r["transition"] == pytest.approx(TAU * math.log(4) / th.derate * 1e9, rel=1e-4)
    assert r["t10_90"] == pytest.approx(TAU * math.log(9) * 1e9, rel=1e-4)
    assert r["slew_measured"] == pytest.approx(SLEW * 1e9, rel=1e-9)
    assert r["load_measured"] == pytest.approx(C * 1e12, rel=1e-5)


@pytest.mark.parametrize("in_rise", [True, False])
@pytest.mark.parametrize("factor,ok", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_input_transition_off_the_point(in_rise, factor, ok):
    w, spec, _ = synth(in_rise, not in_rise, slew=SLEW * factor)
    spec.slew = SLEW
    if ok:
        assert run(w, spec)["slew_measured"] == pytest.approx(SLEW * factor * 1e9)
    else:
        with pytest.raises(MeasureError, match="input transition"):
            run(w, spec)


@pytest.mark.parametrize("factor,ok", [(1.0101, False), (1.0099, True), (0.9899, False), (0.9901, True)])
def test_load_off_the_point(factor, ok):
    w, spec, _ = synth(c_actual=C * factor)
    if ok:
        assert run(w, spec)["load_measured"] == pytest.approx(C * factor * 1e12, rel=1e-5)
    else:
        with pytest.raises(MeasureError, match="load"):
            run(w, spec)


@pytest.mark.parametrize("out_rise", [True, False])
def test_output_not_settled_at_the_end_raises(out_rise):
    # e^-x left of the swing at the end: 0.51 % raises, 0.49 % passes
    w, spec, _ = synth(not out_rise, out_rise, settle_taus=math.log(1 / 0.0051))
    with pytest.raises(MeasureError, match="stops too early"):
        run(w, spec)
    w, spec, _ = synth(not out_rise, out_rise, settle_taus=math.log(1 / 0.0049))
    run(w, spec)


@pytest.mark.parametrize("out_rise", [True, False])
def test_output_starting_off_its_rail_raises(out_rise):
    w, spec, _ = synth(not out_rise, out_rise, start_off=0.0051 * VDD)
    with pytest.raises(MeasureError, match="starts at"):
        run(w, spec)


@pytest.mark.parametrize("out_rise", [True, False])
def test_output_starting_just_inside_its_rail_limit_passes(out_rise):
    w, spec, _ = synth(not out_rise, out_rise, start_off=0.003 * VDD)
    run(w, spec)


@pytest.mark.parametrize("in_rise", [True, False])
def test_receiver_and_pin_capacitance_of_a_linear_input(in_rise):
    w, spec, _ = synth(in_rise, not in_rise)
    r = run(w, spec)
    assert r["ideal_capacitance1"] == pytest.approx(CIN * 1e12, rel=1e-6)
    assert r["ideal_capacitance2"] == pytest.approx(CIN * 1e12, rel=1e-6)
    assert r["pin_capacitance"] == pytest.approx(CIN * 1e12, rel=1e-6)


@pytest.mark.parametrize("in_rise", [True, False])
def test_receiver_capacitance_segments_in_time_order(in_rise):
    # extra input charge only in the second segment in time: 50->80 % rising, 50->20 % falling
    q = 0.5e-15 * (1 if in_rise else -1)
    w, spec, _ = synth(in_rise, not in_rise, miller_in=q)
    r = run(w, spec)
    assert r["ideal_capacitance1"] == pytest.approx(CIN * 1e12, rel=1e-6)
    assert r["ideal_capacitance2"] == pytest.approx((CIN + abs(q) / (0.3 * VDD)) * 1e12, rel=1e-4)
    assert r["ideal_capacitance2"] > r["ideal_capacitance1"]


@pytest.mark.parametrize("in_rise,out_rise", EDGES)
def test_internal_power_subtracts_cv2_only_for_a_rising_output(in_rise, out_rise):
    w, spec, _ = synth(in_rise, out_rise)
    r = run(w, spec)
    # what is left is the short-circuit energy: the load's C*V^2 (rise) and the leakage are out
    assert r["internal_power"] == pytest.approx(VDD * QSC * 1e12, rel=2e-3)


@pytest.mark.parametrize("in_rise,out_rise", EDGES)
def test_ccs_current_sign_and_vector(in_rise, out_rise):
    w, spec, k = synth(in_rise, out_rise)
    r = run(w, spec)
    ti, cur = np.array(r["ccs_time"]), np.array(r["ccs_current"])
    assert 2 <= len(ti) <= 40 and len(ti) == len(cur)
    assert np.all(np.diff(ti) > 0)
    if out_rise:
        assert np.all(cur >= 0) and cur.max() > 0
    else:
        assert np.all(cur <= 0) and cur.min() < 0
    # the peak: C*VDD/TAU at the edge, less the 0.1 % of the swing already gone where the vector starts (mA)
    assert np.max(np.abs(cur)) == pytest.approx(0.999 * C * VDD / TAU * 1e3, rel=1e-6)
    # starts where the output leaves its rail by 0.1 %, ends within 0.5 % of the other rail
    assert ti[0] == pytest.approx((k["t_on"] + TAU * -math.log(1 - 0.001)) * 1e9, rel=1e-6)
    assert ti[-1] == pytest.approx((k["t_on"] + TAU * math.log(200)) * 1e9, rel=1e-6)


@pytest.mark.parametrize("out_rise", [True, False])
@pytest.mark.parametrize("glitch", [0.0, 0.005], ids=["bump", "blip+bump"])
def test_miller_bump_vector_starts_at_the_last_leaving_of_the_rail(out_rise, glitch):
    w, spec, k = synth(not out_rise, out_rise, bump=0.1, glitch=glitch)
    v = w["v(y)"]
    assert (v.min() < -0.05) if out_rise else (v.max() > VDD + 0.05)   # it dips against its edge first
    r = run(w, spec)
    ti = np.array(r["ccs_time"])
    # the dip ends 20 ps before the edge; the vector starts after it, where the edge leaves the rail
    assert ti[0] > (k["t_on"] - 20e-12) * 1e9
    assert ti[0] == pytest.approx((k["t_on"] + TAU * -math.log(1 - 0.001)) * 1e9, rel=1e-6)
    cur = np.array(r["ccs_current"])
    assert np.all(cur >= 0) if out_rise else np.all(cur <= 0)
    # the load check still sees C: the dip's charge goes out and comes back
    assert r["load_measured"] == pytest.approx(C * 1e12, rel=1e-5)


@pytest.mark.parametrize("column", ["v(a)", "v(y)", "i(vload_y)", "i(va)", "i(vvpwr)"])
def test_missing_column_raises(column):
    w, spec, _ = synth()
    del w[column]
    with pytest.raises(KeyError):
        run(w, spec)


# three-state points

PULL_SLOPE = VDD / 200e-12   # V/s, the released output moves in a straight line at this rate
DISABLE_PCT = 10.0


def synth_disable(v0, out_rise=False, th=HD, n=4000):
    """wrdata columns of a three_state_disable point of a buffer with enable TE_B (active low):
    TE_B rises, Z starts at its driven level v0 and, D0 after the input's 50 % crossing, moves in
    a straight line at PULL_SLOPE to the other rail (VDD for a release from 0, out_rise), where it
    stays; the load C takes i(vload_z) = C dv/dt."""
    T = th.ramp_time(SLEW)
    ti50 = T0 + T / 2
    t_on = ti50 + D0
    final = VDD if out_rise else 0.0
    t_off = t_on + abs(final - v0) / PULL_SLOPE
    t_end = t_off + 200e-12
    corners = [T0, T0 + T, t_on, t_off]
    t = np.unique(np.concatenate((np.linspace(0, t_end, n), corners, [x + EPS for x in corners])))
    vin = np.clip(VDD * (t - T0) / T, 0.0, VDD)
    iin = CIN * np.where((t - EPS / 2 > T0) & (t - EPS / 2 < T0 + T), VDD / T, 0.0)
    sgn = 1.0 if out_rise else -1.0
    vout = v0 + sgn * PULL_SLOPE * np.clip(t - t_on, 0.0, t_off - t_on)
    iload = C * sgn * PULL_SLOPE * ((t - EPS / 2 > t_on) & (t - EPS / 2 < t_off))
    w = {"time": t, "v(te_b)": vin, "v(z)": vout, "i(vload_z)": iload, "i(vte_b)": -iin,
         "i(vvpwr)": np.full_like(t, -ILEAK)}
    spec = PointSpec(slew=SLEW, load=C, cext=C, t0=T0, in_rise=True, out_rise=out_rise,
                     timing_type="three_state_disable", disable_pct=DISABLE_PCT)
    return w, spec


def run_z(w, spec, th=HD):
    return measure_point(w, spec, th, "TE_B", "Z", {"VPWR": VDD})


@pytest.mark.parametrize("out_rise", [False, True], ids=["release-from-1", "release-from-0"])
@pytest.mark.parametrize("th", [HD, HDLL], ids=["hd", "hdll"])
def test_disable_delay_to_a_tenth_of_the_supply_and_transition_between_the_slew_thresholds(out_rise, th):
    off = 0.05 * VDD
    v0 = off if out_rise else VDD - off
    w, spec = synth_disable(v0, out_rise, th=th)
    r = run_z(w, spec, th)
    # the delay ends where Z has moved 10 % of the supply from v0, not at the output threshold
    assert r["delay"] == pytest.approx((D0 + 0.1 * VDD / PULL_SLOPE) * 1e9, rel=1e-6)
    # the transition is the time between the absolute 20 % and 80 % levels, whatever v0 is
    assert r["transition"] == pytest.approx(0.6 * VDD / PULL_SLOPE / th.derate * 1e9, rel=1e-6)
    assert r["driven_level"] == pytest.approx(v0, rel=1e-12)
    assert r["reference_time"] == pytest.approx((T0 + th.ramp_time(SLEW) / 2) * 1e9, rel=1e-9)
    assert r["load_measured"] == pytest.approx(C * 1e12, rel=1e-6)
    assert r["ideal_capacitance1"] == pytest.approx(CIN * 1e12, rel=1e-6)
    # no CCS vector and no internal power: the pull resistor draws a steady current
    assert not {"ccs_time", "ccs_current", "internal_power", "t10_90"} & set(r)


@pytest.mark.parametrize("out_rise", [False, True], ids=["release-from-1", "release-from-0"])
def test_disable_output_starting_past_the_driven_limit_raises(out_rise):
    off = (DRIVEN_PCT + 0.1) / 100 * VDD
    w, spec = synth_disable(off if out_rise else VDD - off, out_rise)
    with pytest.raises(MeasureError, match="starts at"):
        run_z(w, spec)


@pytest.mark.parametrize("out_rise", [False, True], ids=["release-from-1", "release-from-0"])
def test_disable_output_starting_just_inside_the_driven_limit_passes(out_rise):
    off = (DRIVEN_PCT - 0.1) / 100 * VDD
    v0 = off if out_rise else VDD - off
    r = run_z(*synth_disable(v0, out_rise))
    assert r["driven_level"] == pytest.approx(v0, rel=1e-12)
    assert r["delay"] == pytest.approx((D0 + 0.1 * VDD / PULL_SLOPE) * 1e9, rel=1e-6)


CEXT = 0.7 * C   # F, the deck's load of an output whose own capacitance is 0.3 C


@pytest.mark.parametrize("in_rise,out_rise", EDGES)
def test_enable_ccs_current_is_written_for_the_whole_index(in_rise, out_rise):
    w, spec, _ = synth(in_rise, out_rise, c_actual=CEXT)
    spec.cext, spec.timing_type = CEXT, "three_state_enable"
    r = run(w, spec)
    assert r["load_measured"] == pytest.approx(CEXT * 1e12, rel=1e-5)
    ti, cur = np.array(r["ccs_time"]), np.array(r["ccs_current"])
    # the load current times C / CEXT: its peak, at the vector's first point, 0.1 % off the rail,
    # is 0.999 C * VDD / TAU
    assert np.max(np.abs(cur)) == pytest.approx(0.999 * C * VDD / TAU * 1e3, rel=1e-6)
    # its charge is C * VDD within the charge check's limit (the vector runs from 0.1 % off the
    # first rail to 0.5 % off the other, 99.4 %); the deck's CEXT * VDD would be 30 % short
    q = float(np.sum(0.5 * (cur[1:] + cur[:-1]) * np.diff(ti)))   # mA * ns = pC
    want = (1.0 if out_rise else -1.0) * C * VDD * 1e12
    assert abs(q - want) <= CHARGE_REL * abs(want)
    assert abs(q * CEXT / C - want) > CHARGE_REL * abs(want)


@pytest.mark.parametrize("in_rise,out_rise", EDGES)
def test_enable_internal_power_subtracts_the_whole_index_on_a_rise(in_rise, out_rise):
    w, spec, _ = synth(in_rise, out_rise, c_actual=CEXT)
    if out_rise:
        # the pin's own capacitance is inside the cell: VPWR charges it too, not through vload
        w["i(vvpwr)"] = w["i(vvpwr)"] - w["i(vload_y)"] * (C - CEXT) / CEXT
    spec.cext, spec.timing_type = CEXT, "three_state_enable"
    r = run(w, spec)
    # C * VDD^2 (the index, not the deck's CEXT) is out on a rise: the short-circuit energy is left
    assert r["internal_power"] == pytest.approx(VDD * QSC * 1e12, rel=2e-3)


def test_disable_point_without_its_share_of_the_supply_fails():
    w, spec = synth_disable(VDD - 0.05 * VDD)
    spec.disable_pct = None
    with pytest.raises(MeasureError, match="share of the supply"):
        run_z(w, spec)


def test_samples_that_print_alike_leave_the_vector_and_the_last_stays():
    from udtwin.char.measure import distinct_times
    t = np.array([0.1e-9, 0.13962170e-9, 0.139621701e-9, 0.2e-9, 0.20000000001e-9])
    y = np.arange(5.0)
    kept_t, kept_y = distinct_times(t, y)
    assert list(kept_y) == [0.0, 1.0, 4.0]
    shown = [f"{x * 1e9:.7g}" for x in kept_t]
    assert len(set(shown)) == len(shown)
