# receiver_jump: why the pin's transition jumps with the fitting resistor

Outcome: the pin of a receiver whose output (or inner node) kicks charge back into it can turn back
for a moment near its far threshold. Where that turn comes before the pin's far crossing, the
crossing waits for it and the 20-80 % transition jumps. On hdll mux2i_1 A0 falling (arc
A0-Y/!A1&!S, output rise, 7.04 fF, source ramp of half the 1.125 ns index slew) the transition
goes from 991.9 ps at 265 kOhm to 1259.1 ps at 275 kOhm while the 50 % time moves 11 ps. On hdll
inv_8 A falling at 28.2 fF the pin has a shelf where the output swings, but it does not turn back,
and its transition grows smoothly with the resistor. So the fit (`udtwin/char/receiver.py`) marks
each copy of a receiver point by whether its pin turned back by more than 0.05 % of the supply
before its far crossing, and never interpolates between two copies that differ in that mark.

## Commands run (from the project root, 2026-12-20 10:38 UTC, commit b732717 with this issue's edits)

    PYTHONPATH=. python3 probes/receiver_jump/run.py hdll plain mux2i_1 'A0-Y/!A1&!S' rise 1.125 7.04 \
        200e3,230e3,245e3,257e3,265e3,275e3,285e3,294e3,310e3,340e3 hdll_mux2i_A0_fall
    PYTHONPATH=. python3 probes/receiver_jump/run.py hdll plain inv_8 'A-Y' rise 0.0918555 28.2 \
        1.5e3,2e3,2.5e3,3e3,3.5e3,4e3,4.5e3,5e3,6e3,7e3 hdll_inv_8_A_fall

Each runs the receiver deck of the characterisation (`udtwin/char/decks/receiver.sp.j2`), five
points of two copies, the copies' resistors as listed, and prints the pin's 50 % time from the
ramp's start and its 20-80 % transition (`runs/NAME/sweep.out`). The plots show the pin (solid)
and the output (dotted) of every copy; `waves_far.png` is the same plot between 10 % and 30 % of
the supply.

## Result

| pin | resistor | 50 % time | transition |
|---|---|---|---|
| hdll mux2i_1 A0 fall | 257 kOhm | 862.8 ps | 960.8 ps |
| | 265 kOhm | 872.1 ps | 991.9 ps |
| | 275 kOhm | 883.5 ps | 1259.1 ps |
| | 285 kOhm | 894.9 ps | 1301.1 ps |
| hdll inv_8 A fall | 6 kOhm | 100.9 ps | 153.1 ps |
| | 7 kOhm | 110.5 ps | 182.6 ps |

In `runs/hdll_mux2i_A0_fall/waves_far.png` the pin of the 200 kOhm copy passes 20 % at about
1.35 ns, turns back up to 0.177 of the supply and falls on; from about 257 kOhm the turn comes
before the pin reaches 20 %, and the crossing waits for the turn to pass.
