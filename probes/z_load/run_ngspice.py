"""Fills z_load.sp.tmpl for each kit and load case, runs `ngspice -b` (one thread) and prints the measurements.

Usage (from the project root): python3 probes/z_load/run_ngspice.py [--s 0.1] [--load 0.002]
s in ns (the library's convention), load in pF. Case a places the load on Z, case b the load plus
the Z capacitance the library declares. Decks, logs and results go to probes/z_load/runs/.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from udtwin.char import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = HERE / "runs"
ROOT = HERE.parent.parent
LIB = ROOT / "build/lib/tt/udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
NET = ROOT / "netlists/plain/{kit}/ebufn_2.spice"
NAMES = ["in_rise_2080", "in_fall_2080", "cell_rise", "rise_2080", "rise_transition",
         "cell_fall", "fall_2080", "fall_transition"]
CONVENTIONS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
               "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
               "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
               "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}


def library_figures(kit: str) -> dict:
    """slew_derate_from_library and ebufn_2's Z capacitance (pF) as written; the deck's thresholds must match."""
    text = Path(str(LIB).format(kit=kit)).read_text()
    for name, pct in CONVENTIONS.items():
        m = re.search(rf"^\s*{name}\s*:\s*([0-9.eE+-]+)\s*;", text, flags=re.M)
        if m is None or float(m.group(1)) != pct:
            raise SystemExit(f"{kit}: library {name} is not {pct}, the deck's threshold")
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;", text, flags=re.M)
    cell = text.find(f'cell ("sky130_fd_sc_{kit}__ebufn_2")')
    pin = text.find('pin ("Z")', cell)
    if derate is None or cell < 0 or pin < 0:
        raise SystemExit(f"{kit}: no slew_derate_from_library, ebufn_2 or its pin Z in the library")
    cap = re.compile(r"^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", flags=re.M).search(text, pin)
    if cap is None or cap.start() > text.find("timing ()", pin):
        raise SystemExit(f"{kit}: ebufn_2 pin Z has no capacitance before its timing groups")
    return {"derate": float(derate.group(1)), "c_z_pf": float(cap.group(1))}


def fill(kit: str, case: str, s: float, cload_pf: float, derate: float) -> tuple[str, float]:
    tramp = s * 1e-9 * derate / 0.6
    t_rise, t_fall = 1e-9, 4e-9
    f = {
        "KIT": kit, "CASE": case, "LIB": f"sky130_fd_sc_{kit}", "S": f"{s:g}", "DERATE": f"{derate:g}",
        "TRAMP": f"{tramp:.6e}", "T_RISE": f"{t_rise:.6e}", "T_RISE_END": f"{t_rise + tramp:.6e}",
        "T_FALL": f"{t_fall:.6e}", "T_FALL_END": f"{t_fall + tramp:.6e}",
        "MODEL_LINES": "\n".join(spice.model_lines("tt")),
        "NETLIST": str(NET).format(kit=kit),
        "CLOAD": f"{cload_pf * 1e-12:.6e}",
        "TSTEP": "1e-12", "TSTOP": "7e-9", "TMAX": "1e-12",
    }
    text = (HERE / "z_load.sp.tmpl").read_text()
    for k, v in f.items():
        text = text.replace(f"@{k}@", v)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise SystemExit("unfilled field in the deck")
    return text, tramp


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--s", type=float, default=0.1)
    ap.add_argument("--load", type=float, default=0.002)
    ap.add_argument("--kits", default="hd,hdll")
    a = ap.parse_args()
    out = {}
    for kit in a.kits.split(","):
        lib = library_figures(kit)
        for case, cload in (("a", a.load), ("b", a.load + lib["c_z_pf"])):
            run = RUNS / f"ngspice_{kit}_{case}"
            run.mkdir(parents=True, exist_ok=True)
            text, tramp = fill(kit, case, a.s, cload, lib["derate"])
            (run / "z_load.sp").write_text(text)
            p = subprocess.run(["ngspice", "-b", "z_load.sp"], cwd=run, capture_output=True, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
            (run / "z_load.out").write_text(p.stdout + p.stderr)
            vals = {}
            for n in NAMES:
                m = re.search(rf"^{n}\s*=\s*([-0-9.eE+]+)", p.stdout, flags=re.M)
                if m is None:
                    raise SystemExit(f"{kit} {case}: no {n} in {run / 'z_load.out'} (rc {p.returncode})")
                vals[n] = float(m.group(1)) * 1e9  # ns
            out[f"{kit}_{case}"] = {"kit": kit, "case": case, "s_ns": a.s, "load_pf": a.load, **lib,
                                    "cload_pf": cload, "tramp_s": tramp, "ns": vals}
            print(f"== ngspice {kit} case {case} (s {a.s} ns, {cload:.9g} pF on Z, derate {lib['derate']:g}); ns")
            for n in NAMES:
                print(f"  {n:16s} {vals[n]:.5f}")
    (RUNS / "ngspice_results.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
