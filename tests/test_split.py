"""The receiver split at the driven node's midpoint (udtwin/verify/split.py), on hd inv_8 A and on
hand-made inputs. Reads build/lib/tt and the kit's models."""
import math
from pathlib import Path

import numpy as np
import pytest

from udtwin.char import netlist
from udtwin.char.measure import MeasureError, Thresholds
from udtwin.liberty import read
from udtwin.verify import split

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
VDD = 1.8


# measured charge over hand charge at hd inv_8 A, plain, as this test and `python3 -m udtwin split
# --kind plain -j 2` (2026-12-20 11:09 UTC, 85a9d95+changes) measure it: falling input 0.706 before
# the crossing and 1.103 after, rising 0.776 and 0.737. The gate term takes C_ox*W*L over the whole
# step, though each device has no channel over part of it, so the falling edge's first part holds
# 1/1.42 of its hand. A factor of 1.5 either way passes that and fails the swapped edges (1.62 and
# 2.00 at their worst part), a doubled gate term (2.53 and 2.33) and doubled overlaps (1.72 and
# 1.74). The extracted netlist (the run of 11:11 UTC) lies within 1.36, and its swapped edges reach
# 1.54 and 1.77.
BOUND = 1.5
LIB = BUILD / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80{}.lib"


def split_rows(kind: str) -> dict:
    path = Path(str(LIB).format("" if kind == "plain" else "_extracted"))
    assert path.is_file(), f"no {path}: run the main job of the {kind} netlists first"
    rows = split.run_cell("hd", "tt", kind, "inv_8", read.load_library(path), ROOT, BUILD)
    for row in rows:
        assert "error" not in row, row["error"]
        assert (row["node"], row["inner"], row["arc"]) == ("Y", False, "A-Y")
        assert row["ramp_end_after_node_ps"] > 0
    return {row["edge"]: row for row in rows}


@pytest.fixture(scope="module")
def inv_8():
    return split_rows("plain")


@pytest.fixture(scope="module")
def inv_8_extracted():
    return split_rows("extracted")


def hand(row: dict, part: str, scale: dict | None = None) -> float:
    """fC: the hand charge of a part, worked from the row's terms and the steps ngspice saved. The
    gate C_ox*W*L takes the input's own step, and every overlap (CGDO*W to the drain, CGSO*W to the
    source) and netlist capacitor takes the step of V_in - V_far over the part. `scale` multiplies
    the terms of a kind."""
    p = row["parts"][part]
    q = 0.0
    for term in row["hand"]["terms"]:
        across = p["dv"] - (p["far_steps"][term["far"]] if term["far"] else 0.0)
        q += term["c"] * (scale or {}).get(term["kind"], 1.0) * across
    return q


def worst(measured: dict, hand_row: dict, scale: dict | None = None, sign: float = 1.0) -> float:
    """The worst factor between the measured row's parts and the hand row's hand charges."""
    return max(split.factor(measured["parts"][part]["q"], sign * hand(hand_row, part, scale))
               for part in ("before", "after"))


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_each_part_lies_within_the_bound_of_its_hand_charge(kind, request):
    rows = request.getfixturevalue("inv_8" if kind == "plain" else "inv_8_extracted")
    for edge, row in rows.items():
        assert (row["hand"]["capacitor"] > 0) == (kind == "extracted")
        for part in ("before", "after"):
            assert hand(row, part) == pytest.approx(row["parts"][part]["hand"]["q"], rel=1e-9)
        got = worst(row, row)
        assert got <= BOUND, f"{kind} inv_8 A {edge}: a part lies a factor {got:.3f} from its hand charge"


@pytest.mark.parametrize("kind", ["plain", "extracted"])
def test_swapped_edges_fail(kind, request):
    rows = request.getfixturevalue("inv_8" if kind == "plain" else "inv_8_extracted")
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert worst(rows[edge], rows[other]) == math.inf
        assert worst(rows[edge], rows[other], sign=-1.0) > BOUND, f"{kind} inv_8 A {edge} against {other}"


