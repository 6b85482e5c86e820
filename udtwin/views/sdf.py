"""The SDF of a mapped design: OpenSTA's own file with COND entries, read strictly, and the COND-free
file for Icarus with one IOPATH a pin pair and the worst delay of each output edge."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import UdtwinError
from ..liberty.read import load_library


class SdfError(UdtwinError):
    """SDF text that cannot be read, or that the COND-free file cannot be made from."""


class Quoted(str):
    """A quoted SDF string, kept apart from a bare word."""


_TOKEN = re.compile(r'\s+|//[^\n]*|/\*.*?\*/|(?P<open>\()|(?P<close>\))|(?P<str>"[^"]*")|(?P<word>[^\s()"]+)', re.S)


def sexpr(text: str, source: str) -> list:
    """The DELAYFILE list of an SDF text; SdfError at the first character that is not SDF."""
    stack: list[list] = [[]]
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise SdfError(f"{source}:{text.count(chr(10), 0, pos) + 1}: cannot read {text[pos:pos + 20]!r}")
        pos = m.end()
        if m.group("open"):
            stack.append([])
        elif m.group("close"):
            if len(stack) == 1:
                raise SdfError(f"{source}:{text.count(chr(10), 0, pos) + 1}: unmatched ')'")
            done = stack.pop()
            stack[-1].append(done)
        elif m.group("str"):
            stack[-1].append(Quoted(m.group("str")[1:-1]))
        elif m.group("word"):
            stack[-1].append(m.group("word"))
    if len(stack) != 1:
        raise SdfError(f"{source}: {len(stack) - 1} '(' not closed")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError(f"{source}: not one DELAYFILE")
    return top[0]


@dataclass
class Iopath:
    instance: str
    celltype: str
    source: str
    target: str
    cond: str                        # empty without COND
    values: list                     # one (min, typ, max) triple a value, None for ()
    edge: str = ""                   # posedge or negedge where the IOPATH names one


@dataclass
class Sdf:
    header: dict[str, str]
    iopaths: list[Iopath] = field(default_factory=list)
    interconnects: list[tuple[str, str, list]] = field(default_factory=list)


def triple(item, where: str):
    """(min, typ, max) in the file's unit, None for an empty value."""
    if not isinstance(item, list) or len(item) > 1:
        raise SdfError(f"{where}: {item!r} is not a delay value")
    if not item:
        return None
    parts = item[0].split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3:
        raise SdfError(f"{where}: {item[0]!r} is not a delay or a min:typ:max triple")
    try:
        return tuple(float(p) if p else None for p in parts)
    except ValueError:
        raise SdfError(f"{where}: {item[0]!r} is not a number") from None


def read(path: Path) -> Sdf:
    """The header, IOPATHs and INTERCONNECTs of an SDF file; any other construct fails."""
    if not path.is_file():
        raise SdfError(f"no SDF {path}")
    top = sexpr(path.read_text(), str(path))
    header: dict[str, str] = {}
    sdf = Sdf(header)
    for entry in top[1:]:
        if not isinstance(entry, list) or not entry:
            raise SdfError(f"{path}: {entry!r} in DELAYFILE")
        if entry[0] != "CELL":
            header[entry[0]] = " ".join(str(x) for x in entry[1:])
            continue
        cell(entry, sdf, str(path))
    if header.get("TIMESCALE", "").replace(" ", "") != "1ns":
        raise SdfError(f"{path}: TIMESCALE {header.get('TIMESCALE')!r}; the views are written in 1ns")
    if header.get("DIVIDER") != "/":
        raise SdfError(f"{path}: DIVIDER {header.get('DIVIDER')!r}; the views use /")
    return sdf


