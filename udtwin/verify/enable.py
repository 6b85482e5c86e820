"""A path through ebufn_2's TE_B that enables Z into a gate input, timed by OpenSTA on SPEF wires and
run in ngspice on the library's own netlists and the same wires: the whole path within 10 %."""
from __future__ import annotations

import multiprocessing as mp
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..char import kits, spice
from ..char.measure import MeasureError, Thresholds, crossing
from ..char.view import subckt_ports
from ..errors import UdtwinError
from .dcalc import spef_head
from .design import DesignError, opensta
from .path import RELATIVE, library_facts
from .result import Item, within

ROOT = Path(__file__).resolve().parents[2]
MODULE = "enable_path"
THREE_STATE = "ebufn_2"
# instance, cell, input pin, output pin, in the path's order
STAGES = (("u1", "buf_1", "A", "X"), ("u2", "inv_1", "A", "Y"), ("u3", "ebufn_2", "TE_B", "Z"),
          ("u4", "nand3b_1", "B", "Y"), ("u5", "inv_1", "A", "Y"))
CELLS = sorted({s[1] for s in STAGES})
FANOUT = "inv_1"                # one more receiver on every inner net
TIES = {"u4": {"A_N": 0, "C": 1}}
CASES = {"rise": 1, "fall": 0}  # Z's edge after the enable: ebufn_2 A tied to this level
CALCULATORS = ("ccs_ceff", "dmp_ceff_elmore")
INPUT_SLEW_NS = 0.08
NEAR_PF, FAR_PF, WIRE_KOHM = 0.002, 0.002, 0.05       # every inner net
LAST_NEAR_PF, LAST_FAR_PF = 0.005, 0.005               # the net to the output port
FANOUT_LOAD_PF = 0.001
TAP_KOHM = 0.001                # from a net's far end to each of its receivers
HOLD_OHM = 100.0                # Z at the other rail until the input ramp starts
T0 = 50e-12                     # s, the input ramp's start
STOP_FACTOR = 3.0               # the transient runs to T0, the ramp and this times OpenSTA's path
STEPS = 2000                    # its largest step is the stop time over this
SETTLED = 0.005                 # of the supply: a pin's start and end against its rails


class EnableError(UdtwinError):
    """An enable path that cannot be set up, timed, run or measured."""


@dataclass
class Net:
    name: str
    driver: str                 # instance/pin
    receivers: list[str]        # instance/pin
    near: float                 # pF
    far: float
    port: str = ""              # the output port at the far end, where there is one


@dataclass
class Setup:
    kit: str
    corner: str
    kind: str
    library: Path
    folder: Path
    th: Thresholds
    temp: float
    prefix: str


def nets() -> list[Net]:
    """The inner nets, each with one more inv_1 on it, then the last net to the port `out`."""
    out = []
    for k, (inst, _, _, pin) in enumerate(STAGES[:-1]):
        nxt = STAGES[k + 1]
        out.append(Net(f"n{k + 1}", f"{inst}/{pin}", [f"{nxt[0]}/{nxt[2]}", f"f{k + 1}/A"], NEAR_PF, FAR_PF))
    inst, _, _, pin = STAGES[-1]
    out.append(Net("out", f"{inst}/{pin}", [], LAST_NEAR_PF, LAST_FAR_PF, port="out"))
    return out


def fanouts() -> list[tuple[str, str]]:
    """(instance, its output net) of every inv_1 that loads an inner net."""
    return [(f"f{k + 1}", f"f{k + 1}_y") for k in range(len(STAGES) - 1)]


def verilog(prefix: str, a_level: int) -> str:
    lines = [f"module {MODULE} (in, out);", "  input in;", "  output out;",
             "  wire " + ", ".join([n.name for n in nets() if not n.port] + [y for _, y in fanouts()]) + ";"]
    into = {"u1": "in"}
    driven = {}
    for n in nets():
        driven[n.driver.split("/")[0]] = n.name
        for r in n.receivers:
            into[r.split("/")[0]] = n.name
    for inst, cell, pin, out_pin in STAGES:
        conns = [f".{pin}({into[inst]})"]
        ties = dict(TIES.get(inst, {}))
        if cell == THREE_STATE:
            ties["A"] = a_level
        conns += [f".{p}(1'b{v})" for p, v in sorted(ties.items())]
        conns.append(f".{out_pin}({driven[inst]})")
        lines.append(f"  {prefix}{cell} {inst} ({', '.join(conns)});")
    for inst, y in fanouts():
        lines.append(f"  {prefix}{FANOUT} {inst} (.A({into[inst]}), .Y({y}));")
    return "\n".join(lines + ["endmodule", ""])