@pytest.mark.parametrize("kind", ["plain", "extracted"])
@pytest.mark.parametrize("scale", [{"gate": 2.0}, {"overlap": 2.0}, {"gate": 2.0, "overlap": 2.0, "capacitor": 2.0}])
def test_a_doubled_capacitance_fails(kind, scale, request):
    rows = request.getfixturevalue("inv_8" if kind == "plain" else "inv_8_extracted")
    for edge, row in rows.items():
        assert worst(row, row, scale) > BOUND, f"{kind} inv_8 A {edge} with {scale}"


@pytest.mark.xfail(strict=True, reason="doubling the 1.87 fF of extracted capacitors on A, against 16.3 fF of "
                                       "gate, leaves the worst part of inv_8 A at a factor 1.49, inside 1.5")
def test_doubled_extracted_capacitors_fail(inv_8_extracted):
    for edge, row in inv_8_extracted.items():
        assert worst(row, row, {"capacitor": 2.0}) > BOUND, f"inv_8 A {edge}"


def test_the_parts_add_up_to_the_pins_charge(inv_8):
    for edge, row in inv_8.items():
        before, after = row["parts"]["before"], row["parts"]["after"]
        assert before["c"] > 0 and after["c"] > 0
        assert before["c"] + after["c"] == pytest.approx(row["pin_capacitance"], rel=1e-9)
        assert before["q"] + after["q"] == pytest.approx((1 if edge == "rise" else -1) * VDD * row["sum"], rel=1e-9)
        assert before["dv"] + after["dv"] == pytest.approx(VDD if edge == "rise" else -VDD, abs=2e-3)


def test_a_ramp_that_has_ended_before_the_crossing_is_refused():
    th = Thresholds(vdd=VDD)
    # hd's 10 ps ramp reaches its rail 8.3 ps after its 50 %, nand3b_1 B->Y crosses at 32.1 ps
    assert split.ramp_tail(0.010, 0.0, th) == pytest.approx(0.01 / 0.6 / 2)
    assert split.ramp_tail(0.010, 0.0321, th) < 0
    assert not split.ramp_ok(0.010, [0.0321], th)
    with pytest.raises(split.SplitError, match="no index slew"):
        split.pick_slew([0.010], {"fall": [0.0321]}, th, "nand3b_1 B->Y")
    # a tail of a tenth of the full swing is enough; either edge can refuse a slew
    assert split.pick_slew([0.01, 0.1, 1.0], {"rise": [0.0321, 0.05, 0.2], "fall": [0.03, 0.1, 0.3]}, th, "x") == 2
    assert split.ramp_ok(0.1, [0.1 / 0.6 * 0.39], th) and not split.ramp_ok(0.1, [0.1 / 0.6 * 0.41], th)


def test_hand_terms_of_one_device_by_hand():
    path = ROOT / "netlists" / "plain" / "hd" / "inv_8.spice"
    x0 = next(d for d in split.cell_devices(path, "plain") if d.name == "X0")
    assert x0.nodes[:3] == ("VGND", "A", "Y")
    params = split.models("tt").device(x0.model, x0.w, x0.l)
    assert params["bin"] == "nshort_model.40" and params["source"].endswith("continuous/models_fet.spice")
    gate, cgdo, cgso = split.device_terms(x0, params)
    # CGDO = CGSO = 2.449068e-10 F/m, TOXE 4.148 nm, EPSROX 3.9; X0's drain is VGND, its source Y
    assert (gate["far"], cgdo["far"], cgso["far"]) == (None, "VGND", "Y")
    assert cgdo["c"] == cgso["c"] == pytest.approx(2.449068e-10 * 0.65e-6 * 1e15, rel=1e-12)
    assert gate["c"] == pytest.approx(3.9 * 8.854e-12 / 4.148e-9 * 0.65e-6 * 0.15e-6 * 1e15, rel=1e-12)
    hand = split.hand_terms(split.cell_devices(path, "plain"), [], "A", "Y", split.models("tt"))
    assert len(hand["terms"]) == 16 * 3 and hand["capacitor"] == 0.0
    assert hand["overlap"] == pytest.approx(8 * 2 * (2.449068e-10 * 0.65e-6 + 5.93202e-11 * 1.0e-6) * 1e15, rel=1e-6)
    assert hand["miller"] == pytest.approx(hand["overlap"] / 2, rel=1e-12)
    assert hand["gate"] == pytest.approx(0.01629 * 1e3, rel=2e-3)


