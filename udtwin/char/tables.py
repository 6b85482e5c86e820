"""The tables of a job from its measured points: every arc and edge on the (slew, load) grid, the
pin capacitances, leakage per input state and the output."""
from __future__ import annotations

import numpy as np

from .plan import DISABLE_PCT, PULL_OHM
from .view import CellView, Job


def assemble(job: Job, view: CellView, points: list[dict], results: dict, states: list[dict], leak: dict,
             out_cap: dict | None = None) -> dict:
    rows, columns = len(view.index_1), len(view.index_2)
    arcs_out = []
    pin_caps: dict[str, dict[str, list]] = {}
    for a_i, arc in enumerate(view.arcs):
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                 "timing_type": arc.timing_type, "when": arc.when, "sdf_cond": arc.sdf_cond, "key": arc.key,
                 "edges": list(arc.edges)}
        disable = arc.timing_type == "three_state_disable"
        for edge in arc.edges:
            grid = lambda: [[None] * columns for _ in range(rows)]  # noqa: E731
            # the pin's charge under the ideal ramp, each segment over its voltage step: the pin
            # capacitances come from it and the receiver fit's first guess, not the written receiver values
            names = ("cell", "transition", "ideal_capacitance1", "ideal_capacitance2") + \
                (("driven_level",) if disable else ("internal_power", "t10_90"))
            table = {name: grid() for name in names}
            vectors = None if disable else grid()
            in_edge = None
            for point in points:
                if point["arc"] != a_i or point["edge"] != edge:
                    continue
                result = results[point["id"]]
                i, j = point["i"], point["j"]
                table["cell"][i][j] = result["delay"]
                for name in names[1:]:
                    table[name][i][j] = result[name]
                if vectors is not None:
                    vectors[i][j] = {"reference_time": result["reference_time"], "time": result["ccs_time"],
                                     "current": result["ccs_current"]}
                in_edge = "rise" if point["spec"].in_rise else "fall"
                pin_caps.setdefault(arc.related_pin, {}).setdefault(in_edge, []).append(result["pin_capacitance"])
            table["input_edge"] = in_edge
            table["current"] = vectors
            entry[edge] = table
        arcs_out.append(entry)
    pins = {}
    for pin in view.inputs:
        edges = pin_caps.get(pin, {})
        if set(edges) != {"rise", "fall"}:
            raise ValueError(f"{job.name}: input {pin} is not driven both ways by its arcs ({sorted(edges)})")
        rise = float(np.median(edges["rise"]))
        fall = float(np.median(edges["fall"]))
        pins[pin] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
    leakage = [{"when": state["when"], "value": leak[k] * 1e9} for k, state in enumerate(states)]  # W -> nW
    output = {"name": view.out, "function": view.function, "three_state": view.three_state}
    if out_cap is not None:
        output.update(out_cap)
        output.update({"pull_ohm": PULL_OHM, "disable_pct": DISABLE_PCT})
    return {"index_1": view.index_1, "index_2": view.index_2, "vdd": view.vdd, "temp": view.temp,
            "derate": view.th.derate, "arcs": arcs_out, "pins": pins, "leakage": leakage,
            "function": view.function, "out": view.out, "output": output}
