"""OpenSTA's delay calculators on the written Liberty against ngspice of the same cell and net, off
the characterised grid."""
from __future__ import annotations

import json
import math
import multiprocessing as mp
import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..char import kits
from ..char import plan as char_plan
from ..char.arcs import WhenError, arc_key, side_levels
from ..char.measure import MeasureError, Thresholds, measure_point
from ..char.run import run_points
from ..char.view import Job, cell_view
from ..errors import UdtwinError
from ..liberty.read import Library, LibertyReadError, Table, find, library_setup, load_library, templates
from . import result
from .result import Item

FRACTION = 0.6                 # of an interval, into the first, a middle and the last of each axis
FAR_SHARE = 0.5                # of the load above the vectors' first load, at the far end of the pi
R_PI_KOHM = 0.001
TIME_REL, TIME_ABS_NS = 0.05, 0.002
CALCULATORS = ("ccs_ceff", "prima", "dmp_ceff_elmore")
# prima is run and recorded but not held to the limits: OpenSTA 3.1.0's prima puts 1e-6 S from the
# driver node to ground, which outweighs the first microamps of a slow-input vector, and its
# signoff/pending row says so
GATED = ("ccs_ceff", "dmp_ceff_elmore")
COPIES = {"written": (1.0, 1.0), "nldm_x2": (2.0, 1.0), "currents_x0.8": (1.0, 0.8)}
# what the two copies show of a figure: read from the vectors alone, it stays within STILL on
# the NLDM x2 copy and moves by more than MOVED_NS on the currents x0.8 copy; read from the
# tables alone, it doubles within DOUBLED and moves by no more than OpenSTA prints (SAME_NS)
STILL = 0.01
DOUBLED = 0.1
MOVED_NS = 1e-4
SAME_NS = 2e-6
ROLES = {"combinational": "combinational", "three_state_enable": "tristate enable",
         "three_state_disable": "tristate disable"}
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DcalcError(UdtwinError):
    """A gate that cannot be decided: a missing tool, file or figure, or an unreadable one."""


@dataclass
class Arc:
    lib_cell: str
    out: str
    related_pin: str
    when: str
    timing_type: str
    edge: str
    side: dict[str, int]
    slews: list[float]             # the NLDM axes of cell_EDGE
    loads: list[float]
    vector_slews: list[float]      # the axes of output_current_EDGE; empty where none is written
    vector_loads: list[float]
    c_pin: float                   # the output pin's own capacitance (pF), three-state outputs

    @property
    def key(self) -> str:
        return arc_key(self.related_pin, self.out, self.when, self.timing_type)

    def edge_name(self, inst: str) -> str:
        """OpenSTA's full name of the timing edge, `when` as it prints a conjunction."""
        cond = f" {self.when.replace('&', '*')}" if self.when else ""
        return f"{inst}/{self.related_pin} -> {inst}/{self.out} {ROLES[self.timing_type]}{cond}"


@dataclass
class Point:
    n: int
    arc: Arc
    slew: float                    # ns, index_1
    load: float                    # pF, index_2: the net's whole load as OpenSTA sums it
    c_far: float                   # pF at the far end
    spot: str                      # which intervals, e.g. "first/last"
    predicted: dict[str, str] = field(default_factory=dict)

    @property
    def c_near(self) -> float:
        """The near capacitance OpenSTA sees: the SPEF's near C and the pin's own."""
        return self.load - self.c_far

    @property
    def c_near_spef(self) -> float:
        return self.load - self.c_far - self.arc.c_pin

    def text(self) -> str:
        return (f"{self.arc.lib_cell} {self.arc.key} {self.arc.edge} slew {self.slew:.5g} ns load "
                f"{self.load * 1e3:.4g} fF ({self.spot}; near {self.c_near * 1e3:.4g} fF, far {self.c_far * 1e3:.4g} fF)")


