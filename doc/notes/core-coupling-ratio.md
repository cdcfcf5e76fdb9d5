# core gate coupling ratio

The first core_lb had a 150 fF gate coupling capacitor on a 70 um pair. Its loaded loop gain at tt, lb 15, was 0.79. The gate node measured 0.26 V for 0.5 V at the opposite drain, a coupling ratio of 0.52. The gate node carries about 140 fF, most of it overlap and the Miller-multiplied gate-drain capacitance, so the intrinsic gate capacitance reported by the model underestimates it by about four times.

The coupling capacitors were raised to about four times the measured gate node (600 fF on core_lb, 870 fF on core_hb). The capacitance a core adds at its drain is close to the coupling ratio times the gate node capacitance, so a larger capacitor costs less capacitance per unit of loop gain than a wider pair.
