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
| active core of each judged setting with 5% of its tail current drawn and with 5% fed in, varactor with vvar 20 mV higher at the grid points on either side of the judged vtune | stepped.sp | transient, driven as in large.sp |
| noise of each bias line and gate from 100 kHz to 10 MHz, active core noise at 4.4 GHz, the active tail's drain noise from 100 kHz to 10 MHz | noise.sp | .noise with each device's contribution |
| capacitance against each line's dc value, the tail's gm | noise.sp | ac with the line stepped by 10 mV, op with vb stepped by 10 mV |
| transistor frequency and swing at vtune 0.55 V (tt only) | agree0_11ns_*.sp, agree1_22ns_*.sp, and the same at twice the time for codes not settled | transient |
| transistor frequency with the tail current stepped (tt only) | push_draw_*.sp, push_feed_*.sp | transient |

Each setting has its own copy of bias and gate_bias with en high and its mode and bank code at the pins, so the tail currents, vg_lb, vg_hb, vmid and vvar are those of that setting. The cores are measured on their own ports from that copy.

How bias, gate_bias and the cores are joined is read from spice/tidetank.spice, spice/vco.spice and the cells' ports in $SIGNOFF_NETLIST, so a change of their ports needs no change to the model. Where a core is measured alone, every line of it beyond vg, vb and tail (segment switch gates, a second tail line) is held by a dc source at its operating point.

## Large-signal capacitance and swing

The cores and the varactor are taken at the predicted swing. large.sp drives each of them differentially about vdd with a sine at its setting's frequency (the active core of each code at its own small-signal frequency at vtune 0.55 V, the idle cores and the varactor at the mean of their mode) whose differential peak at the active port steps through 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.5 V. Each level lasts 0.6 ns, and the fundamental of the current over the whole cycles of its last 0.3 ns gives G and C at that level. Within a level the figures hold within 1% after 0.2 ns, because the tail node settles within a few hundred picoseconds. Each drive at p3 or p1 other than the active port is scaled by the mean swing ratio of its mode. The bias of each core comes from dc sources at its setting's operating point, with its own gate_bias for the gate bias and the tail capacitors.

The swing A at the active port is where the active core's large-signal conductance meets the tank's loss, -Re Y_core(A) = G. The swing and the frequency are solved together, with half steps in A, because each sets the capacitance that the other sees. A core whose conductance is below the loss at 0.2 V gives 0 V.

stepped.sp holds the copies that only the judged settings need, once those settings are known. The active core is driven as in large.sp, with a dc current of 5% of its tail current drawn from its tail node to vss (more current through the pair) and, in a second copy, fed into it. The varactor with vvar 20 mV higher is driven only at the grid points on either side of the judged vtune, which are the only ones that the interpolation reads.

## Figures

| figure | definition |
|---|---|
| lb_code_overlap_mhz, hb_code_overlap_mhz | least over adjacent codes k, k + 1 of f(k + 1, 0.9 V) - f(k, 0.2 V), every carry included |
| lb_low_ghz, lb_high_ghz, hb_low_ghz, hb_high_ghz | the ladder ends (lb 15 at 0.2 V, lb 0 at 0.9 V, hb 7 at 0.2 V, hb 0 at 0.9 V) |
| lb_low_swing_v and the other end swings | predicted differential peak at the active port at those ends |
| hb_top_small_signal_ghz | hb 0 at 0.9 V with every block at its small-signal value |
| pn_4g4_dbc | worse of pn_lb_4g4_dbc and pn_hb_4g4_dbc, the modes that reach 4.4 GHz; 99 when neither does |
| pn_white_dbc, pn_fm_*_dbc | terms of pn_4g4_dbc, with their sensitivities pn_k_* and densities pn_s_* |
| pn_tail_dfdi_mhz_per_ma, pn_tail_gm_ms, pn_tail_swing_mv_per_ma | the active tail's large-signal df/dI, its gm, and the predicted swing's change with its current |
| core_power_mw | the active core's supply power at the judged setting |
| fomt_dbc | at tt: pn_4g4_dbc - 20 log10(f0 / df x 66.7 / 10) + 10 log10(P / 1 mW), P = core_power_mw |
| pushing_dfdi_mhz_per_ma, pushing_ratio | at tt: df/dI of the pushing pair of transients, and the model's df/dI over it |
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
| pn_fm_tail_lb_dbc, pn_fm_tail_hb_dbc, active core | vb_lb or vb_hb | df/dI times the tail's gm |
| pn_fm_tail_lb_dbc, pn_fm_tail_hb_dbc, idle core | vb_lb or vb_hb | df/dC at the core's node times its small-signal dC/dvb |
| pn_fm_tail_device_lb_dbc or pn_fm_tail_device_hb_dbc | drain noise current of the active tail (A/√Hz) | df/dI |

