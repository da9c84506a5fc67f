* Hand-written extract: a MIM device with both plates on pieces of one net
.subckt discount_one_net top
X0 top__a_1_1t0 top__a_1_1t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top__a_1_1t0 top__a_1_1t1 8.5e-15
.ends discount_one_net
