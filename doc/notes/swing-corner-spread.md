# swing spread over the corners

A class-C core that reaches its full swing is set by its tail current and the tank resistance, and both move the wrong way over the corners. At ff_cold the tank loses least, and the mirrors of the first bias carried about 10% more than at tt because the pmos copies see the 1.32 V supply. At ss_cold the same mirrors carried 25% less. With a fixed reference the ends bench (schematic, attempt 2 of slow-corner-gain.md) gave 0.69 V at lb 15 at ss_hot and 1.31 V at ff_cold, and 0.51 V and 0.87 V at hb 7. The 1.5 V device limit at ff_cold and the 0.5 V swing at the slow corners cannot both hold with that spread.

The reference now subtracts a trim current from the vbp diode. A pmos diode in series with a 19.6 kohm rppd draws (vdd - |vgs|)/R, which is largest at high supply, low resistance and fast, cold devices, and a half-width copy of it feeds vbp. The nmos that sinks vbp was widened from 25 uA to 39 uA, so vbp still carries 25 uA at tt. Every pmos copy of vbp follows: the core lines, the buffer and divider lines and the gate_bias replicas.

| corner | lb line before | lb line after |
|---|---|---|
| tt | 6.16 mA | 6.06 mA |
| ss_hot | 5.68 mA | 6.36 mA |
| ss_cold | 4.58 mA | 5.29 mA |
| ff_cold | 6.78 mA | 5.26 mA |

These are core_lb tail currents at the operating point from the bias_op block bench, schematic, with lb 15, before and after the trim (the tail line sizes were changed later, see tail-line-current.md). The trim costs 28 uA at tt and now stays on while en is low (see below).

## The trim and en

The trim leg was first switched off with en, to save its current while the IP is disabled. vbp then sat higher with en low, and every line copied from it started away from its operating point: vvar settled from 1.11 V to 0.88 V at tt over about 0.2 us after the en edge, so every 50 to 70 ns transient measured the varactor 0.12 to 0.17 V off its bias. The switch was removed and R1 goes straight to vss. R1 was lengthened from 38 to 40 um (20.6 kohm), because the switch's own resistance had been part of the leg. With it the tail currents stay within 1% of their previous values at tt and ss_hot and rise 1.8% at ff_cold. The bias_op block bench prints the shift of vvar and vmid between en high and en low (schematic).

| corner | vvar, en high | vvar shift with en low, before | after | vmid shift |
|---|---|---|---|---|
| tt | 0.888 V | +229 mV | 0.00 mV | 0 |
| ss_hot | 0.955 V | +50 mV | 0.00 mV | 0 |
| ss_cold | 0.907 V | +105 mV | 0.00 mV | 0 |
| ff_cold | 0.734 V | +485 mV | -0.01 mV | 0 |

The before column is build/work/tank/biasop_before_CORNER and the after column build/work/tank/bo_final_CORNER. The en-low current of the IP rises by the trim's 28 uA.

