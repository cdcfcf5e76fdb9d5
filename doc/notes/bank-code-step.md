# bank code step while oscillating

The code-step bench (`benches/codestep.sp`) steps lb from 7 to 8 at 60 ns and back at 100 ns in mode 0, and hb from 3 to 4 and back in mode 1, with the pins driven through 1 kohm and 50 ps edges. Its first run at ss_hot (`signoff sim signoff/tidetank.toml codestep --corner ss_hot`, schematic with estimated wire loads) lost the oscillation at the first step in both modes.

| mode | before the step | after the step | after the step back |
|---|---|---|---|
| 0, lb 7 to 8 | 0.740 V | 0.124 V peak within 5 ns, then below 3 mV until the step back | restarts and settles at 0.73 V, ratio 2 |
| 1, hb 3 to 4 | 0.664 V | 0.145 V peak within 5 ns, then below 3 mV until the step back | restarts and settles at 0.65 V, ratio 2 |

A rerun of the low-band case with the bank nodes saved shows the cause. When lb3 rises, the drain and source of the MSB switch are still held at vmid (0.54 V) and fall only through the 20 um rppd hold resistors and the bank node capacitance. At 89 ns they were still at 0.34 V, so the eight MSB switches conducted only partly and loaded the tank with their channel resistance for tens of nanoseconds. The switches turned off at the same edge charge towards vmid just as slowly. The loop gain stays below 1 while the bank bias settles, and the tank, once dead, does not restart at lb 8 or hb 4 within the 40 ns before the step back, although both codes start from the kick within about 30 ns of en in the `function` bench at ss_hot. The load of the hold paths also pulls vmid down from 0.54 V to 0.47 V.

The fix lies in the banks, whose switch bias must settle within a few nanoseconds of a gate edge: a hold path that pulls a switched-on unit's drain and source to vss directly rather than through the hold resistors, or smaller hold resistors with a vmid that can carry their current. The bench is rerun with each bank change, and its rows stay missed until then.

The mode-step bench (`benches/modestep.sp`, `signoff sim signoff/tidetank.toml modestep --corner ss_hot --schematic`) shows the same loss. Going from mode 0 at lb 8, hb 7 to mode 1 at hb 4, lb 0 changes bank bits as well as the tails, and the tank fell below 25 mV within 5 ns of the edge. It restarted from the kick about 20 ns later and settled at 0.465 V at p3, p4, below the 0.5 V that the row asks, so hb_ns printed its failing value of 999 ns. The step back to mode 0 also lost the tank, which restarted and met 0.5 V with the divider halving it 14.1 ns after the edge. While the tank was dead the divider ran free at about 0.21 V differential peak.

The banks then gained a pull-down device from each switch's drain and source to vss, gated by the same bit. A rerun of the code-step bench at ss_hot on the schematic (`signoff sim signoff/tidetank.toml codestep --corner ss_hot --schematic`) no longer loses the tank for long, and the divider halves the tank after every step. The swing still collapses for a few nanoseconds at the first step: lb_min_v = 0.221 V (about 1 ns after lb 7 to 8, back above 0.7 V within 4 ns) and hb_min_v = 0.048 V (about 1.5 ns after hb 3 to 4, back above 0.5 V within 6 ns), against the 0.4 V of the codestep rows. The step back costs less (0.64 V and 0.35 V at their lowest). The turn-on of the new units is still the loss, so their drain and source must reach vss faster than the tank swing decays, within about one nanosecond at ss_hot. The bench is rerun with each bank change.

Returning bank_hb's hold resistors to 10 kohm with the pull-downs in place changed the hb dip only from 0.043 V to 0.048 V, so the bias path is not what limits the high band. The step from hb 3 to 4 switches four sevenths of bank_hb at once, and the tank loses most of its energy into the units that change state. The pull-downs were not drawn in the bank layouts, so the schematics left them out again before the sign-off. On the extracted core without them, the tank stops at the up steps of both modes at ss_hot and restarts after the step back.

## Three-transistor switch with bit drivers

Each bit now has two pull-downs (MDPk, MDNk) from its switch nodes to vss, gated like the switch, and a driver of two inverters inside the bank (MAPk, MANk, then MBPk, MBNk), so the switch, pull-down and hold gates get an edge of tens of picoseconds whatever the pin's source. The bit pins keep their polarity. The hold path from vmid through the 40 kohm resistors is unchanged, because a smaller hold resistance did not change the dip (below). The banks gained a vdd port for the drivers.

| device, per unit of the bit | bank_lb | bank_hb |
|---|---|---|
| pull-down on each switch node | 0.5 um | 4.5 um |
| first inverter, nmos and pmos | 1 and 2 um, two fingers for the MSB | 1 and 2 um |
| second inverter, nmos and pmos | 1 and 2 um | 4 and 8 um |

The pull-down width trades the dip against the off capacitance. A short deck that steps only hb from 3 to 4 at 60 ns (build/work/banks/exp/cs_hb.sp, ss_hot, schematic, the step at the same phase as the code-step bench) and the bank block bench at tt (schematic) gave:

| bank_hb pull-down a unit | smallest swing after the step | bank_hb all off at p3 | LSB on/off ratio | Q at 6 GHz, all on |
|---|---|---|---|---|
| none | | 238.8 fF | 9.10 | 16.1 |
| 1.5 um | 0.169 V | 246.5 fF | 8.98 | 16.3 |
| 4.5 um | 0.311 V | 261.3 fF | 8.53 | 16.7 |
| 9 um | 0.373 V | 283.1 fF | 7.92 | 17.3 |
| 9 um, hold resistors 10 kohm | 0.371 V | | | |
| 18 um | 0.416 V | 325.4 fF | 6.93 | 18.5 |

4.5 um was kept because every femtofarad at p3 costs the high-band top, which is already short of 6.4 GHz. In bank_lb, 0.5 um a unit adds 5.9 fF at p1 (124.4 against 130.3 fF all off, bank block bench at tt, schematic), and the whole schematic code-step bench at ss_hot with 0.5 um in bank_lb and 1.5 um in bank_hb (build/work/banks/cs-sch1) gave lb_min_v = 0.322 V and hb_min_v = 0.169 V with every divider ratio at 2, where the tank had stopped before.

The saved bank nodes show what is left. The units that switch on are at vss within about 0.5 ns of the pin edge. The units that switch off keep the charge that they held at the edge, so their switch nodes start at a DC level set by the tank voltage at that instant (down to -0.41 V at the sp node of bit 1 after the hb step), and the off switches and junctions conduct until the hold path has brought them back to vmid. The loss therefore depends on the phase of the tank at the edge, and the code-step rows are judged at one phase only.
