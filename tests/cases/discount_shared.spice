* Hand-written extract: two 10 um MIM units on the same plate nets, as the
* tiled sampling capacitor joins them, with 12 fF between the nets
.subckt discount_shared top bottom vss
X0 top__a_1_1t0 bottom__a_2_2t0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 top__a_1_1t1 bottom__a_2_2t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top__a_1_1t0 bottom__a_2_2t0 7e-15
C1 bottom__a_2_2t1 top__a_1_1t1 5e-15
C2 bottom vss 11e-15
.ends discount_shared
