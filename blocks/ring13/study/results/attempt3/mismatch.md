| vctrl_v | f_lock_mhz | samples | mean_ps | sigma_ps | mean_plus_3sigma_ps | idd_mean_ma | seeds |
|---|---|---|---|---|---|---|---|
| 0.7848 | 500.02 | 40 | 5.546 | 1.159 | 9.023 | 1.167 | 1001..1040 |
