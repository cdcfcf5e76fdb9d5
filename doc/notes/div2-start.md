# div2 start in the testbench

The master-slave loop is exactly symmetric in the schematic, so a transient that starts from the operating point stays metastable and the outputs never separate. The first divider run printed a differential output swing of about 1e-14 V for that reason.

The divider testbench therefore sets an initial condition of 0.2 V between div_p and div_n. This only picks the starting state and is released after the operating point. In silicon, mismatch and noise start the loop.

A measure that sees only residual ripple can still report a ratio near 2, so the ratio is taken from crossings of the output at +0.1 V differential. With no toggling output that measure fails and the printed ratio stays at 0.

The whole-IP benches start the divider the same way: benches/pins.spice sets 0.2 V between div_p and div_n at the operating point. Without it the divider stayed at 1e-14 V while the tank oscillated.
