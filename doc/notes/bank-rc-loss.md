# Bank loss with resistance

With all five drawn cells extracted with resistance, the banks carry most of the load that the capacitance-only extraction does not see. Each bank bit reaches its switch from its fifth-metal bottom plates through tabs, a via wall from fifth to first metal over the whole switch, first-metal stripes and one-sided diffusion contacts, and the top plates reach the ports through their top-metal strips. The switch is on in both loop-gain states (lb 15 and hb 7), so every one of these resistances is in series with the tank capacitance.

## Where the resistance is

The resistance network of each bank (rc/flat.spice of `signoff extract signoff/loopgain-rc.toml CELL`) was solved for each bit and side, with equal currents leaving the bottom-plate terminals of the units and entering the switch fingers' terminals, and the resistance taken from the power that the network dissipates. From the port to the top plates it is 0.01 to 0.10 ohm in every bit.

| bank | bit | fingers | bottom plates to switch, as drawn | via areas in pieces |
|---|---|---|---|---|
| bank_lb | 3 | 48 | 0.94 ohm | 0.62 ohm |
| bank_lb | 2 | 24 | 1.39 ohm | 1.23 ohm |
| bank_lb | 1 | 12 | 2.47 ohm | 2.37 ohm |
| bank_lb | 0 | 6 | 4.39 ohm | 4.39 ohm |
| bank_hb | 2 | 64 | 0.81 ohm | 0.42 ohm |
| bank_hb | 1 | 32 | 1.02 ohm | 0.81 ohm |
| bank_hb | 0 | 16 | 1.55 ohm | 1.51 ohm |

The figures are the sp side. The sn side reads within 8%. The runs are build/work/tails/rc-bank-before (bank_lb as drawn), build/work/tails/rc-bank-before-hb (bank_hb as drawn) and build/work/tails/rc-bank-1-CELL (via areas in pieces).

As in the cores and the varactor, Magic's resistance extraction joined each via area of a spine wall to its metals at one point, so a wall of 25 to 33 um along the MSB switch was seen as one contact halfway along it. The bank scripts now set `via_piece` like the cores, which paints every via area longer than 5 um in pieces 0.3 um apart, with about 5% fewer cuts in the walls. No device, net or metal changed, and the kit's main KLayout deck reports no items on either bank (build/work/tails/drc).

With the walls in pieces, the dissipated power of the MSB paths splits into the cuts of the wall (0.22 of 0.42 ohm in bank_hb and 0.27 of 0.62 ohm in bank_lb), the diffusion contacts of the switch stripes (0.11 and 0.25 ohm), and the tabs and metals (0.09 and 0.10 ohm). The wall has two columns of cuts on each level, which is what the kit's tables give for it (0.22 and 0.30 ohm). The contacts cover only the half of each finger on the stripe's own side, which keeps the sp and sn stripes from running side by side.

## Attempts

All loop gains are from the loopgain block bench at ss_hot through signoff/loopgain-rc.toml, with the segmented cores of the same revision. The bank terms are from the loss block bench at ss_hot.

| attempt | change | lb gain | hb gain | g_load lb | g_load hb | bank_lb | bank_hb | run |
|---|---|---|---|---|---|---|---|---|
| before | | 1.368 | 1.293 | 6.09 mS | 9.00 mS | 2.22 mS | 3.06 mS | build/work/tails/lg-rc-0, build/work/vss/loss-rc |
| 1 | via areas of the banks in pieces | 1.399 | 1.333 | 5.95 mS | 8.73 mS | 2.14 mS | 2.76 mS | build/work/tails/lg-rc-1, build/work/tails/loss-rc |
| 2 | spine walls 1.22 um wide, three columns of cuts, not kept | | | | | | | build/work/tails/rc-bank-2-CELL, build/work/tails/c-bank-2 |

The bank terms before the change are from the earlier cores' run, since the banks were the same drawing. With capacitance only, the bank terms are 1.89 mS (bank_lb) and 2.19 mS (bank_hb) in both (build/work/tails/loss-c).

The second attempt was judged on the extracted networks alone and was not run on the bench. Widening both spine walls from 0.9 to 1.22 um gives each via level three columns of cuts and takes the MSB paths to 0.52 ohm (bank_lb) and 0.34 ohm (bank_hb), about 17% less in every bit. In the capacitance-only extraction the switch nodes then gain 2.2 fF (bank_lb) and 2.8 fF (bank_hb) and the gate lines 2.5 and 3.0 fF, which add to the off units' capacitance at the high-band top. The wider walls remove 0.10 and 0.08 ohm from the MSB paths, against 0.32 and 0.39 ohm for the first attempt, so the walls were kept at 0.9 um.

## What is left

Both loop gains on the resistance extraction still miss 1.6 (1.399 and 1.333). The banks still add 0.25 mS (bank_lb) and 0.57 mS (bank_hb) over their capacitance-only terms, and the loss bench also shows the disabled core_lb, seen from p3 in mode 1, at 0.33 mS on the resistance extraction against 0.10 mS with capacitance only. A further cut in the banks means more cuts in the walls or more contacts on the switch stripes, and both add capacitance to the switch nodes. On the capacitance-only extraction the loop gains at ss_hot are 1.559 and 1.577 (build/work/tails/lg-c), which miss 1.6 as well.
