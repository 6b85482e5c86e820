# Review table

The findings of the design review of the architecture (R1-R10), and the cases of the second
review of the plan (issue 5, S1-S3), each with the test or run that covers it here, or the row of
`signoff/pending` that holds it until its part is built. A figure names the run that made it.

## Design review (R1-R10)

| id | finding, in short | what covers it here | state |
|---|---|---|---|
| R1 | CI cannot characterise at 1 ps steps | One ngspice process a job (kit, corner, kind, cell) that loads the models once and runs every point with `alter` (udtwin/jobs.py, udtwin/decks/arc.sp.j2); no print-step grid: the largest step is the transient's length over 50, and the length is the input ramp plus 8 time constants of a pull no weaker than 20 kOhm (a bound, checked by each point's settle test, rather than the architecture's count of steps per expected output edge). `tests/test_build.py` holds one process and one model load per job. Figures in `reports/tt-first-cells.md`: 2704 points of 4 jobs; the bench figure that lets ss and ff into CI is not built. | built; `udtwin:todo:bench`, `hd:liberty:ss/present` and the other corner rows open |
| R2 | per-point wrdata fills build/ | Each point's wrdata is measured when ngspice echoes its marker and deleted (kept with `--keep`); a job leaves one JSON. `tests/test_build.py`: no wrdata left under build/runs, each job's JSON under 3 MB. The two planted faults patch the Liberty writer; their build (`python3 -m udtwin lib`) rewrites Liberty from the JSON. | built |
| R3 | ebufn_2 Z capacitance counted twice | ebufn_2 is not built yet; the rule (deck load = index - C_Z; CCS current and internal power by the full index, see S2; `tool:` rows only for ebufn_2 arcs items, see S3) stands in the row. The charge and consistency checks already take C_load = index_2 for every output (udtwin/checks.py). | `udtwin:todo:ebufn_2` |
| R4 | write_path_spice simulates another side state | path SPICE is not built yet. | `udtwin:todo:path_spice` |
| R5 | Icarus drops every COND IOPATH | SDF and Icarus are not built yet. | `udtwin:todo:sdf`, `udtwin:todo:icarus` |
| R6 | leaving missed arcs out hides faults | Exclusions are read only from the committed `signoff/pending`. The arc-set check (`python3 -m udtwin check`, every CI run) compares the written arcs with `arcs.py`'s list from the function minus pending rows; `tests/test_checks.py`: missing, extra, duplicated and flipped arcs fail, an absent cell fails without its `present` row, a library with no vector fails charge and consistency. Both planted faults are caught by signoff's `faults` (run of `signoff run signoff/hd.toml` and `hdll.toml`, reports/tt-first-cells.md). | built |
| R7 | the 1 fC floor blinds the charge gate | Consistency gate (udtwin/checks.py): the vector integrated as OpenSTA integrates it must pass the upper slew threshold before its last sample and give its run's NLDM delay and transition within 5 % or 2 ps. `tests/test_checks.py`: an all-zero vector at 0.5 fF passes charge and fails consistency; a vector cut at 60 % fails at 1.44, 1.8 and 1.95 V. On the built libraries it found a real miss: the first resampling (by current alone) left gaps of up to 57 ps whose linearly interpolated voltage crossed 20 % about 5 ps early on nand3b_1 B rise (`python3 -m udtwin check` on the build of commit efbc0bd: 28, then 52 vectors failed; a one-point rerun of hd nand3b_1 B rise at slew 0.2823 ns, load 0.5 fF showed the gap); the resampler now also bounds the running charge between chosen samples (udtwin/measure.py `resample`). | built |
| R8 | receiver_capacitance1_fall gets the second segment | Segments in time order (udtwin/measure.py: 20->50->80 % rising, 80->50->20 % falling). Receiver replay (udtwin/replay.py, `python3 -m udtwin replay` in CI): nand3b_1 drives the real inv_8 (strong Miller on the falling edge), then a capacitor switching C1->C2 at 50 % from the written Liberty; 5 % or 2 ps. `tests/test_replay.py`: the replay fails when the receiver values are doubled, their edges swapped or their segments swapped; the planted fault `receiver_segments_swapped` (tests/faults, both configurations) swaps them in the measurement itself and signoff's `faults` sees the replay fail. | built |
| R9 | OpenSTA ignores hdll's slew derate 0.75 in ccs_ceff and write_path_spice | The probe `probes/two_stage` confirmed it for ccs_ceff and prima (see S1); every library is now written with `slew_derate_from_library : 1.0`, hdll indexes as the same physical ramps. `tests/test_two_stage.py` gates it. The path rerun's ramp rule waits for path SPICE. | built for dcalc of two stages; `udtwin:todo:path_spice` |
| R10 | one reference_time per slew row in OpenSTA | The stimulus starts every ramp at the same time (jobs.T0), so reference_time depends on the slew alone; the writer refuses a row whose values differ by more than 0.1 ps (udtwin/liberty.py, `tests/test_liberty.py`), and the consistency check fails such a row (`tests/test_checks.py`: 0.2 ps fails, 0.05 ps passes). | built |

## Second review of the plan (issue 5)

Each case was run as the shortest simulation that would show it, where its part exists.

| case | held? | what was run or written | state |
|---|---|---|---|
| S1: hdll CCS timing wrong from the second stage on | held, with a parasitic on the net | `probes/two_stage` (README there): hdll inv_8 drives nand3b_1 B at tt. With a 1-ohm SPEF net, ccs_ceff passed on the raw 20-80 % time (0.09650 ns against ngspice's 0.09583 ns raw and 0.12777 ns by the library's derate) and stage 2 came out -15.2 % (fall) and -10.8 % (rise); prima the same; dmp_ceff_elmore -4.9/-1.6 %; hd within 1.1 %. Fixed at the cause in the model, not the check: libraries are written with derate 1.0 and hdll indexes s*0.75 (udtwin/jobs.py `OWN_DERATE`); after it, hdll stage 2 is within -0.7 .. -1.6 % under every calculator. `tests/test_two_stage.py` reruns the probe as a gate (slew passed on and stage-2 delay, 5 % or 2 ps, every calculator, both kits, lumped and SPEF nets); the planted fault `hdll_kit_derate` (signoff/hdll.toml) writes the kit's 0.75 again and the gate fails. signoff's kit median for hdll stayed 14.68 % (`signoff run signoff/hdll.toml` before and after the change; the after figure is in reports/tt-first-cells.md). | fixed |
| S2: ebufn_2 CCS current and internal power use the deck capacitor, OpenSTA the full index | not run (ebufn_2 not built) | Rule written into the ebufn_2 row: the CCS current is written as index x dV/dt, and the full index is C_load in both gates and in the C*V^2 taken from internal power. The checks already divide by index_2. | not built yet: `udtwin:todo:ebufn_2` |
| S3: an ebufn_2 arcs miss caused by the tool must be listed, yet listing it fails CI | held for the plan as written | `tests/test_pending.py` now lets a `tool:` row stand only for an ebufn_2 arcs item (`test_tool_rows_only_for_ebufn_2_arcs`); the row must be backed by the project's own ngspice check at index - C_Z with the same limits, and the planted netlist fault moves to a cell whose arcs carry no `tool:` row. | rule built; the rest not built yet: `udtwin:todo:ebufn_2`, `udtwin:todo:fault_netlist_pmos_l` |

The issue names `doc/design_review.rst` for these entries; the project's review table is this
file, so they stand here.
