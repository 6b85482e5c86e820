"""The worst path to each path end of the test design, written by OpenSTA's write_path_spice and
rerun in ngspice once the project has set each stage's side inputs from the `when` of the arc OpenSTA
used and checked the input ramp against the library's rule."""
from __future__ import annotations

import json
import multiprocessing as mp
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import kits, spice
from ..char.arcs import WhenError, side_levels as when_levels
from ..char.measure import MeasureError, Thresholds, crossing
from ..errors import UdtwinError
from ..liberty.read import LibertyReadError, corner_group, library_setup, load_library
from .design import DesignError, opensta
from .result import Item, within

ROOT = Path(__file__).resolve().parents[2]
RELATIVE = 0.10                 # the whole path's delay, against ngspice's
PRINTED_REL = 1e-3              # OpenSTA prints a ramp's times to four digits
DELAY_NS = 2e-6                 # ... and an arc's delay to 1e-6 ns
STOP_FACTOR = 2.0               # the transient runs to twice the stop time OpenSTA wrote
STEPS = 2000                    # its largest step is the stop time over this
POWER, GROUND = "VPWR", "VGND"
EDGES = ("rise", "fall")
TAGS = ("PORT", "PATH", "NOPATH", "POINT", "ARC", "PATHS")


class PathError(UdtwinError):
    """A path that cannot be written, prepared, run or measured."""


@dataclass
class Point:
    pin: str
    edge: str                   # rise | fall
    arrival: float              # ns
    slew: float                 # ns, the pin's as OpenSTA gives it
    cell: str                   # the library cell of the pin's instance; "" for a port

    @property
    def instance(self) -> str:
        return self.pin.rsplit("/", 1)[0] if self.cell else ""

    @property
    def cell_pin(self) -> str:
        return self.pin.rsplit("/", 1)[-1]


@dataclass
class StaArc:
    from_pin: str
    to_pin: str
    role: str
    sense: str
    when: str                   # Liberty's form (A0&!A1); "" for none
    delay: dict[str, float]     # output edge: ns


@dataclass
class Stage:
    into: Point
    out: Point
    arc: StaArc                 # the arc OpenSTA used

    @property
    def delay(self) -> float:
        return self.out.arrival - self.into.arrival

    @property
    def name(self) -> str:
        cell = self.out.cell.split("__", 1)[-1]
        when = f" when {self.arc.when}" if self.arc.when else ""
        return f"{self.out.instance} {cell} {self.into.cell_pin}->{self.out.cell_pin}{when}"


@dataclass
class StaPath:
    n: int
    edge: str                   # at the start
    start: str
    end: str
    deck: str                   # the file OpenSTA wrote, in the library's folder
    points: list[Point] = field(default_factory=list)
    arcs: list[StaArc] = field(default_factory=list)

    @property
    def arrival(self) -> float:
        return self.points[-1].arrival - self.points[0].arrival

    @property
    def name(self) -> str:
        end_edge = self.points[-1].edge if self.points else "?"
        return f"{self.n}: {self.start} {self.edge} -> {self.end} {end_edge}"


# OpenSTA

def subckt_file(netlists: list[Path]) -> str:
    """The library's cell netlists for write_path_spice. Each device line is indented by one space:
    OpenSTA 3.1.0 takes the last word of every line inside a subckt that starts with X for one more
    subckt it needs (l=0.15 here) and stops, while ngspice reads the indented line as it is."""
    out = []
    for path in netlists:
        if not path.is_file():
            raise PathError(f"no netlist {path}")
        out += [f" {line}" if line[:1] in ("X", "x") else line for line in path.read_text().splitlines()]
    return "\n".join(out) + "\n"


