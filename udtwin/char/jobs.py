"""Jobs: one (kit, corner, netlist kind, cell) a job, one ngspice process a job that loads the
models once and loops over every arc, edge and (slew, load) point.

A job writes build/tables/CORNER/KIND/KIT/CELL.json and nothing large: each point's wrdata is
measured as soon as ngspice has written it and then deleted (kept with --keep).
"""
from __future__ import annotations

import itertools
import json
import multiprocessing as mp
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_mod
from . import kits, spice
from .measure import MeasureError, PointSpec, Thresholds, measure_point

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
# Every library is written with slew_derate_from_library 1.0: a table transition is the time
# between the kit's own slew thresholds. OpenSTA's ccs_ceff and prima pass the raw threshold
# time to the next stage whatever the library's derate (probes/two_stage: hdll stage 2 came out
# 11-15 % fast with the kit's 0.75), so a kit index s is written as the same physical ramp,
# s * kit derate. Kits whose derate is already 1.0 (hd) are unchanged.
OWN_DERATE = 1.0


@dataclass(frozen=True)
class Job:
    kit: str
    corner: str
    kind: str
    cell: str

    @property
    def name(self) -> str:
        return f"{self.kit}/{self.corner}/{self.kind}/{self.cell}"

    def table_path(self, build: Path) -> Path:
        return build / "tables" / self.corner / self.kind / self.kit / f"{self.cell}.json"


def refine(index: list[float]) -> list[float]:
    """The kit's points plus the arithmetic midpoint of every interval (every kit point stays)."""
    out = []
    for a, b in zip(index[:-1], index[1:]):
        out += [a, (a + b) / 2]
    return out + [index[-1]]


NETLIST_KINDS = {"plain": "netlist", "extracted": "extract"}     # kind: the command that writes it


def netlist_path(job: Job, root: Path) -> Path:
    if job.kind not in NETLIST_KINDS:
        raise ValueError(f"netlist kind {job.kind!r} is not built; kinds: {', '.join(NETLIST_KINDS)}")
    p = root / "netlists" / job.kind / job.kit / f"{job.cell}.spice"
    if not p.is_file():
        raise FileNotFoundError(f"no netlist {p}: run `python3 -m udtwin {NETLIST_KINDS[job.kind]} --kits {job.kit} "
                                f"--cells {job.cell}`")
    return p


def cell_view(job: Job, build: Path, root: Path = Path(".")) -> dict:
    """What a job needs of the kit: header, pins, pg_pins, grid and the arcs from the function."""
    f = kits.facts(job.kit, job.corner, build=str(build))
    h = f["header"]
    if job.cell not in f["cells"]:
        kits.lib_cell(job.kit, job.cell)  # names a cell that is not in the kit
        raise ValueError(f"{job.cell}: not among the cells whose facts are cached ({sorted(f['cells'])})")
    c = f["cells"][job.cell]
    pins = c["pins"]
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    outputs = [p for p in pins if p["direction"] == "output"]
    if len(outputs) != 1:
        raise ValueError(f"{job.cell}: {len(outputs)} outputs; one output a cell is built so far")
    out = outputs[0]
    three_state = out.get("three_state")
    arcs = arcs_mod.pin_arcs(pins)[out["name"]]
    grids = list(c["arcs"].values())
    if not grids:
        raise ValueError(f"{job.cell}: the kit has no delay table to take the index grid from")
    index_1, index_2 = grids[0]
    for g in grids[1:]:
        if g != [index_1, index_2]:
            raise ValueError(f"{job.cell}: the kit's arcs use different index grids")
    oc = operating_conditions(h)
    vdd = float(oc["voltage"])
    th = Thresholds(vdd=vdd,
                    slew_lower_pct=float(h["slew_lower_threshold_pct_rise"]),
                    slew_upper_pct=float(h["slew_upper_threshold_pct_rise"]),
                    input_pct=float(h["input_threshold_pct_rise"]),
                    output_pct=float(h["output_threshold_pct_rise"]),
                    derate=OWN_DERATE)
    kit_derate = float(h["slew_derate_from_library"])
    for k in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct", "output_threshold_pct"):
        if float(h[f"{k}_rise"]) != float(h[f"{k}_fall"]):
            raise ValueError(f"{job.kit}: {k}_rise and _fall differ; one code path assumes equal")
    supplies = {}
    for pg in c["pg_pins"]:
        supplies[pg["name"]] = vdd if pg["pg_type"] in ("primary_power", "nwell") else 0.0
    return {"header": h, "cell": c, "inputs": inputs, "out": out["name"], "function": out["function"],
            "three_state": three_state, "controls": ["gpull", "lpull"] if three_state else [], "arcs": arcs,
            "kit_out_capacitance": out.get("capacitance"),
            "index_1": refine([float(x) * kit_derate / OWN_DERATE for x in index_1]),
            "index_2": refine([float(x) for x in index_2]), "th": th, "vdd": vdd,
            "temp": float(oc["temperature"]), "supplies": supplies,
            "lib_cell": kits.lib_cell(job.kit, job.cell), "ports": subckt_ports(netlist_path(job, root))}


