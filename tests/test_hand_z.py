from pathlib import Path

import pytest

from udtwin.char import kits, netlist
from udtwin.liberty import read

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EPS_OX = 3.9 * 8.854e-12          # F/m

# tt, 25 C, read from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
# (nshort_model.* for nfet_01v8, phighvt_model.* for pfet_01v8_hvt). These values are the
# same in every bin of each model. The tt switches of continuous/parameters_fet_tt.spice leave
# them as written, except CJSWG of the pfet, which is scaled by 0.0007408 / 7.3802e-4.
MODELS = {
    "sky130_fd_pr__nfet_01v8": {"on_gate": 1, "tox": 4.148e-9, "cgdo": 2.449068e-10, "cf": 1.4067e-12,
                                "cgdl": 0.0, "cjswg": 2.38232788e-10, "mjswg": 0.8, "pbswg": 0.95578},
    "sky130_fd_pr__pfet_01v8_hvt": {"on_gate": 0, "tox": 4.23e-9, "cgdo": 5.93202e-11, "cf": 1.2e-11,
                                    "cgdl": 7.513892e-12, "cjswg": 2.4701e-10 * 0.0007408 / 7.3802e-4,
                                    "mjswg": 0.70393, "pbswg": 1.3925},
}
# VTH0 of the bin that holds each output device size (w, l in um), same file
VTH0 = {
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.15): 0.561743750427059,       # nshort_model.40
    ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15): -0.96050049426552,    # phighvt_model.32
    ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.18): -0.978491680691551,   # phighvt_model.31
}
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
TERMS = ("z_overlap", "z_junction", "z_gate", "channel", "inner_overlap", "inner_junction")


def _model(d: netlist.Device) -> dict:
    if d.model not in MODELS:
        raise ValueError(f"{d.name}: no hand parameters for {d.model}")
    return MODELS[d.model]


def k_eq(p: dict, swing: float) -> float:
    """Large-signal factor of a gate-edge junction reverse biased from 0 to swing (V)."""
    m, pb = p["mjswg"], p["pbswg"]
    return pb / (swing * (1 - m)) * ((1 + swing / pb) ** (1 - m) - 1)


def node_levels(devices: list, a: int) -> dict:
    """Logic level of every node an on device ties to a rail, with TE_B = 1 and A = a; Z left out."""
    levels = {**RAILS, "TE_B": 1, "A": a}
    changed = True
    while changed:
        changed = False
        for d in devices:
            drain, gate, source, _ = d.nodes
            if levels.get(gate) != _model(d)["on_gate"]:
                continue
            for known, other in ((drain, source), (source, drain)):
                if known in levels and other not in levels and other != "Z":
                    levels[other] = levels[known]
                    changed = True
    return levels


