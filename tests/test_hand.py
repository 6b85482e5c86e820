"""Hand calculations against figures that signoff does not re-simulate, or only roughly.

- Pin capacitance against the gate area of the devices the pin drives (the inverters lecture,
  "Computing the Capacitances": C_g = C_ox * W * L), with t_ox of the kit's models: 4.148 nm for
  sky130_fd_pr__nfet_01v8 (its nshort models) and 4.23 nm for sky130_fd_pr__pfet_01v8_hvt (phighvt),
  in libs.tech/combined/continuous/models_fet.spice. Tight enough to catch a factor of 2.
- reference_time of every CCS vector: the input ramp starts at plan.T0 and its 50 % crossing is half
  its full-swing time later, s * derate / 0.6 / 2.
Reads the main job's build."""
import re
from pathlib import Path

import pytest

from udtwin.char import netlist
from udtwin.char.plan import T0
from udtwin.liberty import read

ROOT = Path(__file__).resolve().parents[1]
EPS_OX = 3.9 * 8.854e-12          # F/m
TOX = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}


def gate_area_cap(kit: str, cell: str, pin: str) -> float:
    """pF: sum of C_ox * W * L * m over the devices whose gate is the pin."""
    text = (ROOT / "netlists" / "plain" / kit / f"{cell}.spice").read_text()
    total = 0.0
    for d in netlist.devices(text, source=f"{kit}/{cell}", fmt="spice"):
        if d.nodes[1] == pin:
            total += EPS_OX / TOX[d.model] * (d.w * 1e-6) * (d.l * 1e-6) * d.m
    assert total > 0, f"no device of {kit}/{cell} has its gate on {pin}"
    return total * 1e12


def lib_pin_cap(kit: str, cell: str, pin: str) -> float:
    p = ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
    lib = read.load_library(p)
    assert lib.error is None, lib.error
    for c in lib.root.sub("cell"):
        if c.args[0] == f"sky130_fd_sc_{kit}__{cell}":
            for pg in c.sub("pin"):
                if pin in pg.args:
                    return pg.number("capacitance")
    raise AssertionError(f"{kit} {cell}.{pin} not written in {p}")


@pytest.mark.parametrize("kit", ["hd", "hdll"])
@pytest.mark.parametrize("cell,pin", [("inv_8", "A"), ("nand3b_1", "B"), ("nand3b_1", "C")])
def test_pin_capacitance_against_gate_area(kit, cell, pin):
    hand, lib = gate_area_cap(kit, cell, pin), lib_pin_cap(kit, cell, pin)
    assert 0.75 < lib / hand < 1.25, f"{kit} {cell}.{pin}: Liberty {lib * 1e3:.3f} fF, gate area {hand * 1e3:.3f} fF"


def test_gate_area_by_hand_for_hd_inv_8():
    # 8 x nfet 0.65 x 0.15 um at 4.148 nm and 8 x pfet_hvt 1.0 x 0.15 um at 4.23 nm
    want = EPS_OX * (8 * 0.65e-6 * 0.15e-6 / 4.148e-9 + 8 * 1.0e-6 * 0.15e-6 / 4.23e-9) * 1e12
    assert gate_area_cap("hd", "inv_8", "A") == pytest.approx(want, rel=1e-9)
    assert want == pytest.approx(0.01629, rel=2e-3)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_reference_time_is_the_input_ramps_50_percent(kit):
    p = ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
    text = p.read_text()
    derate = float(re.search(r"slew_derate_from_library : ([0-9.]+);", text).group(1))
    pairs = re.findall(r"reference_time : ([0-9.eE+-]+);\s*index_1 \(\"([0-9.eE+-]+)\"\);", text)
    assert len(pairs) > 100
    for ref, slew in pairs:
        want = T0 * 1e9 + float(slew) * derate / 0.6 / 2
        assert float(ref) == pytest.approx(want, abs=1e-4), f"slew {slew}: reference_time {ref}, hand {want}"
