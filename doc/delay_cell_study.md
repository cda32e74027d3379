# Delay cell study

The ring is two 13-stage current-starved rings, A and B, coupled stage by stage into a pseudo-differential ring. Each of the 13 delay cells holds stage i of both rings, a pair of small cross-coupled inverters between OUTA and OUTB, one tap-buffer inverter per ring node and one clock inverter per tap line. One bias branch turns VCTRL into VBP for all 26 stages. We first sized the cell at schematic level (attempts 1 to 5), then redrew it narrow and tall in bands, extracted it, and sized it again against its extraction with the wiring that ring13 will add (attempts 6 to 9). On the RC-extracted ring13, attempt 9 turned out too slow at ss, so both switches grew again (attempts 10 to 12, see Speed at the ss corner after RC extraction). Attempt 13 keeps the sizes of attempt 12 and adds a supply grid (see Supply connections after RC extraction); it is the committed design.

After capacitance-only extraction, attempt 9 locks at all nine process and temperature cases between 0.75 V and 0.93 V, runs at 562.5 MHz at VCTRL = 1.4 V, ss, 85 C, and its systematic spacing error stays under 1.9 ps. Three targets are missed:

| target after extraction | attempt 9 | best of attempts 6 to 9 |
|---|---|---|
| supply current at most 1.15 mA at every case | 1.69 to 1.74 mA | 1.59 mA at tt (attempt 6, which did not keep its headroom) |
| mean + 3 sigma of the worst spacing at most 9.0 ps over 40 samples | 11.13 ps | attempt 9 only |
| wiring on each ring node at most 4 fF | 6.12 / 6.14 fF | 5.84 / 5.93 fF (attempt 6) |

No resizing we tried came near the supply current (see Attempts after extraction), and the mismatch run shows where the random error grew.

## Design

Device sizes are in the schematics blocks/ring13/csinv.sch, delay_cell.sch and bias_branch.sch, in the layout table of blocks/ring13/cells.py, and in blocks/ring13/study/attempts/attempt12.csv. Every device is a 1.8 V core device (nfet_01v8, pfet_01v8) drawn with the kit's xschem symbols.

| cell | instance | function | W (um) | L (um) | nf |
|---|---|---|---|---|---|
| csinv | MPS | PMOS current source, gate VBP | 60 | 0.15 | 5 |
| csinv | MPW | PMOS switch, gate IN | 5 | 0.15 | 2 |
| csinv | MNW | NMOS switch, gate IN | 2.5 | 0.15 | 2 |
| csinv | MNS | NMOS current source, gate VCTRL | 40 | 0.2 | 4 |
| delay_cell | XA, XB | stage i of ring A and of ring B (csinv) | | | |
| delay_cell | MPXA, MNXA | cross-coupled inverter, OUTA to OUTB | 0.42 / 0.42 | 0.15 / 0.2 | 1 |
| delay_cell | MPXB, MNXB | cross-coupled inverter, OUTB to OUTA | 0.42 / 0.42 | 0.15 / 0.2 | 1 |
| delay_cell | MPTA, MNTA | tap buffer, OUTA to TAPA | 2.25 / 0.42 | 0.15 | 1 |
| delay_cell | MPTB, MNTB | tap buffer, OUTB to TAPB | 2.25 / 0.42 | 0.15 | 1 |
| delay_cell | MPCA, MNCA | clock inverter, TAPA to CKA | 0.42 / 0.42 | 0.15 | 1 |
| delay_cell | MPCB, MNCB | clock inverter, TAPB to CKB | 0.42 / 0.42 | 0.15 | 1 |
| bias_branch | MPB | diode-connected PMOS making VBP | 7.5 | 0.15 | 2 |
| bias_branch | MNB | NMOS pulling MPB, gate VCTRL | 5 | 0.2 | 2 |
| bias_branch | MPD | VBP decoupling to VDD | 8 | 4 | 4 |
| bias_branch | MND | VCTRL decoupling to VSS | 8 | 4 | 4 |

Against the schematic design of attempt 5, four things changed after extraction:

- The PMOS switch grew from 2.75 um to 4 um. The extracted ring ran out of frequency at ss, 85 C (attempt 6 reached 502.6 MHz at 1.4 V and locked only at 1.28 V), and the PMOS side set that limit: 3.5 um locked at 0.92 V, 4 um gives 562.5 MHz at 1.4 V.
- The bias branch is one eighth of the stage sources instead of one sixteenth. That brings the time constant of VBP under the 6.4 ns target (see VBP settling) for about 25 uA.
- The sources are drawn in five (PMOS) and four (NMOS) fingers, and the tap-buffer PMOS in one, to fit the layout in bands. The kit symbols compute drain and source areas from W and nf, so the schematic figures of attempt 6 differ slightly from those of attempt 5.
- On the RC-extracted ring13 attempt 9 ran only 481.6 MHz at 1.4 V, ss, 85 C, held back by the switches and the resistance that the extraction puts in series with them. The PMOS switch grew to 5 um in two 2.5 um fingers and the NMOS switch to 2.5 um in two 1.25 um fingers (attempt 12).

## Layout

The cell is drawn in bands, from the bottom edge up: the VSS rail, the small n devices, the ring channel with the met2 tracks of ring A (2.71 um above the edge) and ring B (3.71 um), the small p devices, the VDD rail, the p sources, the bias channel with VBP and VCTRL, the n sources and a second VSS rail, joined to the first by a met3 strap. The eight columns of small devices set the width. Each source reaches its switch through one vertical line, on met2 for the p source and on met3 for the n source. The plan changes (delay cell in bands) give the reasons and the layouts we compared.

| cell | size (um) | device instances after extraction | wiring per ring node, A / B (fF) |
|---|---|---|---|
| delay_cell | 9.48 x 32.65 | 38 | 6.12 / 6.14 (attempt 9) |
| delay_dummy | 9.48 x 32.65 | 6 | |
| bias_branch | 22.56 x 9.72 | | |

The wiring figure is the capacitance on IN and OUT of one ring in the netlist that `signoff extract` writes with parasitics = "c" (build/study/attempt9/ring13_c.toml from `python3 blocks/ring13/study/layout_attempt.py --sizes blocks/ring13/study/attempts/attempt9.csv --build build/study/attempt9`), counting the IN-to-OUT coupling once. It misses the 4 fF target. About 60 % of it sits on the five vertical lines of each node (the switch drain line, the cross-coupler drain line and the gate lines of the next switch, the cross-coupler and the tap buffer), which cross the ring channel, so wider track spacing did not help. Ring A and ring B agree within 0.3 %.

The row-end dummy (delay_dummy) has the delay cell's outline, rails, wells, taps and bias tracks, and only its two outer device columns (the switch column on the left and the clock-inverter column on the right), tied off as shorted devices. LVS drops them, and the dummy adds six device instances to a simulation. All four cells pass DRC, LVS and PEX in `signoff run signoff/ring13.toml --only drc,lvs,pex`.

## Simulation set-up

The driver blocks/ring13/study/study.py netlists the three cells with xschem (top as .subckt), writes the ring deck from blocks/ring13/study/ring.sp.tpl and runs ngspice 45 in batch with one thread per run and at most four runs at a time. The deck holds 13 delay_cell instances (OUTA of stage i feeds INA of stage i+1, stage 12 feeds stage 0, the same for ring B), one bias_branch, 24 fF on each of the 26 tap lines and 3 fF on each of the 26 ring nodes NA0 to NA12 and NB0 to NB12. VDD is 1.8 V and VCTRL comes from a source. Models are `.lib .../combined/sky130.lib.spice` with the section of the case (tt_mm for mismatch).

