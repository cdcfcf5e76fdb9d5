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

These figures come from `signoff run signoff/tidetank.toml` and `signoff run signoff/tankcore.toml` in one run of `.ci/run` on a clean clone of the revision that merged the via walls, the bank drivers and the 0.4 um varactor (the model bench included). The five drawn cells (both cores, both banks, the varactor) are simulated from their extracted layout with capacitance only, merged by finger and by bias-chain segment (doc/notes/merged-extraction.md); the rest of the IP is simulated from its schematics. signoff's own table labels every figure "schematic", while each run's cells.spice holds the five cells "extracted by the project". Rows marked model come from tidetank/model.py, which simulates the same cells block by block. doc/datasheet.md gives every row by corner with the curves; it was generated from a copy of that run's build/signoff folders (build/ci/).

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| lb_bottom (lb 15, hb 7, vtune 0.2 V) | at most 3.2 GHz | 3.003 GHz | 3.148 GHz at ff_cold | met |
| hb_top (hb 0, lb 0, vtune 0.9 V) | at least 6.4 GHz | 6.019 GHz | 5.963 GHz at ss_hot | missed, pending |
| core_top (tank core configuration) | at least 6.4 GHz | 6.019 GHz | 5.963 GHz at ss_hot | missed, pending |
| band_overlap | at least 1 MHz | 233 MHz | 211 MHz at ss_cold | met |
| swing_lb_low, lb 15 | at least 0.5 V | 1.092 V | 0.825 V at ss_hot | met |
| swing_lb_high, lb 0 | at least 0.5 V | 1.046 V | 0.861 V at ss_hot | met |
| swing_hb_low, hb 7 | at least 0.5 V | 0.714 V | 0.537 V at ff_cold | met |
| swing_hb_high, hb 0 | at least 0.5 V | 0.634 V | 0.567 V at ss_cold | met |
| startup_lb, ss_cold, 12 samples | at most 40 ns | | 12.2 to 14.1 ns | met |
| startup_hb, ss_cold, 12 samples | at most 40 ns | | 18.2 to 21.1 ns | met |
| divider_ratio, ss_hot | 2 | | 2.000 | met |
| divider_swing, ss_hot | at least 0.3 V | | 0.373 V | met |
| function_lb, function_hb | 2 | 2.000, 2.000 | 2.000 at every corner | met |
| power | at most 20 mW | 16.4 mW | | met |
| code_overlap_lb (model) | at least 1 MHz | 33.3 MHz | 25.2 MHz at ss_hot | met |
| code_overlap_hb (model) | at least 1 MHz | 85.9 MHz | 53.8 MHz at ss_hot | met |
| phase_noise, 1 MHz from 4.4 GHz (model estimate) | at most -108 dBc/Hz | -113.4 dBc/Hz | -111.3 dBc/Hz at ff_cold | met |
| model_agreement (model against transistors) | at most 2% | 0.65% | | met |
| phase_noise_stretch (model estimate) | at most -114 dBc/Hz | -113.4 dBc/Hz | -111.3 dBc/Hz at ff_cold | stretch, missed |
| fomt_stretch (model) | at most -200 dBc/Hz | -194.2 dBc/Hz | | stretch, missed |
| device_voltage (own row, every corner) | at most 1.5 V | 1.421 V | 1.452 V at ff_cold | met |
| junction_voltage (own row, every corner) | at most 12 V | 1.708 V | 1.878 V at ff_cold | met |
| divider ratio at all four ends (own rows) | 2 | 2.000 | 2.000 at every corner | met |
| divider_mismatch (own row, ss_hot, 12 samples) | 2 | | 2.000 in every sample | met |
| loop_gain_lb, loop_gain_hb (own rows, ss_hot) | at least 1.6 | | 1.536 and 1.563 | missed, pending |
| modestep_to_hb, modestep_to_lb (own rows, ss_hot) | at most 40 ns | | 27.2 and 12.3 ns | met |
| codestep swing (own rows, ss_hot) | at least 0.4 V | | 0.355 V (lb), 0.327 V (hb) | missed, pending |
| codestep ratios (own rows, ss_hot) | 2 | | 2.000 after every step | met |

The high-band top misses by 6.8% at ss_hot. The varactor with a channel short enough for its loss at 4 to 7 GHz, its 10 pF coupling and the via walls that keep resistance out of the RF paths added about 220 fF referred to p1, and lb_bottom keeps only 1.6% at ff_cold, so the inductor has no room (doc/notes/high-band-top.md, doc/budget.md). With resistance extracted in all five cells the loop gain at ss_hot is 0.963 and 0.694, so the cores' vss path and the varactor are still open work for silicon (doc/runs.md). The cores are biased for class C, but the conduction block bench at tt shows each device conducting for 0.47 to 0.56 of the period. The reasons and the open work stand in `signoff/pending`.

![Tank and divider waveforms at tt in both modes](doc/function_tt.png)

The plot shows the last 2 ns of the `function` bench at tt with the tank core extracted, from the same CI run, drawn by `tools/plot_function.py` from that run's function/tt folder.

![The five drawn tank-core cells](doc/layout.png)

The drawn tank core, plotted by `tools/plot_layout.py` from the GDS that `make layout` writes.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command. The layout plot also needs KLayout's Python module. `signoff` runs every bench at every corner and holds each figure to the specification, and its last line is the verdict: only `SIGNOFF PASS` is signed off, while `SIGNOFF OPEN` means that everything that failed stands on the pending list.

```
bash .ci/run     # installs the Python packages, builds the netlists, runs the tests and signoff
make sim         # the whole IP at typical in both modes, with its figures
make datasheet   # doc/datasheet.md and its curves from the folders that signoff run leaves
```

Outside CI, `make crossings` runs each block's shortest bench with the passives against the transistors, `make codestep-phases` runs the code steps at three more phases of the tank, `make conduction` prints each pair device's conduction fraction at tt on the schematic, and `rc/tidetank-rc.toml` runs the loss and loop-gain block benches on a resistance-and-capacitance extraction. `tools/deck_times.py build/signoff/NAME` adds up the minutes of each bench of a sign-off run from its run folders.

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
| signoff/ | the three configurations (the whole IP, the drawn tank core, the loop gain on the resistance extraction), the locked limits and the pending list |
| doc/ | design review, budget, run records and design notes |
