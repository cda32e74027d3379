# ring13 datasheet

ring13 is the coarse time base of the flow-meter timestamper: two 13-stage current-starved rings, A and B, coupled stage by stage into one pseudo-differential ring, locked at 500 MHz by VCTRL. Each ring node drives one tap buffer, so the block delivers 26 tap lines whose rising edges lie T/26 = 76.9 ps apart in the single-edge order (TAP0, TAPB1, TAP2, ..., TAPB12). A bias branch turns VCTRL into VBP for all 26 stages. The cell and its sizes are described in the delay-cell study (attempt 13, the sizes of attempt 12 with the hop shields under a met5 supply grid), the layout and its supply grid in the plan changes.

| port | direction | description |
|---|---|---|
| VCTRL | input | control voltage from the loop filter, 0.4 V to 1.4 V |
| TAP0 to TAP12 | output | buffered nodes of ring A, 24 fF of readout load each |
| TAPB0 to TAPB12 | output | buffered nodes of ring B, 24 fF of readout load each |
| PLLCLK | output | inverted, buffered copy of TAP0 for the PLL divider; at most one dfxtp_1 clock pin and 10 fF of wiring |
| VDD | supply | 1.8 V |
| VSS | supply | ground, also the guard ring |

The layout is 104.10 x 85.44 um (8893.8 um2). The 26 tap lines and PLLCLK leave on met4 pins at the bottom edge, and VCTRL is a met3 pin on the left-hand supply strap. VDD and VSS are met5 rectangles mid-block on the buses of the top row (VDD 4 x 8 um, VSS 4 x 10 um, both at x = 50.05 um), so the block is supplied from above. The LEF view is lef/ring13.lef.

## Specification

The table is signoff's own (spec/table.md) from `signoff run signoff/ring13.toml` on commit 2887b0a, on the netlist that signoff extracts with resistance and capacitance from the GDS of that commit (sha256 99c7b202f646), with every tap line at 24 fF and PLLCLK at 11.794 fF. Its values are in datasheet/signoff_values.csv.

| row | limit | worst | unit | where | least | greatest | status |
|---|---|---|---|---|---|---|---|
| VCTRL at which the ring runs at 500 MHz | 0.4 to 1.4 | 0.76793 | V | ff_cold, 85 C | 0.76793 | 0.98664 | met |
| worst adjacent-tap spacing error at 500 MHz | at most 4 | 3.327 | ps | ss_hot | 2.7533 | 3.327 | met |
| spacing error, 3 sigma over 40 mismatch samples | at most 9.6 | | ps | | | | not measured |
| rms period jitter at 500 MHz | at most 1.5 | | ps | | | | not measured |
| mean supply current at 500 MHz, every tap loaded | at most 1.2 | 2.0318 | mA | ss_hot | 1.9527 | 2.0318 | missed |
| bounding box of ring13 | at most 10000 | 8893.8 | um2 | | 8893.8 | 8893.8 | met |
| worst DNL of the Y-line sampling model | at most 0.5 | 0.1624 | LSB | tt | 0.1598 | 0.1624 | met |
| widest input interval with no timestamp | at most 0 | 0 | ps | tt | 0 | 0 | met |
| breaks in the guard ring | at most 0 | 0 | gaps | tt | 0 | 0 | met |
| feedback hop over the median local hop | 0.9 to 1.1 | 1 | ratio | tt | 1 | 1 | met |

The lock bench locks each of the nine process and temperature points in one transient from the committed lock table (same run).

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 0.8986 V | 0.8507 V | 0.8192 V |
| ss | 0.9866 V | 0.9672 V | 0.9616 V |
| ff | 0.8698 V | 0.8083 V | 0.7679 V |

| corner | spacing error (ps) | supply current (mA) | DNL (LSB) | dead zone (ps) |
|---|---|---|---|---|
| tt, 27 C | 3.0739 | 1.95267 | 0.1624 | 0 |
| ss, 85 C | 3.3270 | 2.03175 | 0.1598 | 0 |
| ff, -40 C | 2.7533 | 1.97147 | 0.1598 | 0 |

Against the sign-off run of commit 71ec302, before the supply grid, the spacing error rose by 0.84 ps at tt and 0.98 ps at ss 85 C and fell by 0.05 ps at ff -40 C. It stays within its 4 ps row. The supply current rose by 28 uA at tt and 27 uA at ff -40 C and fell by 11 uA at ss 85 C, where the faster ring now locks 46 mV lower (13 mV lower at tt).