A gate faces the tank when a cap_cmim joins it to one of its cell's tank ports, and its own resistors are the rppd devices on that gate; both are found in $SIGNOFF_NETLIST, so a redrawn cell needs no change here. The noise at a gate is split between its own resistors and the rest by the device contributions of .noise. Each gate's own resistor moves only its half of the pair, so its K is half that of the line that feeds both. The noise of the gate_bias replica devices is part of the vg lines. The 1 kohm of the testbenches in series with vtune belongs to the synthesizer's loop and is left out.

The tail current reaches the frequency mainly through the swing: a larger current raises the swing, and the cores' and the varactor's large-signal capacitance follows it. The model therefore solves the judged setting again with the active core's large-signal table from stepped.sp, once with 5% more tail current and once with 5% less, so that the swing and every large-signal capacitance move together, and takes df/dI from the two frequencies. The tail's gm is the change of the core's dc current with its vb stepped by 10 mV on a copy on quiet sources, and the tail line's term is df/dI times gm times the density at vb. The tail device's own drain noise, flicker included, is the noise of the current that the active core's two ports take in common, with its gate and tail gate on quiet sources: the pair passes the tail's current on to the tank, while the pair's own noise circulates between its halves. That density times df/dI is a term of its own. The printed figures are pn_tail_dfdi_mhz_per_ma, pn_tail_gm_ms, pn_tail_swing_mv_per_ma, pn_k_tail_*_mhz_per_v and pn_s_tail_device_*_pa. The idle core's tail is off, so its line keeps the small-signal sensitivity. A further tail gate line of the active core, such as the code segments' vbq_hb, gets its own gm from a copy with that line alone stepped, and its own term, pn_fm_tail_vbq_hb_dbc.

pn_4g4_dbc is the power sum of the white term and every FM term. The white term's assembly (P_s, G_d, F and Leeson) is the function white_term, whose inputs are checked, so a missing or garbled figure stops the bench. pn_signal_power_mw and pn_conductance_ms are printed beside pn_noise_factor, pn_q, pn_swing_v and core_power_mw, which is now printed at every corner.

## Agreement

At tt the bench also simulates the VCO with its buffer and the bias block fed from iref, with the pins driven through 1 kohm as in benches/pins.spice and en high from the operating point, so vvar and vmid start settled. The divider is left out. Its input load stays, as two latch instances of the cell in div2 whose clock inputs are driven by the buffer and whose data inputs are held at vdd and vss, so the buffer sees the clock pairs of the divider and nothing toggles. The tidetank subcircuit is read from spice/tidetank.spice with its div2 instance replaced by these two, so a change to the top follows.

Each of the 24 codes at vtune 0.55 V runs after the model has solved its curves and starts from the predicted swing. A current source across the active core's ports carries I = w C A / 2 through the spiral at the operating point and steps to zero in 10 ps, which leaves the tank at the energy of a differential peak A, with C the half-circuit capacitance of the mode referred to the active port. The start-up from noise is skipped, and what remains is the settling of the tail and gate bias to the swing, a few nanoseconds.

