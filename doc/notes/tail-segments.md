# Switched tail segments in the drawn cores

Each core's tail is split into a base segment and binary code segments, and every segment has a source switch of its own finger count. The layout keeps the two mirrored halves of the earlier drawing. In each half a row of tail fingers (5 um by 0.5 um) sits over a row of switch fingers (5 um by 0.13 um) on the same 0.88 um pitch, so that each tail source stripe runs straight down to the drain stripe of the switch below it. The tail drains face outward to the two drain buses as before, and the switch sources face the vss bus between the halves, where they cross the bus wall and the tap strip as the tail sources did. The pair, the coupling capacitors, the gate resistors, the vss walls and both pinned rails are unchanged.

| core | segment | tail gate | switch gate | fingers, top half | fingers, bottom half |
|---|---|---|---|---|---|
| core_lb | base | vb | on | 41 | 41 |
| core_lb | s3 | vb | s3 | 12 | 12 |
| core_lb | s2 | vb | s2 | 6 | 6 |
| core_lb | s1 | vb | s1 | 3 | 3 |
| core_lb | s0 | vb | s0 | 2 | 1 |
| core_hb | base | vb | on | 40 | 40 |
| core_hb | s2 | vbq | s2 | 30 | 30 |
| core_hb | s1 | vbq | s1 | 15 | 15 |
| core_hb | s0 | vbq | s0 | 8 | 7 |

Segments are placed in this order from the left in both halves, so that every segment but the last sits at the same place in each half. A finger joins an outer stripe (tail drain above, switch source below) to a source stripe of its own segment. Where two segments would meet on a source stripe, the diffusion is broken for one pitch. Each segment's source stripes are joined by a first-metal strap in the gap between the rows. The two halves of a segment are joined on second metal through the vss bus, once at a source stripe and once at the switch gate bar, at places where the bus has no source stripe. The last segment's halves have their source stripes on opposite places, so its sources and its switch gates are joined beyond the right end of the rows. The tail gates take vb at the left end bar and vb (core_lb) or vbq (core_hb) at the right one, and each switch gate bar carries its port label.

## Current paths

The layout scripts print each segment's path from its tail sources to the rails from the kit's extraction tables: the source contacts of the tail fingers, the drain and source contacts of the switch fingers, the Via1 cuts of the switch source stripes, their Via2 cuts in the bus, and a wire estimate for the source stripes and the bus. A source stripe shared by two segments counts for each by its share of the fingers.

| core | path | Via1/Via2 cuts | contacts | in all |
|---|---|---|---|---|
| core_lb | base to vss | 492/184 | 588/588/574 | 0.242 ohm |
| core_lb | s3 to vss | 144/54 | 168/168/168 | 0.704 ohm |
| core_lb | s0 to vss | 36/24 | 28/28/42 | 2.783 ohm |
| core_lb | bottom row drains | 384/96/216/216 | 448 | 0.508 ohm |
| core_hb | base to vss | 492/184 | 560/560/574 | 0.259 ohm |
| core_hb | s2 to vss | 360/135 | 420/420/420 | 0.375 ohm |
| core_hb | s0 to vss | 108/72 | 112/112/126 | 0.815 ohm |
| core_hb | bottom row drains | 564/141/216/216 | 658 | 0.498 ohm |

Every segment's resistance scales with its weight, so the segments' currents keep their ratio. The drain path of the bottom row is longer than before because the switch rows lie between the tail rows, and it reads 0.51 and 0.50 ohm against 0.42 to 0.55 ohm for the earlier drawing.

## Capacitance

The changes stay below the pair's common-source bus. Between the Magic extractions of the earlier drawing and of this one, every coupling of dp, dn, gp and gn moved by less than 0.07 fF. The gates lost 0.03 to 0.06 fF to vss and gained as much to vb and vbq, which now reach the end bars on both sides.

| figure | before | after |
|---|---|---|
| core_lb, off, at p1 | 214.37 fF | 214.23 fF |
| core_hb, on, at p3 | 421.35 fF | 421.28 fF |
| C_min referred to p1 | 851.80 fF | 851.62 fF |
| top from the two-node estimate | 5.9902 GHz | 5.9908 GHz |

The before column is the cmin block bench at tt on the extracted cells of the drawing and schematics before the segments (build/work/tails/cmin-before), the after column the same bench on this drawing, with the banks' via areas in pieces as well (build/work/tails/cmin-after). The banks read the same in both.

## Checks

`signoff run signoff/tankcore.toml --only drc,lvs` passes DRC and LVS on all five cells (build/work/tails/drclvs). The cores grew from 58.7 by 49.2 um to 66.4 by 62.1 um (core_lb) and from 89.3 by 64.6 um to 91.9 by 77.4 um (core_hb), since the switch rows sit between the tail rows and the low band's tail has 17 fingers more than before. With the missing-via fault applied, core_hb fails LVS because the port tail lacks the bottom row's drains, and the coupling fault still applies.

A first drawing failed LVS twice. The two halves of each segment were left as two source nets, and the join of a three-finger switch was placed on a source stripe beyond its gate bar. The first-metal tabs of the gate joins then left a notch of 0.17 um under the gate bars, and the source stripes' second metal stopped 0.05 um short of the rows, both against the spacing rules. All four were fixed in the scripts as described above.

## Loop gain with resistance

In the loopgain block bench at ss_hot with all five cells extracted with resistance (signoff/loopgain-rc.toml), the segmented cores read a little better than the single tails of the earlier drawing, since the base segments' paths to the rails are shorter than a whole row's. The banks are the earlier drawing in both runs.

| drawing | lb gain | g_core lb | hb gain | g_core hb | run |
|---|---|---|---|---|---|
| single tails | 1.351 | -8.21 mS | 1.281 | -11.51 mS | build/work/vss/after4-rc |
| segmented tails | 1.368 | -8.33 mS | 1.293 | -11.64 mS | build/work/tails/lg-rc-0 |
