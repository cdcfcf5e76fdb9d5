# Model

tidetank/model.py predicts the frequency of every code, the tank swing and the phase noise at 4.4 GHz from block simulations made at the corner it runs at. It is the command bench `model` of signoff/tidetank.toml, which lists the blocks it simulates in its `cell` key, so the five drawn cells come from their merged extraction and the rest from their schematics. Each deck it writes includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs in $SIGNOFF_DIR and writes its results to files there, which the Python reads. A failed simulation, a missing file or a file that cannot be read stops the bench with a non-zero exit.

## Tank network

The tank is a network of two nodes, p1 and p3, in half-circuit terms. The spiral is ind5 with the routing loads of spice/tank.spice, and its 2 by 2 half-circuit admittance Y_s(f) is twice the inverse of the differential impedance matrix that an ac run gives with a current driven into each path (ct on vdd). Its susceptance is written as an inverse inductance,

    Gamma(f) = -2 pi f Im Y_s(f),

which holds the spiral's own port capacitance as a negative term and the skin branches' inductance at f. Every other block adds its half-circuit admittance Y = G + j 2 pi f C at its own node, measured on its own ports, driven differentially about vdd. The frequency is the lowest root of the eigenproblem

    (2 pi f)^2 = eig(C^-1 Gamma(f)),   C = diag(C1, C3),

iterated until f holds within 1 ppm, with every block read at that f. The eigenvector v gives the ratio of the swings at p1 and p3.

The parallel conductance at the active port a and the loaded Q come from the modal admittance of the tank without the active core,

    Y_m(f) = v^T (Y_s(f) + diag(Y1, Y3)) v / v_a^2,   G = Re Y_m,   Q = (2 pi f / 2G) dIm Y_m / d(2 pi f).

## Inputs

| input | deck | analysis |
|---|---|---|
| ind5 impedance matrix | blocks.sp | ac, 2.5 to 8.5 GHz in 100 MHz steps |
| bank_lb at every code, bank_hb at every code, each held bank | blocks.sp | ac, vmid from the setting's bias |
| buffer with its div2 load | blocks.sp | ac |
| varactor at vtune 0.2 to 0.9 V (small-signal) | blocks.sp | ac |
| both cores at every code of both modes, their dc currents and every bias line | blocks.sp | op and ac, with bias and gate_bias of that setting |
| active core of every code, each idle core, varactor at every vtune | large.sp | transient, sine drive stepping in peak |
| noise of each bias line and gate from 100 kHz to 10 MHz, active core noise at 4.4 GHz | noise.sp | .noise with each device's contribution |
| capacitance against each line's dc value | noise.sp, large.sp | ac with the line stepped by 10 mV, and the large-signal varactor with vvar 20 mV higher |
| transistor frequency and swing at vtune 0.55 V (tt only) | agree0_11ns.sp, agree1_11ns.sp, and agree*_22ns.sp for codes not settled at 11 ns | transient |

Each setting has its own copy of bias and gate_bias with en high and its mode and bank code at the pins, so the tail currents, vg_lb, vg_hb, vmid and vvar are those of that setting. The cores are measured on their own ports from that copy.

## Large-signal capacitance and swing

The cores and the varactor are taken at the predicted swing. large.sp drives each of them differentially about vdd with a sine at its setting's frequency (the active core of each code at its own small-signal frequency at vtune 0.55 V, the idle cores and the varactor at the mean of their mode) whose differential peak at the active port steps through 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.5 V. Each level lasts 0.6 ns, and the fundamental of the current over the whole cycles of its last 0.3 ns gives G and C at that level. Within a level the figures hold within 1% after 0.2 ns, because the tail node settles within a few hundred picoseconds. Each drive at p3 or p1 other than the active port is scaled by the mean swing ratio of its mode. The bias of each core comes from dc sources at its setting's operating point, with its own gate_bias for the gate bias and the tail capacitors.

