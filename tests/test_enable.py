"""The three-state enable path (udtwin/verify/enable.py): a path through ebufn_2 TE_B enabling Z into
nand3b_1 B, OpenSTA on SPEF wires against ngspice of the same netlists and wires. Its rules on their own,
and the records of `python3 -m udtwin path`."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from udtwin.char.measure import Thresholds
from udtwin.verify import enable
from udtwin.verify.enable import EnableError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
KINDS = {"plain": "", "extracted": "_extracted"}
TH = Thresholds(vdd=1.8)
PINS = ["in", "u1/A", "u1/X", "u2/A", "u2/Y", "u3/TE_B", "u3/Z", "u4/B", "u4/Y", "u5/A", "u5/Y", "out"]


def sta_text(calcs=enable.CALCULATORS, arrivals=None, slew_z=0.1) -> str:
    arrivals = arrivals or {}
    lines = []
    for calc in calcs:
        lines.append(f"PATH {calc} 1")
        for k, pin in enumerate(PINS):
            edge = "fall" if pin in ("u2/Y", "u3/TE_B", "u4/Y", "u5/A") else "rise"
            t = arrivals.get(pin, k * 5e-11)
            lines.append(f"POINT {calc} {pin} {edge} {t:.6e} {slew_z if pin == 'u3/Z' else 0.05:.6f}")
    return "\n".join(lines + ["ENABLE END"]) + "\n"


# the netlist, the wires and the deck

def test_the_verilog_ties_a_to_the_case_and_loads_every_inner_net_with_one_more_inverter():
    for edge, level in enable.CASES.items():
        text = enable.verilog("sky130_fd_sc_hd__", level)
        assert f"sky130_fd_sc_hd__ebufn_2 u3 (.TE_B(n2), .A(1'b{level}), .Z(n3));" in text
        assert "sky130_fd_sc_hd__nand3b_1 u4 (.B(n3), .A_N(1'b0), .C(1'b1), .Y(n4));" in text
        assert "sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(out));" in text
        for k in range(1, 5):
            assert f"sky130_fd_sc_hd__inv_1 f{k} (.A(n{k}), .Y(f{k}_y));" in text
    assert enable.CASES == {"rise": 1, "fall": 0}


def test_the_spef_puts_half_of_each_net_at_its_driver_and_half_beyond_the_wire():
    text = enable.spef()
    n3 = text[text.index("*D_NET n3"):text.index("*END", text.index("*D_NET n3"))]
    assert "*D_NET n3 0.004" in n3 and "*I u3:Z O" in n3 and "*I u4:B I" in n3 and "*I f3:A I" in n3
    assert "1 u3:Z 0.002" in n3 and "2 n3:1 0.002" in n3
    assert "1 u3:Z n3:1 0.05" in n3 and "2 n3:1 u4:B 0.001" in n3 and "3 n3:1 f3:A 0.001" in n3
    last = text[text.index("*D_NET out"):]
    assert "*D_NET out 0.01" in last and "*P out O" in last and "1 u5:Y out 0.05" in last
    assert text.count("*D_NET f") == 4 and "1 f4:Y 0.001" in text


def test_the_deck_holds_z_at_the_other_rail_until_the_input_moves(tmp_path):
    setup = enable.Setup("hd", "tt", "plain", tmp_path / "x.lib", tmp_path, TH, 25.0, "sky130_fd_sc_hd__")
    for edge, level in enable.CASES.items():
        deck, pins = enable.deck(setup, level, 3e-9)
        assert deck.startswith("* udtwin enable path:")
        assert re.search(r"^bhold u3_z 0 i = v\(ghold\) \* \(v\(u3_z\) - " + f"{(1 - level) * 1.8:g}" + r"\)$", deck, re.M)
        assert "vghold ghold 0 pwl(0 0.01 5.000000e-11 0.01 5.100000e-11 0)" in deck
        assert "vin in 0 pwl(0 0 5.000000e-11 0 1.833333e-10 1.8)" in deck
        assert re.search(rf"^xu3 {'tie1' if level else 'tie0'} u3_te_b vgnd vnb vpb vpwr u3_z sky130_fd_sc_hd__ebufn_2$",
                         deck, re.M)
        assert re.search(r"^xu4 tie0 u4_b tie1 vgnd vnb vpb vpwr u4_y sky130_fd_sc_hd__nand3b_1$", deck, re.M)
        assert set(PINS) <= set(pins) and pins["u1/A"] == "in" and pins["u3/Z"] == "u3_z"
        assert "rw_n3 u3_z n3_far 50" in deck and "rt_u4_b n3_far u4_b 1" in deck
        assert "cfar_out out 0 5.000000e-15" in deck and "cload_f3_y f3_y 0 1.000000e-15" in deck


def test_a_cell_without_its_netlist_fails(tmp_path):
    with pytest.raises(EnableError, match="no netlist"):
        enable.ports_of(tmp_path / "none.spice")
    p = tmp_path / "garbled.spice"
    p.write_text("* no subckt here\n")
    with pytest.raises(EnableError, match="no .subckt line"):
        enable.ports_of(p)


# OpenSTA's lines

def test_opensta_lines_are_read():
    got = enable.parse_sta(sta_text())
    assert set(got) == set(enable.CALCULATORS)
    pts = got["ccs_ceff"]
    assert [p[0] for p in pts] == PINS and pts[6] == ("u3/Z", "rise", pytest.approx(0.3), 0.1)


@pytest.mark.parametrize("change", [
    ("ENABLE END\n", ""),                                            # stopped early
    ("PATH ccs_ceff 1", "PATH ccs_ceff 0"),                          # no path
    ("PATH dmp_ceff_elmore 1", "PATH dmp_ceff_elmore 2"),            # two paths
    ("POINT ccs_ceff u3/Z rise 3.000000e-10", "POINT ccs_ceff u3/Z rise x"),      # a number garbled
    ("POINT ccs_ceff u3/Z rise", "POINT ccs_ceff u3/Z none"),        # an edge not named
    ("POINT ccs_ceff in rise", "POINT ccs_ceff u9/A rise"),          # not from in
    ("PATH prima 1", ""),                                            # unchanged: a calculator not asked for
])
def test_garbled_or_short_opensta_lines_fail(change):
    text = sta_text().replace(*change)
    if text == sta_text():
        text = sta_text(calcs=("ccs_ceff",))
    with pytest.raises(EnableError):
        enable.parse_sta(text)


# ngspice's waveforms

def test_each_pin_is_measured_at_its_last_crossings():
    t = np.linspace(0, 1e-9, 1001)
    rise = np.clip((t - 2e-10) / 1e-10, 0, 1) * 1.8
    fall = 1.8 - np.clip((t - 4e-10) / 2e-10, 0, 1) * 1.8
    got = enable.measure({"time": t, "v(a)": rise, "v(b)": fall}, {"a": "a", "b": "b"}, TH)
    assert got["a"]["edge"] == "rise" and got["a"]["t50"] == pytest.approx(2.5e-10)
    assert got["a"]["slew_ns"] == pytest.approx(0.06)
    assert got["b"]["edge"] == "fall" and got["b"]["t50"] == pytest.approx(5e-10)
    assert got["b"]["slew_ns"] == pytest.approx(0.12)


@pytest.mark.parametrize("end", [1.8 * 0.994, 0.9, 0.0])
def test_a_pin_that_does_not_reach_the_other_rail_fails(end):
    t = np.linspace(0, 1e-9, 101)
    v = np.clip(t / 5e-10, 0, 1) * end
    with pytest.raises(EnableError, match="not from one rail to the other"):
        enable.measure({"time": t, "v(a)": v}, {"a": "a"}, TH)


def test_a_pin_without_a_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(EnableError, match="no v\\(b\\)"):
        enable.measure({"time": t, "v(a)": np.zeros(11)}, {"b": "b"}, TH)


# the gate

def simulated(ng_ps: float, z_edge: str = "rise") -> dict:
    edges = {p: ("fall" if p in ("u2/Y", "u3/TE_B", "u4/Y", "u5/A") else "rise") for p in PINS}
    out = {p: {"edge": e, "t50": 1e-10, "slew_ns": 0.05} for p, e in edges.items()}
    out["out"]["t50"] = 1e-10 + ng_ps * 1e-12
    out["u3/Z"]["edge"] = z_edge
    return out


@pytest.mark.parametrize("sta_ps, ok", [(660.01, False), (659.99, True), (540.01, True), (539.99, False)])
def test_the_whole_path_just_past_ten_percent_each_side(sta_ps, ok):
    sta = enable.parse_sta(sta_text(arrivals={"out": sta_ps * 1e-12}))
    items, record = enable.judge("hd tt plain", 1, sta, simulated(600.0))
    assert [i.ok for i in items] == [ok, ok] and record["ngspice_ns"] == pytest.approx(0.6)
    assert all(r["sta_ns"] == pytest.approx(sta_ps / 1e3) for r in record["calculators"].values())


def test_an_edge_that_differs_from_opensta_fails():
    items, record = enable.judge("hd tt plain", 1, enable.parse_sta(sta_text(arrivals={"out": 6e-10})),
                                 simulated(600.0, z_edge="fall"))
    assert not any(i.ok for i in items) and "u3/Z rise (ngspice fall)" in items[0].text
    assert all(r["error_pct"] is None for r in record["calculators"].values())


def test_a_library_without_ebufn_2_has_no_case_and_one_without_a_path_cell_fails(monkeypatch, tmp_path):
    prefix = "sky130_fd_sc_hd__"
    cells = {prefix + c: [] for c in ("buf_1", "inv_1", "nand3b_1", "inv_8")}
    monkeypatch.setattr(enable, "library_facts", lambda lib: (TH, 25.0, cells))
    assert enable.prepare("hd", "tt", "plain", tmp_path / "x.lib", tmp_path / "run") is None
    cells[prefix + "ebufn_2"] = []
    assert enable.prepare("hd", "tt", "plain", tmp_path / "x.lib", tmp_path / "run").kit == "hd"
    del cells[prefix + "nand3b_1"]
    with pytest.raises(EnableError, match="but not nand3b_1"):
        enable.prepare("hd", "tt", "plain", tmp_path / "x.lib", tmp_path / "run")


# the records of `python3 -m udtwin path`

@pytest.mark.parametrize("kind", list(KINDS))
def test_every_library_with_ebufn_2_times_both_enable_paths_within_ten_percent(kind):
    record = BUILD / "path" / f"{kind}.json"
    assert record.is_file(), f"no {record}: run `python3 -m udtwin path --kind {kind}`"
    libraries = json.loads(record.read_text())["libraries"]
    assert sorted(lib["kit"] for lib in libraries) == ["hd", "hdll"]
    for lib in libraries:
        text = Path(lib["library"]).read_text()
        assert "ebufn_2" in text, f"{lib['library']}: ebufn_2 is left out, so this test needs another case"
        cases = {c["z_edge"]: c for c in lib["enable"]}
        assert sorted(cases) == ["fall", "rise"], (lib["kit"], kind)
        for edge, case in cases.items():
            assert case["ok"], (lib["kit"], kind, edge, case.get("reason"))
            for calc in enable.CALCULATORS:
                got = case["calculators"][calc]
                assert got["ok"] and abs(got["error_pct"]) <= 10
                z = next(p for p in got["points"] if p["pin"] == "u3/Z")
                assert z["edge"] == edge


# the report

def test_the_report_gives_each_case_and_refuses_a_record_without_the_enable_path():
    from udtwin import report
    from udtwin.errors import UdtwinError
    sta = enable.parse_sta(sta_text(arrivals={"out": 6.3e-10}))
    _, case = enable.judge("hd tt plain", 1, sta, simulated(600.0))
    recs = {"plain": {"libraries": [{"kit": "hd", "corner": "tt", "enable": [case]},
                                    {"kit": "hdll", "corner": "tt", "enable": []}]}}
    lines = report.enable_lines(recs, "tt")
    rows = [line for line in lines if line.startswith("| hd")]
    assert rows == ["| hd | plain | rise | 600.00 ps | 630.00 ps | +5.00 % | 630.00 ps | +5.00 % | 100.00, 100.00 ps "
                    "| 50.00 ps |", "| hdll | plain | no ebufn_2 in the library | | | | | | | |"]
    del recs["plain"]["libraries"][0]["enable"]
    with pytest.raises(UdtwinError, match="no enable path"):
        report.enable_lines(recs, "tt")
