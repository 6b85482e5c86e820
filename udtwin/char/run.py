"""The jobs and their pool: one (kit, corner, netlist kind, cell) a job, run in one ngspice process
and one more a round of grid points added."""
from __future__ import annotations

import json
import multiprocessing as mp
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import grid, receiver_pass, spice
from .measure import MeasureError, measure_point
from .outcap import load_shift, output_capacitance
from .plan import FORCE_OHM, FREE_OHM, added_points, leakage_states, pincap_states, plan
from .tables import assemble
from .view import CellView, Job, cell_view, kit_points, netlist_path


def run_job(job: Job, root: Path, build: Path, worker: int, keep: bool = False) -> dict:
    view = cell_view(job, build, root)
    folder = build / "runs" / f"w{worker}" / job.kit / job.corner / job.kind / job.cell
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("p*.txt"):
        old.unlink()
    log = f"(deck {folder / 'arcs.sp'}, log {folder / 'arcs.log'})"
    three_state = bool(view.three_state)
    # a three-state output's own capacitance is measured first in the same deck, which sets each
    # point's load from it
    pincap = pincap_states(view) if three_state else []
    points = plan(job, view, None if three_state else 0.0)
    by_id = {point["id"]: point for point in points}
    out = view.out
    vdd = view.vdd
    # leakage_power per input state: all sources, at the arc decks' gmin
    states = leakage_states(view)
    sources = list(view.supplies.items()) + [(pin, None) for pin in view.inputs]
    for state in states:
        state["power_expr"] = " ".join(
            f"- ({volts if volts is not None else state['levels'][name]}) * i(v{name.lower()})"
            for name, volts in sources)
    results: dict[str, dict] = {}
    leak: dict[int, float] = {}
    charges: dict[int, float] = {}
    out_cap: dict | None = None
    failures: list[str] = []
    supplies_nonzero = {name: volts for name, volts in view.supplies.items() if volts != 0.0}

    def on_point(point_id: str):
        point = by_id[point_id]
        path = folder / point["file"]
        arc = view.arcs[point["arc"]]
        try:
            if point["spec"].cext is None:
                raise MeasureError("the output's own capacitance was not measured before the point")
            wave = spice.read_wrdata(path)
            results[point_id] = measure_point(wave, point["spec"], view.th, arc.related_pin, out, supplies_nonzero)
        except (MeasureError, spice.SpiceError) as e:
            failures.append(f"{arc.key} {point['edge']} slew {view.index_1[point['i']]} "
                            f"load {view.index_2[point['j']]}: {e} {log}")
        if not keep:
            path.unlink(missing_ok=True)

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
        for point in points:
            point["spec"].load += shift
            point["spec"].cext = point["spec"].load - c_out

    def on_marker(tag: str, point_id: str, rest: str):
        if tag == "UDTWIN_POINT":
            on_point(point_id)
        elif tag == "UDTWIN_PINCAP":
            try:
                charges[int(point_id)] = float(rest.split()[0])
            except (ValueError, IndexError):
                failures.append(f"output capacitance ramp {point_id}: unreadable {rest!r} {log}")
        elif tag == "UDTWIN_CZ":
            on_cz(point_id)
        else:
            try:
                leak[int(point_id)] = float(rest.split()[0])
            except (ValueError, IndexError):
                failures.append(f"leakage state {point_id}: unreadable {rest!r} {log}")

    deck = spice.render("arc.sp.j2", points=points, states=states, controls=view.controls, pincap=pincap,
                        force_ohm=FORCE_OHM, free_ohm=FREE_OHM, first_load=view.index_2[0] * 1e-12,
                        kit_cz=(view.kit_out_capacitance or 0.0) * 1e-12,
                        vectors=saved_vectors(view),
                        **deck_common(job, view, root))
    _, seconds, seen = spice.run(deck, folder, "arcs", on_marker)
    if three_state and out_cap is None:
        failures.append(f"output capacitance never reported {log}")
    missing = [point["id"] for point in points if ("UDTWIN_POINT", point["id"]) not in seen]
    if missing:
        failures.append(f"{len(missing)} points never reported {log}")
    if len(leak) != len(states):
        failures.append(f"leakage: {len(leak)} of {len(states)} states measured {log}")

    if out_cap is not None and not failures:
        view = replace(view, index_2=[x + out_cap["load_shift"] for x in view.index_2])
    tables = assemble(job, view, points, results, states, leak, out_cap) if not failures else None
    kit_grid = (kit_points(view.index_1), kit_points(view.index_2))

    # added grid points: one more process a round, over the new points alone
    c_out = out_cap["capacitance"] * 1e-12 if out_cap is not None else 0.0
    added: dict[str, list] = {axis: [] for axis in grid.AXES}
    still: list[dict] = []
    rounds = 0
    while tables is not None:
        flags = grid.flagged(tables)
        if not flags or rounds == grid.MAX_ROUNDS:
            still = [{"axis": flag.axis, **flag.record()} for flag in flags]
            break
        rounds += 1
        old = {axis: getattr(view, axis) for axis in grid.AXES}
        for flag in flags:
            added[flag.axis].append({"value": (flag.low + flag.high) / 2, "round": rounds, **flag.record()})
        view = replace(view, **{axis: grid.grow(old[axis], [flag.interval for flag in flags if flag.axis == axis])
                                for axis in grid.AXES})
        place = {axis: {x: n for n, x in enumerate(getattr(view, axis))} for axis in grid.AXES}
        for point in points:
            point["i"] = place["index_1"][old["index_1"][point["i"]]]
            point["j"] = place["index_2"][old["index_2"][point["j"]]]
        new = added_points(view, old["index_1"], old["index_2"], c_out, f"r{rounds}", len(points))
        points += new
        by_id.update((point["id"], point) for point in new)
        name = f"arcs_r{rounds}"
        log = f"(deck {folder / (name + '.sp')}, log {folder / (name + '.log')})"
        # no output-capacitance ramps and no leakage states: both stand from the first pass
        deck = spice.render("arc.sp.j2", points=new, states=[], controls=view.controls, pincap=[],
                            vectors=saved_vectors(view), **deck_common(job, view, root))
        _, more, seen = spice.run(deck, folder, name, on_marker)
        seconds += more
        missing = [point["id"] for point in new if ("UDTWIN_POINT", point["id"]) not in seen]
        if missing:
            failures.append(f"{len(missing)} points never reported {log}")
        tables = assemble(job, view, points, results, states, leak, out_cap) if not failures else None

    # the receiver values, fitted on the reference driver over their own grid
    found = receiver_pass.Pass()
    if tables is not None:
        fitted, found = receiver_pass.run_pass(job, view, kit_grid, tables, c_out, folder, root, keep)
        failures += found.failures
        if fitted is None:
            tables = None
        else:
            tables["receiver"] = fitted
            for pin, edges in fitted["pins"].items():
                for edge, pick in edges.items():
                    for n in "12":
                        tables["pins"][pin][f"receiver_capacitance{n}_{edge}"] = pick[f"c{n}"]
    processes = 1 + rounds + found.processes
    doc = {"generator": "udtwin char (udtwin/char/run.py)", "job": job.name, "kit": job.kit, "corner": job.corner,
           "kind": job.kind, "cell": job.cell, "lib_cell": view.lib_cell, "points": len(points),
           "receiver_points": found.points, "receiver_reruns": found.reruns, "receiver_reruns_jump": found.reruns_jump,
           "receiver_processes": found.processes, "failures": failures,
           "processes": processes, "model_loads": processes, "ngspice_s": round(seconds + found.seconds, 3),
           "receiver_ngspice_s": round(found.seconds, 3), "rounds": rounds, "grid_added": added,
           "grid_still_flagged": still, "tables": tables}
    path = job.table_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, separators=(",", ":")))
    return doc


