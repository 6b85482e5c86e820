"""Tests of the grid rule inside a cell of a table: the bilinear estimate, the axes a flagged cell
is split on, and the record the dcalc report reads (no kit read, no ngspice run)."""
from __future__ import annotations

import json

import pytest
from conftest import CASES

from udtwin import report
from udtwin.char import grid

# a cell [1, 3] x [1, 3] at the start of both axes, the widest in both, whose neighbours are narrow
# so that their own estimates stay far below the tested cell's
SLEWS = [1.0, 3.0, 3.1, 3.2]
LOADS = [1.0, 3.0, 3.1]
PARTS = {"pct": (1.0, 0.011, 0.013, 0.002), "ps": (0.010, 0.00011, 0.00013, 0.00002)}   # base, slopes, xy (ns)


def plane(part):
    base, slope_1, slope_2, both = PARTS[part]
    return lambda a, b: base + slope_1 * a + slope_2 * b + both * a * b


def limit_of(f) -> float:
    centre = (f(1.0, 1.0) + f(1.0, 3.0) + f(3.0, 1.0) + f(3.0, 3.0)) / 4
    return max(0.05 * centre, 0.002)


def table(f) -> list[list[float]]:
    return [[f(a, b) for b in LOADS] for a in SLEWS]


def tables_of(*arcs) -> dict:
    """One arc a (key, cell table) pair, edge fall, with a plane for its transition table."""
    flat = table(lambda a, b: 0.1 + 0.01 * a + 0.001 * b)
    return {"index_1": SLEWS, "index_2": LOADS,
            "arcs": [{"key": key, "edges": ["fall"], "fall": {"cell": values, "transition": flat}}
                     for key, values in arcs]}


def centre_miss(f) -> float:
    """What the bilinear interpolant misses at the tested cell's centre."""
    return abs(f(2.0, 2.0) - (f(1.0, 1.0) + f(1.0, 3.0) + f(3.0, 1.0) + f(3.0, 3.0)) / 4)


# the held-out point of a21oi_2 B1-Y/A1&!A2 fall, off the grid of the main job

def test_the_held_out_cell_of_a21oi_2_is_flagged_by_the_cell_estimate_and_not_by_either_axis():
    case = json.loads((CASES / "grid" / "a21oi_2_hd_b1_fall.json").read_text())
    slews, loads, values = case["index_1"], case["index_2"], case["values"]
    i, j = 11, 4
    assert slews[i] < case["held_out"]["index_1"] < slews[i + 1]
    assert loads[j] < case["held_out"]["index_2"] < loads[j + 1]
    flat = [[0.1] * len(loads) for _ in slews]
    tables = {"index_1": slews, "index_2": loads,
              "arcs": [{"key": case["arc"], "edges": ["fall"], "fall": {"cell": values, "transition": flat}}]}

    # the one-axis rule: 0.84 ps and 1.01 ps along the slew on the cell's two columns, under 2 ps
    assert grid.axis_flags(tables) == []
    along_slew = [grid.shares(slews, [row[k] for row in values])[i] for k in (j, j + 1)]
    along_load = [grid.shares(loads, values[k])[j] for k in (i, i + 1)]
    assert max(along_slew + along_load) < grid.SHARE

    terms = grid.cell_terms(slews, loads, values)[i][j]
    assert terms[0] == pytest.approx(0.00101, abs=1e-5) and terms[1] == pytest.approx(0.00125, abs=1e-5)
    assert terms[2] < 0.02 * sum(terms)
    share = grid.cell_shares(slews, loads, values)[i][j]
    assert share == pytest.approx(sum(terms) / 0.002, rel=1e-12) and share > grid.SHARE

    # the load term is the larger and halving the load interval alone brings the cell under 0.8
    flags = [f for f in grid.flagged(tables) if (f.axis, f.interval, f.across) in
             (("index_1", i, (loads[j], loads[j + 1])), ("index_2", j, (slews[i], slews[i + 1])))]
    assert [(f.axis, f.interval) for f in flags] == [("index_2", j)]
    assert flags[0].share == pytest.approx(share, rel=1e-12)


# the cell estimate on made-up tables whose four corners all differ

