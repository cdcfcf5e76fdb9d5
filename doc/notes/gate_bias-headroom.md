# gate_bias headroom at the low supply

The class-C gate bias is a diode-connected replica with its source on an rppd, fed by a pmos copy of vbp. The replica runs at the pair's current density, so the tail voltage at start-up equals the drop across the rppd.

With 1 um long pmos sources the gate bias reached only 0.94 V at ss_hot, because the gate sits within about 0.15 V of the 1.08 V supply and the pmos left saturation. The tail of core_lb was then at 0.29 V with 0.06 V above its saturation voltage. The pmos sources were shortened to 0.5 um and doubled in width, which moved the tail to 0.32 V.

| corner | tail_lb | tail_lb less vdsat | tail_hb | tail_hb less vdsat |
|---|---|---|---|---|
| tt | 0.37 V | 0.19 V | 0.37 V | 0.19 V |
| ss_hot | 0.32 V | 0.09 V | 0.33 V | 0.09 V |
| ss_cold | 0.28 V | 0.13 V | 0.28 V | 0.13 V |
| ff_cold | 0.38 V | 0.23 V | 0.38 V | 0.23 V |

These come from benches/blocks/bias_op.sp at the operating point, from the schematic with estimated wire loads. The tail drain-source voltage keeps at least 0.15 V at every corner, but the margin above the saturation voltage is below 0.15 V at ss_hot and ss_cold. A higher rppd drop does not help there, because the gate bias is already limited by the supply.
