Design review
=============

The findings R1 to R12 come from the two review rounds of the plan before design work, the cases S1 to S4 from a later reading of the plan, the findings C1 to C7 from one fresh review of the changes that S1 to S4 made to the plan (the reviewer saw only the specification and the plan with its changes), E1 and E2 from the first extraction of the delay cell, D1 to D5 from one fresh review of the plan's step after that extraction (the reviewer saw only the requirements and the plan), E3 to E8 from the extracted delay-cell study, F1 to F10 from one fresh review of the plan changes made after that study (the reviewer saw only the specification and the plan with its changes), L1 to L8 from the first lock-bench runs on the RC-extracted ring13, M1 to M9 from one fresh review of the plan changes made in that step (the reviewer saw only the specification and the plan with its changes), G1 to G8 from one fresh review of the supply grid of ring13 (the reviewer saw only the specification and the plan with its changes), K1 from the sign-off run of that grid, K2 from the lock bench with a real divider on PLLCLK, and P1 to P8 from one fresh review of the PLLCLK driver (the reviewer saw only the specification and the plan with its changes, and ran schematic-level decks of its own). Where the covering run belongs to later work, the pending row that stands for it is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single-ended ring locked at 500 MHz leaves the tap spacing 2.7 ps off at tt, 15.7 ps at ss 85 C and about 30 ps at ff -40 C (limit 4 ps), because stages and buffers rise and fall unequally.
     - high
     - Pseudo-differential ring whose readout takes only the rising edges of 26 identical tap lines, checked at nine process and temperature cases before layout.
     - Delay-cell study, nine-case table; then ring13:spec:spacing (pending, lock bench).
   * - R2
     - Mean + 3 sigma of each sample's worst spacing leaves about 2.2 ps of random error per spacing, and larger devices to reach it cost supply current.
     - high
     - Systematic budget of 2 ps, and a 40-sample mismatch run with the supply current in the study before layout.
     - Delay-cell study, mismatch run; then ring13:spec:spacing_mc and ring13:spec:supply_current (pending).
   * - R3
     - A Y-line model that indexes Vernier taps by port order gives negative bins and a meaningless DNL.
     - medium
     - Vernier tap x is ring node 2x mod 13, with its rising edges from TAP(2x mod 13) and TAPB(2x mod 13).
     - The Y-line model's unit tests (port order and a TAP/TAPB swap leave no valid timestamp); then ring13:spec:dnl and ring13:spec:dead_zone (pending, lock bench).
   * - R4
     - The loop filter sized for 0.8 GHz/V puts the crossover at 5.9 MHz and the phase margin at 22 degrees with the real gain of 1.5 to 2.7 GHz/V.
     - medium
     - Size R, C1 and C2 from the extracted gain over nine cases, counting the VCTRL decoupling of ring13 in C2.
     - Gain at lock in the delay-cell study (1.96 to 3.82 GHz/V over nine cases); cp:spec:up_current and study:cp_ripple (pending).
   * - R5
     - A secant lock search steps to a dead ring (0.22 V at ff -40 C), the measure fails and five rows lose their figure.
     - medium
     - Bracket with bisection, stalled transients counted as 0 Hz and listed in may_fail, every transient from the operating point with .ic on one node.
     - Lock search of the study driver; ring13:spec:lock_vctrl (pending, lock bench and its search tests).
   * - R6
     - The jitter figure scatters by 7 % over 100 periods, so ss 85 C reads over 1.5 ps in about 4 % of runs.
     - medium
     - At least 200 periods in CI with a design aim of 1.2 ps, and 1000 periods with five repeats for the datasheet.
     - ring13:spec:jitter (pending, jitter bench).
   * - R7
     - The halved UP mirror fault hung on a stretch row, which turns the fault into an error.
     - medium
     - A second fault, halved_up_mirror_current, that fails the binding up_current row.
     - cp:faults:halved_up_mirror_current (pending).
   * - R8
     - With junction areas and 2 fF of wiring per node the ring reaches only 464 MHz at 1.4 V, ss 85 C, so the lock search finds no bracket.
     - high
     - The study uses the generators' drain and source areas and 3 fF per ring node and keeps 650 MHz at 1.4 V, ss 85 C.
     - Delay-cell study, frequency at 1.4 V; then ring13:spec:lock_vctrl at ss_hot (pending).
   * - R9
     - A 1:1 bias branch draws 0.30 to 0.37 mA, a quarter of the current budget, and the ring draws up to 1.31 mA.
     - high
     - Bias branch as one finger of the stage sources, with the current judged at all nine cases. With the study's 16-finger sources that is a 1:16 mirror, and the worst case is 1.198 mA at ff 85 C.
     - Delay-cell study, current column; then ring13:spec:supply_current (pending).
   * - R10
     - The CI budget was about 128 core-minutes, 64 minutes on two cores.
     - high
     - Seeded brackets from a committed table, one transient per mismatch sample, and a budget redone from the first extracted run.
     - Step-limit and CPU figures in the delay-cell study; CI time recorded in the ring13 datasheet (pending with ring13:spec:lock_vctrl).
   * - R11
     - Tap lines on two edges let a readout load half of them by about 10 fF, about 28 ps of spacing error that no bench sees.
     - medium
     - All 26 tap lines routed inside ring13 to the bottom edge on matched routes, with at most 0.2 fF of load difference at the hand-over.
     - ring13:spec:spacing after extraction (pending), and the datasheet case with one line at 24.2 fF.
   * - R12
     - A tiler that stretches every hop to the longest hides a detoured feedback, so neither detour fault is caught.
     - medium
     - The common hop length comes from the cell and row pitches, and the tiler refuses a longer hop.
     - The tiler's refusal test and ring13:faults:detoured_feedback_layout (caught, feedback ratio 7.06); ring13:faults:detoured_feedback (pending, lock bench).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The pump rows are specified with 10 uA into IBIAS, but a pump drawn from the plan's "sunk by an external reference" has a PMOS diode there, and 10 uA pushed in drives the pin to VDD and turns the mirrors off.
     - high
     - IBIAS is an NMOS diode input fed by 10 uA pushed in from outside, and the pump bench drives the pin that way from VDD.
     - cp:spec:up_current and cp:spec:down_current (pending, charge pump not built).
   * - S2
     - A divider flip-flop on TAP0 adds about 1.7 fF and moves that edge by about 4.8 ps, more than the spacing limit, while every bench loads the lines equally.
     - high
     - Every tap line drives one identical minimum clock inverter inside the delay cell. In ring13 the one on TAP0 drives the PLLCLK port and the other 25 are dummies.
     - Delay-cell study (all loads include the clock inverters) and the delay_cell LVS; then ring13:spec:spacing with PLLCLK loaded (pending).
   * - S3
     - A ring that latches at power-up can run with three or five edges and lock at 500 MHz with the wrong tap order.
     - high
     - Start-up runs from latched three- and five-edge patterns with VCTRL ramped from 0 V, which must end in the single-edge mode in tap order.
     - Delay-cell study, start-up section; then ring13:spec:lock_vctrl (pending, the lock bench repeats it after extraction).
   * - S4
     - The mismatch deck takes the tt lock voltage from the table without relocking, so a stale voltage scales every sample's error with the period and can pass a failing ring.
     - medium
     - The mismatch run first locks the nominal netlist under test at the judged corner, fails if it is more than 0.5 MHz off, and uses that voltage for every sample.
     - Mismatch run of the delay-cell study; then ring13:spec:spacing_mc (pending, mismatch bench).

