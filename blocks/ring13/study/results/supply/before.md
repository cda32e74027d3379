# Supply resistance of ring13 before the new power grid

We measured how far each device of ring13 sits from its supply, in Ohm, on the RC netlist that `signoff extract signoff/ring13.toml ring13` wrote at commit 3a9ecb9 (called ring13.spice below), and on the RC netlist of the delay cell from the same design (delay_cell.spice). These figures are the reference for the redrawn delay cell and power grid.

## Method

- Each figure is the driving-point resistance of one source or drain terminal, with the port node of VDD or VSS held at 0 V and only the resistors of that net in place.
- A switch is measured on its inner net (x*_x[ab]_sp or x*_x[ab]_sn) against the drains of the stage sources on that net, tied together, because the stage source is the switch's supply.
- The device type is told from connectivity, not from size. The terminal on the supply is called the source. A bias-branch row with a drain holds the decoupling devices, whose drain and source both sit on the supply.
- W is the width of one finger. Shorted dummies (drain, gate and source on one net) are left out: 32 in ring13, none in the delay cell.

```
python3 -m pestle.supply table ring13.spice
python3 -m pestle.supply table delay_cell.spice
```

## ring13

| type | device | W (um) | L (um) | terminal | net | reference | count | median (Ohm) | worst (Ohm) |
|---|---|---|---|---|---|---|---|---|---|
| stage source | pfet | 12 | 0.15 | source | VDD | VDD port | 130 | 33.8 | 35.5 |
| stage source | nfet | 10 | 0.2 | source | VSS | VSS port | 104 | 14.7 | 16.6 |
| switch | pfet | 2.5 | 0.15 | source | inner | stage-source drains | 52 | 120.7 | 121.7 |
| switch | nfet | 1.25 | 0.15 | source | inner | stage-source drains | 52 | 105.1 | 105.5 |
| cross-coupler | pfet | 0.42 | 0.15 | source | VDD | VDD port | 26 | 675.3 | 677.1 |
| cross-coupler | nfet | 0.42 | 0.2 | source | VSS | VSS port | 26 | 240.7 | 241.9 |
| tap buffer | pfet | 2.25 | 0.15 | source | VDD | VDD port | 26 | 216.8 | 218.4 |
| tap buffer | nfet | 0.42 | 0.15 | source | VSS | VSS port | 26 | 240.7 | 242.2 |
| clock inverter | pfet | 0.42 | 0.15 | source | VDD | VDD port | 26 | 675.5 | 677.1 |
| clock inverter | nfet | 0.42 | 0.15 | source | VSS | VSS port | 26 | 240.7 | 242.4 |
| bias branch | pfet | 3.75 | 0.15 | source | VDD | VDD port | 2 | 77.0 | 77.0 |
| bias branch | pfet | 2 | 4 | source | VDD | VDD port | 4 | 55.4 | 69.7 |
| bias branch | pfet | 2 | 4 | drain | VDD | VDD port | 4 | 55.4 | 217.1 |
| bias branch | nfet | 2.5 | 0.2 | source | VSS | VSS port | 2 | 39.3 | 39.3 |
| bias branch | nfet | 2 | 4 | source | VSS | VSS port | 4 | 22.2 | 29.8 |
| bias branch | nfet | 2 | 4 | drain | VSS | VSS port | 4 | 22.2 | 96.6 |

## Delay cell

| type | device | W (um) | L (um) | terminal | net | reference | count | median (Ohm) | worst (Ohm) |
|---|---|---|---|---|---|---|---|---|---|
| stage source | pfet | 12 | 0.15 | source | VDD | VDD port | 10 | 22.6 | 23.2 |
| stage source | nfet | 10 | 0.2 | source | VSS | VSS port | 8 | 31.7 | 32.3 |
| switch | pfet | 2.5 | 0.15 | source | inner | stage-source drains | 4 | 120.7 | 121.7 |
| switch | nfet | 1.25 | 0.15 | source | inner | stage-source drains | 4 | 105.1 | 105.5 |
| cross-coupler | pfet | 0.42 | 0.15 | source | VDD | VDD port | 2 | 663.8 | 664.0 |
| cross-coupler | nfet | 0.42 | 0.2 | source | VSS | VSS port | 2 | 236.6 | 236.8 |
| tap buffer | pfet | 2.25 | 0.15 | source | VDD | VDD port | 2 | 205.5 | 205.8 |
| tap buffer | nfet | 0.42 | 0.15 | source | VSS | VSS port | 2 | 236.9 | 237.2 |
| clock inverter | pfet | 0.42 | 0.15 | source | VDD | VDD port | 2 | 664.4 | 664.7 |
| clock inverter | nfet | 0.42 | 0.15 | source | VSS | VSS port | 2 | 237.2 | 237.5 |

## Supply cost

The supply cost compares the period of ring13 with the extracted netlist and with a copy in which the VDD and VSS resistor networks are each shorted to their port node (capacitors kept). Both transients run at tt, 27 C with VCTRL held at the lock table's 0.8638137 V, over 8 ns.

```
python3 -m pestle.supply cost ring13.spice --run supply_cost --corner tt --temp 27
```

| netlist | period (ps) |
|---|---|
| extracted | 1998.48 |
| VDD and VSS shorted | 1932.71 |

The supply networks cost 3.29 % of the period (100 * (1998.48 - 1932.71) / 1998.48). Note that each period comes from the last whole TAP0 period, and 8 ns holds exactly three whole periods in both runs, which is the least the measurement accepts.