The swing A at the active port is where the active core's large-signal conductance meets the tank's loss, -Re Y_core(A) = G. The swing and the frequency are solved together, with half steps in A, because each sets the capacitance that the other sees. A core whose conductance is below the loss at 0.2 V gives 0 V.

## Figures

| figure | definition |
|---|---|
| lb_code_overlap_mhz, hb_code_overlap_mhz | least over adjacent codes k, k + 1 of f(k + 1, 0.9 V) - f(k, 0.2 V), every carry included |
| lb_low_ghz, lb_high_ghz, hb_low_ghz, hb_high_ghz | the ladder ends (lb 15 at 0.2 V, lb 0 at 0.9 V, hb 7 at 0.2 V, hb 0 at 0.9 V) |
| lb_low_swing_v and the other end swings | predicted differential peak at the active port at those ends |
| hb_top_small_signal_ghz | hb 0 at 0.9 V with every block at its small-signal value |
| pn_4g4_dbc | worse of pn_lb_4g4_dbc and pn_hb_4g4_dbc, the modes that reach 4.4 GHz; 99 when neither does |
| pn_white_dbc, pn_fm_*_dbc | terms of pn_4g4_dbc, with their sensitivities pn_k_* and densities pn_s_* |
| fomt_dbc, core_power_mw | at tt: pn_4g4_dbc - 20 log10(f0 / df x 66.7 / 10) + 10 log10(P / 1 mW), P the active core's supply power at that setting |
| freq_error_pct, swing_error_pct | at tt: largest error of the model against the transients over the 24 codes at vtune 0.55 V |
| model_*_ghz, tran_*_ghz | at tt: the model and the transients at each code, vtune 0.55 V |

A mode reaches 4.4 GHz when one of its codes does between vtune 0.2 and 0.9 V. Its phase noise is estimated at the code that reaches 4.4 GHz nearest vtune 0.55 V, at the vtune where it does.

## Phase noise

Phase noise is an estimate. The white term is Leeson's,

    L_white = 10 log10[(2 F k T / P_s) (f0 / (2 Q df))^2],

with f0 = 4.4 GHz, df = 1 MHz, Q and G from the network at that setting, P_s = A^2 G_d / 2 with the differential conductance G_d = G / 2, and F = 1 + S_core / (4 k T G_d). S_core is the density of (i_p - i_n) / 2, the active core's differential short-circuit noise current, from .noise at 4.4 GHz with its drains on vdd at its operating point. The core is therefore linearised at its dc point, not weighted by its conduction over the cycle.

Every bias line and every resistor that reaches a gate facing the tank adds frequency modulation,

    L_fm = 10 log10[K^2 S^2 / (2 df^2)],

with S the density at 1 MHz from .noise of the setting's bias and blocks at the node that the line feeds (at the gates for a line that feeds gates, so their own filter counts), and K the tank's sensitivity to that line.

| term | S at 1 MHz | K |
|---|---|---|
| pn_fm_vvar_dbc | varactor gate, all but its own gate resistors | the model re-solved with the large-signal varactor measured at vvar + 20 mV |
| pn_fm_varactor_rp_dbc, pn_fm_varactor_rn_dbc | varactor gate, its own gate resistors | half that of vvar |
| pn_fm_vg_lb_dbc, pn_fm_vg_hb_dbc | core gates, all but their own gate resistors | df/dC at the core's node times its small-signal dC/dvg |
| pn_fm_core_lb_rp_dbc and the other core gate resistors | core gate, its own gate resistor | half that of vg |
| pn_fm_vmid_dbc | vmid | df/dC1 dC_bank_lb/dvmid + df/dC3 dC_bank_hb/dvmid |
| pn_fm_tail_lb_dbc, pn_fm_tail_hb_dbc | vb_lb, vb_hb | df/dC at the core's node times its small-signal dC/dvb |