def test_netlist_capacitors_on_the_pin_count_against_their_other_terminal():
    path = ROOT / "netlists" / "extracted" / "hd" / "inv_8.spice"
    devices = split.cell_devices(path, "extracted")
    caps = [("C2", "Y", "A", 0.82932e-15), ("C13", "A", "VNB", 0.50414e-15), ("C7", "VGND", "Y", 0.57481e-15),
            ("C99", "A", "A", 1e-15)]
    hand = split.hand_terms(devices, caps, "A", "Y", split.models("tt"))
    mine = [(t["name"], t["far"], t["c"]) for t in hand["terms"] if t["kind"] == "capacitor"]
    assert mine == [("C2", "Y", pytest.approx(0.82932)), ("C13", "VNB", pytest.approx(0.50414))]
    assert hand["miller"] == pytest.approx(hand["overlap"] / 2 + 0.82932, rel=1e-12)
    assert split.cell_capacitors(ROOT / "netlists" / "plain" / "hd" / "inv_8.spice", "plain") == []
    assert len(split.cell_capacitors(path, "extracted")) == 15


def test_node_vectors_of_ports_and_inner_nodes():
    ports = ["A_N", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert split.vector_of("Y", ports) == "v(y)"
    assert split.vector_of("a_53_93#", ports) == "v(xdut.a_53_93#)"
    assert split.vector_of("Sb", ports) == "v(xdut.sb)"


def waves(**columns) -> dict:
    return {"time": np.array([0.0, 1.0, 2.0, 3.0]), **{k: np.asarray(v, dtype=float) for k, v in columns.items()}}


def test_a_missing_or_garbled_node_voltage_fails():
    w = waves(**{"v(y)": [0.0, 0.2, 0.9, 1.8], "v(xdut.a_1#)": [1.8, float("nan"), 0.0, 0.0],
                 "v(xdut.b)": [0.0, 1.0, 1.8]})
    assert split.node_steps(w, "v(y)", 1.5) == pytest.approx({"before": 0.55, "after": 1.25})
    with pytest.raises(MeasureError, match=r"no vector v\(xdut.c#\)"):
        split.node_steps(w, "v(xdut.c#)", 1.5)
    with pytest.raises(MeasureError, match="garbled .*1 not finite"):
        split.node_steps(w, "v(xdut.a_1#)", 1.5)
    with pytest.raises(MeasureError, match="garbled .*3 values, 0 not finite, for 4 times"):
        split.node_steps(w, "v(xdut.b)", 1.5)
    terms = [{"kind": "gate", "name": "X0", "c": 2.0, "far": None},
             {"kind": "overlap", "name": "X0 CGDO", "c": 0.5, "far": "Y"},
             {"kind": "capacitor", "name": "C0", "c": 0.25, "far": "VGND"}]
    # a rising input of 1.2 V while Y falls 0.9 V: 2 * 1.2 + 0.5 * (1.2 + 0.9) + 0.25 * 1.2
    assert split.hand_charge(terms, 1.2, {"Y": -0.9, "VGND": 0.0}) == pytest.approx(
        {"gate": 2.4, "overlap": 1.05, "capacitor": 0.3, "q": 3.75})
    with pytest.raises(MeasureError, match="no step of VGND, the far plate of C0"):
        split.hand_charge(terms, 1.2, {"Y": -0.9})


def test_the_worst_part_is_picked_in_either_order():
    near = {"q": 10.0, "hand": {"q": 11.0}}
    far = {"q": 7.0, "hand": {"q": 10.0}}
    over = {"q": 13.0, "hand": {"q": 10.0}}
    assert split.worst({"before": near, "after": far}) == ("after", pytest.approx(10 / 7))
    assert split.worst({"before": far, "after": near}) == ("before", pytest.approx(10 / 7))
    assert split.worst({"before": over, "after": far}) == ("after", pytest.approx(10 / 7))
    assert split.worst({"before": far, "after": over}) == ("before", pytest.approx(10 / 7))
    assert split.factor(-3.0, 3.0) == split.factor(3.0, 0.0) == math.inf
    assert split.factor(-2.0, -4.0) == split.factor(4.0, 2.0) == 2.0


@pytest.mark.parametrize("kit,cell,pin,node", [
    ("hd", "nand3b_1", "A_N", "a_53_93#"), ("hd", "nand3b_1", "B", "Y"), ("hd", "ebufn_2", "A", "a_27_47#"),
    ("hd", "ebufn_2", "TE_B", "a_214_47#"), ("hdll", "nand3b_1", "A_N", "A"), ("hdll", "ebufn_2", "TE_B", "net39"),
])
def test_the_driven_node_comes_from_the_netlist(kit, cell, pin, node):
    devices = split.cell_devices(ROOT / "netlists" / "plain" / kit / f"{cell}.spice", "plain")
    out = "Z" if cell == "ebufn_2" else "Y"
    supplies = {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
    assert split.driven_node(devices, pin, out, supplies) == (node, node != out)


MODEL = """.param ratio = {sw_tox / 4.148e-9}
.param sw_tox = 4.148e-9
.subckt sky130_fd_pr__nfet_01v8 d g s b
Mnfet d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
+ toxe = 4.148E-9 epsrox = 3.9 cgso = {2.449068E-10/ratio} $CGDO
.ends sky130_fd_pr__nfet_01v8
"""


def models_of(text: str) -> split.Models:
    params, bins = {}, {}
    split.read_models(text, "case.spice", params, bins, {"sky130_fd_pr__nfet_01v8"})
    return split.Models(params, bins)


def test_a_missing_model_parameter_fails():
    good = models_of(MODEL.replace("$CGDO", "cgdo = {2.449068E-10/ratio}"))
    assert good.device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)["cgdo"] == pytest.approx(2.449068e-10, rel=1e-12)
    with pytest.raises(split.SplitError, match="nshort_model.1 has no CGDO"):
        models_of(MODEL.replace("$CGDO", "")).device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    with pytest.raises(split.SplitError, match="sw_tox_corner is not defined"):
        models_of(MODEL.replace("$CGDO", "cgdo = {2.449068E-10*sw_tox_corner}")).device(
            "sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    with pytest.raises(split.SplitError, match="0 bins"):
        good.device("sky130_fd_pr__nfet_01v8", 2.0, 0.15)
    with pytest.raises(split.SplitError, match="no model bins of sky130_fd_pr__pfet_01v8_hvt"):
        good.device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


def test_a_garbled_netlist_or_a_pin_without_devices_fails(tmp_path):
    garbled = tmp_path / "inv.spice"
    garbled.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="has no l"):
        split.cell_devices(garbled, "plain")
    garbled.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        split.cell_devices(garbled, "plain")
    devices = split.cell_devices(ROOT / "netlists" / "plain" / "hd" / "inv_8.spice", "plain")
    with pytest.raises(split.SplitError, match="no device has its gate on B"):
        split.driven_node(devices, "B", "Y", {"VGND": 0.0, "VPWR": VDD})
    with pytest.raises(split.SplitError, match="no device has its gate on B"):
        split.hand_terms(devices, [], "B", "Y", split.models("tt"))
