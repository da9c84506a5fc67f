* stress reader case: a subcircuit with no MOS device
.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
R1 in out 10
.ends ronmux_sw
