# Budget

## Current

Each core's tail line steps with its own bank code. At tt the lines are sized for the currents below, and the vbp trim (doc/notes/swing-corner-spread.md) gives the slow corners more and ff_cold less.

| block | allowance | at tt |
|---|---|---|
| core_lb | 3.5 mA | 4.7 mA at lb 0 to 7.2 mA at lb 15 |
| core_hb | 7.0 mA at hb 7 | 3.4 mA at hb 0 to 7.6 mA at hb 7 |
| buffer | 2.5 mA | 2.34 mA |
| div2 | 4.0 mA | 3.63 mA |

The core figures are the line sizes (bias cell comments), which the bias_op block bench reproduces within 3% at the operating point (128 uA on the lb 15 line and 88 uA on the hb 7 line at tt). The buffer and div2 currents come from the divider bench at tt, schematic. The power row is judged by the `function` bench, which also runs the codes of the largest tail current (lb 15 in mode 0, hb 7 in mode 1). It read 17.3 mW at tt on the schematic against the specification's 20 mW. The sign-off figures on the extracted core are in the README.

## Capacitance at the high-band top

Measured by the block bench `benches/blocks/cmin.sp` at tt: mode 1, hb 0, lb 0, vtune 0.9 V, each contributor a biased copy driven differentially at 6.5 GHz. Values are per side at each block's own ports, and the totals are referred to p1 with n = 0.595. The schematic column has no wire-load estimates in the drawn cells. The extracted column simulates the drawn cells of this revision from their merged extraction (build/work/layout2/cmin_x, with the same schematics).

| contributor | allowance, referred | schematic | extracted layout |
|---|---|---|---|
| core_lb, off, at p1 | | 164 fF | 212 fF |
| core_hb, on, at p3 | | 343 fF | 420 fF |
| cores, referred | 200 fF | 286 fF | 361 fF |
| bank_lb, all units off, at p1 | | 120 fF | 165 fF |
| bank_hb, all units off, at p3 | | 236 fF | 302 fF |
| switched units off, referred | 300 fF | 204 fF | 272 fF |
| varactor at 0.9 V, at p3 | | 116 fF | 146 fF |
| varactor, referred | 90 fF | 41 fF | 52 fF |
| ports, buffer input and wiring outside the core, referred | 70 fF | 64 fF | 64 fF |
| C_min | 650 fF | 594 fF | 748 fF |
| small-signal top from n^2 | 7.0 GHz | 7.31 GHz | 6.51 GHz |

The drawn core adds 154 fF referred to p1. The first drawing added 341 fF, mostly first-metal coupling between the interleaved source and drain fingers of the bank switches and from the pair drains to the tail. The redraw contacts each finger on one end only, so those nodes no longer run side by side. What is left is mostly the per-finger device models, which carry more junction and fringe capacitance than the schematic's multi-finger devices, and the MIM bottom plates, which the cap_cmim model leaves out (doc/notes/layout-parasitics.md). On the schematic the ladder closes at both ends. On the extracted core the high-band top stays just below 6.4 GHz, while the low-band bottom gains margin.

## Frequency plan

From the `ends` bench, schematic of attempt 10 in doc/notes/slow-corner-gain.md, without wire-load estimates in the drawn cells.

| setting | plan at tt | tt | worst corner |
|---|---|---|---|
| lb 15, hb 7, vtune 0.2 V (low-band bottom) | 3.0 GHz | 3.04 GHz | 3.171 GHz at ff_cold |
| hb 0, lb 0, vtune 0.9 V (high-band top) | 7.0 GHz | 7.08 GHz | 7.05 GHz at ss_hot |
| low-band top less high-band bottom | about 200 MHz | 306 MHz | 292 MHz at ss_hot |

Before the core was drawn, the same bench with the estimated wire loads gave 6.62 GHz at ss_hot at the top (attempt 8), 3.5% above 6.4 GHz.
