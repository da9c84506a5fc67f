* ---------------------------------------------------------------------------
* moscap_single.spice : one nfet_01v8 inversion capacitor on vref
* ---------------------------------------------------------------------------

.subckt moscap_single vref vss
X0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
.ends moscap_single
