"""The reference's delay estimates of each arc and edge beside its ngspice delay: the devices that
conduct at the end of the edge reduced to one device, the output's own capacitance from the
self-load intercept, and the average-current, saturation-plus-linear and slew-corrected estimates."""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass

import numpy as np

from ..char import netlist
from ..errors import UdtwinError
from ..verify.split import device_terms
from .fit import Device, final_levels

# the self-load line is fitted to the first slew row of the job table at this many first loads
SELF_LOADS = 5
ESTIMATES = ("average", "step", "slew")


class AnalyticError(UdtwinError):
    """An arc that the estimates cannot take: no conducting path, a stage that is not built, a
    current or fit that does not drive the output."""


@dataclass(frozen=True)
class Branch:
    """One device of a conducting network: its channel between nodes a and b."""
    name: str
    a: str
    b: str
    k: float        # A/V^2
    vt: float       # V


# the network

def conductance(branch: Branch, vdd: float) -> float:
    """The square law's channel conductance at a small V_DS with the gate at the rail: k (V_DD - V_T)."""
    g = branch.k * (vdd - branch.vt)
    if g <= 0:
        raise AnalyticError(f"{branch.name}: V_T {branch.vt:.3f} V is not below the supply {vdd:g} V")
    return g


def reduce(branches: list[Branch], out: str, rail: str, vdd: float) -> dict:
    """One device in place of the network between `out` and `rail`: its conductance G from the
    nodal equations, V_T the mean of the devices' V_T weighted by the current each carries, and
    k = G / (V_DD - V_T)."""
    if not branches:
        raise AnalyticError(f"no device conducts between {out} and {rail}")
    nodes = sorted({n for b in branches for n in (b.a, b.b)} - {rail})
    if out not in nodes or not any(rail in (b.a, b.b) for b in branches):
        raise AnalyticError(f"the devices {', '.join(b.name for b in branches)} join no path from {out} to {rail}")
    where = {n: i for i, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for b in branches:
        g = conductance(b, vdd)
        for x, y in ((b.a, b.b), (b.b, b.a)):
            if x != rail:
                matrix[where[x], where[x]] += g
                if y != rail:
                    matrix[where[x], where[y]] -= g
    inject = np.zeros(len(nodes))
    inject[where[out]] = 1.0
    try:
        volts = np.linalg.solve(matrix, inject)
    except np.linalg.LinAlgError:
        raise AnalyticError(f"a node between {out} and {rail} is joined to neither") from None
    level = {n: float(volts[i]) for n, i in where.items()} | {rail: 0.0}
    total = 1.0 / level[out]
    carried = [conductance(b, vdd) * abs(level[b.a] - level[b.b]) for b in branches]
    vt = sum(c * b.vt for c, b in zip(carried, branches)) / sum(carried)
    # a device whose far end leads nowhere carries no current and is not named
    named = [b.name for c, b in zip(carried, branches) if c > 1e-9 * sum(carried)]
    return {"g": total, "vt": vt, "k": total / (vdd - vt), "devices": named}


def gate_levels(devices: list, inputs: dict[str, int], supplies: dict[str, float]) -> dict[str, int]:
    """The logic level of every gate node: the inputs as given, and each inner node from the rail its
    conducting devices join it to, settled in turn."""
    ground = {n for n, v in supplies.items() if v == 0.0}
    power = set(supplies) - ground
    levels = dict(inputs)
    inner = {d.gate for d in devices if d.gate not in levels and d.gate not in supplies}
    while inner:
        settled = {}
        for node in inner:
            low = bool(reach(devices, levels, node, "n", set(supplies)) & ground)
            high = bool(reach(devices, levels, node, "p", set(supplies)) & power)
            if low and high:
                raise AnalyticError(f"node {node} is joined to both rails")
            if low or high:
                settled[node] = int(high)
        if not settled:
            raise AnalyticError(f"the levels of {', '.join(sorted(inner))} do not follow from the inputs")
        levels.update(settled)
        inner -= set(settled)
    return levels


def conducts(d, levels: dict[str, int], polarity: str) -> bool:
    return d.polarity == polarity and d.gate in levels and levels[d.gate] == (1 if polarity == "n" else 0)


def reach(devices: list, levels: dict[str, int], node: str, polarity: str, rails: set[str]) -> set[str]:
    """The nodes joined to `node` through conducting devices of one polarity; a rail ends a path."""
    seen, todo = {node}, [node]
    while todo:
        here = todo.pop()
        for d in devices:
            if here in d.ends and conducts(d, levels, polarity):
                there = d.ends[1] if d.ends[0] == here else d.ends[0]
                if there not in seen:
                    seen.add(there)
                    if there not in rails:
                        todo.append(there)
    return seen


def network(devices: list, levels: dict[str, int], node: str, falling: bool, supplies: dict[str, float]) -> tuple:
    """(devices, rail) that conduct from `node` to its rail at the end of its edge: nfets to ground
    for a falling node, pfets to power for a rising one."""
    polarity = "n" if falling else "p"
    rails = sorted(n for n, v in supplies.items() if (v == 0.0) == falling)
    joined = reach(devices, levels, node, polarity, set(supplies))
    found = [d for d in devices if conducts(d, levels, polarity) and d.ends[0] in joined and d.ends[1] in joined]
    hit = [r for r in rails if r in joined]
    if len(hit) != 1:
        raise AnalyticError(f"{node} {'falling' if falling else 'rising'}: {len(hit)} rails reached through "
                            f"{', '.join(d.names[0] for d in found) or 'no device'}")
    return found, hit[0]


def branches(found: list, fits: dict, kind_of) -> list[Branch]:
    """A Branch of each device from its kind's square-law fit, named by its fingers."""
    out = []
    for d in found:
        square = fits[kind_of(d)]["square"]
        out.append(Branch("+".join(d.names), d.ends[0], d.ends[1], square["k"], square["vt"]))
    return out


# the stages of an arc

def stages(devices: list, arc, edge: str, out: str, supplies: dict[str, float]) -> list[dict]:
    """The stages of an arc's edge, first to last: [outer] where the related pin's own devices
    conduct at the end of the edge, else [inner, outer] where they drive the one inner node whose
    devices do. Each stage is {node, falling, devices, rail}."""
    logic = final_levels(arc, edge)
    levels = gate_levels(devices, logic, supplies)
    falling = edge == "fall"
    found, rail = network(devices, levels, out, falling, supplies)
    outer = {"node": out, "falling": falling, "devices": found, "rail": rail}
    pin = arc.related_pin
    if any(d.gate == pin for d in found):
        return [outer]
    driven = {n for d in devices if d.gate == pin for n in d.ends} - set(supplies)
    inner = sorted({d.gate for d in found} & driven)
    if len(inner) != 1:
        raise AnalyticError(f"{arc.key} {edge}: {pin} reaches the output through {len(inner)} inner nodes "
                            f"({', '.join(inner) or 'none'}); one or two stages are built")
    node = inner[0]
    first, first_rail = network(devices, levels, node, levels[node] == 0, supplies)
    if not any(d.gate == pin for d in first):
        raise AnalyticError(f"{arc.key} {edge}: {pin} does not drive {node}")
    return [{"node": node, "falling": levels[node] == 0, "devices": first, "rail": first_rail}, outer]


def gate_load(devices: list, node: str, model_set) -> float:
    """F: the gate terms of every device whose gate is `node`, C_ox W L and both overlaps, times its
    multiplicity (the hand terms of the receiver split)."""
    total = 0.0
    for d in devices:
        if d.gate == node:
            params = model_set.device(d.model, d.w, d.l)
            plain = netlist.Device(d.names[0], (d.ends[0], d.gate, d.ends[1], d.body), d.model, d.w, d.l, d.m)
            total += sum(term["c"] for term in device_terms(plain, params)) * 1e-15
    if total <= 0:
        raise AnalyticError(f"no gate on {node}")
    return total


# the self-load

def intercept(loads_pf: list[float], delays_ns: list[float]) -> float:
    """fF: the load axis intercept of the straight line of delay against load through the first
    SELF_LOADS points (least squares), as a positive capacitance where the delay at no load is positive."""
    if len(loads_pf) < SELF_LOADS or len(delays_ns) < SELF_LOADS:
        raise AnalyticError(f"{min(len(loads_pf), len(delays_ns))} loads, the self-load line takes {SELF_LOADS}")
    c = np.asarray(loads_pf[:SELF_LOADS], dtype=float) * 1e3
    d = np.asarray(delays_ns[:SELF_LOADS], dtype=float)
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(d))):
        raise AnalyticError("the self-load line has a value that is not a number")
    slope, at_zero = np.polyfit(c, d, 1)
    if slope <= 0:
        raise AnalyticError(f"the delay does not grow with the load (slope {slope:.3g} ns/fF)")
    return float(at_zero / slope)


