"""Icarus on the mapped test design (udtwin/verify/icarus.py): the netlist's logic, the static vectors,
the specify models under -gspecify and the vvp run with -sdf-warn. Reads the mappings of
`python3 -m udtwin design` and the files and records of `python3 -m udtwin sdf`."""
from __future__ import annotations

import itertools
import json
import re
import shutil
from pathlib import Path

import pytest

from udtwin.verify import icarus, sdf
from udtwin.views import sdf as sdf_view
from udtwin.views import verilog

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
HD = BUILD / "lib" / "tt" / "udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_RUN = BUILD / "sdf" / "tt" / "hd_plain"


def need(path: Path) -> Path:
    assert path.exists(), f"no {path}: run `python3 -m udtwin design` and `python3 -m udtwin sdf` first"
    return path


def hd_models() -> dict[str, verilog.Model]:
    return {m.cell: m for m in verilog.library_models(need(HD), BUILD, "tt", "plain", "hd")}


def rtl(v: dict[str, int]) -> dict[str, int | str]:
    """design/udtwin_test.v and the kinds each mapping adds on a, b and c."""
    a, b, c, d, e, f, s, en_n = (v[k] for k in ("a", "b", "c", "d", "e", "f", "s", "en_n"))
    n_sel = 1 - (s ^ a)
    y_aoi = 1 - ((a & b) | c)
    out = {"y_mux": 1 - (b if s else a), "y_aoi": y_aoi, "y_oai": 1 - ((d | e) & f), "y_nandb": 1 - ((1 - d) & e & f),
           "z": "z" if en_n else y_aoi, "k_o21ai_4": 1 - ((a | b) & c), "k_inv_8": 1 - a, "k_buf_1": a}
    for k, x in enumerate((c, b, a, f, e, d, c, b)):
        out[f"y_fan[{k}]"] = n_sel ^ x
    return out


@pytest.mark.parametrize("kit, kind", [("hd", "plain"), ("hdll", "plain"), ("hd", "extracted"), ("hdll", "extracted")])
def test_the_logic_of_each_mapped_netlist_is_the_design(kit, kind):
    netlist = icarus.read_netlist(need(BUILD / "design" / "tt" / f"{kit}_{kind}" / "mapped.v"))
    library = next(BUILD.glob(f"lib/tt/udtwin_sky130_fd_sc_{kit}__tt_025C_1v80{'' if kind == 'plain' else '_' + kind}.lib"))
    logic = icarus.Logic(netlist, {m.cell: m for m in verilog.library_models(library, BUILD, "tt", kind, kit)})
    inputs = netlist.inputs()
    assert inputs == ["a", "b", "c", "d", "e", "f", "s", "en_n"]
    for values in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, values))
        got = logic.values(vector)
        want = rtl(vector)
        assert {o: logic.value(got, o) for o in netlist.outputs()} == {o: want[o] for o in netlist.outputs()}, vector


def test_a_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="no netlist"):
        icarus.read_netlist(tmp_path / "none.v")
    bad = tmp_path / "bad.v"
    for text, message in (("module t(a, y);\n input a;\n output y;\n always @(a) y = a;\nendmodule\n", "cannot read"),
                          ("module t(a, y);\n input a;\n output y;\n inv u (.A(a), y);\nendmodule\n", "not .PIN"),
                          ("module t(a, y);\n input a;\n output y;\n assign y = q;\nendmodule\n", "cannot read the net"),
                          ("module t(a, y);\n input a;\n assign y = a;\nendmodule\n", "no direction")):
        bad.write_text(text)
        with pytest.raises(icarus.IcarusError, match=message):
            icarus.read_netlist(bad)


def small(tmp_path: Path, body: str) -> icarus.Logic:
    path = tmp_path / "small.v"
    path.write_text("module t(a, b, c, y);\n  input a;\n  input b;\n  input c;\n  output y;\n  wire n;\n" + body
                    + "endmodule\n")
    return icarus.Logic(icarus.read_netlist(path), hd_models())


def test_no_static_vector_where_a_side_input_follows_the_start(tmp_path):
    # y = nand(a, !a): the side input of the NAND moves with the start
    logic = small(tmp_path, "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));\n"
                            "  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(n), .Y(y));\n")
    stage = icarus.Stage("u2", "sky130_fd_sc_hd__nand2_1", "A", "Y")
    for edge, out in (("rise", "fall"), ("fall", "rise")):
        assert icarus.sensitise(logic, "a", "y", [stage], edge, [out], lambda *args: "") is None


