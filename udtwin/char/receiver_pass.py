"""The receiver points of a job: receiver_capacitance1/2 fitted on the reference driver over the
receiver tables' own grid (the kit's points, grown where C1 or C2 between points needs it), one
ngspice process a round and one more for the points rerun; then the pin-level pick."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import grid, receiver, spice
from .measure import MeasureError
from .view import CellView, Job

PF, NS = 1e12, 1e9
SHARE = grid.SHARE                # of 5 % between points, past which an interval gains its midpoint
MAX_ROUNDS = grid.MAX_ROUNDS
NAMES = ("receiver_capacitance1", "receiver_capacitance2")


@dataclass
class Pass:
    """What the pass found: fitted points by (arc, edge, slew, load), failures, processes, seconds."""
    fits: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    processes: int = 0
    seconds: float = 0.0
    points: int = 0
    reruns: int = 0
    reruns_jump: int = 0      # of the reruns, those whose copies straddled a jump


def ideal_pair(tables: dict, a_i: int, edge: str, slew: float, load: float) -> tuple[float, float]:
    """The pin's (C1, C2) in F under the ideal ramp of the delay runs, read at (slew ns, load pF)."""
    e = tables["arcs"][a_i][edge]
    i1, i2 = tables["index_1"], tables["index_2"]
    return tuple(receiver.bilinear(i1, i2, e[f"ideal_capacitance{n}"], slew, load) / PF for n in "12")


def wanted(view: CellView, axes: dict) -> list[tuple[int, str, float, float]]:
    """(arc, output edge, slew, load) of every receiver point: every point of each arc and edge's
    own grid `axes[(arc, edge)]` = (slews, loads); a three-state disable only at its first load
    (it gives pin-level values alone)."""
    out = []
    for a_i, arc in enumerate(view.arcs):
        for edge in arc.edges:
            slews, loads = axes[(a_i, edge)]
            for s in slews:
                for c in (loads[:1] if arc.timing_type == "three_state_disable" else loads):
                    out.append((a_i, edge, s, c))
    return out


def run_points(job: Job, view: CellView, points: list[dict], folder: Path, name: str, common: dict,
               found: Pass) -> dict[str, dict | str]:
    """One ngspice process over receiver points: {point id: its measured copies, or why none}."""
    from .run import deck_common
    pins = [p.lower() for p in view.inputs] + [view.out.lower()]
    vectors = [f"v({copy}_{pin})" for copy in "ab" for pin in pins]
    controls = view.controls
    for pt in points:
        for c in controls:
            pt["pwl"].setdefault(c, "0 0 1 0")
    deck = spice.render("receiver.sp.j2", points=points, copies=["a", "b"], pins=pins, controls=controls,
                        vectors=vectors, **deck_common(job, view, common["root"]))
    by_id = {pt["id"]: pt for pt in points}
    out: dict[str, dict | str] = {}
    log = f"(deck {folder / (name + '.sp')}, log {folder / (name + '.log')})"

    def on_marker(tag: str, point_id: str, rest: str):
        if tag != "UDTWIN_RECEIVER":
            return
        pt = by_id[point_id]
        path = folder / pt["file"]
        try:
            out[point_id] = receiver.measure(spice.read_wrdata(path), pt, view.th)
        except KeyError as e:
            out[point_id] = f"wrdata has no column {e} {log}"
        except (MeasureError, receiver.FitError, spice.SpiceError) as e:
            out[point_id] = f"{e} {log}"
        if not common["keep"]:
            path.unlink(missing_ok=True)

    _, seconds, seen = spice.run(deck, folder, name, on_marker)
    found.processes += 1
    found.seconds += seconds
    found.points += len(points)
    for pt in points:
        if ("UDTWIN_RECEIVER", pt["id"]) not in seen:
            out[pt["id"]] = f"never reported {log}"
    return out


def where(view: CellView, key: tuple) -> str:
    a_i, edge, s, c = key
    return f"{view.arcs[a_i].key} {edge} slew {s:.6g} ns load {c:.6g} pF"


