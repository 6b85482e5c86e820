# udtwin

CCS Liberty models and datasheets for twin cells of `sky130_fd_sc_hd` and
`sky130_fd_sc_hdll`, characterised with the project's own ngspice runs. For a library team
releasing cells in both kits: NLDM and CCS timing (`output_current_rise/fall`), receiver
capacitances (`receiver_capacitance1/2`, pin and arc level), pin capacitances, leakage and
internal power per cell, three-state enable and disable arcs, and a datasheet of what
each hdll twin costs in delay against its hd twin. No table is copied from a shipped library; the
kits' headers give the conventions (units, thresholds, `slew_derate_from_library`) and their
tables serve only for the kit-median comparison.

The method, as built, is in `doc/manual.rst`.

## The two commands

    make run     # the main job on the embedded default: tt, both kits, plain netlists,
                 # every cell built so far -> build/lib/tt/*.lib
    make test    # the test command: main job, datasheet, test design, its SDF and Icarus run, path rerun,
                 # pytest, own checks, the four signoff runs, then prints signoff/pending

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
- **Icarus Verilog 13** (`iverilog`, `vvp`), which simulates the test design on the specify models with the SDF.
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

| Part | What | Manual |
|---|---|---|
| Cells | the six twins a21oi_2, mux2i_1, o21ai_4, nand3b_1, inv_8 and the three-state ebufn_2, and the support twins buf_1, nand2_1 and inv_1 that a mapping needs, both kits, `tt_025C_1v80` | introduction |
| Netlists | plain copies of the kit's SPICE (hd) and CDL (hdll); Magic extractions of the kit layouts, C only | 2 |
| Arcs | one arc for every input and every side state that sensitises it, with `when` and `sdf_cond`; three_state_enable and three_state_disable on ebufn_2 TE_B | 4 |
| Grids | the kit's per-cell grid plus the midpoint of every interval, and the midpoint of every interval (or both intervals of a grid cell) whose estimated between-point error, along an axis or inside a cell, passes 0.8 of 5 % or 2 ps (the points added are in `reports/dcalc-tt.md`); the receiver tables on grids of their own (section 7.3) | 5 |
| Jobs | one ngspice process a (kit, corner, netlist kind, cell), one more a grid round, every point run with `alter` and measured as ngspice writes it | 6 |
| Liberty | NLDM and CCS timing, receiver capacitances at pin and arc level (fitted by time on a ramp through a resistor, each arc on its own grid, the pin-level values from one named arc), pin capacitances, internal power (not accurate on rising outputs at large loads, manual 7.4), and leakage power at ngspice's default gmin, which outweighs the devices' own leakage (manual 7.4); derate written as 1.0 with hdll's index converted; an output's own capacitance counted inside the load index | 3, 7, 8 |
| Own checks (`make check`) | charge, consistency and arc set (`udtwin check`), receiver replay (`udtwin replay`), outputs with their own capacitance at index - C_Z (`udtwin zload`), OpenSTA's delay calculators against ngspice off the grid (`udtwin dcalc`) | 9 |
| Tests | netlist copies and extractions, two-stage timing, hand calculations and second simulations, planted faults in `tests/faults/` | 9 |
| Sign-off | four `signoff` configurations, the cells and arcs left out by `signoff/pending` rows | 10 |
| Datasheet | one page a twin pair at tt (`make datasheet`, `udtwin datasheet`): both twins run at three common 10-90 % ramps and three loads, delay and transition of each, hdll - hd and hdll / hd, each library's interpolation beside them, a current plot an arc and edge, and an index; beside every delay the average-current, saturation-plus-linear and ramp-corrected estimates of *CMOS Digital Integrated Circuits, Lecture 7: CMOS Inverters, Dynamic Analysis and Design* with their errors, from each device's I-V fit and each arc reduced to one device a stage (`udtwin report --analytic`: `reports/iv-tt.md`, `reports/analytic-tt.md`); `samples/datasheet/` holds the inv_8 page | 12 |
| Test design | `design/udtwin_test.v` mapped by Yosys with ABC to every written library, every written kind on a timed path, timed by OpenSTA (`make design`, `udtwin design`; `reports/design-tt.md`) | 9.14 |
| Verilog and SDF | a Verilog model of each written cell with a `specify` block of state-dependent path delays from the job tables; the SDF of each mapped test design from OpenSTA with `COND`, read back by `read_sdf`, and without `COND` for Icarus 13 (`-gspecify`, `-sdf-warn`), each timed path at both start edges within 1 ps of OpenSTA (`make sdf`, `udtwin sdf`; `reports/sdf-tt.md`) | 9.15 |
| Path rerun | the worst path to each path end of the test design, for each edge at its start, written by OpenSTA's `write_path_spice` with the library's netlists and rerun in ngspice once each stage's side inputs are set from the `when` of the arc OpenSTA used, the input ramp is checked against the library rule and the output loads are placed; the whole path within 10 % and every stage's simulated edge the path's, on all four libraries, and in each library a path through ebufn_2 TE_B enabling Z into nand3b_1 B on SPEF wires, OpenSTA under ccs_ceff and dmp_ceff_elmore within 10 % of ngspice (`make path`, `udtwin path`; `reports/path-tt.md`) | 9.16, 9.17 |
| Reports | `reports/dcalc-tt.md`, `reports/kit-median-tt.md`, `reports/tt-six-twins.md` (`make report`, `udtwin report --kit-median`), `reports/receiver-split-tt.md` (`udtwin split`, then `udtwin report --split`), `reports/receiver-tt.md` (`udtwin report --receiver`), `reports/sdf-tt.md` (`udtwin report --sdf`), `reports/path-tt.md` (`udtwin report --path`), `reports/reader-tt.md` | 7.3, 9.13, 9.15, 9.16 |

