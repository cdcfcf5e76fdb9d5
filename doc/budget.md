# Budget

Every figure here comes from the schematic with estimated wire loads, at tt (1.2 V, 27 C).

## Current

Measured by the block bench `benches/blocks/currents.sp` at tt, averaged from 20 to 30 ns, from the tail devices and the supply. Mode 0 runs lb 8, hb 7, and mode 1 runs hb 4, lb 0, both at vtune 0.55 V.

| block | allowance | mode 0 | mode 1 |
|---|---|---|---|
| core_lb | 3.5 mA | 5.03 mA | off |
| core_hb | 7.0 mA at hb 7 | off | 6.88 mA |
| buffer | 2.5 mA | 2.40 mA | 2.43 mA |
| div2 | 4.0 mA | 3.87 mA | 3.85 mA |
| bias, gate_bias and the buffer's bias divider | 0.4 mA | 0.47 mA | 0.45 mA |
| total | 13.9 mA | 11.78 mA | 13.62 mA |

Each core's tail steps with its own bank code: core_lb runs from 4.4 mA at lb 0 to 5.5 mA at lb 15, and core_hb from 5.3 mA at hb 0 to 8.5 mA at hb 7, above the plan's 7 mA because hb 7 is short of swing at the slow corners (doc/notes/slow-corner-gain.md). Mode 0 still draws less than mode 1. The bias lines cost about 0.3 mA more than the plan because each tail line has its own diode (doc/notes/bias-mirror-current.md). The power row is judged by the `function` bench, which also runs the codes of the largest tail current (lb 15 in mode 0, hb 7 in mode 1): 17.54 mW at tt in the sign-off run, against the specification's 20 mW.

## Capacitance at the high-band top

Measured by the block bench `benches/blocks/cmin.sp` at tt: mode 1, hb 0, lb 0, vtune 0.9 V, each contributor a biased copy driven differentially at 6.5 GHz. Values are half-circuit and referred to p1 through n² with the measured n = 0.595, which the plan's review showed to be 1.5 to 3% optimistic.

| contributor | allowance | measured |
|---|---|---|
| cores (off core_lb 204 fF, on core_hb 331 fF at p3) | 200 fF | 321 fF |
| switched units off (bank_lb 148 fF, bank_hb 211 fF at p3) | 300 fF | 223 fF |
| varactor at vtune 0.9 V (216 fF at p3) | 90 fF | 76 fF |
| ports, buffer input and wiring (buffer 76 fF at p3) | 70 fF | 65 fF |
| C_min | 650 fF | 686 fF |

The cores exceed their allowance by 121 fF, partly paid by the banks, which came in 77 fF under theirs. C_min is 36 fF over the ladder, and the n² estimate of the top is 6.80 GHz, against 7.0 GHz planned. The transient on the `ends` bench gives 6.60 GHz at tt and 6.54 GHz at ss_hot, lower than the small-signal estimate because the class-C pair and the varactor add capacitance at full swing. The high-band top is met at every corner on the schematic, with 2% left for the drawn and extracted core against the plan's 8%.

## Frequency plan

From the `ends` bench of the sign-off run, schematic with estimated wire loads.

| setting | plan at tt | tt | worst corner |
|---|---|---|---|
| lb 15, hb 7, vtune 0.2 V (low-band bottom) | 3.0 GHz | 3.05 GHz | 3.17 GHz at ff_cold |
| hb 0, lb 0, vtune 0.9 V (high-band top) | 7.0 GHz | 6.60 GHz | 6.54 GHz at ss_hot |
| low-band top less high-band bottom | about 200 MHz | 310 MHz | 269 MHz at ss_cold |
