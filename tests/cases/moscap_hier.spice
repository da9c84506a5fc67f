* ---------------------------------------------------------------------------
* moscap_hier.spice : a block schematic with its decoupling subcircuit
* ---------------------------------------------------------------------------

.subckt moscap_decap vref vss
X1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
X2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
.ends moscap_decap

.subckt moscap_block in0 out vref en sel0 vdd vss
Xdecap vref vss moscap_decap
Xend in0 vss in0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xcap plate out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends moscap_block
