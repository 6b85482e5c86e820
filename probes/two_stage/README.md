# two_stage: does OpenSTA's ccs_ceff pass on an underived slew in hdll?

Outcome: it does, so udtwin now writes every library with `slew_derate_from_library : 1.0` (hdll index
values become the same physical ramps, s * 0.75); the figures after that change are in the last section,
and `tests/test_two_stage.py` reruns this probe on every CI run as a gate (5 % or 2 ps on the slew passed
to stage 2 and on stage 2's delay, every calculator, both kits, both net modes). The sections below
"Conclusion" describe the libraries as first built, with the kit's derate 0.75; the logs they name were
overwritten by the run after the change, and their whole table is kept in `runs/compare_derate075.md`
(ngspice figures in `runs/ngspice_results_derate075.json`).

Design review claim: "hdll CCS timing is wrong from the second stage on". hdll has 20/80 % slew thresholds
with `slew_derate_from_library : 0.75`. The claim is that `ccs_ceff` passes the driver's raw 20-80 % time on
as the slew, where it should pass that time divided by 0.75. The next stage would then look its tables up
25 % too fast. `dmp_ceff_elmore` would not do this. hd (derate 1.0) is the control.

## Circuit (both kits, tt, 25 C, 1.8 V)
An ideal ramp with s1 = 0.2 ns (library convention: a full-swing ramp of s1*derate/0.6, so 0.3333 ns in hd
and 0.25 ns in hdll) drives stage 1, `u1` = `inv_8`. Its output `n1` carries C1 = 0.15 pF plus
stage 2, `u2` = `nand3b_1` pin B, with A_N = 0 and C = 1. u2 drives C2 = 0.005 pF. Both edges are
measured. With input rise, u1/Y falls and u2/Y rises; with input fall, u1/Y rises and u2/Y falls.
Libraries: `build/lib/tt/udtwin_sky130_fd_sc_{hd,hdll}__tt_025C_1v80.lib`, read as built. Their md5 sums
at the STA runs are in `runs/sta_libs.md5` (hd 8684cdda…, hdll c2678e2f…).

## Commands run (from the project root)
1. `python3 probes/two_stage/run_ngspice.py` (defaults: `--s1 0.2 --c1 0.15 --c2 0.005`). It fills
   `two_stage.sp.tmpl` and runs `ngspice -b` with one thread. Decks and logs are in
   `runs/ngspice_{hd,hdll}/two_stage.{sp,log}` (written at run time and not committed, because they
   name this machine's model and netlist paths), and the figures in `runs/ngspice_results.json`.
2. `sh probes/two_stage/run_sta.sh` runs `sta -no_init -no_splash -exit two_stage.tcl` (OpenSTA 3.1.0)
   for each kit in two net modes, and runs `report_dcalc_ccs.tcl`.
   The logs are `runs/sta_{hd,hdll}_{lumped,spef}.log` and `runs/sta_report_dcalc_ccs.log`.
   The two net modes:
   - `lumped`: the zero-wire net of the question as first posed, with `set_load 0.15 [get_nets n1]` and no
     parasitics.
   - `spef`: `read_spef n1.spef`. The net n1 gets C1 at u1/Y and 1 ohm to u2/B, which is still no wire to
     speak of (Elmore about 2e-15 s). It was added because the lumped run cannot engage CCS (see below).

   In each mode, the calculators `dmp_ceff_elmore`, `ccs_ceff` and `prima` are run in turn. Figures come from
   `get_property` (pin slews, timing-edge delays), `report_checks -unconstrained -fields {slew cap input_pins}`
   and `report_dcalc`.
3. `python3 probes/two_stage/compare.py` writes the full table to `runs/compare.md`. It has 24 rows,
   including the hd and lumped rows that are left out below.

## Figures (ns)
The ngspice columns come from run 1 (`runs/ngspice_<kit>/two_stage.log`). The STA columns come from run 2,
in the log named in the row. "u1/Y slew" is the slew STA reports at u1/Y, which equals the slew it uses at
u2/B in every row. "20-80" is ngspice's 20-80 % time at n1.

| kit | sta run (log) | calculator | u1/Y edge | STA u1/Y slew | ngspice 20-80 | ngspice 20-80/derate | STA slew / 20-80 | STA u2 delay | ngspice u2 delay | u2 STA-ngspice |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | lumped (sta_hd_lumped.log) | dmp_ceff_elmore = ccs_ceff = prima | fall | 0.10441 | 0.10336 | 0.10336 | 1.010 | 0.10710 | 0.10724 | -0.1 % |
| hd | lumped (sta_hd_lumped.log) | dmp_ceff_elmore = ccs_ceff = prima | rise | 0.20900 | 0.20631 | 0.20631 | 1.013 | 0.11613 | 0.11707 | -0.8 % |
| hd | spef (sta_hd_spef.log) | dmp_ceff_elmore | fall | 0.10607 | 0.10336 | 0.10336 | 1.026 | 0.10787 | 0.10724 | +0.6 % |
| hd | spef (sta_hd_spef.log) | dmp_ceff_elmore | rise | 0.20672 | 0.20631 | 0.20631 | 1.002 | 0.11574 | 0.11707 | -1.1 % |
| hd | spef (sta_hd_spef.log) | ccs_ceff | fall | 0.10418 | 0.10336 | 0.10336 | 1.008 | 0.10699 | 0.10724 | -0.2 % |
| hd | spef (sta_hd_spef.log) | ccs_ceff | rise | 0.20882 | 0.20631 | 0.20631 | 1.012 | 0.11610 | 0.11707 | -0.8 % |
| hd | spef (sta_hd_spef.log) | prima | fall | 0.10735 | 0.10336 | 0.10336 | 1.039 | 0.10846 | 0.10724 | +1.1 % |
| hd | spef (sta_hd_spef.log) | prima | rise | 0.20851 | 0.20631 | 0.20631 | 1.011 | 0.11605 | 0.11707 | -0.9 % |
| hdll | lumped (sta_hdll_lumped.log) | dmp_ceff_elmore = ccs_ceff = prima | fall | 0.12893 | 0.09583 | 0.12777 | 1.345 | 0.10161 | 0.10631 | -4.4 % |
| hdll | lumped (sta_hdll_lumped.log) | dmp_ceff_elmore = ccs_ceff = prima | rise | 0.25675 | 0.19181 | 0.25575 | 1.339 | 0.12320 | 0.12489 | -1.4 % |
| hdll | spef (sta_hdll_spef.log) | dmp_ceff_elmore | fall | 0.12752 | 0.09583 | 0.12777 | 1.331 | 0.10110 | 0.10631 | -4.9 % |
| hdll | spef (sta_hdll_spef.log) | dmp_ceff_elmore | rise | 0.25499 | 0.19181 | 0.25575 | 1.329 | 0.12289 | 0.12489 | -1.6 % |
| hdll | spef (sta_hdll_spef.log) | **ccs_ceff** | fall | **0.09650** | 0.09583 | 0.12777 | **1.007** | **0.09016** | 0.10631 | **-15.2 %** |
| hdll | spef (sta_hdll_spef.log) | **ccs_ceff** | rise | **0.19231** | 0.19181 | 0.25575 | **1.003** | **0.11144** | 0.12489 | **-10.8 %** |
| hdll | spef (sta_hdll_spef.log) | prima | fall | 0.09687 | 0.09583 | 0.12777 | 1.011 | 0.09029 | 0.10631 | -15.1 % |
| hdll | spef (sta_hdll_spef.log) | prima | rise | 0.18846 | 0.19181 | 0.25575 | 0.983 | 0.11066 | 0.12489 | -11.4 % |

Stage 1 delay (50-50) agrees in every calculator. hdll, ngspice cell_fall 0.13078 and cell_rise 0.21319;
ccs_ceff (spef) 0.13093 and 0.21369; dmp_ceff_elmore 0.13083 and 0.21343. hd, ngspice 0.14114 and 0.24323;
ccs_ceff (spef) 0.13890 and 0.24381. prima (spef) adds 0.006-0.017 ns to stage 1 in both kits, which is not
this question. The stage-2 outputs' 20-80 times are in `runs/ngspice_results.json`. STA's pin slew at u2/Y
is not compared: it is the largest over all arcs into u2/Y, not the B arc's.

Other findings from the runs:
- With no parasitics (`lumped`), `ccs_ceff` and `prima` give exactly the `dmp_ceff_elmore` figures. Both
  fall back to table lookup, so `prima` "runs" without parasitics but is NLDM there. A stored public version
  of OpenSTA's `dcalc/CcsCeffDelayCalc.cc` (The-OpenROAD-Project/OpenSTA) shows the same thing: it takes
  the CCS path only `if (table_model && parasitic)`. That version has
  `drvr_slew = |t(vh) - t(vl)|` with no division by `slew_derate_from_library`, and `thresholdAdjust`
  rescales only between different libraries. It is not necessarily the 3.1.0 source, which is not on this
  machine.
- In the spef runs, stage 2 itself falls back to tables under ccs_ceff, because net `out` has no parasitic.
  Stage 2's delay therefore differs between calculators only through the slew at u2/B.
- `report_dcalc` under `ccs_ceff` ends sta 3.1.0 with a segmentation fault (exit 139), even without
  parasitics. See `report_dcalc_ccs.tcl` and `runs/sta_report_dcalc_ccs.log`. `two_stage.tcl` therefore
  asks `report_dcalc` only of the other two calculators.

Not run:
- ccs_ceff on stage 2's own net (`out` annotated).
- A single-stage ramp check of hdll nand3b_1 B->Y. It would attribute the -4.4 % (fall at u1/Y) that
  dmp_ceff_elmore leaves on hdll stage 2 even with the right slew: table vs. real input waveform shape.
- Other corners, other s1/C1/C2.
- Any `python3 -m udtwin run/char/lib`.

## Conclusion
The claim holds once the net has a parasitic. Without one, it does not arise.

On the zero-wire lumped net of the question as first posed, `ccs_ceff` (and `prima`) never use CCS. They reproduce
`dmp_ceff_elmore` exactly: hdll u1/Y slew 0.12893/0.25675 ns against ngspice 20-80/derate 0.12777/0.25575,
and stage 2 -4.4 %/-1.4 %.

With a 1-ohm SPEF on n1, which engages CCS, hdll `ccs_ceff` reports and passes on the raw 20-80 time
0.09650/0.19231 ns (ngspice raw 0.09583/0.19181; derated 0.12777/0.25575). That is 0.755×/0.752× the
library-convention slew. Stage 2 then comes out -15.2 %/-10.8 % against ngspice, versus -4.9 %/-1.6 %
for `dmp_ceff_elmore` on the same net. About 10 points of the error are the slew alone: on the same net,
ccs_ceff gives 0.09016 and dmp gives 0.10110 (fall); 0.11144 and 0.12289 (rise).

The hd control on the same SPEF is within -0.8 %..-0.2 % for ccs_ceff. Stage-1 delays are right in all
cases, so it is the slew, not the delay, that is wrong.

`prima` on the SPEF has the same fault in hdll: 0.09687/0.18846 ns, stage 2 -15.1 %/-11.4 %. So the fault
belongs to OpenSTA's waveform-based calculators, not to ccs_ceff alone. The NLDM calculator is not
affected.

`n1.spef` matches `*.spef` in the project's `.gitignore` and is committed with `git add -f`.

## After the change: libraries written with slew_derate_from_library 1.0

Run: the same three commands (`run_ngspice.py`, `run_sta.sh`, `compare.py`) on the libraries of
`python3 -m udtwin run --kits hdll` with `OWN_DERATE = 1.0` (udtwin/jobs.py, now udtwin/char/view.py), 2026-12-19. s1 = 0.2 ns now
means a 0.3333 ns full-swing ramp in both kits (derate 1.0), so the hdll circuit is not the one above;
ngspice and STA see the same one. Whole table: `runs/compare.md`.

| kit | net n1 | calculator | u1/Y edge | STA slew passed on | ngspice 20-80 | STA u2 delay | ngspice u2 delay | u2 error |
|---|---|---|---|---|---|---|---|---|
| hdll | lumped | all three identical | fall | 0.10643 | 0.10526 | 0.10624 | 0.10711 | -0.8 % |
| hdll | lumped | all three identical | rise | 0.19463 | 0.19298 | 0.12369 | 0.12484 | -0.9 % |
| hdll | spef | dmp_ceff_elmore | fall | 0.10474 | 0.10526 | 0.10544 | 0.10711 | -1.6 % |
| hdll | spef | dmp_ceff_elmore | rise | 0.19277 | 0.19298 | 0.12325 | 0.12484 | -1.3 % |
| hdll | spef | ccs_ceff | fall | 0.10619 | 0.10526 | 0.10613 | 0.10711 | -0.9 % |
| hdll | spef | ccs_ceff | rise | 0.19439 | 0.19298 | 0.12364 | 0.12484 | -1.0 % |
| hdll | spef | prima | fall | 0.10674 | 0.10526 | 0.10639 | 0.10711 | -0.7 % |
| hdll | spef | prima | rise | 0.19192 | 0.19298 | 0.12305 | 0.12484 | -1.4 % |

hd is unchanged by the change (its derate was 1.0). signoff's `reference` for hdll gave the same kit
median before and after (14.68 %), so it compares the two conventions as physical ramps.