def cell(entry: list, sdf: Sdf, source: str) -> None:
    parts = {item[0]: item for item in entry[1:] if isinstance(item, list) and item}
    if set(parts) - {"CELLTYPE", "INSTANCE", "DELAY"} or len(parts) != len(entry) - 1:
        raise SdfError(f"{source}: CELL with {[i[0] if isinstance(i, list) and i else i for i in entry[1:]]}")
    celltype = parts.get("CELLTYPE", [None, None])[1]
    instance = " ".join(parts.get("INSTANCE", ["INSTANCE"])[1:])
    where = f"{source}: CELL {celltype} {instance or '(top)'}"
    delay = parts.get("DELAY")
    if delay is None or len(delay) != 2 or not isinstance(delay[1], list) or delay[1][:1] != ["ABSOLUTE"]:
        raise SdfError(f"{where}: a DELAY of one ABSOLUTE group is read, nothing else")
    for item in delay[1][1:]:
        cond = ""
        if isinstance(item, list) and item[:1] == ["COND"]:
            if not isinstance(item[-1], list) or item[-1][:1] != ["IOPATH"] or \
                    not all(isinstance(w, str) for w in item[1:-1]):
                raise SdfError(f"{where}: COND without one IOPATH")
            cond = " ".join(item[1:-1])
            item = item[-1]
        if isinstance(item, list) and item[:1] == ["IOPATH"] and len(item) >= 4:
            source, edge = item[1], ""
            if isinstance(source, list) and len(source) == 2 and source[0] in ("posedge", "negedge"):
                edge, source = source
            if not isinstance(source, str) or not isinstance(item[2], str):
                raise SdfError(f"{where}: IOPATH {item[1]!r} {item[2]!r} is not read")
            values = [triple(v, f"{where} IOPATH {source} {item[2]}") for v in item[3:]]
            sdf.iopaths.append(Iopath(instance, str(celltype), source, item[2], cond, values, edge))
        elif isinstance(item, list) and item[:1] == ["INTERCONNECT"] and len(item) >= 4 and not cond:
            sdf.interconnects.append((item[1], item[2], [triple(v, f"{where} INTERCONNECT") for v in item[3:]]))
        else:
            raise SdfError(f"{where}: {item!r} is not read")


@dataclass
class LibraryArc:
    edges: list[str]                 # output edges with a cell table
    sense: str                       # positive_unate or negative_unate


def library_arcs(library: Path) -> dict[tuple[str, str, str, str], LibraryArc]:
    """{(cell, related pin, pin, sdf_cond): arc} of the arcs OpenSTA writes to SDF, the combinational
    and three_state_enable arcs of a written library."""
    lib = load_library(library)
    if lib.error:
        raise SdfError(lib.error)
    out: dict[tuple[str, str, str, str], LibraryArc] = {}
    for cell in lib.root.sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                timing_type = t.text("timing_type") if t.has("timing_type") else "combinational"
                if timing_type not in ("combinational", "three_state_enable"):
                    continue
                key = (cell.args[0], t.text("related_pin"), pin.args[0], t.text("sdf_cond") if t.has("sdf_cond") else "")
                if key in out:
                    raise SdfError(f"{library}: two arcs of {key} that SDF cannot tell apart")
                sense = t.text("timing_sense")
                if sense not in ("positive_unate", "negative_unate"):
                    raise SdfError(f"{library}: {key} is {sense}; a COND-free delay needs a unate arc")
                out[key] = LibraryArc([edge for edge in ("rise", "fall") if t.sub(f"cell_{edge}")], sense)
    return out


def edge_values(path: Iopath, edges: list[str]) -> dict[str, tuple]:
    """{output edge: triple} of one IOPATH. One value stands for every edge of its arc (OpenSTA writes a
    rise-only arc, or rise and fall that are equal, as one value); two are rise and fall."""
    name = f"{path.instance} {path.source}->{path.target}" + (f" COND {path.cond}" if path.cond else "")
    if len(path.values) == 1:
        got = {edge: path.values[0] for edge in edges}
    elif len(path.values) == 2:
        got = {edge: value for edge, value in zip(("rise", "fall"), path.values) if value is not None}
    else:
        raise SdfError(f"{name}: {len(path.values)} delay values; one or two are read")
    if set(got) != set(edges) or any(v is None or v[2] is None for v in got.values()):
        raise SdfError(f"{name}: values for {sorted(got)}, the library's arc has {edges}")
    return got


@dataclass
class Worst:
    """The COND-free delay of one pin pair, input edge and output edge: the largest max value over
    its entries."""
    instance: str
    celltype: str
    source: str
    target: str
    input_edge: str                 # posedge or negedge on a pin pair with both senses, else empty
    edge: str                       # output edge
    value: float
    cond: str                       # the entry it comes from
    others: dict[str, float]        # every entry's value by its COND


