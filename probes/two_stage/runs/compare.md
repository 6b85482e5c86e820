Times in ns. ngspice: runs/ngspice_<kit>/two_stage.log (run_ngspice.py); STA: the log named in the row (run_sta.sh).

| kit | net n1 | calculator (sta log) | edge at u1/Y | STA u1 delay | ngspice u1 delay | STA u1/Y slew (= u2/B slew used) | ngspice n1 20-80 time | ngspice 20-80/derate | STA slew / raw 20-80 | STA slew / (20-80/derate) | STA u2 delay | ngspice u2 delay | STA-ngspice u2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | lumped | dmp_ceff_elmore (sta_hd_lumped.log) | fall | 0.13880 | 0.14114 | 0.10441 | 0.10336 | 0.10336 | 1.010 | 1.010 | 0.10710 | 0.10724 | -0.1 % |
| hd | lumped | dmp_ceff_elmore (sta_hd_lumped.log) | rise | 0.24355 | 0.24323 | 0.20900 | 0.20631 | 0.20631 | 1.013 | 1.013 | 0.11613 | 0.11707 | -0.8 % |
| hd | lumped | ccs_ceff (sta_hd_lumped.log) | fall | 0.13880 | 0.14114 | 0.10441 | 0.10336 | 0.10336 | 1.010 | 1.010 | 0.10710 | 0.10724 | -0.1 % |
| hd | lumped | ccs_ceff (sta_hd_lumped.log) | rise | 0.24355 | 0.24323 | 0.20900 | 0.20631 | 0.20631 | 1.013 | 1.013 | 0.11613 | 0.11707 | -0.8 % |
| hd | lumped | prima (sta_hd_lumped.log) | fall | 0.13880 | 0.14114 | 0.10441 | 0.10336 | 0.10336 | 1.010 | 1.010 | 0.10710 | 0.10724 | -0.1 % |
| hd | lumped | prima (sta_hd_lumped.log) | rise | 0.24355 | 0.24323 | 0.20900 | 0.20631 | 0.20631 | 1.013 | 1.013 | 0.11613 | 0.11707 | -0.8 % |
| hd | spef | dmp_ceff_elmore (sta_hd_spef.log) | fall | 0.13880 | 0.14114 | 0.10607 | 0.10336 | 0.10336 | 1.026 | 1.026 | 0.10787 | 0.10724 | +0.6 % |
| hd | spef | dmp_ceff_elmore (sta_hd_spef.log) | rise | 0.24355 | 0.24323 | 0.20672 | 0.20631 | 0.20631 | 1.002 | 1.002 | 0.11574 | 0.11707 | -1.1 % |
| hd | spef | ccs_ceff (sta_hd_spef.log) | fall | 0.13890 | 0.14114 | 0.10418 | 0.10336 | 0.10336 | 1.008 | 1.008 | 0.10699 | 0.10724 | -0.2 % |
| hd | spef | ccs_ceff (sta_hd_spef.log) | rise | 0.24381 | 0.24323 | 0.20882 | 0.20631 | 0.20631 | 1.012 | 1.012 | 0.11610 | 0.11707 | -0.8 % |
| hd | spef | prima (sta_hd_spef.log) | fall | 0.14919 | 0.14114 | 0.10735 | 0.10336 | 0.10336 | 1.039 | 1.039 | 0.10846 | 0.10724 | +1.1 % |
| hd | spef | prima (sta_hd_spef.log) | rise | 0.26010 | 0.24323 | 0.20851 | 0.20631 | 0.20631 | 1.011 | 1.011 | 0.11605 | 0.11707 | -0.9 % |
| hdll | lumped | dmp_ceff_elmore (sta_hdll_lumped.log) | fall | 0.14904 | 0.14980 | 0.10643 | 0.10526 | 0.10526 | 1.011 | 1.011 | 0.10624 | 0.10711 | -0.8 % |
| hdll | lumped | dmp_ceff_elmore (sta_hdll_lumped.log) | rise | 0.23735 | 0.23702 | 0.19463 | 0.19298 | 0.19298 | 1.009 | 1.009 | 0.12369 | 0.12484 | -0.9 % |
| hdll | lumped | ccs_ceff (sta_hdll_lumped.log) | fall | 0.14904 | 0.14980 | 0.10643 | 0.10526 | 0.10526 | 1.011 | 1.011 | 0.10624 | 0.10711 | -0.8 % |
| hdll | lumped | ccs_ceff (sta_hdll_lumped.log) | rise | 0.23735 | 0.23702 | 0.19463 | 0.19298 | 0.19298 | 1.009 | 1.009 | 0.12369 | 0.12484 | -0.9 % |
| hdll | lumped | prima (sta_hdll_lumped.log) | fall | 0.14904 | 0.14980 | 0.10643 | 0.10526 | 0.10526 | 1.011 | 1.011 | 0.10624 | 0.10711 | -0.8 % |
| hdll | lumped | prima (sta_hdll_lumped.log) | rise | 0.23735 | 0.23702 | 0.19463 | 0.19298 | 0.19298 | 1.009 | 1.009 | 0.12369 | 0.12484 | -0.9 % |
| hdll | spef | dmp_ceff_elmore (sta_hdll_spef.log) | fall | 0.14904 | 0.14980 | 0.10474 | 0.10526 | 0.10526 | 0.995 | 0.995 | 0.10544 | 0.10711 | -1.6 % |
| hdll | spef | dmp_ceff_elmore (sta_hdll_spef.log) | rise | 0.23735 | 0.23702 | 0.19277 | 0.19298 | 0.19298 | 0.999 | 0.999 | 0.12325 | 0.12484 | -1.3 % |
| hdll | spef | ccs_ceff (sta_hdll_spef.log) | fall | 0.14915 | 0.14980 | 0.10619 | 0.10526 | 0.10526 | 1.009 | 1.009 | 0.10613 | 0.10711 | -0.9 % |
| hdll | spef | ccs_ceff (sta_hdll_spef.log) | rise | 0.23762 | 0.23702 | 0.19439 | 0.19298 | 0.19298 | 1.007 | 1.007 | 0.12364 | 0.12484 | -1.0 % |
| hdll | spef | prima (sta_hdll_spef.log) | fall | 0.15548 | 0.14980 | 0.10674 | 0.10526 | 0.10526 | 1.014 | 1.014 | 0.10639 | 0.10711 | -0.7 % |
| hdll | spef | prima (sta_hdll_spef.log) | rise | 0.24869 | 0.23702 | 0.19192 | 0.19298 | 0.19298 | 0.995 | 0.995 | 0.12305 | 0.12484 | -1.4 % |