def parse_sta(text: str) -> tuple[dict[str, float], list[StaPath]]:
    """(output port: its load in pF, the paths) from sta/path.tcl's lines; anything garbled or short fails."""
    ports: dict[str, float] = {}
    paths: dict[int, StaPath] = {}
    total = None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] not in TAGS:
            continue
        try:
            if f[0] == "PORT" and len(f) == 3:
                ports[f[1]] = float(f[2]) * 1e12
            elif f[0] == "PATH" and len(f) == 6 and f[2] in EDGES:
                paths[int(f[1])] = StaPath(int(f[1]), f[2], f[3], f[4], f[5])
            elif f[0] == "NOPATH" and len(f) == 6:
                raise PathError(f"OpenSTA found {f[5]} paths from {f[3]} {f[2]} to {f[4]}, where one is needed")
            elif f[0] == "POINT" and len(f) == 7 and f[3] in EDGES:
                paths[int(f[1])].points.append(Point(f[2], f[3], float(f[4]) * 1e9, float(f[5]),
                                                     "" if f[6] == "-" else f[6]))
            elif f[0] == "ARC" and len(f) == 9:
                when = "" if f[6] == "-" else f[6].replace("*", "&")
                paths[int(f[1])].arcs.append(StaArc(f[2], f[3], f[4], f[5], when,
                                                    {"rise": float(f[7]), "fall": float(f[8])}))
            elif f[0] == "PATHS" and len(f) == 3 and f[1] == "END":
                total = int(f[2])
            else:
                raise ValueError(line)
        except (ValueError, KeyError):
            raise PathError(f"unreadable OpenSTA line {line!r}") from None
    if total is None:
        raise PathError("OpenSTA stopped before the last path")
    if total != len(paths) or total == 0:
        raise PathError(f"OpenSTA named {total} paths and wrote {len(paths)}")
    for p in paths.values():
        if len(p.points) < 2 or p.points[0].pin != p.start or p.points[-1].pin != p.end or p.points[0].edge != p.edge:
            raise PathError(f"path {p.name}: its points do not run from its start to its end")
    return ports, [paths[n] for n in sorted(paths)]


def stages(path: StaPath) -> list[Stage]:
    """The gates of a path, each with the one arc whose delay OpenSTA added at that gate."""
    out = []
    for a, b in zip(path.points, path.points[1:]):
        if not (a.cell and b.cell and a.instance == b.instance):
            continue
        arcs = [x for x in path.arcs if x.from_pin == a.pin and x.to_pin == b.pin and x.role != "wire"]
        used = [x for x in arcs if abs(x.delay[b.edge] - (b.arrival - a.arrival)) <= DELAY_NS]
        if len(used) != 1:
            raise PathError(f"path {path.name}: {len(used)} of the {len(arcs)} arcs {a.pin} -> {b.pin} give the "
                            f"{(b.arrival - a.arrival) * 1e3:.3f} ps OpenSTA added there, where one must")
        out.append(Stage(a, b, used[0]))
    if not out:
        raise PathError(f"path {path.name}: no gate on the path")
    return out


def side_levels(when: str, related: str, inputs: list[str]) -> dict[str, int]:
    """The level of every other input of the cell, from a `when` that is a conjunction of them."""
    try:
        return when_levels(when, related, inputs)
    except WhenError as e:
        raise PathError(str(e)) from None


def run_sta(lib: Path, netlist: Path, folder: Path, subckts: Path, models: Path,
            named: list[tuple[str, str]] | None = None) -> str:
    """OpenSTA's decks of the worst path to each path end, or of the ports `named` (start, end)."""
    tcl = folder / "path.tcl"
    pairs = f"set named {{{' '.join(f'{{{a} {b}}}' for a, b in named)}}}\n" if named else ""
    tcl.write_text(f"set lib {lib.resolve()}\nset netlist {netlist.resolve()}\nset top udtwin_top\n"
                   f"set report {(folder / 'paths.json').resolve()}\nset folder {folder.resolve()}\n"
                   f"set subckts {subckts.resolve()}\nset models {models.resolve()}\nset power {POWER}\n"
                   f"set ground {GROUND}\n{pairs}source {ROOT / 'sta' / 'path.tcl'}\n")
    for old in folder.glob("p*_1.*"):
        old.unlink()
    try:
        text = opensta(tcl, folder / "sta.log")
    except DesignError as e:
        raise PathError(str(e)) from None
    return text


# the deck OpenSTA wrote