Review of the plan changes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The clock inverters, the nominal relock and the start-up patterns add to the CI budget, which had little room under 60 minutes on two cores.
     - high
     - The relock runs at tt only, because mismatch samples are simulated at the typical corner. The budget is redone from the first extracted run with all three additions in it.
     - CPU figures of the delay-cell study; the CI time recorded with the lock bench (pending with ring13:spec:lock_vctrl).
   * - C2
     - The 26 clock inverters cost about 66 to 80 uA at tt, about 6 % of the 1.2 mA limit, on a design whose current was already near it.
     - high
     - The study counts them in every current figure. If the current row cannot be met, the 25 dummies are dropped and the TAP0 route is drawn about 1.5 fF lighter instead.
     - Delay-cell study, current column; then ring13:spec:supply_current (pending).
   * - C3
     - PLLCLK swings opposite to TAP0, and the plan gave it no route and the benches no load figure.
     - medium
     - PLLCLK leaves on its own shielded track by the nearest edge, and the hand-over and every bench load it with one dfxtp_1 clock pin and 10 fF.
     - ring13:lvs and ring13:spec:spacing (pending, ring13 not drawn).
   * - C4
     - The latched start-up check named no pattern, ramp or run length, a harmonic mode can live for about 15 ns before it collapses, and patterns of seven or more edges were left out.
     - medium
     - The most evenly spaced pattern of each edge count from three to thirteen, with the ramp and run length stated and a pass only when the mode has collapsed within the run.
     - Delay-cell study, start-up section, for three and five edges at tt, ss 85 C and ff -40 C. Seven to thirteen edges were not run yet and go with the lock bench (pending with ring13:spec:lock_vctrl).
   * - C5
     - The plan still said that IBIAS is sunk by an external reference, against the specification and the change.
     - medium
     - The change replaces that sentence, the hand-over states that the reference sources current, and the pump bench checks V(IBIAS).
     - cp:spec:up_current and cp:spec:down_current (pending).
   * - C6
     - The loaded PLLCLK inverter moves the TAP0 edge by up to 0.13 ps (ff -40 C), with no line in the systematic budget.
     - low
     - A budget line of 0.15 ps.
     - ring13:spec:spacing after extraction (pending).
   * - C7
     - The clock inverter slows each tap buffer by about 3.7 %, which adds to the random spacing error.
     - low
     - Counted in the study, whose mismatch run has the clock inverters in it.
     - Delay-cell study, mismatch run; then ring13:spec:spacing_mc (pending).

