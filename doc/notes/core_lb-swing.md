# low-band swing and the divider

The first whole-IP run at tt oscillated in the low band at lb 8 with only 0.30 V differential peak at p1, and the divider counted 1.2 tank cycles per output cycle (function bench). The inner ports carry 0.6 of the outer swing, so the buffer saw 0.18 V and div2 ran near its own free-running frequency instead of dividing.

The tank at lb 8, hb 7 measured 217 ohm differential at 3.6 GHz, so the 64 um pair had a small-signal loop gain of about 1.3 and its swing was limited by gm, not by its tail current. The pair was widened to 96 um, and later narrowed to 80 um with a larger tail current when its off capacitance was found to cost the high-band top (core-capacitance.md). On the schematic of attempt 10 of slow-corner-gain.md the function bench gives 1.03 V at lb 8 at tt and 0.81 V at ss_hot, and the divider counts 2 at both. The divider's own start fault is described in divider-free-running.md.
