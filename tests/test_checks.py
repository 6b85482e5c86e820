"""Tests of the charge, consistency and arc-set checks on tiny synthetic Liberty files.

The helper renders cells with a 2x2 (slew, load) grid; every CCS vector is the current of an ideal
ramp through R = 2 kOhm into C_load (an analytic RC ramp response), sampled at <= 40 points and
scaled so that its trapezoid charge is exactly C_load*VDD. The NLDM tables are what that sampled
current gives when integrated (an oracle written here, independently of the checks), so a correct
library passes; the tests then mutate one thing at a time.
"""
from __future__ import annotations

import copy
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import case
from scipy.optimize import brentq

from udtwin import cli
from udtwin.char import measure
from udtwin.char.arcs import Arc, arcs_of
from udtwin.verify.arcset import check_arcset
from udtwin.verify.charge import check_charge
from udtwin.verify.consistency import check_consistency, integrate, sample_past
from udtwin.verify.result import Result

ROOT = Path(__file__).resolve().parents[1]
SLEWS = [0.01, 0.5]  # ns
LOADS = [0.0005, 0.05]  # pF
R_NS_PER_PF = 2.0  # 2 kOhm: tau[ns] = 2 * C[pF]
D0 = 0.015  # ns, the driver's intrinsic delay
T_IN = 0.05  # ns, the input ramp starts here; reference_time = T_IN + slew/2
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
XOR = "sky130_fd_sc_hd__xor2_1"
CORNER = "tt_025C_1v80"


# the RC ramp


def rc_current(u, T, tau, c, vdd):
    """mA into C_load [pF] from a 0..VDD ramp of length T [ns] through R (tau = R*C), u from ramp start."""
    u = np.asarray(u, float)
    ramp = c * vdd / T * (1 - np.exp(-np.clip(u, 0, T) / tau))
    tail = c * vdd / T * (1 - np.exp(-T / tau)) * np.exp(-np.clip(u - T, 0, None) / tau)
    return np.where(u <= T, ramp, tail)


def rc_voltage(u, T, tau, vdd):
    if u <= T:
        return vdd / T * (u - tau * (1 - math.exp(-u / tau)))
    return vdd - vdd * tau / T * (1 - math.exp(-T / tau)) * math.exp(-(u - T) / tau)


def rc_vector(slew, load, vdd, edge):
    T, tau = slew, R_NS_PER_PF * load
    ramp = [tau * x for x in (0.1, 0.25, 0.5, 1, 2, 3, 5) if tau * x < T] + list(T * np.linspace(0, 1, 11)[1:])
    tail = [T + tau * x for x in (0.1, 0.25, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 5, 6, 8, 10, 13, 16)]
    u = np.unique(np.round([0.0] + ramp + tail, 12))
    assert len(u) <= 40
    i = rc_current(u, T, tau, load, vdd)
    i *= load * vdd / float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(u)))  # trapezoid charge exactly C*V
    t0 = T_IN + D0
    sign = 1.0 if edge == "rise" else -1.0
    return [float(x) for x in t0 + u], [float(x) for x in sign * i]


def oracle(times, currents, load, vdd, edge, ref, lo, hi, th, derate):
    """Delay and transition of a sampled current, the way OpenSTA integrates it (written here anew)."""
    rise = edge == "rise"
    v = [0.0 if rise else vdd]
    for k in range(1, len(times)):
        v.append(v[-1] + 0.5 * (currents[k] + currents[k - 1]) * (times[k] - times[k - 1]) / load)

    def cross(level):
        for k in range(1, len(v)):
            if (v[k] >= level) if rise else (v[k] <= level):
                return times[k - 1] + (level - v[k - 1]) * (times[k] - times[k - 1]) / (v[k] - v[k - 1])
        raise AssertionError("no crossing")

    return cross(th * vdd) - ref, abs(cross(hi * vdd) - cross(lo * vdd)) / derate


# library model + render


