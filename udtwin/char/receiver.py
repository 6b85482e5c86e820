"""receiver_capacitance1/2 fitted by time on a reference driver: a ramp of half the index slew
through a resistor into the pin. A linear capacitor behind the same driver has a closed form;
C1 is the one that crosses the input threshold at the real pin's time, C2 the one that, after C1
up to that threshold, gives the real pin's transition."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..errors import UdtwinError
from .measure import Thresholds

# the two copies of a point place the pin's transition at these shares of the index slew
BRACKET = (0.8, 1.25)
WIDER = (0.6, 1.6)          # the one rerun of a point whose copies missed the slew
SOURCE_SHARE = 0.5          # the reference ramp's own thresholded time, over the index slew
ROOT_REL = 1e-9             # the fit's own tolerance on time, relative
C_LOW, C_HIGH = 1e-20, 1e-9  # F: the search range of every fitted capacitance


class FitError(UdtwinError, ValueError):
    """A point whose waveform no linear capacitance behind the driver reproduces."""


@dataclass(frozen=True)
class Levels:
    """The edge's thresholds as progress from its first rail (0) to its last (1)."""
    near: float
    mid: float
    far: float

    @classmethod
    def of(cls, th: Thresholds, rising: bool) -> "Levels":
        lo, hi, mid = th.slew_lower_pct / 100, th.slew_upper_pct / 100, th.input_pct / 100
        if rising:
            return cls(lo, mid, hi)
        return cls(1 - hi, 1 - mid, 1 - lo)


def _advance(u0: float, t0: float, tau: float, ramp: float, target: float) -> float:
    """Time at which the node reaches progress `target` from (t0, u0) with time constant tau,
    behind a source that rises linearly from 0 at time 0 to 1 at `ramp` and stays there."""
    if target <= u0:
        return t0
    if target >= 1:
        raise FitError(f"progress {target} is never reached behind a source that ends at 1")
    if t0 < ramp:
        k = 1 / ramp
        a = u0 - k * t0 + k * tau

        def u(t):
            return k * t - k * tau + a * math.exp(-(t - t0) / tau)

        end = u(ramp)
        if end >= target:
            # inside the ramp: u is increasing and convex in t once u < source, so Newton from the
            # right end converges from above; bisection keeps it bracketed
            lo, hi = t0, ramp
            t = ramp
            for _ in range(200):
                f = u(t) - target
                if abs(f) < 1e-13 or hi - lo <= ROOT_REL * ramp:
                    return t
                if f > 0:
                    hi = t
                else:
                    lo = t
                slope = (k * t - u(t)) / tau
                step = t - f / slope if slope > 0 else (lo + hi) / 2
                t = step if lo < step < hi else (lo + hi) / 2
            raise FitError(f"no crossing of {target} found inside the source ramp")
        u0, t0 = end, ramp
    return t0 + tau * math.log((1 - u0) / (1 - target))


def crossing_time(level: float, c1: float, c2: float, r: float, ramp: float, mid: float) -> float:
    """Time from the start of the source ramp (full swing over `ramp` s) at which a node behind `r`
    ohm reaches progress `level`, its capacitance c1 (F) below progress `mid` and c2 above."""
    if min(c1, c2, r, ramp) <= 0:
        raise FitError(f"c1 {c1}, c2 {c2}, r {r}, ramp {ramp}: each must be positive")
    if level <= mid:
        return _advance(0.0, 0.0, r * c1, ramp, level)
    t_mid = _advance(0.0, 0.0, r * c1, ramp, mid)
    return _advance(mid, t_mid, r * c2, ramp, level)


def transition(levels: Levels, c1: float, c2: float, r: float, ramp: float) -> float:
    return (crossing_time(levels.far, c1, c2, r, ramp, levels.mid)
            - crossing_time(levels.near, c1, c2, r, ramp, levels.mid))


def _solve(f, target: float, what: str, lo: float = C_LOW, hi: float = C_HIGH) -> float:
    """x in [lo, hi] (log scale) where the increasing f(x) equals target."""
    f_lo, f_hi = f(lo) - target, f(hi) - target
    if f_lo > 0 or f_hi < 0:
        raise FitError(f"{what}: no value in {lo:.3g} .. {hi:.3g} gives {target:.6g} "
                       f"(the range gives {f_lo + target:.6g} .. {f_hi + target:.6g})")
    a, b = math.log(lo), math.log(hi)
    fa, fb = f_lo, f_hi
    side = 0
    for _ in range(300):
        # Illinois false position on log x
        x = (a * fb - b * fa) / (fb - fa) if fb != fa else (a + b) / 2
        fx = f(math.exp(x)) - target
        if abs(fx) <= ROOT_REL * abs(target) or b - a < 1e-13:
            return math.exp(x)
        if fx > 0:
            b, fb = x, fx
            if side == -1:
                fa /= 2
            side = -1
        else:
            a, fa = x, fx
            if side == 1:
                fb /= 2
            side = 1
    raise FitError(f"{what}: no convergence")


