"""The arcs written in a Liberty must equal the arcs of the kit's functions less those that
signoff/pending excludes, and a pending row that no longer applies fails as stale."""
from __future__ import annotations

import json
from pathlib import Path

from ..char import arcs as arcs_mod
from ..char.kits import CORNERS
from ..liberty.read import corner_group, load_libraries, timing_groups
from .result import Result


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

    A pending row is read by its first field. One that excludes an arc is ANYTHING:arc:CELL/CORNER/ARC_KEY
    (hd:arc:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/A-Y/B), ARC_KEY being arcs.Arc.key; one that excludes
    a cell ends in CELL/CORNER/present after ':' or nothing. CORNER is the library's operating_conditions.
    """
    res = Result("arcset")
    # signoff's rows name the corner by its configuration name (tt); the Liberty by its
    # operating_conditions (tt_025C_1v80): rows are read with the latter
    keys = ["/".join(CORNERS.get(p, p) for p in r.split()[0].split("/")) for r in pending_rows
            if r.strip() and not r.lstrip().startswith("#")]
    arc_rows = {k.rsplit(":arc:", 1)[1]: k for k in keys if ":arc:" in k}
    present_rows = [k for k in keys if k.endswith("/present") and ":arc:" not in k]
    used: set[str] = set()
    checked: set[tuple] = set()  # (cell, corner) looked at
    for key, row in arc_rows.items():
        if len(key.split("/")) < 3 or not all(key.split("/")[:3]):
            res.add(False, f"pending row {row}: cannot read CELL/CORNER/ARC_KEY after ':arc:'")
    for lib in load_libraries(lib_paths):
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
    corner = corner_group(lib.root).args[0]
    cells = {c.args[0]: c for c in lib.root.sub("cell") if c.args}
    kits = {_kit(n) for n in cells} | {_kit(lib.name)}
    kits.discard(None)
    written: dict[str, list] = {}
    for cell, pname, pin, t, ref in timing_groups(lib):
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


def check_pages(libs, pages: Path, cells: list[str]) -> Result:
    """Each datasheet page holds every arc and edge that its twins' libraries write (a page with a
    gap holds none and names it): the page's record against the written timing groups."""
    res = Result("pages")
    written: dict[str, set] = {}
    for lib in libs:
        if lib.error:
            res.add(False, lib.error)
            continue
        for cell, pname, pin, t, ref in timing_groups(lib):
            ttype = t.text("timing_type") if t.has("timing_type") else "combinational"
            key = arcs_mod.arc_key(ref.related_pin, pname, ref.when, ttype)
            short = ref.cell.split("__", 1)[-1]
            for edge in ("rise", "fall"):
                if any(g.kind == f"cell_{edge}" for g in t.groups):
                    written.setdefault(short, set()).add((ref.lib, f"{key} {edge}"))
    for cell in cells:
        record = pages / f"{cell}.json"
        if not record.is_file():
            res.add(False, f"no datasheet page record {record}: run `python3 -m udtwin datasheet`")
            continue
        page = json.loads(record.read_text())
        res.vectors += 1
        if page.get("gaps"):
            res.add(True, f"page {cell}: a gap ({'; '.join(page['gaps'])})")
            continue
        on_page = set(page["arcs"])
        for lib_name in sorted({lib for lib, _ in written.get(cell, set())}):
            arcs = {arc for lib, arc in written[cell] if lib == lib_name}
            missing = sorted(arcs - on_page)
            res.add(not missing, f"page {cell} against library={lib_name}: {len(on_page)} arcs and edges on the page, "
                    + (f"missing {', '.join(missing)}" if missing else f"{len(arcs)} written"))
    if res.vectors == 0:
        res.add(False, "pages: no page looked at")
    return res
