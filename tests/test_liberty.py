"""Tests of udtwin.liberty: the checks of the writer on hand-made tables, and a real render of the
job tables under build/tables/tt/plain/{hd,hdll}/{inv_8,nand3b_1}.json (made by `udtwin char`).

A test that needs build/ fails, naming the file and the command that makes it; it never skips.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from udtwin import liberty
from udtwin.jobs import OWN_DERATE
from udtwin.liberty import LibertyWriteError, _vectors, cell_context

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


# ----------------------------------------------------------------------------- _vectors, hand-made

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


# ----------------------------------------------------------------------------- real job tables (build/)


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
    # since 12b564b every library is written with jobs.OWN_DERATE (1.0); a kit whose own derate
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
    assert t["index_1"][0::2] == pytest.approx([float(x) * DERATE[kit] / OWN_DERATE for x in kit_slews], rel=1e-12)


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
