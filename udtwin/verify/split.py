"""The receiver split at the driven node's midpoint: each input's charge before and after the node
its devices drive crosses 50 % of the supply, beside the hand charge of each part from the device
models, the netlist's capacitors and the voltages across them."""
from __future__ import annotations

import ast
import json
import math
import operator
import os
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..char import extract, kits, netlist, spice
from ..char.measure import MeasureError, Thresholds, crossing, integral, measure_point
from ..char.plan import point
from ..char.run import run_points, saved_vectors
from ..char.view import CellView, Job, cell_view, netlist_path
from ..errors import UdtwinError
from ..liberty.read import Group, Library, Table, load_library, templates

EPS0 = 8.854e-12          # F/m
# The ramp of an arc is the smallest index slew whose full swing still has this share of its time
# to run when the output crosses 50 %, by the written cell delay at the first load.
TAIL_SHARE = 0.1
BIN_RTOL = 1e-9           # w and l in um times 1e-6 land a rounding below a bin edge written in metres
HAND_KEYS = ("toxe", "epsrox", "cgdo", "cgso")
# hd's CCS-noise libraries, read for their ccsn_first_stage miller_cap at another corner (comparison only)
KIT_CCSN = {"hd": ("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib",
                   "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib")}
CCSN_SCHEMA = 1


class SplitError(UdtwinError):
    """A split that cannot be made: a model parameter, node, arc, ramp or library it needs is missing."""


# model files

def statements(text: str, source: str) -> list[tuple[int, str]]:
    """(line, statement) of SPICE text: `+` lines joined to the statement before them across comment
    lines, as SPICE reads them; comment lines, blank lines and `$` comments dropped."""
    out: list[list] = []
    for num, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SplitError(f"{source}:{num}: continuation line without a statement to continue")
            out[-1][1] += " " + line[1:].strip()
        else:
            out.append([num, line])
    return [(n, s) for n, s in out]


_PAIR = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}'=]+)")


def pairs(text: str) -> dict[str, str]:
    """The name = value pairs of a statement, names in lower case, values as written."""
    return {k.lower(): v for k, v in _PAIR.findall(text)}


_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]+)?")
_SUFFIX = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
           ast.Pow: operator.pow}
_CALLS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log}


def _python(expr: str, where: str) -> str:
    """A SPICE expression as Python: braces or quotes dropped, names in lower case, scale suffixes
    multiplied out."""
    text = expr.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]

    def number(m):
        value, suffix = m.group(1), (m.group(2) or "").lower()
        if not suffix:
            return value
        scale = 1e6 if suffix.startswith("meg") else _SUFFIX.get(suffix[0])
        if scale is None:
            raise SplitError(f"{where}: unknown scale suffix {m.group(2)!r} in {expr!r}")
        return f"({value}*{scale!r})"

    return _NUMBER.sub(number, text).lower()


@dataclass(frozen=True)
class Bin:
    model: str            # the device model, sky130_fd_pr__nfet_01v8
    name: str             # the BSIM4 bin, nshort_model.40
    source: str
    line: int
    values: dict          # lower-case parameter name: expression as written


