# core capacitance against the ladder

The cores are sized for loop gain first, as the ladder allows. The half-circuit capacitance that each core adds at its ports is measured by benches/blocks/core_cap.sp at tt, from the schematic with estimated wire loads.

| core | state | frequency | capacitance |
|---|---|---|---|
| core_lb | on, mode 0 | 3.0 GHz | 162 fF |
| core_lb | off, mode 1 | 7.0 GHz | 144 fF |
| core_hb | on, mode 1 | 7.0 GHz | 334 fF |
| core_hb | off, mode 0 | 4.5 GHz | 290 fF |

Referred to p1, the off core_lb plus 0.36 times the on core_hb gives 265 fF. The allowance of the capacitance ladder is 200 fF, so the cores exceed it by 65 fF. The off core_lb is almost as large as the on one because its gate node is dominated by overlap capacitance, which does not fall when the tail is off. core_hb was widened from 100 um to 140 um for its swing at ss_hot (see core-hb-swing.md), which added 28 fF referred to p1.

The excess must be traded against the switched-off bank units, the varactor minimum or the wiring allowance before the high-band top is checked.
