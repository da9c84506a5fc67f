* stress reader case: an element that is neither a kit device nor a parasitic
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
Vboost gate in 1.8
.ends ronmux_sw
