"""The SDF of the mapped test design: OpenSTA writes it with COND entries and reads it back, each timed
path's delay with it against the delay without it, and Icarus on the COND-free file against OpenSTA."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import UdtwinError
from ..views import sdf as sdf_view
from ..views import verilog
from . import icarus
from .design import TOP, DesignError, opensta
from .result import Item

ROOT = Path(__file__).resolve().parents[2]
LIMIT_PS = 1.0
COND_SDF = "design.cond.sdf"
ICARUS_SDF = "design.icarus.sdf"
_ROW = re.compile(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
_ARRIVAL = re.compile(r"\s*(-?\d+\.\d+)\s+data arrival time\s*$")


class SdfRunError(UdtwinError):
    """An OpenSTA or Icarus run of the SDF check that failed or cannot be read."""


@dataclass
class TimedPath:
    """One of OpenSTA's worst paths, one a path end, with its stages."""
    id: int
    start: str
    end: str
    arrival_ns: float
    stages: list[icarus.Stage]
    pins: list[str]            # every instance pin on it, in order

    @property
    def name(self) -> str:
        return f"{self.start}->{self.end}"


@dataclass
class Report:
    """One path of report_checks: each output pin's edge and arrival (ns), and the arrival at its end."""
    points: list[tuple[str, str, float]]
    arrival_ns: float


def within(got_ps: float, reference_ps: float, limit_ps: float = LIMIT_PS) -> bool:
    return abs(got_ps - reference_ps) <= limit_ps


def judge_sta(name: str, without_ns: float, with_ns: float) -> Item:
    """A path's delay with the COND SDF against the delay without it."""
    diff = (with_ns - without_ns) * 1e3
    return Item(within(with_ns * 1e3, without_ns * 1e3), f"{name}: OpenSTA {without_ns * 1e3:.2f} ps, with the SDF "
                f"{with_ns * 1e3:.2f} ps ({diff:+.2f} ps, limit {LIMIT_PS:g} ps)", use=abs(diff) / LIMIT_PS)


def judge_icarus(name: str, m: icarus.Measured, step: icarus.Step, sta_ns: float) -> Item:
    """Icarus's delay of a path against OpenSTA's; exactly one change at the end, to its new level."""
    if m.changes != 1 or m.level != str(step.end_after):
        return Item(False, f"{name}: Icarus saw {m.changes} changes at {step.end}, ending at {m.level}, where one "
                           f"edge to {step.end_after} was due")
    diff = (m.delay_ns - sta_ns) * 1e3
    return Item(within(m.delay_ns * 1e3, sta_ns * 1e3), f"{name}: Icarus {m.delay_ns * 1e3:.2f} ps, OpenSTA "
                f"{sta_ns * 1e3:.2f} ps ({diff:+.2f} ps, limit {LIMIT_PS:g} ps)", use=abs(diff) / LIMIT_PS)


def sta(folder: Path, values: dict[str, str], name: str) -> str:
    """OpenSTA on sta/sdf.tcl with the variables given; a Warning or Error line fails."""
    tcl = folder / f"{name}.tcl"
    tcl.write_text("".join(f"set {k} {{{v}}}\n" for k, v in values.items()) + f"source {ROOT / 'sta' / 'sdf.tcl'}\n")
    try:
        return opensta(tcl, folder / f"{name}.log")
    except DesignError as e:
        raise SdfRunError(str(e)) from None


def timed_paths(report: Path) -> list[TimedPath]:
    """The worst path of each path end from design.tcl's JSON report."""
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, json.JSONDecodeError, KeyError) as e:
        raise SdfRunError(f"{report}: unreadable ({e})") from None
    paths = []
    for n, check in enumerate(checks):
        points = check.get("source_path", [])
        pins = [p["pin"] for p in points if p.get("instance")]
        stages = []
        for a, b in zip(points, points[1:]):
            if a.get("instance") and a.get("instance") == b.get("instance"):
                stages.append(icarus.Stage(a["instance"], a["cell"], a["pin"].rsplit("/", 1)[1],
                                           b["pin"].rsplit("/", 1)[1]))
        if not points or not stages or len(pins) != 2 * len(stages):
            raise SdfRunError(f"{report}: path {check.get('startpoint')}->{check.get('endpoint')} has no stage")
        paths.append(TimedPath(n, check["startpoint"], check["endpoint"], points[-1]["arrival"] * 1e9, stages, pins))
    if not paths:
        raise SdfRunError(f"{report}: no timed path")
    return paths


