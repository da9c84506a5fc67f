* stress reader case: an instance of a subcircuit that is not a kit device
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XHIDE gate in out vss inner_switch
.ends ronmux_sw
