"""The project's own model checks, run on WRITTEN Liberty files (not intermediate data).

They read the Liberty text we write, so a bug in the Liberty writer is caught here.

Units are the kit's and are required as written: time_unit "1ns", capacitive_load_unit (1, pf),
current_unit "1mA" (so mA*ns = pC). The supply is the library's nom_voltage, cross-checked against
the voltage of its operating_conditions (the default one if there are several).

check_charge(lib_paths)       every CCS vector integrates (trapezoids over index_3) to +-C_load*VDD
                              within 2 % or 1 fC, whichever is larger; the sign must not be opposite.
check_consistency(lib_paths)  every CCS vector, integrated as OpenSTA does (trapezoids, 0 V start for
                              rise, VDD for fall, v = v0 + (1/C_load) * integral of i, no clamp), must
                              pass its far slew threshold at a sample before its last; its output
                              threshold crossing minus reference_time must match cell_rise/cell_fall
                              and (t_far - t_near)/slew_derate_from_library must match
                              rise_transition/fall_transition at the same grid point of the same timing
                              group, within 5 % of the table value or 2 ps, whichever is larger. Within
                              one output_current group all vectors of one index_1 (slew row) carry one
                              reference_time within 0.1 ps, and the vectors cover the NLDM grid once.
check_arcset(lib_paths, expected, pending_rows)
                              the arcs written equal the expected arcs minus those excluded by pending.

C_load is index_2 (total_output_net_capacitance) for every output, including three-state outputs
that carry a pin `capacitance`: that is what OpenSTA divides by.

Pending-row keys (check_arcset). A row is a string; its first whitespace-separated field is its key.
  - an arc excluded:      ANYTHING:arc:CELL/CORNER/ARC_KEY   e.g.
                          hd:arc:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/A-Y/B
    ARC_KEY is arcs.Arc.key (RELATED-PIN[/when]); CORNER is the name of the library's
    operating_conditions (the default_operating_conditions if there are several).
  - a cell not written:   a key ending in CELL/CORNER/present, preceded by ':' or nothing, e.g.
                          hd:cell:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present
  Rows of other kinds are ignored. A pending row for a corner that was checked which names no
  expected arc, or which excludes an arc or cell that IS written, fails (stale pending row).

Every result has items (pass/fail, one line each) and `ok`, False if any item fails or if there is
no item at all. A check that cannot run fails: a missing file, section or attribute, an unparsed
line, a crash or an undecided comparison is a failing item, never a pass, a zero or a skip.

CLI:  python3 -m udtwin.checks charge|consistency|all [-v] LIB...
"""
from __future__ import annotations

import bisect
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import arcs as arcs_mod
from ..errors import UdtwinError

CHARGE_REL, CHARGE_ABS = 0.02, 1e-3  # 2 %, 1 fC (in pC)
TIME_REL, TIME_ABS = 0.05, 2e-3  # 5 %, 2 ps (in ns)
REFTIME_ABS = 1e-4  # 0.1 ps (in ns)
MAX_POINTS = 40
GRID_RTOL = 1e-6


# --------------------------------------------------------------------------- results


@dataclass
class Item:
    ok: bool
    message: str
    use: float | None = None   # the figure's share of its limit (1.0 = at the limit), where it has one
    cell: str | None = None

    def line(self) -> str:
        return ("PASS " if self.ok else "FAIL ") + self.message


@dataclass
class Result:
    check: str
    items: list[Item] = field(default_factory=list)
    vectors: int = 0  # vectors (charge, consistency) or cells (arcset) looked at

    @property
    def ok(self) -> bool:
        return bool(self.items) and all(i.ok for i in self.items)

    @property
    def failures(self) -> list[Item]:
        return [i for i in self.items if not i.ok]

    def add(self, ok: bool, message: str, use: float | None = None, cell: str | None = None) -> None:
        self.items.append(Item(bool(ok), message, use, cell))

    def worst(self, cell: str | None = None) -> Item | None:
        """The item that uses most of its limit (of one cell, if named)."""
        items = [i for i in self.items if i.use is not None and (cell is None or i.cell == cell)]
        return max(items, key=lambda i: i.use) if items else None

    def summary(self) -> str:
        noun = "cells" if self.check == "arcset" else "vectors"
        return f"{self.check}: {self.vectors} {noun}, {len(self.failures)} fail"


class CheckError(UdtwinError):
    """An input the checks cannot read: the message names file and line."""


# --------------------------------------------------------------------------- Liberty reader

_TOK = re.compile(
    r'(?P<ws>(?:\s+|\\\r?\n|/\*.*?\*/)+)'
    r'|(?P<str>"(?:[^"\\]|\\.)*")'
    r'|(?P<punct>[{}();:,])'
    r'|(?P<word>[^\s{}();:,"\\]+)',
    re.S,
)


