# Buffer swing into div2

The buffer is a resistively loaded pair AC-coupled from p3 and p4. Its gates sit at 0.83 vdd from an rppd divider inside the cell, and its outputs drive the clock pairs of both latches directly.

## Results

Figures come from the schematic with estimated wire loads.

| figure | deck | corner | value |
|---|---|---|---|
| buffer current, bias divider included | divider | tt | 2.52 mA |
| cin_ff, half circuit at 6.4 GHz | buffer_cin | tt | 76.3 fF |
| cin_ff, half circuit at 6.4 GHz | buffer_cin | ss_hot | 75.7 fF |
| input parallel resistance per side | buffer_cin | tt | 1.66 kohm |
| clock swing, 0.43 V drive at 6.4 GHz | divider | tt | 0.335 V |
| clock swing, 0.43 V drive at 6.4 GHz | divider | ss_hot | 0.321 V |
| clock swing, 0.43 V drive at 7 GHz | divider with fin at 7 GHz | ss_hot | 0.301 V |

The input capacitance includes the 10 fF wire estimate at inp. The tail is 50 units of the 5 um by 0.5 um reference diode.

## Shortfall

The buffer does not reach 0.4 V differential peak into div2 at the testbench drive. Two limits meet here. The load is two 40 um clock pairs plus wiring, about 130 fF a side, and with 2.5 mA the largest swing that any load resistor can give at 7 GHz is I/(2 pi f C), about 0.44 V. The load resistor also sets the clock common mode, and above about 200 ohm the latch tail leaves saturation at ss_hot.

The first sizing (10 um input pair, 75 fF coupling capacitor) had a small-signal gain of 0.7 at 6.5 GHz. The input pair was widened to 40 um and the coupling capacitor raised to 390 fF, which keeps 0.85 of the drive at the gates. The divider toggles with the present swing at ss_hot up to 7 GHz. Reaching 0.4 V needs either a smaller clock load, which the latch headroom does not allow at the present current, or AC coupling into the clock pairs with their own bias, or more buffer current.
