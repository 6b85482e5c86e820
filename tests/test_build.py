"""What the main job leaves in build/ (nothing large; one process and one model
load a job). Reads the build of `python3 -m udtwin run`; a missing build fails."""
import json
from pathlib import Path

from udtwin.char import kits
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
                    check_job(BUILD / "tables" / corner / kind / kit / f"{cell}.json", kit, cell)
    left = list((BUILD / "runs").rglob("p*.txt"))
    assert left == [], f"{len(left)} wrdata files left in build/runs, e.g. {left[:2]}"


def check_job(p, kit, cell):
    assert p.is_file(), f"no {p}: run the main job of its netlist kind first"
    doc = json.loads(p.read_text())
    assert doc["failures"] == [], doc["failures"][:3]
    assert doc["processes"] == 1 and doc["model_loads"] == 1
    assert doc["points"] > 0 and p.stat().st_size < MAX_JOB_JSON
    assert doc["lib_cell"] == kits.lib_cell(kit, cell)


def test_libraries_carry_vdd_and_derate_one():
    for kit in DEFAULT_KITS:
        p = BUILD / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
        assert p.is_file(), f"no {p}: run the main job first"
        text = p.read_text()
        assert text.count('voltage_map ("VDD", 1.8);') == 1
        assert "slew_derate_from_library : 1.0;" in text
