"""The receiver pair each driver shape needs at one pin transition and load: the real receiver behind
a step and ramps of 0.25, 0.5 and 0.75 of the transition through a resistor, each resistor found
again until the pin's transition lands on the same figure; each shape's own pair in closed form, and
the pair that does best for all four shapes at once, run in ngspice behind each of them."""
from __future__ import annotations

import json
import math
import os
import sys
from pathlib import Path
from string import Template

from udtwin.char import receiver, spice
from udtwin.char.measure import crossing
from udtwin.char.plan import T0, point as delay_point
from udtwin.char.receiver_pass import input_edge
from udtwin.char.view import Job, cell_view, netlist_path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("UDTWIN_BUILD", ROOT / "build"))
HERE = Path(__file__).resolve().parent
SPLITS = (0.0, 0.25, 0.5, 0.75)
STEP_S = 1e-15
LAND_REL = 0.002            # the pin's transition lands within this share of the aim
ROUNDS = 8                  # resistor rounds a shape, by count
C1_SCALE = [0.85 + 0.005 * i for i in range(61)]
C2_SCALE = [0.60 + 0.005 * i for i in range(161)]


def share(real, got):
    return abs(got - real) / max(0.05 * abs(real), 2e-12)


def two_segment(name, c_lo, c_hi, ohm, pwl, vdd):
    half = vdd / 2
    return "\n".join([f"vsrc_{name} src_{name} 0 pwl({pwl})", f"rdrv_{name} src_{name} pin_{name} {ohm:.6e}",
                      f"blo_{name} lo_{name} 0 v = max(v(pin_{name}), {half})",
                      f"bhi_{name} hi_{name} 0 v = min(v(pin_{name}), {half})",
                      f"clo_{name} pin_{name} lo_{name} {c_lo:.6e}", f"chi_{name} pin_{name} hi_{name} {c_hi:.6e}"])


class Bench:
    def __init__(self, kit, kind, cell, arc_key, out_edge, load_ff):
        self.job = Job(kit, "tt", kind, cell)
        self.view = view = cell_view(self.job, BUILD, ROOT)
        self.a_i = [a.key for a in view.arcs].index(arc_key)
        arc = view.arcs[self.a_i]
        self.out_edge = out_edge
        self.rising = input_edge(arc, out_edge) == "rise"
        self.levels = receiver.Levels.of(view.th, self.rising)
        self.load = float(load_ff) * 1e-15
        # a three-state output's own capacitance is counted inside the load index
        output = json.loads(self.job.table_path(BUILD).read_text())["tables"]["output"]
        self.c_out = output["capacitance"] * 1e-12 if output.get("three_state") else 0.0
        vdd = view.vdd
        sides = "\n".join(f"v{p.lower()} {p.lower()}_side 0 {vdd if dict(arc.side)[p] else 0.0}"
                          for p in view.inputs if p != arc.related_pin)
        ports = " ".join("pin_real" if p == arc.related_pin else "yout" if p == view.out else
                         f"{p.lower()}_side" if p in view.inputs else p.lower() for p in view.ports)
        supplies = "\n".join(f"v{n.lower()} {n.lower()} 0 {v}" for n, v in view.supplies.items())
        if arc.timing_type == "three_state_enable":
            # the output held at the other rail until T0 / 2, as the delay and receiver runs hold it
            controls = delay_point(view, self.a_i, out_edge, view.index_1[0], self.load * 1e12, self.c_out, "x", "x")["pwl"]
            supplies += (f"\nvgpull gpull 0 pwl({controls['gpull']})\nvlpull lpull 0 pwl({controls['lpull']})"
                         f"\nbpull yout 0 i = v(gpull) * (v(yout) - v(lpull))")
        self.common = dict(models="\n".join(spice.model_lines("tt")), temp=view.temp,
                           netlist=str(netlist_path(self.job, ROOT).resolve()), supplies=supplies, ports=ports,
                           cell=view.lib_cell, sides=sides, cext=f"{self.load - self.c_out:.6e}")
        self.deck = Template((HERE / "pin.sp.tmpl").read_text())
        self.folder = HERE / "runs" / f"{kit}_{kind}_{cell}_{arc.related_pin}_{'rise' if self.rising else 'fall'}"

    def pwl(self, ramp):
        a, b = (0.0, self.view.vdd) if self.rising else (self.view.vdd, 0.0)
        return f"0 {a} {T0:.6e} {a} {T0 + ramp:.6e} {b} 1 {b}"

    def times(self, t, v):
        vdd = self.view.vdd

        def at(p):
            return crossing(t, v, p * vdd if self.rising else (1 - p) * vdd, self.rising)
        return at(self.levels.mid) - T0, (at(self.levels.far) - at(self.levels.near)) / self.view.th.derate

    def run(self, ramp, ohm, pairs, name):
        """(50 % time from the ramp's start, transition) s of the real pin and of each pair's capacitor."""
        stop = T0 + ramp + 14 * ohm * 40e-15
        text = self.deck.substitute(
            self.common, pwl=self.pwl(ramp), ohm=f"{ohm:.6e}", step=f"{stop / 4000:.4e}", stop=f"{stop:.4e}",
            tmax=f"{stop / 400:.4e}",
            models_c="\n".join(two_segment(n, *(p if self.rising else p[::-1]), ohm, self.pwl(ramp), self.view.vdd)
                               for n, p in pairs.items()),
            vectors=" ".join(f"v(pin_{n})" for n in ["real", *pairs]))
        spice.run(text, self.folder, name)
        w = spice.read_wrdata(self.folder / "pin.txt")
        (self.folder / "pin.txt").unlink()
        return {n: self.times(w["time"], w[f"v(pin_{n})"]) for n in ["real", *pairs]}