def operating_conditions(h: dict) -> dict:
    """The kit's default operating conditions (the corner's voltage and temperature)."""
    for oc in h["operating_conditions"]:
        if oc["name"] == h["default_operating_conditions"]:
            return oc
    raise ValueError(f"{h['library']}: default_operating_conditions {h['default_operating_conditions']} not found")


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise ValueError(f"{path}: no .subckt line")


def _pwl(levels: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.7e} {v:.6g}" for t, v in levels)


def plan(job: Job, view: dict, c_out: float | None = 0.0) -> list[dict]:
    """Every point of the job, in a fixed order: arc, output edge, slew, load.

    c_out (F) is the output pin's own capacitance (three-state outputs): OpenSTA adds it to the
    net's load, so the deck places index - c_out outside the cell. None: the deck measures it
    first (the `cz` of the output-capacitance ramps) and sets each load from it."""
    if c_out is None:
        if not view.get("three_state"):
            raise ValueError(f"{job.cell}: only a three-state output has its capacitance measured in the deck")
    elif view.get("three_state") and c_out <= 0:
        raise ValueError(f"{job.cell}: a three-state output needs its own capacitance, not {c_out}")
    elif not view.get("three_state") and c_out != 0:
        raise ValueError(f"{job.cell}: output capacitance {c_out} given for an output without three_state")
    elif c_out >= view["index_2"][0] * 1e-12:
        raise ValueError(f"{job.cell}: output capacitance {c_out * 1e15:.4g} fF is not below the first load "
                         f"{view['index_2'][0] * 1e3:.4g} fF, so no load is left outside the cell")
    pts = []
    for a_i, arc in enumerate(view["arcs"]):
        for edge in arc.edges:
            for s_i, s in enumerate(view["index_1"]):
                for l_i, c in enumerate(view["index_2"]):
                    p = point(view, a_i, edge, s, c, c_out, f"{a_i}.{edge}.{s_i}.{l_i}", f"p{len(pts)}.txt")
                    pts.append({**p, "i": s_i, "j": l_i})
    return pts


def point(view: dict, a_i: int, edge: str, slew_ns: float, load_pf: float, c_out: float | None, pid: str,
          file: str) -> dict:
    """One point: arc number a_i of the view, output edge, slew (index_1, ns) and load (index_2, pF);
    c_out as plan takes it."""
    th, vdd = view["th"], view["vdd"]
    arc = view["arcs"][a_i]
    side = dict(arc.side)
    out_rise = edge == "rise"
    # an enable or disable is made by one input edge whatever the output does
    if arc.three_state:
        in_rise = arc.timing_sense == "positive_unate"
    else:
        in_rise = out_rise if arc.timing_sense == "positive_unate" else not out_rise
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    cload = f"cload_{view['out'].lower()}"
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
    for p in view["inputs"]:
        if p != arc.related_pin:
            lv = vdd if side[p] else 0.0
            pwl[p] = _pwl([(0, lv), (1.0, lv)])
    if view.get("three_state"):
        pwl.update(_controls(arc.timing_type, out_rise, vdd))
    return {"id": pid, "arc": a_i, "edge": edge, "pwl": pwl, "load_lines": load_lines, "tstop": tstop,
            "tstep": tstop / PRINT_STEPS, "tmax": tstop / STEPS_PER_RUN, "file": file,
            "spec": PointSpec(slew, load, cext, T0, in_rise, out_rise, arc.timing_type,
                              DISABLE_PCT if arc.timing_type == "three_state_disable" else None)}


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


