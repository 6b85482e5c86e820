"""udtwin.dcalc: the point rule, the pi split, the fallback prediction and its reading from the two
library copies, the limits, the worst pick, and every input that must fail."""
from __future__ import annotations

import numpy as np
import pytest
from conftest import case

from udtwin.verify import dcalc
from udtwin.verify.dcalc import Arc, DcalcError, Point
from udtwin.char.measure import PointSpec, Thresholds

SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.1]


def arc(vectors=True, **kw) -> Arc:
    base = dict(lib_cell="sky130_fd_sc_hd__a21oi_2", out="Y", related_pin="B1", when="A1&!A2",
                timing_type="combinational", edge="fall", side={"A1": 1, "A2": 0}, slews=SLEWS, loads=LOADS,
                vector_slews=SLEWS if vectors else [], vector_loads=LOADS if vectors else [], c_pin=0.0)
    base.update(kw)
    return Arc(**base)


def point(a=None, slew=0.14, load=0.004, c_far=None, n=0) -> Point:
    a = a or arc()
    far = dcalc.split(load, (a.vector_loads or a.loads)[0]) if c_far is None else c_far
    return Point(n, a, slew, load, far, "middle/middle")


# points by rule

def test_off_grid_takes_the_same_share_of_the_first_a_middle_and_the_last_interval():
    got = dcalc.off_grid(SLEWS)
    assert [n for n, _ in got] == ["first", "middle", "last"]
    assert [x for _, x in got] == pytest.approx([0.01 + 0.6 * 0.04, 0.05 + 0.6 * 0.15, 0.2 + 0.6 * 1.3])
    assert all(x not in SLEWS for _, x in got)


def test_off_grid_needs_three_points():
    with pytest.raises(DcalcError, match="fewer than 3"):
        dcalc.off_grid([0.01, 0.05])


def test_plan_crosses_nine_points_off_the_grid_with_the_near_end_inside_the_vectors():
    pts = dcalc.plan([arc()])
    assert len(pts) == 9
    assert {p.spot for p in pts} == {f"{s}/{c}" for s in ("first", "middle", "last") for c in ("first", "middle", "last")}
    for p in pts:
        assert p.slew not in SLEWS and p.load not in LOADS
        assert LOADS[0] < p.c_near < p.load and p.c_far > 0
        assert p.predicted["ccs_ceff"] == "vectors"


def test_split_keeps_the_near_end_above_the_first_load_and_refuses_a_load_at_it():
    assert dcalc.split(0.0011, 0.0005) == pytest.approx(0.0003)
    with pytest.raises(DcalcError, match="not above"):
        dcalc.split(0.0005, 0.0005)


def test_a_three_state_output_counts_its_own_capacitance_at_the_near_end():
    p = point(arc(c_pin=0.0028), load=0.006)
    assert p.c_near == pytest.approx(p.load - p.c_far)
    assert p.c_near_spef == pytest.approx(p.load - p.c_far - 0.0028)


# the fallback prediction

def test_prediction_inside_the_vectors():
    assert dcalc.predict(point()) == {"ccs_ceff": "vectors", "prima": "both", "dmp_ceff_elmore": "table"}


@pytest.mark.parametrize("why,p", [
    ("near below the vectors' first load", point(load=0.0009, c_far=0.00045)),
    ("no vectors on the arc", point(arc(vectors=False))),
    ("slew outside the vectors' axis", point(arc(vector_slews=[10.0, 50.0, 200.0, 1500.0]))),
    ("slew just past the last", point(slew=1.5001)),
    ("no far capacitance", point(c_far=0.0)),
    ("whole load past the last", point(load=0.1001, c_far=0.05)),
])
def test_prediction_falls_back_to_the_table(why, p):
    assert dcalc.predict(p)["ccs_ceff"] == "table", why
    assert dcalc.predict(p)["prima"] == "table", why


# reading the copies

