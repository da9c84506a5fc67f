* ---------------------------------------------------------------------------
* decap_other_cell.spice : fingers in a cell of another name only
* ---------------------------------------------------------------------------

.subckt decap_array vref vss
XA vss vref vss vss sky130_fd_pr__nfet_01v8 w=120 l=4.3 nf=24
.ends
