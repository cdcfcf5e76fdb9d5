# gate bias of the disabled core_lb

In mode 1 the outer ports carry 1/n of the inner swing, so the disabled core_lb sees the largest drain swing of any device. With a single-ended amplitude A at p1 and a gate coupling ratio c, its drain reaches vdd + A and its gate swings c A around the bias Vg. Gate to drain and gate to body stay within 1.5 V only while vdd - 1.5 + A (1 + c) <= Vg <= 1.5 - c A. The window closes at A (1 + 2c) = 3.0 - vdd, which is 1.3 V differential peak at p1 at ff_cold with c = 0.8.

The first gate_bias lifted vg_lb by about 0.2 V in mode 1. With the vbp trim in place the ends bench (schematic, attempt 8 of slow-corner-gain.md) showed gate to drain and gate to body both at 1.51 V at ff_cold, hb 0, and gate to body at 1.57 V at tt, hb 0, where vg_lb sat at 1.07 V. The window's centre is (vdd + A)/2, about 0.9 V at tt and 0.95 V at ff_cold for 0.7 V at p3, so the lift pushed the gate the wrong way.

The small pmos leg of the vg_lb replica now runs in mode 0 only, so vg_lb drops about 70 mV in mode 1, and the hb 0 line was lowered so that p3 stays near 0.75 V at tt and ff_cold. The ends bench then gave 1.453 V at ff_cold and 1.474 V at tt (attempt 10).