@pytest.mark.parametrize("base,x2,x8,want", [
    (0.100, 0.100, 0.1012, "vectors"),
    (0.100, 0.1009, 0.0988, "vectors"),        # ratio 1.009, inside STILL
    (0.100, 0.1011, 0.0988, "both"),           # ratio 1.011, just past
    (0.100, 0.120, 0.1012, "both"),
    (0.100, 0.200, 0.100, "table"),
    (0.100, 0.209, 0.100001, "table"),         # inside DOUBLED and SAME_NS
    (0.100, 0.211, 0.100, "undecided"),        # just past DOUBLED
    (0.100, 0.200, 0.100003, "undecided"),     # moved past SAME_NS, not past MOVED_NS
    (0.100, 0.100, 0.10009, "undecided"),      # moved less than MOVED_NS
    (-0.172, -0.344, -0.172, "table"),         # a disable that leads its input
    (0.0, 0.0, 0.0, "undecided"),
])
def test_observed(base, x2, x8, want):
    assert dcalc.observed(base, x2, x8) == want


# limits

@pytest.mark.parametrize("sta,ngspice,ok", [
    (0.10499, 0.100, True), (0.10501, 0.100, False), (0.09501, 0.100, True), (0.09499, 0.100, False),
    (0.01199, 0.010, True), (0.01201, 0.010, False), (0.00801, 0.010, True), (0.00799, 0.010, False),
])
def test_within_five_percent_or_two_ps(sta, ngspice, ok):
    assert dcalc.within(sta, ngspice)[0] is ok


# judging one library

def figures(points, values):
    """sta figures by copy: values[n] = (delay, slew) of every calculator on the written copy; the
    copies read as ccs_ceff from the vectors and dmp_ceff_elmore and prima from the tables."""
    out = {c: {} for c in dcalc.COPIES}
    for p in points:
        d, s = values[p.n]
        for calc in dcalc.CALCULATORS:
            out["written"][(calc, p.n)] = (d, s)
            if calc == "ccs_ceff":
                out["nldm_x2"][(calc, p.n)] = (d, s)
                out["currents_x0.8"][(calc, p.n)] = (d + 0.002, s + 0.003)
            else:
                out["nldm_x2"][(calc, p.n)] = (2 * d, 2 * s)
                out["currents_x0.8"][(calc, p.n)] = (d, s)
    return out


def two_points():
    pts = [point(n=0), point(n=1, slew=0.03)]
    for p in pts:
        p.predicted = {"ccs_ceff": "vectors", "prima": "table", "dmp_ceff_elmore": "table"}
    return pts


def test_judge_passes_when_every_figure_agrees():
    pts = two_points()
    ng = {0: {"delay": 0.1, "transition": 0.05}, 1: {"delay": 0.2, "transition": 0.06}}
    items, record = dcalc.judge(("hd", "tt", "plain"), pts, figures(pts, {0: (0.1, 0.05), 1: (0.2, 0.06)}), ng)
    assert items and all(i.ok for i in items), [i.line() for i in items if not i.ok]
    assert len(record["points"]) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_picks_the_same_worst_in_both_orders(order):
    pts = [two_points()[k] for k in order]
    ng = {0: {"delay": 0.1, "transition": 0.05}, 1: {"delay": 0.2, "transition": 0.06}}
    sta = figures(pts, {0: (0.103, 0.05), 1: (0.205, 0.06)})          # 0.6 and 0.5 of the limit
    items, _ = dcalc.judge(("hd", "tt", "plain"), pts, sta, ng)
    worst = [i.text for i in items if "ccs_ceff worst delay" in i.text]
    assert len(worst) == 1 and "at 0.60 of its limit" in worst[0] and "slew 0.14 ns" in worst[0]


def test_judge_fails_a_gated_miss_and_records_a_prima_miss_without_failing():
    pts = two_points()
    ng = {0: {"delay": 0.1, "transition": 0.05}, 1: {"delay": 0.2, "transition": 0.06}}
    sta = figures(pts, {0: (0.1, 0.05), 1: (0.2, 0.06)})
    sta["written"][("prima", 1)] = (-0.15, 0.01)
    sta["nldm_x2"][("prima", 1)] = (-0.30, 0.02)
    items, _ = dcalc.judge(("hd", "tt", "plain"), pts, sta, ng)
    assert all(i.ok for i in items)
    sta["written"][("ccs_ceff", 1)] = (0.2106, 0.06)
    items, _ = dcalc.judge(("hd", "tt", "plain"), pts, sta, ng)
    assert [i.text for i in items if not i.ok and "ccs_ceff delay" in i.text]


