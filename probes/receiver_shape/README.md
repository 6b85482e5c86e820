# receiver_shape: the pair each driver shape needs at one transition and load

Outcome: at one pin transition and one receiver load, the pair (C1, C2) that a step through a
resistor needs and the pair that a ramp of 0.75 of the transition through a resistor needs differ
by 17 to 28 % in C2 at five of the seven points run here (the falling pins of mux2i_1 A0, ebufn_2 A,
nand3b_1 A_N and buf_1 A), and by 9 and 12 % the other way at the other two.
At four of the seven points run here no pair at all holds the step, the 0.25 ramp and the 0.75 ramp
(and the 0.5 ramp where it lands) within 5 % or 2 ps on both the driver delay and the transition at
the pin: the best pair's worst share is 1.37 (hdll plain mux2i_1 A0), 1.06 (hdll extracted ebufn_2
A), 1.05 (hd extracted nand3b_1 A_N) and 1.02 (hd plain ebufn_2 A) of the bound in closed form, and
1.38, 1.06, 1.03 and 1.03 when that pair is run in ngspice. The closed form differs from ngspice by
up to 0.09 of the bound (below), so only the first of the four lies beyond doubt; the other three lie
within that margin. A Liberty receiver table holds one pair at one slew and load, so at hdll plain
mux2i_1 A0 the replay gate of the architecture's section 8a (every driver at every point, the
transition at the pin included) cannot be met by any method of fitting C1 and C2. At the other three points a pair exists; at hdll plain ebufn_2 TE_B the written
pair misses (share 1.82 behind the step) while the best pair holds all four drivers within 0.85, so
that miss is the written table's (its value between grid points), not the model form's.

## Commands run (from the project root, 2026-12-20 16:15 to 16:25 UTC, commit f15e76c with this probe)

    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll plain mux2i_1 'A0-Y/!A1&!S' rise 0.836 0.4186
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain ebufn_2 'A-Z/!TE_B' fall 3.707 0.5433
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll extracted ebufn_2 'A-Z/!TE_B' fall 5.96 0.9552
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd extracted nand3b_1 'A_N-Y/B&C' fall 108.63 0.5479
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain buf_1 'A-X' fall 0.958 0.2345
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hd plain inv_8 'A-Y' fall 1.271 1.264
    UDTWIN_BUILD=BUILD PYTHONPATH=. python3 probes/receiver_shape/run.py hdll plain ebufn_2 'TE_B-Z/A:three_state_enable' rise 3.87 0.9482

BUILD is the build folder of the clean-clone `.ci/run` at commit f7f41c9 (2026-12-20 14:09 UTC),
whose libraries the replay over every input was run on (branch receiver-replay-all at 2e6b7b4,
`python3 -m udtwin replay --kind plain` and `--kind extracted`, 2026-12-20 15:29 and 15:35 UTC).
Each point is one of the worst misses of that replay: the arc, output edge, receiver load (fF) and
the pin's transition (ns) that the replay's step case landed on.

