"""udtwin: CCS Liberty models of sky130 hd and hdll twin cells, characterised with ngspice."""
from __future__ import annotations

import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

from .char import kits
from .char.run import usable_cores
from .errors import UdtwinError, missing_package, need_tools

BUILT_CELLS = list(kits.CELLS)          # the design's twins; one left out of a library stands in signoff/pending
KIND_SUFFIX = {"plain": "", "extracted": "_ext"}   # a kind's signoff configurations: hd, hd_ext
DEFAULT_KITS = ["hd", "hdll"]
DEFAULT_CORNERS = ["tt"]                # ss and ff stand in signoff/pending until the bench fits CI
REPORT_OUT = "reports/tt-six-twins.md"
SAMPLE_CELL = "inv_8"
DATASHEET_KIND = "plain"                # the netlist kind whose libraries the datasheet pages compare                   # committed under samples/, held to a fresh build by [[rebuilt]]


def lib_path(build: Path, kit: str, corner: str, kind: str) -> Path:
    from .liberty.write import library_name
    return build / "lib" / corner / f"{library_name(kit, corner, kind)}.lib"


def sample_path(root: Path, kit: str, corner: str, cell: str) -> Path:
    return root / kit / f"{kits.lib_cell(kit, cell)}.{corner}.lib"


def _split(s: str) -> list[str]:
    return [x for x in s.split(",") if x]


def _common(p: argparse.ArgumentParser):
    p.add_argument("--kits", default=",".join(DEFAULT_KITS), help="comma list (default: hd,hdll)")
    p.add_argument("--corners", default=",".join(DEFAULT_CORNERS), help="comma list (default: tt)")
    p.add_argument("--kind", default="plain", help="netlist kind: plain or extracted (default plain)")
    p.add_argument("--cells", default=",".join(BUILT_CELLS), help="comma list of short cell names; a cell that "
                   "signoff/pending leaves out of a library is not characterised or written")
    p.add_argument("--build", default="build")


def cmd_netlist(a) -> int:
    from .char import netlist
    for kit in _split(a.kits):
        for cell in _split(a.cells):
            print(netlist.write(kit, cell))
    return 0


def cmd_extract(a) -> int:
    from .char import extract
    for kit in _split(a.kits):
        for cell in _split(a.cells):
            out, diffs = extract.write(kit, cell, ".", a.build)
            print(out)
            for d in diffs:
                print(f"    differs from the plain copy: {d}")
    return 0


def absent_cells(kit: str, kind: str, corner: str, rows: list[str]) -> dict[str, str]:
    """{short cell: its row} of the cells that signoff/pending leaves out of the kit's library of
    this netlist kind and corner (KIT[_ext]:liberty:CELL/CORNER/present)."""
    name = f"{kit}{KIND_SUFFIX[kind]}"
    out = {}
    for cell in kits.CELLS:
        key = f"{name}:liberty:{kits.lib_cell(kit, cell)}/{corner}/present"
        for r in rows:
            if r.split()[0] == key:
                out[cell] = r
    return out


def _cells(a, kit: str, corner: str) -> list[str]:
    absent = absent_cells(kit, a.kind, corner, pending_rows())
    for cell, row in absent.items():
        if cell in _split(a.cells):
            print(f"left out of {kit} {corner} {a.kind}: {cell} (signoff/pending: {row.split()[0]})")
    return [c for c in _split(a.cells) if c not in absent]


def _jobs(a):
    from .char.view import Job
    return [Job(k, c, a.kind, cell) for k in _split(a.kits) for c in _split(a.corners) for cell in _cells(a, k, c)]


