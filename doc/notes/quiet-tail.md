# quiet tail lines

The tail current reaches the frequency through the swing, and with the summed tail lines of the previous circuit (32.4 nV/√Hz at 1 MHz, moved by en, mode and the bank bits) that FM term was about -98 dBc/Hz at tt. A filter holds only a line that nothing moves, so each trim now has its own fixed line, and the mode and code steps are made by switched tail segments.

## Design

bias holds three NMOS tail lines, vb_lb and vb_hb copied from vbp and vbq_hb copied from the steeper vbq. Each line is a pmos mirror into a diode of two tail fingers, whose source sits on two switch fingers held on, so that the diode sees the same drop as the tails. The diode feeds the tail gates through an rppd resistor into a MOS capacitor beside them. The lines run whatever en, mode and the bits are. The mirror gates take vbp and vbq through 200 kohm with 20 pF to vdd, because the mirrors copy the reference's own noise onto each line at a gain near 1.3.

| line | mirror | filter | capacitor | tail segments on it |
|---|---|---|---|---|
| vb_lb | 93 um pmos on vbp | 117 kohm | 115 pF, nmos 2500/4 um | core_lb base 82 fingers, lb3..lb0 24, 12, 6, 3 fingers |
| vb_hb | 55 um pmos on vbp and 2.8 um on the trim node (hb-swing-fast-hot.md) | 183 kohm | 92 pF, nmos 2000/4 um | core_hb base 80 fingers |
| vbq_hb | 70 um pmos on vbq | 183 kohm | 92 pF, nmos 2000/4 um | hb2..hb0 60, 30, 15 fingers |

Every tail finger is 5 um by 0.5 um, and every segment has its own source switch of the same finger count at 0.13 um, so the cores' ports are `dp dn vg vb tail on s3 s2 s1 s0 vss` (core_lb) and `dp dn vg vb vbq tail on s2 s1 s0 vss` (core_hb). bias drives the switch gates from a nand and an inverter each: on_lb is en and not mode, sl3..sl0 are on_lb and lb3..lb0, on_hb is en and mode, and sh2..sh0 are on_hb and hb2..hb0. The base switch gates rise in 0.18 ns and the lb0 gate in 0.15 ns at tt. The old code legs, the line switches and the line pull-downs are gone. The buffer and divider lines are unchanged.

The capacitors are sized for droop. A segment that turns on takes its channel charge from the filter, about 4.6 fC a finger at tt, so the 127 fingers of lb 15 at the en edge need 115 pF for 5 mV. The line recovers with the filter's time constant (13 to 17 us), so a larger droop would leave the tail starved for tens of microseconds. The thin-oxide capacitor leaks through its gate, and the leakage drops a few millivolts in the filter resistor. It is 0.9 nA per 1000 um² at ss_cold and 15 nA at ff_cold at 0.55 V (56 nA at ff and 125 C), so a larger resistor buys noise at the price of a tail current that moves with the corner. A pmos in inversion leaks about half as much and the thick-oxide devices are depleted at these line voltages, so the nmos was kept and the resistors were held near 120 to 180 kohm.

## Attempts

| attempt | change | figures | run |
|---|---|---|---|
| 1 | lines as above with 50 kohm filters and the mirror gates on vbp itself | vb_lb 1.34, vb_hb 1.90, vbq_hb 2.05 nV/√Hz at 1 MHz at tt, against about 0.85; the diodes carried 35.6, 29.8 and 47.4 nV/√Hz, nearly all of it vbp's and vbq's | build/work/bn1_tt |
| 2 | mirror gates filtered (200 kohm, 20 pF), filters 117 and 183 kohm, vb_hb's capacitor from 74 to 92 pF and its mirror from 57.4 to 59.7 um | 0.59, 0.60, 0.61 nV/√Hz at tt, the diodes 11.3 nV/√Hz; hb 0 2 to 7% and lb 0 2 to 5% under the previous currents at tt, ss_hot and ff_cold | build/work/bn2_tt, build/work/op2_CORNER |
| 3 | vb_lb mirror from 91.2 to 93 um and vb_hb's from 59.7 to 62.7 um, to bring the lb 0 and hb 0 currents back | the figures below | build/work/q1 |

Attempt 1 missed because the resistor's own noise and the vbp noise carried by the mirrors both stayed above the goal, and a larger resistor alone would have traded the noise for leakage drop.

## Results

All on the schematic. Noise at 1 MHz at the tail gates, mode 1, hb 6 (bias_noise block bench, build/work/q1/bias_noise_CORNER):

