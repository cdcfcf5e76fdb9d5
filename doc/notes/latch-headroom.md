# Latch stack headroom at ss_hot

The latch stacks four drops between vdd and vss: half the load swing, the V_GS of the tracking pair, the drain-source voltage of the clock pair and that of the tail. At ss_hot the supply is 1.08 V and a 0.13 um sg13_lv_nmos needs about 0.67 V of V_GS to carry 33 uA/um, so the first sizing (8 um tracking and holding pairs, 10 um clock pair, 250 ohm loads) left the tail near 0.1 V and the divider did not toggle.

The fix was to run every switching pair at low current density and to keep the load drop small. The tail is 42 units of the 5 um by 0.5 um reference diode, run at about 10 uA/um so that it saturates near 0.15 V. The tail sits below the diode voltage, so 42 units rather than 40 give 2 mA at tt.

The clock pairs are AC-coupled and biased at 0.83 vdd from the buffer, so their gate level no longer follows the buffer load. That allowed a 20 um clock pair in place of 40 um. At ss_hot the tail node stays at 0.13 V or more and the clock pair drains at 0.22 V or more while toggling, at 2.9 and 6.7 GHz (divider testbench with a probed copy of the cells, schematic with estimated wire loads). At ff_cold the gates sit at 1.09 V and the clock pair runs in its linear region with about 0.1 V across it, which still steers the tail current.

The tracking pair is 24 um and the holding pair 36 um. A holding pair of 16 um or 20 um lost regeneration at ss_hot and the divider stopped. A holding pair of 42 um or more slowed the latch so far that 6.7 GHz failed at ss_hot. The sizes in between and the reason for the larger holding pair are in the note on the free-running divider.

| load rppd (w by l) | pairs: tracking, holding, clock | swing_v at ss_hot, 6.4 GHz | div2 current at tt |
|---|---|---|---|
| 2 um by 2.2 um | 36, 30, 40 um, clock coupled directly | 0.338 V | 3.91 mA |
| 2 um by 2.2 um | 24, 36, 20 um, clock AC-coupled | 0.372 V | 3.63 mA |

The second row comes from the divider testbench with the drive that grows over 20 ns. The first row comes from its earlier form, which started from an initial condition at full drive. Both are schematic with estimated wire loads.
