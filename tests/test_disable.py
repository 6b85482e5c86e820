"""three_state_disable of ebufn_2 against a second simulation that measures it another way: the
pull resistor on Z is replaced by a constant current equal to its initial current, and the
resistor's delay is predicted from that run. Reads build/lib/tt, runs in build/disable."""
import functools
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pytest
from conftest import case

from udtwin.char import spice
from udtwin.liberty import read
from udtwin.char.measure import DRIVEN_PCT, MeasureError, crossing
from udtwin.char.plan import DISABLE_PCT, PULL_OHM, T0
from udtwin.char.view import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "disable"
KITS = ("hd", "hdll")
# a release from 1 (A) is a fall of Z, from 0 (!A) a rise
TABLES = {"A": "cell_fall", "!A": "cell_rise"}
POINTS = ("middle", "first_load", "fastest_first_load")
TIME_REL, TIME_ABS = 0.05, 2e-3      # 5 % or 2 ps, ns
SLEW_REL = 0.01                      # the deck's own TE_B ramp against the index
START_ABS = 1e-3                     # V, Z at t = 0 against the operating point
SUPPLIES = {"vgnd": 0.0, "vnb": 0.0, "vpb": 1.0, "vpwr": 1.0}   # share of the supply
PORTS = {"a", "te_b", "z", *SUPPLIES}
DECK = jinja2.Environment(undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True).from_string(case("spice/disable.sp.j2"))


def library_path(kit: str) -> Path:
    return ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"


@dataclass(frozen=True)
class Table:
    slews: list[float]      # ns
    loads: list[float]      # pF
    rows: list[list[float]]


@dataclass(frozen=True)
class Written:
    vdd: float
    temp: float
    slew_lower_pct: float
    slew_upper_pct: float
    input_pct: float
    derate: float
    z_capacitance: float    # pF
    tables: dict[str, Table]

    def ramp(self, slew: float) -> float:
        """ns: full-swing time of the straight ramp whose table transition is `slew`"""
        return slew * self.derate / ((self.slew_upper_pct - self.slew_lower_pct) / 100)


def read_table(g: read.Group, templates: dict) -> Table:
    tpl = templates.get(g.args[0] if g.args else None)
    assert tpl is not None, f"{g.where()}: {g.kind} names no lu_table_template"
    axes = (tpl.text("variable_1"), tpl.text("variable_2"))
    assert axes == ("input_net_transition", "total_output_net_capacitance"), f"{tpl.where()}: axes {axes}"
    (slews,), _ = g.numbers("index_1")
    (loads,), _ = g.numbers("index_2")
    rows, _ = g.numbers("values")
    assert len(rows) == len(slews) and all(len(r) == len(loads) for r in rows), \
        f"{g.where()}: {g.kind} values are not {len(slews)} x {len(loads)}"
    return Table(slews, loads, rows)


@functools.cache
def read_written(path: Path, kit: str) -> Written:
    """Header, Z capacitance and the disable delay tables of ebufn_2, with the project's own reader."""
    lib = read.load_library(path)
    assert lib.error is None, lib.error
    root = lib.root
    cell = f"sky130_fd_sc_{kit}__ebufn_2"
    cells = [c for c in root.sub("cell") if c.args == [cell]]
    assert len(cells) == 1, f"{path}: {len(cells)} cell groups {cell}"
    pins = [p for p in cells[0].sub("pin") if "Z" in p.args]
    assert len(pins) == 1, f"{path}: {cell} has {len(pins)} pins Z"
    templates = {t.args[0]: t for t in root.sub("lu_table_template") if t.args}
    tables = {}
    for t in pins[0].sub("timing"):
        if not t.has("timing_type") or t.text("timing_type") != "three_state_disable":
            continue
        when = t.text("when")
        assert when in TABLES and when not in tables, f"{t.where()}: unexpected disable arc when {when!r}"
        assert t.text("related_pin") == "TE_B", f"{t.where()}: disable related to {t.text('related_pin')}"
        delays = [g for g in t.groups if g.kind in ("cell_rise", "cell_fall")]
        assert [g.kind for g in delays] == [TABLES[when]], \
            f"{t.where()}: disable when {when} holds {[g.kind for g in delays]}, not [{TABLES[when]}]"
        tables[when] = read_table(delays[0], templates)
    assert set(tables) == set(TABLES), f"{path}: {cell} disable arcs {sorted(tables)}, not {sorted(TABLES)}"
    return Written(vdd=root.number("nom_voltage"), temp=root.number("nom_temperature"),
                   slew_lower_pct=root.number("slew_lower_threshold_pct_rise"),
                   slew_upper_pct=root.number("slew_upper_threshold_pct_rise"),
                   input_pct=root.number("input_threshold_pct_rise"),
                   derate=root.number("slew_derate_from_library"),
                   z_capacitance=pins[0].number("capacitance"), tables=tables)


