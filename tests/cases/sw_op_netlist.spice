* sw_op case: a split leaf after another subcircuit, gate held by a resistor piece
.subckt other a b
R1 a b 1k
.ends other
.SUBCKT ronmux_sw in out phase1 phase1_b
+ phase2 phase2_b vdd vss
XMN in gate__a_1 out vss sky130_fd_pr__nfet_01v8
* a comment inside the card
+ w = 4 l = 0.15
XMP in phase1_b out vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15
Rgate gate gate__a_1 256.5
Cgate gate__a_1 vss 1.2e-15
.ENDS ronmux_sw
