# quiet tail lines

The tail current reaches the frequency through the swing, and with the summed tail lines of the previous circuit (32.4 nV/√Hz at 1 MHz, moved by en, mode and the bank bits) that FM term was about -98 dBc/Hz at tt. A filter holds only a line that nothing moves, so each trim now has its own fixed line, and the mode and code steps are made by switched tail segments.

## Design

bias holds three NMOS tail lines, vb_lb and vb_hb copied from vbp and vbq_hb copied from the steeper vbq. Each line is a pmos mirror into a diode of two tail fingers, whose source sits on two switch fingers held on, so that the diode sees the same drop as the tails. The diode feeds the tail gates through an rppd resistor into a MOS capacitor beside them. The lines run whatever en, mode and the bits are. The mirror gates take vbp and vbq through 200 kohm with 20 pF to vdd, because the mirrors copy the reference's own noise onto each line at a gain near 1.3.

| line | mirror | filter | capacitor | tail segments on it |
|---|---|---|---|---|
| vb_lb | 93 um pmos on vbp | 117 kohm | 115 pF, nmos 2500/4 um | core_lb base 82 fingers, lb3..lb0 24, 12, 6, 3 fingers |
| vb_hb | 62.7 um pmos on vbp | 183 kohm | 92 pF, nmos 2000/4 um | core_hb base 80 fingers |
| vbq_hb | 57.4 um pmos on vbq | 183 kohm | 92 pF, nmos 2000/4 um | hb2..hb0 60, 30, 15 fingers |

Every tail finger is 5 um by 0.5 um, and every segment has its own source switch of the same finger count at 0.13 um, so the cores' ports are `dp dn vg vb tail on s3 s2 s1 s0 vss` (core_lb) and `dp dn vg vb vbq tail on s2 s1 s0 vss` (core_hb). bias drives the switch gates from a nand and an inverter each: on_lb is en and not mode, sl3..sl0 are on_lb and lb3..lb0, on_hb is en and mode, and sh2..sh0 are on_hb and hb2..hb0. The base switch gates rise in 0.18 ns and the lb0 gate in 0.15 ns at tt. The old code legs, the line switches and the line pull-downs are gone. The buffer and divider lines are unchanged.

The capacitors are sized for droop. A segment that turns on takes its channel charge from the filter, about 4.6 fC a finger at tt, so the 127 fingers of lb 15 at the en edge need 115 pF for 5 mV. The line recovers with the filter's time constant (13 to 17 us), so a larger droop would leave the tail starved for tens of microseconds. The thin-oxide capacitor leaks through its gate, and the leakage drops a few millivolts in the filter resistor. It is 0.9 nA per 1000 um² at ss_cold and 15 nA at ff_cold at 0.55 V (56 nA at ff and 125 C), so a larger resistor buys noise at the price of a tail current that moves with the corner. A pmos in inversion leaks about half as much and the thick-oxide devices are depleted at these line voltages, so the nmos was kept and the resistors were held near 120 to 180 kohm.

## Attempts

| attempt | change | figures | run |
|---|---|---|---|
| 1 | lines as above with 50 kohm filters and the mirror gates on vbp itself | vb_lb 1.34, vb_hb 1.90, vbq_hb 2.05 nV/√Hz at 1 MHz at tt, against about 0.85; the diodes carried 35.6, 29.8 and 47.4 nV/√Hz, nearly all of it vbp's and vbq's | build/work/bn1_tt |
| 2 | mirror gates filtered (200 kohm, 20 pF), filters 117 and 183 kohm, vb_hb's capacitor from 74 to 92 pF | 0.59, 0.60, 0.61 nV/√Hz at tt, the diodes 11.3 nV/√Hz | build/work/bn2_tt |
| 3 | vb_lb mirror from 91.2 to 93 um and vb_hb's from 57.4 to 62.7 um, to bring the lb 0 and hb 0 currents back to the previous circuit's | the figures below | build/work/q1 |

Attempt 1 missed because the resistor's own noise and the vbp noise carried by the mirrors both stayed above the goal, and a larger resistor alone would have traded the noise for leakage drop.

## Results

All on the schematic. Noise at 1 MHz at the tail gates, mode 1, hb 6 (bias_noise block bench, build/work/q1/bias_noise_CORNER):

| corner | vb_lb | vb_hb | vbq_hb |
|---|---|---|---|
| tt | 0.594 nV/√Hz | 0.603 nV/√Hz | 0.609 nV/√Hz |
| ss_hot | 0.680 nV/√Hz | 0.685 nV/√Hz | 0.679 nV/√Hz |
| ss_cold | 0.486 nV/√Hz | 0.491 nV/√Hz | 0.486 nV/√Hz |
| ff_cold | 0.538 nV/√Hz | 0.546 nV/√Hz | 0.565 nV/√Hz |

Tail currents at the operating point without oscillation (bias_op block bench), against the previous circuit's summed lines on the same bench (build/work/base/build/work/op_CORNER):

| corner | lb 15 | lb 0 | hb 7 | hb 0 | run |
|---|---|---|---|---|---|
| tt | 6.60 mA (6.65) | 4.35 mA (4.50) | 6.36 mA (6.47) | 2.92 mA (3.06) | build/work/op2_tt |
| ss_hot | 6.91 mA (6.84) | 4.59 mA (4.68) | 7.57 mA (7.56) | 3.11 mA (3.19) | build/work/op2_ss_hot |
| ss_cold | 6.21 mA (5.97) | 4.10 mA (4.01) | 7.04 mA (6.85) | 2.73 mA (2.67) | build/work/op2_ss_cold |
| ff_cold | 5.77 mA (5.95) | 3.81 mA (4.02) | 4.34 mA (4.51) | 2.54 mA (2.73) | build/work/op2_ff_cold |

These currents are from attempt 2. Attempt 3 raises the lb 0 and hb 0 currents by about 2% and 5%. The leakage drop is what spreads them: the lines sit 3 to 5% lower at ff_cold and 2 to 4% higher at ss_cold than the summed lines did. The switch drop is 10 mV at lb 15 and 8 mV at hb 7 at ss_hot, under the 20 mV allowed, so the switches keep their finger count.
