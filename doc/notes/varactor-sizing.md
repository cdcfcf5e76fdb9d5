# varactor sizing

## Design

Each side is an sg13_lv_nmos in inversion mode, with source and drain on vtune and body on vss. Its gate (gp, gn) is AC-coupled from the port through a cap_cmim and biased from vref through a 10 kohm rppd. The capacitance is high when vref - vtune inverts the channel and low when it does not. Because the window is set by vref and not by vdd, it does not move with the supply. The bottom plate of the coupling cap is on the port, with an estimated 5% parasitic there.

| item | size |
|---|---|
| varactor device | w=50u l=1.5u ng=10 |
| coupling cap | 36.5 x 36.5 um (2.0 pF) |
| bottom-plate estimate | 100 fF per port |
| gate bias | rppd w=0.5u l=20u (10 kohm) |
| vref | 1.0 V |

## Results

From benches/blocks/varactor_cv.sp, schematic with estimated wire loads, at vref = 1.0 V. Capacitances are half-circuit small-signal values at 5 GHz at the p/n ports.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_var_max_ff (vtune 0.2 V) | 726.1 | 743.3 | 728.6 | 717.6 |
| c_var_min_ff (vtune 0.9 V) | 214.8 | 223.1 | 228.3 | 205.6 |
| c_var_range_ff | 511.3 | 520.2 | 500.2 | 512.0 |

The range target at p3 is 430 fF and the minimum allowance is about 250 fF. With vref moved by 0.1 V the range stays above 509 fF (vref 0.9 V at ss_cold, 1.1 V at ff_cold).

Note that these are small-signal figures. The tank swing sweeps each gate through the C-V curve, so the effective range in oscillation is smaller, and a large-signal check is still to be run. Most of the change falls between vtune 0.6 and 0.7 V at ss_cold (0.7 and 0.8 V at ff_cold), so the tuning gain is far from constant.

## Failures met

A first cut with l = 1 um, w = 80 um and a 2.5 pF coupling cap gave 561 fF of range but a minimum of 272 fF at ss_cold, above the allowance. A longer channel raises the ratio of inverted to depleted gate capacitance, because overlap and fringe capacitance stay fixed per width. At l = 1.5 um the smaller device and coupling cap meet the range with 21% spare and a minimum of 223 fF.

The first C-V sweep gave a flat 11 fF at every vtune because the device was instantiated with the gate and drain swapped. The sg13_lv_nmos pin order is d g s b.