def fit_round(job: Job, view: CellView, tables: dict, keys: list[tuple], c_out: float, folder: Path, tag: str,
              common: dict, found: Pass):
    """Run the points of `keys`, then once more those whose copies missed the slew or straddle a
    jump, and settle each into found.fits."""
    points = []
    for n, key in enumerate(keys):
        a_i, edge, s, c = key
        try:
            guess = ideal_pair(tables, a_i, edge, s, c)
            points.append({**receiver.point(view, a_i, edge, s, c, c_out, guess, f"{tag}.{n}", f"r{tag}_{n}.txt"),
                           "key": key})
        except receiver.FitError as e:
            found.failures.append(f"receiver {where(view, key)}: {e}")
    measured = run_points(job, view, points, folder, f"receiver_{tag}", common, found)
    again = []
    for pt in points:
        key = pt["key"]
        got = measured[pt["id"]]
        if isinstance(got, str):
            found.failures.append(f"receiver {where(view, key)}: {got}")
            continue
        copies = got["copies"]
        try:
            settled = receiver.settle(copies, pt["slew"])
        except receiver.FitError:
            settled = None
        if settled is None or settled["jump"]:
            again.append((key, pt, copies, settled is not None))
            continue
        found.fits[key] = {**settled, "copies": copies}
    if not again:
        return

    # one rerun: a bracket widened about the copies' own fit, or two copies between those that
    # straddle a jump
    points = []
    for n, (key, pt, copies, jumped) in enumerate(again):
        a_i, edge, s, c = key
        lv = levels(view, pt)
        slew = pt["slew"]
        try:
            if jumped:
                lo = max((x for x in copies if x["transition"] <= slew), key=lambda x: x["transition"])["ohm"]
                hi = min((x for x in copies if x["transition"] >= slew), key=lambda x: x["transition"])["ohm"]
                ohms = {"a": lo + (hi - lo) / 3, "b": lo + 2 * (hi - lo) / 3}
                found.reruns_jump += 1
            else:
                near = min(copies, key=lambda x: abs(x["transition"] - slew))
                ohms = receiver.ohms_for(lv, near["c1"], near["c2"], pt["ramp"], slew * view.th.derate,
                                         receiver.WIDER)
            guess = (max(x["c1"] for x in copies), max(x["c2"] for x in copies))
            points.append({**receiver.point(view, a_i, edge, s, c, c_out, guess, f"{tag}x.{n}",
                                            f"r{tag}x_{n}.txt", ohms=ohms), "key": key})
        except receiver.FitError as e:
            found.failures.append(f"receiver {where(view, key)}: {e}")
    found.reruns += len(points)
    measured = run_points(job, view, points, folder, f"receiver_{tag}_rerun", common, found)
    first = {key: copies for key, _, copies, _ in again}
    for pt in points:
        key = pt["key"]
        got = measured[pt["id"]]
        if isinstance(got, str):
            found.failures.append(f"receiver {where(view, key)} (rerun): {got}")
            continue
        copies = first[key] + got["copies"]
        try:
            settled = receiver.settle(copies, pt["slew"], final=True)
        except receiver.FitError as e:
            found.failures.append(f"receiver {where(view, key)} after one rerun: {e}")
            continue
        found.fits[key] = {**settled, "copies": copies}


def levels(view: CellView, pt: dict) -> receiver.Levels:
    return receiver.Levels.of(view.th, pt["in_rise"])


def tables_of(view: CellView, axes: dict, fits: dict) -> dict:
    """{(arc, edge): {slews, loads, receiver_capacitance1, receiver_capacitance2 (pF, [slew][load]),
    jumps}} on each arc and edge's own grid."""
    out = {}
    for a_i, arc in enumerate(view.arcs):
        for edge in arc.edges:
            slews, loads = axes[(a_i, edge)]
            cols = loads[:1] if arc.timing_type == "three_state_disable" else loads
            entry = {"slews": list(slews), "loads": list(cols), "jumps": []}
            for n in "12":
                entry[f"receiver_capacitance{n}"] = [[fits[(a_i, edge, s, c)][f"c{n}"] * PF for c in cols]
                                                     for s in slews]
            for s in slews:
                for c in cols:
                    fit = fits[(a_i, edge, s, c)]
                    if fit["jump"]:
                        entry["jumps"].append({"slew": s, "load": c, "from_ns": fit["jump"]["from"] * NS,
                                               "to_ns": fit["jump"]["to"] * NS})
            out[(a_i, edge)] = entry
    return out


def flagged(entry: dict, where: str, edge: str) -> list[grid.Flag]:
    """Intervals of either axis of one receiver table where C1 or C2 between points passes SHARE
    of 5 %."""
    worst: dict[tuple[str, int], grid.Flag] = {}
    slews, cols = entry["slews"], entry["loads"]
    for name in NAMES:
        table = entry[name]
        lines = [("index_1", slews, cols[j], [row[j] for row in table]) for j in range(len(cols))]
        if len(cols) > 2:
            lines += [("index_2", cols, slews[i], row) for i, row in enumerate(table)]
        for axis_name, axis, at, values in lines:
            if len(axis) < 3:
                continue
            for k, s in enumerate(grid.shares(axis, values, floor=0.0)):
                key = (axis_name, k)
                if s > SHARE and (key not in worst or s > worst[key].share):
                    worst[key] = grid.Flag(axis_name, k, axis[k], axis[k + 1], s, where, edge, name, at)
    return [worst[key] for key in sorted(worst, key=lambda key: (grid.AXES.index(key[0]), key[1]))]


