# ind5 loss fit

## Model

Each of the four segments is a coupled inductor in series with a dc resistance and a skin branch (a resistor shunted by a small inductor), with a shunt resistor across the whole segment. Each outer segment couples to the inner segment on its own side with k = 0.5. The two halves do not couple in the model, so the model is valid for differential drive with ct at ac ground only.

| segment | self inductance | dc resistance | skin branch | shunt |
|---|---|---|---|---|
| p1-p3, p4-p2 | 186 pH | 0.24 ohm | 0.59 ohm with 15.7 pH | 243 ohm |
| p3-ct, ct-p4 | 328 pH | 0.44 ohm | 0.91 ohm with 23.8 pH | 590 ohm |

## Results

From benches/blocks/ind5_q.sp at tt (ideal elements, so the figures do not move with corner):

| figure | value | target |
|---|---|---|
| q_outer_min, q_outer_max (2.9 to 5.0 GHz) | 11.67, 11.93 | 11.6 to 12.0 |
| q_inner_min, q_inner_max (4.2 to 7.2 GHz) | 9.78, 9.96 | 9.7 to 10.0 |
| l_outer_nh (1 GHz) | 1.597 | 1.6 |
| l_inner_nh (1 GHz) | 0.702 | 0.7 |
| n_tap | 0.595 | 0.60 |

## Failures met

Series and shunt loss alone cannot hold the Q window. Their Q peaks at the geometric band centre and falls by 3.6% at edges a factor 1.7 apart, while the inner window allows 3%. A skin branch with its corner near 6 GHz adds loss that rises roughly in proportion to frequency, which flattens Q across both bands.

The first fit placed the skin-branch inductors outside the coupled inductors without adjusting the self inductances. The series inductance and the shift in the mutual term raised the outer path to 1.84 nH and the inner path to 0.88 nH. The self inductances were then fitted together with the losses, with k held at 0.5, and the totals landed on target.

The tap ratio sits at 0.595 instead of 0.60 because the uncoupled skin inductors carry part of the inner inductance. The difference is below 1% and was accepted.
