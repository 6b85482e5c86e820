"""The one reader of written Liberty: text to groups, then the library's set-up, its tables and its
CCS vectors, each read strictly so that a fault of the writer fails the reading with file and line."""
from __future__ import annotations

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import UdtwinError

MAX_POINTS = 40
GRID_RTOL = 1e-6
SLEW, LOAD, TIME = "input_net_transition", "total_output_net_capacitance", "time"
POWER_SLEW = "input_transition_time"
VECTOR_ATTRS = {"reference_time", "index_1", "index_2", "index_3", "values"}


class LibertyReadError(UdtwinError):
    """Liberty text that cannot be read as the checks need it: the message names file and line."""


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
        """(value, pos) of an attribute written exactly once, else LibertyReadError."""
        got = self.attrs.get(name, [])
        if len(got) != 1:
            state = "missing" if not got else f"written {len(got)} times"
            raise LibertyReadError(f"{self.where()}: {what or self.kind} {name} {state}")
        return got[0]

    def text(self, name, what=None) -> str:
        value, pos = self.one(name, what)
        if isinstance(value, list):
            if len(value) != 1:
                raise LibertyReadError(f"{self.where(pos)}: {name} has {len(value)} arguments, expected one")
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
        raise LibertyReadError(f"{where}: cannot read number {text!r}") from None
    if not math.isfinite(x):
        raise LibertyReadError(f"{where}: number {text!r} is not finite")
    return x


def _floats(text: str, where: str) -> list[float]:
    parts = [p.strip() for p in text.split(",")]
    if parts == [""]:
        raise LibertyReadError(f"{where}: empty list")
    return [_float(p, where) for p in parts]


class Source:
    def __init__(self, path: Path, text: str):
        self.path, self.text = path, text
        self._nl = None

    def where(self, pos: int) -> str:
        if self._nl is None:
            self._nl = [m.start() for m in re.finditer("\n", self.text)]
        return f"{self.path}:{bisect.bisect_left(self._nl, pos) + 1}"


def tokens(src: Source) -> list[tuple[str, str, int]]:
    """(kind, text, position) of every token; LibertyReadError at the first text that is none."""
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
        raise LibertyReadError(f"{src.where(pos)}: cannot read Liberty text at {text[pos:pos + 30]!r}")
    return out


def parse(src: Source) -> Group:
    """The library group of a Liberty text, with every group and attribute below it."""
    toks = tokens(src)
    n = len(toks)

    def err(msg, k):
        pos = toks[k][2] if k < n else len(src.text)
        return LibertyReadError(f"{src.where(pos)}: {msg}")

    def expect(k, tok):
        if k >= n or toks[k][0] == "str" or toks[k][1] != tok:
            raise err(f"expected {tok!r}, found {toks[k][1] if k < n else 'end of file'!r}", k)
        return k + 1

    def value(k):
        if k < n and (toks[k][0] in ("str", "word")):
            return toks[k][1], k + 1
        raise err(f"expected a value, found {toks[k][1] if k < n else 'end of file'!r}", k)

    def body(k, group):
        # statements up to the closing brace, returns the index after it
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
        return Library(path, parse(Source(path, text)))
    except LibertyReadError as e:
        return Library(path, error=f"{path}: Liberty parse error: {e}")
    except RecursionError:
        return Library(path, error=f"{path}: Liberty parse error: groups nested too deep")


def load_libraries(lib_paths) -> list[Library]:
    """One path, one Library or a list of either, each read once."""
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
        raise LibertyReadError(f"{lib.where(lib.one(name)[1])}: {name} = {x} is not a percentage in (0, 100)")
    return x / 100.0


def corner_group(lib: Group) -> Group:
    """The library's operating_conditions: the only one, or the default of several."""
    ocs = lib.sub("operating_conditions")
    if not ocs:
        raise LibertyReadError(f"{lib.where()}: library has no operating_conditions group")
    if len(ocs) == 1:
        return ocs[0]
    name = lib.text("default_operating_conditions", "library")
    for oc in ocs:
        if oc.args and oc.args[0] == name:
            return oc
    raise LibertyReadError(f"{lib.where()}: default_operating_conditions {name} names no operating_conditions group")


