* sw_op case: only pieces of the gate net, no node named gate
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate__a_1 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rgate gate__a_2 gate__a_1 256.5
Cgate gate__a_2 vss 1.2e-15
.ends ronmux_sw