Findings from the first extraction
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The first delay-cell layout carried about 14.5 fF of wiring on each ring node where the study assumed 3 fF, because the two rings' tracks ran side by side across the 27 um cell. A ring of 13 C-extracted cells ran at 257 MHz (239 MHz with resistance) where the schematic ring ran at 540 MHz (tt, 27 C, VCTRL = 0.80 V, study sizes of the third attempt).
     - high
     - VCTRL and VBP now run between the two ring tracks, the ring tracks are narrow and every device sits against the channel, which gives 9.2 fF per node. With the chosen sizes a ring of C-extracted cells still runs at 311 MHz where the schematic runs at 499 MHz (tt, 0.78 V), and reaches only 437 MHz at 1.4 V, ss 85 C, so it would not lock there. A narrower cell with folded sources and sizes chosen with the extracted capacitance are ring13 work.
     - Extraction section of the delay-cell study; then ring13:spec:lock_vctrl at ss_hot after extraction (pending).
   * - E2
     - The extracted ring simulates far slower than the CI budget assumed (1.5 s of CPU per ns): 21.6 s per ns with capacitance only and 245 s per ns with resistance, against 2.6 s per ns for the schematic, because every finger becomes its own device and the resistor network adds about 2000 resistors per cell.
     - high
     - None yet. The lock, mismatch and jitter benches are planned against the measured rates before they are written, for example with a netlist of our own that merges parallel fingers and reduces the resistor network while keeping Magic's capacitance, which signoff accepts when it matches the schematic.
     - Extraction section of the delay-cell study; then ring13:spec:lock_vctrl, spacing_mc and jitter (pending).

Review of the step after the first extraction
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The benches simulate far more than the 2,400 ns first counted: every lock search must let VBP settle, and the nominal locks of the mismatch and jitter benches were missing.
     - high
     - Every search is counted, and short transients are the first lever: a 1:8 bias branch and a VBP start below its DC value by the settling kick leave an 8 ns transient within 0.07 % of the settled period (schematic level). The budget still comes to about 169 core-minutes at 8 ns transients against 100, so it is not met yet.
     - Budget table and VBP settling of the delay-cell study; the CI time measured with the lock bench (pending with ring13:spec:lock_vctrl).
   * - D2
     - The rate was measured on 13 cells, but ring13 holds 18 with the dummies.
     - high
     - The budget scales the measured rate by the device instances of the whole ring13 (1.374 times the 13-cell ring). Dummy cells with fewer instances are tiler work.
     - Budget table of the delay-cell study (projection); the measured rate of the extracted ring13 (pending with ring13:lvs:ring13).
   * - D3
     - The tap routes inside ring13 were missing from the current budget.
     - high
     - The extracted study adds each tap route, shielded on both sides, to its line (about 7 fF per route, an upper bound). The supply current is still far over the target (see E7), and the heavier tap lines raised the random spacing error to 11.13 ps (mean + 3 sigma, 40 samples) against the 9.6 ps row.
     - Extracted nine-case table of the delay-cell study; then ring13:spec:supply_current (pending).
   * - D4
     - The checks that keep C-only or merged extraction honest cost more than the budget.
     - medium
     - The R and C comparison runs on a small bench of three cells as one study command (rc). It showed R and C lengthening the stage delay by 7.9 % and moving the tap edges by 19 ps, so C only does not serve the benches under the plan's criterion (2 % and 0.3 ps).
     - rc study in the delay-cell study, simulation cost section; the resistance hunt of E8.
   * - D5
     - The VBP pole sat eight times above the loop crossover, not ten.
     - low
     - The 1:8 bias branch gives VBP a time constant of 4.0 ns at tt and 4.7 ns at ss 85 C (schematic level), under the 6.4 ns target, for 23 to 27 uA.
     - vbp study of the delay-cell study.