@dataclass(frozen=True)
class Case:
    when: str
    point: str
    i: int
    j: int

    @property
    def id(self) -> str:
        return f"{self.when.replace('!', 'n')}.{self.point}"


def cases(written: Written) -> list[Case]:
    """Each arc at the middle slew, at the middle load and at the first load, and at the fastest slew and
    first load."""
    out = []
    for when, t in written.tables.items():
        mid = len(t.slews) // 2
        out += [Case(when, "middle", mid, len(t.loads) // 2), Case(when, "first_load", mid, 0),
                Case(when, "fastest_first_load", 0, 0)]
    return out


def _pwl(levels: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.7e} {v:.6g}" for t, v in levels)


def render(kit: str, written: Written, plan: list[Case]) -> str:
    netlist = ROOT / "netlists" / "plain" / kit / "ebufn_2.spice"
    ports = [p.lower() for p in subckt_ports(netlist)]
    assert set(ports) == PORTS, f"{netlist}: ports {ports}"
    vdd = written.vdd
    rows = []
    for n, c in enumerate(plan):
        t = written.tables[c.when]
        slew, load = t.slews[c.i], t.loads[c.j]
        cext = (load - written.z_capacitance) * 1e-12
        assert cext > 0, f"{kit} load {load} pF is not above the Z capacitance {written.z_capacitance} pF"
        ramp = written.ramp(slew) * 1e-9
        level = vdd if c.when == "A" else 0.0
        tstop = T0 + ramp + 0.2e-9 + PULL_OHM * load * 1e-12
        rows.append({"id": c.id, "a": _pwl([(0, level), (1, level)]),
                     "te_b": _pwl([(0, 0.0), (T0, 0.0), (T0 + ramp, vdd), (1, vdd)]),
                     "cext": cext, "rail": vdd - level, "tstop": tstop, "tstep": tstop / 1000,
                     "tmax": tstop / 200, "file": f"c{n}.txt"})
    return DECK.render(lib_cell=f"sky130_fd_sc_{kit}__ebufn_2", corner="tt", model_lines=spice.model_lines("tt"),
                       temp=written.temp, netlist=str(netlist.resolve()), ports=ports,
                       supplies={k: v * vdd for k, v in SUPPLIES.items()}, conductance=1 / PULL_OHM,
                       cases=rows)


def operating_point(rest: str) -> tuple[float, float]:
    """V0 (V) and the pull's initial current (A) from the rest of an UDTWIN_OP line."""
    fields = rest.split()
    assert len(fields) == 2, f"operating point line {rest!r} has {len(fields)} fields, not 2"
    try:
        v0, i0 = float(fields[0]), float(fields[1])
    except ValueError:
        raise AssertionError(f"operating point line {rest!r} is not two numbers") from None
    assert math.isfinite(v0) and math.isfinite(i0), f"operating point line {rest!r} is not finite"
    return v0, i0


def measure(w: dict, written: Written, slew: float, v0: float, rising: bool) -> float:
    """ns from TE_B's input threshold to where Z has moved DISABLE_PCT of the supply from v0."""
    t, te_b, z = w["time"], w["v(te_b)"], w["v(z)"]
    vdd = written.vdd
    driven = 0.0 if rising else vdd
    assert abs(v0 - driven) <= DRIVEN_PCT / 100 * vdd, f"Z driven at {v0:.4g} V, not within {DRIVEN_PCT} % of {driven} V"
    assert abs(z[0] - v0) <= START_ABS, f"Z starts at {z[0]:.5g} V, not at its operating point {v0:.5g} V"
    ramp = crossing(t, te_b, written.slew_upper_pct / 100 * vdd, True) \
        - crossing(t, te_b, written.slew_lower_pct / 100 * vdd, True)
    got = ramp / written.derate * 1e9
    assert abs(got - slew) <= SLEW_REL * slew, f"TE_B transition {got:.5g} ns is not the point's {slew:.5g} ns"
    step = DISABLE_PCT / 100 * vdd
    moved = crossing(t, z, v0 + step if rising else v0 - step, rising)
    return (moved - crossing(t, te_b, written.input_pct / 100 * vdd, True)) * 1e9


def correction(v0: float, rail: float, load: float, step: float) -> float:
    """ns that the resistor's delay exceeds the current source's if the driver turns off at once:
    R C (ln(a / (a - dV)) - dV / a), a = |V0 - rail|, C the whole load on Z (pF)."""
    a = abs(v0 - rail)
    assert a > step, f"Z at {v0:.4g} V is not {step:.4g} V away from the pull's rail {rail} V"
    return PULL_OHM * load * 1e-12 * (math.log(a / (a - step)) - step / a) * 1e9


@dataclass(frozen=True)
class Disable:
    kit: str
    when: str
    point: str
    slew: float          # ns
    load: float          # pF
    v0: float            # V
    d_i: float           # ns
    correction: float    # ns
    liberty: float       # ns

    @property
    def prediction(self) -> float:
        return self.d_i + self.correction

    def line(self, written: float | None = None) -> str:
        value = self.liberty if written is None else written
        return (f"{self.kit} TE_B->Z when {self.when} {TABLES[self.when]} ({self.point}) slew {self.slew:g} ns "
                f"load {self.load:g} pF: V0 {self.v0:.4f} V, d_I {self.d_i * 1e3:.2f} ps + correction "
                f"{self.correction * 1e3:.2f} ps = {self.prediction * 1e3:.2f} ps, Liberty {value * 1e3:.2f} ps, "
                f"error {(self.prediction - value) * 1e3:+.2f} ps ({(self.prediction - value) / abs(value) * 100:+.1f} %)")


def figures(kit: str, written: Written, plan: list[Case], folder: Path, ops: dict, seen: list) -> dict:
    out = {}
    vdd = written.vdd
    for n, c in enumerate(plan):
        assert c.id in ops and ("UDTWIN_TRAN", c.id) in seen, f"{kit} {c.id}: no figures in {folder / 'disable.log'}"
        v0, _ = operating_point(ops[c.id])
        t = written.tables[c.when]
        slew, load = t.slews[c.i], t.loads[c.j]
        rising = c.when != "A"
        w = spice.read_wrdata(folder / f"c{n}.txt")
        out[c.when, c.point] = Disable(kit, c.when, c.point, slew, load, v0, measure(w, written, slew, v0, rising),
                                       correction(v0, vdd if rising else 0.0, load, DISABLE_PCT / 100 * vdd),
                                       t.rows[c.i][c.j])
    return out


@functools.cache
def simulated(kit: str) -> dict:
    written = read_written(library_path(kit), kit)
    plan = cases(written)
    folder = RUNS / kit
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("c*.txt"):
        old.unlink()
    ops = {}

    def on_marker(tag: str, cid: str, rest: str):
        if tag == "UDTWIN_OP":
            ops[cid] = rest

    _, _, seen = spice.run(render(kit, written, plan), folder, "disable", on_marker)
    return figures(kit, written, plan, folder, ops, seen)


def agrees(predicted: float, written: float) -> bool:
    return abs(predicted - written) <= max(TIME_REL * abs(written), TIME_ABS)


# listed miss (signoff/pending udtwin:disable_second_way): with Z released from 1, the pull-up turns off
# along the TE_B ramp, where a resistor and a current source pull Z differently; the instant turn-off
# the prediction assumes does not hold at the middle slew and the first load
MISSES = {("hd", "A", "first_load"): "prediction 2.13 ps (11.8 %) short: slow pull-up turn-off",
          ("hdll", "A", "first_load"): "prediction 2.77 ps (12.3 %) short at the middle slew of the grid the cell "
                                       "rule grew (0.1518 ns, 3.463 fF): slow pull-up turn-off"}
# listed miss: where the disable delay is about zero, a doubled value lies within 2 ps of the second way
DOUBLED_MISSES = {("hd", "first_load"): "at 0.2024 ns and 3.254 fF the written delay is -3.56 ps, so doubling it "
                                        "moves it 3.56 ps and lands within 0.14 ps of the second way"}


@pytest.mark.parametrize("kit,when,point", [
    pytest.param(k, w, p, marks=[pytest.mark.xfail(strict=True, reason=MISSES[k, w, p])] if (k, w, p) in MISSES else [])
    for k in KITS for w in TABLES for p in POINTS])
def test_disable_against_current_source(kit, when, point):
    d = simulated(kit)[when, point]
    assert agrees(d.prediction, d.liberty), d.line()


@pytest.mark.parametrize("kit,point", [
    pytest.param(k, p, marks=[pytest.mark.xfail(strict=True, reason=DOUBLED_MISSES[k, p])]
                 if (k, p) in DOUBLED_MISSES else []) for k in KITS for p in POINTS])
def test_doubled_disable_is_caught(kit, point):
    got = simulated(kit)
    for when in TABLES:
        d = got[when, point]
        assert not agrees(d.prediction, 2 * d.liberty), "doubled not caught: " + d.line(2 * d.liberty)


# at the fastest slew and first load both releases take about 60 ps, so a swap shows only at the others
@pytest.mark.parametrize("point", ("middle", "first_load"))
@pytest.mark.parametrize("kit", KITS)
def test_swapped_disable_is_caught(kit, point):
    got = simulated(kit)
    for when in TABLES:
        d = got[when, point]
        other = got["!A" if when == "A" else "A", point].liberty
        assert not agrees(d.prediction, other), "edges swapped not caught: " + d.line(other)


def test_agrees_just_past_each_limit():
    assert agrees(0.1049, 0.1) and not agrees(0.1051, 0.1)            # 5 % of 100 ps
    assert agrees(0.0951, 0.1) and not agrees(0.0949, 0.1)
    assert agrees(0.0119, 0.010) and not agrees(0.0121, 0.010)        # 2 ps above 5 % of 10 ps
    assert agrees(0.0081, 0.010) and not agrees(0.0079, 0.010)
    assert agrees(-0.1049, -0.1) and not agrees(-0.1051, -0.1)        # a release ahead of TE_B's 50 %


def test_correction_by_hand():
    # 50 kOhm, 10 fF, Z at 0.05 V pulled to 1.8 V, 0.18 V step
    want = 50e3 * 10e-15 * (math.log(1.75 / 1.57) - 0.18 / 1.75) * 1e9
    assert correction(0.05, 1.8, 0.010, 0.18) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(2.842e-3, rel=1e-3)
    assert correction(1.62, 0.0, 0.010, 0.18) > 0
    assert correction(0.1801, 0.0, 0.010, 0.18) > 0
    with pytest.raises(AssertionError, match="not 0.18 V away"):
        correction(0.18, 0.0, 0.010, 0.18)


WRITTEN = Written(vdd=1.8, temp=25.0, slew_lower_pct=20.0, slew_upper_pct=80.0, input_pct=50.0, derate=1.0,
                  z_capacitance=0.003, tables={})


def waveform(ramp: float = 0.2, z_start: float = 0.05, z_rate: float = 1.0) -> dict:
    """TE_B rising from 0.1 ns over `ramp` ns, Z rising from 0.3 ns at z_rate V/ns."""
    t = np.linspace(0.0, 2e-9, 20001)
    te_b = np.clip((t - 0.1e-9) / (ramp * 1e-9), 0.0, 1.0) * 1.8
    z = z_start + np.clip(t - 0.3e-9, 0.0, None) * z_rate * 1e9
    return {"time": t, "v(te_b)": te_b, "v(z)": z}


def test_measure_by_hand():
    # TE_B at 50 % at 0.2 ns, Z 0.18 V up at 0.48 ns
    assert measure(waveform(), WRITTEN, 0.12, 0.05, True) == pytest.approx(0.28, abs=1e-6)


def test_measure_just_past_each_limit():
    w = waveform()
    measure(w, WRITTEN, 0.12 / 1.0099, 0.05, True)
    with pytest.raises(AssertionError, match="TE_B transition"):
        measure(w, WRITTEN, 0.12 / 1.0101, 0.05, True)
    measure(waveform(z_start=0.0509), WRITTEN, 0.12, 0.05, True)
    with pytest.raises(AssertionError, match="operating point"):
        measure(waveform(z_start=0.0511), WRITTEN, 0.12, 0.05, True)
    edge = DRIVEN_PCT / 100 * 1.8
    measure(waveform(z_start=edge - 1e-4), WRITTEN, 0.12, edge - 1e-4, True)
    with pytest.raises(AssertionError, match="driven at"):
        measure(waveform(z_start=edge + 1e-4), WRITTEN, 0.12, edge + 1e-4, True)


def test_measure_fails_when_z_never_moves_or_a_column_is_missing():
    with pytest.raises(MeasureError):
        measure(waveform(z_rate=0.0), WRITTEN, 0.12, 0.05, True)
    w = waveform()
    del w["v(z)"]
    with pytest.raises(KeyError):
        measure(w, WRITTEN, 0.12, 0.05, True)


def test_operating_point_line():
    assert operating_point("1.64622 3.29244E-05") == (1.64622, 3.29244e-05)
    for bad in ("", "1.64622", "1.64622 3.29244E-05 7", "1.64622 nan", "1.64622 abc"):
        with pytest.raises(AssertionError):
            operating_point(bad)


def test_figures_fail_without_markers_or_files(tmp_path):
    written = Written(**{**WRITTEN.__dict__, "tables": {"A": Table([0.1], [0.01], [[0.05]])}})
    plan = [Case("A", "middle", 0, 0)]
    with pytest.raises(AssertionError, match="no figures"):
        figures("hd", written, plan, tmp_path, {}, [])
    with pytest.raises(AssertionError, match="no figures"):
        figures("hd", written, plan, tmp_path, {"A.middle": "1.6 3e-5"}, [])
    with pytest.raises(spice.SpiceError, match="wrote no"):
        figures("hd", written, plan, tmp_path, {"A.middle": "1.6 3e-5"}, [("UDTWIN_TRAN", "A.middle")])


HEADER = case("liberty/disable_header.lib")
FOOTER = "        }\n    }\n}\n"


def arc(when: str, kind: str) -> str:
    return case("liberty/disable_arc.lib", when=when, kind=kind)


def test_read_written_by_hand(tmp_path):
    p = tmp_path / "ok.lib"
    p.write_text(HEADER + arc("A", "cell_fall") + arc("!A", "cell_rise") + FOOTER)
    w = read_written(p, "hd")
    assert w.z_capacitance == 0.003 and w.ramp(0.12) == pytest.approx(0.2)
    assert w.tables["!A"] == Table([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, 4]])