@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("sign", [1, -1])
def test_the_cell_estimate_flags_a_cell_just_past_08_of_the_bound_and_not_just_below(part, sign):
    f0 = plane(part)
    limit = limit_of(f0)
    assert (0.05 * (f0(1.0, 1.0) + f0(1.0, 3.0) + f0(3.0, 1.0) + f0(3.0, 3.0)) / 4 > 0.002) == (part == "pct")
    for factor, want in ((1 + 1e-6, True), (1 - 1e-6, False)):
        # each axis's term (|q| and |p| on intervals of h = 2) under 0.8 of the bound, their sum at it
        q, p = -0.6 * grid.SHARE * limit * factor, sign * -0.4 * grid.SHARE * limit * factor

        def f(a, b):
            return f0(a, b) + q * (a - 1) * (a - 3) + p * (b - 1) * (b - 3)

        values = table(f)
        assert len({values[0][0], values[0][1], values[1][0], values[1][1]}) == 4
        terms = grid.cell_terms(SLEWS, LOADS, values)[0][0]
        assert terms == pytest.approx((abs(q), abs(p), 0.0), rel=1e-9, abs=1e-12)
        # terms of opposite signs partly cancel at the centre, but the rule sums their sizes, which
        # bounds the error anywhere in the cell
        if sign == 1:
            assert centre_miss(f) == pytest.approx(sum(terms), rel=1e-9)
        assert grid.cell_shares(SLEWS, LOADS, values)[0][0] == pytest.approx(grid.SHARE * factor, rel=1e-9)
        tables = tables_of(("A-Y", values))
        assert grid.axis_flags(tables) == []
        got = grid.flagged(tables)
        if not want:
            assert got == []
            continue
        assert [(flag.axis, flag.interval, flag.low, flag.high) for flag in got] == [("index_1", 0, 1.0, 3.0)]
        assert got[0].share == pytest.approx(grid.SHARE * factor, rel=1e-9)
        assert got[0].record() == {"interval": [1.0, 3.0], "share": got[0].share, "arc": "A-Y", "edge": "fall",
                                   "table": "cell", "across": [1.0, 3.0]}


@pytest.mark.parametrize("part", PARTS)
def test_the_cross_term_alone_flags_a_cell_just_past_08_of_the_bound_and_not_just_below(part):
    f0 = plane(part)
    limit = limit_of(f0)
    for factor, want in ((1 + 1e-6, True), (1 - 1e-6, False)):
        # zero on the cell's four edges, so neither axis sees it there; h1^2 h2^2 / 64 * 4 c = c
        c = grid.SHARE * limit * factor

        def f(a, b):
            return f0(a, b) + c * (a - 1) * (a - 3) * (b - 1) * (b - 3)

        values = table(f)
        assert len({values[0][0], values[0][1], values[1][0], values[1][1]}) == 4
        terms = grid.cell_terms(SLEWS, LOADS, values)[0][0]
        assert terms == pytest.approx((0.0, 0.0, c), rel=1e-9, abs=1e-12)
        assert centre_miss(f) == pytest.approx(c, rel=1e-9)
        tables = tables_of(("A-Y", values))
        assert grid.axis_flags(tables) == []
        got = grid.flagged(tables)
        if not want:
            assert got == []
            continue
        # the two axis terms are both zero to rounding, so either axis may be the one split
        assert len(got) == 1 and (got[0].interval, got[0].across) == (0, (1.0, 3.0))
        assert got[0].share == pytest.approx(grid.SHARE * factor, rel=1e-9)


def test_a_twist_alone_is_never_flagged_because_the_bilinear_interpolant_holds_it_exactly():
    values = table(lambda a, b: 0.01 + 5.0 * a * b)
    assert grid.flagged(tables_of(("A-Y", values))) == []
    assert all(share == pytest.approx(0.0, abs=1e-9) for row in grid.cell_shares(SLEWS, LOADS, values)
               for share in row)


@pytest.mark.parametrize("part", PARTS)
def test_a_cell_gains_the_midpoint_of_both_axes_where_one_is_not_enough(part):
    f0 = plane(part)
    limit = limit_of(f0)
    # halving the slew interval alone would leave 0.7 / 4 + 0.65 = 0.825 of the bound
    q, p = -0.7 * limit, -0.65 * limit

    def f(a, b):
        return f0(a, b) + q * (a - 1) * (a - 3) + p * (b - 1) * (b - 3)

    got = grid.flagged(tables_of(("A-Y", table(f))))
    assert [(flag.axis, flag.interval) for flag in got] == [("index_1", 0), ("index_2", 0)]
    assert [flag.across for flag in got] == [(1.0, 3.0), (1.0, 3.0)]
    assert [flag.share for flag in got] == pytest.approx([1.35, 1.35], rel=1e-9)


def test_a_flagged_cell_splits_the_axis_of_the_larger_term_and_the_other_only_where_needed():
    assert grid.split_axes((0.6, 0.5, 0.0), 0.8) == ("index_1",)
    assert grid.split_axes((0.5, 0.6, 0.0), 0.8) == ("index_2",)
    assert grid.split_axes((0.5, 0.5, 0.0), 0.8) == ("index_1",)
    assert grid.split_axes((0.6, 0.5, 0.0), 0.6) == grid.AXES
    assert grid.split_axes((0.5, 0.6, 0.0), 0.6) == grid.AXES
    assert grid.split_axes((0.0, 0.0, 1.0), 0.25) == ("index_1",)
    assert grid.split_axes((0.0, 0.0, 1.0), 0.24) == grid.AXES