def z_cap_terms(text: str, fmt: str = "spice", cell: str | None = None, a: int = 0,
                source: str = "<text>") -> dict:
    """pF, term by term: charge into Z over a full swing over VDD, driver off (TE_B = 1, A = a).

    The rows of the capacitance table in The Inverters (section "Computing the Capacitances"):
    overlap (CGDO + CF + CGDL) * W, junction K_eq * area and perimeter, gate C_ox * W * L. The gates
    hold still while Z moves, so an overlap counts once, not twice as in the table. The plain
    netlists give no AD or PD, so the BSIM4 junction is the gate-edge sidewall alone,
    CJSWG * W * NF. The output device whose gate is held on ties its inner node to Z until Z
    comes within |VTH0| of that gate's rail, so its channel and the inner node's overlaps and
    junctions count over that fraction of the swing (no body effect).
    """
    devices = netlist.devices(text, source=source, cell=cell, fmt=fmt)
    levels = node_levels(devices, a)
    terms = dict.fromkeys(TERMS, 0.0)
    inner = {}

    # devices on Z
    for d in devices:
        p, w, l_, m = _model(d), d.w * 1e-6, d.l * 1e-6, d.m
        if d.nodes[1] == "Z":
            terms["z_gate"] += EPS_OX / p["tox"] * w * l_ * m
        for end, far in ((d.nodes[0], d.nodes[2]), (d.nodes[2], d.nodes[0])):
            if end != "Z":
                continue
            terms["z_overlap"] += (p["cgdo"] + p["cf"] + p["cgdl"]) * w * m
            terms["z_junction"] += k_eq(p, VDD) * p["cjswg"] * w * m
            if d.nodes[1] not in levels:
                raise ValueError(f"{source}: gate {d.nodes[1]} of {d.name} on Z has no level with A = {a}")
            if levels[d.nodes[1]] != p["on_gate"]:
                continue
            if far in levels:
                raise ValueError(f"{source}: {d.name} ties Z to {far} with TE_B = 1 and A = {a}")
            size = (d.model, d.w, d.l)
            if size not in VTH0:
                raise ValueError(f"{source}: no VTH0 for {d.name} ({d.model} w={d.w} l={d.l})")
            fraction = (VDD - abs(VTH0[size])) / VDD
            terms["channel"] += EPS_OX / p["tox"] * w * l_ * m * fraction
            inner[far] = fraction
    if terms["z_overlap"] == 0.0 and terms["z_gate"] == 0.0:
        raise ValueError(f"{source}: no device has Z on a terminal")

    # inner nodes of the on devices
    for node, fraction in inner.items():
        for d in devices:
            p, w, m = _model(d), d.w * 1e-6, d.m
            ends = (d.nodes[0] == node) + (d.nodes[2] == node)
            terms["inner_overlap"] += ends * (p["cgdo"] + p["cf"] + p["cgdl"]) * w * m * fraction
            terms["inner_junction"] += ends * k_eq(p, fraction * VDD) * p["cjswg"] * w * m * fraction
    return {k: v * 1e12 for k, v in terms.items()}


def hand_z_cap(kit: str, states=(0, 1)) -> float:
    """pF: the hand value of ebufn_2's Z from its plain netlist copy, averaged over the A states.

    The job ramps Z in every input state that releases it and writes the mean, so both A states
    are averaged by default.
    """
    path = ROOT / "netlists" / "plain" / kit / "ebufn_2.spice"
    text = path.read_text()
    return sum(sum(z_cap_terms(text, a=a, source=str(path)).values()) for a in states) / len(states)


def lib_z_cap(path: Path, kit: str, name: str) -> float:
    lib = read.load_library(path)
    assert lib.error is None, lib.error
    for c in lib.root.sub("cell"):
        if c.args[0] == f"sky130_fd_sc_{kit}__ebufn_2":
            for pg in c.sub("pin"):
                if "Z" in pg.args:
                    return pg.number(name)
    raise AssertionError(f"{kit} ebufn_2.Z not written in {path}")


def check_ratio(lib: float, hand: float, what: str):
    assert hand > 0, f"{what}: hand value {hand} is not positive"
    assert 0.7 < lib / hand < 1.4, f"{what}: Liberty {lib * 1e3:.3f} fF, hand {hand * 1e3:.3f} fF"


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_z_capacitance_against_hand(kit):
    # only `capacitance` is written on Z: OpenSTA adds it to the net for both edges
    path = ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
    check_ratio(lib_z_cap(path, kit, "capacitance"), hand_z_cap(kit), f"{kit} ebufn_2.Z capacitance")


