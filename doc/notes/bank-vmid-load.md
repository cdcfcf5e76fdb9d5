# bank hold network loading vmid

In the first whole-IP run vmid sat at 0.13 V instead of 0.6 V. Each bit's hold node was fed from vmid through a 10 kohm rppd, and the bit's pull-down took that node to vss whenever the bit was asserted. Every asserted bit therefore hung 10 kohm from vmid to vss, against a 20 kohm divider in gate_bias, so the off switches were held far below vdd/2.

The rppd from vmid was replaced by a 1 um pmos with its source and well on vmid and its gate on the bit. When the bit is low the pmos connects the hold node to vmid, which then carries no dc current because the hold node sees only the off switch nodes. When the bit is high the pmos is off and the nmos pulls the hold node to vss. vmid now reads 0.60 V at tt with lb 8 and hb 7 asserted.