def cmd_char(a) -> int:
    need_tools("ngspice", "stdbuf")
    from .char.run import run_all
    jobs = _jobs(a)
    for k in _split(a.kits):
        kits.kit_info(k)
    gaps = kits.twin_gaps(_split(a.cells))
    for g in gaps:
        print(f"gap: {g}")
    if a.list_jobs:
        for j in jobs:
            print(f"python3 -m udtwin char --kits {j.kit} --corners {j.corner} --kind {j.kind} --cells {j.cell} -j 1")
        return 0
    # the kit facts are parsed once, here, before the pool starts
    for k in _split(a.kits):
        for c in _split(a.corners):
            kits.facts(k, c, build=a.build)
    start = run_start()
    res = run_all(jobs, Path("."), Path(a.build), a.jobs, keep=a.keep)
    bad = [r for r in res if r[2]]
    npts, nfail = sum(r[1] for r in res), sum(len(r[2]) for r in res)
    receiver_points = sum(json.loads(j.table_path(Path(a.build)).read_text()).get("receiver_points", 0)
                          for j in jobs if j.table_path(Path(a.build)).is_file())
    record = run_done(start, "run", a.jobs, jobs=len(res), points=npts, receiver_points=receiver_points,
                      failures=nfail)
    print(f"char: {len(res)} jobs, {npts} delay and {receiver_points} receiver points, {nfail} failures, "
          f"{record['wall_s']:.1f} s wall and {record['cpu_s']:.0f} s CPU on {a.jobs} workers")
    Path(a.build).mkdir(parents=True, exist_ok=True)
    run_record(Path(a.build), a.kind).write_text(json.dumps(record, indent=1))
    return 1 if bad or gaps else 0


def run_record(build: Path, kind: str) -> Path:
    """The main job's record of a netlist kind: build/run.json (plain) or build/run_KIND.json."""
    return build / ("run.json" if kind == "plain" else f"run_{kind}.json")


def main_run(build: Path, kind: str) -> dict:
    """The main job's record of a netlist kind, or {} where no main job has run."""
    path = run_record(build, kind)
    return json.loads(path.read_text()) if path.is_file() else {}


def run_start() -> dict:
    return {"date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "commit": source_commit(),
            "clock": time.monotonic(), "cpu": cpu_seconds()}


def cpu_seconds() -> float:
    """User and system time of this process and of every child it has waited for (the workers and
    their ngspice processes)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_done(start: dict, default: str, workers: int, **figures) -> dict:
    """The record of a run: its command as typed, start date, commit, wall time, workers and cores,
    then the run's own figures."""
    return {"command": "python3 -m udtwin " + (" ".join(sys.argv[1:]) if sys.argv[1:] else default),
            "date": start["date"], "commit": start["commit"], "wall_s": round(time.monotonic() - start["clock"], 2),
            "cpu_s": round(cpu_seconds() - start["cpu"], 1), "workers": workers, "cores": usable_cores(), **figures}


def source_commit() -> str:
    """The commit the run was made from, marked `+changes` where the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def cmd_lib(a) -> int:
    from .liberty import write as liberty
    build = Path(a.build)
    for k in _split(a.kits):
        for c in _split(a.corners):
            cells = _cells(a, k, c)
            out = lib_path(build, k, c, a.kind)
            # an arc that misses a gate stands in signoff/pending and is left out
            excluded = liberty.excluded_arcs(pending_rows(kind=a.kind), c)
            liberty.write(build, k, c, a.kind, cells, out,
                          command=f"python3 -m udtwin lib --kits {k} --corners {c} --kind {a.kind} --cells {','.join(cells)}",
                          excluded=excluded)
            print(out)
            if SAMPLE_CELL in cells and a.kind == "plain":
                s = sample_path(build / "samples", k, c, SAMPLE_CELL)
                liberty.write(build, k, c, a.kind, [SAMPLE_CELL], s,
                              command=f"python3 -m udtwin lib --kits {k} --corners {c} (sample of {SAMPLE_CELL})")
                print(s)
    return 0


def pending_rows(path: Path = Path("signoff/pending"), kind: str | None = None) -> list[str]:
    """The rows of signoff/pending; with a kind, only those of its own configurations (hd, hdll for
    plain; hd_ext, hdll_ext for extracted) and the project's own."""
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    rows = [l for l in path.read_text().splitlines() if l.strip() and not l.lstrip().startswith("#")]
    if kind is None:
        return rows
    configs = {f"{k}{suffix}": kd for k in kits.KITS for kd, suffix in KIND_SUFFIX.items()}
    return [r for r in rows if configs.get(r.split(":", 1)[0], kind) == kind]


def expected_arcs(kit_names: list[str], corner: str, build: Path) -> dict:
    """Every arc of every cell of the design (all six, built or not), from the kit's function."""
    from .char import arcs
    out = {}
    for k in kit_names:
        f = kits.facts(k, corner, build=str(build))
        for cell in kits.CELLS:
            out[kits.lib_cell(k, cell)] = [a for pin_arcs in arcs.pin_arcs(f["cells"][cell]["pins"]).values()
                                           for a in pin_arcs]
    return out


