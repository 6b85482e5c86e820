"""The reference's delay estimates on the datasheet (udtwin/datasheet/analytic.py): the network
reduction, the stages of an arc, the output's own capacitance, each estimate's rule, and one point
of the inv_8 and nand3b_1 pages worked by hand from the sweeps and job tables of the same run.
Reads build/datasheet/tt and build/tables, made by `python3 -m udtwin datasheet` and the main job."""
from __future__ import annotations

import json
import math
import statistics
from pathlib import Path

import numpy as np
import pytest

from udtwin.char.arcs import Arc
from udtwin.char.view import Job
from udtwin.datasheet import analytic, fit
from udtwin.datasheet.analytic import Branch
from udtwin.verify import split

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PAGES = BUILD / "datasheet" / "tt"
VDD = 1.8
SUPPLIES = {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
EPS0 = 8.854e-12


def page(cell: str) -> dict:
    path = PAGES / f"{cell}.json"
    assert path.is_file(), f"no {path}: run `python3 -m udtwin datasheet` first"
    return json.loads(path.read_text())


def iv(kit: str, cell: str) -> dict:
    path = PAGES / "iv" / f"{kit}_{cell}.json"
    assert path.is_file(), f"no {path}: run `python3 -m udtwin datasheet` first"
    return json.loads(path.read_text())


def tables(kit: str, cell: str) -> dict:
    return json.loads(Job(kit, "tt", "plain", cell).table_path(BUILD).read_text())["tables"]


def devices(kit: str, cell: str) -> list[fit.Device]:
    return [fit.Device(tuple(d["names"]), d["model"], d["w"], d["l"], d["m"], d["gate"], tuple(d["ends"]), d["body"],
                       ()) for d in iv(kit, cell)["devices"]]


# the network

def g(k: float, vt: float = 0.4) -> float:
    return k * (VDD - vt)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_two_series_devices_of_unequal_width_in_both_orders(first, second):
    for order in ([0, 1], [1, 0]):
        pair = [Branch("a", "Y", "n1", first, 0.4), Branch("b", "n1", "VGND", second, 0.4)]
        got = analytic.reduce([pair[i] for i in order], "Y", "VGND", VDD)
        assert got["g"] == pytest.approx(g(first) * g(second) / (g(first) + g(second)), rel=1e-12)
        assert got["k"] == pytest.approx(0.75e-3, rel=1e-12) and got["vt"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_two_parallel_devices_of_unequal_width_in_both_orders(first, second):
    got = analytic.reduce([Branch("a", "Y", "VGND", first, 0.4), Branch("b", "VGND", "Y", second, 0.4)], "Y",
                          "VGND", VDD)
    assert got["g"] == pytest.approx(g(first) + g(second), rel=1e-12) and got["k"] == pytest.approx(4e-3, rel=1e-12)


def test_the_threshold_is_weighted_by_the_current_each_device_carries():
    series = analytic.reduce([Branch("a", "Y", "n1", 1e-3, 0.4), Branch("b", "n1", "VGND", 3e-3, 0.5)], "Y",
                             "VGND", VDD)
    assert series["vt"] == pytest.approx(0.45, rel=1e-12)
    assert series["k"] == pytest.approx(series["g"] / (VDD - 0.45), rel=1e-12)
    for order in ((0, 1), (1, 0)):
        pair = [Branch("a", "Y", "VGND", 1e-3, 0.4), Branch("b", "Y", "VGND", 3e-3, 0.5)]
        parallel = analytic.reduce([pair[i] for i in order], "Y", "VGND", VDD)
        ga, gb = g(1e-3, 0.4), g(3e-3, 0.5)
        assert parallel["vt"] == pytest.approx((ga * 0.4 + gb * 0.5) / (ga + gb), rel=1e-12)
        assert parallel["g"] == pytest.approx(ga + gb, rel=1e-12)


def test_a_device_that_leads_nowhere_carries_nothing_and_no_path_fails():
    got = analytic.reduce([Branch("a", "Y", "VGND", 1e-3, 0.4), Branch("dead", "Y", "n9", 5e-3, 0.2)], "Y",
                          "VGND", VDD)
    assert got["g"] == pytest.approx(g(1e-3), rel=1e-12) and got["vt"] == pytest.approx(0.4)
    assert got["devices"] == ["a"]
    with pytest.raises(analytic.AnalyticError, match="no path"):
        analytic.reduce([Branch("a", "Y", "n1", 1e-3, 0.4)], "Y", "VGND", VDD)
    with pytest.raises(analytic.AnalyticError, match="no device"):
        analytic.reduce([], "Y", "VGND", VDD)
    with pytest.raises(analytic.AnalyticError, match="not below the supply"):
        analytic.reduce([Branch("a", "Y", "VGND", 1e-3, 1.8)], "Y", "VGND", VDD)


# the stages of an arc

def test_a_pin_behind_an_inverter_is_two_stages_and_its_other_pins_one():
    for kit, inner, inverter in (("hd", "a_53_93#", "X0"), ("hdll", "A", "XMMIN0")):
        found = devices(kit, "nand3b_1")
        arc = Arc("A_N", "Y", "positive_unate", side=(("B", 1), ("C", 1)))
        rise = analytic.stages(found, arc, "rise", "Y", SUPPLIES)
        assert [s["node"] for s in rise] == [inner, "Y"]
        assert [d.names[0] for d in rise[0]["devices"]] == [inverter] and rise[0]["falling"]
        one = analytic.stages(found, Arc("B", "Y", "negative_unate", side=(("A_N", 0), ("C", 1))), "fall", "Y",
                              SUPPLIES)
        assert len(one) == 1 and len(one[0]["devices"]) == 3 and one[0]["rail"] == "VGND"


def test_an_enable_of_ebufn_2_is_one_stage_one_way_and_two_the_other():
    found = devices("hd", "ebufn_2")
    rise = Arc("TE_B", "Z", "negative_unate", "three_state_enable", (("A", 1),), ("rise",))
    fall = Arc("TE_B", "Z", "negative_unate", "three_state_enable", (("A", 0),), ("fall",))
    assert [s["node"] for s in analytic.stages(found, rise, "rise", "Z", SUPPLIES)] == ["Z"]
    assert [s["node"] for s in analytic.stages(found, fall, "fall", "Z", SUPPLIES)] == ["a_214_47#", "Z"]


def test_an_inner_node_joined_to_both_rails_or_to_none_fails():
    both = [fit.Device(("P",), "sky130_fd_pr__pfet_01v8", 1, 0.15, 1, "A", ("VPWR", "n1"), "VPB", ()),
            fit.Device(("N",), "sky130_fd_pr__nfet_01v8", 1, 0.15, 1, "B", ("VGND", "n1"), "VNB", ()),
            fit.Device(("O",), "sky130_fd_pr__nfet_01v8", 1, 0.15, 1, "n1", ("VGND", "Y"), "VNB", ())]
    with pytest.raises(analytic.AnalyticError, match="both rails"):
        analytic.gate_levels(both, {"A": 0, "B": 1}, SUPPLIES)
    with pytest.raises(analytic.AnalyticError, match="do not follow"):
        analytic.gate_levels(both, {"A": 1, "B": 0}, SUPPLIES)
    assert analytic.gate_levels(both, {"A": 0, "B": 0}, SUPPLIES)["n1"] == 1


# the output's own capacitance (review R20)

def test_the_self_load_intercept_of_a_line_and_its_limits():
    loads = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.1]
    delays = [0.002 * (c * 1e3 + 3.5) for c in loads]
    delays[-1] = 9.0          # a sixth load off the line is not looked at
    assert analytic.intercept(loads, delays) == pytest.approx(3.5, rel=1e-9)
    with pytest.raises(analytic.AnalyticError, match="takes 5"):
        analytic.intercept(loads[:4], delays[:4])
    with pytest.raises(analytic.AnalyticError, match="does not grow"):
        analytic.intercept(loads, [0.05] * 6)
    with pytest.raises(analytic.AnalyticError, match="not a number"):
        analytic.intercept(loads, [float("nan")] + delays[1:])


def test_the_output_capacitance_is_the_median_of_its_single_stage_arcs():
    # R20: hd nand3b_1 Y falling, A_N (two stages) 8.6 fF against B 3.3 fF at the first slew
    t = tables("hd", "nand3b_1")
    by_key = {a["key"]: a for a in t["arcs"]}
    each = {(k, e): analytic.intercept(t["index_2"], by_key[k][e]["cell"][0])
            for k in by_key for e in by_key[k]["edges"]}
    assert each[("A_N-Y/B&C", "fall")] > 2 * each[("B-Y/!A_N&C", "fall")]
    single = [(k, e) for k, e in each if not k.startswith("A_N")]
    recorded = page("nand3b_1")["analytic"]["hd"]["self_load"]
    assert sorted((x["arc"], x["edge"]) for x in recorded["each"]) == sorted(single)
    assert recorded["c"] == pytest.approx(statistics.median(each[x] for x in single), rel=1e-9)
    for order in (single, single[::-1]):
        assert analytic.self_load(t, order)["c"] == pytest.approx(recorded["c"], rel=1e-12)
    with pytest.raises(analytic.AnalyticError, match="no single-stage arc"):
        analytic.self_load(t, [])


# the estimates' rules

def test_a_rising_output_takes_its_current_at_v50_and_vol():
    # R21: the pull-up current at V_OH is zero, so averaging at V_OH and V_50 % would double tau_PLH
    rise = next(o for o in iv("hd", "inv_8")["outputs"] if o["logic"] == {"A": 0})
    v, i = np.array(rise["vout"]), np.array(rise["current"])
    at = {x: float(np.interp(x, v, i)) for x in (0.0, VDD / 2, VDD)}
    assert abs(at[VDD]) < 1e-3 * at[0.0]
    got = analytic.average_current(rise["vout"], rise["current"], False, VDD)
    assert got == pytest.approx((at[VDD / 2] + at[0.0]) / 2, rel=1e-9)
    wrong = (at[VDD] + at[VDD / 2]) / 2
    assert got / wrong > 1.8


def test_a_falling_output_takes_its_current_at_voh_and_v50_and_the_wrong_sign_fails():
    v = fit.sweep_points(VDD)
    sink = -1e-4 * (1 + v)                      # the cell sinks 0.1 mA at 0 V up to 0.28 mA at V_DD
    assert analytic.average_current(v, sink, True, VDD) == pytest.approx(1e-4 * (2 + 1.5 * VDD) / 2, rel=1e-9)
    with pytest.raises(analytic.AnalyticError, match="does not drive"):
        analytic.average_current(v, sink, False, VDD)
    with pytest.raises(analytic.AnalyticError, match="not 0 to"):
        analytic.average_current(v[:100], sink[:100], True, VDD)
    with pytest.raises(analytic.AnalyticError, match="garbled"):
        analytic.average_current(v, sink[:-1], True, VDD)


def test_each_formula_by_hand():
    c, k, vt = 20e-15, 1e-3, 0.45
    over = VDD - vt
    assert analytic.step_delay(c, k, vt, VDD) == pytest.approx(
        c / (k * over) * (2 * vt / over + math.log(4 * over / VDD - 1)), rel=1e-12)
    assert analytic.average_delay(c, 1e-4, VDD) == pytest.approx(c * 0.9 / 1e-4, rel=1e-12)
    assert analytic.slew_delay(30e-12, 80e-12) == pytest.approx(50e-12, rel=1e-12)
    assert analytic.error_pct(110.0, 100.0) == pytest.approx(10.0) and analytic.error_pct(1.0, -2.0) is None
    with pytest.raises(analytic.AnalyticError, match="three quarters"):
        analytic.step_delay(c, k, 0.76 * VDD, VDD)
    analytic.step_delay(c, k, 0.74 * VDD, VDD)


# one point of a page by hand

def hand_self_load(kit: str, cell: str, single) -> float:
    t = tables(kit, cell)
    by_key = {a["key"]: a for a in t["arcs"]}
    values = []
    for key, edge in single:
        slope, at_zero = np.polyfit(np.array(t["index_2"][:5]) * 1e3, by_key[key][edge]["cell"][0][:5], 1)
        values.append(at_zero / slope)
    return statistics.median(values)


def cell_current(kit: str, cell: str, logic: dict, falling: bool) -> float:
    out = next(o for o in iv(kit, cell)["outputs"] if o["logic"] == logic)
    v, i = np.array(out["vout"]), np.array(out["current"])
    if falling:
        return -(np.interp(VDD, v, i) + np.interp(VDD / 2, v, i)) / 2
    return (np.interp(VDD / 2, v, i) + np.interp(0.0, v, i)) / 2


def square_fit(kit: str, cell: str, model: str, width: float) -> dict:
    record = iv(kit, cell)
    kind = next(x for x in record["kinds"] if x["model"].endswith(model) and math.isclose(x["width"], width))
    return record["fits"][kind["id"]]["square"] | {"id": kind["id"]}


def by_hand_step(c: float, k: float, vt: float) -> float:
    over = VDD - vt
    return c / (k * over) * (2 * vt / over + math.log(4 * over / VDD - 1))


def inv_8_by_hand(kit: str, edge: str, load_ff: float, ramp_ns: float) -> dict:
    falling = edge == "fall"
    c = (load_ff + hand_self_load(kit, "inv_8", [("A-Y", "rise"), ("A-Y", "fall")])) * 1e-15
    device = square_fit(kit, "inv_8", "nfet_01v8" if falling else "pfet_01v8_hvt", 5.2 if falling else 8.0)
    step = by_hand_step(c, device["k"], device["vt"])
    return {"average": c * 0.9 / cell_current(kit, "inv_8", {"A": int(falling)}, falling) * 1e9, "step": step * 1e9,
            "slew": math.sqrt(step ** 2 + (ramp_ns * 1e-9 / 2) ** 2) * 1e9}


def test_inv_8_estimates_by_hand_and_a_swapped_edge_kit_or_factor_fails():
    row = page("inv_8")["rows"]["A-Y fall"][2]          # the first ramp into the largest load
    written = row["hd"]["estimates"]
    hand = inv_8_by_hand("hd", "fall", row["load"], row["ramp"])
    for name in analytic.ESTIMATES:
        assert written[name] == pytest.approx(hand[name], rel=1e-6), name
        assert row["hd"]["errors"][name] == pytest.approx((hand[name] / row["hd"]["delay"] - 1) * 100, rel=1e-6)
    for wrong in (inv_8_by_hand("hd", "rise", row["load"], row["ramp"]),
                  inv_8_by_hand("hdll", "fall", row["load"], row["ramp"]),
                  {name: 2 * x for name, x in hand.items()}):
        for name in analytic.ESTIMATES:
            assert abs(wrong[name] / written[name] - 1) > 0.02, (name, wrong[name], written[name])


def test_nand3b_1_two_stages_by_hand():
    # A_N falls, a_53_93# rises through X2 into the gates of X4 and X5, then Y falls through X4, X1, X7
    row = page("nand3b_1")["rows"]["A_N-Y/B&C fall"][2]
    params = split.models("tt")
    gates = 0.0
    for model, w in (("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)):
        p = params.device(model, w, 0.15)
        w_m, l_m = w * 1e-6, 0.15e-6
        gates += EPS0 * p["epsrox"] / p["toxe"] * w_m * l_m + (p["cgdo"] + p["cgso"]) * w_m
    inverter = square_fit("hd", "nand3b_1", "pfet_01v8_hvt", 0.42)
    sweep = iv("hd", "nand3b_1")["sweeps"][inverter["id"]]
    v, i = np.array(sweep["vds"]), np.array(sweep["id_ds"])
    inner_current = (np.interp(VDD, v, i) + np.interp(VDD / 2, v, i)) / 2
    stack = square_fit("hd", "nand3b_1", "nfet_01v8", 0.65)
    c = (row["load"] + hand_self_load("hd", "nand3b_1", [("B-Y/!A_N&C", "rise"), ("B-Y/!A_N&C", "fall"),
                                                         ("C-Y/!A_N&B", "rise"), ("C-Y/!A_N&B", "fall")])) * 1e-15
    average = (gates * 0.9 / inner_current
               + c * 0.9 / cell_current("hd", "nand3b_1", {"A_N": 0, "B": 1, "C": 1}, True))
    step = by_hand_step(gates, inverter["k"], inverter["vt"]) + by_hand_step(c, stack["k"] / 3, stack["vt"])
    written = row["hd"]["estimates"]
    assert written["average"] == pytest.approx(average * 1e9, rel=1e-6)
    assert written["step"] == pytest.approx(step * 1e9, rel=1e-6)
    assert written["slew"] == pytest.approx(math.hypot(step, row["ramp"] * 1e-9 / 2) * 1e9, rel=1e-6)
    # the outer stage alone, as a one-stage arc would take it, misses by more than the tolerance
    assert abs(by_hand_step(c, stack["k"] / 3, stack["vt"]) * 1e9 / written["step"] - 1) > 0.02


def test_an_arc_whose_output_was_not_swept_fails():
    from udtwin.char.view import cell_view
    view = cell_view(Job("hd", "tt", "plain", "inv_8"), BUILD, ROOT)
    record = iv("hd", "inv_8")
    record["outputs"] = [o for o in record["outputs"] if o["logic"] != {"A": 1}]
    with pytest.raises(analytic.AnalyticError, match="no output sweep"):
        analytic.twin(view, record, tables("hd", "inv_8"), split.models("tt"))


# the report's picks

def test_the_worst_error_is_the_largest_magnitude_in_both_orders():
    from udtwin import report
    errors = [(10.0, "a"), (-30.0, "b"), (20.0, "c")]
    for order in (errors, errors[::-1]):
        assert report.worst_error(order) == (-30.0, "b")
    with pytest.raises(report.ReportError):
        report.worst_error([])


def test_a_page_row_without_estimates_fails_the_report_and_disable_rows_are_counted():
    from udtwin import report
    row = {"ramp": 0.1, "load": 1.0, "hd": {"delay": 0.05, "estimates": {"average": 0.0525, "step": 0.0475, "slew": 0.0505},
                                           "errors": {"average": 5.0, "step": -5.0, "slew": 1.0}}}
    released = {"ramp": 0.1, "load": 1.0, "hd": {"delay": 0.05, "errors": None}}
    negative = {"ramp": 0.1, "load": 1.0, "hd": {"delay": -0.01, "errors": {"average": None, "step": None,
                                                                            "slew": None}}}
    record = {"cell": "nocell_1", "rows": {"A-Y rise": [row, released, negative]}}
    errors, none, skipped = report.estimate_errors(record, "hd", "step")
    assert [e for e, _ in errors] == [-5.0] and (none, skipped) == (1, 1)
    assert errors[0][1] == "A-Y rise at 100 ps, 1 fF (estimate 47.5 ps, ngspice 50 ps)"
    del row["hd"]["errors"]
    with pytest.raises(report.ReportError, match="without estimates"):
        report.estimate_errors(record, "hd", "step")


def test_the_reports_need_the_datasheet_run(tmp_path):
    from udtwin import report
    with pytest.raises(report.ReportError):
        report.make_analytic(tmp_path, "tt", ["inv_8"], ["hd", "hdll"])
    with pytest.raises(report.ReportError):
        report.make_iv(tmp_path, "tt", ["inv_8"], ["hd", "hdll"])
