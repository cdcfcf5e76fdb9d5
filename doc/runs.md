# Run records

Figures here come from the schematic with estimated wire loads. Each run was made by `tools/spicerun` (one ngspice thread) or by the make target named.

## CPU time of one run

User CPU time from `/usr/bin/time`, one run of each bench at the corner given.

| bench | corner | what it simulates | CPU time |
|---|---|---|---|
| ends | tt | four transients of 60 ns | 236 s |
| function | tt | four transients of 40 ns | 153 s |
| startup | ss_cold, one mismatch sample | two transients of 50 ns | 92 s |
| divider | ss_hot | one transient of 12 ns | 7.6 s |
| blocks/currents | tt | two transients of 30 ns | 60 s |
| blocks/loopgain | tt | two ac sweeps | 1.1 s |
| blocks/cmin | tt | one ac sweep | 0.7 s |
| blocks/kick_noise | tt | one .noise point | 0.4 s |
| blocks/bank | tt | ac sweeps of both banks | 0.4 s |
| blocks/varactor_cv | tt | ac sweeps over vtune | 0.2 s |
| blocks/ind5_q | tt | one ac sweep | 0.1 s |

A whole sign-off run therefore takes about 4 x 236 + 4 x 153 + 12 x 92 + 8 s, or 45 CPU minutes, before the planted fault reruns `function` at tt. One whole `signoff run signoff/tidetank.toml` of this design took 57.5 CPU minutes and 11.1 minutes of wall time on 8 cores (`time`, fault included). A whole `.ci/run` on a clean clone with an empty HOME took 624 s of wall time on 8 cores (its own last line).

## Repeatable start and failing figures

`make repeat` runs the start-up bench twice at ss_cold on the same mismatch sample (seed 3) and compares the printed figures, and `make dead` runs the ends bench with en held low, so that no tail conducts.

| run | design | figures |
|---|---|---|
| make repeat, ss_cold, seed 3, first and second run | stepped tails | lb_ns 20.138, lb_end_v 0.5299, hb_ns 30.917, hb_end_v 0.4313 in both runs; `cmp` found the two outputs identical |
| make dead, tt | stepped tails | every figure at its failing value: swings 0 V, lb_low_ghz 99, hb_high_ghz 0, band_overlap_mhz -99999, hb_high_ratio 0, device_max_v 99 |