def disable_point() -> Point:
    a = arc(vectors=False, lib_cell="sky130_fd_sc_hd__ebufn_2", out="Z", related_pin="TE_B", when="A",
            timing_type="three_state_disable", side={"A": 1}, c_pin=0.0028)
    p = point(a)
    p.predicted = {"ccs_ceff": "table", "prima": "table", "dmp_ceff_elmore": "table"}
    return p


def table_figures(p: Point, delay: float, slew: float) -> dict:
    """Every calculator reading the tables: doubled on the NLDM copy, still on the currents copy."""
    out = {c: {} for c in dcalc.COPIES}
    for calc in dcalc.CALCULATORS:
        out["written"][(calc, p.n)] = (delay, slew)
        out["nldm_x2"][(calc, p.n)] = (2 * delay, 2 * slew)
        out["currents_x0.8"][(calc, p.n)] = (delay, slew)
    return out


def test_a_disable_point_holds_its_delay_and_its_written_zero_slew_not_the_pulled_transition():
    # the library writes a disable's transition as scalar 0 (manual 7.5), so the pulled output's 0.19 ns
    # is not compared; a slew other than 0 in OpenSTA is
    p = disable_point()
    ng = {0: {"delay": 0.06, "transition": 0.19}}

    def misses(sta):
        items, _ = dcalc.judge(("hd", "tt", "plain"), [p], sta, ng)
        return [i.text for i in items if not i.ok and "read the vectors" not in i.text]

    assert misses(table_figures(p, 0.061, 0.0)) == []
    assert any("writes a three_state_disable transition as 0" in m for m in misses(table_figures(p, 0.061, 0.19)))
    assert any("ccs_ceff delay" in m for m in misses(table_figures(p, 0.0664, 0.0)))


def test_judge_fails_a_point_without_an_ngspice_figure():
    pts = two_points()
    items, _ = dcalc.judge(("hd", "tt", "plain"), pts, figures(pts, {0: (0.1, 0.05), 1: (0.2, 0.06)}),
                           {0: {"delay": 0.1, "transition": 0.05}, 1: "never crosses 0.9 V rising"})
    assert [i.text for i in items if not i.ok and "no ngspice figure" in i.text]


def test_judge_fails_an_unpredicted_fallback_and_a_cell_whose_vectors_are_never_used():
    pts = two_points()
    ng = {0: {"delay": 0.1, "transition": 0.05}, 1: {"delay": 0.2, "transition": 0.06}}
    sta = figures(pts, {0: (0.1, 0.05), 1: (0.2, 0.06)})
    for p in pts:
        d, s = sta["written"][("ccs_ceff", p.n)]
        sta["nldm_x2"][("ccs_ceff", p.n)] = (2 * d, 2 * s)
        sta["currents_x0.8"][("ccs_ceff", p.n)] = (d, s)
    items, _ = dcalc.judge(("hd", "tt", "plain"), pts, sta, ng)
    bad = [i.text for i in items if not i.ok]
    assert any("predicted vectors, the copies show table" in t for t in bad)
    assert any("read the vectors for 0 figures" in t for t in bad)


# OpenSTA's output

def sta_text(points, drop=None, extra=""):
    lines = [f"KEPT {p.n} 1" for p in points]
    for calc in dcalc.CALCULATORS:
        lines += [f"DCALC {calc} {p.n} 0.100000 0.050000" for p in points if (calc, p.n) != drop]
    return "\n".join(lines + [extra, "DCALC END"]) + "\n"


def test_parse_sta_reads_every_figure():
    pts = two_points()
    got = dcalc.parse_sta(sta_text(pts), pts)
    assert got[("prima", 1)] == (0.1, 0.05) and len(got) == 6


@pytest.mark.parametrize("text,match", [
    ("DCALC ccs_ceff 0 0.1", "unreadable"),
    ("DCALC ccs_ceff 0 0.1 fast", "unreadable"),
    ("DCALC nocalc 0 0.1 0.05", "unreadable"),
    ("DCALC ccs_ceff 0 -INF 0.05", "unreadable|no figure"),
    ("KEPT 0", "unreadable"),
])
def test_parse_sta_refuses_a_garbled_line(text, match):
    pts = two_points()
    with pytest.raises(DcalcError, match=match):
        dcalc.parse_sta(sta_text(pts, extra=text), pts)


