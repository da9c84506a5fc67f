* Hand-written extract: a MIM device without w
.subckt discount_no_width top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10
C0 top bottom 8.5e-15
.ends discount_no_width
