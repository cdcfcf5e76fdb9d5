# loop gain bench

benches/blocks/loopgain.sp drives the core under test at its drain ports with a differential AC source, so its gates see the tank voltage through their own coupling capacitors and gate resistors. The loop is broken between the pair's drain current and the tank. The load (ind5, the banks at the code, the varactor and the other core disabled) is driven the same way in a separate copy. The loop gain is the core's negative conductance over the load conductance, and its phase crosses zero where the total susceptance of core and load is zero, which is the small-signal oscillation frequency.

The first run reported a negative high-band gain. The mode pin was switched with the supply value read from the AC plot, where v(vdd) is zero, so core_hb stayed off. The supply is now read from the operating point into a variable before the first AC run.
