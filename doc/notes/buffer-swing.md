# Buffer swing into div2

The buffer is a resistively loaded pair AC-coupled from p3 and p4. Its gates sit at 0.83 vdd from an rppd divider inside the cell. Its outputs reach the clock pairs of both latches through 390 fF coupling capacitors, and the clock lines are biased from the same 0.83 vdd node through 10 kohm. The load resistors therefore no longer set the latch tail voltage, and they were raised from about 190 ohm to about 350 ohm.

Every femtofarad at p3 lowers the high-band top, so the input pair was narrowed from 40 um to 33 um when the gain went up. Two 10 fF capacitors from each gate to the opposite drain cancel most of the gate-drain capacitance, which would otherwise grow with the gain. They also raise the input resistance that loads the tank.

## Results

Figures come from the schematic with estimated wire loads. The divider testbench drives the buffer through 150 ohm a side with a drive that grows over 20 ns.

| figure | deck | corner | value |
|---|---|---|---|
| buffer current, bias divider included | divider | tt | 2.34 mA |
| cin_ff, half circuit at 6.4 GHz | buffer_cin | tt | 72.7 fF |
| cin_ff, half circuit at 6.4 GHz | buffer_cin | ss_hot | 73.1 fF |
| input parallel resistance per side | buffer_cin | tt | 3.13 kohm |
| clock swing, 0.45 V drive at 6.4 GHz | divider | tt | 0.391 V |
| clock swing, 0.45 V drive at 6.4 GHz | divider | ss_hot | 0.374 V |
| clock swing, 0.30 V drive at 2.9 GHz | make divider-sweep | ss_hot | 0.396 V |

The input capacitance includes the 10 fF wire estimate at inp. The first cut (40 um pair, 190 ohm loads, clocks coupled directly) gave 76.3 fF and 1.66 kohm at tt, and 0.28 V of clock from 0.29 V at 3.4 GHz at ss_hot. The tail is 50 units of the 5 um by 0.5 um reference diode.

The clock swing stays below 0.4 V at 6.4 GHz, because the load is two 20 um clock gates, the coupling capacitors' bottom plates and the wiring. The divider needs less than that. It divides at 6.7 GHz at ss_hot with 0.17 V of clock (see the note on the free-running divider).