@pytest.mark.parametrize("timed", ["A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b1 && A2 == 1'b0", "A1 == 1'b0 && A2 == 1'b1"])
def test_the_vector_holds_the_state_opensta_timed(tmp_path, timed):
    logic = small(tmp_path, "  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a), .A2(b), .B1(c), .Y(y));\n")
    stage = icarus.Stage("u1", "sky130_fd_sc_hd__a21oi_2", "B1", "Y")
    found = icarus.sensitise(logic, "c", "y", [stage], "rise", ["fall"], lambda *args: timed)
    assert found.timed == [True] and found.vector["c"] == 0 and found.end_after == 0
    assert icarus.state_holds(timed, {"A1": found.vector["a"], "A2": found.vector["b"]})


def test_vvp_lines_that_fail_the_run():
    text = ("SDF WARNING: x.sdf:20: loaded from tb.v:3: COND not supported.\n"
            "udtwin_path 0 rise 1 0.452700 0\n"
            "something else\n"
            "tb.v:40: $finish called at 20000000 (1fs)\n")
    measured, bad = icarus.read_vvp(text, "vvp.log")
    assert [(m.path, m.edge, m.changes, m.delay_ns, m.level) for m in measured] == [(0, "rise", 1, 0.4527, "0")]
    assert bad == ["SDF WARNING: x.sdf:20: loaded from tb.v:3: COND not supported.", "something else"]
    assert icarus.read_vvp("", "vvp.log")[1] == ["vvp.log: no step measured"]


def test_a_missing_or_extra_edge_at_the_end_fails():
    step = icarus.Step(0, "rise", "s", "y", {"s": 0}, 1)
    assert sdf.judge_icarus("x", icarus.Measured(0, "rise", 1, 0.2, "1"), step, 0.2).ok
    assert not sdf.judge_icarus("x", icarus.Measured(0, "rise", 0, 0.0, "0"), step, 0.2).ok
    assert not sdf.judge_icarus("x", icarus.Measured(0, "rise", 2, 0.2, "1"), step, 0.2).ok
    assert not sdf.judge_icarus("x", icarus.Measured(0, "rise", 1, 0.2, "x"), step, 0.2).ok


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="not on PATH"):
        icarus.run(["nokit_iverilog"], tmp_path, tmp_path / "log")


def copy_run(tmp_path: Path) -> tuple[Path, list[Path], Path]:
    """The hd plain Icarus run of `udtwin sdf` in a folder of its own."""
    for name in ("tb.v", sdf.ICARUS_SDF):
        shutil.copy(need(HD_RUN / name), tmp_path / name)
    model = next(need(HD_RUN).glob("udtwin_*.v"))
    return tmp_path, [model, need(BUILD / "design" / "tt" / "hd_plain" / "mapped.v")], tmp_path / "tb.v"


def test_a_cond_entry_left_in_the_icarus_file_fails(tmp_path):
    folder, sources, tb = copy_run(tmp_path)
    path = folder / sdf.ICARUS_SDF
    text = path.read_text()
    first = re.search(r"\(IOPATH A Y [^\n]*\)\)?\n", text).group(0)
    path.write_text(text.replace(first, f"(COND B == 1'b1 {first.rstrip()})\n", 1))
    measured, bad = icarus.read_vvp(icarus.simulate(folder, sources, tb), "vvp.log")
    assert measured and any("COND not supported" in line for line in bad)
    assert [p for p in sdf_view.read(path).iopaths if p.cond], "the reader sees the COND that the run counts"


def test_the_copied_run_is_clean(tmp_path):
    folder, sources, tb = copy_run(tmp_path)
    measured, bad = icarus.read_vvp(icarus.simulate(folder, sources, tb), "vvp.log")
    assert bad == [] and len(measured) == 32


def hd_record() -> dict:
    record = json.loads(need(BUILD / "sdf" / "plain.json").read_text())
    return next(lib for lib in record["libraries"] if lib["kit"] == "hd")


