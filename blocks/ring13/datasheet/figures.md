## Figures

Every figure below is written by blocks/ring13/datasheet.py into blocks/ring13/datasheet/. The frequency sweep, the tap-load case and the PLLCLK-load case run their own ngspice transients on the RC-extracted ring13 with the kit's models, every tap line loaded with 24 fF and PLLCLK with 11.794 fF, and the PLLCLK-load case also with PLLCLK unloaded and with CKA of stage 0 opened. The tap phase errors and the readout model read the edge files that the lock bench writes into its run folders.

### Frequency against VCTRL

![Frequency against VCTRL](datasheet/frequency.png)

Files: [frequency.png](datasheet/frequency.png), [frequency.csv](datasheet/frequency.csv).

Command: `python3 blocks/ring13/datasheet.py sweep`

- netlist build/extracted/ring13.spice (sha256 36a1fa3a4bcb, checkout at commit 142790a)
- corners tt 27 C, ss 85 C, ff -40 C, VDD 1.8 V
- VCTRL 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 1, 1.2, 1.4 V
- one 8 ns transient per point, step 5 ps, from the operating point with NA0 at 0 V and NB0 at VDD (.ic), KLU
- specification window of VCTRL 0.4 V to 1.4 V (row lock_vctrl)

| VCTRL (V) | f at tt 27 C (MHz) | f at ss 85 C (MHz) | f at ff -40 C (MHz) |
|---|---|---|---|
| 0.600 | no period | no period | no period |
| 0.700 | no period | 207.806 | no period |
| 0.750 | 291.183 | 316.434 | no period |
| 0.800 | 412.133 | 403.842 | 317.414 |
| 0.850 | 499.253 | 455.300 | 451.277 |
| 0.900 | 543.242 | 481.430 | 564.294 |
| 1.000 | 579.907 | 507.544 | 648.967 |
| 1.200 | 605.149 | 527.751 | 684.431 |
| 1.400 | 613.177 | 534.784 | 693.313 |

The frequency is that of the last period of TAP0 in each transient, and "no period" marks a transient with fewer than two rising edges of TAP0 in 8 ns. Where only two rising edges fall in the transient, the one period measured includes the start-up (open markers in the plot, no f_previous_mhz in the table).

frequency.csv also holds the frequency of the period before the last (f_previous_mhz) and the supply current over the last period. The two frequencies differ by up to 0.89 MHz, because VBP is still settling at the end of the transient.

### Tap phase errors

![Tap phase errors](datasheet/phase_errors.png)

Files: [phase_errors.png](datasheet/phase_errors.png), [phase_errors.csv](datasheet/phase_errors.csv).

Command: `python3 blocks/ring13/datasheet.py phases`

- lock-bench runs in build/signoff/ring13/spec/lock (checkout at commit 142790a), folders tt, ss_hot, ff_cold
- each tap's rising edge against k T/26 after the first edge, k its place in the single-edge order, T the period that the lock bench wrote with the edges

| corner | period (ps) | worst phase error (ps) | worst adjacent spacing error (ps) | single-edge order |
|---|---|---|---|---|
| tt 27 C | 2000.35 | 4.165 | 3.256 (TAPB5 to TAP6) | yes |
| ss 85 C | 2000.05 | 3.731 | 3.453 (TAP12 to TAPB0) | yes |
| ff -40 C | 2000.32 | 4.102 | 2.937 (TAPB5 to TAP6) | yes |

### Transfer curve and DNL of the Y-line model

![Transfer curve and DNL of the Y-line model](datasheet/readout.png)

Files: [readout.png](datasheet/readout.png), [readout.csv](datasheet/readout.csv).

Command: `python3 blocks/ring13/datasheet.py readout`

- lock-bench runs in build/signoff/ring13/spec/lock (checkout at commit 142790a), folders tt, ss_hot, ff_cold
- pestle.vernier with an ideal Y line calibrated to each run's period, trigger swept in 0.1 ps steps over one period from the TAP0 edge

| corner | bins | worst DNL (LSB) | widest dead zone (ps) |
|---|---|---|---|
| tt 27 C | 104 | 0.1702 | 0.0000 |
| ss 85 C | 104 | 0.1695 | 0.0000 |
| ff -40 C | 104 | 0.1652 | 0.0000 |

### One tap line at 24.2 fF


Files: [tap_load.csv](datasheet/tap_load.csv).

Command: `python3 blocks/ring13/datasheet.py tap_load`

