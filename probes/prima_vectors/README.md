# prima_vectors: why OpenSTA 3.1.0's prima misreads the a21oi_2 vectors

Outcome: prima in sta 3.1.0 places a fixed conductance of 1e-6 S from the driver node to ground. At
the start of a falling output that conductance draws 1.8 uA, which is twenty times the current of the
first sample of the a21oi_2 A1 fall vector at 1.5 ns and 0.88 fF (0.086 uA), so the simulated output
falls ahead of the vector and the 50 % crossing comes 33 to 271 ps early at the nine grid points. No
rewriting of the vectors that keeps their Liberty meaning brings prima within 5 % or 2 ps of cell_fall
at any of these points, because the conductance belongs to prima and not to the library.

The evidence is the debug output of sta itself (`runs/debug_prima.log`). Fitted over spans of 200 to
2000 steps, the voltage steps of the driver node need a current of 0.995e-6 to 0.998e-6 S times the
node voltage on top of the printed driver current. A numpy copy of the driver loop with that conductance
(`model.py`) gives prima's delay and slew to 0.01 ps at all nine points, and the same copy without it
lands within 0.6 ps of cell_fall once two smaller effects of prima's own are also removed.

## Question

`ongrid.py` in `probes/prima_ideal` runs the three delay calculators at nine grid points of a21oi_2
A1 -> Y, output fall, on the hd library of commit 52719f5 (md5 7224ea1a…). At a grid point each CCS
vector is the measured waveform itself, so a calculator that reads it faithfully returns cell_fall.
ccs_ceff does, and prima does not. The probe asks why prima misreads these vectors and whether a
different but equally valid way of writing them makes prima right while ccs_ceff stays right.

## Method

Every script lives in this folder and writes its scratch files under `/tmp/prima_vectors`.

| script | does |
|---|---|
| `small_lib.py` | writes the library header, its templates and the a21oi_2 cell group of a written library to a small .lib |
| `vectors.py` | reads and rewrites the output_current vectors of one timing arc |
| `run.py` | writes one library per variant, runs sta on the nine-point design of `ongrid.py` and prints cell_fall with the three calculators |
| `debug.py` | runs prima on one point with its debug output on, keeps the relevant lines and fits the conductance they imply |
| `model.py` | redoes prima's driver loop in numpy with and without the conductance |

The design is the one `ongrid.py` writes to `build/probes/prima_ongrid/` (`dcalc_hd.v`,
`dcalc_hd.spef`, `dcalc.tcl`). `run.py` copies it to `/tmp/prima_vectors` once and only swaps the
library in `dcalc.tcl`. Each point is one instance with a pi of 1 ohm and a far C of 0.1 aF, and the
near C makes up the grid load. On the small library sta gives exactly the figures of the whole library
(the `written` rows below equal the table of `probes/prima_ideal/README.md`).

Commands, run from the project root:

```
python3 probes/prima_vectors/run.py > probes/prima_vectors/runs/variants.out
python3 probes/prima_vectors/model.py /tmp/prima_vectors/a21oi_2.lib > probes/prima_vectors/runs/model_written.out
python3 probes/prima_vectors/model.py /tmp/prima_vectors/a21oi_2.lib 8 > probes/prima_vectors/runs/model_dense8.out
python3 probes/prima_vectors/model.py /tmp/prima_vectors/a21oi_2.lib 8 no_bootstrap > probes/prima_vectors/runs/model_dense8_no_bootstrap.out
cp /tmp/prima_vectors/runs/written/sta.log probes/prima_vectors/runs/sta_written.log
python3 probes/prima_vectors/debug.py
python3 probes/prima_vectors/debug.py /tmp/prima_vectors/runs/x1000/x1000.lib /tmp/prima_vectors/runs/x1000/dcalc_hd.spef 6 probes/prima_vectors/runs/debug_x1000_point6.log
```

All figures below come from one run of these commands, from 2026-12-19 23:05:10 to 23:06:14 UTC
(`date -u`) at commit 6daec2d (`git rev-parse --short HEAD`), with `sta -version` 3.1.0
and the source library `build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib` at md5 7224ea1a…
(`runs/run_info.out`). The commit moved from 52719f5 to 6daec2d while the probe ran. The library file
did not change, and the probe reads nothing else of the tree. Delays are cell_fall in ps.

## The written vectors

