* ---------------------------------------------------------------------------
* standin_no_gate.spice : channel without the gate and C_B nodes
* ---------------------------------------------------------------------------

.subckt ronmux_sw in out phase1 phase1_b phase2 phase2_b vdd vss
Rswitch  in  out  500
.ends ronmux_sw
