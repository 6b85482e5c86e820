"""A released output's own capacitance: from the charge of the deck's ramps, and the shift of the
load grid where it is not below the kit's first load."""
from __future__ import annotations

from .view import CellView


def output_capacitance(states: list[dict], charges: dict[int, float], vdd: float, cz: float) -> dict:
    """capacitance, rise_capacitance, fall_capacitance (pF) of a released output: the charge into it
    over each ramp (the deck echoes the integral of its force source's current, which flows out of the
    output) over the swing, averaged over the releasing states; the deck's own mean `cz` (F) must agree."""
    if sorted(charges) != [state["id"] for state in states]:
        raise ValueError(f"{len(charges)} of {len(states)} ramps reported")
    caps = {state["id"]: (-charges[state["id"]] / vdd if state["rise"] else charges[state["id"]] / vdd)
            for state in states}
    bad = [f"{state['when']} {'rise' if state['rise'] else 'fall'} {caps[state['id']] * 1e15:.4g} fF"
           for state in states if not caps[state["id"]] > 0]
    if bad:
        raise ValueError(f"not positive: {', '.join(bad)}")
    rises = [state["id"] for state in states if state["rise"]]
    falls = [state["id"] for state in states if not state["rise"]]
    rise = sum(caps[k] for k in rises) / len(rises)
    fall = sum(caps[k] for k in falls) / len(falls)
    mean = sum(caps.values()) / len(caps)
    if abs(mean - cz) > 1e-5 * abs(mean):
        raise ValueError(f"the deck's mean {cz:.6g} F is not the ramps' {mean:.6g} F")
    return {"capacitance": mean * 1e12, "rise_capacitance": rise * 1e12, "fall_capacitance": fall * 1e12,
            "states": [{"when": state["when"], "edge": "rise" if state["rise"] else "fall",
                        "capacitance": caps[state["id"]] * 1e12} for state in states]}


def load_shift(c_out: float, view: CellView) -> float:
    """F added to every load index of a three-state output whose own capacitance is not below the
    kit's first index: the kit's grid is its own Z capacitance plus loads outside the cell, so the
    grid moves by our capacitance less the kit's and the same loads stay outside (the deck's
    czshift). 0 where the kit's grid already leaves a load outside."""
    first = view.index_2[0] * 1e-12
    if c_out < first:
        return 0.0
    kit = view.kit_out_capacitance
    if not kit:
        raise ValueError(f"output capacitance {c_out * 1e15:.4g} fF is not below the first load "
                         f"{first * 1e15:.4g} fF and the kit gives no capacitance of its own to shift by")
    return c_out - kit * 1e-12
