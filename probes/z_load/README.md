# z_load: does OpenSTA add ebufn_2's own Z capacitance to the load it looks tables up at?

Outcome: OpenSTA adds C_Z to the load in both kits, so the deck's subtraction (index less C_Z outside the
cell) is right, and OpenSTA on the libraries as built agrees with ngspice on the real net to within 0.3 ps.
A library characterised without the subtraction would overstate the delay by 9.5 % to 23.5 % and the
output slew by 44 % to 78 % at 2 fF.

Design review claim (finding R3): OpenSTA sums every pin of a net into the load at which it looks the
driver's tables up, including the driving pin's own capacitance. For a three-state output, which carries
a `capacitance` (C_Z, driver off, charge over swing), the table index `total_output_net_capacitance`
therefore contains C_Z. The deck places index - C_Z outside the cell (the `cext = load - c_out` line of
udtwin/char/plan.py). The libraries under test were built that way.

## Circuit (both kits, tt, 25 C, 1.8 V)

One `ebufn_2` (`u1`) with TE_B tied low, so Z = A (the arc A -> Z, `when : "!TE_B"`). A is driven by a
straight ramp whose 20-80 % time is 0.1 ns. Both libraries are written with
`slew_derate_from_library : 1.0`, so the index s = 0.1 ns is that 20-80 % time in hdll as well as in hd
(a full-swing ramp of 0.1667 ns). Z drives 2 fF. Both edges of Z are measured, with delay from 50 % to
50 % and slew from 20 % to 80 %.

| kit | C_Z written in the library (pF) | first load index (pF) | 2 fF + C_Z (pF) |
|---|---|---|---|
| hd | 0.002847415 | 0.0032537 | 0.004847415 |
| hdll | 0.003007532 | 0.0034632 | 0.005007532 |

- **OpenSTA 3.1.0** reads `build/lib/tt/udtwin_sky130_fd_sc_{hd,hdll}__tt_025C_1v80.lib` as built (md5
  hd 2ae00d00…, hdll 397c6b89…, in `runs/sta_libs.md5`). The Verilog ties TE_B to `1'b0`. The script sets
  `set_input_transition 0.1` on port `a` and `set_load 0.002` on port `z` (mode `port`) or on net `z`
  (mode `net`), with no parasitics. The delay calculator is `dmp_ceff_elmore`, the default.
  `report_dcalc -from u1/A -to u1/Z` prints the load at which each table is looked up. The timing-edge
  delays and the pin slew at u1/Z come from `get_property`.
- **ngspice 45** runs the plain netlist copy `netlists/plain/{kit}/ebufn_2.spice` with the models as
  udtwin loads them (`udtwin.spice.model_lines("tt")`, now `udtwin.char.spice.model_lines`), one thread, TE_B at 0 V. Case (a) places 2 fF on
  Z, which is the real net. Case (b) places 2 fF + C_Z on Z. A library characterised without the
  subtraction would hold case (b)'s figures at index 2 fF + C_Z, which is where OpenSTA looks up.

## Commands run (from the project root)

Every figure below comes from these runs on 2026-12-19 (UTC), at commit b4f9a4e, from 21:41:53 to
21:42:01 UTC. The working tree held other engineers' uncommitted edits to udtwin and the tests (listed
in `runs/run_info.out`), and none of them was run. The probe reads only `udtwin.spice.model_lines`,
which was unmodified.

1. `sh probes/z_load/run_sta.sh` runs `sta -no_init -no_splash -exit z_load.tcl` for each kit and each
   load mode. The logs are `runs/sta_{hd,hdll}_{port,net}.out`, and the summary is `runs/run_sta.out`.