Every low-band code first runs for 11 ns and every high-band code for 22 ns, because the high band still drifted by 1.5% in swing at 11 ns at tt. A transient whose frequency over its last two windows of 10 cycles differs by more than 0.1%, or whose swing differs by more than 1%, has not settled and is run again for twice as long. A code still not settled gives freq_error_pct 99. Only the last two windows and a margin are written, and only the active ports are saved. The transients run at reltol 1e-3 with a largest step of 2 ps. A largest step of 4 ps moved the frequency of lb 0 at tt from 4.2109 to 4.1992 GHz (0.28%, 12 ns from the same start), so the step was kept. Without the divider and with the start at the predicted swing, lb 0 at tt settled at 4.2109 GHz after 12 ns, against 4.2112 GHz after 20 ns from the seeded kick with the divider.

## Pushing pair

At tt the bench checks df/dI against transistors at the setting that phase_noise judges. Two transients of the agreement's circuit at that setting's code and vtune start from the predicted swing, one with 5% of the active core's tail current drawn from its tail node to vss and one with it fed in. The tail node is found from spice/vco.spice and the cell's ports in $SIGNOFF_NETLIST, so a change of the core's ports follows. The pair moves the frequency by less than a tenth of a percent, so each run settles to 0.005% over two windows of 20 cycles, both runs use the agreement's largest step of 2 ps, and both run at the sign-off's reltol of 1e-4, because reltol 1e-3 was measured only at lb 0. A run that has not settled at 33 ns is run again for 66 ns. pushing_dfdi_mhz_per_ma is (f_draw - f_feed) / (2 ΔI), and pushing_ratio, the model's df/dI over it, is judged by the row tail_pushing (0.75 to 1.25, tt only). A run that never settles gives 99.

## Curves

The bench writes curves.json in its run folder for the datasheet. It holds, at its corner:

| key | content |
|---|---|
| corner, vdd_v, temperature_c | the corner |
| vtune_v | the vtune grid |
| modes.lb, modes.hb | held code of the other bank, and frequency_ghz and swing_v for each code (rows) at each vtune of the grid (columns) |
| transients | at tt, vtune_v and for each mode a row per code with frequency_ghz, swing_v and stop_ns of the settled transient, or null where it did not settle; null at other corners |
| phase_noise | mode, code and vtune_v of the setting that pn_4g4_dbc judges, carrier_ghz, core_power_mw, white_dbc, noise_factor, q, swing_v, conductance_ms, signal_power_mw, tail_dfdi_mhz_per_ma, offset_hz from 100 kHz to 10 MHz (5 a decade), total_dbc, and terms_dbc for the white term and each FM term (null where the term has no sensitivity) |
| tuning_gain.lb, tuning_gain.hb | code (the one that reaches 4.4 GHz nearest vtune 0.55 V, otherwise the one nearest 4.4 GHz at 0.55 V), reaches_target, and gain_mhz_per_v between adjacent grid points at their midpoints vtune_v |

The FM terms over offset take each line's noise density from .noise at that offset and the sensitivity K of 1 MHz. The white term falls as the square of the offset. Nothing is printed for the curves, so they add no judged figure.

## Known errors

- The predicted swing is 10 to 22% above the transients' at tt in the low band. The banks, the buffer and the spiral are taken at small signal, and the drive is a pure sine.
- The core's noise is linearised at its dc operating point, so F does not follow its conduction angle.
- The sensitivities of the core gate and bank lines come from small-signal capacitance. Only the active tail is solved at large signal.
- The flicker noise of the pair devices, upconverted by the oscillation, and the varactor's conversion of the tank's own amplitude noise to phase noise are not counted.
- The bank hold resistors are counted only through vmid, not as terms of their own.
- The cores are driven by a pure differential sine on ideal sources, so the tank's common-mode response at twice the frequency is not seen by them.
- The large-signal tables take G and C as frequency independent between the drive frequency and the setting's, and hold the drive's peak ratio between p1 and p3 at its mode's mean.
- A gate-bias loop slower than a level (0.6 ns) is not captured by the large-signal tables.

