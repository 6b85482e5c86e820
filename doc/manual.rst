=======================
udtwin reference manual
=======================

udtwin characterises twin cells of ``sky130_fd_sc_hd`` and ``sky130_fd_sc_hdll`` with ngspice and
writes one Liberty library for each kit, corner and netlist kind. A library holds NLDM delay and
transition tables, CCS output currents, receiver capacitances at pin and arc level, pin
capacitances, internal power, leakage power in each input state, and the three-state enable and
disable arcs. Every value in a library comes from the project's ngspice runs. The kits give their
conventions (units, thresholds, operating conditions, pins, functions and index grids), and their
tables enter only signoff's comparison with the kit.

The cells are the six twins below and three support twins, each in both kits, at the corner
``tt_025C_1v80``. The support twins (a buffer, a two-input NAND and an inverter of its own) are
those that Yosys with ABC needs to map a design to a library (section 9.14), and inv_1 is also a
driver of the receiver replay. Each cell is
characterised from two netlist kinds. A ``plain`` netlist is a copy of the kit's transistor
netlist, and an ``extracted`` netlist is what Magic extracts from the kit's layout.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 60

   * - Cell
     - Inputs
     - Output
     - Function, as the hd kit writes it
   * - a21oi_2
     - A1, A2, B1
     - Y
     - ``(!A1&!B1) | (!A2&!B1)``
   * - mux2i_1
     - A0, A1, S
     - Y
     - ``(!A0&!S) | (!A1&S)``
   * - o21ai_4
     - A1, A2, B1
     - Y
     - ``(!A1&!A2) | (!B1)``
   * - nand3b_1
     - A_N, B, C
     - Y
     - ``(A_N) | (!B) | (!C)``
   * - inv_8
     - A
     - Y
     - ``(!A)``
   * - ebufn_2
     - A, TE_B
     - Z
     - ``(A)``, with ``three_state : "(TE_B)"``
   * - buf_1
     - A
     - X
     - ``(A)``
   * - nand2_1
     - A, B
     - Y
     - ``(!A) | (!B)``
   * - inv_1
     - A
     - Y
     - ``(!A)``

Data flows in one direction. The kit's netlist or layout becomes a committed netlist. The kit's
Liberty header, pins and grids become cached kit facts, from which each cell's arcs and index grid
follow. One ngspice process a job (kit, corner, netlist kind, cell) runs all points of the cell, and
the points are measured into one JSON file of tables a job. The Liberty writer reads those files,
the kit facts and ``signoff/pending`` and nothing else. The project's checks, its tests and
``signoff`` then judge the written libraries. The package is laid out by the same stages:
``udtwin/char`` characterises, ``udtwin/liberty`` reads and writes Liberty, ``udtwin/views`` writes
the Verilog models and the SDF of the test design, and ``udtwin/verify`` holds the checks. Imports
run from ``verify`` to ``views`` to ``liberty`` to ``char`` only.


1. Commands
===========

1.1 Make targets
----------------

The two commands of the project are ``make run`` and ``make test``. Each target is one command of
the project, and both of the two commands run ``make install`` first.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Target
     - What it runs
   * - ``install``
     - Once a checkout (the stamp ``build/install.stamp`` is remade when ``pyproject.toml`` or
       ``setup.cfg`` changes). Debian's ``patch`` and ``coreutils`` are installed where ``patch``
       or ``stdbuf`` is missing, then ``python3 -m pip install ".[test]"`` into the Python that
       ``python3`` names. A missing ``ngspice``, ``sta``, ``yosys``, ``iverilog``, ``vvp``,
       ``magic``, ``netgen`` or ``signoff`` stops it with the tool's name, and so does a missing
       ``$PDK_ROOT/sky130A/libs.tech/combined`` (``PDK_ROOT`` defaults to ``/opt/pdk``).
   * - ``run``
     - ``python3 -m udtwin run``, the main job on the embedded default: tt, both kits, plain
       netlists, each cell that ``signoff/pending`` does not leave out.
   * - ``lib-extracted``
     - ``python3 -m udtwin run --kind extracted``.
   * - ``datasheet``
     - ``python3 -m udtwin datasheet``, the twin pages at tt (section 12).
   * - ``design``
     - ``python3 -m udtwin design`` for the kinds ``plain`` and ``extracted`` (section 9.14).
   * - ``sdf``
     - ``python3 -m udtwin sdf`` for the kinds ``plain`` and ``extracted`` (section 9.15).
   * - ``path``
     - ``python3 -m udtwin path`` for the kinds ``plain`` and ``extracted`` (sections 9.16 and 9.17).
   * - ``netlist``
     - ``python3 -m udtwin netlist``.
   * - ``check``
     - For the kinds ``plain`` and then ``extracted``: ``udtwin check``, ``replay``, ``zload`` and
       ``dcalc``. The first that fails stops the target.
   * - ``pytest``
     - ``python3 -m pytest -q`` on the working tree (``pythonpath = ["."]``), so the package as
       checked out is tested and not an installed copy.
   * - ``signoff``
     - ``signoff run`` on ``signoff/hd.toml``, ``hdll.toml``, ``hd_ext.toml`` and ``hdll_ext.toml``.
   * - ``pending``
     - Prints ``signoff/pending``.
   * - ``test``
     - ``install``, ``run``, ``lib-extracted``, ``datasheet``, ``design``, ``sdf``, ``path``,
       ``pytest``, ``check``, ``signoff`` and ``pending``, in that order.
   * - ``report``
     - ``python3 -m udtwin report`` alone and with each of ``--dcalc``, ``--receiver``,
       ``--design``, ``--sdf``, ``--path`` and ``--analytic``, after a ``make test``.

1.2 Subcommands
---------------

``python3 -m udtwin`` (or the installed ``udtwin``) takes one subcommand. Paths are relative to the
project's root. ``KIT`` is ``hd`` or ``hdll``, ``CORNER`` is ``tt``, ``KIND`` is ``plain`` or
``extracted``, and ``CELL`` is the short name (``inv_8``).

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Subcommand
     - Reads
     - Writes
   * - ``netlist``
     - The kit's SPICE (hd) or CDL (hdll), and its LEF to confirm the cell.
     - ``netlists/plain/KIT/CELL.spice``, compared with the kit at once (section 2.1).
   * - ``extract``
     - The kit's layout and CDL, run through Magic with ``udtwin/char/extract.tcl``.
     - ``netlists/extracted/KIT/CELL.spice`` and Magic's work files under
       ``build/extract/KIT/CELL/``. It prints how each netlist differs from its plain copy
       (section 2.2).
   * - ``char``
     - The kit's Liberty, LEF and netlist (for the facts), the netlists of the kind,
       ``signoff/pending`` and the device models.
     - ``build/kit/KIT_CORNER.json`` (the kit facts), ``build/tables/CORNER/KIND/KIT/CELL.json``
       (one a job), the decks and logs under ``build/runs/wN/``, and the run record
       ``build/run.json`` (plain) or ``build/run_extracted.json``.
   * - ``lib``
     - The job tables, the kit facts and ``signoff/pending``.
     - ``build/lib/CORNER/LIBRARY.lib`` for each kit (section 8), and for the plain kind the
       sample ``build/samples/KIT/sky130_fd_sc_KIT__inv_8.CORNER.lib``.
   * - ``run``
     - As ``char`` and then ``lib``.
     - As ``char`` and then ``lib``. ``lib`` is not run when ``char`` fails.
   * - ``check``
     - The written libraries (or the paths given), the kit facts and ``signoff/pending``.
     - Nothing. Prints the failing items (all items with ``-v``), one summary line a check and
       the last line ``udtwin check: PASS`` or ``udtwin check: FAIL`` with the checks that failed.
   * - ``replay``
     - The written library, the netlists, the device models and the main job's run record.
     - Decks and logs under ``build/runs/replay/KIT/CORNER/KIND/``, and the items with the run in
       ``build/replay/KIND.json``.
   * - ``zload``
     - The written library, the netlists and the device models.
     - Decks and logs under ``build/runs/zload/``, and the items in
       ``build/zload/KIT_CORNER_KIND.json``.
   * - ``dcalc``
     - The written libraries, the netlists, the device models and the main job's run record.
     - The library copies, Verilog, SPEF, Tcl and OpenSTA logs under
       ``build/dcalc/KIT_CORNER_KIND/``, the decks under ``build/runs/dcalc/``, the figures in
       ``build/dcalc/KIT_CORNER_KIND.json``, and the run in ``build/dcalc/run_KIND.json``.
   * - ``datasheet``
     - The job tables and written libraries of both kits, the netlists, the device models, the kit
       LEF, ``signoff/pending`` and the main job's run record.
     - ``build/datasheet/CORNER/CELL.md`` with its PNG plots and ``CELL.json``, ``index.md`` and
       the run in ``run.json``, each twin's I-V sweeps and fits in
       ``build/datasheet/CORNER/iv/KIT_CELL.json``, the decks under ``build/runs/datasheet/``
       (section 12).
   * - ``sdf``
     - The written libraries of the kind, their job tables, the record ``build/design/KIND.json`` and
       each mapping ``build/design/CORNER/KIT_KIND/mapped.v`` of the last ``udtwin design``.
     - Under ``build/sdf/CORNER/KIT_KIND/``: the models ``LIBRARY.v``, ``design.cond.sdf``,
       ``design.icarus.sdf``, the testbench ``tb.v`` and the OpenSTA, iverilog and vvp scripts and
       logs. The record with the run in ``build/sdf/KIND.json`` (section 9.15).
   * - ``path``
     - The written libraries, the mapped designs of ``udtwin design``, the netlists, the device
       models and the main job's run record.
     - OpenSTA's decks, the decks as run with their logs, the subcircuit and model files and the
       OpenSTA script and log under ``build/path/CORNER/KIT_KIND/``, and the figures with the run in
       ``build/path/KIND.json`` (section 9.16).
   * - ``split``
     - The written library, the netlists, the device models and, for hd, the kit's CCS-noise
       libraries.
     - Decks and logs under ``build/runs/split/``, the records in
       ``build/split/KIT_CORNER_KIND.json`` and the kit's ``miller_cap`` cached under
       ``build/split/`` (section 9.13).
   * - ``report``
     - The run records, the job tables, the zload records, ``signoff/pending`` and signoff's
       ``build/signoff/NAME/report.json`` and ``models/reference.tt.csv``.
     - ``reports/tt-six-twins.md``. With ``--dcalc``, ``reports/dcalc-tt.md`` from the records
       of the last ``udtwin dcalc`` of each kind. With ``--kit-median``,
       ``reports/kit-median-tt.md`` and one histogram a kit (``reports/kit-median-tt-KIT.png``).
       With ``--split``, ``reports/receiver-split-tt.md`` from the records of ``udtwin split``.
       With ``--receiver``, ``reports/receiver-tt.md`` from the job tables and the records of
       ``udtwin replay`` of each kind. With ``--analytic``, ``reports/iv-tt.md`` and
       ``reports/analytic-tt.md`` from the page and I-V records of the last ``udtwin datasheet``
       (section 12.1). With ``--sdf``, ``reports/sdf-tt.md`` from the records of the last
       ``udtwin sdf`` of each kind (section 9.15).
       With ``--path``, ``reports/path-tt.md`` from the records of the last
       ``udtwin path`` of each kind (section 9.16).

Each check prints its items as ``PASS ...`` or ``FAIL ...`` lines and ends with the line
``udtwin NAME: PASS`` or ``udtwin NAME: FAIL``. A check exits 0 on a pass and 1 on a failure. An
input, tool or run that a command cannot use raises the project's one error class
(``UdtwinError``), which prints one line starting ``udtwin:`` and exits 2. A Python package that
cannot be imported does the same, and the line names the package and ``make install``. A run
record holds the command as typed, its start date, the commit (marked ``+changes`` where the tree
differs from it), the wall time, the workers, the usable cores and the run's figures.

1.3 Options
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Option
     - Subcommands
     - Meaning
   * - ``--kits``
     - all
     - Comma list of kits, default ``hd,hdll``.
   * - ``--corners``
     - all
     - Comma list of corners, default ``tt``, the only corner built (section 13).
   * - ``--kind``
     - all
     - ``plain`` (default) or ``extracted``. Any other kind exits 2.
   * - ``--cells``
     - all
     - Comma list of short cell names, default all nine. ``char``, ``lib`` and ``run`` skip a cell
       that ``signoff/pending`` leaves out of the library, and say so.
   * - ``--build``
     - all
     - The build folder, default ``build``.
   * - ``-j``, ``--jobs``
     - ``char``, ``run``, ``dcalc``, ``datasheet``, ``path``, ``split``
     - Workers, default the cores this process may run on (as ``nproc`` counts them).
   * - ``--keep``
     - ``char``, ``run``
     - Keep each point's ``wrdata`` file.
   * - ``--list-jobs``
     - ``char``, ``run``
     - Print one ``udtwin char`` command a job and stop.
   * - ``-v``, ``--verbose``
     - ``check``, ``zload``, ``dcalc``, ``sdf``, ``path``
     - Print the passing items too.
   * - ``LIBS``
     - ``check``
     - Liberty files to check in place of the written libraries.
   * - ``--dcalc``, ``--split``, ``--receiver``, ``--analytic``, ``--design``, ``--sdf``, ``--path``,
       ``--kit-median``, ``--kinds``, ``--out``
     - ``report``
     - Which report (without one of them, ``reports/tt-six-twins.md``), the netlist kinds of the
       dcalc and split reports (default ``plain,extracted``), and the report's path.


2. Netlists
===========

Both kinds of netlist are committed, each headed by the command that made it, and a job reads
``netlists/KIND/KIT/CELL.spice``. signoff's plain configurations simulate the kit's netlist,
so a copy that drifts from the kit fails there. The extracted configurations name each extracted
netlist, so signoff simulates what was characterised.

2.1 Plain copies
----------------

