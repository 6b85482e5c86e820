"""Tests of a job's points and output capacitance on hand-made views (no kit read, no ngspice run)."""
from __future__ import annotations

from dataclasses import replace

import pytest

from udtwin.char import grid
from udtwin.char.arcs import arcs_of
from udtwin.char.measure import Thresholds
from udtwin.char.outcap import load_shift, output_capacitance
from udtwin.char.plan import (DISABLE_PCT, HOLD_SIEMENS, PINCAP_RAMP_S, PULL_OHM, T0, added_points, leakage_states,
                              pincap_states, plan)
from udtwin.char.view import CellView, Job, netlist_path, refine

# the hd kit's 7-point grids of nand3b_1 (ns, pF), copied here so that no kit is read
SLEWS7 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS7 = [0.0005, 0.00128452, 0.0033, 0.00847785, 0.02178, 0.0559537, 0.143748]
VDD = 1.8


def made_view(**fields) -> CellView:
    """The fields a test names; the rest empty."""
    empty = dict(header={}, cell={}, inputs=[], out="Y", function="", three_state=None, controls=[], arcs=[],
                 kit_out_capacitance=None, index_1=[], index_2=[], th=Thresholds(vdd=VDD), vdd=VDD, temp=25.0,
                 supplies={}, lib_cell="", ports=[])
    return CellView(**{**empty, **fields})


def view(inputs, function, derate=1.0):
    return made_view(th=Thresholds(vdd=VDD, derate=derate), vdd=VDD, inputs=inputs, out="Y", function=function,
                     arcs=arcs_of(inputs, "Y", function), index_1=refine(SLEWS7), index_2=refine(LOADS7))


def pwl(text):
    xs = [float(x) for x in text.split()]
    return list(zip(xs[0::2], xs[1::2]))


NAND3B = (["A_N", "B", "C"], "(A_N) | (!B) | (!C)")
JOB = Job("hd", "tt", "plain", "nand3b_1")


# refine


def test_refine_keeps_every_kit_point_and_inserts_midpoints():
    r = refine(SLEWS7)
    assert len(r) == 13
    assert r[0::2] == SLEWS7
    for k in range(6):
        assert r[2 * k + 1] == pytest.approx((SLEWS7[k] + SLEWS7[k + 1]) / 2)
    assert r == sorted(r)


# plan


def test_plan_point_count_is_arcs_x_2_edges_x_13_x_13():
    v = view(*NAND3B)
    pts = plan(JOB, v)
    assert len(v.arcs) == 3
    assert len(pts) == 3 * 2 * 13 * 13 == 1014
    assert len({p["id"] for p in pts}) == len(pts)
    assert len({p["file"] for p in pts}) == len(pts)
    inv = view(["A"], "(!A)")
    assert len(plan(Job("hd", "tt", "plain", "inv_8"), inv)) == 1 * 2 * 13 * 13


def test_plan_edge_and_sense_mapping():
    v = view(*NAND3B)
    pts = plan(JOB, v)
    for p in pts:
        arc = v.arcs[p["arc"]]
        out_rise = p["edge"] == "rise"
        assert p["spec"].out_rise == out_rise
        if arc.timing_sense == "negative_unate":        # output rise <- input fall
            assert p["spec"].in_rise == (not out_rise)
        else:
            assert arc.timing_sense == "positive_unate"
            assert p["spec"].in_rise == out_rise
        ramp = pwl(p["pwl"][arc.related_pin])
        a, b = ramp[0][1], ramp[-1][1]
        assert (a, b) == ((0.0, VDD) if p["spec"].in_rise else (VDD, 0.0))
    senses = {(v.arcs[p["arc"]].related_pin, p["edge"], p["spec"].in_rise) for p in pts}
    assert ("A_N", "rise", True) in senses and ("B", "rise", False) in senses and ("C", "fall", True) in senses


