# Tank core parasitics after layout

The first drawing of the tank core loaded the tank far more than its schematic. The high-band top fell to 5.75 GHz at tt on the extracted core (`signoff sim signoff/tankcore.toml core --corner tt`, build/work/layout/core_tt3), and the row core_top (at least 6.4 GHz at every corner) was missed by a wide margin. The five cells were then redrawn to cut the wiring capacitance at the tank nodes. Device sizes are those of the schematics and did not change.

## Result

The minimum tank capacitance is compared by the cmin block bench at tt. Capacitances are per side at each block's own ports, and the total is referred to p1. The schematic column is the present schematics without wire loads (`--schematic`, build/work/layout2/cmin_s). The first drawing was extracted in build/work/layout2/x0 and the present one, through the merged-finger netlists, in build/work/layout2/cmin_x.

| contributor | schematic | first drawing, extracted | present drawing, extracted |
|---|---|---|---|
| core_lb, off | 164 fF | 235 fF | 212 fF |
| core_hb, on | 343 fF | 460 fF | 420 fF |
| bank_lb, all units off | 120 fF | 263 fF | 165 fF |
| bank_hb, all units off | 236 fF | 435 fF | 302 fF |
| varactor at 0.9 V | 116 fF | 160 fF | 146 fF |
| total referred to p1 | 594 fF | 935 fF | 748 fF |
| top from the two-node estimate | 7.31 GHz | 5.82 GHz | 6.51 GHz |

The core bench on the present extraction gives 6.37 GHz at tt and 6.33 GHz at ss_hot (build/work/layout2/core_tt and core_ss_hot), so core_top is still missed by 0.5% and 1.2%. Reaching 6.4 GHz at ss_hot needs C_min near 730 fF at tt, about 17 fF below the present figure.

| cell | first drawing | present drawing |
|---|---|---|
| core_lb | 2855 um² | 2855 um² |
| core_hb | 5712 um² | 5712 um² |
| bank_lb | 13115 um² | 8802 um² |
| bank_hb | 13035 um² | 10509 um² |
| varactor | 4738 um² | 4889 um² |

## Steps

Each step was measured with the cmin bench at tt on Magic's own extraction of drawings kept under build/work/layout2/dev, before they replaced the scripts in layout/. The last row is the same drawing through the merged-finger netlists of the sign-off configuration.

| step | run | core_lb | core_hb | bank_lb | bank_hb | varactor | C_min |
|---|---|---|---|---|---|---|---|
| first drawing | x0 | 235 | 460 | 263 | 435 | 160 | 935 |
| banks redrawn | c2 | 235 | 460 | 169 | 311 | 160 | 798 |
| pair fingers drawn by hand, contacts split | c3 | 220 | 436 | 169 | 311 | 160 | 774 |
| gate lines apart, strip contacts on the coupling caps | c4 | 215 | 427 | 169 | 311 | 160 | 766 |
| varactor redrawn | c5 | 215 | 427 | 169 | 311 | 147 | 761 |
| gp over the dn strap, dp bridge on fifth metal | c6 | 214 | 424 | 169 | 311 | 147 | 760 |
| bank spines on first metal only | c7 | 214 | 424 | 166 | 307 | 147 | 755 |
| one top-metal strip per bank side | c8 | 214 | 424 | 165 | 306 | 147 | 753 |
| dp bridge over the middle only, fewer varactor contacts | c9 | 213 | 423 | 165 | 306 | 146 | 751 |
| one gate tap for each inner unit | c11 | 212 | 420 | 165 | 306 | 146 | 749 |
| bank_hb in two columns | c12 | 212 | 420 | 165 | 302 | 146 | 748 |
| sign-off netlists | cmin_x | 212 | 420 | 165 | 302 | 146 | 748 |

Capacitances are in fF. The core bench on step c5 gave 6.32 GHz at tt (build/work/layout2/core_dev1).

## What was changed

Every bank switch and both pairs are now drawn finger by finger in the cell script rather than by the kit's generator. Each source or drain stripe gets contacts over one end of the finger only: sp at the left end and sn at the right end in the switches, drains at the top and sources at the bottom in the pairs. The two nodes therefore never run side by side on first metal. The coupling from sp2 to sn2 across the open switches of bank_hb fell from 46 fF to 3.9 fF, and that from each drain to the tail in core_hb from 26 fF to 4 fF (runs x0 and cmin_x).

All units of one bank bit share one switch stack on the axis and one bottom plate per side, made by abutting the caps' fifth-metal plates. The long plate lines to the hold resistors are gone, because each resistor hangs from the outer edge of its own plate. The top plates are contacted on a strip along the seam between the two cap columns, and one strip of top metal per side joins them.

In the cores, gp runs on fourth metal directly over the dn strap, which drives it, and the dp bridge runs on fifth metal over the gn line, which dp drives, so both couplings sit beside their own coupling capacitor. The outer dp straps are joined over the middle only. Each unit takes its gate line at one end. The coupling caps and the varactor caps are contacted on a strip of top metal along one edge, away from the other half.

## What is left

Most of the remaining 154 fF referred above the schematic is outside the reach of the wiring.

- Each finger is simulated as its own device. With every wire capacitance removed the present cells still give 647 fF, 53 fF referred above the schematic (build/work/layout2/nc_now). One sg13_lv_nmos of 80 um in 40 fingers shows 42.3 fF at its drain at 4 GHz, and 40 single fingers of the same areas show 49.0 fF at the same bias (build/work/layout2/finger).
- The bottom plate of every MIM is fifth metal over the substrate, which the cap_cmim model leaves out. It is 1.9 fF for a lone 9.1 um unit and 14.3 fF for a 36.5 um cap (test cells in build/work/layout2/dev/exp), so the plates come to roughly 45 fF referred, as estimated from their areas and edges.
- Magic's deck gives top metal over a MIM no shield, so the fringe of every top-plate contact reaches the substrate (about 35 aF per um of edge, 6.3 fF on each side of bank_lb). The varactor's gate net without its cap extracts 10 fF to substrate (build/work/layout2/dev/exp, cell t10), of which its field poly and first metal account for about 3 fF. The deck lists the transistor gate types among the poly types that get area capacitance to substrate, which would explain the rest.

Two cuts were left out on purpose. Fewer contacts per stripe in the pairs would save about 4 fF referred but put about 25 ohm of degeneration in each finger, an estimated 5% to 8% of its transconductance at hb 7. Fewer contacts in the bank switches would save about 6 fF referred but raise their on-resistance by about 11%. Neither shows in the sign-off simulations, which extract capacitance only. The present split contacts (three of six positions in core and bank_lb fingers, six of eleven in bank_hb) already add an estimated 4% to 6% to the series resistance of each finger, from the contact resistance of 17 ohm in Magic's deck and an assumed 7 ohm/sq of silicided diffusion.

## Pull-downs

The bank scripts draw the pull-downs MDPk and MDNk as a two-finger device under each switch (sp drain, vss in the middle, sn drain), each finger as wide as the schematic's pull-down (doc/notes/bank-code-step.md).