def card(lines: list[str], start: int) -> tuple[str, int]:
    """The card that begins at lines[start] with its continuation lines joined, and the line after it."""
    text, k = lines[start], start + 1
    while k < len(lines) and lines[k].startswith("+"):
        text += " " + lines[k][1:]
        k += 1
    return text, k


def subckt_spans(lines: list[str]) -> dict[str, tuple[int, int]]:
    """{name: (line of .subckt, line of .ends)} of the deck's own subckts."""
    spans, open_at, name = {}, None, ""
    for k, line in enumerate(lines):
        f = line.split()
        if f and f[0].lower() == ".subckt":
            if open_at is not None or len(f) < 2:
                raise PathError(f"line {k + 1}: a subckt inside a subckt, or one without a name")
            open_at, name = k, f[1]
        elif f and f[0].lower() == ".ends":
            if open_at is None:
                raise PathError(f"line {k + 1}: .ends without .subckt")
            spans[name] = (open_at, k)
            open_at = None
    if open_at is not None:
        raise PathError(f"subckt {name} has no .ends")
    return spans


def missing_subckts(lines: list[str], library: str) -> list[str]:
    """Cells instantiated in the deck's subckts that the subckt file it includes does not define."""
    defined = {f[1] for f in (line.split() for line in library.splitlines())
               if len(f) >= 2 and f[0].lower() == ".subckt"}
    used = []
    for first, last in subckt_spans(lines).values():
        for line in lines[first + 1:last]:
            if line[:1] in ("x", "X"):
                used.append(line.split()[-1])
    return sorted({c for c in used if c not in defined})


def set_sides(lines: list[str], stage: Stage, levels: dict[str, int], vdd: float) -> list[dict]:
    """Every side input of the stage's gate set to the level of the arc's `when`, in place; returns
    each input with the voltage OpenSTA wrote and the one set."""
    gate = f"* Gate {stage.out.instance} {stage.into.cell_pin} -> {stage.out.cell_pin}"
    spans = [(a, b) for a, b in subckt_spans(lines).values() if gate in (line.strip() for line in lines[a:b])]
    if len(spans) != 1:
        raise PathError(f"{len(spans)} stage subckts hold {gate!r}, where one must")
    first, last = spans[0]
    ends = next((k for k in range(first, last) if lines[k].strip() == "* Load pins"), last)
    out = []
    for pin, level in sorted(levels.items()):
        node = f"{stage.out.instance}/{pin}"
        pattern = re.compile(rf"^(\S+)\s+{re.escape(node)}\s+0\s+(\S+)\s*$")
        found = [k for k in range(first, ends) if pattern.match(lines[k])]
        if len(found) != 1:
            raise PathError(f"{len(found)} sources on the side input {node} of {stage.name}, where one must")
        k = found[0]
        name, volts = pattern.match(lines[k]).groups()
        lines[k] = f"{name} {node} 0 {level * vdd:.3f}"
        out.append({"pin": pin, "opensta_v": float(volts), "set_v": level * vdd})
    return out


def input_ramp(lines: list[str], node: str) -> tuple[int, int, list[tuple[float, float]]]:
    """(first line, line after, the (time, volts) pairs) of the PWL source OpenSTA wrote on the path's start."""
    spans = subckt_spans(lines)
    inside = {k for a, b in spans.values() for k in range(a, b + 1)}
    found = []
    for k, line in enumerate(lines):
        f = line.split()
        if k not in inside and len(f) >= 4 and f[0][:1] in ("v", "V") and f[1] == node and f[2] == "0" \
                and f[3].lower().startswith("pwl("):
            text, after = card(lines, k)
            found.append((k, after, text))
    if len(found) != 1:
        raise PathError(f"{len(found)} PWL sources on the start {node}, where one must")
    k, after, text = found[0]
    body = text[text.lower().index("pwl(") + 4:]
    if ")" not in body:
        raise PathError(f"line {k + 1}: the PWL on {node} is not closed")
    try:
        values = [float(x) for x in body[:body.index(")")].split()]
    except ValueError:
        raise PathError(f"line {k + 1}: unreadable PWL on {node}") from None
    if len(values) < 4 or len(values) % 2:
        raise PathError(f"line {k + 1}: the PWL on {node} has {len(values)} numbers")
    return k, after, list(zip(values[::2], values[1::2]))