def worst(sdf: Sdf, arcs: dict[tuple[str, str, str, str], LibraryArc]) -> list[Worst]:
    """Per instance, pin pair and output edge, the entry of the largest max delay, as OpenSTA's max
    path takes the slowest arc of a pin pair. Where the pair's arcs have both senses (mux2i_1 S), an
    input edge and an output edge name one sense, so the worst is taken per input edge too."""
    entries = []
    senses: dict[tuple[str, str, str], set[str]] = {}
    for path in sdf.iopaths:
        if path.edge:
            raise SdfError(f"{path.instance}: IOPATH ({path.edge} {path.source}) {path.target} in a COND SDF")
        key = (path.celltype, path.source, path.target, path.cond)
        if key not in arcs:
            raise SdfError(f"{path.instance}: IOPATH {path.source}->{path.target}"
                           f"{' COND ' + path.cond if path.cond else ''} is no arc of {path.celltype}")
        entries.append((path, arcs[key]))
        senses.setdefault((path.instance, path.source, path.target), set()).add(arcs[key].sense)
    found: dict[tuple[str, str, str, str, str], Worst] = {}
    for path, arc in entries:
        both = len(senses[(path.instance, path.source, path.target)]) == 2
        for edge, value in edge_values(path, arc.edges).items():
            rises = (edge == "rise") == (arc.sense == "positive_unate")
            input_edge = ("posedge" if rises else "negedge") if both else ""
            slot = (path.instance, path.source, path.target, input_edge, edge)
            if slot not in found:
                found[slot] = Worst(path.instance, path.celltype, path.source, path.target, input_edge, edge,
                                    value[2], path.cond, {})
            w = found[slot]
            if path.cond in w.others:
                raise SdfError(f"{path.instance}: IOPATH {path.source}->{path.target} COND {path.cond!r} written twice")
            w.others[path.cond] = value[2]
            if value[2] > w.value:
                w.value, w.cond = value[2], path.cond
    return list(found.values())


def check_interconnects(sdf: Sdf, source: str) -> None:
    """The design is timed without parasitics, so every INTERCONNECT must be zero."""
    for a, b, values in sdf.interconnects:
        if any(v is None or any(x not in (None, 0.0) for x in v) for v in values):
            raise SdfError(f"{source}: INTERCONNECT {a} {b} {values} is not zero")


def write_nocond(sdf: Sdf, worst_delays: list[Worst], out: Path, generator: str) -> Path:
    """The COND-free SDF: one IOPATH a pin pair, rise and fall each the worst entry's max value,
    written as min:typ:max triples of that value (Icarus annotates the typical value)."""
    design = sdf.header.get("DESIGN", "")
    lines = [f"// Generated by {generator}; do not edit.", "(DELAYFILE", ' (SDFVERSION "3.0")',
             f' (DESIGN "{design}")', ' (DIVIDER /)', ' (TIMESCALE 1ns)']
    cells: dict[str, tuple[str, dict]] = {}
    for w in worst_delays:
        pair = (w.source, w.target, w.input_edge)
        cells.setdefault(w.instance, (w.celltype, {}))[1].setdefault(pair, {})[w.edge] = w.value
    for instance, (celltype, pairs) in cells.items():
        lines += [" (CELL", f'  (CELLTYPE "{celltype}")', f"  (INSTANCE {instance})", "  (DELAY", "   (ABSOLUTE"]
        for (source, target, input_edge), edges in pairs.items():
            if set(edges) != {"rise", "fall"}:
                raise SdfError(f"{instance}: {input_edge} {source}->{target} has only {sorted(edges)}")
            rise, fall = (f"({edges[e]:.4f}:{edges[e]:.4f}:{edges[e]:.4f})" for e in ("rise", "fall"))
            port = f"({input_edge} {source})" if input_edge else source
            lines.append(f"    (IOPATH {port} {target} {rise} {fall})")
        lines += ["   )", "  )", " )"]
    lines.append(")")
    out.write_text("\n".join(lines) + "\n")
    return out