| slew (ns) | load (fF) | table | ccs_ceff | dmp_ceff_elmore | prima |
|---|---|---|---|---|---|
| 0.6507 | 0.5 | 64.38 | 64.38 | 64.38 | -28.69 |
| 0.6507 | 0.88 | 69.56 | 69.62 | 69.56 | 15.81 |
| 0.6507 | 1.26 | 74.48 | 74.60 | 74.48 | 41.29 |
| 1.075 | 0.5 | 52.41 | 52.41 | 52.41 | -126.90 |
| 1.075 | 0.88 | 59.04 | 59.08 | 59.04 | -65.90 |
| 1.075 | 1.26 | 65.37 | 65.55 | 65.37 | -26.71 |
| 1.5 | 0.5 | 32.81 | 32.81 | 32.81 | -237.99 |
| 1.5 | 0.88 | 40.60 | 40.71 | 40.60 | -165.40 |
| 1.5 | 1.26 | 48.08 | 48.32 | 48.08 | -115.83 |

At 0.5 fF the near C lies 0.1 aF below the vectors' first load, so ccs_ceff falls back to the table
there and its agreement says nothing about the vectors.

## What prima does in sta 3.1.0

In 3.1.0 prima prints its debug lines under the key `ccs_dcalc`. `sta::set_debug prima 3` prints
nothing, and a bare `set_debug` is not a command. The format of the step line (`{} ceff {} VDrvr
{:.4f} Idrvr {}`) is the one of an older public PrimaDelayCalc.cc of The-OpenROAD-Project/OpenSTA, and
the binary holds none of the debug strings of the newest public file (`waveform begin`, `hold_r`, the
`time_current` and `volt_current` region names). The 3.1.0 source is not on this machine, so what
follows is read from the debug lines, with that older file as a guide.

`debug.py` runs point 7 (slew 1.5 ns, 0.88011 fF) alone. The reported fall run shows the following.

| item | debug line | meaning |
|---|---|---|
| matrices | G of the driver node prints as 1.000e+00, C 8.800e-16 | the pi of 1 ohm and 0.88 fF, in SI units |
| time step | `time step 0.0650` (ps) | 0.02 times the port's drive resistance (about 3692 ohm) times the load |
| first step | `930.3676 ceff 0.8801 VDrvr 1.7999 Idrvr -0.0871` | starts at the vector's first time (0.9303676 ns) at VDD, with about the current of the vector's first sample (-0.0863 uA) |
| early steps | V falls about 0.14 mV per 0.065 ps step at Idrvr of about -0.09 uA | the printed current alone would move it by 0.007 mV |
| ceff | `998.2034 ceff 0.5001 VDrvr 1.5923 Idrvr -1.2110` | ceff jumps from the load to the axis minimum |
| result | `u7/Y gate delay -165.3971 slew 136.6101` | 50 % crossing 165 ps before reference_time 1.3 ns |

At every step the driver current is looked up from the output voltage alone (voltage_current at the
swing VDD - V, under the current ceff). There is no time_current phase. With the solver's own
recurrence, C*dV/h summed over a span of steps equals the sum of the printed currents less G times
the sum of the node voltages. `debug.py` solves that for G.

| steps | time (ps) | V (V) | mean Idrvr (uA) | G (S) |
|---|---|---|---|---|
| 0 to 200 | 930.37 to 943.36 | 1.7999 to 1.7700 | -0.2473 | 9.953e-07 |
| 0 to 1000 | 930.37 to 995.34 | 1.7999 to 1.6041 | -0.9423 | 9.981e-07 |
| 1000 to 3000 | 995.34 to 1125.30 | 1.6041 to 0.9904 | -2.8153 | 9.971e-07 |

The older public source stamps exactly such a term (`G_.coeffRef(drvr_node, drvr_node) += 1e-6`) on
the driver node, and the newest public file read for this probe keeps it. At VDD it draws 1.8 uA. At
the nine points the vectors carry less than that for their first 64 to 329 ps and peak at 7.0 to
25 uA. With the load the conductance has a time constant (C/G) of 0.5 to 1.26 ns, of the same order as
the 189 to 417 ps from the start of these vectors to their 50 % crossing.