def self_load(tables: dict, single: list[tuple[str, str]]) -> dict:
    """fF: the output's own capacitance, the median of the self-load intercepts of its single-stage
    arcs and edges at the first slew, with each intercept."""
    by_key = {a["key"]: a for a in tables["arcs"]}
    each = []
    for key, edge in single:
        each.append({"arc": key, "edge": edge, "c": intercept(tables["index_2"], by_key[key][edge]["cell"][0])})
    if not each:
        raise AnalyticError("the output has no single-stage arc to take its own capacitance from")
    return {"c": statistics.median(x["c"] for x in each), "each": each}


# the estimates

def average_current(vout: list[float], current: list[float], falling: bool, vdd: float) -> float:
    """A: the lecture's I_avg from the current the cell drives out of its output at each voltage,
    at V_OH and V_50% for a falling output, at V_50% and V_OL for a rising one (V_OH = V_DD,
    V_OL = 0)."""
    v = np.asarray(vout, dtype=float)
    moving = -np.asarray(current, dtype=float) if falling else np.asarray(current, dtype=float)
    if v.shape != moving.shape or v.size < 2 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(moving))):
        raise AnalyticError("the output sweep is garbled")
    if v[0] > 0 or v[-1] < vdd:
        raise AnalyticError(f"the output sweep covers {v[0]:g} to {v[-1]:g} V, not 0 to {vdd:g} V")
    ends = (vdd, vdd / 2) if falling else (vdd / 2, 0.0)
    avg = 0.5 * sum(float(np.interp(x, v, moving)) for x in ends)
    if avg <= 0:
        raise AnalyticError(f"the output's average current is {avg:.3g} A, which does not drive it "
                            f"{'down' if falling else 'up'}")
    return avg


