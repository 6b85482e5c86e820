"""The test design: mapped by Yosys with ABC to a written library, every written kind on a timed
path (an instance of its own where ABC did not choose it), and timed by OpenSTA."""
from __future__ import annotations

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from ..char import kits
from ..errors import UdtwinError
from ..liberty.read import load_library

ROOT = Path(__file__).resolve().parents[2]
CORE = "udtwin_test"
TOP = "udtwin_top"
# ABC cannot map with the six twins alone: it needs a buffer and a two-input NAND
NEEDED = ("buf_1", "nand2_1")
THREE_STATE = "ebufn_2"
TIME_LIMIT_S = 600          # turns a hang of Yosys or OpenSTA into a failure


class DesignError(UdtwinError):
    """A mapping or timing run that failed or cannot be read."""


@dataclass
class Mapping:
    kit: str
    kind: str
    library: Path
    written: list[str]                    # short names of the library's cells
    chosen: dict[str, int] = field(default_factory=dict)      # ABC's own choice, cells a kind
    counts: dict[str, int] = field(default_factory=dict)      # the mapped design, cells a kind
    added: list[str] = field(default_factory=list)            # kinds given an instance of their own
    absent: list[str] = field(default_factory=list)           # kinds the library does not hold
    netlist: Path | None = None
    paths: list[dict] = field(default_factory=list)


def written_cells(library: Path) -> dict[str, list[tuple[str, str]]]:
    """{short cell name: [(pin, direction), ...]} of a written library."""
    lib = load_library(library)
    if lib.error:
        raise DesignError(lib.error)
    out = {}
    for cell in lib.root.sub("cell"):
        name = cell.args[0] if cell.args else ""
        short = name.split("__", 1)[-1]
        out[short] = [(p.args[0], p.text("direction")) for p in cell.sub("pin") if p.args]
    return out


def run(cmd: list[str], cwd: Path, log: Path, limit_s: float = TIME_LIMIT_S) -> str:
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=limit_s, env=env)
    except FileNotFoundError:
        raise DesignError(f"{cmd[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"{' '.join(cmd)} did not end within {limit_s:g} s (log {log})") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise DesignError(f"{' '.join(cmd)} exited {done.returncode} (log {log}): {' | '.join(tail)}")
    return done.stdout + done.stderr


def opensta(tcl: Path, log: Path) -> str:
    """OpenSTA on a Tcl script in its folder; an exit other than 0, or a Warning or Error line, fails."""
    text = run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], tcl.parent, log)
    noise = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if noise:
        raise DesignError(f"OpenSTA on {tcl.name}: {noise[0].strip()} (log {log})")
    return text


def netlist_cells(netlist: Path, kit: str) -> dict[str, int]:
    """Cells a kind in a mapped netlist, read from its instance lines."""
    prefix = kits.kit_info(kit)["prefix"] + "__"
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", netlist.read_text(), re.M):
        name = m.group(1)
        if name in ("module", "input", "output", "wire", "assign"):
            continue
        if not name.startswith(prefix):
            raise DesignError(f"{netlist}: instance of {name}, which is no cell of {prefix.rstrip('_')}")
        short = name[len(prefix):]
        counts[short] = counts.get(short, 0) + 1
    return counts


def extras(kit: str, cells: dict[str, list[tuple[str, str]]], kinds: list[str]) -> str:
    """A top module around the core with one instance of each kind of `kinds`, its inputs on the
    core's inputs in turn and its output a port of its own."""
    core_inputs = ["a", "b", "c", "d", "e", "f", "s", "en_n"]
    ports = ["input a, b, c, d, e, f, s, en_n", "output y_mux, y_aoi, y_oai, y_nandb, z", "output [7:0] y_fan"]
    lines = [f"  {CORE} core (.a(a), .b(b), .c(c), .d(d), .e(e), .f(f), .s(s), .en_n(en_n), .y_mux(y_mux), "
             ".y_aoi(y_aoi), .y_oai(y_oai), .y_nandb(y_nandb), .z(z), .y_fan(y_fan));"]
    for kind in kinds:
        pins = cells[kind]
        inputs = [p for p, d in pins if d == "input"]
        outputs = [p for p, d in pins if d == "output"]
        if len(outputs) != 1:
            raise DesignError(f"{kind}: {len(outputs)} outputs; a kind on its own has one")
        ports.append(f"output k_{kind}")
        wires = [f".{p}({core_inputs[n % len(core_inputs)]})" for n, p in enumerate(inputs)]
        wires.append(f".{outputs[0]}(k_{kind})")
        lines.append(f"  {kits.lib_cell(kit, kind)} u_{kind} ({', '.join(wires)});")
    return f"module {TOP} (\n  " + ",\n  ".join(ports) + "\n);\n" + "\n".join(lines) + "\nendmodule\n"