def land(bench, split, aim, guess):
    """The resistor that puts the real pin's transition within LAND_REL of aim behind this shape."""
    ramp = bench.view.th.ramp_time(split * aim) if split else STEP_S
    ohm = receiver.resistor(bench.levels, *guess, ramp, aim * bench.view.th.derate)
    seen = []
    for n in range(ROUNDS):
        got = bench.run(ramp, ohm, {}, f"land_{split:g}_{n}")["real"]
        seen.append((ohm, got[1]))
        if abs(got[1] / aim - 1) <= LAND_REL:
            return ramp, ohm, got
        if len(seen) == 1:
            ohm *= aim / got[1]
        else:
            (r0, s0), (r1, s1) = seen[-2], seen[-1]
            ohm = math.exp(math.log(r1) + (math.log(aim) - math.log(s1)) * (math.log(r1) - math.log(r0))
                           / (math.log(s1) - math.log(s0)))
    below = max((x for x in seen if x[1] < aim), default=None, key=lambda x: x[1])
    above = min((x for x in seen if x[1] > aim), default=None, key=lambda x: x[1])
    return ramp, None, (below, above)


def main():
    kit, kind, cell, arc_key, out_edge, load_ff, aim_ns = sys.argv[1:8]
    bench = Bench(kit, kind, cell, arc_key, out_edge, load_ff)
    aim = float(aim_ns) * 1e-9
    doc = json.loads(bench.job.table_path(BUILD).read_text())["tables"]
    entry = doc["receiver"]["arcs"][f"{bench.a_i}.{out_edge}"]
    written = tuple(receiver.bilinear(entry["slews"], entry["loads"], entry[f"receiver_capacitance{n}"],
                                      aim * 1e9, bench.load * 1e12) / 1e12 for n in "12")
    shapes, missed = {}, {}
    for split in SPLITS:
        ramp, ohm, real = land(bench, split, aim, written)
        if ohm is None:
            missed[split] = real
            continue
        need = receiver.fit(real[0], real[1], ohm, ramp, bench.levels)
        shapes[split] = {"ramp": ramp, "ohm": ohm, "real": real, "need": need}

    def worst(c1, c2, stop=math.inf):
        top = 0.0
        for s in shapes.values():
            t50 = receiver.crossing_time(bench.levels.mid, c1, c2, s["ohm"], s["ramp"], bench.levels.mid)
            tr = receiver.transition(bench.levels, c1, c2, s["ohm"], s["ramp"])
            mid = s["ramp"] * bench.levels.mid
            top = max(top, share(s["real"][0] - mid, t50 - mid), share(s["real"][1], tr))
            if top >= stop:
                break
        return top

    best, pair = math.inf, None
    for f1 in C1_SCALE:
        for f2 in C2_SCALE:
            w = worst(written[0] * f1, written[1] * f2, best)
            if w < best:
                best, pair = w, (written[0] * f1, written[1] * f2)
    edge = "at the edge of the search" if pair[0] / written[0] in (C1_SCALE[0], C1_SCALE[-1]) or \
        pair[1] / written[1] in (C2_SCALE[0], C2_SCALE[-1]) else "inside the search"
    rows = [f"{kit} {kind} {cell} {arc_key} output {out_edge}: pin {'rise' if bench.rising else 'fall'}, receiver "
            f"load {float(load_ff):.4g} fF, the pin's transition aimed at {aim * 1e12:.1f} ps",
            f"written arc-level pair at that transition and load: C1 {written[0] * 1e15:.3f} fF, C2 "
            f"{written[1] * 1e15:.3f} fF",
            "| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: "
            "delay, transition | best pair: delay, transition |", "|---|---|---|---|---|---|"]
    for split, s in shapes.items():
        got = bench.run(s["ramp"], s["ohm"], {"written": written, "best": pair}, f"check_{split:g}")
        mid = s["ramp"] * bench.levels.mid
        real = got["real"]

        def cols(name):
            d, t = got[name]
            return (f"{(d - mid) * 1e12:.1f} ps ({share(real[0] - mid, d - mid):.2f}), {t * 1e12:.1f} ps "
                    f"({share(real[1], t):.2f})")
        rows.append(f"| {'step' if not split else f'ramp {split:g}'} | {s['ohm'] / 1e3:.2f} kOhm | "
                    f"{(real[0] - mid) * 1e12:.1f} / {real[1] * 1e12:.1f} ps | {s['need'][0] * 1e15:.3f} / "
                    f"{s['need'][1] * 1e15:.3f} fF | {cols('written')} | {cols('best')} |")
    for split, (below, above) in missed.items():
        rows.append(f"| {'step' if not split else f'ramp {split:g}'} | no landing within {LAND_REL:.1%} in "
                    f"{ROUNDS} rounds: the pin's transition jumps from "
                    f"{below[1] * 1e12 if below else math.nan:.1f} ps at {below[0] / 1e3 if below else math.nan:.2f} kOhm "
                    f"to {above[1] * 1e12 if above else math.nan:.1f} ps at {above[0] / 1e3 if above else math.nan:.2f} "
                    f"kOhm | | | |")
    rows.append(f"best pair over the drivers that landed (closed form, C1 {C1_SCALE[0]:g} to {C1_SCALE[-1]:g} and C2 "
                f"{C2_SCALE[0]:g} to {C2_SCALE[-1]:g} times the written pair, steps of 0.005): C1 "
                f"{pair[0] * 1e15:.3f} fF, C2 {pair[1] * 1e15:.3f} fF, {edge}; its worst share of 5 % or 2 ps, "
                f"closed form {best:.2f}")
    text = "\n".join(rows) + "\n"
    (bench.folder / "result.out").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