@pytest.mark.parametrize("target_ps, ok", [(1.005, False), (-1.005, False), (0.995, True), (-0.995, True)])
def test_icarus_just_past_1_ps_each_side_fails(tmp_path, target_ps, ok):
    """The inv_8 path's one IOPATH moved so that Icarus lands target_ps from OpenSTA."""
    lib = hd_record()
    path = next(p for p in lib["paths"] if p["end"] == "k_inv_8")
    row = path["edges"]["rise"]
    instance = path["stages"][0][0]
    base_ns = row["icarus_ns"] - row["sta_without_ns"]
    folder, sources, tb = copy_run(tmp_path)
    sdf_file = folder / sdf.ICARUS_SDF
    text = sdf_file.read_text()
    line = re.compile(r"\(IOPATH A Y \((\S+?):\S+\) \((\S+?):\S+\)\)").search(
        text, text.index(f"(INSTANCE {instance})"))
    values = {"rise": float(line.group(1)), "fall": float(line.group(2))}
    values[row["end_edge"]] += target_ps * 1e-3 - base_ns
    moved = "(IOPATH A Y " + " ".join(f"({v:.6f}:{v:.6f}:{v:.6f})" for v in values.values()) + ")"
    sdf_file.write_text(text[:line.start()] + moved + text[line.end():])
    measured, bad = icarus.read_vvp(icarus.simulate(folder, sources, tb), "vvp.log")
    assert bad == []
    got = next(m for m in measured if m.path == path["id"] and m.edge == "rise")
    step = icarus.Step(path["id"], "rise", path["start"], path["end"], row["vector"], int(row["end_edge"] == "rise"))
    item = sdf.judge_icarus("x", got, step, row["sta_without_ns"])
    assert item.ok is ok, item.text
    assert (got.delay_ns - row["sta_without_ns"]) * 1e3 == pytest.approx(target_ps, abs=2e-3)


def test_without_sdf_each_state_takes_its_own_specify_delay(tmp_path):
    """a21oi_2 B1 in its three states and mux2i_1 S in both senses, on the models' nominal values."""
    models = hd_models()
    aoi, mux = models["sky130_fd_sc_hd__a21oi_2"], models["sky130_fd_sc_hd__mux2i_1"]
    cases = []    # (module instance, pin toggled, side assignments, rising, expected ns)
    for p in aoi.paths:
        if p.related_pin == "B1":
            side = dict(re.findall(r"(\w+) == 1'b([01])", p.condition))
            cases += [("u_aoi", "b1", side, 1, p.fall), ("u_aoi", "b1", side, 0, p.rise)]
    for p in mux.paths:
        if p.related_pin == "S" and p.edge == "posedge":
            side = dict(re.findall(r"(\w+) == 1'b([01])", p.condition))
            cases.append(("u_mux", "s", side, 1, p.rise if p.sense == "positive_unate" else p.fall))
    names = {"A1": "a1", "A2": "a2", "A0": "a0", "MA1": "m1"}
    lines = ["`timescale 1ns/1fs", "module t;", "  reg a1, a2, b1, a0, m1, s;", "  wire y, ym;", "  real start;",
             "  sky130_fd_sc_hd__a21oi_2 u_aoi (.A1(a1), .A2(a2), .B1(b1), .Y(y));",
             "  sky130_fd_sc_hd__mux2i_1 u_mux (.A0(a0), .A1(m1), .S(s), .Y(ym));", "  initial begin"]
    for k, (inst, pin, side, rising, _) in enumerate(cases):
        out = "y" if inst == "u_aoi" else "ym"
        assign = " ".join(f"{names['MA1' if inst == 'u_mux' and p == 'A1' else p]} = 1'b{v};" for p, v in side.items())
        lines += [f"    {assign} {pin} = 1'b{1 - rising}; #5;",
                  f"    start = $realtime; {pin} = 1'b{rising}; @({out});",
                  f'    $display("case {k} %.6f", $realtime - start); #5;']
    lines += ["    $finish;", "  end", "endmodule"]
    (tmp_path / "t.v").write_text("\n".join(lines) + "\n")
    model = next(need(HD_RUN).glob("udtwin_*.v"))
    icarus.run(["iverilog", "-gspecify", "-s", "t", "-o", "t.vvp", str(model), "t.v"], tmp_path, tmp_path / "c.log")
    text = icarus.run(["vvp", "-n", "t.vvp"], tmp_path, tmp_path / "v.log")
    got = {int(k): float(v) for k, v in re.findall(r"case (\d+) (\S+)", text)}
    assert len(got) == len(cases) == 8
    for k, case in enumerate(cases):
        assert got[k] == pytest.approx(case[4], abs=0.5e-4), case
    assert len({round(c[4], 4) for c in cases if c[0] == "u_aoi" and c[3] == 0}) == 3, "three states, three delays"