def off_grid(axis: list[float]) -> list[tuple[str, float]]:
    """FRACTION into the first, the middle and the last interval of an axis."""
    n = len(axis)
    if n < 3:
        raise DcalcError(f"axis {axis} has fewer than 3 points")
    spots = (("first", 0), ("middle", (n - 1) // 2), ("last", n - 2))
    return [(name, axis[k] + FRACTION * (axis[k + 1] - axis[k])) for name, k in spots]


def split(load: float, first_vector_load: float) -> float:
    """The far capacitance of a pi whose whole load is `load`: FAR_SHARE of what lies above the
    vectors' first load, so the near end stays inside their load axis."""
    if load <= first_vector_load:
        raise DcalcError(f"load {load} pF is not above the first load {first_vector_load} pF")
    return FAR_SHARE * (load - first_vector_load)


def predict(point: Point) -> dict[str, str]:
    """'vectors' or 'table' for every calculator. dmp_ceff_elmore reads only the tables; ccs_ceff
    reads only the vectors where the arc has them, the net has resistance and a far capacitance,
    and the slew, the near capacitance and the whole load lie in the vectors' axes. prima reads
    the vectors under the same terms and the tables besides ('both')."""
    a = point.arc
    inside = bool(a.vector_slews) and point.c_far > 0 and \
        a.vector_slews[0] <= point.slew <= a.vector_slews[-1] and \
        a.vector_loads[0] <= point.c_near <= a.vector_loads[-1] and \
        a.vector_loads[0] <= point.load <= a.vector_loads[-1]
    return {"ccs_ceff": "vectors" if inside else "table", "prima": "both" if inside else "table",
            "dmp_ceff_elmore": "table"}


def observed(base: float, nldm_x2: float, currents: float) -> str:
    """What the two copies show a figure was read from: 'vectors', 'table', 'both' or 'undecided'."""
    if base == 0:
        return "undecided"
    ratio, moved = nldm_x2 / base, abs(currents - base)
    if moved > MOVED_NS:
        return "vectors" if abs(ratio - 1) <= STILL else "both"
    if moved <= SAME_NS and abs(ratio - 2) <= DOUBLED:
        return "table"
    return "undecided"


def compared_figures(timing_type: str) -> tuple[str, ...]:
    """The figures held to ngspice at a point: a three_state_disable's transition is written as scalar 0
    (section 7.5), so its pulled output's is not compared."""
    return ("delay",) if timing_type == "three_state_disable" else ("delay", "slew")


def within(sta: float, ngspice: float) -> tuple[bool, float]:
    return result.within(sta, ngspice, TIME_REL, TIME_ABS_NS)


# the written library

def library_arcs(lib: Library) -> tuple[list[Arc], Thresholds]:
    """Every timing arc and output edge written, with its axes, and the library's thresholds."""
    root = lib.root
    setup = library_setup(root, thresholds=True)
    for e in ("rise", "fall"):
        for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                  "slew_upper_threshold_pct"):
            if root.number(f"{k}_{e}") != root.number(f"{k}_rise"):
                raise DcalcError(f"{root.where()}: {k}_rise and _fall differ; one ramp rule assumes equal")
    th = Thresholds(vdd=setup.vdd, slew_lower_pct=root.number("slew_lower_threshold_pct_rise"),
                    slew_upper_pct=root.number("slew_upper_threshold_pct_rise"),
                    input_pct=root.number("input_threshold_pct_rise"),
                    output_pct=root.number("output_threshold_pct_rise"), derate=setup.derate)
    lu = templates(root, "lu_table_template")
    out = []
    for cell in root.sub("cell"):
        inputs = [p.args[0] for p in cell.sub("pin") if p.text("direction") == "input"]
        for pin in cell.sub("pin"):
            if pin.text("direction") != "output":
                continue
            c_pin = pin.number("capacitance") if pin.has("three_state") else 0.0
            for t in pin.sub("timing"):
                when = t.text("when") if t.has("when") else ""
                rel = t.text("related_pin")
                ttype = t.text("timing_type") if t.has("timing_type") else "combinational"
                side = _side(when, rel, inputs, t.where())
                for edge in ("rise", "fall"):
                    if not t.sub(f"cell_{edge}"):
                        continue
                    table = Table(t.sub(f"cell_{edge}")[0], lu)
                    vs, vl = [], []
                    for g in t.sub(f"output_current_{edge}"):
                        for v in g.sub("vector"):
                            vs.append(v.numbers("index_1")[0][0][0])
                            vl.append(v.numbers("index_2")[0][0][0])
                    out.append(Arc(cell.args[0], pin.args[0], rel, when, ttype, edge, side, table.slews,
                                   table.loads, sorted(set(vs)), sorted(set(vl)), c_pin))
    if not out:
        raise DcalcError(f"{lib.path}: no timing arc written")
    return out, th


def _side(when: str, related: str, inputs: list[str], where: str) -> dict[str, int]:
    """The level of every other input, from a `when` that is a conjunction of them."""
    try:
        return side_levels(when, related, inputs)
    except WhenError as e:
        raise DcalcError(f"{where}: {e}, so the arc cannot be tied") from None


def plan(arcs: list[Arc]) -> list[Point]:
    points = []
    for a in arcs:
        first = (a.vector_loads or a.loads)[0]
        for sname, s in off_grid(a.slews):
            for lname, c in off_grid(a.loads):
                p = Point(len(points), a, s, c, split(c, first), f"{sname}/{lname}")
                if find(a.slews, s) is not None or find(a.loads, c) is not None:
                    raise DcalcError(f"{p.text()} lies on the grid")
                if a.vector_loads and not a.vector_loads[0] <= p.c_near <= a.vector_loads[-1]:
                    raise DcalcError(f"{p.text()}: the near capacitance lies outside the vectors' load axis")
                if p.c_near_spef <= 0:
                    raise DcalcError(f"{p.text()}: no near capacitance is left for the SPEF")
                p.predicted = predict(p)
                points.append(p)
    return points


# OpenSTA

def verilog(points: list[Point], module: str, inputs: dict[str, list[str]]) -> str:
    ports = [f"i{p.n}" for p in points] + [f"o{p.n}" for p in points]
    lines = [f"module {module} ({', '.join(ports)});",
             f"  input {', '.join(f'i{p.n}' for p in points)};",
             f"  output {', '.join(f'o{p.n}' for p in points)};"]
    for p in points:
        a = p.arc
        conns = []
        for pin in inputs[a.lib_cell]:
            conns.append(f".{pin}(i{p.n})" if pin == a.related_pin else f".{pin}(1'b{a.side[pin]})")
        conns.append(f".{a.out}(o{p.n})")
        lines.append(f"  {a.lib_cell} u{p.n} ({', '.join(conns)});")
    return "\n".join(lines + ["endmodule", ""])


def spef_head(module: str, program: str) -> list[str]:
    """The header lines of a SPEF in the library's units (ns, pF, kOhm)."""
    return ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{module}"', '*DATE "not dated"', '*VENDOR "udtwin"',
            f'*PROGRAM "{program}"', '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL"', "*DIVIDER /",
            "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM",
            "*L_UNIT 1 HENRY", ""]


