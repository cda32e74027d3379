# Delay cell study

The ring is two 13-stage current-starved rings, A and B, coupled stage by stage into a pseudo-differential ring. Each of the 13 delay cells holds stage i of both rings, a pair of small cross-coupled inverters between OUTA and OUTB, one tap-buffer inverter per ring node and one clock inverter per tap line. One bias branch turns VCTRL into VBP for all 26 stages. We simulated the whole ring at schematic level over nine process and temperature cases, with mismatch at tt, and chose the sizes of attempt 5 below. At schematic level with 3 fF of wiring per ring node it meets every target of the study, with little margin on the supply current and the frequency headroom.

## Design

Device sizes are in the schematics blocks/ring13/csinv.sch, delay_cell.sch and bias_branch.sch, and the same numbers are in blocks/ring13/study/attempts/attempt5.csv. Every device is a 1.8 V core device (nfet_01v8, pfet_01v8) drawn with the kit's xschem symbols, so drain and source areas follow from W and nf.

| cell | instance | function | W (um) | L (um) | nf |
|---|---|---|---|---|---|
| csinv | MPS | PMOS current source, gate VBP | 60 | 0.15 | 16 |
| csinv | MPW | PMOS switch, gate IN | 2.75 | 0.15 | 2 |
| csinv | MNW | NMOS switch, gate IN | 2 | 0.15 | 2 |
| csinv | MNS | NMOS current source, gate VCTRL | 40 | 0.2 | 16 |
| delay_cell | XA, XB | stage i of ring A and of ring B (csinv) | | | |
| delay_cell | MPXA, MNXA | cross-coupled inverter, OUTA to OUTB | 0.42 / 0.42 | 0.15 / 0.2 | 1 |
| delay_cell | MPXB, MNXB | cross-coupled inverter, OUTB to OUTA | 0.42 / 0.42 | 0.15 / 0.2 | 1 |
| delay_cell | MPTA, MNTA | tap buffer, OUTA to TAPA | 2.25 / 0.42 | 0.15 | 2 / 1 |
| delay_cell | MPTB, MNTB | tap buffer, OUTB to TAPB | 2.25 / 0.42 | 0.15 | 2 / 1 |
| delay_cell | MPCA, MNCA | clock inverter, TAPA to CKA | 0.42 / 0.42 | 0.15 | 1 |
| delay_cell | MPCB, MNCB | clock inverter, TAPB to CKB | 0.42 / 0.42 | 0.15 | 1 |
| bias_branch | MPB | diode-connected PMOS making VBP | 3.75 | 0.15 | 1 |
| bias_branch | MNB | NMOS pulling MPB, gate VCTRL | 2.5 | 0.2 | 1 |
| bias_branch | MPD | VBP decoupling to VDD | 8 | 4 | 4 |
| bias_branch | MND | VCTRL decoupling to VSS | 8 | 4 | 4 |

The stage sources are much larger than the plan's 10/5 um. With the kit symbols' junction areas and 3 fF of wiring, 10/5 um sources did not reach 500 MHz at tt even at VCTRL = 1.8 V (attempt 1), and the frequency at VCTRL = 1.4 V, ss, 85 C is set mostly by the switches once the sources are this large. MNS is 0.2 um long because its threshold mismatch sets the frequency of its stage at the low overdrive of lock (VCTRL is 0.71 to 0.86 V). The switches carry most of the ring-node capacitance that the next stage sees, so they are the pair traded between frequency headroom and supply current.

MPB and MNB are one finger of MPS and of MNS (3.75 um and 2.5 um), so the branch is one finger of a 1:16 mirror. Its current at lock is about 25 uA. A 1:8 branch would draw twice that.

The tap buffers use only their PMOS in the rising tap edge that the readout uses, and that PMOS is the largest single source of random spacing error, so it is kept at 2.25 um. The buffer NMOS only resets the line and is at minimum width.

The clock inverter PMOS is 0.42 um instead of the agreed 0.84 um. With 0.84 um the 26 clock inverters drew 0.045 mA at ff, 85 C (0.027 mA at tt) in scratch runs with split supplies, and the halved PMOS saved about 0.03 mA at ff, 85 C, which attempt 5 needs. Every tap line still carries one identical clock inverter.

The cross-coupled inverters are at minimum width. Stronger coupling slows the ring near lock, because the starved stage has to overturn the latch, and raises the crowbar current. A longer NMOS (0.2 um) halves its large threshold mismatch at small width.

## Simulation set-up

