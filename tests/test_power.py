"""rise_power and fall_power of hd inv_8 and leakage_power of hd a21oi_2, each against a second ngspice
run of a copy of the committed netlist with a 0 V source on every device terminal. Reads build/lib/tt
and build/tables/tt; runs in a temporary folder."""
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pytest
from conftest import CASES, case

from udtwin.char import netlist, spice
from udtwin.char.measure import POINT_TOL_PCT, SETTLE_PCT, crossing
from udtwin.char.plan import PRINT_STEPS, R_BOUND, SELF_LOAD, SETTLE_RC, STEPS_PER_RUN, T0
from udtwin.char.view import subckt_ports
from udtwin.liberty import read

ROOT = Path(__file__).resolve().parents[1]
KIT = "hd"
ENERGY_CELL, ENERGY_ARC = "inv_8", ("A", "Y")
LEAK_CELL, LEAK_WHEN = "a21oi_2", "A1&!A2&!B1"
EDGES = ("rise", "fall")
ENERGY_REL = 0.01       # written less second way, as a share of the second way
LEAK_REL = 0.01
KCL_REL = 1e-3          # the charge at Y from the on-going and from the off-going devices
SUPPLIES = {"vgnd": 0.0, "vnb": 0.0, "vpb": 1.0, "vpwr": 1.0}   # share of the supply
RAILS = {"n": "VGND", "p": "VPWR"}
TERMINALS = "dgsb"
DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES / "spice"), str(spice.DECKS)]),
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def library_path(kit: str) -> Path:
    return ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"


def tables_path(kit: str, cell: str) -> Path:
    return ROOT / "build" / "tables" / "tt" / "plain" / kit / f"{cell}.json"


def agrees(written: float, second: float, rel: float) -> bool:
    return abs(written - second) <= rel * abs(second)


def off_by(written: float, second: float) -> str:
    return f"{(written - second) / abs(second) * 100:+.2f} %"


@dataclass(frozen=True)
class Header:
    vdd: float
    temp: float
    slew_lower: float     # fraction of the supply
    slew_upper: float
    derate: float

    def ramp(self, slew: float) -> float:
        """ns: full-swing time of the straight ramp whose table transition is `slew`"""
        return slew * self.derate / (self.slew_upper - self.slew_lower)


@functools.cache
def library(path: Path) -> read.Group:
    lib = read.load_library(path)
    assert lib.error is None, lib.error
    return lib.root


def header(path: Path) -> Header:
    root = library(path)
    setup = read.library_setup(root, thresholds=True)
    return Header(setup.vdd, root.number("nom_temperature"), setup.slew_lo["rise"], setup.slew_hi["rise"],
                  setup.derate)


def one_cell(path: Path, kit: str, cell: str) -> read.Group:
    name = f"sky130_fd_sc_{kit}__{cell}"
    found = [c for c in library(path).sub("cell") if c.args == [name]]
    assert len(found) == 1, f"{path}: {len(found)} cell groups {name}"
    return found[0]


def read_power(path: Path, kit: str, cell: str, related: str, pin: str) -> dict[str, read.Table]:
    """rise_power and fall_power of the one internal_power group of `pin` related to `related`."""
    pins = [p for p in one_cell(path, kit, cell).sub("pin") if p.args == [pin]]
    assert len(pins) == 1, f"{path}: {cell} has {len(pins)} pins {pin}"
    groups = [g for g in pins[0].sub("internal_power") if g.has("related_pin") and g.text("related_pin") == related]
    assert len(groups) == 1, f"{path}: {cell} {pin} has {len(groups)} internal_power groups related to {related}"
    tpl = read.templates(library(path), "power_lut_template")
    out = {}
    for edge in EDGES:
        tables = groups[0].sub(f"{edge}_power")
        assert len(tables) == 1, f"{groups[0].where()}: {len(tables)} {edge}_power tables"
        out[edge] = read.Table(tables[0], tpl, read.POWER_SLEW)
    return out


def read_leakage(path: Path, kit: str, cell: str) -> dict[str, float]:
    """nW: the value of every leakage_power group of the cell, by its when."""
    out = {}
    for g in one_cell(path, kit, cell).sub("leakage_power"):
        when = g.text("when")
        assert when not in out, f"{g.where()}: a second leakage_power when {when}"
        out[when] = g.number("value")
    assert out, f"{path}: {cell} has no leakage_power group"
    return out


def job_tables(path: Path) -> dict:
    try:
        doc = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise AssertionError(f"{path}: no job tables ({e})") from None
    assert not doc.get("failures") and doc.get("tables"), f"{path}: a failed job, no tables"
    return doc["tables"]