def run_points(job: Job, view: CellView, points: list[dict], folder: Path, name: str, root: Path, measure=None,
               vectors: list[str] | None = None, **deck) -> dict[str, dict | str]:
    """One ngspice process over points made by plan.point(), outside a characterisation job (the
    checks that rerun a written library): {point id: its figures, or why it has none}. Each
    point's wrdata is measured as ngspice writes it and then deleted. `measure` defaults to
    measure_point and takes a point's own "measure_args" as keywords; `vectors` defaults to the
    job's saved vectors; `deck` adds fields to arc.sp.j2 (a pi net, for one)."""
    measure = measure or measure_point
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.render("arc.sp.j2", points=points, states=[], controls=view.controls, pincap=[],
                        vectors=vectors or saved_vectors(view), **deck, **deck_common(job, view, root))
    supplies = {supply: volts for supply, volts in view.supplies.items() if volts != 0.0}
    by_id = {point["id"]: point for point in points}
    results: dict[str, dict | str] = {}

    def on_marker(tag: str, point_id: str, rest: str):
        if tag != "UDTWIN_POINT":
            return
        point = by_id[point_id]
        path = folder / point["file"]
        try:
            results[point_id] = measure(spice.read_wrdata(path), point["spec"], view.th,
                                        view.arcs[point["arc"]].related_pin, view.out, supplies,
                                        **point.get("measure_args", {}))
        except (MeasureError, spice.SpiceError) as e:
            results[point_id] = str(e)
        path.unlink(missing_ok=True)

    spice.run(text, folder, name, on_marker)
    return results