def cmd_check(a) -> int:
    """charge, consistency and arc set on the written Liberty; the last line names what failed."""
    from .liberty.read import load_library
    from .verify.arcset import check_arcset
    from .verify.charge import check_charge
    from .verify.consistency import check_consistency
    build = Path(a.build)
    corners = _split(a.corners)
    libs = a.libs or [str(lib_path(build, k, c, a.kind)) for k in _split(a.kits) for c in corners]
    loaded = [load_library(p) for p in libs]
    results = [check_charge(loaded), check_consistency(loaded)]
    rows = pending_rows(kind=a.kind)
    for c in corners:
        results.append(check_arcset(loaded, expected_arcs(_split(a.kits), c, build), rows))
    if a.kind == DATASHEET_KIND and not a.libs:
        from .verify.arcset import check_pages
        for c in corners:
            results.append(check_pages(loaded, build / "datasheet" / c, _split(a.cells)))
    failed = []
    for res in results:
        for item in res.items:
            if a.verbose or not item.ok:
                print(item.line())
        print(res.summary())
        if not res.ok:
            failed.append(res.check)
    print(f"udtwin check: FAIL {', '.join(failed)}" if failed else "udtwin check: PASS")
    return 1 if failed else 0


def cmd_report(a) -> int:
    from . import report
    build = Path(a.build)
    corner = _split(a.corners)[0]
    if a.kit_median:
        text = report.make_kit_median(build, corner, _split(a.kits), Path("reports"))
        out = f"reports/kit-median-{corner}.md"
    elif a.split:
        text = report.make_split(build, corner, _split(a.kinds), _split(a.kits))
        out = report.SPLIT_OUT
    elif a.receiver:
        text = report.make_receiver(build, corner, _split(a.kinds), _split(a.kits))
        out = f"reports/receiver-{corner}.md"
    elif a.analytic:
        cells, kit_names = _split(a.cells), _split(a.kits)
        for out, text in ((f"reports/iv-{corner}.md", report.make_iv(build, corner, cells, kit_names)),
                          (f"reports/analytic-{corner}.md", report.make_analytic(build, corner, cells, kit_names))):
            Path(out).write_text(text)
            print(out)
        return 0
    elif a.design:
        text = report.make_design(build, corner, _split(a.kinds))
        out = f"reports/design-{corner}.md"
    elif a.sdf:
        text = report.make_sdf(build, corner, _split(a.kinds))
        out = f"reports/sdf-{corner}.md"
    elif a.path:
        text = report.make_path(build, corner, _split(a.kinds))
        out = f"reports/path-{corner}.md"
    elif a.dcalc:
        text = report.make_dcalc(build, corner, _split(a.kinds), _split(a.kits), pending_rows())
        out = f"reports/dcalc-{corner}.md"
    else:
        text = report.make(build, corner, a.kind, _split(a.cells), _split(a.kits),
                           {k: lib_path(build, k, corner, a.kind) for k in _split(a.kits)}, pending_rows())
        out = REPORT_OUT
    out = a.out or out
    Path(out).write_text(text)
    print(out)
    return 0


def cmd_split(a) -> int:
    """The receiver split at the driven node's midpoint, with hand terms: printed, not gated."""
    from .verify import split
    build, start, missing = Path(a.build), run_start(), 0
    for k in _split(a.kits):
        for c in _split(a.corners):
            record = split.run(k, c, a.kind, lib_path(build, k, c, a.kind), _cells(a, k, c), Path("."), build, a.jobs)
            print("\n".join(split.line(row) for row in record["rows"]))
            missing += split.write_record(record, build, run_done(start, "split", a.jobs, rows=len(record["rows"])))
    print(f"udtwin split: {missing} rows without a figure" if missing else "udtwin split: every row measured")
    return 1 if missing else 0


def verdict(name: str, items: list, show=lambda item: not item.ok, need_items: bool = False) -> int:
    """Print the items `show` picks, then the last line `udtwin NAME: PASS` or `FAIL`."""
    for item in items:
        if show(item):
            print(item.line())
    ok = all(item.ok for item in items) and (bool(items) or not need_items)
    print(f"udtwin {name}: PASS" if ok else f"udtwin {name}: FAIL")
    return 0 if ok else 1


