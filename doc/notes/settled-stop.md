# Settled stop of the oscillating benches

The ends, function and core benches judge only the settled tank, so each transient starts near its swing and stops once the tank and its lines hold. At the operating point with en high, a dc current through the spiral across the active ports (param start in benches/pins.spice, 24 to 37 mA by end) steps off in 10 ps and leaves the tank near its swing, in place of a growth from the seeded noise. From 12 ns on, every 2 ns, the deck compares two windows of 4 ns: the tank's peak within 0.2%, its period over four cycles within 0.02%, and the mean of the active gate line, the active tail line and vvar within 0.5 mV. The run stops at the first check that holds, at 35 ns at the latest, or at 20 ns when the tank is still under 20 mV. tidetank.post then judges the last 20 cycles again with its own settled test, so a stop that comes too early gives failing figures, never a passing one. The divider bench does the same on its output from 26 ns, after its drive has grown.

At tt on the extracted core the ends bench stops at 14, 16, 20 and 28 ns and prints the same figures as the 35 ns run within 0.2% of swing and 2e-5 of frequency (build/work/ends-base against build/work/ends-start). reltol 1e-3 gave the same number of time points, since the 2 ps largest step sets them, and a 3 ps step moved hb_high by 0.24%, so neither was taken.

## Failure

The first form compared two windows of 2 ns from 8 ns on. In the clean-clone CI run at ss_cold the low-band ends held at 8 ns (build/signoff/tidetank/spec/ends/ss_cold of that run), but the 20 cycles that the post step judges reach back about 6.7 ns at 3 GHz, into the first nanoseconds where the started tank was still falling from 1.10 to 0.93 V. The post step read the two halves 2.5% apart and printed failing figures for lb_low. The windows are now 4 ns each, so together they hold the judged cycles, and the first check is at 12 ns.
