# Changes to the plan

These changes to the plan of ring13 and its charge pump follow the second reading of the plan (cases S1 to S4 of the design review table). The plan stands where nothing here replaces it.

## PLL clock output of ring13

The PLL divider takes its clock from ring13. A flip-flop hung directly on a tap line would add about 1.7 fF to that line alone and move its edge by about 5 ps, so the divider gets a buffered copy instead. Every tap line drives one identical minimum inverter (nfet and pfet both 0.42/0.15 um), drawn inside the delay cell, so all 26 lines carry the same load. In ring13 the inverter on TAP0 drives a new port, PLLCLK, and the other 25 are dummies whose outputs stay open. The divider and its wiring load only the inverter's output, which couples back into TAP0 through the inverter's gate-drain capacitance alone. That coupling moves the TAP0 edge by 0.13 ps at most over the three corners, so the systematic budget gets a line of 0.15 ps for it.

The 26 inverters cost about 2.4 uA each and the loaded one about 5 to 19 uA more, about 66 to 80 uA in all at tt, and every supply-current figure of the study includes them. If the supply-current row cannot be met with them, the fallback is to drop the 25 dummies and draw the TAP0 route about 1.5 fF lighter, which the inverter's input capacitance replaces to within about 0.15 ps over corners; that is confirmed after extraction before it is adopted.

PLLCLK swings opposite to TAP0 and must not run beside a ring node or a tap route. It leaves ring13 on its own track with a VSS shield on both sides, by the nearest edge, and the hand-over states its load: one D flip-flop clock pin (sky130_fd_sc_hd__dfxtp_1) and at most 10 fF of wiring. Every bench loads PLLCLK with that.

| port | direction | description |
|---|---|---|
| PLLCLK | output | clock for the PLL divider, an inverted and buffered copy of TAP0; load at most one dfxtp_1 clock pin and 10 fF of wiring |

The delay cell therefore has the ports INA, INB, OUTA, OUTB, TAPA, TAPB, CKA, CKB, VCTRL, VBP, VDD and VSS, and every bench of ring13 loads PLLCLK with a divider input.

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