class Models:
    """The global parameters and the model bins of one process section of the kit's models."""

    def __init__(self, params: dict[str, tuple[str, str]], bins: dict[str, list[Bin]]):
        self.params = params
        self.bins = bins
        self._values: dict[str, float] = {}

    @classmethod
    def from_lines(cls, lines: list[str], devices=netlist.MODELS) -> "Models":
        """From the `.param` and `.include` lines of a `.lib` section (spice.model_lines)."""
        params: dict[str, tuple[str, str]] = {}
        bins: dict[str, list[Bin]] = {}
        wanted = {netlist.MODEL_PREFIX + d for d in devices}
        for line in lines:
            if line.lower().startswith(".include"):
                path = Path(line.split(None, 1)[1].strip().strip('"'))
                read_models(path.read_text(), str(path), params, bins, wanted)
            else:
                read_models(line, "the .lib section", params, bins, wanted)
        return cls(params, bins)

    def value(self, expr: str, where: str, stack: tuple = ()) -> float:
        try:
            tree = ast.parse(_python(expr, where), mode="eval")
        except SyntaxError:
            raise SplitError(f"{where}: cannot read the expression {expr!r}") from None
        return self._eval(tree.body, where, stack)

    def param(self, name: str, where: str, stack: tuple = ()) -> float:
        if name in self._values:
            return self._values[name]
        if name in stack:
            raise SplitError(f"{where}: parameter {name} is defined by itself ({' -> '.join(stack + (name,))})")
        if name not in self.params:
            raise SplitError(f"{where}: parameter {name} is not defined by any .param of the model files")
        expr, at = self.params[name]
        self._values[name] = self.value(expr, f"{at} ({name})", stack + (name,))
        return self._values[name]

    def _eval(self, node, where: str, stack: tuple) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.param(node.id, where, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            x = self._eval(node.operand, where, stack)
            return -x if isinstance(node.op, ast.USub) else x
        if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
            return _BINARY[type(node.op)](self._eval(node.left, where, stack), self._eval(node.right, where, stack))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _CALLS
                and not node.keywords):
            return float(_CALLS[node.func.id](*(self._eval(a, where, stack) for a in node.args)))
        raise SplitError(f"{where}: cannot evaluate {ast.unparse(node)!r}")

    def bin(self, model: str, w_um: float, l_um: float) -> Bin:
        """The bin of `model` that holds a device of w x l um: lmin <= L < lmax and wmin <= W < wmax."""
        if model not in self.bins:
            raise SplitError(f"no model bins of {model} in the model files")
        w, l_ = w_um * 1e-6 * (1 + BIN_RTOL), l_um * 1e-6 * (1 + BIN_RTOL)
        found = []
        for b in self.bins[model]:
            edges = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                if key not in b.values:
                    raise SplitError(f"{b.source}:{b.line}: model {b.name} has no {key}")
                edges[key] = self.value(b.values[key], f"{b.source}:{b.line} {b.name} {key}")
            if edges["lmin"] <= l_ < edges["lmax"] and edges["wmin"] <= w < edges["wmax"]:
                found.append(b)
        if len(found) != 1:
            raise SplitError(f"{len(found)} bins of {model} hold w={w_um:g} l={l_um:g} um "
                             f"({', '.join(b.name for b in found) or 'none'})")
        return found[0]

    def device(self, model: str, w_um: float, l_um: float) -> dict:
        """TOXE, EPSROX, CGDO and CGSO (m, 1, F/m, F/m) of the bin that holds the device, with the bin."""
        b = self.bin(model, w_um, l_um)
        out = {"bin": b.name, "source": b.source, "line": b.line}
        for key in HAND_KEYS:
            if key not in b.values:
                raise SplitError(f"{b.source}:{b.line}: model {b.name} has no {key.upper()}")
            out[key] = self.value(b.values[key], f"{b.source}:{b.line} {b.name} {key.upper()}")
        return out


def read_models(text: str, source: str, params: dict, bins: dict, wanted: set[str]) -> None:
    """Add the file's top-level .param values to `params`, and the model bins of each wanted device
    subckt (the model its M line names, `.model NAME.N` inside it) to `bins`."""
    inside = None
    family = None
    for num, stmt in statements(text, source):
        low = stmt.lower()
        words = stmt.split()
        if low.startswith(".subckt"):
            if len(words) < 2:
                raise SplitError(f"{source}:{num}: .subckt without a name")
            inside, family = words[1], None
            continue
        if low.startswith(".ends"):
            inside = None
            continue
        if inside is None:
            if low.startswith(".param"):
                for name, expr in pairs(stmt[len(".param"):]).items():
                    params[name] = (expr, f"{source}:{num}")
            continue
        if inside not in wanted:
            continue
        if words[0][0] in "Mm" and family is None:
            if len(words) < 6:
                raise SplitError(f"{source}:{num}: device line of {inside} names no model")
            family = words[5].lower()
        elif low.startswith(".model"):
            if family is None:
                raise SplitError(f"{source}:{num}: .model in {inside} before its device line")
            if len(words) < 3:
                raise SplitError(f"{source}:{num}: .model without a name and type")
            name = words[1].lower()
            if name.rsplit(".", 1)[0] == family:
                bins.setdefault(inside, []).append(Bin(inside, name, source, num, pairs(" ".join(words[3:]))))


