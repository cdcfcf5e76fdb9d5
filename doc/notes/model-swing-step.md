# model's swing step near a table level

The model finds each setting's frequency and swing together: it reads the blocks at the present frequency and the cores and the varactor at the present swing, solves the two-node network, and moves the swing halfway to the level at which the active core's large-signal gain meets the tank's loss. With the high band's retrimmed lines, hb 1 at vtune 0.55 V at ss_cold settled near 0.60 V, one of the levels of the large-signal table, where the loss grows about three times as fast with the swing as the core's gain falls. Each half step then overshot: the swing went back and forth between 0.6019 and 0.6025 V, the frequency between 5.4341 and 5.4342 GHz, and the difference shrank by only about 1% every two steps. After 200 steps the model stopped with "the frequency does not converge" and printed nothing at ss_cold (clean-clone CI run of that revision, spec/model/ss_cold).

A step whose swing error has changed sign is now halved again, down to a 64th of the error. hb 1 then settles within a few steps at 0.604 V. Over every code and vtune at tt, ss_hot and ff_cold the frequencies and swings from the same CI run's block and large-signal tables move by less than 1e-6 against the half steps alone. tests/test_model.py has a tank whose loss grows three times as fast as the gain falls, which the half steps alone never settle.