def test_hand_z_by_hand_for_hd_ebufn_2():
    # A = 0: X1 and X11 (nfet 0.65 x 0.15) are on and tie a_392_47# to Z, X4 and X8 (pfet_hvt
    # 1.0 x 0.15) are off; a_392_47# carries one end each of X1, X5, X9 and X11
    f = (1.8 - 0.561743750427059) / 1.8
    kn = 0.95578 / (1.8 * 0.2) * ((1 + 1.8 / 0.95578) ** 0.2 - 1)
    kp = 1.3925 / (1.8 * 0.29607) * ((1 + 1.8 / 1.3925) ** 0.29607 - 1)
    kn_inner = 0.95578 / (1.8 * f * 0.2) * ((1 + 1.8 * f / 0.95578) ** 0.2 - 1)
    overlap_n = (2.449068e-10 + 1.4067e-12) * 0.65e-6
    junction_n = 2.38232788e-10 * 0.65e-6
    want = {
        "z_overlap": 2 * overlap_n + 2 * (5.93202e-11 + 1.2e-11 + 7.513892e-12) * 1.0e-6,
        "z_junction": 2 * kn * junction_n + 2 * kp * 2.4701e-10 * 0.0007408 / 7.3802e-4 * 1.0e-6,
        "z_gate": 0.0,
        "channel": 2 * EPS_OX / 4.148e-9 * 0.65e-6 * 0.15e-6 * f,
        "inner_overlap": 4 * overlap_n * f,
        "inner_junction": 4 * kn_inner * junction_n * f,
    }
    got = z_cap_terms((ROOT / "netlists" / "plain" / "hd" / "ebufn_2.spice").read_text())
    assert set(got) == set(want)
    for k, v in want.items():
        assert got[k] == pytest.approx(v * 1e12, rel=1e-9, abs=1e-15), k
    assert sum(want.values()) * 1e12 == pytest.approx(0.002887, rel=2e-3)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_hand_z_reads_the_kit_source_as_the_copy(kit):
    path = kits.netlist_path(kit)
    terms = z_cap_terms(path.read_text(), fmt=kits.kit_info(kit)["netlist_format"],
                        cell=f"sky130_fd_sc_{kit}__ebufn_2", source=str(path))
    assert sum(terms.values()) == pytest.approx(hand_z_cap(kit, states=(0,)), rel=1e-12)


@pytest.mark.parametrize("lib,ok", [(0.6999, False), (0.7001, True), (1.3999, True), (1.4001, False)])
def test_check_ratio_just_past_each_bound(lib, ok):
    if ok:
        check_ratio(lib, 1.0, "case")
    else:
        with pytest.raises(AssertionError):
            check_ratio(lib, 1.0, "case")


def test_check_ratio_refuses_a_zero_hand():
    with pytest.raises(AssertionError, match="not positive"):
        check_ratio(1.0, 0.0, "case")


HEAD = ".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n"
FOOT = ".ends sky130_fd_sc_hd__ebufn_2\n"


def test_hand_z_refuses_a_garbled_netlist():
    with pytest.raises(netlist.NetlistError):
        z_cap_terms(HEAD + "X0 Z A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.65\n" + FOOT)
    with pytest.raises(netlist.NetlistError):
        z_cap_terms(HEAD + "X0 Z A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")


def test_hand_z_refuses_a_netlist_without_z():
    with pytest.raises(ValueError, match="no device has Z"):
        z_cap_terms(HEAD + "X0 VGND A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" + FOOT)


def test_hand_z_refuses_a_driven_z():
    # an inverter with A = 0: the pfet ties Z to VPWR
    text = HEAD + ("X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n") + FOOT
    with pytest.raises(ValueError, match="ties Z to VPWR"):
        z_cap_terms(text)


def test_hand_z_refuses_an_output_device_without_vth0():
    text = HEAD + ("X0 a_1 VPWR Z VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n"
                   "X1 a_1 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n") + FOOT
    with pytest.raises(ValueError, match="no VTH0"):
        z_cap_terms(text)


def test_hand_z_refuses_a_gate_without_level():
    text = HEAD + "X0 a_1 n_9 Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" + FOOT
    with pytest.raises(ValueError, match="no level"):
        z_cap_terms(text)


def test_hand_z_fails_without_a_copy():
    with pytest.raises(FileNotFoundError):
        hand_z_cap("nokit")


def test_lib_z_cap_fails_on_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(AssertionError, match="cannot read"):
        lib_z_cap(tmp_path / "missing.lib", "hd", "capacitance")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (sky130_fd_sc_hd__ebufn_2) {\n    pin (Z) {\n")
    with pytest.raises(AssertionError, match="parse error"):
        lib_z_cap(garbled, "hd", "capacitance")
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n}\n")
    with pytest.raises(AssertionError, match="not written"):
        lib_z_cap(empty, "hd", "capacitance")
