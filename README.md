# tidetank

tidetank is a switch-less dual-mode LC VCO with a CML divide-by-2, for the local-oscillator path of a multi-band transceiver, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). One 5-port tapped inductor carries both modes. Its outer three-turn path (p1, p2) is driven by a core biased for class C for the low band and its inner two-turn path (p3, p4) by a second such core for the high band. A mode is chosen by switching on the tail segments of one core, so no switch touches the inductor. A 4-bit bank on the outer ports, a 3-bit bank on the inner ports and one MOS varactor tune the frequency, and a CML buffer on the inner ports drives the divider. The target is gapless coverage from 3.2 to 6.4 GHz at every corner.

```
            vdd -- ct
        +----------- ind5 (lumped 5-port model) -----------+
        p1, p2 (outer path)                  p3, p4 (inner path)
          |                                        |
 core_lb -+- bank_lb (4 bit)        varactor ------+- bank_hb (3 bit)
 (class-C)|                                        +- core_hb (class-C)
          |                                        |
 gate_bias (replica gate bias, tail caps, vmid, vvar)
                                                   +- buffer -- div2 -- div_p, div_n
 bias (iref mirror, filtered tail lines, segment switch drivers) -- tails of core_lb, core_hb, buffer, div2
```

## Results

These figures come from two clean-clone runs of `.ci/run` in the step that added the switched tail segments and filtered tail lines (`signoff run` on signoff/tidetank.toml, signoff/tankcore.toml and signoff/loopgain-rc.toml). The five drawn cells (both cores, both banks, the varactor) are simulated from their extracted layout, with capacitance only and merged by finger and by bias-chain segment (doc/notes/merged-extraction.md), except in signoff/loopgain-rc.toml, which extracts them with resistance too. The rest of the IP is simulated from its schematics. signoff's own table labels every figure "schematic", while each run's cells.spice holds the five cells "extracted by the project". Rows marked model come from tidetank/model.py, which simulates the same cells block by block. Every figure of this table is from the second run. doc/datasheet.md still holds the previous revision's run: `.ci/run` writes this revision's datasheet to build/datasheet, and the committed copy has not been regenerated from it.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| lb_bottom (lb 15, hb 7, vtune 0.2 V) | at most 3.2 GHz | 3.003 GHz | 3.148 GHz at ff_cold | met |
| hb_top (hb 0, lb 0, vtune 0.9 V) | at least 6.4 GHz | 6.019 GHz | 5.963 GHz at ss_hot | missed, pending |
| core_top (tank core configuration) | at least 6.4 GHz | 6.019 GHz | 5.963 GHz at ss_hot | missed, pending |
| band_overlap | at least 1 MHz | 233 MHz | 208 MHz at ss_cold | met |
| swing_lb_low, lb 15 | at least 0.5 V | 1.103 V | 0.850 V at ss_hot | met |
| swing_lb_high, lb 0 | at least 0.5 V | 1.026 V | 0.858 V at ss_hot | met |
| swing_hb_low, hb 7 | at least 0.5 V | 0.717 V | 0.526 V at ff_cold | met |
| swing_hb_high, hb 0 | at least 0.5 V | 0.619 V | 0.539 V at ff_cold | met |
| startup_lb, ss_cold, 12 samples | at most 40 ns | | 7.3 to 10.0 ns | met |
| startup_hb, ss_cold, 12 samples | at most 40 ns | | 6.8 to 7.9 ns | met |
| divider_ratio, ss_hot | 2 | | 2.000 | met |
| divider_swing, ss_hot | at least 0.3 V | | 0.372 V | met |
| function_lb, function_hb | 2 | 2.000, 2.000 | 2.000 at every corner | met |
| power | at most 20 mW | 16.7 mW | | met |
| code_overlap_lb (model) | at least 1 MHz | 33.4 MHz | 25.0 MHz at ss_hot | met |
| code_overlap_hb (model) | at least 1 MHz | 87.0 MHz | 54.7 MHz at ss_hot | met |
| phase_noise, 1 MHz from 4.4 GHz (model estimate, every term) | at most -108 dBc/Hz | -116.7 dBc/Hz | -116.0 dBc/Hz at ss_hot | met |
| model_agreement (model against transistors) | at most 2% | 0.60% | | met |
| phase_noise_stretch (model estimate) | at most -114 dBc/Hz | -116.7 dBc/Hz | -116.0 dBc/Hz at ss_hot | stretch, met |
| fomt_stretch (model) | at most -200 dBc/Hz | -197.5 dBc/Hz | | stretch, missed |
| tail_pushing (own row, tt) | 0.75 to 1.25 | 0.590 | | missed, pending |
| device_voltage (own row, every corner) | at most 1.5 V | 1.434 V | 1.443 V at ff_cold | met |
| junction_voltage (own row, every corner) | at most 12 V | 1.714 V | 1.872 V at ff_cold | met |
| divider ratio at all four ends (own rows) | 2 | 2.000 | 2.000 at every corner | met |
| divider_mismatch (own row, ss_hot, 12 samples) | 2 | | 2.000 in every sample | met |
| hb_starts_tt (own row) | at least 1 | 1.789 | | met |
| loop_gain_lb, loop_gain_hb (own rows, ss_hot) | at least 1.6 | | 1.559 and 1.577 | missed, pending |
| loop_gain_lb_rc, loop_gain_hb_rc (own rows, ss_hot, resistance extracted) | at least 1.6 | | 1.399 and 1.333 | missed, pending |
| modestep_to_hb, modestep_to_lb (own rows, ss_hot) | at most 40 ns | | 0.36 and 1.25 ns | met |
| codestep swing (own rows, ss_hot) | at least 0.4 V | | 0.361 V (lb), 0.346 V (hb) | missed, pending |
| codestep ratios (own rows, ss_hot) | 2 | | 2.000 after every step | met |
| tail_power_up (own row, every corner) | at most 150 us | 84 us | 97 us at ss_hot | met |

