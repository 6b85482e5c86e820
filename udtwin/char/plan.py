"""The points of a job: input ramps, side levels, loads and transient lengths, and the input
states of the output-capacitance ramps and of leakage."""
from __future__ import annotations

import itertools

from . import arcs as arcs_mod
from .measure import PointSpec
from .view import CellView, Job

T0 = 50e-12              # s: every input ramp starts here, so reference_time depends on the slew alone
SETTLE_RC = 8            # output time constants after the input edge ...
R_BOUND = 20e3           # ... of a pull no weaker than this (ohm); the settle test checks it
SELF_LOAD = 5e-15        # F added to the load for that estimate
STEPS_PER_RUN = 50       # the largest step is the transient's length over this count
PRINT_STEPS = 1000
# three_state_disable: Z is pulled toward the other rail through PULL_OHM and the delay ends
# where Z has moved DISABLE_PCT of the supply from its driven level. 50 kOhm keeps the driven
# level within 9 % of its rail against the ebufn_2 drivers of both kits at tt.
PULL_OHM = 50e3
DISABLE_PCT = 10.0
# three_state_enable: Z is held at the other rail through 100 ohm until T0 / 2, then released
HOLD_SIEMENS = 1e-2
RELEASE_S = 1e-12
# output capacitance with the driver off: a straight ramp on the output, each way, forced through
# FORCE_OHM; the force resistor is FREE_OHM for the rest of the deck
PINCAP_RAMP_S = 100e-12
PINCAP_STOP_S = 1e-9
FORCE_OHM = 1.0
FREE_OHM = 1e15


def _pwl(levels: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.7e} {v:.6g}" for t, v in levels)


def plan(job: Job, view: CellView, c_out: float | None = 0.0) -> list[dict]:
    """Every point of the job, in a fixed order: arc, output edge, slew, load.

    c_out (F) is the output pin's own capacitance (three-state outputs): OpenSTA adds it to the
    net's load, so the deck places index - c_out outside the cell. None: the deck measures it
    first (the `cz` of the output-capacitance ramps) and sets each load from it."""
    if c_out is None:
        if not view.three_state:
            raise ValueError(f"{job.cell}: only a three-state output has its capacitance measured in the deck")
    elif view.three_state and c_out <= 0:
        raise ValueError(f"{job.cell}: a three-state output needs its own capacitance, not {c_out}")
    elif not view.three_state and c_out != 0:
        raise ValueError(f"{job.cell}: output capacitance {c_out} given for an output without three_state")
    elif c_out >= view.index_2[0] * 1e-12:
        raise ValueError(f"{job.cell}: output capacitance {c_out * 1e15:.4g} fF is not below the first load "
                         f"{view.index_2[0] * 1e3:.4g} fF, so no load is left outside the cell")
    return grid_points(view, c_out)


def grid_points(view: CellView, c_out: float | None, known: tuple = ((), ()), tag: str = "",
                first: int = 0) -> list[dict]:
    """Every arc, edge, slew and load of the view's grid but the (slew, load) pairs of `known`, in
    that order; ids start with `tag` and files are numbered on from `first`."""
    slews, loads = set(known[0]), set(known[1])
    points = []
    for a_i, arc in enumerate(view.arcs):
        for edge in arc.edges:
            for s_i, slew in enumerate(view.index_1):
                for l_i, load in enumerate(view.index_2):
                    if slew in slews and load in loads:
                        continue
                    made = point(view, a_i, edge, slew, load, c_out, f"{tag}{a_i}.{edge}.{s_i}.{l_i}",
                                 f"p{first + len(points)}.txt")
                    points.append({**made, "i": s_i, "j": l_i})
    return points