def pincap_states(view: dict) -> list[dict]:
    """Output capacitance with the driver off: every input state that releases the output, each
    with the output ramped up and down."""
    vdd = view["vdd"]
    off = arcs_mod.parse(view["three_state"])
    tstop = T0 + PINCAP_RAMP_S + PINCAP_STOP_S
    states = []
    for values in itertools.product((0, 1), repeat=len(view["inputs"])):
        env = dict(zip(view["inputs"], values))
        if not arcs_mod.evaluate(off, env):
            continue
        when = "&".join(p if v else f"!{p}" for p, v in env.items())
        for rising in (True, False):
            a, b = (0.0, vdd) if rising else (vdd, 0.0)
            states.append({"id": len(states), "when": when, "rise": rising,
                           "levels": {p: (vdd if v else 0.0) for p, v in env.items()},
                           "force": _pwl([(0, a), (T0, a), (T0 + PINCAP_RAMP_S, b), (1.0, b)]),
                           "tstep": tstop / PRINT_STEPS, "tstop": tstop, "tmax": tstop / STEPS_PER_RUN})
    if not states:
        raise ValueError(f"three_state {view['three_state']!r} never releases the output")
    return states


def leakage_states(view: dict) -> list[dict]:
    vdd = view["vdd"]
    states = []
    for values in itertools.product((0, 1), repeat=len(view["inputs"])):
        env = dict(zip(view["inputs"], values))
        levels = {p: (vdd if v else 0.0) for p, v in env.items()}
        when = "&".join(p if v else f"!{p}" for p, v in env.items())
        states.append({"env": env, "when": when, "levels": levels})
    return states