def spef() -> str:
    head = spef_head(MODULE, "udtwin path")
    body = []
    for n in nets():
        drv = n.driver.replace("/", ":")
        far = n.port or f"{n.name}:1"
        conn = [f"*I {drv} O"] + [f"*I {r.replace('/', ':')} I" for r in n.receivers]
        if n.port:
            conn.append(f"*P {n.port} O")
        res = [f"1 {drv} {far} {WIRE_KOHM:g}"]
        res += [f"{k + 2} {far} {r.replace('/', ':')} {TAP_KOHM:g}" for k, r in enumerate(n.receivers)]
        body += [f"*D_NET {n.name} {n.near + n.far:.9g}", "*CONN", *conn, "*CAP", f"1 {drv} {n.near:.9g}",
                 f"2 {far} {n.far:.9g}", "*RES", *res, "*END", ""]
    for inst, y in fanouts():
        body += [f"*D_NET {y} {FANOUT_LOAD_PF:.9g}", "*CONN", f"*I {inst}:Y O", "*CAP",
                 f"1 {inst}:Y {FANOUT_LOAD_PF:.9g}", "*END", ""]
    return "\n".join(head + body)


def tcl(lib: Path) -> str:
    lines = [f"read_liberty {lib}", f"read_verilog {MODULE}.v", f"link_design {MODULE}",
             "create_clock -name vclk -period 10.0", "set_input_delay 0 -clock vclk [get_ports in]",
             "set_output_delay 0 -clock vclk [get_ports out]",
             f"set_input_transition {INPUT_SLEW_NS:g} [get_ports in]", f"read_spef {MODULE}.spef"]
    for calc in CALCULATORS:
        lines += [f"set_delay_calculator {calc}",
                  "set found [find_timing_paths -rise_from [get_ports in] -to [get_ports out] -path_delay max]",
                  f"puts \"PATH {calc} [llength $found]\"",
                  "foreach point [get_property [lindex $found 0] points] {",
                  "  set pin [get_property $point pin]",
                  "  set rf [expr {[$point edge] eq \"^\" ? \"rise\" : \"fall\"}]",
                  f"  puts \"POINT {calc} [get_full_name $pin] $rf [$point arrival] [get_property $pin slew_max_$rf]\"",
                  "}"]
    lines.append("puts \"ENABLE END\"")
    return "\n".join(lines) + "\n"


def parse_sta(text: str) -> dict[str, list[tuple[str, str, float, float]]]:
    """{calculator: [(pin, edge, arrival ns, slew ns), ...]} in the path's order; anything short,
    garbled or missing fails."""
    points: dict[str, list] = {}
    counts: dict[str, int] = {}
    lines = text.splitlines()
    for line in lines:
        f = line.split()
        if not f or f[0] not in ("PATH", "POINT"):
            continue
        try:
            if f[0] == "PATH" and len(f) == 3 and f[1] in CALCULATORS:
                counts[f[1]] = int(f[2])
            elif f[0] == "POINT" and len(f) == 6 and f[1] in CALCULATORS and f[3] in ("rise", "fall"):
                points.setdefault(f[1], []).append((f[2], f[3], float(f[4]) * 1e9, float(f[5])))
            else:
                raise ValueError(line)
        except ValueError:
            raise EnableError(f"unreadable OpenSTA line {line!r}") from None
    if "ENABLE END" not in lines:
        raise EnableError("OpenSTA stopped before the last path")
    for calc in CALCULATORS:
        if counts.get(calc) != 1:
            raise EnableError(f"OpenSTA found {counts.get(calc, 0)} paths from in to out under {calc}, where one must")
        pts = points.get(calc, [])
        if len(pts) < 2 or pts[0][0] != "in" or pts[-1][0] != "out":
            raise EnableError(f"the {calc} path does not run from in to out: {[p[0] for p in pts]}")
    return points


def run_sta(setup: Setup, a_level: int) -> dict[str, list[tuple[str, str, float, float]]]:
    folder = setup.folder / f"z_{edge_of(a_level)}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{MODULE}.v").write_text(verilog(setup.prefix, a_level))
    (folder / f"{MODULE}.spef").write_text(spef())
    script = folder / "enable.tcl"
    script.write_text(tcl(setup.library.resolve()))
    try:
        return parse_sta(opensta(script, folder / "sta.log"))
    except DesignError as e:
        raise EnableError(str(e)) from None


def edge_of(a_level: int) -> str:
    return next(e for e, v in CASES.items() if v == a_level)


# ngspice

def node(pin: str) -> str:
    return pin.replace("/", "_").lower()