Both planted faults that must break the spacing row are caught in the same run:

| fault | spacing error at tt / ss_hot / ff_cold (ps) |
|---|---|
| half_width_stage (ring A of stage 6 at half width) | 47.22 / 41.43 / 53.29 |
| detoured_feedback (feedback hops sent out and back over four cell pitches) | 32.26 / 33.28 / 28.61 |

The two layout faults are caught as well, guard_ring_gap with 1 gap in the guard ring and detoured_feedback_layout with a feedback ratio of 6.87. In this run the fault patches still carried the lock rows of the earlier layout, so each faulted lock point took 2 to 4 transients.

## Frequency against VCTRL

![Frequency against VCTRL](datasheet/frequency.png)

One 8 ns transient per point on build/extracted/ring13.spice (sha256 d6afadacbbb1), extracted from the same GDS as the sign-off run (`python3 blocks/ring13/datasheet.py sweep`, no VBP kick start, frequency of the last TAP0 period). The ring saturates above about 1.1 V, where the switches and the resistance of their source stripes set the period. At ss 85 C the top is 534.9 MHz at 1.4 V, against 525.2 MHz before the supply grid, so the lock at 0.96 V now has 7.0 % of headroom instead of 5 %. The gain there is about 0.22 GHz/V (223 MHz/V in the lock table of commit 608c36d, from lock runs on this layout, and 0.26 GHz/V between 0.9 V and 1.0 V in the sweep), against 0.17 GHz/V before.

| VCTRL (V) | tt 27 C (MHz) | ss 85 C (MHz) | ff -40 C (MHz) |
|---|---|---|---|
| 0.80 | 412.2 | 403.9 | 317.5 |
| 0.85 | 499.4 | 455.4 | 451.3 |
| 0.90 | 543.4 | 481.5 | 564.4 |
| 1.00 | 580.1 | 507.7 | 649.2 |
| 1.20 | 605.3 | 527.9 | 684.7 |
| 1.40 | 613.4 | 534.9 | 693.5 |

## Tap phase errors

![Tap phase errors](datasheet/phase_errors.png)

Each tap's rising edge against k T/26 after TAP0 in the single-edge order, from the edge files of the lock-bench runs of the sign-off run above (`python3 blocks/ring13/datasheet.py phases`, folders tt, ss_hot and ff_cold of build/signoff/ring13/spec/lock). The worst adjacent pair is now TAPB5 to TAP6 at all three corners, because TAP6 lies 3.1 to 3.2 ps early. TAP7 to TAP12 lie 0.9 to 2.7 ps early as well, and the latest edges are TAPB0 and TAP1 at 1.0 to 1.8 ps late. Before the supply grid the edges stayed within about 2 ps at tt and ss 85 C, and the worst pairs were spread over the ring (TAP6 to TAPB7, TAPB11 to TAP12 and TAPB0 to TAP1).

## Y-line sampling model

![Transfer curve and DNL](datasheet/readout.png)

pestle.vernier fed with the same edges, with an ideal Y line calibrated to each run's period (`python3 blocks/ring13/datasheet.py readout`). Every corner gives 104 bins and no dead zone, and the worst DNL is 0.16 LSB (0.1624 at tt, 0.1598 at ss 85 C and ff -40 C). The model's decoder never lets TAPB0 or TAPB11 set a bin edge, so the DNL does not see those two lines. The spacing row does.

## One tap line at 24.2 fF

The hand-over allows 0.2 fF of load difference between tap lines. With TAP3 alone at 24.2 fF, at the tt 27 C lock voltage of the sign-off run's lock bench, 0.8507 V (`python3 blocks/ring13/datasheet.py tap_load` on build/extracted/ring13.spice, sha256 d6afadacbbb1, datasheet/tap_load.csv):

| case | TAP3 load (fF) | f (MHz) | spacing error (ps) | worst pair | TAP3 phase error (ps) |
|---|---|---|---|---|---|
| every line at 24 fF | 24 | 500.287 | 3.1429 | TAPB5 to TAP6 | 0.4254 |
| TAP3 alone heavier | 24.2 | 500.288 | 3.1431 | TAPB5 to TAP6 | 0.9694 |

