* Hand-written extract: a 10 um MIM whose smaller plate term comes first
.subckt discount_small_first top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom 1e-15
C1 top bottom 10e-15
.ends discount_small_first
