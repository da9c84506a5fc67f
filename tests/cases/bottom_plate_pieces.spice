* ---------------------------------------------------------------------------
* bottom_plate_pieces.spice : a plate net in pieces, with a term to top
* ---------------------------------------------------------------------------

.subckt array top bottom vss
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=11.02 w=11.02
C0 bottom__a1 vss 20f
C1 vss bottom__a2 10f
C2 bottom__a1 top 5f
C3 bottom__a2 bottom__a1 1f
C4 top vss 7f
R0 bottom__a1 bottom__a2 3
.ends