``udtwin netlist`` reads the cell's subcircuit from the kit's SPICE (hd) or CDL (hdll) and writes
it as an ngspice subcircuit. The copy keeps the port order and the devices of the source, by these
rules.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Copy
   * - Device name
     - Each device is an ``X`` instance. A CDL ``MMP0`` becomes ``XMMP0``.
   * - Model
     - Prefixed with ``sky130_fd_pr__``. A model that is not a sky130_fd_pr MOS model fails.
   * - ``w`` and ``l``
     - Microns as plain numbers. The hd SPICE's ``650000u`` becomes ``0.65``, and a CDL ``1.0``
       stays. CDL takes no suffix.
   * - Keys the device model takes (``m``, ``mult``, ``nf``, ``sa``, ``sb``, ``sd`` and the other
       instance parameters)
     - Kept as written, in the source's order.
   * - CDL-only keys (``topography``, ``area``, ``perim``)
     - Dropped. Any other key fails.
   * - Comments, ``*.PININFO``, ``+`` continuation lines
     - Comments dropped, continuation lines joined.

The copy starts with four comment lines: its title, ``generated by: python3 -m udtwin netlist
--kits KIT --cells CELL``, the source as a path under ``$PDK_ROOT`` with the line of its
``.subckt``, and a note not to edit it. Right after writing, the copy is compared with the kit
source device by device, and a difference fails the command. A garbled or truncated netlist fails
with its file and line. The kit netlists carry no ``ad``, ``as``, ``pd`` or ``ps``, so the drain
junctions of a plain copy are not the layout's. The extracted netlists carry them.

2.2 Extracted netlists
----------------------

``udtwin extract`` runs Magic in batch on one cell at a time::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc udtwin/char/extract.tcl

with ``UDTWIN_CELL``, ``UDTWIN_LAYOUT``, ``UDTWIN_SCHEMATIC``, ``UDTWIN_WORK`` and ``UDTWIN_OUT`` in
the environment. The script takes these steps.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Step
     - Magic commands
     - Reason
   * - 1
     - ``load`` of the hd cell's ``.mag``, or ``gds read`` of the hdll GDS
     - hdll ships no ``.mag``.
   * - 2
     - ``readspice`` of the kit's CDL, then ``load`` of the cell
     - The schematic gives the ports their names and order. Read before a GDS, it loses input
       ports, so it is read after the layout.
   * - 3
     - ``extract do capacitance``, ``extract do coupling``, ``extract no resistance``,
       ``extract all``
     - Device junctions and capacitance, no resistance.
   * - 4
     - ``ext2spice lvs``, then ``ext2spice cthresh 0``, then ``ext2spice``
     - ``ext2spice lvs`` turns the capacitance off, so ``cthresh 0`` follows it. The netlist is
       flat, with the ports in the schematic's order.

The netlist is written to ``netlists/extracted/KIT/CELL.spice`` under four comment lines naming
Magic's version, the command ``python3 -m udtwin extract --kits KIT --cells CELL``, the layout and
the schematic, and a note not to edit it. Magic's ``ext2spice`` output follows unchanged. Libraries
built from these netlists are of kind ``extracted``. A cell whose extraction or model misses
stands in ``signoff/pending`` as a cell left out of the extracted library (section 10.2). The tests
of both kinds of netlist are in section 9.9.

The support twins buf_1, nand2_1 and inv_1 are copied and extracted by the same commands as the six,
and ``udtwin/char/kits.py`` lists them in ``SUPPORT_CELLS``, the last three of ``CELLS``.


3. Kit conventions
==================

``udtwin/char/kits.py`` reads each kit's Liberty for the corner with liberty-parser, keeping only
the nine cells, and caches the facts in ``build/kit/KIT_CORNER.json``. The cache records the path,
modification time and size of the Liberty and the LEF, the cell list and a schema number, and is
rebuilt when any of them changes. A missing or garbled kit file fails with its name. No table value
is taken into the facts. The kit's input ``capacitance`` is kept for comparison only, and the
``capacitance`` of a three-state output is kept as a pin fact (section 5). A cell's ``area`` is
its ``SIZE`` in the kit's LEF.

The header facts below are read from each kit and repeated in each library written, except the
derate.

.. list-table::
   :header-rows: 1
   :widths: 38 20 20 22

   * - Attribute
     - hd kit
     - hdll kit
     - Written
   * - ``time_unit``, ``voltage_unit``, ``current_unit``
     - 1ns, 1V, 1mA
     - 1ns, 1V, 1mA
     - as the kit
   * - ``leakage_power_unit``, ``pulling_resistance_unit``, ``capacitive_load_unit``
     - 1nW, 1kohm, (1, pf)
     - 1nW, 1kohm, (1, pf)
     - as the kit
   * - ``input_threshold_pct_*``, ``output_threshold_pct_*``
     - 50
     - 50
     - as the kit
   * - ``slew_lower_threshold_pct_*``, ``slew_upper_threshold_pct_*``
     - 20, 80
     - 20, 80
     - as the kit
   * - ``slew_derate_from_library``
     - 1.0
     - 0.75
     - 1.0
   * - ``nom_process``, ``nom_temperature``, ``nom_voltage``, ``operating_conditions``
     - ``tt_025C_1v80``: process 1.0, 25 C, 1.8 V, ``balanced_tree``
     - the same
     - as the kit
   * - ``voltage_map``
     - the kit's names
     - the kit's names
     - the kit's names, and ``VDD`` at the corner's voltage where the kit has none

The derate is written as 1.0 in all libraries, so a table transition is the time between the 20 %
and 80 % crossings. The kit's derate is read to convert its slew index. hdll declares 0.75, so its
kit index value s names a straight ramp whose 20 to 80 % time is 0.75 s, and that value is written
as 0.75 s, the same physical ramp. hd's index is unchanged. OpenSTA's ``ccs_ceff`` and ``prima``
pass the raw threshold time to the next stage whatever the library's derate, which with hdll's 0.75
made the second stage come out fast (``probes/two_stage/README.md``). The rising and falling
thresholds must be equal, and a kit where they differ fails.

``total_output_net_capacitance``, the load index, includes the driving pin's own ``capacitance``,
because OpenSTA sums all pins of the net into the load at which it looks a table up
(``probes/z_load/README.md``). For an output that carries a ``capacitance`` (ebufn_2 Z) the deck
therefore places the index less that capacitance outside the cell. The capacitance is measured in
the same deck (section 7.5), the CCS current is written for the whole index (section 7.2), and
internal power takes out the whole index's C·V² (section 7.4). The Liberty header states the rule
and each output's capacitance.

``voltage_map`` gains ``VDD`` because OpenSTA's ``ccs_ceff`` and ``prima`` look the supply up by
that name. In a deck, a ``pg_pin`` of type ``primary_power`` or ``nwell`` is at the corner's
voltage and the others at 0 V. The corner's voltage and temperature are those of the kit's
default operating conditions.


4. Arcs
=======

``udtwin/char/arcs.py`` derives the arcs from the output's ``function`` by Boolean difference. For
each input, each state of the other inputs in which the output changes with that input gives one
arc. Its ``timing_sense`` is ``positive_unate`` where the output follows the input in that state
and ``negative_unate`` where it inverts it, so ``non_unate`` never appears. The state is written as
``when`` (``A2&!B1``) and as ``sdf_cond`` (``A2 == 1'b1 && B1 == 1'b0``), and a cell with one input
carries neither. So a21oi_2 B1 and o21ai_4 B1 have three arcs each, and mux2i_1 S gives one
``negative_unate`` and one ``positive_unate`` arc. The kits' own arcs give only the index grid
(section 5).

A three-state output (Liberty ``three_state``, true where the output is released) takes
combinational arcs only in the states that drive it, so ebufn_2's A to Z arc holds
``when : "!TE_B"``. Each input of the ``three_state`` function gets, in each state of the other
inputs, one ``three_state_enable`` and one ``three_state_disable`` arc, each with the one output
edge it makes. An enable ends at the function's value. A disable leaves the other level, and
Liberty times a release from 0 as ``cell_rise`` and from 1 as ``cell_fall``. ebufn_2's TE_B thus
has four arcs, an enable and a disable for each level of A.

An arc is named in tables, reports and ``signoff/pending`` by its key
``RELATED-PIN[/when][:timing_type]``, with the type left out for a combinational arc
(``A1-Y/A2&!B1``, ``TE_B-Z/A:three_state_disable``).

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Arcs
     - Output edges
   * - a21oi_2
     - A1 and A2 one each, B1 three
     - rise and fall on each
   * - mux2i_1
     - A0 and A1 two each, S two (one of each sense)
     - rise and fall on each
   * - o21ai_4
     - A1 and A2 one each, B1 three
     - rise and fall on each
   * - nand3b_1
     - A_N, B and C one each
     - rise and fall on each
   * - inv_8
     - A one, without ``when``
     - rise and fall
   * - ebufn_2
     - A one (``!TE_B``), TE_B four (enable and disable, when ``A`` and when ``!A``)
     - rise and fall on A, one edge on each TE_B arc


5. Index grids
==============

All arcs of a cell are characterised on one grid of input slew (``index_1``) and load
(``index_2``). It is the kit's grid for the cell, which must be the same for all the cell's delay
tables, with the slew index converted as section 3 states. The midpoint of each interval is
added, so all kit points stay and a kit axis of 7 points becomes one of 13.

Further points are added where a table's error between grid points needs them. After a job has
measured its grid, two estimates of that error are made from the job's own ``cell_rise``,
``cell_fall`` and transition tables, one along each axis and one inside each cell of a table. Each
is held against the bound between points, 5 % of the value or 2 ps, whichever is larger, and is
flagged past 0.8 of it.

Along each axis, the error of linear interpolation inside each interval is estimated at every row
of the other axis: the larger curvature at the interval's two ends (twice the second divided
difference over the end point and its two neighbours, one end only at either end of the axis)
times h²/8, h being the interval's width. This is exact for a quadratic. The bound is taken at
the interval's midpoint value.

Inside a cell of a table the value is read bilinearly from the cell's four corners, as OpenSTA reads
an NLDM table, and the errors of the two axes can add. For a cell of widths h1 (slew) and h2 (load),
the bilinear value at the cell's centre exceeds the true value by h1²·f̄11/8 + h2²·f̄22/8 −
h1²·h2²·f1122/64 to fourth order in the widths. Here f̄11 is the second derivative along the slew
averaged over the cell's two rows, f̄22 the one along the load averaged over its two columns, and
f1122 the mixed fourth derivative. The mixed second derivative f12 does not appear, because the
bilinear interpolant holds a term in slew times load exactly. The cross term accounts for the slew
curvature in the middle of the cell differing from the one on its edges. Away from the centre the
first two terms shrink as s(1 − s) and t(1 − t) of the cell's fractions, so the sum of the three
magnitudes bounds the error anywhere in the cell, whatever their signs.

The cell estimate is that sum. Its slew term is the larger of the interval's one-axis estimates on
the cell's two rows, and its load term the same on the cell's two columns. Its cross term is
h1²·h2²/64 times the largest magnitude of f1122 at those of the cell's corners that have neighbours
on both axes, f1122 being taken as the curvature along the load of the slew curvatures (exact for a
product of two quadratics). The bound is taken at the cell's centre value, the mean of its four
corners.

A flagged interval gains its midpoint. A flagged cell gains the midpoint of the interval whose term
is larger (the slew where the two are equal). It gains the midpoint of its other interval as well
where halving the first alone is predicted to leave the estimate past 0.8 of the bound, the halved
interval's term and the cross term each taken at a quarter. A midpoint costs a row or a column of
points in every arc of the cell, so the second is added only where one is not enough.

Every midpoint flagged in any arc, edge, table, row or cell is added for all arcs of the cell, and
the new points are run in one more ngspice process. The rules are then applied to the grown grid,
for at most two such rounds a job. The job's JSON records each point added (axis, value, round, the
interval it split, the share, and the arc, edge and table that flagged it with the other axis's row,
or for a cell the other axis's interval) and any interval still past 0.8 after the last round, and
``reports/dcalc-tt.md`` lists them.

Where a three-state output's own capacitance, measured in the deck, is not below the kit's first
load index, no load would be left outside the cell at that index. This happens for the extracted
ebufn_2. The kit's load grid is the kit's Z capacitance plus loads outside the cell, so each load
index is then moved up by the measured capacitance less the kit's, and the kit's loads outside the cell
stay outside it. The plain netlists leave a load outside at
the kit's first index and are not moved.

The receiver tables have grids of their own, one for each arc and output edge (section 7.3). Each
starts from the kit's points of the cell's grid and grows by the same rule, held against 5 % of
C1 or C2 between points with no floor, and only that table gains the midpoint. A receiver point
costs two cells in one transient, so a flag raised by one arc does not add points to the others.

The inputs' ``max_transition`` is the last slew index and the output's ``max_capacitance`` the
last load index.

The cell estimate was added for a point that the one-axis estimate let pass. hd plain a21oi_2
B1-Y/A1&!A2 falling at 1.208 ns and 3.87 fF lies in the cell of 1.075 to 1.5 ns and 3.176 to 5.591
fF of the main job (``python3 -m udtwin run -j 4``, 2026-12-20 10:45 UTC, commit
``5477380+changes``). There the one-axis estimates are 0.84 and 1.01 ps along the slew and 1.08 and
1.25 ps along the load, all under 1.6 ps. The cell estimate is 1.01 + 1.25 + 0.01 ps = 2.27 ps, 1.13
of the bound, so the cell gains the midpoint of its load interval (4.384 fF). Its table is a test
case (``tests/cases/grid/a21oi_2_hd_b1_fall.json``). The point was timed by OpenSTA 3.1.0 on a
one-cell design with A1 at 1 and A2 at 0 (``set_case_analysis``), reading ``delay_max_fall`` of the
edge whose ``when`` is A1&!A2 under ``dmp_ceff_elmore`` with a lumped ``set_load``, where the delay
is the NLDM lookup. It was run in ngspice through the arc deck.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - a21oi_2 B1-Y/A1&!A2 ``cell_fall``, 1.208 ns, 3.87 fF
     - Without the cell estimate
     - With it
   * - OpenSTA lookup
     - 23.61 ps
     - 24.14 ps
   * - ngspice
     - 24.99 ps
     - 24.99 ps
   * - Lookup less ngspice (share of 2 ps)
     - −1.39 ps (0.69)
     - −0.86 ps (0.43)

