# core gate coupling ratio

The first core_lb had a 150 fF gate coupling capacitor on a 70 um pair. Its loaded loop gain at tt, lb 15, was 0.79 (benches/blocks/loopgain.sp). The gate node swung 0.26 V for 0.5 V at the opposite drain, a coupling ratio of 0.52. The gate node carries about 140 fF, most of it overlap and the Miller-multiplied gate-drain capacitance, so the intrinsic gate capacitance reported by the model underestimates it by about four times.

The coupling capacitors were raised to about four times the gate node (core_lb 20 um square, about 600 fF), and core_hb's later to 36 um square (about 1.9 pF, a coupling ratio near 0.9) for its loop gain at hb 7 (attempt 6 of slow-corner-gain.md). The capacitance a core adds at its drain is close to the coupling ratio times the gate node capacitance, so a larger capacitor costs less capacitance per unit of loop gain than a wider pair. core_lb keeps 0.8, because in mode 1 its gate window narrows as the ratio grows (off-core-window.md). The bottom plates face the gates, so their plate capacitance loads the gate node rather than the tank.