@lru_cache(maxsize=4)
def models(corner: str) -> Models:
    return Models.from_lines(spice.model_lines(corner))


# the driven node and the hand terms

def cell_devices(path: Path, kind: str) -> list[netlist.Device]:
    """The MOS devices of a cell's netlist of this kind (a plain copy or a Magic extraction)."""
    if kind == "extracted":
        return extract.read(path).devices
    return netlist.devices(path.read_text(), source=str(path), fmt="spice")


def cell_capacitors(path: Path, kind: str) -> list[tuple]:
    """(name, node, node, farads) of a cell's netlist capacitors: a Magic extraction's, none in a plain copy."""
    return extract.read(path).caps if kind == "extracted" else []


def polarity(d: netlist.Device) -> str:
    bare = d.model.removeprefix(netlist.MODEL_PREFIX)
    return "n" if "nfet" in bare else "p"


def driven_node(devices: list, pin: str, out: str, supplies: dict[str, float]) -> tuple[str, bool]:
    """(node, inner) that the pin's devices drive. A pin whose devices hold an inverter, an nfet from
    a ground rail and a pfet from a power rail on one drain other than the output, drives that inner
    node; any other pin drives the output."""
    mine = [d for d in devices if d.nodes[1] == pin]
    if not mine:
        raise SplitError(f"no device has its gate on {pin}")
    ground = {name for name, volts in supplies.items() if volts == 0.0}
    power = set(supplies) - ground
    ends = {"n": set(), "p": set()}
    for d in mine:
        drain, _, source, _ = d.nodes
        rails = ground if polarity(d) == "n" else power
        for near, far in ((drain, source), (source, drain)):
            if far in rails and near not in supplies and near != out:
                ends[polarity(d)].add(near)
    inner = sorted(ends["n"] & ends["p"])
    if len(inner) > 1:
        raise SplitError(f"{pin} drives {len(inner)} inverters ({', '.join(inner)}); one node a pin is built")
    return (inner[0], True) if inner else (out, False)


def vector_of(node: str, ports: list[str]) -> str:
    """The saved vector of a netlist node in the deck: a port is the top-level net of its own name,
    any other node lies inside xdut (Magic's names keep their `#`)."""
    return f"v({node.lower()})" if node in ports else f"v(xdut.{node.lower()})"


def device_terms(d: netlist.Device, params: dict) -> list[dict]:
    """fF: the gate C_ox*W*L, set against the input's own step, and the overlaps CGDO*W and CGSO*W,
    set against the voltage across them, whose far plate is the instance's drain and source; each
    times the device's multiplicity."""
    w, l_, m = d.w * 1e-6, d.l * 1e-6, d.m
    return [{"kind": "gate", "name": d.name, "c": EPS0 * params["epsrox"] / params["toxe"] * w * l_ * m * 1e15,
             "far": None},
            {"kind": "overlap", "name": f"{d.name} CGDO", "c": params["cgdo"] * w * m * 1e15, "far": d.nodes[0]},
            {"kind": "overlap", "name": f"{d.name} CGSO", "c": params["cgso"] * w * m * 1e15, "far": d.nodes[2]}]