def run_job(job: Job, root: Path, build: Path, worker: int, keep: bool = False) -> dict:
    view = cell_view(job, build, root)
    folder = build / "runs" / f"w{worker}" / job.kit / job.corner / job.kind / job.cell
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("p*.txt"):
        old.unlink()
    log = f"(deck {folder / 'arcs.sp'}, log {folder / 'arcs.log'})"
    three_state = bool(view["three_state"])
    # a three-state output's own capacitance is measured first in the same deck, which sets each
    # point's load from it
    pincap = pincap_states(view) if three_state else []
    pts = plan(job, view, None if three_state else 0.0)
    by_id = {p["id"]: p for p in pts}
    out = view["out"]
    vdd = view["vdd"]
    # leakage_power per input state: all sources, at the arc decks' gmin
    states = leakage_states(view)
    srcs = list(view["supplies"].items()) + [(p, None) for p in view["inputs"]]
    for st in states:
        st["power_expr"] = " ".join(
            f"- ({volts if volts is not None else st['levels'][name]}) * i(v{name.lower()})" for name, volts in srcs)
    results: dict[str, dict] = {}
    leak: dict[int, float] = {}
    charges: dict[int, float] = {}
    out_cap: dict | None = None
    failures: list[str] = []
    supplies_nonzero = {n: v for n, v in view["supplies"].items() if v != 0.0}

    def on_point(pid: str):
        p = by_id[pid]
        f = folder / p["file"]
        arc = view["arcs"][p["arc"]]
        try:
            if p["spec"].cext is None:
                raise MeasureError("the output's own capacitance was not measured before the point")
            w = spice.read_wrdata(f)
            results[pid] = measure_point(w, p["spec"], view["th"], arc.related_pin, out, supplies_nonzero)
        except (MeasureError, spice.SpiceError) as e:
            failures.append(f"{arc.key} {p['edge']} slew {view['index_1'][p['i']]} load {view['index_2'][p['j']]}: "
                            f"{e} {log}")
        if not keep:
            f.unlink(missing_ok=True)

    def on_cz(rest: str):
        nonlocal out_cap
        try:
            cz = float(rest.split()[0])
            out_cap = output_capacitance(pincap, charges, vdd, cz)
        except (ValueError, IndexError) as e:
            failures.append(f"output capacitance: {e} {log}")
            return
        c_out = out_cap["capacitance"] * 1e-12
        try:
            shift = load_shift(c_out, view)
        except ValueError as e:
            failures.append(f"{e} {log}")
            return
        out_cap["load_shift"] = shift * 1e12
        for p in pts:
            p["spec"].load += shift
            p["spec"].cext = p["spec"].load - c_out

    def on_marker(tag: str, pid: str, rest: str):
        if tag == "UDTWIN_POINT":
            on_point(pid)
        elif tag == "UDTWIN_PINCAP":
            try:
                charges[int(pid)] = float(rest.split()[0])
            except (ValueError, IndexError):
                failures.append(f"output capacitance ramp {pid}: unreadable {rest!r} {log}")
        elif tag == "UDTWIN_CZ":
            on_cz(pid)
        else:
            try:
                leak[int(pid)] = float(rest.split()[0])
            except (ValueError, IndexError):
                failures.append(f"leakage state {pid}: unreadable {rest!r} {log}")

    deck = spice.render("arc.sp.j2", points=pts, states=states, controls=view["controls"], pincap=pincap,
                        force_ohm=FORCE_OHM, free_ohm=FREE_OHM, first_load=view["index_2"][0] * 1e-12,
                        kit_cz=(view.get("kit_out_capacitance") or 0.0) * 1e-12,
                        vectors=saved_vectors(view),
                        **deck_common(job, view, root))
    _, secs, seen = spice.run(deck, folder, "arcs", on_marker)
    if three_state and out_cap is None:
        failures.append(f"output capacitance never reported {log}")
    missing = [p["id"] for p in pts if ("UDTWIN_POINT", p["id"]) not in seen]
    if missing:
        failures.append(f"{len(missing)} points never reported {log}")
    if len(leak) != len(states):
        failures.append(f"leakage: {len(leak)} of {len(states)} states measured {log}")

    if out_cap is not None and not failures:
        view = dict(view, index_2=[x + out_cap["load_shift"] for x in view["index_2"]])
    tables = assemble(job, view, pts, results, states, leak, out_cap) if not failures else None
    doc = {"generator": "udtwin char (udtwin/jobs.py)", "job": job.name, "kit": job.kit, "corner": job.corner,
           "kind": job.kind, "cell": job.cell, "lib_cell": view["lib_cell"], "points": len(pts),
           "failures": failures, "processes": 1, "model_loads": 1, "ngspice_s": round(secs, 3),
           "tables": tables}
    path = job.table_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, separators=(",", ":")))
    return doc


def load_shift(c_out: float, view: dict) -> float:
    """F added to every load index of a three-state output whose own capacitance is not below the
    kit's first index: the kit's grid is its own Z capacitance plus loads outside the cell, so the
    grid moves by our capacitance less the kit's and the same loads stay outside (the deck's
    czshift). 0 where the kit's grid already leaves a load outside."""
    first = view["index_2"][0] * 1e-12
    if c_out < first:
        return 0.0
    kit = view.get("kit_out_capacitance")
    if not kit:
        raise ValueError(f"output capacitance {c_out * 1e15:.4g} fF is not below the first load "
                         f"{first * 1e15:.4g} fF and the kit gives no capacitance of its own to shift by")
    return c_out - kit * 1e-12