def job_power(tables: dict, related: str, pin: str, edge: str, slew: float, load: float) -> float:
    """pJ: internal_power of the arc with no when at (slew, load), both on the job's axes."""
    arcs = [a for a in tables["arcs"] if (a["related_pin"], a["pin"], a["when"]) == (related, pin, "")]
    assert len(arcs) == 1, f"{len(arcs)} arcs {related} to {pin} with no when"
    i, j = read.find(tables["index_1"], slew), read.find(tables["index_2"], load)
    assert i is not None and j is not None, f"slew {slew} ns or load {load} pF is not on the job's axes"
    return arcs[0][edge]["internal_power"][i][j]


def job_leakage(tables: dict, when: str) -> float:
    found = [s["value"] for s in tables["leakage"] if s["when"] == when]
    assert len(found) == 1, f"{len(found)} leakage states when {when}"
    return found[0]


def nearest_other(values: dict[str, float], when: str) -> str:
    """The state whose value lies nearest the value of `when`, the first of two as near."""
    others = [k for k in values if k != when]
    assert others, f"no state but {when}"
    return min(others, key=lambda k: abs(values[k] - values[when]))


@dataclass(frozen=True)
class Probe:
    device: str          # lower case, as ngspice names it inside xdut
    model: str
    nodes: tuple         # (d, g, s, b) of the committed netlist

    def current(self, terminal: str) -> str:
        """The current into the device at the terminal."""
        return f"i(v.xdut.v{terminal}{self.device})"

    def node(self, terminal: str) -> str:
        return f"v(xdut.{self.device}_{terminal})"

    @property
    def channel(self) -> str:
        """BSIM4's id of the kit's model: the channel current from the end at the higher potential."""
        return f"@m.xdut.{self.device}.m{self.model}[id]"

    @property
    def kind(self) -> str:
        return "n" if "nfet" in self.model else "p"


def probed_netlist(text: str, source: str) -> tuple[str, list[Probe]]:
    """The committed netlist with each device's four terminals on nodes of their own, each joined to
    its net by a 0 V source whose current flows into the device."""
    sub = netlist.one_subckt(text, source, "spice", None)
    by_line = {d.line: d for d in sub.devices}
    nets = {n for d in sub.devices for n in d.nodes} | set(sub.ports)
    out, probes, sources = [], [], []
    for num, line in enumerate(text.splitlines(), 1):
        device = by_line.get(num)
        if device is None:
            if line.lower().startswith(".ends"):
                out += sources
            out.append(line)
            continue
        words = line.split()
        assert words[0] == device.name and tuple(words[1:5]) == device.nodes, \
            f"{source}:{num}: {line!r} does not start with the name and the four nodes"
        name = device.name.lower()
        own = [f"{name}_{t}" for t in TERMINALS]
        assert not nets & set(own), f"{source}:{num}: a net of the cell is named like a probe node"
        out.append(" ".join([device.name, *own, *words[5:]]))
        sources += [f"v{t}{name} {net} {name}_{t} 0" for t, net in zip(TERMINALS, device.nodes)]
        probes.append(Probe(name, device.model, device.nodes))
    assert len(probes) == len(sub.devices) and sources and sources[0] in out, f"{source}: no .ends after the devices"
    return "\n".join(out) + "\n", probes


def render(kit: str, cell: str, head: Header, folder: Path, cases: list, states: list,
           vectors: list[str]) -> str:
    committed = ROOT / "netlists" / "plain" / kit / f"{cell}.spice"
    text, _ = probed_netlist(committed.read_text(), str(committed))
    copy = folder / f"{cell}.spice"
    copy.write_text(text)
    ports = [p.lower() for p in subckt_ports(committed)]
    return DECKS.get_template("power.sp.j2").render(
        lib_cell=f"sky130_fd_sc_{kit}__{cell}", corner="tt", model_lines=spice.model_lines("tt"), temp=head.temp,
        netlist=str(copy), ports=ports, supplies={k: v * head.vdd for k, v in SUPPLIES.items()},
        inputs=pins(ports), out="y", cases=cases, states=states, vectors=vectors)


def pins(ports: list[str]) -> list[str]:
    """The inputs of a cell whose ports are its inputs, the four supplies and y last."""
    inputs = [p for p in ports if p not in SUPPLIES]
    assert set(SUPPLIES) <= set(ports) and inputs and ports[-1] == "y" and inputs[-1] == "y", \
        f"ports {ports} are not inputs, {sorted(SUPPLIES)} and y last"
    return inputs[:-1]


