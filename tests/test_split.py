"""The receiver split at the driven node's midpoint (udtwin/verify/split.py), on hd inv_8 A and on
hand-made inputs. Reads build/lib/tt and the kit's models."""
import copy
from pathlib import Path

import pytest

from udtwin.char import netlist
from udtwin.char.measure import Thresholds
from udtwin.liberty import read
from udtwin.verify import split

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
VDD = 1.8


@pytest.fixture(scope="module")
def inv_8():
    path = BUILD / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"no {path}: run the main job first"
    rows = split.run_cell("hd", "tt", "plain", "inv_8", read.load_library(path), ROOT, BUILD)
    for row in rows:
        assert "error" not in row, row["error"]
    return {row["edge"]: row for row in rows}


def vth0(device: dict) -> float:
    models = split.models("tt")
    b = models.bin(device["model"], device["w"], device["l"])
    return abs(models.value(b.values["vth0"], b.name))


def window(hand_row: dict, part: str) -> tuple[float, float]:
    """fF over the full swing: the least and the most charge a part of the hand row's step can hold,
    from its hand terms.

    The hand takes C_ox*W*L for every gate over the whole step, but a gate has a channel only while
    |V_GS| is past |VTH0| of its bin (inv_8's hvt pfet, 60 % of its gate term, has none above 0.84 V,
    its nfet none below 0.56 V). A part holds at least the gate terms of the devices with a channel
    over its step, the overlaps over its step, and the gate-drain overlap on Y over the half swing Y
    makes in it. It holds at most that, plus the gate terms of the devices without a channel, plus the
    channel's own gate-drain coupling over that half swing (at most half the gate term of each device
    on Y, as in the linear region). Doubled hand terms lift the floor past every part. The hvt pfet
    pulls Y up late, so the two edges cross Y at different input levels and swapping them leaves a
    part below its floor."""
    start = 0.0 if hand_row["input_rise"] else VDD
    cross = start + hand_row["parts"]["before"]["dv"]
    lo, hi = sorted((start, cross) if part == "before" else (cross, VDD - start))
    hand = hand_row["hand"]
    on = off = coupling = 0.0
    for d in hand["devices"]:
        first, last = (vth0(d), VDD) if "nfet" in d["model"] else (0.0, VDD - vth0(d))
        inside = max(0.0, min(hi, last) - max(lo, first))
        on += d["gate"] * inside / VDD
        off += d["gate"] * (hi - lo - inside) / VDD
        coupling += d["gate"] / 2 / 2 if d["miller"] else 0.0
    floor = on + hand["overlap"] * (hi - lo) / VDD + hand["miller"] / 2
    return floor, floor + off + coupling


def check(measured: dict, hand_row: dict):
    for part in ("before", "after"):
        floor, ceiling = window(hand_row, part)
        got = measured["parts"][part]["c"]
        assert floor <= got <= ceiling, (f"inv_8 A {measured['edge']} {part}: {got:.3f} fF outside "
                                         f"{floor:.3f} .. {ceiling:.3f} fF from the {hand_row['edge']} hand terms")


def test_inv_8_split_lies_within_the_hand_terms_window(inv_8):
    for edge, row in inv_8.items():
        assert (row["node"], row["inner"], row["arc"]) == ("Y", False, "A-Y")
        assert row["ramp_end_after_node_ps"] > 0
        check(row, row)


def test_doubled_hand_terms_or_swapped_edges_fail(inv_8):
    for row in inv_8.values():
        doubled = copy.deepcopy(row)
        for d in [doubled["hand"]] + doubled["hand"]["devices"]:
            for key in ("gate", "overlap", "miller"):
                d[key] *= 2
        with pytest.raises(AssertionError, match="outside"):
            check(row, doubled)
    with pytest.raises(AssertionError, match="outside"):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            check(inv_8[other], inv_8[edge])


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
    terms = split.device_terms(x0, "Y", params)
    # CGDO = CGSO = 2.449068e-10 F/m, TOXE 4.148 nm, EPSROX 3.9; Y is X0's source, so CGSO counts again
    assert terms["overlap"] == pytest.approx(2 * 2.449068e-10 * 0.65e-6, rel=1e-12)
    assert terms["miller"] == pytest.approx(2.449068e-10 * 0.65e-6, rel=1e-12)
    assert terms["gate"] == pytest.approx(3.9 * 8.854e-12 / 4.148e-9 * 0.65e-6 * 0.15e-6, rel=1e-12)
    hand = split.hand_terms(split.cell_devices(path, "plain"), "A", "Y", split.models("tt"))
    assert hand["overlap"] == pytest.approx(8 * 2 * (2.449068e-10 * 0.65e-6 + 5.93202e-11 * 1.0e-6) * 1e15, rel=1e-6)
    assert hand["miller"] == pytest.approx(hand["overlap"] / 2, rel=1e-12)
    assert hand["gate"] == pytest.approx(0.01629 * 1e3, rel=2e-3)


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
        split.hand_terms(devices, "B", "Y", split.models("tt"))