def hand_terms(devices: list, caps: list, pin: str, node: str, model_set: Models) -> dict:
    """fF: the hand terms of the pin, each with the node at its far plate. The devices whose gate is
    the pin give their gate and overlaps (device_terms), and every netlist capacitor on the pin's net
    gives itself against its other terminal. Junction terms belong to the driving output and are
    left out. Totals of each kind, and `miller`, the overlaps and capacitors whose far plate is the
    driven node."""
    terms, rows = [], []
    for d in devices:
        if d.nodes[1] != pin:
            continue
        if "nf" in d.extra and float(d.extra["nf"]) != 1:
            raise SplitError(f"{d.name}: nf={d.extra['nf']}; the hand terms take one finger a device")
        params = model_set.device(d.model, d.w, d.l)
        mine = device_terms(d, params)
        terms += mine
        rows.append({"device": d.name, "model": d.model, "w": d.w, "l": d.l, "m": d.m, "bin": params["bin"],
                     "gate": mine[0]["c"], "cgdo": mine[1]["c"], "cgso": mine[2]["c"],
                     "drain": d.nodes[0], "source": d.nodes[2]})
    if not rows:
        raise SplitError(f"no device has its gate on {pin}")
    for name, a, b, farads in caps:
        if pin in (a, b) and a != b:
            terms.append({"kind": "capacitor", "name": name, "c": farads * 1e15, "far": b if a == pin else a})
    total = {k: sum(t["c"] for t in terms if t["kind"] == k) for k in ("gate", "overlap", "capacitor")}
    return {**total, "miller": sum(t["c"] for t in terms if t["far"] == node), "terms": terms, "devices": rows}


def parameter_sources(model_set: Models, devices: list, pins: list[str]) -> list[dict]:
    """Where each hand parameter of the pins' devices was read: model, bin, file and line, values."""
    seen = {}
    for d in devices:
        if d.nodes[1] in pins:
            p = model_set.device(d.model, d.w, d.l)
            seen[(d.model, p["bin"])] = {"model": d.model, "bin": p["bin"], "source": pdk_relative(p["source"]),
                                         "line": p["line"], **{k: p[k] for k in HAND_KEYS}}
    return list(seen.values())


def pdk_relative(source: str) -> str:
    """A file under PDK_ROOT as `$PDK_ROOT/...`, so that a record names no path of this machine."""
    try:
        return "$PDK_ROOT/" + Path(source).relative_to(kits.PDK_ROOT).as_posix()
    except ValueError:
        return source


# the ramp

def ramp_tail(slew_ns: float, delay_ns: float, th: Thresholds) -> float:
    """ns: how long the full-swing ramp of an index slew still runs after the output crosses 50 %,
    by the cell delay (negative once it has ended)."""
    return th.ramp_time(slew_ns * 1e-9) * 1e9 / 2 - delay_ns


def ramp_ok(slew_ns: float, delays_ns: list[float], th: Thresholds) -> bool:
    full = th.ramp_time(slew_ns * 1e-9) * 1e9
    return all(ramp_tail(slew_ns, d, th) >= TAIL_SHARE * full for d in delays_ns)


def pick_slew(slews: list[float], delays: dict[str, list[float]], th: Thresholds, what: str) -> int:
    """The index of the smallest slew whose ramp passes the rule on every edge; `delays` holds each
    edge's cell delay at the first load, one a slew."""
    for i, slew in enumerate(slews):
        if ramp_ok(slew, [row[i] for row in delays.values()], th):
            return i
    raise SplitError(f"{what}: no index slew of {slews[0]:g} to {slews[-1]:g} ns still runs "
                     f"{TAIL_SHARE:g} of its swing past the output's 50 % crossing")


# the written library

def written_cell(lib: Library, lib_cell: str) -> Group:
    if lib.error:
        raise SplitError(lib.error)
    cells = [c for c in lib.root.sub("cell") if c.args and c.args[0] == lib_cell]
    if len(cells) != 1:
        raise SplitError(f"{lib.path}: cell {lib_cell} written {len(cells)} times")
    return cells[0]


