# receiver_fit: C1 and C2 fitted on a resistive driver, against the ideal ramp's charge

Outcome: the receiver values that an ideal ramp's charge gives (each segment's charge over its
voltage step) leave the pin of hd mux2i_1 A0 22 % fast on its transition behind a step through
388.5 kOhm; the pair fitted in closed form on that driver reproduces it, and the arc-level values of
the written library, fitted on the reference driver (a ramp of half the index slew through a
resistor), come within 2.4 %.

## Command run (from the project root, 2026-12-20 10:38 UTC, commit b732717 with this issue's edits)

    PYTHONPATH=. python3 probes/receiver_fit/run.py hd plain mux2i_1 'A0-Y/!A1&!S' rise 5.86 388.5e3

on the job tables of `python3 -m udtwin char -j 8` of 2026-12-20 (the same edits). One ngspice run
drives the real receiver (its output at 5.86 fF, side inputs from the arc's `when`) through the
resistor and fits its own pair in closed form (`udtwin.char.receiver.fit`); a second run drives the
real receiver and three two-segment capacitors (C1 below 50 %, C2 above it, in the edge's
direction) from the same step through the same resistor. `runs/hd_plain_mux2i_1_A0_fall/result.out`
holds the figures.

## Result

| pin model | C1 | C2 | 50 % time | transition |
|---|---|---|---|---|
| real receiver | | | 446.7 ps | 1405.5 ps |
| ideal ramp's charge over each step (delay runs, at the pin's transition and the load) | 1.695 fF | 2.210 fF | 456.2 ps (+2.1 %) | 1096.0 ps (-22.0 %) |
| fitted in closed form on this driver | 1.659 fF | 3.097 fF | 446.6 ps (-0.0 %) | 1405.0 ps (-0.0 %) |
| written arc-level values at 1.4055 ns and 5.86 fF | 1.686 fF | 2.989 fF | 454.0 ps (+1.6 %) | 1371.5 ps (-2.4 %) |
