"""Verilog functional models of a written library's cells, each with a specify block of
state-dependent path delays from the job tables at one nominal grid point."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..char import arcs
from ..char.arcs import arc_key
from ..char.view import Job
from ..errors import UdtwinError
from ..liberty.read import load_library

# the test design's input transition and output load (sta/design.tcl)
NOMINAL_SLEW_NS = 0.1
NOMINAL_LOAD_PF = 0.005
TIMESCALE = "1ns/1fs"


class VerilogError(UdtwinError):
    """A model that cannot be written from the library and its job tables."""


@dataclass
class PathDelay:
    related_pin: str
    pin: str
    condition: str          # Verilog, from the arc's when; empty for a cell of one input
    sense: str
    rise: float             # ns
    fall: float
    edge: str = ""          # posedge or negedge on a pin pair whose arcs have both senses


@dataclass
class Model:
    cell: str               # library cell name
    inputs: list[str]
    output: str
    function: str
    three_state: str | None
    slew: float             # the nominal grid point, ns and pF
    load: float
    paths: list[PathDelay]


def verilog_expression(function: str) -> str:
    """A Liberty function in Verilog operators, each operation in parentheses."""
    def render(node) -> str:
        kind = node[0]
        if kind == "var":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "not":
            return f"~{render(node[1])}"
        op = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({render(node[1])} {op} {render(node[2])})"
    return render(arcs.parse(function))


def condition(when: str) -> str:
    """A when of single-pin terms joined by & as a Verilog condition in the form of sdf_cond."""
    if not when:
        return ""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        name = term[1:] if term.startswith("!") else term
        if not name.isidentifier():
            raise VerilogError(f"when {when!r}: {term!r} is not a pin or its inverse")
        terms.append(f"{name} == 1'b{0 if term.startswith('!') else 1}")
    return " && ".join(terms)


def nearest(axis: list[float], target: float) -> int:
    """The index of the axis point nearest the target on a log scale."""
    return min(range(len(axis)), key=lambda k: abs(math.log(axis[k] / target)))


def job_tables(build: Path, corner: str, kind: str, kit: str, short: str) -> dict:
    path = Job(kit, corner, kind, short).table_path(build)
    if not path.is_file():
        raise VerilogError(f"no job tables {path}")
    doc = json.loads(path.read_text())
    if doc.get("tables") is None:
        raise VerilogError(f"{path}: the job failed; no tables")
    return doc["tables"]


def cell_model(cell, tables: dict) -> Model:
    """The model of one Liberty cell group with the values of its job tables."""
    name = cell.args[0]
    pins = [p for p in cell.sub("pin") if p.args]
    inputs = [p.args[0] for p in pins if p.text("direction") == "input"]
    outputs = [p for p in pins if p.text("direction") == "output"]
    if len(outputs) != 1:
        raise VerilogError(f"{name}: {len(outputs)} outputs; a model has one")
    out = outputs[0]
    i = nearest(tables["index_1"], NOMINAL_SLEW_NS)
    j = nearest(tables["index_2"], NOMINAL_LOAD_PF)
    by_key = {a["key"]: a for a in tables["arcs"]}

    def value(arc: dict, edge: str) -> float:
        got = arc[edge]["cell"][i][j]
        if got is None or not math.isfinite(got):
            raise VerilogError(f"{name} {arc['key']} {edge}: no cell value at the nominal point")
        if got < 0:
            raise VerilogError(f"{name} {arc['key']} {edge}: cell value {got} ns at the nominal point is negative, "
                               "which a path delay cannot hold")
        return got

    # one path a related pin and state: a three-state pin's enable and disable share it, each giving the
    # output edge it makes (a release from 0 timed as a rise, from 1 as a fall, as Liberty does)
    grouped: dict[tuple[str, str], list[dict]] = {}
    for t in out.sub("timing"):
        related = t.text("related_pin")
        when = t.text("when") if t.has("when") else ""
        timing_type = t.text("timing_type") if t.has("timing_type") else "combinational"
        key = arc_key(related, out.args[0], when, timing_type)
        if key not in by_key:
            raise VerilogError(f"{name}: the library's arc {key} is not in the job tables")
        arc = by_key[key]
        cond = condition(when)
        if t.has("sdf_cond") and t.text("sdf_cond") != cond:
            raise VerilogError(f"{name} {key}: sdf_cond {t.text('sdf_cond')!r} is not the when {when!r} "
                               f"({cond!r})")
        grouped.setdefault((related, cond), []).append(arc)
    paths = []
    for (related, cond), group in grouped.items():
        edges: dict[str, tuple[float, str]] = {}
        for arc in group:
            for edge in arc["edges"]:
                if edge in edges:
                    raise VerilogError(f"{name}: {arc['key']} and {edges[edge][1]} both make a {edge} from {related}")
                edges[edge] = (value(arc, edge), arc["key"])
        if set(edges) != {"rise", "fall"}:
            raise VerilogError(f"{name}: the arcs from {related} in state {cond or 'any'} make only {sorted(edges)}")
        group_senses = {a["timing_sense"] for a in group if a["timing_type"] == "combinational"}
        sense = group_senses.pop() if len(group_senses) == 1 else ""
        paths.append(PathDelay(related, out.args[0], cond, sense, edges["rise"][0], edges["fall"][0]))
    if not paths:
        raise VerilogError(f"{name}: no timing arc")

    # a pin whose states give both senses (mux2i_1 S) takes one path an input edge and state, so that
    # an SDF without COND can still tell its arcs apart by the input edge
    senses: dict[str, set[str]] = {}
    for p in paths:
        senses.setdefault(p.related_pin, set()).add(p.sense)
    both = {pin for pin, found in senses.items() if {"positive_unate", "negative_unate"} <= found}
    split = [p for p in paths if p.related_pin in both]
    paths = [p for p in paths if p.related_pin not in both] + [
        PathDelay(p.related_pin, p.pin, p.condition, p.sense, p.rise, p.fall, edge)
        for p in split for edge in ("posedge", "negedge")]
    three_state = out.text("three_state") if out.has("three_state") else None
    return Model(name, inputs, out.args[0], out.text("function"), three_state, tables["index_1"][i],
                 tables["index_2"][j], paths)


def library_models(library: Path, build: Path, corner: str, kind: str, kit: str) -> list[Model]:
    lib = load_library(library)
    if lib.error:
        raise VerilogError(lib.error)
    models = []
    for cell in lib.root.sub("cell"):
        short = (cell.args[0] if cell.args else "").partition("__")[2]
        models.append(cell_model(cell, job_tables(build, corner, kind, kit, short)))
    if not models:
        raise VerilogError(f"{library}: no cell")
    return models


def render_model(m: Model) -> str:
    lines = [f"// values at input_net_transition {m.slew:g} ns and total_output_net_capacitance {m.load:g} pF",
             f"module {m.cell} ({', '.join(m.inputs + [m.output])});",
             f"  input {', '.join(m.inputs)};", f"  output {m.output};", ""]
    drive = verilog_expression(m.function)
    if m.three_state:
        drive = f"{verilog_expression(m.three_state)} ? 1'bz : {drive}"
    lines += [f"  assign {m.output} = {drive};", "", "  specify"]
    for p in m.paths:
        polarity = {"positive_unate": "+", "negative_unate": "-"}.get(p.sense, "")
        head = f"if ({p.condition}) " if p.condition else ""
        if p.edge:
            path = f"({p.edge} {p.related_pin} => ({p.pin} {polarity}: {p.related_pin}))"
        else:
            path = f"({p.related_pin} {polarity}=> {p.pin})"
        lines.append(f"    {head}{path} = ({p.rise:.4f}, {p.fall:.4f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def write(models: list[Model], out: Path, command: str, tables: str) -> Path:
    head = [f"// Generated by `{command}` (udtwin/views/verilog.py) from the job tables {tables}; do not edit.",
            f"// Path delays in ns at the grid point of each job table nearest {NOMINAL_SLEW_NS:g} ns and "
            f"{NOMINAL_LOAD_PF * 1e3:g} fF on a log scale.",
            f"`timescale {TIMESCALE}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head) + "\n".join(render_model(m) for m in models))
    return out
