* Hand-written extract: one 10 um MIM whose plate term is split over three
* pairs of pieces, with a continued device card and decoys on other nets
.subckt discount_pieces top bottom vss
X0 top__a_10_20t0 bottom__a_30_40t1 sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
C0 top__a_10_20t0 vss 2.0e-15
C1 top__a_10_20t0 bottom__a_30_40t1 3.0e-15
C2 bottom__a_30_40n2 top__a_10_20n1 4.0e-15
C3 topx bottom 5.0e-15
C4 top bottom__a_30_40t3
+ 2.5e-15
C5 bottom__a_30_40t1 vss 1.0e-15
R0 top top__a_10_20t0 12.5
R1 bottom bottom__a_30_40t1 8.25
.ends discount_pieces