def written_pin(cell: Group, pin: str) -> Group:
    pins = [p for p in cell.sub("pin") if pin in p.args]
    if len(pins) != 1:
        raise SplitError(f"{cell.where()}: pin {pin} written {len(pins)} times")
    return pins[0]


def written_timing(cell: Group, out: str, arc) -> Group:
    found = []
    for t in written_pin(cell, out).sub("timing"):
        key = (t.text("related_pin"), t.text("when") if t.has("when") else "",
               t.text("timing_type") if t.has("timing_type") else "combinational")
        if key == (arc.related_pin, arc.when, arc.timing_type):
            found.append(t)
    if len(found) != 1:
        raise SplitError(f"{cell.where()}: timing group of {arc.key} written {len(found)} times")
    return found[0]


def pin_arcs(view: CellView, pin: str) -> list[int]:
    """The arcs a pin is split on: its first combinational arc, else (an enable input) its first
    three_state_enable and three_state_disable arcs, which move the pin each way."""
    mine = [i for i, a in enumerate(view.arcs) if a.related_pin == pin]
    combinational = [i for i in mine if view.arcs[i].timing_type == "combinational"]
    if combinational:
        return combinational[:1]
    out = []
    for kind in ("three_state_enable", "three_state_disable"):
        out += [i for i in mine if view.arcs[i].timing_type == kind][:1]
    if not out:
        raise SplitError(f"{view.lib_cell}: no arc starts at {pin}")
    return out


def input_rise(arc, edge: str) -> bool:
    if arc.three_state:
        return arc.timing_sense == "positive_unate"
    return (edge == "rise") == (arc.timing_sense == "positive_unate")


# measurement

def node_steps(w: dict, vector: str, t_node: float) -> dict[str, float]:
    """V: a saved node's change up to t_node (before) and after it, to the last sample."""
    if vector not in w:
        raise MeasureError(f"no vector {vector} in the point's wrdata")
    t, v = w["time"], w[vector]
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasureError(f"vector {vector} in the point's wrdata is garbled ({v.size} values, "
                           f"{int(np.sum(~np.isfinite(v)))} not finite, for {t.size} times)")
    at = float(np.interp(t_node, t, v))
    return {"before": at - float(v[0]), "after": float(v[-1]) - at}


def hand_charge(terms: list[dict], pin_step: float, far_steps: dict[str, float]) -> dict[str, float]:
    """fC of one part: each term's capacitance (fF) times the change of the voltage across it, the
    input's own step for the gate and V_in - V_far for the rest, summed by kind."""
    out = {"gate": 0.0, "overlap": 0.0, "capacitor": 0.0}
    for term in terms:
        if term["far"] is not None and term["far"] not in far_steps:
            raise MeasureError(f"no step of {term['far']}, the far plate of {term['name']}")
        across = pin_step if term["far"] is None else pin_step - far_steps[term["far"]]
        out[term["kind"]] += term["c"] * across
    return {**out, "q": sum(out.values())}


def factor(measured: float, hand: float) -> float:
    """How far a measured charge lies from its hand charge: the larger over the smaller, and
    infinite where their signs differ or one is zero."""
    if measured * hand <= 0:
        return math.inf
    return max(measured / hand, hand / measured)


def worst(parts: dict) -> tuple[str, float]:
    """The part whose charge lies farthest from its hand charge, with that factor."""
    return max(((k, factor(p["q"], p["hand"]["q"])) for k, p in parts.items()), key=lambda kv: kv[1])


