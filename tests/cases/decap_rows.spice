* ---------------------------------------------------------------------------
* decap_rows.spice : rows of unequal finger counts that add up to 24
* ---------------------------------------------------------------------------

.subckt ronmux_decap vref vss
XA vss vref vss vss sky130_fd_pr__nfet_01v8 w=50 l=4.3 nf=10
XB vss vref vss vss sky130_fd_pr__nfet_01v8 w=70 l=4.3 nf=14
.ends
