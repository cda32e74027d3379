# ring13 datasheet

ring13 is the coarse time base of the flow-meter timestamper: two 13-stage current-starved rings, A and B, coupled stage by stage into one pseudo-differential ring, locked at 500 MHz by VCTRL. Each ring node drives one tap buffer, so the block delivers 26 tap lines whose rising edges lie T/26 = 76.9 ps apart in the single-edge order (TAP0, TAPB1, TAP2, ..., TAPB12). A bias branch turns VCTRL into VBP for all 26 stages, and a two-inverter driver beside stage 0 gives the PLL divider its clock, PLLCLK. The cell and its sizes are described in the delay-cell study (attempt 13, the sizes of attempt 12 with the hop shields under a met5 supply grid), the layout, its supply grid and the PLLCLK driver in the plan changes.

| port | direction | description |
|---|---|---|
| VCTRL | input | control voltage from the loop filter, 0.4 V to 1.4 V |
| TAP0 to TAP12 | output | buffered nodes of ring A, 24 fF of readout load each |
| TAPB0 to TAPB12 | output | buffered nodes of ring B, 24 fF of readout load each |
| PLLCLK | output | inverted, buffered copy of TAP0 for the PLL divider, from a 4/2 um output stage; at most one dfxtp_1 clock pin and 10 fF of wiring |
| VDD | supply | 1.8 V. Every figure holds at 1.8 V, and no supply tolerance is claimed. At ss 85 C and 1.8 V the ring reaches only 534.8 MHz at VCTRL 1.4 V, 7.0 % over 500 MHz, so a lower supply cannot be assumed to lock |
| VSS | supply | ground, also the guard ring |

The layout is 104.10 x 85.44 um (8893.8 um2). The 26 tap lines and PLLCLK leave on met4 pins at the bottom edge, PLLCLK leftmost at x = 7.585 um, and VCTRL is a met3 pin on the left-hand supply strap. VDD and VSS are met5 rectangles mid-block on the buses of the top row (VDD 4 x 8 um, VSS 4 x 10 um, both at x = 50.05 um), so the block is supplied from above. The LEF view is lef/ring13.lef.

## Specification

The table is signoff's own (spec/table.md) from `signoff run signoff/ring13.toml` on commit 142790a, on the netlist that signoff extracts with resistance and capacitance from the GDS of that commit (sha256 6e349524a1cf), with every tap line at 24 fF and PLLCLK clocking a dfxtp_1 divide-by-two, with 10 fF of wiring. Its values are in datasheet/signoff_values.csv. The last two rows are the project's own, and so is the status of the mismatch row, which signoff reports as not measured because its bench is not built.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| VCTRL at which the ring runs at 500 MHz | 0.4 to 1.4 | 0.76793 | V | ff_cold, 85 C | 0.76793 | 0.98664 | met |
| worst adjacent-tap spacing error at 500 MHz | at most 4 | 3.4529 | ps | ss_hot | 2.9365 | 3.4529 | met |
| spacing error, 3 sigma over 40 mismatch samples | at most 9.6 | | ps | | | | missed (a 40-sample run of a ring of extracted delay cells gave 11.13 ps; the mismatch bench is not built yet, and the pending list projects 10.8 to 11.4 ps) |
| rms period jitter at 500 MHz | at most 1.5 | | ps | | | | not measured |
| mean supply current at 500 MHz, every tap loaded | at most 1.2 | 2.0635 | mA | ss_hot | 1.9798 | 2.0635 | missed |
| bounding box of ring13 | at most 10000 | 8893.8 | um2 | | 8893.8 | 8893.8 | met |
| worst DNL of the Y-line sampling model | at most 0.5 | 0.1702 | LSB | tt | 0.1652 | 0.1702 | met |
| widest input interval with no timestamp | at most 0 | 0 | ps | tt | 0 | 0 | met |
| breaks in the guard ring | at most 0 | 0 | gaps | tt | 0 | 0 | met |
| feedback hop over the median local hop | 0.9 to 1.1 | 1 | ratio | tt | 1 | 1 | met |
| high level of PLLCLK into a dfxtp_1 divide-by-two | at least 1.62 | 1.7637 | V | ss_hot, 85 C | 1.7637 | 1.7968 | met |
| periods in which the divider missed its edge | at most 0 | 0 | edges | | 0 | 0 | met |

