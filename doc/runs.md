# Run records

Each run here was made with `signoff sim` (one ngspice thread a run) or the make target named, and says whether it simulated the schematic or the extracted tank core. Folders under build/work/ are the runs' own and are not kept in the repository.

## CPU time of one run

User CPU time of one run of each bench at the corner given, on the first circuit and the first drawn core.

| bench | corner | netlist | what it simulates | CPU time |
|---|---|---|---|---|
| ends | ss_hot | schematic | four transients of 80 ns | 391 s |
| ends | ff_cold | schematic | four transients of 80 ns | 425 s |
| function | ss_hot | schematic | four transients of 80 ns | 345 to 365 s |
| startup | ss_cold, 2 samples | schematic | two transients of 60 ns a sample | 305 s |
| divider | tt | schematic | one transient of 40 ns | about 30 s |
| codestep | ss_hot | schematic | two transients of 140 ns | 348 to 377 s |
| modestep | ss_hot | schematic | one transient of 160 ns | 273 s |
| blocks/conduction | tt | schematic | four transients of 50 ns | 242 s |
| core | tt | extracted, Magic's fingers | one transient | 491 s |
| core | tt | extracted, merged fingers | one transient | 79 s |
| core | tt | schematic | one transient | 116 s |
| make divider-sweep | ss_hot, ff_cold | schematic | 20 divider runs | 508 s |
| make dead | tt | schematic | ends with the tails off | 255 s |

One whole `.ci/run` on a clean clone with an empty HOME, beside a copy of the shared folder, took 1607 s of wall time on 8 cores (its own last line). Within it, `signoff run signoff/tidetank.toml` spent 1074 s on its rows and 371 s on its planted fault, and `signoff run signoff/tankcore.toml` 127 s on core_top. Both ended SIGNOFF OPEN, with every failed item on the pending list. The total CPU time of the run was not measured. After the tank core was redrawn, a second clean-clone `.ci/run` took 1597 s (tidetank rows 988 s, tankcore rows 130 s) and ended the same way.

Merging the fingers of Magic's extraction (doc/notes/merged-extraction.md) makes the extracted core cheaper to simulate than the schematic was with its separate dummies and fingers, so the sign-off run simulates every bench on the extracted core.

## Repeatable start and failing figures

`make dead` runs the ends bench with en held low, so that no tail conducts. It printed every figure at its failing value (swings 0 V, lb_low_ghz 99, hb_high_ghz 0, band_overlap_mhz -99999, ratios 0, device_max_v 99).

`make repeat` runs the start-up bench twice at ss_cold on the same two mismatch samples (seed 3) and compares the figures. Its last run printed different figures in its two halves because the bank netlist and the load bias in benches/pins.spice were edited between them, so it did not show repeatability on one circuit. Running the same deck twice with ngspice on one netlist gave byte-identical figures (lb_ns 9.45062, hb_ns 14.3593). `make repeat` has not been rerun since the circuit was frozen.

## Start-up over mismatch

`signoff sim signoff/tidetank.toml startup --schematic --corner ss_cold --samples 12`: lb 15 reaches 0.4 V in 8.30 to 9.45 ns after en and settles at 0.82 to 0.95 V, and hb 7 in 11.8 to 14.0 ns, settling at 0.58 to 0.69 V.

## Divider sweep

`make divider-sweep` drives the buffer from a source that grows over 20 ns, at the p3 level of each mode (0.294 to 0.306 V at 2.9, 3.4, 4.0 and 4.6 GHz for mode 0, 0.478 to 0.504 V at 4.3 to 6.7 GHz for mode 1), at ss_hot and ff_cold, schematic. All 20 points divide by 2, with 0.356 to 0.490 V at the output, the lowest at 6.7 GHz at ss_hot. At ss_hot the low points still divide with 0.19 V at p3 and run free again at 0.13 V. Over 12 mismatch samples at ss_hot the divider divides by 2 at 6.4 GHz (0.359 to 0.389 V out) and at 2.9 GHz with 0.3 V at p3.

