"""prima, ccs_ceff and dmp_ceff_elmore on the project's own hd library at grid points of one arc
(a21oi_2 A1 -> Y, output fall), on a pi of 1 ohm with a far C of 0.1 aF: the vector at each point is
the measured waveform itself, so a calculator that reads it faithfully returns the table's figure.

Usage (from the project root, after `python3 -m udtwin run`): python3 probes/prima_ideal/ongrid.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from udtwin.liberty.read import Table, load_library, templates, timing_groups  # noqa: E402
from udtwin.verify import dcalc  # noqa: E402

lib = ROOT / "build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
library = load_library(lib)
arcs, _ = dcalc.library_arcs(library)
arc = next(a for a in arcs if a.lib_cell.endswith("a21oi_2") and a.related_pin == "A1" and a.edge == "fall")
lu = templates(library.root, "lu_table_template")
cell_fall = next(Table(t.sub("cell_fall")[0], lu) for *_, t, ref in timing_groups(library)
                 if ref.cell == arc.lib_cell and ref.related_pin == "A1")
points = []
for slew in arc.slews[-3:]:
    for load in arc.loads[:3]:
        points.append(dcalc.Point(len(points), arc, slew, load, 1e-7, "grid"))
inputs = {c.args[0]: [p.args[0] for p in c.sub("pin") if p.text("direction") == "input"]
          for c in library.root.sub("cell")}
figures = dcalc.run_sta(lib, points, inputs, ROOT / "build" / "probes" / "prima_ongrid", "dcalc_hd")
print(f"library {lib.relative_to(ROOT)}, {arc.lib_cell} {arc.key} fall; cell_fall in ps")
print("| slew (ns) | load (fF) | table | ccs_ceff | dmp_ceff_elmore | prima |")
print("|---|---|---|---|---|---|")
for p in points:
    row = [cell_fall.at(p.slew, p.load) * 1e3] + [figures[(c, p.n)][0] * 1e3 for c in
                                                  ("ccs_ceff", "dmp_ceff_elmore", "prima")]
    print(f"| {p.slew:.4g} | {p.load * 1e3:.3g} | " + " | ".join(f"{x:.2f}" for x in row) + " |")
