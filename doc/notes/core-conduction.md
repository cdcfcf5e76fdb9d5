# conduction share of the core devices

The block bench `benches/blocks/conduction.sp` reads the channel current of each pair device (the `ids` operating value of the PSP device inside the kit's sg13_lv_nmos subcircuit) at both end codes of each mode, and prints the share of the period in which it exceeds 10% of its peak over the settled cycles. Class C needs at most 0.40, and a class-B half sine gives 0.47.

The first run (`signoff sim signoff/tidetank.toml conduction --corner tt --schematic`, schematic with estimated wire loads) printed these shares.

| end | settings | core | M1 | M2 |
|---|---|---|---|---|
| lb_low | mode 0, lb 15, hb 7, vtune 0.2 V | core_lb | 0.548 | 0.548 |
| lb_high | mode 0, lb 0, hb 7, vtune 0.9 V | core_lb | 0.577 | 0.579 |
| hb_low | mode 1, hb 7, lb 0, vtune 0.2 V | core_hb | 0.579 | 0.580 |
| hb_high | mode 1, hb 0, lb 0, vtune 0.9 V | core_hb | 0.418 | 0.415 |

No end runs in class C. The tail capacitor lets the tail node settle where the average device current equals the tail current, so the share is set by the gate swing against the overdrive that this current needs, not by the DC gate bias. In the `ends` run at ss_hot the gates swing about 0.2 V peak at the three wide-conduction ends (0.37 V at hb_high) while the mean gate to source voltage is about 0.6 V, so each device stays above threshold for more than half the period. Class C needs a larger gate swing against that overdrive, either from a higher coupling ratio or from less tail current per unit of pair width. The bench is rerun with each core change.
