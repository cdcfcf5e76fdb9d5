# Bias lines settling in the transients

The oscillating benches started from an operating point with en low. There vvar sits at 1.11 V, against 0.88 V with en high, and it settles with a time constant of about 0.2 us, so every 50 to 70 ns transient measured the varactor 0.12 to 0.17 V off its steady bias. The settled test looked at the swing alone, while the frequency at vtune 0.9 V still rose by up to 0.45% per 10 ns at ff_cold. hb_top, core_top and band_overlap were therefore judged on frequencies that had not settled, and mid-vtune frequencies read about 1.5% low.

## Fix

Every bench except start-up now sets `held=1` (benches/pins.spice), which holds en high at the operating point, so every bias line starts at its steady value and the seeded kick starts the tank. The start-up bench still counts from the en edge. A figure is taken only when two windows of ten cycles agree within 1% in swing and within 0.1% in frequency (`measure.settled`), and the ends, function and core benches print the slope of vvar, vmid, the active gate line and the active tail line over the judged window in mV/ns.

With en held, each end settles by about 20 ns, so the ends, function and core transients stop at 35 ns instead of 70 ns. In `signoff sim signoff/tidetank.toml ends` (tank core extracted, build/work/settle/ends70 at tt and ss_hot with 70 ns, ends35 at ss_cold and ff_cold with 35 ns), every bias slope over the judged window stays within 0.08 mV/ns, and the top reads 6.460 GHz at tt, 6.343 GHz at ss_hot, 6.414 GHz at ss_cold and 6.536 GHz at ff_cold, against 6.369, 6.327, 6.409 and 6.416 GHz from the unsettled runs.
