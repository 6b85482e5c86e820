"""Timing arcs from a cell's Liberty `function` by Boolean difference, one arc for each sensitising
state of the other inputs."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from ..errors import UdtwinError


class FunctionError(UdtwinError, ValueError):
    """A Liberty function string that cannot be read."""


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'&|+^()*]))")


def _tokens(text: str) -> list[str]:
    """Tokens of a Liberty function; two operands side by side (space or none) are an AND."""
    raw, pos = [], 0
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        m = _TOKEN.match(text, pos)
        if not m:
            raise FunctionError(f"cannot read function {text!r} at {text[pos:]!r}")
        raw.append(m.group("name") or m.group("const") or m.group("op"))
        pos = m.end()
    out: list[str] = []
    for t in raw:
        ends = out and (out[-1] not in "!&|+^(*")
        starts = t not in "&|+^)*'"
        if ends and starts:
            out.append("&")
        out.append(t)
    return out


# binary operators, loosest first
BINARY = ((("|", "+"), "or"), (("&", "*"), "and"), (("^",), "xor"))


class _Parser:
    """Recursive descent in Liberty's precedence (inversion, then XOR, then AND, then OR):
    or := and ('|' and)*; and := xor ('&' xor)*; xor := unary ('^' unary)*."""

    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self, tok=None):
        t = self.peek()
        if t is None or (tok is not None and t != tok):
            raise FunctionError(f"cannot read function {self.text!r}: expected {tok or 'a term'}")
        self.i += 1
        return t

    def parse(self):
        node = self.binary()
        if self.peek() is not None:
            raise FunctionError(f"cannot read function {self.text!r}: stray {self.peek()!r}")
        return node

    def binary(self, level: int = 0):
        if level == len(BINARY):
            return self.unary()
        ops, name = BINARY[level]
        node = self.binary(level + 1)
        while self.peek() in ops:
            self.take()
            node = (name, node, self.binary(level + 1))
        return node

    def unary(self):
        t = self.peek()
        if t == "!":
            self.take()
            node = ("not", self.unary())
        elif t == "(":
            self.take()
            node = self.binary()
            self.take(")")
        elif t in ("0", "1"):
            self.take()
            node = ("const", int(t))
        elif t is not None and re.match(r"[A-Za-z_]", t):
            self.take()
            node = ("var", t)
        else:
            raise FunctionError(f"cannot read function {self.text!r}: unexpected {t!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def parse(text: str):
    return _Parser(text).parse()


def evaluate(node, env: dict[str, int]) -> int:
    kind = node[0]
    if kind == "var":
        if node[1] not in env:
            raise FunctionError(f"function names {node[1]}, which is not an input")
        return env[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], env)
    a, b = evaluate(node[1], env), evaluate(node[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def variables(node) -> set[str]:
    if node[0] == "var":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(variables(n) for n in node[1:]))


def arc_key(related_pin: str, pin: str, when: str, timing_type: str) -> str:
    """Names an arc in tables, reports and signoff/pending: RELATED-PIN[/when][:timing_type]."""
    return (f"{related_pin}-{pin}" + (f"/{when}" if when else "")
            + (f":{timing_type}" if timing_type != "combinational" else ""))


class WhenError(UdtwinError, ValueError):
    """A `when` that does not set every other input of its arc once."""


def side_levels(when: str, related: str, inputs: list[str]) -> dict[str, int]:
    """The level of every input but `related`, from a `when` that is a conjunction of each of them
    once (the form Arc.when writes)."""
    side: dict[str, int] = {}
    for term in [t for t in when.split("&") if t]:
        name = term[1:] if term.startswith("!") else term
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or name not in inputs or name == related or name in side:
            raise WhenError(f"when {when!r} of {related} is not a conjunction of the other inputs {inputs}")
        side[name] = 0 if term.startswith("!") else 1
    missing = [p for p in inputs if p != related and p not in side]
    if missing:
        raise WhenError(f"when {when!r} of {related} leaves {', '.join(missing)} free")
    return side


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str  # positive_unate | negative_unate
    timing_type: str = "combinational"
    side: tuple = field(default_factory=tuple)  # ((pin, 0|1), ...) in input order
    edges: tuple = ("rise", "fall")             # output edges the arc has tables for

    @property
    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)

    @property
    def key(self) -> str:
        return arc_key(self.related_pin, self.pin, self.when, self.timing_type)

    @property
    def three_state(self) -> bool:
        return self.timing_type.startswith("three_state_")


def arcs_of(inputs: list[str], pin: str, function: str, three_state: str | None = None) -> list[Arc]:
    """Every sensitised (input, side state) of `function`, in input order then state order; an
    input of `three_state` gives an enable and a disable arc in each state instead."""
    tree = parse(function)
    unknown = variables(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"function {function!r} of {pin} names {sorted(unknown)}, not inputs {inputs}")
    off = parse(three_state) if three_state is not None else ("const", 0)
    unknown = variables(off) - set(inputs)
    if unknown:
        raise FunctionError(f"three_state {three_state!r} of {pin} names {sorted(unknown)}, not inputs {inputs}")
    out = []
    for x in inputs:
        others = [p for p in inputs if p != x]
        for values in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, values))
            side = tuple(zip(others, values))
            off0, off1 = evaluate(off, {**env, x: 0}), evaluate(off, {**env, x: 1})
            if off0 != off1:
                # x switches the output between driven and released
                on_value = evaluate(tree, {**env, x: 0 if off0 == 0 else 1})
                enable_sense = "positive_unate" if off0 == 1 else "negative_unate"
                disable_sense = "negative_unate" if off0 == 1 else "positive_unate"
                out.append(Arc(x, pin, enable_sense, "three_state_enable", side,
                               ("rise",) if on_value else ("fall",)))
                out.append(Arc(x, pin, disable_sense, "three_state_disable", side,
                               ("fall",) if on_value else ("rise",)))
                continue
            if off0 == 1:
                continue  # the output is released in this state
            f0 = evaluate(tree, {**env, x: 0})
            f1 = evaluate(tree, {**env, x: 1})
            if f0 == f1:
                continue
            sense = "positive_unate" if f1 > f0 else "negative_unate"
            out.append(Arc(x, pin, sense, "combinational", side))
    return out


def pin_arcs(pins: list[dict]) -> dict[str, list[Arc]]:
    """{output pin: its arcs} from a cell's pin records (name, direction, function, three_state)."""
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    return {p["name"]: arcs_of(inputs, p["name"], p["function"], p.get("three_state"))
            for p in pins if p["direction"] == "output"}


def output_level(function: str, state: dict[str, int]) -> int:
    return evaluate(parse(function), state)
