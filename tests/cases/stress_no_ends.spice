* stress reader case: the subcircuit is never closed
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XMP in phase1_b out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
