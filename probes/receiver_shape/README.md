# receiver_shape: the pair each driver shape needs at one transition and load

Outcome: at one pin transition and one receiver load, the pair (C1, C2) that a step through a
resistor needs and the pair that a ramp of 0.75 of the transition through a resistor needs differ
by 17 to 28 % in C2 at five of the seven points run here (the falling pins of mux2i_1 A0, ebufn_2 A,
nand3b_1 A_N and buf_1 A), and by 11 and 14 % the other way at the other two (ebufn_2 TE_B, inv_8 A
rising), where C1 also moves by 13 and 7 %. At four points no pair at all holds the step and the
ramps of 0.25, 0.5 (where it lands) and 0.75 within 5 % or 2 ps on both the driver delay and the
transition at the pin: the pair that does best for all of them misses by 1.38 (hdll plain mux2i_1
A0), 1.31 (hd plain ebufn_2 A), 1.31 (hdll extracted ebufn_2 A) and 1.16 (hdll plain ebufn_2 TE_B)
of the bound in ngspice. A Liberty receiver table holds one pair at one slew and load, so at these
points the replay gate of the architecture's section 8a (every driver at every point, the
transition at the pin included) cannot be met by any way of fitting C1 and C2. At hd extracted
nand3b_1 A_N the best pair misses by 1.03, inside the closed form's margin; at hd plain buf_1 A and
inv_8 A a pair within 0.92 and 0.80 exists.

## Commands run (from the project root, 2026-12-20 15:47 to 15:55 UTC, commit 0346424 with this probe)

    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll plain mux2i_1 'A0-Y/!A1&!S' rise 0.836 0.4186
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain ebufn_2 'A-Z/!TE_B' fall 3.707 0.5433
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll extracted ebufn_2 'A-Z/!TE_B' fall 5.96 0.9552
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll plain ebufn_2 'TE_B-Z/A:three_state_enable' rise 3.87 0.9482
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd extracted nand3b_1 'A_N-Y/B&C' fall 108.63 0.5479
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain buf_1 'A-X' fall 0.958 0.2345
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain inv_8 'A-Y' fall 1.271 1.264
    UDTWIN_BUILD=BUILD PYTHONPATH=.:probes/receiver_shape python3 probes/receiver_shape/along.py hdll plain mux2i_1 'A0-Y/!A1&!S' rise 0.5 0.2117,0.2808,0.3499,0.3845,0.419,0.4881
    UDTWIN_BUILD=BUILD PYTHONPATH=.:probes/receiver_shape python3 probes/receiver_shape/along.py hdll plain ebufn_2 'TE_B-Z/A:three_state_enable' rise 3.4632 0.4881,0.8065,0.948,1.125
    PYTHONPATH=. python3 probes/receiver_shape/closed.py BUILD/replay/plain.json BUILD/replay/extracted.json

