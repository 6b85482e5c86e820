"""Where a job's grid needs more points: the error of linear interpolation inside each interval of
an axis, estimated from the job's own NLDM tables and held against the bound between points."""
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
    at: float          # the other axis's value of the row that gave the share

    def record(self) -> dict:
        return {"interval": [self.low, self.high], "share": self.share, "arc": self.arc, "edge": self.edge,
                "table": self.table, "at": self.at}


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


def flagged(tables: dict, share: float = SHARE) -> list[Flag]:
    """The intervals of either axis where the estimate passes `share` of the bound in any row of
    the cell delay or transition table of any arc and edge: one Flag an interval, its worst, in
    axis and interval order."""
    index_1 = _axis(tables["index_1"], "index_1")
    index_2 = _axis(tables["index_2"], "index_2")
    worst: dict[tuple[str, int], Flag] = {}
    for arc in tables["arcs"]:
        for edge in arc["edges"]:
            for name in TABLES:
                what = f"{arc['key']} {edge} {name}"
                grid = _table(arc[edge][name], len(index_1), len(index_2), what)
                lines = [("index_2", index_2, index_1[i], row) for i, row in enumerate(grid)]
                lines += [("index_1", index_1, index_2[j], [row[j] for row in grid]) for j in range(len(index_2))]
                for axis_name, axis, at, values in lines:
                    for k, s in enumerate(shares(axis, values)):
                        key = (axis_name, k)
                        if s > share and (key not in worst or s > worst[key].share):
                            worst[key] = Flag(axis_name, k, axis[k], axis[k + 1], s, arc["key"], edge, name, at)
    return [worst[key] for key in sorted(worst, key=lambda key: (AXES.index(key[0]), key[1]))]


def grow(axis: list[float], intervals: list[int]) -> list[float]:
    """The axis with the midpoint of every named interval inserted; every old value stays as it is."""
    out = list(axis)
    for k in sorted(set(intervals), reverse=True):
        if not 0 <= k < len(axis) - 1:
            raise GridError(f"no interval {k} on an axis of {len(axis)} points")
        out.insert(k + 1, (axis[k] + axis[k + 1]) / 2)
    return out