The conductance also upsets ceff. prima takes ceff = Idrvr*h/dV and keeps it only inside the load
axis of the vectors. While the conductance supplies most of dV, the estimate lies far below 0.5 fF and
is dropped. Once the driver current exceeds the conductance current by about a quarter (2.02 uA
against 1.60 uA at 996 ps), the estimate enters the axis at its bottom, so from 998 ps on the lookups
use the 0.5 fF vectors, which carry less current than the 0.88 fF ones at the same swing.

The same conductance accounts for the small errors of `probes/prima_ideal`. Against the ideal driver's
0.1 mA, the conductance draws 0.9 uA at the 0.9 V mean of the 20-80 % swing, which is 0.9 % of the
drive. It speeds a fall and slows a rise, which matches the -0.90 % and +0.90 % slew errors of every
point there.

## The driver loop redone

`model.py` rebuilds the voltage -> current tables as OpenSTA does (trapezoidal integral of the current
over the load, the last voltage set to VDD) and runs prima's loop on the three-node pi: a first step
that sets ceff, the start at the vector's first time, the recurrence
(G + 2C/h) x = B*I + C(3x - x_prev)/h, ceff kept only inside the load axis, and the crossings found by
linear interpolation. The time step is 0.02 * 3692 ohm * load. With the conductance it gives prima's
figures to 0.01 ps.

| slew (ns) | load (fF) | table | prima (sta) | model, 1e-6 S | model, no G | model, no G, dense8 | model, no G, dense8, no first step |
|---|---|---|---|---|---|---|---|
| 0.6507 | 0.5 | 64.38 | -28.69 | -28.69 | 70.27 | 66.08 | 64.56 |
| 0.6507 | 0.88 | 69.56 | 15.81 | 15.81 | 75.09 | 72.12 | 69.74 |
| 0.6507 | 1.26 | 74.48 | 41.29 | 41.29 | 81.57 | 78.02 | 74.76 |
| 1.075 | 0.5 | 52.41 | -126.90 | -126.90 | 67.58 | 54.57 | 52.72 |
| 1.075 | 0.88 | 59.04 | -65.90 | -65.91 | 74.19 | 62.08 | 59.40 |
| 1.075 | 1.26 | 65.37 | -26.71 | -26.72 | 75.15 | 69.47 | 65.79 |
| 1.5 | 0.5 | 32.81 | -237.99 | -237.99 | 46.69 | 34.90 | 33.14 |
| 1.5 | 0.88 | 40.60 | -165.40 | -165.40 | 55.98 | 44.08 | 41.02 |
| 1.5 | 1.26 | 48.08 | -115.83 | -115.83 | 63.79 | 53.45 | 48.66 |

The model's slews with the conductance also equal sta's to 0.01 ps (`runs/model_written.out` against
`runs/sta_written.log`). With the vectors of variant b_dense8 the model gives sta's b_dense8 figures
below to 0.01 ps as well (`runs/model_dense8.out`).

Without the conductance two smaller errors of prima remain, and both make it late.

- A voltage-controlled current interpolated linearly in voltage crosses each sample interval more
  slowly than the vector's own current, which is linear in time. At 1.5 ns and 0.88 fF the current
  doubles within each of the first three intervals (55 to 74 ps long), and over the nine points this
  costs 3 to 13 ps (no G against no G, dense8).
- The first step that sets ceff returns 2C, because of the 2C/h term of the recurrence. The start
  then moves to the first time interpolated at 2C, which makes prima 1.5 to 4.8 ps later (dense8
  against dense8 with no first step). With the conductance in place this estimate falls outside the
  axis and is dropped, so it does not show in sta's figures.

## Vectors rewritten

Each variant rewrites every output_current_fall vector of the A1 arc (all slews and loads) and keeps
reference_time, the current into the load and the absolute times. `run.py` states the charge of the
rewritten vectors as a share of C*VDD.

| variant | rewrite | charge / (C*VDD) |
|---|---|---|
| written | none | 0.9930 to 0.9972 |
| a_input_start | a current of 1e-4 of the first sample's from the input's start (reference_time - T_in/2, T_in = slew/0.6) up to a ramp into the first sample, the ramp carrying the 0.1 % of C*VDD the output gave up before the written start | 0.9941 to 0.9983 |
| a_input_10 | the same from the input's 10 % crossing (reference_time - 0.4*T_in) | 0.9940 to 0.9983 |
| a_input_start_zero | as a_input_start with exactly zero current on the two new samples | not measured, sta aborts |
| b_dense8 | every interval cut into 8, linear in time, so the same piecewise-linear current | 0.9930 to 0.9972 |
| c_tail | 9 samples appended, an exponential from the last sample's current that carries the charge missing to C*VDD | 1.0001 to 1.0002 |
| d_drop1 | the first sample dropped | 0.9545 to 0.9944 |
| d_peak2pct | every sample before the current first reaches 2 % of its peak dropped | 0.9758 to 0.9972 |

