#!/usr/bin/env python3
"""ccs_ceff, dmp_ceff_elmore and prima at the nine grid points of ongrid.py, for the written
a21oi_2 A1 fall vectors and for rewritten ones.

Usage (from the project root): python3 probes/prima_vectors/run.py [VARIANT ...]
"""
import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import vectors  # noqa: E402

ROOT = HERE.parents[1]
SOURCE = ROOT / "build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib"
ONGRID = ROOT / "build/probes/prima_ongrid"
SCRATCH = Path("/tmp/prima_vectors")
CELL = "sky130_fd_sc_hd__a21oi_2"
VDD = 1.8
SLEW_SPAN = 0.6                # 20-80 % of a full-swing ramp, slew_derate_from_library 1.0
LEAVE = 0.001                  # of VDD, where udtwin starts a vector
CALCULATORS = ("ccs_ceff", "dmp_ceff_elmore", "prima")


def ramp(v):
    return v["slew"] / SLEW_SPAN


def prepend_quiet(at, level=1e-4):
    # a current of `level` times the first sample's from `at` until a ramp to the first sample, the
    # ramp placed so that it carries the 0.1 % of C*VDD the output gave up before the vector's own start
    def change(v):
        t, i = v["time"], v["current"]
        t0 = at(v)
        if t0 >= t[0]:
            raise ValueError(f"slew {v['slew']} load {v['load']}: {t0} is not before {t[0]}")
        knee = max(t0, t[0] - 2 * LEAVE * v["load"] * VDD / abs(i[0]))
        head = [t0, knee] if knee > t0 else [t0]
        return np.concatenate((head, t)), np.concatenate((np.full(len(head), level * i[0]), i))
    return change


def dense(v, parts=8):
    # linear in time inside each interval, so the vector stays the same piecewise-linear current
    t, i = v["time"], v["current"]
    times = np.concatenate([np.linspace(t[k], t[k + 1], parts + 1)[:-1] for k in range(len(t) - 1)] + [t[-1:]])
    return times, np.interp(times, t, i)


def tail(v):
    # the charge the vector leaves out after its end, as an exponential at the last sample's current
    t, i = v["time"], v["current"]
    q_full = np.sign(i[-1]) * v["load"] * VDD
    rest = q_full - vectors.charge(t, i)
    if rest / i[-1] <= 0:
        return t, i
    tau = rest / i[-1]
    steps = tau * np.array([0.25, 0.5, 1, 1.5, 2, 3, 4, 6, 8])
    return np.concatenate((t, t[-1] + steps)), np.concatenate((i, i[-1] * np.exp(-steps / tau)))


def drop_first(v):
    return v["time"][1:], v["current"][1:]


def from_share_of_peak(share):
    def change(v):
        t, i = v["time"], v["current"]
        first = int(np.argmax(np.abs(i) >= share * np.abs(i).max()))
        return t[first:], i[first:]
    return change


VARIANTS = {
    "written": None,
    "a_input_start": prepend_quiet(lambda v: v["ref"] - ramp(v) / 2),
    "a_input_10": prepend_quiet(lambda v: v["ref"] - 0.4 * ramp(v)),
    "a_input_start_zero": prepend_quiet(lambda v: v["ref"] - ramp(v) / 2, 0.0),
    "b_dense8": dense,
    "c_tail": tail,
    "d_drop1": drop_first,
    "d_peak2pct": from_share_of_peak(0.02),
    "x1000": None,
    "x1000_dense8": dense,
}


def scale_cell(text, factor):
    """Every capacitance axis and every CCS current of the cell times factor: the same waveforms on
    factor times the charge. The header's templates stay."""
    head = text.index(f'cell ("{CELL}")')

    def axis(m):
        return m.group(1) + vectors.text_of(vectors.numbers(m.group(2)) * factor) + m.group(3)

    body = re.sub(r'(index_2 \(")([^"]+)("\))', axis, text[head:])
    body = re.sub(r"(max_capacitance : )([^;]+)(;)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.7g};", body)
    for edge in ("rise", "fall"):
        start = 0
        while (start := body.find(f"output_current_{edge} ()", start)) >= 0:
            span = vectors.group_span(body, f"output_current_{edge}", start, len(body))
            group = re.sub(r'(values \(")([^"]+)("\))', axis, body[span[0]:span[1]])
            body = body[:span[0]] + group + body[span[1]:]
            start = span[0] + len(group)
    return text[:head] + body