The ngspice figure is one run of the point through the arc deck (``plan.point`` and
``run.run_points``, 2026-12-20 12:01 UTC). The libraries were written by
``python3 -m udtwin lib --kits hd --kind plain`` from the tables of ``python3 -m udtwin char -j 4``
in a copy of the repository, without the cell estimate (2026-12-20 11:28 UTC, commit ``b7afe2d``)
and with it (2026-12-20 11:44 UTC, commit ``b7afe2d+changes``). The same runs and the extracted
runs ``python3 -m udtwin char --kind extracted -j 4`` (11:35 and 11:50 UTC) give the points below.
A second pair of each, made the same way, gave the same grids.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Library
     - Points without
     - Points with
     - Midpoints without (slew, load)
     - Midpoints with (slew, load)
   * - hd plain
     - 8008
     - 9406
     - 1, 4
     - 6, 12
   * - hdll plain
     - 7774
     - 7990
     - 0, 0
     - 2, 4
   * - hd extracted
     - 7826
     - 8812
     - 0, 2
     - 8, 6
   * - hdll extracted
     - 6136
     - 6222
     - 0, 2
     - 1, 4

Every run had 4 workers pinned to 4 of the machine's 8 cores while other runs used the rest. The
second pair started at 12:05, 12:11, 12:17 and 12:22 UTC.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Without (wall, CPU)
     - With (wall, CPU)
   * - ``char -j 4``, first pair
     - 423.6 s, 1559 s
     - 389.6 s, 1494 s
   * - ``char --kind extracted -j 4``, first pair
     - 412.3 s, 1327 s
     - 413.2 s, 1398 s
   * - ``char -j 4``, second pair
     - 369.3 s, 1398 s
     - 328.5 s, 1262 s
   * - ``char --kind extracted -j 4``, second pair
     - 349.5 s, 1168 s
     - 383.6 s, 1297 s

The jobs whose points did not change took from 18 % less to 8 % more ngspice time from one run of
a pair to the other, so these times do not resolve the cost of the added points. The point counts
give it.


6. Decks and jobs
=================

6.1 Jobs and workers
--------------------

A job is one (kit, corner, netlist kind, cell). It is one ngspice process that loads the models
once and runs each arc, output edge and (slew, load) point of the cell, changing the sources and
the load with ``alter`` between ``tran`` runs, and then each leakage state. A job whose grid gains
points (section 5) runs them in one more process a round, with no output-capacitance ramps and no
leakage states, and a three-state output there keeps the capacitance and load shift of the first. Points are run in a
fixed order: arc, output edge, slew, load. The job's tables go to
``build/tables/CORNER/KIND/KIT/CELL.json``, which also records the point count, the failures, the
processes and model loads (one, and one more a grid round), the grid rounds and the ngspice time.

ngspice writes each point's waveform with ``wrdata`` and then echoes a marker line. The job reads
ngspice's output as it comes, and on each marker it measures that point's file and deletes it, so
no waveform is left in ``build/`` (``--keep`` keeps them). A job's JSON holds tables and vectors of
at most 40 points.

Jobs run in a local process pool of ``-j`` workers (no more than there are jobs). Each worker
runs ngspice as ``stdbuf -oL ngspice -b`` with one thread (``OMP_NUM_THREADS=1`` and
``set num_threads=1``) and writes only in its folder
``build/runs/wN/KIT/CORNER/KIND/CELL/`` (``arcs.sp`` and ``arcs.log``). The kit facts are parsed
once, before the pool starts. ``--list-jobs`` prints the job list as one command a line.

6.2 The arc deck
----------------

Decks are Jinja2 templates of plain ngspice in ``udtwin/char/decks/``, which share one options
include. The arc deck (``arc.sp.j2``) is made of these parts, in order.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Contents
   * - Title
     - The cell, corner, kit, netlist kind, the count of points and leakage states, and the
       template that made it.
   * - Models
     - The ``.param`` and ``.include`` lines of the ``.lib tt`` section of
       ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, with absolute paths, as the
       sign-off decks load them.
   * - Set-up
     - ``.option seed=1``, ``.temp``, the netlist by ``.include`` and the cell as ``xdut`` with the
       ports in the subcircuit's order.
   * - Sources
     - A DC source on each ``pg_pin`` (section 3), a PWL source on each input, and the load, a
       0 V source ``vload_OUT`` in series with the capacitor ``cload_OUT``. The source measures
       the current into the load.
   * - Three-state output
     - A behavioural current from the output to ground of ``v(gpull) * (v(OUT) - v(lpull))``, a
       conductance toward a level, both set by PWL sources. A force source behind ``rforce_OUT``
       (1 ohm while the output capacitance is measured, 1e15 ohm after).
   * - Options
     - ``.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09``,
       one thread, ``wr_singlescale`` and ``wr_vecnames``.
   * - Output capacitance
     - For a three-state output only, before the points (section 7.5).
   * - Points
     - For each point, ``alter`` of each input's and control's PWL and of the load, ``tran``,
       ``wrdata``, the marker ``UDTWIN_POINT ID`` and ``destroy all``.
   * - Leakage
     - ``option abstol=1e-9 vntol=1e-5 itl1=1000``, the pull set to zero, then for each input
       state the levels, ``op``, the power of all sources and the marker ``UDTWIN_LEAKAGE``.

Every input ramp starts at T0 = 50 ps and is a straight full-swing ramp whose 20 to 80 % time is
the slew index (its full length is the index over 0.6). The side inputs are held at the levels of
the arc's ``when``. The receiver points have a deck of their own (``receiver.sp.j2``, section
7.3), run by the job in the same way with the marker ``UDTWIN_RECEIVER``. The receiver replay has
a separate deck (``replay.sp.j2``, section 9.5), and the checks that rerun points of a written
library (``zload``, ``dcalc``) use the arc deck through the same runner.

6.3 Transient limits
--------------------

Each transient's length and step follow from the point by count, so no limit is set in time.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Rule
   * - Stop time
     - T0 + the ramp's full length + 0.5 ns + 8 × R × (load + 5 fF), where R is 20 kOhm, or
       50 kOhm for a ``three_state_disable`` point. The settle rule of section 7.1 checks it.
   * - Largest step
     - The stop time over 50.
   * - Print step
     - The stop time over 1000.
   * - Hang guard
     - A run silent or busy past 1800 s is ended and fails. It is not a limit of the work.

6.4 Failures
------------

ngspice exiting non-zero, or printing an error line (``error``, ``doAnalyses``, ``timestep too
small``, ``simulation(s) aborted``, ``no such vector``, ``unknown parameter``), fails the run with
its deck and log. A point that cannot be measured fails with its arc, edge, slew, load, the reason
and the deck and log. A point, leakage state or output capacitance that was not reported fails
too. No default, neighbour or extrapolated value is written in place of a failed point. A job with
any failure writes its JSON without tables, ``udtwin char`` exits 1, and ``udtwin lib`` refuses to
write a library from it. ``udtwin char`` also exits 1 when a cell is missing from either kit's LEF,
netlist or Liberty (a twin gap), and nothing is substituted for it.


7. Measurement
==============

All figures of a point come from its one transient. Figures are in SI inside the measurement and
in the kit's units in the tables (ns, pF, mA, pJ, nW).

7.1 Delay and transition
------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Rule
   * - ``cell_rise``, ``cell_fall``
     - From the input's 50 % crossing to the output's 50 % crossing, the kit's input and output
       thresholds. This is the propagation delay of *CMOS Digital Integrated Circuits, Lecture 7:
       CMOS Inverters, Dynamic Analysis and Design*, section "Delay-Time Definitions".
   * - ``rise_transition``, ``fall_transition``
     - The time between the output's 20 % and 80 % crossings after T0, divided by the written
       derate 1.0.
   * - 10 to 90 % transition
     - The time between the output's 10 % and 90 % crossings, the rise and fall times of the same
       section. It is kept in the job tables and not written in the Liberty.
   * - The point itself
     - The input's measured 20 to 80 % time must lie within 1 % of the slew index, and the load, as
       the charge into it over the output's swing, within 1 % of the capacitor placed in the deck.
       A loop that repeats one point is caught here.
   * - Settling
     - The output must start within 0.5 % of the supply of its initial rail (a disable has the
       rule of section 7.5) and end within 0.5 % of its final rail, or the transient stopped too
       early.

7.2 CCS vectors
---------------

``output_current_rise`` and ``output_current_fall`` hold one vector a grid point, the current into
the load (rise positive, fall negative) against absolute time. A vector starts where the output
leaves its initial rail by 0.1 % of the supply for the last time before its 50 % crossing, after
any Miller bump, whose reverse current would make the integrated voltage non-monotonic. It ends
where the output is within 0.5 % of its final rail. For an output with its own capacitance the
current is scaled by the index over the deck's load, so the vector charges the whole index as
OpenSTA reads it.

A vector is resampled to at most 40 points. Both ends and the peak are kept, and the sample that
the chosen ones miss most is added in turn, judged by three measures each against its full value:
the current (against its peak), the charge of the segment it lies in, and the running charge,
which is the output voltage as OpenSTA interpolates it between samples.

``reference_time`` is the input's 50 % crossing. The ramps start at T0 (section 6.2), so
``reference_time`` depends on the slew alone, and all vectors of a slew row carry the same one.
OpenSTA keeps one ``reference_time`` a slew row.

7.3 Receiver and pin capacitance
--------------------------------

Each delay point also gives the input pin's charge under its ideal ramp, in two segments taken in
time order, each over its voltage step: 20 to 50 % and 50 to 80 % for a rising input, 80 to 50 %
and 50 to 20 % for a falling one. These ideal-ramp pairs are kept in the job tables
(``ideal_capacitance1``, ``ideal_capacitance2``) and are not written to the Liberty. They give the
pin capacitances and the first guess of the receiver fit below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Rule
   * - ``rise_capacitance``, ``fall_capacitance``
     - The median, over all points with a rising (falling) input on the pin, of the input's whole
       charge over the supply.
   * - ``capacitance``
     - The mean of ``rise_capacitance`` and ``fall_capacitance``.
   * - Arc-level ``receiver_capacitance1_EDGE``, ``receiver_capacitance2_EDGE``
     - Fitted on the reference driver (below), one slew × load table on the arc's own receiver grid
       in each timing group, named by the input's edge. Three-state disable arcs carry none.
   * - Pin-level ``receiver_capacitance`` group
     - For each input edge, the first-load row of one arc: among the arcs and output edges that
       move the pin that way, the one whose C1 plus C2 at its first load, summed over the kit's
       slews, is largest (the first in arc order where two are equal). ebufn_2's TE_B rise is
       taken from its three-state disable arcs, fitted at the first load only. The header of the
       library names the arc and the load of each pin and edge.

The charge of an ideal ramp gives the C2 that an ideal ramp needs, not what a driver needs. Behind
a resistive driver the pin lingers in its second segment, the receiver's output completes its swing
there, and the Miller charge of its gate-drain overlaps lands in that segment (*The Inverters*,
section "The Miller Effect"). On hd mux2i_1 A0 falling at 5.86 fF behind a step through 388.5 kOhm
the ideal-ramp pair (1.695 and 2.210 fF) leaves the pin's transition at 1096.0 ps against the real
pin's 1405.5 ps (-22.0 %); the pair that driver needs is 1.659 and 3.097 fF, and the written
arc-level values, fitted as below, give 1371.5 ps (-2.4 %) (``probes/receiver_fit``, run of
2026-12-20 10:38 UTC).

