"""Receiver replay: a driver into the real receiver, then into a capacitor switching from
receiver_capacitance1 to receiver_capacitance2 at the 50 % crossing."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..char import kits, spice
from ..char.measure import Thresholds, crossing
from ..char.plan import T0
from ..char.view import Job, cell_view, netlist_path
from ..errors import UdtwinError
from ..liberty.read import load_library
from .result import Item, within

DRIVER, RECEIVER = "nand3b_1", "inv_8"
DRIVER_PIN, DRIVER_SIDE = "B", {"A_N": 0, "C": 1}
TIME_REL, TIME_ABS_NS = 0.05, 0.002
STEPS = 400


class ReplayError(UdtwinError):
    """A replay that cannot be decided."""


@dataclass
class Outcome:
    kit: str
    edge: str            # the driver output's (= receiver input's) edge
    slew_in: float       # ns, driver input (table convention)
    slew_rcv: float      # ns, what the receiver saw (table convention)
    c1: float            # pF
    c2: float
    real: tuple[float, float]    # driver delay, transition (ns)
    replay: tuple[float, float]

    @property
    def ok(self) -> bool:
        return all(within(q, r, TIME_REL, TIME_ABS_NS)[0] for r, q in zip(self.real, self.replay))

    def item(self) -> Item:
        (dr, sr), (dq, sq) = self.real, self.replay
        return Item(self.ok, f"replay {self.kit} {DRIVER} {DRIVER_PIN}->Y into {RECEIVER}.A {self.edge}: "
                             f"receiver slew {self.slew_rcv * 1e3:.2f} ps, C1 {self.c1 * 1e3:.3f} fF, "
                             f"C2 {self.c2 * 1e3:.3f} fF; driver delay real {dr * 1e3:.2f} ps, "
                             f"replay {dq * 1e3:.2f} ps; transition real {sr * 1e3:.2f} ps, "
                             f"replay {sq * 1e3:.2f} ps (limit 5 % or 2 ps)")


def pin_receiver(lib_path: Path, lib_cell: str, pin: str) -> dict[str, tuple[list[float], list[float]]]:
    """receiver_capacitance{1,2}_{rise,fall} of a pin as written: name -> (index_1, values)."""
    lib = load_library(lib_path)
    if lib.error:
        raise ReplayError(lib.error)
    cells = [c for c in lib.root.sub("cell") if c.args and c.args[0] == lib_cell]
    if len(cells) != 1:
        raise ReplayError(f"{lib_path}: cell {lib_cell} written {len(cells)} times")
    pins = [p for p in cells[0].sub("pin") if pin in p.args]
    groups = [g for p in pins for g in p.sub("receiver_capacitance")]
    if len(groups) != 1:
        raise ReplayError(f"{lib_path}: {lib_cell}.{pin} has {len(groups)} receiver_capacitance groups")
    out = {}
    for g in groups[0].groups:
        idx, _ = g.numbers("index_1")
        val, _ = g.numbers("values")
        if len(idx) != 1 or len(val) != 1 or len(idx[0]) != len(val[0]):
            raise ReplayError(f"{g.where()}: {g.kind} is not a one-row table")
        out[g.kind] = (idx[0], val[0])
    for n in ("1", "2"):
        for e in ("rise", "fall"):
            if f"receiver_capacitance{n}_{e}" not in out:
                raise ReplayError(f"{lib_path}: {lib_cell}.{pin} has no receiver_capacitance{n}_{e}")
    return out


def lookup(table: tuple[list[float], list[float]], slew: float) -> float:
    """Linear in the slew axis; a slew outside the axis cannot be decided."""
    idx, val = table
    if not idx[0] <= slew <= idx[-1]:
        raise ReplayError(f"slew {slew} ns lies outside the table's {idx[0]} .. {idx[-1]} ns")
    return float(np.interp(slew, idx, val))


def _simulate(kit: str, corner: str, root: Path, build: Path, folder: Path, name: str, edge: str, slew: float,
              real: bool, c1: float = 0.0, c2: float = 0.0, kind: str = "plain") -> tuple[float, float]:
    """(driver delay, driver output transition = the receiver's input transition), ns, table convention."""
    view = cell_view(Job(kit, corner, kind, DRIVER), build, root)
    rview = cell_view(Job(kit, corner, kind, RECEIVER), build, root)
    th: Thresholds = view.th
    vdd = th.vdd
    rising = edge == "rise"                      # driver output edge; B is negative_unate here
    T = th.ramp_time(slew * 1e-9)
    a, b = (vdd, 0.0) if rising else (0.0, vdd)
    t0 = T0
    inputs = {DRIVER_PIN: f"0 {a} {t0:.6e} {a} {t0 + T:.6e} {b} 1 {b}"}
    for p, lv in DRIVER_SIDE.items():
        inputs[p] = f"0 {vdd * lv} 1 {vdd * lv}"
    dports = [p.lower() for p in view.ports]
    rports = ["y" if p == "A" else "z" if p == "Y" else p.lower() for p in rview.ports]
    tstop = t0 + T + 3e-9
    deck = spice.render("replay.sp.j2", driver=view.lib_cell, receiver=rview.lib_cell, real=real, kit=kit,
                        corner=corner, model_lines=spice.model_lines(corner), temp=view.temp, vdd=vdd,
                        driver_netlist=str(netlist_path(Job(kit, corner, kind, DRIVER), root).resolve()),
                        receiver_netlist=str(netlist_path(Job(kit, corner, kind, RECEIVER), root).resolve()),
                        driver_inputs=inputs, driver_ports=dports, receiver_ports=rports,
                        receiver_load=rview.index_2[0] * 1e-12,
                        c_lo=(c1 if rising else c2) * 1e-12, c_hi=(c2 if rising else c1) * 1e-12,
                        tstep=tstop / STEPS, tstop=tstop, tmax=tstop / STEPS, out=f"{name}.txt",
                        related=DRIVER_PIN)
    spice.run(deck, folder, name)
    w = spice.read_wrdata(folder / f"{name}.txt")
    t, vin, vy = w["time"], w[f"v({DRIVER_PIN.lower()})"], w["v(y)"]
    lo, hi = th.slew_lower_pct / 100 * vdd, th.slew_upper_pct / 100 * vdd
    tin = crossing(t, vin, vdd / 2, not rising)
    tout = crossing(t, vy, vdd / 2, rising, after=t0)
    t_lo = crossing(t, vy, lo if rising else hi, rising, after=t0)
    t_hi = crossing(t, vy, hi if rising else lo, rising, after=t0)
    tr = (t_hi - t_lo) / th.derate * 1e9
    return (tout - tin) * 1e9, tr


def run(kit: str, corner: str, lib_path: Path, root: Path = Path("."), build: Path = Path("build"),
        slew: float | None = None, kind: str = "plain") -> list[Outcome]:
    folder = build / "runs" / "replay" / kit / corner / kind
    folder.mkdir(parents=True, exist_ok=True)
    rcv = pin_receiver(lib_path, kits.lib_cell(kit, RECEIVER), "A")
    view = cell_view(Job(kit, corner, kind, DRIVER), build, root)
    s_in = slew if slew is not None else view.index_1[len(view.index_1) // 2]
    out = []
    for edge in ("rise", "fall"):
        d_real, s_real = _simulate(kit, corner, root, build, folder, f"real_{edge}", edge, s_in, True, kind=kind)
        c1 = lookup(rcv[f"receiver_capacitance1_{edge}"], s_real)
        c2 = lookup(rcv[f"receiver_capacitance2_{edge}"], s_real)
        d_rep, s_rep = _simulate(kit, corner, root, build, folder, f"replay_{edge}", edge, s_in, False, c1, c2, kind)
        out.append(Outcome(kit, edge, s_in, s_real, c1, c2, (d_real, s_real), (d_rep, s_rep)))
    return out
