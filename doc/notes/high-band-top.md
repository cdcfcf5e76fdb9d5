# high-band top after the merge

With the redrawn banks and the 0.4 um varactor the extracted core reaches 5.955 GHz at ss_hot and 6.077 GHz at ff_cold at the top (ends bench, merge trial), against 6.327 GHz at ss_hot before. doc/budget.md shows why: the varactor channel, its coupling plates and gate bars, the via walls, the pull-downs and the dummy units add about 115 fF referred to p1, and the mode-1 cut of core_lb that the band overlap allows (113 fF) is smaller than the 162 fF that is needed.

## Attempts

Each was judged at ss_hot on the extracted core, as the hb_high end of the ends bench or on the core bench, which runs the same setting.

| attempt | change | top at ss_hot | run |
|---|---|---|---|
| before | merge as it stands | 5.955 GHz | ends, merge trial |
| 1 | core_hb line base 32 to 27 um and code legs on the steeper trim (hb-swing-window.md), 0.62 V instead of 0.71 V at hb 0 | 5.968 GHz | build/work/top/ends1_ss_hot |
| 2 | on top of 1, varactor coupling 10 to 7 pF (two 48 um MIMs a side, fewer bottom plates), drawn, DRC and LVS passed | 5.997 GHz | build/work/top/core_a2 |

Attempt 2 gains 29 MHz, about 8 fF referred to p1, and raises the bias chain's noise term by about 3 dB, to 7 dB under the tank's own at ss_hot. It was taken back. No third attempt was judged.

## Why the top is missed

The top needs 6.496 GHz at ss_hot for 1.5% of margin, 8.9% above the present figure. At about 3.5 MHz a femtofarad referred to p1 (half the top over C_min, 5.99 GHz over 851.6 fF in the cmin block bench at tt on the drawing with the switched tails) that is about 150 fF. The same slope puts the loss since the landing before the merge (6.327 to 5.963 GHz) at about 100 fF, not the 220 fF once written here. The attempts above reach about 12 fF. A uniform trim of the inner inductance has no room, because lb_bottom is 3.149 GHz at ff_cold (build/work/top/ends1_ff_cold), only 1.6% under its limit. Moving inductance between the inner half-turns and the outer segments, and the other levers of the capacitance ladder, have not been priced yet. The row stays unmet in signoff/pending.