## Crossings

Each block's shortest bench was run on the schematic at ss, 1.08 V, -40 C (the ss_cold corner) and at ff, 1.08 V, 125 C (the ff_cold corner with `--at vdd=1.08 --at temp=125`).

| bench | blocks | ss, 1.08 V, -40 C | ff, 1.08 V, 125 C |
|---|---|---|---|
| loopgain | core_lb, core_hb, tank | 2.00 (lb 15), 1.92 (hb 7) | 1.94, 1.89 |
| divider | buffer, div2 | ratio 2, 0.379 V out | ratio 2, 0.369 V out, 12 samples ratio 2 |
| bias_op | bias, gate_bias | lines and gate biases set | lb 15 line 137 uA, vg_lb 0.92 V |
| cmin | banks, varactor, cores | C_min 612 fF | C_min 603 fF |
| loss | banks, inductor, buffer | 7.80 mS at hb 7 | 7.21 mS at hb 7 |

Every block works at both crossings.

The third crossing sets passives against transistors. crossings/tidetank.toml adds two corners to the sign-off configuration: ss devices at 1.08 V and 125 C with the bcs resistors, capacitors and bipolar models (ss_hot_bcs), and ff devices at 1.32 V and -40 C with wcs (ff_cold_wcs). `make crossings` runs each block's shortest bench at both, with the tank core extracted (bias_op on the schematic, because it reads the tail devices by name). On the merged cells with the via walls, bank drivers and the 0.4 um varactor, before the tail retrim (build/run/crossings, 24.6 CPU-minutes):

| bench | blocks | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|
| loopgain | core_lb, core_hb, tank | 1.613 (lb 15), 1.621 (hb 7) | 2.411, 2.202 |
| divider | buffer, div2 | ratio 2, 0.321 V out | ratio 2, 0.486 V out |
| bias_op | bias, gate_bias, core tails (schematic) | core_lb 6.31 mA, its tail 5 mV short of saturation; core_hb 7.04 mA with 65 mV | core_lb 7.18 mA, core_hb 7.91 mA, 0.22 V and 0.27 V |
| cmin | banks, varactor, cores | C_min 841 fF, two-node top 6.03 GHz | C_min 862 fF, 5.95 GHz |
| loss | banks, inductor, buffer | 4.43 mS (lb 15), 7.50 mS (hb 7) | 4.11 mS, 7.25 mS |

Every block works at both. The slow crossing leaves core_lb's tail at the edge of saturation in mode 0.

## End-code swings at the crossings

`make swing-crossings` runs the ends bench on the extracted core at every crossing of supply (1.08, 1.32 V) and temperature (-40, 125 C) with tt, ss and ff devices, the passives paired as the sign-off pairs them, plus tt at 1.2 V and 27 C. It runs once with each end code at its sign-off vtune (mirror 0: lb 15 and hb 7 at 0.2 V, lb 0 and hb 0 at 0.9 V) and once at the other end (mirror 1). The least swing of each run on the present circuit (build/run/swing-crossings, 197 CPU-minutes):

| devices, supply, temperature | lb 15 | lb 0 | hb 7 | hb 0 | largest device voltage |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.103 V | 0.992 V | 0.719 V | 0.623 V | 1.441 V |
| tt, 1.08 V, -40 C | 1.029 V | 0.947 V | 0.742 V | 0.585 V | 1.384 V |
| tt, 1.32 V, -40 C | 1.191 V | 1.042 V | 0.664 V | 0.649 V | 1.486 V |
| tt, 1.08 V, 125 C | 0.940 V | 0.886 V | 0.680 V | 0.585 V | 1.316 V |
| tt, 1.32 V, 125 C | 1.056 V | 0.947 V | 0.605 V | 0.631 V | 1.382 V |
| ss, 1.08 V, -40 C | 0.928 V | 0.877 V | 0.711 V | 0.567 V | 1.369 V |
| ss, 1.32 V, -40 C | 1.128 V | 1.001 V | 0.700 V | 0.643 V | 1.554 V |
| ss, 1.08 V, 125 C | 0.850 V | 0.833 V | 0.658 V | 0.588 V | 1.344 V |
| ss, 1.32 V, 125 C | 1.005 V | 0.924 V | 0.638 V | 0.646 V | 1.471 V |
| ff, 1.08 V, -40 C | 1.089 V | 0.983 V | 0.737 V | 0.591 V | 1.357 V |
| ff, 1.32 V, -40 C | 1.208 V | 1.037 V | 0.570 V | 0.639 V | 1.457 V |
| ff, 1.08 V, 125 C | 0.964 V | 0.886 V | 0.652 V | 0.560 V | 1.258 V |
| ff, 1.32 V, 125 C | 1.034 V | 0.908 V | 0.535 V | 0.588 V | 1.412 V |

