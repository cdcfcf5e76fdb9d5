# Tail current path of the drawn cores

Each core's tail current leaves the tail sources on the second-metal stripes of both tail rows, crosses the vss bus between the rows and returns to the two vss rails at the cell's sides. The bottom tail row's drains reach the pair's common source through the bottom drain bus and a fourth-metal column at each row end. Both paths carry the whole DC current of the core, and a drop in either takes tail current and so negative conductance.

## Cause

The vss bus was a 1.2 um third-metal strip that reached each fourth-metal rail through one Via3 cut, and only the left rail was a pin. The tap strips met the rails through single-cut stacks. The bottom tail row reached the top drain bus through 0.8 um fourth-metal straps with one Via3 cut at each end. Magic's resistance extraction (rc/flat.spice of each core, solved for the resistance from the tail sources, fed with equal currents, to the vss port) gave 8.5 ohm in core_lb and 8.8 ohm in core_hb, and the bottom row's drains sat 4.6 and 5.0 ohm from the pair's sources. At ss_hot this took the cores' negative conductance from -8.49 to -6.78 mS and from -12.38 to -8.73 mS.

## Fix

The vss bus is now 4 um wide between the rows and is a via wall from third to fifth metal over its whole length. Fourth metal stops short of the tail drain columns that cross it. Every source stripe crosses the whole bus with nine Via2 cuts and meets the tap strip between the rows through a Via1 cut. The rails are walls from first to fifth metal that the tap strips end in, and both rails are labelled vss. LVS accepts the two pins, which are joined by the bus in metal.

The bottom drain bus is a wall from third to fifth metal, 1.4 um tall, and each row end has a fourth-metal column 2.7 um (core_lb) or 4.8 um (core_hb) wide over tall third-metal pads with Via3 arrays. The top drain bus is 1.4 um tall. The tail drains still reach the pair's common source only through the Via3 row under the fourth-metal plate, so the missing-via fault still fails LVS.

Magic's resistance extraction joins each via area to its metals at one point, so a long via row looked like a single contact in the middle of its bus. The core scripts therefore set `via_piece`, and draw.tcl paints any Via1 to Via4 area longer than 5 um as pieces 0.3 um apart. The silicon is the same apart from about 5% fewer cuts in those rows, and the extraction sees the cuts spread along the bus.

| path | core_lb before | core_lb after | core_hb before | core_hb after |
|---|---|---|---|---|
| tail sources to vss, power-weighted | 8.47 ohm | 0.45 ohm | 8.85 ohm | 0.46 ohm |
| worst tail source to vss | 8.81 ohm | 0.49 ohm | 9.33 ohm | 0.51 ohm |
| bottom row drains to the pair's sources | 4.63 ohm | 0.70 ohm | 4.97 ohm | 0.49 ohm |
| p sources to n sources | 1.59 ohm | 1.01 ohm | 1.92 ohm | 0.77 ohm |

The figures are solved from Magic's resistance network of each core (build/work/vss/before-rc and build/work/vss/after4-rc, cells/CELL/rc/flat.spice), with the right rail as the extraction's port. The layout scripts of this drawing printed the same paths from the kit's tables as 0.12 ohm and 0.42 to 0.55 ohm; since the tails were split into switched segments they print each segment's path as `tail SEGMENT to vss` (doc/notes/tail-segments.md). The extraction reads more than the scripts because only one rail is its port and because it puts each finger's source at the far end of its stripe.

## Checks

`signoff run signoff/tankcore.toml --only drc,lvs` on the third attempt (build/work/vss/drclvs) matched all five cells but failed DRC in both cores. A stray bracket had carried the bottom drain bus wall up to TopVia1 and TopMetal1, and in core_lb its Via3 pieces met the column pad's array 0.2 um apart. Both were fixed, and the kit's three KLayout decks, run on one thread on core_lb, core_hb and the varactor as signoff runs them (build/work/vss/mydrc), report no items. The extraction in `make all` matches all five cells, and the missing-via fault on core_hb still fails LVS (port tail lacks one tail device).

## Capacitance