def split_point(w: dict, spec, th: Thresholds, pin: str, out: str, supplies: dict, node_vector: str,
                node_rise: bool, terms: list[dict], far_vectors: dict[str, str]) -> dict:
    """The point's own figures (measure_point), and the input's charge before and after the driven
    node crosses 50 % of the supply, each over the full swing, with the input's step in each part,
    the far nodes' steps and the hand charge of each part."""
    figures = measure_point(w, spec, th, pin, out, supplies)
    if node_vector not in w:
        raise MeasureError(f"no vector {node_vector} in the point's wrdata")
    t, vin, iin, vnode = w["time"], w[f"v({pin.lower()})"], -w[f"i(v{pin.lower()})"], w[node_vector]
    vdd = th.vdd
    t_node = crossing(t, vnode, vdd / 2, node_rise, after=spec.t0)
    t_in = crossing(t, vin, th.input_pct / 100 * vdd, spec.in_rise)
    ramp_end = spec.t0 + th.ramp_time(spec.slew)
    if ramp_end <= t_node:
        raise MeasureError(f"the input reached its rail {(t_node - ramp_end) * 1e12:.1f} ps before {node_vector} "
                           "crossed 50 %")
    swing = vdd if spec.in_rise else -vdd
    q = {"before": integral(t, iin, float(t[0]), t_node), "after": integral(t, iin, t_node, float(t[-1]))}
    step = node_steps(w, f"v({pin.lower()})", t_node)
    far = {node: node_steps(w, vector, t_node) for node, vector in far_vectors.items()}
    parts = {}
    for k in q:
        steps = {node: s[k] for node, s in far.items()}
        hand = hand_charge(terms, step[k], steps)
        parts[k] = {"q": q[k] * 1e15, "c": q[k] / swing * 1e15, "dv": step[k], "far_steps": steps,
                    "hand": {**hand, "c": hand["q"] / swing},
                    "ratio": q[k] * 1e15 / hand["q"] if hand["q"] else float("nan")}
    return {"parts": parts, "node_after_input_ps": (t_node - t_in) * 1e12,
            "ramp_end_after_node_ps": (ramp_end - t_node) * 1e12,
            "pin_capacitance": figures["pin_capacitance"] * 1e3, "delay": figures["delay"] * 1e3,
            "slew_measured": figures["slew_measured"], "load_measured": figures["load_measured"]}


def run_cell(kit: str, corner: str, kind: str, cell: str, lib: Library, root: Path, build: Path) -> list[dict]:
    """Every input pin of the cell on its arc and ramp, in one ngspice process:
    one row a pin and input edge, or a row that says why it has no figure."""
    job = Job(kit, corner, kind, cell)
    view = cell_view(job, build, root)
    path = netlist_path(job, root)
    devices = cell_devices(path, kind)
    caps = cell_capacitors(path, kind)
    model_set = models(corner)
    written = written_cell(lib, view.lib_cell)
    lu = templates(lib.root, "lu_table_template")
    c_out = written_pin(written, view.out).number("capacitance") * 1e-12 if view.three_state else 0.0
    pts, rows = [], []
    vectors = saved_vectors(view)
    for pin in view.inputs:
        node, inner = driven_node(devices, pin, view.out, view.supplies)
        hand = hand_terms(devices, caps, pin, node, model_set)
        far_vectors = {term["far"]: vector_of(term["far"], view.ports) for term in hand["terms"] if term["far"]}
        for vector in [vector_of(node, view.ports), *far_vectors.values()]:
            if vector not in vectors:
                vectors.append(vector)
        written_caps = written_pin(written, pin)
        for a_i in pin_arcs(view, pin):
            arc = view.arcs[a_i]
            t = written_timing(written, view.out, arc)
            tables = {edge: Table(t.sub(f"cell_{edge}")[0], lu) for edge in arc.edges}
            first = next(iter(tables.values()))
            what = f"{kit} {kind} {view.lib_cell} {arc.key}"
            s_i = pick_slew(first.slews, {e: [tb.value(i, 0) for i in range(len(tb.slews))]
                                          for e, tb in tables.items()}, view.th, what)
            slew, load = first.slews[s_i], first.loads[0]
            for edge in arc.edges:
                rise = input_rise(arc, edge)
                made = point(view, a_i, edge, slew, load, c_out, f"{pin}.{a_i}.{edge}", f"s{len(pts)}.txt")
                made["measure_args"] = {"node_vector": vector_of(node, view.ports),
                                        "node_rise": (not rise) if inner else edge == "rise",
                                        "terms": hand["terms"], "far_vectors": far_vectors}
                pts.append(made)
                rows.append({"kit": kit, "kind": kind, "corner": corner, "cell": cell, "lib_cell": view.lib_cell,
                             "pin": pin, "edge": "rise" if rise else "fall", "input_rise": rise, "arc": arc.key,
                             "timing_type": arc.timing_type, "output_edge": edge, "slew": slew,
                             "ramp_full": view.th.ramp_time(slew * 1e-9) * 1e9,
                             "ramp_10_90": view.th.ramp_time(slew * 1e-9) * 0.8 * 1e9, "load": load,
                             "table_delay": tables[edge].value(s_i, 0), "node": node, "inner": inner,
                             "node_edge": "rise" if made["measure_args"]["node_rise"] else "fall", "vdd": view.vdd,
                             "written": written_caps.number(f"{'rise' if rise else 'fall'}_capacitance") * 1e3,
                             "hand": hand, "id": made["id"]})
    folder = build / "runs" / "split" / kit / corner / kind / cell
    results = run_points(job, view, pts, folder, "split", root, split_point, vectors)
    for row in rows:
        got = results.get(row["id"], "never reported")
        if isinstance(got, dict):
            row.update(got)
            row["sum"] = got["parts"]["before"]["c"] + got["parts"]["after"]["c"]
        else:
            row["error"] = f"{got} (deck {folder / 'split.sp'})"
    return rows