def libraries(a, check: str, needs, every: bool) -> list[tuple[str, str, Path]]:
    """(kit, corner, written library) of each library the check runs on. `needs(kit, corner)` names the
    cells it runs on: with `every` it needs each of them, else one is enough. A library that
    signoff/pending leaves without them is named N/A with the rows that leave them out."""
    out = []
    for k in _split(a.kits):
        for c in _split(a.corners):
            absent = absent_cells(k, a.kind, c, pending_rows())
            cells = needs(k, c)
            left = [cell for cell in cells if cell in absent]
            if left and (every or len(left) == len(cells)):
                rows = ", ".join(f"{cell} ({absent[cell].split()[0]})" for cell in left)
                print(f"N/A {check} {k} {c} {a.kind}: {rows} not written, as signoff/pending says")
                continue
            out.append((k, c, lib_path(Path(a.build), k, c, a.kind)))
    return out


def cmd_replay(a) -> int:
    """Receiver replay on the written Liberty of each kit: a gate, 5 % or 2 ps."""
    from .verify import replay
    build = Path(a.build)
    start = run_start()
    items = []
    for k, c, lib in libraries(a, "replay", lambda k, c: [replay.DRIVER, replay.RECEIVER], every=True):
        items += [o.item() for o in replay.run(k, c, lib, Path("."), build, kind=a.kind)]
    record = {"run": run_done(start, "replay", 1, library_run=main_run(build, a.kind)),
              "items": [{"ok": bool(i.ok), "text": i.text} for i in items]}
    out = build / "replay" / f"{a.kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    return verdict("replay", items, show=lambda item: True)


def cmd_zload(a) -> int:
    """Outputs with their own capacitance against ngspice at index - C_pin: 5 % or 2 ps."""
    from .verify import zload
    build = Path(a.build)

    def three_state(k, c):
        facts = kits.facts(k, c, build=str(build))
        return [cell for cell in kits.CELLS if any(p.get("three_state") for p in facts["cells"][cell]["pins"])]

    items = []
    for k, c, lib in libraries(a, "zload", three_state, every=False):
        found = zload.run(k, c, lib, Path("."), build, a.kind)
        record = build / "zload" / f"{k}_{c}_{a.kind}.json"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps([{"ok": bool(i.ok), "text": i.text,
                                       "use": None if i.use is None else float(i.use)} for i in found], indent=1))
        items += found
    return verdict("zload", items, show=lambda item: a.verbose or not item.ok)


def cmd_dcalc(a) -> int:
    """OpenSTA's delay calculators against ngspice off the grid, on every written library: a gate."""
    from .verify import dcalc
    build = Path(a.build)
    libs = [(k, c, a.kind, lib_path(build, k, c, a.kind)) for k in _split(a.kits) for c in _split(a.corners)]
    start = run_start()
    items, record = dcalc.run(libs, Path("."), build, a.jobs)
    run = run_done(start, "dcalc", a.jobs, libraries=[str(p) for *_, p in libs],
                   library_run=main_run(build, a.kind),
                   items=len(items), failures=sum(not i.ok for i in items))
    dcalc.write_record(record, build, run, a.kind)
    return verdict("dcalc", items, show=lambda item: a.verbose or not item.ok or " worst " in item.text,
                   need_items=True)


