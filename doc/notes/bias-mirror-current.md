# bias mirror current at the tail voltage

The reference is a 5 um by 0.5 um sg13_lv_nmos diode carrying the 50 uA of iref. Each tail is a whole number of 5 um fingers of the same length (70 for core_lb, 140 for core_hb). The reference sits at 0.44 V at tt while the core tails sit near 0.37 V, so channel-length modulation at 0.5 um gives 3.36 mA and 6.73 mA at the operating point instead of 3.5 mA and 7 mA. At ss_cold the tails carry 3.07 mA and 6.16 mA.

The ratios were kept. The currents follow the tail voltage, which the gate bias sets (see gate_bias-headroom.md).

The tail gate lines are switched from the reference node through transmission gates. When a line is enabled, its gate capacitance (about 1 pF on vb_lb and 2 pF on vb_hb) is charged from iref alone until the reference diode turns on again, which takes several nanoseconds. This has not yet been simulated against the start-up limit.