def _pwl(levels: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.7e} {v:.6g}" for t, v in levels)


def energy_case(head: Header, edge: str, slew: float, load: float) -> dict:
    """inv_8 A at the point's ramp (ns) and load (pF), the transient of the arc deck."""
    ramp, cload = head.ramp(slew) * 1e-9, load * 1e-12
    a, b = (head.vdd, 0.0) if edge == "rise" else (0.0, head.vdd)
    tstop = T0 + ramp + 0.5e-9 + SETTLE_RC * R_BOUND * (cload + SELF_LOAD)
    return {"id": edge, "pwl": {"a": _pwl([(0, a), (T0, a), (T0 + ramp, b), (1.0, b)])}, "load": cload,
            "tstop": tstop, "tstep": tstop / PRINT_STEPS, "tmax": tstop / STEPS_PER_RUN, "file": f"{edge}.txt"}


@dataclass(frozen=True)
class Energy:
    edge: str
    vdd: float
    through: float         # fC through the on-going devices at Y, less the load's charge
    off: float             # fC into the off-going devices' ends at Y (rise) or out of them (fall)
    short_circuit: float   # fC, the off-going devices' channel current at Y
    gates: float           # fC into the PMOS gates
    leak: float            # fJ, the devices' power at the last sample over the transient

    @property
    def own(self) -> float:
        """fC: the rest of the off-going devices' charge, their own capacitance at Y"""
        return self.off - self.short_circuit

    @property
    def total(self) -> float:
        """pJ"""
        return (self.vdd * (self.short_circuit + self.own - self.gates) - self.leak) * 1e-3

    def line(self, written: float) -> str:
        v = self.vdd
        return (f"{self.edge}_power: written {written * 1e3:.3f} fJ, second way {self.total * 1e3:.3f} fJ = "
                f"short-circuit {v * self.short_circuit:.3f} + own capacitance {v * self.own:.3f} "
                f"+ PMOS gates {-v * self.gates:.3f} - leakage {self.leak:.3g} fJ "
                f"(charge through the on-going devices less the load's {self.through:.4f} fC, "
                f"into the off-going {self.off:.4f} fC), {off_by(written, self.total)}")


def output_end(probe: Probe, out: str) -> str:
    """The terminal of an output device on `out`, its other end on its kind's rail."""
    d, _, s, _ = probe.nodes
    rail = RAILS[probe.kind]
    if (d, s) == (out, rail):
        return "d"
    assert (s, d) == (out, rail), f"{probe.device} {probe.nodes} does not join {out} to {rail}"
    return "s"


def energy(w: dict, probes: list[Probe], out: str, edge: str, head: Header, slew: float) -> Energy:
    """The parts of the internal energy of one edge from the devices' own currents."""
    t, vdd = w["time"], head.vdd
    vin, vout = w["v(a)"], w[f"v({out.lower()})"]
    rising = edge == "rise"
    lo, hi = head.slew_lower * vdd, head.slew_upper * vdd
    first, second = (hi, lo) if rising else (lo, hi)
    got = crossing(t, vin, second, not rising) - crossing(t, vin, first, not rising)
    assert abs(got / head.derate * 1e9 - slew) <= POINT_TOL_PCT / 100 * slew, \
        f"input transition {got * 1e9:.5g} ns is not the point's {slew:.5g} ns"
    final = vdd if rising else 0.0
    assert abs(vout[-1] - final) <= SETTLE_PCT / 100 * vdd, f"{out} ends at {vout[-1]:.4g} V, not at {final} V"

    def charge(y):
        return float(np.trapezoid(y, t)) * 1e15

    p_out = n_in = gates = p_channel = n_channel = 0.0
    p_end = 0.0
    for probe in probes:
        i_out, i_channel = w[probe.current(output_end(probe, out))], w[probe.channel]
        if probe.kind == "p":
            i_gate = w[probe.current("g")]
            p_out -= charge(i_out)
            p_channel += charge(i_channel * np.sign(vdd - vout))
            gates += charge(i_gate)
            p_end -= vdd * (i_out[-1] + i_gate[-1])
        else:
            n_in += charge(i_out)
            n_channel += charge(i_channel * np.sign(vout))
    load = charge(w[f"i(vload_{out.lower()})"])
    through, off, short = (p_out - load, n_in, n_channel) if rising else (n_in + load, p_out, p_channel)
    assert abs(through - off) <= KCL_REL * max(abs(p_out), abs(n_in)), \
        f"{edge}: {through:.5g} fC through the on-going devices less the load, {off:.5g} fC into the off-going"
    return Energy(edge, vdd, through, off, short, gates, p_end * (t[-1] - t[0]) * 1e15)


