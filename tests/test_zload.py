"""The stand-in check for outputs with their own capacitance (udtwin/verify/zload.py): its rules on their
own, and the check on the main job's libraries (both kits' ebufn_2 at index - C_Z)."""
from __future__ import annotations

from pathlib import Path

import pytest

from udtwin.liberty import read
from udtwin.verify import zload

ROOT = Path(__file__).resolve().parents[1]


def test_points_of_an_axis_are_fixed_by_rule():
    grid, between = zload.points_of([1.0, 2.0, 4.0, 8.0, 16.0])
    assert grid == [1.0, 4.0, 16.0]
    assert between == pytest.approx([1.0 + 1 / 3, 4.0 + 4 / 3, 8.0 + 8 / 3])
    with pytest.raises(zload.ZloadError):
        zload.points_of([1.0, 2.0])


@pytest.mark.parametrize("table,ngspice,ok", [
    (0.10499, 0.1, True), (0.1051, 0.1, False), (0.09501, 0.1, True), (0.0949, 0.1, False),
    (0.01199, 0.010, True), (0.0121, 0.010, False), (0.00801, 0.010, True), (0.0079, 0.010, False),
])
def test_time_limit_just_past_each_side(table, ngspice, ok):
    assert zload.within_time(table, ngspice)[0] == ok


@pytest.mark.parametrize("a,b,ok", [(1.35, 1.0, True), (1.3501, 1.0, False), (1.0, 1.35, True),
                                    (1.0, 1.3501, False), (-1.0, 1.0, False), (1.0, 0.0, False)])
def test_energy_factor_in_both_orders(a, b, ok):
    assert zload.within_factor(a, b) == ok


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(zload.ZloadError):
        zload.run("hd", "tt", tmp_path / "none.lib", ROOT, ROOT / "build")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (y) {\n")
    with pytest.raises(zload.ZloadError, match="bad.lib"):
        zload.run("hd", "tt", bad, ROOT, ROOT / "build")


def test_a_library_without_such_an_output_fails(tmp_path):
    p = tmp_path / "plain.lib"
    p.write_text('library (x) { cell (c) { pin (Y) { direction : output; function : "A"; } } }\n')
    with pytest.raises(zload.ZloadError, match="nothing to stand in for"):
        zload.run("hd", "tt", p, ROOT, ROOT / "build")


def test_a_three_state_output_without_capacitance_fails(tmp_path):
    p = tmp_path / "nocap.lib"
    p.write_text('library (x) { cell (c) { pin (Z) { direction : output; three_state : "TE_B"; } } }\n')
    lib = read.load_library(p)
    with pytest.raises(zload.ZloadError, match="no capacitance"):
        zload.pin_capacitance_outputs(lib)


@pytest.mark.parametrize("change", [
    ('values ("0");', 'values ("0.19");'),                                         # the pulled transition
    ('fall_transition ("scalar") {\n                    values ("0");\n                }\n', ""),   # none written
])
def test_a_disable_transition_other_than_the_written_zero_fails(tmp_path, change):
    lib = ROOT / "build" / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert lib.is_file(), f"no {lib}: run the main job first"
    text = lib.read_text()
    assert text.count(change[0]) >= 1
    bad = tmp_path / "disable.lib"
    bad.write_text(text.replace(change[0], change[1]))
    with pytest.raises(zload.ZloadError, match="transition"):
        zload.run("hd", "tt", bad, ROOT, ROOT / "build")