class Group:
    __slots__ = ("kind", "args", "attrs", "groups", "pos", "src")

    def __init__(self, kind, args, pos, src):
        self.kind, self.args, self.pos, self.src = kind, args, pos, src
        self.attrs: dict[str, list] = {}  # name -> [(value, pos)]; value str (simple) or list (complex)
        self.groups: list[Group] = []

    def where(self, pos=None) -> str:
        return self.src.where(self.pos if pos is None else pos)

    def sub(self, kind) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def has(self, name) -> bool:
        return name in self.attrs

    def one(self, name, what=None):
        """(value, pos) of an attribute written exactly once, else CheckError."""
        got = self.attrs.get(name, [])
        if len(got) != 1:
            state = "missing" if not got else f"written {len(got)} times"
            raise CheckError(f"{self.where()}: {what or self.kind} {name} {state}")
        return got[0]

    def text(self, name, what=None) -> str:
        value, pos = self.one(name, what)
        if isinstance(value, list):
            if len(value) != 1:
                raise CheckError(f"{self.where(pos)}: {name} has {len(value)} arguments, expected one")
            value = value[0]
        return value

    def number(self, name, what=None) -> float:
        value = self.text(name, what)
        return _float(value, f"{self.where(self.one(name)[1])}: {name}")

    def numbers(self, name, what=None) -> tuple[list[float], int]:
        """All numbers of a complex attribute such as index_3 ("a, b") or values ("a, b", "c, d")."""
        value, pos = self.one(name, what)
        args = value if isinstance(value, list) else [value]
        return [_floats(a, f"{self.where(pos)}: {name}") for a in args], pos


def _float(text: str, where: str) -> float:
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: cannot read number {text!r}") from None
    if not math.isfinite(x):
        raise CheckError(f"{where}: number {text!r} is not finite")
    return x


def _floats(text: str, where: str) -> list[float]:
    parts = [p.strip() for p in text.split(",")]
    if parts == [""]:
        raise CheckError(f"{where}: empty list")
    return [_float(p, where) for p in parts]


class Source:
    def __init__(self, path: Path, text: str):
        self.path, self.text = path, text
        self._nl = None

    def where(self, pos: int) -> str:
        if self._nl is None:
            self._nl = [m.start() for m in re.finditer("\n", self.text)]
        return f"{self.path}:{bisect.bisect_left(self._nl, pos) + 1}"


def _tokens(src: Source):
    text, pos, out = src.text, 0, []
    for m in _TOK.finditer(text):
        if m.start() != pos:
            break
        pos = m.end()
        kind = m.lastgroup
        if kind == "ws":
            continue
        tok = m.group()
        if kind == "str":
            tok = tok[1:-1].replace("\\\r\n", "").replace("\\\n", "")
        out.append((kind, tok, m.start()))
    if pos != len(text):
        raise CheckError(f"{src.where(pos)}: cannot read Liberty text at {text[pos:pos + 30]!r}")
    return out


def _parse(src: Source) -> Group:
    toks = _tokens(src)
    n = len(toks)
    i = 0

    def err(msg, k):
        pos = toks[k][2] if k < n else len(src.text)
        return CheckError(f"{src.where(pos)}: {msg}")

    def expect(k, tok):
        if k >= n or toks[k][0] == "str" or toks[k][1] != tok:
            raise err(f"expected {tok!r}, found {toks[k][1] if k < n else 'end of file'!r}", k)
        return k + 1

    def value(k):
        if k < n and (toks[k][0] in ("str", "word")):
            return toks[k][1], k + 1
        raise err(f"expected a value, found {toks[k][1] if k < n else 'end of file'!r}", k)

    def body(k, group):
        # statements until '}' ; returns index after '}'
        while True:
            if k >= n:
                raise err(f"group {group.kind} opened at {group.where()} is not closed", k)
            kind, tok, pos = toks[k]
            if kind == "punct" and tok == "}":
                return k + 1
            if kind != "word":
                raise err(f"expected a name, found {tok!r}", k)
            name = tok
            k += 1
            if k < n and toks[k][1] == ":" and toks[k][0] == "punct":
                v, k = value(k + 1)
                if k < n and toks[k][0] == "punct" and toks[k][1] == ";":
                    k += 1
                group.attrs.setdefault(name, []).append((v, pos))
                continue
            k = expect(k, "(")
            args = []
            if k < n and toks[k][0] == "punct" and toks[k][1] == ")":
                k += 1
            else:
                while True:
                    v, k = value(k)
                    args.append(v)
                    if k < n and toks[k][0] == "punct" and toks[k][1] == ",":
                        k += 1
                        continue
                    k = expect(k, ")")
                    break
            if k < n and toks[k][0] == "punct" and toks[k][1] == "{":
                sub = Group(name, args, pos, src)
                group.groups.append(sub)
                k = body(k + 1, sub)
            else:
                if k < n and toks[k][0] == "punct" and toks[k][1] == ";":
                    k += 1
                group.attrs.setdefault(name, []).append((args, pos))

    if n == 0 or toks[0][1] != "library":
        raise err("expected 'library'", 0)
    i = expect(1, "(")
    name, i = value(i)
    i = expect(i, ")")
    i = expect(i, "{")
    lib = Group("library", [name], toks[0][2], src)
    i = body(i, lib)
    if i != n:
        raise err("text after the library group", i)
    return lib


# --------------------------------------------------------------------------- library model


