* ---------------------------------------------------------------------------
* mim_unit_wide.spice : a unit wider than the sized side
* ---------------------------------------------------------------------------

.subckt ronmux_mim top bottom vss
XC top bottom sky130_fd_pr__cap_mim_m3_1 w=12.75 l=11.02
.ends
