"""The PASS/FAIL item that every check prints, the result that holds a check's items, and the one
bound of a figure against its reference."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Item:
    ok: bool
    text: str
    use: float | None = None   # the figure's share of its limit (1.0 = at the limit), where it has one
    cell: str | None = None

    def line(self) -> str:
        return ("PASS " if self.ok else "FAIL ") + self.text


@dataclass
class Result:
    """The items of one check; it fails if any item fails or if there is no item at all."""
    check: str
    items: list[Item] = field(default_factory=list)
    vectors: int = 0  # vectors (charge, consistency) or cells (arcset) looked at

    @property
    def ok(self) -> bool:
        return bool(self.items) and all(i.ok for i in self.items)

    @property
    def failures(self) -> list[Item]:
        return [i for i in self.items if not i.ok]

    def add(self, ok: bool, text: str, use: float | None = None, cell: str | None = None) -> None:
        self.items.append(Item(bool(ok), text, use, cell))

    def fail(self, text: str) -> None:
        self.add(False, text)

    def worst(self, cell: str | None = None) -> Item | None:
        """The item that uses most of its limit (of one cell, if named)."""
        items = [i for i in self.items if i.use is not None and (cell is None or i.cell == cell)]
        return max(items, key=lambda i: i.use) if items else None

    def summary(self) -> str:
        noun = "cells" if self.check == "arcset" else "vectors"
        return f"{self.check}: {self.vectors} {noun}, {len(self.failures)} fail"


def per_library(check: str, libs: list, each) -> Result:
    """A check of CCS vectors run by `each(lib, res)` on every library: a crash of one library fails,
    and so does a run that saw no vector at all."""
    res = Result(check)
    for lib in libs:
        try:
            each(lib, res)
        except Exception as e:  # a crash is a failure, not a pass
            res.add(False, f"library={lib.name} ({lib.path}): {check} check crashed: {type(e).__name__}: {e}")
    if res.vectors == 0:
        res.add(False, f"{check} saw no vector in {', '.join(str(lib.path) for lib in libs)}")
    return res


def within(got: float, want: float, rel: float, floor: float) -> tuple[bool, float]:
    """Whether got lies within rel of want or floor, whichever is larger; and that bound."""
    tol = max(rel * abs(want), floor)
    return abs(got - want) <= tol, tol
