# loop gain and swing at the slow corners

The lowest code of each mode has the lowest tank resistance, because every bank unit is on and the bank Q falls at the slow corners. The rows on the low-code swing and start-up were tried five times on the schematic with estimated wire loads. Each attempt below names the change and what the `ends` bench (and `startup` where given) then printed.

| attempt | change | result |
|---|---|---|
| 1 | first cut: core_lb 64 um at 3.5 mA, core_hb 140 um at 7 mA, bank switches 7.5 um and 28 um with a 5% plate estimate | tt: lb 8 swing 0.30 V and div2 counted 1.2; no oscillation at the lowest codes within 30 ns at tt |
| 2 | core_lb 96 um at 4.5 mA; bank plate estimate from the kit's metal5 rules (2.5 fF and 5 fF), switches 13 um and 48 um, on/off ratio still 10 or more | tt met every ends row; ss_cold swing 0.42 V (lb 15) and 0.34 V (hb 7); ss_hot lowest codes unsettled; ff_cold device voltage 1.66 V |
| 3 | tails 5.5 mA (core_lb) and 8.5 mA (core_hb) at every code | ss_hot lb 15 settles at 0.52 V; ss_hot hb_top fell to 6.34 GHz and ff_cold device voltage rose to 1.91 V, because the high codes swing harder |
| 4 | tails stepped with the bank code: core_lb 4.4 to 5.5 mA over lb 0 to 15, core_hb 5.3 to 8.5 mA over hb 0 to 7 | ss_hot: lb 15 0.52 V, hb_top 6.54 GHz; ss_cold: lb 15 0.54 V, lb 0 0.52 V, hb 7 0.43 V; ff_cold device voltage 1.44 V; power 17.5 mW at tt |
| 5 | core_hb raised to 10 mA at hb 7 | hb 7 swing fell to 0.39 V at ss_cold and ss_hot: the pair's gate bias sits near the 1.08 V supply, so a larger current pulse pulls the tail node down and the tail leaves saturation. Reverted to attempt 4 |

The high band at hb 7 is limited at the slow corners by the tail headroom under the class-C gate bias, not by the tail current. Its loop gain at ss_hot is about 1.1 against the 1.6 of design review R4, so it starts late (about 40 ns) and settles near 0.4 V. A lower tail saturation voltage (a wider or shorter tail device), a gate bias that tracks the supply less closely, or a higher bank Q at hb 7 are the next steps.