def make_lib(vdd=1.8, derate=1.0, lo=20.0, hi=80.0, th=50.0, cells=None, ccs=True, name=None):
    """A library as plain data; `cells` is [(name, inputs, function, arcs)], default one inverter."""
    if cells is None:
        cells = [(INV, ["A"], "(!A)", arcs_of(["A"], "Y", "(!A)"))]
    lib = {"name": name or f"sky130_fd_sc_hd__{CORNER}", "vdd": vdd, "oc_voltage": vdd, "derate": derate,
           "thr": (lo, hi, th), "time_unit": "1ns", "cells": []}
    for cname, inputs, function, arcs in cells:
        tgs = []
        for arc in arcs:
            tg = {"related_pin": arc.related_pin, "pin": arc.pin, "sense": arc.timing_sense, "when": arc.when,
                  "type": arc.timing_type, "tables": {}, "ccs": {}}
            for edge in arc.edges:
                dl = [[0.0] * 2 for _ in SLEWS]
                tr = [[0.0] * 2 for _ in SLEWS]
                vecs = []
                for a, s in enumerate(SLEWS):
                    for b, c in enumerate(LOADS):
                        t, i = rc_vector(s, c, vdd, edge)
                        ref = T_IN + s / 2
                        dl[a][b], tr[a][b] = oracle(t, i, c, vdd, edge, ref, lo / 100, hi / 100, th / 100, derate)
                        vecs.append({"slew": s, "load": c, "ref": ref, "times": t, "currents": i, "raw": {}})
                tg["tables"][f"cell_{edge}"] = dl
                tg["tables"][f"{edge}_transition"] = tr
                if ccs:
                    tg["ccs"][edge] = vecs
            tgs.append(tg)
        lib["cells"].append({"name": cname, "inputs": inputs, "function": function, "timings": tgs})
    return lib


def nums(xs):
    return ", ".join(repr(float(x)) for x in xs)


def render(lib) -> str:
    lo, hi, th = lib["thr"]
    o = []
    for cell in lib["cells"]:
        o.append(f"  cell ({cell['name']}) {{")
        for p in cell["inputs"]:
            o += [f"    pin ({p}) {{", "      direction : input;", "      capacitance : 0.0017;", "    }"]
        o += ["    pin (Y) {", "      direction : output;", f'      function : "{cell["function"]}";']
        for tg in cell["timings"]:
            o += ["      timing () {", f'        related_pin : "{tg["related_pin"]}";',
                  f"        timing_sense : {tg['sense']};", f"        timing_type : {tg['type']};"]
            if tg["when"]:
                o.append(f'        when : "{tg["when"]}";')
            for kind, rows in tg["tables"].items():
                o += [f"        {kind} (del_2x2) {{", f'          index_1 ("{nums(SLEWS)}");',
                      f'          index_2 ("{nums(LOADS)}");',
                      "          values (" + ", \\\n            ".join(f'"{nums(r)}"' for r in rows) + ");",
                      "        }"]
            for edge, vecs in tg["ccs"].items():
                o.append(f"        output_current_{edge} () {{")
                for v in vecs:
                    lines = {"reference_time": f"reference_time : {v['ref']!r};",
                             "index_1": f'index_1 ("{v["slew"]!r}");', "index_2": f'index_2 ("{v["load"]!r}");',
                             "index_3": f'index_3 ("{nums(v["times"])}");',
                             "values": f'values ("{nums(v["currents"])}");'}
                    lines.update(v["raw"])
                    o.append("          vector (ccs_2x2) {")
                    o += [f"            {x}" for x in lines.values() if x is not None]
                    o.append("          }")
                o.append("        }")
            o.append("      }")
        o += ["    }", "  }"]
    text = case("liberty/rc_ramp.lib", name=lib["name"], time_unit=lib["time_unit"], vdd=repr(lib["vdd"]),
                derate=repr(lib["derate"]), lower=repr(lo), upper=repr(hi), threshold=repr(th), corner=CORNER,
                oc_voltage=repr(lib["oc_voltage"]), slews=nums(SLEWS), loads=nums(LOADS),
                cells="".join(line + "\n" for line in o))
    if lib["vdd"] is None:
        text = text.replace("  nom_voltage : None;\n", "")
    return text


def write(tmp_path, lib, fname="x.lib"):
    p = tmp_path / fname
    p.write_text(render(lib))
    return p


def vec(lib, edge, slew, load, cell=0, timing=0):
    for v in lib["cells"][cell]["timings"][timing]["ccs"][edge]:
        if v["slew"] == slew and v["load"] == load:
            return v
    raise KeyError((edge, slew, load))


def fails(res, text=""):
    """The result fails, and some failing line contains `text`."""
    assert not res.ok, [i.line() for i in res.items]
    assert any(text in i.text for i in res.failures), [i.line() for i in res.failures]
    return True


def passes(res):
    assert res.ok, [i.line() for i in res.failures]
    return True


@pytest.fixture
def udtwin_check(monkeypatch):
    """`udtwin check ARGS` in this process, its arc set expected from `expected` and no pending row."""
    def run(args, expected):
        monkeypatch.setattr(cli, "expected_arcs", lambda kit_names, corner, build: expected)
        monkeypatch.setattr(cli, "pending_rows", lambda *args, **kwargs: [])
        return cli.main(["check", *args])
    return run


# the helper itself