Findings from the extracted delay-cell study
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E3
     - A narrow cell with its sources in tall fingers beside the switches has its ring channel in the middle of a 30 um height, so a turning hop between two facing rows is about 28 um, and every hop is drawn to that length.
     - high
     - The cell is drawn in bands with the ring channel 2.5 to 3.5 um above the bottom edge, and the rows face each other at their bottom edges.
     - Plan changes, delay cell in bands; the wiring estimate of the extracted study.
   * - E4
     - With seven active cells on top and six below, the feedback hop is one cell pitch longer than the 6-to-7 hop when cell 7 sits under cell 6.
     - medium
     - The bottom row is centred under the top row, so both turning hops run half a pitch sideways and the common hop length counts it.
     - Wiring estimate and its tests; then the tiler's hop-length test (pending with ring13:spec:feedback_ratio).
   * - E5
     - Tap routes that couple directly to their neighbours move single edges by up to 4 ps and gave 6.6 ps of systematic spacing error at tt in an extracted ring.
     - high
     - A VSS shield between every two tap routes. With the coupling tied to ground the error fell to 1.3 ps.
     - Extracted study, attempt 9 with shielded routes; then ring13:spec:spacing (pending).
   * - E6
     - Under KLU the operating point of the extracted ring with only NA0 set by .ic failed at 0.78 V and the transient operating point hung for over 10 minutes.
     - medium
     - Every transient sets NA0 and NB0 in opposite states, and bench decks cap the transient operating point.
     - cost study of the delay-cell study; then the lock bench (pending with ring13:spec:lock_vctrl).
   * - E7
     - After extraction the ring draws about 1.6 to 1.8 mA at lock, against the 1.15 mA target and the 1.2 mA limit. The tap lines alone take about 0.79 mA at 500 MHz, and each ring node carries about 8 fF of wiring.
     - high
     - None found by sizing: three attempts that made the ring leaner or faster stayed over 1.4 mA or lost lock at ss 85 C. The analysis and the attempts are in the delay-cell study.
     - Extracted attempts of the delay-cell study; ring13:spec:supply_current (pending with its best figure).
   * - E8
     - R and C extraction lengthens the stage delay by 7.9 % over C only, so the plan's C-only benches would misstate the ring, while an R and C ring is too slow for the CI budget.
     - high
     - Not fixed. A per-net search on the small bench found most of the resistance in the devices' own source and drain contacts and diffusion: with every wire resistance removed the delay still moved by 6.0 %, so no layout change of the cell reaches 2 %. The benches stay on parasitics = "rc", and a reduced netlist with one resistor per device terminal (about 90 % of the effect for 15 % more CPU than C only on the bench) is to be checked against full R and C before use.
     - R and C section of the delay-cell study; ring13:spec rows with the lock bench (pending).