A gate faces the tank when a cap_cmim joins it to one of its cell's tank ports, and its own resistors are the rppd devices on that gate; both are found in $SIGNOFF_NETLIST, so a redrawn cell needs no change here. The noise at a gate is split between its own resistors and the rest by the device contributions of .noise. Each gate's own resistor moves only its half of the pair, so its K is half that of the line that feeds both. The noise of the gate_bias replica devices is part of the vg lines. The 1 kohm of the testbenches in series with vtune belongs to the synthesizer's loop and is left out.

pn_4g4_dbc is the power sum of the white term and every FM term.

## Agreement

At tt the bench also simulates the VCO with its buffer and the bias block fed from iref, with the pins driven through 1 kohm as in benches/pins.spice and en high from the operating point, so vvar and vmid start settled. The divider is left out. Its input load stays, as two latch instances of the cell in div2 whose clock inputs are driven by the buffer and whose data inputs are held at vdd and vss, so the buffer sees the clock pairs of the divider and nothing toggles. The tidetank subcircuit is read from spice/tidetank.spice with its div2 instance replaced by these two, so a change to the top follows.

Each of the 24 codes at vtune 0.55 V runs after the model has solved its curves and starts from the predicted swing. A current source across the active core's ports carries I = w C A / 2 through the spiral at the operating point and steps to zero in 10 ps, which leaves the tank at the energy of a differential peak A, with C the half-circuit capacitance of the mode referred to the active port. The start-up from noise is skipped, and what remains is the settling of the tail and gate bias to the swing, a few nanoseconds.

Every low-band code first runs for 11 ns and every high-band code for 22 ns, because the high band still drifted by 1.5% in swing at 11 ns at tt. A transient whose frequency over its last two windows of 10 cycles differs by more than 0.1%, or whose swing differs by more than 1%, has not settled and is run again for twice as long. A code still not settled gives freq_error_pct 99. Only the last two windows and a margin are written, and only the active ports are saved. The transients run at reltol 1e-3 with a largest step of 2 ps. A largest step of 4 ps moved the frequency of lb 0 at tt from 4.2109 to 4.1992 GHz (0.28%, 12 ns from the same start), so the step was kept. Without the divider and with the start at the predicted swing, lb 0 at tt settled at 4.2109 GHz after 12 ns, against 4.2112 GHz after 20 ns from the seeded kick with the divider.

## Curves

The bench writes curves.json in its run folder for the datasheet. It holds, at its corner:

| key | content |
|---|---|
| corner, vdd_v, temperature_c | the corner |
| vtune_v | the vtune grid |
| modes.lb, modes.hb | held code of the other bank, and frequency_ghz and swing_v for each code (rows) at each vtune of the grid (columns) |
| transients | at tt, vtune_v and for each mode a row per code with frequency_ghz, swing_v and stop_ns of the settled transient, or null where it did not settle; null at other corners |
| phase_noise | mode, code and vtune_v of the setting that pn_4g4_dbc judges, carrier_ghz, offset_hz from 100 kHz to 10 MHz (5 a decade), total_dbc, and terms_dbc for the white term and each FM term (null where the term has no sensitivity) |
| tuning_gain.lb, tuning_gain.hb | code (the one that reaches 4.4 GHz nearest vtune 0.55 V, otherwise the one nearest 4.4 GHz at 0.55 V), reaches_target, and gain_mhz_per_v between adjacent grid points at their midpoints vtune_v |

The FM terms over offset take each line's noise density from .noise at that offset and the sensitivity K of 1 MHz. The white term falls as the square of the offset. Nothing is printed for the curves, so they add no judged figure.

## Known errors

- The predicted swing is 10 to 22% above the transients' at tt in the low band. The banks, the buffer and the spiral are taken at small signal, and the drive is a pure sine.
- The core's noise is linearised at its dc operating point, so F does not follow its conduction angle.
- The sensitivities of the core and bank lines come from small-signal capacitance. A tail line also moves the swing, and through it the large-signal varactor, which is not counted.
- The bank hold resistors are counted only through vmid, not as terms of their own.
- The cores are driven by a pure differential sine on ideal sources, so the tank's common-mode response at twice the frequency is not seen by them.
- The large-signal tables take G and C as frequency independent between the drive frequency and the setting's, and hold the drive's peak ratio between p1 and p3 at its mode's mean.
- A gate-bias loop slower than a level (0.6 ns) is not captured by the large-signal tables.

