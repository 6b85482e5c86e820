# prima_ideal: is OpenSTA's prima wrong on a driver whose answer is known by hand?

Outcome: prima is not wrong on an exact model. On an ideal constant-current driver it stays within 0.1 ps
at slow input with light load and at fast input with light load, and within 0.9 % on the slew and 0.7 % of
the output ramp on the delay at every point (run of 2026-12-19 22:56:55 UTC). The large prima errors seen
on the project's libraries therefore come from something in their CCS data that this driver does not
have, and not from prima failing at slow inputs, light loads or fast inputs as such. That something is
the size of the first currents: `probes/prima_vectors` finds a fixed 1e-6 S inside prima, which this
driver's 0.1 mA outweighs and the first microamps of a slow-input vector do not.

On the project's libraries, `set_delay_calculator prima` gives delays and slews far from ngspice for
a21oi_2 (slow input, light load) and o21ai_4 (falling output, fast input, light load), while `ccs_ceff`
on the same libraries and nets agrees with ngspice. The probe gives OpenSTA 3.1.0 a synthetic library whose
exact answer is known by hand, so that prima can be judged without the project's CCS data.

## Circuit

The library `ideal.lib` (written by `make_lib.py`) holds one cell, `ideal_buf`, with input A
(capacitance 0.001 pF) and output Y = A. Its only arc is A -> Y, positive unate. The cell is an ideal
driver. The input is a straight full-swing ramp of T_in = s / 0.6 (s is the 20-80 % input slew) that
starts at T0. A constant current I0 drives the output from t_s = T0 + D0 until Y reaches the rail, so into
a lumped C the output is a straight ramp of T_out = C * VDD / I0.

| constant | value |
|---|---|
| VDD | 1.8 V |
| I0 | 0.1 mA |
| T0 | 0.05 ns |
| D0 | 0.01 ns |
| thresholds | delay 50 %, slew 20 % and 80 %, `slew_derate_from_library` 1.0 |
| index_1 (input_net_transition) | 0.01, 0.05, 0.2, 0.6, 1.5 ns |
| index_2 (total_output_net_capacitance) | 0.0005, 0.002, 0.008, 0.03, 0.1 pF |

By hand, the cell delay (input 50 % to output 50 %) is D0 + T_out / 2 - T_in / 2, which is negative when
the input is slow. The transition (20-80 %) is 0.6 * T_out. Both are linear in s and in C, so the
bilinear lookup of the NLDM tables (cell_rise, cell_fall, rise_transition, fall_transition) is exact.
Every `output_current_rise` and `output_current_fall` vector has `reference_time` T0 + T_in / 2, five
evenly spaced times from t_s to t_s + T_out, and the current +I0 (rise) or -I0 (fall). `make_lib.py`
checks that each vector, as written, carries C * VDD of charge to a part in 10^12.

`ideal.v` places one instance `u1` of ideal_buf from input port `a` to output port `y`. For each test point,
`run.py` writes a SPEF (`runs/<point>.spef`) that makes net y a pi: C_NEAR at u1/Y, 1 ohm, and C_FAR at
port y. The time constant of 1 ohm with C_FAR is at most 50 fs, so the exact answer is the lumped case at
C = C_NEAR + C_FAR.
Every point lies inside the table axes, because prima is not meant to extrapolate waveforms.

| point | input slew s (ns) | C_NEAR (pF) | C_FAR (pF) | C (pF) |
|---|---|---|---|---|
| slow_light | 1.3 | 0.0006 | 0.0002 | 0.0008 |
| fast_light | 0.014 | 0.0006 | 0.0002 | 0.0008 |
| middle | 0.3 | 0.004 | 0.006 | 0.01 |
| heavy | 0.1 | 0.03 | 0.05 | 0.08 |
| slow_heavy | 1.3 | 0.03 | 0.05 | 0.08 |

## Commands run (from the project root)