The driver blocks/ring13/study/study.py netlists the three cells with xschem (top as .subckt), writes the ring deck from blocks/ring13/study/ring.sp.tpl and runs ngspice 45 in batch with one thread per run and at most four runs at a time. The deck holds 13 delay_cell instances (OUTA of stage i feeds INA of stage i+1, stage 12 feeds stage 0, the same for ring B), one bias_branch, 24 fF on each of the 26 tap lines and 3 fF on each of the 26 ring nodes NA0 to NA12 and NB0 to NB12. VDD is 1.8 V and VCTRL comes from a source. Models are `.lib .../combined/sky130.lib.spice` with the section of the case (tt_mm for mismatch).

- Every run starts from the operating point with `.ic v(NA0)=0`, never with uic.
- A transient is 18 ns with a 2 ps maximum step. The ring is measured over the last whole period of TAP0 that ends before 18 ns, after 10 ns of settling, and that period is T.
- The 26 tap edges are the rising VDD/2 crossings of TAP0 to TAP12 and TAPB0 to TAPB12 inside that period, found by linear interpolation (pestle/taps.py). The spacing error is the largest |t(j+1) - t(j) - T/26| over the 26 sorted pairs, the wrap to the first edge plus T included, and the tables give it with its sign.
- The supply current is the mean of the VDD source current (bias branch included) over the last two whole periods.
- The lock search starts from plus and minus 30 mV around a seed voltage (the previous run's table, or 1.0 V), widens by 0.1 V while 500 MHz is outside the bracket, and then takes secant steps, bisecting whenever a step leaves the bracket or uses a point without oscillation. A transient with fewer than two TAP0 periods after settling counts as 0 Hz. It stops within 0.5 MHz of 500 MHz or after 12 transients. The gain is the slope between the nearest points below and above 500 MHz.

Two settings matter more than they appear to. The kit's models need `set ngbehavior=hsa` (the driver writes it into a .spiceinit in every run folder). Without it a multi-finger device draws about 1/nf of its current (an 8-finger NMOS drew 48 uA where one finger of the same total width drew 425 uA), so our first ring runs were far too slow. The kit symbols also write nrd = nrs = 0.29/W, about twice the model's own default of 0.14/W, and the model multiplies them by a fitted sheet resistance of about 1.5 to 1.7 kOhm for the PMOS. At ss, 85 C, 1.4 V this alone slowed attempt 3 from 663 MHz to 622 MHz. An extracted netlist that carries only areas and perimeters will therefore run faster than these schematic runs.

VBP settles slowly. Starting from the operating point, the mean of VBP under oscillation moves by a few mV with a time constant of about 8 ns (tt, lock), and the period shrinks by about 1.5 % from the first to the last period of the run. Taking T from the period that holds the measured edges keeps this drift out of the spacing error (it leaves 0.01 to 0.05 ps). The frequency read at 18 ns is still about 0.3 % (1.7 MHz) below its settled value, so the lock voltages in this study are a few mV high for a fully settled ring. A mean over the last two periods had put up to 0.55 ps of false error into the wrap-around spacing.

## Results at nine cases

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

## Mismatch

Before the samples, the lock search ran on the same netlist with the tt models and found 0.7798 V at 500.00 MHz. All 40 samples used that voltage, tt_mm models and `.options seed=N` with N from 1001 to 1040, and each sample's worst spacing error is taken against its own period.

| samples | mean of worst (ps) | sigma (ps) | mean + 3 sigma (ps) | supply current, mean (mA) |
|---|---|---|---|---|
| 40 | 5.415 | 1.091 | 8.689 | 1.151 |

The target is 9.6 ps. The samples spread in frequency by 17.2 MHz (1 sigma, 461.6 to 536.4 MHz), about twice the 9 MHz the plan assumed, because the single bias finger sets VBP for every stage. The supply current follows the frequency (1.088 to 1.228 mA), so a sample's current is not a lock figure.

To find where the random error comes from, we shifted the gate of one device of stage 3 by 10 mV (one run per device type, attempt 5 sizes at VCTRL = 0.78 V, tt) and combined the shifts of the 26 spacings with the threshold sigma of the kit's mismatch model for that device. The estimate is 2.40 ps per spacing. The largest terms are the tap-buffer PMOS (1.64 ps), the NMOS switch (1.08 ps), the cross-coupled NMOS (0.77 ps), the NMOS source (0.70 ps) and the PMOS source (0.65 ps). The clock inverters and the tap-buffer NMOS add under 0.2 ps. The scratch deck for this estimate is not part of the study driver, so the 40-sample run is the figure.

## Single-ended baseline

The baseline is one 13-stage ring of the same csinv, each node loaded with 3 fF and driving the same tap buffer and clock inverter, each tap with 24 fF, and the same bias branch (blocks/ring13/study/single_ended.sp.tpl). Its 26 edges are the rising and falling VDD/2 crossings of its 13 tap lines.

Command: `python3 blocks/ring13/study/study.py baseline --build build/study/chosen --results blocks/ring13/study/results/attempt5` (results/attempt5/baseline.md).

| case | lock VCTRL (V) | supply current (mA) | spacing error, signed (ps) |
|---|---|---|---|
| tt, 27 C | 0.7442 | 0.525 | -24.47 |
| ss, 85 C | 0.7352 | 0.529 | +15.54 |
| ff, -40 C | 0.7838 | 0.524 | -44.39 |

The single-ended ring costs less than half the current, but its edges depend on the difference between rising and falling delays of the stage and of the buffer, which moves with process and temperature and is 15 to 44 ps before any mismatch. The pseudo-differential ring uses only rising tap edges of identical lines, so its systematic error is under 0.05 ps at every case. That is why we took the pseudo-differential ring and spent the current on it.

## Start-up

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

## Time step and CPU time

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

## Attempts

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

## Extracted cell

The delay cell of blocks/ring13/cells.py, drawn with the chosen sizes, passes DRC, LVS and PEX (`make build` and `signoff run signoff/ring13.toml --only drc,lvs,pex`). We put its extracted netlist in place of the schematic cell in the same 13-stage ring deck (the 3 fF per ring node stays in the deck and now stands for the hops between cells) and ran one 18 ns transient per case. The capacitance-only netlist came from a copy of the configuration with `parasitics = "c"`, the RC netlist from the project's own configuration.

| netlist | case | f (MHz) | supply current (mA) | CPU per ns of transient (s) |
|---|---|---|---|---|
| schematic | tt, 27 C, VCTRL = 0.7798 V | 498.9 | 1.141 | 2.6 |
| extracted, C only | tt, 27 C, VCTRL = 0.7798 V | 311.2 | 0.957 | 21.6 |
| extracted, C only | ss, 85 C, VCTRL = 1.4 V | 436.7 | 1.630 | 21.1 |
| extracted, RC | tt, 27 C, VCTRL = 0.7798 V (2 ns run) | | | 245 |

The frequencies are taken from the rising TAP0 crossings after 5 ns, because the study's measure needs two periods after 10 ns. The CPU figures are user plus system time of one ngspice thread on a loaded 8-core machine.

- The extracted cell carries 9.2 fF of wiring on a ring node (OUTA + INA 9.17 fF, OUTB + INB 9.29 fF), where the study assumed 3 fF. The first layout had 14.5 fF with the two rings' tracks side by side; VCTRL and VBP now run between them.
- A ring of extracted cells runs at about 62 % of the schematic frequency at tt and reaches only 437 MHz at 1.4 V, ss, 85 C, so it would not lock there. The schematic margin (657 MHz) does not survive extraction, and the ring13 work must narrow the cell (folded sources) and size the stages against the extracted capacitance, with the current row as the limit.
- The extracted netlist simulates 8 times slower than the schematic with capacitance only and about 95 times slower with resistance, because every finger becomes its own device and about 2000 resistors are added per cell. The CI budget of the plan assumed 1.5 s per ns, so the benches of ring13 must be planned against these rates.

## Open points

- Margins are small. The worst supply current is 1.198 mA and the headroom 657 MHz. One more fF of wiring on every ring node (4 fF instead of 3 fF) lowered the frequency at 1.4 V, ss, 85 C from 657.1 to 621.7 MHz and the tt frequency at the tt lock voltage from 500.0 to 467.0 MHz, and adds about 23 uA at lock (26 nodes at 1.8 V and 500 MHz). With the 9.2 fF per node of the first delay-cell extraction the frequency at 1.4 V, ss, 85 C was 485.9 MHz, so ss at 85 C would not lock. These runs were the attempt 5 decks with the wiring capacitors edited by hand, not study.py runs.
- The gain at lock reaches 3.8 GHz/V (ff, -40 C). The loop filter must be sized for it.
- VBP settles with a time constant of about 8 ns near lock, and from VDD at power-up it takes tens of ns. A bench that reads the frequency within about 20 ns sees a period that is still shrinking (0.3 % at 18 ns), and the 8 ns transients of the planned lock bench would read about 1 % low. A 1:8 branch would draw about 25 uA more and should roughly halve the time constant, which was not run.
- The mismatch samples spread by 17 MHz (1 sigma). The mismatch bench does not relock, so each sample's error is scaled by up to 7 % in period. A larger bias finger would narrow the spread at the cost of bias current.
- The kit symbols' nrd and nrs make the schematic slower than a netlist that carries only areas and perimeters. With nrd and nrs removed from the attempt 5 cell netlists (by hand, one run) the ring ran at 701.7 MHz at 1.4 V, ss, 85 C instead of 657.1 MHz.
