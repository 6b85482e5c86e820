"""The datasheet of each twin pair (Markdown with PNG plots beside it) and its index, from the
datasheet runs, the written libraries and the job tables."""
from __future__ import annotations

import json
import statistics
from pathlib import Path

from ..char import kits
from ..char.view import Job, cell_view
from ..liberty.read import LibertyReadError, Table, load_library, templates
from ..verify.split import models as model_set
from . import analytic
from .points import MIDDLE, DatasheetError, index_of_ramp

KITS = ("hd", "hdll")
PS, FF = 1e3, 1e3
DISABLE_RULE = ("Z is pulled toward the other rail through 50 kOhm; the delay ends where Z has moved 10 % of the "
                "supply from its driven level, and the transition is the pulled output's own, so a 10-90 % time "
                "is not given. The library writes the transition of a disable as 0, as the kits do, so its "
                "column shows n/a.")
NO_ESTIMATE = ("No estimate: a three_state_disable releases its output to the pull, so none of the lecture's "
               "estimates, each of an output driven to its rail, applies.")
ENABLE_RULE = ("Z is held at the other rail through 100 ohm until 25 ps before the input ramp starts, then "
               "released (the library's rule for three_state_enable); left floating from where the cell drove "
               "it, Z starts past the rail and the delay comes out longer.")


def library_tables(lib_path: Path, lib_cell: str) -> dict:
    """{arc key: {edge: {"cell": Table, "transition": Table}}} of one written cell, with its pin
    groups and leakage."""
    lib = load_library(lib_path)
    if lib.error:
        raise DatasheetError(lib.error)
    cells = [c for c in lib.root.sub("cell") if c.args and c.args[0] == lib_cell]
    if len(cells) != 1:
        raise DatasheetError(f"{lib_path}: cell {lib_cell} written {len(cells)} times")
    tpl = templates(lib.root, "lu_table_template")
    out: dict = {}
    pins = {p.args[0]: p for p in cells[0].sub("pin") if p.args}
    for pin in pins.values():
        for t in pin.sub("timing"):
            ttype = t.text("timing_type") if t.has("timing_type") else "combinational"
            when = t.text("when") if t.has("when") else ""
            key = (f"{t.text('related_pin')}-{pin.args[0]}" + (f"/{when}" if when else "")
                   + ("" if ttype == "combinational" else f":{ttype}"))
            groups = {g.kind: g for g in t.groups}
            for edge in ("rise", "fall"):
                if f"cell_{edge}" in groups:
                    # a disable arc's transition is written as scalar 0, no table to look up
                    transition = None if ttype == "three_state_disable" else Table(groups[f"{edge}_transition"], tpl)
                    out.setdefault(key, {})[edge] = {"cell": Table(groups[f"cell_{edge}"], tpl), "transition": transition}
    return out


def lookup(table: Table, slew: float, load: float) -> float:
    try:
        return table.between(slew, load)
    except LibertyReadError as e:
        raise DatasheetError(str(e)) from None


def ratio(a: float, b: float) -> float | None:
    """b over a; None where either is not positive (a delay can be negative at a slow ramp into a
    light load, and a ratio of such delays says nothing)."""
    return b / a if a > 0 and b > 0 else None


def shown(x: float | None) -> str:
    return "n/a" if x is None else f"{x:.3f}"


def arc_rows(run: dict, libs: dict, key: str, edge: str, ramps: list[float], loads: list[float]) -> list[dict]:
    """Every point of one arc and edge: each twin's simulated delay and transitions and its
    library's interpolated delay and 20-80 % transition, ns."""
    rows = []
    for i, ramp in enumerate(ramps):
        for j, load in enumerate(loads):
            row = {"ramp": ramp, "load": load}
            for kit in KITS:
                if key not in run[kit]["arcs"] or edge not in run[kit]["arcs"][key]:
                    raise DatasheetError(f"{run[kit]['lib_cell']}: arc {key} {edge} was not run")
                if key not in libs[kit] or edge not in libs[kit][key]:
                    raise DatasheetError(f"{run[kit]['lib_cell']}: arc {key} {edge} is not in the written library")
                got = run[kit]["arcs"][key][edge][i][j]
                slew = index_of_ramp(ramp)
                # a three_state_disable has no 10-90 % time: its pulled output is timed to 10 % of the swing
                row[kit] = {"delay": got["delay"], "t10_90": got.get("t10_90"), "t20_80": got["transition"],
                            "lib_delay": lookup(libs[kit][key][edge]["cell"], slew, load / FF),
                            "lib_20_80": (None if libs[kit][key][edge]["transition"] is None
                                          else lookup(libs[kit][key][edge]["transition"], slew, load / FF))}
            rows.append(row)
    return rows


