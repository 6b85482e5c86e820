"""The datasheet's points: three input ramps and three loads a twin pair, at fixed fractions of the
range both twins' grids cover, run in ngspice on each twin through the arc deck."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ..char.measure import measure_point
from ..char.plan import point
from ..char.run import run_points
from ..char.view import Job, cell_view
from ..errors import UdtwinError

# a straight ramp's 10-90 % time over its 20-80 % time (the written index, derate 1.0)
SPAN_10_90 = 0.8 / 0.6
# the points lie at these fractions of the common range, on a log scale like the kits' grids
FRACTIONS = (0.1, 0.5, 0.9)
MIDDLE = 1
WAVE_POINTS = 400           # samples of the middle point's output current kept for the plot


class DatasheetError(UdtwinError):
    """A datasheet that cannot be made: a point outside a grid, an arc missing, a run that failed."""


def index_of_ramp(ramp_10_90_ns: float) -> float:
    """The written slew index (20-80 % time, derate 1.0) of a straight ramp of this 10-90 % time."""
    return ramp_10_90_ns / SPAN_10_90


def ramp_of_index(index_ns: float) -> float:
    return index_ns * SPAN_10_90


def common(axes: list[list[float]], what: str) -> tuple[float, float]:
    """The range every axis covers."""
    low, high = max(a[0] for a in axes), min(a[-1] for a in axes)
    if not low < high:
        raise DatasheetError(f"the twins' {what} axes share no range ({', '.join(f'{a[0]:g}..{a[-1]:g}' for a in axes)})")
    return low, high


def placed(low: float, high: float) -> list[float]:
    return [math.exp(math.log(low) + f * (math.log(high) - math.log(low))) for f in FRACTIONS]


def physical_points(grids: dict[str, tuple[list[float], list[float]]]) -> tuple[list[float], list[float]]:
    """(10-90 % ramps in ns, loads in fF) of a pair, from each twin's written grid (index_1 ns,
    index_2 pF)."""
    ramps = placed(*common([[ramp_of_index(s) for s in g[0]] for g in grids.values()], "slew"))
    loads = placed(*common([[c * 1e3 for c in g[1]] for g in grids.values()], "load"))
    return ramps, loads


def written_grid(tables: dict) -> tuple[list[float], list[float]]:
    return tables["index_1"], tables["index_2"]


def inside(grid: tuple[list[float], list[float]], where: str, slew_ns: float, load_pf: float) -> None:
    for x, axis, what in ((slew_ns, grid[0], "slew"), (load_pf, grid[1], "load")):
        if not axis[0] <= x <= axis[-1]:
            raise DatasheetError(f"{where}: {what} {x:.6g} lies outside its grid {axis[0]:.6g} .. {axis[-1]:.6g}")


def measure_with_wave(w, spec, th, in_pin, out_pin, supplies, keep_wave=False):
    """measure_point, and for the middle point the output current against time (decimated)."""
    got = measure_point(w, spec, th, in_pin, out_pin, supplies)
    if keep_wave:
        t = w["time"]
        current = w[f"i(vload_{out_pin.lower()})"] * (spec.load / spec.cext)
        keep = np.unique(np.linspace(0, t.size - 1, min(WAVE_POINTS, t.size)).astype(int))
        got["wave"] = {"time": (t[keep] * 1e9).tolist(), "current": (current[keep] * 1e3).tolist()}
    return got


def run_twin(kit: str, corner: str, kind: str, cell: str, ramps: list[float], loads: list[float], root: Path,
             build: Path) -> dict:
    """Every arc and edge of one twin at the pair's points, in one ngspice process: {arc key: {edge:
    [[figures a load] a ramp]}}, with the job's own view of the cell."""
    job = Job(kit, corner, kind, cell)
    view = cell_view(job, build, root)
    tables = json.loads(job.table_path(build).read_text())["tables"]
    output = tables["output"]
    c_out = output["capacitance"] * 1e-12 if output.get("three_state") else 0.0
    points = []
    for a_i, arc in enumerate(view.arcs):
        for edge in arc.edges:
            for i, ramp in enumerate(ramps):
                for j, load in enumerate(loads):
                    slew, cap = index_of_ramp(ramp), load * 1e-3
                    inside(written_grid(tables), view.lib_cell, slew, cap)
                    made = point(view, a_i, edge, slew, cap, c_out, f"{a_i}.{edge}.{i}.{j}", f"d{len(points)}.txt")
                    made["measure_args"] = {"keep_wave": i == MIDDLE and j == MIDDLE}
                    made.update(i=i, j=j)
                    points.append(made)
    folder = build / "runs" / "datasheet" / kit / corner / kind / cell
    results = run_points(job, view, points, folder, "datasheet", root, measure=measure_with_wave)
    out: dict = {}
    for pt in points:
        got = results.get(pt["id"])
        arc = view.arcs[pt["arc"]]
        if not isinstance(got, dict):
            raise DatasheetError(f"{view.lib_cell} {arc.key} {pt['edge']} at ramp {ramps[pt['i']]:.4g} ns, load "
                                 f"{loads[pt['j']]:.4g} fF: {got or 'no figure'} (deck {folder / 'datasheet.sp'})")
        row = out.setdefault(arc.key, {}).setdefault(pt["edge"], [[None] * len(loads) for _ in ramps])
        row[pt["i"]][pt["j"]] = {k: got[k] for k in ("delay", "transition", "t10_90", "slew_measured") if k in got}
        if "wave" in got:
            row[pt["i"]][pt["j"]]["wave"] = got["wave"]
    return {"lib_cell": view.lib_cell, "arcs": out, "order": [a.key for a in view.arcs]}