| corner | vb_lb | vb_hb | vbq_hb |
|---|---|---|---|
| tt | 0.594 nV/√Hz | 0.603 nV/√Hz | 0.609 nV/√Hz |
| ss_hot | 0.680 nV/√Hz | 0.685 nV/√Hz | 0.679 nV/√Hz |
| ss_cold | 0.486 nV/√Hz | 0.491 nV/√Hz | 0.486 nV/√Hz |
| ff_cold | 0.538 nV/√Hz | 0.546 nV/√Hz | 0.565 nV/√Hz |

Tail currents at the operating point without oscillation and the dc drop across each line filter (bias_op block bench, build/work/q1/bias_op_CORNER), with the previous circuit's summed lines on the same bench in brackets (build/work/base/build/work/op_CORNER):

| corner | lb 15 | lb 0 | hb 7 | hb 0 | filter drop vb_lb, vb_hb, vbq_hb |
|---|---|---|---|---|---|
| tt | 6.71 mA (6.65) | 4.42 mA (4.50) | 6.48 mA (6.47) | 3.04 mA (3.06) | 3.7, 3.1, 2.8 mV |
| ss_hot | 7.02 mA (6.84) | 4.67 mA (4.68) | 7.70 mA (7.56) | 3.24 mA (3.19) | 2.9, 2.2, 2.5 mV |
| ss_cold | 6.32 mA (5.97) | 4.17 mA (4.01) | 7.16 mA (6.85) | 2.86 mA (2.67) | 1.1, 0.9, 1.1 mV |
| ff_cold | 5.86 mA (5.95) | 3.87 mA (4.02) | 4.44 mA (4.51) | 2.65 mA (2.73) | 4.9, 4.3, 2.6 mV |

The gate leakage of the capacitors is what spreads the currents against the previous ones: up to 4% lower at ff_cold and up to 6% higher at ss_cold. The switch drop is 10 mV at lb 15 and 8 mV at hb 7 at ss_hot, under the 20 mV allowed, so the switches keep the segments' finger count.

The whole IP on the schematic:

| figure | value | run |
|---|---|---|
| startup at ss_cold, 2 samples, seed 1 | lb 6.25 to 7.50 ns, hb 5.91 to 7.06 ns | build/work/q1/startup, build/work/q1/startup2 |
| droop at the en edge in the same runs | vb_lb 4.54 to 4.67 mV (lb 15), vb_hb 3.13 to 3.22 mV, vbq_hb 4.23 to 4.58 mV (hb 7) | build/work/q1/startup2 |
| modestep at ss_hot | to hb 1.08 ns, to lb 1.15 ns | build/work/q1/modestep |
| codestep at ss_hot | lb 0.332 V, hb 0.283 V, every divider ratio 2 | build/work/q1/codestep |
| loopgain at ss_hot | lb 1.624, hb 1.623 | build/work/q1/loopgain |
| function at tt | 16.68 mW, lb 8 1.079 V, hb 4 0.687 V, both dividing | build/work/q1/function |
| ends at ss_hot | swings 0.869, 0.856 V (lb 15, lb 0), 0.679, 0.682 V (hb 7, hb 0), device 1.383 V | build/work/q1/ends_ss_hot |
| ends at ff_cold | swings 1.237, 1.098 V, 0.549, 0.626 V, device 1.494 V | build/work/q1/ends_ff_cold |
| power-up to 1 mV at tt | vb_lb 72 us, vb_hb 84 us, vbq_hb 83 us | build/work/q1/powerup2_tt |
| power-up to 1 mV at ss_cold | vb_lb 80 us, vb_hb 94 us, vbq_hb 96 us | build/work/q1/powerup2_ss_cold |
| supply current with en low at tt, from the power-up transient (bias, gate_bias and both cores) | 508 uA, against 243 uA for the previous circuit at its operating point | build/work/q1/powerup2_tt |

## Misses

The code step still misses 0.4 V at ss_hot. The previous circuit gives the same figures on the schematic (0.332 V and 0.282 V, build/work/base/build/work/codestep), so the switched segments neither cause nor cure it, and the loss stays in the bank units that change state.

The high-band swing leaves its window at ss_hot on the schematic (0.679 and 0.682 V at p3 against at most 0.65 V), and the low band swings 1.24 and 1.10 V at p1 at ff_cold against 0.6 to 0.9 V. The tail currents there are within 2% of the previous circuit's, which gave 0.658 V at hb 7 at ss_hot and 1.22 V at lb 15 at ff_cold on the extracted core, so the windows are where they were. The idle current with en low rises by about 0.26 mA, because the three lines now run with en low.