def deck(setup: Setup, a_level: int, stop_s: float) -> tuple[str, dict[str, str]]:
    """The ngspice deck of the path and {pin: node} of every pin OpenSTA names."""
    th = setup.th
    pins = {"in": "in", "u1/A": "in", "out": "out"}
    instances, resistors, capacitors = [], [], []
    for n in nets():
        drv = node(n.driver)
        far = "out" if n.port else f"{n.name}_far"
        pins[n.driver] = drv
        resistors.append((f"w_{n.name}", drv, far, WIRE_KOHM * 1e3))
        capacitors += [(f"near_{n.name}", drv, n.near * 1e-12), (f"far_{n.name}", far, n.far * 1e-12)]
        for r in n.receivers:
            pins[r] = node(r)
            resistors.append((f"t_{node(r)}", far, node(r), TAP_KOHM * 1e3))
    for inst, y in fanouts():
        capacitors.append((f"load_{y}", node(f"{inst}/Y"), FANOUT_LOAD_PF * 1e-12))
    levels = {0: "tie0", 1: "tie1"}
    for inst, cell, pin, out_pin in STAGES + tuple((i, FANOUT, "A", "Y") for i, _ in fanouts()):
        ties = dict(TIES.get(inst, {}))
        if cell == THREE_STATE:
            ties["A"] = a_level
        into = "in" if inst == "u1" else node(f"{inst}/{pin}")
        ports = {pin: into, out_pin: node(f"{inst}/{out_pin}"), "VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd",
                 "VNB": "vnb", **{p: levels[v] for p, v in ties.items()}}
        order = ports_of(ROOT / "netlists" / setup.kind / setup.kit / f"{cell}.spice")
        missing = [p for p in order if p not in ports]
        if missing:
            raise EnableError(f"{setup.prefix}{cell}: ports {missing} are not connected")
        instances.append((inst, [ports[p] for p in order], setup.prefix + cell))
    z = node("u3/Z")
    ramp = th.ramp_time(INPUT_SLEW_NS * 1e-9)
    text = spice.render(
        "enable_path.sp.j2", title=f"ebufn_2 TE_B enabling Z ({edge_of(a_level)}) into nand3b_1 B", kit=setup.kit,
        kind=setup.kind, corner=setup.corner, model_lines=spice.model_lines(setup.corner),
        temp=setup.temp, vdd=th.vdd, netlists=[ROOT / "netlists" / setup.kind / setup.kit / f"{c}.spice" for c in CELLS],
        instances=instances, resistors=resistors, capacitors=capacitors, t0=T0, t1=T0 + ramp, z=z,
        hold_g=1 / HOLD_OHM, hold_v=(1 - a_level) * th.vdd, release=T0, release_end=T0 + 1e-12,
        probes=sorted(set(pins.values())), tstep=stop_s / STEPS, tstop=stop_s, out="enable.txt")
    return text, pins


def ports_of(path: Path) -> list[str]:
    """The port order of a committed netlist copy."""
    if not path.is_file():
        raise EnableError(f"no netlist {path}")
    try:
        return subckt_ports(path)
    except ValueError as e:
        raise EnableError(str(e)) from None


def measure(w: dict, pins: dict[str, str], th: Thresholds) -> dict[str, dict]:
    """{pin: its edge, 50 % time (s) and 20-80 % transition over the derate (ns)}; a pin that does not
    start and end within SETTLED of opposite rails fails."""
    t = w["time"]
    mid = th.output_pct / 100 * th.vdd
    lo, hi = th.slew_lower_pct / 100 * th.vdd, th.slew_upper_pct / 100 * th.vdd
    out = {}
    for pin, n in pins.items():
        v = w.get(f"v({n})")
        if v is None:
            raise EnableError(f"ngspice wrote no v({n}) for {pin}")
        band = SETTLED * th.vdd
        if abs(v[0]) <= band and abs(v[-1] - th.vdd) <= band:
            edge = "rise"
        elif abs(v[0] - th.vdd) <= band and abs(v[-1]) <= band:
            edge = "fall"
        else:
            raise EnableError(f"{pin} runs from {v[0]:.4f} V to {v[-1]:.4f} V, not from one rail to the other")
        rising = edge == "rise"
        try:
            t50 = crossing(t, v, mid, rising, last=True)
            slew = abs(crossing(t, v, hi, rising, last=True) - crossing(t, v, lo, rising, last=True))
        except MeasureError as e:
            raise EnableError(f"{pin}: {e}") from None
        out[pin] = {"edge": edge, "t50": t50, "slew_ns": slew / th.derate * 1e9}
    return out


def run_ngspice(setup: Setup, a_level: int, stop_s: float) -> dict[str, dict]:
    folder = setup.folder / f"z_{edge_of(a_level)}"
    text, pins = deck(setup, a_level, stop_s)
    spice.run(text, folder, "enable", marker="UDTWIN_ENABLE")
    wave = folder / "enable.txt"
    try:
        return measure(spice.read_wrdata(wave), pins, setup.th)
    finally:
        wave.unlink(missing_ok=True)


