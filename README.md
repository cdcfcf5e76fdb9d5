# tidetank

tidetank is a switch-less dual-mode LC VCO with a CML divide-by-2, for the local-oscillator path of a multi-band transceiver, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). One 5-port tapped inductor carries both modes. Its outer three-turn path (p1, p2) is driven by a core biased for class C for the low band and its inner two-turn path (p3, p4) by a second such core for the high band. A mode is chosen by enabling the tail of one core, so no switch touches the inductor. A 4-bit bank on the outer ports, a 3-bit bank on the inner ports and one MOS varactor tune the frequency, and a CML buffer on the inner ports drives the divider. The target is gapless coverage from 3.2 to 6.4 GHz at every corner.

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

These figures come from `signoff run signoff/tidetank.toml` and `signoff run signoff/tankcore.toml` in a run of `.ci/run` on a clean clone of this revision's layout commit. The five drawn cells (both cores, both banks, the varactor) are simulated from their extracted layout, merged by finger (doc/notes/merged-extraction.md), with capacitance only; the rest of the IP is simulated from its schematics, with the estimated wire loads that stay outside the drawn core. signoff's own table labels every figure "schematic", while each run's cells.spice holds the five cells "extracted by the project".

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| lb_bottom (lb 15, hb 7, vtune 0.2 V) | at most 3.2 GHz | 3.003 GHz | 3.125 GHz at ff_cold | met |
| hb_top (hb 0, lb 0, vtune 0.9 V) | at least 6.4 GHz | 6.369 GHz | 6.327 GHz at ss_hot | missed, pending |
| core_top (tank core configuration) | at least 6.4 GHz | 6.369 GHz | 6.327 GHz at ss_hot | missed, pending |
| band_overlap | at least 1 MHz | 264 MHz | 253 MHz at ss_hot | met |
| swing_lb_low, lb 15 | at least 0.5 V | 1.065 V | 0.819 V at ss_hot | met |
| swing_lb_high, lb 0 | at least 0.5 V | 0.944 V | 0.779 V at ss_cold | met |
| swing_hb_low, hb 7 | at least 0.5 V | 0.734 V | 0.598 V at ss_cold | met |
| swing_hb_high, hb 0 | at least 0.5 V | 0.732 V | 0.677 V at ss_cold | met |
| startup_lb, ss_cold, 12 samples | at most 40 ns | | 10.1 to 11.5 ns | met |
| startup_hb, ss_cold, 12 samples | at most 40 ns | | 14.4 to 17.1 ns | met |
| divider_ratio, ss_hot | 2 | | 2.000 | met |
| divider_swing, ss_hot | at least 0.3 V | | 0.372 V | met |
| function_lb_tt, function_hb_tt | 2 | 2.000, 2.000 | | met |
| function_lb, function_hb | 2 | 2.000, 2.000 | 2.000 at every corner | met |
| power | at most 20 mW | 17.08 mW | | met |
| device_voltage (own row, ff_cold) | at most 1.5 V | | 1.404 V | met |
| junction_voltage (own row, ff_cold) | at most 12 V | | 1.86 V | met |
| divider ratio at all four ends (own rows) | 2 | 2.000 | 2.000 at every corner | met |
| divider_mismatch (own row, ss_hot, 12 samples) | 2 | | 2.000 in every sample | met |
| loop_gain_lb, loop_gain_hb (own rows, ss_hot) | at least 1.6 | | 1.528 and 1.564 | missed, pending |
| modestep_to_hb, modestep_to_lb (own rows, ss_hot) | at most 40 ns | | 26.2 and 14.1 ns | met |
| codestep (own rows, ss_hot) | at least 0.4 V and ratio 2 | | the tank stops at the up steps | missed, pending |
| code overlap, phase noise, model agreement | | | | model not built |

The drawn core misses the high-band top by 1.1% at ss_hot and 0.5% at tt, and meets it at ss_cold and ff_cold. It adds 154 fF referred to p1 to the 594 fF of the schematic's C_min (doc/budget.md), where the estimated wire loads had carried about 30 fF. On the schematic the top is 7.05 GHz at ss_hot. Every other locked row that has a bench yet is met on the extracted core. Each core's tail steps with its own bank code, and a trim on the reference current gives the slow corners more tail current and ff_cold less, which holds the swings at least 0.5 V at the slow corners and the device voltage under 1.5 V at ff_cold (doc/notes/slow-corner-gain.md, doc/notes/swing-corner-spread.md). The cores are biased for class C, but the conduction block bench at tt shows each device conducting for 0.47 to 0.56 of the period. The reasons and the open work stand in `signoff/pending`, and the capacitance and current budget in doc/budget.md.

![Tank and divider waveforms at tt in both modes](doc/function_tt.png)

The plot shows the last 2 ns of the `function` bench at tt with the tank core extracted, from the same CI run, drawn by `tools/plot_function.py`.

![The five drawn tank-core cells](doc/layout.png)

The drawn tank core, plotted by `tools/plot_layout.py` from the GDS that `make layout` writes.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. The two plots also need matplotlib and KLayout's Python module. `signoff` runs every bench at every corner and holds each figure to the specification, and its last line is the verdict: only `SIGNOFF PASS` is signed off, while `SIGNOFF OPEN` means that everything that failed stands on the pending list.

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

Logic pins switch between vss and vdd. The testbenches drive every logic pin through 1 kohm. en rises with a 50 ps edge, and the code-step and mode-step benches move the mode and bank pins with 50 ps edges. iref comes from a current source with 1 Mohm in parallel, and div_p, div_n are loaded with a latch input that has its own bias.

## Layout of the sources

| path | content |
|---|---|
| xschem/ | leaf cells: core_lb, core_hb, bank_lb, bank_hb, varactor, gate_bias, bias, buffer, latch |
| spice/ | ind5 (the lumped inductor model), div2, tank, vco and tidetank |
| layout/ | the Magic scripts of the five drawn tank-core cells |
| benches/ | the sign-off decks (ends, function, startup, divider, codestep, modestep, core) and block benches in benches/blocks/ |
| tidetank/ | waveform measurement, the seeded start-up noise and the finger merge of the extraction |
| signoff/ | the two configurations (the whole IP, the drawn tank core), the locked limits and the pending list |
| doc/ | design review, budget, run records and design notes |