## Results

Model figures from `signoff sim signoff/tidetank.toml model --corner CORNER --out build/work/model/final_CORNER -j 1`. The five drawn cells come from their merged extraction and the rest from schematics. At tt the agreement transients simulate the same netlists.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lb_code_overlap_mhz | 39.3 | 27.7 | 35.3 | 46.0 |
| hb_code_overlap_mhz | 99.2 | 68.0 | 93.8 | 118.2 |
| lb_low_ghz, lb_high_ghz | 3.039, 4.406 | 2.924, 4.261 | 2.924, 4.281 | 3.178, 4.574 |
| hb_low_ghz, hb_high_ghz | 4.159, 6.416 | 4.039, 6.327 | 4.036, 6.376 | 4.312, 6.480 |
| hb_top_small_signal_ghz | 6.418 | 6.377 | 6.360 | 6.468 |
| end swings lb 15, lb 0, hb 7, hb 0 (V) | 1.19, 1.14, 0.81, 0.71 | 0.93, 0.96, 0.67, 0.66 | 0.99, 0.98, 0.67, 0.62 | 1.31, 1.25, 0.90, 0.79 |
| pn_lb_4g4_dbc | -93.2 | does not reach | does not reach | -88.0 |
| pn_hb_4g4_dbc (pn_4g4_dbc) | -85.7 | -98.4 | -88.0 | -85.1 |
| pn_white_dbc | -120.0 | -117.4 | -119.5 | -122.3 |
| pn_fm_vvar_dbc | -85.7 | -98.6 | -88.0 | -85.1 |
| pn_fm_varactor_rp_dbc (each side) | -115.3 | -118.4 | -116.6 | -117.0 |
| pn_fm_vg_lb_dbc, pn_fm_vg_hb_dbc | -117.3, -115.3 | -128.1, -126.5 | -127.2, -127.1 | -115.1, -113.0 |
| pn_fm_tail_hb_dbc | -116.9 | -117.3 | -118.5 | -116.6 |

The vvar line sets the phase noise at every corner, and the row misses -108 dBc/Hz by 10 to 22 dB. At tt fomt_dbc is -166.0 with 8.07 mW of core power at hb 6, and freq_error_pct is 1.19% (hb 0: 6.026 GHz in the model against 6.099 GHz in the transient; lb 15: 3.080 against 3.049 GHz). swing_error_pct is 22.3%.

With the doubled MSB of bank_lb (tests/faults/bank_lb_msb.patch on a copy, build/work/model/msb_CORNER), lb_code_overlap_mhz is -443 MHz at ss_hot, -439 at ss_cold and -439 at ff_cold.

| run | CPU time |
|---|---|
| model at tt (final_tt) | 1369 s |
| model at ss_hot, ss_cold, ff_cold | 124, 118, 98 s |
| fault at tt (msb_tt) | 1522 s |
| fault at ss_hot, ss_cold, ff_cold | 121, 133, 124 s |
| total, both runs at all four corners | 3609 s (60 min) |

The 24 transients take about 22 CPU-minutes of each tt run, so the model and its fault take twice the 30 CPU-minutes they were budgeted.

The figures above are from the cells before the filtered bias lines, the 0.4 um varactor and the redrawn banks were merged. On the merged cells, in a clean-clone CI run, phase_noise is -113.4 dBc/Hz at tt and -111.3 at ff_cold, freq_error_pct is 0.65%, and the model took 66.8 CPU-minutes at tt and 12 to 18 at each other corner (doc/runs.md, Model). The agreement transients start at the predicted swing and stop once settled, but each high-band code still needs 22 ns, so the bench is about seven times its 15 CPU-minute budget.
