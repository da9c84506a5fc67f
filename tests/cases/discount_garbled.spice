* Hand-written extract: a capacitor with an unreadable value
.subckt discount_garbled top bottom vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom 8.5e-15
C1 top vss 2.0x
.ends discount_garbled