def test_plan_side_pins_are_held_at_their_when_levels():
    for inputs, fn in (NAND3B, (["A1", "A2", "B1"], "(!A1&!B1) | (!A2&!B1)"),
                       (["A0", "A1", "S"], "(!A0&!S) | (!A1&S)")):
        v = view(inputs, fn)
        for p in plan(Job("hd", "tt", "plain", "nocell_1"), v):
            arc = v.arcs[p["arc"]]
            levels = {}
            for term in arc.when.split("&"):
                levels[term.lstrip("!")] = 0.0 if term.startswith("!") else VDD
            assert set(levels) == set(inputs) - {arc.related_pin}
            assert set(p["pwl"]) == set(inputs)
            for pin, lv in levels.items():
                assert pwl(p["pwl"][pin]) == [(0.0, lv), (1.0, lv)]


@pytest.mark.parametrize("derate", [1.0, 0.75])
def test_plan_ramps_start_at_t0_and_reference_depends_on_the_slew_only(derate):
    v = view(*NAND3B, derate=derate)
    th = v.th
    refs = {}
    for p in plan(JOB, v):
        arc = v.arcs[p["arc"]]
        ramp = pwl(p["pwl"][arc.related_pin])
        assert len(ramp) == 4 and ramp[0][0] == 0.0
        assert ramp[1][0] == pytest.approx(T0, rel=1e-6)
        T = ramp[2][0] - ramp[1][0]
        assert T == pytest.approx(th.ramp_time(v.index_1[p["i"]] * 1e-9), rel=1e-6)
        assert p["spec"].t0 == T0
        assert p["spec"].slew == pytest.approx(v.index_1[p["i"]] * 1e-9)
        assert p["spec"].load == pytest.approx(v.index_2[p["j"]] * 1e-12)
        refs.setdefault(p["i"], set()).add(round((ramp[1][0] + T / 2) * 1e15, 3))   # fs
    assert all(len(r) == 1 for r in refs.values())            # one reference time a slew row
    assert len({next(iter(r)) for r in refs.values()}) == 13  # and it differs between slews


def test_plan_tstop_grows_with_load_and_tmax_is_tstop_over_50():
    v = view(*NAND3B)
    pts = plan(JOB, v)
    for p in pts:
        assert p["tmax"] == pytest.approx(p["tstop"] / 50)
        assert p["tstep"] < p["tmax"]
        T = v.th.ramp_time(p["spec"].slew)
        assert p["tstop"] > T0 + T          # the ramp ends inside the transient
    for a in range(3):
        for edge in ("rise", "fall"):
            for i in range(13):
                row = sorted((p for p in pts if (p["arc"], p["edge"], p["i"]) == (a, edge, i)),
                             key=lambda p: p["j"])
                stops = [p["tstop"] for p in row]
                assert all(x < y for x, y in zip(stops, stops[1:]))


def test_plan_unknown_side_state_raises():
    v = view(*NAND3B)
    v = replace(v, inputs=v.inputs + ["D"])   # an input that no arc holds a level for
    with pytest.raises(KeyError):
        plan(JOB, v)


# leakage_states


def test_leakage_states_are_every_input_state_with_its_when():
    v = view(*NAND3B)
    st = leakage_states(v)
    assert len(st) == 2 ** 3
    assert [s["when"] for s in st] == ["!A_N&!B&!C", "!A_N&!B&C", "!A_N&B&!C", "!A_N&B&C",
                                       "A_N&!B&!C", "A_N&!B&C", "A_N&B&!C", "A_N&B&C"]
    assert st[5]["levels"] == {"A_N": VDD, "B": 0.0, "C": VDD}
    assert st[5]["env"] == {"A_N": 1, "B": 0, "C": 1}
    assert [s["when"] for s in leakage_states(view(["A"], "(!A)"))] == ["!A", "A"]


def test_job_table_path(tmp_path):
    assert JOB.table_path(tmp_path) == tmp_path / "tables" / "tt" / "plain" / "hd" / "nand3b_1.json"
    assert JOB.name == "hd/tt/plain/nand3b_1"


def test_netlist_path_of_a_missing_copy_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="nocell_1"):
        netlist_path(Job("hd", "tt", "plain", "nocell_1"), tmp_path)


