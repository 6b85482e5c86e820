"""Every CCS vector of the written Liberty, integrated as OpenSTA does, gives the delay and transition
of the NLDM tables at its grid point within 5 % or 2 ps, and the vectors of a timing group cover
that grid once, with one reference_time a slew row."""
from __future__ import annotations

import numpy as np

from ..char.measure import MeasureError, crossing
from ..liberty.read import (Arcref, Group, Library, LibertyReadError, Setup, Table, Vector, find, load_libraries,
                            templates, timing_groups, walk_vectors)
from .result import Result, per_library, within

TIME_REL, TIME_ABS = 0.05, 2e-3  # 5 %, 2 ps (in ns)
REFTIME_ABS = 1e-4  # 0.1 ps (in ns)


def integrate(times, currents, c_load: float, v0: float) -> np.ndarray:
    """OpenSTA's way: v(t_k) = v0 + (1/C_load) * trapezoid integral of i up to t_k, no clamp."""
    t, i = np.asarray(times, float), np.asarray(currents, float)
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return v0 + q / c_load


def sample_past(times, t_cross: float) -> int:
    """Index of the first sample at or after a crossing, the first one past its level."""
    return int(np.searchsorted(times, t_cross))


def check_consistency(lib_paths) -> Result:
    return per_library("consistency", load_libraries(lib_paths), _consistency_lib)


def _consistency_lib(lib: Library, res: Result) -> None:
    tables: dict[tuple, Table | LibertyReadError] = {}
    groups: dict[int, tuple] = {}  # id(ccs) -> (ccs, t, ref, edge, [vectors])
    lu = templates(lib.root, "lu_table_template") if lib.root is not None else {}
    for setup, t, ref, edge, ccs, vec in walk_vectors(lib, res.fail, need_thresholds=True):
        res.vectors += 1
        entry = groups.setdefault(id(ccs), (ccs, t, ref, edge, []))
        if isinstance(vec, LibertyReadError):
            res.add(False, str(vec))
            continue
        entry[4].append(vec)
        try:
            _consistency_one(setup, t, vec, lu, tables, res)
        except Exception as e:
            res.add(False, f"{vec.text()}: check crashed: {type(e).__name__}: {e}")
    for ccs, t, ref, edge, vecs in groups.values():
        _rows_and_grid(ccs, t, ref, edge, vecs, lu, tables, res)
    if lib.root is not None and lib.error is None:
        _missing_ccs(lib, res)


def _table(t: Group, kind: str, lu: dict, cache: dict) -> Table:
    key = (id(t), kind)
    if key not in cache:
        gs = t.sub(kind)
        try:
            if len(gs) != 1:
                raise LibertyReadError(f"{t.where()}: timing group has {len(gs)} {kind} tables, expected one")
            cache[key] = Table(gs[0], lu)
        except LibertyReadError as e:
            cache[key] = e
    got = cache[key]
    if isinstance(got, LibertyReadError):
        raise got
    return got


