## Figures

Every figure below is written by blocks/ring13/datasheet.py into blocks/ring13/datasheet/. The frequency sweep and the tap-load case run their own ngspice transients on the RC-extracted ring13 with the kit's models, every tap line loaded with 24 fF and PLLCLK with 11.794 fF. The tap phase errors and the readout model read the edge files that the lock bench writes into its run folders.

### Frequency against VCTRL

![Frequency against VCTRL](datasheet/frequency.png)

Files: [frequency.png](datasheet/frequency.png), [frequency.csv](datasheet/frequency.csv).

Command: `python3 blocks/ring13/datasheet.py sweep`

- netlist build/extracted/ring13.spice (sha256 d6afadacbbb1, checkout at commit 399408d)
- corners tt 27 C, ss 85 C, ff -40 C, VDD 1.8 V
- VCTRL 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 1, 1.2, 1.4 V
- one 8 ns transient per point, step 5 ps, from the operating point with NA0 at 0 V and NB0 at VDD (.ic), KLU
- specification window of VCTRL 0.4 V to 1.4 V (row lock_vctrl)

| VCTRL (V) | f at tt 27 C (MHz) | f at ss 85 C (MHz) | f at ff -40 C (MHz) |
|---|---|---|---|
| 0.600 | no period | no period | no period |
| 0.700 | no period | 207.847 | no period |
| 0.750 | 291.235 | 316.490 | no period |
| 0.800 | 412.198 | 403.917 | 317.477 |
| 0.850 | 499.357 | 455.397 | 451.337 |
| 0.900 | 543.370 | 481.542 | 564.414 |
| 1.000 | 580.063 | 507.669 | 649.159 |
| 1.200 | 605.324 | 527.887 | 684.654 |
| 1.400 | 613.356 | 534.927 | 693.543 |

The frequency is that of the last period of TAP0 in each transient, and "no period" marks a transient with fewer than two rising edges of TAP0 in 8 ns. Where only two rising edges fall in the transient, the one period measured includes the start-up (open markers in the plot, no f_previous_mhz in the table).

frequency.csv also holds the frequency of the period before the last (f_previous_mhz) and the supply current over the last period. The two frequencies differ by up to 0.89 MHz, because VBP is still settling at the end of the transient.

### Tap phase errors

![Tap phase errors](datasheet/phase_errors.png)

Files: [phase_errors.png](datasheet/phase_errors.png), [phase_errors.csv](datasheet/phase_errors.csv).

Command: `python3 blocks/ring13/datasheet.py phases`

- lock-bench runs in build/signoff/ring13/spec/lock (checkout at commit 399408d), folders tt, ss_hot, ff_cold
- each tap's rising edge against k T/26 after the first edge, k its place in the single-edge order, T the period that the lock bench wrote with the edges

| corner | period (ps) | worst phase error (ps) | worst adjacent spacing error (ps) | single-edge order |
|---|---|---|---|---|
| tt 27 C | 2000.62 | 3.109 | 3.074 (TAPB5 to TAP6) | yes |
| ss 85 C | 2000.10 | 3.247 | 3.327 (TAPB5 to TAP6) | yes |
| ff -40 C | 2000.84 | 3.137 | 2.753 (TAPB5 to TAP6) | yes |

### Transfer curve and DNL of the Y-line model

![Transfer curve and DNL of the Y-line model](datasheet/readout.png)

Files: [readout.png](datasheet/readout.png), [readout.csv](datasheet/readout.csv).

Command: `python3 blocks/ring13/datasheet.py readout`

- lock-bench runs in build/signoff/ring13/spec/lock (checkout at commit 399408d), folders tt, ss_hot, ff_cold
- pestle.vernier with an ideal Y line calibrated to each run's period, trigger swept in 0.1 ps steps over one period from the TAP0 edge

| corner | bins | worst DNL (LSB) | widest dead zone (ps) |
|---|---|---|---|
| tt 27 C | 104 | 0.1624 | 0.0000 |
| ss 85 C | 104 | 0.1598 | 0.0000 |
| ff -40 C | 104 | 0.1598 | 0.0000 |

### One tap line at 24.2 fF


Files: [tap_load.csv](datasheet/tap_load.csv).

Command: `python3 blocks/ring13/datasheet.py tap_load`

- netlist build/extracted/ring13.spice (sha256 d6afadacbbb1, checkout at commit 399408d)
- tt 27 C, VDD 1.8 V, VCTRL 0.8507 V (vctrl_v of the lock-bench run in build/signoff/ring13/spec/lock/tt)
- two 8 ns transients from the operating point with NA0 at 0 V and NB0 at VDD (.ic), step 5 ps, KLU: every tap line at 24 fF, and TAP3 alone at 24.2 fF
- edges of the last whole period of TAP0, found as the lock bench finds them, spacing error as pestle.taps computes it

| case | TAP3 load (fF) | f (MHz) | spacing error (ps) | worst pair | TAP3 phase error (ps) | spacing into TAP3 (ps) | spacing out of TAP3 (ps) |
|---|---|---|---|---|---|---|---|
| equal | 24 | 500.287 | 3.1429 | TAPB5-TAP6 | 0.4254 | -0.4201 | -0.2116 |
| tap3_heavy | 24.2 | 500.288 | 3.1431 | TAPB5-TAP6 | 0.9694 | 0.1239 | -0.7549 |

The heavier line moves the TAP3 edge by +0.544 ps against the same transient with equal loads. The spacing error is the worst of all 26 pairs, so it moves only where a pair next to TAP3 is the worst one.