The lock bench locks each of the nine process and temperature points in one transient from the committed lock table (same run).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.8986 V | 0.8507 V | 0.8192 V |
| ss | 0.9866 V | 0.9672 V | 0.9616 V |
| ff | 0.8698 V | 0.8083 V | 0.7679 V |

| corner | spacing error (ps) | supply current (mA) | DNL (LSB) | dead zone (ps) |
|---|---|---|---|---|
| tt, 27 C | 3.2556 | 1.97983 | 0.1702 | 0 |
| ss, 85 C | 3.4529 | 2.06345 | 0.1695 | 0 |
| ff, -40 C | 2.9365 | 1.99567 | 0.1652 | 0 |

Against the sign-off run of commit 2887b0a, whose PLLCLK was driven by the minimum clock inverter and loaded by capacitors alone, the spacing error rose by 0.18 ps at tt, 0.13 ps at ss 85 C and 0.18 ps at ff -40 C, and the supply current by 27, 32 and 24 uA. The lock voltages are unchanged within the search's 0.5 MHz.

Both planted faults that must break the spacing row are caught in the same run:

| fault | spacing error at tt / ss_hot / ff_cold (ps) |
|---|---|
| half_width_stage (ring A of stage 6 at half width) | 47.27 / 41.42 / 53.49 |
| detoured_feedback (feedback hops sent out and back over four cell pitches) | 32.10 / 33.13 / 30.76 |

The two layout faults are caught as well, guard_ring_gap with 1 gap in the guard ring and detoured_feedback_layout with a feedback ratio of 6.87. Every faulted lock point locked in one transient but half_width_stage at ff -40 C, which took two. Its patch now carries that run's row.

## PLLCLK

The clock inverter on TAP0 feeds two inverters in the row-end filler beside stage 0 (1.26/0.64 um, then 4/2 um in two fingers, L = 0.15 um), and the second drives PLLCLK. Every tap line keeps one minimum clock inverter as its only extra load. The lock bench clocks a dfxtp_1 divide-by-two (through an inv_1, both on their own 1.8 V supply) with PLLCLK and 10 fF of wiring. The high level of a period is the least value of PLLCLK over the middle half of its time above VDD/2, and the table gives the least of the last two periods (sign-off run above).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 1.7914 V | 1.7900 V | 1.7890 V |
| ss | 1.7725 V | 1.7673 V | 1.7637 V |
| ff | 1.7968 V | 1.7964 V | 1.7961 V |

The divider changes state once in every period at all nine points. In the same runs PLLCLK peaks at 1.845 to 1.862 V just before it falls, as the rising input of the output stage couples through its gate-drain capacitance, and that kick is what the middle half leaves out.

The divider's load no longer reaches TAP0, but the driver, its feed across stage 0 and its input still move TAP0 against an ordinary line (`python3 blocks/ring13/datasheet.py pllclk_load`, datasheet/pllclk_load.csv, on build/extracted/ring13.spice, sha256 36a1fa3a4bcb, at the lock voltage of each corner's run above). TAP0's offset is its rising edge against the mean of the other 25 lines, each against its place in the single-edge order.

| corner | stated load against PLLCLK unloaded | driver, feed and stated load against CKA of stage 0 opened |
|---|---|---|
| tt, 27 C | -0.002 ps | +0.501 ps |
| ss, 85 C | +0.005 ps | -0.158 ps |
| ff, -40 C | -0.003 ps | +0.594 ps |

The opened case scales every capacitor on CKA of stage 0 to the mean wiring of the other twelve CKA nets (4.25 fF to 1.16 fF) and ties the driver's input gates to VSS, so the driver is idle. With the feed, CKA of stage 0 couples 0.35 fF to TAP0, 0.22 fF to TAPB0, 0.14 fF to NB0 and 0.11 fF to NA0, against 0.29, 0.17, 0.09 and 0.07 fF from an ordinary CKA net to its own lines (extracted netlist). Neither TAP0 pair is the worst pair at any corner.

## Frequency against VCTRL