# three-state output

# the hd kit's 7-point load grid of ebufn_2 (pF), copied here so that no kit is read
EBUFN_LOADS7 = [0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191]
EBUFN = Job("hd", "tt", "plain", "ebufn_2")
C_OUT = 2.5e-15   # F, an output capacitance below the first load


def tri_view():
    inputs = ["A", "TE_B"]
    return made_view(th=Thresholds(vdd=VDD), vdd=VDD, inputs=inputs, out="Z", function="(A)",
                     three_state="(TE_B)", controls=["gpull", "lpull"],
                     arcs=arcs_of(inputs, "Z", "(A)", "(TE_B)"),
                     index_1=refine(SLEWS7), index_2=refine(EBUFN_LOADS7))


def level(text, t):
    """The value of a pwl at time t (the last corner at or before t)."""
    return [v for x, v in pwl(text) if x <= t][-1]


def test_three_state_plan_point_count():
    v = tri_view()
    assert v.index_2[0] == 3.2537e-3
    assert [(a.timing_type, a.edges) for a in v.arcs] == [
        ("combinational", ("rise", "fall")),
        ("three_state_enable", ("fall",)), ("three_state_disable", ("rise",)),
        ("three_state_enable", ("rise",)), ("three_state_disable", ("fall",))]
    pts = plan(EBUFN, v, C_OUT)
    assert len(pts) == (2 + 4 * 1) * 13 * 13 == 1014
    assert len({p["id"] for p in pts}) == len(pts)
    assert len({p["file"] for p in pts}) == len(pts)


def test_three_state_enable_ramps_te_b_down_and_disable_up_whatever_the_output_edge():
    v = tri_view()
    seen = set()
    for p in plan(EBUFN, v, C_OUT):
        arc = v.arcs[p["arc"]]
        if not arc.three_state:
            continue
        assert arc.related_pin == "TE_B"
        ramp = pwl(p["pwl"]["TE_B"])
        ends = (ramp[0][1], ramp[-1][1])
        if arc.timing_type == "three_state_enable":
            assert ends == (VDD, 0.0) and p["spec"].in_rise is False
        else:
            assert ends == (0.0, VDD) and p["spec"].in_rise is True
        assert p["spec"].timing_type == arc.timing_type
        assert p["spec"].out_rise == (p["edge"] == "rise")
        seen.add((arc.timing_type, p["edge"]))
    assert seen == {(t, e) for t in ("three_state_enable", "three_state_disable") for e in ("rise", "fall")}


def test_three_state_cext_is_the_index_less_the_output_capacitance():
    v = tri_view()
    for p in plan(EBUFN, v, C_OUT):
        load = v.index_2[p["j"]] * 1e-12
        assert p["spec"].load == pytest.approx(load, rel=1e-12)
        assert p["spec"].cext == pytest.approx(load - C_OUT, rel=1e-12)
        assert p["load_lines"] == [f"alter cload_z = {p['spec'].cext:.6e}"]


def test_three_state_load_measured_in_the_deck_is_set_from_cz():
    v = tri_view()
    pts = plan(EBUFN, v, None)
    assert len(pts) == 1014
    for p in pts:
        assert p["spec"].cext is None      # set when the deck reports cz
        assert p["load_lines"] == [f"let cext = {p['spec'].load:.6e} - cz + czshift", "alter cload_z = $&cext"]
    with pytest.raises(ValueError, match="measured in the deck"):
        plan(JOB, view(*NAND3B), None)


def tri_points(timing_type: str) -> list[dict]:
    view = tri_view()
    return [p for p in plan(EBUFN, view, C_OUT) if view.arcs[p["arc"]].timing_type == timing_type]