def scale_spef(text, factor):
    def cap(m):
        return f"{m.group(1)}{float(m.group(2)) * factor:.7g}"
    text = re.sub(r"^(\d+ \S+ )([0-9.e+-]+)$", cap, text, flags=re.M)
    return re.sub(r"^(\*D_NET \S+ )([0-9.e+-]+)$", cap, text, flags=re.M)


def make(name, small):
    text = small
    factor = 1000.0 if name.startswith("x1000") else 1.0
    if VARIANTS[name]:
        text = vectors.rewrite(text, "A1", "fall", VARIANTS[name])
    if factor != 1.0:
        text = scale_cell(text, factor)
    return text, factor


def cell_fall(text):
    start, end = vectors.timing_span(text, "A1")
    block = text[text.index("cell_fall", start, end):end]
    rows = re.search(r'values \(([^;]+)\);', block).group(1)
    return np.array([vectors.numbers(r) for r in re.findall(r'"([^"]+)"', rows)])


def charge_shares(text):
    shares = [abs(vectors.charge(v["time"], v["current"])) / (v["load"] * VDD)
              for v in vectors.vectors(text, "A1", "fall")]
    return min(shares), max(shares)


def run(name, small, tcl, spef):
    work = SCRATCH / "runs" / name
    work.mkdir(parents=True, exist_ok=True)
    text, factor = make(name, small)
    lib = work / f"{name}.lib"
    lib.write_text(text)
    (work / "dcalc_hd.spef").write_text(scale_spef(spef, factor) if factor != 1.0 else spef)
    shutil.copy(SCRATCH / "dcalc_hd.v", work / "dcalc_hd.v")
    script = tcl.replace(f"read_liberty {SOURCE}", f"read_liberty {lib}")
    (work / "dcalc.tcl").write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=work,
                          capture_output=True, text=True)
    out = done.stdout
    (work / "sta.log").write_text(out + done.stderr)
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["(no message)"])[-1]
        print(f"\n### {name}\n\nsta ended with code {done.returncode} before any figure: {last[-160:]}")
        return
    figures = {}
    for line in out.splitlines():
        if line.startswith("DCALC ") and len(line.split()) == 5:
            _, calc, n, delay, slew = line.split()
            figures[(calc, int(n))] = (float(delay) * 1e3, float(slew) * 1e3)
    table = cell_fall(text)[-3:, :3].flatten() * 1e3
    low, high = charge_shares(text)
    md5 = hashlib.md5(text.encode()).hexdigest()[:8]
    print(f"\n### {name}\n\nlibrary md5 {md5}, charge of the A1 fall vectors {low:.4f} to {high:.4f} of C*VDD"
          + (f", currents and capacitances x{factor:g}" if factor != 1.0 else ""))
    print("\n| slew (ns) | load (fF) | table | ccs_ceff | dmp_ceff_elmore | prima | prima - table | ccs_ceff within | prima within |")
    print("|---|---|---|---|---|---|---|---|---|")
    for n in range(9):
        slew, load = SLEWS[n // 3], LOADS[n % 3]
        row = [table[n]] + [figures[(c, n)][0] for c in CALCULATORS]
        marks = ["yes" if abs(x - row[0]) <= max(0.05 * abs(row[0]), 2.0) else "no" for x in (row[1], row[3])]
        print(f"| {slew:.4g} | {load * 1e3:.3g} | " + " | ".join(f"{x:.2f}" for x in row)
              + f" | {row[3] - row[0]:+.2f} | {marks[0]} | {marks[1]} |")


SLEWS = (0.650743, 1.075371, 1.5)
LOADS = (0.0005, 0.00088011, 0.00126022)


def main():
    SCRATCH.mkdir(exist_ok=True)
    for name in ("dcalc_hd.v", "dcalc_hd.spef", "dcalc.tcl"):
        if not (SCRATCH / name).exists():
            shutil.copy(ONGRID / name, SCRATCH / name)
    small = SCRATCH / "a21oi_2.lib"
    subprocess.run([sys.executable, str(HERE / "small_lib.py"), str(SOURCE), CELL, str(small)], check=True)
    print(f"source {SOURCE.relative_to(ROOT)} md5 {hashlib.md5(SOURCE.read_bytes()).hexdigest()[:8]}; "
          f"cell_fall and delays in ps")
    tcl, spef = (SCRATCH / "dcalc.tcl").read_text(), (SCRATCH / "dcalc_hd.spef").read_text()
    for name in sys.argv[1:] or VARIANTS:
        run(name, small.read_text(), tcl, spef)


if __name__ == "__main__":
    main()