def fit(t50: float, slew: float, r: float, ramp: float, levels: Levels) -> tuple[float, float]:
    """(C1, C2) in F behind a source ramp of `ramp` s (full swing) through `r` ohm, from the real
    pin's time to the input threshold `t50` (s, from the ramp's start) and its transition `slew`
    (s, near to far threshold)."""
    if t50 <= levels.mid * ramp:
        raise FitError(f"the pin crosses its threshold {t50 * 1e12:.4g} ps after the ramp's start, before "
                       f"the source itself ({levels.mid * ramp * 1e12:.4g} ps)")
    c1 = _solve(lambda c: crossing_time(levels.mid, c, c, r, ramp, levels.mid), t50, "C1")
    c2 = _solve(lambda c: transition(levels, c1, c, r, ramp), slew, "C2")
    return c1, c2


def resistor(levels: Levels, c1: float, c2: float, ramp: float, slew: float) -> float:
    """The resistor (ohm) that gives a pin of (c1, c2) the transition `slew` (s) behind the ramp."""
    return _solve(lambda r: transition(levels, c1, c2, r, ramp), slew, "resistor", 1e-3, 1e12)


def interpolate(copies: list[tuple[float, float, float]], slew: float) -> tuple[float, float]:
    """(C1, C2) at the index slew, linear in the pin's transition between two copies, each
    (transition, C1, C2); the copies must bracket the slew."""
    if len(copies) != 2:
        raise FitError(f"{len(copies)} copies; the fit interpolates between two")
    (ta, c1a, c2a), (tb, c1b, c2b) = sorted(copies)
    if not ta <= slew <= tb or ta == tb:
        raise FitError(f"the copies' transitions {ta * 1e12:.5g} and {tb * 1e12:.5g} ps do not bracket the "
                       f"slew {slew * 1e12:.5g} ps")
    w = (slew - ta) / (tb - ta)
    return c1a + w * (c1b - c1a), c2a + w * (c2b - c2a)