def cmd_datasheet(a) -> int:
    """One page a twin pair, the twins run at common physical points, and the index."""
    from concurrent.futures import ThreadPoolExecutor
    from .char.view import Job
    from .datasheet import fit, points, write
    build = Path(a.build)
    corner = _split(a.corners)[0]
    out = build / "datasheet" / corner
    out.mkdir(parents=True, exist_ok=True)
    start = run_start()
    rows = pending_rows(kind=a.kind)
    main_record = run_record(build, a.kind)
    if not main_record.is_file():
        raise UdtwinError(f"no {main_record}: run the main job of the {a.kind} netlists first")
    lib_run = json.loads(main_record.read_text())
    named = (f"the run `{' '.join(['python3 -m udtwin'] + sys.argv[1:])}` of {start['date']} at commit {start['commit']}, "
             f"on the libraries of `{lib_run['command']}` of {lib_run['date']} at commit {lib_run['commit']}")
    libs = {kit: lib_path(build, kit, corner, a.kind) for kit in write.KITS}
    records, work = [], {}
    for cell in _split(a.cells):
        gaps = kits.twin_gaps([cell]) if cell in kits.CELLS else [f"{cell} is not a twin of the design"]
        for kit in write.KITS:
            row = absent_cells(kit, a.kind, corner, rows).get(cell)
            if row:
                gaps.append(f"{kits.lib_cell(kit, cell)} is left out of the {kit} {a.kind} library "
                            f"(signoff/pending: {row.split()[0]})")
        if gaps:
            (out / f"{cell}.md").write_text(write.gap_page(cell, corner, gaps))
            records.append({"cell": cell, "gaps": gaps})
            continue
        grids = {kit: points.written_grid(json.loads(Job(kit, corner, a.kind, cell).table_path(build).read_text())
                                          ["tables"]) for kit in write.KITS}
        work[cell] = points.physical_points(grids)

    def run_one(task):
        cell, kit, what = task
        if what == "iv":
            return task, fit.run_iv(kit, corner, a.kind, cell, Path("."), build)
        ramps, loads = work[cell]
        return task, points.run_twin(kit, corner, a.kind, cell, ramps, loads, Path("."), build)

    # each twin runs its points in one ngspice process and its I-V sweeps in one more
    runs: dict = {}
    ivs: dict = {}
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for (cell, kit, what), got in pool.map(run_one, [(c, k, w) for c in work for k in write.KITS
                                                         for w in ("arcs", "iv")]):
            (ivs if what == "iv" else runs).setdefault(cell, {})[kit] = got
            if what == "iv":
                fit.write_record(out / "iv" / f"{kit}_{cell}.json", got)
    for cell in work:
        records.append(write.pair(cell, corner, a.kind, named, build, out, runs[cell], *work[cell], libs, ivs[cell]))
    order = {cell: n for n, cell in enumerate(_split(a.cells))}
    records.sort(key=lambda r: order[r["cell"]])
    (out / "index.md").write_text(write.index(corner, named, records))
    write.write_json(out / "run.json", run_done(start, "datasheet", a.jobs, library_run=lib_run,
                                                pages=[r["cell"] for r in records if not r.get("gaps")]))
    print(out / "index.md")
    return 0


def cmd_design(a) -> int:
    """The test design mapped by Yosys to every written library of the kind and timed by OpenSTA: a
    mapping or timing that fails fails the command."""
    from .verify import design
    build = Path(a.build)
    start = run_start()
    records, failed = [], []
    for k in _split(a.kits):
        for c in _split(a.corners):
            lib = lib_path(build, k, c, a.kind)
            folder = build / "design" / c / f"{k}_{a.kind}"
            try:
                mapping = design.map_library(k, a.kind, lib, folder)
                design.time_mapping(mapping, folder)
            except design.DesignError as e:
                failed.append(f"{k} {c} {a.kind}: {e}")
                print(f"FAIL design {k} {c} {a.kind}: {e}")
                continue
            absent = {cell: row.split()[0] for cell, row in absent_cells(k, a.kind, c, pending_rows()).items()}
            records.append({"kit": k, "corner": c, "kind": a.kind, "library": str(lib), "chosen": mapping.chosen,
                            "counts": mapping.counts, "added": mapping.added, "absent": mapping.absent,
                            "absent_rows": absent, "paths": mapping.paths})
            print(f"PASS design {k} {c} {a.kind}: {sum(mapping.counts.values())} cells, {len(mapping.paths)} timed paths, "
                  f"ABC chose {', '.join(sorted(mapping.chosen))}; instantiated {', '.join(mapping.added) or 'none'}")
    out = build / "design" / f"{a.kind}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"run": run_done(start, "design", 1, library_run=main_run(build, a.kind)),
                               "libraries": records}, indent=1))
    print("udtwin design: FAIL" if failed else "udtwin design: PASS")
    return 1 if failed else 0


