"""The pair the reference driver (a ramp of half the pin's transition through a resistor) needs at
several transitions of one arc and load, each landed within 0.2 % as in run.py, beside the written
arc-level pair there: where the written table's value between grid points departs from the fit's
own driver."""
import json
import sys

from run import BUILD, Bench, land
from udtwin.char import receiver


def main():
    kit, kind, cell, arc_key, out_edge, load_ff, aims = sys.argv[1:8]
    bench = Bench(kit, kind, cell, arc_key, out_edge, load_ff)
    bench.folder = bench.folder.parent / f"{bench.folder.name}_along"
    doc = json.loads(bench.job.table_path(BUILD).read_text())["tables"]
    entry = doc["receiver"]["arcs"][f"{bench.a_i}.{out_edge}"]
    rows = [f"{kit} {kind} {cell} {arc_key} output {out_edge}: pin {'rise' if bench.rising else 'fall'}, receiver "
            f"load {float(load_ff):.4g} fF; written slews {', '.join(f'{s * 1e3:.1f}' for s in entry['slews'])} ps",
            "| transition aimed | landed | written C1 / C2 | reference driver's C1 / C2 | C2 written / needed |",
            "|---|---|---|---|---|"]
    for aim_ns in (float(x) for x in aims.split(",")):
        written = tuple(receiver.bilinear(entry["slews"], entry["loads"], entry[f"receiver_capacitance{n}"], aim_ns,
                                          bench.load * 1e12) / 1e12 for n in "12")
        ramp, ohm, real = land(bench, 0.5, aim_ns * 1e-9, written)
        if ohm is None:
            rows.append(f"| {aim_ns * 1e3:.1f} ps | no landing: jumps | {written[0] * 1e15:.3f} / "
                        f"{written[1] * 1e15:.3f} fF | | |")
            continue
        need = receiver.fit(real[0], real[1], ohm, ramp, bench.levels)
        rows.append(f"| {aim_ns * 1e3:.1f} ps | {real[1] * 1e12:.1f} ps | {written[0] * 1e15:.3f} / "
                    f"{written[1] * 1e15:.3f} fF | {need[0] * 1e15:.3f} / {need[1] * 1e15:.3f} fF | "
                    f"{written[1] / need[1]:.3f} |")
    text = "\n".join(rows) + "\n"
    (bench.folder / "result.out").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