The high-band top misses by 6.8% at ss_hot, and lb_bottom keeps only 1.6% at ff_cold, so the two ends form one capacitance ratio that a uniform inductor trim cannot move; pricing the levers of the capacitance ladder is the next step's work (doc/notes/high-band-top.md). With resistance extracted in all five cells the loop gain at ss_hot is 1.399 and 1.333. The cores' tail paths read under 0.5 ohm and what is left lies in the banks (doc/runs.md). The tail lines are fixed and filtered at 0.5 to 0.7 nV/√Hz at 1 MHz, and the mode and code steps are made by switched tail segments, so the tail's path to the frequency through the swing no longer sets the phase noise. The cores are built for class C but conduct for 0.45 to 0.54 of the period at tt, and core_lb runs into triode at its peak (doc/notes/core-conduction.md). The reasons and the open work stand in `signoff/pending`.

![Tank and divider waveforms at tt in both modes](doc/function_tt.png)

The plot shows the last 2 ns of the `function` bench at tt with the tank core extracted, from the previous revision's CI run, drawn by `tools/plot_function.py` from that run's function/tt folder; it has not been redrawn with the switched tails.

![The five drawn tank-core cells](doc/layout.png)

The drawn tank core, plotted by `tools/plot_layout.py` from the GDS that `make layout` writes.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command. The layout plot also needs KLayout's Python module. `signoff` runs every bench at every corner and holds each figure to the specification, and its last line is the verdict: only `SIGNOFF PASS` is signed off, while `SIGNOFF OPEN` means that everything that failed stands on the pending list.

```
bash .ci/run     # installs the Python packages, builds the netlists, runs the tests and signoff
make sim         # the whole IP at typical in both modes, with its figures
make datasheet   # doc/datasheet.md and its curves from the folders that signoff run leaves
```

Outside CI, `make crossings` runs each block's shortest bench with the passives against the transistors, `make swing-crossings` runs the ends bench at both ends of vtune at every crossing of supply and temperature with typical, slow and fast devices, `make codestep-phases` runs the code steps at three more phases of the tank, `make conduction` prints each pair device's conduction fraction at tt on the schematic, and `rc/tidetank-rc.toml` runs the loss and loop-gain block benches on a resistance-and-capacitance extraction. `tools/deck_times.py build/signoff/NAME` adds up the minutes of each bench of a sign-off run from its run folders.

`make test` is what `.ci/run` calls. `signoff sim signoff/tidetank.toml BENCH --corner CORNER --out build/work/NAME` runs one bench at one corner by hand.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | 1 enables the selected core, the buffer and the divider |
| mode | input | 0 low band (core_lb), 1 high band (core_hb) |
| lb3..lb0 | input | low-band bank bits, lb3 the MSB; held at 0 in mode 1 |
| hb2..hb0 | input | high-band bank bits; held at 7 in mode 0 |
| vtune | input | varactor control, 0.2 to 0.9 V |
| iref | input | 50 uA into the pin |
| div_p, div_n | output | CML divider output at half the tank frequency |

Logic pins switch between vss and vdd. The testbenches drive every logic pin through 1 kohm. en rises with a 50 ps edge, and the code-step and mode-step benches move the mode and bank pins with 50 ps edges. iref comes from a current source with 1 Mohm in parallel, and div_p, div_n are loaded with a latch input that has its own bias. The tail lines are filtered and stay biased while en is low (0.51 mA of idle current at tt, schematic), so they must be given about 100 us after the supply rises before en is asserted; the row tail_power_up judges that time at every corner.

## Layout of the sources

| path | content |
|---|---|
| xschem/ | leaf cells: core_lb, core_hb, bank_lb, bank_hb, varactor, gate_bias, bias, buffer, latch |
| spice/ | ind5 (the lumped inductor model), div2, tank, vco and tidetank |
| layout/ | the Magic scripts of the five drawn tank-core cells |
| benches/ | the sign-off decks (ends, function, startup, divider, codestep, modestep, core) and block benches in benches/blocks/ |
| tidetank/ | waveform measurement, the seeded start-up noise, the finger merge of the extraction, the model and the datasheet generator |
| signoff/ | the four configurations (the whole IP, the drawn tank core, the loop gain on the resistance extraction, the end-code swings at both ends of vtune), the locked limits and the pending list |
| doc/ | design review, budget, run records and design notes |