def check_ramp(pairs: list[tuple[float, float]], slew_ns: float, th: Thresholds, edge: str) -> dict:
    """OpenSTA's ramp against the library's rule (the full swing over slew x derate / (upper - lower)):
    the same straight ramp from 0 within the four digits OpenSTA prints, or PathError."""
    full = th.ramp_time(slew_ns * 1e-9)
    low, high = (0.0, th.vdd) if edge == "rise" else (th.vdd, 0.0)
    (t0, v0), (t1, v1) = pairs[0], pairs[1]
    rest = pairs[2:]
    record = {"slew_ns": slew_ns, "rule_s": full, "opensta_s": t1 - t0}
    if t0 != 0 or abs(v0 - low) > 1e-3 or abs(v1 - high) > 1e-3 or any(abs(v - high) > 1e-3 for _, v in rest):
        raise PathError(f"OpenSTA's ramp {pairs} is not one straight {edge} from 0 between the rails")
    if abs((t1 - t0) - full) > PRINTED_REL * full:
        raise PathError(f"OpenSTA's ramp takes {(t1 - t0) * 1e12:.2f} ps for a slew of {slew_ns * 1e3:.2f} ps, where "
                        f"the library's rule (derate {th.derate:g}, thresholds {th.slew_lower_pct:g} and "
                        f"{th.slew_upper_pct:g} %) gives {full * 1e12:.2f} ps")
    return record


def transient(lines: list[str]) -> float:
    """The stop time (s) of the deck OpenSTA wrote."""
    found = [line.split() for line in lines if line.split()[:1] == [".tran"]]
    if len(found) != 1 or len(found[0]) != 3:
        raise PathError(f"OpenSTA's deck holds {len(found)} .tran lines, where one with a step and a stop time must be")
    try:
        return float(found[0][2])
    except ValueError:
        raise PathError(f"unreadable .tran {' '.join(found[0])}") from None


def port_loads(lines: list[str], ports: dict[str, float]) -> list[dict]:
    """A capacitor for the load of every output port on a net of the deck, placed in the stage subckt
    that reaches it (OpenSTA's deck has the port's resistor but not its load)."""
    placed, inserts = [], []
    for name, (first, last) in subckt_spans(lines).items():
        for line in lines[first + 1:last]:
            f = line.split()
            if f and f[0][:1] in ("r", "R") and len(f) == 4 and f[2] in ports and ports[f[2]] > 0:
                if any(p["port"] == f[2] for p in placed):
                    raise PathError(f"port {f[2]} is reached from two stage subckts")
                placed.append({"port": f[2], "subckt": name, "pf": ports[f[2]]})
                inserts.append((last, f"cport_{len(placed)} {f[2]} 0 {ports[f[2]] * 1e-12:.6e}"))
    for k, card in sorted(inserts, reverse=True):
        lines.insert(k, card)
    return placed


@dataclass
class Prepared:
    path: StaPath
    stages: list[Stage]
    deck: str
    folder: Path
    sides: list[dict]
    ramp: dict
    loads: list[dict]
    probes: list[tuple[str, str]]