@dataclass
class Library:
    path: Path
    root: Group | None = None
    error: str | None = None  # why the file cannot be read at all

    @property
    def name(self) -> str:
        return self.root.args[0] if self.root is not None else str(self.path)


def load_library(path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return Library(path, error=f"{path}: cannot read file: {e}")
    try:
        return Library(path, _parse(Source(path, text)))
    except CheckError as e:
        return Library(path, error=f"{path}: Liberty parse error: {e}")
    except RecursionError:
        return Library(path, error=f"{path}: Liberty parse error: groups nested too deep")


def _libs(lib_paths) -> list[Library]:
    if isinstance(lib_paths, (str, Path, Library)):
        lib_paths = [lib_paths]
    return [p if isinstance(p, Library) else load_library(p) for p in lib_paths]


@dataclass
class Setup:
    vdd: float
    corner: str
    slew_lo: dict  # edge -> fraction
    slew_hi: dict
    out_th: dict
    derate: float


def _pct(lib: Group, name: str) -> float:
    x = lib.number(name, "library")
    if not 0.0 < x < 100.0:
        raise CheckError(f"{lib.where(lib.one(name)[1])}: {name} = {x} is not a percentage in (0, 100)")
    return x / 100.0


def _corner(lib: Group) -> Group:
    ocs = lib.sub("operating_conditions")
    if not ocs:
        raise CheckError(f"{lib.where()}: library has no operating_conditions group")
    if len(ocs) == 1:
        return ocs[0]
    name = lib.text("default_operating_conditions", "library")
    for oc in ocs:
        if oc.args and oc.args[0] == name:
            return oc
    raise CheckError(f"{lib.where()}: default_operating_conditions {name} names no operating_conditions group")


def _setup(lib: Group, thresholds: bool) -> Setup:
    """Units, supply and thresholds of a library; CheckError on anything missing or wrong."""
    tu = lib.text("time_unit", "library").replace(" ", "").lower()
    if tu != "1ns":
        raise CheckError(f"{lib.where(lib.one('time_unit')[1])}: time_unit {tu!r}, the checks need \"1ns\"")
    cu = lib.text("current_unit", "library").replace(" ", "").lower()
    if cu != "1ma":
        raise CheckError(f"{lib.where(lib.one('current_unit')[1])}: current_unit {cu!r}, the checks need \"1mA\"")
    cap, pos = lib.one("capacitive_load_unit", "library")
    capn = [a.strip().lower() for a in (cap if isinstance(cap, list) else [cap])]
    if len(capn) != 2 or capn[1] != "pf" or _float(capn[0], lib.where(pos)) != 1.0:
        raise CheckError(f"{lib.where(pos)}: capacitive_load_unit {cap}, the checks need (1, pf)")
    vdd = lib.number("nom_voltage", "library")
    oc = _corner(lib)
    ocv = oc.number("voltage", f"operating_conditions {oc.args[0] if oc.args else ''}")
    if not math.isclose(vdd, ocv, rel_tol=1e-6, abs_tol=1e-9):
        raise CheckError(f"{lib.where(lib.one('nom_voltage')[1])}: nom_voltage {vdd} V disagrees with "
                         f"operating_conditions {oc.args[0] if oc.args else ''} voltage {ocv} V")
    if vdd <= 0:
        raise CheckError(f"{lib.where(lib.one('nom_voltage')[1])}: nom_voltage {vdd} V is not positive")
    corner = oc.args[0] if oc.args else ""
    if not thresholds:
        return Setup(vdd, corner, {}, {}, {}, 1.0)
    lo = {e: _pct(lib, f"slew_lower_threshold_pct_{e}") for e in ("rise", "fall")}
    hi = {e: _pct(lib, f"slew_upper_threshold_pct_{e}") for e in ("rise", "fall")}
    th = {e: _pct(lib, f"output_threshold_pct_{e}") for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        if not lo[e] < th[e] < hi[e]:
            raise CheckError(f"{lib.where()}: thresholds for {e} are not lower < output < upper: "
                             f"{lo[e]*100}, {th[e]*100}, {hi[e]*100}")
    derate = lib.number("slew_derate_from_library", "library")
    if not 0.0 < derate <= 1.0:
        raise CheckError(f"{lib.where(lib.one('slew_derate_from_library')[1])}: "
                         f"slew_derate_from_library {derate} is not in (0, 1]")
    return Setup(vdd, corner, lo, hi, th, derate)


SLEW, LOAD, TIME = "input_net_transition", "total_output_net_capacitance", "time"


def _templates(lib: Group, kind: str) -> dict[str, Group]:
    return {g.args[0]: g for g in lib.sub(kind) if g.args}


def _axes(tpl: Group | None, tname: str, where: str, want: tuple) -> dict[str, str]:
    """Which index_N carries each wanted variable of a template."""
    if tpl is None:
        raise CheckError(f"{where}: template {tname} is not defined")
    out = {}
    for k in range(1, len(want) + 1):
        out[tpl.text(f"variable_{k}", f"template {tname}")] = f"index_{k}"
    if set(out) != set(want):
        raise CheckError(f"{where}: template {tname} has variables {sorted(out)}, expected {sorted(want)}")
    return out


@dataclass
class Arcref:
    """Where a timing group is: for messages."""
    lib: str
    cell: str
    pin: str
    related_pin: str
    when: str

    def text(self) -> str:
        return (f"library={self.lib} cell={self.cell} pin={self.pin} related_pin={self.related_pin} "
                f"when=\"{self.when}\"")


def _timing_groups(lib: Library):
    """(cell, pin name, pin group, timing group, Arcref) for every timing group of every output."""
    for cell in lib.root.sub("cell"):
        cname = cell.args[0] if cell.args else "?"
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for pname in pin.args or ["?"]:
                    rp = t.text("related_pin", "timing") if t.has("related_pin") else "?"
                    when = t.text("when", "timing") if t.has("when") else ""
                    yield cell, pname, pin, t, Arcref(lib.name, cname, pname, rp, when)


POWER_SLEW = "input_transition_time"


class Table:
    """An NLDM or power table read into (slew, load) -> value."""

    def __init__(self, g: Group, tpl: dict[str, Group], slew_var: str = SLEW):
        self.g = g
        tname = g.args[0] if g.args else ""
        if tname == "scalar":
            raise CheckError(f"{g.where()}: {g.kind} is scalar, not a slew x load table")
        t = tpl.get(tname)
        axes = _axes(t, tname, g.where(), (slew_var, LOAD))
        idx = {}
        for var, ix in axes.items():
            src = g if g.has(ix) else t
            nums, _ = src.numbers(ix, g.kind)
            if len(nums) != 1:
                raise CheckError(f"{src.where()}: {g.kind} {ix} has {len(nums)} strings, expected one")
            idx[var] = nums[0]
        for var in (slew_var, LOAD):
            if any(b <= a for a, b in zip(idx[var], idx[var][1:])):
                raise CheckError(f"{g.where()}: {g.kind} {axes[var]} does not strictly increase")
        rows, pos = g.numbers("values", g.kind)
        first = slew_var if axes[slew_var] == "index_1" else LOAD
        second = LOAD if first == slew_var else slew_var
        if len(rows) != len(idx[first]) or any(len(r) != len(idx[second]) for r in rows):
            raise CheckError(f"{g.where(pos)}: {g.kind} values are not {len(idx[first])} x {len(idx[second])}")
        self.slews, self.loads = idx[slew_var], idx[LOAD]
        self.first_is_slew = first == slew_var
        self.rows = rows

    def value(self, i: int, j: int) -> float:
        return self.rows[i][j] if self.first_is_slew else self.rows[j][i]

    def at(self, slew: float, load: float) -> float | None:
        i = _find(self.slews, slew)
        j = _find(self.loads, load)
        if i is None or j is None:
            return None
        return self.value(i, j)

    def between(self, slew: float, load: float) -> float:
        """Bilinear in the table's own axes, as a table lookup reads it; no extrapolation."""
        for x, axis, what in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not axis[0] <= x <= axis[-1]:
                raise CheckError(f"{self.g.where()}: {what} {x:g} lies outside the {self.g.kind} axis "
                                 f"{axis[0]:g} .. {axis[-1]:g}")
        i = min(bisect.bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        j = min(bisect.bisect_right(self.loads, load) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        w = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        return ((1 - u) * (1 - w) * self.value(i, j) + u * (1 - w) * self.value(i + 1, j)
                + (1 - u) * w * self.value(i, j + 1) + u * w * self.value(i + 1, j + 1))


def _find(axis: list[float], x: float) -> int | None:
    for k, a in enumerate(axis):
        if math.isclose(a, x, rel_tol=GRID_RTOL, abs_tol=1e-12):
            return k
    return None


@dataclass
class Vector:
    where: str
    ref: Arcref
    edge: str  # rise | fall
    slew: float
    load: float
    times: np.ndarray
    currents: np.ndarray
    reference_time: float | None
    reftime_error: str | None

    def text(self) -> str:
        return f"{self.where} {self.ref.text()} edge={self.edge} slew={self.slew:g}ns load={self.load:g}pF"


VECTOR_ATTRS = {"reference_time", "index_1", "index_2", "index_3", "values"}


def _vector(v: Group, ref: Arcref, edge: str, tpl: dict[str, Group]) -> Vector:
    if v.groups:
        raise CheckError(f"{v.groups[0].where()}: a {v.groups[0].kind} group inside a vector")
    stray = sorted(set(v.attrs) - VECTOR_ATTRS)
    if stray:
        raise CheckError(f"{v.where(v.attrs[stray[0]][0][1])}: {stray[0]} is not an attribute of a vector")
    tname = v.args[0] if v.args else ""
    axes = _axes(tpl.get(tname), tname, v.where(), (SLEW, LOAD, TIME))
    one = {}
    for var in (SLEW, LOAD):
        nums, pos = v.numbers(axes[var], "vector")
        if len(nums) != 1 or len(nums[0]) != 1:
            raise CheckError(f"{v.where(pos)}: vector {axes[var]} ({var}) must hold one value")
        one[var] = nums[0][0]
    tl, tpos = v.numbers(axes[TIME], "vector")
    il, ipos = v.numbers("values", "vector")
    if len(tl) != 1 or len(il) != 1:
        raise CheckError(f"{v.where(ipos)}: vector {axes[TIME]} and values must each be one string")
    t, i = np.array(tl[0]), np.array(il[0])
    if len(t) != len(i):
        raise CheckError(f"{v.where(ipos)}: vector has {len(t)} times ({axes[TIME]} at {v.where(tpos)}) "
                         f"but {len(i)} values")
    if len(t) < 2 or len(t) > MAX_POINTS:
        raise CheckError(f"{v.where(tpos)}: vector has {len(t)} points, expected 2 to {MAX_POINTS}")
    if np.any(np.diff(t) <= 0):
        raise CheckError(f"{v.where(tpos)}: vector times {axes[TIME]} do not strictly increase")
    rt, rterr = None, None
    try:
        rt = v.number("reference_time", "vector")
    except CheckError as e:
        rterr = str(e)
    return Vector(v.where(), ref, edge, one[SLEW], one[LOAD], t, i, rt, rterr)


def _walk_vectors(lib: Library, res: Result, need_thresholds: bool):
    """Yield (setup, timing group, Arcref, edge, ccs group, Vector | CheckError) of a library.

    Library-level problems are added to `res` as failures and stop the walk for that library.
    """
    if lib.error:
        res.add(False, lib.error)
        return
    try:
        setup = _setup(lib.root, need_thresholds)
    except CheckError as e:
        res.add(False, f"library={lib.name}: {e}")
        return
    tpl = _templates(lib.root, "output_current_template")
    try:
        for cell, pname, pin, t, ref in _timing_groups(lib):
            for edge in ("rise", "fall"):
                for ccs in t.sub(f"output_current_{edge}"):
                    for v in ccs.sub("vector"):
                        try:
                            got = _vector(v, ref, edge, tpl)
                        except CheckError as e:
                            got = CheckError(f"{ref.text()} edge={edge}: {e}")
                        yield setup, t, ref, edge, ccs, got
    except CheckError as e:  # a timing group whose related_pin or when cannot be read
        res.add(False, f"library={lib.name}: {e}")


# --------------------------------------------------------------------------- waveform arithmetic


def integrate(times, currents, c_load: float, v0: float) -> np.ndarray:
    """OpenSTA's way: v(t_k) = v0 + (1/C_load) * trapezoid integral of i up to t_k, no clamp."""
    t, i = np.asarray(times, float), np.asarray(currents, float)
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return v0 + q / c_load


def crossing(times, volts, level: float, rising: bool) -> tuple[float, int] | None:
    """First crossing of `level` (linear between samples): (time, index of first sample past it)."""
    t, v = np.asarray(times, float), np.asarray(volts, float)
    past = v >= level if rising else v <= level
    k = int(np.argmax(past))
    if not past[k]:
        return None
    if k == 0:
        return float(t[0]), 0
    v1, v2 = v[k - 1], v[k]
    return float(t[k - 1] + (level - v1) * (t[k] - t[k - 1]) / (v2 - v1)), k


def _close(got: float, want: float, rel: float, floor: float) -> tuple[bool, float]:
    tol = max(rel * abs(want), floor)
    return abs(got - want) <= tol, tol


# --------------------------------------------------------------------------- charge


def check_charge(lib_paths) -> Result:
    res = Result("charge")
    for lib in _libs(lib_paths):
        try:
            _charge_lib(lib, res)
        except Exception as e:  # a crash is a failure, not a pass
            res.add(False, f"library={lib.name} ({lib.path}): charge check crashed: {type(e).__name__}: {e}")
    if res.vectors == 0:
        res.add(False, f"charge saw no vector in {', '.join(str(l.path) for l in _libs_seen(lib_paths))}")
    return res


def _charge_lib(lib: Library, res: Result) -> None:
    for setup, _t, _ref, edge, _ccs, vec in _walk_vectors(lib, res, need_thresholds=False):
        res.vectors += 1
        if isinstance(vec, CheckError):
            res.add(False, str(vec))
            continue
        try:
            _charge_one(setup, vec, res)
        except Exception as e:  # a crash is a failure, not a pass
            res.add(False, f"{vec.text()}: check crashed: {type(e).__name__}: {e}")


def _charge_one(setup: Setup, vec: Vector, res: Result) -> None:
    if vec.load <= 0:
        res.add(False, f"{vec.text()}: load {vec.load} pF is not positive, charge undecided")
        return
    sign = 1.0 if vec.edge == "rise" else -1.0
    want = sign * vec.load * setup.vdd
    q = float(np.sum(0.5 * (vec.currents[1:] + vec.currents[:-1]) * np.diff(vec.times)))
    ok, tol = _close(q, want, CHARGE_REL, CHARGE_ABS)
    opposite = q * sign < 0
    msg = (f"{vec.text()}: Q={q * 1e3:.6g} fC, C_load*VDD={want * 1e3:.6g} fC "
           f"(C_load={vec.load:g} pF, VDD={setup.vdd:g} V), diff={abs(q - want) * 1e3:.4g} fC, "
           f"tol={tol * 1e3:.4g} fC")
    if opposite:
        msg += f", sign opposite to a {vec.edge}"
    res.add(ok and not opposite, msg, use=abs(q - want) / tol, cell=vec.ref.cell)


def _libs_seen(lib_paths):
    if isinstance(lib_paths, (str, Path, Library)):
        lib_paths = [lib_paths]
    return [p if isinstance(p, Library) else Library(Path(p)) for p in lib_paths]


# --------------------------------------------------------------------------- consistency


def check_consistency(lib_paths) -> Result:
    res = Result("consistency")
    for lib in _libs(lib_paths):
        try:
            _consistency_lib(lib, res)
        except Exception as e:
            res.add(False, f"library={lib.name} ({lib.path}): consistency check crashed: {type(e).__name__}: {e}")
    if res.vectors == 0:
        res.add(False, f"consistency saw no vector in {', '.join(str(l.path) for l in _libs_seen(lib_paths))}")
    return res


def _consistency_lib(lib: Library, res: Result) -> None:
    tables: dict[tuple, Table | CheckError] = {}
    groups: dict[int, tuple] = {}  # id(ccs) -> (ccs, t, ref, edge, [vectors])
    lu = _templates(lib.root, "lu_table_template") if lib.root is not None else {}
    for setup, t, ref, edge, ccs, vec in _walk_vectors(lib, res, need_thresholds=True):
        res.vectors += 1
        entry = groups.setdefault(id(ccs), (ccs, t, ref, edge, []))
        if isinstance(vec, CheckError):
            res.add(False, str(vec))
            continue
        entry[4].append(vec)
        try:
            _consistency_one(setup, t, vec, lu, tables, res)
        except Exception as e:
            res.add(False, f"{vec.text()}: check crashed: {type(e).__name__}: {e}")
    for ccs, t, ref, edge, vecs in groups.values():
        _rows_and_grid(ccs, t, ref, edge, vecs, lu, tables, res)
    if lib.root is not None and lib.error is None:
        _missing_ccs(lib, res)


def _table(t: Group, kind: str, lu: dict, cache: dict) -> Table:
    key = (id(t), kind)
    if key not in cache:
        gs = t.sub(kind)
        try:
            if len(gs) != 1:
                raise CheckError(f"{t.where()}: timing group has {len(gs)} {kind} tables, expected one")
            cache[key] = Table(gs[0], lu)
        except CheckError as e:
            cache[key] = e
    got = cache[key]
    if isinstance(got, CheckError):
        raise got
    return got


def _consistency_one(setup: Setup, t: Group, vec: Vector, lu: dict, cache: dict, res: Result) -> None:
    e = vec.edge
    head = vec.text()
    if vec.reference_time is None:
        res.add(False, f"{head}: {vec.reftime_error}")
        return
    if vec.load <= 0:
        res.add(False, f"{head}: load {vec.load} pF is not positive, undecided")
        return
    try:
        dtab = _table(t, f"cell_{e}", lu, cache)
        stab = _table(t, f"{e}_transition", lu, cache)
    except CheckError as err:
        res.add(False, f"{head}: undecided: {err}")
        return
    want_d, want_s = dtab.at(vec.slew, vec.load), stab.at(vec.slew, vec.load)
    if want_d is None or want_s is None:
        res.add(False, f"{head}: undecided: (slew, load) is not a grid point of cell_{e} "
                       f"{dtab.slews} x {dtab.loads} / {e}_transition {stab.slews} x {stab.loads}")
        return
    vdd, rising = setup.vdd, e == "rise"
    v = integrate(vec.times, vec.currents, vec.load, 0.0 if rising else vdd)
    near = setup.slew_lo[e] if rising else setup.slew_hi[e]
    far = setup.slew_hi[e] if rising else setup.slew_lo[e]
    c_far = crossing(vec.times, v, far * vdd, rising)
    end = f"ends at {v[-1]:.4g} V of {vdd:g} V"
    if c_far is None or c_far[1] >= len(v) - 1:
        how = "never passes" if c_far is None else "passes only at its last sample"
        res.add(False, f"{head}: integrated voltage {how} the {far * 100:g} % slew threshold "
                       f"({far * vdd:.4g} V), {end}")
        return
    c_near = crossing(vec.times, v, near * vdd, rising)
    c_mid = crossing(vec.times, v, setup.out_th[e] * vdd, rising)
    if c_near is None or c_mid is None:  # cannot happen once the far threshold is passed from v0
        res.add(False, f"{head}: undecided: no {near * 100:g} % or output threshold crossing, {end}")
        return
    delay = c_mid[0] - vec.reference_time
    slew = (c_far[0] - c_near[0]) / setup.derate
    ok_d, tol_d = _close(delay, want_d, TIME_REL, TIME_ABS)
    ok_s, tol_s = _close(slew, want_s, TIME_REL, TIME_ABS)
    res.add(ok_d and ok_s,
            f"{head}: cell_{e} CCS={delay:.6g} NLDM={want_d:.6g} ns (diff {abs(delay - want_d) * 1e3:.3g} ps, "
            f"tol {tol_d * 1e3:.3g} ps{'' if ok_d else ', FAIL'}); {e}_transition CCS={slew:.6g} "
            f"NLDM={want_s:.6g} ns (diff {abs(slew - want_s) * 1e3:.3g} ps, tol {tol_s * 1e3:.3g} ps, "
            f"derate {setup.derate:g}{'' if ok_s else ', FAIL'})",
            use=max(abs(delay - want_d) / tol_d, abs(slew - want_s) / tol_s), cell=vec.ref.cell)


def _rows_and_grid(ccs: Group, t: Group, ref: Arcref, edge: str, vecs: list[Vector], lu, cache, res):
    head = f"{ccs.where()} {ref.text()} edge={edge}"
    rows: dict[int, list[Vector]] = {}
    slews: list[float] = []
    for v in vecs:
        k = _find(slews, v.slew)
        if k is None:
            slews.append(v.slew)
            k = len(slews) - 1
        rows.setdefault(k, []).append(v)
    for k, vs in rows.items():
        rts = [v.reference_time for v in vs if v.reference_time is not None]
        if not rts:
            continue  # each vector already failed for its missing reference_time
        spread = max(rts) - min(rts)
        res.add(spread <= REFTIME_ABS + 1e-12,
                f"{head} slew={slews[k]:g}ns: reference_time spread {spread * 1e3:.3g} ps over "
                f"{len(rts)} vectors (min {min(rts):.6g}, max {max(rts):.6g} ns; limit 0.1 ps)")
    try:
        tab = _table(t, f"cell_{edge}", lu, cache)
    except CheckError as err:
        res.add(False, f"{head}: vector grid undecided: {err}")
        return
    seen: dict[tuple, int] = {}
    for v in vecs:
        i, j = _find(tab.slews, v.slew), _find(tab.loads, v.load)
        if i is not None and j is not None:
            seen[(i, j)] = seen.get((i, j), 0) + 1
    missing = [(tab.slews[i], tab.loads[j]) for i in range(len(tab.slews)) for j in range(len(tab.loads))
               if (i, j) not in seen]
    twice = [(tab.slews[i], tab.loads[j]) for (i, j), n in seen.items() if n > 1]
    res.add(not missing and not twice,
            f"{head}: vectors cover the {len(tab.slews)}x{len(tab.loads)} cell_{edge} grid"
            + (f"; missing (slew, load) {missing}" if missing else "")
            + (f"; more than one vector at {twice}" if twice else ""))


def _missing_ccs(lib: Library, res: Result) -> None:
    try:
        groups = list(_timing_groups(lib))
    except CheckError:
        return  # already failed in the vector walk
    for _cell, _pname, _pin, t, ref in groups:
        ttype = t.text("timing_type", "timing") if t.has("timing_type") else "combinational"
        if ttype not in ("combinational", "three_state_enable"):
            continue
        for e in ("rise", "fall"):
            if t.sub(f"cell_{e}") and not t.sub(f"output_current_{e}"):
                res.add(False, f"{t.where()} {ref.text()} edge={e}: cell_{e} is written but no output_current_{e}")


# --------------------------------------------------------------------------- arc set


def _when_set(when: str, names: list[str]) -> frozenset:
    tree = arcs_mod.parse(when) if when.strip() else ("const", 1)
    out = []
    for k in range(2 ** len(names)):
        env = {n: (k >> b) & 1 for b, n in enumerate(names)}
        if arcs_mod.evaluate(tree, env):
            out.append(k)
    return frozenset(out)


def _kit(name: str) -> str | None:
    return name.split("__", 1)[0] if "__" in name else None


def check_arcset(lib_paths, expected: dict, pending_rows: list[str]) -> Result:
    """Arcs written (related_pin, pin, timing_sense, when, timing_type) == expected - pending.

    `expected` maps a full cell name to its list of arcs.Arc. An expected cell is looked for in
    every library of its kit (the cell-name prefix before '__', matched against the library name's
    and its cells' prefixes). `when` is compared as a Boolean function of the cell's inputs.
    """
    res = Result("arcset")
    # signoff's rows name the corner by its configuration name (tt); the Liberty by its
    # operating_conditions (tt_025C_1v80): rows are read with the latter
    from ..char.kits import CORNERS
    keys = ["/".join(CORNERS.get(p, p) for p in r.split()[0].split("/")) for r in pending_rows
            if r.strip() and not r.lstrip().startswith("#")]
    arc_rows = {k.rsplit(":arc:", 1)[1]: k for k in keys if ":arc:" in k}
    present_rows = [k for k in keys if k.endswith("/present") and ":arc:" not in k]
    used: set[str] = set()
    checked: set[tuple] = set()  # (cell, corner) looked at
    for key, row in arc_rows.items():
        if len(key.split("/")) < 3 or not all(key.split("/")[:3]):
            res.add(False, f"pending row {row}: cannot read CELL/CORNER/ARC_KEY after ':arc:'")
    for lib in _libs(lib_paths):
        if lib.error:
            res.add(False, lib.error)
            continue
        try:
            _arcset_lib(lib, expected, arc_rows, present_rows, used, checked, res)
        except Exception as e:
            res.add(False, f"library={lib.name} ({lib.path}): arc set check failed: {type(e).__name__}: {e}")
    for key, row in arc_rows.items():
        if tuple(key.split("/")[:2]) in checked and key not in used:
            res.add(False, f"pending row {row} names no expected arc of {'/'.join(key.split('/')[:2])}")
    if res.vectors == 0:
        res.add(False, "arcset saw no cell")
    return res


def _present_row(rows: list[str], cell: str, corner: str) -> str | None:
    tail = f"{cell}/{corner}/present"
    for r in rows:
        if r == tail or r.endswith(":" + tail):
            return r
    return None


def _arcset_lib(lib, expected, arc_rows, present_rows, used, checked, res):
    corner = _corner(lib.root).args[0]
    cells = {c.args[0]: c for c in lib.root.sub("cell") if c.args}
    kits = {_kit(n) for n in cells} | {_kit(lib.name)}
    kits.discard(None)
    written: dict[str, list] = {}
    for cell, pname, pin, t, ref in _timing_groups(lib):
        written.setdefault(ref.cell, []).append((t, ref))
    names = sorted(set(expected) | set(cells))
    for cname in names:
        head = f"library={lib.name} corner={corner} cell={cname}"
        if cname not in expected:
            res.vectors += 1
            res.add(False, f"{head}: cell is written but not expected ({cells[cname].where()})")
            continue
        if kits and _kit(cname) not in kits and cname not in cells:
            continue  # another kit's cell
        res.vectors += 1
        checked.add((cname, corner))
        prow = _present_row(present_rows, cname, corner)
        if cname not in cells:
            if prow is not None:  # its arc rows are not stale
                used.update(k for k in arc_rows if k.startswith(f"{cname}/{corner}/"))
            res.add(prow is not None, f"{head}: cell is not written"
                    + (f", excluded by pending row {prow}" if prow else " and no pending row "
                       f"...:{cname}/{corner}/present excludes it"))
            continue
        if prow is not None:
            res.add(False, f"{head}: pending row {prow} says the cell is absent, but it is written")
        cell = cells[cname]
        inputs = [n for p in cell.sub("pin") if p.has("direction")
                  and p.text("direction", "pin").strip().lower() == "input" for n in p.args]
        want = list(expected[cname])
        whens = [a.when for a in want] + [ref.when for _t, ref in written.get(cname, [])]
        var = set(inputs)
        bad = False
        for w in whens:
            try:
                var |= arcs_mod.variables(arcs_mod.parse(w)) if w.strip() else set()
            except arcs_mod.FunctionError as e:
                res.add(False, f"{head}: when {w!r} cannot be read: {e}")
                bad = True
        if bad:
            continue
        var = sorted(var)
        exp: dict[tuple, str] = {}
        for a in want:
            k = (a.related_pin, a.pin, a.timing_sense, _when_set(a.when, var), a.timing_type)
            key = f"{cname}/{corner}/{a.key}"
            if key in arc_rows:
                used.add(key)
                exp[k] = "pending:" + arc_rows[key]
            else:
                exp[k] = a.key
        got: dict[tuple, list] = {}
        for t, ref in written.get(cname, []):
            sense = t.text("timing_sense", "timing") if t.has("timing_sense") else "(none)"
            ttype = t.text("timing_type", "timing") if t.has("timing_type") else "combinational"
            for rp in ref.related_pin.split():
                k = (rp, ref.pin, sense, _when_set(ref.when, var), ttype)
                got.setdefault(k, []).append((t, ref))
        for k, label in exp.items():
            desc = f"related_pin={k[0]} pin={k[1]} {k[2]} {k[4]} arc {label.removeprefix('pending:')}"
            if label.startswith("pending:"):
                if k in got:
                    res.add(False, f"{head}: {desc} is written ({got[k][0][0].where()}) but excluded by "
                                   f"pending row {label[8:]}")
                else:
                    res.add(True, f"{head}: {desc} not written, excluded by pending row {label[8:]}")
            elif k not in got:
                res.add(False, f"{head}: {desc} is expected but not written")
            elif len(got[k]) > 1:
                res.add(False, f"{head}: {desc} is written {len(got[k])} times "
                               f"({', '.join(t.where() for t, _ in got[k])})")
            else:
                res.add(True, f"{head}: {desc} written as expected")
        for k, ts in got.items():
            if k not in exp:
                t, ref = ts[0]
                res.add(False, f"{head}: {t.where()} related_pin={k[0]} pin={k[1]} when=\"{ref.when}\" "
                               f"{k[2]} {k[4]} is written but not expected")


# --------------------------------------------------------------------------- CLI


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    verbose = "-v" in argv
    argv = [a for a in argv if a != "-v"]
    if len(argv) < 2 or argv[0] not in ("charge", "consistency", "all"):
        print("usage: python3 -m udtwin.checks charge|consistency|all [-v] LIB...", file=sys.stderr)
        return 2
    libs = _libs(argv[1:])
    checks = {"charge": [check_charge], "consistency": [check_consistency],
              "all": [check_charge, check_consistency]}[argv[0]]
    ok = True
    for fn in checks:
        res = fn(libs)
        for item in res.items:
            if verbose or not item.ok:
                print(item.line())
        print(res.summary())
        ok = ok and res.ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