def spef(points: list[Point], module: str) -> str:
    head = spef_head(module, "udtwin dcalc")
    body = []
    for p in points:
        drv = f"u{p.n}:{p.arc.out}"
        body += [f"*D_NET o{p.n} {p.c_near_spef + p.c_far:.9g}", "*CONN", f"*I {drv} O", f"*P o{p.n} O", "*CAP",
                 f"1 {drv} {p.c_near_spef:.9g}", f"2 o{p.n} {p.c_far:.9g}", "*RES", f"1 {drv} o{p.n} {R_PI_KOHM:g}",
                 "*END", ""]
    return "\n".join(head + body)


def tcl(points: list[Point], lib: Path, module: str) -> str:
    lines = [f"read_liberty {lib}", f"read_verilog {module}.v", f"link_design {module}"]
    for p in points:
        lines.append(f"set_input_transition {p.slew:.9g} [get_ports i{p.n}]")
    lines.append(f"read_spef {module}.spef")
    for p in points:
        inst, keep = f"u{p.n}", p.arc.edge_name(f"u{p.n}")
        lines += ["set kept 0",
                  f"foreach e [get_timing_edges -to {inst}/{p.arc.out}] {{",
                  f"  if {{[get_full_name $e] eq \"{keep}\"}} {{ set edge({p.n}) $e; incr kept }} else {{ set_disable_timing $e }}",
                  "}",
                  f"puts \"KEPT {p.n} $kept\""]
    for calc in CALCULATORS:
        lines.append(f"set_delay_calculator {calc}")
        for p in points:
            e = p.arc.edge
            lines.append(f"puts \"DCALC {calc} {p.n} [get_property $edge({p.n}) delay_max_{e}] "
                         f"[get_property [get_pins u{p.n}/{p.arc.out}] slew_max_{e}]\"")
    lines.append("puts \"DCALC END\"")
    return "\n".join(lines) + "\n"