Every end code holds 0.5 V over the whole vtune range at every crossing. On the circuit before the high band's lines were retrimmed, hb 0 fell to 0.453 V and hb 7 to 0.463 V at ff, 1.32 V, 125 C (doc/notes/hb-swing-fast-hot.md). The largest device voltage is over 1.5 V at ss, 1.32 V, -40 C: the active core_lb's gate to body at lb 15 reads 1.554 V in mode 0, where the low band is unchanged, and the largest in mode 1 there is 1.48 V. The row device_voltage judges only the four sign-off corners, so this stands in signoff/pending as crossing_device_voltage.

## Code and mode steps

The code-step bench at ss_hot (schematic) steps lb from 7 to 8 and back, and hb from 3 to 4 and back, while oscillating.

| attempt | banks | smallest swing after a step | ratio after each step |
|---|---|---|---|
| 1 | 10 kohm hold resistors | the tank died for 40 ns after the first step in both modes | 0 |
| 2 | 40 kohm hold resistors and a pull-down from each bit's switch nodes to vss | 0.221 V (lb), 0.043 V (hb) | 2 |
| 3 | as 2, bank_hb's hold resistors back at 10 kohm | 0.221 V, 0.048 V | 2 |
| 4 | a driver in each bit, pull-downs of 0.5 um (bank_lb) and 1.5 um (bank_hb) a unit, schematic (build/work/banks/cs-sch1) | 0.322 V, 0.169 V | 2 |
| 5 | as 4 with bank_hb's pull-downs at 4.5 um a unit, drawn, extracted core (build/work/banks/codestep-x) | 0.364 V, 0.342 V | 2 |
| 6 | as 5, with the switched tail segments and filtered tail lines, the tank started near its swing, 20 ns before the first step and 40 ns after each (build/work/codestep-short) | 0.370 V, 0.328 V | 2 |
| 7 | as 6 with 10 ns before the first step and 25 ns after each, the code-step bench of CI (build/work/codestep-short2) | 0.361 V, 0.346 V | 2 |

The step from hb 3 to 4 changes the state of all seven units of bank_hb at once (bits 0 and 1 off, bit 2 on), and the tank loses most of its energy into the units that change state, whatever their bias path does. The old summed tail lines give the same swings as the switched segments on the schematic (0.332 and 0.282 V against 0.332 and 0.283 V, doc/notes/quiet-tail.md), so the tail is not the cause. Attempts 6 and 7 differ only in the phase at which the steps meet the tank. Attempts 1 to 3 ran without the pull-downs in the layouts, and on the extracted core of that revision the tank stopped at both up steps. The mode-step bench at ss_hot on the schematic with the pull-downs reached 0.5 V and divided 22.2 ns after the change to mode 1 and 10.6 ns after the change back. With the switched tail segments on their filtered lines the new core's current is there within a nanosecond: on the extracted core at ss_hot, with 30 ns in each mode, the mode-step bench reaches 0.5 V and divides 0.36 ns after the change to mode 1 and 1.25 ns after the change back (build/work/modestep-short2).