def in_cell(f0, limit, share):
    """f0 with the same curvature along both axes, each term half of `share` of the bound."""
    q = -0.5 * share * limit
    return table(lambda a, b: f0(a, b) + q * (a - 1) * (a - 3) + q * (b - 1) * (b - 3))


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_two_arcs_flagging_the_same_cell_is_kept_in_both_orders(order):
    f0 = plane("ps")
    limit = limit_of(f0)
    arcs = [("A-Y", in_cell(f0, limit, 0.9)), ("B-Y", in_cell(f0, limit, 1.2))][::order]
    got = grid.flagged(tables_of(*arcs))
    assert [(flag.axis, flag.interval, flag.arc, flag.across) for flag in got] == [("index_1", 0, "B-Y", (1.0, 3.0))]
    assert got[0].share == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_the_axis_and_the_cell_rule_is_kept_in_both_orders(order):
    f0 = plane("ps")
    limit = limit_of(f0)
    along = table(lambda a, b: f0(a, b) - 0.9 * limit * (a - 1) * (a - 3))
    arcs = [("A-Y", along), ("B-Y", in_cell(f0, limit, 1.5))][::order]
    tables = tables_of(*arcs)
    assert [(flag.axis, flag.interval, flag.arc) for flag in grid.axis_flags(tables)] == [("index_1", 0, "A-Y")]
    got = grid.flagged(tables)
    # both terms of 0.75: halving one leaves 0.9375 of the bound, so both axes are split
    assert [(flag.axis, flag.interval, flag.arc, flag.across) for flag in got] == [
        ("index_1", 0, "B-Y", (1.0, 3.0)), ("index_2", 0, "B-Y", (1.0, 3.0))]
    assert [flag.share for flag in got] == pytest.approx([1.5, 1.5], rel=1e-9)


def garbled(change):
    values = [[0.1 * (i + 1) + j + 0.01 * i * i * j for j in range(4)] for i in range(3)]
    tables = {"index_1": [0.01, 0.02, 0.04], "index_2": [0.001, 0.002, 0.004, 0.008],
              "arcs": [{"key": "A-Y", "edges": ["rise"],
                        "rise": {name: [list(row) for row in values] for name in grid.TABLES}}]}
    change(tables)
    return tables


@pytest.mark.parametrize("change", [
    lambda t: t["arcs"][0]["rise"]["cell"][1].pop(),                      # ragged
    lambda t: t["arcs"][0]["rise"]["cell"].pop(),                         # a row short
    lambda t: t["index_2"].reverse(),                                     # not increasing
    lambda t: t["index_1"].__setitem__(1, 0.01),                          # a repeated value
    lambda t: t["arcs"][0]["rise"]["cell"][2].__setitem__(3, float("nan")),
    lambda t: t["arcs"][0]["rise"]["cell"][0].__setitem__(0, "0.1"),
    lambda t: t.__setitem__("index_2", [0.001, 0.002]),                   # too short for a curvature
])
def test_the_cell_rule_refuses_a_garbled_table(change):
    good = garbled(lambda t: None)
    grid.cell_flags(good)
    bad = garbled(change)
    with pytest.raises(grid.GridError):
        grid.cell_flags(bad)
    with pytest.raises(grid.GridError):
        grid.cell_shares(bad["index_1"], bad["index_2"], bad["arcs"][0]["rise"]["cell"])


# the record of a cell flag in the dcalc report

def test_the_dcalc_report_names_the_cell_of_a_cell_flag(tmp_path):
    added = {"value": 0.004383675, "round": 1, "interval": [0.00317632, 0.00559103], "share": 1.134,
             "arc": "B1-Y/A1&!A2", "edge": "fall", "table": "cell", "across": [1.0753715, 1.5]}
    still = {"axis": "index_1", "interval": [1.0753715, 1.5], "share": 0.85, "arc": "B1-Y/A1&!A2", "edge": "fall",
             "table": "transition", "across": [0.00317632, 0.00438367]}
    p = tmp_path / "tables" / "tt" / "plain" / "hd" / "a21oi_2.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps({"cell": "a21oi_2", "grid_added": {"index_1": [], "index_2": [added]},
                             "grid_still_flagged": [still]}))
    lines = report.grid_points_added(tmp_path, "tt", ["plain"], ["hd"])
    assert ("| hd | plain | a21oi_2 | load | 4.384 fF | 1 | 3.176 fF to 5.591 fF | 1.13 | "
            "B1-Y/A1&!A2 cell_fall across 1.075 ns to 1.5 ns |") in lines
    assert ("| hd | plain | a21oi_2 | slew | 1.075 ns to 1.5 ns | 0.85 | "
            "B1-Y/A1&!A2 fall_transition across 3.176 fF to 4.384 fF |") in lines
