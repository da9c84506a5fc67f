* ---------------------------------------------------------------------------
* standin_missing.spice : a file without the ronmux_sw subcircuit
* ---------------------------------------------------------------------------

.subckt ronmux_other in out phase1 phase1_b phase2 phase2_b vdd vss
Rswitch  in        out     500
Rgate    gate      phase1  1k
Rtop     cb_top    vdd     1k
Rbottom  cb_bottom vss     1k
.ends ronmux_other