def test_synthetic_library_is_liberty_and_physical(tmp_path):
    """liberty-parser reads what the helper writes, and the oracle tables match the analytic RC ramp."""
    from liberty.parser import parse_liberty

    lib = make_lib()
    parsed = parse_liberty(render(lib))
    t = parsed.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    v = t.get_groups("output_current_rise")[0].get_groups("vector")[0]
    assert float(v["reference_time"]) == pytest.approx(T_IN + SLEWS[0] / 2)
    assert len(v.get_array("values")[0]) == len(v.get_array("index_3")[0]) <= 40
    tables = lib["cells"][0]["timings"][0]["tables"]
    for a, s in enumerate(SLEWS):
        for b, c in enumerate(LOADS):
            T, tau, vdd = s, R_NS_PER_PF * c, 1.8
            f = lambda u, lvl: rc_voltage(u, T, tau, vdd) - lvl * vdd  # noqa: E731
            cross = [brentq(f, 0, T + 30 * tau, args=(lvl,)) for lvl in (0.2, 0.5, 0.8)]
            delay = T_IN + D0 + cross[1] - (T_IN + s / 2)
            assert tables["cell_rise"][a][b] == pytest.approx(delay, rel=0.03, abs=1e-3)
            assert tables["rise_transition"][a][b] == pytest.approx(cross[2] - cross[0], rel=0.03, abs=1e-3)


def test_correct_library_passes_both_and_cli(tmp_path, capsys, udtwin_check):
    nand = (NAND, ["A", "B"], "(!A) | (!B)", arcs_of(["A", "B"], "Y", "(!A) | (!B)"))
    p = write(tmp_path, make_lib(cells=[nand]))
    for res in (check_charge(p), check_consistency(p)):
        assert passes(res) and res.vectors == 2 * 2 * 4
    assert "when=\"B\"" in check_charge(p).items[0].text
    assert udtwin_check([str(p)], {NAND: nand[3]}) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["charge: 16 vectors, 0 fail", "consistency: 16 vectors, 0 fail", "arcset: 1 cells, 0 fail",
                   "udtwin check: PASS"]
    assert udtwin_check(["-v", str(p)], {NAND: nand[3]}) == 0
    out = capsys.readouterr().out.splitlines()
    charge = out[:out.index("charge: 16 vectors, 0 fail")]
    assert len(charge) == 16 and all(line.startswith("PASS ") for line in charge)