def prepare(path: StaPath, folder: Path, ports: dict[str, float], inputs: dict[str, list[str]], th: Thresholds,
            temp: float, kit: str, kind: str, corner: str) -> Prepared:
    """OpenSTA's deck with the side inputs, the input ramp and the output loads set by the project."""
    source = folder / path.deck
    if not source.is_file():
        raise PathError(f"OpenSTA wrote no {source}")
    lines = source.read_text().splitlines()
    includes = [line.split(None, 1)[1].strip().strip('"') for line in lines if line.lower().startswith(".include")]
    library = [folder / name for name in includes if name.endswith(".subckt")]
    if len(library) != 1 or not library[0].is_file():
        raise PathError(f"{source}: includes {includes}, where one subckt file next to it must be")
    missing = missing_subckts(lines, library[0].read_text())
    if missing:
        raise PathError(f"{source}: no subckt {', '.join(missing)} in {library[0]}")
    stop = transient(lines)

    found = stages(path)
    sides = []
    for stage in found:
        cell_inputs = inputs.get(stage.out.cell)
        if cell_inputs is None:
            raise PathError(f"path {path.name}: {stage.out.cell} is not in the library")
        levels = side_levels(stage.arc.when, stage.into.cell_pin, cell_inputs)
        sides.append({"stage": stage.name, "inputs": set_sides(lines, stage, levels, th.vdd)})

    first, after, pairs = input_ramp(lines, path.start)
    ramp = check_ramp(pairs, path.points[0].slew, th, path.edge)
    low, high = (0.0, th.vdd) if path.edge == "rise" else (th.vdd, 0.0)
    lines[first:after] = [f"v1 {path.start} 0 pwl(0 {low:g} {ramp['rule_s']:.6e} {high:g})"]
    loads = port_loads(lines, ports)

    nodes = {n for line in lines if line.lower().startswith("xstage") for n in line.split()[1:-1]}
    probes = []
    for k, point in enumerate(dict.fromkeys(p.pin for p in path.points)):
        if point not in nodes:
            raise PathError(f"{source}: the path's pin {point} is no node of the stage instances")
        probes.append((f"probe{k}", point))
    body = [line for line in lines if line.split()[:1] not in ([".tran"], [".print"], [".end"])]
    tstop = stop * STOP_FACTOR
    deck = spice.render("path.sp.j2", title=f"path {path.name}", kit=kit, kind=kind, corner=corner,
                        source=path.deck, temp=temp, body="\n".join(body), probes=probes, tstep=tstop / STEPS,
                        tstop=tstop, tmax=tstop / STEPS, out=f"p{path.n}.txt", n=path.n)
    return Prepared(path, found, deck, folder, sides, ramp, loads, probes)


# ngspice

def simulated_edge(v: np.ndarray, vdd: float) -> str:
    """rise or fall where the node starts and ends on opposite sides of half the supply, else none."""
    start, end = v[0] > vdd / 2, v[-1] > vdd / 2
    return "rise" if end and not start else "fall" if start and not end else "none"


def measure(w: dict[str, np.ndarray], prepared: Prepared, th: Thresholds) -> dict[str, dict]:
    """{pin: its simulated edge, its last crossing of the output threshold (s) and its transition (ns)} for
    every pin of the path."""
    t = w["time"]
    lo, hi = th.slew_lower_pct / 100 * th.vdd, th.slew_upper_pct / 100 * th.vdd
    mid = th.output_pct / 100 * th.vdd
    out = {}
    for name, pin in prepared.probes:
        v = w.get(f"v({name})")
        if v is None:
            raise PathError(f"ngspice wrote no v({name}) for {pin}")
        edge = simulated_edge(v, th.vdd)
        row: dict = {"edge": edge, "t50": None, "slew": None}
        if edge != "none":
            rising = edge == "rise"
            try:
                row["t50"] = crossing(t, v, mid, rising, last=True)
                t_lo, t_hi = crossing(t, v, lo, rising, last=True), crossing(t, v, hi, rising, last=True)
            except MeasureError as e:
                raise PathError(f"{pin}: {e}") from None
            row["slew"] = abs(t_hi - t_lo) / th.derate * 1e9
        out[pin] = row
    return out


def rerun(prepared: Prepared, th: Thresholds) -> dict[str, dict]:
    name = f"p{prepared.path.n}"
    spice.run(prepared.deck, prepared.folder, f"{name}_rerun", marker="UDTWIN_PATH")
    wave = prepared.folder / f"{name}.txt"
    try:
        return measure(spice.read_wrdata(wave), prepared, th)
    finally:
        wave.unlink(missing_ok=True)


# the gate