@pytest.fixture(scope="module")
def energies(tmp_path_factory) -> dict:
    path = library_path(KIT)
    head = header(path)
    written = read_power(path, KIT, ENERGY_CELL, *ENERGY_ARC)
    slew, load = written["rise"].slews[0], written["rise"].loads[0]
    assert (written["fall"].slews[0], written["fall"].loads[0]) == (slew, load), f"{path}: the edges' axes differ"
    folder = tmp_path_factory.mktemp("power")
    committed = ROOT / "netlists" / "plain" / KIT / f"{ENERGY_CELL}.spice"
    _, probes = probed_netlist(committed.read_text(), str(committed))
    vectors = ["v(a)", "v(y)", "i(vload_y)"] + [p.current(output_end(p, "Y")) for p in probes] \
        + [p.current("g") for p in probes if p.kind == "p"] + [p.channel for p in probes]
    cases = [energy_case(head, edge, slew, load) for edge in EDGES]
    _, _, seen = spice.run(render(KIT, ENERGY_CELL, head, folder, cases, [], vectors), folder, "power")
    tables = job_tables(tables_path(KIT, ENERGY_CELL))
    out = {"slew": slew, "load": load, "vdd": head.vdd}
    for c in cases:
        assert ("UDTWIN_TRAN", c["id"]) in seen, f"{c['id']}: no transient in {folder / 'power.log'}"
        edge = c["id"]
        out[edge] = {"second": energy(spice.read_wrdata(folder / c["file"]), probes, "Y", edge, head, slew),
                     "liberty": written[edge].value(0, 0),
                     "json": job_power(tables, *ENERGY_ARC, edge, slew, load)}
    return out


@pytest.mark.parametrize("edge", EDGES)
def test_internal_power_against_device_currents(energies, edge):
    """The second way builds the energy from each device's own currents, a 0 V source on each terminal.

    Hand derivation. VPWR and VPB stand at VDD, VGND and VNB at 0 V, so only the charge into the
    PMOS sources and bodies costs energy. A device's four terminal currents sum to zero at every
    instant, so that charge is Q_P - G_P: Q_P leaves the PMOS ends at Y and G_P enters the PMOS
    gates from A. At Y, Q_P = Q_L + Q_N, with Q_L into the load and Q_N into the NMOS ends.

    Rising Y (A falls). The supplies deliver the load's charge, which Liberty's internal energy
    leaves out (the characterisation takes C·V² of the index for it), and the leakage over the transient:
        E_rise = VDD (Q_P - Q_L) - VDD G_P - P_leak T = VDD Q_N - VDD G_P - P_leak T.
    Q_P - Q_L is the charge through the on-going PMOS less the load's. Q_N, the same charge at the
    off-going NMOS, splits into its channel current (BSIM4's id, signed by which end is higher),
    the short-circuit charge, and the rest, which charges the NMOS's own capacitance at Y
    (junction, overlap, channel edge). -G_P is the PMOS gate charge (inversion layer and overlaps)
    that A draws out as it falls and the supply puts back through the sources and bodies.

    Falling Y (A rises). The load empties into the NMOS and takes nothing from the supply:
        E_fall = VDD Q_P - VDD G_P - P_leak T,
    with Q_P = Q_N + Q_L (Q_L < 0) the charge through the on-going NMOS less the load's. Q_P splits
    into the off-going PMOS's channel current and its own capacitance at Y, whose junction charge
    comes from VPB. G_P > 0 here, the inversion charge going back into the supply.

    P_leak is VDD times the current out of the PMOS ends at Y less that into their gates, at the
    last sample. The off-going devices' charge is also taken from the on-going side, through them
    less the load's, and the two must agree within 0.1 %, which catches a device left out.

    Bound: within 1 % of the second way, for the figure in the Liberty and the one in the job
    tables. Both runs have the arc deck's options, ramp, load and transient, so they differ in the
    bookkeeping alone."""
    e = energies[edge]
    for where in ("liberty", "json"):
        assert agrees(e[where], e["second"].total, ENERGY_REL), where + " " + e["second"].line(e[where])


def energy_faults(rise: float, fall: float, cv2: float) -> dict[str, dict[str, float]]:
    """pJ: the written figures of both edges as three faults of measure.py or the writer make them."""
    return {"doubled": {"rise": 2 * rise, "fall": 2 * fall},
            "edges swapped": {"rise": fall, "fall": rise},
            "C·V² on the wrong edge": {"rise": rise + cv2, "fall": fall - cv2}}


