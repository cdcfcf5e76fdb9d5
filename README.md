# tidetank

tidetank is a switch-less dual-mode LC VCO with a CML divide-by-2, for the local-oscillator path of a multi-band transceiver, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). One 5-port tapped inductor carries both modes. Its outer three-turn path (p1, p2) is driven by a class-C core for the low band and its inner two-turn path (p3, p4) by a second class-C core for the high band. A mode is chosen by enabling the tail of one core, so no switch touches the inductor. A 4-bit bank on the outer ports, a 3-bit bank on the inner ports and one MOS varactor tune the frequency, and a CML buffer on the inner ports drives the divider. The target is gapless coverage from 3.2 to 6.4 GHz at every corner.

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
 bias (iref mirror, en and mode decode) -- tails of core_lb, core_hb, buffer, div2
```

## Results

These figures come from `signoff run signoff/tidetank.toml` on this revision (the run that CI repeats), simulated on the schematic with estimated wire loads (cap_cpara) and the junction areas that the kit's device models compute from each width and finger count. No layout has been drawn yet, so no figure comes from an extracted layout, although several rows of the specification are to be judged there.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| lb_bottom (lb 15, hb 7, vtune 0.2 V) | at most 3.2 GHz | 3.05 GHz | 3.17 GHz at ff_cold | met |
| hb_top (hb 0, lb 0, vtune 0.9 V) | at least 6.4 GHz | 6.60 GHz | 6.54 GHz at ss_hot | met |
| band_overlap | at least 1 MHz | 310 MHz | 269 MHz at ss_cold | met |
| swing_lb_low, lb 15 | at least 0.5 V | 0.84 V | 0.52 V at ss_hot | met |
| swing_lb_high, lb 0 | at least 0.5 V | 0.81 V | 0.52 V at ss_cold | met |
| swing_hb_low, hb 7 | at least 0.5 V | 0.66 V | 0.40 V at ss_hot | pending |
| swing_hb_high, hb 0 | at least 0.5 V | 0.85 V | 0.73 V at ss_cold | met |
| startup_lb, ss_cold, 12 samples | at most 40 ns | | 17.6 to 22.0 ns | met |
| startup_hb, ss_cold, 12 samples | at most 40 ns | | 26.8 to 35.9 ns in 11 samples, one settles at 0.38 V | pending |
| divider_ratio, ss_hot | 2 | | 2.000 | met |
| divider_swing, ss_hot | at least 0.3 V | | 0.309 V | met |
| function_lb_tt, function_hb_tt | 2 | 2.000, 2.000 | | met |
| function_lb, function_hb | 2 | 2.000, 2.000 | 1.22 (lb 8) and unsettled (hb 4) at ss_hot | pending |
| power | at most 20 mW | 17.54 mW | | met |
| device_voltage (own row, ff_cold) | at most 1.5 V | | 1.41 V at ff_cold | met |
| top_divides (own row, hb 0) | 2 | 2.000 | 2.000 at every corner | met |
| code overlap, phase noise, model agreement | | | | model not built |

The slow corners lack loop gain at the lowest code of each mode (1.29 for core_lb and 1.19 for core_hb at ss_hot against 1.6, block bench `benches/blocks/loopgain.sp`), because the capacitor banks trade Q for their on/off ratio of 10, and the high band at hb 7 runs out of tail headroom under its class-C gate bias at 1.08 V. Each core's tail steps with its own bank code, so the high codes keep their swing and device voltage down. The reasons and the open work stand in `signoff/pending`, and the capacitance and current budget in doc/budget.md.

![Tank and divider waveforms at tt in both modes](doc/function_tt.png)

The plot shows the last 2 ns of the `function` bench at tt (schematic with estimated wire loads), drawn by `tools/plot_function.py`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. `signoff` runs every bench at every corner and holds each figure to the specification, and its last line is the verdict: only `SIGNOFF PASS` is signed off, while `SIGNOFF OPEN` means that everything that failed stands on the pending list.

```
bash .ci/run     # installs the Python packages, builds the netlists, runs the tests and signoff
make sim         # the whole IP at typical in both modes, with its figures
```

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

Logic pins switch between vss and vdd. The testbenches drive them through 1 kohm with 50 ps edges, feed iref from a current source with 1 Mohm in parallel, and load div_p, div_n with a latch input.

## Layout of the sources

| path | content |
|---|---|
| xschem/ | leaf cells: core_lb, core_hb, bank_lb, bank_hb, varactor, gate_bias, bias, buffer, latch |
| spice/ | ind5 (the lumped inductor model), div2, tank, vco and tidetank |
| benches/ | the sign-off decks (ends, function, startup, divider) and block benches in benches/blocks/ |
| tidetank/ | waveform measurement and the seeded start-up noise |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, budget, run records and design notes |
