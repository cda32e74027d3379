# Changes to the plan

These changes to the plan of ring13 and its charge pump follow the second reading of the plan (cases S1 to S4 of the design review table). The plan stands where nothing here replaces it.

## PLL clock output of ring13

The PLL divider takes its clock from ring13. A flip-flop hung directly on a tap line would add about 1.7 fF to that line alone and move its edge by about 5 ps, so the divider gets a buffered copy instead. Every tap line drives one identical minimum inverter (nfet and pfet both 0.42/0.15 um), drawn inside the delay cell, so all 26 lines carry the same load. The outputs of 25 of them stay open. The one on TAP0 (CKA of stage 0) feeds the PLLCLK driver, two inverters drawn in the row-end filler beside stage 0 (clock_dummy): 1.26/0.64 um and then 4/2 um in two fingers, all at L = 0.15 um. The second one drives PLLCLK, which is therefore an inverted, buffered copy of TAP0.

The driver is there because the minimum inverter cannot drive PLLCLK itself. Its PMOS can pull the line up only while TAP0 is low, 39 to 42 % of the period at ss, and with its own shielded route (about 13 fF) and the stated load PLLCLK reached only 0.97 to 1.00 V at ss, where the divider never toggled. With the driver the lock bench gives PLLCLK a high level of 1.764 to 1.797 V at the nine process and temperature points, taken over the middle half of its time above VDD/2, and the divider toggles in every period (rows pllclk_high and pllclk_missed). The PLLCLK load now reaches TAP0 only through three inverters. The clock inverter of stage 0 carries the driver's feed and input (4.25 fF of extracted feed and pads, and the first stage's gates) where the other 25 carry an open output, and the feed crosses the ring channel of stage 0. That fixed difference is part of every measured spacing error, and the systematic budget below gives it a line.

The 26 inverters cost about 2.4 uA each, and every supply-current figure of the study includes them. The driver adds 24 to 32 uA at the nine lock points against the minimum inverter driving PLLCLK alone. If the supply-current row cannot be met with them, the fallback is to drop the 25 dummies and draw the TAP0 route about 1.5 fF lighter, which the inverter's input capacitance replaces to within about 0.15 ps over corners; that is confirmed after extraction before it is adopted.

PLLCLK swings opposite to TAP0 and must not run beside a ring node or a tap route. It leaves ring13 on its own track with a VSS shield on both sides, to a pin on the bottom edge beside the tap pins, and the hand-over states its load: one D flip-flop clock pin (sky130_fd_sc_hd__dfxtp_1) and at most 10 fF of wiring. The lock bench loads PLLCLK with a dfxtp_1 wired as a divide-by-two through an inv_1, both on their own 1.8 V supply, and 10 fF, and the datasheet's own transients with 11.794 fF.

| port | direction | description |
|---|---|---|
| PLLCLK | output | clock for the PLL divider, an inverted and buffered copy of TAP0; load at most one dfxtp_1 clock pin and 10 fF of wiring |

The delay cell therefore has the ports INA, INB, OUTA, OUTB, TAPA, TAPB, CKA, CKB, VCTRL, VBP, VDD and VSS, and the filler beside stage 0 has IN, OUT, VCTRL, VBP, VDD and VSS.

## Bias branch ratio

The delay-cell study grew the stage sources to 60 um (PMOS) and 40 um (NMOS) in 16 fingers. The bias branch stays one finger of each, which makes it one finger of a 1:16 mirror instead of 1:8. It draws about 25 uA at lock, and a 1:8 branch would draw about 25 uA more. The price is a slower VBP (a time constant of about 8 ns near lock) and a wider frequency spread between mismatch samples (17 MHz, 1 sigma).

## Start-up from latched patterns

At power-up VCTRL starts near 0 V, the starved stages are off and the cross-coupled inverters can latch each A/B pair in any state. A ring that starts with three or five edges can lock at 500 MHz with the wrong tap order. The study therefore starts from latched patterns with VCTRL ramped up from 0 V, and requires the single-edge mode in tap order at tt, ss 85 C and ff -40 C. Each pattern is the most evenly spaced one for its edge count (three and five edges first, then seven to thirteen), the ramp and the run length are stated with each result, and a pattern passes when the spread of its edge gaps decays to the single-edge mode within the run. A harmonic mode can live for tens of ns before it collapses, so a short run is never read as a persistent mode. After extraction the lock bench repeats the slowest-dying pattern, and its cost is counted in the CI budget. If a pattern persists, a start device that forces a single-edge pattern is added to the ring.

