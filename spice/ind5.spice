* ind5 lumped 5-port tapped inductor
.subckt ind5 p1 p2 p3 p4 ct vss

* outer segments p1-p3 and p4-p2
* 186 pH with k = 0.5 to the inner turns gives 1.6 nH on p1-p2 and n = 0.60
l_outer_p p1 outer_p_a 186p
* 0.24 ohm dc loss sets the low-frequency end of the outer q
r_outer_p outer_p_a outer_p_b 0.24
* skin branch: 0.59 ohm shunted by 15.7 pH (corner 6 GHz) raises the loss with frequency to hold q flat
r_skin_outer_p outer_p_b p3 0.59
l_skin_outer_p outer_p_b p3 15.7p
* 243 ohm across the segment stands for substrate loss and caps the q at 5 GHz
r_shunt_outer_p p1 p3 243

l_outer_n p2 outer_n_a 186p
r_outer_n outer_n_a outer_n_b 0.24
r_skin_outer_n outer_n_b p4 0.59
l_skin_outer_n outer_n_b p4 15.7p
r_shunt_outer_n p2 p4 243

* inner segments p3-ct and ct-p4
* 328 pH plus the 23.8 pH skin branch gives 0.7 nH on p3-p4
l_inner_p p3 inner_p_a 328p
* 0.44 ohm dc loss and the 0.91 ohm / 23.8 pH skin branch (corner 6.1 GHz) keep the inner q at 9.7 to 10.0
r_inner_p inner_p_a inner_p_b 0.44
r_skin_inner_p inner_p_b ct 0.91
l_skin_inner_p inner_p_b ct 23.8p
* 590 ohm substrate loss across the segment
r_shunt_inner_p p3 ct 590

l_inner_n p4 inner_n_a 328p
r_inner_n inner_n_a inner_n_b 0.44
r_skin_inner_n inner_n_b ct 0.91
l_skin_inner_n inner_n_b ct 23.8p
r_shunt_inner_n p4 ct 590

* coupling
* each outer segment couples to the inner turn on its own side with k = 0.5. The two halves do
* not couple to each other: the half-to-half mutual is folded into the self inductances, which
* holds for differential drive with ct at ac ground but not for common-mode excitation.
k_side_p l_outer_p l_inner_p 0.5
k_side_n l_outer_n l_inner_n 0.5

* spiral capacitance
c_p1 p1 vss 20f
c_p2 p2 vss 20f
c_p3 p3 vss 20f
c_p4 p4 vss 20f
c_ct ct vss 20f

.ends ind5