Review of the changes after the extracted study
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Shielded tap routes (7 fF), the cell and hop wiring and the 1:8 branch bring the supply current to about 1.5 mA by hand calculation, over the 1.2 mA row.
     - high
     - None by sizing; the extracted study gives 1.69 to 1.74 mA. A shorter cell, ring tracks over the bottom rail and dropping the dummy clock inverters are the next levers; the row is recorded as out of reach if they do not reach it.
     - E7; ring13:spec:supply_current (pending with its best figure).
   * - F2
     - The heavier tap lines (31 fF instead of 24 fF) slow the buffers, which carry most of the random error, so spacing_mc could reach 9.6 to 10.6 ps.
     - high
     - The extracted mismatch run carries the shielded routes on every tap line.
     - Extracted mismatch run of the delay-cell study; then ring13:spec:spacing_mc (pending).
   * - F3
     - At about 590 instances and 16 ms per instance per ns, the whole ring13 runs at about 9.6 s per ns, so the benches need about 440 core-minutes at a 2 ps step.
     - high
     - A 5 ps step, KLU, a dummy with 6 instances, our own extraction with merged fingers (half the CPU at an identical ring frequency, current and spacing) and the last search transient reused as the measuring one. The budget is not met yet.
     - Budget table of the delay-cell study; the CI time recorded with the lock bench (pending with ring13:spec:lock_vctrl).
   * - F4
     - A failed operating point capped by optran gives a run with no edges, which the search would read as a stalled ring and use as the low end of its bracket.
     - medium
     - The lock bench must tell a failed start from a stalled ring and rerun it with the default solver, never count it as 0 Hz, and fail when NA0, NB0 or VBP is missing from the netlist.
     - Search tests of the lock bench (pending with ring13:spec:lock_vctrl).
   * - F5
     - The met3 lines of the n sources run under the met4 tap routes of the bottom row, so a route over one couples 0.4 to 0.7 fF into a switching node while its neighbour does not.
     - medium
     - The tiler puts the route grid on the cell pitch so that every route runs over the same structures, and the extraction holds the spread of route capacitance under 0.18 fF.
     - Tap route test of the tiler (pending with ring13:lvs:ring13).
   * - F6
     - Equal hop lengths do not give equal hop capacitance when the row hops' padding and the turning hops cross different structures, which moves nodes 6 and 12 by 0.45 to 0.75 ps.
     - medium
     - The tiler states where the padding runs, with the same structures under every hop, and the layout check reports the capacitance ratio beside the length ratio. The bands table now gives the turning hop with its sideways part.
     - feedback_ratio and its capacitance ratio (pending with ring13:spec:feedback_ratio).
   * - F7
     - A per-corner VBP kick kept in the lock table can be 3 mV stale after a redraw, about 1.8 MHz at 2.7 GHz/V after an 8 ns run.
     - low
     - Each search measures the kick in its first transient and applies it from the second, and the time constant is reported at all nine points.
     - Lock bench (pending with ring13:spec:lock_vctrl).
   * - F8
     - With the PLLCLK line the systematic budget added up to 2.15 ps.
     - low
     - The simulator line is 0.05 ps (5 ps against 1 ps moved the spacing by 0.01 ps), so the budget adds up to 2.0 ps.
     - Plan changes, systematic spacing budget; cost study.
   * - F9
     - A detour of about three hops adds about 3.8 ps, which may or may not break the 4 ps row depending on the sign of the 1 to 2 ps background.
     - low
     - The detour fault runs at least one row length back (about 57 um), and its spacing figure is checked against twice the row at three corners.
     - ring13:faults:detoured_feedback (pending).
   * - F10
     - PLLCLK had no stated way out of the banded cell that avoids the feedback nodes.
     - low
     - A via stack to met4 inside cell 0 and a shielded route over the left dummy.
     - Plan changes, PLLCLK route; ring13:lvs:ring13 (pending).