## Mismatch run locks the nominal ring first

A stale lock voltage scales every mismatch sample's spacing error with its period. The mismatch run (the study's and, later, the mismatch bench) first finds the lock voltage of the netlist under test without mismatch at the corner being judged, fails if that frequency is more than 0.5 MHz off, and uses that voltage for all samples.

## Bias input of the charge pump

The pump rows are specified with 10 uA pushed into IBIAS by an external source. This replaces the plan's "10 uA sunk by an external reference". IBIAS is therefore an NMOS diode input, the hand-over states that the reference must source current, and the pump bench drives the pin from VDD in that direction and checks that V(IBIAS) lies in the range of an NMOS diode. The UP path then needs one more mirror (NMOS to PMOS) than the DN path, and the halved_up_mirror faults halve the last UP mirror, the one that drives VCTRL.

## CI budget

The 52 devices of the clock inverters and the nominal relock of the mismatch run add to every ring transient. signoff simulates mismatch samples at the typical corner only, so the relock costs one search at tt, about 1 to 3 core-minutes. The budget of the plan is redone from the first extracted run, with the clock inverters, the relock and the latched start-up pattern in it, before the mismatch and jitter benches are added.

## Delay cell in bands

The plan drew the narrow cell with its sources as a few tall fingers beside the switches. Drawn that way (attempt 5 sizes, sources in four fingers), the cell is 14.6 um wide and 29.7 um tall, its extraction carries 6.9 to 7.1 fF on each ring node, and its ring channel lies in the middle of the cell height, about 13 um above either edge. Two rows that face each other then need a turning hop of about 28 um, and because the tiler draws every hop to the common length, every ring node would carry that hop as well.

The cell is therefore drawn in bands, from the bottom edge up:

| band | contents |
|---|---|
| VSS rail | p+ tap and met1 rail |
| small n devices | MNW, MNX, MNT and MNC of both rings, gate rows facing up |
| ring channel | met2 tracks of ring A and ring B, 1 um apart, and the clock-inverter stubs between them |
| small p devices | MPW, MPX, MPT and MPC of both rings, gate rows facing down |
| VDD rail | n+ tap and met1 rail, inside the n-well |
| p sources | MPS of both rings, standing on the VDD rail with their gate rows on top |
| bias channel | met2 tracks of VBP and VCTRL |
| n sources | MNS of both rings, hanging from the top rail with their gate rows below |
| VSS rail | p+ tap and met1 rail, joined to the bottom rail by a met3 strap |

The eight columns of small devices set the width, 9.48 um, and the ring tracks lie 2.46 um (A) and 3.46 um (B) above the bottom edge. Each source reaches its switch through one vertical line, on met2 for the p source and on met3 for the n source because that line crosses both channels. These lines belong to the stage's inner nodes, not to the ring nodes.

The tiler faces the two rows at their bottom edges. The bottom row is rotated by 180 degrees, which swaps its inputs and outputs as the plan requires, and the vertical part of a turning hop becomes 2 x 3.46 um plus the gap between the rows (7.9 um at a 1 um gap). The sideways part is set out in the next section.

| cell drawing (attempt 5 sizes) | size (um) | wiring per ring node, A / B (fF) | turning hop at 1 um gap |
|---|---|---|---|
| first layout, sources in 16 fingers | 27.38 x 10.92 | 9.17 / 9.29 | about 12 um |
| tall columns, sources in 4 fingers | 14.58 x 29.67 | 6.94 / 7.08 | about 28 um |
| bands, p sources in 5 fingers, n sources in 4 | 9.48 x 32.15 | 5.84 / 5.93 | 7.9 um, 12.7 um with the sideways part |

The wiring figures are the capacitance on IN and OUT of one ring in `signoff extract` netlists with parasitics = "c", counting the IN-to-OUT coupling once. The cell misses the plan's 4 fF per node. Most of what remains sits on the five vertical lines of each node (the switch drain line, the cross-coupler drain line, and the gate lines of the next switch, the cross-coupler and the tap buffer), which cross the ring channel, so widening the track spacing did not lower it.

