* ---------------------------------------------------------------------------
* pedestal_no_width.spice : switch leaf whose NMOS card has no width
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN       in          gate         out        vss    sky130_fd_pr__nfet_01v8      l=0.15 nf=2
XMP       in          phase1_b     out        vdd    sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15 nf=2
.ends