The samples that b_dense8 and c_tail add are interpolated or modelled, not measured by ngspice.
dmp_ceff_elmore equals the table at every point of every variant, because no variant touches the
NLDM tables (`runs/variants.out`).

prima (ps):

| slew (ns) | load (fF) | table | written | a_input_start | a_input_10 | b_dense8 | c_tail | d_drop1 | d_peak2pct |
|---|---|---|---|---|---|---|---|---|---|
| 0.6507 | 0.5 | 64.38 | -28.69 | -446.25 | -337.80 | -29.09 | -28.69 | 6.29 | 6.29 |
| 0.6507 | 0.88 | 69.56 | 15.81 | -402.66 | -294.21 | 15.03 | 15.81 | 32.54 | 11.16 |
| 0.6507 | 1.26 | 74.48 | 41.29 | -376.70 | -268.25 | 40.31 | 41.29 | 61.54 | 64.76 |
| 1.075 | 0.5 | 52.41 | -126.90 | -777.82 | -598.59 | -127.36 | -126.90 | -55.46 | -55.46 |
| 1.075 | 0.88 | 59.04 | -65.90 | -718.01 | -538.79 | -66.79 | -65.90 | -2.24 | -2.24 |
| 1.075 | 1.26 | 65.37 | -26.71 | -679.68 | -500.46 | -27.92 | -26.71 | 34.44 | 34.44 |
| 1.5 | 0.5 | 32.81 | -237.99 | -1116.45 | -866.45 | -238.46 | -237.99 | -186.87 | -123.69 |
| 1.5 | 0.88 | 40.60 | -165.40 | -1044.97 | -794.97 | -166.22 | -165.40 | -114.27 | -54.79 |
| 1.5 | 1.26 | 48.08 | -115.83 | -996.20 | -746.20 | -116.95 | -115.83 | -73.28 | -12.27 |

ccs_ceff (ps):

| slew (ns) | load (fF) | table | written | a_input_start | a_input_10 | b_dense8 | c_tail | d_drop1 | d_peak2pct |
|---|---|---|---|---|---|---|---|---|---|
| 0.6507 | 0.5 | 64.38 | 64.38 | 64.38 | 64.38 | 64.38 | 64.38 | 64.38 | 64.38 |
| 0.6507 | 0.88 | 69.56 | 69.62 | 69.52 | 69.52 | 69.64 | 69.62 | 70.53 | 69.62 |
| 0.6507 | 1.26 | 74.48 | 74.60 | 74.49 | 74.49 | 74.62 | 74.60 | 76.37 | 74.60 |
| 1.075 | 0.5 | 52.41 | 52.41 | 52.41 | 52.41 | 52.41 | 52.41 | 52.41 | 52.41 |
| 1.075 | 0.88 | 59.04 | 59.08 | 58.94 | 58.94 | 59.11 | 59.08 | 61.50 | 61.50 |
| 1.075 | 1.26 | 65.37 | 65.55 | 65.40 | 65.40 | 65.58 | 65.55 | 66.89 | 66.89 |
| 1.5 | 0.5 | 32.81 | 32.81 | 32.81 | 32.81 | 32.81 | 32.81 | 32.81 | 32.81 |
| 1.5 | 0.88 | 40.60 | 40.71 | 40.54 | 40.54 | 40.74 | 40.71 | 41.49 | 43.75 |
| 1.5 | 1.26 | 48.08 | 48.32 | 48.14 | 48.14 | 48.34 | 48.32 | 48.99 | 51.76 |

No variant brings prima within 5 % or 2 ps at any point. ccs_ceff stays within that limit at every
point of every variant except d_peak2pct at 1.5 ns (0.88 and 1.26 fF).

- A quiet start (a_input_start, a_input_10) makes prima far worse. It starts at the new first time
  with almost no current, so the conductance alone pulls the node down for up to 0.88 ns longer.
- b_dense8 removes the interpolation error, but that error is small and of the other sign, so prima
  moves by under 1.3 ps.
