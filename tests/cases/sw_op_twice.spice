* sw_op case: the leaf defined twice
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends ronmux_sw
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends ronmux_sw