The loss at a step depends on the phase of the tank at the pin edge (doc/notes/bank-code-step.md). A copy of the code-step deck with both steps delayed by a shift and the bank nodes saved (build/work/banks/exp/codestep_phase.sp, run through a configuration that adds it as a bench, `--at shift=...`) gave on the extracted core at ss_hot:

| shift of both steps | lb_min_v | hb_min_v | divider ratios | run |
|---|---|---|---|---|
| 0 (the code-step bench) | 0.364 V | 0.342 V | 2 | build/work/banks/codestep-x |
| 60 ps | 0.373 V | 0.341 V | 2 | build/work/banks/phase-60p |
| 120 ps | 0.355 V | 0.338 V | 2 | build/work/banks/phase-120p |
| 180 ps | 0.372 V | 0.347 V | 2 | build/work/banks/phase-180p |

The low-band period is about 0.28 ns and the high-band period about 0.2 ns at these codes, so the four shifts cover both tanks at four phases.

## Resistance-and-capacitance extraction

rc/tidetank-rc.toml has Magic extract the five drawn cells with resistance (`parasitics = "rc"`) and runs the loss and loop-gain block benches on them. Two more configurations under build/work/banks extract only the banks with resistance. The landed drawing was run from a clone of the landed revision (build/work/banks/base), the present one from this tree. The loss is the loop-gain bench's load conductance at the oscillation frequency, and the bank columns are the loss bench's bank terms at lb 15 and hb 7. All runs at ss_hot.

| drawing | cells with resistance | lb loop gain | hb loop gain | lb loss | hb loss | bank_lb | bank_hb | run |
|---|---|---|---|---|---|---|---|---|
| landed | none | 1.528 | 1.564 | 5.57 mS | 7.97 mS | 1.92 mS | 2.27 mS | build/work/banks/base-c |
| landed | banks | 0.886 | 0.848 | 9.61 mS | 14.70 mS | 4.42 mS | 8.91 mS | build/work/banks/base-rc-banks |
| landed | all five | 0.624 | 0.434 | 10.67 mS | 18.86 mS | 4.42 mS | 8.91 mS | build/work/banks/base-rc |
| present | none | 1.540 | 1.580 | 5.52 mS | 7.89 mS | 1.89 mS | 2.19 mS | build/work/banks/c4 |
| present | banks | 1.412 | 1.422 | 6.02 mS | 8.77 mS | 2.22 mS | 3.06 mS | build/work/banks/rc4-banks |
| present | all five | 0.963 | 0.694 | 7.04 mS | 12.58 mS | 2.22 mS | 3.06 mS | build/work/banks/rc4 |

The "present" rows are the drawing of the model landing. With all five cells extracted with resistance each core lost about a fifth of its negative conductance through its vss net, and the 3.7 mS that the varactor seemed to add came from comparing two runs of an earlier drawing; on the later drawing it adds about 0.11 mS (doc/notes/varactor-rc-loss.md).

The cores' vss paths were then rebuilt as via walls with both rails pinned (doc/notes/core-vss-path.md), the tails split into switched segments (doc/notes/tail-segments.md), and the long via areas of the cores, the varactor and the banks painted in pieces, which Magic's resistance extraction otherwise joins at one point (doc/notes/bank-rc-loss.md). signoff/loopgain-rc.toml now runs the loop-gain bench on the resistance extraction in CI, with the project rows loop_gain_lb_rc and loop_gain_hb_rc. Loopgain block bench at ss_hot, g_core and g_load as the bench prints them:

| drawing | extraction | lb gain | g_core lb | g_load lb | hb gain | g_core hb | g_load hb | run |
|---|---|---|---|---|---|---|---|---|
| model landing | c | 1.536 | -8.49 mS | 5.53 mS | 1.563 | -12.38 mS | 7.92 mS | build/work/vss/before-c |
| model landing | rc | 1.112 | -6.78 mS | 6.09 mS | 0.967 | -8.73 mS | 9.03 mS | build/work/vss/before-rc |
| vss walls, varactor vias in pieces | c | 1.536 | -8.49 mS | 5.53 mS | 1.563 | -12.38 mS | 7.92 mS | build/work/vss/after4-c |
| vss walls, varactor vias in pieces | rc | 1.351 | -8.21 mS | 6.08 mS | 1.281 | -11.51 mS | 8.98 mS | build/work/vss/after4-rc |
| switched tails, bank vias in pieces | c | 1.559 | | | 1.577 | | | build/work/tails/lg-c |
| switched tails, bank vias in pieces | rc | 1.399 | | 5.95 mS | 1.333 | | 8.73 mS | build/work/tails/lg-rc-1 |

Shorting every core resistor of the resistance extraction gave 1.405 and 1.396 (build/work/vss/short), so what is left lies in the banks: bank_lb reads 1.89 mS with capacitance only and 2.14 mS with resistance, bank_hb 2.19 and 2.76 mS (loss block bench at ss_hot, build/work/tails/loss-c and loss-rc). Both rows stay in signoff/pending.

## Capacitance of the present drawing

The cmin block bench at tt on the extracted core (build/work/banks/cmin4, against build/work/banks/base-cmin for the landed drawing):

| contributor | landed | present | change |
|---|---|---|---|
| core_lb, off, at p1 | 211.9 fF | 214.4 fF | +2.5 fF |
| core_hb, on, at p3 | 420.4 fF | 423.1 fF | +2.6 fF |
| bank_lb, all off, at p1 | 164.6 fF | 185.3 fF | +20.7 fF |
| bank_hb, all off, at p3 | 301.8 fF | 340.0 fF | +38.2 fF |
| C_min referred to p1 | 747.6 fF | 785.3 fF | +37.7 fF |
| top from the two-node estimate | 6.513 GHz | 6.355 GHz | -2.4% |

The bank_lb drawing with the landed spines in place of the via walls (build/work/banks/var/B, cmin in build/work/banks/var/cminB-run) gives 173.4 fF, so the walls account for 11.9 fF of bank_lb's 20.7 fF. The pull-downs account for 5.9 fF on the schematic, and the dummy rows, drivers and the longer switch nodes for the rest. In bank_hb the pull-downs of 4.5 um a unit account for 22.4 fF on the schematic.

## What the sign-off does not see

The sign-off extracts capacitance only and trusts the kit's models, so these effects are covered by the project's own benches.

| effect | covered by |
|---|---|
| resistance of the drawing | each layout script prints the cut count and series resistance of its RF paths and of each tail segment's path to vss; signoff/loopgain-rc.toml judges the loop gain on Magic's resistance-and-capacitance extraction in every CI run (table above) |
| the models at 4 to 7 GHz | benches/blocks/varactor_cv.sp sets the quasi-static varactor against the kit's non-quasi-static model with its gate terms taken out; the pairs' error was bounded the same way on the loop-gain bench (doc/notes/varactor-sizing.md) |
| noise of the bias lines | benches/blocks/bias_noise.sp (0.49 to 0.69 nV/√Hz at 1 MHz at the tail gates, schematic, doc/notes/quiet-tail.md), and the model's FM term for every line and gate resistor that faces the tank |
| settling of the bias lines | the powerup bench and its row tail_power_up (the filtered tail lines within 1 mV 74 to 97 us after the supply rises, schematic); startup and modestep print each line's droop at the edges; ends, function and core print the slopes of vvar, vmid and the active gate and tail lines over their judged window |
| the tail current's path to the frequency through the swing | the model's tail terms from its large-signal solve with the tail current stepped 5% each way, the tail device's drain noise as a term of its own, and the pushing pair of transistor transients at tt against the model's df/dI (row tail_pushing, doc/notes/model.md) |

## Model

