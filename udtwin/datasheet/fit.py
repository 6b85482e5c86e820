"""I-V sweeps of a twin in one ngspice process: every distinct device alone, I_D against V_GS at
V_DS = V_DD and against V_DS at V_GS = V_DD, fitted to the square law and to the velocity-saturated
line; and the cell's own output current against its output voltage in given input states."""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..char import netlist, spice
from ..char.run import deck_common
from ..char.view import Job, cell_view, netlist_path
from ..errors import UdtwinError
from ..verify.split import cell_devices

# both fits take V_GS from half the supply to the supply
FIT_LOW, FIT_HIGH = 0.5, 1.0
STEP_V = 0.01
# a sweep whose current anywhere in the fit range is at or below this does not conduct
CONDUCTS_A = 1e-9
DROPPED_KEYS = ("m", "mult")


class FitError(UdtwinError):
    """A sweep that cannot be fitted or read: no figure is written in its place."""


@dataclass(frozen=True)
class Device:
    """One device after merging its fingers: the fingers share model, w, l, gate, body, the pair of
    channel nodes and every other instance key."""
    names: tuple
    model: str
    w: float             # um, of one finger
    l: float             # um
    m: float             # fingers times each one's multiplicity
    gate: str
    ends: tuple          # the channel's two nodes, sorted
    body: str
    params: tuple        # ((key, value), ...) as written, m and mult left out

    @property
    def polarity(self) -> str:
        return "n" if "nfet" in self.model.removeprefix(netlist.MODEL_PREFIX) else "p"

    @property
    def width(self) -> float:
        return self.w * self.m

    @property
    def kind(self) -> tuple:
        """What makes two devices the same in a sweep."""
        return (self.model, self.w, self.l, self.m, self.params)


def merge(devices: list[netlist.Device]) -> list[Device]:
    """The netlist's devices with the fingers of each transistor merged, in the order first written."""
    groups: dict[tuple, list] = {}
    for d in devices:
        drain, gate, source, body = d.nodes
        params = tuple(sorted((k, v) for k, v in d.extra.items() if k not in DROPPED_KEYS))
        key = (d.model, d.w, d.l, gate, tuple(sorted((drain, source))), body, params)
        groups.setdefault(key, []).append(d)
    return [Device(tuple(d.name for d in found), model, w, l_, sum(d.m for d in found), gate, ends, body, params)
            for (model, w, l_, gate, ends, body, params), found in groups.items()]


def kinds(devices: list[Device]) -> list[tuple]:
    out = []
    for d in devices:
        if d.kind not in out:
            out.append(d.kind)
    return out


def kind_name(kind: tuple) -> str:
    model, w, l_, m, _ = kind
    return f"{model.removeprefix(netlist.MODEL_PREFIX)} W={w * m:g} um (m={m:g} x {w:g}) L={l_:g} um"


# the fits

def _window(v: np.ndarray, i: np.ndarray, low: float, high: float, what: str) -> tuple[np.ndarray, np.ndarray]:
    if v.shape != i.shape or v.ndim != 1 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise FitError(f"{what}: the sweep is garbled ({v.shape} voltages, {i.shape} currents)")
    keep = (v >= low - 1e-9) & (v <= high + 1e-9)
    if keep.sum() < 3:
        raise FitError(f"{what}: {int(keep.sum())} points between {low:g} and {high:g} V, three at least are needed")
    if np.min(i[keep]) <= CONDUCTS_A:
        raise FitError(f"{what}: the device does not conduct between {low:g} and {high:g} V "
                       f"(least current {np.min(i[keep]):.3g} A)")
    return v[keep], i[keep]


def residual(model: np.ndarray, measured: np.ndarray, top: float) -> float:
    """The RMS of a fit's error over its range, as a share of the swept current at the supply."""
    return float(np.sqrt(np.mean((model - measured) ** 2)) / top)