@pytest.mark.parametrize("edge", EDGES)
def test_internal_power_faults_are_caught(energies, edge):
    """The second way of the test above against the Liberty's figures made wrong: doubled, the other
    edge's figure, and the load's C·V² (index times VDD²) taken on the falling edge instead of the
    rising one. Each must lie outside 1 % of the second way."""
    cv2 = energies["load"] * energies["vdd"] ** 2
    faults = energy_faults(energies["rise"]["liberty"], energies["fall"]["liberty"], cv2)
    second = energies[edge]["second"]
    for name, values in faults.items():
        assert not agrees(values[edge], second.total, ENERGY_REL), f"{name} not caught: " + second.line(values[edge])


@dataclass(frozen=True)
class Leakage:
    when: str
    devices: dict          # nW absorbed by each device

    @property
    def total(self) -> float:
        return sum(self.devices.values())

    def line(self, written: float) -> str:
        top = sorted(self.devices.items(), key=lambda kv: -abs(kv[1]))[:3]
        return (f"leakage_power when {self.when}: written {written:.6g} nW, devices {self.total:.6g} nW "
                f"(largest {', '.join(f'{k} {v:.4g}' for k, v in top)}), {off_by(written, self.total)}")


def device_powers(terms: dict[str, str], probes: list[Probe], state: str) -> dict[str, float]:
    """nW absorbed by each device, from the UDTWIN_TERM lines of one operating point
    ({state.device.terminal: "volts amperes"})."""
    out = {}
    for probe in probes:
        total = 0.0
        for t in TERMINALS:
            key = f"{state}.{probe.device}.{t}"
            assert key in terms, f"no terminal {key} in the operating point"
            fields = terms[key].split()
            assert len(fields) == 2, f"terminal {key}: {terms[key]!r} is not volts and amperes"
            try:
                volts, amperes = float(fields[0]), float(fields[1])
            except ValueError:
                raise AssertionError(f"terminal {key}: {terms[key]!r} is not two numbers") from None
            assert math.isfinite(volts) and math.isfinite(amperes), f"terminal {key}: {terms[key]!r} is not finite"
            total += volts * amperes
        out[probe.device] = total * 1e9
    return out


def levels(when: str, inputs: list[str], vdd: float) -> dict[str, float]:
    """V on each input of a when such as A1&!A2&!B1, which must name every input once."""
    got = {}
    for term in when.split("&"):
        pin = term.lstrip("!").lower()
        assert pin in inputs and pin not in got, f"when {when!r}: {term!r} is not an input of {inputs} named once"
        got[pin] = 0.0 if term.startswith("!") else vdd
    assert set(got) == set(inputs), f"when {when!r} does not name every input of {inputs}"
    return got


@pytest.fixture(scope="module")
def leakage(tmp_path_factory) -> dict:
    path = library_path(KIT)
    head = header(path)
    folder = tmp_path_factory.mktemp("leakage")
    committed = ROOT / "netlists" / "plain" / KIT / f"{LEAK_CELL}.spice"
    _, probes = probed_netlist(committed.read_text(), str(committed))
    inputs = pins([p.lower() for p in subckt_ports(committed)])
    state = {"id": "s0", "levels": levels(LEAK_WHEN, inputs, head.vdd),
             "terms": [{"id": f"{p.device}.{t}", "node": p.node(t), "current": p.current(t)}
                       for p in probes for t in TERMINALS]}
    terms = {}

    def on_marker(tag: str, key: str, rest: str):
        if tag == "UDTWIN_TERM":
            assert key not in terms, f"terminal {key} echoed twice"
            terms[key] = rest

    spice.run(render(KIT, LEAK_CELL, head, folder, [], [state], []), folder, "leakage", on_marker)
    written = read_leakage(path, KIT, LEAK_CELL)
    return {"second": Leakage(LEAK_WHEN, device_powers(terms, probes, "s0")), "written": written,
            "liberty": written.get(LEAK_WHEN), "json": job_leakage(job_tables(tables_path(KIT, LEAK_CELL)), LEAK_WHEN)}


def test_leakage_against_device_currents(leakage):
    """The second way sums V·I over the four terminals of every device at the operating point of
    A1&!A2&!B1 (Y high), the power the devices take in, which is what all sources give out. The
    written figure sums the sources' power. Bound: within 1 % of the second way, for the Liberty and
    the job tables."""
    second = leakage["second"]
    assert leakage["liberty"] is not None, f"the Liberty writes no leakage_power when {LEAK_WHEN}"
    for where in ("liberty", "json"):
        assert agrees(leakage[where], second.total, LEAK_REL), where + " " + second.line(leakage[where])


