# bias line noise

## Cause

Every bias line that reaches a gate facing the tank moves the frequency, and at 1 MHz from 4.4 GHz a line's noise S becomes phase noise L = K²S/(2 df²). In the first circuit vvar carried 147 nV/√Hz at tt at the varactor gates (bias_noise block bench, schematic, build/work/tank/bn_prev_tt), about -85 dBc/Hz at 0.57 GHz/V against the specification's -108. Most of it was vbp's own noise: each pmos leg of gate_bias copies vbp with a gain of about 5 from its gate to its line (gm of the leg times the line's 18 kohm), and vvar had no filter at all. The gate lines vg_hb and vg_lb carried 122 and 138 nV/√Hz from the same legs.

## Fix

- gate_bias takes its own copy of vbp through 200 kohm and 20 pF to vdd (corner 40 kHz). The legs of vg_lb and vg_hb are 1 um long for a quarter of their flicker noise, with widths that keep their currents.
- vvar and vmid each get 50 kohm and 10 pF after their divider. Neither carries current, so neither moves.
- vg_hb's replica source node is held by 10 pF (160 ns with R2), because only vbp sets it.
- The varactor gates are biased through 1.6 Mohm on a 10 pF node (doc/notes/varactor-sizing.md).

vbp could be filtered only after the reference trim stopped depending on en (doc/notes/bias-mirror-current.md). vg_lb moves by 70 mV at every mode step, so its line stays fast. A filter slow enough to help at 1 MHz (over 160 ns) would hold the off core's gates at the wrong bias through a mode step.

## Result

At tt on the schematic (build/work/tank/bn_final_tt) the varactor gates carry 1.23 nV/√Hz, nearly all of it the bias chain's own, vg_hb 39 nV/√Hz and vg_lb 62 nV/√Hz. doc/budget.md lists each term. The two gate lines are still 8 to 10 dB above their goal at tt, and the leg and replica devices are the next step.