def test_three_state_enable_holds_z_at_the_other_rail_until_half_t0_then_releases_it():
    points = tri_points("three_state_enable")
    assert len(points) == 2 * 13 * 13
    for p in points:
        g = pwl(p["pwl"]["gpull"])
        assert level(p["pwl"]["gpull"], 0.0) == HOLD_SIEMENS
        assert level(p["pwl"]["gpull"], T0 / 2) == HOLD_SIEMENS
        assert g[1][0] == pytest.approx(T0 / 2, rel=1e-6)
        assert g[2][0] < T0                         # released before the input ramp starts
        assert [x for _, x in g[2:]] == [0.0, 0.0]  # and exactly 0 from then on
        other = 0.0 if p["edge"] == "rise" else VDD
        assert pwl(p["pwl"]["lpull"]) == [(0.0, other), (1.0, other)]


def test_three_state_disable_pulls_toward_the_other_rail():
    points = tri_points("three_state_disable")
    assert len(points) == 2 * 13 * 13
    for p in points:
        g = pwl(p["pwl"]["gpull"])
        assert [x for _, x in g] == pytest.approx([1 / PULL_OHM] * len(g), rel=1e-6)
        toward = VDD if p["edge"] == "rise" else 0.0   # a release from 0 is cell_rise
        assert pwl(p["pwl"]["lpull"]) == [(0.0, toward), (1.0, toward)]
        assert p["spec"].disable_pct == DISABLE_PCT


def test_three_state_combinational_points_have_no_pull():
    v = tri_view()
    n = 0
    for p in plan(EBUFN, v, C_OUT):
        if v.arcs[p["arc"]].three_state:
            continue
        n += 1
        assert set(p["pwl"]) == {"A", "TE_B", "gpull", "lpull"}
        assert [x for _, x in pwl(p["pwl"]["gpull"])] == [0.0, 0.0]
        assert pwl(p["pwl"]["TE_B"]) == [(0.0, 0.0), (1.0, 0.0)]    # driver on
    assert n == 2 * 13 * 13


@pytest.mark.parametrize("c_out", [0.0, -1e-18])
def test_three_state_plan_refuses_an_output_capacitance_not_above_zero(c_out):
    with pytest.raises(ValueError, match="needs its own capacitance"):
        plan(EBUFN, tri_view(), c_out)


def test_three_state_plan_takes_an_output_capacitance_just_above_zero():
    assert len(plan(EBUFN, tri_view(), 1e-18)) == 1014


@pytest.mark.parametrize("c_out", [1e-18, -1e-18])
def test_plan_refuses_an_output_capacitance_for_an_output_without_three_state(c_out):
    with pytest.raises(ValueError, match="without three_state"):
        plan(JOB, view(*NAND3B), c_out)


@pytest.mark.parametrize("factor", [1.0, 1 + 1e-9])
def test_three_state_plan_refuses_an_output_capacitance_at_or_above_the_first_load(factor):
    first = tri_view().index_2[0] * 1e-12
    with pytest.raises(ValueError, match="not below the first load"):
        plan(EBUFN, tri_view(), first * factor)


def test_three_state_plan_takes_an_output_capacitance_just_below_the_first_load():
    v = tri_view()
    first = v.index_2[0] * 1e-12
    pts = plan(EBUFN, v, first * (1 - 1e-9))
    assert len(pts) == 1014
    assert min(p["spec"].cext for p in pts) > 0


def test_pincap_states_are_the_released_states_both_edges():
    st = pincap_states(tri_view())
    assert [(s["when"], s["rise"]) for s in st] == [("!A&TE_B", True), ("!A&TE_B", False),
                                                    ("A&TE_B", True), ("A&TE_B", False)]
    assert [s["id"] for s in st] == [0, 1, 2, 3]
    assert all(s["tstop"] > T0 + PINCAP_RAMP_S and s["tmax"] < s["tstop"] for s in st)
    for s in st:
        assert s["levels"]["TE_B"] == VDD
        force = pwl(s["force"])
        assert (force[0][1], force[-1][1]) == ((0.0, VDD) if s["rise"] else (VDD, 0.0))
        assert force[1][0] == pytest.approx(T0, rel=1e-6)
        assert force[2][0] - force[1][0] == pytest.approx(PINCAP_RAMP_S, rel=1e-6)
    assert [s["levels"]["A"] for s in st] == [0.0, 0.0, VDD, VDD]