def test_leakage_faults_are_caught(leakage):
    """The device sum of the test above against the written value doubled and against the written
    value of the state nearest to it, each outside 1 %."""
    second, written = leakage["second"], leakage["written"]
    other = nearest_other(written, LEAK_WHEN)
    for name, value in (("doubled", 2 * written[LEAK_WHEN]), (f"state {other}", written[other])):
        assert not agrees(value, second.total, LEAK_REL), f"{name} not caught: " + second.line(value)


def test_agrees_just_past_each_limit():
    assert agrees(1.0099, 1.0, 0.01) and not agrees(1.0101, 1.0, 0.01)
    assert agrees(0.9901, 1.0, 0.01) and not agrees(0.9899, 1.0, 0.01)
    assert agrees(-1.0099, -1.0, 0.01) and not agrees(-1.0101, -1.0, 0.01)
    assert not agrees(1.0, -1.0, 0.01) and not agrees(0.0, 1e-9, 0.01)


def test_energy_faults_by_hand():
    got = energy_faults(0.036, -0.016, 0.0016)
    assert got["doubled"] == {"rise": 0.072, "fall": -0.032}
    assert got["edges swapped"] == {"rise": -0.016, "fall": 0.036}
    assert got["C·V² on the wrong edge"] == pytest.approx({"rise": 0.0376, "fall": -0.0176})


def test_nearest_other_in_both_orders():
    assert nearest_other({"a": 1.0, "b": 1.3, "c": 0.8}, "a") == "c"
    assert nearest_other({"a": 1.0, "c": 0.8, "b": 1.3}, "a") == "c"
    assert nearest_other({"b": 1.2, "c": 0.7, "a": 1.0}, "a") == "b"
    assert nearest_other({"c": 0.7, "b": 1.2, "a": 1.0}, "a") == "b"
    with pytest.raises(AssertionError, match="no state but a"):
        nearest_other({"a": 1.0}, "a")


CELL = """* a made-up cell
.subckt cell A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends cell
"""


def test_probed_netlist_by_hand():
    text, probes = probed_netlist(CELL, "cell")
    lines = text.splitlines()
    assert lines[2] == "X0 x0_d x0_g x0_s x0_b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    assert lines[4:8] == ["vdx0 VGND x0_d 0", "vgx0 A x0_g 0", "vsx0 Y x0_s 0", "vbx0 VNB x0_b 0"]
    assert lines[-1] == ".ends cell" and len(lines) == 13
    assert probes == [Probe("x0", "sky130_fd_pr__nfet_01v8", ("VGND", "A", "Y", "VNB")),
                      Probe("x1", "sky130_fd_pr__pfet_01v8_hvt", ("Y", "A", "VPWR", "VPB"))]
    assert probes[1].channel == "@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[id]"
    assert (output_end(probes[0], "Y"), output_end(probes[1], "Y")) == ("s", "d")
    with pytest.raises(AssertionError, match="does not join Y to VPWR"):
        output_end(Probe("x2", "sky130_fd_pr__pfet_01v8_hvt", ("Y", "A", "n1", "VPB")), "Y")


def test_probed_netlist_fails_on_a_garbled_truncated_or_clashing_netlist():
    with pytest.raises(netlist.NetlistError, match="fields before the keys"):
        probed_netlist(CELL.replace("X0 VGND A Y VNB", "X0 VGND A Y"), "cell")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        probed_netlist(CELL.replace(".ends cell\n", ""), "cell")
    with pytest.raises(AssertionError, match="named like a probe node"):
        probed_netlist(CELL.replace("VGND A Y VNB", "x0_d A Y VNB"), "cell")