def read_reports(text: str) -> dict[tuple[str, int, str], Report | None]:
    """{(without | with, path id, start edge): its report, None where OpenSTA found no path}."""
    out: dict[tuple[str, int, str], Report | None] = {}
    key = None
    points: list[tuple[str, str, float]] = []
    arrival = None

    def close():
        if key is not None:
            out[key] = Report(points, arrival) if points and arrival is not None else None

    for line in text.splitlines():
        m = re.fullmatch(r"udtwin_path (without|with) (\d+) (rise|fall)", line.strip())
        if m:
            close()
            key, points, arrival = (m.group(1), int(m.group(2)), m.group(3)), [], None
            continue
        if key is None:
            continue
        row = _ROW.match(line)
        if row and arrival is None:
            points.append((row.group(4), "rise" if row.group(3) == "^" else "fall", float(row.group(2))))
            continue
        a = _ARRIVAL.match(line)
        if a and arrival is None:
            arrival = float(a.group(1))
    close()
    return out


def stage_edges(path: TimedPath, report: Report) -> tuple[str, list[str], str]:
    """The start edge, each stage's output edge and the end edge of a report of the path."""
    edges = {pin: edge for pin, edge, _ in report.points}
    names = [f"{s.instance}/{s.target}" for s in path.stages]
    missing = [p for p in [path.start] + names + [path.end] if p not in edges]
    if missing:
        raise SdfRunError(f"path {path.name}: OpenSTA's report has no {missing[0]}")
    return edges[path.start], [edges[n] for n in names], edges[path.end]


def tcl_paths(paths: list[TimedPath]) -> str:
    rows = " ".join(f"{{{p.id} {{{p.start}}} {{{' '.join('{' + pin + '}' for pin in p.pins)}}} {{{p.end}}}}}"
                    for p in paths)
    return f"set udtwin_paths [list {rows}]\n"


def unannotated(netlist: icarus.Netlist, models: dict[str, verilog.Model], nocond: sdf_view.Sdf) -> list[str]:
    """Every specify path of every instance that the COND-free SDF leaves without an IOPATH."""
    annotated = {(p.instance, p.source, p.target, p.edge) for p in nocond.iopaths}
    out = []
    for inst in netlist.instances:
        for pair in sorted({(p.related_pin, p.pin, p.edge) for p in models[inst.cell].paths}):
            if (inst.name, *pair) not in annotated:
                out.append(f"{inst.name} ({inst.cell}) {(pair[2] + ' ') if pair[2] else ''}{pair[0]}->{pair[1]}")
    return out


