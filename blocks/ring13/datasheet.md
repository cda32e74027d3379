# ring13 datasheet

ring13 is the coarse time base of the flow-meter timestamper: two 13-stage current-starved rings, A and B, coupled stage by stage into one pseudo-differential ring, locked at 500 MHz by VCTRL. Each ring node drives one tap buffer, so the block delivers 26 tap lines whose rising edges lie T/26 = 76.9 ps apart in the single-edge order (TAP0, TAPB1, TAP2, ..., TAPB12). A bias branch turns VCTRL into VBP for all 26 stages. The cell and its sizes are described in the delay-cell study (attempt 12 with the hop shields), the layout in the plan changes.

| port | direction | description |
|---|---|---|
| VCTRL | input | control voltage from the loop filter, 0.4 V to 1.4 V |
| TAP0 to TAP12 | output | buffered nodes of ring A, 24 fF of readout load each |
| TAPB0 to TAPB12 | output | buffered nodes of ring B, 24 fF of readout load each |
| PLLCLK | output | inverted, buffered copy of TAP0 for the PLL divider; at most one dfxtp_1 clock pin and 10 fF of wiring |
| VDD | supply | 1.8 V |
| VSS | supply | ground, also the guard ring |

The layout is 104.10 x 85.44 um (8893.8 um2) with every pin on the bottom edge. The LEF view is lef/ring13.lef.

## Specification

The table is signoff's own (spec/table.md) from `signoff run signoff/ring13.toml` on commit 71ec302, on the netlist that signoff extracts with resistance and capacitance, with every tap line at 24 fF and PLLCLK at 11.794 fF. Its values are in datasheet/signoff_values.csv.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| VCTRL at which the ring runs at 500 MHz | 0.4 to 1.4 | 1.0248 | V | ss_hot, -40 C | 0.77794 | 1.0248 | met |
| worst adjacent-tap spacing error at 500 MHz | at most 4 | 2.7985 | ps | ff_cold | 2.2354 | 2.7985 | met |
| spacing error, 3 sigma over 40 mismatch samples | at most 9.6 | | ps | | | | not measured |
| rms period jitter at 500 MHz | at most 1.5 | | ps | | | | not measured |
| mean supply current at 500 MHz, every tap loaded | at most 1.2 | 2.043 | mA | ss_hot | 1.9248 | 2.043 | missed |
| bounding box of ring13 | at most 10000 | 8893.8 | um2 | | | | met |
| worst DNL of the Y-line sampling model | at most 0.5 | 0.1622 | LSB | ff_cold | 0.1433 | 0.1622 | met |
| widest input interval with no timestamp | at most 0 | 0 | ps | | 0 | 0 | met |
| breaks in the guard ring | at most 0 | 0 | gaps | | | | met |
| feedback hop over the median local hop | 0.9 to 1.1 | 1 | ratio | | | | met |

The lock bench locks each of the nine process and temperature points in one transient from the committed lock table.

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.9118 V | 0.8638 V | 0.8329 V |
| ss | 1.0248 V | 1.0076 V | 1.0072 V |
| ff | 0.8814 V | 0.8193 V | 0.7779 V |

| corner | spacing error (ps) | supply current (mA) | DNL (LSB) | dead zone (ps) |
|---|---|---|---|---|
| tt, 27 C | 2.2354 | 1.92484 | 0.1433 | 0 |
| ss, 85 C | 2.3514 | 2.04303 | 0.1436 | 0 |
| ff, -40 C | 2.7985 | 1.94402 | 0.1622 | 0 |

Both planted faults that must break the spacing row are caught in the same run:

| fault | spacing error at tt / ss_hot / ff_cold (ps) |
|---|---|
| half_width_stage (ring A of stage 6 at half width) | 47.66 / 41.78 / 55.07 |
| detoured_feedback (feedback hops sent out and back over four cell pitches) | 30.77 / 31.91 / 29.23 |

## Frequency against VCTRL

![Frequency against VCTRL](datasheet/frequency.png)

One 8 ns transient per point on build/extracted/ring13.spice of commit 71ec302 (`python3 blocks/ring13/datasheet.py sweep`, no VBP kick start, frequency of the last TAP0 period). The ring saturates above about 1.1 V, where the switches and the resistance of their source stripes set the period. At ss 85 C the top is 525 MHz at 1.4 V, so the lock at about 1.0 V has about 5 % of headroom and a gain of only about 0.17 GHz/V there.

| VCTRL (V) | tt 27 C (MHz) | ss 85 C (MHz) | ff -40 C (MHz) |
|---|---|---|---|
| 0.80 | 396.3 | 392.7 | 299.3 |
| 0.85 | 483.4 | 445.8 | 427.3 |
| 0.90 | 530.4 | 472.5 | 539.4 |
| 1.00 | 568.1 | 498.8 | 632.6 |
| 1.20 | 592.9 | 518.6 | 668.4 |
| 1.40 | 600.4 | 525.2 | 676.7 |

