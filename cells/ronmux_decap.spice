* ---------------------------------------------------------------------------
* ronmux_decap.spice : vref decoupling array, hand-written
* ---------------------------------------------------------------------------

.subckt ronmux_decap vref vss

* four rows of six inversion capacitor fingers, gate on vref
XROW1     vss         vref         vss        vss    sky130_fd_pr__nfet_01v8      w=30   l=4.3  nf=6
XROW2     vss         vref         vss        vss    sky130_fd_pr__nfet_01v8      w=30   l=4.3  nf=6
XROW3     vss         vref         vss        vss    sky130_fd_pr__nfet_01v8      w=30   l=4.3  nf=6
XROW4     vss         vref         vss        vss    sky130_fd_pr__nfet_01v8      w=30   l=4.3  nf=6

.ends
