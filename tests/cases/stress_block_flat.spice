* ---------------------------------------------------------------------------
* stress_block_flat.spice : a block as an extraction writes it, flat
* ---------------------------------------------------------------------------

.subckt blk a out sel vdd vss
X0 a__1 xone_g out__2 vss__3 sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.15
X1 xone_cb_top xone_cb_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=7.25
R0 a a__1 10.5
R1 out out__2 3.2
R2 sel xone_g 120
C0 xone_g vss 1.1f
.ends