The changes are confined to the tail section and the rails. In the merged extraction, every coupling of dp, dn, gp and gn moved by less than 0.02 fF. The tail node gained 19 fF (core_lb) and 29 fF (core_hb) to vss, and vb gained 4 and 6 fF.

The cmin block bench at tt on the extracted core does not see them.

| figure | before (build/work/vss/cmin-before) | after (build/work/vss/cmin-after) |
|---|---|---|
| core_lb, off, at p1 | 214.37 fF | 214.37 fF |
| core_hb, on, at p3 | 421.34 fF | 421.35 fF |
| varactor at its minimum | 335.45 fF | 335.45 fF |
| C_min referred to p1 | 851.79 fF | 851.80 fF |
| top from the two-node estimate | 5.9903 GHz | 5.9902 GHz |

## Attempts

All loop gains are from the loopgain block bench at ss_hot, with the five drawn cells extracted with resistance through signoff/loopgain-rc.toml.

| attempt | change | lb gain | hb gain | g_core lb | g_core hb | run |
|---|---|---|---|---|---|---|
| before | | 1.112 | 0.967 | -6.78 mS | -8.73 mS | build/work/vss/before-rc |
| 1 | vss bus wall, rail walls, tap cuts, both rails pinned | 1.326 | 1.243 | -8.08 mS | -11.23 mS | build/work/vss/after1-rc |
| 2 | bottom drain bus wall and wide columns in place of the straps | 1.339 | 1.252 | -8.15 mS | -11.31 mS | build/work/vss/after2-rc |
| 3 | long via areas in pieces in both cores | 1.348 | 1.275 | -8.21 mS | -11.51 mS | build/work/vss/after3-rc |
| 4 | the varactor's gate via rows in pieces (Varactor loss with resistance) | 1.351 | 1.281 | -8.21 mS | -11.51 mS | build/work/vss/after4-rc |

After the first attempt, shorting the resistors of each core net in turn in the extracted netlists (build/work/vss/short) showed where the rest went. Shorting every core resistor gave 1.405 and 1.396, with the cores' conductance back at its capacitance-only value (-8.49 and -12.38 mS). The tail net was worth 0.047 (lb) and 0.058 (hb) of that, the gates 0.017 and 0.065, vss 0.010 and 0.014, and the drains 0.004 and 0.015.

## Results

Loopgain block bench at ss_hot, extracted layout. The capacitance-only runs go through signoff/tidetank.toml, the resistance runs through signoff/loopgain-rc.toml.

| extraction | drawing | lb gain | g_core lb | g_load lb | hb gain | g_core hb | g_load hb | run |
|---|---|---|---|---|---|---|---|---|
| capacitance | before | 1.536 | -8.49 mS | 5.53 mS | 1.563 | -12.38 mS | 7.92 mS | build/work/vss/before-c |
| capacitance | after | 1.536 | -8.49 mS | 5.53 mS | 1.563 | -12.38 mS | 7.92 mS | build/work/vss/after4-c |
| resistance | before | 1.112 | -6.78 mS | 6.09 mS | 0.967 | -8.73 mS | 9.03 mS | build/work/vss/before-rc |
| resistance | after | 1.351 | -8.21 mS | 6.08 mS | 1.281 | -11.51 mS | 8.98 mS | build/work/vss/after4-rc |

The capacitance-only figures do not move, since that extraction has no series resistance and the added capacitance sits on the tail and vss nets only.

## What is left

Both loop-gain rows on the resistance extraction still miss 1.6. The load is the larger part of the gap: 6.09 mS (lb) and 9.03 mS (hb) against 5.53 and 7.92 mS with capacitance only, and nearly all of the rise is in the banks (bank_lb 1.89 to 2.22 mS, bank_hb 2.19 to 3.06 mS in the loss bench at ss_hot, build/work/vss/loss-c and build/work/vss/loss-rc). With the cores at their capacitance-only conductance and that load, the loop gains would be 1.39 and 1.37, so no change to the cores' metal can reach 1.6. What is left in the cores is the gate path, where each pair unit meets its fourth-metal gate line through a single-cut stack from first to fourth metal, and the pair's source contacts.