def parse_sta(text: str, points: list[Point]) -> dict[tuple[str, int], tuple[float, float]]:
    """{(calculator, point): (delay, slew)} from the run's output; anything short or garbled fails."""
    kept, figures = {}, {}
    for line in text.splitlines():
        if line.startswith("KEPT "):
            f = line.split()
            if len(f) != 3 or not f[1].isdigit() or not f[2].isdigit():
                raise DcalcError(f"unreadable OpenSTA line {line!r}")
            kept[int(f[1])] = int(f[2])
        elif line.startswith("DCALC ") and line != "DCALC END":
            f = line.split()
            if len(f) != 5 or f[1] not in CALCULATORS or not f[2].isdigit():
                raise DcalcError(f"unreadable OpenSTA line {line!r}")
            try:
                d, s = float(f[3]), float(f[4])
            except ValueError:
                raise DcalcError(f"unreadable OpenSTA line {line!r}") from None
            if not (math.isfinite(d) and math.isfinite(s)):
                raise DcalcError(f"OpenSTA gave no figure: {line!r}")
            figures[(f[1], int(f[2]))] = (d, s)
    if "DCALC END" not in text.splitlines():
        raise DcalcError("OpenSTA stopped before the last figure")
    for p in points:
        if kept.get(p.n) != 1:
            raise DcalcError(f"{p.text()}: {kept.get(p.n, 0)} timing edges named {p.arc.edge_name(f'u{p.n}')!r}, "
                             "expected one")
        for calc in CALCULATORS:
            if (calc, p.n) not in figures:
                raise DcalcError(f"{p.text()}: OpenSTA gave no {calc} figure")
    return figures