![Frequency against VCTRL](datasheet/frequency.png)

One 8 ns transient per point on build/extracted/ring13.spice (sha256 36a1fa3a4bcb), extracted from the same GDS as the sign-off run (`python3 blocks/ring13/datasheet.py sweep`, no VBP kick start, frequency of the last TAP0 period). The ring saturates above about 1.1 V, where the switches and the resistance of their source stripes set the period. At ss 85 C the top is 534.8 MHz at 1.4 V, so the lock at 0.96 V has 7.0 % of headroom. The gain there is about 0.22 GHz/V (223 MHz/V in the committed lock table, and 0.26 GHz/V between 0.9 V and 1.0 V in the sweep).

| VCTRL (V) | tt 27 C (MHz) | ss 85 C (MHz) | ff -40 C (MHz) |
|---|---|---|---|
| 0.80 | 412.1 | 403.8 | 317.4 |
| 0.85 | 499.3 | 455.3 | 451.3 |
| 0.90 | 543.2 | 481.4 | 564.3 |
| 1.00 | 579.9 | 507.5 | 649.0 |
| 1.20 | 605.1 | 527.8 | 684.4 |
| 1.40 | 613.2 | 534.8 | 693.3 |

## Tap phase errors

![Tap phase errors](datasheet/phase_errors.png)

Each tap's rising edge against k T/26 after TAP0 in the single-edge order, from the edge files of the lock-bench runs of the sign-off run above (`python3 blocks/ring13/datasheet.py phases`, folders tt, ss_hot and ff_cold of build/signoff/ring13/spec/lock). The worst adjacent pair is TAPB5 to TAP6 at tt and ff -40 C, because TAP6 lies 3.7 to 4.2 ps early, and TAP12 to TAPB0 at ss 85 C. TAP7 to TAP12 lie 1.3 to 3.2 ps early as well, and the latest edges are TAPB0 and TAP1 at 0.4 to 1.4 ps late. Every error is taken against TAP0, which the PLLCLK driver holds up to 0.6 ps away from an ordinary line (see PLLCLK).

## Y-line sampling model

![Transfer curve and DNL](datasheet/readout.png)

pestle.vernier fed with the same edges, with an ideal Y line calibrated to each run's period (`python3 blocks/ring13/datasheet.py readout`). Every corner gives 104 bins and no dead zone, and the worst DNL is 0.17 LSB (0.1702 at tt, 0.1695 at ss 85 C and 0.1652 at ff -40 C). The model's decoder never lets TAPB0 or TAPB11 set a bin edge, so the DNL does not see those two lines. The spacing row does.

## One tap line at 24.2 fF

The hand-over allows 0.2 fF of load difference between tap lines. With TAP3 alone at 24.2 fF, at the tt 27 C lock voltage of the sign-off run's lock bench, 0.8507 V (`python3 blocks/ring13/datasheet.py tap_load` on build/extracted/ring13.spice, sha256 36a1fa3a4bcb, datasheet/tap_load.csv):

| case | TAP3 load (fF) | f (MHz) | spacing error (ps) | worst pair | TAP3 phase error (ps) |
|---|---|---|---|---|---|
| every line at 24 fF | 24 | 500.186 | 3.1087 | TAPB5 to TAP6 | -0.2418 |
| TAP3 alone heavier | 24.2 | 500.186 | 3.1089 | TAPB5 to TAP6 | 0.3052 |

The heavier line moves the TAP3 edge by 0.547 ps, about 2.7 ps per fF. Its neighbours are not the worst pair, so the spacing error hardly moves. Added to the worst pair of the three corners (3.45 ps at ss 85 C), the allowed difference would give about 4.0 ps, at the 4 ps limit, so no margin is left for it. These two transients start without the VBP kick, which is why the equal case reads 3.11 ps where the lock bench gives 3.26 ps.

## What was tried for the supply current

