* Hand-written extract: a MIM device with nothing between its plates
.subckt discount_no_term top bottom vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top vss 2e-15
C1 bottom vss 10e-15
C2 topx bottom 1e-15
.ends discount_no_term
