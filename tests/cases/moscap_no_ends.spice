* ---------------------------------------------------------------------------
* moscap_no_ends.spice : a netlist cut off inside its cell
* ---------------------------------------------------------------------------

.subckt moscap_single vref vss
X0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
