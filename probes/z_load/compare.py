"""Tabulates the z_load runs: OpenSTA against ngspice case a, and ngspice case b against case a.

Usage (from the project root): python3 probes/z_load/compare.py
Reads runs/sta_<kit>_<on>.out and runs/ngspice_results.json (or those under $Z_LOAD_RUNS), writes
compare.md beside them and exits 1 when a row of the library as built is outside 5 % or 2 ps, or when an
input is missing or cannot be parsed.
"""
from __future__ import annotations

import json
import os
import re
import sys
from pathlib import Path

RUNS = Path(os.environ.get("Z_LOAD_RUNS", Path(__file__).resolve().parent / "runs")).resolve()  # check_compare.py sets a copy
LIMIT_PCT, LIMIT_NS = 5.0, 0.002
ARROW = {"rise": "^", "fall": "v"}


def sta_figures(kit: str, on: str) -> dict:
    path = RUNS / f"sta_{kit}_{on}.out"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    text = path.read_text()
    out = {}
    for edge, arrow in ARROW.items():
        m = re.search(rf"^RESULT {kit} {on} {edge} load ([0-9.]+) c_z ([0-9.]+) u1_cell_{edge} ([0-9.]+) "
                      rf"u1/Z_{edge}_slew ([0-9.]+)$", text, flags=re.M)
        section = text.split(f"A {arrow} -> Z {arrow}\n", 1)
        if m is None or len(section) < 2:
            raise SystemExit(f"{path}: no RESULT line or report_dcalc section for {edge}")
        lookups = re.findall(r"total_output_net_capacitance = ([0-9.]+)", section[1].split("....", 1)[0])
        dcalc = re.findall(r"^(Delay|Slew) = ([0-9.]+)$", section[1].split("....", 1)[0], flags=re.M)
        if len(lookups) != 2 or len(set(lookups)) != 1 or len(dcalc) != 2:
            raise SystemExit(f"{path}: report_dcalc for {edge} is not one delay and one slew at one load")
        delay, slew = float(m.group(3)), float(m.group(4))
        if abs(float(dcalc[0][1]) - delay) > 1e-5 or abs(float(dcalc[1][1]) - slew) > 1e-5:
            raise SystemExit(f"{path}: report_dcalc and get_property differ for {edge}")
        out[edge] = {"load": float(m.group(1)), "delay": delay, "slew": slew, "lookup": float(lookups[0])}
    return out


def error(value: float, reference: float) -> tuple[str, bool]:
    diff = value - reference
    ok = abs(diff) <= max(LIMIT_PCT / 100 * abs(reference), LIMIT_NS)
    return f"{diff * 1e3:+.2f} ps ({100 * diff / reference:+.1f} %)", ok


def main() -> None:
    spice_path = RUNS / "ngspice_results.json"
    if not spice_path.is_file():
        raise SystemExit(f"no {spice_path}")
    try:
        spice = json.loads(spice_path.read_text())
        cases = {name: (spice[name]["ns"], spice[name]["c_z_pf"]) for name in ("hd_a", "hd_b", "hdll_a", "hdll_b")}
    except (ValueError, KeyError, TypeError) as e:
        raise SystemExit(f"{spice_path}: not the results of run_ngspice.py ({e!r})") from None
    rows, failures = [], []
    for kit in ("hd", "hdll"):
        sta = {on: sta_figures(kit, on) for on in ("port", "net")}
        if sta["port"] != sta["net"]:
            raise SystemExit(f"{kit}: set_load on the port and on the net give different figures")
        (a, c_z), (b, _) = cases[f"{kit}_a"], cases[f"{kit}_b"]
        for edge in ("rise", "fall"):
            s = sta["port"][edge]
            # report_dcalc prints the load to 6 decimals
            if abs(s["lookup"] - (s["load"] + c_z)) <= 5e-7:
                lookup = f"{s['lookup']:.6f} = load + C_Z"
            elif abs(s["lookup"] - s["load"]) <= 5e-7:
                lookup = f"{s['lookup']:.6f} = load"
            else:
                raise SystemExit(f"{kit} {edge}: looked-up load {s['lookup']} is neither the load nor load + C_Z")
            for quantity, sta_value in (("delay", s["delay"]), ("slew", s["slew"])):
                key = f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
                if key not in a or key not in b:
                    raise SystemExit(f"{spice_path}: no {key} for {kit}")
                sta_err, sta_ok = error(sta_value, a[key])
                nosub_err, nosub_ok = error(b[key], a[key])
                if not sta_ok:
                    failures.append(f"{kit} {edge} {quantity}: STA {sta_value:.5f} ns against ngspice {a[key]:.5f} ns")
                rows.append(f"| {kit} | {edge} | {quantity} | {c_z:.9g} | {lookup} | {sta_value:.5f} | {a[key]:.5f} | "
                            f"{b[key]:.5f} | {sta_err} {'pass' if sta_ok else 'FAIL'} | "
                            f"{nosub_err} {'pass' if nosub_ok else 'FAIL'} |")
    head = ["| kit | Z edge | quantity | C_Z (pF) | STA looked-up load (pF) | STA (ns) | ngspice a (ns) | ngspice b (ns) | "
            "STA - a | b - a (no subtraction) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    (RUNS / "compare.md").write_text("\n".join(head + rows) + "\n")
    print("\n".join(head + rows))
    for failure in failures:
        print(f"outside 5 % or 2 ps: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