def yosys(lib: Path, kit: str, top: str, extra: Path | None, mapped: Path, folder: Path, has_ebufn: bool) -> str:
    defines = f"-DUDTWIN_EBUFN={kits.lib_cell(kit, THREE_STATE)}" if has_ebufn else ""
    script = Template((ROOT / "design" / "map.ys").read_text()).substitute(
        lib=lib.resolve(), defines=defines, core=ROOT / "design" / f"{CORE}.v",
        extra_read=f"read_verilog {extra.resolve()}" if extra else "", top=top, mapped=mapped.name)
    ys = folder / f"{mapped.stem}.ys"
    ys.write_text(script)
    return run(["yosys", "-q", "-l", f"{mapped.stem}.yosys.log", ys.name], folder, folder / f"{mapped.stem}.out")


def map_library(kit: str, kind: str, lib: Path, folder: Path) -> Mapping:
    """Map the core, then the core and an instance of each written kind that ABC left out."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = written_cells(lib)
    mapping = Mapping(kit, kind, lib, sorted(cells))
    missing = [c for c in NEEDED if c not in cells]
    if missing:
        raise DesignError(f"{lib}: no {', '.join(missing)}; ABC cannot map the design without a buffer and a "
                          "two-input NAND")
    has_ebufn = THREE_STATE in cells
    first = folder / "core.v"
    yosys(lib, kit, CORE, None, first, folder, has_ebufn)
    mapping.chosen = netlist_cells(first, kit)
    mapping.added = [c for c in kits.CELLS if c in cells and c not in mapping.chosen]
    mapping.absent = [c for c in kits.CELLS if c not in cells]
    extra = folder / "top_extra.v"
    extra.write_text(extras(kit, cells, mapping.added))
    mapped = folder / "mapped.v"
    yosys(lib, kit, TOP, extra, mapped, folder, has_ebufn)
    mapping.counts = netlist_cells(mapped, kit)
    unknown = sorted(set(mapping.counts) - set(cells))
    if unknown:
        raise DesignError(f"{mapped}: cells {', '.join(unknown)} are not in {lib}")
    mapping.netlist = mapped
    return mapping


def time_mapping(mapping: Mapping, folder: Path) -> list[dict]:
    """OpenSTA on the mapped netlist and its library: one worst path a path end, each with the
    kinds of cell on it. A warning or error in OpenSTA's log fails."""
    report = folder / "paths.json"
    tcl = folder / "time.tcl"
    tcl.write_text(f"set lib {mapping.library.resolve()}\nset netlist {mapping.netlist.resolve()}\nset top {TOP}\n"
                   f"set report {report.resolve()}\nsource {ROOT / 'sta' / 'design.tcl'}\n")
    report.unlink(missing_ok=True)
    opensta(tcl, folder / "sta.log")
    if not report.is_file():
        raise DesignError(f"OpenSTA wrote no {report} (log {folder / 'sta.log'})")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (json.JSONDecodeError, KeyError) as e:
        raise DesignError(f"{report}: unreadable ({e})") from None
    prefix = kits.kit_info(mapping.kit)["prefix"] + "__"
    paths = []
    for check in checks:
        points = check.get("source_path", [])
        kinds, seen = [], set()
        for p in points:
            cell = p.get("cell", "")
            if cell.startswith(prefix) and p.get("instance") not in seen:
                seen.add(p.get("instance"))
                kinds.append(cell[len(prefix):])
        arrival = points[-1]["arrival"] if points else None
        paths.append({"startpoint": check["startpoint"], "endpoint": check["endpoint"], "arrival_ns": arrival * 1e9
                      if arrival is not None else None, "kinds": kinds})
    if not paths:
        raise DesignError(f"{report}: no timed path")
    mapping.paths = paths
    return paths
