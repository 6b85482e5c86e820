#!/usr/bin/env python3
"""prima's own debug lines (sta 3.1.0 prints them under the key ccs_dcalc) for one point of the
ongrid design, trimmed, and the conductance from the driver node to ground that they imply.

Usage (from the project root): python3 probes/prima_vectors/debug.py [LIB SPEF POINT OUT]
"""
import re
import subprocess
import sys
from pathlib import Path

SCRATCH = Path("/tmp/prima_vectors")
HERE = Path(__file__).resolve().parent
STEP = re.compile(r"ccs_dcalc: (\S+) ceff (\S+) VDrvr (\S+) Idrvr (\S+)")

TCL = """sta::set_debug ccs_dcalc 3
read_liberty {lib}
read_verilog one.v
link_design one
set_input_transition {slew} [get_ports i{n}]
read_spef one.spef
set_cmd_units -time ps -capacitance fF -current uA -digits 4
foreach e [get_timing_edges -to u{n}/Y] {{
  if {{[get_full_name $e] eq "u{n}/A1 -> u{n}/Y combinational A2*!B1"}} {{ set edge $e }} else {{ set_disable_timing $e }}
}}
set_delay_calculator prima
puts "DCALC prima [get_property $edge delay_max_fall] [get_property [get_pins u{n}/Y] slew_max_fall]"
"""


def one_point(spef, n):
    """one.v and one.spef for instance u<n> of the ongrid design."""
    SCRATCH.joinpath("one.v").write_text(
        f"module one (i{n}, o{n});\n  input i{n};\n  output o{n};\n"
        f"  sky130_fd_sc_hd__a21oi_2 u{n} (.A1(i{n}), .A2(1'b1), .B1(1'b0), .Y(o{n}));\nendmodule\n")
    text = spef.read_text()
    head, rest = text.split("*D_NET", 1)
    net = next("*D_NET" + x for x in rest.split("*D_NET") if x.startswith(f" o{n} "))
    SCRATCH.joinpath("one.spef").write_text(head.replace("dcalc_hd", "one") + net)


def blocks(lines):
    found, current = [], None
    for line in lines:
        if "time step" in line:
            current = {"head": line, "rows": [], "lines": []}
            found.append(current)
        elif current is not None:
            m = STEP.match(line)
            if m:
                current["rows"].append(tuple(float(x) for x in m.groups()))
                current["lines"].append(line)
            elif "gate delay" in line:
                current["tail"] = line
    return found


def shunt_fit(block, c_total):
    """G from C*dV/h = sum I - G * sum V over a span of steps (the integration scheme telescopes)."""
    h = float(block["head"].split()[-1]) * 1e-12
    rows = block["rows"]
    out = []
    for a, z in ((0, 200), (0, 1000), (1000, 3000)):
        span = rows[a:z + 1]
        if len(span) < 2:
            continue
        sum_i = sum(r[3] for r in span[1:]) * 1e-6
        sum_v = sum(r[2] for r in span[1:])
        g = (sum_i - c_total * (span[-1][2] - span[0][2]) / h) / sum_v
        out.append(f"steps {a}-{z} ({span[0][0]:.2f} to {span[-1][0]:.2f} ps, V {span[0][2]:.4f} to "
                   f"{span[-1][2]:.4f}, mean Idrvr {sum_i / (len(span) - 1) * 1e6:.4f} uA): G = {g:.4g} S")
    return out


def main():
    lib = Path(sys.argv[1]) if len(sys.argv) > 1 else SCRATCH / "a21oi_2.lib"
    spef = Path(sys.argv[2]) if len(sys.argv) > 2 else SCRATCH / "dcalc_hd.spef"
    n = int(sys.argv[3]) if len(sys.argv) > 3 else 7
    out = Path(sys.argv[4]) if len(sys.argv) > 4 else HERE / "runs" / "debug_prima.log"
    slew = re.search(rf"set_input_transition (\S+) \[get_ports i{n}\]", (SCRATCH / "dcalc.tcl").read_text()).group(1)
    one_point(spef, n)
    (SCRATCH / "debug.tcl").write_text(TCL.format(lib=lib, slew=slew, n=n))
    log = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "debug.tcl"], cwd=SCRATCH,
                         capture_output=True, text=True, check=True).stdout
    (SCRATCH / f"debug_full_{n}.log").write_text(log)
    lines = log.splitlines()
    result = next(line for line in lines if line.startswith("DCALC"))
    c_total = float(re.search(rf"\*D_NET o{n} (\S+)", spef.read_text()).group(1)) * 1e-12

    # the fall run whose gate delay get_property reports (in ps, as set_cmd_units sets)
    reported = float(result.split()[2])
    falls = [b for b in blocks(lines) if b["rows"] and b["rows"][0][2] > 1.0]
    block = min(falls, key=lambda b: abs(float(b["tail"].split()[4]) - reported))
    keep = list(range(12)) + list(range(12, len(block["lines"]), 250))
    ceffs = [r[1] for r in block["rows"]]
    keep += [k for k in range(1, len(ceffs)) if abs(ceffs[k] - ceffs[k - 1]) > 0.05 * ceffs[k - 1]][:20]
    first = lines.index(block["head"])
    report = [f"sta 3.1.0, {lib.name}, point {n}: slew {slew} ns, net o{n} {c_total * 1e15:.5g} fF", result, "",
              "matrices and time step of the reported fall run:"] + lines[first - 12:first + 1] + [""]
    report += ["steps (time ps, ceff fF, VDrvr V, Idrvr uA), first 12, every 250th and where ceff moves by more "
               "than 5 %:"] + [block["lines"][k] for k in sorted(set(keep))] + [block["tail"], ""]
    report += ["shunt from the driver node to ground implied by the steps:"] + shunt_fit(block, c_total)
    out.write_text("\n".join(report) + "\n")
    print("\n".join(report[-4:]))


if __name__ == "__main__":
    main()
