* Hand-written extract: 1 aF more between the plates than the 8.403 fF expected
.subckt discount_just_above top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom 8.404e-15
.ends discount_just_above