BUILD is the build folder of the clean-clone `.ci/run` at commit f7f41c9 (2026-12-20 14:09 UTC),
whose libraries the replay over every input was run on (branch receiver-replay-all at 2e6b7b4,
`python3 -m udtwin replay --kind plain` and `--kind extracted`, 2026-12-20 15:29 and 15:35 UTC).
Each point of `run.py` is one of the worst misses of that replay: the arc, output edge, receiver
load (fF, the index, with a three-state output's own capacitance inside it) and the pin's
transition (ns) that the replay's step case landed on.

For each of a step and ramps whose 20-80 % time is 0.25, 0.5 and 0.75 of the transition, the real
receiver (side inputs from the arc's `when`, output at the load, a three_state_enable output held at
the other rail until half of T0 as in the delay runs) is driven through a resistor, and the resistor
is found again (secant on the real pin, up to 8 ngspice runs) until the pin's transition lands
within 0.2 % of the aim. Each driver's own pair follows in closed form
(`udtwin.char.receiver.fit`). The pair that does best for all drivers at once is searched in closed
form (C1 from 0.85 to 1.15 and C2 from 0.6 to 1.4 times the written pair, steps of 0.005), and the
written pair and that best pair are then run in ngspice behind each driver, beside the real pin;
the table gives those ngspice figures with their share of 5 % or 2 ps. The closed form agrees with
the replay's ngspice runs of the written pair within 0.092 of the bound over the 6501 ramp cases of
the two replay runs above (`closed.py`, `runs/closed.out`). Where a driver's transition jumps across the aim as the
resistor moves (the pin turns back near its far threshold), no landing is found, the jump is
printed, and that driver is left out of the best pair. `along.py` lands the reference driver of
the fit (the ramp of 0.5) at several transitions of one arc and load and sets its pair beside the
written one. `runs/*/result.out` holds each point's figures; decks and logs are not committed.

## Results

### hdll_plain_mux2i_1_A0_fall

hdll plain mux2i_1 A0-Y/!A1&!S output rise: pin fall, receiver load 0.836 fF, the pin's transition aimed at 418.6 ps
written arc-level pair at that transition and load: C1 1.809 fF, C2 2.914 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 110.43 kOhm | 136.3 / 419.3 ps | 1.781 / 3.230 fF | 138.4 ps (0.31), 388.7 ps (1.46) | 145.3 ps (1.33), 390.4 ps (1.38) |
| ramp 0.25 | 108.75 kOhm | 141.4 / 419.5 ps | 1.790 / 3.214 fF | 143.0 ps (0.23), 390.3 ps (1.39) | 149.5 ps (1.15), 391.1 ps (1.35) |
| ramp 0.5 | 101.65 kOhm | 152.9 / 418.6 ps | 1.810 / 2.981 fF | 153.1 ps (0.03), 412.6 ps (0.29) | 158.9 ps (0.79), 411.2 ps (0.35) |
| ramp 0.75 | 89.83 kOhm | 151.7 / 418.5 ps | 1.839 / 2.525 fF | 149.9 ps (0.24), 450.0 ps (1.51) | 156.1 ps (0.59), 446.6 ps (1.35) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.900 fF, C2 2.885 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.37

### hd_plain_ebufn_2_A_fall

hd plain ebufn_2 A-Z/!TE_B output fall: pin fall, receiver load 3.707 fF, the pin's transition aimed at 543.3 ps
written arc-level pair at that transition and load: C1 1.107 fF, C2 1.847 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 233.09 kOhm | 175.1 / 543.6 ps | 1.084 / 1.988 fF | 178.6 ps (0.39), 515.3 ps (1.04) | 186.6 ps (1.31), 509.0 ps (1.27) |
| ramp 0.25 | 228.28 kOhm | 181.4 / 543.2 ps | 1.093 / 1.988 fF | 184.0 ps (0.28), 515.5 ps (1.02) | 191.5 ps (1.11), 508.1 ps (1.29) |
| ramp 0.75 | 185.99 kOhm | 192.5 / 543.0 ps | 1.123 / 1.577 fF | 190.7 ps (0.18), 588.3 ps (1.67) | 197.9 ps (0.57), 577.8 ps (1.29) |
| ramp 0.5 | no landing within 0.2% in 8 rounds: the pin's transition jumps from 506.2 ps at 215.56 kOhm to 581.7 ps at 220.57 kOhm | | | |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.156 fF, C2 1.792 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.32

### hdll_extracted_ebufn_2_A_fall

hdll extracted ebufn_2 A-Z/!TE_B output fall: pin fall, receiver load 5.96 fF, the pin's transition aimed at 955.2 ps
written arc-level pair at that transition and load: C1 1.694 fF, C2 2.956 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 256.26 kOhm | 297.1 / 956.2 ps | 1.674 / 3.214 fF | 300.7 ps (0.25), 897.7 ps (1.22) | 315.8 ps (1.26), 894.1 ps (1.30) |
| ramp 0.25 | 251.81 kOhm | 308.9 / 956.6 ps | 1.682 / 3.197 fF | 311.7 ps (0.18), 901.9 ps (1.14) | 325.8 ps (1.09), 895.9 ps (1.27) |
| ramp 0.5 | 244.10 kOhm | 344.8 / 955.5 ps | 1.693 / 2.831 fF | 345.8 ps (0.06), 983.2 ps (0.58) | 358.9 ps (0.82), 972.7 ps (0.36) |
| ramp 0.75 | 201.71 kOhm | 320.8 / 954.8 ps | 1.710 / 2.537 fF | 319.1 ps (0.10), 1031.2 ps (1.60) | 332.7 ps (0.74), 1017.5 ps (1.31) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.779 fF, C2 2.897 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.32

### hdll_plain_ebufn_2_TE_B_fall

hdll plain ebufn_2 TE_B-Z/A:three_state_enable output rise: pin fall, receiver load 3.87 fF, the pin's transition aimed at 948.2 ps
written arc-level pair at that transition and load: C1 2.919 fF, C2 5.757 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 150.06 kOhm | 287.6 / 946.8 ps | 2.765 / 5.464 fF | 303.5 ps (1.11), 998.0 ps (1.08) | 303.5 ps (1.11), 922.8 ps (0.51) |
| ramp 0.25 | 145.27 kOhm | 297.7 / 948.6 ps | 2.799 / 5.531 fF | 309.7 ps (0.81), 985.6 ps (0.78) | 309.7 ps (0.81), 912.4 ps (0.76) |
| ramp 0.5 | 121.48 kOhm | 304.4 / 948.9 ps | 2.908 / 5.701 fF | 306.0 ps (0.10), 954.3 ps (0.11) | 306.0 ps (0.10), 893.6 ps (1.16) |
| ramp 0.75 | 79.08 kOhm | 238.3 / 948.3 ps | 3.121 / 6.062 fF | 224.5 ps (1.15), 932.2 ps (0.34) | 224.5 ps (1.15), 894.5 ps (1.14) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 2.919 fF, C2 5.210 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.19

### hd_extracted_nand3b_1_A_N_fall

hd extracted nand3b_1 A_N-Y/B&C output fall: pin fall, receiver load 108.6 fF, the pin's transition aimed at 547.9 ps
written arc-level pair at that transition and load: C1 1.256 fF, C2 2.096 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 205.71 kOhm | 177.0 / 546.9 ps | 1.242 / 2.264 fF | 179.0 ps (0.22), 516.3 ps (1.12) | 186.1 ps (1.03), 521.1 ps (0.94) |
| ramp 0.25 | 202.18 kOhm | 183.4 / 548.7 ps | 1.248 / 2.265 fF | 184.9 ps (0.16), 517.8 ps (1.13) | 191.6 ps (0.89), 521.6 ps (0.99) |
| ramp 0.5 | 181.92 kOhm | 192.3 / 548.5 ps | 1.257 / 2.189 fF | 192.7 ps (0.05), 532.7 ps (0.58) | 198.6 ps (0.66), 533.9 ps (0.53) |
| ramp 0.75 | 155.49 kOhm | 183.4 / 547.5 ps | 1.268 / 1.884 fF | 182.5 ps (0.10), 576.8 ps (1.07) | 188.7 ps (0.57), 575.5 ps (1.02) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.306 fF, C2 2.096 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.05

### hd_plain_buf_1_A_fall

hd plain buf_1 A-X output fall: pin fall, receiver load 0.958 fF, the pin's transition aimed at 234.5 ps
written arc-level pair at that transition and load: C1 1.351 fF, C2 2.260 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 82.21 kOhm | 75.6 / 234.4 ps | 1.327 / 2.433 fF | 76.9 ps (0.36), 222.3 ps (1.04) | 78.8 ps (0.87), 224.4 ps (0.86) |
| ramp 0.25 | 80.40 kOhm | 78.2 / 234.5 ps | 1.336 / 2.437 fF | 79.2 ps (0.26), 222.0 ps (1.07) | 80.9 ps (0.71), 223.7 ps (0.92) |
| ramp 0.5 | 73.43 kOhm | 83.2 / 234.5 ps | 1.352 / 2.316 fF | 83.5 ps (0.06), 230.9 ps (0.31) | 85.1 ps (0.44), 231.9 ps (0.22) |
| ramp 0.75 | 60.31 kOhm | 77.3 / 234.5 ps | 1.375 / 2.078 fF | 76.5 ps (0.23), 244.5 ps (0.86) | 78.1 ps (0.20), 244.7 ps (0.88) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.385 fF, C2 2.271 fF, inside the search; its worst share of 5 % or 2 ps, closed form 0.92

### hd_plain_inv_8_A_rise

hd plain inv_8 A-Y output fall: pin rise, receiver load 1.271 fF, the pin's transition aimed at 1264.0 ps
written arc-level pair at that transition and load: C1 21.510 fF, C2 16.042 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 53.61 kOhm | 777.2 / 1263.4 ps | 20.915 / 14.990 fF | 799.1 ps (0.56), 1329.5 ps (1.05) | 787.1 ps (0.26), 1313.6 ps (0.79) |
| ramp 0.25 | 53.20 kOhm | 786.6 / 1261.6 ps | 21.052 / 15.081 fF | 803.9 ps (0.44), 1319.5 ps (0.92) | 792.2 ps (0.14), 1303.8 ps (0.67) |
| ramp 0.5 | 48.66 kOhm | 767.4 / 1262.5 ps | 21.451 / 15.918 fF | 769.9 ps (0.07), 1268.4 ps (0.09) | 759.7 ps (0.20), 1256.4 ps (0.10) |
| ramp 0.75 | 39.38 kOhm | 720.9 / 1264.4 ps | 22.294 / 17.109 fF | 701.8 ps (0.53), 1221.3 ps (0.68) | 693.7 ps (0.75), 1213.9 ps (0.80) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 21.188 fF, C2 15.882 fF, inside the search; its worst share of 5 % or 2 ps, closed form 0.80

## The reference driver between grid points

### hdll_plain_mux2i_1_A0_fall_along

hdll plain mux2i_1 A0-Y/!A1&!S output rise: pin fall, receiver load 0.5 fF; written slews 7.5, 17.3, 39.8, 91.9, 211.7, 488.1, 647.3, 806.5, 1125.0 ps
| transition aimed | landed | written C1 / C2 | reference driver's C1 / C2 | C2 written / needed |
|---|---|---|---|---|
| 211.7 ps | 211.6 ps | 1.790 / 2.474 fF | 1.786 / 2.472 fF | 1.001 |
| 280.8 ps | 281.0 ps | 1.797 / 2.669 fF | 1.795 / 2.493 fF | 1.071 |
| 349.9 ps | 349.5 ps | 1.804 / 2.865 fF | 1.804 / 2.749 fF | 1.042 |
| 384.5 ps | 384.6 ps | 1.807 / 2.963 fF | 1.808 / 2.973 fF | 0.997 |
| 419.0 ps | 419.0 ps | 1.811 / 3.061 fF | 1.812 / 3.131 fF | 0.977 |
| 488.1 ps | 488.9 ps | 1.818 / 3.256 fF | 1.817 / 3.300 fF | 0.987 |

### hdll_plain_ebufn_2_TE_B_fall_along

hdll plain ebufn_2 TE_B-Z/A:three_state_enable output rise: pin fall, receiver load 3.463 fF; written slews 7.5, 17.3, 39.8, 91.9, 211.7, 488.1, 806.5, 1125.0 ps
| transition aimed | landed | written C1 / C2 | reference driver's C1 / C2 | C2 written / needed |
|---|---|---|---|---|
| 488.1 ps | 488.1 ps | 2.862 / 5.945 fF | 2.854 / 5.945 fF | 1.000 |
| 806.5 ps | 805.1 ps | 2.903 / 5.790 fF | 2.892 / 5.744 fF | 1.008 |
| 948.0 ps | 948.1 ps | 2.919 / 5.740 fF | 2.907 / 5.685 fF | 1.010 |
| 1125.0 ps | 1123.4 ps | 2.938 / 5.678 fF | 2.926 / 5.636 fF | 1.008 |

## What the figures say

- The pair the driver needs moves with the driver's shape at one transition and load, C2 by up to
  28 % (hdll plain mux2i_1 A0: 3.230 fF behind the step, 2.525 fF behind the 0.75 ramp). The
  reference driver of the fit (the ramp of 0.5) lies between them. Behind it the written pair's
  worst share is 0.29, 0.58, 0.11, 0.58, 0.31 and 0.09 at the six points where it lands.
- The points without a passing pair are falling inputs whose own gate drives a node that ends its
  swing inside the second segment (mux2i_1 A0, ebufn_2 A of both kits, ebufn_2 TE_B); a step's slow
  tail lets that Miller charge land before the far threshold, a ramp's steep end leaves it after.
- At hd plain ebufn_2 A the ramp of 0.5 cannot land on 543.3 ps: its transition jumps from 506.2 to
  581.7 ps between 215.56 and 220.57 kOhm.
- Along hdll plain mux2i_1 A0 at 0.5 fF the written C2 lies 7.1 % above the reference driver's at
  281 ps, between the grid slews 211.7 and 488.1 ps where C2 steps up as the pin starts to turn
  back; that interval is among those the interval rule still flags after its two rounds
  (`reports/receiver-tt.md`). Along hdll plain ebufn_2 TE_B the written and the reference pairs
  agree within 1 %.
- The replay over every input (branch receiver-replay-all) misses at 44, 45, 48 and 46 cases of 2522,
  2522, 2522 and 2054 (hd plain, hdll plain, hd extracted, hdll extracted) and 51, 56, 44 and 28
  cases land outside the middle half of their interval; 34, 30, 27 and 27 of 90, 90, 90 and 74
  receiver models fail. The driver delay, the specification's own figure, misses in 2, 6, 2 and 0
  cases (worst 1.01, 1.10, 1.12 and 0.63).
