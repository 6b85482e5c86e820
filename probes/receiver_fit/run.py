"""A step through a resistor into the real receiver pin, against two-segment capacitors: the
ideal-ramp pair of the delay runs, the pair fitted in closed form on this very driver, and the
arc-level pair the written library holds at the pin's transition and the receiver's load."""
from __future__ import annotations

import json
import sys
from pathlib import Path
from string import Template

import numpy as np

from udtwin.char import receiver, spice
from udtwin.char.measure import crossing
from udtwin.char.plan import T0
from udtwin.char.view import Job, cell_view, netlist_path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
HERE = Path(__file__).resolve().parent


def two_segment(name, c_lo, c_hi, ohm, pwl, vdd):
    half = vdd / 2
    return "\n".join([f"vsrc_{name} src_{name} 0 pwl({pwl})", f"rdrv_{name} src_{name} pin_{name} {ohm:.6e}",
                      f"blo_{name} lo_{name} 0 v = max(v(pin_{name}), {half})",
                      f"bhi_{name} hi_{name} 0 v = min(v(pin_{name}), {half})",
                      f"clo_{name} pin_{name} lo_{name} {c_lo:.6e}", f"chi_{name} pin_{name} hi_{name} {c_hi:.6e}"])


def main():
    kit, kind, cell, arc_key, out_edge, load_ff, ohm = sys.argv[1:8]
    load, ohm = float(load_ff) * 1e-15, float(ohm)
    job = Job(kit, "tt", kind, cell)
    view = cell_view(job, BUILD, ROOT)
    a_i = [a.key for a in view.arcs].index(arc_key)
    arc = view.arcs[a_i]
    doc = json.loads(job.table_path(BUILD).read_text())["tables"]
    rising = receiver.input_edge if False else None
    from udtwin.char.receiver_pass import input_edge
    rising = input_edge(arc, out_edge) == "rise"
    vdd = view.vdd
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    pwl = f"0 {a} {T0:.6e} {a} {T0 + 1e-15:.6e} {b} 1 {b}"
    sides = "\n".join(f"v{p.lower()} {p.lower()}_side 0 {vdd if dict(arc.side)[p] else 0.0}"
                      for p in view.inputs if p != arc.related_pin)
    ports = " ".join("pin_real" if p == arc.related_pin else "yout" if p == view.out else
                     f"{p.lower()}_side" if p in view.inputs else p.lower() for p in view.ports)
    supplies = "\n".join(f"v{n.lower()} {n.lower()} 0 {v}" for n, v in view.supplies.items())
    # first run: the real pin alone, to find its transition and fit the driver's own pair
    stop = T0 + 12 * ohm * 10e-15
    deck = Template((HERE / "pin.sp.tmpl").read_text())
    common = dict(models="\n".join(spice.model_lines("tt")), temp=view.temp,
                  netlist=str(netlist_path(job, ROOT).resolve()), supplies=supplies, pwl=pwl, ohm=f"{ohm:.6e}",
                  ports=ports, cell=view.lib_cell, sides=sides, cext=f"{load:.6e}", step=f"{stop / 4000:.4e}",
                  stop=f"{stop:.4e}", tmax=f"{stop / 400:.4e}")
    folder = HERE / "runs" / f"{kit}_{kind}_{cell}_{arc.related_pin}_{'rise' if rising else 'fall'}"
    spice.run(deck.substitute(common, models_c="", vectors="v(pin_real)"), folder, "real")
    w = spice.read_wrdata(folder / "pin.txt")
    levels = receiver.Levels.of(view.th, rising)

    def times(t, v):
        def at(p):
            return crossing(t, v, p * vdd if rising else (1 - p) * vdd, rising)
        return at(levels.mid) - T0, at(levels.far) - at(levels.near)

    t50, slew = times(w["time"], w["v(pin_real)"])
    fitted = receiver.fit(t50, slew, ohm, 1e-15, levels)
    slew_ns = slew * 1e9
    ideal = tuple(receiver.bilinear(doc["index_1"], doc["index_2"], doc["arcs"][a_i][out_edge][f"ideal_capacitance{n}"],
                                    slew_ns, load * 1e12) / 1e12 for n in "12")
    entry = doc["receiver"]["arcs"][f"{a_i}.{out_edge}"]
    written = tuple(receiver.bilinear(entry["slews"], entry["loads"], entry[f"receiver_capacitance{n}"], slew_ns,
                                      load * 1e12) / 1e12 for n in "12")
    pairs = {"ideal": ideal, "closed": fitted, "written": written}
    models_c = "\n".join(two_segment(name, *(pair if rising else pair[::-1]), ohm, pwl, vdd)
                         for name, pair in pairs.items())
    spice.run(deck.substitute(common, models_c=models_c,
                              vectors=" ".join(f"v(pin_{n})" for n in ["real", *pairs])), folder, "all")
    w = spice.read_wrdata(folder / "pin.txt")
    (folder / "pin.txt").unlink()
    real = times(w["time"], w["v(pin_real)"])
    rows = [f"{kit} {kind} {cell} {arc_key} output {out_edge}: pin {'rise' if rising else 'fall'}, step through "
            f"{ohm / 1e3:.1f} kOhm, receiver load {float(load_ff):.3g} fF",
            f"real pin: 50 % at {real[0] * 1e12:.1f} ps, transition {real[1] * 1e12:.1f} ps"]
    for name, pair in pairs.items():
        got = times(w["time"], w[f"v(pin_{name})"])
        rows.append(f"{name:8s} C1 {pair[0] * 1e15:.3f} fF C2 {pair[1] * 1e15:.3f} fF: 50 % at {got[0] * 1e12:.1f} ps "
                    f"({(got[0] / real[0] - 1) * 100:+.1f} %), transition {got[1] * 1e12:.1f} ps "
                    f"({(got[1] / real[1] - 1) * 100:+.1f} %)")
    text = "\n".join(rows) + "\n"
    (folder / "result.out").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