def judge(label: str, prepared: Prepared, sim: dict[str, dict]) -> tuple[list[Item], dict]:
    """Each stage's simulated edge against the path's, and the whole path within RELATIVE of ngspice."""
    path = prepared.path
    items, rows = [], []
    edges_ok = True
    start = sim[path.points[0].pin]
    if start["edge"] != path.edge:
        edges_ok = False
        items.append(Item(False, f"path {label} {path.name}: the start {path.start} simulated {start['edge']}, the "
                                 f"path names {path.edge}"))
    for stage in prepared.stages:
        into, out = sim[stage.into.pin], sim[stage.out.pin]
        row = {"stage": stage.name, "cell": stage.out.cell, "arc": f"{stage.into.cell_pin}->{stage.out.cell_pin}",
               "when": stage.arc.when, "sense": stage.arc.sense, "edge": stage.out.edge, "simulated": out["edge"],
               "sta_delay_ns": stage.delay, "sta_slew_ns": stage.out.slew, "ngspice_delay_ns": None,
               "ngspice_slew_ns": out["slew"]}
        if out["edge"] != stage.out.edge:
            edges_ok = False
            items.append(Item(False, f"path {label} {path.name}: {stage.name} simulated edge {out['edge']}, the path "
                                     f"names {stage.out.edge}"))
        elif into["t50"] is not None:
            row["ngspice_delay_ns"] = (out["t50"] - into["t50"]) * 1e9
        rows.append(row)
    record = {"n": path.n, "start": path.start, "edge": path.edge, "end": path.end, "end_edge": path.points[-1].edge,
              "deck": path.deck, "cells": [s.out.cell for s in prepared.stages], "stages": rows,
              "sides": prepared.sides, "ramp": prepared.ramp, "loads": prepared.loads, "sta_ns": path.arrival,
              "ngspice_ns": None, "error_pct": None, "ok": False}
    if not edges_ok:
        items.append(Item(False, f"path {label} {path.name}: no figure, a simulated edge differs from the path's"))
        return items, record
    end = sim[path.points[-1].pin]
    ngspice_ns = (end["t50"] - start["t50"]) * 1e9
    ok, limit = within(path.arrival, ngspice_ns, RELATIVE, 0.0)
    error = (path.arrival - ngspice_ns) / ngspice_ns * 100
    record.update(ngspice_ns=ngspice_ns, error_pct=error, ok=ok)
    cells = ", ".join(f"{s.out.cell.split('__', 1)[-1]} {s.into.cell_pin}" for s in prepared.stages)
    items.append(Item(ok, f"path {label} {path.name}, {len(prepared.stages)} stages ({cells}): OpenSTA "
                          f"{path.arrival * 1e3:.2f} ps, ngspice {ngspice_ns * 1e3:.2f} ps ({error:+.2f} %, allowed "
                          f"{RELATIVE * 100:g} % = {limit * 1e3:.2f} ps)", use=abs(path.arrival - ngspice_ns) / limit))
    return items, record


def worst(records: list[dict], key) -> dict | None:
    """The record with the largest key; of equal ones, the first."""
    best = None
    for r in records:
        if key(r) is not None and (best is None or key(r) > key(best)):
            best = r
    return best


@dataclass
class LibraryRun:
    kit: str
    corner: str
    kind: str
    library: Path
    netlist: Path
    folder: Path
    th: Thresholds
    prepared: list[Prepared] = field(default_factory=list)
    failed: list[tuple[StaPath, str]] = field(default_factory=list)


def library_facts(lib_path: Path) -> tuple[Thresholds, float, dict[str, list[str]]]:
    """The library's thresholds and derate, its temperature and each cell's inputs."""
    lib = load_library(lib_path)
    if lib.error:
        raise PathError(lib.error)
    try:
        setup = library_setup(lib.root, thresholds=True)
        temp = corner_group(lib.root).number("temperature", "operating_conditions")
    except LibertyReadError as e:
        raise PathError(str(e)) from None
    th = Thresholds(vdd=setup.vdd, slew_lower_pct=setup.slew_lo["rise"] * 100,
                    slew_upper_pct=setup.slew_hi["rise"] * 100, output_pct=setup.out_th["rise"] * 100,
                    derate=setup.derate)
    for e in EDGES:
        if (setup.slew_lo[e], setup.slew_hi[e], setup.out_th[e]) != (setup.slew_lo["rise"], setup.slew_hi["rise"],
                                                                     setup.out_th["rise"]):
            raise PathError(f"{lib_path}: the thresholds of rise and fall differ; one rule for both is assumed")
    inputs = {c.args[0]: [p.args[0] for p in c.sub("pin") if p.args and p.text("direction") == "input"]
              for c in lib.root.sub("cell") if c.args}
    return th, temp, inputs