For each of a step and ramps whose 20-80 % time is 0.25, 0.5 and 0.75 of the transition, the real
receiver (side inputs from the arc's `when`, output at the load) is driven through a resistor, and
the resistor is found again (secant on the real pin, up to 8 ngspice runs) until the pin's
transition lands within 0.2 % of the aim. Each driver's own pair follows in closed form
(`udtwin.char.receiver.fit`). The pair that does best for all drivers at once is searched in closed
form (C1 from 0.85 to 1.15 and C2 from 0.6 to 1.4 times the written pair, steps of 0.005), and the
written pair and that best pair are then run in ngspice behind each driver, beside the real pin;
the table gives those ngspice figures with their share of 5 % or 2 ps. The closed form agrees with
the replay's ngspice runs of the written pair within 0.09 of the bound over all 10120 replay cases
(record of the runs above). Where a driver's transition jumps across the aim as the resistor moves
(the pin turns back near its far threshold), no landing is found, the jump is printed, and that
driver is left out of the best pair. `runs/*/result.out` holds each point's figures; decks and logs
are not committed.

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
| step | 235.27 kOhm | 176.8 / 544.0 ps | 1.085 / 1.966 fF | 180.2 ps (0.39), 520.1 ps (0.88) | 185.7 ps (1.01), 515.9 ps (1.03) |
| ramp 0.25 | 231.02 kOhm | 183.4 / 543.4 ps | 1.093 / 1.959 fF | 186.0 ps (0.28), 521.1 ps (0.82) | 191.0 ps (0.83), 516.1 ps (1.01) |
| ramp 0.75 | 178.59 kOhm | 186.1 / 543.1 ps | 1.124 / 1.635 fF | 184.2 ps (0.20), 577.4 ps (1.26) | 188.9 ps (0.31), 570.5 ps (1.01) |
| ramp 0.5 | no landing within 0.2% in 8 rounds: the pin's transition jumps from 533.5 ps at 226.86 kOhm to 598.5 ps at 229.45 kOhm | | | |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.140 fF, C2 1.810 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.02

### hdll_extracted_ebufn_2_A_fall

hdll extracted ebufn_2 A-Z/!TE_B output fall: pin fall, receiver load 5.96 fF, the pin's transition aimed at 955.2 ps
written arc-level pair at that transition and load: C1 1.694 fF, C2 2.956 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 259.10 kOhm | 300.4 / 955.7 ps | 1.674 / 3.168 fF | 304.1 ps (0.25), 907.7 ps (1.01) | 316.2 ps (1.06), 905.4 ps (1.05) |
| ramp 0.25 | 255.59 kOhm | 313.1 / 956.3 ps | 1.682 / 3.140 fF | 315.9 ps (0.18), 914.4 ps (0.88) | 327.3 ps (0.91), 910.2 ps (0.96) |
| ramp 0.5 | 250.78 kOhm | 351.9 / 954.5 ps | 1.693 / 2.746 fF | 353.0 ps (0.06), 1002.6 ps (1.01) | 363.7 ps (0.67), 994.8 ps (0.84) |
| ramp 0.75 | 194.09 kOhm | 310.5 / 954.9 ps | 1.711 / 2.623 fF | 308.7 ps (0.12), 1013.3 ps (1.22) | 319.3 ps (0.57), 1002.9 ps (1.01) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 1.762 fF, C2 2.912 fF, inside the search; its worst share of 5 % or 2 ps, closed form 1.06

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

### hdll_plain_ebufn_2_TE_B_fall

hdll plain ebufn_2 TE_B-Z/A:three_state_enable output rise: pin fall, receiver load 3.87 fF, the pin's transition aimed at 948.2 ps
written arc-level pair at that transition and load: C1 2.919 fF, C2 5.757 fF
| driver | resistor | real pin 50 % / transition | pair this driver needs (C1 / C2) | written pair: delay, transition | best pair: delay, transition |
|---|---|---|---|---|---|
| step | 155.36 kOhm | 297.0 / 946.1 ps | 2.758 / 5.234 fF | 314.2 ps (1.16), 1032.1 ps (1.82) | 309.5 ps (0.84), 939.1 ps (0.15) |
| ramp 0.25 | 150.83 kOhm | 307.0 / 948.1 ps | 2.791 / 5.286 fF | 320.4 ps (0.87), 1020.8 ps (1.53) | 316.1 ps (0.59), 930.6 ps (0.37) |
| ramp 0.5 | 127.28 kOhm | 312.4 / 948.2 ps | 2.867 / 5.430 fF | 317.5 ps (0.32), 986.6 ps (0.81) | 313.7 ps (0.09), 912.1 ps (0.76) |
| ramp 0.75 | 84.54 kOhm | 245.0 / 948.2 ps | 3.010 / 5.704 fF | 238.7 ps (0.51), 953.8 ps (0.12) | 235.5 ps (0.78), 908.1 ps (0.85) |
best pair over the drivers that landed (closed form, C1 0.85 to 1.15 and C2 0.6 to 1.4 times the written pair, steps of 0.005): C1 2.875 fF, C2 5.124 fF, inside the search; its worst share of 5 % or 2 ps, closed form 0.85

## What the figures say

- The pair the driver needs moves with the driver's shape at one transition and load: C1 by 2 to
  9 %, C2 by up to 28 % (hdll plain mux2i_1 A0: 3.230 fF behind the step, 2.525 fF behind the 0.75
  ramp). The reference driver of the fit (a ramp of 0.5) lies between them. Behind it the written
  pair's worst share is 0.29, 0.31, 0.58, 0.09 and 0.81 at five of the six points where it lands,
  and 1.01 at hdll extracted ebufn_2 A, where the written value between grid points misses the
  fit's own driver.
- The four points without a passing pair are falling inputs of hdll mux2i_1 A0, ebufn_2 A of both
  kits and hd nand3b_1 A_N, where the pin's own gate drives a node whose swing ends inside the second
  segment; a step's slow tail lets that Miller charge land before the far threshold, a ramp's steep
  end leaves it after.
- At hd plain ebufn_2 A the ramp of 0.5 cannot land on 543.3 ps: its transition jumps from 533.5 to
  598.5 ps between 226.86 and 229.45 kOhm.
- The replay over every input (branch receiver-replay-all) misses at 44, 45, 48 and 46 cases of 2522,
  2522, 2522 and 2054 (hd plain, hdll plain, hd extracted, hdll extracted) and 51, 56, 44 and 28
  cases land outside the middle half of their interval; 34, 30, 27 and 27 of 90, 90, 90 and 74
  receiver models fail. The driver delay, the specification's own figure, misses in 2, 6, 2 and 0
  cases (worst 1.01, 1.10, 1.12 and 0.63).
