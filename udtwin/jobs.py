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


def netlist_path(job: Job, root: Path) -> Path:
    if job.kind != "plain":
        raise ValueError(f"netlist kind {job.kind!r} is not built yet")
    p = root / "netlists" / "plain" / job.kit / f"{job.cell}.spice"
    if not p.is_file():
        raise FileNotFoundError(f"no netlist copy {p}: run `udtwin netlist --kit {job.kit} --cell {job.cell}`")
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
    arcs = arcs_mod.arcs_of(inputs, out["name"], out["function"])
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
            "arcs": arcs, "index_1": refine([float(x) * kit_derate / OWN_DERATE for x in index_1]),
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


def plan(job: Job, view: dict) -> list[dict]:
    """Every point of the job, in a fixed order: arc, output edge, slew, load."""
    th, vdd = view["th"], view["vdd"]
    pts = []
    for a_i, arc in enumerate(view["arcs"]):
        side = dict(arc.side)
        for edge in ("rise", "fall"):
            out_rise = edge == "rise"
            in_rise = out_rise if arc.timing_sense == "positive_unate" else not out_rise
            for s_i, s in enumerate(view["index_1"]):
                for l_i, c in enumerate(view["index_2"]):
                    slew, load = s * 1e-9, c * 1e-12
                    cext = load  # outputs without a pin capacitance: the whole index is external
                    T = th.ramp_time(slew)
                    tstop = T0 + T + 0.5e-9 + SETTLE_RC * R_BOUND * (load + SELF_LOAD)
                    a, b = (0.0, vdd) if in_rise else (vdd, 0.0)
                    pwl = {arc.related_pin: _pwl([(0, a), (T0, a), (T0 + T, b), (1.0, b)])}
                    for p in view["inputs"]:
                        if p != arc.related_pin:
                            lv = vdd if side[p] else 0.0
                            pwl[p] = _pwl([(0, lv), (1.0, lv)])
                    pid = f"{a_i}.{edge}.{s_i}.{l_i}"
                    pts.append({"id": pid, "arc": a_i, "edge": edge, "i": s_i, "j": l_i, "pwl": pwl,
                                "cext": cext, "tstop": tstop, "tstep": tstop / PRINT_STEPS,
                                "tmax": tstop / STEPS_PER_RUN, "file": f"p{len(pts)}.txt",
                                "spec": PointSpec(slew, load, cext, T0, in_rise, out_rise)})
    return pts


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
    netlist = netlist_path(job, root).resolve()
    models = spice.model_lines(job.corner)   # the corner names the .lib section of its process
    pts = plan(job, view)
    by_id = {p["id"]: p for p in pts}
    out = view["out"]
    vectors = ["v(" + p.lower() + ")" for p in view["inputs"]] + [f"v({out.lower()})", f"i(vload_{out.lower()})"] \
        + [f"i(v{p.lower()})" for p in view["inputs"]] + [f"i(v{s.lower()})" for s in view["supplies"]]
    # leakage_power per input state: all sources, at the arc decks' gmin
    states = leakage_states(view)
    srcs = list(view["supplies"].items()) + [(p, None) for p in view["inputs"]]
    for st in states:
        st["power_expr"] = " ".join(
            f"- ({volts if volts is not None else st['levels'][name]}) * i(v{name.lower()})" for name, volts in srcs)
    deck = spice.render("arc.sp.j2", lib_cell=view["lib_cell"], corner=job.corner, kit=job.kit, kind=job.kind,
                        points=pts, states=states, model_lines=models, temp=view["temp"], vdd=view["vdd"],
                        netlist=str(netlist), ports=[p.lower() for p in view["ports"]],
                        supplies=[{"name": n, "volts": v} for n, v in view["supplies"].items()],
                        inputs=view["inputs"], out=out, vectors=vectors)
    results: dict[str, dict] = {}
    failures: list[str] = []
    leak: dict[int, float] = {}
    supplies_nonzero = {n: v for n, v in view["supplies"].items() if v != 0.0}

    def on_point(pid: str):
        p = by_id[pid]
        f = folder / p["file"]
        arc = view["arcs"][p["arc"]]
        try:
            w = spice.read_wrdata(f)
            results[pid] = measure_point(w, p["spec"], view["th"], arc.related_pin, out, supplies_nonzero)
        except (MeasureError, spice.SpiceError) as e:
            failures.append(f"{arc.key} {p['edge']} slew {view['index_1'][p['i']]} load {view['index_2'][p['j']]}: "
                            f"{e} (deck {folder / 'arcs.sp'}, log {folder / 'arcs.log'})")
        if not keep:
            f.unlink(missing_ok=True)

    def on_marker(tag: str, pid: str, rest: str):
        if tag == "UDTWIN_POINT":
            on_point(pid)
            return
        try:
            leak[int(pid)] = float(rest.split()[0])
        except (ValueError, IndexError):
            failures.append(f"leakage state {pid}: unreadable {rest!r} (log {folder / 'arcs.log'})")

    _, secs, seen = spice.run(deck, folder, "arcs", on_marker)
    missing = [p["id"] for p in pts if ("UDTWIN_POINT", p["id"]) not in seen]
    if missing:
        failures.append(f"{len(missing)} points never reported (deck {folder / 'arcs.sp'}, log {folder / 'arcs.log'})")
    if len(leak) != len(states):
        failures.append(f"leakage: {len(leak)} of {len(states)} states measured (log {folder / 'arcs.log'})")

    tables = assemble(job, view, pts, results, states, leak) if not failures else None
    doc = {"generator": "udtwin char (udtwin/jobs.py)", "job": job.name, "kit": job.kit, "corner": job.corner,
           "kind": job.kind, "cell": job.cell, "lib_cell": view["lib_cell"], "points": len(pts),
           "failures": failures, "processes": 1, "model_loads": 1, "ngspice_s": round(secs, 3),
           "tables": tables}
    path = job.table_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, separators=(",", ":")))
    return doc