## Results

Model figures from `signoff sim signoff/tidetank.toml model --corner CORNER --out build/work/after_CORNER -j 1`, with the five drawn cells from their merged extraction and the rest from schematics. At tt the agreement transients and the pushing pair simulate the same netlists. These runs are of the circuit before the quiet tail lines were merged.

| figure | tt (after_tt) | ss_hot (after_ss_hot) |
|---|---|---|
| lb_code_overlap_mhz, hb_code_overlap_mhz | 33.3, 85.9 | 25.2, 53.8 |
| judged setting | hb 6, vtune 0.689 V | hb 5, vtune 0.616 V |
| pn_4g4_dbc | -101.0 | -112.6 |
| pn_white_dbc | -119.65 | -117.45 |
| pn_fm_tail_hb_dbc (tail line) | -101.1 | -114.9 |
| pn_fm_tail_device_hb_dbc | -132.0 | -143.6 |
| pn_fm_vvar_dbc | -128.2 | -125.8 |
| pn_fm_vg_lb_dbc, pn_fm_vg_hb_dbc | -124.3, -125.0 | -131.7, -130.4 |
| pn_tail_dfdi_mhz_per_ma | -5.91 | -1.50 |
| pn_tail_gm_ms | 65.1 | 51.2 |
| pn_s_tail_hb_nv, pn_s_tail_device_hb_pa | 32.4, 59.9 | 32.9, 62.1 |
| pn_noise_factor, pn_q, pn_swing_v | 2.877, 7.524, 0.739 | 2.644, 6.977, 0.657 |
| pn_conductance_ms, pn_signal_power_mw | 13.79, 1.882 | 14.86, 1.605 |
| core_power_mw | 7.18 | 6.84 |
| fomt_dbc | -181.8 | |
| freq_error_pct, swing_error_pct | 0.65, 10.2 | |
| pushing_dfdi_mhz_per_ma, pushing_ratio | -8.40, 0.704 | |

With the tail's path through the swing counted, the tail line sets the phase noise at tt: -101.1 dBc/Hz against a white term of -119.65, so phase_noise misses -108 dBc/Hz by 7 dB at tt and fomt_stretch gives -181.8 dBc/Hz. The line's 32.4 nV/√Hz at 1 MHz is the summed tail line of this circuit, which en, mode and the bank bits move and which therefore carries no filter. The cure is in the circuit, not in the model: fixed, filtered tail lines with switched tail segments (the quiet tail lines note), which bring that density to about 0.6 nV/√Hz, 35 dB lower. The tail device's own drain noise, flicker included, is 12 dB under the white term at tt.

### Quiet tail lines, schematic