Because the tap pins lie near the bottom edge, the top row's tap routes cross the whole bottom row. With the 32 um cell they are about 35 um long, and the wiring estimate gives about 2.7 fF to ground and 1.2 fF to each neighbouring route on met4, which is more than the plan's 2 fF per route. A shorter cell (smaller sources, or more fingers) shortens them.

## Turning hops and tap routes of the tiler

The bottom row holds six active cells against the top row's seven. If cell 7 sat under cell 6, cell 12 would sit one column right of cell 0 and the feedback hop would be a cell pitch longer than the 6-to-7 hop. The bottom row is therefore centred under the top row, so both turning hops run half a cell pitch sideways as well as across, and the common hop length becomes twice the ring-track height plus the row gap plus half a cell pitch (12.7 um for the banded cell at a 1 um gap).

The tap routes need a matched neighbourhood, not only a matched length. With neighbouring routes coupled directly (about 1.2 fF each on met4 at 2.4 um pitch), an extracted ring locked at tt showed 6.6 ps of systematic spacing error, and individual lines moved by up to 4 ps, by how far their neighbours' edges lay in time. With the same capacitance tied to ground instead, the error fell to 1.3 ps. A VSS shield therefore runs between every two tap routes, and every route couples only to its two shields. That costs about 7 fF per route (estimate, 35 um on met4, upper bound), about 2 fF more than the unshielded routes.

## Bias branch ratio and lock transients

The bias branch is one eighth of the stage sources (MPB 7.5 um and MNB 5 um, each in two fingers, against 60 um and 40 um). The 1:16 branch gave VBP a time constant of 8.1 ns at tt and 9.6 ns at ss 85 C at schematic level, over the 6.4 ns target. The 1:8 branch gives 4.0 and 4.7 ns for 23 to 27 uA more. The MOS decoupling of VBP hardly matters (halving it shortened the time constant by 3 %).

The mean of VBP under oscillation equals its DC value within a few uV. What settles is a kick of 6 to 9 mV that the starting ring gives VBP in its first nanosecond. Starting VBP by .ic at its DC value minus that kick leaves an 8 ns transient within 0.07 % of the settled period, where starting at the settled value changes nothing. The lock table therefore keeps the kick per corner, and the lock bench starts VBP at its DC value at the transient's VCTRL minus the kick.

## Solver options and the start of each transient

KLU serves the extracted ring only with a complementary start. With `.ic v(NA0)=0` alone, the operating point under KLU failed at VCTRL = 0.78 V (gmin and source stepping both failed, and the transient operating point ran for over 10 minutes), while it converged at 0.76, 0.86 and 0.96 V. With `.ic v(NA0)=0 v(NB0)=1.8` it converged in every run, and it gave the same frequency and spacing error as the default solver at 1, 2 and 5 ps, about 15 to 20 % faster. Every transient of the benches therefore sets both NA0 and NB0, and the bench decks cap the transient operating point (`optran`) so that a failed start ends in seconds instead of hanging.

## Systematic spacing budget

The simulator line is 0.05 ps, because a 5 ps step moved the spacing error by 0.01 ps against a 1 ps step on the extracted ring. The PLLCLK line is measured on the extracted ring13 at the lock voltage of each corner (`python3 blocks/ring13/datasheet.py pllclk_load`): the driver, its feed across stage 0 and its input move TAP0 by +0.50, -0.16 and +0.59 ps at tt 27 C, ss 85 C and ff -40 C against CKA of stage 0 opened to the wiring of an ordinary clock-inverter output with the driver idle, while the stated load on PLLCLK moves it by at most 0.005 ps. The offset changes sign between corners, so no trim of the TAP0 route takes it out. With that line the budget adds up to 2.45 ps, over the 2.0 ps that the plan sets aside for systematic error, and the sign-off run measures 3.26, 3.45 and 2.94 ps at tt, ss 85 C and ff -40 C. The spacing row holds, and the mismatch row needs the systematic error back near 2.0 ps.

