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
| hdll | lumped | dmp_ceff_elmore (sta_hdll_lumped.log) | fall | 0.13083 | 0.13078 | 0.12893 | 0.09583 | 0.12777 | 1.345 | 1.009 | 0.10161 | 0.10631 | -4.4 % |
| hdll | lumped | dmp_ceff_elmore (sta_hdll_lumped.log) | rise | 0.21343 | 0.21319 | 0.25675 | 0.19181 | 0.25575 | 1.339 | 1.004 | 0.12320 | 0.12489 | -1.4 % |
| hdll | lumped | ccs_ceff (sta_hdll_lumped.log) | fall | 0.13083 | 0.13078 | 0.12893 | 0.09583 | 0.12777 | 1.345 | 1.009 | 0.10161 | 0.10631 | -4.4 % |
| hdll | lumped | ccs_ceff (sta_hdll_lumped.log) | rise | 0.21343 | 0.21319 | 0.25675 | 0.19181 | 0.25575 | 1.339 | 1.004 | 0.12320 | 0.12489 | -1.4 % |
| hdll | lumped | prima (sta_hdll_lumped.log) | fall | 0.13083 | 0.13078 | 0.12893 | 0.09583 | 0.12777 | 1.345 | 1.009 | 0.10161 | 0.10631 | -4.4 % |
| hdll | lumped | prima (sta_hdll_lumped.log) | rise | 0.21343 | 0.21319 | 0.25675 | 0.19181 | 0.25575 | 1.339 | 1.004 | 0.12320 | 0.12489 | -1.4 % |
| hdll | spef | dmp_ceff_elmore (sta_hdll_spef.log) | fall | 0.13083 | 0.13078 | 0.12752 | 0.09583 | 0.12777 | 1.331 | 0.998 | 0.10110 | 0.10631 | -4.9 % |
| hdll | spef | dmp_ceff_elmore (sta_hdll_spef.log) | rise | 0.21343 | 0.21319 | 0.25499 | 0.19181 | 0.25575 | 1.329 | 0.997 | 0.12289 | 0.12489 | -1.6 % |
| hdll | spef | ccs_ceff (sta_hdll_spef.log) | fall | 0.13093 | 0.13078 | 0.09650 | 0.09583 | 0.12777 | 1.007 | 0.755 | 0.09016 | 0.10631 | -15.2 % |
| hdll | spef | ccs_ceff (sta_hdll_spef.log) | rise | 0.21369 | 0.21319 | 0.19231 | 0.19181 | 0.25575 | 1.003 | 0.752 | 0.11144 | 0.12489 | -10.8 % |
| hdll | spef | prima (sta_hdll_spef.log) | fall | 0.13721 | 0.13078 | 0.09687 | 0.09583 | 0.12777 | 1.011 | 0.758 | 0.09029 | 0.10631 | -15.1 % |
| hdll | spef | prima (sta_hdll_spef.log) | rise | 0.22327 | 0.21319 | 0.18846 | 0.19181 | 0.25575 | 0.983 | 0.737 | 0.11066 | 0.12489 | -11.4 % |
