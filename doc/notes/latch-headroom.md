# Latch stack headroom at ss_hot

The latch stacks four drops between vdd and vss: half the load swing, the V_GS of the tracking pair, the drain-source voltage of the clock pair and that of the tail. At ss_hot the supply is 1.08 V and a 0.13 um sg13_lv_nmos needs about 0.67 V of V_GS to carry 33 uA/um, so the first sizing (8 um tracking and holding pairs, 10 um clock pair, 250 ohm loads) left the tail near 0.1 V and the divider did not toggle.

The fix was to run every switching pair at low current density and to keep the load drop small. The tracking pair is 36 um, the holding pair 30 um, the clock pair 40 um, and the tail is 42 units of the 5 um by 0.5 um reference diode, run at about 10 uA/um so that it saturates near 0.15 V. The tail sits below the diode voltage, so 42 units rather than 40 give 2 mA at tt. A holding pair of 16 um or 20 um lost regeneration at ss_hot and the divider stopped, so the holding pair is kept close to the tracking pair.

The wide pairs load the outputs, so the output swing is set by bandwidth and not by the tail current alone. Raising the load from 230 ohm to 320 ohm bought swing at the cost of common-mode headroom, and the table below shows where the first cut settled (divider testbench, schematic with estimated wire loads).

| load rppd (w by l) | tail mirror | swing_v at ss_hot, 6.4 GHz | div2 current at tt |
|---|---|---|---|
| 2 um by 2.0 um | 36 units of a 4 um diode | 0.315 V | 3.98 mA |
| 2 um by 2.2 um | 36 units of a 4 um diode | 0.327 V | 3.96 mA |
| 2 um by 2.2 um | 42 units of the 5 um diode | 0.338 V | 3.91 mA |

The buffer output common mode sets the clock pair gate level and therefore the latch tail voltage. A buffer load above about 200 ohm pushes the latch tail into triode at ss_hot.
