"""Pin transition against the fitting resistor behind the reference driver (a ramp of half the index
slew through R), with the pin's and the output's waveforms: where does the transition jump?"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from udtwin.char import plan, receiver, spice
from udtwin.char.measure import crossing
from udtwin.char.run import deck_common
from udtwin.char.view import Job, cell_view

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


def sweep(kit, kind, cell, arc_key, edge, slew_ns, load_ff, ohms, name):
    job = Job(kit, "tt", kind, cell)
    view = cell_view(job, BUILD, ROOT)
    a_i = [a.key for a in view.arcs].index(arc_key)
    arc = view.arcs[a_i]
    folder = ROOT / "probes" / "receiver_jump" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    points = []
    pairs = [ohms[k:k + 2] for k in range(0, len(ohms), 2)]
    for n, (ra, rb) in enumerate(pairs):
        base = plan.point(view, a_i, edge, slew_ns * receiver.SOURCE_SHARE, load_ff * 1e-3, 0.0, str(n), f"w{n}.txt")
        ramp = view.th.ramp_time(slew_ns * 1e-9 * receiver.SOURCE_SHARE)
        tstop = plan.T0 + ramp + 12 * rb * 8e-15
        points.append({"id": str(n), "pwl": base["pwl"], "pin": arc.related_pin, "ohms": {"a": ra, "b": rb},
                       "cext": load_ff * 1e-15, "tstop": tstop, "tstep": tstop / 1000, "tmax": tstop / 400,
                       "file": f"w{n}.txt"})
    pins = [p.lower() for p in view.inputs] + [view.out.lower()]
    vectors = [f"v({c}_{p})" for c in "ab" for p in pins]
    deck = spice.render("receiver.sp.j2", points=points, copies=["a", "b"], pins=pins, controls=[],
                        vectors=vectors, **deck_common(job, view, ROOT))
    spice.run(deck, folder, "sweep")
    vdd = view.vdd
    rising = edge == "rise" if arc.timing_sense == "positive_unate" else edge != "rise"
    rows = []
    waves = {}
    for n, (ra, rb) in enumerate(pairs):
        w = spice.read_wrdata(folder / f"w{n}.txt")
        for c, r in (("a", ra), ("b", rb)):
            v = w[f"v({c}_{arc.related_pin.lower()})"]
            t = w["time"]
            lo, hi = 0.2 * vdd, 0.8 * vdd
            t_near = crossing(t, v, lo if rising else hi, rising)
            t_mid = crossing(t, v, 0.5 * vdd, rising)
            t_far = crossing(t, v, hi if rising else lo, rising)
            rows.append({"ohm": r, "t50_ps": (t_mid - plan.T0) * 1e12, "transition_ps": (t_far - t_near) * 1e12})
            waves[r] = (t, v, w[f"v({c}_{view.out.lower()})"])
        (folder / f"w{n}.txt").unlink()
    return rows, waves, vdd


def main():
    kit, kind, cell, arc_key, edge, slew, load = sys.argv[1:8]
    ohms = [float(x) for x in sys.argv[8].split(",")]
    name = sys.argv[9]
    rows, waves, vdd = sweep(kit, kind, cell, arc_key, edge, float(slew), float(load), ohms, name)
    out = ROOT / "probes" / "receiver_jump" / "runs" / name
    (out / "sweep.json").write_text(json.dumps(rows, indent=1))
    for r in rows:
        print(f"{r['ohm'] / 1e3:8.1f} kOhm  t50 {r['t50_ps']:9.2f} ps  transition {r['transition_ps']:9.2f} ps")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(9, 5))
    for r, (t, v, y) in sorted(waves.items()):
        line, = ax.plot(t * 1e9, v / vdd, label=f"pin, {r / 1e3:.0f} kOhm")
        ax.plot(t * 1e9, y / vdd, ls=":", color=line.get_color())
    for level in (0.2, 0.5, 0.8):
        ax.axhline(level, color="grey", lw=0.5)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("share of the supply (pin solid, output dotted)")
    ax.set_title(f"{kit} {kind} {cell} {arc_key} output {edge}, index slew {slew} ns, load {load} fF ({name})")
    ax.legend(fontsize=7)
    ends = [t[np.nonzero(np.abs(v - v[-1]) > 0.01 * vdd)[0][-1]] for t, v, _ in waves.values()]
    ax.set_xlim(0, 1.3 * max(ends) * 1e9)
    fig.savefig(out / "waves.png", dpi=110)
    ax.set_ylim(0.1, 0.3) if rows and waves else None
    fig.savefig(out / "waves_far.png", dpi=110)


if __name__ == "__main__":
    main()
