"""Tests of udtwin.liberty: the checks of the writer on hand-made tables, and a real render of the
job tables under build/tables/tt/plain/{hd,hdll}/{inv_8,nand3b_1}.json (made by `udtwin char`).

A test that needs build/ fails, naming the file and the command that makes it; it never skips.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest
from conftest import case

from udtwin.liberty import write as liberty
from udtwin.char.arcs import arcs_of
from udtwin.liberty import read
from udtwin.liberty.read import load_library
from udtwin.char.view import OWN_DERATE
from udtwin.liberty.write import LibertyWriteError, _vectors, cell_context

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ["inv_8", "nand3b_1"]
DERATE = {"hd": 1.0, "hdll": 0.75}   # the kits' own slew_derate_from_library
PS = 1e-3  # ns


def _need(path: Path, command: str) -> Path:
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run `{command}` first")
    return path


def _doc(kit: str, cell: str) -> dict:
    p = _need(BUILD / "tables" / "tt" / "plain" / kit / f"{cell}.json",
              f"python3 -m udtwin char --kits {kit} --corners tt --cells {cell}")
    return json.loads(p.read_text())


def _facts(kit: str) -> dict:
    p = _need(BUILD / "kit" / f"{kit}_tt.json", f"python3 -m udtwin char --kits {kit} --corners tt")
    return json.loads(p.read_text())


# _vectors, hand-made

I1 = [0.01, 0.1]
I2 = [0.0005, 0.005, 0.05]


def edge(refs=None, n_time=5, n_cur=5):
    """current vectors of one edge; refs[i][j] in ns (default: 0.05 + slew / 1.2 per row)."""
    rows = []
    for i, s in enumerate(I1):
        row = []
        for j, _ in enumerate(I2):
            ref = refs[i][j] if refs else 0.05 + s / 1.2
            row.append({"reference_time": ref, "time": [ref + 0.01 * k for k in range(n_time)],
                        "current": [0.1 * k for k in range(n_cur)]})
        rows.append(row)
    return {"current": rows}


def _row_refs(first, last):
    base = 0.05 + I1[0] / 1.2
    return [[base + first, base, base + last], [0.1, 0.1, 0.1]]


@pytest.mark.parametrize("first,last", [(0.2 * PS, 0.0), (0.0, 0.2 * PS), (-0.2 * PS, 0.0), (0.0, -0.2 * PS)],
                         ids=["first-late", "last-late", "first-early", "last-early"])
def test_slew_row_reference_time_spread_past_0_1_ps_raises(first, last):
    with pytest.raises(LibertyWriteError, match="reference_time"):
        _vectors(edge(_row_refs(first, last)), I1, I2, "nocell_1 A-Y rise")


@pytest.mark.parametrize("first,last", [(0.05 * PS, 0.0), (0.0, 0.05 * PS), (-0.05 * PS, 0.0), (0.0, -0.05 * PS)],
                         ids=["first-late", "last-late", "first-early", "last-early"])
def test_slew_row_reference_time_spread_inside_0_1_ps_passes(first, last):
    out = _vectors(edge(_row_refs(first, last)), I1, I2, "nocell_1 A-Y rise")
    assert len(out) == len(I1) * len(I2)
    # one reference_time a slew row: the row's first
    assert {v["reference_time"] for v in out[:3]} == {liberty.num(0.05 + I1[0] / 1.2 + first)}


def test_second_slew_row_is_checked_too():
    refs = [[0.06, 0.06, 0.06], [0.1, 0.1, 0.1 + 0.2 * PS]]
    with pytest.raises(LibertyWriteError, match="slew 0.1 ns"):
        _vectors(edge(refs), I1, I2, "nocell_1 A-Y rise")


@pytest.mark.parametrize("n_time,n_cur", [(5, 4), (4, 5), (1, 1)])
def test_vector_with_unequal_or_too_few_times_and_currents_raises(n_time, n_cur):
    with pytest.raises(LibertyWriteError, match="times"):
        _vectors(edge(n_time=n_time, n_cur=n_cur), I1, I2, "nocell_1 A-Y rise")


def test_vectors_carry_index_and_values():
    out = _vectors(edge(), I1, I2, "nocell_1 A-Y rise")
    v = out[4]                                       # slew 0.1, load 0.005
    assert (v["index_1"], v["index_2"]) == ("0.1", "0.005")
    assert v["data"] == "0, 0.1, 0.2, 0.3, 0.4"
    assert len(v["index_3"].split(", ")) == 5


def test_failed_job_raises():
    doc = {"job": "hd/tt/plain/nocell_1", "cell": "nocell_1", "lib_cell": "sky130_fd_sc_hd__nocell_1",
           "failures": ["A-Y rise slew 0.01 load 0.0005: never crosses 0.9 V rising"], "tables": None}
    with pytest.raises(LibertyWriteError, match="job failed"):
        cell_context(doc, {"cells": {}})


def test_load_docs_of_a_missing_job_raises(tmp_path):
    with pytest.raises(LibertyWriteError, match="nocell_1"):
        liberty.load_docs(tmp_path, "hd", "tt", "plain", ["nocell_1"])


# real job tables (build/)


def test_real_doc_with_a_spread_reference_time_row_raises():
    doc, facts = _doc("hd", "inv_8"), _facts("hd")
    cell_context(doc, facts)                                         # as built: passes
    bad = copy.deepcopy(doc)
    bad["tables"]["arcs"][0]["fall"]["current"][3][-1]["reference_time"] += 0.2 * PS
    with pytest.raises(LibertyWriteError, match="reference_time"):
        cell_context(bad, facts)
    ok = copy.deepcopy(doc)
    ok["tables"]["arcs"][0]["fall"]["current"][3][-1]["reference_time"] += 0.05 * PS
    cell_context(ok, facts)


def test_real_doc_with_a_ragged_vector_raises():
    doc, facts = _doc("hd", "nand3b_1"), _facts("hd")
    doc["tables"]["arcs"][1]["rise"]["current"][0][0]["current"].pop()
    with pytest.raises(LibertyWriteError, match="currents"):
        cell_context(doc, facts)


def test_writer_takes_the_derate_the_tables_were_measured_in_and_refuses_a_mix():
    docs = [_doc("hdll", c) for c in CELLS]
    text = liberty.render("hdll", "tt", "plain", docs, command="pytest", build=BUILD)
    assert "slew_derate_from_library : 1.0;" in text
    mixed = copy.deepcopy(docs)
    mixed[-1]["tables"]["derate"] = 0.75
    with pytest.raises(LibertyWriteError, match="derates"):
        liberty.render("hdll", "tt", "plain", mixed, command="pytest", build=BUILD)
    for d in mixed:
        d["tables"]["derate"] = 0.75
    assert "slew_derate_from_library : 0.75;" in liberty.render("hdll", "tt", "plain", mixed, command="pytest",
                                                                  build=BUILD)


@pytest.fixture(scope="module", params=["hd", "hdll"])
def rendered(request):
    kit = request.param
    _facts(kit)
    docs = [_doc(kit, c) for c in CELLS]
    text = liberty.render(kit, "tt", "plain", docs, command=f"pytest tests/test_liberty.py ({kit})", build=BUILD)
    return kit, text


def test_rendered_has_one_vdd_voltage_map(rendered):
    kit, text = rendered
    assert text.count('voltage_map ("VDD", 1.8);') == 1
    assert text.count('voltage_map ("VDD"') == 1


def test_rendered_slew_derate_is_the_written_one_and_names_the_kits(rendered):
    # since 12b564b every library is written with view.OWN_DERATE (1.0); a kit whose own derate
    # differs (hdll 0.75) is named in the header comment and its index scaled to the same ramp
    kit, text = rendered
    assert text.count("slew_derate_from_library : ") == 1
    assert f"slew_derate_from_library : {OWN_DERATE};" in text
    assert _facts(kit)["header"]["slew_derate_from_library"] == DERATE[kit]
    named = f"The kit declares slew_derate_from_library {DERATE[kit]}; this library is written with {OWN_DERATE}"
    assert (named in text) == (DERATE[kit] != OWN_DERATE)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
@pytest.mark.parametrize("cell", CELLS)
def test_job_slew_index_is_the_kits_times_its_derate(kit, cell):
    kit_slews = next(iter(_facts(kit)["cells"][cell]["arcs"].values()))[0]
    t = _doc(kit, cell)["tables"]
    assert t["derate"] == OWN_DERATE
    # every kit point stays, scaled; the midpoints and the grid rounds' points lie between them
    for x in kit_slews:
        want = float(x) * DERATE[kit] / OWN_DERATE
        assert any(abs(got - want) <= 1e-12 * want for got in t["index_1"]), (want, t["index_1"])


def test_rendered_parses_with_liberty_parser(rendered):
    from liberty.parser import parse_liberty

    kit, text = rendered
    lib = parse_liberty(text)
    assert float(lib["slew_derate_from_library"]) == OWN_DERATE
    vmaps = [list(v) for v in lib.get_attributes("voltage_map")]
    assert [v for v in vmaps if v[0] == "VDD"] == [["VDD", 1.8]]
    cells = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
    assert cells == {f"sky130_fd_sc_{kit}__{c}" for c in CELLS}
    nand = lib.get_group("cell", f"sky130_fd_sc_{kit}__nand3b_1")
    y = nand.get_group("pin", "Y")
    timings = y.get_groups("timing")
    assert len(timings) == 3
    senses = {str(t["related_pin"]).strip('"'): str(t["timing_sense"]).strip('"') for t in timings}
    assert senses == {"A_N": "positive_unate", "B": "negative_unate", "C": "negative_unate"}
    vec = timings[0].get_group("output_current_rise").get_groups("vector")[0]
    assert len(vec.get_array("index_3")[0]) == len(vec.get_array("values")[0]) <= 40


# three-state output, hand-made

TRI = "sky130_fd_sc_hd__ebufn_2"
PULL_OHM, DISABLE_PCT = 50e3, 10.0
# the hd kit's header conventions and ebufn_2's pg_pins in the shape kits.facts gives them; the area
# is a test value
TRI_FACTS = json.loads(case("facts/ebufn_2_hd_tt.json"))


def grid(base):
    return [[base + 0.01 * i + 0.001 * j for j in range(len(I2))] for i in range(len(I1))]


def edge_tables(input_edge, disable=False):
    t = {"cell": grid(0.1), "transition": grid(0.05), "ideal_capacitance1": grid(0.002),
         "ideal_capacitance2": grid(0.003), "input_edge": input_edge}
    if disable:
        t.update(driven_level=grid(1.7), current=None)
    else:
        t.update(internal_power=grid(0.004), t10_90=grid(0.07), current=edge()["current"])
    return t


R1 = [0.01, 0.04, 0.1]        # a receiver grid of its own: one slew more than the delay grid
R2 = [0.0005, 0.05]


def receiver_block(chosen):
    """The receiver block of the job tables: each arc and edge on its own grid (a disable at its
    first load alone), and the pin-level pick of each pin and edge."""
    arcs = {}
    for a_i, a in enumerate(chosen):
        for e in a.edges:
            loads = R2[:1] if a.timing_type == "three_state_disable" else R2
            arcs[f"{a_i}.{e}"] = {"slews": R1, "loads": loads, "jumps": [],
                                  **{f"receiver_capacitance{n}": [[0.001 * n + 0.0001 * a_i + 0.00001 * i + 0.000001 * j
                                                                   for j in range(len(loads))] for i in range(len(R1))]
                                     for n in (1, 2)}}
    picks = {"A": {}, "TE_B": {}}
    for e, (a_i, out_edge) in (("rise", (0, "rise")), ("fall", (0, "fall"))):
        entry = arcs[f"{a_i}.{out_edge}"]
        picks["A"][e] = {"arc": chosen[a_i].key, "edge": out_edge, "load": R2[0], "slews": R1,
                         "c1": [row[0] for row in entry["receiver_capacitance1"]],
                         "c2": [row[0] for row in entry["receiver_capacitance2"]]}
    for e, (a_i, out_edge) in (("rise", (2, "fall")), ("fall", (1, "rise"))):
        entry = arcs[f"{a_i}.{out_edge}"]
        picks["TE_B"][e] = {"arc": chosen[a_i].key, "edge": out_edge, "load": R2[0], "slews": R1,
                            "c1": [row[0] for row in entry["receiver_capacitance1"]],
                            "c2": [row[0] for row in entry["receiver_capacitance2"]]}
    return {"kit_index_1": R1, "kit_index_2": R2, "rounds": 0, "added": [], "still": [], "arcs": arcs,
            "pins": picks, "copies": {}}


def tri_doc():
    arcs = arcs_of(["A", "TE_B"], "Z", "(A)", "(TE_B)")
    chosen = [arcs[0], arcs[3], arcs[4]]     # A-Z/!TE_B, TE_B-Z/A enable and disable
    assert [(a.timing_type, a.edges) for a in chosen] == [
        ("combinational", ("rise", "fall")), ("three_state_enable", ("rise",)), ("three_state_disable", ("fall",))]
    inputs = {"combinational": {"rise": "rise", "fall": "fall"}, "three_state_enable": {"rise": "fall"},
              "three_state_disable": {"fall": "rise"}}
    out = []
    for a in chosen:
        entry = {"related_pin": a.related_pin, "pin": a.pin, "timing_sense": a.timing_sense,
                 "timing_type": a.timing_type, "when": a.when, "sdf_cond": a.sdf_cond, "key": a.key,
                 "edges": list(a.edges)}
        for e in a.edges:
            entry[e] = edge_tables(inputs[a.timing_type][e], a.timing_type == "three_state_disable")
        out.append(entry)
    receiver = receiver_block(chosen)
    pins = {}
    for name in ("A", "TE_B"):
        pins[name] = {"capacitance": 0.002, "rise_capacitance": 0.0021, "fall_capacitance": 0.0019}
        for e in ("rise", "fall"):
            for n in "12":
                pins[name][f"receiver_capacitance{n}_{e}"] = receiver["pins"][name][e][f"c{n}"]
    tables = {"index_1": I1, "index_2": I2, "vdd": 1.8, "temp": 25.0, "derate": 1.0, "arcs": out,
              "pins": pins, "receiver": receiver,
              "leakage": [{"when": w, "value": 1.0 + k} for k, w in enumerate(["!A&!TE_B", "!A&TE_B", "A&!TE_B",
                                                                                 "A&TE_B"])],
              "function": "(A)", "out": "Z",
              "output": {"name": "Z", "function": "(A)", "three_state": "(TE_B)", "capacitance": 0.0025,
                         "rise_capacitance": 0.0024, "fall_capacitance": 0.0026, "states": [],
                         "pull_ohm": PULL_OHM, "disable_pct": DISABLE_PCT}}
    return {"job": "hd/tt/plain/ebufn_2", "cell": "ebufn_2", "lib_cell": TRI, "failures": [], "tables": tables}


@pytest.fixture
def tri_text(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty.kits, "facts", lambda kit, corner, build="build": TRI_FACTS)
    return liberty.render("hd", "tt", "plain", [tri_doc()], command="pytest tests/test_liberty.py", build=tmp_path)


def _tri_pin(tri_text, tmp_path):
    p = tmp_path / "tri.lib"
    p.write_text(tri_text)
    lib = load_library(p)
    assert lib.error is None, lib.error
    (cell,) = lib.root.sub("cell")
    assert cell.args == [TRI]
    return {pin.args[0]: pin for pin in cell.sub("pin")}["Z"]


def test_three_state_output_carries_three_state_and_capacitance(tri_text, tmp_path):
    z = _tri_pin(tri_text, tmp_path)
    assert z.text("three_state") == "(TE_B)"
    assert z.number("capacitance") == 0.0025
    assert z.text("function") == "(A)"


def test_three_state_timing_groups_carry_only_their_own_tables(tri_text, tmp_path):
    z = _tri_pin(tri_text, tmp_path)
    kinds = {t.text("timing_type"): sorted(g.kind for g in t.groups) for t in z.sub("timing")}
    assert len(z.sub("timing")) == 3
    assert kinds["three_state_disable"] == ["cell_fall", "fall_transition"]
    assert kinds["three_state_enable"] == ["cell_rise", "output_current_rise", "receiver_capacitance1_fall",
                                          "receiver_capacitance2_fall", "rise_transition"]
    assert kinds["combinational"] == sorted(
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "output_current_rise",
         "output_current_fall"] + [f"receiver_capacitance{n}_{e}" for n in "12" for e in ("rise", "fall")])
    enable = next(t for t in z.sub("timing") if t.text("timing_type") == "three_state_enable")
    assert len(enable.sub("output_current_rise")[0].sub("vector")) == len(I1) * len(I2)


def test_three_state_disable_writes_its_transition_as_scalar_zero(tri_text, tmp_path):
    z = _tri_pin(tri_text, tmp_path)
    (disable,) = [t for t in z.sub("timing") if t.text("timing_type") == "three_state_disable"]
    (table,) = disable.sub("fall_transition")
    assert table.args == ["scalar"] and read.scalar(table) == 0.0
    assert read.Table(disable.sub("cell_fall")[0], read.templates(load_library(tmp_path / "tri.lib").root,
                                                                 "lu_table_template")).slews == I1
    head = tri_text[:tri_text.index("library (")]
    assert "A three_state_disable writes its transition as scalar 0" in head


def test_scalar_tables_are_read_strictly(tmp_path):
    def group(body: str):
        p = tmp_path / "s.lib"
        p.write_text(f"library (x) {{ {body} }}\n")
        lib = load_library(p)
        assert lib.error is None, lib.error
        return lib.root.groups[0]

    assert read.scalar(group('rise_transition ("scalar") { values ("0"); }')) == 0.0
    for bad in ('rise_transition ("scalar") { values ("0, 1"); }',
                'rise_transition ("scalar") { values ("0", "1"); }',
                'rise_transition ("scalar") { index_1 ("0.1"); values ("0"); }',
                'rise_transition ("delay_template_2x2") { values ("0"); }',
                'rise_transition ("scalar") { values ("x"); }'):
        with pytest.raises(read.LibertyReadError):
            read.scalar(group(bad))


def test_three_state_disable_has_no_internal_power(tri_text, tmp_path):
    z = _tri_pin(tri_text, tmp_path)
    got = [(ip.text("related_pin"), ip.text("when"), sorted(g.kind for g in ip.groups))
           for ip in z.sub("internal_power")]
    # the enable and the disable share related_pin TE_B and when A: only the enable's rise is written
    assert got == [("A", "!TE_B", ["fall_power", "rise_power"]), ("TE_B", "A", ["rise_power"])]


def test_three_state_header_counts_the_output_capacitance_in_the_index(tri_text):
    head = tri_text[:tri_text.index("library (")]
    assert "total_output_net_capacitance includes the driving pin's own capacitance" in head
    assert f"({TRI} Z: 0.0025 pF with the driver off)" in head
    # twelve lines with the disable transition's rule, and one a pin and edge naming its pin-level arc
    assert len(head.splitlines()) <= 12 + 4


def test_header_names_the_arc_and_load_of_each_pin_level_value(tri_text):
    head = tri_text[:tri_text.index("library (")]
    assert f" *   {TRI} TE_B rise: arc TE_B-Z/A:three_state_disable (output fall) at 0.0005 pF" in head
    assert f" *   {TRI} TE_B fall: arc TE_B-Z/A:three_state_enable (output rise) at 0.0005 pF" in head
    assert f" *   {TRI} A rise: arc A-Z/!TE_B (output rise) at 0.0005 pF" in head


def test_receiver_tables_on_their_own_grid(tri_text, tmp_path):
    p = tmp_path / "tri.lib"
    p.write_text(tri_text)
    (cell,) = load_library(p).root.sub("cell")
    pins = {pin.args[0]: pin for pin in cell.sub("pin")}
    group = pins["TE_B"].sub("receiver_capacitance")[0]
    rise1 = {g.kind: g for g in group.groups}["receiver_capacitance1_rise"]
    assert rise1.numbers("index_1")[0] == [R1]
    # TE_B rise is the disable arc's (a_i 2), at its first load
    assert rise1.numbers("values")[0] == [[pytest.approx(0.001 + 0.0002 + 0.00001 * i) for i in range(3)]]
    z = pins["Z"]
    comb = next(t for t in z.sub("timing") if t.text("timing_type") == "combinational")
    table = {g.kind: g for g in comb.groups}["receiver_capacitance2_fall"]
    assert table.numbers("index_1")[0] == [R1] and table.numbers("index_2")[0] == [R2]
    assert table.numbers("values")[0][2] == [pytest.approx(0.002 + 0.00002), pytest.approx(0.002 + 0.00002 + 0.000001)]
    assert 'lu_table_template ("receiver_cap_template_3x2")' in tri_text
    assert 'lu_table_template ("receiver_cap_template_3")' in tri_text
    assert "receiver_cap_template_2x3" not in tri_text and "receiver_cap_template_2\"" not in tri_text


def test_a_receiver_table_of_the_wrong_size_or_missing_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty.kits, "facts", lambda kit, corner, build="build": TRI_FACTS)
    doc = tri_doc()
    doc["tables"]["receiver"]["arcs"]["0.rise"]["receiver_capacitance1"].pop()
    with pytest.raises(LibertyWriteError, match="not 3 x 2"):
        liberty.render("hd", "tt", "plain", [doc], command="pytest", build=tmp_path)
    doc = tri_doc()
    del doc["tables"]["receiver"]["arcs"]["1.rise"]
    with pytest.raises(LibertyWriteError, match="no receiver table"):
        liberty.render("hd", "tt", "plain", [doc], command="pytest", build=tmp_path)
    doc = tri_doc()
    del doc["tables"]["receiver"]
    with pytest.raises(LibertyWriteError, match="no receiver values"):
        liberty.render("hd", "tt", "plain", [doc], command="pytest", build=tmp_path)


def test_three_state_render_parses_with_liberty_parser(tri_text):
    from liberty.parser import parse_liberty

    lib = parse_liberty(tri_text)
    z = lib.get_group("cell", TRI).get_group("pin", "Z")
    assert str(z["three_state"]).strip('"') == "(TE_B)"
    assert float(z["capacitance"]) == 0.0025
    types = sorted(str(t["timing_type"]).strip('"') for t in z.get_groups("timing"))
    assert types == ["combinational", "three_state_disable", "three_state_enable"]


# arcs left out by pending rows

def test_excluded_arcs_reads_arc_rows_of_the_corner_only():
    rows = [f"hd:arc:{TRI}/tt/TE_B-Z/A:three_state_enable  misses dcalc",
            f"hd:arc:{TRI}/ss/A-Z/!TE_B  another corner",
            "udtwin:todo:design  not an arc row"]
    assert liberty.excluded_arcs(rows, "tt") == {TRI: {"TE_B-Z/A:three_state_enable"}}
    assert liberty.excluded_arcs(rows, "ss") == {TRI: {"A-Z/!TE_B"}}


def test_excluded_arcs_refuses_a_garbled_arc_row():
    with pytest.raises(LibertyWriteError, match="CELL/CORNER/ARC_KEY"):
        liberty.excluded_arcs([f"hd:arc:{TRI}/tt  no arc key"], "tt")


def test_an_excluded_arc_is_left_out_and_the_others_stay(monkeypatch, tmp_path):
    monkeypatch.setattr(liberty.kits, "facts", lambda kit, corner, build="build": TRI_FACTS)
    text = liberty.render("hd", "tt", "plain", [tri_doc()], command="pytest", build=tmp_path,
                          excluded={TRI: {"TE_B-Z/A:three_state_enable"}})
    p = tmp_path / "tri.lib"
    p.write_text(text)
    (cell,) = load_library(p).root.sub("cell")
    z = {pin.args[0]: pin for pin in cell.sub("pin")}["Z"]
    kinds = sorted(t.text("timing_type") for t in z.sub("timing"))
    assert kinds == ["combinational", "three_state_disable"]
    assert sorted(g.text("related_pin") for g in z.sub("internal_power")) == ["A"]