def square_law(vgs: np.ndarray, ids: np.ndarray, low: float, high: float, what: str = "sweep") -> dict:
    """V_T (V) and k (A/V^2) of I_D = k/2 (V_GS - V_T)^2, from the straight line of sqrt(I_D)
    against V_GS between low and high; magnitudes, so a pfet's sweep is given as V_SG and I_SD."""
    v, i = _window(vgs, ids, low, high, what)
    slope, intercept = np.polyfit(v, np.sqrt(i), 1)
    if slope <= 0:
        raise FitError(f"{what}: the current falls as V_GS rises between {low:g} and {high:g} V")
    vt, k = -intercept / slope, 2 * slope ** 2
    model = k / 2 * np.clip(v - vt, 0, None) ** 2
    return {"vt": float(vt), "k": float(k), "residual": residual(model, i, i[-1])}


def velocity(vgs: np.ndarray, ids: np.ndarray, width_um: float, low: float, high: float, what: str = "sweep") -> dict:
    """V_T (V) and kappa (A/V per um of width) of I_D = kappa W (V_GS - V_T), the straight line of
    I_D against V_GS between low and high."""
    v, i = _window(vgs, ids, low, high, what)
    slope, intercept = np.polyfit(v, i, 1)
    if slope <= 0:
        raise FitError(f"{what}: the current falls as V_GS rises between {low:g} and {high:g} V")
    vt = -intercept / slope
    return {"vt": float(vt), "kappa": float(slope / width_um), "residual": residual(slope * v + intercept, i, i[-1])}


def square_law_output(vds: np.ndarray, ids: np.ndarray, vdd: float, fit: dict) -> float:
    """The square law's residual against I_D over V_DS at V_GS = V_DD: linear below V_DD - V_T,
    saturated above."""
    over = vdd - fit["vt"]
    if over <= 0:
        raise FitError(f"V_T {fit['vt']:.3f} V is not below the supply {vdd:g} V")
    v = np.clip(vds, 0, over)
    model = fit["k"] / 2 * (2 * over * v - v ** 2)
    return residual(model, ids, float(ids[np.argmax(vds)]))


def fit_device(sweep: dict, width_um: float, vdd: float, what: str) -> dict:
    """Both fits of one device's sweeps, with their residuals and the swept current at V_DD."""
    vgs, igs = np.asarray(sweep["vgs"]), np.asarray(sweep["id_gs"])
    low, high = FIT_LOW * vdd, FIT_HIGH * vdd
    square = square_law(vgs, igs, low, high, what)
    square["residual_vds"] = square_law_output(np.asarray(sweep["vds"]), np.asarray(sweep["id_ds"]), vdd, square)
    return {"square": square, "velocity": velocity(vgs, igs, width_um, low, high, what),
            "i_on": float(igs[np.argmin(abs(vgs - vdd))]), "range": [low, high]}


# the run

def sweep_points(vdd: float) -> np.ndarray:
    return np.linspace(0.0, vdd, int(round(vdd / STEP_V)) + 1)


def _column(path: Path, vector: str, count: int) -> np.ndarray:
    w = spice.read_wrdata(path)
    if vector not in w:
        raise FitError(f"{path}: no column {vector} (columns {', '.join(w)})")
    values = w[vector]
    if values.size != count or not np.all(np.isfinite(values)):
        raise FitError(f"{path}: {values.size} values of {vector} where the sweep has {count}")
    return values


def input_rise(arc, edge: str) -> bool:
    """The related pin's edge: an enable or disable is made by one input edge whatever the output does."""
    if arc.three_state:
        return arc.timing_sense == "positive_unate"
    return (edge == "rise") == (arc.timing_sense == "positive_unate")


def final_levels(arc, edge: str) -> dict[str, int]:
    """Every input's level at the end of an arc's edge: its side state and the related pin's final level."""
    return {**dict(arc.side), arc.related_pin: int(input_rise(arc, edge))}


def final_states(view) -> list[dict]:
    """The input states of the output sweeps: one for each distinct final state of an arc and edge
    that drives its output (a three_state_disable releases it and has none)."""
    out: list[dict] = []
    for arc in view.arcs:
        if arc.timing_type == "three_state_disable":
            continue
        for edge in arc.edges:
            levels = final_levels(arc, edge)
            if all(st["logic"] != levels for st in out):
                out.append({"id": f"o{len(out)}", "logic": levels,
                             "levels": {pin: view.vdd * levels[pin] for pin in view.inputs}})
    return out


