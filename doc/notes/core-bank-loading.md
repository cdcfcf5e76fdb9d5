# core loop gain with the bank schematics

The cores were sized against ind5 with a lossless ladder stand-in, where they reach a loop gain of 1.67 (core_lb) and 1.84 (core_hb) at ss_hot. A first run with the bank_lb and bank_hb schematics in place of the stand-in banks, the varactor still a lossless stand-in, raised the load conductance at lb 15 from 3.2 mS to 5.5 mS at tt and 7.3 mS at ss_hot. The loop gain fell to 1.09 and 0.72 for core_lb and to 1.25 and 0.87 for core_hb at tt and ss_hot.

The low-band bank at lb 15 then has a Q near 8 at tt and 4.5 at ss_hot at 3 GHz, well below the Q of 20 at 3 GHz that the on/off ratio of 10 allows. The cores cannot start at ss_hot with that bank. The bank switch resistance must come down, or the core current and size must grow, before the loop gain limit can be met.

The banks were then resized (see bank-switch-sizing.md) and the stand-in was retired: benches/blocks/loopgain.sp now loads each core with the tank itself (ind5, both banks and the varactor at the code), the buffer with its divider, and the other core disabled. With those loads the loop gain is 1.63 (core_lb, lb 15) and 1.46 (core_hb, hb 7) at tt, and 1.13 and 1.07 at ss_hot, against the 1.6 that the ss_hot corner needs. The low codes started at ss_hot, but slowly, and did not settle within the 40 ns that the ends bench then ran. With the tails stepped by the bank code and raised at the low codes (slow-corner-gain.md) the same bench gives 1.88 and 1.63 at tt and 1.29 and 1.19 at ss_hot.
