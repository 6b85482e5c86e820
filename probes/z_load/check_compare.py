"""Runs compare.py on altered copies of runs/: just inside and just past each limit, a missing and a garbled input.

Usage (from the project root): python3 probes/z_load/check_compare.py
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
INPUTS = ["ngspice_results.json"] + [f"sta_{kit}_{on}.out" for kit in ("hd", "hdll") for on in ("port", "net")]


def sta_value(runs: Path, kit: str, name: str) -> float:
    line = next(x for x in (runs / f"sta_{kit}_port.out").read_text().splitlines() if x.startswith("RESULT") and name in x)
    words = line.split()
    return float(words[words.index(name) + 1])


def set_reference(runs: Path, kit: str, key: str, value: float) -> None:
    path = runs / "ngspice_results.json"
    data = json.loads(path.read_text())
    data[f"{kit}_a"]["ns"][key] = value
    path.write_text(json.dumps(data))


def drop_case(runs: Path, name: str) -> None:
    path = runs / "ngspice_results.json"
    data = json.loads(path.read_text())
    del data[name]
    path.write_text(json.dumps(data))


def edit(runs: Path, name: str, old: str, new: str) -> None:
    path = runs / name
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"check_compare: {old!r} not in {name}")
    path.write_text(text.replace(old, new))


def main() -> None:
    delay = sta_value(HERE / "runs", "hd", "u1_cell_rise")
    slew = sta_value(HERE / "runs", "hd", "u1/Z_fall_slew")
    lookup = "total_output_net_capacitance = 0.004847"
    cases = [
        ("as run", 0, lambda r: None),
        ("hd rise delay 4.99 % from ngspice", 0, lambda r: set_reference(r, "hd", "cell_rise", delay / 1.0499)),
        ("hd rise delay 5.01 % from ngspice", 1, lambda r: set_reference(r, "hd", "cell_rise", delay / 1.0501)),
        ("hd fall slew 1.99 ps from ngspice", 0, lambda r: set_reference(r, "hd", "fall_transition", slew - 0.00199)),
        ("hd fall slew 2.01 ps from ngspice", 1, lambda r: set_reference(r, "hd", "fall_transition", slew - 0.00201)),
        ("ngspice results missing", 1, lambda r: (r / "ngspice_results.json").unlink()),
        ("sta hdll net log missing", 1, lambda r: (r / "sta_hdll_net.out").unlink()),
        ("RESULT line garbled", 1, lambda r: edit(r, "sta_hd_port.out", "u1_cell_rise", "u1_cell_rize")),
        ("looked-up load neither load nor load + C_Z", 1,
         lambda r: [edit(r, f"sta_hd_{on}.out", lookup, "total_output_net_capacitance = 0.003500") for on in ("port", "net")]),
        ("ngspice results garbled", 1, lambda r: (r / "ngspice_results.json").write_text("{\"hd_a\": ")),
        ("ngspice results without hdll case b", 1, lambda r: drop_case(r, "hdll_b")),
    ]
    failed = 0
    for name, want, alter in cases:
        with tempfile.TemporaryDirectory() as tmp:
            runs = Path(tmp)
            for f in INPUTS:
                shutil.copy(HERE / "runs" / f, runs / f)
            alter(runs)
            p = subprocess.run([sys.executable, str(HERE / "compare.py")], capture_output=True, text=True,
                               env=dict(os.environ, Z_LOAD_RUNS=str(runs)))
        got = 0 if p.returncode == 0 else 1
        last = (p.stderr.strip() or p.stdout.strip()).splitlines()[-1] if (p.stderr or p.stdout).strip() else ""
        last = last.replace(str(runs) + "/", "runs/")   # the copy's folder is a temporary one
        ok = got == want
        failed += not ok
        print(f"{'ok  ' if ok else 'BAD '} {name}: exit {p.returncode}, wanted {'nonzero' if want else 0} ({last[:110]})")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
