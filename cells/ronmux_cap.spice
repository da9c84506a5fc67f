* ---------------------------------------------------------------------------
* ronmux_cap.spice : 2 x 2 sampling capacitor array, hand-written
* ---------------------------------------------------------------------------

.subckt ronmux_cap top bottom vss
XUNIT1    top         bottom       vss    ronmux_mim
XUNIT2    top         bottom       vss    ronmux_mim
XUNIT3    top         bottom       vss    ronmux_mim
XUNIT4    top         bottom       vss    ronmux_mim
.ends
