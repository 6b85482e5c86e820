"""A job and what it needs of the kit: one (kit, corner, netlist kind, cell) a job, seen as a
CellView of header, pins, supplies, grid and the arcs from the function."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import arcs as arcs_mod
from . import kits
from .arcs import Arc
from .measure import Thresholds

# Every library is written with slew_derate_from_library 1.0: a table transition is the time
# between the kit's own slew thresholds. OpenSTA's ccs_ceff and prima pass the raw threshold
# time to the next stage whatever the library's derate (probes/two_stage: hdll stage 2 came out
# 11-15 % fast with the kit's 0.75), so a kit index s is written as the same physical ramp,
# s * kit derate. Kits whose derate is already 1.0 (hd) are unchanged.
OWN_DERATE = 1.0

NETLIST_KINDS = {"plain": "netlist", "extracted": "extract"}     # kind: the command that writes it


@dataclass(frozen=True)
class Job:
    kit: str
    corner: str
    kind: str
    cell: str

    @property
    def name(self) -> str:
        return f"{self.kit}/{self.corner}/{self.kind}/{self.cell}"

    def table_path(self, build: Path) -> Path:
        return build / "tables" / self.corner / self.kind / self.kit / f"{self.cell}.json"


@dataclass(frozen=True)
class CellView:
    header: dict
    cell: dict
    inputs: list[str]
    out: str
    function: str
    three_state: str | None
    controls: list[str]
    arcs: list[Arc]
    kit_out_capacitance: float | None    # pF
    index_1: list[float]                 # ns
    index_2: list[float]                 # pF
    th: Thresholds
    vdd: float
    temp: float
    supplies: dict[str, float]
    lib_cell: str
    ports: list[str]


def refine(index: list[float]) -> list[float]:
    """The kit's points plus the arithmetic midpoint of every interval (every kit point stays)."""
    out = []
    for a, b in zip(index[:-1], index[1:]):
        out += [a, (a + b) / 2]
    return out + [index[-1]]


def kit_points(axis: list[float]) -> list[float]:
    """The kit's own points of an axis that `refine` made: its even positions."""
    if len(axis) < 3 or len(axis) % 2 == 0:
        raise ValueError(f"an axis of {len(axis)} points is not a refined kit axis")
    return list(axis[::2])


def netlist_path(job: Job, root: Path) -> Path:
    if job.kind not in NETLIST_KINDS:
        raise ValueError(f"netlist kind {job.kind!r} is not built; kinds: {', '.join(NETLIST_KINDS)}")
    path = root / "netlists" / job.kind / job.kit / f"{job.cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}: run `python3 -m udtwin {NETLIST_KINDS[job.kind]} --kits {job.kit} "
                                f"--cells {job.cell}`")
    return path


def cell_view(job: Job, build: Path, root: Path = Path(".")) -> CellView:
    """What a job needs of the kit: header, pins, pg_pins, grid and the arcs from the function."""
    facts = kits.facts(job.kit, job.corner, build=str(build))
    header = facts["header"]
    if job.cell not in facts["cells"]:
        kits.lib_cell(job.kit, job.cell)  # names a cell that is not in the kit
        raise ValueError(f"{job.cell}: not among the cells whose facts are cached ({sorted(facts['cells'])})")
    cell = facts["cells"][job.cell]
    pins = cell["pins"]
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    outputs = [p for p in pins if p["direction"] == "output"]
    if len(outputs) != 1:
        raise ValueError(f"{job.cell}: {len(outputs)} outputs; one output a cell is built so far")
    out = outputs[0]
    three_state = out.get("three_state")
    arcs = arcs_mod.pin_arcs(pins)[out["name"]]
    grids = list(cell["arcs"].values())
    if not grids:
        raise ValueError(f"{job.cell}: the kit has no delay table to take the index grid from")
    index_1, index_2 = grids[0]
    for grid in grids[1:]:
        if grid != [index_1, index_2]:
            raise ValueError(f"{job.cell}: the kit's arcs use different index grids")
    conditions = operating_conditions(header)
    vdd = float(conditions["voltage"])
    th = Thresholds(vdd=vdd,
                    slew_lower_pct=float(header["slew_lower_threshold_pct_rise"]),
                    slew_upper_pct=float(header["slew_upper_threshold_pct_rise"]),
                    input_pct=float(header["input_threshold_pct_rise"]),
                    output_pct=float(header["output_threshold_pct_rise"]),
                    derate=OWN_DERATE)
    kit_derate = float(header["slew_derate_from_library"])
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct",
                 "output_threshold_pct"):
        if float(header[f"{name}_rise"]) != float(header[f"{name}_fall"]):
            raise ValueError(f"{job.kit}: {name}_rise and _fall differ; one code path assumes equal")
    supplies = {}
    for pg in cell["pg_pins"]:
        supplies[pg["name"]] = vdd if pg["pg_type"] in ("primary_power", "nwell") else 0.0
    return CellView(header=header, cell=cell, inputs=inputs, out=out["name"], function=out["function"],
                    three_state=three_state, controls=["gpull", "lpull"] if three_state else [], arcs=arcs,
                    kit_out_capacitance=out.get("capacitance"),
                    index_1=refine([float(x) * kit_derate / OWN_DERATE for x in index_1]),
                    index_2=refine([float(x) for x in index_2]), th=th, vdd=vdd,
                    temp=float(conditions["temperature"]), supplies=supplies,
                    lib_cell=kits.lib_cell(job.kit, job.cell), ports=subckt_ports(netlist_path(job, root)))


def operating_conditions(header: dict) -> dict:
    """The kit's default operating conditions (the corner's voltage and temperature)."""
    for conditions in header["operating_conditions"]:
        if conditions["name"] == header["default_operating_conditions"]:
            return conditions
    raise ValueError(f"{header['library']}: default_operating_conditions {header['default_operating_conditions']} "
                     "not found")


def subckt_ports(path: Path) -> list[str]:
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise ValueError(f"{path}: no .subckt line")
