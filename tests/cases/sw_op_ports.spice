* sw_op case: a leaf without the phase 2 ports
.subckt ronmux_sw in out phase1 phase1_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends ronmux_sw
