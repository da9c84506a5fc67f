* Hand-written extract: a 10 um MIM device with m=2
.subckt discount_multiplied top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
C0 top bottom 20e-15
.ends discount_multiplied
