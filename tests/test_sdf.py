"""The SDF of the mapped test design (udtwin/views/sdf.py, udtwin/verify/sdf.py): OpenSTA's COND file,
the COND-free file for Icarus, read_sdf and the 1 ps limit. Reads the libraries, the mappings of
`python3 -m udtwin design` and the records of `python3 -m udtwin sdf`."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from udtwin.liberty.read import Table, load_library, templates
from udtwin.verify import icarus, sdf
from udtwin.views import sdf as sdf_view
from udtwin.views import verilog

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
HD = BUILD / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_RUN = BUILD / "sdf" / "tt" / "hd_plain"
HD_NETLIST = BUILD / "design" / "tt" / "hd_plain" / "mapped.v"
INPUT_TRANSITION_NS, OUTPUT_LOAD_PF = 0.1, 0.005      # sta/design.tcl


def need(path: Path) -> Path:
    assert path.exists(), f"no {path}: run `python3 -m udtwin design` and `python3 -m udtwin sdf` first"
    return path


def records() -> list[tuple[str, dict]]:
    return [(kind, json.loads(need(BUILD / "sdf" / f"{kind}.json").read_text())) for kind in ("plain", "extracted")]


def test_every_library_writes_reads_and_simulates_each_path_at_both_edges():
    seen = []
    for kind, record in records():
        assert record["items"] and all(i["ok"] for i in record["items"]), \
            [i["text"] for i in record["items"] if not i["ok"]]
        for lib in record["libraries"]:
            seen.append((lib["kit"], kind))
            design = json.loads(need(BUILD / "design" / f"{kind}.json").read_text())
            timed = next(d for d in design["libraries"] if d["kit"] == lib["kit"])
            assert [p["end"] for p in lib["paths"]] == [p["endpoint"] for p in timed["paths"]]
            for path in lib["paths"]:
                assert set(path["edges"]) == {"rise", "fall"}, (lib["kit"], kind, path["end"])
                for e in path["edges"].values():
                    assert {"sta_without_ns", "sta_with_ns", "icarus_ns", "vector"} <= set(e)
                # the worst path of its end is one of its two start edges
                assert min(abs(e["sta_without_ns"] - path["worst_arrival_ns"]) for e in path["edges"].values()) < 1e-4
    assert sorted(seen) == [("hd", "extracted"), ("hd", "plain"), ("hdll", "extracted"), ("hdll", "plain")]


@pytest.mark.parametrize("step_ps, ok", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True),
                                         (0.0, True)])
def test_the_limit_is_1_ps_each_side(step_ps, ok):
    item = sdf.judge_sta("x", 0.250, 0.250 + step_ps * 1e-3)
    assert item.ok is ok and "limit 1 ps" in item.text


def triple(value: float) -> tuple:
    return (value, None, value)


def two_states(first: tuple, second: tuple) -> sdf_view.Sdf:
    """One instance of a21oi_2 with B1 -> Y in two states, in the order given."""
    made = sdf_view.Sdf({"TIMESCALE": "1ns", "DIVIDER": "/"})
    for cond, rise, fall in (first, second):
        made.iopaths.append(sdf_view.Iopath("u1", "sky130_fd_sc_hd__a21oi_2", "B1", "Y", cond,
                                            [triple(rise), triple(fall)]))
    return made


ARCS = {("sky130_fd_sc_hd__a21oi_2", "B1", "Y", c): sdf_view.LibraryArc(["rise", "fall"], "negative_unate")
        for c in ("A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b1 && A2 == 1'b0")}


@pytest.mark.parametrize("order", [0, 1])
def test_the_cond_free_delay_is_the_worst_state_of_each_edge_in_either_order(order):
    states = [("A1 == 1'b0 && A2 == 1'b0", 0.120, 0.040), ("A1 == 1'b1 && A2 == 1'b0", 0.110, 0.050)]
    if order:
        states.reverse()
    got = {w.edge: w for w in sdf_view.worst(two_states(*states), ARCS)}
    assert (got["rise"].value, got["rise"].cond) == (0.120, "A1 == 1'b0 && A2 == 1'b0")
    assert (got["fall"].value, got["fall"].cond) == (0.050, "A1 == 1'b1 && A2 == 1'b0")
    assert all(w.input_edge == "" for w in got.values())


def test_a_pin_pair_of_both_senses_is_split_by_its_input_edge(tmp_path):
    arcs = {("m", "S", "Y", "A0 == 1'b0 && A1 == 1'b1"): sdf_view.LibraryArc(["rise", "fall"], "negative_unate"),
            ("m", "S", "Y", "A0 == 1'b1 && A1 == 1'b0"): sdf_view.LibraryArc(["rise", "fall"], "positive_unate")}
    made = sdf_view.Sdf({"DESIGN": "top"})
    made.iopaths = [sdf_view.Iopath("u1", "m", "S", "Y", "A0 == 1'b0 && A1 == 1'b1", [triple(0.17), triple(0.08)]),
                    sdf_view.Iopath("u1", "m", "S", "Y", "A0 == 1'b1 && A1 == 1'b0", [triple(0.18), triple(0.13)])]
    got = {(w.input_edge, w.edge): w.value for w in sdf_view.worst(made, arcs)}
    # a rising S raises Y through the positive arc and lowers it through the negative one
    assert got == {("posedge", "rise"): 0.18, ("posedge", "fall"): 0.08, ("negedge", "rise"): 0.17,
                   ("negedge", "fall"): 0.13}
    text = sdf_view.write_nocond(made, sdf_view.worst(made, arcs), tmp_path / "x.sdf", "test").read_text()
    assert "(IOPATH (posedge S) Y (0.1800:0.1800:0.1800) (0.0800:0.0800:0.0800))" in text
    assert "(IOPATH (negedge S) Y (0.1700:0.1700:0.1700) (0.1300:0.1300:0.1300))" in text


def test_an_iopath_that_is_no_arc_of_the_library_fails():
    with pytest.raises(sdf_view.SdfError, match="no arc"):
        sdf_view.worst(two_states(("B1 == 1'b1", 0.1, 0.1), ("A1 == 1'b0 && A2 == 1'b0", 0.1, 0.1)), ARCS)


def test_one_value_stands_for_each_edge_of_its_arc_and_a_missing_edge_fails():
    path = sdf_view.Iopath("u1", "c", "TE_B", "Z", "A == 1'b1", [triple(0.1092)])
    assert sdf_view.edge_values(path, ["rise"]) == {"rise": triple(0.1092)}
    fall_only = sdf_view.Iopath("u1", "c", "TE_B", "Z", "A == 1'b0", [None, triple(0.1098)])
    assert sdf_view.edge_values(fall_only, ["fall"]) == {"fall": triple(0.1098)}
    with pytest.raises(sdf_view.SdfError):
        sdf_view.edge_values(fall_only, ["rise", "fall"])


@pytest.mark.parametrize("garble, message", [
    (lambda t: t[: t.index("(CELLTYPE", len(t) // 2)], "not closed"),
    (lambda t: t.rstrip() + ' "', "cannot read"),
    (lambda t: t.replace("(IOPATH A Y", "(IOPATH A Y Y", 1), "delay value"),
    (lambda t: t.replace("(ABSOLUTE", "(INCREMENT", 1), "ABSOLUTE"),
    (lambda t: t.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), "TIMESCALE"),
    (lambda t: t + ")", "unmatched"),
])
def test_a_garbled_sdf_fails_the_reader(tmp_path, garble, message):
    bad = tmp_path / "bad.sdf"
    bad.write_text(garble(need(HD_RUN / sdf.COND_SDF).read_text()))
    with pytest.raises(sdf_view.SdfError, match=message):
        sdf_view.read(bad)
    with pytest.raises(sdf_view.SdfError, match="no SDF"):
        sdf_view.read(tmp_path / "none.sdf")


def read_sdf(tmp_path: Path, text: str) -> str:
    """OpenSTA's step time of sta/sdf.tcl on the hd mapping with no listed path: read_sdf alone."""
    (tmp_path / "paths.tcl").write_text("set udtwin_paths [list]\n")
    (tmp_path / "x.sdf").write_text(text)
    return sdf.sta(tmp_path, {"lib": need(HD), "netlist": need(HD_NETLIST), "top": "udtwin_top",
                              "report": tmp_path / "paths.json", "sdf": tmp_path / "x.sdf", "step": "time",
                              "paths": tmp_path / "paths.tcl"}, "read")


