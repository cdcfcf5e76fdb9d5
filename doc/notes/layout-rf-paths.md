# Series resistance of the drawn RF paths

The sign-off extracts capacitance only, so a single-cut via stack in an RF path is invisible to every simulated row. The first drawing of the banks joined each bit's fifth-metal bottom plates to its switch spines through one cut per level every 6 um, which put 7.2 to 36 ohm in series with each side of a bank bit (36 ohm a stack at 9 ohm a cut). The cores' dp risers were single cuts as well, about 9 ohm on the dp side only.

## Drawing

Each bank bit now has a via wall from first to fifth metal over the whole length of its switch on both sides, 0.9 um wide with two columns of cuts, and fifth-metal tabs 1 um wide at a pitch of about 3 um from the wall to the bit's plate. A wall 1.3 um wide with a solid fifth-metal band cut the MSB paths to 0.2 ohm but added 3 to 4 fF more to the switch nodes of each bank, so the narrower wall was kept. In the cores, each dp riser is a wall from third to fifth metal, 1.6 um wide, from the outer drain strap to the bridge. The C1 and C2 top-plate stacks and the gate turns from fourth to fifth metal got arrays in place of single cuts.

Each layout script prints one line for every RF path (`rf path` in build/layout/CELL.log): the cuts of each level in series, their resistance from the kit's extraction tables (9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut), and the diffusion contacts at 17 ohm each. The counts follow Magic's output rules for the cut arrays, and a count of the cuts in the written GDS agreed for every bank wall.

| cell | path, per side | cuts a level | vias | diffusion contacts |
|---|---|---|---|---|
| bank_lb | bit 3 (MSB) | 122 | 0.295 ohm | 72, 0.236 ohm |
| bank_lb | bit 2 | 62 | 0.581 ohm | 36, 0.472 ohm |
| bank_lb | bit 1 | 32 | 1.125 ohm | 18, 0.944 ohm |
| bank_lb | bit 0 | 18 | 2.000 ohm | 9, 1.889 ohm |
| bank_hb | bit 2 (MSB) | 162 | 0.222 ohm | 192, 0.089 ohm |
| bank_hb | bit 1 | 82 | 0.439 ohm | 96, 0.177 ohm |
| bank_hb | bit 0 | 42 | 0.857 ohm | 48, 0.354 ohm |
| core_lb, core_hb | both dp risers | 72 | 0.250 ohm | |
| core_lb, core_hb | dn to C1 top plate | 15, 15, 2 TopVia1 | 2.300 ohm | |
| core_lb, core_hb | dp to C2 top plate | 2 TopVia1 | 1.100 ohm | |
| core_lb, core_hb | gate turns to the C1 and C2 bottom plates | 8 | 1.125 ohm | |

The sn contacts of a bank bit are one stripe more than the sp contacts. Every bank figure above scales with the bit's weight, so each unit sees the same resistance.

## Resistance-and-capacitance extraction

`rc/tidetank-rc.toml` includes the locked limits like signoff/tidetank.toml, but has Magic extract the five drawn cells with resistance and capacitance (`parasitics = "rc"`, no merged netlists). Magic's resistance extraction ran on every cell, the varactor included. The runs are listed in doc/runs.md.

With the banks alone extracted with resistance, the loop gains at ss_hot are 1.412 and 1.422, 8% and 10% under the capacitance-only figures of the same drawing, where the landed banks gave 0.886 and 0.848. The rest of the bank loss lies in the switch fingers, contacts and top-plate strips rather than the vias. With all five cells extracted with resistance, two losses remain that the bank walls cannot reach:

- The varactor seemed to add 3.7 mS at p3 in the high band. That figure compared two runs of an earlier drawing; on the later one it adds about 0.11 mS, from gate via rows that Magic's resistance extraction joined at one point (doc/notes/varactor-rc-loss.md).
- The cores lose about a fifth of their negative conductance. Shorting the resistors of each core net in turn in the extracted core netlists (configurations under build/work/banks/short) showed that the core's vss net carries most of it: with the vss resistors shorted the loop gains were 1.461 and 1.404 instead of 1.206 and 1.075, while the tail, drain and gate nets moved them by 0.01 to 0.07 each. The pair's bodies reach vss through the 0.3 um tap strip under the pair, whose first metal runs the whole width of the cell and meets the ground rails through single-cut stacks at its two ends. The vss buses and rails were rebuilt as via walls afterwards (doc/notes/core-vss-path.md), and signoff/loopgain-rc.toml now judges the loop gain on this extraction in CI.

## Capacitance

The walls cost capacitance, because every metal level of a wall adds its own edges. bank_lb all off at p1 reads 185.3 fF with the walls and 173.4 fF with the landed spines in the same drawing (cmin block bench at tt, doc/runs.md), and the walls' share of the whole drawn bank change is about 12 of 21 fF. The dp risers add 0.8 fF from dp to vss and 0.8 fF from dp to gp in core_lb (merged extraction), which widens the difference between the two drains:

| coupling | core_lb landed | core_lb present | core_hb landed | core_hb present |
|---|---|---|---|---|
| dp to vss | 3.92 fF | 4.75 fF | 5.82 fF | 6.70 fF |
| dn to vss | 2.77 fF | 2.89 fF | 4.25 fF | 4.40 fF |
| dp to gp, own gate | 2.82 fF | 3.64 fF | 4.70 fF | 5.51 fF |
| dn to gn, own gate | 2.03 fF | 2.04 fF | 3.52 fF | 3.53 fF |
| dp to gn, cross | 1.38 fF | 1.70 fF | 2.02 fF | 2.34 fF |
| dn to gp, cross | 2.37 fF | 2.42 fF | 3.54 fF | 3.58 fF |

The pair is still drawn A B B A with dp bridged on fifth metal over the middle and dn on third metal, so p and n are not mirror images and their couplings differ by far more than 5%.
