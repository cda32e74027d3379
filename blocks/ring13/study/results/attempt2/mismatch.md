| vctrl_v | f_lock_mhz | samples | mean_ps | sigma_ps | mean_plus_3sigma_ps | idd_mean_ma | seeds |
|---|---|---|---|---|---|---|---|
| 0.7849 | 500.01 | 40 | 7.076 | 1.155 | 10.542 | 1.164 | 1001..1040 |
