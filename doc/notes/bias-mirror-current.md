# bias mirror current and line settling

The reference is a 5 um by 0.5 um sg13_lv_nmos diode carrying the 50 uA of iref. Each tail is a whole number of 5 um fingers of the same length. The reference sits at 0.44 V at tt while the core tails sit near 0.37 V, so channel-length modulation at 0.5 um gives about 4% less current at the operating point than the width ratio. The ratios were kept.

The first bias switched every tail gate line from the reference node through a transmission gate. In the first whole-IP run the lines reached only 0.02 V 3 ns after en and 0.29 V after 10 ns, and no core oscillated within 30 ns. About 6 pF of tail gate hung on the reference node, which iref alone charges at 8 mV/ns.

Each line now has its own diode, 10 um by 0.5 um, fed with 100 uA from a pmos copy of vbp through a pmos switch, and is pulled to vss when off. The current density is that of the reference, so the tail ratios stay as they were in units of 5 um. A line reaches its level in about 10 ns at tt, and start-up at tt was then 18 ns (low band) and 24 ns (high band) from the en edge (startup bench, tt, before the tails were stepped and raised; 11.6 ns and 16.6 ns after). The lines add about 300 uA in either mode. The core lines were later given legs switched by the bank bits (see slow-corner-gain.md), so their current runs from 80 to 100 uA (core_lb) and 62.5 to 100 uA (core_hb).
