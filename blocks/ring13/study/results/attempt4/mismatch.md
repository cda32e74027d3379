| vctrl_v | f_lock_mhz | samples | mean_ps | sigma_ps | mean_plus_3sigma_ps | idd_mean_ma | seeds |
|---|---|---|---|---|---|---|---|
| 0.7821 | 500.00 | 40 | 5.159 | 1.044 | 8.291 | 1.172 | 1001..1040 |
