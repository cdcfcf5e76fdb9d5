# low-band swing and the divider

The first whole-IP run at tt oscillated in the low band at lb 8 with only 0.30 V differential peak at p1, and the divider counted 1.2 tank cycles per output cycle. The inner ports carry 0.6 of the outer swing, so the buffer saw 0.18 V and div2 ran near its own free-running frequency instead of dividing.

The tank at lb 8, hb 7 measured 217 ohm differential at 3.6 GHz (ind5 alone 434 ohm, the on units of both banks most of the rest), so the 64 um pair had a small-signal loop gain of about 1.3 and its swing was limited by gm, not by its tail current. The pair was widened to 96 um and its tail raised to 4.5 mA. The low-band swing at lb 8 is now 0.53 V and the divider counts 2 (function bench, tt). The off core_lb adds about 50 fF more at p1, which the high-band top pays for.
