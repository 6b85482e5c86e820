"""Icarus Verilog on the mapped test design: the netlist's logic evaluated from each cell's function,
a static vector that sensitises each timed path at each start edge, the testbench that toggles the
path's start and measures its end, and the vvp run with -sdf-warn."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..char import arcs
from ..errors import UdtwinError
from . import design
from ..views.verilog import TIMESCALE, Model

TIME_LIMIT_S = 300
SETTLE_NS = 5.0          # between two toggles; every path of the design ends well within it
TESTBENCH = "udtwin_sdf_tb"


class IcarusError(UdtwinError):
    """A netlist, vector or simulation that cannot be used."""


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]               # pin: net bit


@dataclass
class Netlist:
    top: str
    ports: list[str]                   # in header order
    directions: dict[str, str]         # port: input | output
    widths: dict[str, tuple[int, int] | None]   # port or wire: (msb, lsb), None for a scalar
    instances: list[Instance] = field(default_factory=list)
    alias: dict[str, str] = field(default_factory=dict)     # bit: the bit it is joined to by assign

    def net(self, bit: str) -> str:
        while bit in self.alias:
            bit = self.alias[bit]
        return bit

    def bits(self, port: str) -> list[str]:
        width = self.widths.get(port)
        if width is None:
            return [port]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [f"{port}[{k}]" for k in range(msb, lsb + step, step)]

    def inputs(self) -> list[str]:
        return [b for p in self.ports if self.directions[p] == "input" for b in self.bits(p)]

    def outputs(self) -> list[str]:
        return [b for p in self.ports if self.directions[p] == "output" for b in self.bits(p)]


_STATEMENT = re.compile(r"\s*(module|input|output|wire|assign|endmodule)\b(.*)", re.S)
_INSTANCE = re.compile(r"\s*([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*)\s*\((.*)\)\s*$", re.S)
_CONNECTION = re.compile(r"\.([A-Za-z_]\w*)\s*\(([^()]*)\)")
_DECLARATION = re.compile(r"\s*(?:\[(\d+):(\d+)\])?\s*([A-Za-z_][\w$]*)\s*$")
_CONSTANT = re.compile(r"(\d+)'([bh])([0-9a-fA-F]+)$")


def read_netlist(path: Path) -> Netlist:
    """The flat netlist Yosys writes (write_verilog -noattr): ports, wires, cell instances with named
    connections and assigns of bits, part selects, concatenations and constants; anything else fails."""
    if not path.is_file():
        raise IcarusError(f"no netlist {path}")
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.S)
    netlist: Netlist | None = None
    assigns: list[tuple[str, str]] = []
    for statement in text.split(";"):
        if not statement.strip():
            continue
        m = _STATEMENT.match(statement)
        word, rest = (m.group(1), m.group(2)) if m else ("", statement)
        if word == "endmodule":
            if rest.strip():
                raise IcarusError(f"{path}: more than one module")
            continue
        if word == "module":
            head = re.match(r"\s*([A-Za-z_]\w*)\s*\((.*)\)\s*$", rest, re.S)
            if not head or netlist is not None:
                raise IcarusError(f"{path}: cannot read the module header {statement.strip()[:60]!r}")
            netlist = Netlist(head.group(1), [p.strip() for p in head.group(2).split(",") if p.strip()], {}, {})
            continue
        if netlist is None:
            raise IcarusError(f"{path}: {statement.strip()[:60]!r} before the module header")
        if word in ("input", "output", "wire"):
            d = _DECLARATION.match(rest)
            if not d:
                raise IcarusError(f"{path}: cannot read the declaration {statement.strip()!r}")
            name = d.group(3)
            netlist.widths[name] = (int(d.group(1)), int(d.group(2))) if d.group(1) else None
            if word != "wire":
                netlist.directions[name] = word
            continue
        if word == "assign":
            left, eq, right = rest.partition("=")
            if not eq:
                raise IcarusError(f"{path}: cannot read {statement.strip()!r}")
            assigns.append((left, right))
            continue
        inst = _INSTANCE.match(statement)
        if not inst:
            raise IcarusError(f"{path}: cannot read {statement.strip()[:60]!r}")
        body = inst.group(3)
        pins = {}
        for c in _CONNECTION.finditer(body):
            bits = expand(c.group(2), netlist, path)
            if len(bits) != 1:
                raise IcarusError(f"{path}: {inst.group(2)}.{c.group(1)} is connected to {len(bits)} bits")
            pins[c.group(1)] = bits[0]
        if _CONNECTION.sub("", body).replace(",", "").strip():
            raise IcarusError(f"{path}: {inst.group(2)}: a connection that is not .PIN(net)")
        netlist.instances.append(Instance(inst.group(2), inst.group(1), pins))
    if netlist is None:
        raise IcarusError(f"{path}: no module")
    for port in netlist.ports:
        if port not in netlist.directions:
            raise IcarusError(f"{path}: port {port} has no direction")
    for left, right in assigns:
        lbits, rbits = expand(left, netlist, path), expand(right, netlist, path)
        if len(lbits) != len(rbits):
            raise IcarusError(f"{path}: assign of {len(rbits)} bits to {len(lbits)}")
        for lb, rb in zip(lbits, rbits):
            a, b = netlist.net(lb), netlist.net(rb)
            if a == b:
                continue
            if a.startswith("'"):
                a, b = b, a
            if a.startswith("'"):
                raise IcarusError(f"{path}: assign joins the constants {a} and {b}")
            netlist.alias[a] = b
    return netlist


def expand(expr: str, netlist: Netlist, path: Path) -> list[str]:
    """The bits of an expression, most significant first; a constant bit is "'0" or "'1"."""
    expr = expr.strip()
    if expr.startswith("{") and expr.endswith("}"):
        return [b for part in expr[1:-1].split(",") for b in expand(part, netlist, path)]
    m = _CONSTANT.match(expr)
    if m:
        width, base, digits = int(m.group(1)), m.group(2), m.group(3)
        value = int(digits, 2 if base == "b" else 16)
        return [f"'{(value >> k) & 1}" for k in range(width - 1, -1, -1)]
    m = re.match(r"([A-Za-z_][\w$]*)\s*(?:\[(\d+)(?::(\d+))?\])?$", expr)
    if not m or m.group(1) not in netlist.widths:
        raise IcarusError(f"{path}: cannot read the net {expr!r}")
    name = m.group(1)
    if m.group(2) is None:
        return netlist.bits(name)
    if netlist.widths[name] is None:
        raise IcarusError(f"{path}: {name} is a scalar, selected as {expr!r}")
    hi, lo = int(m.group(2)), int(m.group(3) if m.group(3) is not None else m.group(2))
    step = -1 if hi >= lo else 1
    return [f"{name}[{k}]" for k in range(hi, lo + step, step)]


class Logic:
    """The netlist's logic from each cell model's function: a value per net for a vector of the inputs
    (0, 1, 'z' for a released three-state output, None where an input is neither 0 nor 1)."""

    def __init__(self, netlist: Netlist, models: dict[str, Model]):
        self.netlist = netlist
        self.models = models
        self.trees = {}
        for inst in netlist.instances:
            if inst.cell not in models:
                raise IcarusError(f"{inst.name}: no model of {inst.cell}")
            m = models[inst.cell]
            if set(inst.pins) != set(m.inputs + [m.output]):
                raise IcarusError(f"{inst.name}: pins {sorted(inst.pins)}, {inst.cell} has {sorted(m.inputs + [m.output])}")
            self.trees[inst.cell] = (arcs.parse(m.function), arcs.parse(m.three_state) if m.three_state else None)
        drivers: dict[str, str] = {}
        for inst in netlist.instances:
            out = netlist.net(inst.pins[models[inst.cell].output])
            if out in drivers:
                raise IcarusError(f"net {out} is driven by {drivers[out]} and {inst.name}")
            drivers[out] = inst.name
        self.order = self._order(drivers)

    def _order(self, drivers: dict[str, str]) -> list[Instance]:
        known = {self.netlist.net(b) for b in self.netlist.inputs()}
        left, order = list(self.netlist.instances), []
        while left:
            ready = [i for i in left if all(self.netlist.net(i.pins[p]) in known or
                                            self.netlist.net(i.pins[p]).startswith("'")
                                            for p in self.models[i.cell].inputs)]
            if not ready:
                raise IcarusError(f"the netlist has a loop or an undriven net at {left[0].name}")
            for inst in ready:
                known.add(self.netlist.net(inst.pins[self.models[inst.cell].output]))
                order.append(inst)
                left.remove(inst)
        return order

    def values(self, vector: dict[str, int]) -> dict[str, int | str | None]:
        net = self.netlist.net
        got: dict[str, int | str | None] = {"'0": 0, "'1": 1}
        for bit in self.netlist.inputs():
            got[net(bit)] = vector[bit]
        for inst in self.order:
            m = self.models[inst.cell]
            env = {p: got[net(inst.pins[p])] for p in m.inputs}
            function, off = self.trees[inst.cell]
            if any(v not in (0, 1) for v in env.values()):
                value = None
            elif off is not None and arcs.evaluate(off, env):
                value = "z"
            else:
                value = arcs.evaluate(function, env)
            got[net(inst.pins[m.output])] = value
        return got

    def value(self, values: dict, bit: str):
        return values[self.netlist.net(bit)]


@dataclass
class Stage:
    instance: str
    cell: str
    source: str                 # input pin
    target: str                 # output pin


@dataclass
class Sensitised:
    """A static vector of a path at one start edge: side inputs that hold while the start toggles."""
    vector: dict[str, int]      # every input before the toggle
    edges: list[str]            # the output edge of each stage
    timed: list[bool]           # each stage's side state is the one OpenSTA's slowest arc names
    end_before: int
    end_after: int


def state_holds(cond: str, state: dict[str, int]) -> bool:
    """An sdf_cond (A2 == 1'b1 && B1 == 1'b0) on the side inputs of a stage."""
    if not cond:
        return True
    for term in cond.split("&&"):
        m = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not m or m.group(1) not in state:
            raise IcarusError(f"cannot read the condition {cond!r}")
        if state[m.group(1)] != int(m.group(2)):
            return False
    return True


def sensitise(logic: Logic, start: str, end: str, stages: list[Stage], start_edge: str, edges: list[str],
              timed_cond) -> Sensitised | None:
    """The vector of the inputs, the start at its level before `start_edge`, under which toggling the
    start toggles each stage's input and output with the given output edges while every side input of
    every stage holds its level. Of those, the one whose side states match the most stages'
    `timed_cond(stage, input edge, output edge)`, the first in input order on a tie; None where no
    vector holds."""
    netlist = logic.netlist
    others = [b for b in netlist.inputs() if b != start]
    before_level = 0 if start_edge == "rise" else 1
    best, best_score = None, -1
    for values in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, values))
        before = logic.values({**vector, start: before_level})
        after = logic.values({**vector, start: 1 - before_level})
        timed, ok = [], True
        for stage, edge in zip(stages, edges):
            inst = next(i for i in netlist.instances if i.name == stage.instance)
            m = logic.models[inst.cell]
            pin_in, pin_out = inst.pins[stage.source], inst.pins[stage.target]
            out_before, out_after = logic.value(before, pin_out), logic.value(after, pin_out)
            if logic.value(before, pin_in) == logic.value(after, pin_in) or \
                    (out_before, out_after) != ((0, 1) if edge == "rise" else (1, 0)):
                ok = False
                break
            side = {}
            for p in m.inputs:
                if p == stage.source:
                    continue
                b, a = logic.value(before, inst.pins[p]), logic.value(after, inst.pins[p])
                if b != a or b not in (0, 1):
                    ok = False
                    break
                side[p] = b
            if not ok:
                break
            input_edge = "rise" if logic.value(after, pin_in) == 1 else "fall"
            timed.append(state_holds(timed_cond(stage, input_edge, edge), side))
        if not ok:
            continue
        end_before, end_after = logic.value(before, end), logic.value(after, end)
        if end_before == end_after or {end_before, end_after} != {0, 1}:
            continue
        score = sum(timed)
        if score > best_score:
            best = Sensitised({**vector, start: before_level}, list(edges), timed, end_before, end_after)
            best_score = score
    return best


@dataclass
class Step:
    """One toggle of the testbench: a path at one start edge."""
    path: int
    edge: str
    start: str
    end: str
    vector: dict[str, int]
    end_after: int


def testbench(netlist: Netlist, steps: list[Step], sdf: Path, generator: str) -> str:
    """The testbench: per step, the vector, a settle time, the start toggled, and after the settle
    time the count of changes at the path's end, the time of the last one and the end's level."""
    ends = sorted({s.end for s in steps})
    lines = [f"// Generated by {generator}; do not edit.", f"`timescale {TIMESCALE}", "",
             f"module {TESTBENCH};"]
    for port in netlist.ports:
        width = netlist.widths[port]
        vector = f" [{width[0]}:{width[1]}]" if width else ""
        lines.append(f"  {'reg' if netlist.directions[port] == 'input' else 'wire'}{vector} {port};")
    lines += ["  integer watch, changes;", "  real start, last;", "",
              f"  {netlist.top} dut ({', '.join(f'.{p}({p})' for p in netlist.ports)});", ""]
    for k, end in enumerate(ends):
        lines.append(f"  always @({end}) if (watch == {k}) begin changes = changes + 1; last = $realtime; end")
    lines += ["", "  initial begin", f'    $sdf_annotate("{sdf.name}", dut);', "    watch = -1;"]
    inputs = netlist.inputs()
    for s in steps:
        assign = " ".join(f"{bit} = 1'b{s.vector[bit]};" for bit in inputs)
        lines += [f"    {assign}", f"    #{SETTLE_NS:g};",
                  f"    watch = {ends.index(s.end)}; changes = 0; last = 0.0; start = $realtime; "
                  f"{s.start} = 1'b{1 - s.vector[s.start]};",
                  f"    #{SETTLE_NS:g};",
                  f'    $display("udtwin_path {s.path} {s.edge} %0d %.6f %b", changes, last - start, {s.end});',
                  "    watch = -1;"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


@dataclass
class Measured:
    path: int
    edge: str
    changes: int
    delay_ns: float
    level: str


def run(cmd: list[str], folder: Path, log: Path) -> str:
    try:
        return design.run(cmd, folder, log, TIME_LIMIT_S)
    except design.DesignError as e:
        raise IcarusError(str(e)) from None


def simulate(folder: Path, sources: list[Path], tb: Path) -> str:
    """iverilog -gspecify, then vvp with -sdf-warn; iverilog must print nothing."""
    compiled = run(["iverilog", "-gspecify", "-s", TESTBENCH, "-o", "sim.vvp"] + [str(p.resolve()) for p in sources]
                   + [tb.name], folder, folder / "iverilog.log")
    if compiled.strip():
        raise IcarusError(f"iverilog printed {compiled.strip().splitlines()[0]!r} (log {folder / 'iverilog.log'})")
    return run(["vvp", "-n", "sim.vvp", "-sdf-warn"], folder, folder / "vvp.log")


def read_vvp(text: str, source: str) -> tuple[list[Measured], list[str]]:
    """The measured steps and the lines that fail the run: every SDF line (an error, a warning, a
    "not supported") and every line that is neither a step nor vvp's $finish."""
    measured, bad = [], []
    for line in text.splitlines():
        m = re.fullmatch(r"udtwin_path (\d+) (rise|fall) (\d+) (-?\d+\.\d+) ([01xz])", line.strip())
        if m:
            measured.append(Measured(int(m.group(1)), m.group(2), int(m.group(3)), float(m.group(4)), m.group(5)))
        elif re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line.strip()):
            continue
        elif line.strip():
            bad.append(line.strip())
    if not measured and not bad:
        bad.append(f"{source}: no step measured")
    return measured, bad
