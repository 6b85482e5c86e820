| kit | Z edge | quantity | C_Z (pF) | STA looked-up load (pF) | STA (ns) | ngspice a (ns) | ngspice b (ns) | STA - a | b - a (no subtraction) |
|---|---|---|---|---|---|---|---|---|---|
| hd | rise | delay | 0.002847415 | 0.004847 = load + C_Z | 0.10387 | 0.10410 | 0.12858 | -0.23 ps (-0.2 %) pass | +24.48 ps (+23.5 %) FAIL |
| hd | rise | slew | 0.002847415 | 0.004847 = load + C_Z | 0.04038 | 0.04029 | 0.07102 | +0.09 ps (+0.2 %) pass | +30.73 ps (+76.3 %) FAIL |
| hd | fall | delay | 0.002847415 | 0.004847 = load + C_Z | 0.13134 | 0.13141 | 0.14384 | -0.07 ps (-0.0 %) pass | +12.44 ps (+9.5 %) FAIL |
| hd | fall | slew | 0.002847415 | 0.004847 = load + C_Z | 0.02248 | 0.02240 | 0.03224 | +0.08 ps (+0.3 %) pass | +9.84 ps (+43.9 %) FAIL |
| hdll | rise | delay | 0.003007532 | 0.005008 = load + C_Z | 0.11065 | 0.11093 | 0.13639 | -0.28 ps (-0.3 %) pass | +25.45 ps (+22.9 %) FAIL |
| hdll | rise | slew | 0.003007532 | 0.005008 = load + C_Z | 0.04099 | 0.04087 | 0.07253 | +0.12 ps (+0.3 %) pass | +31.66 ps (+77.5 %) FAIL |
| hdll | fall | delay | 0.003007532 | 0.005008 = load + C_Z | 0.14382 | 0.14386 | 0.15804 | -0.04 ps (-0.0 %) pass | +14.18 ps (+9.9 %) FAIL |
| hdll | fall | slew | 0.003007532 | 0.005008 = load + C_Z | 0.02391 | 0.02383 | 0.03490 | +0.08 ps (+0.3 %) pass | +11.07 ps (+46.5 %) FAIL |