The receiver values are therefore fitted by time. A receiver point is one arc, output edge, index
slew s and load. Its deck (``udtwin/char/decks/receiver.sp.j2``) holds the cell twice. Each copy's
pin is driven by a straight ramp whose own 20 to 80 % time is s / 2, through its own resistor, with
the side inputs and the three-state controls of the arc's delay point, and each copy's output
carries the load (less an output's own capacitance, as in section 3). For a linear capacitor behind
such a driver the node's time to any threshold has a closed form, and so does a two-segment
capacitor that holds C1 below the input threshold and C2 above it in the edge's direction. The two
resistors are placed by the closed form with the ideal-ramp pair, so that the pin's transition would
be 0.8 s and 1.25 s. On each copy, C1 is the capacitance that crosses the input threshold at the
real pin's time from the ramp's start, and C2 the one that, after C1 up to that threshold, gives
the real pin's 20 to 80 % transition. Both are found by bisection on the closed form. C1 and C2 are
then interpolated between the two copies, linearly in the pin's transition, to s.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Rule
   * - The copies do not bracket s
     - The point runs once more, its resistors placed by the nearer copy's own pair at 0.6 s and
       1.6 s. The four copies are then settled together, and a point that is still not bracketed
       fails its job with the copies' transitions.
   * - The copies straddle a jump
     - A copy whose pin turns back by more than 0.05 % of the supply before its far threshold has
       its far crossing wait for the turn, so the transition can jump between a copy that turned
       and one that did not (hdll mux2i_1 A0 falling: 991.9 ps at 265 kOhm, 1259.1 ps at 275 kOhm,
       ``probes/receiver_jump``). Such a point runs once more with two copies between the two, and
       the neighbours in resistor that bracket s are used. If those two still differ in their turn,
       it is a jump when their transitions grow faster than 1.5 times their resistors (a pin behind
       a linear capacitor grows more slowly than its resistor, and to about 1.2 times where the
       receiver's Miller charge grows with the resistor). A turn that fades out as the pin slows
       moves the crossing smoothly and is interpolated. Nothing is interpolated across a jump: the
       copy nearest s gives the pair, and the point is listed as fitted on one side of a jump.
       Copies whose resistors agree within 0.1 % count as one.
   * - A transition that does not grow with the resistor, a pin ahead of its source, no C2 that
       gives the transition
     - The point fails its job with its figures.

All receiver points of a job run in one more ngspice process (with ``alter``, one thread, seed 1),
the reruns in one more. Each arc and output edge has its own receiver grid. It starts from the
kit's points of the cell's grid (the even positions of the delay grid before any round, with the
load shift of section 5), and the interval rule of section 5 adds the midpoint of every interval
where C1 or C2 between points passes 0.8 of 5 % (no floor in time), for at most two rounds, one
process each. A disable arc is fitted at its first load only, so only its slew axis grows.
``reports/receiver-tt.md`` gives the points, reruns, jumps and added points of every library.

7.4 Power and leakage
---------------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Rule
   * - ``rise_power``, ``fall_power``
     - The energy from the supplies over the transient, less the leakage power (the supplies'
       power at the last sample) over its length, and less the load's C·V² where the supplies
       charge it (a rising output). C is the whole index. No internal power is written for a
       ``three_state_disable``, whose pull resistor draws a steady current. Where the load's C·V²
       is large against the internal energy (a rising output at a large load), the figure rests on
       the transient tolerances of section 6.2 and comes out well below a run at tighter
       tolerances (hd buf_1 A to X rising at 1.5 ns and 130 fF is such a case), so it is not
       accurate there.
   * - ``leakage_power``
     - The power of all sources (supplies and inputs) at the operating point of each input state,
       with its ``when``, at the arc deck's gmin and the leakage options of section 6.2.
       ngspice's default gmin (1e-12 S) stands across every junction in these runs, and at tt its
       current is larger than the devices' own leakage, so ``leakage_power`` and
       ``cell_leakage_power`` overstate the cells' leakage and are not the devices' figures.
   * - ``cell_leakage_power``
     - The mean over the input states.

``tests/test_power.py`` holds each figure at one point to a second ngspice run of a copy of the
committed netlist with a 0 V source on every device terminal, under the arc deck's options, ramp,
load and transient. The second way of the energy is VDD times the charge into the off-going devices
at the output less the charge into the PMOS gates, less the leakage. The charge into the off-going
devices is split by their own channel current (BSIM4's ``id``) into the short-circuit charge and
the charge of their own capacitance at the output. The second way of leakage is the sum of V·I over
every device terminal at the operating point. Each written figure must lie within 1 % of the second
way, and a doubled figure, the other edge's figure (for leakage, the nearest other state's) and the
load's C·V² taken on the wrong edge must lie outside it. At this fast ramp the output undershoots on
a rise and overshoots on a fall, so the off-going channel gives charge back and its short-circuit
part is negative. The figures are from ``python3 -m pytest tests/test_power.py`` (2026-12-20 11:38
UTC, commit ``b7afe2d+changes``) on the libraries of ``python3 -m udtwin run -j 4`` (2026-12-20
10:45 UTC, commit ``5477380+changes``), at hd inv_8 A to Y with the first slew (0.01 ns) and load
(0.5 fF) and at hd a21oi_2 in the state A1&!A2&!B1.

.. list-table::
   :header-rows: 1
   :widths: 16 13 17 29 25

   * - Figure
     - Written
     - Second way
     - Parts of the second way
     - Faults, off the second way
   * - ``rise_power``
     - 36.483 fJ
     - 36.488 fJ (-0.01 %)
     - Short-circuit -7.705, own capacitance 16.300, PMOS gates 27.893 fJ
     - Doubled +100 %, the fall's figure -144 %, C·V² on the wrong edge +4.4 %
   * - ``fall_power``
     - -15.925 fJ
     - -15.925 fJ (0.00 %)
     - Short-circuit -5.536, own capacitance 17.567, PMOS gates -27.956 fJ
     - Doubled -100 %, the rise's figure +329 %, C·V² on the wrong edge -10.2 %
   * - ``leakage_power``
     - 0.0239394 nW
     - 0.0239395 nW (0.00 %)
     - X10 and X11 0.0064 nW each, the largest
     - Doubled +100 %, state A1&A2&!B1 -12.5 %

7.5 Three-state outputs
-----------------------

ebufn_2's deck first measures Z's capacitance with the driver off. In each input state that
releases Z (TE_B high, A low or high), Z is forced up and down by a 100 ps ramp through 1 ohm with
the load capacitor set to 1e-21 F. The charge of the force source over each ramp, over the supply,
is one value. ``capacitance`` is the mean of the four, and the deck sets each point's load from it
(index less capacitance, with the move of section 5). The job recomputes the mean from the echoed
charges and fails if it differs from the deck's by more than 1e-5 of it.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Arc
     - Rule
   * - Combinational (A to Z)
     - As any combinational arc, with TE_B low and no pull on Z.
   * - ``three_state_enable``
     - Z is held at the other rail through 100 ohm until 25 ps (T0 / 2) and then released within
       1 ps, so an enable starts from the other rail. Its figures are those of sections 7.1 to 7.4.
   * - ``three_state_disable``
     - Z is pulled toward the other rail through 50 kOhm, and the point fails if Z starts more
       than 15 % of the supply from its driven rail. The delay runs from the input's 50 % crossing
       to where Z has moved 10 % of the supply from its driven level. The transition measured is the
       pulled output's time between the slew thresholds. The job tables and the datasheet keep it,
       and the library writes the arc's ``rise_transition`` and ``fall_transition`` as scalar 0, as
       the kits do. OpenSTA gives a pin, for each edge, the largest slew over every arc into it, so a
       written pulled transition would become Z's slew after an enable and slow the next stage
       (section 9.17). No CCS vector, arc-level receiver capacitance or internal power is written
       for it.


8. The Liberty written
======================

``udtwin lib`` writes one library for each kit, corner and netlist kind from the job tables of its
cells, the cached kit facts and ``signoff/pending``. The header comment names the command and the
job tables it was made from and points at this manual. It states, one sentence each, the two
departures from the kit's conventions: the derate written as 1.0 with the kit's slew index converted
where the kit's derate is not 1.0 (section 3), and each output's own capacitance counted inside the
load index, with the capacitance of each three-state output (section 3).

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Kind
     - Library name
     - File
   * - plain
     - ``udtwin_sky130_fd_sc_KIT__tt_025C_1v80``
     - ``build/lib/tt/LIBRARY.lib``
   * - extracted
     - ``udtwin_sky130_fd_sc_KIT__tt_025C_1v80_extracted``
     - ``build/lib/tt/LIBRARY.lib``

The library group holds the header of section 3 and these templates, sized by the grid (13 × 13
on the midpoint grid, more where the grid gained points): ``delay_template_N1xN2`` (``input_net_transition``,
``total_output_net_capacitance``), ``power_template_N1xN2`` (``input_transition_time``,
``total_output_net_capacitance``), ``ccs_template`` (the two and ``time``), and one
``receiver_cap_template_R1`` (pin level) or ``receiver_cap_template_R1xR2`` (arc level) for each
size of receiver table written, each table giving its own ``index_1`` and ``index_2`` (the receiver
grids of section 7.3). The header also names, for each input pin and edge, the arc, the output edge
and the load of its pin-level receiver values. Each cell holds these groups.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Group
     - Contents
   * - ``cell``
     - ``area``, ``cell_leakage_power``, one ``leakage_power`` a state and the kit's ``pg_pin``
       groups with ``pg_type`` and ``voltage_name``.
   * - Input ``pin``
     - ``direction``, ``related_power_pin``, ``related_ground_pin``, ``capacitance``,
       ``rise_capacitance``, ``fall_capacitance``, ``max_transition`` and the pin-level
       ``receiver_capacitance`` group.
   * - Output ``pin``
     - ``function``, for a three-state output ``three_state`` and ``capacitance``, the related
       power and ground pins, ``max_capacitance``, one ``internal_power`` group an arc (not a
       disable) and one ``timing`` group an arc.
   * - ``timing``
     - ``related_pin``, ``timing_sense``, ``timing_type``, ``when`` and ``sdf_cond``, then
       ``cell_EDGE`` and ``EDGE_transition`` for each output edge, the arc-level receiver
       capacitances and ``output_current_EDGE`` with one ``vector`` a grid point (not for a
       disable). A disable's ``EDGE_transition`` is the scalar 0 of section 7.5, which the header
       comment states.

The writer refuses a job that failed, job tables measured with different derates, a vector whose
times and currents differ in count, and a slew row whose ``reference_time`` values spread by more
than 0.1 ps. An arc that a pending row ``KIT:arc:CELL/CORNER/ARC_KEY`` names is left out of the
library, and a cell that a row ``NAME:liberty:CELL/CORNER/present`` names is not written at all
(section 10.2).

For the plain kind, ``udtwin lib`` also writes inv_8 alone as a sample. The committed samples
``samples/KIT/sky130_fd_sc_KIT__inv_8.tt.lib`` are held to a fresh build by signoff's
``[[rebuilt]]`` (section 10.1).


9. Checks the project owns
==========================

The project's checks run on the written libraries in ``make check`` and ``make test``. Each check
fails when an item fails and when it cannot run (a missing tool or file, an unreadable line, a
crash). The charge, consistency, arc-set and dcalc checks also fail when they saw nothing to judge,
while replay and zload report a library whose cells ``signoff/pending`` leaves out as N/A. Time
figures are held to 5 % of the reference or 2 ps, whichever is larger, the limit signoff's ``arcs``
uses. The pytest tests of sections 9.8 to 9.11 hold what the checks do not.

9.1 The Liberty reader
----------------------

The checks read a written library with ``udtwin.liberty.read.load_library``, not with
liberty-parser, which reads the kit Liberty (``reports/reader-tt.md``). It reads strictly, and a
fault of the writer fails the reading with the file and the line, counted from 1. The units must be
1ns, 1mA and (1, pf), ``nom_voltage`` must equal the operating conditions' voltage, and a vector
may hold only ``reference_time``, ``index_1`` to ``index_3`` and ``values``, with 2 to 40 strictly
increasing times. Any other group or attribute in a vector fails.

9.2 Charge
----------

``udtwin check`` integrates each CCS vector by trapezoids over its times. The charge must equal
the vector's load index times the supply (positive for a rise, negative for a fall) within 2 % or
1 fC, whichever is larger, and never have the opposite sign.

9.3 Consistency
---------------

The 1 fC floor exceeds the whole charge at the kits' lightest loads, so a vector that is all zeros
or cut short can pass the charge check. ``udtwin check`` therefore also integrates each vector as
OpenSTA does, starting at the rail and dividing the trapezoid charge by the load index, but without
OpenSTA's clamp at the end. The integrated voltage must pass the far slew threshold before the last
sample, and its 50 % and slew-threshold crossings must give the NLDM ``cell_EDGE`` and
``EDGE_transition`` of the same grid point within 5 % or 2 ps. The vectors of a timing group must
cover the NLDM grid once, with one ``reference_time`` a slew row (a spread of 0.1 ps at most), and
each combinational or enable timing group with ``cell_EDGE`` must carry ``output_current_EDGE``.

9.4 Arc set
-----------

``udtwin check`` compares the arcs written in each library with the arcs of the kit's functions
(section 4) for all nine cells, less those that ``signoff/pending`` excludes. An arc is compared by
related pin, pin, sense, type, and ``when`` as a Boolean function of the inputs. A missing, extra or
duplicated arc fails. A cell that is not written needs its ``.../CELL/CORNER/present`` row, a cell
that such a row names must not be written, and an arc row that names no expected arc fails as
stale. Exclusions are read only from the committed ``signoff/pending``, so a build cannot drop a
failing arc and leave a check nothing to fail on.

For the plain libraries the same command also reads the record of each datasheet page (section 12)
and fails where a page holds fewer arcs and edges than either twin's library writes, where a page
record is missing, and where no page was looked at. A pair with a gap holds no arcs and passes with
its gap named.

9.5 Receiver replay
-------------------

``udtwin replay`` holds the receiver model of inv_8's pin A. nand3b_1 (B to Y, A_N low, C high)
drives it with the middle slew of its grid, and inv_8's Y carries the first load of its grid, where
the pin-level values were taken. The run is repeated with inv_8 replaced by a capacitor that
switches from ``receiver_capacitance1`` to ``receiver_capacitance2`` when its node crosses 50 % in
the edge's direction, both read from the written pin-level tables at the slew the real receiver saw.
The driver's delay and transition must agree within 5 % or 2 ps, on both edges. A library whose
nand3b_1 or inv_8 is left out by ``signoff/pending`` is reported as N/A with the row that leaves it
out.

The replay in ngspice is what proves a receiver model here, because OpenSTA 3.1.0 reads
``receiver_capacitance1/2`` but none of its delay calculators uses them: a library copy with every
receiver value doubled gives every delay and slew of a two-stage design to the last digit printed
under dmp_ceff_elmore, ccs_ceff, prima and arnoldi, while a copy with the receiver pin's
``capacitance`` doubled moves them all (``probes/receiver_use/README.md``, run of 2026-12-20 05:43
UTC). The replay covers one pin so far. The replay of every input of every written cell is not
merged (``udtwin:todo:receiver_replay`` in ``signoff/pending``). A build of it (branch
``receiver-replay-all``) drives each pin by a ramp through a resistor at three splits (a step, and
ramps whose 20 to 80 % time is 0.25 and 0.75 of the pin's transition, each resistor placed by the
closed form of section 7.3 with the written values 0.6 into the first, a middle and the last slew
interval) and by inv_1 and nand3b_1 from the committed netlists, into the bare pin and through a
resistor, at three receiver loads. On the libraries of the clean-clone run at f7f41c9 (runs of
2026-12-20 15:29 and 15:35 UTC, branch at 2e6b7b4) the driver delay misses in 0 to 6 of 2054 to
2522 cases a library, but the transition at the receiver pin misses in 41 to 46 cases, up to 1.83
of the bound, and 28 to 56 cases land outside the middle half of their interval; 27 to 34 of the
74 to 90 receiver models of a library fail.

The pair a pin needs depends on the driver's shape at one transition and load
(``probes/receiver_shape/README.md``, runs of 2026-12-20 15:47 to 15:55 UTC). There each of a step
and ramps of 0.25, 0.5 and 0.75 of the transition drives the real receiver through a resistor found
again until the pin lands on the same transition, and each driver's own pair is fitted in closed
form. At hdll plain mux2i_1 A0 falling, 0.836 fF and 418.6 ps, the step needs C2 3.230 fF and the
0.75 ramp 2.525 fF, and the pair that does best for all four drivers misses by 1.38 of the bound in
ngspice; at hd plain and hdll extracted ebufn_2 A falling it misses by 1.31, and at hdll plain
ebufn_2 TE_B falling by 1.16. One pair at one slew and load is all a Liberty receiver table holds,
so at those points no way of fitting C1 and C2 meets the replay's gate on every driver. Behind the
fit's own driver (the ramp of 0.5) the written pair's worst share at the points where it lands is
0.09 to 0.58.


9.6 Outputs with their own capacitance
--------------------------------------

signoff's ``arcs`` places the whole index outside the cell, while the library counts Z's own
capacitance in it. ``udtwin zload`` stands in for those items. For each ebufn_2 arc and edge it
reruns ngspice at the written index less the written ``capacitance`` outside Z, at three grid
points (the first, middle and last of both axes, paired) and at nine points between them (a third
of the way into the first, a middle and the last interval of each axis, crossed).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Bound against ngspice
   * - ``cell_EDGE``, ``EDGE_transition`` (bilinear lookup)
     - 5 % or 2 ps. A ``three_state_disable`` is held on ``cell_EDGE`` only, and its
       ``EDGE_transition`` must be the scalar 0 of section 7.5, or the check fails.
   * - ``rise_power`` plus ``fall_power`` of an arc, at each point
     - Within a factor of 1.35 (signoff's bound for energy). One edge alone can lie near zero.

9.7 Delay calculators
---------------------

``udtwin dcalc`` times each written library with OpenSTA's delay calculators and compares them with
ngspice of the same cell and net, off the characterised grid.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Rule
   * - Points
     - Each timing arc and output edge at nine points, 0.6 of the way into the first, the middle
       and the last interval of each axis, crossed. A point on the grid is refused.
   * - Design
     - One instance a point, with a separate input port and output net. Its side inputs are tied in
       the Verilog to the arc's ``when``. All other timing edges into its output are disabled,
       because a pin's slew is the largest over all arcs into it.
   * - Net
     - A SPEF pi: near capacitance at the driver, 1 ohm, far capacitance. The far capacitance is
       half of the load above the vectors' first load, so the near end, which OpenSTA counts with a
       three-state pin's own capacitance, lies inside the vectors' load axis. A point whose near
       capacitance lies outside that axis is refused.
   * - OpenSTA
     - ``set_input_transition``, ``read_spef``, then for ``ccs_ceff``, ``prima`` and
       ``dmp_ceff_elmore`` the edge's ``delay_max_EDGE`` and the pin's ``slew_max_EDGE`` by
       ``get_property``. ``report_dcalc`` is not used, because in OpenSTA 3.1.0 it ends OpenSTA
       under ``ccs_ceff`` and prints the NLDM lookup under ``prima`` (row
       ``udtwin:opensta_report_dcalc_ccs``).
   * - ngspice
     - The netlist the library was built from, with the same ramp rule, thresholds and pi, run
       through the arc deck. A disable point has the characterisation's pull and 10 % rule
       (section 7.5), and one whose output never moves that far says so. The pulled output's
       transition is recorded and not compared, because the library writes a disable's transition
       as 0. OpenSTA's slew at a disable point must be 0, and only its delay is classed by the
       copies below.
   * - Bound
     - ``ccs_ceff`` and ``dmp_ceff_elmore`` within 5 % or 2 ps at each point. ``prima`` is run
       and recorded but not held to the bound while the ``tool:`` row ``udtwin:opensta_prima``
       stands, because OpenSTA 3.1.0's prima places a fixed conductance from the driver node to
       ground, which outweighs the first microamps of a slow-input vector
       (``probes/prima_vectors/README.md``).
   * - Fallback prediction
     - Before the run each figure is predicted to come from the vectors or from the NLDM tables.
       ``dmp_ceff_elmore`` reads the tables. ``ccs_ceff`` reads the vectors where the arc has
       them, the pi has a far capacitance, and the slew, the near capacitance and the whole load
       lie inside the vectors' axes, and the tables elsewhere. A disable arc has no vectors, so it
       is a predicted fallback.
   * - Proof of the prediction
     - Two copies of the library are timed too, with all NLDM delays and transitions doubled,
       and with all CCS currents scaled by 0.8. A figure read from the vectors stays within 1 % on
       the first copy and moves on the second. A table figure doubles (within 0.1) on the first
       and stays on the second. A gated figure whose class differs from its prediction fails, and
       so does a cell whose vectors ``ccs_ceff`` never reads.

The worst figure of each gated calculator is printed with its share of the bound. The last run's
figures are in ``reports/dcalc-tt.md`` (``udtwin report --dcalc``).

9.8 Two-stage timing
--------------------

``tests/test_two_stage.py`` reruns the probe ``probes/two_stage`` on the built libraries. inv_8
drives nand3b_1 B in both kits, on a lumped net and on a 1-ohm SPEF net. OpenSTA with
``dmp_ceff_elmore``, ``ccs_ceff`` and ``prima`` must give the slew passed to the second stage and
the second stage's delay within 5 % or 2 ps of ngspice. This is where a library written with the
kit's derate would fail.

9.9 Netlist-copy and extraction tests
-------------------------------------

``tests/test_netlist.py`` holds each plain copy to the kit source device by device (nodes, model,
w, l, total multiplicity and each other kept key, the subcircuit's name and port order). It checks
that the generator line remakes the copy exactly, that no copy names a path of the machine, that
hdll inv_8 equals signoff's conversion of the CDL (``tests/fixtures/signoff_hdll_inv_8.spice``),
and that a doubled PMOS length, a missing or extra device and a garbled netlist are found.

``tests/test_extract.py`` holds each extracted netlist to its plain copy and to a fresh Magic run.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Test
     - What must hold
   * - Ports and capacitance
     - Port names and order equal the plain copy's, there is at least one capacitor, and the
       second line is the generator line.
   * - Devices
     - Once parallel fingers are merged (same model, l, gate, bulk and diffusion nets), the
       devices equal the plain copy's in count, model, l and total w.
   * - netgen
     - netgen with the kit's setup, the capacitors ignored, matches the two uniquely and without
       property errors.
   * - Fresh extraction
     - A new Magic run equals the committed netlists, devices and capacitors compared as sets,
       because Magic writes the capacitors in another order from run to run.
   * - Failures
     - An edited netlist, a garbled or truncated one, a missing layout, an unknown cell and a
       missing Magic or netgen fail.

hdll a21oi_2 fails the device and netgen tests as a strict expected failure. The kit's hdll CDL
joins the two A1-A2 NMOS stacks at one node, where its GDS draws two, and the extracted netlist is
the layout's (row ``udtwin:kit_cdl:hdll/a21oi_2``).

9.10 Hand calculations and second simulations
---------------------------------------------

The figures that signoff does not simulate are each held to a second calculation, tightly enough to
catch a factor of two or a swapped edge.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Test
     - Comparison
     - Bound
   * - ``tests/test_hand.py``
     - Input pin ``capacitance`` of inv_8 A and nand3b_1 B and C against C_ox·W·L summed over the
       devices whose gate is the pin (*The Inverters*, section "Computing the Capacitances"), with
       the oxide thickness of the kit's models. Each ``reference_time`` against T0 plus half the
       ramp.
     - Ratio 0.75 to 1.25. Within 0.1 ps.
   * - ``tests/test_hand_z.py``
     - ebufn_2's Z ``capacitance`` against the overlap, junction and channel terms of its devices
       with the driver off, from the plain copy and the kit's model parameters.
     - Ratio 0.7 to 1.4.
   * - ``tests/test_disable.py``
     - Each ``three_state_disable`` table of both kits, at the middle slew and load, the middle slew
       and first load, and the fastest slew and first load, against a second ngspice run with a
       current source equal to the pull's initial current in place of the 50 kOhm resistor, with
       the RC correction. Doubled and exchanged disable values must be caught.
     - 5 % or 2 ps.
   * - ``tests/test_power.py``
     - hd inv_8 A to Y ``rise_power`` and ``fall_power`` at the first slew and load, and hd a21oi_2
       ``leakage_power`` when A1&!A2&!B1, against a second ngspice run of a netlist copy with a
       0 V source on every device terminal (section 7.4). A doubled figure, the other edge's
       figure and the load's C·V² taken on the wrong edge must be caught.
     - 1 %.
   * - ``tests/test_receiver.py``
     - The receiver fit's closed form against a forward-Euler integration, and a linear and a
       two-segment capacitor behind the reference driver in ngspice, fitted back to themselves;
       the two segments swapped must not fit back (section 7.3).
     - 0.02 % (Euler), 0.5 % (ngspice).

hd ebufn_2 TE_B to Z when A, at the middle slew and the first load, is a strict expected failure of
the disable test, listed as ``udtwin:disable_second_way:hd/A/first_load``. With Z released from 1
the pull-up turns off along the TE_B ramp, where a resistor and a current source pull Z differently.

9.11 Other tests
----------------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it holds
   * - ``tests/test_interpolation.py``, ``tests/test_sta_lookup.py``
     - Each interpolation routine of the project, off the grid in both axes and in the last
       interval, on a table whose four corners differ. OpenSTA's NLDM lookup is bilinear.
   * - ``tests/test_build.py``
     - Each job of both kinds wrote its tables with one process and one model load a grid round
       (at most two more rounds), its grown grid holds the base grid, its JSON is under 3 MB, no waveform is left, and both plain libraries carry one ``VDD`` voltage map and the
       derate 1.0.
   * - ``tests/test_pending.py``
     - The rules of ``signoff/pending`` in section 10.2.
   * - ``tests/test_faults.py``
     - Each planted fault starts with "Deliberate test bug", applies to the tree without offset or
       fuzz, and is planted by a signoff configuration.
   * - The unit tests
     - Arcs, kit facts, netlists, jobs, decks, measurement, the writer, the checks and the reports,
       on hand-made inputs (those written as files are in ``tests/cases/``).

9.12 Planted faults
-------------------

Each fault is a patch in ``tests/faults/`` whose first line says it is a deliberate test bug.
signoff applies it to a copy of the project, runs its build, which remakes only what the patch
touches, and requires the named check to turn from passing to failing. The faults that patch the
Liberty writer are built by ``udtwin lib`` from the job tables, with no new simulation.

.. list-table::
   :header-rows: 1
   :widths: 22 34 26 18

   * - Fault
     - Patch
     - Caught by
     - Configurations
   * - ``ccs_time_x1000``
     - The writer scales the CCS time axes by 1000.
     - ``udtwin check`` (``FAIL charge``)
     - hd, hdll
   * - ``mux2i_currents_swapped``
     - The writer swaps the rise and fall currents of mux2i_1's first arc.
     - ``udtwin check`` (``FAIL charge``)
     - hd, hdll
   * - ``nand3b_sense_flipped``
     - The writer gives nand3b_1 B to Y the sense ``positive_unate``.
     - signoff ``liberty``
     - hd, hdll
   * - ``receiver_segments_swapped``
     - The receiver fit returns its two capacitances in the wrong order.
     - ``udtwin replay``
     - hd, hdll
   * - ``a21oi_pmos_l_doubled``
     - One PMOS length of the a21oi_2 copy doubled.
     - signoff ``arcs``
     - hd, hdll
   * - ``a21oi_pmos_l_doubled_copy_test``
     - The same patch.
     - ``tests/test_netlist.py``
     - hd, hdll
   * - ``ebufn_z_whole_index``
     - The characterisation places the whole index outside Z.
     - ``udtwin zload``
     - hd, hdll
   * - ``ccs_index1_ps``
     - The writer writes the CCS ``index_1`` in ps.
     - ``udtwin dcalc``
     - hd, hdll
   * - ``hdll_kit_derate``
     - The job measures and the writer writes hdll's kit derate 0.75 at the kit's index.
     - ``tests/test_two_stage.py``
     - hdll
   * - ``path_sides_as_opensta``
     - The path rerun leaves every stage's side inputs at the levels OpenSTA wrote.
     - ``udtwin path`` (the simulated edge of mux2i_1 S rising)
     - hd, hdll
   * - ``disable_pulled_transition``
     - The writer gives each ``three_state_disable`` the pulled output's transition tables in place
       of scalar 0.
     - ``udtwin path`` (the enable path of section 9.17)
     - hd, hdll

With ``ccs_index1_ps`` OpenSTA finds all slews outside the vectors' axis and falls back to the
tables, so no cell's vectors are read. The consistency check also fails that copy, because its
vectors no longer cover the NLDM grid. The netlist fault sits in a21oi_2, whose signoff ``arcs``
items carry no ``tool:`` row. The fault of the path rerun touches no built file, and its build
writes the kit's library again from the job tables, as the faults of the writer do, so that the
copy holds the library that ``udtwin path`` reads.

9.13 Receiver split
-------------------

``python3 -m udtwin split`` splits the input charge of every input pin and edge where the node
that the pin's devices drive crosses 50 % of the supply, as *The Inverters* does in the sections
"The Miller Effect" and "Computing the Capacitances". Each part is set against its hand charge, the
charge that the pin's gate, overlap and netlist capacitances take for the change of the voltage
across each of them over the same part. An overlap whose far plate is the switching node sees the
input's step and the node's swing the other way, which is the Miller effect of that lecture. The
figures are printed, and ``python3 -m udtwin report --split`` writes them to
``reports/receiver-split-tt.md``. No check or gate holds them. Each cell of a library is one ngspice
process of the arc deck, with the points made by ``plan.point`` and the voltages of the node and of
every far plate saved as well (``-j`` workers, default 1), and the records are written to
``build/split/KIT_CORNER_KIND.json``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Rule
   * - Node
     - A pin whose devices form an inverter (an nfet from a ground rail and a pfet from a power rail
       on one drain other than the output) drives that inner node. These are nand3b_1 A_N, ebufn_2
       A and TE_B, and mux2i_1 S. Every other pin drives the output.
   * - Arc
     - The pin's first combinational arc, with the side inputs of its ``when``. ebufn_2 TE_B has
       none and takes its first ``three_state_enable`` arc for the falling edge and its first
       ``three_state_disable`` arc for the rising edge.
   * - Ramp
     - The smallest index slew of the written ``cell_rise`` and ``cell_fall`` of the arc whose
       full-swing ramp T still runs for 0.1 T after the output's 50 % crossing on both edges, that
       is T/2 − d ≥ 0.1 T for the written cell delay d at the first load. The load is the first
       of the axis. An inner node crosses before the output, so the rule holds there too. A point
       whose input has reached its rail before the node crossed is refused.
   * - Parts
     - The input's charge up to the node's crossing (before) and after it, each over the full
       swing, so that the two add up to the pin's capacitance at that point. The input's voltage
       step in each part is printed beside it.
   * - Hand charge
     - Over the devices whose gate is the pin, each term times the multiplicity: the gate
       C_ox·W·L with C_ox = EPSROX·ε0/TOXE, times the input's step ΔV_in in the part, and the
       overlaps CGDO·W and CGSO·W, each times Δ(V_in − V_far) over the part, where V_far is the
       instance's drain for CGDO and its source for CGSO. Every netlist capacitor on the pin's net
       adds its capacitance times Δ(V_in − V_far) with V_far its other terminal. The extracted
       netlists carry such capacitors and the plain copies carry none. Junction terms belong to the
       driving output and are left out. The ratio of the part's charge to its hand charge is
       printed.
   * - Far nodes
     - The voltage of every far plate is saved in the split's own transient and its change over
       each part is taken from the samples, the crossing interpolated. A port is the testbench net
       of its own name. Any other node is saved inside the instance as ``v(xdut.NODE)``, and
       Magic's names keep their ``#`` (ngspice 45 saves and writes ``v(xdut.a_53_93#)`` as
       named). A far node missing from the data, or one whose values are not finite or do not
       match the time samples, fails its point.
   * - Parameters
     - TOXE, EPSROX, CGDO and CGSO come from ``continuous/models_fet.spice`` of the ``.lib tt``
       section, in the bin whose LMIN, LMAX, WMIN and WMAX hold the device (LMIN ≤ L < LMAX), with
       their expressions evaluated from the section's own ``.param`` values. A missing parameter
       fails the run.
   * - Kit figure
     - For hd, the ``miller_cap_rise`` or ``miller_cap_fall`` of each input's ``ccsn_first_stage``
       groups in the kit's CCS-noise libraries at ss_n40C_1v60 and ff_n40C_1v95, for the edge the
       stage's output takes, is printed beside the hand Miller figure, the capacitance of the
       overlaps and capacitors whose far plate is the driven node. It is read with liberty-parser
       and cached under ``build/split/``, and no library takes a value from it.

``tests/test_split.py`` works the hand charge of hd inv_8 A, on both edges and in both netlist
kinds, from the terms and the saved steps, and holds each part's charge within a factor of 1.5 of it
either way. The gate term takes C_ox·W·L over the whole step, although each device has no channel
over part of it, so the first part of the falling edge lies farthest from its hand charge. The bound
lies above the worst part of the true cases and below the worst part of every swapped or doubled
case but one. The swapped edges set the hand charges of one edge against the other edge's
measurement with the sign turned, because with the sign kept they differ in sign and fail at once.
The doubled cases double one kind of term in the hand charge. Doubling the extracted netlist's
capacitors on A is not caught and stands in the tests as an expected failure. The figures below are
measured charge over hand charge from the records of ``python3 -m udtwin split --kind plain -j 2``
(2026-12-20 11:09 UTC) and ``python3 -m udtwin split --kind extracted -j 2`` (2026-12-20 11:11 UTC),
both at commit ``85a9d95+changes``, on the libraries of ``python3 -m udtwin run -j 4`` (2026-12-20
10:45 UTC, commit ``5477380+changes``) and ``python3 -m udtwin run --kind extracted -j 4``
(2026-12-20 10:54 UTC, commit ``6d5b310+changes``). The worst factor is given for the falling and
the rising measurement.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Case at hd inv_8 A
     - Falling, before
     - Falling, after
     - Rising, before
     - Rising, after
     - Worst factor
     - Result
   * - True, plain
     - 0.706
     - 1.103
     - 0.776
     - 0.737
     - 1.416 / 1.357
     - Passes
   * - Edges swapped, sign turned, plain
     - 0.886
     - 0.501
     - 0.619
     - 1.624
     - 1.998 / 1.624
     - Fails
   * - Gate doubled, plain
     - 0.396
     - 0.693
     - 0.437
     - 0.429
     - 2.527 / 2.331
     - Fails
   * - Overlaps doubled, plain
     - 0.581
     - 0.783
     - 0.633
     - 0.575
     - 1.722 / 1.739
     - Fails
   * - All terms doubled, plain
     - 0.353
     - 0.552
     - 0.388
     - 0.369
     - 2.833 / 2.713
     - Fails
   * - True, extracted
     - 0.739
     - 0.980
     - 0.811
     - 0.754
     - 1.354 / 1.326
     - Passes
   * - Edges swapped, sign turned, extracted
     - 0.920
     - 0.566
     - 0.651
     - 1.305
     - 1.765 / 1.537
     - Fails
   * - Gate doubled, extracted
     - 0.434
     - 0.626
     - 0.480
     - 0.459
     - 2.304 / 2.179
     - Fails
   * - Overlaps doubled, extracted
     - 0.617
     - 0.759
     - 0.673
     - 0.610
     - 1.620 / 1.639
     - Fails
   * - Capacitors doubled, extracted
     - 0.670
     - 0.856
     - 0.733
     - 0.673
     - 1.493 / 1.486
     - Passes (listed as an expected failure)
   * - All terms doubled, extracted
     - 0.369
     - 0.490
     - 0.406
     - 0.377
     - 2.708 / 2.652
     - Fails

Over the 114 rows of the four libraries in the same runs, the part farthest from its hand charge
lies a factor 1.23 to 1.68 from it. Nine rows pass 1.5, the largest at ebufn_2 TE_B rising after
the crossing (1.68 for hdll plain, 1.65 for hd plain), so the bound is held at inv_8 A only.


9.14 The test design
--------------------

``python3 -m udtwin design`` maps ``design/udtwin_test.v`` to each written library of a netlist
kind and times it. The design holds an inverting mux, an and-or-invert, an or-and-invert, a NAND
with one inverted input, one inverted net into eight outputs, and ebufn_2 instantiated where the
library holds it. Yosys maps it with ``design/map.ys`` (``flatten -separator _``, ``synth``, then
``abc -liberty``). Each
written kind that ABC did not choose then gets an instance of its own in a top module around the
design, its inputs on the design's inputs and its output a port of its own, and the whole is mapped
again, so every written kind lies on a timed path. OpenSTA reads the mapped netlist with its
library (``sta/design.tcl``: a virtual clock of 10 ns on every input and output, 0.1 ns input
transitions, 5 fF on every output) and reports one path a path end as JSON.

The command fails on a library without buf_1 or nand2_1 (naming the twin, since ABC cannot map
without a buffer and a two-input NAND, measured with Yosys 0.69: "ABC failed with status B" and
"Could not match both phases of AIG node"), on a Yosys or OpenSTA run that fails or ends with a
warning or an error line, on a mapped cell of another kit or not in the library, and on a design
with no timed path. ``make design`` runs it on both kinds, and ``python3 -m udtwin report --design``
writes ``reports/design-tt.md``: each mapping's cells by kind, those ABC chose, the kinds a library
leaves out with their pending rows, and every timed path with the kinds on it.

9.15 SDF and Icarus
-------------------

``python3 -m udtwin sdf`` writes, for each written library of a netlist kind, a Verilog model of
every cell and the SDF of the library's mapped test design (section 9.14). OpenSTA reads the SDF
back, and Icarus Verilog 13 simulates the mapped netlist on the models with the SDF. Each timed path
of section 9.14 is run from both edges of its start. OpenSTA times the path at each start edge
through every pin of its worst path (``-rise_from`` or ``-fall_from``, then ``-through`` at each
pin), once without the SDF and once after ``read_sdf``. The files of a library are under
``build/sdf/CORNER/KIT_KIND/`` and the record of a kind is ``build/sdf/KIND.json``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - As built
   * - Models
     - One module a cell in ``LIBRARY.v`` (``udtwin/views/verilog.py``), its output an ``assign`` of
       the Liberty ``function``, released to ``z`` where ``three_state`` holds. The ``specify``
       block holds one path a related pin and ``when`` state, ``if (...)`` with the arc's
       ``sdf_cond`` and the polarity of its ``timing_sense``. A three-state pin's path in a state
       takes the enable or disable of that state that makes each output edge. A pin whose states
       give both senses (mux2i_1 S) gets one edge-sensitive path (``posedge``, ``negedge``) an
       input edge and state.
   * - Values in the models
     - The ``cell_rise`` and ``cell_fall`` of each arc's job table at the grid point nearest 0.1 ns
       and 5 fF on a log scale (the design's input transition and output load), stated above each
       module. A negative value there fails.
   * - COND SDF
     - ``write_sdf -no_timestamp -no_version -digits 4`` after the constraints of
       ``sta/design.tcl`` (``sta/sdf.tcl``), with a generator line put first. OpenSTA writes one
       IOPATH with ``COND`` from the ``sdf_cond`` of each combinational and three_state_enable arc,
       and no disable. The reader (``udtwin/views/sdf.py``) takes IOPATH, COND and INTERCONNECT in
       one ABSOLUTE group a cell, with TIMESCALE 1ns and DIVIDER /, and fails on anything else, on
       a COND that names no such arc of the library, and on an INTERCONNECT that is not zero.
   * - ``read_sdf``
     - Must print no warning or error. A COND that matches no arc warns, and a garbled file is an
       error.
   * - COND-free SDF
     - One IOPATH an instance and pin pair, each output edge at the largest max value of the
       pair's COND entries, the slowest state that OpenSTA's max path takes. A single value of
       OpenSTA's stands for each edge of its arc. Where the pair's arcs have both senses, the
       largest is taken per input edge too and written as ``(IOPATH (posedge S) Y ...)`` and
       ``(IOPATH (negedge S) Y ...)``, because one value per output edge would mix the two arcs.
       Values are written as min:typ:max triples of that value, because Icarus annotates the
       typical value and leaves a path as it was where that is empty. INTERCONNECT entries are
       left out, because Icarus cannot find a port of the design named in one. TE_B to Z carries
       the enable values only, as OpenSTA writes no disable.
   * - Instance names
     - ``design/map.ys`` joins the levels of the design with ``_`` (``core_u_ebufn``), because
       Icarus 13 splits an SDF instance name at every ``.``, escaped or not, and prints an error
       before it finds the whole name.
   * - Side inputs
     - The mapped netlist's logic is evaluated from each cell's ``function`` over the design's 256
       input vectors. For each path and start edge the vector must hold every side input of every
       stage at one level while the start toggles and give each stage the output edge of
       OpenSTA's report. Of those vectors the testbench takes the one whose side states are the
       slowest state at the most stages, the first in input order on a tie. A path and edge with
       no such vector fails.
   * - Testbench
     - A timescale of 1 ns with a precision of 1 fs in the models and the testbench. ``iverilog -gspecify``,
       ``$sdf_annotate`` of the COND-free file on the design instance, and ``vvp -n`` with
       ``-sdf-warn``. For each path and edge the vector is set, 5 ns pass, the start toggles, and
       after 5 ns more the testbench prints the changes at the path's end, the time of the last
       one from the toggle and the end's level.
   * - Failures
     - A path whose delay with the SDF, or whose Icarus delay, lies more than 1 ps from OpenSTA's
       delay without the SDF, or whose edges in OpenSTA change with the SDF. Any output of
       iverilog, and any vvp line other than a measurement and ``$finish`` (every SDF error and
       warning, "COND not supported" among them). A COND entry in the COND-free file, and a
       specify path of an instance without an IOPATH there, which Icarus would keep at its model
       value without a warning. At a path's end, a count of changes other than one or a wrong
       final level.

The command prints its failing items (all with ``-v``) and ends with ``udtwin sdf: PASS`` or
``udtwin sdf: FAIL``. ``make sdf`` runs it on both kinds, and ``python3 -m udtwin report --sdf``
writes ``reports/sdf-tt.md`` with each path's delay from OpenSTA without and with the SDF and from
Icarus. The figures below are those of the runs ``python3 -m udtwin sdf --kind plain`` of
2026-12-20 13:52 UTC and ``--kind extracted`` of 13:53 UTC, both at commit ``c92ba18``, on the
mappings of ``python3 -m udtwin design`` at the same commit and the libraries of
``python3 -m udtwin run -j 6`` (12:52 UTC) and ``--kind extracted`` (12:58 UTC) at commit
``3d509cf``. The difference is of the delay less OpenSTA's delay without the SDF, the worst by
magnitude.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 18 18 18

   * - Library
     - Paths
     - Runs (path and edge)
     - With SDF
     - Icarus
     - COND / COND-free IOPATHs
   * - hd plain
     - 16
     - 32
     - −0.12 ps
     - −0.12 ps
     - 73 / 66
   * - hdll plain
     - 16
     - 32
     - −0.09 ps
     - −0.09 ps
     - 73 / 66
   * - hd extracted
     - 16
     - 32
     - −0.08 ps
     - −0.08 ps
     - 73 / 66
   * - hdll extracted
     - 16
     - 32
     - +0.10 ps
     - +0.10 ps
     - 74 / 69

In every run Icarus gives OpenSTA's delay with the SDF to the femtosecond, so both differences are
the rounding of the SDF's four decimals summed along the path. Every stage of every run held the
slowest state. No timed path passes ebufn_2 TE_B, because the worst path to z starts at b, so the
three-state enable and disable were not run.



9.16 The worst paths in ngspice
-------------------------------

``python3 -m udtwin path`` reruns in ngspice the worst path to each path end of the test design, on
every written library of a netlist kind and its mapping by ``udtwin design`` (section 9.14). OpenSTA
reads the library and the mapped netlist with the constraints of ``sta/design.tcl``, and
``sta/path.tcl`` takes the start of the worst path to each path end. For a rising and for a falling
start it writes the worst path from there to the same end with ``write_path_spice -simulator
ngspice``. The subcircuit file holds the library's own netlists of its kind, and the model file the
``.param`` and ``.include`` lines of the arc deck (section 6.2). The project reads which arc OpenSTA
used at each gate, prepares each deck by the rules below, and runs it in one ngspice process of one
thread, ``-j`` decks at a time.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Rule
   * - Paths
     - Two a path end, one for each edge at its start, so 32 a library of the test design. A start
       edge from which OpenSTA finds no path to the end fails.
   * - Arc used
     - At each gate, the one timing arc between its input and output pins whose delay for the
       output edge equals the delay OpenSTA added there, to the 1e-6 ns that OpenSTA prints. A gate
       where no arc or more than one arc fits fails.
   * - Side inputs
     - Every other input of the gate is set to its level in that arc's ``when``. OpenSTA 3.1.0 sets
       them from the first cube of the cell's function, whatever the arc. For mux2i_1 S rising on
       the ``positive_unate`` arc (``A0&!A1``) it writes A0 = 0 and A1 = 1, under which Y falls where
       the path rises. It gives a21oi_2 B1 the state A1 = A2 = 0, the fastest of its three arcs,
       where STA times ``A1&!A2``, the slowest. A side input without its source in the deck fails.
       The inputs of the instances that only load a net are left as OpenSTA wrote them.
   * - Input ramp
     - Only the path's start is driven by a source, and each later stage by the stage before it.
       OpenSTA writes a straight ramp from 0 whose full swing is the slew over the span of the slew
       thresholds. It must equal the library's rule, the slew times ``slew_derate_from_library``
       over that span (section 6.2), within the four digits OpenSTA prints, or the path fails. The
       source is then written again by the rule. With the derate written as 1.0 the two agree, and
       a copy of the hdll library with the kit's 0.75 would part them (166.7 ps against 125 ps at
       the design's 0.1 ns input transition).
   * - Output loads
     - OpenSTA's deck reaches each output port through 0.1 mOhm but leaves out its ``set_load``. A
       capacitor of the port's load (5 fF) is placed at each output port on a net of the path.
   * - Subcircuits
     - Each cell instantiated in the deck must be defined in the subcircuit file that OpenSTA wrote
       beside it, or the path fails.
   * - Transient
     - The library's temperature, the options of the arc deck, and a transient to twice the stop
       time OpenSTA wrote with a largest step of 1/2000 of it. Each pin of the path is copied to a
       probe node by a unit-gain source, because ngspice's control language refuses node names
       such as ``_36_/S`` and ``y_fan[0]`` ("bad v() syntax").
   * - Edges
     - A node's simulated edge is rise or fall when it starts and ends on opposite sides of half the
       supply, and none otherwise. The start and each gate's output must have the edge the path
       names, or the path fails with no figure.
   * - Bound
     - The whole path's delay, from the last crossing of the output threshold at the start to that
       at the end, must lie within 10 % of ngspice's. The delay and transition of each stage are
       reported but not bounded.

The subcircuit file handed to OpenSTA indents each device line by one space. OpenSTA 3.1.0 takes
the last word of each line inside a subcircuit that begins with X for one more subcircuit it needs,
which in these netlists is ``l=0.15``, and stops with error 1605, while ngspice reads the indented
lines unchanged. OpenSTA also frees the paths it found when it searches again, so ``sta/path.tcl``
keeps the start and end pins and reads each path's points before it writes the deck.

The command prints each failing item (with ``-v`` also each passing path), one a path and one a
stage whose edge differs, and ends with ``udtwin path: PASS`` or ``udtwin path: FAIL``. A library, design, tool, deck or OpenSTA line that cannot be read
fails it. ``make path`` runs it on both kinds after ``make design`` and before ``make pytest``, and
``python3 -m udtwin report --path`` writes ``reports/path-tt.md`` with each path stage by stage.

On the runs ``python3 -m udtwin path --kind plain`` and ``--kind extracted`` of 2026-12-20 13:45
UTC at commit ef58d8d, on the libraries of ``python3 -m udtwin run -j 6`` (12:52 UTC) and ``--kind
extracted -j 6`` (12:58 UTC) at commit 3d509cf, all 128 paths pass (``reports/path-tt.md``). The
design's worst path runs from s falling through inv_1 and four nand2_1 to y_fan[0] rising, and
y_fan[1], y_fan[6] and y_fan[7] arrive at the same time. The largest error in each library lies on
the path from s rising through inv_1 alone to y_fan[2].

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 16 16 16

   * - Library
     - Paths
     - Largest error
     - Worst path, OpenSTA
     - Worst path, ngspice
     - Worst path, error
   * - hd plain
     - 32
     - +6.30 %
     - 508.88 ps
     - 511.50 ps
     - -0.51 %
   * - hdll plain
     - 32
     - +5.84 %
     - 533.19 ps
     - 540.66 ps
     - -1.38 %
   * - hd extracted
     - 32
     - +5.63 %
     - 605.81 ps
     - 612.80 ps
     - -1.14 %
   * - hdll extracted
     - 32
     - +5.92 %
     - 674.94 ps
     - 687.17 ps
     - -1.78 %

In the same runs OpenSTA wrote side levels other than the arc's ``when`` only at mux2i_1 S rising,
in all four libraries, and each input ramp took the 166.7 ps that the library's rule gives (166.67
ps).

``tests/test_path.py`` checks the side inputs by hand on OpenSTA's decks of s to y_mux (mux2i_1 S)
and c to y_aoi (a21oi_2 B1) on the hd library, the ramp at one hdll point and on a copy of that
library written with the kit's derate, a path just past 10 % on each side, a stage whose simulated
edge differs, a deck whose subcircuit file lacks a cell, and garbled OpenSTA lines. It also requires
of each library's record both edges at every path end, each path within the bound, each kind of
the mapped design on a rerun stage and the design's worst path among those rerun. The planted fault
``path_sides_as_opensta`` (section 9.12) leaves the side inputs as OpenSTA wrote them, and
``udtwin path`` fails it on mux2i_1 S rising in both kits.

9.17 The three-state enable path
--------------------------------

In the test design ebufn_2 drives the output port z, so no cell reads Z's slew and no timed path
passes TE_B. ``udtwin path`` therefore also times, in each library that holds ebufn_2, a path of
its own through TE_B enabling Z into a gate input (``udtwin/verify/enable.py``). OpenSTA reads a
netlist and a SPEF that the command writes, and ngspice runs the library's netlists of its kind
with the same wires (``udtwin/char/decks/enable_path.sp.j2``), one process of one thread a case.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Rule
   * - Path
     - buf_1 A to X, inv_1 A to Y, ebufn_2 TE_B to Z, nand3b_1 B to Y and inv_1 A to Y. The input
       rises, so TE_B falls and enables Z. A library that holds ebufn_2 but not one of the other
       cells fails.
   * - Cases
     - ebufn_2 A tied high (Z rises) and tied low (Z falls). nand3b_1 A_N is tied low and C high.
       The ties are constants in the Verilog and ideal sources in the deck.
   * - Wires
     - Every inner net is a pi of 4 fF, 2 fF at the driver pin, 50 ohm, and 2 fF at a far node
       that reaches each receiver through 1 ohm. Each inner net also drives one more inv_1, whose
       output carries 1 fF. The net to the output port is a pi of 5 fF, 50 ohm and 5 fF.
   * - OpenSTA
     - ``set_input_transition 0.08`` at the input, ``read_spef``, then under ``ccs_ceff`` and
       ``dmp_ceff_elmore`` the one path from the input's rise to the output, with each pin's
       arrival and ``slew_max``. A Warning or Error line fails.
   * - ngspice
     - A straight ramp by the library's rule from 50 ps. Z is held at the level opposite to A
       through 100 ohm until the ramp starts and then let go within 1 ps, as a keeper or the bus's
       previous driver would leave it. The transient runs to the ramp's end plus three times
       OpenSTA's longer path, with a largest step of 1/2000 of it, under the arc deck's options.
       Every pin must start and end within 0.5 % of the supply of opposite rails.
   * - Bound
     - Each pin's simulated edge must be OpenSTA's, and the whole path, from the input's 50 %
       crossing to the output's, must lie within 10 % of ngspice's under each calculator.

OpenSTA gives Z, for each edge, the largest slew over every arc into it. A disable arc's transition
is written as scalar 0 (section 7.5), so after an enable Z carries the enable's own slew. The
figures below are from the clean-clone run of ``.ci/run`` at commit 47cb1d5 (section 11), its
``python3 -m udtwin path --kind plain`` (2026-12-21 00:35 UTC) and ``--kind extracted`` (00:36 UTC)
on the libraries of its main jobs (00:09 and 00:21 UTC), and in ``reports/path-tt.md``.

.. list-table::
   :header-rows: 1
   :widths: 20 8 16 14 14 14 14

   * - Library
     - Z
     - ngspice
     - ``ccs_ceff``
     - Error
     - ``dmp_ceff_elmore``
     - Error
   * - hd plain
     - rise
     - 588.45 ps
     - 572.24 ps
     - -2.76 %
     - 571.09 ps
     - -2.95 %
   * - hd plain
     - fall
     - 494.98 ps
     - 484.52 ps
     - -2.11 %
     - 483.04 ps
     - -2.41 %
   * - hdll plain
     - rise
     - 627.36 ps
     - 607.04 ps
     - -3.24 %
     - 606.17 ps
     - -3.38 %
   * - hdll plain
     - fall
     - 525.83 ps
     - 509.53 ps
     - -3.10 %
     - 508.84 ps
     - -3.23 %
   * - hd extracted
     - rise
     - 704.70 ps
     - 685.85 ps
     - -2.67 %
     - 683.27 ps
     - -3.04 %
   * - hd extracted
     - fall
     - 617.79 ps
     - 604.83 ps
     - -2.10 %
     - 602.50 ps
     - -2.47 %
   * - hdll extracted
     - rise
     - 790.65 ps
     - 768.32 ps
     - -2.83 %
     - 766.65 ps
     - -3.04 %
   * - hdll extracted
     - fall
     - 687.28 ps
     - 671.66 ps
     - -2.27 %
     - 670.09 ps
     - -2.50 %

``tests/test_enable.py`` checks the netlist, the SPEF and the deck by their lines, a path just past
10 % on each side, an edge that differs from OpenSTA's, a pin that does not reach the other rail,
garbled OpenSTA lines, a library without ebufn_2 and one without nand3b_1. It also requires both
cases of every library's record within the bound. The planted fault ``disable_pulled_transition``
(section 9.12) writes the pulled transitions again, and ``udtwin path`` fails it.


10. Sign-off
============

10.1 Configurations
-------------------

signoff judges each library in one of four configurations, each of kind ``models``. Each includes
its locked ``signoff/NAME.limits.toml``, which holds the kit, the three corners tt, ss and ff, and
the limits. Only a last line of ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that each
failed item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 12 38 26 24

   * - Name
     - Library (corner tt)
     - Netlist signoff simulates
     - Limits
   * - ``hd``
     - ``build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80.lib``
     - the kit's SPICE
     - 5 % or 2 ps, kit median 25 %
   * - ``hdll``
     - ``build/lib/tt/udtwin_sky130_fd_sc_hdll__tt_025C_1v80.lib``
     - the kit's CDL, as signoff converts it
     - 5 % or 2 ps, kit median 25 %
   * - ``hd_ext``
     - ``build/lib/tt/udtwin_sky130_fd_sc_hd__tt_025C_1v80_extracted.lib``
     - ``netlists/extracted/hd/``, cell by cell (``parasitics = "c"``)
     - 5 % or 2 ps, kit median 10 %
   * - ``hdll_ext``
     - ``build/lib/tt/udtwin_sky130_fd_sc_hdll__tt_025C_1v80_extracted.lib``
     - ``netlists/extracted/hdll/``, cell by cell (``parasitics = "c"``)
     - 5 % or 2 ps, kit median 10 %

``library.cells`` lists all nine cells in each configuration (signoff fails a library cell that it
does not list), and the extracted configurations name each cell's extracted netlist. The plain configurations hold the
committed inv_8 samples to a fresh build (``[[rebuilt]]``) and plant the faults of section 9.12.
signoff's ``liberty`` check reads each library with OpenSTA and Yosys, its ``arcs`` check simulates
each table at grid points and between them, and its ``reference`` check bounds the median error
against the kit's tables. The kit medians by cell are in ``reports/kit-median-tt.md``
(``udtwin report --kit-median``).

10.2 signoff/pending
--------------------

``signoff/pending`` is the one list of what is not met or not built, one row each: a key, then the
reason. Nothing is released while it holds a row, and CI prints it. A row under which nothing fails
must be removed.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Meaning
   * - ``NAME:liberty:CORNER/present``
     - A corner not built in configuration NAME (ss and ff in all four).
   * - ``NAME:liberty:CELL/CORNER/present``
     - A cell left out of NAME's library, with its measured miss. ``udtwin char`` and
       ``udtwin lib`` read these rows and skip the cell, and the checks that need it say N/A.
   * - ``KIT:arc:CELL/CORNER/ARC_KEY``
     - An arc left out of the library, with its measured error. The writer and the arc-set check
       read these rows.
   * - ``NAME:arcs:ITEM`` with a reason starting ``tool:``
     - A signoff ``arcs`` item of ebufn_2 that misses only because signoff places the whole index
       outside Z, with its measured difference. The reason must name ``udtwin zload``, which
       stands in with the same limits (section 9.6).
   * - ``udtwin:todo:PART``
     - A part of the project not built yet (section 13).
   * - ``udtwin:NAME`` with a reason starting ``tool:``
     - A fault of a tool the project uses (``udtwin:opensta_prima``,
       ``udtwin:opensta_report_dcalc_ccs``) and what stands in for it.
   * - Other ``udtwin:`` rows
     - A find in the kit (``udtwin:kit_cdl:hdll/a21oi_2``) or a listed miss of a project test
       (``udtwin:disable_second_way:hd/A/first_load``), each with the strict expected failure that
       holds it.

No accuracy check may stand in the list. ``tests/test_pending.py`` fails when a row of a
configuration names signoff's ``arcs`` or ``reference``, except a ``tool:`` row of an ebufn_2
``arcs`` item that names ``udtwin zload``, and when a project row names ``charge``, ``consistency``,
``arcset``, ``dcalc``, ``replay``, ``zload``, ``path``, ``path_spice``, ``sdf`` or ``icarus``. It also requires the row
``udtwin:opensta_prima`` while ``prima`` is not held to the bound, and its removal once it is. The
plain libraries must leave no cell out.


11. CI and budgets
==================

``.ci/run`` is the CI entry. It installs ``make`` where it is missing, gives an empty ``HOME`` a
temporary folder, sets ``TMPDIR`` to ``/tmp`` and runs ``make test`` (section 1.1), which does the
set-up of a fresh machine itself. Committed are the sources, the netlists, the samples, the short
reports and the probes. ``build/``, waveforms and bulk libraries are not committed.

The budget of ``make test`` is 60 minutes on 2 cores, and CI's limit is 120 minutes. Only tt is
built. The corners ss and ff enter CI when ``udtwin char --bench`` shows all three corners within
the budget, and until then they stand in ``signoff/pending``.

The figures below come from three clean-clone runs of ``.ci/run``, each in a new virtual
environment with an empty ``HOME``, on one 8-core machine, pinned to 2 cores with ``taskset``.
Two were made at the same time (2026-12-20, from 11:25 UTC): commit b732717 (before the receiver
fit of section 7.3) on cores 2 and 3 and commit ba77790 (with it) on cores 0 and 1, while other
work ran on cores 4 to 7. The third is commit f7f41c9 (2026-12-20, from 14:09 UTC, cores 2 and
3), which adds the support cells buf_1, nand2_1 and inv_1 in both kits, the cell rule of section
5, the datasheet, the test design, the SDF and Icarus views and the path rerun. All three were
green. Wall and CPU times are from ``/usr/bin/time`` for the whole run (user plus system) and from
each main job's run record for the characterisation (b732717's record holds no CPU time, so its
ngspice seconds, summed over the job tables, are given instead).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Step
     - b732717 points
     - b732717 time
     - ba77790 points
     - ba77790 time
     - f7f41c9 points
     - f7f41c9 time
   * - main job, plain
     - 15782 (12 jobs)
     - 361.8 s wall, 704 s ngspice
     - 15782 delay, 12383 receiver (12 jobs)
     - 775.3 s wall, 1471 s CPU (1483 s ngspice, of it 839 s receiver)
     - 20382 delay, 14239 receiver (18 jobs)
     - 722.5 s wall, 1439 s CPU (1410 s ngspice, of it 724 s receiver)
   * - main job, extracted
     - 13572 (10 jobs)
     - 369.5 s wall, 699 s ngspice
     - 13962 delay, 7930 receiver (11 jobs, inv_8 written again)
     - 722.0 s wall, 1382 s CPU (1373 s ngspice, of it 696 s receiver)
     - 17816 delay, 9550 receiver (17 jobs)
     - 803.5 s wall, 1590 s CPU (1568 s ngspice, of it 763 s receiver)
   * - all of ``.ci/run``
     -
     - 26 min 20 s wall, 2622 s CPU
     -
     - 42 min 9 s wall, 4453 s CPU
     -
     - 51 min 2 s wall, 5482 s CPU

The receiver fit adds 0.78 (plain) and 0.57 (extracted) receiver points a delay point, at 1.3 and
1.0 times the delay points' ngspice seconds (ba77790). At f7f41c9 the run holds 968 tests and 6
listed misses, and it stays within the 60-minute budget on 2 cores. ``reports/receiver-tt.md``
gives the receiver points, reruns and grid points of each library from the f7f41c9 run. The
receiver replay over every input (section 9.5) is not in CI, so its time is not in these figures.

A fourth clean-clone run, at commit 47cb1d5 (2026-12-21, from 00:08 UTC, cores 0 and 1, the same
set-up), adds the three-state enable path of section 9.17 and its planted fault. It was green in
50 min 56 s wall and 5470 s CPU, with the point counts of f7f41c9 and the main jobs in 678.5 s
(plain) and 726.3 s (extracted) wall. It passed 1001 tests with 6 listed misses, and signoff caught
10 of 10 planted faults in hd and 11 of 11 in hdll.


12. The twin datasheet
======================

``python3 -m udtwin datasheet`` writes one page a twin pair, ``build/datasheet/CORNER/CELL.md``,
with its plots beside it as PNG and an index, ``build/datasheet/CORNER/index.md``. A page answers
what the hdll twin costs against its hd twin, arc by arc, at the same physical points. Because the
kits' slew indexes name different ramps before hdll's is converted (section 3), the twins are
compared at the same 10 to 90 % input ramp (the rise and fall time of *CMOS Digital Integrated
Circuits, Lecture 7: CMOS Inverters, Dynamic Analysis and Design*, section "Delay-Time
Definitions") and the same load in fF. Both libraries are written with the derate 1.0 and the
kits' 20 and 80 % slew thresholds, so a straight ramp of 10 to 90 % time r has the index 0.75 r
in both.

The points of a pair are three ramps and three loads, at 0.1, 0.5 and 0.9 of the range both twins'
written grids cover, on a log scale, so no point is extrapolated in either kit. A point outside
either grid fails the page. Each twin runs every arc and edge at the nine points in one ngspice
process of the arc deck, with the plain netlists by default (``--kind``). Every figure of the
twins on a page is such a run, and each library's own bilinear interpolation at the same point
stands beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part of a page
     - Contents
   * - The cell
     - Function, area of each twin from the kit's LEF, each input's capacitance with its rise and
       fall values, a three-state output's capacitance with the driver off, and leakage power by
       input state (at ngspice's default gmin, which outweighs the devices' leakage, section 7.4)
       with the hdll over hd ratio.
   * - The points
     - The ramps, the slew index they are in both libraries, and the loads.
   * - The reference's estimates
     - The output's own capacitance in each twin with the intercepts it is taken from, and every
       distinct device of each twin with its fits and their residuals (section 12.1).
   * - Each arc and edge
     - Related pin, ``when``, sense and timing type, then at each point the delay of hd and hdll,
       hdll − hd, hdll / hd and each library's interpolated delay, and the 10 to 90 % transition
       likewise, with each twin's 20 to 80 % transition beside its library's. A ratio is given
       only where both delays are positive. A three-state enable names the rule its delay depends
       on (section 7.5), a three-state disable its pull and 10 % rule, and the library column of a
       disable's transition reads n/a, as its library writes 0 there. Then the stages each twin's
       arc is reduced to, and at each point each twin's ngspice delay with its three estimates and
       their errors.
   * - Plot
     - The current into the load of both twins against time at the middle ramp and load, one plot
       an arc and edge.

The index gives for each pair the arcs and edges, the median and the largest hdll / hd delay ratio
with the point of the largest, and the area of each twin. A twin missing from either kit, or left
out of either library by ``signoff/pending``, makes the pair a gap, named on its page and in the
index. Each page also writes a record, ``CELL.json``, with its arcs and figures, and ``udtwin
check`` of the plain libraries fails where a page holds fewer arcs and edges than a library writes
(section 9.4). ``samples/datasheet/`` holds the inv_8 page with its plots and the index of one run.

12.1 The reference's estimates
------------------------------

Every ngspice delay on a page stands beside three estimates of *CMOS Digital Integrated Circuits,
Lecture 7: CMOS Inverters, Dynamic Analysis and Design*, each with its error against that delay,
(estimate − ngspice) / ngspice. The errors are printed as they come out and are never gated.

Each twin runs one more ngspice process beside its points, from the deck template
``udtwin/char/decks/iv.sp.j2`` with the options include and model lines of the other decks, at the
corner's temperature. Every distinct device of the twin stands alone in it with its source and
body on their rail and is swept twice, I_D against V_GS at V_DS = V_DD and I_D against V_DS at
V_GS = V_DD, each from 0 to V_DD in steps of 10 mV. The cell itself stands in the same deck with
its output held by a voltage source, which is swept from 0 to V_DD once for each final input state
of an arc and edge that drives the output. The sweeps and fits are written to
``build/datasheet/CORNER/iv/KIT_CELL.json``, and the stages and estimates of each arc to the page's
record. ``python3 -m udtwin report --analytic`` writes every device's fits of both kits to
``reports/iv-tt.md`` and the median and worst error of each estimate per cell and kit to
``reports/analytic-tt.md``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - As built
   * - Distinct device
     - Devices that share model, width, length, gate, body, the pair of channel nodes and every
       other instance key are the fingers of one device, whose multiplicity is the sum of theirs.
       A device is distinct by its model, finger width, length, multiplicity and keys, and is
       swept once with ``m`` set to its multiplicity. A pfet's sweep is read as V_SG and I_SD.
   * - Square law
     - V_T and k of I_D = k/2 (V_GS − V_T)² (section "Delay-Time Calculation (More Accurate)
       2/4"), from the least-squares line of √I_D against V_GS over V_GS from V_DD / 2 to V_DD
       (0.9 to 1.8 V at tt).
   * - Velocity-saturated line
     - V_T and κ of I_D = κ W (V_GS − V_T) (section "Impact of Channel Velocity Saturation"),
       from the least-squares line over the same range, W the device's whole width. It is printed
       beside the square law, and no estimate uses it.
   * - Residual
     - The RMS of a fit's error over its range, divided by the swept current at V_DD. The square
       law's residual over V_DS holds the same V_T and k against the sweep over V_DS at
       V_GS = V_DD, linear below V_DD − V_T and saturated above.
   * - A sweep that cannot be fitted
     - Fewer than three points in the range, a value that is not a number, a current of 1 nA or
       less anywhere in the range, or a current that falls as V_GS rises fails the page with the
       device named.
   * - Stages
     - At the end of an edge the inputs stand at the arc's ``when`` and the related pin's final
       level, and every inner gate node at the rail that its conducting devices join it to. The
       devices that conduct from the output to its rail (nfets to ground for a falling output,
       pfets to power for a rising one) are the output's network. Where a device of that network
       has its gate on the related pin, the arc is one stage. Where none has and the network is
       gated by exactly one node that the related pin's devices drive, the arc is two stages, that
       inner node through its own network and then the output (nand3b_1 A_N, ebufn_2 A, the
       ebufn_2 enable of a falling Z, mux2i_1 S when A0 & !A1). Any other arc fails the page.
   * - Network reduction
     - Each device of a network is the conductance k (V_DD − V_T) of its square-law fit, and the
       network's conductance G between its node and its rail is solved by nodal analysis. The one
       device takes the mean of the devices' V_T, each weighted by the current it carries in that
       solution, and k = G / (V_DD − V_T). Two series devices of one V_T give k₁k₂ / (k₁ + k₂),
       two parallel ones k₁ + k₂.
   * - C_load
     - The point's load plus the output's own capacitance. The own capacitance is the median, over
       the output's one-stage arcs and edges, of the self-load intercept (section "Device Sizing",
       the self-loading effect). That is the load-axis intercept of the least-squares line of the
       cell delay at the first slew index through the first five loads of the job table. A
       two-stage arc's intercept holds its inner stage and is not used. ebufn_2's load index
       already counts Z's own capacitance with the driver off, so its intercept is what lies
       beyond that. An inner stage is loaded by the gate terms of every device whose gate is the
       inner node, C_ox·W·L and both overlaps from the device model's bin, as in section 9.13.
   * - Average-current estimate
     - From the section "Delay-Time Calculation (First Order Estimates)", τ = C_load (V_DD / 2) /
       I_avg with V_OH = V_DD and V_OL = 0. I_avg is the mean of the current the cell drives out of
       its output in the output sweep, at V_OH and V_50% for a falling output and at V_50% and
       V_OL for a rising one, as the lecture writes I_avg,HL and I_avg,LH. An inner stage takes the
       current of its one device at V_DS = V_DD and V_DD / 2 from that device's own sweep, and an
       inner node driven through more than one device fails the page.
   * - Step estimate
     - From the section "Delay-Time Calculation (More Accurate) 3/4 and 4/4", τ = C /
       (k (V_DD − V_T)) [2 V_T / (V_DD − V_T) + ln(4 (V_DD − V_T) / V_DD − 1)], with each stage's
       reduced k and V_T. A V_T past three quarters of V_DD fails the page.
   * - Estimate with the ramp
     - From the section "Impact of Rise Time on Delay", √(τ_step² + (τ_r / 2)²), where τ_step is
       the arc's step estimate and τ_r the point's 10 to 90 % input ramp.
   * - Two stages
     - The average-current and step estimates of a two-stage arc are the sums of its stages'. The
       ramp term is added once, to the summed step estimate.
   * - Rows without an estimate or error
     - A three_state_disable releases its output to the pull, so its rows have no estimate. A row
       whose ngspice delay is not positive has no error.

The figures below are those of the run ``python3 -m udtwin datasheet -j 4`` of 2026-12-20 12:50
UTC at commit ``82631fb``, on the libraries of ``python3 -m udtwin run -j 4`` of 2026-12-20 10:45
UTC at commit ``5477380+changes``, in ``reports/analytic-tt.md``. Each kit has 395 or 396 rows
with an error. The median is of the signed errors.

.. list-table::
   :header-rows: 1
   :widths: 10 22 14 16 38

   * - Kit
     - Estimate
     - Median error
     - Median magnitude
     - Worst error
   * - hd
     - average current
     - −32.7 %
     - 35.0 %
     - +279.8 % (a21oi_2 B1 falling, 9.99 ps against 2.63 ps)
   * - hd
     - step
     - −38.7 %
     - 42.4 %
     - +241.6 % (the same point, 8.98 ps)
   * - hd
     - with the ramp
     - +0.7 %
     - 22.6 %
     - +17684 % (the same point, 467.8 ps)
   * - hdll
     - average current
     - −37.0 %
     - 37.0 %
     - −89.5 % (inv_8 rising, 12.06 ps against 115.3 ps)
   * - hdll
     - step
     - −42.8 %
     - 42.8 %
     - −90.7 % (the same point, 10.67 ps)
   * - hdll
     - with the ramp
     - −4.6 %
     - 22.2 %
     - +6100 % (inv_8 falling, 467.7 ps against 7.54 ps)

The six worst errors above lie at the slowest ramp, 935.4 ps, and the lightest load of their page.
The first two estimates take no account of the ramp, so they fall short where the delay follows
it (hdll inv_8 rising, 115.3 ps). The ramp term alone is 468 ps there, many times the delays of
2.63 and 7.54 ps that it is set against.

On hd nand3b_1 Y falling, the self-load intercept is 8.62 fF from A_N (two stages) and 3.34 fF
from B, and the output's own capacitance is 3.52 fF, the median of the four one-stage arcs and
edges (3.20 to 4.08 fF). On hd inv_8 rising, the pull-up current at V_OH is about 15 pA. The
average at V_50% and V_OL is 0.972 mA, where the average at V_OH and V_50% would be 0.437 mA and
would make τ_PLH 2.22 times as long.


13. Parts not built
===================

These parts are not built. Each stands in ``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Row
     - Part
   * - ``NAME:liberty:ss/present``, ``NAME:liberty:ff/present``
     - The corners ss_n40C_1v44 and ff_100C_1v95, in all four configurations.
   * - ``udtwin:todo:bench``
     - ``udtwin char --bench``, end-to-end time over bare ngspice time and the model loads, and its
       report.
   * - ``udtwin:todo:datasheet_split``, ``udtwin:todo:datasheet_corners``
     - The receiver split on the datasheet's pages, and its pages at ss and ff (section 12).
