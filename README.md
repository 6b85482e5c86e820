# udtwin

CCS Liberty models and datasheets for twin cells of `sky130_fd_sc_hd` and
`sky130_fd_sc_hdll`, characterised with the project's own ngspice runs. For a library team
releasing cells in both kits: NLDM and CCS timing (`output_current_rise/fall`), receiver
capacitances (`receiver_capacitance1/2`, pin and arc level), pin capacitances, leakage and
internal power per cell, three-state enable and disable arcs, and (planned) a datasheet of what
each hdll twin costs in delay against its hd twin. No table is copied from a shipped library; the
kits' headers give the conventions (units, thresholds, `slew_derate_from_library`) and their
tables serve only for the kit-median comparison.

The method, as built, is in `doc/manual.rst`.

## The two commands

    make run     # the main job on the embedded default: tt, both kits, plain netlists,
                 # every cell built so far -> build/lib/tt/*.lib
    make test    # the test command: main job, pytest, own checks, the four signoff runs,
                 # then prints signoff/pending

Both do the set-up of a fresh machine first (`make install`, once a checkout): `python3 -m pip
install ".[test]"` into the Python that `python3` names (a new virtual environment will do, and HOME
may be empty), Debian's `patch` and `coreutils` where they are missing, and a check that every tool
below is on PATH and the sky130A models are under `$PDK_ROOT`. A missing tool stops `make install`
with its name; a Python package that cannot be imported stops `python3 -m udtwin` with one line
naming the package.

`make test` also builds the libraries of the extracted netlists (`python3 -m udtwin run --kind
extracted`, into `build/lib/tt/*_extracted.lib`) and signs them off as `hd_ext` and `hdll_ext`.

`.ci/run` installs make where it is missing and calls `make test`.

## Tools the project needs

- **ngspice 45**, with the sky130A models of `libs.tech/combined` under `$PDK_ROOT`.
- **OpenSTA** (`sta`) and **Yosys**, which must read every library written.
- **Magic 8.3** and **netgen** (`udtwin extract` and its tests), with the kit's magicrc and netgen setup.
- **`signoff`**, the project's sign-off: `signoff run signoff/hd.toml`,
  `signoff run signoff/hdll.toml`, and for the extracted libraries `signoff/hd_ext.toml` and
  `signoff/hdll_ext.toml`. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means every failed item stands in `signoff/pending`, the one list of what is
  not met or not built yet; nothing is released while it holds a row.
- Python 3.11 with numpy, matplotlib, liberty-parser and jinja2; the tests also use pytest and scipy.

The written Liberty is read by the project's own reader (`udtwin.liberty.read.load_library`), the
kit Liberty by liberty-parser (`reports/reader-tt.md` compares the two).

## What is built (see `signoff/pending` for what is not)

- Cells: the six twins `a21oi_2`, `mux2i_1`, `o21ai_4`, `nand3b_1`, `inv_8` and the tri-state
  `ebufn_2` in both kits at `tt_025C_1v80`, plain netlists (the kit's own SPICE for hd, CDL for
  hdll, copied under `netlists/plain/` by `python3 -m udtwin netlist`).