1. `python3 probes/prima_ideal/make_lib.py` writes `ideal.lib`.
2. `python3 probes/prima_ideal/run.py` runs `sta -no_init -no_splash -exit ideal.tcl` twice per point.
   In mode `spef` it reads the point's SPEF, and in mode `lumped` (the control) it places
   `set_load C [get_ports y]` with no parasitics. `ideal.tcl` sets `set_input_transition s` on port a and then,
   for `dmp_ceff_elmore`, `ccs_ceff` and `prima` in turn, prints the delay of the timing edge u1/A -> u1/Y
   and the slew of pin u1/Y for both edges (`get_property`, under `set_cmd_units -time ps` to keep six
   decimals of a picosecond). It runs `report_dcalc` for dmp_ceff_elmore and prima only, because
   `report_dcalc` under ccs_ceff ends sta 3.1.0 with a segmentation fault. The logs are
   `runs/sta_<point>_{spef,lumped}.out`, and `runs/run_info.out` holds the date, `sta -version`, the
   commit and the md5 of `ideal.lib`.
3. `python3 probes/prima_ideal/compare.py` writes `runs/compare.md`, which gives every figure of both modes
   with its error in ps and in %.

## Figures (ns)

Run of 2026-12-19 22:56:55 UTC (`date -u`), `sta -version` 3.1.0, commit 52719f5, `ideal.lib` md5
15331c8b…. The working tree held other engineers' uncommitted edits to udtwin and the tests, none of which
the probe reads. The table is the `spef` mode. The parenthesis gives the error against the hand figure.

| point | edge | quantity | hand | dmp_ceff_elmore | ccs_ceff | prima |
|---|---|---|---|---|---|---|
| slow_light | rise | delay | -1.0661333 | -1.0661333 (+0.000 ps) | -1.0661334 (+0.000 ps) | -1.0661014 (+0.032 ps) |
| slow_light | rise | slew | 0.0086400 | 0.0086400 (+0.000 ps) | 0.0086400 (+0.000 ps) | 0.0087176 (+0.078 ps, +0.90 %) |
| slow_light | fall | delay | -1.0661333 | -1.0661333 (+0.000 ps) | -1.0661334 (+0.000 ps) | -1.0662299 (-0.097 ps) |
| slow_light | fall | slew | 0.0086400 | 0.0086400 (+0.000 ps) | 0.0086400 (+0.000 ps) | 0.0085621 (-0.078 ps, -0.90 %) |
| fast_light | rise | delay | 0.0055333 | 0.0055333 (+0.000 ps) | 0.0055333 (+0.000 ps) | 0.0055652 (+0.032 ps, +0.58 %) |
| fast_light | rise | slew | 0.0086400 | 0.0086400 (+0.000 ps) | 0.0086400 (+0.000 ps) | 0.0087176 (+0.078 ps, +0.90 %) |
| fast_light | fall | delay | 0.0055333 | 0.0055333 (+0.000 ps) | 0.0055333 (+0.000 ps) | 0.0054367 (-0.097 ps, -1.75 %) |
| fast_light | fall | slew | 0.0086400 | 0.0086400 (+0.000 ps) | 0.0086400 (+0.000 ps) | 0.0085621 (-0.078 ps, -0.90 %) |
| middle | rise | delay | -0.1500000 | -0.1500000 (+0.000 ps) | -0.1500036 (-0.004 ps) | -0.1496049 (+0.395 ps) |
| middle | rise | slew | 0.1080000 | 0.1080000 (+0.000 ps) | 0.1080000 (+0.000 ps) | 0.1089701 (+0.970 ps, +0.90 %) |
| middle | fall | delay | -0.1500000 | -0.1500000 (+0.000 ps) | -0.1500036 (-0.004 ps) | -0.1512104 (-1.210 ps) |
| middle | fall | slew | 0.1080000 | 0.1080000 (+0.000 ps) | 0.1080000 (+0.000 ps) | 0.1070261 (-0.974 ps, -0.90 %) |
| heavy | rise | delay | 0.6466667 | 0.6466667 (+0.000 ps) | 0.6466353 (-0.031 ps) | 0.6498248 (+3.158 ps, +0.49 %) |
| heavy | rise | slew | 0.8640000 | 0.8640000 (+0.000 ps) | 0.8639998 (+0.000 ps) | 0.8717611 (+7.761 ps, +0.90 %) |
| heavy | fall | delay | 0.6466667 | 0.6466667 (+0.000 ps) | 0.6466353 (-0.031 ps) | 0.6369807 (-9.686 ps, -1.50 %) |
| heavy | fall | slew | 0.8640000 | 0.8640000 (+0.000 ps) | 0.8639998 (+0.000 ps) | 0.8562089 (-7.791 ps, -0.90 %) |
| slow_heavy | rise | delay | -0.3533333 | -0.3533334 (+0.000 ps) | -0.3533647 (-0.031 ps) | -0.3501752 (+3.158 ps) |
| slow_heavy | rise | slew | 0.8640000 | 0.8640000 (+0.000 ps) | 0.8639998 (+0.000 ps) | 0.8717611 (+7.761 ps, +0.90 %) |
| slow_heavy | fall | delay | -0.3533333 | -0.3533334 (+0.000 ps) | -0.3533647 (-0.031 ps) | -0.3630193 (-9.686 ps) |
| slow_heavy | fall | slew | 0.8640000 | 0.8640000 (+0.000 ps) | 0.8639998 (+0.000 ps) | 0.8562089 (-7.791 ps, -0.90 %) |