def _consistency_one(setup: Setup, t: Group, vec: Vector, lu: dict, cache: dict, res: Result) -> None:
    e = vec.edge
    head = vec.text()
    if vec.reference_time is None:
        res.add(False, f"{head}: {vec.reftime_error}")
        return
    if vec.load <= 0:
        res.add(False, f"{head}: load {vec.load} pF is not positive, undecided")
        return
    try:
        dtab = _table(t, f"cell_{e}", lu, cache)
        stab = _table(t, f"{e}_transition", lu, cache)
    except LibertyReadError as err:
        res.add(False, f"{head}: undecided: {err}")
        return
    want_d, want_s = dtab.at(vec.slew, vec.load), stab.at(vec.slew, vec.load)
    if want_d is None or want_s is None:
        res.add(False, f"{head}: undecided: (slew, load) is not a grid point of cell_{e} "
                       f"{dtab.slews} x {dtab.loads} / {e}_transition {stab.slews} x {stab.loads}")
        return

    # the integrated voltage, from its rail through the three thresholds
    vdd, rising = setup.vdd, e == "rise"
    v = integrate(vec.times, vec.currents, vec.load, 0.0 if rising else vdd)
    near = setup.slew_lo[e] if rising else setup.slew_hi[e]
    far = setup.slew_hi[e] if rising else setup.slew_lo[e]
    try:
        t_far = crossing(vec.times, v, far * vdd, rising)
    except MeasureError:
        t_far = None
    end = f"ends at {v[-1]:.4g} V of {vdd:g} V"
    if t_far is None or sample_past(vec.times, t_far) >= len(v) - 1:
        how = "never passes" if t_far is None else "passes only at its last sample"
        res.add(False, f"{head}: integrated voltage {how} the {far * 100:g} % slew threshold "
                       f"({far * vdd:.4g} V), {end}")
        return
    try:
        t_near = crossing(vec.times, v, near * vdd, rising)
        t_mid = crossing(vec.times, v, setup.out_th[e] * vdd, rising)
    except MeasureError:
        res.add(False, f"{head}: undecided: no {near * 100:g} % or output threshold crossing, {end}")
        return

    delay = t_mid - vec.reference_time
    slew = (t_far - t_near) / setup.derate
    ok_d, tol_d = within(delay, want_d, TIME_REL, TIME_ABS)
    ok_s, tol_s = within(slew, want_s, TIME_REL, TIME_ABS)
    res.add(ok_d and ok_s,
            f"{head}: cell_{e} CCS={delay:.6g} NLDM={want_d:.6g} ns (diff {abs(delay - want_d) * 1e3:.3g} ps, "
            f"tol {tol_d * 1e3:.3g} ps{'' if ok_d else ', FAIL'}); {e}_transition CCS={slew:.6g} "
            f"NLDM={want_s:.6g} ns (diff {abs(slew - want_s) * 1e3:.3g} ps, tol {tol_s * 1e3:.3g} ps, "
            f"derate {setup.derate:g}{'' if ok_s else ', FAIL'})",
            use=max(abs(delay - want_d) / tol_d, abs(slew - want_s) / tol_s), cell=vec.ref.cell)


def _rows_and_grid(ccs: Group, t: Group, ref: Arcref, edge: str, vecs: list[Vector], lu, cache, res):
    head = f"{ccs.where()} {ref.text()} edge={edge}"

    # one reference_time a slew row
    rows: dict[int, list[Vector]] = {}
    slews: list[float] = []
    for v in vecs:
        k = find(slews, v.slew)
        if k is None:
            slews.append(v.slew)
            k = len(slews) - 1
        rows.setdefault(k, []).append(v)
    for k, vs in rows.items():
        rts = [v.reference_time for v in vs if v.reference_time is not None]
        if not rts:
            continue  # each vector already failed for its missing reference_time
        spread = max(rts) - min(rts)
        res.add(spread <= REFTIME_ABS + 1e-12,
                f"{head} slew={slews[k]:g}ns: reference_time spread {spread * 1e3:.3g} ps over "
                f"{len(rts)} vectors (min {min(rts):.6g}, max {max(rts):.6g} ns; limit 0.1 ps)")

    # the NLDM grid, covered once
    try:
        tab = _table(t, f"cell_{edge}", lu, cache)
    except LibertyReadError as err:
        res.add(False, f"{head}: vector grid undecided: {err}")
        return
    seen: dict[tuple, int] = {}
    for v in vecs:
        i, j = find(tab.slews, v.slew), find(tab.loads, v.load)
        if i is not None and j is not None:
            seen[(i, j)] = seen.get((i, j), 0) + 1
    missing = [(tab.slews[i], tab.loads[j]) for i in range(len(tab.slews)) for j in range(len(tab.loads))
               if (i, j) not in seen]
    twice = [(tab.slews[i], tab.loads[j]) for (i, j), n in seen.items() if n > 1]
    res.add(not missing and not twice,
            f"{head}: vectors cover the {len(tab.slews)}x{len(tab.loads)} cell_{edge} grid"
            + (f"; missing (slew, load) {missing}" if missing else "")
            + (f"; more than one vector at {twice}" if twice else ""))


def _missing_ccs(lib: Library, res: Result) -> None:
    try:
        groups = list(timing_groups(lib))
    except LibertyReadError:
        return  # already failed in the vector walk
    for _cell, _pname, _pin, t, ref in groups:
        ttype = t.text("timing_type", "timing") if t.has("timing_type") else "combinational"
        if ttype not in ("combinational", "three_state_enable"):
            continue
        for e in ("rise", "fall"):
            if t.sub(f"cell_{e}") and not t.sub(f"output_current_{e}"):
                res.add(False, f"{t.where()} {ref.text()} edge={e}: cell_{e} is written but no output_current_{e}")