def deck_common(job: Job, view: CellView, root: Path) -> dict:
    """What every deck of a job names: cell, corner, models, netlist, ports, supplies and pins."""
    return dict(lib_cell=view.lib_cell, corner=job.corner, kit=job.kit, kind=job.kind,
                model_lines=spice.model_lines(job.corner),   # the corner names the .lib section of its process
                temp=view.temp, vdd=view.vdd, netlist=str(netlist_path(job, root).resolve()),
                ports=[port.lower() for port in view.ports],
                supplies=[{"name": name, "volts": volts} for name, volts in view.supplies.items()],
                inputs=view.inputs, out=view.out)


def saved_vectors(view: CellView) -> list[str]:
    out = view.out.lower()
    return (["v(" + pin.lower() + ")" for pin in view.inputs] + [f"v({out})", f"i(vload_{out})"]
            + [f"i(v{pin.lower()})" for pin in view.inputs] + [f"i(v{supply.lower()})" for supply in view.supplies])


def usable_cores() -> int:
    return len(os.sched_getaffinity(0)) or 1


# the local pool

_worker_no = None


def _init(counter):
    global _worker_no
    with counter.get_lock():
        _worker_no = counter.value
        counter.value += 1


def _one(args):
    job, root, build, keep = args
    start = time.monotonic()
    try:
        doc = run_job(job, Path(root), Path(build), _worker_no, keep)
        return job, doc["points"], doc["failures"], time.monotonic() - start
    except Exception as e:  # a job that cannot run is a failed job, named with its error
        return job, 0, [f"{type(e).__name__}: {e}"], time.monotonic() - start


def run_all(jobs: list[Job], root: Path, build: Path, nproc: int, keep: bool = False, out=sys.stdout) -> list:
    counter = mp.Value("i", 0)
    done, results = 0, []
    npoints = nfail = 0
    with mp.Pool(processes=max(1, min(nproc, len(jobs))), initializer=_init, initargs=(counter,)) as pool:
        for job, count, failures, seconds in pool.imap_unordered(_one, [(j, str(root), str(build), keep)
                                                                        for j in jobs]):
            done += 1
            npoints += count
            nfail += len(failures)
            results.append((job, count, failures, seconds))
            print(f"[{done}/{len(jobs)}] {job.name}: {count} points, {len(failures)} failures, {seconds:.1f} s "
                  f"(total {npoints} points, {nfail} failures)", file=out, flush=True)
            for failure in failures[:10]:
                print(f"    FAIL {failure}", file=out, flush=True)
    return results
