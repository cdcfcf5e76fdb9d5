# core capacitance against the ladder

The cores are sized for loop gain first, as the ladder allows. The block bench benches/blocks/cmin.sp drives each contributor of the high-band top (mode 1, hb 0, lb 0, vtune 0.9 V) on its own ports and reports its half-circuit capacitance. At tt on the schematic of attempt 10 (slow-corner-gain.md), with no wire-load estimates in the drawn cells, it gave the following.

| core | state | at its ports | referred to p1 |
|---|---|---|---|
| core_lb, 80 um pair | off, mode 1 | 164 fF | 164 fF |
| core_hb, 140 um pair | on, mode 1 | 343 fF | 121 fF |

The cores take 286 fF of the 602 fF C_min, against the 200 fF allowance of the capacitance ladder. The off core_lb is almost as large as an on one because its gate node is dominated by overlap capacitance, which does not fall when the tail is off. A capacitance at p1 counts about 2.8 times one at p3, so core_lb was narrowed from 96 um to 80 um and given more current in mode 0, where the power is lower, rather than core_hb being narrowed.
