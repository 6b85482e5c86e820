"""Liberty from the job tables and the kit's header facts."""
from __future__ import annotations

import json
from pathlib import Path

import jinja2

from ..char import kits
from ..char.view import operating_conditions
from ..errors import UdtwinError

TEMPLATES = Path(__file__).parent / "templates"
REFERENCE_TIME_TOL_NS = 1e-4   # 0.1 ps
# A released output's pulled transition is no slew that a next stage sees, and OpenSTA takes the largest slew
# over every arc into a pin, so a disable arc writes its transitions as scalar 0, as the kits do.
DISABLE_TRANSITION = {"template": "scalar", "data": '"0"'}
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


class LibertyWriteError(UdtwinError, ValueError):
    """Tables that cannot be written as they are."""


def num(x: float) -> str:
    return f"{x:.7g}"


def row(xs) -> str:
    return ", ".join(num(x) for x in xs)


def table_values(t: list[list[float]]) -> str:
    return ", \\\n                        ".join(f'"{row(r)}"' for r in t)


def library_name(kit: str, corner: str, kind: str) -> str:
    suffix = "" if kind == "plain" else f"_{kind}"
    return f"udtwin_{kits.KITS[kit]['prefix']}__{kits.CORNERS[corner]}{suffix}"


def _count(n: int) -> str:
    return ", ".join(str(k + 1) for k in range(n))


def _receiver_templates(sizes: set) -> list[dict]:
    """One template a size of receiver table: (r1,) pin-level, (r1, r2) arc-level."""
    out = []
    for size in sorted(sizes, key=lambda size: (len(size), size)):
        if len(size) == 1:
            out.append({"kind": "lu_table_template", "name": f"receiver_cap_template_{size[0]}",
                        "variables": ["input_net_transition"], "indexes": [_count(size[0])]})
        else:
            out.append({"kind": "lu_table_template", "name": f"receiver_cap_template_{size[0]}x{size[1]}",
                        "variables": ["input_net_transition", "total_output_net_capacitance"],
                        "indexes": [_count(size[0]), _count(size[1])]})
    return out


def _templates(n1: int, n2: int) -> list[dict]:
    """The templates of a cell whose delay grid is n1 x n2."""
    i1, i2 = _count(n1), _count(n2)
    return [
        {"kind": "lu_table_template", "name": f"delay_template_{n1}x{n2}",
         "variables": ["input_net_transition", "total_output_net_capacitance"], "indexes": [i1, i2]},
        {"kind": "power_lut_template", "name": f"power_template_{n1}x{n2}",
         "variables": ["input_transition_time", "total_output_net_capacitance"], "indexes": [i1, i2]},
        {"kind": "output_current_template", "name": "ccs_template",
         "variables": ["input_net_transition", "total_output_net_capacitance", "time"], "indexes": []},
    ]


def _vectors(edge_tables: dict, i1: list, i2: list, where: str) -> list[dict]:
    out = []
    for i, s in enumerate(i1):
        refs = [edge_tables["current"][i][j]["reference_time"] for j in range(len(i2))]
        if max(refs) - min(refs) > REFERENCE_TIME_TOL_NS:
            raise LibertyWriteError(f"{where}: slew {s} ns has reference_time from {min(refs)} to {max(refs)} ns; "
                                    "OpenSTA keeps one a slew row")
        for j, c in enumerate(i2):
            v = edge_tables["current"][i][j]
            if len(v["time"]) != len(v["current"]) or len(v["time"]) < 2:
                raise LibertyWriteError(f"{where}: vector at slew {s}, load {c} has {len(v['time'])} times "
                                        f"and {len(v['current'])} currents")
            out.append({"reference_time": num(refs[0]), "index_1": num(s), "index_2": num(c),
                        "index_3": row(v["time"]), "data": row(v["current"])})
    return out


def excluded_arcs(rows: list[str], corner: str) -> dict[str, set[str]]:
    """{library cell: arc keys} that pending rows of the form ...:arc:CELL/CORNER/ARC_KEY leave out
    of the corner's library."""
    out: dict[str, set[str]] = {}
    for row in rows:
        key = row.split()[0] if row.split() else ""
        if ":arc:" not in key:
            continue
        parts = key.rsplit(":arc:", 1)[1].split("/", 2)
        if len(parts) != 3 or not all(parts):
            raise LibertyWriteError(f"pending row {key}: cannot read CELL/CORNER/ARC_KEY after ':arc:'")
        cell, row_corner, arc = parts
        if kits.CORNERS.get(row_corner, row_corner) == kits.CORNERS[corner]:
            out.setdefault(cell, set()).add(arc)
    return out


