* Hand-written extract: a MIM device of the second layer, above met4
.subckt discount_second_layer top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_2 l=10 w=10
C0 top bottom 7e-15
.ends discount_second_layer