# the kit's miller_cap, hd only

def _stamp(path: Path) -> dict:
    st = path.stat()
    return {"path": str(path), "mtime_ns": st.st_mtime_ns, "size": st.st_size}


def kit_miller(kit: str, build: Path, cells=kits.CELLS) -> dict:
    """{file name: {cell: {pin: [{where, rise, fall, inverting}]}}} of the ccsn_first_stage groups of
    each input, pin-level and in the timing groups it is the related pin of (fF), read with
    liberty-parser and cached under build/split/. Empty for a kit without CCS-noise libraries."""
    out = {}
    for rel in KIT_CCSN.get(kit, ()):
        path = kits.PDK_ROOT / rel
        if not path.is_file():
            raise SplitError(f"CCS-noise library {path} is not on this machine")
        cache = build / "split" / f"kit_{path.stem}.json"
        want = {"schema": CCSN_SCHEMA, "source": _stamp(path), "cells": list(cells)}
        if cache.is_file():
            data = json.loads(cache.read_text())
            if {k: data.get(k) for k in want} == want:
                out[path.name] = data["miller"]
                continue
        miller = read_miller(path, kit, cells)
        cache.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=cache.parent, prefix=cache.name, suffix=".tmp")
        with os.fdopen(fd, "w") as fh:
            json.dump({**want, "miller": miller}, fh, indent=1)
        os.replace(tmp, cache)
        out[path.name] = miller
    return out