def test_read_written_fails_on_a_missing_garbled_or_swapped_library(tmp_path):
    with pytest.raises(AssertionError, match="cannot read file"):
        read_written(library_path("nokit"), "nokit")
    variants = {
        "garbled": (HEADER + "@@ garbled ;;\n" + FOOTER, "parse error"),
        "edges swapped": (HEADER + arc("A", "cell_rise") + arc("!A", "cell_fall") + FOOTER, "not \\[cell_fall\\]"),
        "one arc": (HEADER + arc("A", "cell_fall") + FOOTER, "disable arcs \\['A'\\]"),
        "twice": (HEADER + arc("A", "cell_fall") + arc("A", "cell_fall") + FOOTER, "unexpected disable arc"),
        "other cell": (HEADER.replace("hd__ebufn_2", "hd__ebufn_1") + FOOTER, "0 cell groups"),
        "values short": (HEADER + arc("A", "cell_fall").replace('"1, 2", ', "") + arc("!A", "cell_rise") + FOOTER,
                         "values are not 2 x 2"),
        "axes swapped": (HEADER.replace("variable_1", "variable_0").replace("variable_2", "variable_1")
                         .replace("variable_0", "variable_2") + arc("A", "cell_fall") + arc("!A", "cell_rise")
                         + FOOTER, "axes"),
    }
    for name, (text, match) in variants.items():
        p = tmp_path / f"{name.replace(' ', '_')}.lib"
        p.write_text(text)
        with pytest.raises(AssertionError, match=match):
            read_written(p, "hd")
    p = tmp_path / "no_voltage.lib"
    p.write_text(HEADER.replace("    nom_voltage : 1.8;\n", "") + arc("A", "cell_fall") + arc("!A", "cell_rise") + FOOTER)
    with pytest.raises(read.LibertyReadError, match="nom_voltage missing"):
        read_written(p, "hd")