def cell_context(doc: dict, facts: dict, excluded: set[str] = frozenset()) -> dict:
    t = doc["tables"]
    if t is None:
        raise LibertyWriteError(f"{doc['job']}: the job failed ({len(doc['failures'])} failures); nothing to write")
    i1, i2 = t["index_1"], t["index_2"]
    n1, n2 = len(i1), len(i2)
    dt, pt = f"delay_template_{n1}x{n2}", f"power_template_{n1}x{n2}"
    rcv = t.get("receiver")
    if rcv is None:
        raise LibertyWriteError(f"{doc['job']}: no receiver values were fitted; rerun `python3 -m udtwin char`")
    sizes: set = set()
    cell = facts["cells"][doc["cell"]]
    pg = cell["pg_pins"]
    power = [p["name"] for p in pg if p["pg_type"] == "primary_power"]
    ground = [p["name"] for p in pg if p["pg_type"] == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyWriteError(f"{doc['lib_cell']}: expected one primary power and one primary ground pg_pin")
    inputs = []
    picks = []
    for name, p in t["pins"].items():
        rc = []
        for n in ("1", "2"):
            for e in ("rise", "fall"):
                values = p[f"receiver_capacitance{n}_{e}"]
                slews = rcv["pins"][name][e]["slews"]
                if len(values) != len(slews):
                    raise LibertyWriteError(f"{doc['lib_cell']}.{name}: receiver_capacitance{n}_{e} has {len(values)} "
                                            f"values on a slew axis of {len(slews)}")
                sizes.add((len(slews),))
                rc.append({"name": f"receiver_capacitance{n}_{e}", "template": f"receiver_cap_template_{len(slews)}",
                           "index_1": row(slews), "data": row(values)})
        for e in ("rise", "fall"):
            pick = rcv["pins"][name][e]
            picks.append({"pin": name, "edge": e, "arc": pick["arc"], "out_edge": pick["edge"], "load": num(pick["load"])})
        inputs.append({"name": name, "capacitance": num(p["capacitance"]),
                       "rise_capacitance": num(p["rise_capacitance"]), "fall_capacitance": num(p["fall_capacitance"]),
                       "max_transition": num(i1[-1]), "receiver": rc})
    timing, internal = [], []
    for a_i, a in enumerate(t["arcs"]):
        if a["key"] in excluded:
            continue
        where = f"{doc['lib_cell']} {a['key']}"
        edges = a["edges"]
        disable = a["timing_type"] == "three_state_disable"
        tables = []
        for edge in edges:
            e = a[edge]
            tables.append({"name": f"cell_{edge}", "template": dt, "index_1": row(i1), "index_2": row(i2),
                           "data": table_values(e["cell"])})
            if disable:
                tables.append(DISABLE_TRANSITION | {"name": f"{edge}_transition"})
            else:
                tables.append({"name": f"{edge}_transition", "template": dt, "index_1": row(i1), "index_2": row(i2),
                               "data": table_values(e["transition"])})
        currents = []
        if not disable:
            for edge in edges:
                e = a[edge]
                fitted = rcv["arcs"].get(f"{a_i}.{edge}")
                if fitted is None:
                    raise LibertyWriteError(f"{where} {edge}: no receiver table")
                j1, j2 = fitted["slews"], fitted["loads"]
                sizes.add((len(j1), len(j2)))
                for n in ("1", "2"):
                    values = fitted[f"receiver_capacitance{n}"]
                    if len(values) != len(j1) or any(len(r) != len(j2) for r in values):
                        raise LibertyWriteError(f"{where} {edge}: receiver_capacitance{n} is not {len(j1)} x {len(j2)}")
                    tables.append({"name": f"receiver_capacitance{n}_{e['input_edge']}",
                                   "template": f"receiver_cap_template_{len(j1)}x{len(j2)}", "index_1": row(j1),
                                   "index_2": row(j2), "data": table_values(values)})
            currents = [{"name": f"output_current_{edge}", "template": "ccs_template",
                         "vectors": _vectors(a[edge], i1, i2, f"{where} {edge}")} for edge in edges]
        timing.append({"related_pin": a["related_pin"], "timing_sense": a["timing_sense"],
                       "timing_type": a["timing_type"], "when": a["when"], "sdf_cond": a["sdf_cond"],
                       "tables": tables, "currents": currents})
        if not disable:
            internal.append({"related_pin": a["related_pin"], "when": a["when"],
                             "tables": [{"name": f"{edge}_power", "template": pt, "index_1": row(i1),
                                         "index_2": row(i2), "data": table_values(a[edge]["internal_power"])}
                                        for edge in edges]})
    output = t["output"]
    out = {"name": t["out"], "function": t["function"], "max_capacitance": num(i2[-1]),
           "three_state": output["three_state"]}
    if output["three_state"]:
        out["capacitance"] = num(output["capacitance"])
        out["pull_ohm"] = output["pull_ohm"]
        out["disable_pct"] = output["disable_pct"]
        out["load_shift"] = num(output["load_shift"]) if output.get("load_shift") else ""
    leak = t["leakage"]
    return {"name": doc["lib_cell"], "area": num(cell["area"]),
            "cell_leakage_power": num(sum(x["value"] for x in leak) / len(leak)),
            "leakage": [{"when": x["when"], "value": num(x["value"])} for x in leak],
            "pg_pins": pg, "power_pin": power[0], "ground_pin": ground[0], "inputs": inputs,
            "out": out,
            "timing": timing, "internal_power": internal, "n": (n1, n2), "receiver_sizes": sizes, "picks": picks}


def render(kit: str, corner: str, kind: str, docs: list[dict], command: str, build: Path = Path("build"),
           excluded: dict[str, set[str]] | None = None) -> str:
    facts = kits.facts(kit, corner, build=str(build))
    h = facts["header"]
    excluded = excluded or {}
    cells = [cell_context(d, facts, excluded.get(d["lib_cell"], frozenset())) for d in docs]
    # the convention the tables were measured in, as each job recorded it
    derates = {d["tables"]["derate"] for d in docs}
    if len(derates) != 1:
        raise LibertyWriteError(f"{kit} {corner}: the job tables were measured with derates {sorted(derates)}")
    derate = derates.pop()
    sizes = sorted({c["n"] for c in cells})
    templates = []
    seen = set()
    for n1, n2 in sizes:
        for t in _templates(n1, n2):
            if t["name"] not in seen:
                seen.add(t["name"])
                templates.append(t)
    templates += _receiver_templates(set().union(*(c["receiver_sizes"] for c in cells)) if cells else set())
    three_state = [{"name": c["name"], "pin": c["out"]["name"], "capacitance": c["out"]["capacitance"],
                    "pull_ohm": c["out"]["pull_ohm"], "disable_pct": c["out"]["disable_pct"],
                    "load_shift": c["out"]["load_shift"]}
                   for c in cells if c["out"]["three_state"]]
    vmap = [tuple(v) for v in h["voltage_map"]]
    if "VDD" not in [v[0] for v in vmap]:
        vmap.append(("VDD", operating_conditions(h)["voltage"]))  # OpenSTA's ccs_ceff and prima look it up
    th = h
    return _env.get_template("library.lib.j2").render(
        name=library_name(kit, corner, kind), kit=kit, kit_prefix=kits.KITS[kit]["prefix"], corner=corner,
        corner_name=kits.CORNERS[corner], kind=kind, command=command, h=h, oc=operating_conditions(h),
        cap_unit=(num(h["capacitive_load_unit"]["value"]), h["capacitive_load_unit"]["unit"]),
        voltage_map=vmap, templates=templates, cells=cells, three_state=three_state,
        input_pct=th["input_threshold_pct_rise"], output_pct=th["output_threshold_pct_rise"],
        lower_pct=float(th["slew_lower_threshold_pct_rise"]), upper_pct=float(th["slew_upper_threshold_pct_rise"]),
        derate=derate, kit_derate=th["slew_derate_from_library"], time_unit_name=h["time_unit"].lstrip("1"))


def load_docs(build: Path, kit: str, corner: str, kind: str, cells: list[str]) -> list[dict]:
    docs = []
    for c in cells:
        p = build / "tables" / corner / kind / kit / f"{c}.json"
        if not p.is_file():
            raise LibertyWriteError(f"no job tables {p}: run `python3 -m udtwin char --kits {kit} --corners {corner} --cells {c}`")
        docs.append(json.loads(p.read_text()))
    return docs


def write(build: Path, kit: str, corner: str, kind: str, cells: list[str], out: Path, command: str,
          excluded: dict[str, set[str]] | None = None) -> Path:
    """excluded: {library cell: arc keys} left out of the library (excluded_arcs of signoff/pending)."""
    text = render(kit, corner, kind, load_docs(build, kit, corner, kind, cells), command, build, excluded)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