Findings from the first lock runs on the extracted ring13
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The RC-extracted ring13 saturated below 500 MHz at ss: 481.6 MHz at VCTRL = 1.4 V and 484.7 MHz at 1.8 V at ss 85 C, 482.9 MHz at 1.4 V at ss -40 C, so lock_vctrl failed at the three ss points.
     - high
     - Switches of 5 um (PMOS, 2.5 um fingers) and 2.5 um (NMOS, 1.25 um fingers), attempt 12 of the delay-cell study: 538.4 and 542.2 MHz at 1.4 V before the hop shields.
     - lock_vctrl at the ss points; the study's section on speed at the ss corner.
   * - L2
     - Ring B's outer jog legs of the row hops carried about 0.6 fF more per node than ring A's inner legs, so every TAPB edge lagged by about 5 ps and the spacing error was 6.7 ps at tt.
     - high
     - A VSS shield between ring A's jog legs and VSS shields beside the bottom-row turning hops.
     - spacing at tt, ss_hot and ff_cold; the study's section on the A/B offset.
   * - L3
     - The plan's search simulates both bracket ends before its secant steps, so a lock point took four to seven transients of about 140 s of CPU each on the RC-extracted ring13, and the lock bench alone would take over 100 core-minutes.
     - high
     - The search simulates the table's voltage first, steps along the table's slope, and the table is written from the bench's own runs, so an unchanged layout locks in one transient per point.
     - Search tests of the lock bench (table first, slope steps, stalled low end, count); the CPU and CI times in the datasheet notes.
   * - L4
     - With ngspice's default solver an 8 ns transient of the RC-extracted ring13 had reached 4.4 ns after 12 minutes of CPU; KLU took 137 s.
     - medium
     - The lock deck sets .options klu itself.
     - Every lock-bench log (the solver line).
   * - L5
     - signoff runs each corner's own temperature again besides the nine lock_vctrl points, so the lock bench makes 12 runs, three of which repeat a point.
     - low
     - None: the rows and corners are the specification's. The repeated runs are in the CI time.
     - CI time in the datasheet notes.
   * - L6
     - The supply rails of ring13 drop enough to cost 2.2 to 2.5 % of frequency and to spread the tap-buffer delays over 3.5 ps along the row.
     - low
     - None yet: within the speed margin of attempt 12 and under the spacing limit.
     - Spacing at the three corners; the study's open points.
   * - L7
     - Attempt 12 leans on the extraction giving 2.5 um PMOS fingers 103 Ohm per source stripe against 203 Ohm for 2 to 2.3 um fingers, which the drawing does not explain.
     - medium
     - None yet: to be checked against another extraction before more sizing leans on it.
     - The study's open points.
   * - L8
     - The half_width_stage patch copies the csinv schematic with fixed widths, so a resize left the fault's stage at the old widths and its LVS failed, which no test saw.
     - medium
     - The patch follows attempt 12, and a test holds its widths at half of csinv's.
     - tests/test_faults.py (test_half_stage_follows_the_product_sizes).