def read_miller(path: Path, kit: str, cells) -> dict:
    from liberty.parser import LibertyParser

    prefix = kits.kit_info(kit)["prefix"] + "__"
    wanted = {prefix + c for c in cells}
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: str(getattr(name, "value", name)) in wanted)
    try:
        lib = parser.parse_liberty(path.read_text())
    except Exception as e:  # liberty-parser raises its own error types and AssertionErrors
        raise SplitError(f"cannot parse {path}: {e}") from e

    def text(group, key):
        vals = group.get_attributes(key)
        return str(getattr(vals[0], "value", vals[0])) if vals else None

    def stage(group, where):
        rise, fall = text(group, "miller_cap_rise"), text(group, "miller_cap_fall")
        if rise is None or fall is None:
            raise SplitError(f"{path}: {where}: ccsn_first_stage without miller_cap_rise and _fall")
        return {"where": where, "rise": float(rise) * 1e3, "fall": float(fall) * 1e3,
                "inverting": text(group, "is_inverting") == "true"}

    out = {}
    for cell in cells:
        found = lib.get_groups("cell", prefix + cell)
        if len(found) != 1:
            raise SplitError(f"{path}: cell {prefix + cell} found {len(found)} times")
        pins = {}
        for pin in found[0].get_groups("pin"):
            name = str(getattr(pin.args[0], "value", pin.args[0]))
            for g in pin.get_groups("ccsn_first_stage"):
                pins.setdefault(name, []).append(stage(g, f"pin {name}"))
            for t in pin.get_groups("timing"):
                related = text(t, "related_pin")
                when = text(t, "when")
                for g in t.get_groups("ccsn_first_stage"):
                    where = f"timing of {name}, related_pin {related}" + (f", when {when}" if when else "")
                    pins.setdefault(related, []).append(stage(g, where))
        out[cell] = pins
    return out


# a library

def run(kit: str, corner: str, kind: str, lib_path: Path, cells: list[str], root: Path, build: Path,
        workers: int = 1) -> dict:
    """Every input of every cell named, one ngspice process a cell on at most `workers` threads, with
    the hand parameters' sources and (hd) the kit's miller_cap."""
    lib = load_library(lib_path)
    if lib.error:
        raise SplitError(lib.error)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        done = list(pool.map(lambda cell: run_cell(kit, corner, kind, cell, lib, root, build), cells))
    rows = [row for cell_rows in done for row in cell_rows]
    sources = []
    for cell in cells:
        job = Job(kit, corner, kind, cell)
        devices = cell_devices(netlist_path(job, root), kind)
        for s in parameter_sources(models(corner), devices, sorted({r["pin"] for r in rows if r["cell"] == cell})):
            if s not in sources:
                sources.append(s)
    return {"kit": kit, "corner": corner, "kind": kind, "library": str(lib_path), "cells": cells, "rows": rows,
            "parameters": sources, "tail_share": TAIL_SHARE, "kit_miller": kit_miller(kit, build)}


def record_path(build: Path, kit: str, corner: str, kind: str) -> Path:
    return build / "split" / f"{kit}_{corner}_{kind}.json"


def write_record(record: dict, build: Path, run: dict) -> int:
    """Write a library's record with its run, and return how many of its rows have no figure."""
    missing = sum("error" in row for row in record["rows"])
    path = record_path(build, record["kit"], record["corner"], record["kind"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**record, "run": {**run, "failures": missing}}, indent=1))
    return missing


def line(row: dict) -> str:
    """One printed line a row: arc, ramp, node, each part's charge, capacitance and input step against
    its hand charge, the sum against the written capacitance, and the part farthest from its hand."""
    head = (f"{row['kit']} {row['kind']} {row['cell']} {row['pin']} {row['edge']}: arc {row['arc']}, slew "
            f"{row['slew'] * 1e3:.4g} ps (10-90 % {row['ramp_10_90'] * 1e3:.4g} ps), node {row['node']}")
    if "error" in row:
        return f"{head}: no figure ({row['error']})"
    parts = "; ".join(f"{k} {p['q']:+.3f} fC = {p['c']:.3f} fF, input step {p['dv']:+.3f} V, hand "
                      f"{p['hand']['q']:+.3f} fC (ratio {p['ratio']:.3f})" for k, p in row["parts"].items())
    part, far = worst(row["parts"])
    return (f"{head} crosses {row['node_after_input_ps']:.1f} ps after the input's 50 %: {parts}; sum "
            f"{row['sum']:.3f} fF, written {row['written']:.3f} fF; worst part {part}, a factor {far:.3f} from "
            "its hand")
