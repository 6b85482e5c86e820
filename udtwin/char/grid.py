"""Where a job's grid needs more points: the error of linear interpolation inside each interval of
an axis, and of bilinear interpolation inside each cell of a table, estimated from the job's own
NLDM tables and held against the bound between points."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import UdtwinError

SHARE = 0.8                        # of the bound, past which an interval is split at its midpoint
BOUND_PCT, BOUND_NS = 5.0, 0.002   # the bound: 5 % of the value or 2 ps, whichever is larger
MAX_ROUNDS = 2                     # more ngspice processes a job may run for the points it adds
TABLES = ("cell", "transition")
AXES = ("index_1", "index_2")


class GridError(UdtwinError, ValueError):
    """A table or axis the rule cannot read: ragged, not increasing, or not a finite number."""


@dataclass(frozen=True)
class Flag:
    axis: str          # index_1 (slew) or index_2 (load)
    interval: int      # between axis[interval] and axis[interval + 1]
    low: float
    high: float
    share: float       # the estimate over the bound
    arc: str
    edge: str
    table: str
    at: float | None   # the other axis's value of the row that gave the share
    across: tuple[float, float] | None = None   # the other axis's interval of the cell that gave it

    def record(self) -> dict:
        where = {"at": self.at} if self.across is None else {"across": list(self.across)}
        return {"interval": [self.low, self.high], "share": self.share, "arc": self.arc, "edge": self.edge,
                "table": self.table, **where}


def _numbers(values, what: str) -> list[float]:
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise GridError(f"{what}: {v!r} is not a finite number")
        out.append(float(v))
    return out


def _axis(axis, what: str) -> list[float]:
    xs = _numbers(axis, what)
    if len(xs) < 3:
        raise GridError(f"{what}: {len(xs)} points; the estimate needs at least 3")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise GridError(f"{what}: {xs} is not increasing")
    return xs


def curvature(xs: list[float], ys: list[float], k: int) -> float:
    """The second derivative at xs[k] from its two neighbours: twice the second divided difference
    (exact for a quadratic)."""
    right = (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])
    left = (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
    return 2 * (right - left) / (xs[k + 1] - xs[k - 1])


def estimates(axis, values) -> list[float]:
    """The estimated error of linear interpolation inside every interval of `axis`: the larger
    curvature at its two ends (one end at either end of the axis) times h^2 / 8."""
    xs = _axis(axis, "axis")
    ys = _numbers(values, "values")
    if len(ys) != len(xs):
        raise GridError(f"{len(ys)} values on an axis of {len(xs)} points")
    n = len(xs)
    out = []
    for k in range(n - 1):
        ends = [abs(curvature(xs, ys, m)) for m in (k, k + 1) if 0 < m < n - 1]
        out.append(max(ends) * (xs[k + 1] - xs[k]) ** 2 / 8)
    return out


def bound(a: float, b: float, floor: float = BOUND_NS) -> float:
    """The bound between two grid values, at the interval's midpoint value: 5 % of it or `floor`,
    whichever is larger."""
    return max(BOUND_PCT / 100 * abs((a + b) / 2), floor)


def shares(axis, values, floor: float = BOUND_NS) -> list[float]:
    """Every interval's estimate over its bound."""
    return [e / bound(a, b, floor) for e, a, b in zip(estimates(axis, values), values, values[1:])]


def _table(table, rows: int, columns: int, what: str) -> list[list[float]]:
    if not isinstance(table, list) or len(table) != rows:
        raise GridError(f"{what}: {len(table) if isinstance(table, list) else table!r} rows, not {rows}")
    out = []
    for i, row in enumerate(table):
        if not isinstance(row, list) or len(row) != columns:
            raise GridError(f"{what}: row {i} is ragged ({len(row) if isinstance(row, list) else row!r} values, "
                            f"not {columns})")
        out.append(_numbers(row, f"{what} row {i}"))
    return out


def cell_terms(index_1, index_2, table) -> list[list[tuple[float, float, float]]]:
    """The estimated error of bilinear interpolation inside every cell of `table` (rows on index_1),
    in three terms: along index_1, the larger of the interval's estimates on the cell's two rows;
    along index_2, the same on its two columns; and the cross term h_1^2 h_2^2 / 64 times the
    largest |f_1122| at the cell's corners (one to four of them, those with neighbours on both
    axes). cell[i][j] lies between index_1[i], index_1[i + 1] and index_2[j], index_2[j + 1]."""
    xs = _axis(index_1, "index_1")
    ys = _axis(index_2, "index_2")
    values = _table(table, len(xs), len(ys), "table")
    columns = [[row[j] for row in values] for j in range(len(ys))]
    along_1 = [estimates(xs, column) for column in columns]
    along_2 = [estimates(ys, row) for row in values]

    # f_11 at every node inside index_1, then its second derivative along index_2
    bends = {i: [curvature(xs, column, i) for column in columns] for i in range(1, len(xs) - 1)}
    cross = {(i, j): abs(curvature(ys, bends[i], j)) for i in bends for j in range(1, len(ys) - 1)}

    out = []
    for i in range(len(xs) - 1):
        row = []
        for j in range(len(ys) - 1):
            corners = [cross[(a, b)] for a in (i, i + 1) for b in (j, j + 1) if (a, b) in cross]
            row.append((max(along_1[j][i], along_1[j + 1][i]), max(along_2[i][j], along_2[i + 1][j]),
                        max(corners) * (xs[i + 1] - xs[i]) ** 2 * (ys[j + 1] - ys[j]) ** 2 / 64))
        out.append(row)
    return out