In the `lumped` control, all three calculators give the hand figures to 0.0001 ps at every point and
edge. Without parasitics, ccs_ceff and prima therefore fall back to the tables, and the tables hold the
hand figures. In the `spef` mode, ccs_ceff and prima differ from the tables, so both took their CCS path.

prima's error does not depend on the input slew. It is a fixed fraction of the output ramp at every
point (rise delay +0.22 % of T_out, fall delay -0.67 % of T_out, rise slew +0.90 %, fall slew -0.90 %).
The percentages of the delay in the table only look large where the delay itself is near zero.

## Notes

- OpenSTA read `ideal.lib` with no warning, so nothing in the library had to change.
- Under prima, `report_dcalc` prints the NLDM table lookup and not prima's own result. In
  `runs/sta_heavy_spef.out` it reports a delay of 0.646667 ns while `get_property` gives 0.6498248 ns.
  Only `get_property` figures are used here.
- The project's `.gitignore` excludes `*.spef`, so the SPEF files under `runs/` are not committed. `run.py`
  writes them again on every run.

Not run:
- A driver whose current depends on the output voltage (a switched resistor, for example) or has the
  peaked shape of a real cell's current. The constant current here never exercises that dependence, which
  is the first difference to test between this driver and the project's data.
- prima on the project's own libraries. The a21oi_2 and o21ai_4 cases of the question were not rerun here.
- ngspice. The hand figures are the reference.
- Points outside the table axes, a net with a resistance that matters, min analysis, other OpenSTA
  versions.
- Any `python3 -m udtwin` command or the test suite.

## prima on the project's own vectors, at their own grid points

`ongrid.py` runs the three calculators on the hd library of `python3 -m udtwin run` (2026-12-19 22:52 UTC,
commit 52719f5, md5 7224ea1a…) at nine grid points of a21oi_2 A1 -> Y, output fall, on a pi of 1 ohm
with a far C of 0.1 aF. At a grid point each vector is the measured waveform itself, and the consistency
check of `python3 -m udtwin check` holds every such vector to its own cell_fall within 5 % or 2 ps.
Run of 2026-12-19 22:57:56 UTC at commit 52719f5 (`runs/ongrid.out`), cell_fall in ps:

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

At 0.5 fF the near end lies 0.1 aF below the vectors' first load, so ccs_ceff falls back to the table
there. Everywhere else ccs_ceff reads the vector and agrees with the table within 0.24 ps, while prima,
reading the same vector at its own point, places the output 33 to 271 ps early. prima therefore does not
reproduce a valid vector of a real cell's shape, though it reproduces a constant current of 0.1 mA
within 0.9 %. The cause is found in `probes/prima_vectors`: prima places a fixed conductance of 1e-6 S
from the driver node to ground, which draws 1.8 uA at the rail, twenty times the first current of
these slow-input vectors.
