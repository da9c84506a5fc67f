* ---------------------------------------------------------------------------
* decap_faults.spice : a wrong model, finger, length, multiplier and nf
* ---------------------------------------------------------------------------

.subckt ronmux_decap vref vss
XA vss vref vss vss sky130_fd_pr__pfet_01v8 w=30 l=4.3 nf=6
XB vss vref vss vss sky130_fd_pr__nfet_01v8 w=36 l=4.3 nf=6
XC vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 nf=6
XD vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4.3 nf=6 m=2
XE vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4.3 nf=2.5
.ends