def device_current(vds: list[float], ids: list[float], vdd: float) -> float:
    """A: the same average for an inner node driven by one device, from its own I_D against V_DS at
    V_GS = V_DD: the node starts V_DD from the device's rail and the delay ends at V_DD / 2."""
    v, i = np.asarray(vds, dtype=float), np.asarray(ids, dtype=float)
    if v.shape != i.shape or v.size < 2 or v[-1] < vdd or not np.all(np.isfinite(i)):
        raise AnalyticError("the device's output sweep is garbled")
    avg = 0.5 * (float(np.interp(vdd, v, i)) + float(np.interp(vdd / 2, v, i)))
    if avg <= 0:
        raise AnalyticError(f"the device's average current is {avg:.3g} A")
    return avg


def average_delay(c: float, i_avg: float, vdd: float) -> float:
    """s: C (V_OH - V_50%) / I_avg, the same swing of V_DD / 2 either way."""
    return c * vdd / 2 / i_avg


def step_delay(c: float, k: float, vt: float, vdd: float) -> float:
    """s: the saturation-plus-linear delay of a step, C / (k (V_DD - V_T)) [2 V_T / (V_DD - V_T)
    + ln(4 (V_DD - V_T) / V_DD - 1)]."""
    over = vdd - vt
    if over <= 0 or k <= 0:
        raise AnalyticError(f"k {k:.3g} A/V^2 and V_T {vt:.3f} V give no current at V_GS = {vdd:g} V")
    inside = 4 * over / vdd - 1
    if inside <= 0:
        raise AnalyticError(f"V_T {vt:.3f} V is past three quarters of the supply, where the linear part has no log")
    return c / (k * over) * (2 * vt / over + math.log(inside))


