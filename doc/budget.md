# Budget

## Current

Each core's tail steps with its own bank code. The currents at tt are below, and the vbp trim (doc/notes/swing-corner-spread.md) gives the slow corners more and ff_cold less. The high band's lines keep more of their current at fast devices and high supply (doc/notes/hb-swing-fast-hot.md).

| block | allowance | at tt |
|---|---|---|
| core_lb | 3.5 mA | 4.42 mA at lb 0 to 6.71 mA at lb 15 |
| core_hb | 7.0 mA at hb 7 | 3.24 mA at hb 0 to 6.83 mA at hb 7 |
| buffer | 2.5 mA | 2.34 mA |
| div2 | 4.0 mA | 3.63 mA |

The core figures are tail currents at the operating point from the bias_op block bench at tt (schematic). The buffer and div2 currents come from the divider bench at tt, schematic. The power row is judged by the `function` bench, which also runs the codes of the largest tail current (lb 15 in mode 0, hb 7 in mode 1). It read 17.3 mW at tt on the schematic against the specification's 20 mW. The sign-off figures on the extracted core are in the README.

## Capacitance at the high-band top

Measured by the block bench `benches/blocks/cmin.sp` at tt: mode 1, hb 0, lb 0, vtune 0.9 V, each contributor a biased copy driven differentially at 6.5 GHz. Values are per side at each block's own ports. The top comes from the two-node network: a copy of ind5 loaded with the measured capacitances at p1 and p3 (plus the 8 fF routing loads of tank.spice), taken where its reactance crosses zero. The n² referral used before read 6.51 GHz for the previous drawing, 1.3% above the two-node figure. Both columns are the extracted tank core: the previous drawing (build/work/tank/cmin_prev_tt) and this one (build/work/tank/cmin_v3_tt).

| contributor | node | previous drawing | this drawing |
|---|---|---|---|
| core_lb, off | p1 | 212 fF | 212 fF |
| core_lb, off, at 0.546 V a side | p1 | | 215 fF |
| bank_lb, all units off | p1 | 165 fF | 165 fF |
| core_hb, on | p3 | 420 fF | 420 fF |
| bank_hb, all units off | p3 | 302 fF | 302 fF |
| varactor at 0.9 V | p3 | 146 fF | 331 fF |
| buffer input | p3 | 72 fF | 72 fF |
| two-node top at tt | | 6.43 GHz | 6.13 GHz |

The row at 0.546 V is core_lb's fundamental capacitance under the largest swing that the high band may put on p1 (0.65 V differential peak at p3), which keeps A(1 + c) at 0.98 V. Its tail node is pumped to 0.69 V there, and its channel still inverts on the peaks, so holding the bound removes the stress but not the load.

On the core bench (`signoff sim signoff/tankcore.toml core`, extracted, bias at its operating point) the top is 6.166 GHz at tt and 6.093 GHz at ss_hot (build/work/tank/core_tt, core_sshot), against 6.369 and 6.327 GHz for the previous drawing. At the top a femtofarad at p1 weighs as much as 2.2 fF at p3, and 1 fF at p1 moves the top by about 3.6 MHz.

## Ladder

The ladder below is referred to p1 with that weight. It starts from the previous drawing's top at ss_hot in its sign-off run (6.327 GHz), 169 MHz or about 47 fF short of 6.496 GHz, which is 1.5% above the specification's 6.4 GHz.

| item | at its node | referred to p1 | source |
|---|---|---|---|
| needed from the previous drawing | | 47 fF | top at ss_hot |
| varactor channel at 0.4 um (overlap and depletion) | +77 fF at p3 | +35 fF | schematic, 193 against 116 fF |
| varactor coupling, 10 pF bottom plates | +71 fF at p3 | +32 fF | extracted |
| varactor gate bars, interleave and wiring | +37 fF at p3 | +17 fF | extracted |
| via arrays on every RF path of the banks and cores | | +15 fF | estimate: about 2 fF a path side at each bit's switch node and at the dp risers |
| bank pull-downs, a pair a bit | | +11 fF | estimate: about 2 fF of drain junction and overlap a bit side |
| dummy units at the array edges | | +5 fF | estimate |
| total to be cut | | 162 fF | |
| core_lb in mode 1 | | at most 113 fF | the 100 MHz of band overlap at 1.35 MHz a femtofarad |
| inner inductance | | about 0 | lb_bottom keeps 2.3% at ff_cold (3.126 GHz), so the trim has no room |