| systematic contribution | budget |
|---|---|
| difference between ring A and ring B in layout and wiring | 0.5 ps |
| feedback hops and row-end effects after extraction | 0.6 ps |
| tap route and load differences | 0.5 ps |
| cross-coupling imbalance | 0.2 ps |
| PLLCLK driver, feed and load on TAP0 | 0.6 ps |
| simulator timestep and crossing interpolation | 0.05 ps |

## PLLCLK route

In the banded cell the clock-inverter output of stage 0 (CKA) is a met3 pad in the small n band, just below the ring channel where the feedback hop arrives. The feed to the driver rises from that pad on met4 straight across the cell's ring channel to the height of its VDD rail, and runs along the rail to the filler on the left, where it drops onto the driver's input. It has no shields, because lengthwise it runs only over the VDD rail, and the tap routes' shields keep 0.3 um from it. The driver stands in the filler's free small-device columns, right of the met4 power straps at the block's end. PLLCLK leaves its output stage's n drain on met4 straight down to its pin on the bottom edge, left of every tap route, with a VSS shield on both sides, and no met2 or met3 of it runs beside a ring node.

## Hop lengths in the layout check

Each ring node also carries about 34 um of track inside its two cells, against a 15.5 um hop, so a ratio of whole-net lengths would read a feedback hop 25 % too long as about 1.07 and pass. The layout check therefore takes feedback_ratio on the hop wiring drawn in ring13's top cell, and prints the whole-net ratio beside it as a detail line.

## Lock search from the table's voltage

On the RC-extracted ring13 one 8 ns transient costs about 140 s of CPU (KLU, 5 ps step), so the search of the plan (both ends of the bracket first, then secant steps, usually four or five transients) would spend most of the CI budget before any fault is run. The search therefore simulates the table's voltage first and stops there when it is within 0.5 MHz. Where it misses, that transient is one end of the bracket and the other end stays 30 mV away on the side of 500 MHz, unsimulated. The next step follows the table's slope (gain_mhz_per_v), later steps are secants through the last two points, and a step that would leave the bracket bisects it, or goes to the unsimulated end while there is one. An unsimulated end that turns out on the wrong side of 500 MHz becomes the known end, and the bracket widens by 0.1 V beyond it. A stalled ring (fewer than three rising edges on TAP0) counts as 0 Hz and takes no part in a step. The count stays at ten transients.

The table is written from the bench's own runs on the extracted ring (`python3 -m pestle.lock refresh` on the run folders of `signoff sim signoff/ring13.toml lock`), with the lock voltage, the VBP kick of the locked transient and the slope between its last two transients. Because a run is deterministic, an unchanged layout locks in one transient, and a stale table costs two to five. The table has to be refreshed whenever the layout or the cell changes, and CI fails when a lock point of the sign-off run took more than one transient. The two spacing faults slow the ring by 2 to 4 %, and at ss the faulted rings lock at 1.09 and 1.23 V where the gain is under 0.1 GHz/V, so a search from the design's table took four and five transients there. Each of their patches therefore also carries the lock table of its faulted ring, refreshed from the fault's own runs, and the fault runs lock in one transient per corner as well. The table moves no figure.

The lock bench gives ngspice `.options klu` in its own deck rather than in the configuration's [spice] options, so that every run of the deck, in signoff or by hand, uses the same solver.

## Switch sizes after RC extraction

On the whole ring13 extracted with resistance, the ring saturated below 500 MHz at ss (481.6 MHz at VCTRL = 1.4 V, ss 85 C, and 484.7 MHz at 1.8 V), because the switches and the resistance of their source stripes set the period once the sources are fully on. The switches grow to 5 um (PMOS, two 2.5 um fingers) and 2.5 um (NMOS, two 1.25 um fingers), attempt 12 of the delay-cell study, which runs 538.4 MHz at 1.4 V at ss 85 C and 542.2 MHz at ss -40 C before the hop shields below. The supply current at the tt lock rises by about 2 %, because the faster ring locks at a lower VCTRL. The ring tracks move up by 0.25 um and the common hop grows from 15.51 to 16.01 um.

## Shields of the row and turning hops

Each row hop is padded to the common length by a jog in the gap between two cells, and ring A's jog sits inside ring B's. Ring B's outer legs ran beside the neighbouring cells and carried about 0.6 fF more per node than ring A's, which put every TAPB edge about 5 ps behind the TAP edges (6.7 ps of spacing error at tt). A VSS shield now rises between ring A's jog legs, and VSS shields run beside both turning hops in the bottom row, so that every ring node sees the same neighbourhood. On attempt 9 this brought the spacing error to 2.2 to 2.9 ps at tt 27 C, ss 85 C and ff -40 C, for 0.058 mA more at the tt lock and 2.8 % less top frequency at ss.

