"""The slew a driver passes to the next stage, and that stage's delay, in
OpenSTA (dmp_ceff_elmore, ccs_ceff, prima; a lumped net and a 1-ohm SPEF net) against ngspice of
the same two stages (probes/two_stage). Reads the built libraries in build/lib/tt."""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "probes" / "two_stage"
TIME_REL, TIME_ABS = 0.05, 0.002   # 5 % or 2 ps, ns


def within(got, want):
    return abs(got - want) <= max(TIME_REL * abs(want), TIME_ABS)


def test_second_stage_in_sta_matches_ngspice():
    for kit in ("hd", "hdll"):
        lib = ROOT / "build" / "lib" / "tt" / f"udtwin_sky130_fd_sc_{kit}__tt_025C_1v80.lib"
        assert lib.is_file(), f"no {lib}: run the main job first"
    runs = ROOT / "build" / "two_stage"            # the probe's own runs/ keeps its recorded figures
    env = dict(os.environ, TWO_STAGE_RUNS=str(runs))
    subprocess.run([sys.executable, str(PROBE / "run_ngspice.py")], cwd=ROOT, check=True, capture_output=True, env=env)
    subprocess.run(["sh", str(PROBE / "run_sta.sh")], cwd=ROOT, check=True, capture_output=True, env=env)
    os.environ["TWO_STAGE_RUNS"] = str(runs)
    sys.path.insert(0, str(PROBE))
    import compare
    rows = compare.sta_rows()
    ng = json.loads((runs / "ngspice_results.json").read_text())
    seen = {(r["kit"], r["net"], r["dc"]) for r in rows}
    assert seen == {(k, n, d) for k in ("hd", "hdll") for n in ("lumped", "spef")
                    for d in ("dmp_ceff_elmore", "ccs_ceff", "prima")}, f"calculator runs missing: {seen}"
    bad = []
    for r in rows:
        v = ng[r["kit"]]["ns"]
        slew_ng = v[f"u1_{r['u1']}_transition"]     # 20-80 time / the library's derate
        d2_ng = v[f"u2_cell_{r['u2']}"]
        if not within(r["u2_in_slew"], slew_ng) or not within(r["u2_cell"], d2_ng):
            bad.append(f"{r['kit']} {r['net']} {r['dc']} u1/Y {r['u1']}: slew passed on {r['u2_in_slew']:.5f} "
                       f"(ngspice {slew_ng:.5f}), stage-2 delay {r['u2_cell']:.5f} (ngspice {d2_ng:.5f}) ns")
    assert not bad, "\n".join(bad)


def test_within_limits():
    assert within(0.1049, 0.1) and not within(0.1051, 0.1)
    assert within(0.0119, 0.010) and not within(0.0121, 0.010)
