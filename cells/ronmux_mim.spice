* ---------------------------------------------------------------------------
* ronmux_mim.spice : sampling capacitor unit, hand-written
* ---------------------------------------------------------------------------

* The met2 shield under the bottom plate is vss and holds no device.
.subckt ronmux_mim top bottom vss
XC        top         bottom                         sky130_fd_pr__cap_mim_m3_1   w=11.02 l=11.02
.ends