Review of the changes after the first lock runs
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - At 17.5 s per ns on the RC-extracted ring13, the benches the plan still needs (mismatch with 40 samples, jitter over 400 ns at three corners, the latched start-up repeat) add about 490 core-minutes to the lock bench, about five hours on two cores.
     - high
     - The lock bench reuses its locked transient as the measuring one and locks in one transient from a fresh table. The mismatch and jitter benches are not built, and the budget has to be redone before they are: a reduced RC netlist through `extracted`, checked against signoff's at the lock point, is the lever the plan names.
     - The CPU and CI times in the datasheet notes; ring13:spec:spacing_mc and ring13:spec:jitter (pending).
   * - M2
     - The hop shields leave 2.2 to 2.9 ps of systematic spacing error against the plan's 2.0 ps budget, and by the plan's own mismatch arithmetic that moves mean + 3 sigma to about 10.3 to 10.8 ps against 9.6 ps.
     - high
     - None yet: a shield outside ring B's legs and along the whole of both turning hops would even the neighbourhoods further. The spacing row itself holds.
     - spacing at the three corners; ring13:spec:spacing_mc (pending).
   * - M3
     - With the shields, ring13 runs about 523 MHz at 1.4 V at ss 85 C, under the plan's 550 MHz target, and the ss gain at lock is low (about 0.17 GHz/V at ss 85 C), so a slow mismatch sample at ss may not lock below 1.4 V.
     - high
     - None yet: lock_vctrl holds at the nominal nine points. The lowest gain goes to the loop-filter sizing, and the ss spread of the samples is not measured.
     - lock_vctrl at the ss points; the slope column of the lock table; ring13:spec:spacing_mc (pending).
   * - M4
     - A stale lock table costs two to four transients per point, up to about 84 core-minutes over the 12 runs, and nothing but the CI time would show it.
     - medium
     - CI fails with a message naming the table when any point of the sign-off run took more than one transient. A run that locks in one transient keeps the table's slope, and the kick written is the one the locked transient used.
     - tests/test_lock_search.py (stale check, refresh); the stale check in .ci/run.
   * - M5
     - A failed operating point under KLU could be read as a stalled ring and move the bracket away from the lock.
     - medium
     - The bench already fails with a named error on a failed operating point and never counts it as 0 Hz. A retry with the default solver is not built.
     - tests/test_lock_search.py (failed operating point).
   * - M6
     - The supply-current cost of the changes is given at tt only, and the two figures given for the shields do not agree with 23 uA per fF.
     - medium
     - The lock bench reports idd_ma at tt, ss_hot and ff_cold on the final netlist.
     - supply_current at the three corners (datasheet).
   * - M7
     - With KLU only in the lock deck, the later mismatch and jitter decks could fall back to the default solver, about five times slower.
     - medium
     - KLU is set in the configuration's [spice] options as well as in the lock deck.
     - signoff/ring13.toml.
   * - M8
     - The detoured_feedback patch could short a feedback node to one of the new VSS shields and fail for the wrong reason.
     - low
     - Checked: the patched copy extracts and matches its schematic, and its spacing error is about 32 ps at tt.
     - The detoured_feedback fault of the sign-off run.
   * - M9
     - The plan shares the lock table with the Verilog-A model, which needs a curve of frequency against VCTRL, not a search seed.
     - low
     - The model is not written. Its curve must come from its own table, not from the search seed.
     - views:verilog_a (pending).
   * - G1
     - The supply grid's stacks and risers stand beside the row hops' jogs, and ring B's outer legs are the nearer ones, so ring B could pick up capacitance that ring A does not (about 8 ps per fF of difference).
     - high
     - Measured on the extraction at each step: a met1 riser up the cell's edge put 0.16 to 0.22 fF more on every NB row-hop node. The landing now starts 2 um above the jogs and reaches the rail through the source stripes, and the VDD bus starts 1 um below the landings, clear of the jogs. Every ring node carries 0.01 to 0.03 fF more than before the grid (NA 9.01 fF and NB 8.98 fF on a top-row hop, 9.00 and 8.95 before), and the row shields keep their heights.
     - Delay-cell study, Supply connections after RC extraction; spacing at the three corners in the sign-off run.
   * - G2
     - Both supply pins sit on the top row's buses, so the bottom row is fed through the block's ends and sees more drop than the top row.
     - medium
     - met5 end straps join each net's two buses at both ends of the block. With the mean stage-source current drawn at once the bottom row's sources sit 0.8 to 1.2 mV below VDD and 0.6 to 1.0 mV above VSS, the top row's 0.7 to 1.0 and 0.35 to 0.8 mV. No budget line is added, because the spacing row holds with it.
     - `python3 -m pestle.supply drop`; spacing at the three corners in the sign-off run.
   * - G3
     - The plan blamed each device's own connection, and the change blames the shared rails; the 20 Ohm aim for the tap buffers and switches is left unmet without showing that metal cannot reach it, and the supply cost is given at tt only.
     - medium
     - The plan change says the shared drop was the cause and the contacts are the floor (0.40 % with a perfect grid). The 20 Ohm aim stays unmet: about half of the tap-buffer PMOS's 207 Ohm is its six cuts, the grid took 10 Ohm off the rest, and a second column of cuts on a wider source diffusion was not tried. The supply cost is measured at tt only, as the requirement asks.
     - `python3 -m pestle.supply table` and `cost` (delay-cell study); tests/test_supply.py.
   * - G4
     - The tap-line figures do not say whether the met5 buses' capacitance is counted, and the current added by the change is stated at one corner.
     - medium
     - The 15.00 to 15.14 fF of wiring per tap line includes the buses' 1.06 fF. The supply current is stated at tt, ss_hot and ff_cold (1.953, 2.032 and 1.971 mA against 1.925, 2.043 and 1.944 mA), and the change buys the supply cost and the simulation speed that the reduced netlist needs.
     - supply_current at the three corners in the sign-off run; the datasheet.
   * - G5
     - A reduced netlist that shorts the supplies would still move the period by about 0.4 %, over the 0.2 % bar, because the contacts in series with every source stay.
     - medium
     - None in this step. The reduction keeps each supply terminal's own resistance and is measured against the bars before it is taken.
     - ring13:spec:spacing_mc (pending, reduced netlist and mismatch bench).
   * - G6
     - The faster ring makes the lock table stale, and CI fails when a lock point takes more than one transient.
     - medium
     - The lock table is refreshed from the lock bench's runs on this layout, and both spacing faults carry refreshed tables of their own.
     - The stale-table check in .ci/run; tests/test_faults.py.
   * - G7
     - The LEF gives each supply one met5 rectangle on the top row, so an integrator that lands power there alone reproduces the row imbalance, and met5 over the block blocks a top-level grid.
     - medium
     - The README's LEF table names the pins' place. Every other met5 shape is OBS in Magic's LEF, and the top level must strap both rows' buses. Extra PORT shapes on the other buses are not written.
     - The lef and rebuilt checks of the sign-off run.
   * - G8
     - The straps and stacks could widen the block or break the guard ring.
     - low
     - The block stays 104.10 x 85.44 um and the guard ring is untouched.
     - area, guard_ring and feedback_ratio in the sign-off run; DRC and LVS.
   * - K1
     - With the supply grid the spacing error rises from 2.24 / 2.35 / 2.80 ps to 3.07 / 3.33 / 2.75 ps at tt, ss_hot and ff_cold. TAP6 lies 3.1 ps early and the bottom row's TAP edges 1 to 2.5 ps early against their TAPB neighbours, although ring nodes and tap lines kept their capacitance within 0.03 fF.
     - medium
     - None in this step: the row and turning shields were matched while the supply drop still spread the tap buffers' delay over 3.5 ps. They are matched again with the resizing for mismatch, whose target is 2.0 ps of systematic error. The spacing row holds with 0.67 ps of margin.
     - spacing at the three corners in the sign-off run; ring13:spec:spacing_mc (pending).
   * - K2
     - PLLCLK from the minimum clock inverter reached 0.97 to 1.00 V at ss into one dfxtp_1 and 10 fF, so the divider never toggled.
     - high
     - A two-inverter driver beside stage 0.
     - Rows pllclk_high and pllclk_missed.
   * - P1
     - Against an open clock-inverter output, the driver's input moves TAP0 by 0.06 to 0.17 ps in the reviewer's schematic runs, over the 0.15 ps budget line at ff -40 C.
     - medium
     - Measured on the extracted ring13 instead: +0.50, -0.16 and +0.59 ps at tt, ss 85 C and ff -40 C, the feed's coupling included. The budget line is 0.6 ps. The sign changes between corners, so no route trim takes it out.
     - `python3 blocks/ring13/datasheet.py pllclk_load`; the spacing row.
   * - P2
     - The systematic budget adds up to 2.0 ps only on paper, while the extracted ring measures about 3 ps.
     - medium
     - None in this step. The budget now adds up to 2.45 ps and the plan change states the overrun beside the measured 2.94 to 3.45 ps (K1).
     - The spacing row; ring13:spec:spacing_mc (pending).
   * - P3
     - The 25 dummy clock inverters cost about 40 uA in the reviewer's runs, and the plan's fallback without them would match TAP0 better.
     - medium
     - None in this step, which keeps the structure. The fallback stays the plan's option for the supply current.
     - ring13:spec:supply_current (out of reach).
   * - P4
     - pllclk_high read the peak of PLLCLK, which is the output stage's switching kick above VDD and can hide a weak high level.
     - low
     - The high level is the least value over the middle half of PLLCLK's time above VDD/2.
     - tests/test_taps.py (kicks of both signs, a sagging high phase).
   * - P5
     - The feed, the driver and PLLCLK couple to ring nodes with no budget line.
     - low
     - Extracted: the feed adds 0.04 to 0.07 fF to NA0, NB0, TAP0 and TAPB0 over an ordinary CKA net, the driver's inner node 0.02 fF to NA0 and PLLCLK 0.007 fF to NB12. The pllclk_load run includes them, and the budget line covers it.
     - `python3 blocks/ring13/datasheet.py pllclk_load`.
   * - P6
     - The driver's supply current spikes next to stage 0 once a period, with no budget line.
     - low
     - The opened case of pllclk_load has the driver idle, so its figure includes the spikes.
     - `python3 blocks/ring13/datasheet.py pllclk_load`.
   * - P7
     - The plan said PLLCLK leaves by the nearest edge, but its pin is on the bottom edge.
     - low
     - The plan change now says the pin is on the bottom edge beside the tap pins, where the hand-over puts every signal pin.
     - The lef and rebuilt checks; tests/test_ring.py.
   * - P8
     - The CI budget does not count the driver and the lock bench's divider.
     - low
     - Counted in the CI time of the clean-clone run that closes this step.
     - .ci/run on a clean clone.
