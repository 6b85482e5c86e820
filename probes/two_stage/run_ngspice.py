"""Fills two_stage.sp.tmpl for each kit, runs `ngspice -b` (one thread) and prints the measurements.

Usage (from the project root): python3 probes/two_stage/run_ngspice.py [--s1 0.2] [--c1 0.15] [--c2 0.005]
s1 in ns (the library's convention), c1/c2 in pF. Decks, logs and results go to probes/two_stage/runs/.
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
RUNS = Path(os.environ.get("TWO_STAGE_RUNS", HERE / "runs")).resolve()  # the gate sets build/two_stage
ROOT = HERE.parent.parent
LIB = ROOT / "build/lib/tt/udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
NET = ROOT / "netlists/plain/{kit}/{cell}.spice"
NAMES = ["in_rise_2080", "in_fall_2080",
         "u1_cell_fall", "u1_fall_2080", "u1_fall_transition",
         "u2_cell_rise", "u2_rise_2080", "u2_rise_transition",
         "u1_cell_rise", "u1_rise_2080", "u1_rise_transition",
         "u2_cell_fall", "u2_fall_2080", "u2_fall_transition"]


def derate(kit: str) -> float:
    m = re.search(r"slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;", Path(str(LIB).format(kit=kit)).read_text())
    return float(m.group(1))


def fill(kit: str, s1: float, c1: float, c2: float) -> tuple[str, dict]:
    d = derate(kit)
    tramp = s1 * 1e-9 * d / 0.6
    t_rise, t_fall = 1e-9, 6e-9
    f = {
        "KIT": kit, "LIB": f"sky130_fd_sc_{kit}", "S1": f"{s1:g}", "DERATE": f"{d:g}",
        "TRAMP": f"{tramp:.6e}", "T_RISE": f"{t_rise:.6e}", "T_RISE_END": f"{t_rise + tramp:.6e}",
        "T_FALL": f"{t_fall:.6e}", "T_FALL_END": f"{t_fall + tramp:.6e}",
        "MODEL_LINES": "\n".join(spice.model_lines("tt")),
        "NET_INV": str(NET).format(kit=kit, cell="inv_8"),
        "NET_NAND": str(NET).format(kit=kit, cell="nand3b_1"),
        "C1": f"{c1 * 1e-12:.6e}", "C2": f"{c2 * 1e-12:.6e}",
        "TSTEP": "1e-12", "TSTOP": "11e-9", "TMAX": "1e-12",
    }
    text = (HERE / "two_stage.sp.tmpl").read_text()
    for k, v in f.items():
        text = text.replace(f"@{k}@", v)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.M):
        raise SystemExit("unfilled field in the deck")
    return text, {"derate": d, "tramp_s": tramp}


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--s1", type=float, default=0.2)
    ap.add_argument("--c1", type=float, default=0.15)
    ap.add_argument("--c2", type=float, default=0.005)
    ap.add_argument("--kits", default="hd,hdll")
    a = ap.parse_args()
    out = {}
    for kit in a.kits.split(","):
        run = RUNS / f"ngspice_{kit}"
        run.mkdir(parents=True, exist_ok=True)
        text, info = fill(kit, a.s1, a.c1, a.c2)
        (run / "two_stage.sp").write_text(text)
        p = subprocess.run(["ngspice", "-b", "two_stage.sp"], cwd=run, capture_output=True, text=True,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
        (run / "two_stage.log").write_text(p.stdout + p.stderr)
        vals = {}
        for n in NAMES:
            m = re.search(rf"^{n}\s*=\s*([-0-9.eE+]+)", p.stdout, flags=re.M)
            if m is None:
                raise SystemExit(f"{kit}: no {n} in {run / 'two_stage.log'} (rc {p.returncode})")
            vals[n] = float(m.group(1)) * 1e9  # ns
        out[kit] = {"s1_ns": a.s1, "c1_pf": a.c1, "c2_pf": a.c2, **info, "ns": vals}
        print(f"== ngspice {kit} (s1 {a.s1} ns, C1 {a.c1} pF, C2 {a.c2} pF, derate {info['derate']:g}); ns")
        for n in NAMES:
            print(f"  {n:20s} {vals[n]:.5f}")
    (RUNS / "ngspice_results.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