- Every run starts from the operating point with `.ic v(NA0)=0`, never with uic.
- A transient is 18 ns with a 2 ps maximum step. The ring is measured over the last whole period of TAP0 that ends before 18 ns, after 10 ns of settling, and that period is T.
- The 26 tap edges are the rising VDD/2 crossings of TAP0 to TAP12 and TAPB0 to TAPB12 inside that period, found by linear interpolation (pestle/taps.py). The spacing error is the largest |t(j+1) - t(j) - T/26| over the 26 sorted pairs, the wrap to the first edge plus T included, and the tables give it with its sign.
- The supply current is the mean of the VDD source current (bias branch included) over the last two whole periods.
- The lock search starts from plus and minus 30 mV around a seed voltage (the previous run's table, or 1.0 V), widens by 0.1 V while 500 MHz is outside the bracket, and then takes secant steps, bisecting whenever a step leaves the bracket or uses a point without oscillation. A transient with fewer than two TAP0 periods after settling counts as 0 Hz. It stops within 0.5 MHz of 500 MHz or after 12 transients. The gain is the slope between the nearest points below and above 500 MHz.

Two settings matter more than they appear to. The kit's models need `set ngbehavior=hsa` (the driver writes it into a .spiceinit in every run folder). Without it a multi-finger device draws about 1/nf of its current (an 8-finger NMOS drew 48 uA where one finger of the same total width drew 425 uA), so our first ring runs were far too slow. The kit symbols also write nrd = nrs = 0.29/W, about twice the model's own default of 0.14/W, and the model multiplies them by a fitted sheet resistance of about 1.5 to 1.7 kOhm for the PMOS. At ss, 85 C, 1.4 V this alone slowed attempt 3 from 663 MHz to 622 MHz. An extracted netlist that carries only areas and perimeters will therefore run faster than these schematic runs.

VBP settles slowly with the 1:16 bias branch of attempts 1 to 7. Starting from the operating point, the mean of VBP under oscillation moves by a few mV with a time constant of about 8 ns (tt, lock), and the period shrinks by about 1.5 % from the first to the last period of the run. Taking T from the period that holds the measured edges keeps this drift out of the spacing error (it leaves 0.01 to 0.05 ps). The frequency read at 18 ns is still about 0.3 % (1.7 MHz) below its settled value, so the lock voltages in this study are a few mV high for a fully settled ring. A mean over the last two periods had put up to 0.55 ps of false error into the wrap-around spacing.

### Extracted mode

With `--extracted DIR --gds PATH` the driver builds the same 13-stage ring deck from the netlists that `signoff extract` wrote for delay_cell and bias_branch, instead of the xschem netlists, and adds the wiring that ring13 will add, estimated by pestle/estimate.py from the drawn cell and written into the results folder (estimate.md):

- every ring node gets one common hop, twice the ring-track height plus the 1 um row gap plus half a cell pitch (12.66 um of met2 for attempt 9), with a quiet neighbour on each side, 2.18 fF;
- every tap line gets a 34.7 um met4 route from its pin to the bottom edge of ring13, padded to the top row's length, between two VSS shields, 7.14 fF.

The capacitances come from the extract section of the kit's Magic technology file, with fringe counted in full, so they are upper bounds. Checked against Magic on 100 um test wires, the coupling agreed and the fringe was up to twice Magic's where neighbours shield it. blocks/ring13/study/layout_attempt.py draws and extracts the cells of one size table (capacitance only, or with `--parasitics rc`), so that an attempt's layout, schematic and extraction come from one table. Every extracted run in this study used capacitance only, which the simulation-cost section shows to be optimistic.


## Results after extraction

Command: `python3 blocks/ring13/study/study.py corners headroom mismatch --extracted build/study/attempt9/extracted_c --gds build/study/attempt9/gds/delay_cell.gds --build build/study/attempt9 --results blocks/ring13/study/results/attempt9` (results/attempt9/corners.md, headroom.md, mismatch.md, estimate.md). The lock searches were seeded with the attempt 5 table shifted by +0.05 V (tt), +0.11 V (ss) and +0.035 V (ff).

| case | lock VCTRL (V) | gain (GHz/V) | f (MHz) | supply current (mA) | spacing error, signed (ps) |
|---|---|---|---|---|---|
| tt, -40 C | 0.8830 | 2.29 | 500.05 | 1.694 | -1.271 |
| tt, 27 C | 0.8309 | 1.83 | 500.03 | 1.696 | +1.507 |
| tt, 85 C | 0.7958 | 1.55 | 500.03 | 1.712 | +1.662 |
| ss, -40 C | 0.9317 | 0.91 | 500.04 | 1.700 | +1.578 |
| ss, 27 C | 0.9023 | 0.64 | 500.01 | 1.713 | +1.753 |
| ss, 85 C | 0.8867 | 0.47 | 499.63 | 1.733 | -1.863 |
| ff, -40 C | 0.8554 | 2.64 | 499.76 | 1.719 | +1.008 |
| ff, 27 C | 0.7928 | 2.41 | 500.01 | 1.719 | +1.316 |
| ff, 85 C | 0.7526 | 2.32 | 500.01 | 1.744 | +1.509 |

- Every case locks, between 0.75 V and 0.93 V. At VCTRL = 1.4 V, ss, 85 C the ring runs at 562.5 MHz (target 550 MHz).
- The systematic spacing error is 1.0 to 1.9 ps, against 0.05 ps at schematic level. It is an offset between the two rings: at tt every TAPB edge lies 1.51 ps later against the TAPA edges than its place (1.86 ps at ss, 85 C), and every line of one ring agrees with the others within 0.01 ps, so adjacent spacings alternate by that amount. The plan's budget for the difference between ring A and ring B is 0.5 ps, so the cell's two halves are not yet drawn alike enough, although the total stays under the 2 ps systematic budget. (Read from the tap edges of the last lock transients, lock_tt_27_04 and lock_ss_85_03 of the run.)
- The supply current is 1.69 to 1.74 mA, about 45 % over the schematic figure and the 1.2 mA limit. At tt and 426 MHz a run with split supplies (scratch deck, attempt 7) put 54 % of it into the tap buffers, which charge the 24 fF loads, their routes and the clock inverters' inputs, 34 % into the stages, and the rest into the cross-coupled inverters, the clock inverters and the bias.
- The gain at lock spreads from 0.47 GHz/V (ss, 85 C) to 2.64 GHz/V (ff, -40 C). At ss the frequency flattens above lock, because the PMOS switch limits the stage there.

### Mismatch after extraction

Before the samples, the lock search ran on the same extracted netlists with the tt models and found 0.8309 V at 500.04 MHz. All 40 samples used that voltage, tt_mm models and `.options seed=N` with N from 1001 to 1040, and each sample's worst spacing error is taken against its own period (results/attempt9/mismatch.md and mismatch_samples.md, same command as above).

| samples | mean of worst (ps) | sigma (ps) | mean + 3 sigma (ps) | supply current, mean (mA) | frequency, mean and sigma (MHz) |
|---|---|---|---|---|---|
| 40 | 7.419 | 1.237 | 11.131 | 1.695 | 499.6, 7.7 |

The extracted ring misses the 9.0 ps target and the 9.6 ps limit. Against the schematic run of attempt 5 (5.415 ps mean, 1.091 ps sigma, 8.689 ps) the mean grew by 2.0 ps and the sigma by 0.15 ps. About 1.5 ps of the mean is the systematic offset between the rings, which adds to every sample's worst spacing, and the rest follows from the heavier tap lines (about 34 fF instead of 24 fF on every line), which slow the tap buffers that carry most of the random error. The worst sample reads 10.46 ps. The samples spread in frequency by 7.7 MHz (1 sigma, 487.0 to 520.6 MHz), less than half the 17.2 MHz of the 1:16 branch at schematic level. The 1:8 branch has twice the device area of the 1:16 one, and the bias sets VBP for every stage at once.

Drawing ring A and ring B alike would take back most of the 1.5 ps. Beyond that, the random part needs a stronger tap-buffer PMOS or a lighter tap line, and a stronger buffer costs supply current, which is already out of reach.


## Attempts after extraction

Every extracted attempt was drawn and extracted from its own size table with `python3 blocks/ring13/study/layout_attempt.py --sizes blocks/ring13/study/attempts/attemptN.csv --build build/study/attemptN` and run with `python3 blocks/ring13/study/study.py corners headroom --cases short --extracted build/study/attemptN/extracted_c --gds build/study/attemptN/gds/delay_cell.gds --build build/study/attemptN --results blocks/ring13/study/results/attemptN` (attempt 9 with all nine cases and the mismatch run, as above). The schematic figures beside them come from the same tables at schematic level, with 3 fF per ring node and no route wiring (`python3 blocks/ring13/study/study.py corners headroom --cases short --sizes blocks/ring13/study/attempts/attemptN.csv --build build/study/attemptN/schematic --results blocks/ring13/study/results/attemptN/schematic`).

| attempt | sizes against attempt 5 (um) | level | lock VCTRL, tt / ss 85 C / ff -40 C (V) | supply current, tt / ss 85 C / ff -40 C (mA) | spacing, worst of the three (ps) | f at 1.4 V, ss 85 C (MHz) |
|---|---|---|---|---|---|---|
| 6 | same sizes, sources in 5 and 4 fingers, tap PMOS in 1 | schematic | 0.7786 / 0.7758 / 0.8197 | 1.150 / 1.148 / 1.167 | 0.04 | 660.1 |
| 6 | | extracted | 0.8553 / 1.2800 / 0.8697 | 1.592 / 1.829 / 1.606 | 8.27 | 502.6 |
| 7 | sources 30 / 20, switches 2 / 1.5, tap PMOS 1.5, bias 1:16 of the new sources | schematic | 0.8692 / 0.9179 / 0.8875 | 1.067 / 1.069 / 1.082 | 0.02 | 565.6 |
| 7 | | extracted | no lock / no lock / 1.0436 | 1.418 at 467 MHz / 1.219 at 401 MHz / 1.499 | not run | not run |
| 8 | PMOS switch 3.5, bias 1:8 | schematic | 0.7776 / 0.7717 / 0.8189 | 1.203 / 1.200 / 1.227 | 0.02 | 706.6 |
| 8 | | extracted | 0.8347 / 0.9225 / 0.8584 | 1.660 / 1.731 / 1.683 | 8.55 | 543.6 |
| 9 | PMOS switch 4, bias 1:8 | schematic | 0.7790 / 0.7730 / 0.8192 | 1.222 / 1.221 / 1.246 | 0.01 | 726.6 |
| 9 | | extracted | 0.8309 / 0.8867 / 0.8554 | 1.696 / 1.733 / 1.719 | 1.86 | 562.5 |

- Attempts 6 to 8 ran with the tap routes coupled directly to their neighbours, which put 6 to 9 ps of systematic error into the spacing (see the plan changes on tap routes). Attempt 9 has a VSS shield between every two routes. The same attempt 6 deck at the tt lock point with the route coupling tied to ground gave 1.31 ps and 1.560 mA (scratch run of build/study/attempt6/runs/lock_tt_27_04 with its coupling capacitors moved to ground).
- Attempt 7 was stopped after four transients per case, because it could not lock at tt and ss, 85 C below 1.15 V: at 1.15 V tt ran at 467.3 MHz and at 1.16 V ss, 85 C at 401.4 MHz, and the frequency was flattening. Its figures are those of the last transients (results/attempt7/stopped_runs.md, made by `python3 blocks/ring13/study/stopped.py build/study/attempt7/runs` with the study's own measure; its first ss, 85 C point reads 0 Hz there because it held fewer than three TAP0 edges after 10 ns).
- At schematic level every attempt from 6 on draws about 1.07 to 1.25 mA. After extraction the same sizes draw 0.4 to 0.5 mA more, of which the tap routes (about 7 fF on each of 26 lines, 0.17 mA at 500 MHz), the ring-node wiring (about 6 fF of cell wiring and 2.2 fF of hop on each of 26 nodes, against the schematic's 3 fF, 0.12 mA) and the extracted capacitance of the inner stage nodes and the clock outputs make up most.

The supply current is out of reach of resizing. At 500 MHz each fF on all 26 tap lines or all 26 ring nodes costs about 23 uA. The 24 fF tap loads alone take 0.56 mA, and the shielded routes (7.1 fF), the tap pins' own wiring (2.3 fF), the buffer drains and the clock inverters' gates add about 12 fF per line, about 0.28 mA. In a split-supply run of attempt 7 at tt and 426 MHz (scratch deck with separate supplies for the tap buffers, the stage sources, the cross-coupled inverters and the clock inverters) the tap buffers took 0.675 mA and the stages 0.426 mA of 1.239 mA. Attempt 7 shrank the sources, the switches and the tap-buffer PMOS and saved only about 8 % of the current (projected to 500 MHz from its tt runs), while it lost lock at tt and ss, 85 C. Attempts 8 and 9 regained the frequency with a larger PMOS switch and cost about 4 % more. A design under 1.2 mA needs about 0.5 mA less, more than the estimated 0.33 mA that all device capacitance on the ring nodes costs (about 14 fF per node), so no sizing of these devices reaches it. It needs changes outside the sizes: the plan's fallback of dropping the 25 dummy clock inverters (about 0.05 to 0.08 mA), shorter tap routes from a shorter cell, and less wiring per ring node. Until then the supply_current row stays pending with its best figure.

## Speed at the ss corner after RC extraction

On the whole ring13 extracted with resistance and capacitance (`signoff extract signoff/ring13.toml ring13`, build/extracted/ring13.spice), attempt 9 runs 481.6 MHz at VCTRL = 1.4 V at ss, 85 C and only 484.7 MHz at 1.8 V. At ss, -40 C it runs 482.9 MHz at 1.4 V. The lock_vctrl row needs 500 MHz below 1.4 V at all nine cases, so it failed at ss, and the 562.5 MHz of the C-only study was optimistic. We aimed for at least 520 MHz at 1.4 V at ss, 85 C and ss, -40 C, with the least added supply current at the tt lock.

Every figure in this section comes from one 8 ns transient of the RC-extracted ring13 at a fixed VCTRL: `python3 blocks/ring13/study/speed.py run NETLIST --corner ss --temp 85 --vctrl 1.4 --run DIR`. The deck loads each tap line with 24 fF and PLLCLK with 11.794 fF, runs VDD at 1.8 V with KLU and a 5 ps step, and starts from `.ic v(NA0)=0 v(NB0)=1.8` with VBP at its operating point (no kick start). The frequency is taken over the last TAP0 period, the spacing error over the 26 tap edges in that period, and the supply current over the last two periods. The tt figures come from secant steps of such transients (`speed.py lock NETLIST --corner tt --temp 27 --start V1 V2`) and are the transient nearest 500 MHz, within 0.5 MHz. The runs were made with the same deck written by a scratch script, which speed.py writes unchanged apart from its title, and every figure is speed.py's measure of those waveforms. All runs are listed in blocks/ring13/study/results/speed/runs.csv.

### Cause

We changed the attempt 9 netlist by hand (`speed.py variant`) and ran each copy at ss, 85 C, 1.4 V.

| netlist change | f (MHz) | against attempt 9 |
|---|---|---|
| none | 481.56 | |
| none, VCTRL = 1.8 V | 484.68 | +0.6 % |
| every resistor shorted | 555.49 | +15.4 % |
| inner stage nodes shorted (the lines from each source to its switch) | 521.68 | +8.3 % |
| PMOS inner nodes only | 507.52 | +5.4 % |
| NMOS inner nodes only | 494.46 | +2.7 % |
| ring nodes shorted (switch drains and the gate lines of the next stage) | 498.36 | +3.5 % |
| VDD and VSS shorted | 492.07 | +2.2 % |
| VDD and VSS mesh merged, resistors to device terminals kept | 490.41 | +1.8 % |
| W of every MPW finger x 1.5, junctions as extracted | 510.79 | +6.1 % |
| W of every MNW finger x 1.5, junctions as extracted | 527.99 | +9.6 % |
| 2 fF more on every ring node | 448.82 | -6.8 % |

- The sources are fully on at 1.4 V, since 0.4 V more VCTRL adds only 0.6 %. The switches and the resistance in series with them set the period.
- The largest single part is the resistance between each switch's source stripes and the line from its source. The extraction puts 204 Ohm on each source stripe of the PMOS switch (2 um fingers) and 94 Ohm on each stripe of the NMOS switch (1 um fingers). The switch drains carry another 160 to 220 Ohm and each gate on the node 330 to 800 Ohm of gate line. The R and C study of one cell (see Simulation cost) had already found the PMOS source stripes the largest term.
- The supply rails cost 2.2 %, most of it in the rail mesh. That is a small part, so the rails stay as drawn.
- The NMOS switch is the better lever at 85 C. A ring node carries about 27 fF in all (2 fF more cost 6.8 %).

### Fingers

Before the attempts we drew a few switch layouts in a scratch copy of the sources (SIZES and csinv.sch changed, `make gds`, `signoff extract signoff/ring13.toml ring13`, then restored) and ran each once. They are experiments, not attempts, and none was committed.

| MPW, W (um) / nf | MNW, W (um) / nf | ring13 (um) | f at 1.4 V, ss 85 C (MHz) | f at 1.4 V, ss -40 C (MHz) |
|---|---|---|---|---|
| 4 / 4 | 2 / 2 | 121.38 x 83.20 | 461.52 | not run |
| 4 / 2 | 3 / 3 | 112.74 x 81.96 | 492.85 | not run |
| 4.5 / 3 | 3 / 3 | 112.74 x 81.96 | 492.34 | not run |
| 4 / 2 | 3 / 2 | 104.10 x 85.44 | 517.49 | not run |
| 4 / 2 | 3.5 / 2 | 104.10 x 85.94 | 528.96 | 514.02 |
| 4.5 / 2 | 2.5 / 2 | 104.10 x 84.94 | 516.83 | not run |
| 5 / 2 | 3 / 2 | 104.10 x 85.94 | 554.14 | 552.02 |

- More fingers of the same total width are slower. The extraction gives a narrow finger's source stripe as much resistance as a wide one's, or more (240 to 448 Ohm for 1 um PMOS fingers), and a third finger widens the cell by 0.96 um. Four PMOS fingers put ring13 over its 10000 um2 area limit.
- Wider fingers are faster. The NMOS stripe carries 94 Ohm at 1 um, 86 Ohm at 1.25 um and 99 Ohm at 1.5 um. PMOS fingers of 2 to 2.3 um get 203 to 204 Ohm per source stripe, and 2.5 um fingers 103 Ohm. In the drawing both are fully contacted stripes strapped at their centre, and we have not found why the extraction halves the figure at 2.5 um.
- ss, -40 C leans on the PMOS switch and ss, 85 C on the NMOS switch. A larger NMOS switch alone (3.5 um) reaches 529 MHz at 85 C but only 514 MHz at -40 C.

### Attempts

Each attempt is drawn and netlisted from one table (SIZES in blocks/ring13/cells.py, csinv.sch and the dummy switches of delay_dummy.sch, blocks/ring13/study/attempts/attemptN.csv), extracted with `signoff extract signoff/ring13.toml ring13` and run as above. Every attempt passes `signoff run signoff/ring13.toml --only drc,lvs,pex`. The tt row of attempt 9 is the 0.898 V transient of the first lock search by hand (see Open points), measured again from its waveform by speed.py.

| attempt | MPW, W (um) / nf | MNW, W (um) / nf | ring13 (um) | f at 1.4 V, ss 85 C (MHz) | f at 1.4 V, ss -40 C (MHz) | tt 27 C: VCTRL (V), f (MHz) | supply current at tt (mA) | spacing error at tt (ps) |
|---|---|---|---|---|---|---|---|---|
| 9 (as committed before) | 4 / 2 | 2 / 2 | 104.10 x 83.20 | 481.56 | 482.88 | 0.8980, 500.35 | 1.857 | -6.70 |
| 10 | 4.5 / 2 | 3 / 2 | 104.10 x 85.44 | 530.15 | 522.59 | 0.8597, 500.20 | 1.916 | -7.01 |
| 11 | 5 / 2 | 2 / 2 | 104.10 x 83.70 | 507.56 | 518.10 | 0.8674, 499.67 | 1.869 | -6.63 |
| 12 | 5 / 2 | 2.5 / 2 | 104.10 x 85.44 | 538.40 | 542.15 | 0.8522, 499.99 | 1.898 | +6.98 |

- Attempt 10 meets both corners, with little margin at -40 C, for 0.059 mA more at tt.
- Attempt 11 moves the PMOS switch to 2.5 um fingers and keeps the NMOS switch. It is the cheapest (0.013 mA more at tt) and misses both corners, most at 85 C.
- Attempt 13 keeps the sizes of attempt 12 and adds a supply grid (see Supply connections after RC extraction); it is the committed design. It runs 538 to 542 MHz at 1.4 V at ss, 85 C and -40 C and 541.19 MHz at ss, 27 C, for 0.041 mA (2.2 %) more at the tt lock than attempt 9.
- At ff the lock lies well above the 0.4 V floor. At 85 C attempt 12 runs 392.82 MHz at 0.72 V (and made one TAP0 edge in 8 ns at 0.6 V), and at -40 C it made only two TAP0 edges in 8 ns at 0.80 V, 3.21 ns apart.
- Larger switches make the ring faster at the tt lock too, so it locks about 46 mV lower than attempt 9, which keeps the added current small.
- The spacing error at the tt lock stays near 7 ps in every attempt, within 0.4 ps of attempt 9. The gaps alternate in sign from a TAP edge to the next TAPB edge, so most of it is the offset between ring A and ring B. The sign in the table only shows which of the alternating gaps is larger.
- The NMOS switch's 1.25 um fingers raise the ring tracks by 0.25 um, so the common hop grows from 15.51 to 16.01 um, and the tiler tests that pin it follow.

Not run: lock searches at ss and ff and at tt, -40 C and 85 C, and the lock bench in signoff (its lock table still holds the attempt 9 voltages of the C-only study, so it needs a refresh from the bench's own runs). The transients do not use the kick start, and at the tt lock the period still grows by about 3 ps from one period to the next at 8 ns, so a settled ring locks a few mV higher. Mismatch, start-up and VBP settling were not rerun for attempt 12, and the per-stripe resistance of the extraction was not checked against another extractor.

## VBP settling

Command (schematic level, attempt 6 netlists at the attempt 5 lock voltages, which run at 505.5 MHz at tt and 503.4 MHz at ss, 85 C): `python3 blocks/ring13/study/study.py vbp --build build/study/vbp --results blocks/ring13/study/results/vbp_schematic --variants bias_1to8=blocks/ring13/study/attempts/vbp/bias_1to8.csv mpd_half=blocks/ring13/study/attempts/vbp/mpd_half.csv mpd_minimum=blocks/ring13/study/attempts/vbp/mpd_minimum.csv` (results/vbp_schematic/vbp.md). The run was made with the same tables under build/, copied into attempts/vbp/ afterwards.

Each case runs 90 ns from the operating point with a 20 mV step of VCTRL at 60 ns, then two 10 ns restarts with VBP set by .ic. The mean of VBP over each ring period is fitted with an exponential, once from the start and once after the step.

| bias branch | case | supply current (mA) | time constant from the start (ns) | after the step (ns) | period error at 8 ns | at 18 ns | 8 ns, VBP started at DC minus the kick |
|---|---|---|---|---|---|---|---|
| 1:16 | tt, 27 C | 1.163 | 8.06 | 7.28 | +1.28 % | +0.37 % | -0.07 % |
| 1:16 | ss, 85 C | 1.156 | 9.58 | 8.70 | +0.66 % | +0.23 % | -0.03 % |
| 1:8 | tt, 27 C | 1.186 | 4.03 | 3.63 | +0.67 % | +0.06 % | -0.04 % |
| 1:8 | ss, 85 C | 1.183 | 4.72 | 4.27 | +0.38 % | +0.05 % | -0.02 % |
| 1:16, MPD halved | tt, 27 C | 1.163 | 7.82 | 7.06 | +1.29 % | +0.36 % | -0.07 % |
| 1:16, MPD at minimum | tt, 27 C | 1.163 | 7.59 | 6.84 | +1.31 % | +0.35 % | -0.07 % |

- The mean of VBP under oscillation equals its DC value within 2 to 8 uV. What settles is a kick of 6 to 9 mV that the starting ring gives VBP in its first nanosecond, so starting VBP at its settled value changes nothing (ss, 85 C: +0.663 % either way; at tt that start did not converge in its operating point). Starting VBP at its DC value minus the kick leaves an 8 ns transient within 0.07 % of the settled period.
- The 1:8 branch is the only option tried that meets the 6.4 ns target at both corners, for 23 to 27 uA. The decoupling MPD shortens the time constant by only 3 to 6 % when halved or removed, so it stays.
- Other corners were not run at schematic level.

After extraction (attempt 9, 1:8 branch, C-only netlists with the estimated ring13 wiring, at the lock voltages of the nine-case table): `python3 blocks/ring13/study/study.py vbp --extracted build/study/attempt9/extracted_c --gds build/study/attempt9/gds/delay_cell.gds --build build/study/attempt9_vbp --results blocks/ring13/study/results/attempt9` (results/attempt9/vbp.md).

| case | VCTRL (V) | supply current (mA) | f (MHz) | time constant from the start (ns) | after the step (ns) | period error at 8 ns | at 18 ns | 8 ns, kick start |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.8309 | 1.696 | 500.12 | 3.11 | 2.87 | +0.222 % | +0.009 % | -0.013 % |
| ss, 85 C | 0.8867 | 1.733 | 499.64 | 2.91 | 2.75 | +0.028 % | +0.001 % | -0.001 % |

The extracted ring settles faster than the schematic one, because it locks at a higher VCTRL, where the branch carries more current. Both corners are well under the 6.4 ns target. A plain 8 ns transient still reads 0.22 % long at tt, over the 0.1 % the plan allows, and the kick start brings it to 0.013 %, so the lock bench needs the kick start. Other corners were not run.

## Simulation cost

The three studies below ran on the attempt 6 cell (the same drawing and instance count as attempt 9, with the smaller PMOS switch and the 1:16 bias) extracted by `signoff extract` into build/cellnets/ and copied to build/helper_cost/cellnets/, at its tt lock voltage of 0.8552 V (results/cost_attempt6/corners.md, a lock search of the tt case only). CPU times are user plus system time of one ngspice thread on this 8-core machine while other simulations shared it, so they move by about 10 % between repeats.

### Time step and solver

Command: `python3 blocks/ring13/study/study.py cost --extracted build/helper_cost/cellnets/c --gds build/helper_cost/delay_cell.gds --build build/helper_cost/run --results build/helper_cost/results` (results/cost_attempt6/cost.md). The 13-stage ring with the estimated wiring, mismatch sample 1001, 18 ns transients, started with `.ic v(NA0)=0 v(NB0)=1.8`.

| solver | maximum step (ps) | f (MHz) | spacing error (ps) | CPU per ns (s) |
|---|---|---|---|---|
| default | 1 | 502.166 | +8.459 | 15.72 |
| default | 2 | 502.095 | +8.460 | 7.38 |
| default | 5 | 501.644 | +8.469 | 2.90 |
| KLU | 1 | 502.166 | +8.459 | 13.60 |
| KLU | 2 | 502.095 | +8.460 | 5.96 |
| KLU | 5 | 501.644 | +8.469 | 2.36 |

- A 5 ps step moves the spacing error by 0.010 ps against 1 ps, so the benches use 5 ps.
- KLU gives the same figures at every step and is 15 to 20 % faster. With only NA0 set by .ic, its operating point failed at VCTRL = 0.78 V and the transient operating point ran for over 10 minutes before it was stopped; with NA0 and NB0 set in opposite states it converged in every run. The benches therefore set both and cap the transient operating point.
- The spacing error of this sample (8.46 ps) includes the coupling of unshielded tap routes, which the estimate had at the time.

### R and C against C only

Command: `python3 blocks/ring13/study/study.py rc --extracted build/helper_cost/cellnets/c --gds build/helper_cost/delay_cell.gds --build build/helper_cost/run --results build/helper_cost/results --rc build/helper_cost/cellnets/rc` (results/cost_attempt6/rc.md). One extracted cell between a driving and a loading C-only cell, once with a row hop (the cells abut) and once with the 12.66 um feedback hop as four pi sections, tt, 27 C, 1 ps step.

| hop | worst delay change, R and C against C only | worst tap edge shift |
|---|---|---|
| row | +7.88 % | +19.1 ps |
| feedback | +7.67 % | +19.7 ps |

The plan lets C only serve the benches where R and C moves the delay by less than 2 % and the edge by less than 0.3 ps, so it does not. A per-net search on the attempt 9 cell (scratch decks with the resistors of one net class shorted or kept, and a re-extraction with one layer group at a time set to 1 mOhm) found most of the effect in the devices' own source and drain contacts and diffusion, not in the wiring: with every wire, li1 and via resistance removed the delay still moved by 6.0 % and the tap edge by 15.4 ps, and with perfect source and drain access by 4.3 % and 4.8 ps. The largest terms are the inner stage node behind the PMOS switch's source (about 200 Ohm per source stripe against about 12 fF) for the delay, and the tap-buffer PMOS source (about 205 Ohm) and the small n devices' single contacts for the tap edge. Gate resistance alone moves the tap edge by 1.0 ps. No layout change of the cell reaches the plan's limits, and a ring with the full R and C netlist costs about twice the CPU of C only on this bench.

Note that the C-only netlist has no source and drain resistance at all, while the schematic carries it through nrd and nrs, so the C-only figures of this study are optimistic by about 8 % in delay. A reduced netlist that ties each device terminal to its net through one resistor (146 resistors per cell, signoff's capacitors kept) reproduced about 90 % of the R and C effect for 15 % more CPU than C only on the same bench. It has not been checked against the full R and C netlist beyond that bench.

### Merged extraction

pestle/extract.py extracts a cell with Magic, capacitance only, with parallel fingers merged (`ext2spice merge conservative`), writes each merged device as `m=k mult=k` with the fingers' junction areas kept per net, and puts the subcircuit in the schematic's port order (`python3 -m pestle.extract --gds build/gds/delay_cell.gds --cell delay_cell --out build/merged/delay_cell.spice`). The delay cell goes from 38 device instances to 20, and its capacitors equal signoff's C-only netlist pair by pair. `mult` must equal `m`, because the kit's models scale the mismatch sigma with it: with `m` alone, 40 seeded copies of a merged four-finger NMOS spread by 3.91 % against 1.58 % for the separate fingers, and with `m=k mult=k` by 1.71 %. signoff accepted the merged netlists of delay_cell, bias_branch and the whole ring13 as `extracted` paths (LVS and PEX passed on a copy of the configuration).

The comparison below ran on the attempt 6 cell, from a scratch script of the study driver's deck builder (build/helper_merged/ring/compare.py, not committed), 18 ns transients at a 2 ps step, both netlists started with `.ic v(NA0)=0 v(NB0)=1.8`.

| | unmerged (signoff, C only) | merged |
|---|---|---|
| device instances, 13 cells and the bias branch | 508 | 266 |
| tt lock | 0.855187 V, 500.074 MHz, -1.324 ps | 0.855188 V, 500.074 MHz, -1.324 ps |
| CPU per ns, KLU | 6.25 s | 3.28 s |
| mismatch, 40 samples, mean + 3 sigma | 12.55 ps | 11.42 ps |

- Merging leaves the nominal ring unchanged and halves its CPU time.
- The mismatch figures differ because merging also merges the random draws, so the samples of the two netlists are unrelated. Their sigmas (1.84 and 1.46 ps) do not differ significantly over 40 samples (F = 1.59).
- With only NA0 set by .ic, the merged netlist's operating point did not converge with either solver, another reason for the complementary start.
- The merged netlist has no resistance, so it inherits the optimism of C-only netlists (see above), and it is not adopted for the benches.

### Budget

Command: `python3 blocks/ring13/study/study.py budget --extracted build/helper_cost/cellnets/c --gds build/helper_cost/delay_cell.gds --build build/helper_cost/run --results build/helper_cost/results` (results/cost_attempt6/budget.md). Rates from the KLU runs at 5 ps (2.36 s per ns and 10.8 s per transient start on the 13-cell ring), scaled to the whole ring13 by device instances, with 18 full delay cells (a factor of 1.374).

| bench | runs | transients | simulated ns (8 ns transients) | core-minutes (8 ns) | core-minutes (20 ns) |
|---|---|---|---|---|---|
| lock, 9 lock_vctrl points and 3 more | 12 | 60 | 480 | 40.8 | 79.7 |
| lock under the two spacing faults, 3 corners each | 6 | 30 | 240 | 20.4 | 39.8 |
| mismatch, nominal lock at tt | 1 | 5 | 40 | 3.4 | 6.6 |
| mismatch, 40 samples | 40 | 40 | 320 | 27.2 | 53.1 |
| jitter, lock at 3 corners | 3 | 15 | 120 | 10.2 | 19.9 |
| jitter, 400 ns after settling | 3 | 3 | 1224 | 66.9 | 68.8 |
| total | 65 | 153 | 2424 | 168.8 | 268.1 |

One row by hand: the 40 mismatch samples at 8 ns are 320 ns at 3.24 s per ns (2.36 x 1.374) plus 40 starts of 14.8 s, 1037 + 592 = 1629 s, 27.2 core-minutes.

- The budget is 100 core-minutes, so it is not met with C-only netlists: 169 core-minutes with 8 ns transients and 268 with 20 ns.
- The dummy now drawn has 6 device instances instead of 38, which brings the scaling factor from 1.374 to 1.06 and the total to about 130 core-minutes at 8 ns (projection).
- Merging parallel devices in our own extraction (20 of 38 instances per cell) would bring that to about 70 core-minutes (projection, proportional to instances).
- With R and C, which the comparison above requires, the rate roughly doubles. The reduced netlist of one resistor per device terminal is the lever to weigh next, together with merging.

## A/B offset after RC extraction

On the RC-extracted ring13 every TAP-to-TAPB gap came out about 5 ps long and every TAPB-to-TAP gap about 5 ps short (6.70 ps worst at tt, 27 C), against 1.0 to 1.9 ps in the C-only study of the cell.

### Cause

The offset comes from capacitance, not resistance. Each row hop is padded to the common hop length by a jog of two 6.7 um legs in the gap between two cells. Ring A's track is the lower one, so its jog must nest inside ring B's. Ring B's legs then run 0.3 um from the neighbouring cells (their VDD stripes and the next stage's PMOS source node, x(k+1)_xa_sp), while ring A's legs face ring B's legs and each other. In signoff's extraction each NB node of a row hop carried 0.61 fF more than its NA node (0.73 fF in the bottom row), against 0.08 fF for the delay cell alone and 0.2 fF at the turning hops.

The heavier NB node crosses VDD/2 later within each transition of its pair, while the stage delays themselves hardly change (the two kinds of transition differ by under 1 ps). Between TAPk and TAPBk the edge passes every stage once, so the offset is the same at every stage and follows the sum over all 26 nodes of the NA-to-NB difference, about 0.6 to 0.7 ps per fF.

We checked this on the extracted netlist before changing the layout, at tt, 27 C, VCTRL 0.898 V (scratch decks described under Runs):

| netlist | f (MHz) | spacing (ps) |
|---|---|---|
| as extracted | 500.35 | 6.70 |
| resistor networks of the 26 ring nodes shorted | 517.11 | 6.36 |
| every resistor shorted (C only) | 572.42 | 5.89 |
| C only, every coupling of a ring node moved to ground | 625.98 | 4.71 |
| as above, each NA node brought to its NB node's total capacitance | 618.36 | 0.80 |
| R and C, each NA node brought to its NB node's total by a capacitor to ground | 494.74 | 3.36 |

The resistor networks of nb5 and na5 do differ (57 kOhm against 20 kOhm in all), but the 35.7 kOhm piece of nb5 lies in parallel with 0.9 kOhm between the two cross-coupler drains. From the ring node to each gate the two rings differ by about 75 Ohm, one micron of li1 gate line.

### Fix

Both changes are in pestle/ring.py. The cells, the ring tracks and pins, the pitch and the hop length are unchanged.

- Row hops (attempt 1). Ring A's legs move 0.15 um towards ring B's, and a VSS shield rises from the bottom rail between them, with a via onto the rail in the cell gap. Its height sets ring A's capacitance.
- Turning hops (attempt 2). After attempt 1 the turning nodes N6 and N12 were 0.3 to 0.7 fF lighter than the row-hop nodes, and stage 6 ran about 2 ps fast. VSS shields now follow the two turning hops in the bottom row at minimum spacing, ring A's on its inner side round the dip and ring B's on its outer side, each landing on that row's VSS rail. The row shields came down from 5.8 um and 6.35 um to 5.57 um (top row) and 6.12 um (bottom row) above the facing edge.

| total capacitance of NA / NB (fF) | top row | bottom row | N6 | N12 |
|---|---|---|---|---|
| before | 7.77 / 8.38 | 7.87 / 8.59 | 8.06 / 8.28 | 8.21 / 8.39 |
| attempt 2 | 8.68 / 8.56 | 8.90 / 8.77 | 8.93 / 9.03 | 8.98 / 9.11 |

Ring A is left about 0.12 fF above ring B in the rows, because part of what ring B picks up couples to moving nodes (the next stage's PMOS source node, and the TAPA line inside the cell) rather than to a supply, and that setting levelled the offset in simulation. Each shield height was matched on the extraction, so they must be redone when the cells change.

### Runs

Each figure comes from `signoff extract signoff/ring13.toml ring13` (build/extracted/ring13.spice) and one scratch deck per run, not committed: the extracted ring13, 24 fF on each of the 26 tap lines, 11.794 fF on PLLCLK, `.ic v(xdut.na0)=0 v(xdut.nb0)=1.8` with the transient started from the operating point, `.options klu`, `tran 5p 8n`, run by `ngspice -b deck.sp` with the study's .spiceinit. The frequency comes from the last whole TAP0 period, the spacing error is taken over that period as in the study, and the supply current is the mean over the last two periods. VCTRL was set by hand to within 2 MHz of 500 MHz.

| ring13 | case | VCTRL (V) | f (MHz) | spacing (ps) | supply current (mA) |
|---|---|---|---|---|---|
| before | tt, 27 C | 0.898 | 500.35 | 6.70 | 1.857 |
| before | ss, 85 C | 1.4 | 481.56 | 8.29 | 2.268 |
| before | ff, -40 C | 0.8861 | 499.81 | 5.24 | 1.848 |
| attempt 1 | tt, 27 C | 0.930 | 500.06 | 4.05 | 1.907 |
| attempt 1 | ss, 85 C | 1.4 | 469.83 | 4.40 | 2.246 |
| attempt 1 | ff, -40 C | 0.8947 | 500.60 | 3.09 | 1.876 |
| attempt 2 | tt, 27 C | 0.935 | 499.79 | 2.23 | 1.915 |
| attempt 2 | ss, 85 C | 1.4 | 468.16 | 2.26 | 2.243 |
| attempt 2 | ff, -40 C | 0.8954 | 499.74 | 2.88 | 1.876 |

- At ss, 85 C the RC-extracted ring13 does not reach 500 MHz at all. It runs 481.6 MHz at 1.4 V as drawn before, and the added capacitance brings that to 468.2 MHz. The ss rows therefore give the spacing at 1.4 V.
- The shields cost 0.058 mA and 37 mV of VCTRL at the tt lock.
- What remains after attempt 2 is no longer an offset between the rings. The supply drop along the rows spreads the tap buffers' delay from gate to tap line over 3.5 ps, fastest in the left end cells (stages 0 and 12) next to the VDD pin and slowest at stages 4 and 5. With the VDD and VSS networks shorted that spread falls to 1.1 ps, but the worst gap stays at 2.37 ps (tt), set by stage 6, which still runs about 1 ps fast, and by the way signoff spreads capacitance (next point).
- signoff places a net's capacitance in four equal pieces on nodes chosen in name order by their share of Magic's capacitance. For a ring node one piece of about 2.1 fF lands on a single device terminal behind 0.4 to 0.7 kOhm of contact and gate resistance: the tap-buffer PMOS gate in the top row, a switch drain in the bottom row, the cross-coupled PMOS gate on some nodes. Which terminal it is flips with changes of a fraction of a percent. Moving the vias of the turning shields by 0.28 um moved NB1's piece from the tap-buffer gate to the cross-coupler gate, and TAPB1's edge by about 2 ps (the 2 ps gaps around TAPB1 in attempt 2). Figures under about 2 ps should be read with that in mind.
- Not run: the other six cases, mismatch, the lock bench through signoff (these decks start from the operating point without its VBP kick), start-up patterns and the planted faults. The two fault patches were only checked to apply (`git apply --check`). `signoff run signoff/ring13.toml --only drc,lvs,pex` passes on ring13 and the cells, and `make test` passes.


## Supply connections after RC extraction

On signoff's RC netlist the supply network of ring13 cost 3.29 % of the period at the tt lock point: 1998.48 ps with the VDD and VSS networks as extracted against 1932.71 ps with each of them shorted to its port node, both at VCTRL = 0.8638 V (blocks/ring13/study/results/supply/before.md). Attempt 13 keeps every size of attempt 12 and the cell's outline, and adds a supply grid (doc/plan_changes.md, Supply grid of ring13). It brings the cost to 0.39 %.

### Measures

Both measures are in pestle.supply and run on the netlist that `signoff extract signoff/ring13.toml ring13` writes.

- `python3 -m pestle.supply table NETLIST` gives the driving-point resistance from every source or drain on VDD or VSS to the port node, with only that net's resistors in place, as the median and worst of each device type. A switch is measured on its inner net against the drains of the stage sources on that net, tied together.
- `python3 -m pestle.supply cost NETLIST --run DIR` runs two 8 ns transients at the lock table's tt 27 C voltage, one on the netlist and one on a copy with each supply network shorted to its port node, and prints the period of each (the last whole TAP0 period) and the cost in percent.

### Cause

The driving-point resistance of a single terminal did not explain the cost, because a terminal measured alone sees only its own current. With the mean current of every stage source flowing at once (1.8 mA on each supply), the stage sources sat 6.3 to 13.0 mV below VDD and 3.2 to 3.9 mV above VSS, against 0.47 mV (VDD) and 0.25 mV (VSS) with only one terminal's current. The drop grew along the rows away from the straps at the ends, and about 1.5 mV of it sat between the VDD port, one point on a 0.8 um met3 strap, and the rest of the net (`python3 -m pestle.supply drop NETLIST`, which solves each supply's resistor network with the current shared equally by the stage sources' terminals).

We then changed the netlist of commit 3a9ecb9 and ran each copy at the tt lock point (VCTRL 0.8638 V, `speed.py run`, no VBP kick):

| netlist change | f (MHz) | against the extracted netlist |
|---|---|---|
| none | 500.38 | |
| VDD and VSS shorted | 517.41 | +3.40 % |
| every supply node other than a device terminal merged into its port, the resistors to terminals kept | 515.36 | +2.99 % |

The second row is a perfect metal grid that keeps each device's own contacts. It leaves 0.40 % of the cost, which is the floor of any metal change. The licon resistance of the kit's extraction rules (585 Ohm a cut on p diffusion, 185 Ohm on n diffusion) is in series with every source.

### Attempt 13

The grid was drawn in steps, each extracted with `signoff extract signoff/ring13.toml ring13` and run at the tt lock point.

| step | supply cost at tt | what the extraction showed |
|---|---|---|
| met5 buses over the source bands, fed from the met3 straps | not run | the buses' via4 did not fit the 0.8 um straps, so the buses were fed only through the rails |
| met4 straps 2 um wide at both ends, a met1 column from the VDD rail up each cell gap | 0.52 % | 4.97 ps of spacing error at a fixed VCTRL, because the column ran under the row hops' jogs |
| VDD riser up the free part of the p-source band, landing at the band's top, met3 bar into the gap | 0.48 % | 0.25 fF more on TAPB7 to TAPB12, whose routes cross the riser in the bottom row |
| riser narrowed to 0.58 um at the cell's edge | not run | 0.16 to 0.22 fF more on every NB node of a row hop, from the riser beside ring B's outer jog leg |
| landing moved 2 um above the jogs and fed down the source stripes of the nearer p source through a met2 bar | 0.50 % | ring B's row-hop nodes 0.08 fF above ring A's; spacing error 3.73 / 4.07 ps at tt / ss_hot |
| met5 end straps joining each net's two buses, row shields raised by 0.40 um (top row) and 0.29 um (bottom row) to rebalance ring A | 0.38 % | NA and NB balanced, but every row-hop node 0.13 fF heavier and the turning nodes 0.02 to 0.05 fF; spacing error 3.09 / 3.31 / 2.77 ps |
| VDD bus started 1 um below the landings, row shields back at their old heights | 0.39 % | committed; the VDD bus over the jogs had put 0.09 fF on every NB row-hop node |

With the raised shields the spacing error depended on the VBP kick of the lock table (2.79 / 2.84 / 2.82 ps from an older table, 3.09 / 3.31 / 2.77 ps from its own), and shields 0.25 um higher still gave 2.94 / 2.94 / 3.23 ps. The supply cost of the committed step is 0.39 % at the tt lock point (VCTRL 0.8523 V, periods 1990.87 ps and 1983.16 ps, `python3 -m pestle.supply cost`). The second and third steps were run as two `speed.py run` transients at the previous table's 0.8638 V, the later ones with `pestle.supply cost` at 0.8523 V.

| figure | attempt 12 | attempt 13 |
|---|---|---|
| supply cost at the tt lock point | 3.29 % | 0.39 % |
| shared drop at the stage sources, VDD / VSS, 1.8 mA on each supply (`pestle.supply drop`) | 6.30 to 12.97 / 3.15 to 3.90 mV | 0.69 to 1.27 / 0.35 to 0.96 mV |
| f at 1.4 V, ss 85 C (`speed.py run`, no VBP kick) | 525.2 MHz | 534.9 MHz |
| spacing error, tt / ss_hot / ff_cold | 2.24 / 2.35 / 2.80 ps | 3.07 / 3.33 / 2.75 ps |
| supply current, tt / ss_hot / ff_cold | 1.925 / 2.043 / 1.944 mA | 1.953 / 2.032 / 1.971 mA |
| lock VCTRL, nine points | 0.778 to 1.025 V | 0.768 to 0.987 V |
| wiring on the 26 tap lines | 13.89 to 14.08 fF | 14.82 to 14.96 fF |
| wiring on NA / NB of a top-row hop | 9.00 / 8.95 fF | 9.01 / 8.98 fF |
| delay cell, ring13 | 9.48 x 32.65 um, 104.10 x 85.44 um | unchanged |

The attempt 12 column comes from the sign-off run of commit 71ec302 and the datasheet. The attempt 13 spacing, current and lock figures come from `signoff run signoff/ring13.toml` on this layout, where every one of the 12 lock points locked in one transient from the refreshed table. The supply current rises by 28 uA at tt and 27 uA at ff_cold and falls by 11 uA at ss_hot. The met5 buses put about 0.87 fF on every tap line where the routes cross the bottom row (about 20 uA), and the faster ring locks at about 13 mV less VCTRL at tt and 46 mV less at ss 85 C. The spacing error rises by 0.83 ps at tt and 0.98 ps at ss_hot, falls by 0.05 ps at ff_cold, and stays within its 4 ps row. Its worst pair is TAPB5 to TAP6 at tt and ss_hot, where TAP6 lies 3.1 ps early, and the TAP edges of the bottom row lie 1 to 2.5 ps early against their TAPB neighbours. Before the grid the edges lay between 1.9 ps early and 1.7 ps late at tt, with TAP6 1.7 ps early (datasheet, tap phase errors). The ring nodes carry within 0.03 fF of their old capacitance and the spread of the tap lines narrows from 0.19 to 0.14 fF, so the change does not come from the wiring of the ring. Before the grid the supply drop along the rows spread the tap buffers' delay over 3.5 ps (see A/B offset after RC extraction), and the row and turning shields were matched with that spread in place. We take the shields up again with the resizing for mismatch, whose target is a systematic error of at most 2.0 ps.

Driving-point resistance before and after, from `python3 -m pestle.supply table` (worst in brackets):

| device | terminal | attempt 12 (Ohm) | attempt 13 (Ohm) | contacts alone (Ohm) |
|---|---|---|---|---|
| stage source PMOS, 12 um fingers | source | 33.8 (35.5) | 23.7 (24.8) | 16.7 |
| stage source NMOS, 10 um fingers | source | 14.7 (16.6) | 11.6 (13.4) | 6.4 |
| switch PMOS, 2.5 um fingers | source, to the stage-source drains | 120.7 (121.7) | 120.7 (121.7) | 84 |
| switch NMOS, 1.25 um fingers | source, to the stage-source drains | 105.1 (105.5) | 105.1 (105.5) | 62 |
| tap buffer PMOS, 2.25 um | source | 216.8 (218.4) | 206.8 (207.5) | 98 |
| tap buffer NMOS, 0.42 um | source | 240.7 (242.2) | 239.8 (241.2) | 185 |
| cross-coupler PMOS / NMOS, 0.42 um | source | 675.3 / 240.7 | 665.4 / 239.8 | 585 / 185 |
| clock inverter PMOS / NMOS, 0.42 um | source | 675.5 / 240.7 | 665.5 / 239.8 | 585 / 185 |

The last column is the licon resistance of the cuts that the kit's generator places on the source (one column, 0.34 um apart). The 20 Ohm hoped for the tap buffers and switches is not reached. Metal does not reach it, because most of each figure is the contacts and the diffusion and li1 between the device terminal and its cuts. More cuts need a wider source diffusion with a second column, which was not tried. The grid lowered the supply cost without it, so the figure no longer sets the ring's speed.

## Schematic-level study (attempts 1 to 5)

The sections below are the study of the cell at schematic level, with 3 fF of wiring on every ring node and the kit symbols' drain and source areas. Attempt 5 was chosen there, before the first extraction.

### Results at nine cases

Command: `python3 blocks/ring13/study/study.py corners headroom mismatch --sizes blocks/ring13/study/attempts/attempt5.csv --build build/study/attempt5 --results blocks/ring13/study/results/attempt5` (results/attempt5/corners.md, headroom.md, mismatch.md).

| case | lock VCTRL (V) | gain (GHz/V) | f (MHz) | supply current (mA) | spacing error, signed (ps) |
|---|---|---|---|---|---|
| tt, -40 C | 0.8389 | 3.56 | 500.01 | 1.133 | +0.029 |
| tt, 27 C | 0.7798 | 3.11 | 500.01 | 1.143 | +0.033 |
| tt, 85 C | 0.7375 | 2.83 | 500.01 | 1.162 | +0.031 |
| ss, -40 C | 0.8633 | 2.74 | 500.35 | 1.118 | +0.017 |
| ss, 27 C | 0.8132 | 2.26 | 500.21 | 1.127 | +0.017 |
| ss, 85 C | 0.7769 | 1.96 | 500.15 | 1.141 | +0.016 |
| ff, -40 C | 0.8209 | 3.82 | 500.00 | 1.160 | -0.006 |
| ff, 27 C | 0.7547 | 3.56 | 499.60 | 1.171 | +0.037 |
| ff, 85 C | 0.7080 | 3.35 | 499.67 | 1.198 | +0.044 |

- The systematic spacing error is under 0.05 ps at every case (target 2 ps). What remains is the VBP drift during the measured period.
- The supply current is highest at ff, 85 C, not at ff, -40 C. Scratch runs with split supplies showed the stages, the cross-coupled inverters and the clock inverters each drawing more there than at ff, -40 C, while the tap buffers drew the same. The worst case is 1.198 mA against 1.2 mA.
- At VCTRL = 1.4 V, ss, 85 C the ring runs at 657.1 MHz (target 650 MHz).
- Lock lies between 0.708 V and 0.863 V. The gain at lock is 1.96 to 3.82 GHz/V, above the 2.7 GHz/V that the loop filter plan assumed, because the large sources run at small overdrive.

### Mismatch

Before the samples, the lock search ran on the same netlist with the tt models and found 0.7798 V at 500.00 MHz. All 40 samples used that voltage, tt_mm models and `.options seed=N` with N from 1001 to 1040, and each sample's worst spacing error is taken against its own period.

| samples | mean of worst (ps) | sigma (ps) | mean + 3 sigma (ps) | supply current, mean (mA) |
|---|---|---|---|---|
| 40 | 5.415 | 1.091 | 8.689 | 1.151 |

The target is 9.6 ps. The samples spread in frequency by 17.2 MHz (1 sigma, 461.6 to 536.4 MHz), about twice the 9 MHz the plan assumed, because the single bias finger sets VBP for every stage. The supply current follows the frequency (1.088 to 1.228 mA), so a sample's current is not a lock figure.

To find where the random error comes from, we shifted the gate of one device of stage 3 by 10 mV (one run per device type, attempt 5 sizes at VCTRL = 0.78 V, tt) and combined the shifts of the 26 spacings with the threshold sigma of the kit's mismatch model for that device. The estimate is 2.40 ps per spacing. The largest terms are the tap-buffer PMOS (1.64 ps), the NMOS switch (1.08 ps), the cross-coupled NMOS (0.77 ps), the NMOS source (0.70 ps) and the PMOS source (0.65 ps). The clock inverters and the tap-buffer NMOS add under 0.2 ps. The scratch deck for this estimate is not part of the study driver, so the 40-sample run is the figure.

### Single-ended baseline

The baseline is one 13-stage ring of the same csinv, each node loaded with 3 fF and driving the same tap buffer and clock inverter, each tap with 24 fF, and the same bias branch (blocks/ring13/study/single_ended.sp.tpl). Its 26 edges are the rising and falling VDD/2 crossings of its 13 tap lines.

Command: `python3 blocks/ring13/study/study.py baseline --build build/study/chosen --results blocks/ring13/study/results/attempt5` (results/attempt5/baseline.md).

| case | lock VCTRL (V) | supply current (mA) | spacing error, signed (ps) |
|---|---|---|---|
| tt, 27 C | 0.7442 | 0.525 | -24.47 |
| ss, 85 C | 0.7352 | 0.529 | +15.54 |
| ff, -40 C | 0.7838 | 0.524 | -44.39 |

The single-ended ring costs less than half the current, but its edges depend on the difference between rising and falling delays of the stage and of the buffer, which moves with process and temperature and is 15 to 44 ps before any mismatch. The pseudo-differential ring uses only rising tap edges of identical lines, so its systematic error is under 0.05 ps at every case. That is why we took the pseudo-differential ring and spent the current on it.

### Start-up

Command: `python3 blocks/ring13/study/study.py startup --build build/study/chosen --results blocks/ring13/study/results/attempt5` (results/attempt5/startup.md).

Each case runs at its lock voltage from the nine-case table.

- Symmetric start: `.ic v(NA0)=0 v(NB0)=0`, so the operating point has both rings equal, with VCTRL at the lock voltage from t = 0 and a 40 ns transient.
- Latched three-edge and five-edge starts: every A node and every B node set by .ic (B the complement of A), with neighbouring A nodes equal after nodes 3, 8 and 12 (three edges) or after nodes 2, 4, 7, 9 and 12 (five edges, the wrap from node 12 to node 0 included). VCTRL ramps from 0 V to the lock voltage in 5 ns, and the transient runs 120 ns, because VBP starts at VDD and takes several tens of ns to come down with VCTRL.

A run counts as settled from the first TAP0 period after which every period holds the 26 rising tap edges in single-edge order (TAP0, TAPB1, TAP2, ..., TAP12, TAPB0, TAP1, ..., TAPB12) and after which TAPB0 rises half a period after TAP0 within 2 % of the period.

| case | start | single-edge order from (ns) | anti-phase from (ns) | f at end (MHz) | spacing error at end (ps) |
|---|---|---|---|---|---|
| tt, 27 C | symmetric | 4.4 | 4.4 | 501.6 | +0.005 |
| tt, 27 C | three edges | 16.6 | 42.3 | 501.8 | +0.002 |
| tt, 27 C | five edges | 10.1 | 40.7 | 501.8 | -0.002 |
| ss, 85 C | symmetric | 4.5 | 4.5 | 500.9 | +0.005 |
| ss, 85 C | three edges | 18.9 | 39.2 | 501.1 | -0.002 |
| ss, 85 C | five edges | 11.1 | 40.7 | 501.1 | -0.002 |
| ff, -40 C | symmetric | 2.4 | 2.4 | 499.9 | +0.002 |
| ff, -40 C | three edges | 14.1 | 30.1 | 500.0 | +0.002 |
| ff, -40 C | five edges | 9.0 | 31.3 | 500.0 | +0.002 |

The in-phase mode dies out within 5 ns, and both latched patterns collapse into the single-edge mode while VCTRL and VBP are still moving. The later anti-phase times only reflect the 2 % phase window while the period is still changing with VBP. No pattern persisted, so no start device is needed at schematic level. A 40 ns run of the latched starts had ended while VBP was still near 1.05 V and the ring far below 500 MHz, which is why those runs are 120 ns long. The frequencies at the end, 1 to 2 MHz above 500 MHz, show the settled ring at the 18 ns lock voltages.

### Time step and CPU time

Command: `python3 blocks/ring13/study/study.py timestep --build build/study/chosen --results blocks/ring13/study/results/attempt5` (results/attempt5/timestep.md). Each run is one 18 ns transient at the tt lock voltage, once with tt models and once with mismatch sample 1001, since the nominal ring has almost no error to move.

| case | maximum step (ps) | f (MHz) | spacing error (ps) | CPU time per ns of transient (s) |
|---|---|---|---|---|
| tt | 1 | 500.189 | +0.033 | 4.01 |
| tt | 2 | 500.144 | +0.032 | 2.09 |
| tt | 5 | 499.888 | +0.043 | 1.09 |
| tt_mm, seed 1001 | 1 | 485.503 | -5.413 | 4.07 |
| tt_mm, seed 1001 | 2 | 485.468 | -5.411 | 2.28 |
| tt_mm, seed 1001 | 5 | 485.270 | -5.397 | 1.17 |

Between 1 ps and 5 ps the spacing error moves by 0.010 ps at tt and 0.016 ps on the mismatch sample, well inside the 0.1 ps the plan allows, and the frequency by 0.06 %. A 5 ps step is therefore enough for the spacing figures at schematic level. The CPU times are single-thread user plus system time on this machine, with four runs sharing it.

### Attempts

Every attempt used the set-up above. Attempts 1 and 2 ran only tt, ss at 85 C and ff at -40 C (`--cases short`). Each row's command is `python3 blocks/ring13/study/study.py <studies> --sizes blocks/ring13/study/attempts/attemptN.csv --build build/study/attemptN --results blocks/ring13/study/results/attemptN`.

| attempt | sizes, PMOS/NMOS width in um (L 0.15 unless given) | cases run | lock VCTRL at tt (V) | highest supply current (mA) | f at 1.4 V, ss, 85 C (MHz) | mismatch, mean + 3 sigma (ps) | outcome |
|---|---|---|---|---|---|---|---|
| 1 | plan start: sources 10/5 (nf 8), switches 2/1, cross-coupled 0.84/0.42, tap buffer 2/1, clock 0.84/0.42, bias 1:8 | 3 | no lock (460 MHz at 1.8 V) | 1.231 (ff, -40 C, locked at 1.256 V) | 378.1 | not run | fails lock at tt and ss, 85 C |
| 2 | sources 60/30 (nf 12), switches 3/1.5 (nf 2), cross-coupled 0.42/0.42, tap buffer 2/0.5, clock 0.84/0.42, bias 1:12 | 3 | 0.7849 | 1.174 (ff, -40 C) | 645.0 | 10.54 | fails mismatch and headroom |
| 3 | sources 60/40 (NMOS L 0.2, nf 16), switches 3/1.5, cross-coupled 0.42/0.42 (NMOS L 0.2), tap buffer 2.5 (nf 2)/0.42, clock 0.84/0.42, bias 1:16 | 9 | 0.7850 | 1.225 (ff, 85 C) | 621.8 | 9.02 | fails current and headroom |
| 4 | as 3, NMOS switch 2 um, clock PMOS 0.42 um | 9 | 0.7821 | 1.220 (ff, 85 C) | 665.4 | 8.29 | fails current at ff, 85 C |
| 5 | as 4, PMOS switch 2.75 um, tap-buffer PMOS 2.25 um | 9 | 0.7798 | 1.198 (ff, 85 C) | 657.1 | 8.69 | meets every target (chosen) |

Attempt 1 ran `corners headroom --cases short`, attempt 2 `corners headroom mismatch --cases short`, attempts 3 to 5 `corners headroom mismatch`. Lock searches of attempts 4 and 5 were seeded with the previous attempt's table, those of attempt 2 with voltages from scratch runs. Attempt 2 met the current at the three cases run, which does not cover ff at 85 C.

Between attempts we used short runs of a scratch ring deck to see which device moves which row. Larger sources raise the frequency at lock but hardly at 1.4 V, where the NMOS and PMOS switches set it (0.5 um more NMOS switch gave about 45 MHz at ss, 85 C, 1.4 V, 0.5 um more PMOS switch about 20 MHz). Every 0.5 um of switch or buffer width added on a ring node costs about 0.02 mA at lock. The attempts moved width from the tap buffer and the PMOS switch into the NMOS switch and halved the clock PMOS until all three rows fitted.


## Open points

- The first run of the lock testbench's search on the whole RC-extracted ring13 (by hand, tt, 27 C, 6 transients) locked at 0.898 V with 6.70 ps of spacing error and 1.856 mA, against 0.831 V, 1.51 ps and 1.696 mA for attempt 9 in this study. Resistance and the drawn hops and routes therefore cost more than the C-only study with estimated wiring shows, and the lock table must be refreshed from extracted ring13 runs. One 8 ns transient of that netlist took 150 s of CPU (KLU, 5 ps step).
- signoff's RC extraction gives each source stripe of the PMOS switch 203 to 204 Ohm for fingers of 2 to 2.3 um and 103 Ohm for 2.5 um fingers, drawn alike, and this resistance sets much of the speed at ss (see Speed at the ss corner after RC extraction). It should be checked against another extraction before more sizing leans on it.
- The lock table is now written from the lock bench's own runs on the RC-extracted ring13 of attempt 12 with the hop shields (tt, 27 C locks at 0.8638 V), and every point of the sign-off run locks in one transient from it. The ring13 datasheet gives the figures.
- The supply current after extraction (1.69 to 1.74 mA in the C-only study, 1.898 mA at the tt lock of the RC-extracted ring13 with attempt 12) is over the 1.2 mA limit, and resizing does not reach it (see Attempts after extraction). The next levers are outside the cell's sizes: the plan's fallback of dropping the 25 dummy clock inverters, a shorter cell for shorter tap routes, and fewer vertical lines on each ring node.
- The cell misses the 4 fF target for ring-node wiring (6.12 / 6.14 fF).
- The two rings are offset by 1.5 to 1.9 ps against the plan's 0.5 ps budget for their difference. The cell is not mirror-symmetric between ring A and ring B (the cross-couplers, tap buffers and clock inverters sit in columns of different neighbours, and the two ring tracks lie at different heights).
- The extracted figures come from capacitance-only netlists, which R and C extraction shows to be about 8 % fast in stage delay. The benches need R and C, or a reduced netlist with one resistor per device terminal checked against it, and the CI budget must be redone for that.
- The CI budget (169 core-minutes at 8 ns transients with C only, about 130 with the drawn dummy) was over its 100 core-minutes. The lock bench on signoff's RC netlist now costs one transient of about 140 s per point from a fresh lock table (12 runs), and the planted spacing faults one per corner. The mismatch and jitter benches are not built, and at about 17.5 s per simulated ns they need a reduced netlist to fit.
- The gain at lock spreads from 0.47 GHz/V (ss, 85 C) to 2.64 GHz/V (ff, -40 C), wider than the plan's loop-filter sizing assumed.
- The wiring estimate takes every fringe in full and its routes over substrate, so it is an upper bound. The ring13 layout will replace it with extraction.
- At schematic level, the kit symbols' nrd and nrs make the schematic slower than a netlist that carries only areas and perimeters (701.7 MHz instead of 657.1 MHz at 1.4 V, ss, 85 C for attempt 5, one run with nrd and nrs removed by hand).
- With attempt 9's switches the RC-extracted ring13 did not reach 500 MHz at ss, 85 C (481.6 MHz at VCTRL = 1.4 V as first drawn, 468.2 MHz with the hop shields on attempt 9). Attempt 12 with the hop shields runs 525.2 MHz at 1.4 V at ss, 85 C and 528.4 MHz at ss, -40 C, and locks at 1.007 V at ss, 85 C with a gain of only about 0.17 GHz/V, so a slow mismatch sample at ss has little headroom. A 3 um NMOS switch (two fingers) ran 541.2 MHz at 1.4 V at ss, 85 C but gave 3.18 ps of spacing error at tt, 27 C (488.5 MHz at 0.85 V) and 3.88 ps at ss, 85 C and 1.4 V, against 2.2 to 2.4 ps for attempt 12, and was not taken.