2. `python3 probes/z_load/run_ngspice.py` (defaults `--s 0.1 --load 0.002`) reads C_Z, the thresholds
   and the derate from each library, fills `z_load.sp.tmpl` and runs `ngspice -b`. The decks and logs are
   `runs/ngspice_{kit}_{a,b}/z_load.{sp,out}` (the decks are not committed, because they name this
   machine's model and netlist paths), the figures are in `runs/ngspice_results.json`, and the
   summary is `runs/run_ngspice.out`. Each run measured its own input 20-80 % time as 0.10000 ns.
3. `python3 probes/z_load/compare.py` writes the table to `runs/compare.md` (and `runs/compare.out`). It
   exits 1 when OpenSTA is outside 5 % or 2 ps of case (a) on any row, and also when an input is missing
   or cannot be parsed. It requires the port and net modes to give the same figures.
4. `python3 probes/z_load/check_compare.py` runs `compare.py` on altered copies of the inputs. Each
   limit is tested just inside and just past (4.99 % and 5.01 % on a delay, 1.99 ps and 2.01 ps on a
   slew, where the 2 ps floor applies), along with missing, garbled and incomplete inputs. Every case
   gave the expected exit (`runs/check_compare.out`).

## Figures (ns)

Limits are 5 % or 2 ps, whichever is larger. "STA - a" is the error of OpenSTA on the library as built.
"b - a" is the error that a library without the subtraction would show at the same lookup. The port and
net modes gave identical figures, so one row stands for both.

| kit | Z edge | quantity | STA looked-up load (pF) | STA | ngspice (a) 2 fF | ngspice (b) 2 fF + C_Z | STA - a | b - a (no subtraction) |
|---|---|---|---|---|---|---|---|---|
| hd | rise | delay | 0.004847 | 0.10387 | 0.10410 | 0.12858 | -0.23 ps (-0.2 %) | **+24.48 ps (+23.5 %)** |
| hd | rise | slew | 0.004847 | 0.04038 | 0.04029 | 0.07102 | +0.09 ps (+0.2 %) | **+30.73 ps (+76.3 %)** |
| hd | fall | delay | 0.004847 | 0.13134 | 0.13141 | 0.14384 | -0.07 ps (-0.0 %) | **+12.44 ps (+9.5 %)** |
| hd | fall | slew | 0.004847 | 0.02248 | 0.02240 | 0.03224 | +0.08 ps (+0.3 %) | **+9.84 ps (+43.9 %)** |
| hdll | rise | delay | 0.005008 | 0.11065 | 0.11093 | 0.13639 | -0.28 ps (-0.3 %) | **+25.45 ps (+22.9 %)** |
| hdll | rise | slew | 0.005008 | 0.04099 | 0.04087 | 0.07253 | +0.12 ps (+0.3 %) | **+31.66 ps (+77.5 %)** |
| hdll | fall | delay | 0.005008 | 0.14382 | 0.14386 | 0.15804 | -0.04 ps (-0.0 %) | **+14.18 ps (+9.9 %)** |
| hdll | fall | slew | 0.005008 | 0.02391 | 0.02383 | 0.03490 | +0.08 ps (+0.3 %) | **+11.07 ps (+46.5 %)** |

Every "STA - a" row is within the limit. Every "b - a" row is outside it.

The looked-up load is exactly 2 fF + C_Z to the six decimals that `report_dcalc` prints, for both edges,
both kits and both load modes. `report_net z` shows where the sum comes from. With the load on the port
(hd), it lists the driver pin `u1/Z tristate … 0.002847` and the port pin `0.002000` for a pin
capacitance of 0.004847. With the load on the net, it lists a pin capacitance of 0.002847 (hdll 0.003008)
and a wire capacitance of 0.002000. `report_dcalc` and `get_property` agree on every delay and slew.

## Notes

- The first load index lies only 0.41 fF (hd) and 0.46 fF (hdll) above C_Z. OpenSTA therefore looks up
  an ebufn_2 that drives less than that much outside the cell below the table, where it extrapolates.
  `plan` refuses a C_Z that is not below the first index, but it does not ask for a margin.
- The rise slew is the most sensitive figure. Adding C_Z to the 2 fF load raises it by 10.5 to 10.8 ps per
  fF. The pull-up of both netlists is two hvt pfets in series.

Not run:
- Any other load, input slew, corner or delay calculator. `ccs_ceff` and `prima` fall back to the tables
  without parasitics (probe "two_stage: does OpenSTA's ccs_ceff pass on an underived slew in hdll?",
  section "Figures (ns)"),
  and `report_dcalc` under `ccs_ceff` crashes OpenSTA 3.1.0.
- A net with parasitics (SPEF), where C_Z would enter the driver's pi model as a pin capacitance.
- Whether OpenSTA also adds the `capacitance` of an output that is not three-state. udtwin writes one
  only for three-state outputs.
- The three_state_enable and three_state_disable arcs (TE_B -> Z).
- Any `python3 -m udtwin run`, `char` or `lib`. The libraries were read as built.