def assemble(job: Job, view: dict, pts: list[dict], res: dict, states: list[dict], leak: dict) -> dict:
    n1, n2 = len(view["index_1"]), len(view["index_2"])
    arcs_out = []
    pin_rc: dict[str, dict[str, list]] = {}
    pin_c: dict[str, dict[str, list]] = {}
    for a_i, arc in enumerate(view["arcs"]):
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                 "timing_type": arc.timing_type, "when": arc.when, "sdf_cond": arc.sdf_cond, "key": arc.key}
        for edge in ("rise", "fall"):
            grid = lambda: [[None] * n2 for _ in range(n1)]  # noqa: E731
            t = {k: grid() for k in ("cell", "transition", "internal_power", "receiver_capacitance1",
                                      "receiver_capacitance2", "t10_90")}
            vec = grid()
            in_edge = None
            for p in pts:
                if p["arc"] != a_i or p["edge"] != edge:
                    continue
                r = res[p["id"]]
                i, j = p["i"], p["j"]
                t["cell"][i][j] = r["delay"]
                t["transition"][i][j] = r["transition"]
                t["internal_power"][i][j] = r["internal_power"]
                t["receiver_capacitance1"][i][j] = r["receiver_capacitance1"]
                t["receiver_capacitance2"][i][j] = r["receiver_capacitance2"]
                t["t10_90"][i][j] = r["t10_90"]
                vec[i][j] = {"reference_time": r["reference_time"], "time": r["ccs_time"], "current": r["ccs_current"]}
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
        cr = float(np.median(pin_c[p]["rise"]))
        cf = float(np.median(pin_c[p]["fall"]))
        pins[p] = {"capacitance": (cr + cf) / 2, "rise_capacitance": cr, "fall_capacitance": cf,
                   **{f"receiver_capacitance{k}": list(np.mean(np.array(v), axis=0)) for k, v in pin_rc[p].items()}}
    leakage = [{"when": st["when"], "value": leak[k] * 1e9} for k, st in enumerate(states)]  # W -> nW
    return {"index_1": view["index_1"], "index_2": view["index_2"], "vdd": view["vdd"], "temp": view["temp"],
            "derate": view["th"].derate, "arcs": arcs_out, "pins": pins, "leakage": leakage,
            "function": view["function"], "out": view["out"]}


# ---- the local pool -------------------------------------------------------------------------------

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
