"""The path rerun (udtwin/verify/path.py): OpenSTA's write_path_spice decks of the test design with the
side inputs set from the `when` of each arc OpenSTA used, rerun in ngspice. Reads the libraries under
build/lib/tt, the mapped designs of `python3 -m udtwin design` and the records of `python3 -m udtwin path`."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from udtwin.char.measure import Thresholds
from udtwin.verify import path
from udtwin.verify.path import PathError, Point, Prepared, StaArc, StaPath

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIB = BUILD / "lib" / "tt"
KINDS = {"plain": "", "extracted": "_extracted"}
TH = Thresholds(vdd=1.8)


def need(p: Path) -> Path:
    assert p.is_file(), f"no {p}: run the main job and `python3 -m udtwin design` first"
    return p


def library(kit: str, kind: str = "plain") -> Path:
    return need(LIB / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80{KINDS[kind]}.lib")


def mapped(kit: str, kind: str = "plain") -> Path:
    return need(BUILD / "design" / "tt" / f"{kit}_{kind}" / "mapped.v")


@pytest.fixture(scope="module")
def hd_named(tmp_path_factory):
    """OpenSTA's decks on the hd library of s -> y_mux (mux2i_1 S) and c -> y_aoi (a21oi_2 B1), both
    edges, each prepared for ngspice."""
    folder = tmp_path_factory.mktemp("hd_named")
    return path.prepare_library("hd", "tt", "plain", library("hd"), mapped("hd"), folder,
                                named=[("s", "y_mux"), ("c", "y_aoi")])


def gate(run, edge: str, cell: str) -> Prepared:
    found = [p for p in run.prepared if p.path.edge == edge and any(cell in s.out.cell for s in p.stages)]
    assert len(found) == 1, [p.path.name for p in run.prepared]
    return found[0]


def side_volts(deck: str, instance: str, pin: str) -> float:
    found = re.findall(rf"^\S+ {re.escape(instance)}/{pin} 0 (\S+)$", deck, re.M)
    assert len(found) == 1, (instance, pin, found)
    return float(found[0])


# the side inputs, by hand

def test_mux2i_1_S_rising_gets_A0_high_and_A1_low_where_opensta_wrote_the_reverse(hd_named):
    # S rising with Y rising is the positive_unate arc, when A0&!A1: S=0 gives Y=!A0=0, S=1 gives
    # Y=!A1=1; OpenSTA writes A0=0, A1=1 (the function's first cube), under which Y falls
    p = gate(hd_named, "rise", "mux2i_1")
    stage = p.stages[0]
    assert (stage.into.cell_pin, stage.out.edge, stage.arc.when) == ("S", "rise", "A0&!A1")
    sides = {i["pin"]: (i["opensta_v"], i["set_v"]) for s in p.sides for i in s["inputs"]}
    assert sides == {"A0": (0.0, 1.8), "A1": (1.8, 0.0)}
    assert side_volts(p.deck, stage.out.instance, "A0") == 1.8
    assert side_volts(p.deck, stage.out.instance, "A1") == 0.0
    opensta = (p.folder / p.path.deck).read_text()
    assert side_volts(opensta, stage.out.instance, "A0") == 0.0 and side_volts(opensta, stage.out.instance, "A1") == 1.8


def test_mux2i_1_S_falling_keeps_the_levels_opensta_wrote(hd_named):
    # S falling with Y rising is the negative_unate arc, when !A0&A1, which OpenSTA's levels already are
    p = gate(hd_named, "fall", "mux2i_1")
    assert p.stages[0].arc.when == "!A0&A1"
    assert {i["pin"]: (i["opensta_v"], i["set_v"]) for s in p.sides for i in s["inputs"]} == \
        {"A0": (0.0, 0.0), "A1": (1.8, 1.8)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a21oi_2_B1_gets_the_state_sta_timed_not_the_fastest(hd_named, edge):
    # of the three arcs B1 -> Y the max path takes the slowest, A1&!A2; OpenSTA's deck holds
    # A1=0, A2=0, the state of the fastest
    p = gate(hd_named, edge, "a21oi_2")
    stage = p.stages[0]
    assert (stage.into.cell_pin, stage.arc.when) == ("B1", "A1&!A2")
    arcs = {a.when: a.delay[stage.out.edge] for a in p.path.arcs if a.to_pin == stage.out.pin and a.role != "wire"}
    assert sorted(arcs) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert max(arcs, key=arcs.get) == "A1&!A2" and min(arcs, key=arcs.get) == "!A1&!A2"
    assert {i["pin"]: (i["opensta_v"], i["set_v"]) for s in p.sides for i in s["inputs"]} == \
        {"A1": (0.0, 1.8), "A2": (0.0, 0.0)}
    assert side_volts(p.deck, stage.out.instance, "A1") == 1.8


def test_side_levels_need_every_other_input_once():
    assert path.side_levels("A0&!A1", "S", ["A0", "A1", "S"]) == {"A0": 1, "A1": 0}
    assert path.side_levels("", "A", ["A"]) == {}
    for when in ("A0", "A0&!A1&S", "A0&A0&!A1", "A0&!X", "A0|A1", "!!A0&A1"):
        with pytest.raises(PathError):
            path.side_levels(when, "S", ["A0", "A1", "S"])


def test_a_side_input_without_its_source_fails():
    lines = [".subckt stage2 s u1/Y y", "* Gate u1 S -> Y", "xu1 u1/A0 u1/S u1/Y sky130_fd_sc_hd__mux2i_1",
             "v1 u1/A0 0 0.000", "* Load pins", "v2 u1/A1 0 1.800", ".ends"]
    stage = path.Stage(Point("u1/S", "rise", 0.0, 0.1, "mux"), Point("u1/Y", "rise", 0.1, 0.1, "mux"),
                       StaArc("u1/S", "u1/Y", "combinational", "positive_unate", "A0&!A1", {"rise": 0.1, "fall": 0.1}))
    with pytest.raises(PathError, match="0 sources on the side input u1/A1"):
        path.set_sides(lines, stage, {"A0": 1, "A1": 0}, 1.8)


# the input ramp against the library rule

def test_the_ramp_at_one_hdll_point_is_the_library_rule(hd_named, tmp_path):
    # the hdll library, derate written as 1.0: OpenSTA divides the 0.1 ns input transition by the
    # thresholds alone (0.6) and so does the rule, 166.7 ps
    run = path.prepare_library("hdll", "tt", "plain", library("hdll"), mapped("hdll"), tmp_path / "hdll",
                               named=[("s", "y_mux")])
    assert len(run.prepared) == 2 and not run.failed
    for p in run.prepared:
        assert p.ramp["slew_ns"] == pytest.approx(0.1)
        assert p.ramp["rule_s"] == pytest.approx(0.1e-9 / 0.6, rel=1e-9)
        assert p.ramp["opensta_s"] == pytest.approx(p.ramp["rule_s"], rel=path.PRINTED_REL)


def test_the_kits_derate_would_part_opensta_from_the_rule(tmp_path):
    # the same hdll library with the kit's 0.75 written: OpenSTA's ramp stays 166.7 ps, the rule gives
    # 125 ps, and every path fails
    text = library("hdll").read_text()
    assert text.count("slew_derate_from_library : 1.0;") == 1
    copy = tmp_path / "kit_derate.lib"
    copy.write_text(text.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.75;"))
    run = path.prepare_library("hdll", "tt", "plain", copy, mapped("hdll"), tmp_path / "kit", named=[("s", "y_mux")])
    assert not run.prepared and len(run.failed) == 2
    assert all("166.70 ps" in reason and "gives 125.00 ps" in reason for _, reason in run.failed)


def test_the_ramp_just_past_what_opensta_prints_fails_each_side():
    full = TH.ramp_time(0.1e-9)
    for scale, ok in ((1 + 0.99 * path.PRINTED_REL, True), (1 + 1.01 * path.PRINTED_REL, False),
                      (1 - 0.99 * path.PRINTED_REL, True), (1 - 1.01 * path.PRINTED_REL, False)):
        pairs = [(0.0, 0.0), (full * scale, 1.8), (1e-9, 1.8)]
        if ok:
            assert path.check_ramp(pairs, 0.1, TH, "rise")["rule_s"] == pytest.approx(full)
        else:
            with pytest.raises(PathError, match="library's rule"):
                path.check_ramp(pairs, 0.1, TH, "rise")


def test_a_ramp_that_is_not_one_straight_edge_fails():
    full = TH.ramp_time(0.1e-9)
    for pairs, edge in (([(0.0, 0.0), (full, 1.8)], "fall"), ([(1e-12, 0.0), (full, 1.8)], "rise"),
                        ([(0.0, 0.0), (full, 1.8), (1e-9, 0.0)], "rise")):
        with pytest.raises(PathError, match="straight"):
            path.check_ramp(pairs, 0.1, TH, edge)


def test_the_rebuilt_ramp_is_in_the_deck(hd_named):
    for p in hd_named.prepared:
        low, high = ("0", "1.8") if p.path.edge == "rise" else ("1.8", "0")
        assert f"v1 {p.path.start} 0 pwl(0 {low} {p.ramp['rule_s']:.6e} {high})" in p.deck


# the deck OpenSTA wrote

def test_a_path_file_with_a_missing_subckt_fails(hd_named, tmp_path):
    p = gate(hd_named, "rise", "mux2i_1")
    for f in (p.path.deck, p.path.deck.replace(".sp", ".subckt")):
        (tmp_path / f).write_text((p.folder / f).read_text())
    subckts = tmp_path / p.path.deck.replace(".sp", ".subckt")
    text = subckts.read_text()
    start = text.index(".subckt sky130_fd_sc_hd__mux2i_1")
    subckts.write_text(text[:start] + text[text.index(".ends", start) + len(".ends sky130_fd_sc_hd__mux2i_1"):])
    th, temp, inputs = path.library_facts(library("hd"))
    with pytest.raises(PathError, match="no subckt sky130_fd_sc_hd__mux2i_1 in"):
        path.prepare(p.path, tmp_path, {}, inputs, th, temp, "hd", "plain", "tt")
    (tmp_path / p.path.deck).unlink()
    with pytest.raises(PathError, match="OpenSTA wrote no"):
        path.prepare(p.path, tmp_path, {}, inputs, th, temp, "hd", "plain", "tt")


def test_the_subckt_file_indents_only_device_lines(tmp_path):
    cell = tmp_path / "inv.spice"
    cell.write_text("* a copy\n.subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=0.65 l=0.15\n"
                    "C0 Y VGND 0.1f\n.ends inv\n")
    assert path.subckt_file([cell]) == ("* a copy\n.subckt inv A VGND VNB VPB VPWR Y\n X0 Y A VGND VNB nfet w=0.65 "
                                        "l=0.15\nC0 Y VGND 0.1f\n.ends inv\n")
    with pytest.raises(PathError, match="no netlist"):
        path.subckt_file([tmp_path / "none.spice"])


def test_every_output_port_load_is_placed_once():
    lines = [".subckt stage2 a u1/Y y", "R1 u1/Y y 1.000e-04", "R2 u1/Y y2 1.000e-04", "R3 u1/Y u2/A 1.000e-04", ".ends"]
    placed = path.port_loads(lines, {"y": 0.005, "y2": 0.005, "z": 0.005})
    assert [p["port"] for p in placed] == ["y", "y2"]
    assert lines[-3:] == ["cport_1 y 0 5.000000e-15", "cport_2 y2 0 5.000000e-15", ".ends"]
    twice = [".subckt s1 a b", "R1 a y 1e-4", ".ends", ".subckt s2 b c", "R1 b y 1e-4", ".ends"]
    with pytest.raises(PathError, match="two stage subckts"):
        path.port_loads(twice, {"y": 0.005})


def test_an_unclosed_or_nested_subckt_fails():
    for lines in ([".subckt a x", "R1 x 0 1"], [".subckt a x", ".subckt b y", ".ends", ".ends"], [".ends"]):
        with pytest.raises(PathError):
            path.subckt_spans(lines)


# OpenSTA's lines

GOOD = """PORT y 4.99999991225835e-15
PATH 1 rise a y p1_1.sp
POINT 1 a rise 0.0 0.100000 -
POINT 1 u1/A rise 0.0 0.100000 sky130_fd_sc_hd__inv_1
ARC 1 a u1/A wire positive_unate - 0.000000 0.000000
POINT 1 u1/Y fall 5.0e-11 0.040000 sky130_fd_sc_hd__inv_1
ARC 1 u1/A u1/Y combinational negative_unate - 0.070000 0.050000
POINT 1 y fall 5.0e-11 0.040000 -
PATHS END 1
"""


def test_opensta_lines_are_read():
    ports, paths = path.parse_sta(GOOD)
    assert ports == {"y": pytest.approx(0.005)}
    (p,) = paths
    assert [pt.pin for pt in p.points] == ["a", "u1/A", "u1/Y", "y"] and p.arrival == pytest.approx(0.05)
    (stage,) = path.stages(p)
    assert stage.arc.sense == "negative_unate" and stage.delay == pytest.approx(0.05)


@pytest.mark.parametrize("change", [
    ("PATHS END 1\n", ""),                                           # stopped early
    ("PATHS END 1", "PATHS END 2"),                                  # a path short
    ("POINT 1 u1/Y fall", "POINT 1 u1/Y none"),                      # an edge OpenSTA did not name
    ("0.070000 0.050000", "0.070000"),                               # a figure short
    ("5.0e-11 0.040000 sky130", "5.0e-11 x sky130"),                 # a number garbled
    ("PATH 1 rise a y p1_1.sp", "NOPATH 1 rise a y 0"),             # no path from the start's edge
    ("POINT 1 a rise", "POINT 1 b rise"),                            # points that do not start at the start
])
def test_garbled_or_short_opensta_lines_fail(change):
    with pytest.raises(PathError):
        path.parse_sta(GOOD.replace(*change))


def test_an_arc_that_cannot_be_told_from_another_fails():
    _, (p,) = path.parse_sta(GOOD)
    p.arcs.append(StaArc("u1/A", "u1/Y", "combinational", "negative_unate", "B", {"rise": 0.07, "fall": 0.050001}))
    with pytest.raises(PathError, match="2 of the 2 arcs"):
        path.stages(p)
    p.arcs = [StaArc("u1/A", "u1/Y", "combinational", "negative_unate", "", {"rise": 0.07, "fall": 0.0501})]
    with pytest.raises(PathError, match="0 of the 1 arcs"):
        path.stages(p)


# the gate

def one_gate(sta_ps: float, ngspice_ps: float, simulated: str = "fall") -> tuple[Prepared, dict]:
    """A path a -> u1 (inv_1) -> y that OpenSTA times at sta_ps and ngspice at ngspice_ps."""
    cell = "sky130_fd_sc_hd__inv_1"
    points = [Point("a", "rise", 0.0, 0.1, ""), Point("u1/A", "rise", 0.0, 0.1, cell),
              Point("u1/Y", "fall", sta_ps / 1e3, 0.04, cell), Point("y", "fall", sta_ps / 1e3, 0.04, "")]
    arcs = [StaArc("u1/A", "u1/Y", "combinational", "negative_unate", "", {"rise": 0.2, "fall": sta_ps / 1e3})]
    p = StaPath(1, "rise", "a", "y", "p1_1.sp", points, arcs)
    prepared = Prepared(p, path.stages(p), "", Path("."), [], {}, [], [])
    t_in, t_out = 1e-10, 1e-10 + ngspice_ps * 1e-12
    sim = {"a": {"edge": "rise", "t50": t_in, "slew": 0.1}, "u1/A": {"edge": "rise", "t50": t_in, "slew": 0.1},
           "u1/Y": {"edge": simulated, "t50": t_out, "slew": 0.04}, "y": {"edge": simulated, "t50": t_out, "slew": 0.04}}
    return prepared, sim


@pytest.mark.parametrize("sta_ps, ok", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_the_whole_path_just_past_ten_percent_each_side(sta_ps, ok):
    items, record = path.judge("hd tt plain", *one_gate(sta_ps, 100.0))
    assert [i.ok for i in items] == [ok] and record["ok"] is ok
    assert record["ngspice_ns"] == pytest.approx(0.1) and record["sta_ns"] == pytest.approx(sta_ps / 1e3)


@pytest.mark.parametrize("simulated", ["rise", "none"])
def test_a_stage_whose_simulated_edge_differs_from_the_paths_fails(simulated):
    items, record = path.judge("hd tt plain", *one_gate(100.0, 100.0, simulated))
    assert not any(i.ok for i in items) and record["ok"] is False and record["ngspice_ns"] is None
    assert f"u1 inv_1 A->Y simulated edge {simulated}, the path names fall" in items[0].text


def test_a_start_that_does_not_move_as_named_fails():
    prepared, sim = one_gate(100.0, 100.0)
    sim["a"]["edge"] = "fall"
    items, _ = path.judge("hd tt plain", prepared, sim)
    assert "the start a simulated fall, the path names rise" in items[0].text and not any(i.ok for i in items)


def test_the_simulated_edge_of_a_node():
    assert path.simulated_edge(np.array([0.0, 0.5, 1.7]), 1.8) == "rise"
    assert path.simulated_edge(np.array([1.8, 1.2, 0.1]), 1.8) == "fall"
    assert path.simulated_edge(np.array([0.0, 1.8, 0.0]), 1.8) == "none"
    assert path.simulated_edge(np.array([1.8, 0.2, 1.7]), 1.8) == "none"


def test_a_waveform_without_a_probe_or_a_crossing_fails():
    prepared, _ = one_gate(100.0, 100.0)
    prepared.probes = [("probe0", "a"), ("probe1", "y")]
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(PathError, match="no v\\(probe1\\)"):
        path.measure({"time": t, "v(probe0)": np.linspace(0, 1.8, 11)}, prepared, TH)


def test_the_worst_is_found_in_either_order():
    a, b = {"n": 1, "e": 3.0}, {"n": 2, "e": 7.0}
    assert path.worst([a, b], lambda r: r["e"]) is b and path.worst([b, a], lambda r: r["e"]) is b
    assert path.worst([a, {"n": 3, "e": None}], lambda r: r["e"]) is a and path.worst([], lambda r: r["e"]) is None


def test_a_library_without_its_mapped_design_fails(tmp_path):
    with pytest.raises(PathError, match="no mapped design"):
        path.prepare_library("hd", "tt", "plain", library("hd"), tmp_path / "mapped.v", tmp_path / "run")


# the records of `python3 -m udtwin path`

@pytest.mark.parametrize("kind", list(KINDS))
def test_every_library_reran_the_worst_path_to_every_end_both_ways_within_ten_percent(kind):
    record = BUILD / "path" / f"{kind}.json"
    assert record.is_file(), f"no {record}: run `python3 -m udtwin path --kind {kind}`"
    design = json.loads(need(BUILD / "design" / f"{kind}.json").read_text())["libraries"]
    libraries = {lib["kit"]: lib for lib in json.loads(record.read_text())["libraries"]}
    assert sorted(libraries) == sorted(d["kit"] for d in design) == ["hd", "hdll"]
    for d in design:
        lib = libraries[d["kit"]]
        runs = {(p["start"], p["end"], p["edge"]) for p in lib["paths"]}
        assert runs == {(q["startpoint"], q["endpoint"], e) for q in d["paths"] for e in ("rise", "fall")}
        assert len(lib["paths"]) == 2 * len(d["paths"])
        assert all(p["ok"] and abs(p["error_pct"]) <= 10 for p in lib["paths"]), [p for p in lib["paths"] if not p["ok"]]
        on_stages = {c.split("__", 1)[1] for p in lib["paths"] for c in p["cells"]}
        assert on_stages == set(d["counts"]), (d["kit"], kind)
        worst = max(d["paths"], key=lambda q: q["arrival_ns"])
        assert any(p["end"] == worst["endpoint"] and abs(p["sta_ns"] - worst["arrival_ns"]) < 1e-3
                   for p in lib["paths"]), "the design's worst path is among those rerun"