def run(kit: str, corner: str, kind: str, library: Path, netlist_path: Path, folder: Path, build: Path,
        command: str) -> tuple[list[Item], dict]:
    """Models, SDF, OpenSTA and Icarus on one library's mapped design: the items and the record."""
    folder.mkdir(parents=True, exist_ok=True)
    label = f"{kit} {corner} {kind}"
    items: list[Item] = []

    # the specify models
    models = verilog.library_models(library, build, corner, kind, kit)
    model_file = verilog.write(models, folder / f"{library.stem}.v", command,
                               f"build/tables/{corner}/{kind}/{kit}/*.json")
    by_cell = {m.cell: m for m in models}

    # OpenSTA writes the COND SDF
    cond = folder / COND_SDF
    common = {"lib": library.resolve(), "netlist": netlist_path.resolve(), "top": TOP}
    sta(folder, {**common, "report": (folder / "paths.json").resolve(), "sdf": cond.resolve(), "step": "write"},
        "sta_write")
    if not cond.is_file():
        raise SdfRunError(f"OpenSTA wrote no {cond}")
    cond.write_text(f"// Generated by OpenSTA write_sdf (sta/sdf.tcl) in `{command}`; do not edit.\n"
                    + cond.read_text())
    written = sdf_view.read(cond)
    sdf_view.check_interconnects(written, str(cond))
    worst = sdf_view.worst(written, sdf_view.library_arcs(library))
    nocond_file = sdf_view.write_nocond(written, worst, folder / ICARUS_SDF,
                                        f"`{command}` (udtwin/views/sdf.py) from {COND_SDF}")
    nocond = sdf_view.read(nocond_file)
    left = [p for p in nocond.iopaths if p.cond]
    items.append(Item(not left, f"sdf {label}: {ICARUS_SDF} holds {len(left)} COND entries"))

    # every specify path of every instance is annotated
    netlist = icarus.read_netlist(netlist_path)
    missing = unannotated(netlist, by_cell, nocond)
    items.append(Item(not missing, f"sdf {label}: {len(missing)} specify paths without an IOPATH in {ICARUS_SDF}"
                      + (f" ({', '.join(missing[:4])})" if missing else "")))

    # OpenSTA times each path at each start edge without and then with the COND SDF
    paths = timed_paths(folder / "paths.json")
    (folder / "paths.tcl").write_text(tcl_paths(paths))
    text = sta(folder, {**common, "report": (folder / "paths_time.json").resolve(), "sdf": cond.resolve(),
                        "step": "time", "paths": (folder / "paths.tcl").resolve()}, "sta_time")
    reports = read_reports(text)

    # a static vector a path and start edge, as OpenSTA timed it
    logic = icarus.Logic(netlist, by_cell)
    worst_cond = {(w.instance, w.source, w.target, w.input_edge, w.edge): w.cond for w in worst}

    def timed_cond(stage: icarus.Stage, input_edge: str, edge: str) -> str:
        key = (stage.instance, stage.source, stage.target)
        both = worst_cond.get((*key, "posedge" if input_edge == "rise" else "negedge", edge))
        return both if both is not None else worst_cond[(*key, "", edge)]

    rows, steps = [], []
    for path in paths:
        row = {"id": path.id, "start": path.start, "end": path.end, "worst_arrival_ns": path.arrival_ns,
               "stages": [[s.instance, s.cell, s.source, s.target] for s in path.stages], "edges": {}}
        rows.append(row)
        for edge in ("rise", "fall"):
            name = f"sdf {label} {path.name} {edge}"
            without, with_sdf = reports.get(("without", path.id, edge)), reports.get(("with", path.id, edge))
            if without is None or with_sdf is None:
                items.append(Item(False, f"{name}: OpenSTA found no path "
                                         f"({'without' if without is None else 'with'} the SDF)"))
                continue
            start_edge, edges, end_edge = stage_edges(path, without)
            got = {"sta_without_ns": without.arrival_ns, "sta_with_ns": with_sdf.arrival_ns, "stage_edges": edges,
                   "end_edge": end_edge}
            row["edges"][edge] = got
            if start_edge != edge or stage_edges(path, with_sdf) != (start_edge, edges, end_edge):
                items.append(Item(False, f"{name}: OpenSTA's path starts {start_edge} or takes other edges with "
                                         "the SDF"))
                continue
            items.append(judge_sta(name, without.arrival_ns, with_sdf.arrival_ns))
            found = icarus.sensitise(logic, path.start, path.end, path.stages, start_edge, edges, timed_cond)
            if found is None:
                items.append(Item(False, f"{name}: no vector holds every side input of the path"))
                continue
            got.update({"vector": {k: found.vector[k] for k in netlist.inputs()}, "timed_states": found.timed})
            steps.append(icarus.Step(path.id, edge, path.start, path.end, found.vector, found.end_after))

    # Icarus on the COND-free SDF
    tb = folder / "tb.v"
    tb.write_text(icarus.testbench(netlist, steps, nocond_file, f"`{command}` (udtwin/verify/icarus.py)"))
    text = icarus.simulate(folder, [model_file, netlist_path], tb)
    measured, bad = icarus.read_vvp(text, str(folder / "vvp.log"))
    for line in bad:
        items.append(Item(False, f"sdf {label}: vvp printed {line!r}"))
    got_steps = {(m.path, m.edge): m for m in measured}
    for step in steps:
        path = paths[step.path]
        row = rows[step.path]["edges"][step.edge]
        name = f"sdf {label} {path.name} {step.edge}"
        m = got_steps.get((step.path, step.edge))
        if m is None:
            items.append(Item(False, f"{name}: Icarus printed no measurement"))
            continue
        row.update({"icarus_ns": m.delay_ns, "changes": m.changes, "level": m.level})
        items.append(judge_icarus(name, m, step, row["sta_without_ns"]))
    record = {"kit": kit, "corner": corner, "kind": kind, "library": str(library), "netlist": str(netlist_path),
              "models": str(model_file), "cond_sdf": str(cond), "icarus_sdf": str(nocond_file),
              "inputs": netlist.inputs(), "paths": rows,
              "iopaths": {"cond": len(written.iopaths), "icarus": len(nocond.iopaths)}}
    return items, record