def test_udtwin_check_exits_1_on_failure(tmp_path):
    lib = make_lib()
    vec(lib, "rise", 0.5, 0.05)["currents"] = [x * 1.5 for x in vec(lib, "rise", 0.5, 0.05)["currents"]]
    p = write(tmp_path, lib)
    r = subprocess.run([sys.executable, "-m", "udtwin", "check", "--kits", "hd", str(p)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stderr
    out = r.stdout.splitlines()
    assert out[0].startswith("FAIL ") and f"cell={INV}" in out[0] and "slew=0.5ns load=0.05pF" in out[0]
    assert out[1] == "charge: 8 vectors, 1 fail"
    assert out[-1].startswith("udtwin check: FAIL charge")
    r = subprocess.run([sys.executable, "-m", "udtwin", "nocheck", str(p)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2


# charge


@pytest.mark.parametrize("factor, ok", [(1.021, False), (1.019, True), (0.979, False), (0.981, True),
                                        (1 + 1.5e-3 / 0.09, True)])
def test_charge_two_percent_at_large_load(tmp_path, factor, ok):
    """At 0.05 pF * 1.8 V = 90 fC the 2 % (1.8 fC) is larger than the 1 fC floor: 1.5 fC off passes."""
    lib = make_lib()
    for edge in ("rise", "fall"):
        v = vec(lib, edge, 0.5, 0.05)
        v["currents"] = [x * factor for x in v["currents"]]
    res = check_charge(write(tmp_path, lib))
    assert passes(res) if ok else fails(res, "slew=0.5ns load=0.05pF")
    if not ok:
        assert len(res.failures) == 2 and {"edge=rise" in f.text for f in res.failures} == {True, False}


@pytest.mark.parametrize("extra_fc, ok", [(1.01, False), (0.99, True)])
def test_charge_one_fc_floor_at_small_load(tmp_path, extra_fc, ok):
    """At 0.5 fF * 1.8 V = 0.9 fC the 1 fC floor is larger than the 2 % (0.018 fC)."""
    lib = make_lib()
    v = vec(lib, "rise", 0.01, 0.0005)
    factor = (0.9 + extra_fc) / 0.9
    v["currents"] = [x * factor for x in v["currents"]]
    res = check_charge(write(tmp_path, lib))
    assert passes(res) if ok else fails(res, "slew=0.01ns load=0.0005pF")


def test_fall_vector_with_positive_sign_fails(tmp_path):
    lib = make_lib()
    v = vec(lib, "fall", 0.5, 0.05)
    v["currents"] = [-x for x in v["currents"]]
    p = write(tmp_path, lib)
    assert fails(check_charge(p), "edge=fall slew=0.5ns load=0.05pF")
    assert fails(check_consistency(p), "edge=fall slew=0.5ns load=0.05pF")


def test_small_positive_fall_charge_fails_on_sign_inside_the_floor(tmp_path):
    """+0.05 fC against -0.9 fC is 0.95 fC off (inside the 1 fC floor) but of the wrong sign."""
    lib = make_lib()
    v = vec(lib, "fall", 0.01, 0.0005)
    v["currents"] = [x * -0.05 / 0.9 for x in v["currents"]]
    assert fails(check_charge(write(tmp_path, lib)), "sign opposite to a fall")


# consistency


def test_all_zero_vector_at_half_ff_passes_charge_fails_consistency(tmp_path):
    lib = make_lib()
    v = vec(lib, "rise", 0.01, 0.0005)
    v["currents"] = [0.0] * len(v["currents"])
    p = write(tmp_path, lib)
    assert passes(check_charge(p))
    assert fails(check_consistency(p), "never passes the 80 % slew threshold")


def cut(v: dict, share: float, load: float, vdd: float) -> float:
    """Cut a vector after the last sample whose charge is within `share` of load x VDD; the charge kept (pC)."""
    t, i = np.array(v["times"]), np.array(v["currents"])
    q = np.concatenate(([0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    keep = int(np.nonzero(np.abs(q) <= share * load * vdd)[0][-1]) + 1
    v["times"], v["currents"] = v["times"][:keep], v["currents"][:keep]
    return abs(float(q[keep - 1]))


@pytest.mark.parametrize("vdd", [1.44, 1.8, 1.95])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_vector_cut_at_60_percent_fails(tmp_path, vdd, edge):
    lib = make_lib(vdd=vdd)
    cut(vec(lib, edge, 0.5, 0.05), 0.6, 0.05, vdd)
    p = write(tmp_path, lib)
    far = "80 %" if edge == "rise" else "20 %"
    assert fails(check_consistency(p), f"never passes the {far} slew threshold")
    assert fails(check_charge(p), f"edge={edge} slew=0.5ns load=0.05pF")


@pytest.mark.parametrize("vdd", [1.44, 1.8, 1.95])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_light_vector_cut_at_55_percent_inside_the_charge_floor_fails_consistency(tmp_path, monkeypatch, vdd, edge):
    # at 1.14 fF the whole charge is about 2 fC, so a vector cut at 55 % misses less than the 1 fC floor
    monkeypatch.setitem(globals(), "LOADS", [0.00114, 0.05])
    lib = make_lib(vdd=vdd)
    kept = cut(vec(lib, edge, 0.5, 0.00114), 0.55, 0.00114, vdd)
    p = write(tmp_path, lib)
    far = "80 %" if edge == "rise" else "20 %"
    assert fails(check_consistency(p), f"never passes the {far} slew threshold")
    missing = 0.00114 * vdd - kept
    if missing < 0.99e-3:
        assert passes(check_charge(p)), f"{missing * 1e3:.3f} fC missing"


def test_threshold_passed_only_at_last_sample_fails(tmp_path):
    lib = make_lib()
    v = vec(lib, "rise", 0.5, 0.05)
    t, i = np.array(v["times"]), np.array(v["currents"])
    q = np.concatenate(([0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    keep = int(np.nonzero(q >= 0.8 * 0.05 * 1.8)[0][0]) + 1
    v["times"], v["currents"] = v["times"][:keep], v["currents"][:keep]
    assert fails(check_consistency(write(tmp_path, lib)), "passes only at its last sample")


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("shift_ps, ok", [(0.2, False), (0.05, True)])
def test_reference_time_of_a_slew_row(tmp_path, which, shift_ps, ok):
    """One reference_time per slew row: either vector of the row moved, 0.2 ps fails, 0.05 ps passes."""
    lib = make_lib()
    vec(lib, "rise", 0.01, LOADS[which])["ref"] += shift_ps * 1e-3
    res = check_consistency(write(tmp_path, lib))
    assert passes(res) if ok else fails(res, "reference_time spread 0.2 ps")


@pytest.mark.parametrize("kind, edge", [("cell_rise", "rise"), ("fall_transition", "fall")])
@pytest.mark.parametrize("table_of, ok", [
    (lambda x: x / (1 - 0.051), False), (lambda x: x / (1 - 0.049), True),
    (lambda x: x / (1 + 0.051), False), (lambda x: x / (1 + 0.049), True)])
def test_nldm_off_by_five_percent_at_large_point(tmp_path, kind, edge, table_of, ok):
    """At slew 0.5 ns, load 0.05 pF 5 % of the table is larger than 2 ps."""
    lib = make_lib()
    rows = lib["cells"][0]["timings"][0]["tables"][kind]
    assert 0.05 * rows[1][1] > 0.0025
    rows[1][1] = table_of(rows[1][1])
    res = check_consistency(write(tmp_path, lib))
    assert passes(res) if ok else fails(res, f"edge={edge} slew=0.5ns load=0.05pF")


@pytest.mark.parametrize("kind", ["cell_rise", "rise_transition"])
@pytest.mark.parametrize("delta_ps, ok", [(2.1, False), (1.9, True), (-2.1, False), (-1.9, True)])
def test_nldm_off_by_two_ps_at_small_point(tmp_path, kind, delta_ps, ok):
    """At slew 0.01 ns, load 0.5 fF 2 ps is larger than 5 % of the table."""
    lib = make_lib()
    rows = lib["cells"][0]["timings"][0]["tables"][kind]
    rows[0][0] += delta_ps * 1e-3
    assert 0.05 * rows[0][0] < 0.0019
    res = check_consistency(write(tmp_path, lib))
    assert passes(res) if ok else fails(res, "slew=0.01ns load=0.0005pF")


def test_time_axis_scaled_by_1000_fails_both(tmp_path):
    lib = make_lib()
    for edge in ("rise", "fall"):
        for v in lib["cells"][0]["timings"][0]["ccs"][edge]:
            v["times"] = [t * 1000 for t in v["times"]]
            v["ref"] *= 1000
    p = write(tmp_path, lib)
    assert len(check_charge(p).failures) == 8
    assert len([f for f in check_consistency(p).failures if "cell_" in f.text]) == 8


def test_slew_derate(tmp_path):
    """hdll style: derate 0.75, table transition = (t80 - t20)/0.75 passes; the same tables at 1.0 fail."""
    lib = make_lib(derate=0.75)
    assert passes(check_consistency(write(tmp_path, lib)))
    lib["derate"] = 1.0
    assert fails(check_consistency(write(tmp_path, lib)), "derate 1, FAIL")


def test_other_thresholds(tmp_path):
    assert passes(check_consistency(write(tmp_path, make_lib(lo=10, hi=90, th=50, derate=0.8))))


def test_vector_off_the_nldm_grid_is_undecided(tmp_path):
    lib = make_lib()
    vec(lib, "rise", 0.5, 0.05)["raw"]["index_2"] = 'index_2 ("0.04");'
    res = check_consistency(write(tmp_path, lib))
    assert fails(res, "is not a grid point")
    assert fails(res, "missing (slew, load) [(0.5, 0.05)]")


def test_missing_vector_of_the_grid_fails(tmp_path):
    lib = make_lib()
    lib["cells"][0]["timings"][0]["ccs"]["fall"].pop()
    assert fails(check_consistency(write(tmp_path, lib)), "missing (slew, load) [(0.5, 0.05)]")


def test_missing_nldm_table_is_undecided(tmp_path):
    lib = make_lib()
    del lib["cells"][0]["timings"][0]["tables"]["fall_transition"]
    assert fails(check_consistency(write(tmp_path, lib)), "0 fall_transition tables")


# unreadable input


@pytest.mark.parametrize("key, line, text", [
    ("values", 'values ("0.1, 0.2x, 0.3");', "cannot read number '0.2x'"),
    ("values", None, "values missing"),
    ("index_3", None, "index_3 missing"),
    ("values", 'values ("0.0, 0.1");', "but 2 values"),
    ("index_1", 'index_1 ("0.01, 0.5");', "must hold one value"),
])
def test_garbled_or_missing_vector_line_fails(tmp_path, key, line, text):
    lib = make_lib()
    vec(lib, "rise", 0.01, 0.05)["raw"][key] = line
    p = write(tmp_path, lib)
    for res in (check_charge(p), check_consistency(p)):
        assert fails(res, text)
        assert any(f"{p}:" in f.text for f in res.failures)  # names file and line
    lineno = next(n for n, s in enumerate(p.read_text().splitlines(), 1) if "0.2x" in s) if "0.2x" in text else None
    if lineno:
        assert fails(check_charge(p), f"{p}:{lineno}:")


def test_missing_reference_time_fails_consistency(tmp_path):
    lib = make_lib()
    vec(lib, "fall", 0.5, 0.0005)["raw"]["reference_time"] = None
    assert fails(check_consistency(write(tmp_path, lib)), "reference_time missing")


def test_zero_vectors_fails(tmp_path, capsys, udtwin_check):
    p = write(tmp_path, make_lib(ccs=False))
    assert fails(check_charge(p), "saw no vector")
    assert fails(check_consistency(p), "saw no vector")
    assert udtwin_check([str(p)], {INV: arcs_of(["A"], "Y", "(!A)")}) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "udtwin check: FAIL charge, consistency"


def test_missing_file_fails(tmp_path, capsys, udtwin_check):
    p = tmp_path / "nokit__nocell_1.lib"
    for res in (check_charge(p), check_consistency(p)):
        assert fails(res, "cannot read file")
        assert fails(res, "saw no vector")
    assert udtwin_check([str(p)], {}) == 1
    assert "cannot read file" in capsys.readouterr().out


def test_parse_error_names_the_file(tmp_path):
    p = tmp_path / "broken.lib"
    p.write_text(render(make_lib())[:-3])  # the library's closing brace cut off
    assert fails(check_charge(p), f"{p}: Liberty parse error")
    p.write_text(render(make_lib()).replace('index_3 ("', 'index_3 ("x', 1))
    assert fails(check_charge(p), "cannot read number")


def _middle_vector(lines):
    """Index of the values line of the middle CCS vector of a rendered library."""
    at = [k for k, line in enumerate(lines) if line.startswith('            values ("')]
    return at[len(at) // 2]


def _garble(lines, how):
    """The lines with one garble at the middle vector, and the 1-based line the message must name."""
    k = _middle_vector(lines)
    out = list(lines)
    if how == "number":
        out[k] = lines[k].replace(", ", ", abc, ", 1)
        return out, k + 1
    if how == "paren":
        out[k] = lines[k].rstrip().removesuffix(");") + ";\n"
        return out, k + 1
    if how == "junk":
        out.insert(k + 1, "            @@ garbled ;;\n")
        return out, k + 2
    if how == "table":
        out[k] = '            cell_rise ("x") { values ("0.1, abc"); }\n'
        return out, k + 1
    assert how == "brace" and lines[k + 1].strip() == "}"
    del out[k + 1]
    return out, 1


@pytest.mark.parametrize("how, text", [
    ("number", "values: cannot read number 'abc'"),
    ("paren", "Liberty parse error"),
    ("junk", "Liberty parse error"),
    ("table", "a cell_rise group inside a vector"),
    ("brace", "is not closed"),
])
def test_garbled_line_in_the_middle_names_file_and_line(tmp_path, how, text):
    nand = (NAND, ["A", "B"], "(!A) | (!B)", arcs_of(["A", "B"], "Y", "(!A) | (!B)"))
    inv = (INV, ["A"], "(!A)", arcs_of(["A"], "Y", "(!A)"))
    good = write(tmp_path, make_lib(cells=[inv, nand]), "good.lib")
    assert passes(check_charge(good)) and passes(check_consistency(good))
    lines, lineno = _garble(good.read_text().splitlines(keepends=True), how)
    p = tmp_path / "garbled.lib"
    p.write_text("".join(lines))
    # a missing brace is seen only at the end of the file; the message names that line and the
    # line of the group left open
    where = (f"{p}:{len(lines) + 1}: group library opened at {p}:{lineno} is not closed" if how == "brace"
             else f"{p}:{lineno}:")
    for res in (check_charge(p), check_consistency(p)):
        assert fails(res, text)
        assert any(where in f.text and text in f.text for f in res.failures), [f.line() for f in res.failures]


@pytest.mark.parametrize("edit, text", [
    (lambda lib: lib.update(oc_voltage=1.62), "disagrees with operating_conditions"),
    (lambda lib: lib.update(vdd=None), "nom_voltage missing"),
    (lambda lib: lib.update(time_unit="1ps"), "the checks need \"1ns\""),
])
def test_library_setup_problems_fail(tmp_path, edit, text):
    lib = make_lib()
    edit(lib)
    p = write(tmp_path, lib)
    assert fails(check_charge(p), text)
    assert fails(check_consistency(p), text)


def test_derate_missing_fails_consistency(tmp_path):
    p = write(tmp_path, make_lib())
    p.write_text(p.read_text().replace("  slew_derate_from_library : 1.0;\n", ""))
    assert fails(check_consistency(p), "slew_derate_from_library missing")


def test_integrate_and_crossing():
    t = np.array([0.0, 1.0, 2.0])
    v = integrate(t, [1.0, 1.0, 1.0], 2.0, 0.0)
    assert list(v) == [0.0, 0.5, 1.0]
    got = measure.crossing(t, v, 0.75, True)
    assert (got, sample_past(t, got)) == (1.5, 2)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.crossing(t, v, 1.5, True)
    got = measure.crossing(t, np.array([1.8, 0.9, 0.0]), 0.36, False)
    assert (got, sample_past(t, got)) == pytest.approx((1.6, 2))


# arc set

XOR_F = "(A&!B) | (!A&B)"


def arc_lib(tmp_path, drop=None, edit=None, cells=None):
    cells = cells or [(XOR, ["A", "B"], XOR_F, arcs_of(["A", "B"], "Y", XOR_F)),
                      (INV, ["A"], "(!A)", arcs_of(["A"], "Y", "(!A)"))]
    lib = make_lib(cells=cells, ccs=False)
    tgs = lib["cells"][0]["timings"]
    if drop is not None:
        tgs.pop(drop)
    if edit is not None:
        edit(tgs)
    return write(tmp_path, lib)


def expected():
    return {XOR: arcs_of(["A", "B"], "Y", XOR_F), INV: arcs_of(["A"], "Y", "(!A)")}


def test_arcset_as_written_passes(tmp_path):
    res = check_arcset(arc_lib(tmp_path), expected(), [])
    assert passes(res) and res.vectors == 2 and len(res.items) == 5


def test_arcset_missing_arc_fails(tmp_path):
    assert fails(check_arcset(arc_lib(tmp_path, drop=1), expected(), []), "is expected but not written")


def test_arcset_extra_arc_fails(tmp_path):
    exp = expected()
    exp[XOR] = exp[XOR][:-1]
    assert fails(check_arcset(arc_lib(tmp_path), exp, []), "is written but not expected")


def test_arcset_flipped_sense_fails(tmp_path):
    def flip(tgs):
        tgs[0]["sense"] = "negative_unate" if tgs[0]["sense"] == "positive_unate" else "positive_unate"
    res = check_arcset(arc_lib(tmp_path, edit=flip), expected(), [])
    assert fails(res, "is expected but not written") and fails(res, "is written but not expected")


def test_arcset_when_compared_as_function(tmp_path):
    def rewrite(tgs):
        for tg in tgs:
            tg["when"] = f"({tg['when']})"
    assert passes(check_arcset(arc_lib(tmp_path, edit=rewrite), expected(), []))

    def wrong(tgs):
        tgs[0]["when"] = "A"  # the related pin itself: another function
    assert fails(check_arcset(arc_lib(tmp_path, edit=wrong), expected(), []), "not written")

    def garbled(tgs):
        tgs[0]["when"] = "B&&"
    assert fails(check_arcset(arc_lib(tmp_path, edit=garbled), expected(), []), "cannot be read")


def test_arcset_pending_exclusion(tmp_path):
    dropped = expected()[XOR][1]
    row = f"hd:arc:{XOR}/{CORNER}/{dropped.key}"
    assert dropped.key == "A-Y/B"
    assert passes(check_arcset(arc_lib(tmp_path, drop=1), expected(), [row + "  ngspice did not converge"]))
    # excluded but written anyway: stale
    assert fails(check_arcset(arc_lib(tmp_path), expected(), [row]), "excluded by pending row")
    # another corner's row excludes nothing here
    other = f"hd:arc:{XOR}/ss_100C_1v60/{dropped.key}"
    assert fails(check_arcset(arc_lib(tmp_path, drop=1), expected(), [other]), "not written")
    # a row naming no expected arc of a checked cell, and a row that cannot be read
    assert fails(check_arcset(arc_lib(tmp_path), expected(), [f"hd:arc:{XOR}/{CORNER}/C-Y"]),
                 "names no expected arc")
    assert fails(check_arcset(arc_lib(tmp_path), expected(), ["hd:arc:nocell_1"]), "cannot read")


def test_arcset_absent_cell(tmp_path):
    p = arc_lib(tmp_path, cells=[(INV, ["A"], "(!A)", arcs_of(["A"], "Y", "(!A)"))])
    assert fails(check_arcset(p, expected(), []), f"cell={XOR}: cell is not written")
    assert passes(check_arcset(p, expected(), [f"hd:cell:{XOR}/{CORNER}/present"]))
    assert fails(check_arcset(p, expected(), [f"hd:cell:{XOR}/ss_100C_1v60/present"]), "not written")
    # the row says absent, but the cell is written
    assert fails(check_arcset(arc_lib(tmp_path), expected(), [f"hd:cell:{XOR}/{CORNER}/present"]),
                 "says the cell is absent")


def test_arcset_unexpected_cell_other_kit_and_nothing(tmp_path):
    exp = expected()
    del exp[INV]
    assert fails(check_arcset(arc_lib(tmp_path), exp, []), f"cell={INV}: cell is written but not expected")
    # an hdll cell is not looked for in an hd library
    exp = expected()
    exp["sky130_fd_sc_hdll__inv_1"] = arcs_of(["A"], "Y", "(!A)")
    assert passes(check_arcset(arc_lib(tmp_path), exp, []))
    # nothing to check, missing file
    empty = make_lib(cells=[], ccs=False)
    assert fails(check_arcset(write(tmp_path, empty, "e.lib"), {}, []), "saw no cell")
    assert fails(check_arcset(tmp_path / "nokit.lib", expected(), []), "cannot read file")


def test_arcset_duplicate_arc_fails(tmp_path):
    def twice(tgs):
        tgs.append(copy.deepcopy(tgs[0]))
    p = arc_lib(tmp_path, edit=twice)
    assert fails(check_arcset(p, expected(), []), "written 2 times")


def test_arc_key_matches_arcs_module():
    a = Arc("A", "Y", "positive_unate", side=(("B", 0),))
    assert a.key == "A-Y/!B"


# vector contents


@pytest.mark.parametrize("stray, text", [
    ('cell_rise ("x") { values ("0.1"); }', "a cell_rise group inside a vector"),
    ("sigma : 0.1;", "sigma is not an attribute of a vector"),
])
def test_vector_with_a_stray_group_or_attribute_fails_with_file_and_line(tmp_path, stray, text):
    lib = make_lib()
    vec(lib, "fall", 0.5, 0.0005)["raw"]["stray"] = stray
    p = write(tmp_path, lib)
    lineno = next(n for n, s in enumerate(p.read_text().splitlines(), 1) if s.strip() == stray)
    for res in (check_charge(p), check_consistency(p)):
        assert fails(res, f"{p}:{lineno}: {text}")


# three-state timing groups

EBUFN = "sky130_fd_sc_hd__ebufn_2"


def ebufn_lib():
    arcs = arcs_of(["A", "TE_B"], "Y", "(A)", "(TE_B)")
    return make_lib(cells=[(EBUFN, ["A", "TE_B"], "(A)", arcs)])


def three_state_groups(lib, timing_type):
    return [tg for tg in lib["cells"][0]["timings"] if tg["type"] == timing_type]


def test_three_state_library_as_written_passes(tmp_path):
    lib = ebufn_lib()
    assert [len(three_state_groups(lib, t)) for t in ("three_state_enable", "three_state_disable")] == [2, 2]
    p = write(tmp_path, lib)
    for res in (check_charge(p), check_consistency(p)):
        assert passes(res) and res.vectors == (2 + 4 * 1) * 4


def test_three_state_enable_with_cell_rise_and_no_output_current_rise_fails(tmp_path):
    lib = ebufn_lib()
    enable = next(tg for tg in three_state_groups(lib, "three_state_enable") if "rise" in tg["ccs"])
    del enable["ccs"]["rise"]
    assert "cell_rise" in enable["tables"]
    res = check_consistency(write(tmp_path, lib))
    assert fails(res, "cell_rise is written but no output_current_rise")
    assert len(res.failures) == 1 and "when=\"A\"" in res.failures[0].text


def test_three_state_disable_without_vectors_is_not_asked_for_any(tmp_path):
    lib = ebufn_lib()
    for tg in three_state_groups(lib, "three_state_disable"):
        tg["ccs"] = {}
        assert set(tg["tables"]) in ({"cell_rise", "rise_transition"}, {"cell_fall", "fall_transition"})
    p = write(tmp_path, lib)
    for res in (check_charge(p), check_consistency(p)):
        assert passes(res) and res.vectors == (2 + 2 * 1) * 4


# Result.worst


def test_result_worst_in_both_orders_and_by_cell():
    entries = [(0.4, INV), (0.9, NAND), (None, NAND), (0.6, INV)]
    for order in (entries, entries[::-1]):
        res = Result("charge")
        for use, cell in order:
            res.add(True, f"{cell} {use}", use=use, cell=cell)
        assert res.worst().use == 0.9 and res.worst().cell == NAND
        assert res.worst(INV).use == 0.6
        assert res.worst(NAND).use == 0.9
        assert res.worst(XOR) is None


def test_result_worst_of_items_without_a_figure_is_none():
    res = Result("charge")
    assert res.worst() is None
    res.add(False, "library cannot be read")
    assert res.worst() is None
