* Hand-written extract: a line that is no SPICE card
.subckt discount_stray top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom 8.5e-15
extraction stopped here
.ends discount_stray