## Supply grid of ring13

The plan ran VDD and VSS as met1 rails along each row, fed by met3 straps at both ends of the block, with the pins on those straps. On signoff's RC netlist that network cost 3.3 % of the period at the tt lock point (the period with the extracted supplies against the same netlist with VDD and VSS each shorted to one node). Nearly all of it was shared resistance, not each device's own connection: with the average current of every stage source flowing at once, the sources sat 6 to 13 mV below VDD and 3.2 to 3.9 mV above VSS, against 0.2 to 0.5 mV from a device's own current alone. The drop grew along each row away from the straps and was largest in the middle of the bottom row, and the pin itself, a single point on a 0.8 um strap, took about 1.5 mV of it.

The rails therefore get a grid on top:

- Each row has a met5 VDD bus over the upper part of its p-source band and a met5 VSS bus over its n-source band, across the whole block, 1.6 um or more apart.
- At both ends of the block a met4 strap doubles the met3 VDD and VSS straps, each 2 um wide, and takes the buses' via4.
- Each delay cell has a VDD landing (met1 to met3, 0.58 by 3 um) at the right edge of its p-source band, 5 um above the band's bottom. A met2 bar takes it left over the source stripes of the nearer p source, with a via1 column on each, and a met3 bar takes it right into the gap beside the cell, where a via stack climbs to the VDD bus. The outer VSS rail runs through every gap, and a via stack there climbs to the VSS bus.
- The VDD and VSS pins are met5 rectangles mid-block on the top row's buses, because the extraction feeds a whole net from the one point of its label.

The extraction placed the landing and the VDD bus. The row hops jog up each gap to 10.7 um above the facing edge (ring B's outer legs), and metal beside or over them loads ring B: a met1 riser from the VDD rail up the cell's edge put 0.16 to 0.22 fF more on every NB node of a row hop and 0.05 fF on NA. The landing therefore starts 2 um above the jogs and reaches the rail only through the source stripes, and the VDD bus starts 1 um below the landings: over the whole band it lay over the top of the jogs and put 0.09 fF more on every NB node of a row hop, which took 0.4 um of extra shield height on ring A to balance and left the turning nodes 0.1 fF light (2.9 ps of spacing error at TAP6). With the narrower bus the row shields keep their heights, and the 26 ring nodes carry 0.01 to 0.03 fF more than before the grid. In the bottom row the tap routes cross the p-source band, and a wide landing under them put 0.25 fF more on TAPB7 to TAPB12 than on the other lines, so the landing is narrow and at the edge. The met5 buses add about 0.87 fF to every tap line, where the routes cross the bottom row under them, which costs about 20 uA at lock and moves no edge against another. The 26 lines carry 14.82 to 14.96 fF of extracted wiring, 0.14 fF apart (0.19 fF before).

The grid brings the drop at the stage sources, with the mean current of every source drawn at once, from 6.3 to 13.0 mV to 0.7 to 1.3 mV on VDD and from 3.2 to 3.9 mV to 0.35 to 1.0 mV on VSS, and the supply cost from 3.29 % to 0.39 % at the tt lock point. The rest is each device's own contacts: the licon resistance of the kit's extraction rules (585 Ohm a cut on p diffusion, 185 Ohm on n diffusion) is in series with every source, and a perfect metal grid would still leave 0.40 % on the netlist before the grid (every supply node other than a device terminal merged into its port). The driving-point resistance of a single source therefore hardly moves (the PMOS stage source from 34 to 24 Ohm, the tap-buffer PMOS from 217 to 207 Ohm). The 20 Ohm that was hoped for the tap buffers and switches is not reached: a 2.25 um finger holds six cuts on its source (98 Ohm of contact alone), a 2.5 um switch finger seven (84 Ohm), and the grid, which changed only metal above met1, took 10 Ohm off the rest. A second column of cuts on a wider source diffusion was not tried. This section replaces the plan's Supply connections, which put the cost in each device's own connection.