The ladder does not close. Even a mode-1 cut of the whole allowed 113 fF leaves 49 fF, and no cut of core_lb's load has been found that keeps its loop gain: its 215 fF at p1 is mostly the coupling capacitor in series with the other gate and the Miller part of the drain overlap, and only a lower coupling ratio c reduces both. The varactor lines are the price of the loss allowance and the 10 dB rule for the bias chain (doc/notes/varactor-sizing.md). The other cuts left are an rhigh bias chain that allows 7 pF of coupling (about 10 fF referred), a narrower buffer input and a higher bank_hb on/off ratio.

## Noise of the bias lines

Every line that reaches a gate facing the tank is a frequency-modulation term, L = K²S/(2 df²) at 1 MHz from 4.4 GHz. S comes from the `bias_noise` block bench (schematic, mode 1, en high, vtune 0.55 V, varactor and cores on their lines). K is 0.57 GHz/V at the varactor gates, and for the other lines it is scaled from it by the capacitance that each line moves at the tank node (core_hb 0.052 pF/V at p3, core_lb 0.018 pF/V at p1, the two banks 0.066 pF/V at p3 together, against the varactor's 0.69 pF/V mean), which gives 0.042, 0.031 and 0.054 GHz/V. The tank's white term is -117 dBc/Hz at tt and -116 at ss_hot, so each term should stay under -127 and -126. The first columns are the previous circuit with its 1.5 um varactor (build/work/tank/bn_prev_tt, bn_prev_ss_hot) and the second this one (build/work/tank/bn_final_tt, bn_final_ss_hot). The varactor's own terms are told apart by a second varactor on a noiseless copy of vvar.

| term | node | tt, before | tt, now | ss_hot, before | ss_hot, now |
|---|---|---|---|---|---|
| vvar mirror | varactor gates | -84.6 dBc/Hz | -140.3 dBc/Hz | -91.3 dBc/Hz | under -140 dBc/Hz |
| varactor bias resistance | varactor gates | -108.7 dBc/Hz | -126.3 dBc/Hz | -107.0 dBc/Hz | -126.2 dBc/Hz |
| vg_hb line | core_hb gates | -108.9 dBc/Hz | -118.6 dBc/Hz | -119.3 dBc/Hz | -123.2 dBc/Hz |
| vg_lb line | core_lb gates | -110.3 dBc/Hz | -117.2 dBc/Hz | -119.1 dBc/Hz | -122.9 dBc/Hz |
| core gate resistors, 9.9 kohm, from their thermal noise | core_hb gates | -131.4 dBc/Hz | -131.4 dBc/Hz | -130.2 dBc/Hz | -130.2 dBc/Hz |
| vmid | bank switch nodes | -126.3 dBc/Hz | -130.2 dBc/Hz | -124.6 dBc/Hz | -130.2 dBc/Hz |

vvar, vmid and the copy of vbp that feeds gate_bias are filtered, because nothing moves them during a run: vbp no longer depends on en, and vvar and vmid carry no current. The gate lines are not filtered, because the mode steps move vg_lb. vg_hb's replica source is held by 10 pF, which nothing but vbp moves, and its mirror legs are 1 um long. The two gate lines are still 8 to 10 dB over their goal at tt, where the mirror legs' flicker noise and the replica's own dominate. A replica four times as wide at the same current takes vg_hb from 39 to 35 nV/√Hz at tt (build/work/tank/bn_rep4) but lowers its bias by about 85 mV, so the replicas were left as they are until the class-C bias is reworked. With every term counted the estimate is -112.5 dBc/Hz at tt and -114.1 at ss_hot, against -84.5 and -91.2 before. The bank hold resistors were not estimated here.

## Frequency plan

From the `ends` bench, schematic of attempt 10 in doc/notes/slow-corner-gain.md, without wire-load estimates in the drawn cells.

| setting | plan at tt | tt | worst corner |
|---|---|---|---|
| lb 15, hb 7, vtune 0.2 V (low-band bottom) | 3.0 GHz | 3.04 GHz | 3.171 GHz at ff_cold |
| hb 0, lb 0, vtune 0.9 V (high-band top) | 7.0 GHz | 7.08 GHz | 7.05 GHz at ss_hot |
| low-band top less high-band bottom | about 200 MHz | 306 MHz | 292 MHz at ss_hot |

Before the core was drawn, the same bench with the estimated wire loads gave 6.62 GHz at ss_hot at the top (attempt 8), 3.5% above 6.4 GHz.