def waveform(edge: str) -> tuple[dict, list[Probe], Header]:
    """One NMOS and one PMOS on Y, A ramped over 0.1 ns from 0.05 ns, Y at 0.9 V until it reaches
    its rail at the last sample, and steady currents over 1 ns. Rise: the PMOS gives 30 uA at Y,
    the load takes 25 uA and the NMOS 5 uA, 4 uA of it in its channel. Fall: the NMOS takes 30 uA,
    the load gives 25 uA and the PMOS 5 uA, 4 uA of it in its channel. The PMOS gate takes 2 uA."""
    head = Header(1.8, 25.0, 0.2, 0.8, 1.0)
    t = np.linspace(0.0, 1e-9, 1001)
    ramp = np.clip((t - 0.05e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    rising = edge == "rise"
    probes = [Probe("x0", "sky130_fd_pr__nfet_01v8", ("VGND", "A", "Y", "VNB")),
              Probe("x1", "sky130_fd_pr__pfet_01v8_hvt", ("Y", "A", "VPWR", "VPB"))]
    flat = np.ones_like(t)
    y = 0.9 * flat
    y[-1] = 1.8 if rising else 0.0
    n_y, p_y, load = (5e-6, -30e-6, 25e-6) if rising else (30e-6, -5e-6, -25e-6)
    w = {"time": t, "v(a)": 1.8 - ramp if rising else ramp, "v(y)": y, "i(vload_y)": load * flat,
         "i(v.xdut.vsx0)": n_y * flat, probes[0].channel: 4e-6 * flat,
         "i(v.xdut.vdx1)": p_y * flat, "i(v.xdut.vgx1)": 2e-6 * flat, probes[1].channel: 4e-6 * flat}
    return w, probes, head


def test_energy_by_hand():
    w, probes, head = waveform("rise")
    e = energy(w, probes, "Y", "rise", head, 0.06)
    # 30 fC out of the PMOS less 25 fC into the load, 5 fC into the NMOS, 4 fC of it in its channel
    assert (e.through, e.off, e.short_circuit, e.gates, e.own) == pytest.approx((5.0, 5.0, 4.0, 2.0, 1.0))
    # the devices' power at the last sample: 1.8 V * (30 - 2) uA over 1 ns
    assert e.leak == pytest.approx(50.4)
    assert e.total == pytest.approx((1.8 * (5.0 - 2.0) - 50.4) * 1e-3)
    w, probes, head = waveform("fall")
    e = energy(w, probes, "Y", "fall", head, 0.06)
    # 30 fC into the NMOS less the load's 25 fC, 5 fC out of the PMOS, 4 fC of it in its channel
    assert (e.through, e.off, e.short_circuit, e.gates, e.own) == pytest.approx((5.0, 5.0, 4.0, 2.0, 1.0))
    assert e.leak == pytest.approx(1.8 * 3.0)
    assert e.total == pytest.approx((1.8 * (5.0 - 2.0) - 5.4) * 1e-3)


def test_energy_fails_when_the_charges_at_y_disagree():
    # 0.1 % of the 30 fC of the larger side is 0.03 fC
    for edge, column in (("rise", "i(v.xdut.vdx1)"), ("fall", "i(v.xdut.vsx0)")):
        w, probes, head = waveform(edge)
        w[column] = w[column] * 1.0009
        energy(w, probes, "Y", edge, head, 0.06)
        w[column] = w[column] / 1.0009 * 1.0011
        with pytest.raises(AssertionError, match="into the off-going"):
            energy(w, probes, "Y", edge, head, 0.06)


def test_energy_fails_off_the_point_or_with_a_column_missing():
    w, probes, head = waveform("rise")
    energy(w, probes, "Y", "rise", head, 0.06 / 1.0099)
    with pytest.raises(AssertionError, match="input transition"):
        energy(w, probes, "Y", "rise", head, 0.06 / 1.0101)
    w["v(y)"][-1] = 1.8 - 0.0089
    energy(w, probes, "Y", "rise", head, 0.06)
    w["v(y)"][-1] = 1.8 - 0.0091
    with pytest.raises(AssertionError, match="ends at"):
        energy(w, probes, "Y", "rise", head, 0.06)
    w["v(y)"][-1] = 1.8
    for column in list(w):
        short = {k: v for k, v in w.items() if k != column}
        with pytest.raises(KeyError):
            energy(short, probes, "Y", "rise", head, 0.06)


def test_device_powers_by_hand_and_on_bad_lines():
    probes = [Probe("x0", "sky130_fd_pr__nfet_01v8", ("VGND", "A", "Y", "VNB"))]
    terms = {"s0.x0.d": "0 -1e-12", "s0.x0.g": "1.8 2e-12", "s0.x0.s": "1.8 3e-12", "s0.x0.b": "0 -4e-12"}
    assert device_powers(terms, probes, "s0") == {"x0": pytest.approx(1.8 * 5e-12 * 1e9)}
    for key, bad in (("s0.x0.d", "0"), ("s0.x0.d", "0 -1e-12 7"), ("s0.x0.g", "1.8 nan"), ("s0.x0.s", "1.8 abc")):
        with pytest.raises(AssertionError, match=f"terminal {key}"):
            device_powers({**terms, key: bad}, probes, "s0")
    del terms["s0.x0.b"]
    with pytest.raises(AssertionError, match="no terminal s0.x0.b"):
        device_powers(terms, probes, "s0")


def test_levels_of_a_when():
    assert levels("A1&!A2&!B1", ["a1", "a2", "b1"], 1.8) == {"a1": 1.8, "a2": 0.0, "b1": 0.0}
    for bad in ("A1&!A2", "A1&!A2&!B1&B1", "A1&!A2&!C1"):
        with pytest.raises(AssertionError, match="when"):
            levels(bad, ["a1", "a2", "b1"], 1.8)


def library_case(tmp_path: Path, name: str, text: str) -> Path:
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def test_read_power_and_leakage_by_hand(tmp_path):
    path = library_case(tmp_path, "ok", case("liberty/power_cell.lib", rise="rise_power", fall="fall_power"))
    power = read_power(path, "hd", "inv_8", "A", "Y")
    assert power["rise"].value(0, 0) == 0.0365 and power["fall"].value(1, 1) == -0.0141
    assert power["rise"].slews == [0.01, 0.02] and power["rise"].loads == [0.0005, 0.001]
    assert read_leakage(path, "hd", "inv_8") == {"!A": 0.0277, "A": 0.0477}
    assert header(path) == Header(1.8, 25.0, 0.2, 0.8, 1.0)


def test_read_power_and_leakage_fail_on_a_missing_garbled_or_short_library(tmp_path):
    with pytest.raises(AssertionError, match="cannot read file"):
        read_power(library_path("nokit"), "nokit", "inv_8", "A", "Y")
    good = case("liberty/power_cell.lib", rise="rise_power", fall="fall_power")
    variants = {
        "garbled": (good.replace("cell (", "@@ cell ("), "parse error", read_power),
        "one edge": (case("liberty/power_cell.lib", rise="rise_power", fall="rise_power"), "2 rise_power",
                     read_power),
        "no cell": (good.replace("hd__inv_8", "hd__inv_4"), "0 cell groups", read_power),
        "other pin": (good.replace('related_pin : "A"', 'related_pin : "B"'), "0 internal_power", read_power),
        "short values": (good.replace('"0.0365, 0.0367", ', ""), "values are not 2 x 2", read_power),
        "no leakage": (good.replace("leakage_power ()", "leakage_none ()"), "no leakage_power", read_leakage),
        "leakage twice": (good.replace('when : "A";', 'when : "!A";'), "a second leakage_power", read_leakage),
    }
    for name, (text, match, reader) in variants.items():
        path = library_case(tmp_path, name.replace(" ", "_"), text)
        with pytest.raises((AssertionError, read.LibertyReadError), match=match):
            if reader is read_power:
                read_power(path, "hd", "inv_8", "A", "Y")
            else:
                read_leakage(path, "hd", "inv_8")


def test_job_tables_fail_on_a_missing_garbled_or_failed_job(tmp_path):
    with pytest.raises(AssertionError, match="no job tables"):
        job_tables(tables_path("nokit", "inv_8"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tables": ')
    with pytest.raises(AssertionError, match="no job tables"):
        job_tables(garbled)
    failed = tmp_path / "failed.json"
    failed.write_text(json.dumps({"failures": ["a point"], "tables": None}))
    with pytest.raises(AssertionError, match="a failed job"):
        job_tables(failed)


def test_job_power_and_leakage_by_hand():
    arc = {"related_pin": "A", "pin": "Y", "when": "", "rise": {"internal_power": [[1.0, 2.0], [3.0, 4.0]]},
           "fall": {"internal_power": [[5.0, 6.0], [7.0, 8.0]]}}
    tables = {"index_1": [0.01, 0.0165253], "index_2": [0.0005, 0.001142555], "arcs": [arc],
              "leakage": [{"when": "!A", "value": 0.02}, {"when": "A", "value": 0.04}]}
    assert job_power(tables, "A", "Y", "fall", 0.0165253, 0.0005) == 7.0
    assert job_power(tables, "A", "Y", "rise", 0.01, 0.001142555) == 2.0
    assert job_leakage(tables, "A") == 0.04
    with pytest.raises(AssertionError, match="not on the job's axes"):
        job_power(tables, "A", "Y", "rise", 0.02, 0.0005)
    with pytest.raises(AssertionError, match="0 arcs"):
        job_power(tables, "B", "Y", "rise", 0.01, 0.0005)
    with pytest.raises(AssertionError, match="0 leakage states"):
        job_leakage(tables, "!B")
