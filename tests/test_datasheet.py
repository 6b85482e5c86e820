"""The twin datasheet (udtwin/datasheet/): its points, its library column, its gaps, and one
point of the inv_8 page against a hand reading of two runs of its own. Reads build/datasheet/tt,
made by `python3 -m udtwin datasheet`."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from udtwin import cli
from udtwin.char import kits
from udtwin.char.measure import crossing
from udtwin.char.plan import point
from udtwin.char.run import run_points
from udtwin.char.view import Job, cell_view
from udtwin.datasheet import points, write
from udtwin.liberty.read import load_library, templates, Table

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PAGES = BUILD / "datasheet" / "tt"


def record(cell):
    p = PAGES / f"{cell}.json"
    assert p.is_file(), f"no {p}: run `python3 -m udtwin datasheet` first"
    return json.loads(p.read_text())


# points

def test_a_ramp_and_its_index_are_the_same_straight_ramp_in_both_kits():
    assert points.index_of_ramp(0.1) == pytest.approx(0.075)
    assert points.ramp_of_index(points.index_of_ramp(0.37)) == pytest.approx(0.37)


def test_points_lie_at_the_fractions_of_the_common_range_on_a_log_scale():
    grids = {"hd": ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.1]), "hdll": ([0.0075, 0.1, 1.125], [0.0005, 0.02, 0.2])}
    ramps, loads = points.physical_points(grids)
    low, high = 0.01 * points.SPAN_10_90, 1.125 * points.SPAN_10_90
    assert ramps[0] == pytest.approx(low * (high / low) ** 0.1)
    assert ramps[1] == pytest.approx((low * high) ** 0.5)
    assert loads[2] == pytest.approx(0.5 * (100 / 0.5) ** 0.9)
    with pytest.raises(points.DatasheetError):
        points.common([[1, 2], [3, 4]], "slew")


def test_a_point_outside_either_grid_fails():
    grid = ([0.01, 1.5], [0.0005, 0.1])
    points.inside(grid, "nocell_1", 1.5, 0.1)
    for slew, load in ((1.5001, 0.05), (0.009, 0.05), (0.1, 0.10001), (0.1, 0.0004)):
        with pytest.raises(points.DatasheetError):
            points.inside(grid, "nocell_1", slew, load)


# the library column

def test_the_library_column_reads_off_the_grid_in_both_axes_and_in_the_last_interval():
    lib = load_library(ROOT / "tests" / "cases" / "liberty" / "lookup_cell.lib")
    assert lib.error is None, lib.error
    group = lib.root.sub("cell")[0].sub("pin")[0].sub("timing")[0].sub("cell_rise")[0]
    table = Table(group, templates(lib.root, "lu_table_template"))
    # corners 1, 2, 4, 7 and the last cell 5, 8, 7, 11: bilinear by hand
    assert write.lookup(table, 0.055, 0.0055) == pytest.approx((1 + 2 + 4 + 7) / 4)
    assert write.lookup(table, 0.55, 0.055) == pytest.approx((4 + 7 + 8 + 11) / 4)
    assert write.lookup(table, 1.0, 0.1) == pytest.approx(11)
    with pytest.raises(points.DatasheetError):
        write.lookup(table, 1.1, 0.05)


def test_a_page_with_an_arc_missing_fails():
    run = {kit: {"lib_cell": f"sky130_fd_sc_{kit}__nocell_1", "arcs": {"A-Y": {"rise": [[{}]]}}} for kit in write.KITS}
    libs = {kit: {} for kit in write.KITS}
    with pytest.raises(points.DatasheetError, match="not in the written library"):
        write.arc_rows(run, libs, "A-Y", "rise", [0.1], [1.0])
    with pytest.raises(points.DatasheetError, match="was not run"):
        write.arc_rows(run, libs, "A-Y", "fall", [0.1], [1.0])


def test_a_ratio_of_delays_that_are_not_both_positive_is_not_given():
    assert write.ratio(10.0, 11.0) == pytest.approx(1.1)
    assert write.ratio(-1.0, 11.0) is None and write.ratio(10.0, -1.0) is None and write.ratio(0.0, 1.0) is None


# gaps

def test_a_made_up_cell_is_a_gap_on_its_page_and_in_the_index(tmp_path, monkeypatch):
    build = tmp_path / "build"
    build.mkdir()
    (build / "run.json").write_text(json.dumps({"command": "python3 -m udtwin run", "date": "d", "commit": "c"}))
    monkeypatch.chdir(ROOT)
    assert cli.main(["datasheet", "--cells", "nocell_1", "--build", str(build), "-j", "1"]) == 0
    page = (build / "datasheet" / "tt" / "nocell_1.md").read_text()
    assert "gap" in page and "nocell_1" in page
    index = (build / "datasheet" / "tt" / "index.md").read_text()
    assert "| nocell_1 |" in index and "not a twin" in index


# one point of the inv_8 page against a hand reading of two runs

def hand_reading(kit: str, ramp_ns: float, load_ff: float, tmp_path: Path) -> dict:
    """Delay (50 % to 50 %) and the input's 10-90 % time of inv_8 A-Y, output rise, from its own
    waveform, crossings read here."""
    job = Job(kit, "tt", "plain", "inv_8")
    view = cell_view(job, BUILD, ROOT)
    pt = point(view, 0, "rise", points.index_of_ramp(ramp_ns), load_ff * 1e-3, 0.0, "0", "h0.txt")
    vdd = view.vdd

    def by_hand(w, spec, th, in_pin, out_pin, supplies):
        t, a, y = w["time"], w["v(a)"], w["v(y)"]
        t_in = crossing(t, a, vdd / 2, False)
        return {"delay": (crossing(t, y, vdd / 2, True) - t_in) * 1e9,
                "ramp": (crossing(t, a, 0.1 * vdd, False) - crossing(t, a, 0.9 * vdd, False)) * 1e9}

    got = run_points(job, view, [pt], tmp_path / kit, "hand", ROOT, measure=by_hand)["0"]
    assert isinstance(got, dict), got
    return got


def test_inv_8_delta_and_ramp_against_a_hand_reading_of_both_runs(tmp_path):
    page = record("inv_8")
    row = page["rows"]["A-Y rise"][4]          # the middle ramp and load
    assert row["ramp"] == page["ramps"][1] and row["load"] == page["loads"][1]
    hand = {kit: hand_reading(kit, row["ramp"], row["load"], tmp_path) for kit in write.KITS}
    for kit in write.KITS:
        assert row[kit]["delay"] == pytest.approx(hand[kit]["delay"], abs=0.05e-3)
        # the same physical ramp in both kits: its 10-90 % time is the page's ramp
        assert hand[kit]["ramp"] == pytest.approx(row["ramp"], rel=0.005)
    delta = row["hdll"]["delay"] - row["hd"]["delay"]
    assert delta == pytest.approx(hand["hdll"]["delay"] - hand["hd"]["delay"], abs=0.1e-3)
    text = (PAGES / "inv_8.md").read_text()
    assert f"| {delta * 1e3:.3g} ps |" in text
    assert np.sign(delta) == np.sign(hand["hdll"]["delay"] - hand["hd"]["delay"])


def test_every_written_arc_is_on_its_page():
    for cell in kits.CELLS:
        page = record(cell)
        if page.get("gaps"):
            continue
        for kit in write.KITS:
            tables = json.loads(Job(kit, "tt", "plain", cell).table_path(BUILD).read_text())["tables"]
            arcs = {f"{a['key']} {edge}" for a in tables["arcs"] for edge in a["edges"]}
            assert arcs == set(page["arcs"]), (cell, kit)


# the reference's estimates

def test_every_row_of_every_page_carries_the_three_estimates_and_their_errors():
    for cell in kits.CELLS:
        page = record(cell)
        text = (PAGES / f"{cell}.md").read_text()
        assert "## The reference's estimates" in text, cell
        # an output driven only through an inner stage has no own capacitance to add (buf_1), and a
        # three_state_disable has no estimate: each says so on the page
        no_own = all(page["analytic"][kit]["self_load"]["c"] is None for kit in write.KITS)
        for name, rows in page["rows"].items():
            disable = ":three_state_disable" in name
            for row in rows:
                for kit in write.KITS:
                    got, errors = row[kit]["estimates"], row[kit]["errors"]
                    if disable or no_own:
                        assert got is None and errors is None, (cell, name)
                        continue
                    assert set(got) == set(errors) == {"average", "step", "slew"}, (cell, name)
                    assert all(x > 0 for x in got.values()), (cell, name)
                    for k in got:
                        if row[kit]["delay"] > 0:
                            assert errors[k] == pytest.approx((got[k] / row[kit]["delay"] - 1) * 100), (cell, name)
                        else:
                            assert errors[k] is None
        told = [line for line in text.splitlines() if line.startswith(("In hd, ", "No estimate:"))]
        assert len(told) == len(page["arcs"]), cell


def test_only_buf_1_lacks_its_outputs_own_capacitance():
    lacking = [cell for cell in kits.CELLS if not record(cell).get("gaps")
               and any(record(cell)["analytic"][kit]["self_load"]["c"] is None for kit in write.KITS)]
    assert lacking == ["buf_1"]
    assert "No estimate: the output has no single-stage arc" in (PAGES / "buf_1.md").read_text()


def test_the_step_estimate_grows_with_the_load_and_only_the_ramp_term_with_the_ramp():
    rows = record("inv_8")["rows"]["A-Y rise"]
    for kit in write.KITS:
        step = [[rows[3 * i + j][kit]["estimates"]["step"] for j in range(3)] for i in range(3)]
        slew = [[rows[3 * i + j][kit]["estimates"]["slew"] for j in range(3)] for i in range(3)]
        assert step[0][0] < step[0][1] < step[0][2]
        assert step[0] == step[1] == step[2]
        assert slew[0][0] < slew[1][0] < slew[2][0]