## Tap phase errors

![Tap phase errors](datasheet/phase_errors.png)

Each tap's rising edge against k T/26 after TAP0 in the single-edge order, from the edge files of a lock-bench run (`python3 blocks/ring13/datasheet.py phases`, folders tt, ss_hot and ff_cold of build/signoff/ring13/spec/lock). That folder was taken from the clean-clone CI run of commit f057f8a, whose layout and lock table are those of 71ec302 and whose figures (spec/values.csv) equal the ones in the table above. The phase errors stay within about 2 ps at tt and ss 85 C. At ff -40 C TAPB3 and TAPB2 lie 3.5 to 4 ps early, and the worst adjacent spacing is 2.8 ps.

## Y-line sampling model

![Transfer curve and DNL](datasheet/readout.png)

pestle.vernier fed with the same edges, with an ideal Y line calibrated to each run's period (`python3 blocks/ring13/datasheet.py readout`). Every corner gives 104 bins and no dead zone, and the worst DNL is 0.16 LSB at ff -40 C. The model's decoder never lets TAPB0 or TAPB11 set a bin edge, so the DNL does not see those two lines; the spacing row does.

## One tap line at 24.2 fF

The hand-over allows 0.2 fF of load difference between tap lines. With TAP3 alone at 24.2 fF, at the tt 27 C lock voltage of the lock bench (`python3 blocks/ring13/datasheet.py tap_load`, datasheet/tap_load.csv):

| case | TAP3 load (fF) | f (MHz) | spacing error (ps) | worst pair | TAP3 phase error (ps) |
|---|---|---|---|---|---|
| every line at 24 fF | 24 | 500.382 | 2.1369 | TAPB11 to TAP12 | -0.3182 |
| TAP3 alone heavier | 24.2 | 500.381 | 2.1370 | TAPB11 to TAP12 | 0.2488 |

The heavier line moves the TAP3 edge by 0.567 ps, about 2.8 ps per fF. Its neighbours are not the worst pair here, so the spacing error hardly moves. Added to the worst pair of the three corners (2.80 ps at ff -40 C), the allowed difference would give about 3.4 ps against the 4 ps limit. These two transients start without the VBP kick, which is why the equal case reads 2.14 ps where the lock bench gives 2.24 ps.

## What was tried for the supply current

The supply current is 1.92 to 2.04 mA at lock against 1.2 mA. The 26 tap lines alone take about 0.79 mA at 500 MHz (24 fF of load, the route and the buffer), and every fF on the 26 ring nodes costs about 23 uA. The delay-cell study records the attempts: attempts 6 to 9 resized the sources, switches and bias branch against the extracted cell and reached 1.69 to 1.74 mA with capacitance only (1.857 mA at tt on the RC-extracted ring13). Attempts 10 to 12 then grew the switches so that the ring reaches 500 MHz at ss at all, and the hop shields added about 0.06 mA to remove the A/B offset. No resizing came near the limit, so the row stands on the pending list as out of reach with these figures. A wider NMOS switch (3 um in two fingers) was also drawn and extracted once: 541.2 MHz at 1.4 V at ss 85 C and 538.7 MHz at ss -40 C, but 3.18 ps of spacing error at tt 27 C (488.5 MHz at 0.85 V) and 3.88 ps at ss 85 C and 1.4 V, against 2.2 to 2.4 ps for the committed design, so it was not taken.

## Notes

- Not measured: the mismatch row (40 samples) and the jitter row, whose benches are not built. At about 17.5 s of CPU per simulated ns, the extracted ring13 needs a reduced netlist before those benches fit the CI budget.
- The lock runs start VBP at its DC value less the kick in the lock table and run 8 ns. Start-up from latched patterns of seven to thirteen edges was not run on the extracted ring.
- CPU time of one lock point: 143 s for one 8 ns transient with its operating point, parsing and post script (`signoff sim signoff/ring13.toml lock --corner tt --at temp=27` on an otherwise idle core). In the full run below the 12 lock runs took 136 to 197 s each while other simulations shared the machine.
- Whole sign-off run: `signoff run signoff/ring13.toml` on commit 71ec302 took 5396 s of CPU and 25 min 29 s on this 8-core machine, with the spacing faults still searching from the design's lock table (3 to 5 transients per corner). The spacing faults now carry the lock table of their faulted ring. In a later `signoff run signoff/ring13.toml --only faults`, the tt and ss_hot lock runs of both faults locked in one transient each; that run was stopped before its ff_cold runs ended, to time CI on an idle machine.
- CI time: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 34ae456 with shared/ beside it, held to two cores of this otherwise idle machine, ended green in 1438 s (24 min), with 2726 s of user CPU. Its sign-off took 860 s for the 12 lock runs and 517 s for the four planted faults, and every lock point locked in one transient.
- Plots and tables under datasheet/ are generated by blocks/ring13/datasheet.py, and datasheet/signoff_values.csv by signoff.