def _f(x: float | None, unit: float = PS, digits: int = 4) -> str:
    return "n/a" if x is None else f"{x * unit:.{digits}g}"


def _less(b: float | None, a: float | None) -> float | None:
    return None if a is None or b is None else b - a


def with_estimates(rows: list[dict], models: dict, name: str) -> None:
    """Add each twin's three estimates (ns) and their errors against its ngspice delay (%) to every
    row of one arc and edge; an arc without estimates gets None."""
    for row in rows:
        for kit in KITS:
            got = analytic.estimates(models[kit], name, row["load"], row["ramp"])
            row[kit]["estimates"] = got
            row[kit]["errors"] = (None if got is None else
                                  {k: analytic.error_pct(v, row[kit]["delay"]) for k, v in got.items()})


def _pct(x: float | None) -> str:
    return "n/a" if x is None else f"{x:+.1f} %"


def stage_text(stage: dict) -> str:
    c = f" into {stage['c'] * 1e15:.3g} fF of gates ({' and '.join(stage['load_of'])})" if "c" in stage else ""
    return (f"{stage['node']} {'falls' if stage['falling'] else 'rises'} through {' and '.join(stage['devices'])}{c} "
            f"as one device of k {stage['k'] * 1e3:.4g} mA/V² and V_T {stage['vt']:.3f} V with I_avg "
            f"{stage['i_avg'] * 1e3:.4g} mA")


def estimate_lines(models: dict, name: str, rows: list[dict]) -> list[str]:
    """The estimates of one arc and edge: how each twin's arc is reduced, then a table of the three
    estimates and their errors at every point."""
    arcs = {kit: models[kit]["arcs"][name] for kit in KITS}
    if any("none" in a for a in arcs.values()):
        reason = next(a["none"] for a in arcs.values() if "none" in a)
        return [NO_ESTIMATE if reason == "three_state_disable" else f"No estimate: {reason}."]
    lines = [" ".join(f"In {kit}, " + ", then ".join(stage_text(st) for st in arcs[kit]["stages"]) + "."
                      for kit in KITS), "",
             "| ramp | load | " + " | ".join(f"{kit} ngspice | {kit} average current | {kit} step | {kit} step and ramp"
                                              for kit in KITS) + " |",
             "|---|---|" + "---|" * 8]
    for row in rows:
        cells = []
        for kit in KITS:
            got, err = row[kit]["estimates"], row[kit]["errors"]
            cells.append(f"{_f(row[kit]['delay'])} ps")
            cells += [f"{_f(got[k])} ps ({_pct(err[k])})" for k in analytic.ESTIMATES]
        lines.append(f"| {row['ramp'] * PS:.4g} ps | {row['load']:.4g} fF | " + " | ".join(cells) + " |")
    return lines