def pin_pick(view: CellView, kit_slews: list[float], rtables: dict) -> dict:
    """Each input pin and input edge: the arc and output edge whose C1 + C2 at the first load,
    summed over the kit's slews, is largest (the first in arc order where equal), and its values
    there on its own slew axis."""
    out: dict[str, dict] = {}
    for pin in view.inputs:
        for in_edge in ("rise", "fall"):
            best = None
            for (a_i, edge), entry in rtables.items():
                arc = view.arcs[a_i]
                if arc.related_pin != pin or input_edge(arc, edge) != in_edge:
                    continue
                rows = {s: k for k, s in enumerate(entry["slews"])}
                total = sum(entry[name][rows[s]][0] for name in NAMES for s in kit_slews)
                if best is None or total > best["total"]:
                    best = {"total": total, "arc": arc.key, "edge": edge, "load": entry["loads"][0],
                            "slews": entry["slews"], "c1": [row[0] for row in entry["receiver_capacitance1"]],
                            "c2": [row[0] for row in entry["receiver_capacitance2"]]}
            if best is None:
                raise ValueError(f"input {pin} is not moved {in_edge} by any arc")
            out.setdefault(pin, {})[in_edge] = best
    return out


def input_edge(arc, out_edge: str) -> str:
    if arc.three_state:
        rising = arc.timing_sense == "positive_unate"
    else:
        rising = (out_edge == "rise") == (arc.timing_sense == "positive_unate")
    return "rise" if rising else "fall"


def run_pass(job: Job, view: CellView, base: tuple[list[float], list[float]], tables: dict, c_out: float,
             folder: Path, root: Path, keep: bool = False) -> tuple[dict | None, Pass]:
    """The receiver tables of a job: each arc and edge on its own grid (the kit's points `base`,
    grown by the interval rule for at most MAX_ROUNDS more rounds, one process a round over every
    table's new points), the pin-level pick and what the pass cost. None where a point failed (the
    failures say which)."""
    found = Pass()
    common = {"root": root, "keep": keep}
    axes = {(a_i, edge): (list(base[0]), list(base[1])) for a_i, arc in enumerate(view.arcs) for edge in arc.edges}
    added: list[dict] = []
    still: list[dict] = []
    rounds = 0
    fit_round(job, view, tables, wanted(view, axes), c_out, folder, "0", common, found)
    while not found.failures:
        rtables = tables_of(view, axes, found.fits)
        flags = {key: flagged(entry, view.arcs[key[0]].key, key[1]) for key, entry in rtables.items()}
        if not any(flags.values()) or rounds == MAX_ROUNDS:
            still = [{"axis": flag.axis, **flag.record()} for each in flags.values() for flag in each]
            break
        rounds += 1
        for key, each in flags.items():
            slews, loads = axes[key]
            for flag in each:
                added.append({"axis": flag.axis, "value": (flag.low + flag.high) / 2, "round": rounds, **flag.record()})
            axes[key] = (grid.grow(slews, [f.interval for f in each if f.axis == "index_1"]),
                         grid.grow(loads, [f.interval for f in each if f.axis == "index_2"]))
        keys = [key for key in wanted(view, axes) if key not in found.fits]
        fit_round(job, view, tables, keys, c_out, folder, str(rounds), common, found)
    if found.failures:
        return None, found
    rtables = tables_of(view, axes, found.fits)
    picks = pin_pick(view, base[0], rtables)
    # the copies of the points that were run again: resistor, 50 % time, transition, C1, C2, turned
    copies = {}
    for (a_i, edge, s, c), fit in found.fits.items():
        if len(fit["copies"]) > 2:
            copies.setdefault(f"{a_i}.{edge}", []).append(
                [s, c] + [[float(f"{x['ohm']:.6g}"), float(f"{x['t50'] * NS:.6g}"), float(f"{x['transition'] * NS:.6g}"),
                           float(f"{x['c1'] * PF:.6g}"), float(f"{x['c2'] * PF:.6g}"), x["turned"]]
                          for x in fit["copies"]])
    return {"kit_index_1": list(base[0]), "kit_index_2": list(base[1]), "rounds": rounds, "added": added,
            "still": still, "arcs": {f"{a_i}.{edge}": entry for (a_i, edge), entry in rtables.items()},
            "pins": picks, "copies": copies}, found
