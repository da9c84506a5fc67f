* ---------------------------------------------------------------------------
* ronmux_guard.spice : p-tap guard strip, hand-written
* ---------------------------------------------------------------------------

* The strip is a substrate tap, which LVS takes as a wire, so the cell
* holds no device.
.subckt ronmux_guard vss
.ends
