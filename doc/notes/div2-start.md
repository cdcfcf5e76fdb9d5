# div2 start in the testbench

The master-slave loop is exactly symmetric in the schematic, so a transient that starts from the operating point stays metastable and the outputs never separate. The first divider run printed a differential output swing of about 1e-14 V for that reason.

The first divider testbench set an initial condition of 0.2 V between div_p and div_n and drove the buffer at full amplitude from t = 0. That start hid a fault. In the whole IP at ss_hot the clock grows with the tank over about 20 ns, and the divider was already running at its own rate before the clock was large enough to take it over (see the note on the free-running divider).

The divider testbench therefore has no initial condition. The seeded start-up noise current that the oscillating benches use is applied between div_p and div_n for the whole run, and the drive grows linearly from zero to its full amplitude over 20 ns through the 150 ohm source. The ratio and the swing are taken over the last 20 output cycles, after the ramp.

A measure that sees only residual ripple can still report a ratio near 2, so the ratio is taken from crossings of the output and is only reported above a least output swing. With no toggling output the printed ratio stays at 0.

The whole-IP benches start the divider from 0.2 V between div_p and div_n at the operating point (benches/pins.spice). Without it the divider stayed at 1e-14 V while the tank oscillated, because the start-up noise is applied at the tank ports only.
