"""Puts the ngspice run (runs/ngspice_results.json, from run_ngspice.py) beside the sta runs
(RESULT lines of runs/sta_<kit>_<net>.log, from run_sta.sh) and writes runs/compare.md.

Usage (from the project root): python3 probes/two_stage/compare.py
"""
from __future__ import annotations

import json
import os
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = Path(os.environ.get("TWO_STAGE_RUNS", HERE / "runs")).resolve()  # the gate sets build/two_stage


def sta_rows() -> list[dict]:
    rows = []
    for log in sorted(RUNS.glob("sta_h*_*.log")):
        for line in log.read_text().splitlines():
            if not line.startswith("RESULT "):
                continue
            w = line.split()
            kit, net, dc, edge = w[1], w[2], w[3], w[4]
            kv = dict(zip(w[5::2], (float(x) for x in w[6::2])))
            u1 = "fall" if edge == "in_rise" else "rise"
            u2 = "rise" if u1 == "fall" else "fall"
            rows.append({"log": log.name, "kit": kit, "net": net, "dc": dc, "edge": edge, "u1": u1, "u2": u2,
                         "u1_cell": kv[f"u1_cell_{u1}"], "u1_slew": kv[f"u1/Y_{u1}_slew"],
                         "u2_in_slew": kv[f"u2/B_{u1}_slew"], "u2_cell": kv[f"u2_cell_{u2}"]})
    return rows


def main() -> None:
    ng = json.loads((RUNS / "ngspice_results.json").read_text())
    out = ["| kit | net n1 | calculator (sta log) | edge at u1/Y | STA u1 delay | ngspice u1 delay "
           "| STA u1/Y slew (= u2/B slew used) | ngspice n1 20-80 time | ngspice 20-80/derate "
           "| STA slew / raw 20-80 | STA slew / (20-80/derate) | STA u2 delay | ngspice u2 delay | STA-ngspice u2 |",
           "|" + "---|" * 14]
    for r in sta_rows():
        v = ng[r["kit"]]["ns"]
        raw, lib = v[f"u1_{r['u1']}_2080"], v[f"u1_{r['u1']}_transition"]
        d2 = v[f"u2_cell_{r['u2']}"]
        if abs(r["u1_slew"] - r["u2_in_slew"]) > 1e-9:
            raise SystemExit(f"{r}: u1/Y and u2/B slews differ")
        out.append(f"| {r['kit']} | {r['net']} | {r['dc']} ({r['log']}) | {r['u1']} "
                   f"| {r['u1_cell']:.5f} | {v['u1_cell_' + r['u1']]:.5f} "
                   f"| {r['u1_slew']:.5f} | {raw:.5f} | {lib:.5f} "
                   f"| {r['u1_slew'] / raw:.3f} | {r['u1_slew'] / lib:.3f} "
                   f"| {r['u2_cell']:.5f} | {d2:.5f} | {100 * (r['u2_cell'] - d2) / d2:+.1f} % |")
    text = ("Times in ns. ngspice: runs/ngspice_<kit>/two_stage.log (run_ngspice.py); "
            "STA: the log named in the row (run_sta.sh).\n\n" + "\n".join(out) + "\n")
    (RUNS / "compare.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
