# Free-running divider

## Fault

In the whole IP at ss_hot the divider counted 1.22 at lb 8 (3.39 GHz) and about 1.05 at lb 15, while the divider testbench divided the same 0.3 V drive. The testbench started from an initial condition with full drive at t = 0. The whole IP does not. Its clock grows with the tank, and while the clock is small the two latches, each with half its tail in the tracking pair and half in the holding pair, form a two-stage ring that oscillates on its own near 3.3 GHz at the output. The first cut's buffer gave only 0.28 V of clock at 3.4 GHz at ss_hot, because its load resistor also set the clock common mode and was held near 190 ohm by the latch tail. That clock could not pull the running loop into division. Below about 3.4 GHz the loop locked to the clock at 1 to 1 instead.

The divider testbench was rebuilt to show this, with no initial condition and a drive that grows over 20 ns (see the note on div2 start). With the first cut it gave the following at ss_hot (schematic with estimated wire loads).

| drive at p3 | clock | ratio | output swing |
|---|---|---|---|
| 0.29 V at 3.4 GHz | 0.28 V | 1.199 | 0.155 V |
| 0.29 V at 2.9 GHz | 0.30 V | 1.0005 | 0.155 V |

## Fix

The buffer now drives the clock pairs through 390 fF coupling capacitors, and each clock line is biased through 10 kohm from the buffer's own gate bias at 0.83 vdd. The buffer load no longer sets the latch tail voltage, so it was raised from about 190 ohm to about 350 ohm. The clock pairs were narrowed from 40 um to 20 um, which halves the capacitance that the buffer drives. The tracking pair went from 36 um to 24 um and the holding pair from 30 um to 36 um. The stronger holding pair lowers the loop's own rate, so the clock takes the loop over down to 2.9 GHz.

The larger buffer gain raised the Miller part of the input capacitance. With 40 um input devices and the new load, p3 saw 80.8 to 82.2 fF at 6.4 GHz at tt against 76.3 fF before. The input pair is now 33 um, and two 10 fF capacitors from each gate to the opposite drain cancel most of the gate-drain capacitance. The input capacitance at 6.4 GHz is now below the first cut's at every corner (benches/blocks/buffer_cin.sp).

| corner | first cut | now | input resistance, first cut | now |
|---|---|---|---|---|
| tt | 76.3 fF | 72.7 fF | 1.66 kohm | 3.13 kohm |
| ss_hot | 75.7 fF | 73.1 fF | 1.82 kohm | 4.28 kohm |
| ss_cold | 78.7 fF | 74.9 fF | 1.59 kohm | 3.75 kohm |
| ff_cold | 76.3 fF | 72.5 fF | 1.60 kohm | 2.51 kohm |

## Sizes that failed

These were tried in the ramped divider testbench at ss_hot with a parameterised copy of the buffer and the latch, schematic with estimated wire loads.

| change | result |
|---|---|
| holding pair 20 um or 16 um with a 24 um tracking pair | no division at any frequency, output below 30 mV with 0.33 V of clock, because the holding pair no longer regenerates |
| holding pair 42 um or 48 um | 2.9 GHz divides with 0.13 V at p3 (42 um), but 6.7 GHz fails with 0.26 V at p3 |
| holding pair 30 um, tracking pair 36 um, clock AC-coupled at 0.9 V from a 290 ohm load | 2.9 and 3.4 GHz still run free with 0.29 V at p3 |

## Result

`make divider-sweep` runs the divider testbench at ss_hot and ff_cold with the p3 level of each mode (schematic with estimated wire loads). Every one of the 20 points divides by 2.

| corner | mode 0 points, about 0.3 V at p3 | output swing | mode 1 points, about 0.5 V at p3 | output swing |
|---|---|---|---|---|
| ss_hot | 2.9, 3.4, 4.0, 4.6 GHz | 0.43 to 0.49 V | 4.3, 4.6, 5.2, 5.8, 6.4, 6.7 GHz | 0.36 to 0.47 V |
| ff_cold | 2.9, 3.4, 4.0, 4.6 GHz | 0.42 to 0.45 V | 4.3, 4.6, 5.2, 5.8, 6.4, 6.7 GHz | 0.38 to 0.46 V |

With the same testbench at ss_hot, 2.9 and 3.4 GHz still divide with 0.19 V at p3, and 6.7 GHz with 0.18 V. At 0.13 V the low points run free again at ss_hot, and 2.9 GHz at tt. Over 12 mismatch samples at ss_hot the ratio is 2 at 6.4 GHz (divider_mismatch, output swing 0.359 to 0.389 V) and at 2.9 GHz with 0.3 V at p3. The whole IP now divides at lb 8 and hb 4 at ss_hot and tt (function, schematic with estimated wire loads).