def cmd_sdf(a) -> int:
    """Specify models, the SDF of the mapped test design with and without COND, OpenSTA read_sdf and
    Icarus on every written library of the kind: a path off by more than 1 ps fails."""
    need_tools("sta", "iverilog", "vvp")
    from .verify import sdf
    build = Path(a.build)
    start = run_start()
    design_record = build / "design" / f"{a.kind}.json"
    if not design_record.is_file():
        raise UdtwinError(f"no {design_record}: run `python3 -m udtwin design --kind {a.kind}` first")
    design_run = json.loads(design_record.read_text())
    mapped = {(lib["kit"], lib["corner"]): lib for lib in design_run["libraries"]}
    command = "python3 -m udtwin " + " ".join(sys.argv[1:] or ["sdf"])
    items, records = [], []
    for k in _split(a.kits):
        for c in _split(a.corners):
            if (k, c) not in mapped:
                raise UdtwinError(f"{design_record} holds no mapping of {k} {c}")
            lib = lib_path(build, k, c, a.kind)
            netlist = build / "design" / c / f"{k}_{a.kind}" / "mapped.v"
            found, record = sdf.run(k, c, a.kind, lib, netlist, build / "sdf" / c / f"{k}_{a.kind}", build, command)
            items += found
            records.append(record)
    out = build / "sdf" / f"{a.kind}.json"
    out.write_text(json.dumps({"run": run_done(start, "sdf", 1, design_run=design_run["run"], items=len(items),
                                               failures=sum(not i.ok for i in items)),
                               "items": [{"ok": i.ok, "text": i.text} for i in items], "libraries": records},
                              indent=1))
    return verdict("sdf", items, show=lambda item: a.verbose or not item.ok, need_items=True)


def cmd_path(a) -> int:
    """The worst path to each path end of every library's mapped design, and the path through ebufn_2's
    TE_B enabling Z into a gate input, rerun in ngspice: a gate of 10 % on the whole path, and every
    stage's simulated edge the path's own."""
    from .verify import enable, path
    from .verify.result import Item
    need_tools("sta", "ngspice", "stdbuf")
    build = Path(a.build)
    start = run_start()
    runs, setups, refused = [], [], []
    for k in _split(a.kits):
        for c in _split(a.corners):
            folder = build / "path" / c / f"{k}_{a.kind}"
            runs.append(path.prepare_library(k, c, a.kind, lib_path(build, k, c, a.kind),
                                             build / "design" / c / f"{k}_{a.kind}" / "mapped.v", folder))
            try:
                setup = enable.prepare(k, c, a.kind, lib_path(build, k, c, a.kind), folder / "enable")
            except enable.EnableError as e:
                refused.append(Item(False, f"enable path {k} {c} {a.kind}: not run: {e}"))
                continue
            if setup is not None:
                setups.append(setup)
    items, records = path.run(runs, a.jobs)
    enable_items, cases = enable.run(setups, a.jobs)
    items += refused + enable_items
    for r in records:
        r["enable"] = cases.get((r["kit"], r["corner"], r["kind"]), [])
    design_record = build / "design" / f"{a.kind}.json"
    record = run_done(start, "path", a.jobs, library_run=main_run(build, a.kind),
                      design_run=json.loads(design_record.read_text())["run"] if design_record.is_file() else {},
                      paths=sum(len(r["paths"]) for r in records), failures=sum(not i.ok for i in items))
    path.write_record(records, record, build, a.kind)
    return verdict("path", items, show=lambda item: a.verbose or not item.ok, need_items=True)