The supply current at lock is 1.980 mA at tt, 2.063 mA at ss 85 C and 1.996 mA at ff -40 C in the sign-off run of commit 142790a, against 1.2 mA. The PLLCLK driver added 24 to 32 uA to the 1.953, 2.032 and 1.971 mA of the run of commit 2887b0a, and before the supply grid the run of commit 71ec302 gave 1.925, 2.043 and 1.944 mA. Attempt 13's grid adds about 20 uA through the capacitance of the met5 buses on the tap lines (about 0.87 fF on each line where the routes cross the bottom row). The 26 tap lines alone take about 0.8 mA at 500 MHz (24 fF of load, the route and the buffer), and every fF on the 26 ring nodes costs about 23 uA. The delay-cell study records the attempts: attempts 6 to 9 resized the sources, switches and bias branch against the extracted cell and reached 1.69 to 1.74 mA with capacitance only (1.857 mA at tt on the RC-extracted ring13). Attempts 10 to 12 then grew the switches so that the ring reaches 500 MHz at ss at all, and the hop shields added about 0.06 mA to remove the A/B offset. No resizing came near the limit, so the row stands on the pending list as out of reach with these figures. A wider NMOS switch (3 um in two fingers) was also drawn and extracted once on the layout of attempt 12: 541.2 MHz at 1.4 V at ss 85 C and 538.7 MHz at ss -40 C, but 3.18 ps of spacing error at tt 27 C (488.5 MHz at 0.85 V) and 3.88 ps at ss 85 C and 1.4 V, against 2.2 to 2.4 ps for attempt 12, so it was not taken.

## Notes

- Layout: commit 142790a, whose layout sources are those of commit c546cfa. The GDS that signoff checked (sha256 6e349524a1cf) is the one build/extracted/ring13.spice (sha256 36a1fa3a4bcb) was extracted from, and the figures under datasheet/ record commit 142790a as the checkout they ran on.
- Sign-off figures, lock table, faults, PLLCLK levels, phases and readout: `signoff run signoff/ring13.toml` on commit 142790a. The run took 26 min of wall time on this 8-core machine (spec 809 s, faults 754 s as signoff reports them), shared with the datasheet's transients, so it is no CPU or CI figure. Its 12 lock runs took 304 to 448 s of ngspice analysis time each. After this run the half_width_stage patch was given its fault run's ff -40 C lock row.
- Sweep: 27 transients (three corners, nine VCTRL points), run as `python3 blocks/ring13/datasheet.py sweep --corners NAME --out SCRATCH` for each corner at once, because the script runs up to three transients at a time. `python3 blocks/ring13/datasheet.py sweep` then read the unchanged decks' waves back and wrote the figures. Every run has `set ngbehavior=hsa` and one thread in its .spiceinit. The datasheet's transients took 152 to 267 s of CPU each on the shared machine.
- Tap load and PLLCLK load: `python3 blocks/ring13/datasheet.py tap_load` and `pllclk_load`, with VCTRL read from the lock runs of the sign-off run. Their transients load PLLCLK with 11.794 fF, the dfxtp_1 clock pin of the kit's tt 25 C 1.80 V Liberty and 10 fF, where the lock bench has the real divider.
- The mismatch row is missed, not only unmeasured: the 40-sample mismatch run of the delay-cell study on a ring of extracted delay cells (attempt 9, capacitance only) gave 11.13 ps against 9.6 ps, and the sign-off's mismatch bench is not built yet. The jitter row is not measured, because its bench is not built. At about 17.5 s of CPU per simulated ns (an idle core, earlier layout), the extracted ring13 needs a reduced netlist before those benches fit the CI budget.
- The lock runs start VBP at its DC value less the kick in the lock table and run 8 ns. Start-up from latched patterns of seven to thirteen edges was not run on the extracted ring.
- Earlier layout, not rerun: one lock point took 143 s of CPU on an otherwise idle core (`signoff sim signoff/ring13.toml lock --corner tt --at temp=27`), and the whole sign-off run of commit 71ec302 took 5396 s of CPU and 25 min 29 s.
- CI time, earlier layout, not rerun: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 34ae456 with shared/ beside it, held to two cores of this otherwise idle machine, ended green in 1438 s (24 min), with 2726 s of user CPU. Its sign-off took 860 s for the 12 lock runs and 517 s for the four planted faults, and every lock point locked in one transient.
- Plots and tables under datasheet/ are generated by blocks/ring13/datasheet.py, and datasheet/signoff_values.csv by signoff (spec/values.csv of the run above).