The model bench on the drawing with the switched tails and filtered tail lines, tank core extracted for the block benches, the agreement transients and the pushing pair. All four corners are from the second clean-clone CI run of this step. The first run, which differed only in the settled stop of ends, function and core, gave the same model figures.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lb_code_overlap_mhz | 33.4 | 25.0 | 25.4 | 31.7 |
| hb_code_overlap_mhz | 87.0 | 54.7 | 61.9 | 102.7 |
| pn_4g4_dbc (estimate) | -116.7 | -116.0 | -118.4 | -116.2 |
| pn_white_dbc | -119.3 | -117.0 | | |
| pn_tail_dfdi_mhz_per_ma | -4.99 | -1.21 | | |
| pn_fm_tail_hb_dbc, pn_fm_tail_device_hb_dbc | -143.9, -133.9 | -157.3, -145.8 | | |
| fomt_dbc | -197.5 | | | |
| freq_error_pct | 0.60 | | | |
| pushing_dfdi_mhz_per_ma, pushing_ratio | -8.45, 0.590 | | | |

Every corner meets phase_noise with the tail counted. Before the quiet tail the same bench gave -101.0 dBc/Hz at tt, set by the summed tail line through the swing (doc/notes/model.md). The largest FM terms are now vvar's and vg_hb's, about 9 to 10 dB under the white term at ss_hot. The pushing pair at tt moves -8.45 MHz/mA while the model predicts -4.99 MHz/mA, so the project row tail_pushing misses; on the schematic the same pair gave 0.943.

## CI cost

The plan's budget for one whole CI run is 150 CPU-minutes, and `.ci/run` now prints the user and system time of its children (the `times` line) at its end. The first clean-clone run of this step (empty HOME, 8 cores) was stopped during the doubled-MSB fault's model rerun, after its settled stop had failed at ss_cold. By the kernel's accounting of that run, signoff/tidetank.toml had spent 12976 s (216 CPU-minutes) of its children's user time on its rows, and the whole run about 240 CPU-minutes with the other two configurations and the fault. The fault's model rerun at ss_hot took 540 s of decks in an earlier run (doc/notes/model.md), against 124.8 CPU-minutes when it reran the model at four corners.

The second clean-clone run, read the same way while its doubled-MSB fault still ran, had used 15003 s (250 CPU-minutes) in signoff/tidetank.toml and 852 s in the other two configurations, with more runs sharing the machine at once than in the first; its own `times` line was not read. The table gives, for the second clean-clone run, the minutes each bench's run folders span (`tools/deck_times.py`). Each run is one ngspice thread, but up to eight runs and the model's four agreement decks shared the machine's eight hardware threads, so these spans overstate CPU time under load: the ends bench at tt took 718 s of user time alone on a quiet machine before the settled stop, 9.1 minutes with it, and its four corners span 29.6 minutes here.

| bench | aim, CPU-minutes | span in the second clean-clone run, minutes |
|---|---|---|
| ends | 30 | 29.6 |
| function | 25 | 18.3 |
| startup | 25 | 26.5 |
| divider and its 12 samples | 12 | 11.9 |
| codestep, modestep | 15 | 15.7 and 8.2 |
| model, four corners | 25 | 19 to 23 each for its block and large-signal decks alone; the tt decks print their CPU time in their logs |
| core (tankcore), loop gain (both configurations), power-up | 8 | 7.8, 5.8, 1.1 |

The settled stop cut the ends bench at tt from 12.0 CPU-minutes to a span of 9.1 minutes (before the start near the swing, which shortens it further), the function bench at tt took 8.4 CPU-minutes with it, the shorter code and mode steps cut them from 23.4 and 11.4 to 12.1 and 6.6 CPU-minutes at ss_hot (user time of single `signoff sim` runs), and the coupling fault now runs an ac bench. The model's block decks at every corner and the agreement transients at tt remain the largest items. The clean-clone run of the substrate ties (doc/notes/substrate-ties.md), with its four configurations, printed its `times` line: 8599 s of user and 100 s of system time in its children, 145 CPU-minutes, in 2209 s of wall time on 8 cores. That is 3% under the budget, against the kernel's reading of the second run above, so `ci_cost` stands in signoff/pending with both readings.
