* ---------------------------------------------------------------------------
* moscap_garbled.spice : a capacitor card cut short
* ---------------------------------------------------------------------------

.subckt moscap_garbled vref vss
X0 vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
C0 vref
.ends moscap_garbled
