* Hand-written extract: a MIM device with w and l in meters
.subckt discount_scaled_width top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10u w=10u
C0 top bottom 8.5e-15
.ends discount_scaled_width