def test_pincap_states_of_an_output_never_released_raises():
    v = tri_view()
    v = replace(v, three_state="(TE_B&!TE_B)")
    with pytest.raises(ValueError, match="never releases"):
        pincap_states(v)


def test_output_capacitance_from_the_ramps_charges():
    st = pincap_states(tri_view())
    # rise ramps draw charge out of the force source (negative), fall ramps return it
    caps = [2.5e-15, 2.7e-15, 3.2e-15, 3.0e-15]
    charges = {s["id"]: (-c * VDD if s["rise"] else c * VDD) for s, c in zip(st, caps)}
    got = output_capacitance(st, charges, VDD, sum(caps) / 4)
    assert got["capacitance"] == pytest.approx(2.85e-3, rel=1e-12)
    assert got["rise_capacitance"] == pytest.approx((2.5 + 3.2) / 2 * 1e-3, rel=1e-12)
    assert got["fall_capacitance"] == pytest.approx((2.7 + 3.0) / 2 * 1e-3, rel=1e-12)
    with pytest.raises(ValueError, match="not the ramps"):
        output_capacitance(st, charges, VDD, 2.86e-15)
    with pytest.raises(ValueError, match="3 of 4"):
        output_capacitance(st, {k: v for k, v in charges.items() if k != 2}, VDD, 2.85e-15)
    flipped = {k: -v for k, v in charges.items()}
    with pytest.raises(ValueError, match="not positive"):
        output_capacitance(st, flipped, VDD, -2.85e-15)


# a three-state output whose own capacitance is not below the kit's first load index

def test_load_shift_moves_the_grid_only_where_the_output_fills_its_first_load():
    view = made_view(index_2=[0.0032537, 0.005], kit_out_capacitance=0.002754)
    assert load_shift(3.2536e-15, view) == 0.0                       # just below the first load
    assert load_shift(3.2537e-15, view) == pytest.approx(0.4997e-15)  # at it: kit's 0.5 fF stays outside
    assert load_shift(4.749e-15, view) == pytest.approx(1.995e-15)
    with pytest.raises(ValueError, match="gives no capacitance"):
        load_shift(4.749e-15, made_view(index_2=[0.0032537], kit_out_capacitance=None))


# the grid rule along one axis: linear interpolation between grid points against 0.8 of 5 % or 2 ps

def test_grid_estimate_on_a_parabola_is_h_squared_over_8_times_its_second_derivative():
    axis = [0.01, 0.03, 0.04, 0.1, 0.25, 0.26]
    values = [0.2 + 3 * x + 40 * x * x for x in axis]          # f'' = 80 everywhere
    got = grid.estimates(axis, values)
    assert got == pytest.approx([(b - a) ** 2 / 8 * 80 for a, b in zip(axis, axis[1:])], rel=1e-9)
    assert got[3] == pytest.approx(0.0225 / 8 * 80, rel=1e-9)   # by hand: h = 0.15 ns, 0.225 ns of error
    assert grid.shares(axis, values)[3] == pytest.approx(0.225 / (0.05 * (values[3] + values[4]) / 2), rel=1e-9)


# a tested axis whose first interval is the widest (h = 2) and an other axis; along the tested
# axis the values curve as q (a - 1)(a - 3), which leaves the first interval's ends and so its
# bound alone, along the other axis as p (b - 1)(b - 2), which leaves the rows b = 1 and 2 alone
TESTED = [1.0, 3.0, 4.0, 4.5]
OTHER = [1.0, 2.0, 4.0]
PARTS = {"pct": (1.0, 0.125, 0.5), "ps": (0.010, 0.0005, 0.001)}    # base, slope a, slope b (ns)


def curved(part, q, p):
    base, la, lb = PARTS[part]
    return lambda a, b: base + la * a + lb * b + q * (a - 1) * (a - 3) + p * (b - 1) * (b - 2)


