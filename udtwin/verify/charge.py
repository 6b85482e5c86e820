"""Every CCS vector of the written Liberty, integrated by trapezoids over its times, carries
C_load * VDD (rise positive) within 2 % or 1 fC, whichever is larger, and never the opposite sign."""
from __future__ import annotations

import numpy as np

from ..liberty.read import Library, LibertyReadError, Setup, Vector, load_libraries, walk_vectors
from .result import Result, per_library, within

CHARGE_REL, CHARGE_ABS = 0.02, 1e-3  # 2 %, 1 fC (in pC)


def check_charge(lib_paths) -> Result:
    return per_library("charge", load_libraries(lib_paths), _charge_lib)


def _charge_lib(lib: Library, res: Result) -> None:
    for setup, _t, _ref, _edge, _ccs, vec in walk_vectors(lib, res.fail, need_thresholds=False):
        res.vectors += 1
        if isinstance(vec, LibertyReadError):
            res.add(False, str(vec))
            continue
        try:
            _charge_one(setup, vec, res)
        except Exception as e:
            res.add(False, f"{vec.text()}: check crashed: {type(e).__name__}: {e}")


def _charge_one(setup: Setup, vec: Vector, res: Result) -> None:
    if vec.load <= 0:
        res.add(False, f"{vec.text()}: load {vec.load} pF is not positive, charge undecided")
        return
    sign = 1.0 if vec.edge == "rise" else -1.0
    want = sign * vec.load * setup.vdd
    q = float(np.sum(0.5 * (vec.currents[1:] + vec.currents[:-1]) * np.diff(vec.times)))
    ok, tol = within(q, want, CHARGE_REL, CHARGE_ABS)
    opposite = q * sign < 0
    msg = (f"{vec.text()}: Q={q * 1e3:.6g} fC, C_load*VDD={want * 1e3:.6g} fC "
           f"(C_load={vec.load:g} pF, VDD={setup.vdd:g} V), diff={abs(q - want) * 1e3:.4g} fC, "
           f"tol={tol * 1e3:.4g} fC")
    if opposite:
        msg += f", sign opposite to a {vec.edge}"
    res.add(ok and not opposite, msg, use=abs(q - want) / tol, cell=vec.ref.cell)
