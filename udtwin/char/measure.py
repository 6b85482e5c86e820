"""Measurements of one characterisation point from one transient: SI units in, the kit's units out."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import UdtwinError

NS, PF, MA, PJ = 1e9, 1e12, 1e3, 1e12
CCS_POINTS = 40          # at most this many points a vector
SETTLE_PCT = 0.5         # a vector ends where the output is within 0.5 % of its final rail
LEAVE_PCT = 0.1          # ... and starts where it leaves its initial rail for the last time
POINT_TOL_PCT = 1.0      # a point's own input transition and load, against the intended point
DRIVEN_PCT = 15.0        # a three_state_disable starts with its output this near the driven rail


class MeasureError(UdtwinError, ValueError):
    """A point that cannot be measured: no default is written in its place."""


@dataclass
class Thresholds:
    vdd: float
    slew_lower_pct: float = 20.0
    slew_upper_pct: float = 80.0
    input_pct: float = 50.0
    output_pct: float = 50.0
    derate: float = 1.0

    def ramp_time(self, slew: float) -> float:
        """Full-swing time of a straight ramp whose thresholded time is `slew` under this header."""
        return slew * self.derate / ((self.slew_upper_pct - self.slew_lower_pct) / 100.0)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float | None = None,
             last: bool = False) -> float:
    """Time at which v crosses `level` in the given direction (linear between samples)."""
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    t0, t1, d0, d1 = t[idx], t[idx + 1], d[idx], d[idx + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        times = np.where(d1 != d0, t0 + (t1 - t0) * (-d0) / (d1 - d0), t1)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"never crosses {level:.4g} V {'rising' if rising else 'falling'}")
    return float(times[-1] if last else times[0])


def integral(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    """Trapezoid integral of y over [t_from, t_to], ends interpolated."""
    if t_to < t_from:
        raise MeasureError("integration window is reversed")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"integration window {t_from:.4g} .. {t_to:.4g} s lies outside the samples "
                           f"{t[0]:.4g} .. {t[-1]:.4g} s")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.trapezoid(yy, tt))


def resample(t: np.ndarray, y: np.ndarray, n: int = CCS_POINTS) -> np.ndarray:
    """Indices of at most n samples, chosen where the vector needs them: greedy insertion of the
    sample that the chosen ones miss most, by three measures, each against its full value:
    the current itself (against its peak); the charge of the segment it lies in (the miss times
    the segment's length); and the running charge, i.e. the output voltage, interpolated
    linearly between chosen samples as OpenSTA interpolates its integrated waveform.
    Keeps both ends and the peak."""
    if n < 3:
        raise MeasureError(f"a vector needs at least 3 points (both ends and the peak), not {n}")
    if t.size <= n:
        return np.arange(t.size)
    peak = float(np.max(np.abs(y))) or 1.0
    q = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    qfull = abs(float(q[-1])) or peak * float(t[-1] - t[0])
    chosen = {0, t.size - 1, int(np.argmax(np.abs(y)))}
    while len(chosen) < n:
        idx = np.array(sorted(chosen))
        miss = np.abs(np.interp(t, t[idx], y[idx]) - y)
        seg = np.searchsorted(t[idx], t, side="right").clip(1, idx.size - 1)
        span = t[idx][seg] - t[idx][seg - 1]
        vmiss = np.abs(np.interp(t, t[idx], q[idx]) - q)
        err = np.maximum.reduce([miss / peak, miss * span / qfull, vmiss / qfull])
        err[idx] = -1.0
        k = int(np.argmax(err))
        if err[k] <= 0:
            break
        chosen.add(k)
    return np.array(sorted(chosen))


def distinct_times(t: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The samples whose times stay apart at the seven digits written: a sample that would print
    as its neighbour goes (the last one stays), since OpenSTA refuses a time axis that does not
    increase."""
    shown = np.array(written(t * NS))
    keep = [0]
    for k in range(1, t.size):
        if shown[k] > shown[keep[-1]]:
            keep.append(k)
        elif k == t.size - 1:
            keep[-1] = k
    if len(keep) > 1 and shown[keep[-1]] <= shown[keep[-2]]:
        raise MeasureError(f"a CCS vector's last times {shown[keep[-2]]} and {shown[keep[-1]]} ns print alike")
    return t[keep], y[keep]


def written(values: np.ndarray) -> list[float]:
    """A vector at the seven significant digits the Liberty writer prints, so the job tables hold
    no more than the library will."""
    return [float(f"{x:.7g}") for x in values]


@dataclass
class PointSpec:
    slew: float          # index_1, s (table convention)
    load: float          # index_2, F (total_output_net_capacitance)
    cext: float          # F placed in the deck (index less the pin's own capacitance)
    t0: float            # s, start of the input ramp
    in_rise: bool
    out_rise: bool
    timing_type: str = "combinational"
    disable_pct: float | None = None   # three_state_disable: the output has moved this share of the supply


def measure_point(w: dict[str, np.ndarray], spec: PointSpec, th: Thresholds, in_pin: str, out_pin: str,
                  supplies: dict[str, float]) -> dict:
    """All figures of one point from its wrdata columns `w`."""
    t = w["time"]
    vin = w[f"v({in_pin.lower()})"]
    vout = w[f"v({out_pin.lower()})"]
    iload = w[f"i(vload_{out_pin.lower()})"]
    iin = -w[f"i(v{in_pin.lower()})"]          # current into the cell's input pin
    vdd = th.vdd
    lo, hi = th.slew_lower_pct / 100 * vdd, th.slew_upper_pct / 100 * vdd

    # the point's own input ramp and load, against the intended point
    ti50 = crossing(t, vin, th.input_pct / 100 * vdd, spec.in_rise)
    ti_lo = crossing(t, vin, lo if spec.in_rise else hi, spec.in_rise)
    ti_hi = crossing(t, vin, hi if spec.in_rise else lo, spec.in_rise)
    slew_in = (ti_hi - ti_lo) / th.derate
    if abs(slew_in - spec.slew) > POINT_TOL_PCT / 100 * spec.slew:
        raise MeasureError(f"input transition {slew_in * NS:.5g} ns is not the point's {spec.slew * NS:.5g} ns")
    v_start, v_end = float(vout[0]), float(vout[-1])
    disable = spec.timing_type == "three_state_disable"
    # a release from 0 (cell_rise) is pulled up, from 1 down; any other point ends at its rail
    final = vdd if spec.out_rise else 0.0
    initial = 0.0 if spec.out_rise else vdd
    if abs(v_end - final) > SETTLE_PCT / 100 * vdd:
        raise MeasureError(f"output ends at {v_end:.4g} V, not within {SETTLE_PCT} % of {final} V: "
                           "the transient stops too early")
    start_tol = (DRIVEN_PCT if disable else SETTLE_PCT) / 100 * vdd
    if abs(v_start - initial) > start_tol:
        raise MeasureError(f"output starts at {v_start:.4g} V, not within {start_tol:.4g} V of its rail {initial} V")
    q_load = float(np.trapezoid(iload, t))
    c_meas = q_load / (v_end - v_start)
    if abs(c_meas - spec.cext) > POINT_TOL_PCT / 100 * spec.cext:
        raise MeasureError(f"load {c_meas * PF * 1e3:.5g} fF is not the point's {spec.cext * PF * 1e3:.5g} fF")

    # the pin's charge under the ideal ramp: segments in time order, each over its voltage step
    vi_lo, vi_hi = lo, hi
    vmid = th.input_pct / 100 * vdd
    first = vi_lo if spec.in_rise else vi_hi
    second = vi_hi if spec.in_rise else vi_lo
    t_first = crossing(t, vin, first, spec.in_rise)
    t_second = crossing(t, vin, second, spec.in_rise)
    rc1 = integral(t, iin, t_first, ti50) / (vmid - first)
    rc2 = integral(t, iin, ti50, t_second) / (second - vmid)
    cin = float(np.trapezoid(iin, t)) / ((vdd if spec.in_rise else -vdd))
    common = {"reference_time": ti50 * NS, "ideal_capacitance1": rc1 * PF, "ideal_capacitance2": rc2 * PF,
              "pin_capacitance": cin * PF, "slew_measured": slew_in * NS, "load_measured": c_meas * PF}

    if disable:
        if spec.disable_pct is None:
            raise MeasureError("a three_state_disable point names no share of the supply to time its release to")
        # three_state_disable: from the input's 50 % to where the released output has moved
        # disable_pct of the supply from its driven level toward the pull's rail
        step = spec.disable_pct / 100 * vdd
        moved = crossing(t, vout, v_start + step if spec.out_rise else v_start - step, spec.out_rise)
        # its transition is the pulled output's own, between the slew thresholds
        to_lo = crossing(t, vout, lo if spec.out_rise else hi, spec.out_rise, after=spec.t0)
        to_hi = crossing(t, vout, hi if spec.out_rise else lo, spec.out_rise, after=spec.t0)
        return {"delay": (moved - ti50) * NS, "transition": (to_hi - to_lo) / th.derate * NS,
                "driven_level": v_start, **common}

    # NLDM
    to50 = crossing(t, vout, th.output_pct / 100 * vdd, spec.out_rise, after=spec.t0)
    to_lo = crossing(t, vout, lo if spec.out_rise else hi, spec.out_rise, after=spec.t0)
    to_hi = crossing(t, vout, hi if spec.out_rise else lo, spec.out_rise, after=spec.t0)
    delay = to50 - ti50
    transition = (to_hi - to_lo) / th.derate
    ten, ninety = 0.1 * vdd, 0.9 * vdd
    t10 = crossing(t, vout, ten if spec.out_rise else ninety, spec.out_rise, after=spec.t0)
    t90 = crossing(t, vout, ninety if spec.out_rise else ten, spec.out_rise, after=spec.t0)

    # CCS: from where the output leaves its initial rail for the last time (after any Miller
    # bump) to where it is within 0.5 % of its final rail
    leave = v_start + (LEAVE_PCT / 100 * vdd if spec.out_rise else -LEAVE_PCT / 100 * vdd)
    t_start = crossing(t[t <= to50], vout[t <= to50], leave, spec.out_rise, last=True)
    settle = final - (SETTLE_PCT / 100 * vdd if spec.out_rise else -SETTLE_PCT / 100 * vdd)
    t_end = crossing(t, vout, settle, spec.out_rise, after=to50)
    inside = (t > t_start) & (t < t_end)
    tv = np.concatenate(([t_start], t[inside], [t_end]))
    iv = np.concatenate(([np.interp(t_start, t, iload)], iload[inside], [np.interp(t_end, t, iload)]))
    # a pin with its own capacitance: the written current charges the whole index, as OpenSTA reads it
    iv = iv * (spec.load / spec.cext)
    keep = resample(tv, iv)
    tv, iv = distinct_times(tv[keep], iv[keep])

    # energy from the supplies, less leakage and the load's C*V^2 where they charge it
    p_sup = sum(-volts * w[f"i(v{name.lower()})"] for name, volts in supplies.items())
    e_sup = float(np.trapezoid(p_sup, t))
    leak = float(p_sup[-1])
    e_int = e_sup - leak * (t[-1] - t[0]) - (spec.load * vdd * vdd if spec.out_rise else 0.0)

    return {
        "delay": delay * NS, "transition": transition * NS,
        "t10_90": (t90 - t10) * NS,
        "ccs_time": written(tv * NS), "ccs_current": written(iv * MA),
        "internal_power": e_int * PJ,
        **common,
    }
