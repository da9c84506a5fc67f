* stress reader case: a MOS device with three terminals
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends ronmux_sw