def library_setup(lib: Group, thresholds: bool) -> Setup:
    """Units, supply and thresholds of a library; LibertyReadError on anything missing or wrong.

    The units must be the kit's (1ns, 1mA, 1 pF), and nom_voltage must agree with the voltage of
    the library's operating_conditions."""
    tu = lib.text("time_unit", "library").replace(" ", "").lower()
    if tu != "1ns":
        raise LibertyReadError(f"{lib.where(lib.one('time_unit')[1])}: time_unit {tu!r}, the checks need \"1ns\"")
    cu = lib.text("current_unit", "library").replace(" ", "").lower()
    if cu != "1ma":
        raise LibertyReadError(f"{lib.where(lib.one('current_unit')[1])}: current_unit {cu!r}, the checks need \"1mA\"")
    cap, pos = lib.one("capacitive_load_unit", "library")
    capn = [a.strip().lower() for a in (cap if isinstance(cap, list) else [cap])]
    if len(capn) != 2 or capn[1] != "pf" or _float(capn[0], lib.where(pos)) != 1.0:
        raise LibertyReadError(f"{lib.where(pos)}: capacitive_load_unit {cap}, the checks need (1, pf)")
    vdd = lib.number("nom_voltage", "library")
    oc = corner_group(lib)
    ocv = oc.number("voltage", f"operating_conditions {oc.args[0] if oc.args else ''}")
    if not math.isclose(vdd, ocv, rel_tol=1e-6, abs_tol=1e-9):
        raise LibertyReadError(f"{lib.where(lib.one('nom_voltage')[1])}: nom_voltage {vdd} V disagrees with "
                               f"operating_conditions {oc.args[0] if oc.args else ''} voltage {ocv} V")
    if vdd <= 0:
        raise LibertyReadError(f"{lib.where(lib.one('nom_voltage')[1])}: nom_voltage {vdd} V is not positive")
    corner = oc.args[0] if oc.args else ""
    if not thresholds:
        return Setup(vdd, corner, {}, {}, {}, 1.0)
    lo = {e: _pct(lib, f"slew_lower_threshold_pct_{e}") for e in ("rise", "fall")}
    hi = {e: _pct(lib, f"slew_upper_threshold_pct_{e}") for e in ("rise", "fall")}
    th = {e: _pct(lib, f"output_threshold_pct_{e}") for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        if not lo[e] < th[e] < hi[e]:
            raise LibertyReadError(f"{lib.where()}: thresholds for {e} are not lower < output < upper: "
                                   f"{lo[e]*100}, {th[e]*100}, {hi[e]*100}")
    derate = lib.number("slew_derate_from_library", "library")
    if not 0.0 < derate <= 1.0:
        raise LibertyReadError(f"{lib.where(lib.one('slew_derate_from_library')[1])}: "
                               f"slew_derate_from_library {derate} is not in (0, 1]")
    return Setup(vdd, corner, lo, hi, th, derate)


def templates(lib: Group, kind: str) -> dict[str, Group]:
    """The library's templates of one kind (lu_table_template, ...) by name."""
    return {g.args[0]: g for g in lib.sub(kind) if g.args}


def template_axes(tpl: Group | None, tname: str, where: str, want: tuple) -> dict[str, str]:
    """Which index_N carries each wanted variable of a template."""
    if tpl is None:
        raise LibertyReadError(f"{where}: template {tname} is not defined")
    out = {}
    for k in range(1, len(want) + 1):
        out[tpl.text(f"variable_{k}", f"template {tname}")] = f"index_{k}"
    if set(out) != set(want):
        raise LibertyReadError(f"{where}: template {tname} has variables {sorted(out)}, expected {sorted(want)}")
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


def timing_groups(lib: Library):
    """(cell, pin name, pin group, timing group, Arcref) for every timing group of every output."""
    for cell in lib.root.sub("cell"):
        cname = cell.args[0] if cell.args else "?"
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for pname in pin.args or ["?"]:
                    rp = t.text("related_pin", "timing") if t.has("related_pin") else "?"
                    when = t.text("when", "timing") if t.has("when") else ""
                    yield cell, pname, pin, t, Arcref(lib.name, cname, pname, rp, when)


def find(axis: list[float], x: float) -> int | None:
    """Index of the grid point of an axis that is x, or None."""
    for k, a in enumerate(axis):
        if math.isclose(a, x, rel_tol=GRID_RTOL, abs_tol=1e-12):
            return k
    return None


def scalar(g: Group) -> float:
    """The one value of a table written with the template scalar."""
    if (g.args[0] if g.args else "") != "scalar" or g.has("index_1") or g.has("index_2"):
        raise LibertyReadError(f"{g.where()}: {g.kind} is not a scalar table")
    rows, pos = g.numbers("values", g.kind)
    if len(rows) != 1 or len(rows[0]) != 1:
        raise LibertyReadError(f"{g.where(pos)}: {g.kind} is scalar but holds {sum(len(r) for r in rows)} values")
    return rows[0][0]


class Table:
    """An NLDM or power table read into (slew, load) -> value."""

    def __init__(self, g: Group, tpl: dict[str, Group], slew_var: str = SLEW):
        self.g = g
        tname = g.args[0] if g.args else ""
        if tname == "scalar":
            raise LibertyReadError(f"{g.where()}: {g.kind} is scalar, not a slew x load table")
        t = tpl.get(tname)
        axes = template_axes(t, tname, g.where(), (slew_var, LOAD))
        idx = {}
        for var, ix in axes.items():
            src = g if g.has(ix) else t
            nums, _ = src.numbers(ix, g.kind)
            if len(nums) != 1:
                raise LibertyReadError(f"{src.where()}: {g.kind} {ix} has {len(nums)} strings, expected one")
            idx[var] = nums[0]
        for var in (slew_var, LOAD):
            if any(b <= a for a, b in zip(idx[var], idx[var][1:])):
                raise LibertyReadError(f"{g.where()}: {g.kind} {axes[var]} does not strictly increase")
        rows, pos = g.numbers("values", g.kind)
        first = slew_var if axes[slew_var] == "index_1" else LOAD
        second = LOAD if first == slew_var else slew_var
        if len(rows) != len(idx[first]) or any(len(r) != len(idx[second]) for r in rows):
            raise LibertyReadError(f"{g.where(pos)}: {g.kind} values are not {len(idx[first])} x {len(idx[second])}")
        self.slews, self.loads = idx[slew_var], idx[LOAD]
        self.first_is_slew = first == slew_var
        self.rows = rows

    def value(self, i: int, j: int) -> float:
        return self.rows[i][j] if self.first_is_slew else self.rows[j][i]

    def at(self, slew: float, load: float) -> float | None:
        i = find(self.slews, slew)
        j = find(self.loads, load)
        if i is None or j is None:
            return None
        return self.value(i, j)

    def between(self, slew: float, load: float) -> float:
        """Bilinear in the table's own axes, as a table lookup reads it; no extrapolation."""
        for x, axis, what in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not axis[0] <= x <= axis[-1]:
                raise LibertyReadError(f"{self.g.where()}: {what} {x:g} lies outside the {self.g.kind} axis "
                                       f"{axis[0]:g} .. {axis[-1]:g}")
        i = min(bisect.bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        j = min(bisect.bisect_right(self.loads, load) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        w = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        return ((1 - u) * (1 - w) * self.value(i, j) + u * (1 - w) * self.value(i + 1, j)
                + (1 - u) * w * self.value(i, j + 1) + u * w * self.value(i + 1, j + 1))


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


def read_vector(v: Group, ref: Arcref, edge: str, tpl: dict[str, Group]) -> Vector:
    """One CCS vector; a missing reference_time is kept as its error, for the check that needs it."""
    if v.groups:
        raise LibertyReadError(f"{v.groups[0].where()}: a {v.groups[0].kind} group inside a vector")
    stray = sorted(set(v.attrs) - VECTOR_ATTRS)
    if stray:
        raise LibertyReadError(f"{v.where(v.attrs[stray[0]][0][1])}: {stray[0]} is not an attribute of a vector")
    tname = v.args[0] if v.args else ""
    axes = template_axes(tpl.get(tname), tname, v.where(), (SLEW, LOAD, TIME))
    one = {}
    for var in (SLEW, LOAD):
        nums, pos = v.numbers(axes[var], "vector")
        if len(nums) != 1 or len(nums[0]) != 1:
            raise LibertyReadError(f"{v.where(pos)}: vector {axes[var]} ({var}) must hold one value")
        one[var] = nums[0][0]
    tl, tpos = v.numbers(axes[TIME], "vector")
    il, ipos = v.numbers("values", "vector")
    if len(tl) != 1 or len(il) != 1:
        raise LibertyReadError(f"{v.where(ipos)}: vector {axes[TIME]} and values must each be one string")
    t, i = np.array(tl[0]), np.array(il[0])
    if len(t) != len(i):
        raise LibertyReadError(f"{v.where(ipos)}: vector has {len(t)} times ({axes[TIME]} at {v.where(tpos)}) "
                               f"but {len(i)} values")
    if len(t) < 2 or len(t) > MAX_POINTS:
        raise LibertyReadError(f"{v.where(tpos)}: vector has {len(t)} points, expected 2 to {MAX_POINTS}")
    if np.any(np.diff(t) <= 0):
        raise LibertyReadError(f"{v.where(tpos)}: vector times {axes[TIME]} do not strictly increase")
    rt, rterr = None, None
    try:
        rt = v.number("reference_time", "vector")
    except LibertyReadError as e:
        rterr = str(e)
    return Vector(v.where(), ref, edge, one[SLEW], one[LOAD], t, i, rt, rterr)


def walk_vectors(lib: Library, fail, need_thresholds: bool):
    """Yield (setup, timing group, Arcref, edge, ccs group, Vector | LibertyReadError) of a library.

    A problem of the whole library is passed to `fail` as a message and ends the walk of that library.
    """
    if lib.error:
        fail(lib.error)
        return
    try:
        setup = library_setup(lib.root, need_thresholds)
    except LibertyReadError as e:
        fail(f"library={lib.name}: {e}")
        return
    tpl = templates(lib.root, "output_current_template")
    try:
        for cell, pname, pin, t, ref in timing_groups(lib):
            for edge in ("rise", "fall"):
                for ccs in t.sub(f"output_current_{edge}"):
                    for v in ccs.sub("vector"):
                        try:
                            got = read_vector(v, ref, edge, tpl)
                        except LibertyReadError as e:
                            got = LibertyReadError(f"{ref.text()} edge={edge}: {e}")
                        yield setup, t, ref, edge, ccs, got
    except LibertyReadError as e:  # a timing group whose related_pin or when cannot be read
        fail(f"library={lib.name}: {e}")