def one_arc_tables(axis, f, target):
    """Two arcs (rise and fall, then fall alone) whose tables are all flat but for `target`
    (arc, edge, table), which is f along `axis`."""
    index_1, index_2 = (TESTED, OTHER) if axis == "index_1" else (OTHER, TESTED)
    at = (lambda i, j: f(index_1[i], index_2[j])) if axis == "index_1" else (lambda i, j: f(index_2[j], index_1[i]))
    flat = [[0.1 + 0.01 * i + 0.001 * j for j in range(len(index_2))] for i in range(len(index_1))]
    arcs = []
    for key, edges in (("A-Y", ("rise", "fall")), ("B-Y", ("fall",))):
        arc = {"key": key, "edges": list(edges)}
        for edge in edges:
            arc[edge] = {name: [list(row) for row in flat] for name in grid.TABLES}
        arcs.append(arc)
    key, edge, name = target
    arc = next(a for a in arcs if a["key"] == key)
    arc[edge][name] = [[at(i, j) for j in range(len(index_2))] for i in range(len(index_1))]
    return {"index_1": index_1, "index_2": index_2, "arcs": arcs}


@pytest.mark.parametrize("axis", grid.AXES)
@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("target", [("A-Y", "rise", "cell"), ("B-Y", "fall", "transition")])
def test_grid_flags_an_interval_just_past_08_of_the_bound_and_not_just_below(axis, part, target):
    base, la, lb = PARTS[part]
    middle = base + 2 * la + lb                       # the first interval's midpoint value in row b = 1
    limit = 0.05 * middle if part == "pct" else 0.002
    assert (0.05 * middle > 0.002) == (part == "pct")
    for factor, want in ((1 + 1e-6, True), (1 - 1e-6, False)):
        q = grid.SHARE * limit * factor              # the first interval's estimate: 2 q h^2 / 8 = q
        f = curved(part, q, 0.2 * limit)
        corners = [f(a, b) for a in (TESTED[0], TESTED[-1]) for b in (OTHER[0], OTHER[-1])]
        assert len(set(corners)) == 4
        got = grid.axis_flags(one_arc_tables(axis, f, target))
        if not want:
            assert got == []
            continue
        assert len(got) == 1
        flag = got[0]
        assert (flag.axis, flag.interval, flag.low, flag.high) == (axis, 0, 1.0, 3.0)
        # under 2 ps every row has the same bound and the same estimate
        assert flag.at == 1.0 if part == "pct" else flag.at in OTHER
        assert (flag.arc, flag.edge, flag.table) == target
        assert flag.share == pytest.approx(grid.SHARE * factor, rel=1e-9)
        assert flag.record()["interval"] == [1.0, 3.0]


@pytest.mark.parametrize("mirror", [False, True])
def test_grid_takes_the_larger_curvature_of_an_intervals_two_ends_in_both_orders(mirror):
    axis = [0.1, 0.2, 0.3, 0.4]
    values = [0.5, 0.6, 0.8, 1.3]        # curvature 10 at 0.2 and 30 at 0.3 (ns per ns^2)
    if mirror:
        values = values[::-1]            # 30 at 0.2 and 10 at 0.3
    got = grid.estimates(axis, values)
    ends = [10, 30] if not mirror else [30, 10]
    assert got == pytest.approx([ends[0] * 0.01 / 8, 30 * 0.01 / 8, ends[1] * 0.01 / 8], rel=1e-9)
    # 0.0375 ns against 5 % of 0.7 ns passes; the smaller curvature's 0.0125 ns would not
    tables = {"index_1": [0.01, 0.02, 0.04], "index_2": axis,
              "arcs": [{"key": "A-Y", "edges": ["fall"],
                        "fall": {"cell": [list(values)] * 3, "transition": [[0.1, 0.1, 0.1, 0.1]] * 3}}]}
    flags = grid.flagged(tables)
    assert [(f.axis, f.interval) for f in flags] == [("index_2", 1)]
    assert flags[0].share == pytest.approx(0.0375 / 0.035, rel=1e-9)


def garbled(change):
    tables = {"index_1": [0.01, 0.02, 0.04], "index_2": [0.001, 0.002, 0.004, 0.008],
              "arcs": [{"key": "A-Y", "edges": ["rise"],
                        "rise": {name: [[0.1 * (i + 1) + j for j in range(4)] for i in range(3)]
                                 for name in grid.TABLES}}]}
    change(tables)
    return tables


