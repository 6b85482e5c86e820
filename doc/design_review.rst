Design review
=============

The table holds the findings of the design review (R1 to R14), the
cases of its second review (S1 to S3), rows R17 to R21 of its third review, rows R22, R24 to R26 and R28 and the
interval-rule half of R27 of its fourth review, and the failing cases found while the six
twins were built and held to OpenSTA's delay calculators and their layouts extracted (B1 to B13), the receiver replay over every input (B14), the three-state enable path (B15) and the power figures (B16). Each row gives the failing case, its
severity, the fix or the reason for none, and the test, run or ``signoff/pending`` row that
covers it. Severity is ``high`` where a written library would be wrong without any check
failing, ``medium`` where a check or gate would be blind or fail for the wrong reason, and
``low`` where only cost or convenience is at stake. A figure names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Characterising at 1 ps steps costs 4 libraries x 46 arc-edges x 49 points at 0.4 s,
       which is 38 min on 2 cores at tt alone and more than CI's 120 min at three corners.
     - medium
     - One ngspice process per kit, corner, netlist kind and cell loads the models once and
       runs every point with ``alter``. The largest step is the transient's length over 50,
       and the length is the input ramp plus a fixed count of output time constants. ss and ff enter CI when the bench
       fits the budget (manual, sections 6.1, 6.3 and 11).
     - ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` (one
       process and one model load a job) and
       ``tests/test_jobs.py::test_plan_tstop_grows_with_load_and_tmax_is_tstop_over_50``.
       The run ``python3 -m udtwin run`` of 2026-12-19 20:27 UTC at commit ba4fd36 made 2704
       points in 4 jobs. The bench is not built yet (``udtwin:todo:bench``,
       ``hd:liberty:ss/present`` and the other corner rows).
   * - R2
     - Per-point ``wrdata`` of 9,000 points at 0.58 MB fills 5 GB of ``build/``. signoff
       copies the build for each planted fault and drops files over 1 MB, so the fault's
       re-measurement fails and counts as no catch.
     - medium
     - Each point's ``wrdata`` is measured as soon as ngspice writes it and is then deleted
       (kept with ``--keep``), and a job leaves one JSON of tables. The faults that patch the
       Liberty writer are built by ``python3 -m udtwin lib`` from that JSON (manual,
       sections 6.1 and 9.12).
     - ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` (no
       ``wrdata`` file left under ``build/runs``, each job's JSON under 3 MB).
   * - R3
     - OpenSTA adds ebufn_2's own Z ``capacitance`` to the load, so a 1.8 fF net is looked up
       at 4.55 fF (+26 % cell_rise). The kit grids start at 0.5 fF + C_Z, and signoff places
       the whole index outside the cell (``alter cload_z = 3.4632e-15``).
     - high
     - For an output that carries ``capacitance`` the deck's external capacitor is
       index - C_Z (``udtwin/char/plan.py`` ``point``). The probe ``probes/z_load`` (commit b4f9a4e,
       2026-12-19 21:41 UTC) showed OpenSTA 3.1.0 looking ebufn_2 up at 2 fF + C_Z on a 2 fF net
       in both kits, and the library so built within 0.3 ps of ngspice on that net, where a
       library without the subtraction would be 9.5 to 23.5 % slow in delay. The ebufn_2 items
       that signoff's ``arcs`` misses through its own loading (15 in each kit) stand as ``tool:``
       rows with their measured difference.
     - ``python3 -m udtwin zload`` in ``make check`` (every ebufn_2 table against ngspice at
       index - C_Z, at 3 grid and 9 between points a table, 5 % or 2 ps, energy within 1.35) and
       its tests in ``tests/test_zload.py``. The planted fault ``ebufn_z_whole_index`` in both
       plain configurations (the whole index placed outside Z) is caught by it.
   * - R4
     - For mux2i_1 S rise on the positive_unate arc, ``write_path_spice`` sets A0 = 0 and
       A1 = 1 from the first cube, so Y falls. a21oi_2 B1 gets the fastest side state where
       STA used the slowest, and hdll ramps come out 1/0.75 too slow.
     - medium
     - The project sets each stage's side inputs from the ``when`` of the arc STA used,
       checks the ramp against the library rule and writes it again by that rule, and fails on
       any stage whose simulated edge differs from the path's (manual, section 9.16).
       On the runs ``python3 -m udtwin path`` of 2026-12-20 13:45 UTC at commit ef58d8d OpenSTA's
       levels differed from the arc's only at mux2i_1 S rising, in all four libraries, and all 128
       paths lie within 10 %.
     - ``python3 -m udtwin path`` in ``make test`` (the worst path to each of the 16 path ends,
       both start edges, all four libraries, 10 % on the whole path).
       ``tests/test_path.py``:
       ``test_mux2i_1_S_rising_gets_A0_high_and_A1_low_where_opensta_wrote_the_reverse``,
       ``test_a21oi_2_B1_gets_the_state_sta_timed_not_the_fastest`` and
       ``test_a_stage_whose_simulated_edge_differs_from_the_paths_fails``. The planted fault
       ``path_sides_as_opensta`` in the hd and hdll configurations.
   * - R5
     - a21oi_2 A1 to Y is written as ``(COND A2&!B1 (IOPATH ...))``. Icarus 13 drops it,
       prints "COND not supported" only with ``-sdf-warn`` and keeps the specparams.
     - medium
     - Icarus reads a COND-free SDF (the worst state per pin pair, as OpenSTA timed it) and
       ``read_sdf`` the COND SDF. vvp runs with ``-sdf-warn``, and any "not supported" line
       fails (manual, section 9.15).
     - ``tests/test_icarus.py::test_a_cond_entry_left_in_the_icarus_file_fails`` and
       ``python3 -m udtwin sdf`` in ``make test``. The runs ``python3 -m udtwin sdf`` of
       2026-12-20 13:52 and 13:53 UTC at commit c92ba18 reproduced the 32 path and edge runs of
       each of the four libraries within 0.12 ps of OpenSTA (``reports/sdf-tt.md``).
   * - R6
     - The CCS time axis scaled by 1000 fails every vector. A build that dropped failing arcs
       would leave the charge check zero vectors to pass on, and the planted fault would count
       as not caught.
     - high
     - Exclusions are read only from the committed ``signoff/pending``, and the writer refuses
       a job with a failed point. The arc-set check compares the written arcs with those of
       the cell function less the pending rows, and a check that saw zero vectors fails
       (manual, sections 8 and 9).
     - ``tests/test_checks.py``: ``test_time_axis_scaled_by_1000_fails_both``,
       ``test_zero_vectors_fails``, ``test_arcset_missing_arc_fails``,
       ``test_arcset_extra_arc_fails``, ``test_arcset_duplicate_arc_fails``,
       ``test_arcset_flipped_sense_fails``, ``test_arcset_absent_cell`` and
       ``test_arcset_pending_exclusion``. ``tests/test_liberty.py::test_failed_job_raises``.
   * - R7
     - At 0.5 fF the whole charge is 0.9 fC, below the 1 fC floor, so an all-zero vector
       passes the charge gate. At 1.14 fF a vector cut at 55 % passes, and OpenSTA clamps its
       end to VDD.
     - high
     - The consistency gate integrates each vector as OpenSTA does. The voltage must pass the
       upper slew threshold before the last sample and give its run's NLDM delay and
       transition within 5 % or 2 ps (manual, section 9.3). On the built libraries it found
       resampling gaps of up to 57 ps that crossed 20 % about 5 ps early on nand3b_1 B rise
       (``python3 -m udtwin check`` on the build of commit efbc0bd, 28 and then 52 vectors
       failed, and a one-point rerun of hd nand3b_1 B rise at slew 0.2823 ns and load 0.5 fF
       showed the gap). The resampler now also bounds the running charge between chosen
       samples.
     - ``tests/test_checks.py``: ``test_all_zero_vector_at_half_ff_passes_charge_fails_consistency``,
       ``test_vector_cut_at_60_percent_fails`` (1.44, 1.8 and 1.95 V at 0.05 pF, where the
       charge gate fails too) and ``test_threshold_passed_only_at_last_sample_fails``.
       ``tests/test_measure.py::test_resample_running_charge_within_1pct_on_a_smooth_pulse``.
   * - R8
     - "Lower threshold to 50 %" reads as 20 to 50 %, which for a falling input is the later
       half, so receiver_capacitance1_fall would carry the receiver's Miller term.
     - high
     - Segments are taken in time order, 20 to 50 to 80 % for a rising input and 80 to 50 to
       20 % for a falling one (manual, section 7.3).
     - ``tests/test_measure.py::test_receiver_capacitance_segments_in_time_order``.
       ``tests/test_replay.py::test_replay_passes_and_catches_wrong_receivers`` (nand3b_1
       drives the real inv_8, then a capacitor switching C1 to C2 at 50 %, both kits and
       edges, 5 % or 2 ps, and values doubled, edges swapped or segments swapped fail). The
       planted fault ``receiver_segments_swapped`` in the hd and hdll sign-off configurations.
   * - R9
     - ccs_ceff reports the raw 20-80 % time, 25 % below hdll's derated table convention, and
       ``write_path_spice`` drives a ramp of 1.67 s instead of 1.25 s.
     - high
     - Every library is written with ``slew_derate_from_library : 1.0``, and each hdll kit
       index s is written as the same physical ramp, 0.75 s (manual, section 3). The
       path rerun checks OpenSTA's ramp against the library rule, which it meets with the derate
       written as 1.0, and writes it again by that rule (manual, section 9.16).
     - ``tests/test_two_stage.py::test_second_stage_in_sta_matches_ngspice``,
       ``tests/test_build.py::test_libraries_carry_vdd_and_derate_one`` and
       ``tests/test_liberty.py::test_job_slew_index_is_the_kits_times_its_derate``.
       ``tests/test_path.py::test_the_ramp_at_one_hdll_point_is_the_library_rule`` and
       ``::test_the_kits_derate_would_part_opensta_from_the_rule`` (166.7 ps against the rule's
       125 ps), and ``python3 -m udtwin path`` in ``make test``.On the runs of
       2026-12-20 13:45 UTC at commit ef58d8d every input ramp met the rule (166.7 ps).
   * - R10
     - OpenSTA's LibertyReader keeps the last vector's ``reference_time`` for the whole slew
       row, so a reference time measured per point would be wrong for every other load.
     - high
     - Every input ramp starts at the same time, so ``reference_time`` depends on the slew
       alone. The writer refuses a row whose values differ by more than 0.1 ps, and the
       consistency gate fails such a row (manual, sections 7.2, 8 and 9.3).
     - ``tests/test_jobs.py::test_plan_ramps_start_at_t0_and_reference_depends_on_the_slew_only``,
       ``tests/test_liberty.py::test_slew_row_reference_time_spread_past_0_1_ps_raises`` and
       ``tests/test_checks.py::test_reference_time_of_a_slew_row`` (0.2 ps fails, 0.05 ps
       passes).
   * - R11
     - hd a21oi_2's first load interval is 0.5 to 0.88 fF. At 0.69 fF the near capacitance of
       the pi is 0.345 fF, below the vectors' 0.5 fF, so ccs_ceff falls back to NLDM, and most
       cells do the same.
     - medium
     - Each point's pi is split so that its near capacitance lies inside the vectors' load
       axis, checked before the run. Vectors below the kit's first load may be added without
       new NLDM points (manual, section 9.7). No vectors below the kit's first load are
       written yet, so lighter nets still fall back.
     - ``udtwin.verify.dcalc.plan`` refuses a point whose near capacitance lies outside the axis, and
       ``tests/test_dcalc.py::test_plan_crosses_nine_points_off_the_grid_with_the_near_end_inside_the_vectors``
       and ``::test_prediction_falls_back_to_the_table`` cover the split and the prediction.
   * - R12
     - With CCS index_1 written in ps, every slew lies outside the vectors' axis and ccs_ceff
       and prima fall back to NLDM within bound. Charge and consistency pass, each fallback is
       listed, and the dcalc gate passes.
     - high
     - Fallbacks are predicted from the axes and the pi before the run. An unpredicted
       fallback, or a cell whose vectors are never used, fails, and the index_1 unit patch
       becomes a planted fault (manual, sections 9.7 and 9.12). The consistency check also fails the
       patched library, because its vectors no longer cover the NLDM grid (B9).
     - ``python3 -m udtwin dcalc`` (in ``make test``) and the planted fault ``ccs_index1_ps`` in
       both plain configurations.
   * - R13
     - ebufn_2 TE_B rising with A = 1 only releases Z, which drifts by leakage (10 % takes
       microseconds). The ngspice side of the dcalc gate sees no crossing, the point fails, and
       CI is red with nothing it may list.
     - medium
     - Disable arcs get their own case with the characterisation's pull resistor and
       threshold, and ccs_ceff there is a predicted fallback (manual, section 9.7).
     - ``python3 -m udtwin dcalc`` (the three_state_disable points of ebufn_2) and
       ``tests/test_dcalc.py::test_a_disable_that_never_moves_says_so``.
   * - R14
     - A plain ``gds read`` and ``extract all`` of the hdll GDS loses input ports (a21oi_2 A1,
       ebufn_2 TE_B, nand3b_1 B, o21ai_4 A1 and A2). hd ebufn_2 extracted with
       ``ext2spice lvs`` has no capacitor. A test of devices alone passes both.
     - high
     - Magic reads the kit's schematic after the layout (read before a GDS, it did not keep
       the ports here), and ``ext2spice cthresh 0`` follows ``lvs``. The tests check ports by
       name and order, netgen connectivity and at least one capacitor, and sign-off uses
       ``extracted =`` cell by cell (manual, sections 2.2, 9.9 and 10.1).
     - ``tests/test_extract.py`` and ``signoff run signoff/{hd,hdll}_ext.toml`` in ``make test``.
   * - R17
     - ``library.cells`` listed the six twins, and signoff fails a library cell it does not list
       ("cells of the lib are not in library.cells, and so are unchecked"); ``hd_ext`` and
       ``hdll_ext`` would simulate signoff's own extraction of the support twins.
     - medium
     - Every configuration lists the nine cells, and the extracted ones name each twin's extracted
       netlist (manual, section 10.1).
     - The four ``signoff run`` in ``make test`` and ``tests/test_netlist.py``,
       ``tests/test_extract.py`` on the nine cells.
   * - R18
     - The test design could not be built on a library that leaves cells out (hdll extracted leaves
       out a21oi_2), and OpenSTA turns an unknown cell into a black box with a warning.
     - medium
     - The instances that ABC did not choose are taken from the library's own written cells, each
       absent kind is named in the report with its pending row, and any OpenSTA warning fails the
       run (manual, section 9.14).
     - ``tests/test_design.py``: ``test_every_written_library_was_mapped_and_every_kind_is_on_a_timed_path``,
       ``test_a_mapped_cell_the_library_does_not_hold_fails``,
       ``test_a_library_without_a_support_twin_fails_naming_it``; ``python3 -m udtwin design`` on both
       kinds in ``make check``.
   * - R19
     - The split at the output's midpoint divides by zero at fast ramps. At hd's 10 ps ramp the
       input reaches its rail 8.3 ps after 50 %, while nand3b_1 B->Y crosses at 32.1 ps. Two-stage
       inputs drive an internal node, so the hand terms hold no Miller term for the output.
     - medium
     - Each part's charge is taken over the full swing. The ramp is chosen per arc from the written
       cell delay, the smallest index slew whose ramp still runs for a tenth of its full swing after
       the output's 50 % crossing, and a point whose input has reached its rail before the node
       crossed is refused. A pin that drives an inverter (nand3b_1 A_N, ebufn_2 A and TE_B, mux2i_1
       S) is split where that inner node crosses, and the overlaps on that node carry its Miller
       term (manual, section 9.13).
     - ``tests/test_split.py``: ``test_the_parts_add_up_to_the_pins_charge``,
       ``test_a_ramp_that_has_ended_before_the_crossing_is_refused`` and
       ``test_the_driven_node_comes_from_the_netlist``. The runs ``python3 -m udtwin split --kind
       plain -j 2`` and ``python3 -m udtwin split --kind extracted -j 2`` of 2026-12-20 11:09 and
       11:11 UTC at commit 85a9d95 with edits not yet committed measured every pin and edge of the
       four libraries (``reports/receiver-split-tt.md``).
   * - R20
     - The self-load intercept depends on the arc. hd nand3b_1 Y falling gives 8.6 fF from A_N and
       3.3 fF from B, and a two-stage arc's intercept holds its inner stage.
     - medium
     - One value an output, the median of the intercepts of its one-stage arcs and edges, each the
       load-axis intercept of the least-squares line of the cell delay at the first slew index
       through the first five loads of the job table. A two-stage arc adds its inner stage, loaded
       by the gate terms of the outer devices, as a stage of its own (manual, section 12.1).
     - ``tests/test_analytic.py``: ``test_the_output_capacitance_is_the_median_of_its_single_stage_arcs``
       (both orders), ``test_the_self_load_intercept_of_a_line_and_its_limits`` and
       ``test_nand3b_1_two_stages_by_hand``. On the job tables of ``python3 -m udtwin run -j 4`` of
       2026-12-20 10:45 UTC at commit 5477380+changes, A_N gives 8.62 fF and B 3.34 fF, and the
       run ``python3 -m udtwin datasheet -j 4`` of 2026-12-20 12:50 UTC at commit 82631fb takes
       3.52 fF, the median of B and C on both edges (``reports/analytic-tt.md``).
   * - R21
     - The average current at V_OH and V_50 % is right for falling outputs only. The pull-up
       current at V_OH is zero, so τ_PLH comes out about twice as long.
     - medium
     - A rising output averages its current at V_50 % and V_OL, as *CMOS Digital Integrated
       Circuits, Lecture 7: CMOS Inverters, Dynamic Analysis and Design* writes I_avg,LH in its
       section "Delay-Time Calculation (First Order Estimates)", and a falling one at V_OH and
       V_50 % (manual, section 12.1).
     - ``tests/test_analytic.py``: ``test_a_rising_output_takes_its_current_at_v50_and_vol`` (hd
       inv_8 rising, where the average would come out 2.22 times smaller at V_OH and V_50 %),
       ``test_a_falling_output_takes_its_current_at_voh_and_v50_and_the_wrong_sign_fails`` and
       ``test_inv_8_estimates_by_hand_and_a_swapped_edge_kit_or_factor_fails``, on the run
       ``python3 -m udtwin datasheet -j 4`` of 2026-12-20 12:50 UTC at commit 82631fb.
   * - R22
     - An ideal ramp's charge gives C2 too small for a resistive driver. hd mux2i_1 A0 falling at
       5.86 fF behind a step through 388.5 kOhm: the ideal-ramp pair 1.695 / 2.210 fF leaves the
       pin's transition at 1096.0 ps against the real 1405.5 ps (-22.0 %); the driver needs
       1.659 / 3.097 fF (``probes/receiver_fit``, run of 2026-12-20 10:38 UTC).
     - high
     - C1 and C2 are fitted by time on a reference driver, a ramp of half the index slew through a
       resistor: C1 on the pin's 50 % time, C2 on its 20-80 % transition, both in closed form. The
       ideal-ramp pair is kept in the job tables only, as the first guess and for the pin
       capacitances. The written arc-level values give 1371.5 ps (-2.4 %) in the probe's case
       (manual, section 7.3).
     - ``tests/test_receiver.py``: ``test_known_capacitors_fit_back_to_themselves_in_ngspice``
       (a linear and a two-segment capacitor behind the reference driver in ngspice fit back
       within 0.5 %), ``test_swapped_segments_do_not_fit_to_the_pair``,
       ``test_crossing_time_against_euler``. The replay of nand3b_1 into inv_8 on the fitted values
       (``python3 -m udtwin replay``, both kinds, in ``make check``; ``reports/receiver-tt.md``).
       The replay behind the three ramp splits is issue 24's (``udtwin:todo:receiver_replay``).
   * - R24
     - A secant to 1 % on the resistor takes about three rounds a point, about 21 min on 2
       cores (the reviewers' estimate, not run).
     - low
     - The receiver stands twice in one deck, behind two resistors placed by the closed form at
       0.8 and 1.25 of the index slew, and C1 and C2 are interpolated between the copies in the
       pin's transition. A point whose copies miss the slew, or straddle a jump, runs once more
       in one further process; each arc and edge has its own receiver grid (manual, sections 5
       and 7.3).
     - ``tests/test_receiver.py``: ``test_bracket_just_inside_and_just_outside``,
       ``test_settle_interpolates_in_transition_between_the_bracketing_copies`` (both orders),
       ``test_no_interpolation_across_a_jump_the_nearest_copy_gives_the_pair``,
       ``test_measure_fails_on_a_missing_or_garbled_copy``.
       ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` holds each
       job to one process a round and its rerun. The points, CPU and wall time of the characterisation
       before and after are in manual section 11, from clean-clone runs on 2 cores.
   * - R25
     - One input edge gives opposite output swings on different arcs (mux2i_1 S rise with
       A0/A1 = 1/0 and 0/1; ebufn_2 TE_B with A = 1 and A = 0), so an average over arcs is wrong
       for both.
     - high
     - Arc-level values are fitted on each arc with its own side inputs. The pin-level value is
       one named arc's first-load row (the arc whose C1 plus C2 there, over the kit's slews, is
       largest), and the Liberty header names the arc, its output edge and the load for each pin
       and edge (manual, sections 7.3 and 8).
     - ``tests/test_receiver.py::test_pin_pick_takes_the_arc_with_the_larger_c1_plus_c2_in_both_orders``,
       ``tests/test_liberty.py::test_header_names_the_arc_and_load_of_each_pin_level_value``. The
       replay on every arc of a pin is issue 24's (``udtwin:todo:receiver_replay``).
   * - R26
     - Three-state disable arcs write no arc-level receiver table, so ebufn_2 TE_B rise would have
       no values and its cell would be left out.
     - medium
     - TE_B rise is fitted on the disable arcs at their first load only and written at pin level
       from the one whose C1 plus C2 is largest; arc level is N/A by rule (manual, section 7.3).
     - ``tests/test_receiver.py::test_input_edge_of_each_arc_kind``,
       ``tests/test_liberty.py::test_receiver_tables_on_their_own_grid`` (TE_B rise from the
       disable arc at its first load) and
       ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` (a disable
       table holds one load).
   * - R27
     - The interval rule looked only at delay and transition, while C moves 30-70 % along the load
       axis, so a receiver value between grid points was never held to anything.
     - medium
     - C1 and C2 join the interval rule on their own grids at 5 % (no floor), each at 0.8 of the
       bound, for up to two rounds (manual, section 5). The replay's loads 0.6 into the first, a
       middle and the last interval are issue 24's half of this row.
     - ``tests/test_receiver.py::test_interval_rule_on_c1_and_c2_each_side_of_the_share`` (a
       table whose corners all differ, each of C1 and C2 each side of 0.8),
       ``test_bilinear_off_the_grid_in_both_axes_and_the_last_interval``, and
       ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` (each
       receiver grid is the kit's points and midpoints that passed 0.8). The points added in each library are in ``reports/receiver-tt.md``.
   * - R28
     - The split's hand terms were per volt and set against charge over the full swing: at hd
       inv_8 A a swapped edge moved the test only 4 % and 12 %, and the after-part holds the
       input's remaining step plus half the node's swing.
     - medium
     - Each part is set against its hand charge: the gate C_ox·W·L times the input's step in the
       part, and each overlap and netlist capacitor on the pin's net times the change of
       V_in − V_far over the part, V_far its other plate (the drain for CGDO, the source for CGSO),
       from the far nodes saved in the split's own transient (manual, section 9.13).
     - ``tests/test_split.py``: ``test_each_part_lies_within_the_bound_of_its_hand_charge`` (a
       factor of 1.5 either way at hd inv_8 A, both edges, plain and extracted),
       ``test_swapped_edges_fail``, ``test_a_doubled_capacitance_fails`` and the listed miss
       ``test_doubled_extracted_capacitors_fail`` (doubling the extracted capacitors on A moves the
       worst part to 1.49 only). The figures are in manual section 9.13 with their runs.
   * - S1
     - hdll inv_8 drives nand3b_1 B at tt over a 1-ohm SPEF net. ccs_ceff passes on the raw
       20-80 % time (0.09650 ns against ngspice's 0.09583 ns raw and 0.12777 ns by the
       library's derate), and stage 2 comes out -15.2 % (fall) and -10.8 % (rise). prima gives
       the same, dmp_ceff_elmore -4.9 % and -1.6 %, and hd stays within 1.1 %.
     - high
     - Fixed at the cause in the model as in R9. After the change hdll stage 2 is within
       -0.7 to -1.6 % under every calculator, and signoff's kit median for hdll stayed
       14.68 % (``signoff run signoff/hdll.toml`` before and after, the after figure with the
       run ``python3 -m udtwin run`` of 2026-12-19 20:27 UTC at commit ba4fd36).
     - ``tests/test_two_stage.py::test_second_stage_in_sta_matches_ngspice`` (slew passed on
       and stage-2 delay, 5 % or 2 ps, every calculator, both kits, lumped and SPEF nets). The
       planted fault ``hdll_kit_derate`` in the hdll sign-off configuration. The figures come
       from the two-stage probe's runs (``python3 probes/two_stage/run_ngspice.py`` and
       ``sh probes/two_stage/run_sta.sh``), before the change and after it on 2026-12-19.
   * - S2
     - ebufn_2 is characterised with index - C_Z in the deck, so its CCS current and the C*V^2
       taken from its internal power follow the deck capacitor, while OpenSTA uses the full
       index.
     - high
     - The CCS current is written as index x dV/dt (the deck capacitor's current times
       index over deck load, ``udtwin/char/measure.py``), and the full index is C_load in both gates
       and in the C*V^2 taken from internal power.
     - ``tests/test_measure.py`` (an enable point with a deck load of 0.7 x index writes a vector
       whose charge is index x VDD, and internal power takes out index x VDD^2), the charge and
       consistency gates on every ebufn_2 vector of both kits (``python3 -m udtwin check``), and
       ``python3 -m udtwin zload``.
   * - S3
     - An ebufn_2 arcs item that misses only because signoff places the whole index on Z must
       be listed in ``signoff/pending``, yet an accuracy check listed there fails CI.
     - medium
     - A ``tool:`` row may stand only for an ebufn_2 arcs item and must name ``udtwin zload``,
       the check at index - C_Z with the same limits that runs in CI. The planted netlist fault
       is on a21oi_2 (one PMOS length doubled in each kit's copy), whose arcs carry no ``tool:``
       row.
     - ``tests/test_pending.py::test_tool_rows_only_for_ebufn_2_arcs``, the planted faults
       ``a21oi_pmos_l_doubled`` (signoff ``arcs``) and ``a21oi_pmos_l_doubled_copy_test`` (the
       netlist-copy test) in both plain configurations.
   * - B1
     - A stray group inside a CCS vector (``cell_rise ("x") { values ("0.1, abc"); }`` in place of
       a ``values`` line) was passed by the charge and consistency checks, which read only the
       attributes they need.
     - medium
     - A vector may hold only ``reference_time``, ``index_1`` to ``index_3`` and ``values``; any
       other group or attribute fails with its file and line (``udtwin/liberty/read.py``).
     - ``tests/test_checks.py::test_garbled_line_in_the_middle_names_file_and_line`` and the
       stray group and stray attribute tests there.
   * - B2
     - R7's own case was not tested: at 1.14 fF a vector cut at 55 % misses less than the
       1 fC floor of the charge gate.
     - medium
     - None needed in the product. The test was written and the consistency gate catches the
       cut vector at 1.44, 1.8 and 1.95 V, while the charge gate passes it at 1.44 V.
     - ``tests/test_checks.py::test_light_vector_cut_at_55_percent_inside_the_charge_floor_fails_consistency``.
   * - B3
     - The second simulation of three_state_disable (a current source in place of the 50 kOhm
       pull, with the RC correction) predicts hd ebufn_2 TE_B to Z when A, at slew 0.1225 ns and
       load 3.254 fF, 2.13 ps (11.8 %) short of the table (``tests/test_disable.py`` on the
       libraries of the run ``python3 -m udtwin run`` of 2026-12-19 22:15 UTC at commit 2b46a4f,
       and the same at b4f9a4e). With Z released from 1 the pull-up
       turns off along the TE_B ramp, where a resistor and a current source pull Z differently.
     - low
     - None in the library. A rerun with the resistor lands within 0.07 ps of the table (on the
       libraries at commit b4f9a4e). The
       case stays in as a listed miss, and the comparison holds at the other 11 points of the two
       kits, where doubled or exchanged disable values are caught.
     - ``tests/test_disable.py`` (strict xfail on that case), ``signoff/pending`` row
       ``udtwin:disable_second_way:hd/A/first_load``.
   * - B4
     - ebufn_2's first load index leaves only 0.41 fF (hd) and 0.46 fF (hdll) outside Z once C_Z is
       taken off, so a net lighter than that is looked up below the table, where OpenSTA
       extrapolates.
     - low
     - None. The kit's grid starts at 0.5 fF + its own C_Z, and every kit point stays in the
       grid. The lightest input pin of the six twins is nand3b_1 A_N, written at 1.089 fF (hd)
       and 1.164 fF (hdll) by the run ``python3 -m udtwin run`` of 2026-12-19 22:15 UTC at commit
       2b46a4f, so a net with one receiver lies above the first load.
     - ``probes/z_load/README.md`` (the first load indices).
   * - B5
     - The planted PMOS-length fault was to sit in ebufn_2, whose arcs items already miss in
       signoff through its loading of Z. Only two ebufn_2 delay items pass in hd, both falling
       edges, which a longer PMOS would move toward signoff's figure, so the fault would not be
       caught there.
     - medium
     - The fault moved to a21oi_2, as S3 asks.
     - The planted faults ``a21oi_pmos_l_doubled`` and ``a21oi_pmos_l_doubled_copy_test``.
   * - B6
     - ebufn_2's rise_power on A to Z is negative over much of its table (hd -1.0 fJ at slew
       10 ps and index 3.254 fF, from -1.47 to +0.91 fJ over the table, in the library of the run
       ``python3 -m udtwin run`` of 2026-12-19 22:15 UTC at commit 2b46a4f), because the whole
       index, C_Z included, is taken out as C*V^2 while the driven output charges less than the
       driver-off C_Z on that edge.
     - low
     - None. The rule is S2's, and OpenSTA takes the whole net's C*V^2, C_Z included, as switching
       power, so the two add up to what the supplies give. Liberty allows a negative internal
       power, and rise_power plus fall_power stays positive.
     - ``python3 -m udtwin zload`` (rise_power plus fall_power of A to Z at 12 points a kit, within
       a factor of 1.35 of ngspice at index - C_Z).
   * - B7
     - OpenSTA 3.1.0's prima misreads the vectors of these libraries. On the run ``python3 -m
       udtwin dcalc`` of 2026-12-19 22:57 UTC (libraries of ``python3 -m udtwin run`` of 22:52 UTC,
       commit 52719f5) its worst delay is -200.04 ps against ngspice (hd a21oi_2 A1-Y/A2&!B1 fall,
       slew 1.33 ns, load 0.728 fF), and at the grid points of that arc it places the output 33 to
       271 ps early against the very vector it reads, where ccs_ceff reproduces the table within
       0.24 ps. prima places a fixed conductance of 1e-6 S from the driver node to ground, which
       draws 1.8 uA at the rail, twenty times the first current of these slow-input vectors.
     - medium
     - None in the library, because no rewriting of the vectors that keeps their meaning brings
       prima within the limit. ``udtwin dcalc`` runs prima and records its figures in
       ``reports/dcalc-tt.md`` but holds only ccs_ceff and dmp_ceff_elmore to the limit while the
       ``udtwin:opensta_prima`` row stands.
     - ``probes/prima_ideal/README.md``, ``probes/prima_vectors/README.md``, the pending row
       ``udtwin:opensta_prima`` and ``tests/test_pending.py::test_prima_is_held_to_the_limits_or_stands_as_a_tool_row``.
   * - B8
     - ``report_dcalc`` under prima prints the NLDM table lookup, not prima's figure (646.667 ps
       against prima's 649.825 ps in ``probes/prima_ideal``, point heavy, run of 2026-12-19
       22:56:55 UTC at commit 52719f5), and under ccs_ceff it ends OpenSTA 3.1.0 with a
       segmentation fault. A gate that read prima through ``report_dcalc`` would compare the table.
     - medium
     - Every calculator's delay and slew is read with ``get_property`` on the kept timing edge and
       the driver pin. Every other edge into the pin is disabled first, because a pin's slew is the
       largest over every arc into it, ``when`` or not.
     - The pending row ``udtwin:opensta_report_dcalc_ccs`` and ``tests/test_dcalc.py`` (the edge
       names and the parse of OpenSTA's output).
   * - B9
     - The planted fault that writes every CCS index_1 in ps is caught by the consistency check as
       well as by the fallback prediction, because its vectors no longer cover the NLDM grid (a
       copy patched with it gave 7480 failing consistency items in hd, ``python3 -m udtwin check
       --kits hd``, 2026-12-19 at commit 52719f5 with edits not yet committed).
     - low
     - None. The fault's ``[[fault]]`` runs ``python3 -m udtwin dcalc``, which fails it because
       no cell's vectors are read by ccs_ceff.
     - The planted fault ``ccs_index1_ps`` in both plain configurations.
   * - B10
     - The NLDM tables of hd inv_8 leave dmp_ceff_elmore's delay at -5.00 % of ngspice (0.9993 of
       the limit, and ccs_ceff at 0.88) at slew 1.33 ns and load 40.3 fF, output fall, on the run
       ``python3 -m udtwin dcalc`` of 2026-12-19 22:57 UTC. The bilinear lookup misses the
       curvature of the delay there: along the load axis at the slowest ramps, where the estimate
       of manual, section 5 gives 1.71 of the bound in the interval 22.75 to 51.99 fF.
     - medium
     - A job's grid gains the midpoint of every interval whose estimated between-point error
       passes 0.8 of 5 % or 2 ps, in up to two more ngspice rounds (manual, section 5). On the
       clean-clone run of ``.ci/run`` at commit eb08b3d (2026-12-20, 2 cores) hd plain inv_8 gained
       four loads, hd plain o21ai_4 one slew and hd extracted inv_8 two loads, and the worst share
       of a gated calculator in any library is 0.70 (dmp_ceff_elmore slew, hd extracted o21ai_4);
       hd plain's worst dmp_ceff_elmore delay is 0.61, at o21ai_4 (``reports/dcalc-tt.md``).
     - ``tests/test_jobs.py`` (``test_grid_*``: the estimate on a parabola, each side of 0.8 on the
       5 % and the 2 ps part, the larger of two curvatures in both orders, a garbled table),
       ``tests/test_build.py::test_every_job_wrote_its_tables_and_no_waveform_is_left`` (rounds and
       grown grid), ``python3 -m udtwin dcalc`` (in ``make test``) and ``reports/dcalc-tt.md``.
   * - B11
     - The kit's hdll CDL joins the two A1-A2 NMOS stacks of a21oi_2 at one node (sndA1, both
       devices m=2), where its GDS draws two stacks with nodes of their own. netgen reports that the
       extracted and plain netlists do not match, and the device counts differ once parallel fingers
       are merged (8 extracted, 6 plain), while ports, models, l and total w agree.
     - low
     - None: the CDL is the kit's. The extracted netlist is the layout's and is characterised, and
       the two failing cases stay in as listed misses.
     - ``tests/test_extract.py`` (strict xfails for hdll a21oi_2) and the pending row
       ``udtwin:kit_cdl:hdll/a21oi_2``.
   * - B12
     - ebufn_2's Z capacitance with the driver off is 4.749 fF (hd) and 5.056 fF (hdll) from the
       extracted netlists, above the kit's first load index of 3.254 fF and 3.463 fF, so the deck
       placed a negative load outside the cell at the first points. The first run of
       ``python3 -m udtwin run --kind extracted`` sat on that point for minutes and was ended with pkill.
     - medium
     - The kit's grid is its own Z capacitance (2.754 fF in hd) plus loads outside the cell. Where
       our capacitance is not below the kit's first index, the deck moves every load index up by
       our capacitance less the kit's (1.995 fF hd, 2.093 fF hdll), so the kit's loads outside the
       cell stay outside it, and the Liberty header states the move. The plain netlists leave a
       load outside at the kit's first index and are not moved.
     - ``tests/test_jobs.py::test_load_shift_moves_the_grid_only_where_the_output_fills_its_first_load``,
       ``python3 -m udtwin zload --kind extracted`` and ``python3 -m udtwin dcalc --kind extracted``.
   * - B13
     - Magic writes the capacitors of an extraction in another order from run to run, so a text
       comparison of a fresh extraction with the committed netlist would fail on an unchanged
       layout.
     - low
     - The fresh extraction is compared as sets of devices and of capacitors.
     - ``tests/test_extract.py::test_a_fresh_extraction_equals_the_committed_netlists``.
   * - B14
     - The receiver replay over every input (branch ``receiver-replay-all``) misses on the
       transition at the receiver pin in 41 to 46 cases a library, up to 1.83 of 5 % or 2 ps, on
       the libraries of the clean-clone run at f7f41c9. At hdll plain mux2i_1 A0 falling, 0.836 fF
       and 418.6 ps, a step through a resistor needs C2 3.230 fF and a ramp of 0.75 of the
       transition 2.525 fF, and the pair that does best for a step and ramps of 0.25, 0.5 and 0.75
       at that one slew and load misses by 1.38 in ngspice; at hd plain and hdll extracted ebufn_2 A
       by 1.31 and at hdll plain ebufn_2 TE_B by 1.16 (``probes/receiver_shape``, runs of
       2026-12-20 15:47 to 15:55 UTC).
     - high
     - None in the fit: a Liberty receiver table holds one pair at a slew and load, and the pair
       the pin needs there depends on the driver's shape. The gate is not eased and the replay is
       not merged; what the replay holds is left to the design (manual, section 9.5).
     - ``signoff/pending`` row ``udtwin:todo:receiver_replay`` with the replay's figures, and
       ``probes/receiver_shape/README.md`` with its seven points.
   * - B15
     - Disable arcs wrote the pulled Z transition, which OpenSTA took as Z's slew after enables
       (paths 20 to 56 % slow, libraries of 550e386).
     - high
     - Written as scalar 0, as the kits do.
     - ``udtwin path`` enable path, fault ``disable_pulled_transition``.
   * - B16
     - Leakage at ngspice's default gmin exceeds the devices' own, and rising-output internal power
       at large loads is low.
     - high
     - Stated in manual 7.4 and 12 and the README. No bound in the specification.
     - signoff leakage items (gmin 1e-15 figure).
