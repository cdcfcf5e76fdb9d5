# bank switch sizing

## Design

A differential unit is a cap_cmim from the port to the switch node, an sg13_lv_nmos switch between the two switch nodes, and a second cap_cmim to the other port. Units of one bit share their switch nodes (spK, snK). An off switch has both nodes held at vmid through rppd from a hold node, and the bit's pull-down nmos takes the hold node to vss when the bit is asserted. This section describes the first circuit; the hold resistors, the pull-downs on the switch nodes and the bit drivers of the present banks are in doc/notes/bank-code-step.md.

Each cap_cmim has its bottom plate on the switch node. The bottom-plate parasitic is estimated at 5% of the unit with cap_cpara, because the kit's cap_cmim model carries none. On the switch node this parasitic is in series with the unit when off. On the port side it would add 5% of every unit to the fixed tank capacitance.

| cell | unit cap (each side) | switch | bottom-plate estimate | port wire |
|---|---|---|---|---|
| bank_lb | 8.9 x 8.9 um (0.12 pF) | w=7.5u l=0.13u ng=4 | 6 fF | 5 fF |
| bank_hb | 14.8 x 14.8 um (0.33 pF) | w=28u l=0.13u ng=10 | 16 fF | 4 fF |

## Results

From benches/blocks/bank.sp, schematic with estimated wire loads. Capacitances are half-circuit values at 6 GHz. The lsb unit is separated from the rest of the bank by comparing a bank with bit 0 asserted against one with every bit off.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| c_lb_lsb_on_ff | 114.5 | 115.4 | 105.7 |
| c_lb_lsb_off_ff | 10.75 | 11.46 | 10.08 |
| ratio_lb | 10.65 | 10.07 | 10.48 |
| q_lb_6g | 4.73 | 2.78 | 6.71 |
| c_lb_bank_on_ff | 1723 | 1735 | 1590 |
| c_lb_bank_off_ff | 156.8 | 168.0 | 146.0 |
| c_hb_lsb_on_ff | 322.6 | 338.4 | 294.2 |
| c_hb_lsb_off_ff | 30.35 | 32.32 | 28.45 |
| ratio_hb | 10.63 | 10.47 | 10.34 |
| q_hb_6g | 6.57 | 3.86 | 9.26 |
| c_hb_bank_on_ff | 2262 | 2373 | 2062 |
| c_hb_bank_off_ff | 212.8 | 227.0 | 199.1 |

## Failures met

Bank Q misses the allowance of 10 at 6 GHz at every corner. An on/off ratio of 10 leaves C/9 for everything on the switch node when off. The 5% bottom-plate estimate takes about half of that, so only about 6 fF is left for the switch in a low-band unit, which limits its width to about 8 um. Q at 6 GHz then falls to 4.7 at tt and 2.8 at ss_hot, where the switch resistance is highest. The low band runs at 3.0 to 4.5 GHz, where its Q is higher by the frequency ratio (about 6.3 at 4.5 GHz, tt). The ratio was kept and the Q shortfall stands. Scaling these figures, a ratio of 8 would allow a switch of about 15 um and a Q near 9 at tt, at the price of about 0.38 pF of switched units off in the ladder instead of 0.30 pF.

The first cut used 9 um switches and 20 kohm hold resistors (l = 38 um). The lsb unit then reached a ratio of only 9.5 at tt, because its own hold network adds body capacitance that the larger bits share among more units. Shorter hold resistors (10 kohm, l = 20 um) and a 7.5 um switch brought the lsb to 10.07 at ss_hot, its worst corner.

The hold resistors load an off unit. With 10 kohm the off-state Q of bank_lb is 18 at tt and 6 GHz, which is above the on-state Q and was accepted.

## Resize with the kit's plate estimate

The 5% plate estimate was about twice what the kit's Magic extraction rules give for a metal5 plate over substrate (7 aF/um2 of area and 53 aF/um of edge): 2.5 fF for the 8.9 um low-band unit and 5 fF for the 14.8 um high-band unit. With those values the switches were widened to 13 um (ng 6) and 48 um (ng 12). Widths of 16 um and 56 um were tried first and took the ratio below 10 at tt and ff_cold (9.6 and 9.0), so they were backed off.

| figure (benches/blocks/bank.sp, 6 GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ratio_lb | 11.34 | 11.62 | 10.74 |
| q_lb_6g | 8.76 | 5.31 | 12.17 |
| ratio_hb | 10.68 | 11.11 | 10.05 |
| q_hb_6g | 12.15 | 7.42 | 16.72 |

The plate estimate is still an estimate until the banks are drawn and extracted.