# the gate

def judge(label: str, a_level: int, sta: dict[str, list], sim: dict[str, dict]) -> tuple[list[Item], dict]:
    """Each pin's simulated edge against OpenSTA's, and the whole path within RELATIVE of ngspice under
    each calculator."""
    edge = edge_of(a_level)
    record = {"z_edge": edge, "a": a_level, "input_slew_ns": INPUT_SLEW_NS, "calculators": {}}
    items = []
    ng_ns = (sim["out"]["t50"] - sim["in"]["t50"]) * 1e9
    record["ngspice_ns"] = ng_ns
    record["ngspice"] = {pin: {"edge": r["edge"], "arrival_ns": (r["t50"] - sim["in"]["t50"]) * 1e9,
                               "slew_ns": r["slew_ns"]} for pin, r in sim.items()}
    for calc in CALCULATORS:
        pts = sta[calc]
        where = f"enable path {label} Z {edge} {calc}"
        wrong = [f"{p} {e} (ngspice {sim[p]['edge'] if p in sim else 'not probed'})" for p, e, _, _ in pts
                 if p not in sim or sim[p]["edge"] != e]
        arrival = pts[-1][2] - pts[0][2]
        row = {"sta_ns": arrival, "points": [{"pin": p, "edge": e, "arrival_ns": t - pts[0][2], "slew_ns": s}
                                             for p, e, t, s in pts], "error_pct": None, "ok": False}
        record["calculators"][calc] = row
        if wrong:
            items.append(Item(False, f"{where}: OpenSTA's edges differ from ngspice's at {', '.join(wrong)}"))
            continue
        ok, limit = within(arrival, ng_ns, RELATIVE, 0.0)
        row.update(error_pct=(arrival - ng_ns) / ng_ns * 100, ok=ok)
        z = next(q for q in pts if q[0] == "u3/Z")
        items.append(Item(ok, f"{where}: OpenSTA {arrival * 1e3:.2f} ps, ngspice {ng_ns * 1e3:.2f} ps "
                              f"({row['error_pct']:+.2f} %, allowed {RELATIVE * 100:g} % = {limit * 1e3:.2f} ps); "
                              f"slew on Z {z[3] * 1e3:.2f} ps, ngspice {sim['u3/Z']['slew_ns'] * 1e3:.2f} ps",
                          use=abs(arrival - ng_ns) / limit))
    return items, record


def prepare(kit: str, corner: str, kind: str, lib_path: Path, folder: Path) -> Setup | None:
    """The library's set-up, or None where it holds no ebufn_2; a library that holds ebufn_2 but not
    every other cell of the path fails."""
    th, temp, inputs = library_facts(lib_path)
    prefix = kits.kit_info(kit)["prefix"] + "__"
    written = {c.removeprefix(prefix) for c in inputs}
    if THREE_STATE not in written:
        return None
    missing = [c for c in CELLS if c not in written]
    if missing:
        raise EnableError(f"{lib_path} holds {THREE_STATE} but not {', '.join(missing)}, which the path needs")
    folder.mkdir(parents=True, exist_ok=True)
    return Setup(kit, corner, kind, lib_path, folder, th, temp, prefix)


def _task(args):
    setup, a_level = args
    try:
        sta = run_sta(setup, a_level)
        stop = T0 + setup.th.ramp_time(INPUT_SLEW_NS * 1e-9) + STOP_FACTOR * max(
            (p[-1][2] - p[0][2]) for p in sta.values()) * 1e-9
        return sta, run_ngspice(setup, a_level, stop)
    except Exception as e:  # a case that cannot finish fails with its error
        return e


def run(setups: list[Setup], workers: int) -> tuple[list[Item], dict[tuple[str, str, str], list[dict]]]:
    """Both cases of every set-up; the items and {(kit, corner, kind): case records}."""
    if shutil.which("ngspice") is None:
        raise EnableError("ngspice is not on PATH")
    tasks = [(s, a) for s in setups for a in sorted(CASES.values(), reverse=True)]
    if not tasks:
        return [], {}
    with mp.Pool(processes=max(1, min(workers, len(tasks)))) as pool:
        done = pool.map(_task, tasks, chunksize=1)
    items, records = [], {}
    for (s, a), r in zip(tasks, done):
        label = f"{s.kit} {s.corner} {s.kind}"
        cases = records.setdefault((s.kit, s.corner, s.kind), [])
        if isinstance(r, Exception):
            items.append(Item(False, f"enable path {label} Z {edge_of(a)}: no figure: {r}"))
            cases.append({"z_edge": edge_of(a), "a": a, "ok": False, "reason": str(r)})
            continue
        its, rec = judge(label, a, *r)
        rec["ok"] = all(i.ok for i in its)
        items += its
        cases.append(rec)
    return items, records
