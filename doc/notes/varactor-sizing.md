# varactor sizing

## Design

Each side is an sg13_lv_nmos in inversion mode, with source and drain on vtune and body on vss. Its gate (gp, gn) is AC-coupled from the port through 10 pF of cap_cmim and biased from vvar through a chain of 32 rppd segments, 1.6 Mohm in all. The capacitance is high when vvar - vtune inverts the channel and low when it does not, so the window is set by vvar and does not move with the supply.

| item | size | reason |
|---|---|---|
| varactor device | w=160u l=0.4u ng=50 a side | channel short enough for the loss allowance below |
| coupling cap | 2 x 57.75 um square a side (10 pF) | gate node large enough to hold the bias chain's noise down; the kit's largest MIM is 75 um square |
| gate bias | 32 rppd segments of w=0.5u l=95u (1.6 Mohm) | see the noise section |
| vvar | 0.89 V at tt, 0.96 V at ss_hot, 0.73 V at ff_cold | from gate_bias, filtered |

The two sides share one row of 100 fingers, gp on the even ones and gn on the odd ones, with a gate bar on each side of the row. The differential channel current therefore returns through the shared source and drain stripes, and vtune carries only DC. Each gate bar is contacted over its whole length and rises to the bottom plates through a via row on every level. layout/varactor.tcl prints the gate resistance of the drawing: 228 poly contacts and 188 cuts a level a side, 0.83 ohm a side, most of it the poly of the 3.2 um fingers.

## Loss allowance

The kit's quasi-static model has no channel resistance, so a long channel looks lossless in every bench that the sign-off runs. The first varactor (10 fingers of 5 um by 1.5 um) had a channel series resistance of about 15 ohm at vtune 0.2 V, 1/(12 g_ds0) for a channel fed from both ends, which gave about 4.3 mS at p3 at 4.4 GHz, about a quarter of the tank's conductance at hb 7.

The varactor is now chosen so that its conductance stays at most 10% of the tank's at hb 7 at ss_hot, at every vtune, with the channel's distributed resistance counted. The tank's conductance there is 16.0 mS a side (the loopgain block bench prints half of it, 8.0 mS, build/work/tank/lg_new_sshot), so the allowance is 1.6 mS a side. The distributed channel is judged with the kit's non-quasi-static model (rfmode=1, five collocation points), whose fixed gate terms (rgo 40 ohm an instance, rshg) belong to the kit's RF cell. benches/blocks/varactor_cv.sp zeroes them with altermod and puts the drawing's own gate resistance in series instead. At 1.5 um the same method gives 7.4 mS and 840 fF at the gate at vtune 0.2 V against 7.7 mS and 665 fF for five series segments, so the two methods agree on the loss.

Half-circuit figures at the port, extracted cell against the non-quasi-static reference, ss_hot (build/work/tank/vcv_final_ss_hot):

| vtune | C, extracted, 4.4 GHz | G, quasi-static, 4.4 GHz | G, non-quasi-static, 4.4 GHz | G, non-quasi-static, 6.4 GHz |
|---|---|---|---|---|
| 0.2 V | 775 fF | 0.10 mS | 1.02 mS | 2.14 mS |
| 0.55 V | 599 fF | 0.06 mS | 1.88 mS | 3.72 mS |
| 0.9 V | 328 fF | 0.03 mS | 0.61 mS | 0.79 mS |

hb 7 oscillates at 3.97 GHz at ss_hot, where the conductance is about 0.81 of its 4.4 GHz value (it grows with the square of the frequency), so the worst case is 1.53 mS a side at vtune 0.55 V, 9.6% of the tank's. A channel of 0.5 um would take 15%.

## Noise of the gate bias

The gate node filters the thermal noise of its bias resistance, and the frequency follows the common mode of the two gates as it follows vtune. The first varactor's 10.4 kohm resistors on a 2.5 pF gate node had their corner at 5 to 7 MHz, so their noise passed at 1 MHz and gave about -108.5 dBc/Hz at tt on their own. With 10 pF of coupling the corner falls to about 10 kHz. A longer chain does not help further: the rppd's own capacitance along the chain makes it a distributed line at 1 MHz, and 32, 48 and 64 segments left 1.69, 1.64 and 1.69 nV/√Hz at one gate (build/work/tank/chainlen), while the same resistances as ideal elements fell as expected. The gate noise therefore falls with the coupling capacitance alone, at about the cost in C_min shown below (build/work/tank/ccsweep, one side with the device width set for the same range).

| coupling cap | gate common mode at 1 MHz, tt | FM term at 0.57 GHz/V | C at 0.9 V for the same range, schematic with a bottom plate of 0.87% |
|---|---|---|---|
| 4 pF | 2.8 nV/√Hz | -119.0 dBc/Hz | 248 fF |
| 6 pF | 1.9 nV/√Hz | -122.2 dBc/Hz | 251 fF |
| 10 pF | 1.2 nV/√Hz | -126.3 dBc/Hz | 276 fF |

10 pF is the smallest value that keeps the term 10 dB under the tank's white term at ss_hot (-116 dBc/Hz), and it stays 9 dB under at tt (-117 dBc/Hz). The cost of the coupling itself is small. What raises C_min is the short channel's overlap capacitance, which needs the wide device. An rhigh chain would have about a fifth of the capacitance for its resistance and would allow about 7 pF for the same noise.

## Results

From benches/blocks/varactor_cv.sp on the extracted cell, half-circuit capacitance at the port at 5 GHz (build/work/tank/vcv_final_CORNER):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_var_max_ff (vtune 0.2 V) | 794 | 787 | 775 | 790 |
| c_var_min_ff (vtune 0.9 V) | 331 | 329 | 328 | 335 |
| c_var_range_ff | 462 | 457 | 447 | 456 |

The whole change falls between vtune 0.3 and 0.6 V, so the tuning gain peaks near 2 pF/V at p3. On the extracted cell, C_min is 138 fF above the schematic's 193 fF: 87 fF from gp to vss (mostly the MIM bottom plates), 11 fF to vtune and 9 fF between the two gate bars, which counts twice in the half circuit. The first varactor's extracted C_min was 146 fF, so the top carries 185 fF more at p3 (doc/budget.md).

The pairs have the same kind of error as the varactor. On the schematic, with the kit's non-quasi-static model and its gate terms taken out, the loop gain at ss_hot falls from 1.585 to 1.507 (core_lb, lb 15) and from 1.600 to 1.508 (core_hb, hb 7), and each core's capacitance at its ports at 6.5 GHz at tt rises from 164 to 192 fF (core_lb, off) and from 343 to 388 fF (core_hb, on). With the kit's fixed 40 ohm gate term left in, core_hb's loop gain falls to 1.305 and its capacitance rises to 521 fF, which is the RF cell's term and not the drawing's (build/work/tank/lg_rf0, lg_rf1, lg_rf1raw, cm_rf0, cm_rf1, cm_rf1raw).

## Failures met

The first C-V sweep gave a flat 11 fF at every vtune because the device was instantiated with the gate and drain swapped. The sg13_lv_nmos pin order is d g s b.

The 1.5 um channel met the range with a high ratio but hid a quarter of the high band's loss from the quasi-static model, as described above.

The first drawing of the short-channel cell used one 10 pF MIM a side and failed DRC (MIM.g, at most 5625 um² a device). Each side now has two.