def cmd_run(a) -> int:
    rc = cmd_char(a)
    if rc:
        return rc
    return cmd_lib(a)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="udtwin", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("netlist", help="write the plain netlist copies under netlists/plain/")
    _common(p)
    p.set_defaults(func=cmd_netlist)
    p = sub.add_parser("extract", help="extract the kit layouts with Magic into netlists/extracted/")
    _common(p)
    p.set_defaults(func=cmd_extract)
    for name, func, helptext in (("char", cmd_char, "characterise: one ngspice process a job, one more a grid round"),
                                 ("run", cmd_run, "the main job: char, then lib")):
        p = sub.add_parser(name, help=helptext)
        _common(p)
        p.add_argument("-j", "--jobs", type=int, default=usable_cores(), help="workers (default: the cores this "
                       "process may run on, as nproc counts them)")
        p.add_argument("--keep", action="store_true", help="keep each point's wrdata")
        p.add_argument("--list-jobs", action="store_true", help="print one command a job and stop")
        p.set_defaults(func=func)
    p = sub.add_parser("lib", help="write Liberty from the job tables")
    _common(p)
    p.set_defaults(func=cmd_lib)
    p = sub.add_parser("report", help="write the short report of the last run (needs signoff's reports)")
    _common(p)
    p.add_argument("--out", help="the report's path (default: reports/tt-six-twins.md, or the dcalc or kit-median report's own)")
    p.add_argument("--dcalc", action="store_true", help="the report of the last `udtwin dcalc` of each kind "
                   "(reports/dcalc-CORNER.md)")
    p.add_argument("--kinds", default="plain,extracted", help="netlist kinds of the dcalc and split reports")
    p.add_argument("--split", action="store_true", help="the receiver split of the last `udtwin split` of each kind "
                   "(reports/receiver-split-tt.md)")
    p.add_argument("--receiver", action="store_true", help="the receiver fit of the last main job of each kind and "
                   "the replay of the last `udtwin replay` (reports/receiver-CORNER.md)")
    p.add_argument("--analytic", action="store_true", help="the device I-V fits and the reference's delay estimates "
                   "against ngspice of the last `udtwin datasheet` (reports/iv-CORNER.md and reports/analytic-CORNER.md)")
    p.add_argument("--design", action="store_true", help="the test design of the last `udtwin design` of each kind "
                   "(reports/design-CORNER.md)")
    p.add_argument("--sdf", action="store_true", help="the specify models, SDF and Icarus runs of the last "
                   "`udtwin sdf` of each kind (reports/sdf-CORNER.md)")
    p.add_argument("--path", action="store_true", help="the path rerun of the last `udtwin path` of each kind "
                   "(reports/path-CORNER.md)")
    p.add_argument("--kit-median", action="store_true", help="the kit-table median of signoff's plain and extracted "
                   "runs, with one histogram a kit (reports/kit-median-CORNER.md and its PNGs)")
    p.set_defaults(func=cmd_report)
    p = sub.add_parser("replay", help="receiver replay: real receiver against C1->C2 from the written Liberty")
    _common(p)
    p.set_defaults(func=cmd_replay)
    p = sub.add_parser("zload", help="outputs with their own capacitance: written tables against ngspice at "
                                     "index - C_pin")
    _common(p)
    p.add_argument("-v", "--verbose", action="store_true")
    p.set_defaults(func=cmd_zload)
    p = sub.add_parser("dcalc", help="OpenSTA's delay calculators on a SPEF pi, off the grid, against ngspice")
    _common(p)
    p.add_argument("-j", "--jobs", type=int, default=usable_cores())
    p.add_argument("-v", "--verbose", action="store_true")
    p.set_defaults(func=cmd_dcalc)
    p = sub.add_parser("datasheet", help="one page a twin pair: the twins run at common physical points, the "
                                         "hdll - hd delta and ratio, plots (build/datasheet/CORNER/)")
    _common(p)
    p.add_argument("-j", "--jobs", type=int, default=usable_cores(), help="twins run at once (default: the usable cores)")
    p.set_defaults(func=cmd_datasheet)
    p = sub.add_parser("design", help="the test design mapped by Yosys to each written library and timed by OpenSTA")
    _common(p)
    p.set_defaults(func=cmd_design)
    p = sub.add_parser("sdf", help="specify models, the SDF of the test design, OpenSTA read_sdf and Icarus "
                                   "-gspecify against OpenSTA's paths")
    _common(p)
    p.add_argument("-v", "--verbose", action="store_true")
    p.set_defaults(func=cmd_sdf)
    p = sub.add_parser("path", help="the worst path to each path end of the test design, written by OpenSTA's "
                                    "write_path_spice and rerun in ngspice, and a path through ebufn_2 TE_B enabling Z "
                                    "into a gate input (10 %% on the whole path)")
    _common(p)
    p.add_argument("-j", "--jobs", type=int, default=usable_cores(), help="ngspice runs at once (default: the usable "
                   "cores)")
    p.add_argument("-v", "--verbose", action="store_true")
    p.set_defaults(func=cmd_path)
    p = sub.add_parser("split", help="the receiver split at the driven node's midpoint, with hand terms (printed)")
    _common(p)
    p.add_argument("-j", "--jobs", type=int, default=1, help="workers, one ngspice process a cell (default 1)")
    p.set_defaults(func=cmd_split)
    p = sub.add_parser("check", help="the charge, consistency and arc-set checks on written Liberty")
    _common(p)
    p.add_argument("-v", "--verbose", action="store_true")
    p.add_argument("libs", nargs="*")
    p.set_defaults(func=cmd_check)
    a = ap.parse_args(argv)
    if getattr(a, "kind", "plain") not in KIND_SUFFIX:
        print(f"udtwin: netlist kind {a.kind!r} is not built; kinds: {', '.join(KIND_SUFFIX)}", file=sys.stderr)
        return 2
    try:
        return a.func(a)
    except UdtwinError as e:
        print(f"udtwin: {e}", file=sys.stderr)
        return 2
    except ModuleNotFoundError as e:
        print(missing_package(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
