# Merged extraction of the tank core

Magic extracts every finger of the tank core as its own sg13_lv_nmos instance, 314 in core_hb where the schematic has 5, and the transients of the whole IP ran several times slower on it than on the schematics. `make merged` therefore extracts each drawn cell with `signoff extract` and passes the result through `python3 -m tidetank.merge`, which writes build/merged/CELL.spice. Both configurations simulate the tank core from these files through their `extracted` keys.

Fingers are merged when they have the same model, l, w, ng, gate, body and other parameters, and the same two drain and source nets in either order. The merged instance keeps the drawn finger width and gets m equal to the number of fingers. Junction areas and perimeters are summed on each net and divided among the m copies, so every net keeps its junction capacitance. Wiring capacitors, resistors, passive devices, comments and ports pass unchanged, and a netlist that cannot be read is refused.

## Copies rather than fingers

The kit's sg13_lv_nmos takes w as the total width and divides its outer fringe capacitance by ng, so fingers merged into one instance with ng set lose most of their fringe capacitance. An instance with m copies simulates exactly as the separate fingers do. In the mismatch models the kit scales its threshold and mobility draws by 1/sqrt(m l w), so one draw for m copies has the spread of the fingers' average for those two. It draws width and length only once for an instance, so m copies of one finger keep a single finger's width and length spread, and the merged netlist overstates that part of the mismatch. The cmin block bench at tt shows the difference on core_hb (extracted layout).

| core_hb netlist | core_hb on | c_min | top |
|---|---|---|---|
| Magic's fingers (build/work/merge/cmin_flat) | 459.55 fF | 935.31 fF | 5.8232 GHz |
| merged into m copies (build/work/merge/cmin_core_hb) | 459.55 fF | 935.31 fF | 5.8232 GHz |
| merged into one instance with ng (build/work/merge/cmin_core_hb_ng) | 339.42 fF | 892.75 fF | 5.9604 GHz |

A finger with as=0 leaves the model to compute all four junction values, unevenly between drain and source for an even ng. Such fingers are merged only with others like them and in one orientation.

## Agreement and run time

The core bench (`signoff sim ... core --corner tt`) was run on the extracted layout, with Magic's fingers through configurations that differ from signoff/tankcore.toml only in their `extracted` keys (build/work/merge/ab), and with every cell merged through signoff/tankcore.toml itself. The netlists of every run come from the same layouts.

| cells merged | run | hb_high_ghz | hb_high_swing_v | CPU time |
|---|---|---|---|---|
| none | build/work/merge/core_flat | 5.74573 | 0.68441 | 491 s |
| core_hb | build/work/merge/core_core_hb | 5.74573 | 0.68434 | 280 s |
| core_lb, core_hb, varactor | build/work/merge/core_three | 5.74567 | 0.68437 | 184 s |
| all five | build/work/merge/core_signoff | 5.74568 | 0.68438 | 79 s |

The merged netlists agree with Magic's within 0.06 MHz in frequency (1e-5 of it) and 0.1 mV in swing (1.5e-4 of it), and the bench runs 6.2 times faster with all five cells merged. The cmin bench through signoff/tidetank.toml with all five merged (build/work/merge/cmin_signoff) gives the same figures as Magic's fingers in all printed digits.

## Resistor chains

The varactor's gate bias is a chain of 32 rppd segments a side, and its extraction carries 64 resistor instances and about 400 wiring capacitors on the joints between them. Every transient of the IP ran about three times slower than before the chain was drawn. `tidetank.merge` therefore also joins each series chain of poly resistor segments whose joints meet nothing but the two segments and wiring capacitors. It keeps every fourth joint, starting from the second, and moves each dropped joint's capacitors to the nearest kept one, summing the capacitors that then join the same two nets. The heads of the dropped joints, about 70 ohm each, are left out of a chain of 1.6 Mohm.

A first version joined each chain into one resistor and moved the joints' capacitors to the chain's ends. That put the couplings from the ports to the mid-chain joints onto the filtered vref node, which is ground at RF, and the top moved from 6.024 to 5.864 GHz. The kept joints are at least one segment (about 50 kohm) from either end, so they stay as free at RF as the joints they stand for.

Core bench at tt on the extracted core (`signoff sim signoff/tankcore.toml core --corner tt`):

| varactor chain | run | hb_high_ghz | hb_high_swing_v | CPU time |
|---|---|---|---|---|
| 64 segments as extracted | build/work/speed/before | 6.024 | 0.7377 | 256 s |
| one resistor a side, capacitors at the ends | build/work/speed/after | 5.864 | 0.5773 | 150 s |
| 18 resistors, every fourth joint kept | build/work/speed/after2 | 6.018 | 0.7376 | 182 s |

The kept form reads the top 0.1% low, so the sign-off figures of the top err on the safe side by that much.

## Sign-off

`signoff run signoff/tankcore.toml --only lvs,pex` (build/work/merge/r) accepts all five merged netlists.

| cell | devices matched | ports | wiring |
|---|---|---|---|
| core_lb | 7 | 6 | 275.2 fF |
| core_hb | 7 | 6 | 434.6 fF |
| bank_lb | 61 | 8 | 499.7 fF |
| bank_hb | 33 | 7 | 421 fF |
| varactor | 6 | 5 | 93.91 fF |

With `extracted` set, `signoff extract` writes the given netlist instead of Magic's, so make extracts with `-D extracted=` and refuses any input that is not Magic's. It writes nothing for a layout that fails LVS, and then no merged netlist is made and every simulation of the drawn core stops until the layout matches its schematic again.
