# device voltage with the body counted

The `ends` bench judges every pair, tail, bank switch and varactor device from gate to drain, source and body and from drain to source (device_max_v, at most 1.5 V), and from source and drain to body (junction_max_v, at most 12 V). Its run at ff_cold (`signoff sim signoff/tidetank.toml ends --corner ff_cold`, schematic with estimated wire loads) printed device_max_v = 1.757 V and junction_max_v = 2.064 V.

| end | tank swing | largest pair | device |
|---|---|---|---|
| lb_low (mode 0, lb 15) | 1.31 V at p1, p2 | 1.509 V gate to body | core_lb pair |
| lb_high (mode 0, lb 0) | 1.26 V at p1, p2 | 1.451 V gate to body | core_lb pair |
| hb_low (mode 1, hb 7) | 0.87 V at p3, p4 | 1.641 V gate to body | core_lb pair, disabled |
| hb_high (mode 1, hb 0) | 0.99 V at p3, p4 | 1.757 V gate to body | core_lb pair, disabled |

The gate of a core_lb device swings with the coupled drain of the other side on top of its class-C bias, and its body sits at vss, so gate to body is the largest of its voltages. In mode 0 the outer ports swing 1.26 to 1.31 V at ff_cold, well above the 0.6 to 0.9 V that the tail code steps are meant to hold, and in mode 1 they carry 1/n of the inner swing while core_lb keeps its raised gate bias. The fix is a smaller low-band swing at ff_cold (lower core_lb tail current at the fast corner) and, in mode 1, a gate bias and coupling ratio for the disabled core_lb that keep its gate inside the window set by the 1.5 V limit. The junctions stay far inside the 12 V breakdown.