def run_iv(kit: str, corner: str, kind: str, cell: str, root: Path, build: Path) -> dict:
    """Every distinct device of the twin swept alone, and the cell's output current swept from 0 to
    V_DD in each final state of its arcs (final_states), in one ngspice process; each device
    fitted. Currents are magnitudes, a pfet's sweep taken as V_SG and V_SD."""
    job = Job(kit, corner, kind, cell)
    view = cell_view(job, build, root)
    states = final_states(view)
    devices = merge(cell_devices(netlist_path(job, root), kind))
    vdd = view.vdd
    swept = kinds(devices)
    rows = []
    for n, k in enumerate(swept):
        model, w, l_, m, params = k
        sign = 1 if "nfet" in model else -1
        rows.append({"id": f"d{n}", "names": ", ".join("+".join(d.names) for d in devices if d.kind == k),
                     "rail": 0 if sign > 0 else vdd, "on": sign * vdd, "step": sign * STEP_V, "model": model,
                     "params": " ".join([f"w={w!r}", f"l={l_!r}", f"m={m:g}"] + [f"{a}={b}" for a, b in params])})
    folder = build / "runs" / "datasheet" / kit / corner / kind / cell
    deck = spice.render("iv.sp.j2", devices=rows, states=states, step=STEP_V, **deck_common(job, view, root))
    _, seconds, seen = spice.run(deck, folder, "iv", marker="UDTWIN_IV")
    where = f"(deck {folder / 'iv.sp'}, log {folder / 'iv.log'})"
    wanted = [f"{r['id']}_{part}" for r in rows for part in ("gs", "ds")] + [s["id"] for s in states]
    missing = [w for w in wanted if ("UDTWIN_IV", w) not in seen]
    if missing:
        raise FitError(f"{view.lib_cell}: sweeps {', '.join(missing)} never reported {where}")
    volts = sweep_points(vdd)
    fits, sweeps = {}, {}
    for r, k in zip(rows, swept):
        what = f"{view.lib_cell} {kind_name(k)}"
        try:
            sweep = {"vgs": volts.tolist(),
                     "id_gs": (-np.sign(r["on"]) * _column(folder / f"{r['id']}_gs.txt", f"i(vdrain_{r['id']})",
                                                          volts.size)).tolist(),
                     "vds": volts.tolist(),
                     "id_ds": (-np.sign(r["on"]) * _column(folder / f"{r['id']}_ds.txt", f"i(vdrain_{r['id']})",
                                                          volts.size)).tolist()}
            fits[r["id"]] = fit_device(sweep, k[1] * k[3], vdd, what)
        except (FitError, spice.SpiceError) as e:
            raise FitError(f"{e} {where}") from None
        sweeps[r["id"]] = sweep
    outputs = []
    for st in states:
        current = _column(folder / f"{st['id']}.txt", f"i(vout_{view.out.lower()})", volts.size)
        # i(vout) runs from the output into the source: the current the cell drives out of its pin
        outputs.append({"id": st["id"], "logic": st["logic"], "vout": volts.tolist(), "current": current.tolist()})
    record = {"lib_cell": view.lib_cell, "kit": kit, "vdd": vdd, "temp": view.temp, "seconds": round(seconds, 3),
              "range": [FIT_LOW * vdd, FIT_HIGH * vdd],
              "kinds": [{"id": r["id"], "model": k[0], "w": k[1], "l": k[2], "m": k[3], "width": k[1] * k[3],
                         "name": kind_name(k), "devices": r["names"]} for r, k in zip(rows, swept)],
              "devices": [{"names": list(d.names), "model": d.model, "w": d.w, "l": d.l, "m": d.m, "gate": d.gate,
                           "ends": list(d.ends), "body": d.body, "polarity": d.polarity,
                           "kind": f"d{swept.index(d.kind)}"} for d in devices],
              "fits": fits, "sweeps": sweeps, "outputs": outputs}
    return record


def write_record(path: Path, record: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, separators=(",", ":")))