def prepare_library(kit: str, corner: str, kind: str, lib_path: Path, netlist: Path, folder: Path,
                    root: Path = ROOT, named: list[tuple[str, str]] | None = None) -> LibraryRun:
    """OpenSTA's decks of one library and its mapped design, each prepared for ngspice."""
    if not netlist.is_file():
        raise PathError(f"no mapped design {netlist}: run `python3 -m udtwin design --kind {kind}` first")
    folder.mkdir(parents=True, exist_ok=True)
    th, temp, inputs = library_facts(lib_path)
    prefix = kits.kit_info(kit)["prefix"] + "__"
    cells = sorted(c.removeprefix(prefix) for c in inputs)
    subckts = folder / "cells.sp"
    subckts.write_text(subckt_file([root / "netlists" / kind / kit / f"{c}.spice" for c in cells]))
    models = folder / "models.sp"
    models.write_text("\n".join(spice.model_lines(corner)) + "\n")
    ports, paths = parse_sta(run_sta(lib_path, netlist, folder, subckts, models, named))
    run = LibraryRun(kit, corner, kind, lib_path, netlist, folder, th)
    for p in paths:
        try:
            run.prepared.append(prepare(p, folder, ports, inputs, th, temp, kit, kind, corner))
        except PathError as e:
            run.failed.append((p, str(e)))
    return run


def _task(args):
    prepared, th = args
    try:
        return rerun(prepared, th)
    except Exception as e:  # a run that cannot finish fails its path with the error
        return e


def run(libraries: list[LibraryRun], workers: int) -> tuple[list[Item], list[dict]]:
    """Every prepared deck in ngspice, one thread a run; the items and each library's record."""
    if shutil.which("ngspice") is None:
        raise PathError("ngspice is not on PATH")
    tasks = [(p, lib.th) for lib in libraries for p in lib.prepared]
    with mp.Pool(processes=max(1, min(workers, len(tasks) or 1))) as pool:
        done = pool.map(_task, tasks, chunksize=1)
    results = {id(p): r for (p, _), r in zip(tasks, done)}
    items, records = [], []
    for lib in libraries:
        label = f"{lib.kit} {lib.corner} {lib.kind}"
        paths = []
        for p, reason in lib.failed:
            items.append(Item(False, f"path {label} {p.name}: not rerun: {reason}"))
            paths.append({"n": p.n, "start": p.start, "edge": p.edge, "end": p.end, "ok": False, "reason": reason,
                          "sta_ns": p.arrival})
        for prepared in lib.prepared:
            r = results[id(prepared)]
            if isinstance(r, Exception):
                items.append(Item(False, f"path {label} {prepared.path.name}: no figure: {r}"))
                paths.append({"n": prepared.path.n, "start": prepared.path.start, "edge": prepared.path.edge,
                              "end": prepared.path.end, "ok": False, "reason": str(r), "sta_ns": prepared.path.arrival})
                continue
            its, rec = judge(label, prepared, r)
            items += its
            paths.append(rec)
        paths.sort(key=lambda r: r["n"])
        if not paths:
            items.append(Item(False, f"path {label}: no path was written"))
        records.append({"kit": lib.kit, "corner": lib.corner, "kind": lib.kind, "library": str(lib.library),
                        "netlist": str(lib.netlist), "derate": lib.th.derate, "paths": paths})
    return items, records


def write_record(records: list[dict], run_record: dict, build: Path, kind: str) -> Path:
    out = build / "path" / f"{kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run": run_record, "relative": RELATIVE, "libraries": records}, indent=1))
    return out
