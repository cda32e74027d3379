# pestle-phase

The coarse time base of an ultrasonic flow-meter timestamper on SKY130: ring13, a PLL-locked 13-stage pseudo-differential current-starved ring oscillator with 26 matched tap lines, its charge pump and loop filter, and `pestle`, the Python library of layout primitives that draws them. Magic's device generators give the device geometry, klayout.db places and wires it, xschem holds the schematics and testbenches, and ngspice simulates.

## Set-up and use

On a fresh machine of the project's kind, two commands do all the set-up:

```
make signoff    # installs the Python packages, builds every netlist and layout into build/, runs signoff on each configuration
make test       # installs the Python packages if missing, then runs pytest
```

`make build` alone writes the schematic netlists (build/xschem/), the layouts (build/gds/, with device cells cached in build/devices/) and the LEF view of ring13 (build/lef/). From a clean clone it took 16 s on an 8-core machine that was running other simulations at the time (`time make build`), almost all of it in Magic's device generators; drawing ring13 from cached devices takes about 1 s (`time python3 blocks/ring13/ring13.py`).

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, PEX, the specification rows over corners and mismatch, and the planted faults |
| Magic, netgen | device generators, the LEF writer, extraction and LVS (run by signoff) |
| KLayout (klayout.db) | placement and wiring, and the kit's DRC deck (run by signoff) |
| xschem | schematics, symbols and testbench decks |
| ngspice 45 | simulation |
| sky130A | the process kit, under $PDK_ROOT |

`signoff run signoff/ring13.toml` ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on signoff/pending with its reason, and nothing is signed off while that list holds a row.

## Layout

| path | contents |
|---|---|
| pestle/ | layout primitives (magic, wiring, delay, pair, mirror, guard, ring), the readout sizing (sizing) and Y-line sampling model (vernier), the lock table of the lock testbench (lock), the wiring estimate (estimate), the layout check of ring13 (layout_check), the LEF writer (lef), edge analysis with the lock post script (taps), the supply resistance, shared drop and supply cost of an RC netlist (supply) and the fixed-VCTRL transient of ring13 that the studies run (transient) |
| blocks/ring13/ | schematics and symbols of ring13 and its cells, and the layout scripts (cells.py, ring13.py), the lock testbench (lock_tb.sch) with its lock table, and the datasheet (datasheet.md) with its generator (datasheet.py) |
| blocks/ring13/study/ | the delay-cell study: deck templates, driver and result tables |
| lef/ | the LEF view of ring13 as handed over, a copy of build/lef/ring13.lef |
| signoff/ | the specification (copied from the lock), the sign-off configuration and the pending list |
| doc/ | the delay-cell study, the plan changes and the design review table |
| tests/ | pytest tests, with inputs in tests/cases/ and planted faults in tests/faults/ |

## LEF view

The LEF view of ring13 is written by `make build` into build/lef/ring13.lef. `python3 -m pestle.lef` reads build/gds/ring13.gds into batch Magic with the kit's tech file and runs Magic's own `lef write -pinonly -nomaster`. The macro is a CLASS BLOCK the size of the layout. Every port of the sign-off configuration is one PIN on its labelled pin shape, and all other metal from li1 to met5 is OBS, including the rest of each port's net. Wells are left out, because Magic grows a pwell 0.13 um around every tap and the guard ring's would reach past the cell edge. Directions come from the schematic netlist. The build fails if a port has no pin label, or if Magic's file has a missing, doubled or extra PIN.

| pins | metal | direction | use |
|---|---|---|---|
| VCTRL | met3, left side | input | signal |
| TAP0 to TAP12, TAPB0 to TAPB12, PLLCLK | met4, bottom edge | output | signal |
| VDD | met5, mid-block on the top row's VDD bus | inout | power |
| VSS | met5, mid-block on the top row's VSS bus | inout | ground |

The file holds no date and no absolute path, so two builds give the same file. The handed-over copy is lef/ring13.lef, and the sign-off's rebuilt check compares it with the built one. After a change to the layout, renew it with

```
make views
```

and commit lef/ring13.lef.

## Lock table

The lock bench (blocks/ring13/lock_tb.sch) starts its search for 500 MHz at the voltage, VBP kick and slope that blocks/ring13/lock_table.csv gives for the corner and temperature. The table is written from the bench's own runs on the extracted ring13, so an unchanged layout locks in one transient per point. After a change to the cell, the sizes or the tiler, the table is stale: the search still finds the lock, but each point then costs two to five transients and CI runs longer. Refresh it with

```
signoff sim signoff/ring13.toml lock --at temp=-40,27,85
python3 -m pestle.lock refresh build/signoff/ring13.sim.lock/spec/lock/*_temp_* --output blocks/ring13/lock_table.csv
```

and commit the table. CI fails when any lock point of the sign-off run took more than one transient (`python3 -m pestle.lock stale`). The two spacing faults (tests/faults/half_width_stage.patch and detoured_feedback.patch) carry the lock table of their faulted ring, whose tt 27 C, ss 85 C and ff -40 C rows come from the fault runs of `signoff run signoff/ring13.toml --only faults` (build/signoff/ring13/faults/NAME/run/spec/lock/). After a refresh the patches no longer apply (tests/test_faults.py says so), and their tables are rebuilt the same way.
