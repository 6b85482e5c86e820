"""The test design (udtwin/verify/design.py): mapped by Yosys to a written library and timed by
OpenSTA. Reads the libraries under build/lib/tt and the records of `python3 -m udtwin design`."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from udtwin.char import kits
from udtwin.verify import design

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
HD = BUILD / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"


def need(path: Path) -> Path:
    assert path.is_file(), f"no {path}: run the main job first"
    return path


def without(tmp_path: Path, cell: str) -> Path:
    """A copy of the hd library with one cell group taken out."""
    text = need(HD).read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    copy = tmp_path / f"no_{cell}.lib"
    copy.write_text(text[:start] + text[k + 1:])
    return copy


@pytest.mark.parametrize("cell", design.NEEDED)
def test_a_library_without_a_support_twin_fails_naming_it(tmp_path, cell):
    with pytest.raises(design.DesignError, match=cell):
        design.map_library("hd", "plain", without(tmp_path, cell), tmp_path / "map")


def test_a_netlist_with_a_cell_of_another_kit_or_none_fails(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module udtwin_top (a, y);\n  sky130_fd_sc_hdll__inv_1 u0 (\n    .A(a),\n    .Y(y)\n  );\n"
                       "endmodule\n")
    with pytest.raises(design.DesignError, match="no cell of sky130_fd_sc_hd"):
        design.netlist_cells(netlist, "hd")
    assert design.netlist_cells(netlist, "hdll") == {"inv_1": 1}


def test_a_mapped_cell_the_library_does_not_hold_fails(tmp_path, monkeypatch):
    cells = design.written_cells(need(HD))
    monkeypatch.setattr(design, "written_cells", lambda lib: {k: v for k, v in cells.items() if k != "mux2i_1"})
    monkeypatch.setattr(design, "netlist_cells", lambda path, kit: {"mux2i_1": 1, "nand2_1": 3})
    monkeypatch.setattr(design, "yosys", lambda *a, **k: "")
    with pytest.raises(design.DesignError, match="mux2i_1 are not in"):
        design.map_library("hd", "plain", HD, tmp_path / "map")


def test_the_cell_counts_of_a_mapping_by_reading_its_netlist(tmp_path):
    mapping = design.map_library("hd", "plain", need(HD), tmp_path / "map")
    text = mapping.netlist.read_text()
    for cell, count in mapping.counts.items():
        assert len(re.findall(rf"^\s*sky130_fd_sc_hd__{cell}\s", text, re.M)) == count
    assert set(mapping.counts) == set(mapping.written), "every written kind is in the mapped design"
    assert sum(mapping.counts.values()) == len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", text, re.M))


def test_every_written_library_was_mapped_and_every_kind_is_on_a_timed_path():
    for kind in ("plain", "extracted"):
        record = BUILD / "design" / f"{kind}.json"
        assert record.is_file(), f"no {record}: run `python3 -m udtwin design --kind {kind}`"
        libraries = json.loads(record.read_text())["libraries"]
        assert sorted(lib["kit"] for lib in libraries) == ["hd", "hdll"]
        for lib in libraries:
            on_paths = {k for path in lib["paths"] for k in path["kinds"]}
            assert on_paths == set(lib["counts"]), (lib["kit"], kind)
            assert set(lib["absent"]) == set(kits.CELLS) - set(lib["counts"])
            assert set(lib["absent"]) == set(lib["absent_rows"]), "every absent kind has its pending row"


def test_extras_put_each_added_kind_on_an_output_of_its_own():
    cells = {"o21ai_4": [("A1", "input"), ("A2", "input"), ("B1", "input"), ("Y", "output")]}
    text = design.extras("hd", cells, ["o21ai_4"])
    assert "output k_o21ai_4" in text
    assert "sky130_fd_sc_hd__o21ai_4 u_o21ai_4 (.A1(a), .A2(b), .B1(c), .Y(k_o21ai_4));" in text
    with pytest.raises(design.DesignError):
        design.extras("hd", {"x": [("A", "input"), ("Y", "output"), ("Z", "output")]}, ["x"])
