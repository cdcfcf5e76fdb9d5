# core_hb swing at hb 7

core_hb drives the inner ports, where the tank resistance is about n^2 = 0.36 of that at p1. An early 100 um pair with 870 fF coupling capacitors gave 0.48 V differential peak at p3 at ss_hot, hb 7, and was widened to 140 um. With the banks, buffer and divider in place the first circuit settled at 0.40 V at ss_hot (ends bench). The review of that circuit showed that the pair never cut off and ran in class A with a loop gain of 1.19, and the loss bench (benches/blocks/loss.sp) showed where the load came from. The fix is recorded in slow-corner-gain.md (attempts 6 to 10). On the schematic of attempt 10 the ends bench gives 0.626 V at ss_hot and 0.617 V at ss_cold at hb 7.