## Layout

One subpackage a stage. Imports run down the list only: `verify` reads what `views`, `liberty` and
`char` wrote, `views` reads what `liberty` and `char` wrote, `liberty` reads what `char` wrote, and
`datasheet` reads `verify`, `liberty` and `char`.

    udtwin/cli.py      the command line; errors.py (the one error base, UdtwinError); report.py
    udtwin/char/       characterisation: kits.py (kit facts), netlist.py, extract.py with extract.tcl
                       (Magic), arcs.py, view.py (a job's view of the kit), plan.py (a job's points),
                       run.py (ngspice processes, the worker pool), spice.py (deck render, ngspice,
                       wrdata), measure.py, receiver.py and receiver_pass.py (the receiver fit),
                       outcap.py (a released output's own capacitance), tables.py;
                       decks/ (SPICE deck templates, Jinja2 over plain ngspice, one options include)
    udtwin/liberty/    read.py (the one reader of written Liberty), write.py, templates/
    udtwin/views/      verilog.py (the cells' Verilog models with specify blocks), sdf.py (the SDF of the test
                       design: OpenSTA's COND file read strictly, the COND-free file for Icarus)
    udtwin/verify/     result.py (PASS/FAIL items, the 5 % or 2 ps rule), charge.py, consistency.py,
                       arcset.py, replay.py, zload.py, dcalc.py, split.py (the receiver split, printed),
                       design.py (the test design mapped and timed), sdf.py (write_sdf, read_sdf and the path
                       comparison), icarus.py (the netlist's logic, the static vectors, the testbench and vvp),
                       path.py (its worst paths rerun in ngspice)
    udtwin/datasheet/  points.py (the common points and each twin's run), write.py (pages, index), plots.py,
                       fit.py (I-V fits), analytic.py (the delay estimates)
    design/            the test design (Verilog) and its Yosys script; sta/ the OpenSTA scripts that time it
                       (design.tcl), write, read and time its SDF (sdf.tcl) and write its worst paths as SPICE (path.tcl)
    netlists/plain/    committed netlist copies, each headed by the command that made it
    netlists/extracted/  committed Magic extractions, each headed by the command that made it
    signoff/           hd.toml, hdll.toml, hd_ext.toml, hdll_ext.toml, the locked *.limits.toml, pending
    samples/           inv_8 Liberty of each kit at tt, held to a fresh build by [[rebuilt]]; the inv_8
                       datasheet page with its plots and the index (samples/datasheet/)
    tests/             pytest; tests/cases/ (inputs the project wrote for the tests), tests/fixtures/
                       (files taken from elsewhere, each naming its source in its first line),
                       tests/faults/*.patch (deliberate test bugs)
    doc/               manual.rst (the method as built), design_review.rst (the design review's findings
                       and what covers each)
    reports/           short reports; every figure names its run
    probes/            probes that decided a design question, with their figures