- Extracted netlists (`python3 -m udtwin extract`, `udtwin/char/extract.tcl`): Magic reads each twin's
  layout (hd from the kit's .mag, hdll from its GDS, since hdll ships no .mag), then the kit's CDL,
  which gives the ports their names and order (read before a GDS, it loses input ports), and
  extracts device junctions and capacitance with no resistance. `ext2spice lvs` turns the
  capacitance off, so `ext2spice cthresh 0` follows it. The netlists are committed under
  `netlists/extracted/{kit}/` with Magic's output unchanged under a header naming the command.
  `tests/test_extract.py` holds each one to its plain copy (ports in names and order, devices in
  count, model, w and l once parallel fingers are merged, at least one capacitor, netgen with the
  kit's setup) and to a fresh Magic run. Their libraries are characterised as kind `extracted`
  (`udtwin_sky130_fd_sc_{hd,hdll}__tt_025C_1v80_extracted`). Extracted ebufn_2's Z capacitance
  exceeds the kit's first load index, so its load index is the kit's moved up by its own
  capacitance less the kit's, and the kit's loads outside the cell stay outside it (the Liberty
  header says so). The cells whose extraction or model misses stand in `signoff/pending` and are
  left out. The kit-table median of both kinds, with one histogram a kit, is in
  `reports/kit-median-tt.md` (`python3 -m udtwin report --kit-median`).
- Arcs from the cell function: one arc for every input and every side state that sensitises it,
  each with `when` and `sdf_cond` (a21oi_2 and o21ai_4 B1 have three; mux2i_1 S gives one
  negative_unate and one positive_unate arc). ebufn_2 carries `three_state`, its A to Z arc holds
  `when : "!TE_B"`, and TE_B gets a `three_state_enable` and a `three_state_disable` arc for each
  level of A, each with the one output edge it makes.
- One ngspice process per (kit, corner, netlist kind, cell): models loaded once, every arc, edge
  and (slew, load) point run with `alter`, then the leakage states; each point re-measures its
  own input transition and load and is measured and deleted as soon as ngspice writes it.
  ebufn_2's deck first measures Z's capacitance with the driver off (charge over swing, each
  releasing state and edge) and sets every point's load from it.
- Three-state outputs: OpenSTA adds the pin's own `capacitance` to the net's load
  (`probes/z_load/README.md`), so the index includes it and the deck places index - C_Z outside the
  cell; the CCS current is written for the whole index and internal power takes out the whole
  index's C*V^2. An enable starts with Z held at the other rail until 25 ps before the input ramp.
  A disable pulls Z toward the other rail through 50 kOhm and ends where Z has moved 10 % of the
  supply from its driven level; its transition is the pulled output's own. The Liberty header
  states both rules.
- Index grids: the kit's per-cell grid plus the midpoint of every interval (13 x 13).
- Every library is written with `slew_derate_from_library : 1.0`: a table transition is the time
  between the kit's slew thresholds (20/80 %). hdll declares 0.75, so its kit index s is written as
  the same physical ramp, 0.75 s: OpenSTA's ccs_ceff and prima pass the raw threshold time to the
  next stage (`probes/two_stage/README.md`).
- Own checks on the written Liberty (`make check`):
  - `python3 -m udtwin check`: the charge gate, the consistency gate (each CCS vector, integrated
    as OpenSTA integrates it, reproduces its run's NLDM delay and transition) and the arc set
    against the cell function;
  - `python3 -m udtwin replay`: nand3b_1 driving the real inv_8 against a capacitor switching
    receiver_capacitance1 -> 2 at 50 %, both edges, 5 % or 2 ps, on the driver's delay and
    transition;
  - `python3 -m udtwin zload`: every ebufn_2 table against fresh ngspice runs at index - C_Z, at
    three grid points and nine points between them per table, 5 % or 2 ps (energy within a factor
    of 1.35). signoff's `arcs` places the whole index outside Z, so its ebufn_2 items that miss
    for that reason stand in `signoff/pending` as `tool:` rows and this check stands in for them.
  - `python3 -m udtwin dcalc`: OpenSTA's delay calculators on every written library against
    ngspice of the same cell and net, off the characterised grid. Every timing arc and output
    edge is placed at nine points, 0.6 of the way into the first, the middle and the last
    interval of each axis, crossed. Each point is one instance with its own input port and
    output net. Its side inputs are tied in the Verilog to the arc's `when`, every other timing
    edge into its output is disabled (so the pin's slew is the arc's own), and its net is a SPEF
    pi of 1 ohm with half of the load above the vectors' first load at the far end. ccs_ceff and
    dmp_ceff_elmore must be within 5 % or 2 ps at every point. Before the run each figure is
    predicted to come from the CCS vectors or from the NLDM tables, and two copies of the
    library check the prediction: every NLDM delay and transition doubled (ccs_ceff must not
    move where it reads the vectors, dmp_ceff_elmore doubles) and every CCS current scaled by
    0.8 (ccs_ceff must move wherever it reads the vectors). A cell whose vectors are never used
    fails. prima is run and recorded but not held to the limit, because OpenSTA 3.1.0's prima
    misreads these vectors even at their own grid points: it places a fixed 1e-6 S from the driver
    node to ground, which outweighs the first microamps of a slow-input vector (its `tool:` row in
    `signoff/pending`, `probes/prima_vectors/README.md`). Every figure is read with `get_property`, because
    `report_dcalc` crashes under ccs_ceff and prints the NLDM lookup under prima. The figures of
    the last run are in `reports/dcalc-tt.md` (`python3 -m udtwin report --dcalc`).
- An arc that misses a gate is left out of the written library by a pending row
  `KIT:arc:CELL/CORNER/ARC_KEY` with its measured error, and a cell by a row
  `KIT[_ext]:liberty:CELL/CORNER/present`; `udtwin char` and `udtwin lib` read those rows, and the
  arc-set check holds the library to them. A check whose cells are all left out says N/A and
  names the rows (replay on the extracted hdll library).
- Two-stage timing (`tests/test_two_stage.py`): OpenSTA with dmp_ceff_elmore, ccs_ceff and prima
  against ngspice, on the slew passed to the second stage and its delay, 5 % or 2 ps.
- Figures signoff does not simulate, each held to a second calculation: input pin capacitance
  against the gate area (`tests/test_hand.py`), Z capacitance against the overlap, junction and
  channel terms of its devices (`tests/test_hand_z.py`), and three_state_disable against a second
  ngspice run with a current source in place of the pull resistor (`tests/test_disable.py`).
- Planted faults in `tests/faults/`, applied by signoff to a copy: the CCS time axis scaled by
  1000 (charge, consistency); a nand3b_1 negative_unate arc written as positive_unate (signoff
  `liberty`); rise and fall currents swapped on a mux2i_1 arc (charge, consistency); receiver
  segments swapped in the measurement (replay); one PMOS length doubled in the a21oi_2 netlist copy
  (signoff `arcs`, and the netlist-copy test); ebufn_2 characterised with the whole index outside Z
  (zload); hdll written with the kit's derate 0.75 (two-stage timing); every CCS index_1 written in ps
  instead of ns (`udtwin dcalc`: OpenSTA then finds every slew outside the vectors' axis and falls
  back to the tables, so no cell's vectors are used; the consistency check also catches it, because
  the vectors no longer cover the NLDM grid).

## Layout

One subpackage a stage. Imports run down the list only: `verify` reads what `liberty` and `char`
wrote, and `liberty` reads what `char` wrote.

    udtwin/cli.py      the command line; errors.py (the one error base, UdtwinError); report.py
    udtwin/char/       characterisation: kits.py (kit facts), netlist.py, extract.py with extract.tcl
                       (Magic), arcs.py, view.py (a job's view of the kit), plan.py (a job's points),
                       run.py (ngspice processes, the worker pool), spice.py (deck render, ngspice,
                       wrdata), measure.py, outcap.py (a released output's own capacitance), tables.py;
                       decks/ (SPICE deck templates, Jinja2 over plain ngspice, one options include)
    udtwin/liberty/    read.py (the one reader of written Liberty), write.py, templates/
    udtwin/verify/     result.py (PASS/FAIL items, the 5 % or 2 ps rule), charge.py, consistency.py,
                       arcset.py, replay.py, zload.py, dcalc.py
    netlists/plain/    committed netlist copies, each headed by the command that made it
    netlists/extracted/  committed Magic extractions, each headed by the command that made it
    signoff/           hd.toml, hdll.toml, hd_ext.toml, hdll_ext.toml, the locked *.limits.toml, pending
    samples/           inv_8 Liberty of each kit at tt, held to a fresh build by [[rebuilt]]
    tests/             pytest; tests/cases/ (inputs the project wrote for the tests), tests/fixtures/
                       (files taken from elsewhere, each naming its source in its first line),
                       tests/faults/*.patch (deliberate test bugs)
    doc/               manual.rst (the method as built), design_review.rst (the design review's findings
                       and what covers each)
    reports/           short reports; every figure names its run
    probes/            probes that decided a design question, with their figures
