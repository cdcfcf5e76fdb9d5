# high-band swing at fast and hot corners

## Failure

The ends bench judged hb 0 only at vtune 0.9 V and hb 7 only at vtune 0.2 V, at the four sign-off corners. Run at the other end of vtune and at fast devices at 125 C, the high band fell under 0.5 V at p3, p4 (ends bench with mirror=1, extracted core, build/work/base-cross, and the signoff run of signoff/swing.toml on the revision before the fix):

| corner | hb 7, vtune 0.2 V | hb 7, vtune 0.9 V | hb 0, vtune 0.2 V | hb 0, vtune 0.9 V |
|---|---|---|---|---|
| ff, 1.32 V, 125 C (ff_hot) | 0.463 V | 0.495 V | 0.453 V | 0.528 V |
| ff, 1.32 V, -40 C (ff_cold) | 0.526 V | 0.558 V | 0.474 V | 0.539 V |
| ff, 1.08 V, 125 C (ff_hot_low) | 0.637 V | 0.663 V | 0.493 V | 0.566 V |
| tt, 1.32 V, 125 C | 0.565 V | 0.595 V | 0.519 V | 0.599 V |
| tt | 0.717 V | 0.749 V | 0.544 V | 0.619 V |
| ss_cold | 0.746 V | 0.766 V | 0.525 V | 0.600 V |

## Cause

Two things add up. With the inductor's Q flat over the band, the tank's parallel resistance at the inner ports follows the frequency, and at vtune 0.2 V hb 0 runs at 5.43 to 5.51 GHz against 5.96 to 6.07 GHz at 0.9 V, so its swing there is 0.86 to 0.90 of the swing at 0.9 V at every crossing. The tail lines then fall at fast devices and high supply, because vbp and above all vbq subtract a copy of the trim current, (vdd - |vgs|)/rppd, which is largest there (37 uA at ff, 1.32 V against 27 uA at tt). The bias_op block bench (schematic) read the hb 0 line at 2.65 mA at ff_cold and 2.80 mA at ff_hot against 3.04 mA at tt, and the hb 7 line at 4.44 and 4.77 mA against 6.48 mA. At 125 C the tank loses more for the same current: hb 0 at vtune 0.2 V gave 0.162 V per mA of tail current at ff_hot and ff_hot_low against 0.179 V per mA at tt and ff_cold.

## Fix

The high-band lines now rise at fast devices and high supply, where the trim is largest, while the hb 6 current at tt, which the tail_pushing row runs, stays within about 1%. In bias a 2.8 um pmos on the trim node feeds vb_hb's diode beside its 55 um mirror (was 62.7 um), so the base line takes back part of vbp's trim. The code segments' reference vbq now sinks 5.4 um (was 6.75 um) and subtracts a 6.8 um trim copy (was 8.75 um), which makes it less steep, and its mirror is 70 um in 14 fingers (was 57.4 um in 12). Most of the added current goes to the base, so hb 0 gains 4 to 24% and hb 7 stays within 5% of its old current except at ff, 1.32 V. Nothing drawn changed.

Tail currents at the operating point, bias_op block bench, schematic (build/work/p-bo2 before, build/work/f2-bo after):

| corner | hb 0 before | hb 0 after | hb 7 before | hb 7 after |
|---|---|---|---|---|
| tt | 3.04 mA | 3.40 mA | 6.48 mA | 6.50 mA |
| ss_hot | 3.24 mA | 3.38 mA | 7.70 mA | 7.56 mA |
| ss_cold | 2.86 mA | 3.01 mA | 7.16 mA | 6.85 mA |
| ff_cold | 2.65 mA | 3.28 mA | 4.44 mA | 4.71 mA |
| ff_hot | 2.80 mA | 3.36 mA | 4.77 mA | 5.24 mA |
| ff_hot_low | 3.05 mA | 3.36 mA | 6.42 mA | 6.55 mA |
| ss, 1.32 V, -40 C | 2.89 mA | 3.29 mA | 6.20 mA | 6.12 mA |

The trim copy's noise reaches vb_hb through the line filter. The bias_noise block bench (schematic) reads vb_hb at 0.600 nV/√Hz at 1 MHz at tt and 0.777 nV/√Hz at ff_hot, against 0.603 and 0.779 nV/√Hz before (build/work/f2-bn, build/work/b-bn), and vbq_hb at 0.612 against 0.609 nV/√Hz at tt. On the same bias_op bench the supply current with en low falls from 508 to 492 uA at tt.

## Attempts

| attempt | change | figures | run |
|---|---|---|---|
| 1 | vb_hb mirror from 62.7 to 70 um alone | ff_hot: hb 7 0.502 V at vtune 0.2 V, hb 0 0.515 V at 0.2 V; ss_hot: hb 0 at 0.9 V from 0.623 to 0.681 V and the top from 5.963 to 5.955 GHz | build/work/p-w73 |
| 2 | trim copy 2.1 um, vb_hb mirror 55 um, vbq sink 6.2 um, its trim copy 7.6 um, code mirror 62 um | every hb end code at every crossing at 0.530 V or more; tail_pushing at tt from 0.590 to 0.526 (model -4.62 MHz/mA against -8.78 MHz/mA on transistors), with the hb 6 current at tt 5.4% higher | build/work/c1-cross, build/work/f-model |
| 3 | the fix above | every hb end code at every crossing at 0.535 V or more; tail_pushing 0.578 at tt (-4.92 against -8.51 MHz/mA); at ss_hot loop_gain_hb 1.559 and loop_gain_hb_rc 1.317 against 1.577 and 1.333, codestep_hb_swing 0.348 V against 0.346 V, and the top 5.960 against 5.963 GHz | build/work/c2-cross, build/work/f2-model, f2-lg, f2-lgrc, f2-cs, build/run/swing-crossings |

Attempt 1 met the rows by 2 mV at hb 7 at ff_hot and raised the slow corners as much as the fast ones, which cost top frequency at ss_hot. Attempt 2 worsened tail_pushing, a listed miss, by more than a tenth, so it was not taken either. Attempt 3 was chosen from the bias_op block bench run over a grid of the five sizes at the thirteen crossings (build/work/g-base, g-code, g-code2), with each swing scaled from the baseline by its current to the power 1.3, which had predicted attempt 2 within 0.012 V: the least predicted swing was taken as large as it could be with the hb 6 current at tt within 2%, hb 7 at ss_hot within 1% and hb 7 at ss, 1.32 V, -40 C no higher than before. The bench then read the hb 6 current at tt 1.1% higher and hb 7 at ss_hot 1.8% lower.
