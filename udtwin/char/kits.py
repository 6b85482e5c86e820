"""The two SkyWater kits on this machine, their corners, and the conventions udtwin takes from them;
no table value of a kit enters the facts."""
from __future__ import annotations

import gzip
import json
import os
import re
import tempfile
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from ..errors import UdtwinError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

KITS: dict[str, dict[str, str]] = {
    "hd": {
        "prefix": "sky130_fd_sc_hd",
        "liberty": str(PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"),
        "netlist": str(PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        "netlist_format": "spice",
        "lef": str(PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
    },
    "hdll": {
        "prefix": "sky130_fd_sc_hdll",
        "liberty": str(PDK_ROOT / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"),
        "netlist": str(PDK_ROOT / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        "netlist_format": "cdl",
        "lef": str(PDK_ROOT / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"),
    },
}

CORNERS: dict[str, str] = {
    "tt": "tt_025C_1v80",
    "ss": "ss_n40C_1v44",
    "ff": "ff_100C_1v95",
}

# the six twins, then the support twins that a mapping needs (a buffer, a two-input NAND and an inverter
# of its own) and that drive the receiver replay
SUPPORT_CELLS: tuple[str, ...] = ("buf_1", "nand2_1", "inv_1")
CELLS: tuple[str, ...] = ("a21oi_2", "mux2i_1", "o21ai_4", "nand3b_1", "inv_8", "ebufn_2") + SUPPORT_CELLS

# Bump when the layout of the facts JSON changes; an older cache is then rebuilt.
FACTS_SCHEMA = 1

# Header attributes every kit Liberty must carry (simple attributes).
_HEADER_STRINGS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "delay_model", "default_operating_conditions", "driver_model",
)
_HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitError(UdtwinError):
    """A kit, corner, cell or kit file that is missing or cannot be read."""


# names

def kit_info(kit: str) -> dict[str, str]:
    """The KITS entry of `kit`; KitError if there is no such kit on this machine."""
    if kit not in KITS:
        raise KitError(f"no kit {kit!r} on this machine; kits: {', '.join(KITS)}")
    return KITS[kit]


def corner_name(corner: str) -> str:
    """Full corner name (tt -> tt_025C_1v80); KitError for an unknown corner."""
    if corner not in CORNERS:
        raise KitError(f"no corner {corner!r}; corners: "
                       + ", ".join(f"{k} ({v})" for k, v in CORNERS.items()))
    return CORNERS[corner]


def _existing(path: str | Path, what: str) -> Path:
    p = Path(path)
    if not p.is_file():
        raise KitError(f"{what} {p} is not on this machine")
    return p


def liberty_path(kit: str, corner: str) -> Path:
    """The kit's Liberty file for `corner`; KitError if kit, corner or file is missing."""
    info = kit_info(kit)
    return _existing(info["liberty"].format(corner=corner_name(corner)), f"Liberty of {kit} {corner}")


def netlist_path(kit: str) -> Path:
    """The kit's transistor netlist (hd: SPICE, hdll: CDL)."""
    return _existing(kit_info(kit)["netlist"], f"netlist of {kit}")


def lef_path(kit: str) -> Path:
    return _existing(kit_info(kit)["lef"], f"LEF of {kit}")


def _stamp(path: Path) -> tuple[str, int, int]:
    st = path.stat()
    return str(path), st.st_mtime_ns, st.st_size


@lru_cache(maxsize=None)
def _lef_sizes(stamp: tuple[str, int, int]) -> dict[str, tuple[str, str]]:
    """MACRO name -> (X, Y) strings of its SIZE, for every macro of a LEF."""
    path = stamp[0]
    sizes: dict[str, tuple[str, str]] = {}
    macro = None
    in_props = False  # PROPERTYDEFINITIONS holds lines "MACRO name TYPE ;" that are no macros
    with open(path, encoding="utf-8") as fh:
        for num, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            if macro is None and words == ["PROPERTYDEFINITIONS"]:
                in_props = True
                continue
            if in_props:
                if words == ["END", "PROPERTYDEFINITIONS"]:
                    in_props = False
                continue
            if words[0] == "MACRO":
                if len(words) != 2:
                    raise KitError(f"{path}:{num}: garbled MACRO line {line.strip()!r}")
                if macro is not None:
                    raise KitError(f"{path}:{num}: MACRO {words[1]} inside MACRO {macro} (no END {macro})")
                macro = words[1]
                if macro in sizes:
                    raise KitError(f"{path}:{num}: MACRO {macro} defined twice")
            elif macro is not None and words[0] == "SIZE" and macro not in sizes:
                m = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
                if not m:
                    raise KitError(f"{path}:{num}: garbled SIZE line {line.strip()!r}")
                sizes[macro] = (m.group(1), m.group(2))
            elif macro is not None and words == ["END", macro]:
                if macro not in sizes:
                    raise KitError(f"{path}:{num}: MACRO {macro} has no SIZE")
                macro = None
    if macro is not None or in_props:
        raise KitError(f"{path}: MACRO {macro} or PROPERTYDEFINITIONS has no END (file truncated?)")
    if not sizes:
        raise KitError(f"{path}: no MACRO with a SIZE")
    return sizes


@lru_cache(maxsize=None)
def _netlist_cells(stamp: tuple[str, int, int]) -> frozenset[str]:
    names = set()
    with open(stamp[0], encoding="utf-8") as fh:
        for line in fh:
            if line[:7].lower() == ".subckt":
                words = line.split()
                if len(words) < 2:
                    raise KitError(f"{stamp[0]}: garbled subckt line {line.strip()!r}")
                names.add(words[1])
    if not names:
        raise KitError(f"{stamp[0]}: no .subckt")
    return frozenset(names)


def _read_liberty_text(path: Path) -> str:
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", encoding="utf-8") as fh:
                return fh.read()
        return path.read_text(encoding="utf-8")
    except (OSError, EOFError, UnicodeDecodeError, gzip.BadGzipFile) as e:
        raise KitError(f"cannot read Liberty {path}: {e}") from e


@lru_cache(maxsize=None)
def _liberty_cells(stamp: tuple[str, int, int]) -> frozenset[str]:
    text = _read_liberty_text(Path(stamp[0]))
    names = frozenset(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.M))
    if not names:
        raise KitError(f"{stamp[0]}: no cell groups")
    return names


def lib_cell(kit: str, cell: str) -> str:
    """Full name PREFIX__CELL; KitError if the kit's LEF or netlist lacks the cell."""
    full = f"{kit_info(kit)['prefix']}__{cell}"
    missing = []
    if full not in _lef_sizes(_stamp(lef_path(kit))):
        missing.append(f"no MACRO in {lef_path(kit)}")
    if full not in _netlist_cells(_stamp(netlist_path(kit))):
        missing.append(f"no subckt in {netlist_path(kit)}")
    if missing:
        raise KitError(f"cell {cell!r} is not in {kit_info(kit)['prefix']} ({'; '.join(missing)})")
    return full


def twin_gaps(cells) -> list[str]:
    """One message per cell missing from either kit (LEF, netlist or any corner's Liberty).

    Nothing is substituted: a gap is reported, and the caller decides to stop.
    """
    gaps = []
    for cell in cells:
        for kit, info in KITS.items():
            full = f"{info['prefix']}__{cell}"
            where = []
            if full not in _lef_sizes(_stamp(lef_path(kit))):
                where.append(f"no MACRO in {lef_path(kit)}")
            if full not in _netlist_cells(_stamp(netlist_path(kit))):
                where.append(f"no subckt in {netlist_path(kit)}")
            for corner in CORNERS:
                lib = liberty_path(kit, corner)
                if full not in _liberty_cells(_stamp(lib)):
                    where.append(f"no cell in {lib}")
            if where:
                gaps.append(f"cell {cell!r} is not in {info['prefix']} ({'; '.join(where)})")
    return gaps


def area(kit: str, cell: str) -> float:
    """Cell area in um^2 from the LEF MACRO's SIZE X BY Y (X*Y, exact in decimal)."""
    full = lib_cell(kit, cell)
    x, y = _lef_sizes(_stamp(lef_path(kit)))[full]
    try:
        dx, dy = Decimal(x), Decimal(y)
    except InvalidOperation as e:
        raise KitError(f"{lef_path(kit)}: MACRO {full} SIZE {x} BY {y} is not numeric") from e
    if dx <= 0 or dy <= 0:
        raise KitError(f"{lef_path(kit)}: MACRO {full} SIZE {x} BY {y} is not positive")
    return float(dx * dy)


# Liberty

@lru_cache(maxsize=8)
def _parse(stamp: tuple[str, int, int], full_names: tuple[str, ...]):
    """The parsed library group, keeping only cells in `full_names`."""
    from liberty.parser import LibertyParser

    path = Path(stamp[0])
    text = _read_liberty_text(path)
    parser = LibertyParser()
    wanted = set(full_names)
    parser.set_cell_name_filter(lambda name: _s(name) in wanted)
    try:
        lib = parser.parse_liberty(text)
    except Exception as e:  # liberty-parser raises its own error types and AssertionErrors
        raise KitError(f"cannot parse Liberty {path}: {e}") from e
    if lib.group_name != "library":
        raise KitError(f"{path}: top group is {lib.group_name!r}, not library")
    return lib


def _s(value) -> str:
    """A Liberty string value (EscapedString or bare word) as str."""
    return str(getattr(value, "value", value))


def _one(group, key: str, where: str):
    vals = group.get_attributes(key)
    if len(vals) != 1:
        raise KitError(f"{where}: expected one {key}, found {len(vals)}")
    return vals[0]


def _opt(group, key: str, where: str):
    vals = group.get_attributes(key)
    if len(vals) > 1:
        raise KitError(f"{where}: {key} given {len(vals)} times")
    return vals[0] if vals else None


def _num(value, key: str, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        try:
            return float(_s(value))
        except (TypeError, ValueError):
            raise KitError(f"{where}: {key} is {value!r}, not a number") from None
    return float(value)


def _str(value, key: str, where: str) -> str:
    s = _s(value)
    if not isinstance(s, str) or not s:
        raise KitError(f"{where}: {key} is {value!r}, not a string")
    return s


def _floats(group, key: str, where: str) -> list[float]:
    """A one-line index_1/index_2 string as floats."""
    val = _one(group, key, where)
    if isinstance(val, list):
        if len(val) != 1:
            raise KitError(f"{where}: {key} has {len(val)} strings, expected one")
        val = val[0]
    text = _s(val)
    try:
        out = [float(x) for x in text.split(",")]
    except ValueError:
        raise KitError(f"{where}: {key} {text!r} is not a list of numbers") from None
    if not out or any(b <= a for a, b in zip(out, out[1:])):
        raise KitError(f"{where}: {key} {text!r} is not strictly increasing")
    return out


def _header(lib, where: str) -> dict:
    h: dict = {"library": _str(lib.args[0], "library", where) if lib.args else None}
    if not h["library"]:
        raise KitError(f"{where}: library group has no name")
    for key in _HEADER_STRINGS:
        h[key] = _str(_one(lib, key, where), key, where)
    for key in _HEADER_NUMBERS:
        h[key] = _num(_one(lib, key, where), key, where)
    clu = _one(lib, "capacitive_load_unit", where)
    if not (isinstance(clu, list) and len(clu) == 2):
        raise KitError(f"{where}: capacitive_load_unit {clu!r} is not (value, unit)")
    h["capacitive_load_unit"] = {"value": _num(clu[0], "capacitive_load_unit", where),
                                 "unit": _str(clu[1], "capacitive_load_unit", where)}
    ocs = lib.get_groups("operating_conditions")
    if not ocs:
        raise KitError(f"{where}: no operating_conditions")
    h["operating_conditions"] = []
    for oc in ocs:
        w = f"{where} operating_conditions {oc.args}"
        if len(oc.args) != 1:
            raise KitError(f"{w}: expected one name")
        h["operating_conditions"].append({
            "name": _s(oc.args[0]),
            "process": _num(_one(oc, "process", w), "process", w),
            "voltage": _num(_one(oc, "voltage", w), "voltage", w),
            "temperature": _num(_one(oc, "temperature", w), "temperature", w),
            "tree_type": _str(_one(oc, "tree_type", w), "tree_type", w),
        })
    if h["default_operating_conditions"] not in [o["name"] for o in h["operating_conditions"]]:
        raise KitError(f"{where}: default_operating_conditions {h['default_operating_conditions']!r} "
                       "names no operating_conditions group")
    vmap = []
    for vm in lib.get_attributes("voltage_map"):
        if not (isinstance(vm, list) and len(vm) == 2):
            raise KitError(f"{where}: voltage_map {vm!r} is not (name, value)")
        vmap.append([_str(vm[0], "voltage_map", where), _num(vm[1], "voltage_map", where)])
    if not vmap:
        raise KitError(f"{where}: no voltage_map")
    h["voltage_map"] = vmap
    return h


def arc_key(timing, pin_name: str, where: str) -> str:
    """Base key of a timing arc: RELATED_PIN->PIN[/when][:timing_type].

    `:timing_type` is added for every arc that is not `combinational`; the kits hold
    several arcs with the same related pin and `when` that differ only in it
    (three_state_enable / three_state_disable, and hdll's _rise/_fall variants).
    """
    rel = _str(_one(timing, "related_pin", where), "related_pin", where)
    if len(rel.split()) != 1:
        raise KitError(f"{where}: related_pin {rel!r} names more than one pin")
    when = _opt(timing, "when", where)
    ttype = _opt(timing, "timing_type", where)
    key = f"{rel}->{pin_name}"
    if when is not None:
        key += f"/{_str(when, 'when', where)}"
    if ttype is not None and _s(ttype) != "combinational":
        key += f":{_str(ttype, 'timing_type', where)}"
    return key


def _timings(pin, pin_name: str, where: str) -> dict:
    """{key: timing group} for the timing groups of an output pin, in file order.

    Where arcs share a base key (hd mux2i_1 has S->Y twice, once per timing_sense and
    without `when`), each of them gets `~timing_sense` appended. A key still shared raises.
    """
    arcs = [(arc_key(t, pin_name, where), t) for t in pin.get_groups("timing")]
    bases = [k for k, _ in arcs]
    out = {}
    for base, timing in arcs:
        key = base
        if bases.count(base) > 1:
            sense = _opt(timing, "timing_sense", where)
            if sense is None:
                raise KitError(f"{where}: {bases.count(base)} timing arcs {base!r}, one without timing_sense")
            key = f"{base}~{_str(sense, 'timing_sense', where)}"
        if key in out:
            raise KitError(f"{where}: two timing arcs with key {key!r}")
        out[key] = timing
    return out


def _cell_facts(kit: str, lib, short: str, where_lib: str) -> dict:
    full = f"{kit_info(kit)['prefix']}__{short}"
    cells = lib.get_groups("cell", full)
    if len(cells) != 1:
        raise KitError(f"cell {short!r} is not in {where_lib}" if not cells
                       else f"{where_lib}: cell {full} defined {len(cells)} times")
    cell = cells[0]
    where = f"{where_lib} cell {full}"
    out: dict = {
        "name": full,
        "area": area(kit, short),
        "liberty_area": _num(_one(cell, "area", where), "area", where),
        "cell_footprint": _str(_one(cell, "cell_footprint", where), "cell_footprint", where),
        "pins": [],
        "pg_pins": [],
        "arcs": {},
    }
    for pg in cell.get_groups("pg_pin"):
        w = f"{where} pg_pin {pg.args}"
        if len(pg.args) != 1:
            raise KitError(f"{w}: expected one name")
        d = {"name": _s(pg.args[0]),
             "pg_type": _str(_one(pg, "pg_type", w), "pg_type", w),
             "voltage_name": _str(_one(pg, "voltage_name", w), "voltage_name", w)}
        rb = _opt(pg, "related_bias_pin", w)
        if rb is not None:
            d["related_bias_pin"] = _str(rb, "related_bias_pin", w)
        out["pg_pins"].append(d)
    if not out["pg_pins"]:
        raise KitError(f"{where}: no pg_pin")
    for pin in cell.get_groups("pin"):
        w = f"{where} pin {pin.args}"
        if len(pin.args) != 1:
            raise KitError(f"{w}: expected one name")
        name = _s(pin.args[0])
        direction = _str(_one(pin, "direction", w), "direction", w)
        if direction not in ("input", "output", "inout"):
            raise KitError(f"{w}: direction {direction!r} is not input/output/inout")
        d: dict = {"name": name, "direction": direction}
        for key in ("related_power_pin", "related_ground_pin"):
            v = _opt(pin, key, w)
            if v is not None:
                d[key] = _str(v, key, w)
        for key in ("max_transition", "max_capacitance"):
            v = _opt(pin, key, w)
            if v is not None:
                d[key] = _num(v, key, w)
        if direction == "input":
            cap = _opt(pin, "capacitance", w)
            if cap is not None:
                d["kit_capacitance"] = _num(cap, "capacitance", w)  # comparison only
        else:
            d["function"] = _str(_one(pin, "function", w), "function", w)
            ts = _opt(pin, "three_state", w)
            if ts is not None:
                d["three_state"] = _str(ts, "three_state", w)
                cap = _opt(pin, "capacitance", w)
                if cap is not None:
                    d["capacitance"] = _num(cap, "capacitance", w)  # a pin fact of a three-state output
            for key, timing in _timings(pin, name, w).items():
                tw = f"{w} timing {key}"
                table = None
                for tname in ("cell_rise", "cell_fall"):  # cell_rise; cell_fall only where there is none
                    groups = timing.get_groups(tname)
                    if len(groups) > 1:
                        raise KitError(f"{tw}: {len(groups)} {tname} tables")
                    if groups:
                        table = groups[0]
                        break
                if table is None:
                    raise KitError(f"{tw}: neither cell_rise nor cell_fall")
                tw = f"{tw} {table.group_name}"
                out["arcs"][key] = [_floats(table, "index_1", tw), _floats(table, "index_2", tw)]
        out["pins"].append(d)
    if not any(p["direction"] == "output" for p in out["pins"]):
        raise KitError(f"{where}: no output pin")
    if not out["arcs"]:
        raise KitError(f"{where}: no timing arcs")
    return out


def facts_from_file(kit: str, lib_path: str | Path, cells=CELLS) -> dict:
    """Facts of `cells` read from the Liberty file `lib_path` of `kit` (no cache)."""
    path = Path(lib_path)
    if not path.is_file():
        raise KitError(f"Liberty {path} is not on this machine")
    full = tuple(f"{kit_info(kit)['prefix']}__{c}" for c in cells)
    lib = _parse(_stamp(path), full)
    where = str(path)
    return {
        "kit": kit,
        "header": _header(lib, where),
        "cells": {c: _cell_facts(kit, lib, c, where) for c in cells},
    }


def _source_record(path: Path) -> dict:
    p, mtime_ns, size = _stamp(path)
    return {"path": p, "mtime_ns": mtime_ns, "size": size}


def facts(kit: str, corner: str, build: str | Path = "build") -> dict:
    """Facts of the kit Liberty at `corner` for CELLS, cached at build/kit/{kit}_{corner}.json.

    The Liberty is parsed once (hd ~10 s, hdll gzip ~13 s). The cache records the Liberty
    and LEF path, mtime and size, the cell list and FACTS_SCHEMA; it is rebuilt when any
    of these change. A cache that cannot be read raises (delete it to rebuild).

    Keys: schema, kit, corner, sources{liberty, lef}, cells_list, header{...}, cells{short: {...}}.
    """
    lib = liberty_path(kit, corner)
    lef = lef_path(kit)
    sources = {"liberty": _source_record(lib), "lef": _source_record(lef)}
    cache = Path(build) / "kit" / f"{kit}_{corner}.json"
    if cache.exists():
        try:
            data = json.loads(cache.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            raise KitError(f"facts cache {cache} cannot be read ({e}); delete it to rebuild") from e
        if not isinstance(data, dict) or not {"schema", "sources", "cells_list", "header", "cells"} <= data.keys():
            raise KitError(f"facts cache {cache} is garbled (missing keys); delete it to rebuild")
        if (data["schema"] == FACTS_SCHEMA and data["sources"] == sources
                and data["cells_list"] == list(CELLS)):
            if set(data["cells"]) != set(CELLS):
                raise KitError(f"facts cache {cache} is garbled (cells do not match cells_list)")
            return data
    data = {"schema": FACTS_SCHEMA, "kit": kit, "corner": corner, "sources": sources,
            "cells_list": list(CELLS)}
    data.update({k: v for k, v in facts_from_file(kit, lib, CELLS).items() if k != "kit"})
    cache.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=cache.parent, prefix=cache.name, suffix=".tmp")
    with os.fdopen(fd, "w", encoding="utf-8") as fh:
        json.dump(data, fh, indent=1)
        fh.write("\n")
    os.chmod(tmp, 0o644)
    os.replace(tmp, cache)
    return data


def kit_tables(kit: str, corner: str, cell: str) -> dict:
    """The kit's own cell_rise/cell_fall/rise_transition/fall_transition tables per arc.

    FOR PRINTING DIFFERENCES AGAINST THE KIT ONLY. These are the kit's numbers, not
    udtwin's: nothing written by udtwin (Liberty, datasheets, facts) may take values
    from here.

    Returns {arc key: {table name: {"index_1": [...], "index_2": [...], "values": [[...]]}}};
    a scalar table has no index lists and a 1x1 `values`.
    """
    full = lib_cell(kit, cell)
    path = liberty_path(kit, corner)
    names = tuple(f"{kit_info(kit)['prefix']}__{c}" for c in CELLS) if cell in CELLS else (full,)
    lib = _parse(_stamp(path), names)  # same parse as facts() for the project's cells
    cells = lib.get_groups("cell", full)
    if len(cells) != 1:
        raise KitError(f"cell {cell!r} is not in {path}")
    out: dict = {}
    for pin in cells[0].get_groups("pin"):
        name = _s(pin.args[0])
        w = f"{path} cell {full} pin {name}"
        for key, timing in _timings(pin, name, w).items():
            arc = out.setdefault(key, {})
            for tname in _TABLES:
                groups = timing.get_groups(tname)
                if len(groups) > 1:
                    raise KitError(f"{w} {key}: {len(groups)} {tname} tables")
                if not groups:
                    continue
                g, tw = groups[0], f"{w} {key} {tname}"
                t = {}
                for ix in ("index_1", "index_2"):
                    if g.get_attributes(ix):
                        t[ix] = _floats(g, ix, tw)
                try:
                    import numpy as np
                    t["values"] = np.atleast_2d(g.get_array("values")).tolist()
                except Exception as e:
                    raise KitError(f"{tw}: values cannot be read: {e}") from e
                shape = (len(t.get("index_1", [0])), len(t.get("index_2", [0])))
                if (len(t["values"]), len(t["values"][0])) != shape:
                    raise KitError(f"{tw}: values are {len(t['values'])}x{len(t['values'][0])}, "
                                   f"index grid is {shape[0]}x{shape[1]}")
                arc[tname] = t
    if not out:
        raise KitError(f"{path} cell {full}: no timing arcs")
    return out
