| case | vctrl_v | gain_ghz_per_v | f_mhz | idd_ma | spacing_signed_ps | spacing_worst_ps | transients |
|---|---|---|---|---|---|---|---|
| tt_27 | no lock |  |  |  |  |  | 12 |
| ss_85 | no lock |  |  |  |  |  | 12 |
| ff_m40 | 1.2562 | 0.17 | 499.75 | 1.231 | -0.001 | 0.001 | 7 |
