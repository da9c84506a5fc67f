* sw_op case: a netlist cut off inside the leaf
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rgate gate gate__a_1 256.5
