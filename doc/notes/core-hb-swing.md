# core_hb swing at ss_hot

With a 100 um pair and 870 fF coupling capacitors, core_hb reached only 0.48 V differential peak at p3 at ss_hot, hb 7, in the ladder stand-in. The tail node fell from 0.33 V at the operating point to 0.14 V while oscillating, so the tail device left saturation and its current dropped to 4.6 mA. The pair needs a large gate-source voltage to carry the class-C current pulses, and the gate bias cannot rise further because it already sits about 0.1 V below the 1.08 V supply.

The pair was widened to 140 um with the same coupling capacitors and its replica in gate_bias to 1 um. The swing is now 0.65 V at ss_hot, with the tail node at 0.18 V and 5.3 mA. A 140 um pair with 1.2 pF coupling capacitors gave only 0.61 V, because the larger gate drive pushes the pair further into triode at the drain troughs.

The tail current while oscillating is still well below the 7 mA of the operating point at ss_hot. More headroom for the tail is the open item.
