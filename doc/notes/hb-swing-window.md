# high-band swing window and the off core_lb

## Where the stress came from

With the redrawn banks and the 0.4 um varactor the high band lost less at the fast corner, and the ends bench at ff_cold (extracted core) judged device_voltage at 1.526 V. The largest voltage was gate to drain of the disabled core_lb pair in mode 1 at hb 7 (hb_low end), where p3 swung 0.862 V differential peak. In mode 0 the largest was 1.452 V (core_lb gate to drain at lb 15), and no bank switch or varactor device came within 0.15 V of the limit.

The hb 7 swing rose far more from ss_hot to ff_cold than the line current fell, because the on bank_hb switches set most of the tank loss at hb 7 and their resistance falls at the fast corner. With a single trimmed reference the hb 7 line read 95.5 uA at ss_hot and 80.1 uA at ff_cold, and the swing was 0.665 V and 0.862 V. At hb 0 the spread was small (0.707 V and 0.685 V).

## Fix

The core_hb code legs now copy vbq, a second pmos diode fed from iref (6.75 um nmos) less a copy of the trim current (8.75 um pmos on the trim node). Its trim share is about twice that of vbp, so the leg current falls much faster toward high supply and fast devices than the base current does. The legs were narrowed to 0.9 of their width and the line base from 32 um to 27 um. The line currents at the operating point (hb 7 line diode, schematic of bias) are:

| corner | hb 0 before | hb 0 after | hb 7 before | hb 7 after |
|---|---|---|---|---|
| tt | 40.0 uA | 34.1 uA | 89.0 uA | 77.9 uA |
| ss_cold | 38.9 uA | 33.1 uA | 85.9 uA | 90.2 uA |
| ss_hot | 43.1 uA | 36.7 uA | 95.5 uA | 94.7 uA |
| ff_cold | 36.0 uA | 30.7 uA | 80.1 uA | 53.5 uA |

## Result

Differential peak at p3 from the ends bench on the extracted core (`signoff sim signoff/tidetank.toml ends --corner CORNER`). The before columns are build/work/top/base_tt, base_ss_cold and the merge trial at ss_hot and ff_cold, the after columns build/work/top/ends1_CORNER.

| corner | hb 7 before | hb 7 after | hb 0 before | hb 0 after | device_voltage after |
|---|---|---|---|---|---|
| tt | 0.817 V | 0.713 V | 0.738 V | 0.634 V | 1.421 V |
| ss_cold | 0.674 V | not run | 0.663 V | not run | 1.388 V before |
| ss_hot | 0.665 V | 0.658 V | 0.707 V | 0.622 V | 1.333 V |
| ff_cold | 0.862 V | 0.536 V | 0.685 V | 0.570 V | 1.452 V |

device_voltage is met at ff_cold again (1.452 V, core_lb gate to drain at lb 15 in mode 0). The mode-1 stress of the off core_lb fell to 1.34 V at ff_cold. The loopgain block bench at ss_hot gives 1.536 and 1.563 (build/work/top/loop1), against 1.536 and 1.571 before, and start-up at ss_cold over two samples takes 12.2 to 13.6 ns and 18.1 to 18.2 ns (build/work/top/start1).

The window of 0.5 to 0.65 V is held at hb 0 at every corner run and at hb 7 at ff_cold. It is missed at hb 7 at tt (0.713 V) and, by 8 mV, at ss_hot. The tank at hb 7 has more resistance at tt and ss_cold than at ss_hot for the same current, while both trims follow the supply and the pmos threshold, so no choice of trim share holds tt, ss_cold and ss_hot inside the window together. Cutting the hb 7 current at ss_hot also costs loop gain, which is already short of its limit there. The line needs a term that follows the bank switch resistance (an nmos with its gate at vdd), which was not tried.
