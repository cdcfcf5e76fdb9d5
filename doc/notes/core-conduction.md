# Class C in the cores

Each core keeps the class-C topology: the pair's gates are coupled from the opposite drains through capacitors and biased below the drains by the rppd gate bias, and a tail capacitor sits on the common source. Two figures describe how far the cores run in class C. They are printed and stated in the datasheet, and no row judges them.

## Why neither duty can be had at 1.08 V

With a tail capacitor the mean current of the pair is fixed by the tail, so the conduction angle follows the excess loop gain, not the gate bias. A lower gate bias only moves the tail node down by the same amount. A conduction of 0.40 of the period would need a loop gain near 2.3 at the lowest code, and the capacitance of a core that large is what the high-band top cannot pay.

The other reading of class C, a conducting device that stays saturated at its current peak, needs the gate to sit less than a threshold above the drain at that moment. A class-C pair sees vdd - V_G + 2A from gate to drain over the cycle, and the gate reaches its top when the drain reaches its bottom. At ss_hot, lb 15 (0.412 V at p1 per side, coupling 0.8, V_G near 0.97 V) saturation at the peak would need a threshold of 0.63 V. A lower V_G takes the tail node from 0.32 V to 0.04 to 0.14 V, under the tail's saturation voltage, which costs 16 to 30% of the current and takes the loop gain to about 1.3. The gate bias therefore keeps the tail saturated and the loop gain, and the pair runs into triode at its peak where the swing is large.

## Figures

The `ends` bench prints, at every end and corner, the largest gate-over-drain voltage of the active pair over the settled window (lb_low_gate_over_drain_v and the other three ends), from the gate and drain probes it already writes for the device stress. The conducting device stays saturated at its peak while this figure is under the threshold, about 0.4 V for sg13_lv at these currents.

| corner | lb 15 (lb_low) | lb 0 (lb_high) | hb 7 (hb_low) | hb 0 (hb_high) | run |
|---|---|---|---|---|---|
| tt | 0.818 V | 0.771 V | 0.493 V | 0.411 V | build/work/ends-start, before the switched tails |
| ff_cold | 0.729 V | 0.582 V | 0.120 V | 0.123 V | build/work/int-ends-ff |

Both runs are of the extracted tank core. core_lb swings about 1.1 V at p1 and runs well into triode at its peak, while core_hb, at 0.5 to 0.7 V at p3, sits near the edge at tt and well inside saturation at ff_cold. The datasheet gives every corner from the sign-off run.

`make conduction` runs the conduction block bench on the schematic at tt. It reads the channel current of each pair device (the `ids` operating value of the PSP device inside the kit's sg13_lv_nmos subcircuit) and prints the share of the period in which it exceeds a tenth of its peak over the settled cycles. A class-B half sine gives 0.47.

| end | settings | core | M1 | M2 |
|---|---|---|---|---|
| lb_low | mode 0, lb 15, hb 7, vtune 0.2 V | core_lb | 0.537 | 0.537 |
| lb_high | mode 0, lb 0, hb 7, vtune 0.9 V | core_lb | 0.519 | 0.520 |
| hb_low | mode 1, hb 7, lb 0, vtune 0.2 V | core_hb | 0.531 | 0.532 |
| hb_high | mode 1, hb 0, lb 0, vtune 0.9 V | core_hb | 0.455 | 0.454 |

These are from build/run/conduction, the schematic with the switched tail segments and filtered tail lines. Before them the same bench gave 0.548, 0.577 to 0.579, 0.579 to 0.580 and 0.415 to 0.418.
