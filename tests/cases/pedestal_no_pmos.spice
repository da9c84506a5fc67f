* ---------------------------------------------------------------------------
* pedestal_no_pmos.spice : switch leaf whose PMOS has another name
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN       in          gate         out        vss    sky130_fd_pr__nfet_01v8      w=4    l=0.15 nf=2
XMP2      in          phase1_b     out        vdd    sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15 nf=2
.ends
