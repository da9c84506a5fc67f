* pairs run case: a MOS model that the kit does not have
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in phase1 out vss sky130_fd_pr__nfet_nokit w=4 l=0.15
.ends ronmux_sw