- c_tail changes nothing before the 50 % crossing, and prima's figures are those of the written
  vectors.
- Dropping the early samples (d_drop1, d_peak2pct) starts prima later and shortens the time the
  conductance acts, so prima comes closer. It still misses by 10 to 220 ps, the charge of the
  vectors falls to as little as 0.9545 of C*VDD, and ccs_ceff starts to move.

The conductance's error grows with the time prima spends between its start and the 50 % crossing.
A vector can shorten that time only by leaving out charge that the load really received.

An exactly zero current on two leading samples (a_input_start_zero) repeats the voltage 0 in the
voltage -> current table, and sta 3.1.0 then aborts in ccs_ceff and in prima alike with
`Assertion '__n < this->size()' failed` (signal 6).

## Diagnostic: the same waveforms on 1000 times the charge

Two further copies make the conductance small without changing any waveform. They scale every
capacitance axis and every CCS current of the cell, and the SPEF capacitances, by 1000 (x1000 on the
written vectors, x1000_dense8 on b_dense8). These are not valid rewrites of the kit's cell. Load
columns give the unscaled load.

| slew (ns) | load (fF) | table | ccs_ceff, x1000 | prima, x1000 | ccs_ceff, x1000_dense8 | prima, x1000_dense8 |
|---|---|---|---|---|---|---|
| 0.6507 | 0.5 | 64.38 | 64.38 | 48.78 | 64.38 | 46.00 |
| 0.6507 | 0.88 | 69.56 | 69.62 | 75.06 | 69.64 | 72.09 |
| 0.6507 | 1.26 | 74.48 | 74.60 | 81.55 | 74.62 | 77.99 |
| 1.075 | 0.5 | 52.41 | 52.41 | 7.56 | 52.41 | -1.04 |
| 1.075 | 0.88 | 59.04 | 59.08 | 74.14 | 59.11 | 62.01 |
| 1.075 | 1.26 | 65.37 | 65.55 | 75.10 | 65.58 | 69.38 |
| 1.5 | 0.5 | 32.81 | 32.81 | -42.45 | 32.81 | -51.35 |
| 1.5 | 0.88 | 40.60 | 40.71 | 55.82 | 40.74 | 43.92 |
| 1.5 | 1.26 | 48.08 | 48.32 | 63.63 | 48.34 | 53.29 |

At 0.88 and 1.26 fF prima moves from 33 to 206 ps early to 5.5 to 15.6 ps late (x1000) and 2.5 to
5.2 ps late (x1000_dense8), as the model without the conductance predicts (55.98 and 44.08 ps at
1.5 ns and 0.88 fF). Under x1000_dense8 only 0.6507 ns at 0.88 and 1.26 fF comes within 5 % or 2 ps.

At 0.5 fF, the bottom of the load axis, prima stays early. `runs/debug_x1000_point6.log` shows why.
The first steps leave ceff at 658 fF (of 500 fF). With the remaining conductance the later estimates
lie below the load, so below the axis, and are dropped. ceff stays at 658 fF until 1213 ps. The
conductance fit in that log is coarse because VDrvr prints with four decimals.

## Notes

- `set_cmd_units -time ps` before `set_input_transition` turns 1.5 into 1.5 ps, which lies outside
  the vectors' slew axis, and prima silently falls back to the tables. `debug.py` therefore sets the
  units after the SPEF is read.
- sta computes every fall twice, at a time step of 0.0378 ps and of 0.0650 ps (gate delays -165.4489
  and -165.3971 ps at point 7). `get_property delay_max_fall` reports the second, which `debug.py`
  keeps.
- The full debug output of a point is about 15 500 lines and stays under `/tmp/prima_vectors`. The
  logs under `runs/` keep the matrices, the first 12 steps, every 250th step and the steps where ceff
  moves by more than 5 %.

## Not run

- ngspice. No vector was measured anew, so the samples added by b_dense8 and c_tail and the quiet
  start of the a variants are interpolated or modelled.
- Vectors that begin at one time for every load of a slew (a remedy for the first-step offset of
  ceff), and any rewrite that adds the conductance's current to the vector. The second changes the
  vector's charge and so is not a valid rewrite.
- The rise edge, other arcs and cells (the o21ai_4 case included), the hdll library, off-grid points,
  nets with a resistance that matters, min analysis and other OpenSTA versions. OpenSTA was not
  modified.
- Any `python3 -m udtwin` command or the test suite.
