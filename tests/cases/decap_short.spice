* ---------------------------------------------------------------------------
* decap_short.spice : one finger short of the count
* ---------------------------------------------------------------------------

.subckt ronmux_decap vref vss
XA vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4.3 nf=6
XB vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4.3 nf=6
XC vss vref vss vss sky130_fd_pr__nfet_01v8 w=30 l=4.3 nf=6
XD vss vref vss vss sky130_fd_pr__nfet_01v8 w=25 l=4.3 nf=5
.ends