def analytic_lines(facts: dict, models: dict, fits: dict) -> list[str]:
    """The page's part on the estimates: the output's own capacitance and each twin's device fits."""
    out = facts["hd"]["out"]
    lines = ["## The reference's estimates", "",
             "Each arc and edge below carries three delay estimates of *CMOS Digital Integrated Circuits, Lecture 7: "
             "CMOS Inverters, Dynamic Analysis and Design*, each with its error against the twin's ngspice delay, "
             "(estimate − ngspice) / ngspice: the average-current estimate, the saturation-plus-linear step delay "
             "and the step delay corrected for the input ramp. They are printed and never gated. The rules are "
             "in the manual, section 12.1.", "",
             f"{out}'s own capacitance is the median of the self-load intercepts of its single-stage arcs and edges, "
             "each the load-axis intercept of the delay against the first five loads of the job table at the first "
             "slew index. It is added to the load of every estimate.", "",
             "| | hd | hdll |", "|---|---|---|"]
    each = {kit: models[kit]["self_load"] for kit in KITS}
    lines.append(f"| {out} | " + " | ".join("n/a" if each[kit]["c"] is None else f"{each[kit]['c']:.3g} fF"
                                            for kit in KITS) + " |")
    lines.append("| from | " + " | ".join(", ".join(f"{x['arc']} {x['edge']} {x['c']:.3g}" for x in each[kit]["each"])
                                          for kit in KITS) + " |")
    low, high = fits["hd"]["range"]
    lines += ["", f"The devices, their fingers merged, each swept alone at {fits['hd']['temp']:g} °C. V_T and k are "
              f"the square law's, k/2 (V_GS − V_T)², and V_T and κ the velocity-saturated line's, κ W (V_GS − V_T), "
              f"both fitted to I_D against V_GS at V_DS = V_DD from {low:g} to {high:g} V. A residual is the RMS of "
              "the fit's error over its range as a share of the current at V_DD, and the square law's residual "
              "over V_DS is taken against I_D from 0 to V_DD at V_GS = V_DD.", "",
              "| kit | device | instances | I_D at V_DD | V_T | k | residual | residual over V_DS | V_T (line) | κ | "
              "residual (line) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for kit in KITS:
        for x in fits[kit]["kinds"]:
            f = fits[kit]["fits"][x["id"]]
            sq, line = f["square"], f["velocity"]
            lines.append(f"| {kit} | {x['name']} | {x['devices']} | {f['i_on'] * 1e3:.4g} mA | {sq['vt']:.3f} V | "
                         f"{sq['k'] * 1e3:.4g} mA/V² | {sq['residual'] * 100:.2f} % | {sq['residual_vds'] * 100:.1f} % | "
                         f"{line['vt']:.3f} V | {line['kappa'] * 1e6:.4g} µA/V/µm | {line['residual'] * 100:.2f} % |")
    return lines + [""]


def page(cell: str, corner: str, kind: str, named_run: str, facts: dict, run: dict, libs: dict,
         ramps: list[float], loads: list[float], plots: dict, models: dict, fits: dict) -> tuple[str, dict]:
    """The Markdown of one pair and its record (arcs, delay ratios, estimates)."""
    lines = [f"# {cell}: {kits.lib_cell('hd', cell)} against {kits.lib_cell('hdll', cell)}, {corner}", "",
             f"Generated by `python3 -m udtwin datasheet` (udtwin/datasheet/) from {named_run}; do not edit. Every "
             f"figure of the twins is an ngspice run of the {kind} netlists at the points below, and each library's "
             "own interpolation at the same point stands beside it.", "",
             "## The cell", "", "| | hd | hdll |", "|---|---|---|",
             f"| function | `{facts['hd']['function']}` | `{facts['hdll']['function']}` |",
             f"| area (LEF) | {facts['hd']['area']:.4g} um² | {facts['hdll']['area']:.4g} um² |"]
    for pin in facts["hd"]["pins"]:
        a, b = facts["hd"]["pins"][pin], facts["hdll"]["pins"][pin]
        lines.append(f"| {pin} capacitance (rise / fall) | {a['capacitance'] * FF:.4g} fF ({a['rise_capacitance'] * FF:.4g}"
                     f" / {a['fall_capacitance'] * FF:.4g}) | {b['capacitance'] * FF:.4g} fF "
                     f"({b['rise_capacitance'] * FF:.4g} / {b['fall_capacitance'] * FF:.4g}) |")
    if facts["hd"]["z"] is not None:
        lines.append(f"| {facts['hd']['out']} with the driver off | {facts['hd']['z'] * FF:.4g} fF | "
                     f"{facts['hdll']['z'] * FF:.4g} fF |")
    lines += ["", "Leakage power by input state (nW):", "", "| state | hd | hdll | hdll / hd |", "|---|---|---|---|"]
    hdll_leak = {x["when"]: x["value"] for x in facts["hdll"]["leakage"]}
    for x in facts["hd"]["leakage"]:
        other = hdll_leak[x["when"]]
        lines.append(f"| `{x['when']}` | {x['value']:.4g} | {other:.4g} | {shown(ratio(x['value'], other))} |")
    lines += ["", "## The points", "",
              "Both libraries are written with `slew_derate_from_library : 1.0` and the kits' 20 and 80 % slew "
              "thresholds, so a straight ramp of 10-90 % time r has the index 0.75 r in both. The ramps and loads "
              "lie at 0.1, 0.5 and 0.9 of the range both twins' grids cover, on a log scale.", "",
              "| | 1 | 2 | 3 |", "|---|---|---|---|",
              "| input ramp, 10-90 % | " + " | ".join(f"{r * PS:.4g} ps" for r in ramps) + " |",
              "| slew index of both libraries | " + " | ".join(f"{index_of_ramp(r) * PS:.4g} ps" for r in ramps) + " |",
              "| load | " + " | ".join(f"{c:.4g} fF" for c in loads) + " |", ""]
    record = {"cell": cell, "arcs": [], "ratios": [], "rows": {},
              "analytic": {kit: {k: models[kit][k] for k in ("self_load", "arcs")} for kit in KITS}}
    lines += analytic_lines(facts, models, fits)
    lines += ["## Arcs", ""]
    for key in run["hd"]["order"]:
        arc = facts["hd"]["arcs"][key]
        for edge in arc["edges"]:
            rows = arc_rows(run, libs, key, edge, ramps, loads)
            with_estimates(rows, models, f"{key} {edge}")
            record["arcs"].append(f"{key} {edge}")
            record["rows"][f"{key} {edge}"] = rows
            lines += [f"### {key}, output {edge}", "",
                      f"Related pin {arc['related_pin']}, when `{arc['when'] or '1'}`, {arc['timing_sense']}, "
                      f"{arc['timing_type']}.", ""]
            if arc["timing_type"] == "three_state_enable":
                lines += [ENABLE_RULE, ""]
            if arc["timing_type"] == "three_state_disable":
                lines += [DISABLE_RULE, ""]
            lines += ["| ramp | load | delay hd | delay hdll | hdll − hd | hdll / hd | library hd | library hdll |",
                      "|---|---|---|---|---|---|---|---|"]
            for row in rows:
                a, b = row["hd"], row["hdll"]
                r = ratio(a["delay"], b["delay"])
                if r is not None:
                    record["ratios"].append(r)
                    if r >= max(record["ratios"]):
                        record["largest"] = (f"{key} {edge} at {row['ramp'] * PS:.4g} ps, {row['load']:.4g} fF "
                                             f"({_f(a['delay'])} and {_f(b['delay'])} ps)")
                lines.append(f"| {row['ramp'] * PS:.4g} ps | {row['load']:.4g} fF | {_f(a['delay'])} ps | "
                             f"{_f(b['delay'])} ps | {_f(b['delay'] - a['delay'], digits=3)} ps | "
                             f"{shown(r)} | {_f(a['lib_delay'])} ps | {_f(b['lib_delay'])} ps |")
            lines += ["", "| ramp | load | 10-90 % hd | 10-90 % hdll | hdll − hd | hdll / hd | 20-80 % hd (library) | "
                      "20-80 % hdll (library) |", "|---|---|---|---|---|---|---|---|"]
            for row in rows:
                a, b = row["hd"], row["hdll"]
                lines.append(f"| {row['ramp'] * PS:.4g} ps | {row['load']:.4g} fF | {_f(a['t10_90'])} ps | "
                             f"{_f(b['t10_90'])} ps | {_f(_less(b['t10_90'], a['t10_90']), digits=3)} ps | "
                             f"{shown(ratio(a['t10_90'], b['t10_90']) if a['t10_90'] is not None else None)} | {_f(a['t20_80'])} ({_f(a['lib_20_80'])}) ps | "
                             f"{_f(b['t20_80'])} ({_f(b['lib_20_80'])}) ps |")
            lines += [""] + estimate_lines(models, f"{key} {edge}", rows)
            plot = plots.get((key, edge))
            if plot:
                source = ("" if arc["timing_type"] == "three_state_disable"
                          else ", the waveform the CCS vector is taken from")
                lines += ["", f"![{key} {edge}]({plot}) `{plot}`: the output current of both twins at the middle ramp "
                          f"({ramps[MIDDLE] * PS:.4g} ps) and load ({loads[MIDDLE]:.4g} fF){source}."]
            lines.append("")
    return "\n".join(lines), record


def gap_page(cell: str, corner: str, gaps: list[str]) -> str:
    return "\n".join([f"# {cell}, {corner}", "", "No datasheet: the pair has a gap.", ""]
                     + [f"- {g}" for g in gaps]) + "\n"


def index(corner: str, named_run: str, rows: list[dict]) -> str:
    lines = [f"# Twin datasheets, {corner}", "",
             f"Generated by `python3 -m udtwin datasheet` (udtwin/datasheet/) from {named_run}; do not edit. The "
             "ratios are hdll delay over hd delay at every arc, edge and point of the pair's page where both delays "
             "are positive.", "",
             "| pair | arcs and edges | median hdll / hd delay | largest hdll / hd delay | area hd | area hdll | gap |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.get("gaps"):
            lines.append(f"| {row['cell']} | | | | | | {'; '.join(row['gaps'])} |")
            continue
        ratios = row["ratios"]
        lines.append(f"| [{row['cell']}]({row['cell']}.md) | {len(row['arcs'])} | {statistics.median(ratios):.3f} | "
                     f"{max(ratios):.3f}: {row['largest']} | {row['area']['hd']:.4g} um² | {row['area']['hdll']:.4g} um² | |")
    return "\n".join(lines) + "\n"


def facts_of(doc: dict, kit: str, cell: str) -> dict:
    """What a page says of one twin, from its job tables and the kit's LEF."""
    t = doc["tables"]
    output = t["output"]
    return {"function": t["function"], "area": kits.area(kit, cell), "out": t["out"],
            "pins": {p: {k: v[k] for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
                     for p, v in t["pins"].items()},
            "z": output["capacitance"] if output.get("three_state") else None,
            "leakage": t["leakage"],
            "arcs": {a["key"]: {k: a[k] for k in ("related_pin", "when", "timing_sense", "timing_type", "edges")}
                     for a in t["arcs"]}}


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


def plot_name(cell: str, key: str, edge: str) -> str:
    safe = "".join(ch if ch.isalnum() else "_" for ch in key)
    return f"{cell}_{safe}_{edge}.png"


def pair(cell: str, corner: str, kind: str, named_run: str, build: Path, out: Path, run: dict, ramps, loads,
         lib_paths: dict, fits: dict, root: Path = Path(".")) -> dict:
    """Write one pair's page and plots; return its index record. `fits` holds each twin's I-V
    record (fit.run_iv)."""
    from .plots import current_plot
    docs = {kit: json.loads((build / "tables" / corner / kind / kit / f"{cell}.json").read_text()) for kit in KITS}
    facts = {kit: facts_of(docs[kit], kit, cell) for kit in KITS}
    libs = {kit: library_tables(lib_paths[kit], kits.lib_cell(kit, cell)) for kit in KITS}
    models = {}
    for kit in KITS:
        try:
            models[kit] = analytic.twin(cell_view(Job(kit, corner, kind, cell), build, root), fits[kit],
                                        docs[kit]["tables"], model_set(corner))
        except analytic.AnalyticError as e:
            raise DatasheetError(f"{kits.lib_cell(kit, cell)}: {e}") from None
    plots = {}
    for key in run["hd"]["order"]:
        for edge in facts["hd"]["arcs"][key]["edges"]:
            waves = {kit: run[kit]["arcs"][key][edge][MIDDLE][MIDDLE].get("wave") for kit in KITS}
            if all(waves.values()):
                name = plot_name(cell, key, edge)
                current_plot(out / name, f"{cell} {key}, output {edge}: middle ramp and load", waves)
                plots[(key, edge)] = name
    text, record = page(cell, corner, kind, named_run, facts, run, libs, ramps, loads, plots, models, fits)
    (out / f"{cell}.md").write_text(text)
    record.update(area={kit: facts[kit]["area"] for kit in KITS}, ramps=ramps, loads=loads)
    write_json(out / f"{cell}.json", record)
    return record
