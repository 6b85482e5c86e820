"""OpenSTA's own NLDM lookup (sta on PATH) on a synthetic inverter, against the bilinear formula
worked out here from the four corners of the table cell, so that the reference of the
delay-calculation gate is known. No parasitics are read, so dmp_ceff_elmore looks the tables up
at the set_load figure."""
from __future__ import annotations

import re
import shutil
import subprocess

import pytest
from conftest import case

SLEWS = [0.01, 0.08, 0.6]        # ns, index_1 input_net_transition
LOADS = [0.002, 0.015, 0.09]     # pF, index_2 total_output_net_capacitance
TABLES = {
    "cell_rise": [[0.031, 0.052, 0.171], [0.047, 0.073, 0.198], [0.121, 0.163, 0.305]],
    "cell_fall": [[0.024, 0.041, 0.133], [0.039, 0.060, 0.157], [0.104, 0.139, 0.262]],
    "rise_transition": [[0.018, 0.061, 0.312], [0.029, 0.074, 0.331], [0.118, 0.167, 0.419]],
    "fall_transition": [[0.014, 0.043, 0.221], [0.025, 0.055, 0.238], [0.097, 0.131, 0.307]],
}
# get_property prints six decimals, and Liberty values are held as float
TOL = 6e-7


def liberty() -> str:
    def values(rows):
        return ", ".join('"' + ", ".join(f"{x:g}" for x in row) + '"' for row in rows)

    timing = "\n".join(f"        {name} (grid) {{ values ({values(rows)}); }}" for name, rows in TABLES.items())
    return case("liberty/inv_grid.lib", slews=", ".join(map(str, SLEWS)), loads=", ".join(map(str, LOADS)),
                timing=timing)


VERILOG = case("verilog/top_inv.v")

SCRIPT = case("tcl/lookup.tcl")


def run_sta(tmp_path, slew: float, load: float) -> tuple[list[float], str]:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH, so its table lookup cannot be checked")
    (tmp_path / "inv.lib").write_text(liberty())
    (tmp_path / "top.v").write_text(VERILOG)
    (tmp_path / "lookup.tcl").write_text(SCRIPT.format(slew=slew, load=load))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "lookup.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    out = done.stdout + done.stderr
    found = re.search(r"^figures (\S+) (\S+) (\S+) (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and found, out
    return [float(x) for x in found.groups()], out


def bilinear(rows, i: int, j: int, u: float, w: float) -> float:
    return ((1 - u) * (1 - w) * rows[i][j] + (1 - u) * w * rows[i][j + 1]
            + u * (1 - w) * rows[i + 1][j] + u * w * rows[i + 1][j + 1])


# every point lies in a diagonal cell (i == j), where the transposed values share the corners
@pytest.mark.parametrize("slew,load,i,j,u,w", [
    (0.03, 0.005, 0, 0, (0.03 - 0.01) / 0.07, (0.005 - 0.002) / 0.013),      # first cell
    (0.35, 0.06, 1, 1, (0.35 - 0.08) / 0.52, (0.06 - 0.015) / 0.075),        # last interval of both
    (0.08, 0.04, 1, 1, 0.0, (0.04 - 0.015) / 0.075),                         # slew point, last load interval
    (0.25, 0.015, 1, 1, (0.25 - 0.08) / 0.52, 0.0),                          # load point, last slew interval
])
def test_sta_lookup_is_bilinear(tmp_path, slew, load, i, j, u, w):
    got, out = run_sta(tmp_path, slew, load)

    # the load is the set_load figure alone, because Y drives only a port
    seen = [float(x) for x in re.findall(r"total_output_net_capacitance = (\S+)", out)]
    assert seen and all(c == pytest.approx(load, abs=1e-9) for c in seen), out

    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    for name, value in zip(names, got):
        rows = TABLES[name]
        want = bilinear(rows, i, j, u, w)
        assert value == pytest.approx(want, abs=TOL), f"{name}\n{out}"

        # the values read with the axes swapped give another figure
        swapped = bilinear([list(col) for col in zip(*rows)], i, j, u, w)
        assert abs(value - swapped) > 100 * TOL, f"{name}\n{out}"