def test_parse_sta_refuses_a_point_left_unanswered_and_a_run_that_stopped():
    pts = two_points()
    with pytest.raises(DcalcError, match="no prima figure"):
        dcalc.parse_sta(sta_text(pts, drop=("prima", 1)), pts)
    with pytest.raises(DcalcError, match="stopped"):
        dcalc.parse_sta(sta_text(pts).replace("DCALC END\n", ""), pts)
    with pytest.raises(DcalcError, match="2 timing edges"):
        dcalc.parse_sta(sta_text(pts).replace("KEPT 1 1", "KEPT 1 2"), pts)


def test_missing_sta_and_ngspice_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DcalcError, match="sta"):
        dcalc.run_sta(tmp_path / "x.lib", two_points(), {}, tmp_path / "run", "dcalc_hd")
    with pytest.raises(DcalcError, match="ngspice"):
        dcalc.run_ngspice("hd", "tt", "plain", "a21oi_2", two_points(), Thresholds(1.8), tmp_path, tmp_path)


def test_a_library_that_does_not_parse_fails(tmp_path):
    lib = tmp_path / "bad.lib"
    lib.write_text("library (x) {\n  cell (y) {\n    @@ garbled ;;\n  }\n}\n")
    with pytest.raises(DcalcError, match="bad.lib"):
        dcalc.run([("hd", "tt", "plain", lib)], tmp_path, tmp_path, 1)


# the design the gate writes

def test_verilog_ties_the_side_inputs_and_spef_carries_the_pi():
    p = point()
    v = dcalc.verilog([p], "dcalc_hd", {"sky130_fd_sc_hd__a21oi_2": ["A1", "A2", "B1"]})
    assert "sky130_fd_sc_hd__a21oi_2 u0 (.A1(1'b1), .A2(1'b0), .B1(i0), .Y(o0));" in v
    s = dcalc.spef([p], "dcalc_hd")
    assert f"1 u0:Y {p.c_near_spef:.9g}" in s and f"2 o0 {p.c_far:.9g}" in s and "1 u0:Y o0 0.001" in s
    assert p.arc.edge_name("u0") == "u0/B1 -> u0/Y combinational A1*!A2"
    assert arc(timing_type="three_state_enable", when="A", related_pin="TE_B", out="Z").edge_name("u4") == \
        "u4/TE_B -> u4/Z tristate enable A"


def test_side_inputs_must_all_be_tied_by_the_when():
    with pytest.raises(DcalcError, match="leaves A2 free"):
        dcalc._side("A1", "B1", ["A1", "A2", "B1"], "here")
    with pytest.raises(DcalcError, match="not a conjunction"):
        dcalc._side("A1|A2", "B1", ["A1", "A2", "B1"], "here")
    assert dcalc._side("!A1&A2", "B1", ["A1", "A2", "B1"], "here") == {"A1": 0, "A2": 1}


# the library copies

LIB = case("liberty/scaled_copy.lib")


def test_scaled_copy_scales_only_the_nldm_tables_and_the_currents():
    text = dcalc.scaled_copy(LIB, 2.0, 0.8)
    assert 'values ("0.2, 0.4", \\\n                        "0.6, 0.8");' in text
    assert 'values ("0.1, 0.12");' in text
    assert 'values ("1.2, 2");' in text
    assert text.count('values ("0.001, 0.002");') == 2
    assert 'index_1 ("0.01, 0.1");' in text and 'index_1 ("0.01");' in text


def test_scaled_copy_refuses_unbalanced_braces():
    with pytest.raises(DcalcError, match="unclosed"):
        dcalc.scaled_copy(LIB.rsplit("}", 1)[0], 2.0, 1.0)
    with pytest.raises(DcalcError, match="unbalanced"):
        dcalc.scaled_copy(LIB + "}\n", 2.0, 1.0)


# a disable whose output never moves

def test_a_disable_that_never_moves_says_so():
    t = np.linspace(0, 2e-9, 201)
    ramp = np.clip((t - 50e-12) / 200e-12, 0, 1) * 1.8
    w = {"time": t, "v(te_b)": ramp, "v(z)": np.zeros_like(t), "i(vload_z)": np.zeros_like(t),
         "i(vte_b)": np.zeros_like(t)}
    spec = PointSpec(0.12e-9, 5e-15, 2e-15, 50e-12, True, True, "three_state_disable", 10.0)
    got = dcalc.measure(w, spec, Thresholds(1.8), "TE_B", "Z", {})
    assert isinstance(got, str) and "never moved 10 % of the supply" in got