def slew_delay(step: float, ramp_10_90: float) -> float:
    """s: sqrt(step^2 + (tau_r / 2)^2), tau_r the input's 10-90 % time."""
    return math.hypot(step, ramp_10_90 / 2)


def error_pct(estimate: float, ngspice: float) -> float | None:
    """(estimate - ngspice) / ngspice in %; None where the ngspice delay is not positive."""
    return (estimate - ngspice) / ngspice * 100 if ngspice > 0 else None


# one twin

def twin(view, iv: dict, tables: dict, model_set) -> dict:
    """Each arc and edge of a twin reduced to its stages, with the output's own capacitance: the
    record the page's estimates are made from. A three_state_disable has none."""
    devices = [Device(tuple(d["names"]), d["model"], d["w"], d["l"], d["m"], d["gate"], tuple(d["ends"]), d["body"],
                      ()) for d in iv["devices"]]
    kind_of = {d.names: x["kind"] for d, x in zip(devices, iv["devices"])}
    fits, vdd = iv["fits"], iv["vdd"]
    outputs = [(o["logic"], o) for o in iv["outputs"]]
    arcs, single = {}, []
    for arc in view.arcs:
        for edge in arc.edges:
            name = f"{arc.key} {edge}"
            if arc.timing_type == "three_state_disable":
                arcs[name] = {"none": "three_state_disable"}
                continue
            found = stages(devices, arc, edge, view.out, view.supplies)
            logic = final_levels(arc, edge)
            sweep = next((o for levels, o in outputs if levels == logic), None)
            if sweep is None:
                raise AnalyticError(f"{view.lib_cell} {name}: no output sweep in the state {logic}")
            made = []
            for n, stage in enumerate(found):
                one = reduce(branches(stage["devices"], fits, lambda d: kind_of[d.names]), stage["node"],
                             stage["rail"], vdd)
                one.update(node=stage["node"], falling=stage["falling"])
                if stage["node"] == view.out:
                    one["i_avg"] = average_current(sweep["vout"], sweep["current"], stage["falling"], vdd)
                else:
                    if len(stage["devices"]) != 1:
                        raise AnalyticError(f"{view.lib_cell} {name}: the inner node {stage['node']} is driven "
                                            f"through {len(stage['devices'])} devices; the inner stage takes one")
                    own = iv["sweeps"][kind_of[stage["devices"][0].names]]
                    one["i_avg"] = device_current(own["vds"], own["id_ds"], vdd)
                    one["c"] = gate_load(devices, stage["node"], model_set)
                    one["load_of"] = ["+".join(d.names) for d in devices if d.gate == stage["node"]]
                made.append(one)
            arcs[name] = {"stages": made}
            if len(made) == 1:
                single.append((arc.key, edge))
    if not single:
        # an output driven only through an inner stage (buf_1) has no intercept free of that stage
        reason = "the output has no single-stage arc to take its own capacitance from"
        return {"lib_cell": view.lib_cell, "vdd": vdd, "self_load": {"c": None, "each": [], "none": reason},
                "arcs": {name: {"none": reason} for name in arcs}}
    return {"lib_cell": view.lib_cell, "vdd": vdd, "self_load": self_load(tables, single), "arcs": arcs}


def estimates(model: dict, name: str, load_ff: float, ramp_ns: float) -> dict | None:
    """ns: the three estimates of one arc and edge at one point, each stage's summed; None for an
    arc that has none."""
    arc = model["arcs"][name]
    if "none" in arc:
        return None
    vdd = model["vdd"]
    outer = (load_ff + model["self_load"]["c"]) * 1e-15
    average = step = 0.0
    for stage in arc["stages"]:
        c = stage.get("c", outer)
        average += average_delay(c, stage["i_avg"], vdd)
        step += step_delay(c, stage["k"], stage["vt"], vdd)
    return {"average": average * 1e9, "step": step * 1e9, "slew": slew_delay(step, ramp_ns * 1e-9) * 1e9}