def output_capacitance(states: list[dict], charges: dict[int, float], vdd: float, cz: float) -> dict:
    """capacitance, rise_capacitance, fall_capacitance (pF) of a released output: the charge into it
    over each ramp (the deck echoes the integral of its force source's current, which flows out of the
    output) over the swing, averaged over the releasing states; the deck's own mean `cz` (F) must agree."""
    if sorted(charges) != [st["id"] for st in states]:
        raise ValueError(f"{len(charges)} of {len(states)} ramps reported")
    caps = {st["id"]: (-charges[st["id"]] / vdd if st["rise"] else charges[st["id"]] / vdd) for st in states}
    bad = [f"{st['when']} {'rise' if st['rise'] else 'fall'} {caps[st['id']] * 1e15:.4g} fF"
           for st in states if not caps[st["id"]] > 0]
    if bad:
        raise ValueError(f"not positive: {', '.join(bad)}")
    rise = sum(caps[st["id"]] for st in states if st["rise"]) / sum(st["rise"] for st in states)
    fall = sum(caps[st["id"]] for st in states if not st["rise"]) / sum(not st["rise"] for st in states)
    mean = sum(caps.values()) / len(caps)
    if abs(mean - cz) > 1e-5 * abs(mean):
        raise ValueError(f"the deck's mean {cz:.6g} F is not the ramps' {mean:.6g} F")
    return {"capacitance": mean * 1e12, "rise_capacitance": rise * 1e12, "fall_capacitance": fall * 1e12,
            "states": [{"when": st["when"], "edge": "rise" if st["rise"] else "fall",
                        "capacitance": caps[st["id"]] * 1e12} for st in states]}


def run_points(job: Job, view: dict, pts: list[dict], folder: Path, name: str, root: Path, measure=None,
               **deck) -> dict[str, dict | str]:
    """One ngspice process over points made by point(), outside a characterisation job (the
    checks that rerun a written library): {point id: its figures, or why it has none}. Each
    point's wrdata is measured as ngspice writes it and then deleted. `measure` defaults to
    measure_point; `deck` adds fields to arc.sp.j2 (a pi net, for one)."""
    measure = measure or measure_point
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.render("arc.sp.j2", points=pts, states=[], controls=view["controls"], pincap=[],
                        vectors=saved_vectors(view), **deck, **deck_common(job, view, root))
    supplies = {n: v for n, v in view["supplies"].items() if v != 0.0}
    by_id = {p["id"]: p for p in pts}
    results: dict[str, dict | str] = {}

    def on_marker(tag: str, pid: str, rest: str):
        if tag != "UDTWIN_POINT":
            return
        p = by_id[pid]
        f = folder / p["file"]
        try:
            results[pid] = measure(spice.read_wrdata(f), p["spec"], view["th"], view["arcs"][p["arc"]].related_pin,
                                   view["out"], supplies)
        except (MeasureError, spice.SpiceError) as e:
            results[pid] = str(e)
        f.unlink(missing_ok=True)

    spice.run(text, folder, name, on_marker)
    return results


def deck_common(job: Job, view: dict, root: Path) -> dict:
    """What every deck of a job names: cell, corner, models, netlist, ports, supplies and pins."""
    return dict(lib_cell=view["lib_cell"], corner=job.corner, kit=job.kit, kind=job.kind,
                model_lines=spice.model_lines(job.corner),   # the corner names the .lib section of its process
                temp=view["temp"], vdd=view["vdd"], netlist=str(netlist_path(job, root).resolve()),
                ports=[p.lower() for p in view["ports"]],
                supplies=[{"name": n, "volts": v} for n, v in view["supplies"].items()],
                inputs=view["inputs"], out=view["out"])


def saved_vectors(view: dict) -> list[str]:
    out = view["out"].lower()
    return (["v(" + p.lower() + ")" for p in view["inputs"]] + [f"v({out})", f"i(vload_{out})"]
            + [f"i(v{p.lower()})" for p in view["inputs"]] + [f"i(v{s.lower()})" for s in view["supplies"]])


