# loop gain and swing at the slow corners

The lowest code of each mode has the lowest tank resistance, because every bank unit is on and the bank Q falls at the slow corners. The rows on the low-code swing and start-up were tried five times on the schematic with estimated wire loads. Each attempt below names the change and what the `ends` bench (and `startup` where given) then printed.

| attempt | change | result |
|---|---|---|
| 1 | first cut: core_lb 64 um at 3.5 mA, core_hb 140 um at 7 mA, bank switches 7.5 um and 28 um with a 5% plate estimate | tt: lb 8 swing 0.30 V and div2 counted 1.2; no oscillation at the lowest codes within 30 ns at tt |
| 2 | core_lb 96 um at 4.5 mA; bank plate estimate from the kit's metal5 rules (2.5 fF and 5 fF), switches 13 um and 48 um, on/off ratio still 10 or more | tt met every ends row; ss_cold swing 0.42 V (lb 15) and 0.34 V (hb 7); ss_hot lowest codes unsettled; ff_cold device voltage 1.66 V |
| 3 | tails 5.5 mA (core_lb) and 8.5 mA (core_hb) at every code | ss_hot lb 15 settles at 0.52 V; ss_hot hb_top fell to 6.34 GHz and ff_cold device voltage rose to 1.91 V, because the high codes swing harder |
| 4 | tails stepped with the bank code: core_lb 4.4 to 5.5 mA over lb 0 to 15, core_hb 5.3 to 8.5 mA over hb 0 to 7 | ss_hot: lb 15 0.52 V, hb_top 6.54 GHz; ss_cold: lb 15 0.54 V, lb 0 0.52 V, hb 7 0.43 V; ff_cold device voltage 1.44 V; power 17.5 mW at tt |
| 5 | core_hb raised to 10 mA at hb 7 | hb 7 swing fell to 0.39 V at ss_cold and ss_hot: the pair's gate bias sits near the 1.08 V supply, so a larger current pulse pulls the tail node down and the tail leaves saturation. Reverted to attempt 4 |

A review of attempt 4 found the written cause wrong. At ss_hot, hb 7, the tail node sat about 0.1 V above saturation while the gates swung only 0.79 to 1.12 V around a 0.98 V bias, so neither device cut off and the pair ran in class A with its gain compressed to 1/1.19. The limit was loop gain, not tail headroom. The block bench benches/blocks/loss.sp splits the tank loss at hb 7, ss_hot, referred to p3: 5.66 mS in the inductor, 3.00 mS in the on bank_hb switches, 0.42 mS in bank_lb's hold resistors, 0.19 mS in the buffer and less than 0.1 mS in the off core_lb and the varactor. A tapped tank also counts a conductance at p1 about 2.8 times at p3, so core_lb's off capacitance and bank_lb's hold loss cost the high band more than their size suggests.

The later attempts changed the cause and were judged by benches/blocks/loopgain.sp (ss_hot) and the `ends` bench, schematic. From attempt 9 on, the five drawn cells have no wire-load estimates, because their extraction now carries the wiring.

| attempt | change | result |
|---|---|---|
| 6 | core_hb coupling capacitors 24 to 36 um (coupling 0.9), bank hold resistors 10 to 40 kohm, core_hb line sized for 9.5 mA at hb 7 | loop gain 1.30 (lb 15) and 1.32 (hb 7); ss_hot: hb 7 0.436 V, top 6.618 GHz |
| 7 | core_lb 96 to 80 um with its line sized for 8 mA at lb 15, bank_hb switches 48 to 64 um | loop gain 1.45 and 1.43; ss_hot: hb 7 0.506 V, top 6.665 GHz; ff_cold: lb 15 1.31 V, device voltage 1.757 V, bottom 3.205 GHz |
| 8 | vbp trim (swing-corner-spread.md) | loop gain 1.55 and 1.48; hb 7 0.543 V (ss_hot) and 0.500 V (ss_cold); ff_cold device voltage 1.51 V, bottom 3.199 GHz |
| 9 | vg_lb 70 mV lower in mode 1 (off-core-window.md), hb 0 line lower, bank_lb units 8.9 to 9.1 um, line switches widened | hb 7 0.495 V (ss_hot) and 0.493 V (ss_cold); ff_cold device voltage 1.467 V, bottom 3.1725 GHz |
| 10 | tail legs split into fingers of 5 um or less (tail-line-current.md), hb 7 line 90 uA, lb 15 line 131 uA | loop gain 1.580 and 1.584; every ends row met at all four corners: hb 7 0.626 V (ss_hot), 0.617 V (ss_cold), device voltage 1.453 V and bottom 3.171 GHz at ff_cold; power 17.3 mW at tt |

Attempt 10 leaves the loop gain 1% short of the 1.6 that the plan asks at ss_hot, while every swing row holds with at least 0.11 V to spare at the slow corners.