def test_read_sdf_takes_the_cond_file_and_fails_a_garbled_one(tmp_path):
    good = need(HD_RUN / sdf.COND_SDF).read_text()
    read_sdf(tmp_path, good)
    with pytest.raises(sdf.UdtwinError, match="syntax error"):
        read_sdf(tmp_path, good.replace("(IOPATH A Y", "(IOPATH A Y Y", 1))
    with pytest.raises(sdf.SdfRunError, match="not found"):
        read_sdf(tmp_path, good.replace("COND B == 1'b1", "COND B == 1'b0", 1))


def test_the_sdf_value_of_one_arc_by_hand_from_the_liberty_table():
    """a21oi_2 A1 -> Y when A2 & !B1: A1 is on an input port (0.1 ns), Y drives its port (5 fF) and
    every input pin on its net at that pin's rise or fall capacitance."""
    netlist = icarus.read_netlist(need(HD_NETLIST))
    inst = next(i for i in netlist.instances if i.cell == "sky130_fd_sc_hd__a21oi_2")
    assert netlist.net(inst.pins["A1"]) in [netlist.net(b) for b in netlist.inputs()]
    lib = load_library(HD)
    cells = {c.args[0]: c for c in lib.root.sub("cell")}
    y = netlist.net(inst.pins["Y"])
    ports = [b for b in netlist.outputs() if netlist.net(b) == y]
    loads = [(other.cell, pin) for other in netlist.instances for pin, bit in other.pins.items()
             if netlist.net(bit) == y and other is not inst]
    assert ports and loads
    timing = next(t for p in cells[inst.cell].sub("pin") if p.args == ["Y"] for t in p.sub("timing")
                  if t.text("related_pin") == "A1")
    assert timing.text("sdf_cond") == "A2 == 1'b1 && B1 == 1'b0"
    entry = next(p for p in sdf_view.read(need(HD_RUN / sdf.COND_SDF)).iopaths
                 if p.instance == inst.name and p.source == "A1")
    assert entry.cond == timing.text("sdf_cond")
    for k, edge in enumerate(("rise", "fall")):
        load = OUTPUT_LOAD_PF * len(ports) + sum(
            next(p for p in cells[cell].sub("pin") if p.args == [pin]).number(f"{edge}_capacitance")
            for cell, pin in loads)
        table = Table(timing.sub(f"cell_{edge}")[0], templates(lib.root, "lu_table_template"))
        by_hand = table.between(INPUT_TRANSITION_NS, load)
        assert entry.values[k][2] == pytest.approx(by_hand, abs=0.5e-4), (edge, load)