def assemble(job: Job, view: dict, pts: list[dict], res: dict, states: list[dict], leak: dict,
             out_cap: dict | None = None) -> dict:
    n1, n2 = len(view["index_1"]), len(view["index_2"])
    arcs_out = []
    pin_rc: dict[str, dict[str, list]] = {}
    pin_c: dict[str, dict[str, list]] = {}
    for a_i, arc in enumerate(view["arcs"]):
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                 "timing_type": arc.timing_type, "when": arc.when, "sdf_cond": arc.sdf_cond, "key": arc.key,
                 "edges": list(arc.edges)}
        disable = arc.timing_type == "three_state_disable"
        for edge in arc.edges:
            grid = lambda: [[None] * n2 for _ in range(n1)]  # noqa: E731
            names = ("cell", "transition", "receiver_capacitance1", "receiver_capacitance2") + \
                (("driven_level",) if disable else ("internal_power", "t10_90"))
            t = {k: grid() for k in names}
            vec = None if disable else grid()
            in_edge = None
            for p in pts:
                if p["arc"] != a_i or p["edge"] != edge:
                    continue
                r = res[p["id"]]
                i, j = p["i"], p["j"]
                t["cell"][i][j] = r["delay"]
                for k in names[1:]:
                    t[k][i][j] = r[k]
                if vec is not None:
                    vec[i][j] = {"reference_time": r["reference_time"], "time": r["ccs_time"],
                                 "current": r["ccs_current"]}
                in_edge = "rise" if p["spec"].in_rise else "fall"
                pin_c.setdefault(arc.related_pin, {}).setdefault(in_edge, []).append(r["pin_capacitance"])
            t["input_edge"] = in_edge
            t["current"] = vec
            entry[edge] = t
            # pin-level receiver capacitance: per slew, at the first load, over the pin's arcs
            rc = pin_rc.setdefault(arc.related_pin, {})
            for n in ("1", "2"):
                rc.setdefault(f"{n}_{in_edge}", []).append([row[0] for row in t[f"receiver_capacitance{n}"]])
        arcs_out.append(entry)
    pins = {}
    for p in view["inputs"]:
        edges = pin_c.get(p, {})
        if set(edges) != {"rise", "fall"} or set(pin_rc[p]) != {"1_rise", "1_fall", "2_rise", "2_fall"}:
            raise ValueError(f"{job.name}: input {p} is not driven both ways by its arcs ({sorted(edges)})")
        cr = float(np.median(edges["rise"]))
        cf = float(np.median(edges["fall"]))
        pins[p] = {"capacitance": (cr + cf) / 2, "rise_capacitance": cr, "fall_capacitance": cf,
                   **{f"receiver_capacitance{k}": list(np.mean(np.array(v), axis=0)) for k, v in pin_rc[p].items()}}
    leakage = [{"when": st["when"], "value": leak[k] * 1e9} for k, st in enumerate(states)]  # W -> nW
    output = {"name": view["out"], "function": view["function"], "three_state": view["three_state"]}
    if out_cap is not None:
        output.update(out_cap)
        output.update({"pull_ohm": PULL_OHM, "disable_pct": DISABLE_PCT})
    return {"index_1": view["index_1"], "index_2": view["index_2"], "vdd": view["vdd"], "temp": view["temp"],
            "derate": view["th"].derate, "arcs": arcs_out, "pins": pins, "leakage": leakage,
            "function": view["function"], "out": view["out"], "output": output}


# the local pool

_worker_no = None


def _init(counter):
    global _worker_no
    with counter.get_lock():
        _worker_no = counter.value
        counter.value += 1


def _one(args):
    job, root, build, keep = args
    t = time.monotonic()
    try:
        doc = run_job(job, Path(root), Path(build), _worker_no, keep)
        return job, doc["points"], doc["failures"], time.monotonic() - t
    except Exception as e:  # a job that cannot run is a failed job, named with its error
        return job, 0, [f"{type(e).__name__}: {e}"], time.monotonic() - t


def run_all(jobs: list[Job], root: Path, build: Path, nproc: int, keep: bool = False, out=sys.stdout) -> list:
    counter = mp.Value("i", 0)
    done, results = 0, []
    npoints = nfail = 0
    with mp.Pool(processes=max(1, min(nproc, len(jobs))), initializer=_init, initargs=(counter,)) as pool:
        for job, n, fails, secs in pool.imap_unordered(_one, [(j, str(root), str(build), keep) for j in jobs]):
            done += 1
            npoints += n
            nfail += len(fails)
            results.append((job, n, fails, secs))
            print(f"[{done}/{len(jobs)}] {job.name}: {n} points, {len(fails)} failures, {secs:.1f} s "
                  f"(total {npoints} points, {nfail} failures)", file=out, flush=True)
            for f in fails[:10]:
                print(f"    FAIL {f}", file=out, flush=True)
    return results