@pytest.mark.parametrize("change", [
    lambda t: t["arcs"][0]["rise"]["cell"][1].pop(),                      # ragged
    lambda t: t["arcs"][0]["rise"]["transition"].pop(),                   # a row short
    lambda t: t["index_1"].reverse(),                                     # not increasing
    lambda t: t["index_2"].__setitem__(2, 0.002),                         # a repeated value
    lambda t: t["arcs"][0]["rise"]["cell"][0].__setitem__(2, float("nan")),
    lambda t: t["arcs"][0]["rise"]["transition"][2].__setitem__(0, None),
    lambda t: t["index_2"].__setitem__(3, float("inf")),
    lambda t: t.__setitem__("index_1", [0.01, 0.02]),                     # too short for a curvature
])
def test_grid_refuses_a_garbled_table(change):
    grid.flagged(garbled(lambda t: None))
    with pytest.raises(grid.GridError):
        grid.flagged(garbled(change))


def test_grid_estimates_refuse_values_that_do_not_match_the_axis():
    with pytest.raises(grid.GridError):
        grid.estimates([0.1, 0.2, 0.3], [1.0, 2.0])
    with pytest.raises(grid.GridError):
        grid.estimates([0.1, 0.3, 0.2], [1.0, 2.0, 3.0])


def test_grid_grow_keeps_every_value_and_inserts_each_midpoint_once():
    assert grid.grow([1.0, 2.0, 4.0, 8.0], [2, 0, 2]) == [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]
    assert grid.grow([1.0, 2.0, 4.0], []) == [1.0, 2.0, 4.0]
    with pytest.raises(grid.GridError):
        grid.grow([1.0, 2.0, 4.0], [2])


def test_added_points_are_the_new_pairs_only_with_ids_and_files_of_their_own():
    v = view(*NAND3B)
    first = plan(JOB, v)
    grown = replace(v, index_1=grid.grow(v.index_1, [10]), index_2=grid.grow(v.index_2, [4, 6]))
    new = added_points(grown, v.index_1, v.index_2, 0.0, "r1", len(first))
    assert len(new) == 3 * 2 * (14 * 15 - 13 * 13)
    assert {(p["i"], p["j"]) for p in new} == {(i, j) for i in range(14) for j in range(15)
                                              if i == 11 or j in (5, 8)}
    assert not {p["id"] for p in new} & {p["id"] for p in first}
    assert len({p["id"] for p in new}) == len(new)
    assert [p["file"] for p in new] == [f"p{n}.txt" for n in range(len(first), len(first) + len(new))]
    for p in new:
        arc = v.arcs[p["arc"]]
        ramp = pwl(p["pwl"][arc.related_pin])
        assert ramp[1][0] == pytest.approx(T0, rel=1e-6) and p["spec"].t0 == T0
        assert p["spec"].slew == pytest.approx(grown.index_1[p["i"]] * 1e-9)
        assert p["spec"].load == p["spec"].cext == pytest.approx(grown.index_2[p["j"]] * 1e-12)


def test_added_points_of_a_three_state_output_place_the_index_less_its_capacitance():
    v = tri_view()
    grown = replace(v, index_2=grid.grow(v.index_2, [0]))
    new = added_points(grown, v.index_1, v.index_2, C_OUT, "r1", 1014)
    assert len(new) == (2 + 4 * 1) * 13
    for p in new:
        load = grown.index_2[1] * 1e-12
        assert p["j"] == 1 and p["spec"].load == pytest.approx(load, rel=1e-12)
        assert p["spec"].cext == pytest.approx(load - C_OUT, rel=1e-12)
        assert p["load_lines"] == [f"alter cload_z = {p['spec'].cext:.6e}"]
    with pytest.raises(ValueError, match="not below the first load"):
        added_points(grown, v.index_1, v.index_2, grown.index_2[0] * 1e-12, "r1", 1014)