The heavier line moves the TAP3 edge by 0.544 ps, about 2.7 ps per fF. Its neighbours are not the worst pair, so the spacing error hardly moves. Added to the worst pair of the three corners (3.33 ps at ss 85 C), the allowed difference would give about 3.9 ps against the 4 ps limit, so little margin is left for it. These two transients start without the VBP kick, which is why the equal case reads 3.14 ps where the lock bench gives 3.07 ps.

## What was tried for the supply current

The supply current at lock is 1.953 mA at tt, 2.032 mA at ss 85 C and 1.971 mA at ff -40 C in the sign-off run of commit 2887b0a, against 1.2 mA. Before the supply grid the run of commit 71ec302 gave 1.925, 2.043 and 1.944 mA. Attempt 13's grid adds about 20 uA through the capacitance of the met5 buses on the tap lines (about 0.87 fF on each line where the routes cross the bottom row). The 26 tap lines alone take about 0.8 mA at 500 MHz (24 fF of load, the route and the buffer), and every fF on the 26 ring nodes costs about 23 uA. The delay-cell study records the attempts: attempts 6 to 9 resized the sources, switches and bias branch against the extracted cell and reached 1.69 to 1.74 mA with capacitance only (1.857 mA at tt on the RC-extracted ring13). Attempts 10 to 12 then grew the switches so that the ring reaches 500 MHz at ss at all, and the hop shields added about 0.06 mA to remove the A/B offset. No resizing came near the limit, so the row stands on the pending list as out of reach with these figures. A wider NMOS switch (3 um in two fingers) was also drawn and extracted once on the layout of attempt 12: 541.2 MHz at 1.4 V at ss 85 C and 538.7 MHz at ss -40 C, but 3.18 ps of spacing error at tt 27 C (488.5 MHz at 0.85 V) and 3.88 ps at ss 85 C and 1.4 V, against 2.2 to 2.4 ps for attempt 12, so it was not taken.

## Notes

- Layout: commit 2887b0a, whose layout sources are those of commit 608c36d. The GDS that signoff checked (sha256 99c7b202f646) is the one build/extracted/ring13.spice (sha256 d6afadacbbb1) was extracted from. The figures under datasheet/ record the commit that was checked out when the script ran (399408d), which changed only the fault patches.
- Sign-off figures, lock table, faults, phases and readout: `signoff run signoff/ring13.toml` on commit 2887b0a. The run took about 31 min of wall time on this 8-core machine (spec 590 s, faults 1251 s as signoff reports them), shared with the datasheet sweep and another simulation, so it is no CPU or CI figure. Its 12 lock runs took 203 to 344 s of ngspice analysis time each. After this run the fault patches were given the lock rows of their faulted rings from these fault runs (commit 399408d).
- Sweep: 27 transients (three corners, nine VCTRL points), run two at a time as `python3 blocks/ring13/datasheet.py sweep --corners NAME --vctrl V V` into a scratch folder, because the script runs up to three at once. `python3 blocks/ring13/datasheet.py sweep` then read the unchanged decks' waves back and wrote the figures. Every run has `set ngbehavior=hsa` and one thread in its .spiceinit. The transients took 134 to 284 s of CPU each on the shared machine.
- Tap load: `python3 blocks/ring13/datasheet.py tap_load`, two transients at once, with VCTRL read from the tt lock run of the sign-off run.
- Not measured: the mismatch row (40 samples) and the jitter row, whose benches are not built. At about 17.5 s of CPU per simulated ns (an idle core, earlier layout), the extracted ring13 needs a reduced netlist before those benches fit the CI budget.
- The lock runs start VBP at its DC value less the kick in the lock table and run 8 ns. Start-up from latched patterns of seven to thirteen edges was not run on the extracted ring.
- Earlier layout, not rerun: one lock point took 143 s of CPU on an otherwise idle core (`signoff sim signoff/ring13.toml lock --corner tt --at temp=27`), and the whole sign-off run of commit 71ec302 took 5396 s of CPU and 25 min 29 s.
- CI time, earlier layout, not rerun: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a fresh clone of commit 34ae456 with shared/ beside it, held to two cores of this otherwise idle machine, ended green in 1438 s (24 min), with 2726 s of user CPU. Its sign-off took 860 s for the 12 lock runs and 517 s for the four planted faults, and every lock point locked in one transient.
- Plots and tables under datasheet/ are generated by blocks/ring13/datasheet.py, and datasheet/signoff_values.csv by signoff (spec/values.csv of the run above).
