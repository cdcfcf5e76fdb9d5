# tail line currents below their sizes

The core tail lines in bias are pmos copies of vbp (1.25 uA per um at l = 0.5 um) summed into a diode, with code legs switched by the bank bits. The bias_op block bench now prints the current of each line's diode. At ss_hot, hb 7, the core_hb line read 78 uA where its legs were sized for 112 uA, and adding 17 um of leg width changed it by less than 0.1 uA.

The legs were single fingers of up to 22.9 um. The 22.9 um leg of hb2 carried 13.0 uA while the 11.4 um leg of hb1 beside it carried 14.6 uA, so a one-finger device wider than about 10 um gave no more current than a narrower one in this model. The first circuit's hb2 leg (17.2 um, one finger) was short in the same way, and its core_hb never reached the 8.5 mA that its comment claimed.

Every leg is now split into fingers of 5 um or less. The enable switches of the two core lines (16 um) and the leg switches (4 um) were widened in the same change, so the share of each was not measured apart. After both, the bias_op bench reads 88 uA at tt and 95 uA at ss_hot on the hb 7 line, and 138 uA at ss_hot on the lb 15 line, as sized.