def point(view: CellView, a_i: int, edge: str, slew_ns: float, load_pf: float, c_out: float | None, point_id: str,
          file: str) -> dict:
    """One point: arc number a_i of the view, output edge, slew (index_1, ns) and load (index_2, pF);
    c_out as plan takes it."""
    th, vdd = view.th, view.vdd
    arc = view.arcs[a_i]
    side = dict(arc.side)
    out_rise = edge == "rise"
    # an enable or disable is made by one input edge whatever the output does
    if arc.three_state:
        in_rise = arc.timing_sense == "positive_unate"
    else:
        in_rise = out_rise if arc.timing_sense == "positive_unate" else not out_rise
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    cload = f"cload_{view.out.lower()}"
    if c_out is None:
        cext = None
        load_lines = [f"let cext = {load:.6e} - cz + czshift", f"alter {cload} = $&cext"]
    else:
        cext = load - c_out
        load_lines = [f"alter {cload} = {cext:.6e}"]
    T = th.ramp_time(slew)
    pull = PULL_OHM if arc.timing_type == "three_state_disable" else R_BOUND
    tstop = T0 + T + 0.5e-9 + SETTLE_RC * pull * (load + SELF_LOAD)
    a, b = (0.0, vdd) if in_rise else (vdd, 0.0)
    pwl = {arc.related_pin: _pwl([(0, a), (T0, a), (T0 + T, b), (1.0, b)])}
    for pin in view.inputs:
        if pin != arc.related_pin:
            level = vdd if side[pin] else 0.0
            pwl[pin] = _pwl([(0, level), (1.0, level)])
    if view.three_state:
        pwl.update(_controls(arc.timing_type, out_rise, vdd))
    return {"id": point_id, "arc": a_i, "edge": edge, "pwl": pwl, "load_lines": load_lines, "tstop": tstop,
            "tstep": tstop / PRINT_STEPS, "tmax": tstop / STEPS_PER_RUN, "file": file,
            "spec": PointSpec(slew, load, cext, T0, in_rise, out_rise, arc.timing_type,
                              DISABLE_PCT if arc.timing_type == "three_state_disable" else None)}


def added_points(view: CellView, known_1: list[float], known_2: list[float], c_out: float, tag: str,
                 first: int) -> list[dict]:
    """Every arc and edge at each (slew, load) pair of the view's grid that the known axes do not
    both hold: the points of a grid grown after the job's first pass. c_out (F) is the output's
    own capacitance as that pass measured it (0 without three_state) and the loads are the
    written ones, so each point places its index less c_out outside the cell. Ids carry `tag`;
    files are numbered on from `first`."""
    if c_out >= view.index_2[0] * 1e-12:
        raise ValueError(f"output capacitance {c_out * 1e15:.4g} fF is not below the first load "
                         f"{view.index_2[0] * 1e3:.4g} fF")
    return grid_points(view, c_out, (known_1, known_2), f"{tag}.", first)


def _controls(timing_type: str, out_rise: bool, vdd: float) -> dict[str, str]:
    """The pull element on a three-state output: conductance gpull (S, as volts) toward level lpull.
    An enable starts from the other rail, held there until T0 / 2; a disable is pulled toward the
    other rail; a combinational point has no pull."""
    other = 0.0 if out_rise else vdd
    if timing_type == "three_state_enable":
        hold = T0 / 2
        return {"gpull": _pwl([(0, HOLD_SIEMENS), (hold, HOLD_SIEMENS), (hold + RELEASE_S, 0.0), (1.0, 0.0)]),
                "lpull": _pwl([(0, other), (1.0, other)])}
    if timing_type == "three_state_disable":
        toward = vdd if out_rise else 0.0      # a release from 0 (cell_rise) is pulled up
        return {"gpull": _pwl([(0, 1 / PULL_OHM), (1.0, 1 / PULL_OHM)]),
                "lpull": _pwl([(0, toward), (1.0, toward)])}
    return {"gpull": _pwl([(0, 0.0), (1.0, 0.0)]), "lpull": _pwl([(0, 0.0), (1.0, 0.0)])}


def pincap_states(view: CellView) -> list[dict]:
    """Output capacitance with the driver off: every input state that releases the output, each
    with the output ramped up and down."""
    vdd = view.vdd
    off = arcs_mod.parse(view.three_state)
    tstop = T0 + PINCAP_RAMP_S + PINCAP_STOP_S
    states = []
    for values in itertools.product((0, 1), repeat=len(view.inputs)):
        env = dict(zip(view.inputs, values))
        if not arcs_mod.evaluate(off, env):
            continue
        when = "&".join(pin if v else f"!{pin}" for pin, v in env.items())
        for rising in (True, False):
            a, b = (0.0, vdd) if rising else (vdd, 0.0)
            states.append({"id": len(states), "when": when, "rise": rising,
                           "levels": {pin: (vdd if v else 0.0) for pin, v in env.items()},
                           "force": _pwl([(0, a), (T0, a), (T0 + PINCAP_RAMP_S, b), (1.0, b)]),
                           "tstep": tstop / PRINT_STEPS, "tstop": tstop, "tmax": tstop / STEPS_PER_RUN})
    if not states:
        raise ValueError(f"three_state {view.three_state!r} never releases the output")
    return states


def leakage_states(view: CellView) -> list[dict]:
    vdd = view.vdd
    states = []
    for values in itertools.product((0, 1), repeat=len(view.inputs)):
        env = dict(zip(view.inputs, values))
        levels = {pin: (vdd if v else 0.0) for pin, v in env.items()}
        when = "&".join(pin if v else f"!{pin}" for pin, v in env.items())
        states.append({"env": env, "when": when, "levels": levels})
    return states
