* case: ronmux_sw with its phase ports in another order
.subckt ronmux_sw in out phase2 phase2_b phase1 phase1_b vdd vss
R1 in out 1k
.ends
