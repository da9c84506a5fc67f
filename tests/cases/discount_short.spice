* Hand-written extract: a 10 um MIM with 5 fF between its plates, less
* than the 8.403 fF expected
.subckt discount_short top bottom vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 top bottom__a_30_40t0 2f
C1 bottom top 3f
C2 bottom vss 10f
.ends discount_short
