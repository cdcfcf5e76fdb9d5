# Tank core parasitics after layout

The drawn tank core loads the tank far more than the estimated wire loads that its schematics carried. The high-band top falls from 6.71 GHz on the schematic with its estimates, before the last resizing of core_lb and both banks (`signoff sim signoff/tankcore.toml core --corner tt --schematic`, build/work/layout/core_tt_sch) to 5.75 GHz at tt on the extracted core (build/work/layout/core_tt3), and the row core_top (at least 6.4 GHz at every corner) is missed.

The minimum tank capacitance was compared by the cmin block bench at tt, once on the extracted cells (`signoff sim signoff/tidetank.toml cmin --corner tt`, build/work/layout/cmin_x2) and once on the schematics without wire loads (`--schematic`, build/work/layout/cmin_s2). Capacitances are per side at each block's own ports, and the total is referred to p1.

| contributor | schematic | extracted layout |
|---|---|---|
| core_lb, off | 164 fF | 235 fF |
| core_hb, on | 343 fF | 460 fF |
| bank_lb, all units off | 120 fF | 263 fF |
| bank_hb, all units off | 236 fF | 435 fF |
| varactor at 0.9 V | 116 fF | 160 fF |
| total referred to p1 | 595 fF | 936 fF |
| top from the two-node estimate | 7.30 GHz | 5.82 GHz |

The estimates had put about 30 fF on the same ports, so they were low by a factor of ten.

## Causes

The first metal over every source and drain contact runs beside its neighbour at 0.25 um for the whole finger width. In a bank switch this couples sp to sn across the open switch, which is the largest single part. Removing only those capacitors from the extracted netlists of the cmin run lowers bank_lb from 263 to 207 fF and bank_hb from 435 to 321 fF. Removing every extracted capacitor of the banks still leaves 138 and 269 fF, above the schematic, because each finger is simulated as its own device. In the cores the same coupling ties each drain to the tail node.

## Changes in the drawing

The first drawing carried source and drain on second metal over every contact, and ran the drain stripes several microns up to buses that crossed each other. core_hb had 45 fF from each drain to the tail and 10.5 fF between the drains, and bank_hb had 63 fF from sp2 to sn2 (four 48 um switches). The core bench gave 5.38 GHz at tt (build/work/layout/core_tt).

The sources now leave downward on first metal only, with the gate contacts on the top edge alone, and the drains drop through second vias onto a third-metal strap over their own unit. The two outer units of each pair are joined by a bridge above the gate lines, so that dp runs beside gn and not beside gp. core_hb now has 26 fF from each drain to the tail and 1.2 fF between the drains, and bank_hb has 34 fF from sp2 to sn2 at the same switch size. The core bench gave 5.64 GHz at tt and 5.61 GHz at ss_hot on an intermediate drawing with the first-metal sources but the old drain buses (build/work/layout/core_tt2 and core_ss_hot), and 5.75 GHz at tt on the present one.

The rest is set by the device sizes. Narrower or fewer switch fingers, the bank on/off ratio and the core widths must be revisited against the extracted cmin figures above.
