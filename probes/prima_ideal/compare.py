"""Tabulates the runs of run.py against the hand figures of the ideal driver.

Usage (from anywhere): python3 probes/prima_ideal/compare.py
Reads runs/sta_<point>_{spef,lumped}.out and writes runs/compare.md.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_lib import hand_delay, hand_slew  # noqa: E402
from run import POINTS, RUNS  # noqa: E402

CALCS = ("dmp_ceff_elmore", "ccs_ceff", "prima")


def figures(point: str, mode: str) -> dict:
    path = RUNS / f"sta_{point}_{mode}.out"
    found = re.findall(rf"^RESULT {mode} (\S+) (rise|fall) delay_ps (\S+) slew_ps (\S+)$", path.read_text(), flags=re.M)
    out = {(calc, edge): {"delay": float(delay) / 1e3, "slew": float(slew) / 1e3} for calc, edge, delay, slew in found}
    if len(out) != 2 * len(CALCS):
        raise SystemExit(f"{path}: expected {2 * len(CALCS)} RESULT lines, found {len(out)}")
    return out


def error(value: float, truth: float) -> str:
    picoseconds = round((value - truth) * 1e3, 3) + 0.0
    percent = round(100 * (value - truth) / abs(truth), 2) + 0.0
    return f"{value:.7f} ({picoseconds:+.3f} ps, {percent:+.2f} %)"


def main() -> None:
    head = ("| point | input slew | C | edge | quantity | hand | " + " | ".join(CALCS) + " |\n"
            "|---|---|---|---|---|---|" + "---|" * len(CALCS) + "\n")
    tables = {}
    for mode in ("spef", "lumped"):
        rows = []
        for point, (slew, near, far) in POINTS.items():
            load = near + far
            result = figures(point, mode)
            truth = {"delay": hand_delay(slew, load), "slew": hand_slew(load)}
            for edge in ("rise", "fall"):
                for quantity in ("delay", "slew"):
                    cells = [error(result[calc, edge][quantity], truth[quantity]) for calc in CALCS]
                    rows.append(f"| {point} | {slew:g} | {load:g} | {edge} | {quantity} | "
                                f"{truth[quantity]:.7f} | " + " | ".join(cells) + " |")
        tables[mode] = head + "\n".join(rows) + "\n"

    text = ("# prima_ideal: OpenSTA against the ideal driver's hand figures (ns)\n\n"
            "## SPEF pi net (near C at u1/Y, 1 ohm, far C at port y)\n\n" + tables["spef"]
            + "\n## Control: set_load on port y, no parasitics\n\n" + tables["lumped"])
    (RUNS / "compare.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
