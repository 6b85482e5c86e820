"""What the main job leaves in build/ (nothing large; one process and one model
load a job, and one more of each a round of added grid points). Reads the build of
`python3 -m udtwin run`; a missing build fails."""
import json
from pathlib import Path

from udtwin.char import grid, kits
from udtwin.char.view import Job, cell_view
from udtwin.cli import BUILT_CELLS, DEFAULT_CORNERS, DEFAULT_KITS, KIND_SUFFIX, absent_cells, pending_rows

BUILD = Path(__file__).resolve().parents[1] / "build"
MAX_JOB_JSON = 3_000_000     # bytes: tables and <= 40-point vectors, no waveform


def test_every_job_wrote_its_tables_and_no_waveform_is_left():
    rows = pending_rows(BUILD.parent / "signoff" / "pending")
    for kind in KIND_SUFFIX:
        for kit in DEFAULT_KITS:
            for corner in DEFAULT_CORNERS:
                for cell in BUILT_CELLS:
                    if cell in absent_cells(kit, kind, corner, rows):
                        continue
                    check_job(BUILD / "tables" / corner / kind / kit / f"{cell}.json", Job(kit, corner, kind, cell))
    left = list((BUILD / "runs").rglob("p*.txt"))
    assert left == [], f"{len(left)} wrdata files left in build/runs, e.g. {left[:2]}"


def check_job(p, job):
    assert p.is_file(), f"no {p}: run the main job of its netlist kind first"
    doc = json.loads(p.read_text())
    assert doc["failures"] == [], doc["failures"][:3]
    rounds = doc["rounds"]
    assert 0 <= rounds <= grid.MAX_ROUNDS
    # a receiver round and its rerun are a process each
    receiver = doc["tables"]["receiver"]
    assert receiver["rounds"] + 1 <= doc["receiver_processes"] <= 2 * (receiver["rounds"] + 1)
    assert doc["processes"] == doc["model_loads"] == 1 + rounds + doc["receiver_processes"]
    assert doc["points"] > 0 and p.stat().st_size < MAX_JOB_JSON
    assert doc["lib_cell"] == kits.lib_cell(job.kit, job.cell)
    view = cell_view(job, BUILD, BUILD.parent)
    check_grid(doc, view)
    check_receiver_grid(doc, view)


def check_grid(doc, base):
    """The grown grid is the base grid (the kit's, refined, and moved by a three-state output's
    load shift) and the points added, each in a round that ran."""
    tables = doc["tables"]
    shift = tables["output"].get("load_shift", 0.0)
    bases = {"index_1": base.index_1, "index_2": [x + shift for x in base.index_2] if shift else base.index_2}
    rounds = {added["round"] for axis in grid.AXES for added in doc["grid_added"][axis]}
    assert rounds == set(range(1, doc["rounds"] + 1))
    for axis in grid.AXES:
        added = [a["value"] for a in doc["grid_added"][axis]]
        assert set(bases[axis]) <= set(tables[axis])
        assert tables[axis] == sorted(bases[axis] + added)
        for a in doc["grid_added"][axis]:
            low, high = a["interval"]
            assert a["value"] == (low + high) / 2 and a["share"] > grid.SHARE
    assert doc["grid_still_flagged"] == [] or doc["rounds"] == grid.MAX_ROUNDS


def check_receiver_grid(doc, base):
    """Each receiver table's grid is the kit's points and the midpoints its own rounds added."""
    tables = doc["tables"]
    receiver = tables["receiver"]
    shift = tables["output"].get("load_shift", 0.0)
    kit_1 = base.index_1[::2]
    kit_2 = [x + shift for x in base.index_2[::2]]
    assert receiver["kit_index_1"] == kit_1 and receiver["kit_index_2"] == kit_2
    assert receiver["rounds"] <= grid.MAX_ROUNDS
    assert receiver["still"] == [] or receiver["rounds"] == grid.MAX_ROUNDS
    for a_i, arc in enumerate(tables["arcs"]):
        for edge in arc["edges"]:
            entry = receiver["arcs"][f"{a_i}.{edge}"]
            added = [a for a in receiver["added"] if a["arc"] == arc["key"] and a["edge"] == edge]
            assert entry["slews"] == sorted(kit_1 + [a["value"] for a in added if a["axis"] == "index_1"])
            loads = sorted(kit_2 + [a["value"] for a in added if a["axis"] == "index_2"])
            assert entry["loads"] == (loads[:1] if arc["timing_type"] == "three_state_disable" else loads)
            for a in added:
                assert a["value"] == sum(a["interval"]) / 2 and a["share"] > grid.SHARE
            for n in "12":
                assert all(c > 0 for row in entry[f"receiver_capacitance{n}"] for c in row)


def test_libraries_carry_vdd_and_derate_one():
    for kit in DEFAULT_KITS:
        p = BUILD / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
        assert p.is_file(), f"no {p}: run the main job first"
        text = p.read_text()
        assert text.count('voltage_map ("VDD", 1.8);') == 1
        assert "slew_derate_from_library : 1.0;" in text