def cell_bound(table, i: int, j: int, floor: float = BOUND_NS) -> float:
    """The bound inside cell[i][j] at its centre value, the mean of its four corners."""
    centre = (table[i][j] + table[i][j + 1] + table[i + 1][j] + table[i + 1][j + 1]) / 4
    return max(BOUND_PCT / 100 * abs(centre), floor)


def cell_shares(index_1, index_2, table, floor: float = BOUND_NS) -> list[list[float]]:
    """Every cell's estimate, its three terms summed, over its bound."""
    terms = cell_terms(index_1, index_2, table)
    return [[sum(cell) / cell_bound(table, i, j, floor) for j, cell in enumerate(row)] for i, row in enumerate(terms)]


def split_axes(terms: tuple[float, float, float], limit: float) -> tuple[str, ...]:
    """The axes whose intervals a flagged cell gains the midpoint of: the axis of the larger term
    (index_1 where equal), and the other as well where halving the first alone leaves the estimate
    past `limit`. Halving an interval quarters its own term and the cross term."""
    first, second, cross = terms
    if first >= second:
        return ("index_1",) if first / 4 + second + cross / 4 <= limit else AXES
    return ("index_2",) if first + second / 4 + cross / 4 <= limit else AXES


def _read(tables: dict) -> tuple[list[float], list[float], list[tuple[str, str, str, list[list[float]]]]]:
    """The two axes and (arc, edge, table name, values) of every cell delay and transition table."""
    index_1 = _axis(tables["index_1"], "index_1")
    index_2 = _axis(tables["index_2"], "index_2")
    found = []
    for arc in tables["arcs"]:
        for edge in arc["edges"]:
            for name in TABLES:
                what = f"{arc['key']} {edge} {name}"
                found.append((arc["key"], edge, name, _table(arc[edge][name], len(index_1), len(index_2), what)))
    return index_1, index_2, found


def _worst(flags) -> list[Flag]:
    worst: dict[tuple[str, int], Flag] = {}
    for flag in flags:
        key = (flag.axis, flag.interval)
        if key not in worst or flag.share > worst[key].share:
            worst[key] = flag
    return [worst[key] for key in sorted(worst, key=lambda key: (AXES.index(key[0]), key[1]))]


def axis_flags(tables: dict, share: float = SHARE) -> list[Flag]:
    """The intervals of either axis where the estimate of linear interpolation passes `share` of
    the bound in any row of the cell delay or transition table of any arc and edge: one Flag an
    interval, its worst, in axis and interval order."""
    index_1, index_2, read = _read(tables)
    found = []
    for key, edge, name, values in read:
        lines = [("index_2", index_2, index_1[i], row) for i, row in enumerate(values)]
        lines += [("index_1", index_1, index_2[j], [row[j] for row in values]) for j in range(len(index_2))]
        for axis_name, axis, at, line in lines:
            for k, s in enumerate(shares(axis, line)):
                if s > share:
                    found.append(Flag(axis_name, k, axis[k], axis[k + 1], s, key, edge, name, at))
    return _worst(found)


def cell_flags(tables: dict, share: float = SHARE) -> list[Flag]:
    """The intervals split for the cells whose bilinear estimate passes `share` of the bound in the
    cell delay or transition table of any arc and edge, each on the axes split_axes names: one Flag
    an interval, its worst, in axis and interval order."""
    index_1, index_2, read = _read(tables)
    found = []
    for key, edge, name, values in read:
        for i, row in enumerate(cell_terms(index_1, index_2, values)):
            for j, terms in enumerate(row):
                limit = cell_bound(values, i, j)
                s = sum(terms) / limit
                if s <= share:
                    continue
                for axis_name in split_axes(terms, share * limit):
                    if axis_name == "index_1":
                        found.append(Flag(axis_name, i, index_1[i], index_1[i + 1], s, key, edge, name, None,
                                          (index_2[j], index_2[j + 1])))
                    else:
                        found.append(Flag(axis_name, j, index_2[j], index_2[j + 1], s, key, edge, name, None,
                                          (index_1[i], index_1[i + 1])))
    return _worst(found)


def flagged(tables: dict, share: float = SHARE) -> list[Flag]:
    """The intervals a job's grid splits: those of axis_flags and of cell_flags, one Flag an
    interval, the one of larger share, in axis and interval order."""
    return _worst(axis_flags(tables, share) + cell_flags(tables, share))


def grow(axis: list[float], intervals: list[int]) -> list[float]:
    """The axis with the midpoint of every named interval inserted; every old value stays as it is."""
    out = list(axis)
    for k in sorted(set(intervals), reverse=True):
        if not 0 <= k < len(axis) - 1:
            raise GridError(f"no interval {k} on an axis of {len(axis)} points")
        out.insert(k + 1, (axis[k] + axis[k + 1]) / 2)
    return out
