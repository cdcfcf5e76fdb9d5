# Varactor loss with resistance

The varactor's two gate bars collect the fingers of each side on poly, a row of poly contacts and a via row from first to fifth metal, and the fifth metal is the bottom plate of the side's coupling capacitors. At ss_hot, vtune 0.2 V and vvar 0.455 V, the varactor's differential conductance is small, and only its gate path and the capacitors' top-plate strips carry RF current through drawn metal.

## Measured loss

On this revision the resistance extraction adds about 0.11 mS at p3, not the 3.7 mS recorded on an earlier drawing. The loss block bench at ss_hot gives the varactor term as 0.040 mS with capacitance only (build/work/vss/loss-c) and 0.152 mS with all five cells extracted with resistance (build/work/vss/loss-rc). The 3.7 mS came from the difference between two runs of an earlier drawing (build/work/banks/rc4-banks and build/work/banks/rc4), whose high-band load differed by more than the varactor term.

A deck that drives the varactor alone differentially at p and n with the bias of the loop-gain bench (build/work/var) reads the same difference, 0.036 mS against 0.138 mS at 3.9 GHz. Shorting each group of the varactor's extracted resistors in turn located it.

| resistors shorted | Re(Y) at 3.9 GHz |
|---|---|
| none, capacitance-only extraction | 0.036 mS |
| none, resistance extraction | 0.138 mS |
| vss and body network (9.6 ohm a finger along the row) | 0.138 mS |
| vtune (1.6 and 12.3 ohm to the pin) | 0.138 mS |
| top-plate strips (0.083 ohm each) | 0.131 mS |
| gate nets | 0.047 mS |

The gate nets hold it. Each side's fingers join the capacitors' bottom plates through 0.685 ohm, and the second capacitor hangs 0.089 ohm further on. That is the drawn gate path, but Magic's resistance extraction joins each via area to its metals at one point, so the 78 um via row of each gate bar was modelled as one contact in the middle of the bar.

## Fix

The varactor script sets `via_piece`, so that each gate bar's via row is painted as fifteen pieces 0.3 um apart, with 180 cuts a level in place of 188. The extraction then reads 0.276 ohm from the fingers to the plates (0.045 ohm on to the second plate) and 0.091 mS at 3.9 GHz. No device, net or metal changed, and LVS and the kit's DRC decks pass. In the loop-gain bench at ss_hot on the resistance extraction, the high-band load fell from 9.030 to 8.984 mS and the loop gain rose from 1.275 to 1.281 (build/work/vss/after3-rc and build/work/vss/after4-rc).

What remains, about 0.05 mS, is the poly of the fingers and the poly contacts, which the layout script's estimate of 0.84 ohm a side already holds.