- netlist build/extracted/ring13.spice (sha256 36a1fa3a4bcb, checkout at commit 142790a)
- tt 27 C, VDD 1.8 V, VCTRL 0.8507 V (vctrl_v of the lock-bench run in build/signoff/ring13/spec/lock/tt)
- two 8 ns transients from the operating point with NA0 at 0 V and NB0 at VDD (.ic), step 5 ps, KLU: every tap line at 24 fF, and TAP3 alone at 24.2 fF
- edges of the last whole period of TAP0, found as the lock bench finds them, spacing error as pestle.taps computes it

| case | TAP3 load (fF) | f (MHz) | spacing error (ps) | worst pair | TAP3 phase error (ps) | spacing into TAP3 (ps) | spacing out of TAP3 (ps) |
|---|---|---|---|---|---|---|---|
| equal | 24 | 500.186 | 3.1087 | TAPB5-TAP6 | -0.2418 | -0.4640 | -2.1086 |
| tap3_heavy | 24.2 | 500.186 | 3.1089 | TAPB5-TAP6 | 0.3052 | 0.0830 | -2.6549 |

The heavier line moves the TAP3 edge by +0.547 ps against the same transient with equal loads. The spacing error is the worst of all 26 pairs, so it moves only where a pair next to TAP3 is the worst one.

### TAP0 against the PLLCLK load


Files: [pllclk_load.csv](datasheet/pllclk_load.csv).

Command: `python3 blocks/ring13/datasheet.py pllclk_load`

- netlist build/extracted/ring13.spice (sha256 36a1fa3a4bcb, checkout at commit 142790a)
- VCTRL of each corner's lock-bench run: tt 27 C at 0.8507 V from build/signoff/ring13/spec/lock/tt; ss 85 C at 0.9616 V from build/signoff/ring13/spec/lock/ss_hot; ff -40 C at 0.8698 V from build/signoff/ring13/spec/lock/ff_cold
- three 8 ns transients per corner from the operating point with NA0 at 0 V and NB0 at VDD (.ic), step 5 ps, KLU, every tap line at 24 fF: PLLCLK with 11.794 fF (one dfxtp_1 clock pin of 1.794 fF and 10 fF of wiring), the same with PLLCLK unloaded, and the same with CKA of stage 0 opened (its 75 capacitors scaled by 0.2742 to the mean wiring of CKA1 to CKA12, and the driver's input gates tied to VSS, build/datasheet/pllclk_load/ring13_open_cka0.spice, sha256 be6ffcb0610e)
- TAP0 offset: TAP0's rising edge against the mean of the other 25, each against its place in the single-edge order, in the last whole period of TAP0

| corner | case | PLLCLK load (fF) | f (MHz) | TAP0 offset (ps) | spacing error (ps) | worst pair | PLLCLK peak (V) |
|---|---|---|---|---|---|---|---|
| tt 27 C | open | 11.794 | 500.307 | 0.9324 | 3.0609 | TAPB5-TAP6 | 0.0020 |
| tt 27 C | no load | 0 | 500.179 | 1.4355 | 3.0997 | TAPB5-TAP6 | 1.8651 |
| tt 27 C | stated load | 11.794 | 500.186 | 1.4334 | 3.1087 | TAPB5-TAP6 | 1.8513 |
| ss 85 C | open | 11.794 | 500.036 | 1.0608 | 3.2686 | TAPB5-TAP6 | 0.0017 |
| ss 85 C | no load | 0 | 499.906 | 0.8977 | 3.3576 | TAP12-TAPB0 | 1.8611 |
| ss 85 C | stated load | 11.794 | 499.904 | 0.9030 | 3.3552 | TAP12-TAPB0 | 1.8489 |
| ff -40 C | open | 11.794 | 500.374 | 1.0650 | 2.7497 | TAPB5-TAP6 | 0.0023 |
| ff -40 C | no load | 0 | 500.259 | 1.6627 | 2.7794 | TAPB5-TAP6 | 1.8666 |
| ff -40 C | stated load | 11.794 | 500.275 | 1.6595 | 2.7829 | TAPB5-TAP6 | 1.8521 |

The stated load moves TAP0 by -0.002 ps at tt 27 C, +0.005 ps at ss 85 C, -0.003 ps at ff -40 C against PLLCLK unloaded. The driver with its feed and the stated load moves it by +0.501 ps at tt 27 C, -0.158 ps at ss 85 C, +0.594 ps at ff -40 C against CKA of stage 0 opened.