After the quiet tail lines and switched tail segments were merged, the drawn cores no longer match their schematics, so the model was run with `--schematic` (build/work/merged_ss_hot, build/work/merged_tt). These figures are from the schematic and are not comparable with the extracted ones above. At ss_hot the judged setting is hb 6 at vtune 0.466 V, and pn_4g4_dbc is -115.6 dBc/Hz against a white term of -116.9. The tail lines are now 0.68 nV/√Hz at 1 MHz, and their terms are -154.3 dBc/Hz (vb_hb) and -152.8 dBc/Hz (vbq_hb, the code segments' line, counted with its own gm). The tail device's drain noise gives -142.2 dBc/Hz, and vvar (-125.6) and vg_hb (-126.8) are now the largest FM terms. The model took 344 s of user time there.

At tt both modes reach 4.4 GHz on the schematic, and the low band is the worse: lb 0 at vtune 0.513 V gives -114.7 dBc/Hz (hb -115.0), with a white term of -119.2, vg_lb at -118.2 as the largest FM term, the tail line at -143.5 and the tail device at -137.1 dBc/Hz. fomt_dbc is -196.8 with 5.31 mW of core power, and freq_error_pct is 0.94%. The pushing pair at lb 0 (221 uA drawn and fed) gives -4.35 MHz/mA against the model's -4.10, so pushing_ratio is 0.943 and tail_pushing is met there. The run took 2643 s of user time, of which the pair took 326 s and the agreement transients 1697 s.

### Pushing pair

At tt, hb 6, vtune 0.689 V, the pair of transients with 299 uA drawn from and fed into the tail node of core_hb settled at 4.41014 and 4.41516 GHz (the last two windows of 20 cycles within 0.6 and 0.1 ppm), and their swings were 0.752 and 0.676 V. That is -8.40 MHz/mA and 126 mV/mA. The model gives -5.91 MHz/mA and 81.5 mV/mA, so pushing_ratio is 0.704 and the row tail_pushing misses its 0.75.

The model's df/dA is close to the transistors', and the shortfall is in its swing, which the low band at lb 0 on the schematic with the quiet tail lines does not show (ratio 0.943). With the loss held fixed, the model's core tables alone move the swing by about 130 mV/mA, as the transistors do. The model's loss at the active port, however, rises with the swing by about 8.4 mS/V (13.58 to 13.99 mS over the pair's step), and nearly all of that comes from the idle core_lb, whose large-signal conductance at p1 goes from -0.06 mS at 0.87 V to 0.76 mS at 1.16 V as its pair starts to conduct (p1 swings 1.43 times p3 in mode 1). That step lies between two levels of the idle core's table, which is read by straight lines, and at the mode's mean swing ratio, so the onset is placed only coarsely. A finer level grid for the idle cores around 1 V at p1, or the idle core's table at the judged setting's own swing ratio, is the next thing to try. Until then the tail terms are understated by about 3 dB: with the pair's df/dI the tail line term at tt would be -98.0 dBc/Hz.

### Doubled MSB

`signoff run signoff/tidetank.toml --only faults -j 1 --out build/work/faults` applied tests/faults/bank_lb_msb.patch, rebuilt and reran the model at ss_hot only: code_overlap_lb_ss_hot failed at -428.3 MHz, and the coupling fault failed function_hb_tt. The run then began a clean pass of every row, which was stopped, so its total is not a figure of the faults alone.

### CPU time

User CPU time from `/usr/bin/time` around `signoff sim`, and each deck's own from the last line of its log. The machine was shared by four workers, so a deck's CPU time varies by up to half between runs (blocks.sp at ss_hot took 221 s in after_ss_hot and 336 s in the fault's rerun).

| run | before | after |
|---|---|---|
| model at tt | 2806 s (46.8 min) without one 22 ns rerun of a low-band code (125 s in after_tt), before_tt | 4130 s (68.8 min), of which 591 s is the pushing pair |
| model at ss_hot | 657 s (11.0 min), before_ss_hot | 491 s (8.2 min) |
| MSB fault | 124.8 min, its model at four corners with tt's transients | 540 s of decks at ss_hot |

| deck at tt (after_tt) | CPU time |
|---|---|
| blocks.sp | 843 s |
| large.sp | 306 s |
| stepped.sp | 21 s |
| noise.sp | 19 s |
| pushing pair (push_draw_33ns.sp, push_feed_33ns.sp) | 296 s and 295 s |
| agreement transients (agree0_11ns_*.sp, agree0_22ns_0.sp, agree1_22ns_*.sp) | 2270 s |

The agreement transients are 55% of the tt run and the pushing pair 14%. The baseline at tt stopped with an error at its last rerun, whose deck was written after the cores' ports had changed in the worktree, so its figure lacks that one transient. Dropping the varactor copies stepped in vvar from large.sp took it from 36 to 18 varactor copies, and it left every figure of the ss_hot run unchanged. The largest step stays 2 ps: no coarser step was measured code by code here. Both pushing runs settled within 0.6 ppm at 33 ns, so a stop near 25 ns would very likely hold 0.005% as well, but that was not run.

The model alone is still far over its 25 CPU-minute aim in the CI budget. The fault now costs one model run at ss_hot instead of four corners with tt's transients.
