"""Outputs with their own capacitance (ebufn_2 Z): the written tables against ngspice at index - C_pin."""
from __future__ import annotations

import math
from pathlib import Path

from ..char import kits
from ..char.plan import point
from ..char.run import run_points
from ..char.view import Job, cell_view
from ..errors import UdtwinError
from ..liberty.read import POWER_SLEW, Library, LibertyReadError, Table, load_library, scalar, templates
from .result import Item, within

TIME_REL, TIME_ABS_NS = 0.05, 0.002
ENERGY_FACTOR = 1.35
FRACTION = 1 / 3


class ZloadError(UdtwinError):
    """A check that cannot be decided."""


def points_of(axis: list[float]) -> tuple[list[float], list[float]]:
    """(grid points, points between them) of one axis, by rule."""
    n = len(axis)
    if n < 3:
        raise ZloadError(f"axis {axis} has fewer than 3 points")
    grid = [axis[0], axis[(n - 1) // 2], axis[-1]]
    between = [axis[k] + FRACTION * (axis[k + 1] - axis[k]) for k in (0, (n - 1) // 2, n - 2)]
    return grid, between


def within_time(table: float, ngspice: float) -> tuple[bool, float]:
    """5 % of the ngspice figure or 2 ps, whichever is larger, as signoff's arcs bounds it."""
    return within(table, ngspice, TIME_REL, TIME_ABS_NS)


def within_factor(table: float, ngspice: float) -> bool:
    if table <= 0 or ngspice <= 0:
        return False
    return max(table / ngspice, ngspice / table) <= ENERGY_FACTOR


def pin_capacitance_outputs(lib: Library) -> dict[str, tuple[str, float]]:
    """{cell: (output pin, capacitance pF)} for every output written with three_state and capacitance."""
    out = {}
    for cell in lib.root.sub("cell"):
        for pin in cell.sub("pin"):
            if pin.has("direction") and pin.text("direction", "pin") == "output" and pin.has("three_state"):
                if not pin.has("capacitance"):
                    raise ZloadError(f"{pin.where()}: three-state output {pin.args[0]} has no capacitance")
                out[cell.args[0]] = (pin.args[0], pin.number("capacitance"))
    return out


def _groups(lib: Library, lib_cell: str) -> tuple[dict, dict]:
    """Timing groups by (related_pin, when, timing_type) and internal_power groups by (related_pin, when)."""
    timing, power = {}, {}
    cells = [c for c in lib.root.sub("cell") if c.args and c.args[0] == lib_cell]
    if len(cells) != 1:
        raise ZloadError(f"{lib.path}: cell {lib_cell} written {len(cells)} times")
    for pin in cells[0].sub("pin"):
        for t in pin.sub("timing"):
            key = (t.text("related_pin"), t.text("when") if t.has("when") else "",
                   t.text("timing_type") if t.has("timing_type") else "combinational")
            if key in timing:
                raise ZloadError(f"{t.where()}: timing group {key} written twice")
            timing[key] = t
        for g in pin.sub("internal_power"):
            power[(g.text("related_pin"), g.text("when") if g.has("when") else "")] = g
    return timing, power


def run_cell(kit: str, corner: str, cell: str, lib: Library, c_pin_pf: float, root: Path,
             build: Path, kind: str = "plain") -> list[Item]:
    job = Job(kit, corner, kind, cell)
    view = cell_view(job, build, root)
    lu = templates(lib.root, "lu_table_template")
    pw = templates(lib.root, "power_lut_template")
    timing, power = _groups(lib, view.lib_cell)
    pts, wanted = [], []
    for a_i, arc in enumerate(view.arcs):
        t = timing.get((arc.related_pin, arc.when, arc.timing_type))
        if t is None:
            raise ZloadError(f"{lib.path}: {view.lib_cell} has no timing group for {arc.key}")
        for edge in arc.edges:
            delay = Table(t.sub(f"cell_{edge}")[0], lu)
            if arc.timing_type == "three_state_disable":
                # written as scalar 0 (section 7.5): the pulled output's transition is not compared
                groups = t.sub(f"{edge}_transition")
                if len(groups) != 1:
                    raise ZloadError(f"{view.lib_cell} {arc.key}: {len(groups)} {edge}_transition tables, where one must")
                try:
                    written = scalar(groups[0])
                except LibertyReadError as e:
                    raise ZloadError(str(e)) from None
                if written != 0:
                    raise ZloadError(f"{view.lib_cell} {arc.key}: {edge}_transition is {written}, where a "
                                     "three_state_disable writes 0")
                slew = None
            else:
                slew = Table(t.sub(f"{edge}_transition")[0], lu)
            energy = None
            g = power.get((arc.related_pin, arc.when))
            if g is not None and g.sub(f"{edge}_power"):
                energy = Table(g.sub(f"{edge}_power")[0], pw, POWER_SLEW)
            gs, bs = points_of(delay.slews)
            gl, bl = points_of(delay.loads)
            spots = [("grid", s, c) for s, c in zip(gs, gl)] + [("between", s, c) for s in bs for c in bl]
            for kind, s, c in spots:
                pid = f"{a_i}.{edge}.{len(pts)}"
                p = point(view, a_i, edge, s, c, c_pin_pf * 1e-12, pid, f"z{len(pts)}.txt")
                # the load outside the cell is set here, not taken from the characterisation's rule
                cext = (c - c_pin_pf) * 1e-12
                p["spec"].cext = cext
                p["load_lines"] = [f"alter cload_{view.out.lower()} = {cext:.6e}"]
                pts.append(p)
                wanted.append((arc, edge, kind, s, c, delay, slew, energy))
    folder = build / "runs" / "zload" / kit / corner / kind / cell
    results = run_points(job, view, pts, folder, "zload", root)
    items = []
    energies: dict[tuple, list] = {}
    for p, (arc, edge, kind, s, c, delay, slew, energy) in zip(pts, wanted):
        where = f"zload {kit} {view.lib_cell} {arc.key}"
        spot = f"{kind} slew {s:.5g} ns load {c * 1e3:.4g} fF (deck load {(c - c_pin_pf) * 1e3:.4g} fF)"
        r = results.get(p["id"])
        if not isinstance(r, dict):
            items.append(Item(False, f"{where} {edge} {spot}: no figure ({r or 'never reported'}; "
                                     f"deck {folder / 'zload.sp'})"))
            continue
        compared = [("cell", delay, r["delay"])] + ([("transition", slew, r["transition"])] if slew else [])
        for name, table, got in compared:
            want = table.between(s, c)
            ok, limit = within_time(want, got)
            items.append(Item(ok, f"{where} {edge} {spot}: {name}_{edge} table {want * 1e3:.2f} ps, ngspice "
                                  f"{got * 1e3:.2f} ps ({(want - got) / got * 100:+.2f} %, allowed {limit * 1e3:.2f} ps)",
                              abs(want - got) / limit))
        if energy is not None:
            energies.setdefault((where, spot), []).append((edge, energy.between(s, c), r["internal_power"]))
    # rise_power plus fall_power of an arc, as signoff adds them: one edge alone can lie near zero
    for (where, spot), parts in energies.items():
        want, got = sum(x[1] for x in parts), sum(x[2] for x in parts)
        names = " plus ".join(f"{x[0]}_power" for x in parts)
        use = abs(math.log(want / got)) / math.log(ENERGY_FACTOR) if want > 0 and got > 0 else None
        items.append(Item(within_factor(want, got), f"{where} {spot}: {names} table {want * 1e3:.3f} fJ, ngspice "
                                                    f"{got * 1e3:.3f} fJ (allowed a factor of {ENERGY_FACTOR})", use))
    return items


def run(kit: str, corner: str, lib_path: Path, root: Path = Path("."), build: Path = Path("build"),
        kind: str = "plain") -> list[Item]:
    lib = load_library(lib_path)
    if lib.error:
        raise ZloadError(lib.error)
    outs = pin_capacitance_outputs(lib)
    if not outs:
        raise ZloadError(f"{lib_path}: no output carries its own capacitance, so there is nothing to stand in for")
    items = []
    prefix = kits.kit_info(kit)["prefix"] + "__"
    for lib_cell, (_pin, c_pin) in outs.items():
        items += run_cell(kit, corner, lib_cell.removeprefix(prefix), lib, c_pin, root, build, kind)
    return items
