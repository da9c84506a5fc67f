* stress reader case: a leaf after another subcircuit, with a split card
.subckt other a b
V1 a b 1
.ends other
.SUBCKT ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
XMN in gate out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XMP in phase1_b
* a comment inside the card
+ out vdd sky130_fd_pr__pfet_01v8
+ w = 8 l = 0.15
XCB cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
C1 gate vss 1.2f
R1 in in_1 10
XBOTTOM in_1 phase2 cb_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
.ENDS ronmux_sw
