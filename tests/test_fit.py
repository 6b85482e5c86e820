"""The device I-V sweeps and fits of the datasheet (udtwin/datasheet/fit.py): the square law and the
velocity-saturated line on synthetic curves, a sweep that never conducts, the merged fingers of the
committed netlists, and the I-V records of `python3 -m udtwin datasheet` under build/datasheet/tt."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from udtwin.char import kits, netlist
from udtwin.datasheet import fit

ROOT = Path(__file__).resolve().parents[1]
IV = ROOT / "build" / "datasheet" / "tt" / "iv"
VDD = 1.8
VOLTS = fit.sweep_points(VDD)


def square(vt: float, k: float) -> np.ndarray:
    return k / 2 * np.clip(VOLTS - vt, 0, None) ** 2


def iv_record(kit: str, cell: str) -> dict:
    path = IV / f"{kit}_{cell}.json"
    assert path.is_file(), f"no {path}: run `python3 -m udtwin datasheet` first"
    return json.loads(path.read_text())


# the fits

@pytest.mark.parametrize("vt, k", [(0.45, 3.0e-4), (0.70, 1.2e-3)])
def test_the_square_law_gives_back_its_own_vt_and_k(vt, k):
    got = fit.square_law(VOLTS, square(vt, k), 0.9, 1.8)
    assert got["vt"] == pytest.approx(vt, rel=0.01) and got["k"] == pytest.approx(k, rel=0.01)
    assert got["residual"] < 1e-9


def test_the_velocity_line_gives_back_its_own_vt_and_kappa():
    width = 0.65
    ids = 450e-6 * width * np.clip(VOLTS - 0.8, 0, None)
    got = fit.velocity(VOLTS, ids, width, 0.9, 1.8)
    assert got["vt"] == pytest.approx(0.8, rel=0.01) and got["kappa"] == pytest.approx(450e-6, rel=0.01)
    # the square law does not pass through a straight line: its residual says so
    assert fit.square_law(VOLTS, ids, 0.9, 1.8)["residual"] > 0.005


def test_the_fit_range_takes_only_its_own_points():
    # below the range the curve is doubled, which the fit must not see
    ids = square(0.45, 3e-4)
    ids[VOLTS < 0.9 - 1e-9] *= 2
    assert fit.square_law(VOLTS, ids, 0.9, 1.8)["k"] == pytest.approx(3e-4, rel=1e-6)


def test_a_sweep_that_never_conducts_fails():
    with pytest.raises(fit.FitError, match="does not conduct"):
        fit.square_law(VOLTS, np.full(VOLTS.shape, 1e-12), 0.9, 1.8)
    with pytest.raises(fit.FitError, match="does not conduct"):
        fit.velocity(VOLTS, np.zeros(VOLTS.shape), 1.0, 0.9, 1.8)


def test_the_least_current_just_each_side_of_the_floor():
    # the square law's least current in the range lies at its low end, 0.9 V
    k_floor = fit.CONDUCTS_A / ((0.9 - 0.45) ** 2 / 2)
    fit.square_law(VOLTS, square(0.45, k_floor * 1.01), 0.9, 1.8)
    with pytest.raises(fit.FitError, match="does not conduct"):
        fit.square_law(VOLTS, square(0.45, k_floor * 0.99), 0.9, 1.8)


def test_a_range_of_two_points_fails():
    fit.square_law(VOLTS, square(0.45, 3e-4), 1.78, 1.8)
    with pytest.raises(fit.FitError, match="three at least"):
        fit.square_law(VOLTS, square(0.45, 3e-4), 1.785, 1.8)


def test_a_garbled_sweep_fails():
    ids = square(0.45, 3e-4)
    ids[150] = np.nan
    with pytest.raises(fit.FitError, match="garbled"):
        fit.square_law(VOLTS, ids, 0.9, 1.8)
    with pytest.raises(fit.FitError, match="garbled"):
        fit.square_law(VOLTS, square(0.45, 3e-4)[:-1], 0.9, 1.8)


def test_a_current_that_falls_with_the_gate_fails():
    with pytest.raises(fit.FitError, match="falls"):
        fit.velocity(VOLTS, 1e-3 - 1e-4 * VOLTS, 1.0, 0.9, 1.8)


def test_the_output_residual_is_zero_on_the_square_law_and_refuses_a_vt_past_the_supply():
    vt, k = 0.45, 3e-4
    over = VDD - vt
    v = np.clip(VOLTS, 0, over)
    ids = k / 2 * (2 * over * v - v ** 2)
    assert fit.square_law_output(VOLTS, ids, VDD, {"vt": vt, "k": k}) < 1e-12
    assert fit.square_law_output(VOLTS, ids, VDD, {"vt": vt, "k": 1.1 * k}) > 0.05
    with pytest.raises(fit.FitError):
        fit.square_law_output(VOLTS, ids, VDD, {"vt": 1.9, "k": k})


def test_a_wrdata_file_without_the_column_or_with_too_few_rows_fails(tmp_path):
    path = tmp_path / "d0_gs.txt"
    path.write_text(" v-sweep i(vdrain_d0)\n" + "".join(f" {v:.4e} {1e-4 * v:.4e}\n" for v in VOLTS))
    assert fit._column(path, "i(vdrain_d0)", VOLTS.size).size == VOLTS.size
    with pytest.raises(fit.FitError, match="no column"):
        fit._column(path, "i(vdrain_d1)", VOLTS.size)
    with pytest.raises(fit.FitError, match="where the sweep has"):
        fit._column(path, "i(vdrain_d0)", VOLTS.size + 1)


# merged fingers

def test_fingers_merge_whichever_way_their_channel_is_written():
    text = ("* hand-made cell for the merge test\n.subckt nocell_1 A Y VGND VNB\n"
            "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".ends nocell_1\n")
    merged = fit.merge(netlist.devices(text))
    assert [(d.names, d.m) for d in merged] == [(("X0", "X1"), 2.0), (("X2",), 1.0), (("X3",), 1.0)]
    assert merged[0].width == pytest.approx(1.3)
    assert len(fit.kinds(merged)) == 3


def test_the_twins_merge_to_the_same_devices():
    for cell in ("inv_8", "o21ai_4"):
        got = {}
        for kit in ("hd", "hdll"):
            path = netlist.copy_path(kit, cell, ROOT)
            devices = fit.merge(netlist.devices(path.read_text(), source=str(path)))
            got[kit] = sorted((d.polarity, round(d.width, 6)) for d in devices)
        assert got["hd"] == got["hdll"], cell
    path = netlist.copy_path("hd", "inv_8", ROOT)
    assert [d.m for d in fit.merge(netlist.devices(path.read_text()))] == [8.0, 8.0]


# the records of the datasheet run

def test_every_distinct_device_of_every_twin_has_both_fits():
    for cell in kits.CELLS:
        for kit in ("hd", "hdll"):
            record = iv_record(kit, cell)
            path = netlist.copy_path(kit, cell, ROOT)
            kinds = fit.kinds(fit.merge(netlist.devices(path.read_text(), source=str(path))))
            assert len(record["kinds"]) == len(kinds) and set(record["fits"]) == {k["id"] for k in record["kinds"]}
            assert record["range"] == [pytest.approx(fit.FIT_LOW * VDD), pytest.approx(fit.FIT_HIGH * VDD)]
            for f in record["fits"].values():
                for name in ("square", "velocity"):
                    assert 0 < f[name]["vt"] < VDD and f[name]["residual"] >= 0


def test_eight_fingers_carry_eight_times_one_fingers_current():
    # hd inv_8's nfet is eight fingers of the 0.65 x 0.15 um device that nand3b_1 has once
    one = [k for k in iv_record("hd", "nand3b_1")["kinds"] if k["model"].endswith("nfet_01v8") and k["width"] == 0.65]
    eight = [k for k in iv_record("hd", "inv_8")["kinds"] if k["model"].endswith("nfet_01v8")]
    assert len(one) == 1 and len(eight) == 1 and eight[0]["m"] == 8
    i_one = iv_record("hd", "nand3b_1")["fits"][one[0]["id"]]["i_on"]
    i_eight = iv_record("hd", "inv_8")["fits"][eight[0]["id"]]["i_on"]
    assert i_eight == pytest.approx(8 * i_one, rel=0.001)