def bilinear(xs: list[float], ys: list[float], table: list[list[float]], x: float, y: float) -> float:
    """table[i][j] at (xs[i], ys[j]), read at (x, y) inside the grid, linear along each axis."""
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise FitError(f"({x:.6g}, {y:.6g}) lies outside the table's {xs[0]:.6g} .. {xs[-1]:.6g} by "
                       f"{ys[0]:.6g} .. {ys[-1]:.6g}")
    i = min(max(0, _place(xs, x)), len(xs) - 2)
    j = min(max(0, _place(ys, y)), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def _place(axis: list[float], x: float) -> int:
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            return k
    return len(axis) - 2


# the points of a receiver pass

SETTLE_SHARE = 3          # the transient runs this many times the slower copy's expected time to its far threshold
# A receiver whose output kicks charge back into the pin can turn the pin round for a moment (a
# bump) near its far threshold: where the bump comes before the far crossing, the crossing waits
# for it and the transition jumps (hdll mux2i_1 A0 falling: 992 ps at 265 kOhm, 1259 ps at
# 275 kOhm). A turn of more than REVERSAL_PCT of the supply counts.
REVERSAL_PCT = 0.05
# behind a linear capacitor the pin's transition grows more slowly than its resistor (elasticity
# below 1), and to about 1.2 where the receiver's Miller charge grows with the resistor
JUMP_ELASTICITY = 1.5
SAME_OHM = 1e-3            # copies whose resistors differ by less than this share are one copy


def ohms_for(levels: Levels, c1: float, c2: float, ramp: float, slew: float, shares: tuple[float, float]) -> dict:
    return {copy: resistor(levels, c1, c2, ramp, share * slew) for copy, share in zip("ab", shares)}


def point(view, a_i: int, edge: str, slew_ns: float, load_pf: float, c_out: float, guess: tuple[float, float],
          point_id: str, file: str, shares: tuple[float, float] = BRACKET, ohms: dict | None = None) -> dict:
    """One receiver point: the arc's side inputs and controls as its delay point has them, the related
    pin behind a ramp of SOURCE_SHARE of the slew through each copy's resistor, each copy's output at
    the load. guess: the pin's (C1, C2) in F that place the resistors, unless `ohms` names them."""
    from .plan import T0, point as delay_point
    arc = view.arcs[a_i]
    base = delay_point(view, a_i, edge, slew_ns * SOURCE_SHARE, load_pf, c_out, point_id, file)
    spec = base["spec"]
    slew = slew_ns * 1e-9
    ramp = view.th.ramp_time(slew * SOURCE_SHARE)
    levels = Levels.of(view.th, spec.in_rise)
    if ohms is None:
        ohms = ohms_for(levels, *guess, ramp, slew * view.th.derate, shares)
    slowest = max(crossing_time(levels.far, *guess, r, ramp, levels.mid) for r in ohms.values())
    tstop = T0 + SETTLE_SHARE * slowest
    return {"id": point_id, "arc": a_i, "edge": edge, "pin": arc.related_pin, "pwl": base["pwl"],
            "ohms": ohms, "cext": spec.cext, "slew": slew, "load": load_pf, "ramp": ramp, "in_rise": spec.in_rise,
            "guess": list(guess), "tstop": tstop, "tstep": tstop / 1000, "tmax": tstop / 50, "file": file}


def measure(w: dict, pt: dict, th: Thresholds) -> dict:
    """Each copy's resistor, the pin's time to the input threshold from the ramp's start, its
    transition (table convention) and the (C1, C2) fitted on them, F and s."""
    from .measure import crossing
    from .plan import T0
    rising = pt["in_rise"]
    levels = Levels.of(th, rising)
    vdd = th.vdd

    def volts(progress):
        return progress * vdd if rising else (1 - progress) * vdd

    copies = []
    for copy in ("a", "b"):
        v = w[f"v({copy}_{pt['pin'].lower()})"]
        t = w["time"]
        t_near = crossing(t, v, volts(levels.near), rising)
        t_mid = crossing(t, v, volts(levels.mid), rising)
        t_far = crossing(t, v, volts(levels.far), rising)
        slew = (t_far - t_near) / th.derate
        c1, c2 = fit(t_mid - T0, t_far - t_near, pt["ohms"][copy], pt["ramp"], levels)
        copies.append({"ohm": pt["ohms"][copy], "t50": t_mid - T0, "transition": slew, "c1": c1, "c2": c2,
                       "turned": turned(t, v, t_mid, t_far, rising, REVERSAL_PCT / 100 * vdd)})
    return {"copies": copies}


def turned(t, v, t_from: float, t_to: float, rising: bool, tol: float) -> bool:
    """Whether the pin turns back by more than `tol` volts between t_from and t_to."""
    inside = (t >= t_from) & (t <= t_to)
    x = v[inside] if rising else -v[inside]
    if x.size < 2:
        return False
    return bool(np.max(np.maximum.accumulate(x) - x) > tol)


def settle(copies: list[dict], slew: float, final: bool = False) -> dict:
    """The point's (C1, C2) at the index slew from its copies (each as `measure` gives it): between
    the two neighbours in resistor whose transitions bracket it. Where one of them turned before its
    far crossing and the other did not, the pin's transition may jump between them. Before the
    rerun (not `final`) that is reported as a jump, so the rerun places two copies between them; at
    the end it is a jump only if their transitions grow faster than JUMP_ELASTICITY times their
    resistors (a turn that fades out as the pin slows moves the crossing smoothly). Across a jump
    nothing is interpolated, and the copy nearest the slew gives the pair, marked so."""
    ordered = []
    for c in sorted(copies, key=lambda c: c["ohm"]):
        # a rerun's copy may repeat a resistor of the first run; one of them is kept
        if not ordered or c["ohm"] > ordered[-1]["ohm"] * (1 + SAME_OHM):
            ordered.append(c)
    spread = ", ".join(f"{c['transition'] * 1e12:.5g} ps at {c['ohm'] / 1e3:.5g} kOhm" for c in ordered)
    if any(b["transition"] <= a["transition"] for a, b in zip(ordered, ordered[1:])):
        raise FitError(f"the pin's transition does not grow with the resistor ({spread})")
    for a, b in zip(ordered, ordered[1:]):
        if a["transition"] <= slew <= b["transition"]:
            break
    else:
        side = "short" if ordered[0]["transition"] > slew else "long"
        raise FitError(f"no copy on the {side} side of the slew {slew * 1e12:.5g} ps ({spread})")
    if a["turned"] != b["turned"]:
        elasticity = math.log(b["transition"] / a["transition"]) / math.log(b["ohm"] / a["ohm"])
        if not final or elasticity > JUMP_ELASTICITY:
            near = min((a, b), key=lambda c: abs(c["transition"] - slew))
            return {"c1": near["c1"], "c2": near["c2"], "jump": {"from": a["transition"], "to": b["transition"]}}
    c1, c2 = interpolate([(a["transition"], a["c1"], a["c2"]), (b["transition"], b["c1"], b["c2"])], slew)
    return {"c1": c1, "c2": c2, "jump": None}
