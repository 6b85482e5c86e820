# receiver_use: does any OpenSTA delay calculator use receiver_capacitance1/2?

Outcome: no. OpenSTA 3.1.0 reads the `receiver_capacitance` groups of the written libraries, but
none of its calculators (dmp_ceff_elmore, ccs_ceff, prima, arnoldi) uses them: a copy with every
receiver_capacitance1/2 value doubled gives every delay and slew of the design below to the last
digit printed, in both kits, while a copy with the receiver pin's `capacitance` doubled moves every
one of them. The calculators load an input pin with its `capacitance`. The receiver model of the
libraries is therefore proven by the project's own ngspice replay (`udtwin replay`), not by OpenSTA.

## Circuit (both kits, tt, 25 C, 1.8 V)
`u1` = nand3b_1, B to Y with A_N = 0 and C = 1 (set_case_analysis), input ramp 0.2 ns, drives net n1,
a SPEF pi (`n1.spef`: 5 fF at u1/Y, 100 ohm, 5 fF at u2/A), into `u2` = inv_8 pin A, whose output
carries 0.02 pF. Both input edges; figures are read with `get_property` (the delay of each timing
edge, the slew at u2/A and at u2/Y).

## Commands run (from the project root)
`sh probes/receiver_use/run.sh`, on 2026-12-20 at 05:43 UTC at commit a08c855 with this probe's
files added, on the plain libraries `build/lib/tt/udtwin_sky130_fd_sc_{hd,hdll}__tt_025C_1v80.lib`
written by `python3 -m udtwin lib` from the tables of `python3 -m udtwin run` of 2026-12-20 05:33 UTC
at commit 5f6974e (md5 sums in `runs/doubled_{hd,hdll}.out`). For each kit it writes two copies
with `doubled.py` under `build/receiver_use/` (not committed: each is a whole library): every
receiver_capacitance1/2 table doubled (148 tables in hd, pin and arc level), and, as the control,
the `capacitance`, `rise_capacitance` and `fall_capacitance` of inv_8 A doubled. It runs
`receiver_use.tcl` (OpenSTA 3.1.0, `sta -no_init -no_splash -exit`) on the library and on each copy.

## Result
| kit | copy | RESULT lines that differ from the library as written (of 8) |
|---|---|---|
| hd | receiver_capacitance1/2 doubled | 0 (`runs/diff_hd.out` is empty) |
| hd | inv_8 A capacitance doubled | 8 (`runs/diff_pincap_hd.out`) |
| hdll | receiver_capacitance1/2 doubled | 0 (`runs/diff_hdll.out` is empty) |
| hdll | inv_8 A capacitance doubled | 8 (`runs/diff_pincap_hdll.out`) |

The RESULT lines of each run are in `runs/sta_{hd,hdll}_{written,doubled,pincap}.out`; for hd as
written, u1's fall delay is 0.285493 ns under dmp_ceff_elmore, 0.285454 ns under ccs_ceff,
0.289488 ns under prima and 0.285047 ns under arnoldi.
