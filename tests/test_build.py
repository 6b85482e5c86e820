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
    assert doc["processes"] == doc["model_loads"] == 1 + rounds
    assert doc["points"] > 0 and p.stat().st_size < MAX_JOB_JSON
    assert doc["lib_cell"] == kits.lib_cell(job.kit, job.cell)
    check_grid(doc, cell_view(job, BUILD, BUILD.parent))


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


def test_libraries_carry_vdd_and_derate_one():
    for kit in DEFAULT_KITS:
        p = BUILD / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
        assert p.is_file(), f"no {p}: run the main job first"
        text = p.read_text()
        assert text.count('voltage_map ("VDD", 1.8);') == 1
        assert "slew_derate_from_library : 1.0;" in text