def test_the_models_hold_the_job_table_values_at_the_stated_point():
    text = next(need(HD_RUN).glob("udtwin_*.v")).read_text()
    assert text.startswith("// Generated by `python3 -m udtwin sdf")
    module = text[text.index("module sky130_fd_sc_hd__a21oi_2"):]
    point = re.findall(r"// values at input_net_transition (\S+) ns and total_output_net_capacitance (\S+) pF",
                       text[:text.index("module sky130_fd_sc_hd__a21oi_2")])[-1]
    tables = verilog.job_tables(BUILD, "tt", "plain", "hd", "a21oi_2")
    i = min(range(len(tables["index_1"])), key=lambda k: abs(tables["index_1"][k] - float(point[0])))
    j = min(range(len(tables["index_2"])), key=lambda k: abs(tables["index_2"][k] - float(point[1])))
    arc = next(a for a in tables["arcs"] if a["key"] == "B1-Y/A1&!A2")
    line = re.search(r"if \(A1 == 1'b1 && A2 == 1'b0\) \(B1 -=> Y\) = \((\S+), (\S+)\);", module)
    assert line, "a21oi_2 B1 when A1&!A2 has its own path"
    assert float(line.group(1)) == pytest.approx(arc["rise"]["cell"][i][j], abs=0.5e-4)
    assert float(line.group(2)) == pytest.approx(arc["fall"]["cell"][i][j], abs=0.5e-4)
    assert verilog.nearest(tables["index_1"], verilog.NOMINAL_SLEW_NS) == i


def test_a_path_left_out_of_the_icarus_file_is_named(tmp_path):
    nocond = sdf_view.read(need(HD_RUN / sdf.ICARUS_SDF))
    netlist = icarus.read_netlist(need(HD_NETLIST))
    models = {m.cell: m for m in verilog.library_models(HD, BUILD, "tt", "plain", "hd")}
    assert sdf.unannotated(netlist, models, nocond) == []
    dropped = next(p for p in nocond.iopaths if p.edge == "posedge")
    nocond.iopaths.remove(dropped)
    assert sdf.unannotated(netlist, models, nocond) == [
        f"{dropped.instance} (sky130_fd_sc_hd__mux2i_1) posedge {dropped.source}->{dropped.target}"]


def test_a_nonzero_interconnect_fails():
    made = sdf_view.Sdf({}, interconnects=[("a", "u1/A", [(0.0, None, 0.0)]), ("b", "u1/B", [(0.0, None, 0.001)])])
    with pytest.raises(sdf_view.SdfError, match="u1/B"):
        sdf_view.check_interconnects(made, "x")


def test_a_missing_design_record_fails(tmp_path, capsys):
    from udtwin import cli
    assert cli.main(["sdf", "--build", str(tmp_path)]) == 2
    assert "run `python3 -m udtwin design --kind plain` first" in capsys.readouterr().err


def test_the_report_names_each_run_and_gives_each_path(tmp_path):
    from udtwin import report
    text = report.make_sdf(BUILD, "tt", ["plain", "extracted"])
    for kind, record in records():
        assert f"`{record['run']['command']}` of {record['run']['date']}" in text
        for lib in record["libraries"]:
            assert f"## {lib['kit']}, {kind} netlists" in text
    assert len(re.findall(r"^\| \S+ → \S+ \| (rise|fall) \|", text, re.M)) == sum(
        2 * len(lib["paths"]) for _, r in records() for lib in r["libraries"])
    shutil.copytree(BUILD / "sdf", tmp_path / "sdf")
    (tmp_path / "sdf" / "extracted.json").unlink()
    with pytest.raises(report.ReportError):
        report.make_sdf(tmp_path, "tt", ["plain", "extracted"])
