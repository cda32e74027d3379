| vctrl_v | f_lock_mhz | samples | mean_ps | sigma_ps | mean_plus_3sigma_ps | idd_mean_ma | seeds |
|---|---|---|---|---|---|---|---|
| 0.7798 | 500.00 | 40 | 5.415 | 1.091 | 8.689 | 1.151 | 1001..1040 |