def scaled_copy(text: str, nldm: float, currents: float) -> str:
    """The library with every NLDM cell_ and transition table times `nldm` and every CCS vector's
    values times `currents`, axes and everything else kept."""
    out, stack, scale = [], [], None
    group = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*\([^)]*\)\s*\{\s*$")
    values = False
    for line in text.splitlines(keepends=True):
        m = group.match(line)
        if m:
            stack.append(m.group(1))
        elif line.strip() == "}":
            if not stack:
                raise DcalcError("unbalanced braces in the library")
            stack.pop()
        if not values and line.lstrip().startswith("values ("):
            values = True
            inside = stack[-1] if stack else ""
            scale = nldm if inside in NLDM_TABLES and "timing" in stack else \
                currents if inside == "vector" and any(s.startswith("output_current_") for s in stack) else None
        if values and scale not in (None, 1.0):
            line = re.sub(r'"([^"]*)"', lambda mm: '"' + ", ".join(
                f"{float(x) * scale:.7g}" for x in mm.group(1).split(",")) + '"', line)
        if values and line.rstrip().endswith(");"):
            values = False
        out.append(line)
    if stack:
        raise DcalcError(f"unclosed group {stack[-1]} at the end of the library")
    return "".join(out)


def run_sta(lib: Path, points: list[Point], inputs: dict[str, list[str]], folder: Path, module: str) -> dict:
    if shutil.which("sta") is None:
        raise DcalcError("sta (OpenSTA) is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{module}.v").write_text(verilog(points, module, inputs))
    (folder / f"{module}.spef").write_text(spef(points, module))
    (folder / "dcalc.tcl").write_text(tcl(points, lib.resolve(), module))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=folder, capture_output=True,
                       text=True)
    (folder / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise DcalcError(f"sta exited {p.returncode} (log {folder / 'sta.log'})")
    return parse_sta(p.stdout, points)


# ngspice

def run_ngspice(kit: str, corner: str, kind: str, cell: str, points: list[Point], th: Thresholds, root: Path,
                build: Path) -> dict[int, dict | str]:
    if shutil.which("ngspice") is None:
        raise DcalcError("ngspice is not on PATH")
    job = Job(kit, corner, kind, cell)
    view = replace(cell_view(job, build, root), th=th)
    by_key = {(a.related_pin, a.when, a.timing_type): i for i, a in enumerate(view.arcs)}
    out_node = view.out.lower()
    pts = []
    for p in points:
        a_i = by_key.get((p.arc.related_pin, p.arc.when, p.arc.timing_type))
        if a_i is None:
            raise DcalcError(f"{p.text()}: the kit's function gives no such arc")
        if dict(view.arcs[a_i].side) != p.arc.side:
            raise DcalcError(f"{p.text()}: side inputs {p.arc.side} are not the kit arc's {dict(view.arcs[a_i].side)}")
        q = char_plan.point(view, a_i, p.arc.edge, p.slew, p.load, p.arc.c_pin * 1e-12, str(p.n), f"d{p.n}.txt")
        q["spec"].cext = (p.c_near_spef + p.c_far) * 1e-12
        q["load_lines"] = [f"alter cload_{out_node} = {p.c_near_spef * 1e-12:.6e}",
                           f"alter cfar_{out_node} = {p.c_far * 1e-12:.6e}"]
        pts.append(q)
    folder = build / "runs" / "dcalc" / kit / corner / kind / cell
    results = run_points(job, view, pts, folder, "dcalc", root, measure, pi={"r": R_PI_KOHM * 1e3})
    return {int(pid): r for pid, r in results.items()}


def measure(w: dict, spec, th: Thresholds, in_pin: str, out_pin: str, supplies: dict) -> dict | str:
    """A point's figures, or why it has none; a disable whose output never moves says so."""
    try:
        return measure_point(w, spec, th, in_pin, out_pin, supplies)
    except MeasureError as e:
        if spec.timing_type == "three_state_disable":
            return (f"three_state_disable: the released output never moved {spec.disable_pct:g} % of the supply "
                    f"from its driven level through the pull ({e})")
        return str(e)


# the gate

def _task(args):
    kind_of, payload = args
    try:
        if kind_of == "sta":
            lib, points, inputs, folder, module = payload
            return args, run_sta(lib, points, inputs, folder, module)
        kit, corner, kind, cell, points, th, root, build = payload
        return args, run_ngspice(kit, corner, kind, cell, points, th, root, build)
    except Exception as e:  # a run that cannot finish fails the gate with its error
        return args, e


def run(libraries: list[tuple[str, str, str, Path]], root: Path, build: Path, workers: int) -> tuple[list[Item], dict]:
    """libraries: (kit, corner, kind, path). Returns the gate's items and the record of every figure."""
    tasks, plans = [], {}
    for kit, corner, kind, path in libraries:
        lib = load_library(path)
        if lib.error:
            raise DcalcError(lib.error)
        try:
            arcs, th = library_arcs(lib)
        except LibertyReadError as e:
            raise DcalcError(str(e)) from None
        points = plan(arcs)
        inputs = {c.args[0]: [p.args[0] for p in c.sub("pin") if p.text("direction") == "input"]
                  for c in lib.root.sub("cell")}
        plans[(kit, corner, kind)] = (points, th)
        folder = build / "dcalc" / f"{kit}_{corner}_{kind}"
        folder.mkdir(parents=True, exist_ok=True)
        text = path.read_text()
        for copy, (nldm, currents) in COPIES.items():
            lib_copy = path if copy == "written" else folder / f"{copy}.lib"
            if copy != "written":
                lib_copy.write_text(scaled_copy(text, nldm, currents))
            tasks.append(("sta", (lib_copy, points, inputs, folder / copy, f"dcalc_{kit}")))
        prefix = kits.kit_info(kit)["prefix"] + "__"
        for lib_cell in dict.fromkeys(p.arc.lib_cell for p in points):
            mine = [p for p in points if p.arc.lib_cell == lib_cell]
            tasks.append(("ngspice", (kit, corner, kind, lib_cell.removeprefix(prefix), mine, th, root, build)))
    with mp.Pool(processes=max(1, min(workers, len(tasks)))) as pool:
        done = pool.map(_task, tasks, chunksize=1)
    failures = [f"{a[0]} {a[1][3] if a[0] == 'sta' else '/'.join(a[1][:4])}: {r}" for a, r in done
                if isinstance(r, Exception)]
    if failures:
        raise DcalcError("; ".join(failures))
    sta, ng = {}, {}
    for (kind_of, payload), r in done:
        if kind_of == "sta":
            folder = payload[3]
            sta[(folder.parent.name, folder.name)] = r
        else:
            kit, corner, kind = payload[:3]
            ng.setdefault((kit, corner, kind), {}).update(r)
    items, record = [], {}
    for key, (points, _th) in plans.items():
        name = "_".join(key)
        figures = {copy: sta[(name, copy)] for copy in COPIES}
        its, rec = judge(key, points, figures, ng.get(key, {}))
        items += its
        record[name] = rec
    return items, record


def judge(key: tuple, points: list[Point], sta: dict[str, dict], ng: dict[int, dict | str]) -> tuple[list[Item], dict]:
    """Accuracy of every calculator and the class of every figure, for one library."""
    lib = "/".join(key)
    items, rows = [], []
    worst: dict[tuple[str, str], tuple[float, str]] = {}
    used_by_cell: dict[str, int] = {}
    for p in points:
        r = ng.get(p.n)
        if not isinstance(r, dict):
            items.append(Item(False, f"dcalc {lib} {p.text()}: no ngspice figure ({r or 'never reported'})"))
            continue
        row = {"point": p.n, "cell": p.arc.lib_cell, "arc": p.arc.key, "edge": p.arc.edge, "timing_type":
               p.arc.timing_type, "spot": p.spot, "slew": p.slew, "load": p.load, "c_near": p.c_near, "c_far": p.c_far,
               "predicted": p.predicted,
               "ngspice": {"delay": r["delay"], "slew": r["transition"]}, "sta": {}}
        used_by_cell.setdefault(p.arc.lib_cell, 0)
        for calc in CALCULATORS:
            figs = {copy: sta[copy][(calc, p.n)] for copy in COPIES}
            row["sta"][calc] = {copy: {"delay": d, "slew": s} for copy, (d, s) in figs.items()}
            if "slew" not in compared_figures(p.arc.timing_type):
                got = figs["written"][1]
                if got != 0 and calc in GATED:
                    items.append(Item(False, f"dcalc {lib} {calc} slew {p.text()}: OpenSTA {got * 1e3:.3f} ps, where "
                                             "the library writes a three_state_disable transition as 0"))
            wanted = {"delay": r["delay"], "slew": r["transition"]}
            for q in compared_figures(p.arc.timing_type):
                k, want = ("delay", "slew").index(q), wanted[q]
                got = figs["written"][k]
                ok, limit = within(got, want)
                use = abs(got - want) / limit
                if use > worst.get((calc, q), (-1.0, ""))[0]:
                    worst[(calc, q)] = (use, f"{p.text()}: {got * 1e3:.2f} ps, ngspice {want * 1e3:.2f} ps")
                gated = calc in GATED
                if not ok and gated:
                    items.append(Item(False, f"dcalc {lib} {calc} {q} {p.text()}: OpenSTA {got * 1e3:.3f} ps, ngspice "
                                             f"{want * 1e3:.3f} ps ({(got - want) / want * 100:+.2f} %, allowed "
                                             f"{limit * 1e3:.2f} ps)"))
                seen = observed(got, figs["nldm_x2"][k], figs["currents_x0.8"][k])
                row["sta"][calc][f"{q}_class"] = seen
                if seen != p.predicted[calc] and gated:
                    items.append(Item(False, f"dcalc {lib} {calc} {q} {p.text()}: predicted {p.predicted[calc]}, the "
                                             f"copies show {seen} (NLDM x2 {figs['nldm_x2'][k] / got:.3f}, currents "
                                             f"x0.8 {figs['currents_x0.8'][k] / got:.3f} of {got * 1e3:.3f} ps)"))
                elif seen == "vectors" and calc == "ccs_ceff":
                    used_by_cell[p.arc.lib_cell] += 1
        rows.append(row)
    for cell, n in used_by_cell.items():
        items.append(Item(n > 0, f"dcalc {lib} {cell}: ccs_ceff read the vectors for {n} figures"))
    for (calc, q), (use, text) in sorted(worst.items()):
        if calc in GATED:
            items.append(Item(use <= 1.0, f"dcalc {lib} {calc} worst {q} at {use:.2f} of its limit, {text}"))
    return items, {"points": rows}


def write_record(record: dict, build: Path, run: dict, kind: str) -> None:
    """build/dcalc/KIT_CORNER_KIND.json per library, and build/dcalc/run_KIND.json naming the run."""
    for name, rec in record.items():
        p = build / "dcalc" / f"{name}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps({**rec, "fraction": FRACTION, "far_share": FAR_SHARE, "r_pi_kohm": R_PI_KOHM,
                                 "gated": list(GATED)}, indent=0))
    (build / "dcalc" / f"run_{kind}.json").write_text(json.dumps(run, indent=1))
