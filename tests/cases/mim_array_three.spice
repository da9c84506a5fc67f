* ---------------------------------------------------------------------------
* mim_array_three.spice : an array of three units
* ---------------------------------------------------------------------------

.subckt ronmux_cap top bottom vss
XUNIT1 top bottom vss ronmux_mim
XUNIT2 top bottom vss ronmux_mim
XUNIT3 top bottom vss ronmux_mim
.ends
